#!/usr/bin/env tclsh
# The cascode bias branch at full size and as a 1:4 copy with a quarter-size mirror, at a
# candidate's sizes: tclsh studies/quarter_bias.tcl sizing/candidates/NAME.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]
if {[llength $argv] != 1 || ![file isfile [lindex $argv 0]]} {
    puts stderr "usage: quarter_bias.tcl SIZES_FILE"
    exit 1
}
source [lindex $argv 0]

proc device {name drain gate source body entry {scale 1}} {
    set fingers [dict get $entry fingers]
    set w [dict get $entry w]
    if {$scale != 1} {
        set w [sizing::number [expr {$w * $scale}]]
        set fingers [expr {max(1, $fingers * $scale)}]
    }
    return "x$name $drain $gate $source $body sky130_fd_pr__[dict get $entry device] w=$w l=[dict get $entry l] nf=[expr {int($fingers)}]"
}

# a source in series is two devices through an inner node
proc source_device {name drain gate entry {scale 1}} {
    if {![dict exists $entry series] || [dict get $entry series] == 1} {
        return [device $name $drain $gate 0 0 $entry $scale]
    }
    return "[device $name $drain $gate ${name}_inner 0 $entry $scale]\n[device ${name}_lower ${name}_inner $gate 0 0 $entry $scale]"
}

set source [dict get $sizes source]
set mirror [dict get $sizes mirror]
set bias [dict get $sizes bias]
set quarter_bias [dict replace $bias l [sizing::number [expr {4 * [dict get $bias l]}]]]
set folder [file join $root build studies quarter_bias]
file mkdir $folder

puts [format "%-12s %8s %8s %8s %8s %9s %9s" point vcas "vcas/4" "I (uA)" "I/4 (uA)" "room (mV)" "room/4"]
dict for {point corner} $sizing::points {
    dict with corner {}
    set deck [file join $folder $point.sp]
    set handle [open $deck w]
    puts $handle [join [list "* bias branch at $point, full and quarter" \
        ".lib [sizing::model_library] $process" ".temp $temp" "vsupply sup 0 $supply" \
        "iref sup vbn 10u" [source_device ref vbn vbn $source] \
        [source_device copy pg vbn $source] [device mirror_in pg pg sup sup $mirror] \
        [device mirror_out vcas pg sup sup $mirror] "vsense vcas bias 0" [device bias bias bias 0 0 $bias] \
        [source_device copy_quarter pgq vbn $source 0.25] [device mirror_in_quarter pgq pgq sup sup $mirror 0.25] \
        [device mirror_out_quarter vcasq pgq sup sup $mirror 0.25] "vsense_quarter vcasq biasq 0" \
        [device bias_quarter biasq biasq 0 0 $quarter_bias] \
        ".control" "op" \
        "let room = (v(sup) - v(vcas) - abs(@m.xmirror_out.msky130_fd_pr__pfet_01v8_lvt\[vdsat\])) * 1e3" \
        "let room_quarter = (v(sup) - v(vcasq) - abs(@m.xmirror_out_quarter.msky130_fd_pr__pfet_01v8_lvt\[vdsat\])) * 1e3" \
        "let current = i(vsense) * 1e6" "let current_quarter = i(vsense_quarter) * 1e6" \
        "echo \"figures \$&v(vcas) \$&v(vcasq) \$&current \$&current_quarter \$&room \$&room_quarter\"" \
        ".endc" ".end"] \n]
    close $handle
    set output [sizing::run_ngspice $deck]
    if {![regexp -line {^figures (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $output -> vcas vcasq current currentq room roomq]} {
        puts stderr "quarter_bias: no figures at $point"
        exit 1
    }
    puts [format "%-12s %8.4f %8.4f %8.3f %8.3f %9.1f %9.1f" $point $vcas $vcasq $current $currentq $room $roomq]
}
