# Candidate units for the resize: the source device from a matching target, the rest of the stack
# from ngspice operating points of the unit at the seven corners and the 1.14 V crossings

namespace eval sizing {
    variable points {
        tt          {process tt temp 27 supply 1.2}
        tt_cold     {process tt temp -40 supply 1.2}
        tt_hot      {process tt temp 125 supply 1.2}
        ss_cold     {process ss temp -40 supply 1.2}
        ss_hot      {process ss temp 125 supply 1.2}
        ff_cold     {process ff temp -40 supply 1.2}
        ff_hot      {process ff temp 125 supply 1.2}
        tt_low      {process tt temp 27 supply 1.14}
        ss_cold_low {process ss temp -40 supply 1.14}
        ff_hot_low  {process ff temp 125 supply 1.14}
    }
    variable model_length_max 20.0
    variable segment_width_min 0.42
    variable segments 4
    variable stack_reserve 0.02
    variable mirror_reserve 0.02
    variable cascode_sweep {0.5 1.2 0.005}
    variable rout_step 0.005
    variable output_common 0.75

    # the native switch at 0.9 um leaks less from its off side than at 0.5 um
    variable stack_switches {
        lvt      {device nfet_01v8_lvt w 4.0 l 0.35 fingers 2}
        nvt      {device nfet_03v3_nvt w 2.0 l 0.5 fingers 2}
        nvt_long {device nfet_03v3_nvt w 2.0 l 0.9 fingers 2}
    }
    variable mirror_candidates {
        {device pfet_01v8_lvt w 16.0 l 2.0 fingers 4}
        {device pfet_01v8_lvt w 32.0 l 2.0 fingers 4}
        {device pfet_01v8_lvt w 48.0 l 2.0 fingers 6}
        {device pfet_01v8_lvt w 64.0 l 2.0 fingers 8}
    }
}

# Tcl takes nan and inf for doubles
proc sizing::finite {value} {
    return [expr {[string is double -strict $value] && [string tolower $value] ni {nan -nan inf -inf +inf}
        && ![string match -nocase *nan* $value] && ![string match -nocase *inf* $value]}]
}

proc sizing::positive {value what} {
    if {![finite $value] || $value <= 0} {
        error "sizing: $what '$value' is not a positive number"
    }
    return $value
}

# Unit geometry for a matching target: the gate area from (gm/ID) A_VT / sigma, its length from the
# W/L, split over the series devices of each segment
proc sizing::unit_geometry {sigma ratio gm_id series} {
    variable avt
    variable model_length_max
    variable segment_width_min
    variable segments
    positive $sigma "target sigma"
    positive $ratio "source W/L"
    positive $gm_id "gm/ID"
    if {$series ni {1 2}} {
        error "sizing: $series devices in series a segment; 1 or 2 are drawn"
    }
    set area [expr {pow($gm_id * $avt / $sigma, 2)}]
    set length [expr {$series * 0.05 * ceil(sqrt($area / $ratio) / ($series * 0.05) - 1e-9)}]
    set device_l [expr {$length / $series}]
    if {$device_l > $model_length_max + 1e-9} {
        error "sizing: L [number $device_l] um is above the $model_length_max um that the models reach; draw the unit as two devices in series a segment"
    }
    set width [expr {$ratio * $length}]
    set segment_w [expr {floor($width / $segments / 0.01 + 1e-6) * 0.01}]
    if {$segment_w < $segment_width_min - 1e-9} {
        error "sizing: a segment [number $segment_w] um wide is under the $segment_width_min um that the kit draws"
    }
    return [dict create area $area length [number $length] device_l [number $device_l] \
        w [number [expr {$segments * $segment_w}]] segment_w [number $segment_w] series $series]
}

proc sizing::model_library {} {
    global env
    set pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
    return [file join $pdk sky130A libs.tech combined sky130.lib.spice]
}

# signoff's settings for the kit: HSPICE compatibility, and no model check, which stops some
# lvt bins with a negative Pclm
proc sizing::run_ngspice {deck} {
    set folder [file dirname $deck]
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $handle
    # ngspice's notes go to stderr and would break the echoed lines
    set notes [file rootname [file tail $deck]].stderr
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2" 2>"$3"} sh $folder [file tail $deck] $notes} output]} {
        error "sizing: ngspice failed on [file tail $deck]: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

# gm/ID of the source device at ff, -40 C, at its W/L and 10 uA; the length stays within the models
proc sizing::simulated_gm_id {folder ratio length} {
    variable model_length_max
    variable unit_current
    set l [expr {min($length, $model_length_max)}]
    set deck [file join $folder gm_id.sp]
    set handle [open $deck w]
    puts $handle "* source device at ff, -40 C
.lib [model_library] ff
.temp -40
idrive 0 d $unit_current
xsource d d 0 0 sky130_fd_pr__nfet_01v8_lvt w=[number [expr {$ratio * $l}]] l=[number $l] nf=1
.control
op
let gm_id = @m.xsource.msky130_fd_pr__nfet_01v8_lvt\[gm\] / @m.xsource.msky130_fd_pr__nfet_01v8_lvt\[id\]
echo \"gm_id = \$&gm_id\"
.endc
.end"
    close $handle
    set output [run_ngspice $deck]
    if {![regexp -line {^gm_id = (\S+)$} $output -> value] || ![string is double -strict $value]} {
        error "sizing: ngspice printed no gm/ID"
    }
    return $value
}

proc sizing::device_line {name drain gate source device w l fingers} {
    return "x$name $drain $gate $source 0 sky130_fd_pr__$device w=$w l=$l nf=$fingers"
}

# One deck a point: for each switch and cascode width a diode-connected reference and a unit at
# 0.6 V out, both swept over the cascode gate; the bias diodes on their mirrors at the operating point
proc sizing::stack_deck {path point geometry switches} {
    variable points
    variable cascode_l
    variable cascode_fingers
    variable cascode_widths
    variable bias_w
    variable bias_lengths
    variable output_low
    variable unit_current
    variable mirror_candidates
    variable cascode_sweep
    variable segments
    variable rout_step
    variable output_common
    dict with points $point {}
    set w [dict get $geometry w]
    set l [dict get $geometry device_l]
    set series [dict get $geometry series]
    set lines [list "* unit stacks at $point" ".lib [model_library] $process" ".temp $temp" \
        "vsupply sup 0 $supply" "vcas vcas 0 [lindex $cascode_sweep 0]" "vcommon common 0 $output_common" \
        "* the output resistance is a difference of two 10 uA currents a few nA apart" \
        ".options reltol=1e-7 abstol=1e-15"]
    set saves {}
    set measures {}
    foreach switch [lsort [dict keys $switches]] {
        set switch_device [dict get $switches $switch]
        foreach width $cascode_widths {
            set tag ${switch}_[string map {. p} $width]
            lappend lines "iref_$tag sup ref_$tag $unit_current"

            # a second unit 5 mV higher at its output gives the output resistance at 0.6 V
            foreach role {ref unit twin} drain [list ref_$tag tail_$tag twintail_$tag] {
                set middle ${role}_m_$tag
                lappend lines [device_line ${role}_c_$tag $drain vcas $middle nfet_01v8_lvt \
                    $width $cascode_l $cascode_fingers]
                if {$series == 1} {
                    lappend lines [device_line ${role}_s_$tag $middle ref_$tag 0 nfet_01v8_lvt $w $l $segments]
                } else {
                    lappend lines [device_line ${role}_s_$tag $middle ref_$tag ${role}_n_$tag nfet_01v8_lvt $w $l $segments]
                    lappend lines [device_line ${role}_t_$tag ${role}_n_$tag ref_$tag 0 nfet_01v8_lvt $w $l $segments]
                }
            }
            foreach role {switch twinswitch} drain [list out_$tag twinout_$tag] tail [list tail_$tag twintail_$tag] {
                lappend lines [device_line ${role}_$tag $drain sup $tail [dict get $switch_device device] \
                    [dict get $switch_device w] [dict get $switch_device l] [dict get $switch_device fingers]]
            }
            lappend lines "vout_$tag out_$tag 0 $output_low" \
                "vtwin_$tag twinout_$tag 0 [expr {$output_low + $rout_step}]"

            # Off switches leak, and the leakage falls as the output rises: the pair's own off
            # switch from the tail to the other output at the common-mode level, and the six other
            # pairs' off switches from their tails, 0.15 V higher than this one, to the output
            foreach suffix {"" twin} output [list out_$tag twinout_$tag] {
                set tail ${suffix}tail_$tag
                lappend lines [device_line ${suffix}off_$tag common 0 $tail [dict get $switch_device device] \
                    [dict get $switch_device w] [dict get $switch_device l] [dict get $switch_device fingers]] \
                    "e${suffix}other_$tag ${suffix}other_$tag ${suffix}shift_$tag $tail 0 1" \
                    "v${suffix}shift_$tag ${suffix}shift_$tag 0 [expr {$output_common - $output_low}]" \
                    [device_line ${suffix}others_$tag $output 0 ${suffix}other_$tag [dict get $switch_device device] \
                        [expr {6 * [dict get $switch_device w]}] [dict get $switch_device l] \
                        [expr {6 * [dict get $switch_device fingers]}]]
            }

            # the upper device of a series pair saturates first
            set source_vdsat "@m.xunit_s_$tag.msky130_fd_pr__nfet_01v8_lvt\[vdsat\]"
            set cascode_vdsat "@m.xunit_c_$tag.msky130_fd_pr__nfet_01v8_lvt\[vdsat\]"
            lappend saves $source_vdsat $cascode_vdsat
            set source_low [expr {$series == 1 ? "0" : "v(unit_n_$tag)"}]
            lappend measures "let source_$tag = v(unit_m_$tag) - $source_low - $source_vdsat - 0.05" \
                "let cascode_$tag = v(tail_$tag) - v(unit_m_$tag) - $cascode_vdsat" \
                "let tail_$tag = v(tail_$tag)" \
                "let rout_$tag = $rout_step / (i(vout_$tag) - i(vtwin_$tag))"
        }
    }
    # each bias diode fed by a mirror output device, as in the block, whose current falls as the
    # cascode gate squeezes it
    set index 0
    foreach mirror $mirror_candidates {
        set pmos "sky130_fd_pr__[dict get $mirror device] w=[dict get $mirror w] l=[dict get $mirror l] nf=[dict get $mirror fingers]"
        lappend lines "imirror_$index mirror_$index 0 $unit_current" "xmirror_$index mirror_$index mirror_$index sup sup $pmos"
        foreach length $bias_lengths {
            set tag ${index}_[string map {. p} $length]
            lappend lines "xmirror_out_$tag bias_$tag mirror_$index sup sup $pmos" \
                [device_line bias_$tag bias_$tag bias_$tag 0 nfet_01v8_lvt $bias_w $length 1]
        }
        incr index
    }
    lappend lines ".control" "op"
    for {set index 0} {$index < [llength $mirror_candidates]} {incr index} {
        foreach length $bias_lengths {
            set tag ${index}_[string map {. p} $length]
            lappend lines "echo \"bias $index,$length = \$&v(bias_$tag)\"" \
                "echo \"mirror $index,$length = \$&@m.xmirror_out_$tag.msky130_fd_pr__pfet_01v8_lvt\[vdsat\]\""
        }
    }
    lappend lines "save all [join $saves]" "dc vcas $cascode_sweep" {*}$measures \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
    set names [concat {*}[lmap line $measures {lindex $line 1}]]
    lappend lines "wrdata [file rootname $path].txt $names" ".endc" ".end"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# name -> list of values from a table that wrdata wrote with one scale and the vectors' names
proc sizing::read_sweep {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} {
        error "$path: no sweep"
    }
    set names [lindex $lines 0]
    if {[lindex $names 0] ne "v-sweep"} {
        error "$path: header does not start with the sweep"
    }
    set table [dict create]
    foreach name $names {dict set table $name {}}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            error "$path:$number: [llength $line] values for [llength $names] names"
        }
        foreach name $names value $line {
            if {![finite $value]} {
                error "$path:$number: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# bias diode and mirror figures printed by the operating point
proc sizing::read_point_output {output} {
    set figures [dict create bias {} mirror {}]
    foreach line [split $output \n] {
        if {[regexp {^(bias|mirror) (\S+) = (\S+)$} $line -> kind key value]} {
            if {![finite $value]} {
                error "sizing: $kind $key is '$value', not a number"
            }
            dict set figures $kind $key [expr {abs($value)}]
        }
    }
    return $figures
}

# Linear interpolation of a swept figure at one cascode gate voltage
proc sizing::at_gate {sweep name gate} {
    set gates [dict get $sweep v-sweep]
    set values [dict get $sweep $name]
    if {$gate < [lindex $gates 0] || $gate > [lindex $gates end]} {
        error "sizing: cascode gate [format %.3f $gate] V is outside the sweep"
    }
    for {set index 1} {$index < [llength $gates]} {incr index} {
        set high [lindex $gates $index]
        if {$gate <= $high} {
            set low [lindex $gates [expr {$index - 1}]]
            set fraction [expr {($gate - $low) / ($high - $low)}]
            set first [lindex $values [expr {$index - 1}]]
            return [expr {$first + $fraction * ([lindex $values $index] - $first)}]
        }
    }
}

# Margins of one switch, cascode width, mirror and bias length at every point:
# point -> {cascode_gate source cascode tail rout}
proc sizing::stack_margins {results switch width length mirror} {
    variable points
    set tag ${switch}_[string map {. p} $width]
    set margins [dict create]
    foreach point [dict keys $points] {
        if {![dict exists $results $point]} {
            error "sizing: no simulated stack at $point"
        }
        set result [dict get $results $point]
        if {![dict exists $result bias $mirror,$length]} {
            error "sizing: no bias diode of L $length on mirror $mirror at $point"
        }
        set gate [dict get $result bias $mirror,$length]
        set sweep [dict get $result sweep]
        if {![dict exists $sweep source_$tag]} {
            error "sizing: no stack $tag at $point"
        }
        dict set margins $point [dict create cascode_gate $gate \
            source [at_gate $sweep source_$tag $gate] cascode [at_gate $sweep cascode_$tag $gate] \
            tail [at_gate $sweep tail_$tag $gate] rout [at_gate $sweep rout_$tag $gate]]
    }
    return $margins
}

proc sizing::least_stack_margin {margins} {
    set values {}
    dict for {point figures} $margins {
        lappend values [dict get $figures source] [dict get $figures cascode]
    }
    return [worst $values]
}

proc sizing::least_rout {margins} {
    return [worst [lmap {point figures} $margins {dict get $figures rout}]]
}

# Least headroom of the mirror's output device over its saturation voltage, its drain at the gate
proc sizing::mirror_headroom {results margins mirror length} {
    variable points
    set values {}
    dict for {point figures} $margins {
        set result [dict get $results $point]
        if {![dict exists $result mirror $mirror,$length]} {
            error "sizing: no mirror $mirror at bias L $length at $point"
        }
        lappend values [expr {[dict get $points $point supply] - [dict get $figures cascode_gate] \
            - [dict get $result mirror $mirror,$length]}]
    }
    return [worst $values]
}

# Narrowest cascode, then smallest mirror, whose best bias length keeps the stack reserve, twice
# the output resistance row and the mirror's reserve; a failure names what failed
proc sizing::size_stack {results switch} {
    variable cascode_widths
    variable bias_lengths
    variable stack_reserve
    variable mirror_reserve
    variable mirror_candidates
    variable rout_target
    set best_seen {}
    set kept_rout 0
    set kept_mirror 0
    foreach width $cascode_widths {
        for {set mirror 0} {$mirror < [llength $mirror_candidates]} {incr mirror} {
            set best {}
            foreach length $bias_lengths {
                set margins [stack_margins $results $switch $width $length $mirror]
                if {[least_rout $margins] < $rout_target} continue
                set kept_rout 1
                set headroom [mirror_headroom $results $margins $mirror $length]
                if {$headroom < $mirror_reserve - 1e-9} continue
                set kept_mirror 1
                set least [least_stack_margin $margins]
                if {$best eq "" || $least > [dict get $best least]} {
                    set best [dict create width $width length $length mirror $mirror least $least \
                        margins $margins mirror_headroom $headroom]
                }
            }
            if {$best eq ""} continue
            if {$best_seen eq "" || [dict get $best least] > [dict get $best_seen least]} {
                set best_seen $best
            }
            if {[dict get $best least] >= $stack_reserve - 1e-9} {
                return $best
            }
        }
    }
    if {!$kept_rout} {
        return [dict create failure "$switch: no cascode width and bias length keeps [format %.0f [expr {$rout_target / 1e6}]] MOhm at every point"]
    }
    if {!$kept_mirror} {
        return [dict create failure "$switch: no mirror keeps [number $mirror_reserve] V over its saturation"]
    }
    return [dict create failure "$switch: least stack margin [format %.1f [expr {1e3 * [dict get $best_seen least]}]] mV at best (cascode W [dict get $best_seen width] um, bias L [dict get $best_seen length] um), under [number $stack_reserve] V"]
}

# The switch with the larger least stack margin among those that size
proc sizing::choose_stack {results switches} {
    set chosen {}
    set failures {}
    foreach switch [lsort [dict keys $switches]] {
        set sized [size_stack $results $switch]
        if {[dict exists $sized failure]} {
            lappend failures [dict get $sized failure]
            continue
        }
        if {$chosen eq "" || [dict get $sized least] > [dict get $chosen least]} {
            set chosen [dict merge $sized [dict create switch $switch]]
        }
    }
    if {$chosen eq ""} {
        error "sizing: no switch sizes: [join $failures {; }]"
    }
    return $chosen
}

proc sizing::simulate_stacks {folder geometry switches} {
    variable points
    set results [dict create]
    foreach point [dict keys $points] {
        set deck [file join $folder $point.sp]
        stack_deck $deck $point $geometry $switches
        set output [run_ngspice $deck]
        set figures [read_point_output $output]
        dict set figures sweep [read_sweep [file rootname $deck].txt]
        dict set results $point $figures
    }
    return $results
}

proc sizing::write_candidate {path geometry chosen switches} {
    variable cascode_l
    variable cascode_fingers
    variable segments
    variable mirror_candidates
    variable decouple
    variable driver
    variable bias_branch_current
    variable unit_current
    variable bias_w
    set switch [dict get $switches [dict get $chosen switch]]
    set switch_fingers [dict get $switch fingers]
    set dummy_fingers [expr {$switch_fingers % 2 == 0 ? $switch_fingers / 2 : 1}]
    set series [dict get $geometry series]
    set source "device nfet_01v8_lvt w [dict get $geometry w] l [dict get $geometry device_l] fingers $segments"
    if {$series > 1} {
        append source " series $series"
    }
    set handle [open $path w]
    puts $handle "# Generated by sizing/sizing.tcl; do not edit."
    puts $handle "set sizes \[dict create \\"
    puts $handle "    source  {$source} \\"
    puts $handle "    cascode {device nfet_01v8_lvt w [dict get $chosen width] l $cascode_l fingers $cascode_fingers} \\"
    puts $handle "    switch  {$switch} \\"
    puts $handle "    dummy   {device [dict get $switch device] w [number [expr {[dict get $switch w] / 2.0}]] l [dict get $switch l] fingers $dummy_fingers} \\"
    puts $handle "    bias    {device nfet_01v8_lvt w [number [expr {$bias_w * $bias_branch_current / $unit_current}]] l [dict get $chosen length] fingers 1} \\"
    puts $handle "    copy    {$source} \\"
    puts $handle "    mirror  {[lindex $mirror_candidates [dict get $chosen mirror]]} \\"
    puts $handle "    decouple {$decouple} \\"
    dict for {name device} $driver {
        puts $handle "    driver_$name {$device} \\"
    }
    puts $handle "\]"
    close $handle
}

proc sizing::parse_options {arguments} {
    set options [dict create series 1 switch best]
    foreach {option value} $arguments {
        if {$value eq ""} {
            error "sizing: $option needs a value"
        }
        switch -- $option {
            --sigma {dict set options sigma [positive $value "target sigma"]}
            --ratio {dict set options ratio [positive $value "source W/L"]}
            --series {dict set options series $value}
            --switch {
                if {$value ni {lvt nvt nvt_long best}} {
                    error "sizing: switch '$value' is none of lvt, nvt, nvt_long, best"
                }
                dict set options switch $value
            }
            --out {dict set options out $value}
            default {error "sizing: unknown option '$option'"}
        }
    }
    foreach needed {sigma ratio out} {
        if {![dict exists $options $needed]} {
            error "sizing: --$needed is needed"
        }
    }
    return $options
}

proc sizing::candidate_main {arguments} {
    variable root
    variable stack_switches
    variable points
    set options [parse_options $arguments]
    set switches $stack_switches
    if {[dict get $options switch] ne "best"} {
        set switches [dict filter $switches key [dict get $options switch]]
    }
    set name [file rootname [file tail [dict get $options out]]]
    set folder [file join $root build sizing $name]
    file mkdir $folder

    # two passes: gm/ID at the length that the first pass gives
    set sigma [dict get $options sigma]
    set ratio [dict get $options ratio]
    set series [dict get $options series]
    set gm_id [simulated_gm_id $folder $ratio 20.0]
    set geometry [unit_geometry $sigma $ratio $gm_id $series]
    set gm_id [simulated_gm_id $folder $ratio [dict get $geometry length]]
    set geometry [unit_geometry $sigma $ratio $gm_id $series]
    dict with geometry {}
    puts [format "source: sigma %.3f %%, W/L %s, gm/ID %.2f /V at ff_cold, gate %.0f um2 -> W %s um, L %s um (%s x %s um)" \
        [expr {100 * $sigma}] $ratio $gm_id $area $w $length $series $device_l]

    set results [simulate_stacks $folder $geometry $switches]
    foreach switch [lsort [dict keys $switches]] {
        set sized [size_stack $results $switch]
        if {[dict exists $sized failure]} {
            puts "switch [dict get $sized failure]"
        } else {
            puts [format "switch %s: cascode W %s um, bias L %s um, least stack margin %.1f mV, mirror headroom %.1f mV" \
                $switch [dict get $sized width] [dict get $sized length] [expr {1e3 * [dict get $sized least]}] \
                [expr {1e3 * [dict get $sized mirror_headroom]}]]
        }
    }
    set chosen [choose_stack $results $switches]
    puts "chosen: [dict get $chosen switch] switch"
    puts ""
    puts [format "%-12s %7s %7s %8s %8s %8s %8s" point vcas tail source cascode mirror rout]
    puts [format "%-12s %7s %7s %8s %8s %8s %8s" "" V V mV mV mV MOhm]
    variable mirror_candidates
    dict for {point figures} [dict get $chosen margins] {
        set supply [dict get $points $point supply]
        set mirror_vdsat [dict get $results $point mirror [dict get $chosen mirror],[dict get $chosen length]]
        puts [format "%-12s %7.3f %7.3f %8.1f %8.1f %8.1f %8.1f" $point [dict get $figures cascode_gate] \
            [dict get $figures tail] [expr {1e3 * [dict get $figures source]}] \
            [expr {1e3 * [dict get $figures cascode]}] \
            [expr {1e3 * ($supply - [dict get $figures cascode_gate] - $mirror_vdsat)}] \
            [expr {[dict get $figures rout] / 1e6}]]
    }
    puts ""
    puts "source: V_DS0 over V_Dsat0 + 50 mV (the upper device of a series pair); cascode: V_DS1 over"
    puts "V_Dsat1; both at 0.6 V out with the switch on; mirror: supply less the cascode gate less the"
    puts "mirror output's |V_Dsat|; rout: one unit's output resistance at 0.6 V out, from a 5 mV step."
    write_candidate [file join $root [dict get $options out]] $geometry $chosen $switches
    puts "wrote [dict get $options out]"
}
