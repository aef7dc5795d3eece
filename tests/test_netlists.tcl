# Exported netlists against the generator parameters and the sizing

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib pantile names.tcl]
source [file join $root lib pantile sweep.tcl]

set case_dir [file join $root tests cases]
set netlist_dir [file join $root build netlist]
if {[info exists env(PANTILE_NETLIST)] && $env(PANTILE_NETLIST) ne ""} {
    set netlist_dir [file normalize [file join $root $env(PANTILE_NETLIST)]]
}

# Netlist parser

proc read_lines {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: empty"
    }

    # join continuation lines
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path:$number: continuation with nothing to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# subckt name -> {ports LIST instances LIST}; an instance is {name NAME nodes LIST target NAME params DICT}
proc parse_netlist {path} {
    set subckts [dict create]
    set current ""
    foreach entry [read_lines $path] {
        lassign $entry number line
        set where "$path:$number"
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![string is ascii $line]} {
            error "$where: unreadable line"
        }
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]

        if {$head eq ".subckt"} {
            if {$current ne ""} {
                error "$where: .subckt inside .subckt $current"
            }
            set current [lindex $words 1]
            if {$current eq "" || [dict exists $subckts $current]} {
                error "$where: .subckt without a new name"
            }
            set ports [lrange $words 2 end]
            if {[string first = $ports] >= 0} {
                error "$where: .subckt $current takes parameters"
            }
            dict set subckts $current [dict create ports $ports instances {}]
            continue
        }
        if {$head eq ".ends"} {
            if {$current eq ""} {
                error "$where: .ends outside a .subckt"
            }
            set current ""
            continue
        }
        if {[string index $head 0] eq "."} {
            error "$where: unexpected card $head"
        }
        if {[string index $head 0] ne "x"} {
            error "$where: unexpected element '[lindex $words 0]'"
        }
        if {$current eq ""} {
            error "$where: instance outside a .subckt"
        }

        set positional {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                if {[dict size $params]} {
                    error "$where: node '$word' after parameters"
                }
                lappend positional $word
                continue
            }
            lassign [split $word =] key value
            if {![string is double -strict $value]} {
                error "$where: $key=$value is not a plain number"
            }
            dict set params [string tolower $key] $value
        }
        if {[llength $positional] < 2} {
            error "$where: instance without nodes and a target"
        }
        set instance [dict create name [lindex $words 0] nodes [lrange $positional 0 end-1] \
            target [lindex $positional end] params $params]
        dict with subckts $current {
            lappend instances $instance
        }
    }
    if {$current ne ""} {
        error "$path: .subckt $current has no .ends (truncated?)"
    }
    return $subckts
}

# Checks

proc same_number {a b} {
    return [expr {abs(double($a) - double($b)) < 1e-6}]
}

proc check_ports {subckts name ports} {
    if {![dict exists $subckts $name]} {
        return [list "no .subckt $name"]
    }
    set found [dict get $subckts $name ports]
    if {$found ne $ports} {
        return [list ".subckt $name has ports '$found', not '$ports'"]
    }
    return {}
}

# wrapper holds one call of the cell, pins passed straight through unless nodes says otherwise
proc check_wrapper {subckts wrapper cell ports {nodes ""}} {
    if {$nodes eq ""} {
        set nodes $ports
    }
    set problems [check_ports $subckts $wrapper $ports]
    if {[llength $problems]} {
        return $problems
    }
    set instances [dict get $subckts $wrapper instances]
    if {[llength $instances] != 1} {
        return [list "$wrapper holds [llength $instances] instances, not one call of $cell"]
    }
    set instance [lindex $instances 0]
    if {[dict get $instance target] ne $cell} {
        lappend problems "$wrapper calls [dict get $instance target], not $cell"
    }
    if {[dict get $instance nodes] ne $nodes} {
        lappend problems "$wrapper passes '[dict get $instance nodes]', not '$nodes'"
    }
    if {[dict size [dict get $instance params]]} {
        lappend problems "$wrapper passes parameters to $cell: [dict get $instance params]"
    }
    return $problems
}

# Expected devices are {role {drain gate source body} device w l fingers}; a node
# written =name is an inner net that must be the same wherever it appears
proc check_devices {subckts cell ports expected} {
    set instances [dict get $subckts $cell instances]
    set problems {}
    set inner [dict create]
    set used {}
    foreach device $expected {
        lassign $device role pattern model w l fingers
        set matches {}
        foreach instance $instances {
            set nodes [dict get $instance nodes]
            if {[llength $nodes] != 4} {
                continue
            }
            set fits 1
            foreach want $pattern node $nodes {
                if {[string index $want 0] eq "="} {
                    if {$node in $ports} {
                        set fits 0
                    }
                } elseif {$node ne $want} {
                    set fits 0
                }
            }
            if {$fits} {
                lappend matches $instance
            }
        }
        if {[llength $matches] != 1} {
            lappend problems "$cell: [llength $matches] devices connected as the $role ($pattern)"
            continue
        }
        set instance [lindex $matches 0]
        set name [dict get $instance name]
        lappend used $name
        foreach want $pattern node [dict get $instance nodes] {
            if {[string index $want 0] ne "="} {
                continue
            }
            if {[dict exists $inner $want] && [dict get $inner $want] ne $node} {
                lappend problems "$cell: $role $name is on $node, not [dict get $inner $want]"
            }
            dict set inner $want $node
        }

        set params [dict get $instance params]
        if {[dict get $instance target] ne "sky130_fd_pr__$model"} {
            lappend problems "$cell: $role $name is [dict get $instance target], not sky130_fd_pr__$model"
        }
        foreach {key value} [list w $w l $l nf $fingers] {
            if {![dict exists $params $key]} {
                lappend problems "$cell: $role $name has no $key"
            } elseif {![same_number [dict get $params $key] $value]} {
                lappend problems "$cell: $role $name has $key=[dict get $params $key], not $value"
            }
        }
        if {[dict exists $params m] && ![same_number [dict get $params m] 1]} {
            lappend problems "$cell: $role $name has m=[dict get $params m]"
        }
    }
    foreach instance $instances {
        if {[dict get $instance name] ni $used} {
            lappend problems "$cell: unexpected instance [dict get $instance name]"
        }
    }
    return $problems
}

proc current_cell_devices {source cascode {body vsub}} {
    return [list \
        [list source [list =mid g s $body] {*}$source] \
        [list cascode [list d cg =mid $body] {*}$cascode]]
}

proc switch_pair_devices {switch dummy} {
    return [list \
        [list "switch P" {outp q com vsub} {*}$switch] \
        [list "switch N" {outn qb com vsub} {*}$switch] \
        [list "dummy P" {outp qb outp vsub} {*}$dummy] \
        [list "dummy N" {outn q outn vsub} {*}$dummy]]
}

proc size_of {entry} {
    return [list [dict get $entry device] [dict get $entry w] [dict get $entry l] [dict get $entry fingers]]
}

# A wrapped cell's netlist, parsed, with the problems of its wrapper and ports
proc wrapped_netlist {path cell ports} {
    if {[catch {parse_netlist $path} subckts]} {
        return [list {} [list $subckts]]
    }
    set problems [check_wrapper $subckts [pantile::wrapper_name $cell] $cell $ports]
    lappend problems {*}[check_ports $subckts $cell $ports]
    return [list $subckts $problems]
}

# Each returns a list of problems; a parser error is one problem
proc check_current_cell {path params {sizes {}}} {
    set cell [pantile::current_cell_name $params]
    set ports [dict get $pantile::ports [pantile::current_cell_kind $params]]
    lassign [wrapped_netlist $path $cell $ports] subckts problems
    if {[llength $problems]} {
        return $problems
    }
    if {$sizes ne ""} {
        set expected [current_cell_devices \
            [size_of [dict get $sizes source]] [size_of [dict get $sizes cascode]]]
    } else {
        dict with params {}
        set source_device [expr {$polarity eq "p" ? "pfet_01v8_lvt" : "nfet_01v8_lvt"}]
        set expected [current_cell_devices \
            [list $source_device $w $l $fingers] \
            [list $cascode_device $cascode_w $cascode_l $cascode_fingers] [lindex $ports end]]
    }
    return [check_devices $subckts $cell $ports $expected]
}

# A deep n-well wrapper hands avss to the cell as its body; avdd and vsub reach no device
proc check_deep_wrapper {path kind params} {
    if {[catch {parse_netlist $path} subckts]} {
        return [list $subckts]
    }
    set cell [pantile::${kind}_name $params]
    set ports [pantile::kind_ports $kind $params]
    return [check_wrapper $subckts [pantile::dnwell_wrapper_name $cell] $cell \
        [pantile::dnwell_wrapper_ports $ports] [concat [lrange $ports 0 end-1] avss]]
}

# A route wrapper holds exactly two diode-connected end devices on its signal, nothing else
proc check_route_wrapper {path cell ports} {
    if {[catch {parse_netlist $path} subckts]} {
        return [list $subckts]
    }
    set problems [check_ports $subckts $cell $ports]
    if {[llength $problems]} {
        return $problems
    }
    lassign $pantile::end_device model w l
    set signal [lindex $ports 0]
    set seen 0
    foreach instance [dict get $subckts $cell instances] {
        set params [dict get $instance params]
        set fits [expr {[dict get $instance nodes] eq "$signal $signal vsub vsub"
            && [dict get $instance target] eq "sky130_fd_pr__$model"}]
        foreach {key value} [list w $w l $l nf 1] {
            if {![dict exists $params $key] || ![same_number [dict get $params $key] $value]} {
                set fits 0
            }
        }
        if {!$fits} {
            lappend problems "$cell: [dict get $instance name] is not an end device ($model w=$w l=$l on $signal $signal vsub vsub)"
        } else {
            incr seen
        }
    }
    if {$seen != 2} {
        lappend problems "$cell: $seen end devices, not 2"
    }
    return $problems
}

proc check_switch_pair {path params {sizes {}}} {
    set cell [pantile::switch_pair_name $params]
    set ports [dict get $pantile::ports switch_pair]
    lassign [wrapped_netlist $path $cell $ports] subckts problems
    if {[llength $problems]} {
        return $problems
    }
    if {$sizes ne ""} {
        set expected [switch_pair_devices \
            [size_of [dict get $sizes switch]] [size_of [dict get $sizes dummy]]]
    } else {
        lassign [pantile::dummy_size $params] dummy_w dummy_fingers
        dict with params {}
        set expected [switch_pair_devices \
            [list $device $w $l $fingers] [list $device $dummy_w $l $dummy_fingers]]
    }
    return [check_devices $subckts $cell $ports $expected]
}

# Segments of each group on its own drain, and dummies with every pin on the source net. A segment
# in series is a drain device over a source device, joined by an inner net of its own, written =mid.
proc check_unit_array {path params {sizes {}}} {
    if {[catch {parse_netlist $path} subckts]} {
        return [list $subckts]
    }
    set cell [pantile::unit_array_name $params]
    set ports [pantile::unit_array_ports [dict get $params groups]]
    set problems [check_wrapper $subckts [pantile::wrapper_name $cell] $cell $ports]
    lappend problems {*}[check_ports $subckts $cell $ports]
    if {[llength $problems]} {
        return $problems
    }
    set series [pantile::array_series $params]
    dict with params {}
    set rows [llength $pattern]
    set columns [llength [lindex $pattern 0]]
    set want [dict create "s s s vsub" [expr {($rows + 2) * ($columns + 2) - $rows * $columns}]]
    for {set group 0} {$group < $groups} {incr group} {
        dict set want [expr {$series == 2 ? "d$group g =mid vsub" : "d$group g s vsub"}] $segments
    }
    if {$series == 2} {
        dict set want "=mid g s vsub" [expr {$groups * $segments}]
    }
    set found [dict create]
    set widths [dict create]
    set inner [dict create]
    set dummy_sizes {}
    foreach instance [dict get $subckts $cell instances] {
        set name [dict get $instance name]
        set nodes [dict get $instance nodes]
        set values [dict get $instance params]
        lassign $nodes drain gate source body
        if {$series == 2 && $source ni $ports} {
            dict lappend inner $source drain
            set nodes [list $drain $gate =mid $body]
        } elseif {$series == 2 && $drain ni $ports} {
            dict lappend inner $drain source
            set nodes [list =mid $gate $source $body]
        }
        if {![dict exists $want $nodes]} {
            lappend problems "$cell: $name is connected as [dict get $instance nodes], neither a segment nor a dummy"
            continue
        }
        dict incr found $nodes
        if {[dict get $instance target] ne "sky130_fd_pr__$device"} {
            lappend problems "$cell: $name is [dict get $instance target], not sky130_fd_pr__$device"
        }
        if {$nodes eq "s s s vsub"} {
            # Dummies are checked by size as a whole below, since a compacted array cuts them down
            if {![dict exists $values w] || ![dict exists $values l] || ![dict exists $values nf]
                    || ![same_number [dict get $values nf] [expr {$fingers * $series}]]} {
                lappend problems "$cell: $name has no size or nf [expr {[dict exists $values nf] ? [dict get $values nf] : {none}}]"
            } else {
                lappend dummy_sizes [list [format %.4f [dict get $values w]] [format %.4f [dict get $values l]]]
            }
        } else {
            foreach {key value} [list w $w l $l nf $fingers] {
                if {![dict exists $values $key] || ![same_number [dict get $values $key] $value]} {
                    lappend problems "$cell: $name has $key=[expr {[dict exists $values $key] ? [dict get $values $key] : {none}}], not $value"
                }
            }
        }
        if {[dict exists $values m] && ![same_number [dict get $values m] 1]} {
            lappend problems "$cell: $name has m=[dict get $values m]"
        }
    }
    dict for {nodes count} $want {
        set seen [expr {[dict exists $found $nodes] ? [dict get $found $nodes] : 0}]
        if {$seen != $count} {
            lappend problems "$cell: $seen devices connected as $nodes, not $count"
        }
    }
    dict for {net ends} $inner {
        if {[lsort $ends] ne {drain source}} {
            lappend problems "$cell: inner net $net joins [llength $ends] devices ([join [lsort $ends] {, }]), not one drain and one source device"
        }
    }

    # Row dummies, column dummies and corners; a dummy in series is one device of both fingers
    lassign [pantile::array_compaction $params] dummy_width dummy_length
    set row_w [format %.4f [expr {$dummy_width * $fingers * $series}]]
    set full_w [format %.4f [expr {$w * $series}]]
    set want_sizes [concat \
        [lrepeat [expr {2 * $columns}] [list $row_w [format %.4f $l]]] \
        [lrepeat [expr {2 * $rows}] [list $full_w [format %.4f $dummy_length]]] \
        [lrepeat 4 [list $row_w [format %.4f $dummy_length]]]]
    if {[llength $dummy_sizes] == [llength $want_sizes] && [lsort $dummy_sizes] ne [lsort $want_sizes]} {
        lappend problems "$cell: dummy sizes [lsort -unique $dummy_sizes] are not the drawn [lsort -unique $want_sizes]"
    }

    # The segments of a group add up to the sized source device
    if {$sizes ne ""} {
        set source [dict get $sizes source]
        set sized_series [expr {[dict exists $source series] ? [dict get $source series] : 1}]
        if {$sized_series != $series} {
            lappend problems "$cell: a segment has $series devices in series, the sized source $sized_series"
        }
        foreach {key total} [list w [expr {$w * $segments}] fingers [expr {$fingers * $segments}] l $l] {
            if {![same_number $total [dict get $source $key]]} {
                lappend problems "$cell: a group's segments give $key $total, the sized source has [dict get $source $key]"
            }
        }
    }
    return $problems
}

# A bench's kit devices that stand for sized ones, {instance role}, and its calls of the sized cell
proc check_bench {path devices cell {sizes {}} {pair {}}} {
    if {$sizes eq ""} {
        set sizes $::sizes
    }
    if {![file isfile $path]} {
        return [list "$path: no such file"]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set problems {}
    foreach {instance role} $devices {
        if {![regexp -line "^$instance (.*)\$" $text -> rest]} {
            lappend problems "$path: no $instance"
            continue
        }
        set entry [dict get $sizes $role]
        set target "sky130_fd_pr__[dict get $entry device]"
        if {[lsearch -exact $rest $target] < 0} {
            lappend problems "$path: $instance is not a $target"
        }
        foreach {key want} [list w [dict get $entry w] l [dict get $entry l] nf [dict get $entry fingers]] {
            if {![regexp "(?:^| )$key=(\\S+)" $rest -> value] || ![string is double -strict $value]} {
                lappend problems "$path: $instance has no plain $key"
            } elseif {![same_number $value $want]} {
                lappend problems "$path: $instance has $key=$value, not $want as the $role"
            }
        }
    }
    set calls [regexp -all -line -inline {^x\w+ .* (current_cell_\w+)$} $text]
    if {$cell ne "" && ![llength $calls]} {
        lappend problems "$path: calls no current cell"
    }
    foreach {line called} $calls {
        if {$called ne $cell} {
            lappend problems "$path: calls $called, not the sized $cell"
        }
    }
    if {$pair ne ""} {
        set pairs [regexp -all -line -inline {^x\w+ .* (switch_pair_\w+)$} $text]
        if {![llength $pairs]} {
            lappend problems "$path: calls no switch pair"
        }
        foreach {line called} $pairs {
            if {$called ne $pair} {
                lappend problems "$path: calls $called, not $pair"
            }
        }
    }
    return $problems
}

# Reporting

set passed 0
set failed 0

proc report {name problems {expect_failure 0}} {
    global passed failed
    set ok [expr {$expect_failure ? [llength $problems] > 0 : [llength $problems] == 0}]
    if {$ok} {
        puts "PASS $name"
        incr passed
        return
    }
    puts "FAIL $name"
    if {$expect_failure} {
        puts "    the check let a bad netlist through"
    }
    foreach problem $problems {
        puts "    $problem"
    }
    incr failed
}

# Parser cases

set case_cell {polarity n w 0.84 l 0.35 fingers 2 cascode_device nfet_01v8_lvt cascode_w 0.42 cascode_l 0.35 cascode_fingers 1}
set case_pair {device nfet_01v8_lvt w 0.84 l 0.35 fingers 2}

report "case good current_cell" [check_current_cell [file join $case_dir netlist_good.spice] $case_cell]
report "case good switch_pair" [check_switch_pair [file join $case_dir netlist_good_pair.spice] $case_pair]
report "case W off by 0.01 um" [check_current_cell [file join $case_dir netlist_w_off.spice] $case_cell] 1
report "case missing device" [check_switch_pair [file join $case_dir netlist_missing_device.spice] $case_pair] 1
report "case truncated file" [check_current_cell [file join $case_dir netlist_truncated.spice] $case_cell] 1
report "case garbled file" [check_current_cell [file join $case_dir netlist_garbled.spice] $case_cell] 1
report "case expression left" [check_current_cell [file join $case_dir netlist_expression.spice] $case_cell] 1
report "case m on own subcircuit" [check_current_cell [file join $case_dir netlist_multiplier.spice] $case_cell] 1
report "case missing file" [check_current_cell [file join $case_dir netlist_absent.spice] $case_cell] 1

set bench_devices {xbias bias xsource source xcascode cascode xswitch switch}
set sized_wrapper [pantile::wrapper_name [pantile::current_cell_name [pantile::sized_current_cell]]]
set bench_deck [file join $root benches primitives cell.sp]
report "bench cell sizes" [check_bench $bench_deck $bench_devices $sized_wrapper]

# A copy of source in build/tests with one line changed, as name plus suffix
proc changed_copy {name source pattern replacement suffix} {
    set channel [open $source r]
    set text [read $channel]
    close $channel
    if {![regsub -line $pattern $text $replacement text]} {
        error "$name: '$pattern' is not in [file tail $source]"
    }
    set folder [file join $::root build tests]
    file mkdir $folder
    set path [file join $folder $name$suffix]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Stale copies of the deck, each one line changed, must fail on that line
proc stale_bench {name pattern replacement} {
    return [changed_copy $name $::bench_deck $pattern $replacement .sp]
}
proc expect_problem {problems pattern} {
    if {[string first $pattern [join $problems \n]] < 0} {
        return [list "expected a problem saying '$pattern', got: $problems"]
    }
    return {}
}
set case_pmos {polarity p w 0.84 l 0.35 fingers 2 cascode_device pfet_01v8_lvt cascode_w 0.42 cascode_l 0.35 cascode_fingers 1}
report "case good PMOS current_cell" [check_current_cell [file join $case_dir netlist_good_pmos.spice] $case_pmos]
report "case PMOS cell with an NMOS source" [expect_problem \
    [check_current_cell [file join $case_dir netlist_pmos_nmos_source.spice] $case_pmos] \
    "Msource is sky130_fd_pr__nfet_01v8_lvt, not sky130_fd_pr__pfet_01v8_lvt"]
report "case PMOS cell with its body on vsub" [expect_problem \
    [check_current_cell [file join $case_dir netlist_pmos_vsub.spice] $case_pmos] \
    "has ports 'd cg g s vsub', not 'd cg g s vwell'"]
report "case good deep n-well wrapper" \
    [check_deep_wrapper [file join $case_dir netlist_good_dnwell.spice] switch_pair $case_pair]
report "case deep n-well wrapper with the body on vsub" [expect_problem \
    [check_deep_wrapper [file join $case_dir netlist_dnwell_body_vsub.spice] switch_pair $case_pair] \
    "passes 'outp outn q qb com vsub', not 'outp outn q qb com avss'"]
report "case deep n-well wrapper without avdd" [expect_problem \
    [check_deep_wrapper [file join $case_dir netlist_dnwell_no_avdd.spice] switch_pair $case_pair] \
    "has ports 'outp outn q qb com avss vsub'"]
set case_route shielded_route_m2_w0p3_s0p3_t0p52_e20p0_wrap
report "case good route wrapper" \
    [check_route_wrapper [file join $case_dir netlist_good_route.spice] $case_route {sig shield vsub}]
report "case route wrapper with one end device" [expect_problem \
    [check_route_wrapper [file join $case_dir netlist_route_one_end.spice] $case_route {sig shield vsub}] \
    "1 end devices, not 2"]
report "case route wrapper with an end device off the signal" [expect_problem \
    [check_route_wrapper [file join $case_dir netlist_route_gate_off.spice] $case_route {sig shield vsub}] \
    "XMend is not an end device"]
set stale [stale_bench stale_size {^(xcascode .* w=)\S+} {\1100.0}]
report "case bench with a stale size" [expect_problem [check_bench $stale $bench_devices $sized_wrapper] \
    "xcascode has w=100.0"]
set stale [stale_bench stale_cell {^(xprobe .* )current_cell_\w+$} {\1current_cell_n_w1p0_l1p0_f1_clvt_wc1p0_lc1p0_fc1_wrap}]
report "case bench with a stale cell" [expect_problem [check_bench $stale $bench_devices $sized_wrapper] \
    "calls current_cell_n_w1p0_l1p0_f1_clvt_wc1p0_lc1p0_fc1_wrap, not the sized"]

# Array netlists
set case_array {groups 2 segments 2 device nfet_01v8_lvt w 0.84 l 0.35 fingers 2 pattern {{0 1 1 0}}}
report "case good unit_array" [check_unit_array [file join $case_dir netlist_good_array.spice] $case_array]
report "case array segment on the other group" \
    [expect_problem [check_unit_array [file join $case_dir netlist_array_swapped.spice] $case_array] \
        "1 devices connected as d0 g s vsub, not 2"]
report "case array dummy missing" \
    [expect_problem [check_unit_array [file join $case_dir netlist_array_no_dummy.spice] $case_array] \
        "13 devices connected as s s s vsub, not 14"]
report "case array dummy gate on g" \
    [expect_problem [check_unit_array [file join $case_dir netlist_array_dummy_gate.spice] $case_array] \
        "neither a segment nor a dummy"]
report "case array against a sizing of another width" \
    [expect_problem [check_unit_array [file join $case_dir netlist_good_array.spice] $case_array \
        {source {device nfet_01v8_lvt w 1.7 l 0.35 fingers 4}}] \
        "a group's segments give w 1.68, the sized source has 1.7"]
set case_compacted {groups 2 segments 2 device nfet_01v8_lvt w 4.0 l 1.0 fingers 1 pattern {{0 1 1 0}}
    dummy_width 0.42 dummy_length 0.35 tracks over}
report "case good compacted unit_array" \
    [check_unit_array [file join $case_dir netlist_good_compacted_array.spice] $case_compacted]
report "case compacted array with a full-width row dummy" \
    [expect_problem [check_unit_array [file join $case_dir netlist_array_compacted_dummy.spice] $case_compacted] \
        "are not the drawn"]
set case_series {groups 2 segments 2 device nfet_01v8_lvt w 0.84 l 0.5 fingers 1 series 2 pattern {{0 1 1 0}}}
report "case good series unit_array" \
    [check_unit_array [file join $case_dir netlist_good_series_array.spice] $case_series]
report "case series array segment as one device" \
    [expect_problem [check_unit_array [file join $case_dir netlist_series_array_single.spice] $case_series] \
        "XMd0_2 is connected as d0 g s vsub, neither a segment nor a dummy"]
report "case series array segments sharing an inner net" \
    [expect_problem [check_unit_array [file join $case_dir netlist_series_array_shared_inner.spice] $case_series] \
        "inner net mid0_1 joins 4 devices (drain, drain, source, source)"]
report "case series array against a sizing of one device a segment" \
    [expect_problem [check_unit_array [file join $case_dir netlist_good_series_array.spice] $case_series \
        {source {device nfet_01v8_lvt w 1.68 l 0.5 fingers 2}}] \
        "a segment has 2 devices in series, the sized source 1"]

# Slice decks: the lvt deck holds the sized switch, the native deck the native candidate
source [file join $root sizing sizing.tcl]
foreach {name candidate} {lvt lvt nvt nvt} {
    set switch [dict get $sizing::switch_candidates $candidate]
    set deck_sizes [dict replace $::sizes switch $switch]
    set pair [pantile::wrapper_name [pantile::switch_pair_name $switch]]
    set deck [file join $root benches primitives slice_$name.sp]
    set slice_devices [concat $bench_devices {xcopy copy xmirror_in mirror xmirror_out mirror}]
    report "bench slice_$name sizes" [check_bench $deck $slice_devices $sized_wrapper $deck_sizes $pair]
}
# The sub-DAC's dc bench reads its margins from replica subcircuits, written beside the netlists
# from the unit's sizes
source [file join $root sizing replicas.tcl]
proc file_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
proc check_replicas {deck replicas sizes} {
    set problems {}
    set text [file_text $deck]
    foreach {instance cell} {xsource replica_source xcascode replica_cascode xmirror replica_mirror} {
        if {![regexp -line "^$instance \\S+ \\S+ \\S+ \\S+ $cell\$" $text]} {
            lappend problems "[file tail $deck] does not call $cell as $instance"
        }
    }
    if {[regexp -line {^x\S+ .*sky130_fd_pr__} $text line]} {
        lappend problems "[file tail $deck] holds a kit device of its own: $line"
    }
    if {![file isfile $replicas]} {
        return [concat $problems [list "no [file tail $replicas]"]]
    }
    if {[file_text $replicas] ne [replicas::replica_text $sizes]} {
        lappend problems "[file tail $replicas] is not what the sizes give"
    }
    return $problems
}
set deck [file join $root benches subdac dc.sp]
set replica_file [file join $netlist_dir unit_replicas.spice]
report "bench subdac dc replicas" [check_replicas $deck $replica_file $::sizes]
report "case subdac dc replicas against another cascode" [expect_problem \
    [check_replicas $deck $replica_file \
        [dict replace $::sizes cascode {device nfet_01v8_lvt w 8.0 l 0.5 fingers 2}]] \
    "unit_replicas.spice is not what the sizes give"]
report "case subdac dc deck with a kit device" [expect_problem \
    [check_replicas [changed_copy dc_kit_device $deck {^xsource rsd iref 0 0 replica_source$} \
        {xsource rsd iref 0 0 sky130_fd_pr__nfet_01v8_lvt w=25.2 l=12.6 nf=4} .sp] $replica_file $::sizes] \
    "holds a kit device of its own"]
report "case subdac dc replicas missing" [expect_problem \
    [check_replicas $deck [file join $case_dir unit_replicas_absent.spice] $::sizes] "no unit_replicas_absent.spice"]

set deck [file join $root benches primitives slice_lvt.sp]
report "case slice deck with the other switch pair" [expect_problem \
    [check_bench $deck $bench_devices $sized_wrapper $::sizes switch_pair_nvt_w2p0_l0p5_f2_wrap] \
    "calls switch_pair_lvt_w4p0_l0p35_f2_wrap, not switch_pair_nvt_w2p0_l0p5_f2_wrap"]
report "case slice deck with the other switch" [expect_problem \
    [check_bench $deck $bench_devices $sized_wrapper \
        [dict replace $::sizes switch [dict get $sizing::switch_candidates nvt]]] \
    "xswitch is not a sky130_fd_pr__nfet_03v3_nvt"]

# Exported variants

set sweep [pantile::sweep]

set index 0
foreach params [dict get $sweep current_cell] {
    set cell [pantile::current_cell_name $params]
    set path [file join $netlist_dir [pantile::wrapper_name $cell].spice]
    report "netlist $cell" [check_current_cell $path $params]
    if {$index == 0} {
        report "sizes $cell" [check_current_cell $path $params $::sizes]
    }
    incr index
}

set index 0
foreach params [dict get $sweep switch_pair] {
    set cell [pantile::switch_pair_name $params]
    set path [file join $netlist_dir [pantile::wrapper_name $cell].spice]
    report "netlist $cell" [check_switch_pair $path $params]
    if {$index == 0} {
        report "sizes $cell" [check_switch_pair $path $params $::sizes]
    }
    incr index
}

foreach params [dict get $sweep unit_array] {
    set cell [pantile::unit_array_name $params]
    set path [file join $netlist_dir [pantile::wrapper_name $cell].spice]
    report "netlist $cell" [check_unit_array $path $params]
}
foreach {kind params} [dict get $sweep deep_nwell] {
    set cell [pantile::${kind}_name $params]
    report "netlist $cell in deep n-well" \
        [check_deep_wrapper [file join $netlist_dir [pantile::dnwell_wrapper_name $cell].spice] $kind $params]
}
foreach params [dict get $sweep shielded_route] {
    set wrapper [pantile::wrapper_name [pantile::shielded_route_name $params]]
    report "netlist $wrapper" [check_route_wrapper [file join $netlist_dir $wrapper.spice] $wrapper \
        [pantile::route_ports $params]]
}
foreach params [dict get $sweep route_coupling] {
    set cell [pantile::route_coupling_name $params]
    report "netlist $cell" [check_route_wrapper [file join $netlist_dir $cell.spice] $cell [pantile::route_ports $params 1]]
}
set sized_array [pantile::sized_unit_array]
set path [file join $netlist_dir [pantile::wrapper_name [pantile::unit_array_name $sized_array]].spice]
report "sizes sub-DAC array" [check_unit_array $path $sized_array $::sizes]

# Sub-DAC

set pdk_root /opt/pdk
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk_root $env(PDK_ROOT)
}
set kit_cells [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# Decoder cells: output pin and its function of the inputs
set decoder_functions {
    sky130_fd_sc_hd__inv_4   {Y {!$A}}
    sky130_fd_sc_hd__inv_8   {Y {!$A}}
    sky130_fd_sc_hd__inv_16  {Y {!$A}}
    sky130_fd_sc_hd__nand3_1 {Y {!($A && $B && $C)}}
    sky130_fd_sc_hd__nand3_2 {Y {!($A && $B && $C)}}
    sky130_fd_sc_hd__nand3_4 {Y {!($A && $B && $C)}}
    sky130_fd_sc_hd__nand2_1 {Y {!($A && $B)}}
    sky130_fd_sc_hd__nand2_2 {Y {!($A && $B)}}
    sky130_fd_sc_hd__nand2_4 {Y {!($A && $B)}}
    sky130_fd_sc_hd__o21ai_1 {Y {!(($A1 || $A2) && $B1)}}
    sky130_fd_sc_hd__o21ai_2 {Y {!(($A1 || $A2) && $B1)}}
    sky130_fd_sc_hd__o21ai_4 {Y {!(($A1 || $A2) && $B1)}}
    sky130_fd_sc_hd__or3_1   {X {$A || $B || $C}}
    sky130_fd_sc_hd__or2_1   {X {$A || $B}}
    sky130_fd_sc_hd__a21o_1  {X {($A1 && $A2) || $B1}}
    sky130_fd_sc_hd__buf_1   {X {$A}}
    sky130_fd_sc_hd__o21a_1  {X {($A1 || $A2) && $B1}}
    sky130_fd_sc_hd__and2_1  {X {$A && $B}}
    sky130_fd_sc_hd__and3_1  {X {$A && $B && $C}}
}
set decoder_supplies {VGND dvss VNB dvss VPB dvdd VPWR dvdd}
set decoder_depth 8

# Decoder pin orders from the kit
proc decoder_ports {} {
    global kit_cells decoder_functions
    set ports [dict create]
    foreach entry [read_lines $kit_cells] {
        set words [regexp -all -inline {\S+} [lindex $entry 1]]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [dict exists $decoder_functions [lindex $words 1]]} {
            dict set ports [lindex $words 1] [lrange $words 2 end]
        }
    }
    dict for {cell entry} $decoder_functions {
        if {![dict exists $ports $cell]} {
            error "$kit_cells: no .subckt $cell"
        }
        if {[lindex $entry 0] ni [dict get $ports $cell]} {
            error "$kit_cells: $cell has no pin [lindex $entry 0]"
        }
    }
    return $ports
}

proc cell_output {function values} {
    dict with values {}
    return [expr $function]
}

# Levels of a net at codes 0 to 7, through the one kit cell driving it; every cell
# reached goes on the list named by visited_name, also when the walk fails
proc net_levels {net cells visited_name reader {depth 0}} {
    global decoder_functions decoder_supplies decoder_depth
    upvar 1 $visited_name visited
    if {$net in {dvss dvdd}} {
        return [lrepeat 8 [expr {$net eq "dvdd"}]]
    }
    if {[regexp {^b\[([0-2])\]$} $net -> bit]} {
        return [lmap code {0 1 2 3 4 5 6 7} {expr {($code >> $bit) & 1}}]
    }
    if {$depth >= $decoder_depth} {
        error "subdac: decoder more than $decoder_depth cells deep at $net$reader, a loop?"
    }

    set drivers {}
    dict for {name cell} $cells {
        set output [lindex [dict get $decoder_functions [dict get $cell target]] 0]
        if {[dict get $cell pins $output] eq $net} {
            lappend drivers $name
        }
    }
    if {[llength $drivers] == 0} {
        error "subdac: 0 decoder cells drive $net$reader, not one"
    }

    # Only a bit complement may have copies in parallel, each the same cell on the same inputs
    if {[llength $drivers] > 1 && ![regexp {^b[0-2]n$} $net]} {
        error "subdac: [llength $drivers] decoder cells drive $net$reader, not one"
    }
    set name [lindex $drivers 0]
    set first [dict get $cells $name]
    foreach other [lrange $drivers 1 end] {
        set cell [dict get $cells $other]
        if {[dict get $cell target] ne [dict get $first target] || [dict get $cell pins] ne [dict get $first pins]} {
            error "subdac: [llength $drivers] decoder cells drive $net$reader, and $other differs from $name"
        }
    }
    foreach driver $drivers {
        if {$driver ni $visited} {
            lappend visited $driver
        }
    }

    set cell [dict get $cells $name]
    lassign [dict get $decoder_functions [dict get $cell target]] output function
    set columns [dict create]
    set failure ""
    dict for {pin node} [dict remove [dict get $cell pins] $output {*}[dict keys $decoder_supplies]] {
        if {[catch {net_levels $node $cells visited " ($pin of $name)" [expr {$depth + 1}]} column]} {
            if {$failure eq ""} {
                set failure $column
            }
            continue
        }
        dict set columns $pin $column
    }
    if {$failure ne ""} {
        error $failure
    }
    set levels {}
    for {set code 0} {$code < 8} {incr code} {
        set values [dict map {pin column} $columns {lindex $column $code}]
        lappend levels [cell_output $function $values]
    }
    return $levels
}

# Line k (net tk) is high for the codes b[2:0] above k, and its inverse (net tbk) for the others
proc decoder_problems {cells line {net ""}} {
    upvar 1 used used
    if {$net eq ""} {
        set net t$line
    }
    set visited {}
    set failed [catch {net_levels $net $cells visited ""} levels]
    lappend used {*}$visited
    if {$failed} {
        return [list $levels]
    }
    set high [lsearch -all -exact $levels 1]
    set want {}
    for {set code 0} {$code < 8} {incr code} {
        if {($code > $line) != ($net eq "tb$line")} {
            lappend want $code
        }
    }
    if {$high eq $want} {
        return {}
    }
    set name [lindex $visited 0]
    set through ""
    if {[llength $visited] > 1} {
        set through " fed by [join [lrange $visited 1 end] {, }]"
    }
    return [list "subdac: $net from $name ([dict get $cells $name target])$through is high for codes {$high}, not {$want}"]
}

proc driver_devices {sizes} {
    set devices {}
    foreach {role pattern entry} {
        "inverter N" {=tn t dvss dvss} inverter_n
        "inverter P" {=tn t dvdd dvdd} inverter_p
        "pass N"     {=tp dvdd t dvss} pass_n
        "pass P"     {=tp dvss t dvdd} pass_p
        "q N"        {q =tn dvss dvss} output_n
        "q P"        {q =tn dvdd dvdd} output_p
        "qb N"       {qb =tp dvss dvss} output_n
        "qb P"       {qb =tp dvdd dvdd} output_p
    } {
        lappend devices [list $role $pattern {*}[size_of [dict get $sizes driver_$entry]]]
    }
    return $devices
}

# The sized pair and array of a sizing; pantile's sized cells read the global one
proc sized_subdac_cells {sizes} {
    set live $::sizes
    set ::sizes $sizes
    try {
        set array [pantile::compacted_unit_array]
        return [list [pantile::switch_pair_name [pantile::sized_switch_pair]] \
            [pantile::unit_array_name $array] [dict get $array groups]]
    } finally {
        set ::sizes $live
    }
}

# The one instance calling target (a glob) with the given pins on the given nodes; it goes on
# the caller's used list, and any other count on its problems
proc one_instance {instances target pins} {
    upvar 1 problems problems used used
    set found {}
    foreach instance $instances {
        set fits [string match $target [dict get $instance target]]
        dict for {pin node} $pins {
            if {![dict exists $instance pins $pin] || [dict get $instance pins $pin] ne $node} {
                set fits 0
            }
        }
        if {$fits} {
            lappend found $instance
        }
    }
    if {[llength $found] != 1} {
        set where [join [lmap {pin node} $pins {list $pin on $node}] ", "]
        lappend problems "subdac: [llength $found] instances of $target[expr {$where eq "" ? "" : " with $where"}], not one"
        return {}
    }
    lappend used [dict get [lindex $found 0] name]
    return [lindex $found 0]
}

proc wrong_pins {instance want} {
    set problems {}
    dict for {pin node} $want {
        set found [dict get $instance pins $pin]
        if {$found ne $node} {
            lappend problems "subdac: [dict get $instance name] has $pin on $found, not $node"
        }
    }
    return $problems
}

proc device_problems {instance role entry} {
    set name [dict get $instance name]
    set params [dict get $instance params]
    set model "sky130_fd_pr__[dict get $entry device]"
    set problems {}
    if {[dict get $instance target] ne $model} {
        lappend problems "subdac: $role $name is [dict get $instance target], not $model"
    }
    foreach {key value} [list w [dict get $entry w] l [dict get $entry l] nf [dict get $entry fingers]] {
        if {![dict exists $params $key]} {
            lappend problems "subdac: $role $name has no $key"
        } elseif {![same_number [dict get $params $key] $value]} {
            lappend problems "subdac: $role $name has $key=[dict get $params $key], not $value"
        }
    }
    return $problems
}

# Multipliers outside check_devices
proc multiplier_problems {subckts cells} {
    set problems {}
    foreach cell $cells {
        foreach instance [dict get $subckts $cell instances] {
            set name [dict get $instance name]
            set params [dict get $instance params]
            if {[dict exists $subckts [dict get $instance target]] && [dict size $params]} {
                lappend problems "$cell: $name passes parameters to [dict get $instance target]: $params"
            } elseif {[dict exists $params m] && ![same_number [dict get $params m] 1]} {
                lappend problems "$cell: $name has m=[dict get $params m]"
            }
        }
    }
    return $problems
}

# A call of the core stands for the core's instances, its inner nets named through the call as
# ngspice names them (xcore.vcas)
proc expand_core {instances subckts} {
    set expanded {}
    foreach instance $instances {
        set target [dict get $instance target]
        if {$target ne "subdac_core" || ![dict exists $subckts $target]
                || [llength [dict get $instance nodes]] != [llength [dict get $subckts $target ports]]} {
            lappend expanded $instance
            continue
        }
        set outer [dict create]
        foreach port [dict get $subckts $target ports] node [dict get $instance nodes] {
            dict set outer $port $node
        }
        set call [dict get $instance name]
        foreach inner [dict get $subckts $target instances] {
            set nodes [lmap node [dict get $inner nodes] {
                expr {[dict exists $outer $node] ? [dict get $outer $node] : "$call.$node"}
            }]
            lappend expanded [dict replace $inner name $call.[dict get $inner name] nodes $nodes]
        }
    }
    return $expanded
}

# Instances with their pins by name; a call of an unknown cell or with a wrong node count is a problem
proc pinned_instances {instances cell_ports} {
    set pinned {}
    set problems {}
    foreach instance $instances {
        set name [dict get $instance name]
        set target [dict get $instance target]
        set nodes [dict get $instance nodes]
        if {[string match sky130_fd_pr__* $target]} {
            set ports {d g s b}
        } elseif {[dict exists $cell_ports $target]} {
            set ports [dict get $cell_ports $target]
        } else {
            lappend problems "subdac: $name calls $target, not a cell of the sub-DAC"
            continue
        }
        if {[llength $nodes] != [llength $ports]} {
            lappend problems "subdac: $name has [llength $nodes] nodes for the [llength $ports] pins of $target"
            continue
        }
        set pins {}
        foreach port $ports node $nodes {
            dict set pins $port $node
        }
        lappend pinned [dict replace $instance pins $pins]
    }
    return [list $pinned $problems]
}

# Array, cascodes, switch pairs and bias branch among the pinned instances; gates maps a line to
# the nodes that its pair's q and qb must sit on. Returns the problems, the instances accounted
# for, and whether the walk got past the array and the reference cascode.
proc core_problems {top sizes pair array groups gates} {
    set problems {}
    set used {}

    # Array and reference cascode
    set unit_array [one_instance $top $array {}]
    if {$unit_array eq ""} {
        return [list $problems $used 0]
    }
    lappend problems {*}[wrong_pins $unit_array {g iref s avss vsub avss}]
    set reference [one_instance $top sky130_fd_pr__* [list s [dict get $unit_array pins d0]]]
    if {$reference eq ""} {
        return [list $problems $used 0]
    }
    lappend problems {*}[wrong_pins $reference {d iref b avss}]
    lappend problems {*}[device_problems $reference "reference cascode" [dict get $sizes cascode]]
    set vcas [dict get $reference pins g]

    # Cascode and switch pair of array group k + 1
    for {set line 0} {$line < $groups - 1} {incr line} {
        set cascode [one_instance $top sky130_fd_pr__* [list s [dict get $unit_array pins d[expr {$line + 1}]]]]
        if {$cascode eq ""} {
            continue
        }
        lappend problems {*}[wrong_pins $cascode [list g $vcas b avss]]
        lappend problems {*}[device_problems $cascode "cascode $line" [dict get $sizes cascode]]
        set switch_pair [one_instance $top $pair [list com [dict get $cascode pins d]]]
        if {$switch_pair eq ""} {
            continue
        }
        lappend problems {*}[wrong_pins $switch_pair {outp outp outn outn vsub avss}]
        if {[dict exists $gates $line]} {
            lappend problems {*}[wrong_pins $switch_pair [dict get $gates $line]]
        }
    }

    # Bias branch
    set bias [one_instance $top sky130_fd_pr__* [list d $vcas g $vcas]]
    if {$bias ne ""} {
        lappend problems {*}[wrong_pins $bias {s avss b avss}]
        lappend problems {*}[device_problems $bias bias [dict get $sizes bias]]
    }
    set decouple [one_instance $top sky130_fd_pr__* [list d avss g $vcas]]
    if {$decouple ne ""} {
        lappend problems {*}[wrong_pins $decouple {s avss b avss}]
        lappend problems {*}[device_problems $decouple decouple [dict get $sizes decouple]]
    }
    # A copy in series is found by its device on avss, the second one by its source on the first's drain
    set copy_entry [dict get $sizes copy]
    set series [expr {[dict exists $copy_entry series] ? [dict get $copy_entry series] : 1}]
    set copy [one_instance $top sky130_fd_pr__* [expr {$series == 2 ? {g iref s avss} : {g iref}}]]
    if {$copy ne ""} {
        lappend problems {*}[wrong_pins $copy {s avss b avss}]
        lappend problems {*}[device_problems $copy copy $copy_entry]
        set mirror_gate [dict get $copy pins d]
        if {$series == 2} {
            set upper [one_instance $top sky130_fd_pr__* [list g iref s $mirror_gate]]
            set mirror_gate ""
            if {$upper ne ""} {
                lappend problems {*}[wrong_pins $upper {b avss}]
                lappend problems {*}[device_problems $upper "upper copy" $copy_entry]
                set mirror_gate [dict get $upper pins d]
            }
        }
    }
    if {$copy ne "" && $mirror_gate ne ""} {
        foreach role {"mirror in" "mirror out"} drain [list $mirror_gate $vcas] {
            set mirror [one_instance $top sky130_fd_pr__* [list d $drain g $mirror_gate]]
            if {$mirror ne ""} {
                lappend problems {*}[wrong_pins $mirror {s avdd b avdd}]
                lappend problems {*}[device_problems $mirror $role [dict get $sizes mirror]]
            }
        }
    }
    return [list $problems $used 1]
}

proc unexpected_instances {top used} {
    set problems {}
    foreach instance $top {
        if {[dict get $instance name] ni $used} {
            lappend problems "subdac: unexpected instance [dict get $instance name]"
        }
    }
    return $problems
}

# Sub-DAC against a sizing, the live one by default; a call of subdac_core is checked through
proc check_subdac {path {sizes {}}} {
    if {$sizes eq ""} {
        set sizes $::sizes
    }
    if {[catch {parse_netlist $path} subckts]} {
        return [list $subckts]
    }
    if {[catch {decoder_ports} cell_ports]} {
        return [list $cell_ports]
    }
    if {[catch {sized_subdac_cells $sizes} cells]} {
        return [list $cells]
    }
    lassign $cells pair array groups

    # Cells of the file; the parser's port list has b[2] in braces, and check_ports compares strings
    set problems [check_ports $subckts subdac [lrange [dict get $pantile::ports subdac] 0 end]]
    set cells [list switch_driver [dict get $pantile::ports switch_driver] \
        $pair [dict get $pantile::ports switch_pair] $array [pantile::unit_array_ports $groups]]
    if {[dict exists $subckts subdac_core]} {
        lappend cells subdac_core [dict get $pantile::ports subdac_core]
    }
    foreach {cell ports} $cells {
        lappend problems {*}[check_ports $subckts $cell $ports]
        dict set cell_ports $cell $ports
    }
    if {[llength $problems]} {
        return $problems
    }
    lappend problems {*}[check_devices $subckts switch_driver [dict get $pantile::ports switch_driver] \
        [driver_devices $sizes]]
    lappend problems {*}[check_devices $subckts $pair [dict get $pantile::ports switch_pair] \
        [switch_pair_devices [size_of [dict get $sizes switch]] [size_of [dict get $sizes dummy]]]]
    lappend problems {*}[multiplier_problems $subckts [dict keys [dict filter $subckts key subdac subdac_core $array]]]

    # Pins of the top's instances
    lassign [pinned_instances [expand_core [dict get $subckts subdac instances] $subckts] $cell_ports] top found
    lappend problems {*}$found

    # Decoder cells
    set decoder [dict create]
    foreach instance $top {
        if {[string match sky130_fd_sc_hd__* [dict get $instance target]]} {
            lappend problems {*}[wrong_pins $instance $::decoder_supplies]
            dict set decoder [dict get $instance name] $instance
        }
    }

    # Decoder line and driver of each slice
    set used {}
    set gates [dict create]
    for {set line 0} {$line < $groups - 1} {incr line} {
        # an inverted line's driver feeds the pair's q from its qb
        set net t$line
        foreach instance $top {
            if {[dict get $instance target] eq "switch_driver" && [dict get $instance pins t] eq "tb$line"} {
                set net tb$line
            }
        }
        lappend problems {*}[decoder_problems $decoder $line $net]
        set driver [one_instance $top switch_driver [list t $net]]
        if {$driver ne ""} {
            lappend problems {*}[wrong_pins $driver {dvdd dvdd dvss dvss}]
            set outputs [expr {$net eq "tb$line" ? {qb q} : {q qb}}]
            dict set gates $line [list q [dict get $driver pins [lindex $outputs 0]] \
                qb [dict get $driver pins [lindex $outputs 1]]]
        }
    }

    lassign [core_problems $top $sizes $pair $array $groups $gates] found core_used complete
    lappend problems {*}$found
    if {$complete} {
        lappend problems {*}[unexpected_instances $top [concat $used $core_used]]
    }
    return $problems
}

# The analog core on its own: the switch gates are its q and qb pins, and vsub is a pin that no
# device touches
proc check_subdac_core {path {sizes {}}} {
    if {$sizes eq ""} {
        set sizes $::sizes
    }
    if {[catch {parse_netlist $path} subckts]} {
        return [list $subckts]
    }
    if {[catch {sized_subdac_cells $sizes} cells]} {
        return [list $cells]
    }
    lassign $cells pair array groups

    set problems {}
    set cell_ports [dict create]
    foreach {cell ports} [list subdac_core [dict get $pantile::ports subdac_core] \
            $pair [dict get $pantile::ports switch_pair] $array [pantile::unit_array_ports $groups]] {
        lappend problems {*}[check_ports $subckts $cell $ports]
        dict set cell_ports $cell $ports
    }
    if {[llength $problems]} {
        return $problems
    }
    lappend problems {*}[check_devices $subckts $pair [dict get $pantile::ports switch_pair] \
        [switch_pair_devices [size_of [dict get $sizes switch]] [size_of [dict get $sizes dummy]]]]
    lappend problems {*}[multiplier_problems $subckts [list subdac_core $array]]

    set instances [dict get $subckts subdac_core instances]
    foreach instance $instances {
        if {"vsub" in [dict get $instance nodes]} {
            lappend problems "subdac_core: [dict get $instance name] touches vsub"
        }
    }
    lassign [pinned_instances $instances $cell_ports] top found
    lappend problems {*}$found

    set gates [dict create]
    for {set line 0} {$line < $groups - 1} {incr line} {
        dict set gates $line [list q q$line qb qb$line]
    }
    lassign [core_problems $top $sizes $pair $array $groups $gates] found used complete
    lappend problems {*}$found
    if {$complete} {
        lappend problems {*}[unexpected_instances $top $used]
    }
    return $problems
}

# The block holds one call of the core, xcore, with every pin on its own net and vsub on dvss,
# and no kit device of its own
proc check_subdac_hierarchy {path} {
    if {[catch {parse_netlist $path} subckts]} {
        return [list $subckts]
    }
    set ports [dict get $pantile::ports subdac_core]
    set problems [check_ports $subckts subdac [lrange [dict get $pantile::ports subdac] 0 end]]
    lappend problems {*}[check_ports $subckts subdac_core $ports]
    if {[llength $problems]} {
        return $problems
    }
    set calls {}
    foreach instance [dict get $subckts subdac instances] {
        set target [dict get $instance target]
        if {$target eq "subdac_core"} {
            lappend calls $instance
        } elseif {[string match sky130_fd_pr__* $target]} {
            lappend problems "subdac: [dict get $instance name] is a kit device outside the core"
        }
    }
    if {[llength $calls] != 1} {
        return [concat $problems [list "subdac: [llength $calls] instances of subdac_core, not one"]]
    }
    set call [lindex $calls 0]
    if {[dict get $call name] ne "xcore"} {
        lappend problems "subdac: the core's instance is [dict get $call name], not xcore"
    }
    set want [lreplace $ports end end dvss]
    if {[dict get $call nodes] ne $want} {
        lappend problems "subdac: [dict get $call name] passes '[dict get $call nodes]', not '$want'"
    }
    return $problems
}

# The cases keep the sizing that they were cut from
source [file join $case_dir netlist_subdac_sizes.tcl]
proc subdac_case {name} {
    return [check_subdac [file join $::case_dir netlist_subdac_$name.spice] $::case_sizes]
}
report "case good sub-DAC" [subdac_case good]
foreach {name message pattern} {
    decoder_pins "sub-DAC decoder cell with A1 and B1 exchanged" "t2 from xdecode2 (sky130_fd_sc_hd__o21ai_1) fed by xinvert2, xinvert0, xinvert1 is high for codes {2 3 5 6 7}"
    decoder_cell "sub-DAC line t4 from an and2" "t4 from xdecode4 (sky130_fd_sc_hd__and2_1) is high for codes {6 7}"
    decoder_inverter "sub-DAC bit 1 inverter on b[0]" "t1 from xdecode1 (sky130_fd_sc_hd__nand2_1) fed by xinvert2, xinvert1 is high for codes {1 3 4 5 6 7}"
    decouple_missing "sub-DAC without its decoupling device" "0 instances of sky130_fd_pr__* with d on avss, g on vcas, not one"
    q_swapped "sub-DAC pair with q and qb swapped" "xpair2 has q on qb2, not q2"
    cascode_l "sub-DAC cascode L off by 0.01 um" "cascode 5 XMcascode5 has l=1.01, not 1.0"
    driver_width "sub-DAC driver output with a stale width" "switch_driver: q P XMq_p has w=1.26, not 2.0"
    pair_multiplier "sub-DAC switch pair called with m=2" "xpair3 passes parameters to switch_pair_lvt_w4p0_l0p35_f2: m 2"
    resistor "sub-DAC with a resistor" "unexpected element 'Rload'"
    mirror_body "sub-DAC mirror output with its body on avss" "XMmirror_out has b on avss, not avdd"
    truncated "sub-DAC truncated" ".subckt subdac has no .ends (truncated?)"
    absent "sub-DAC netlist missing" "netlist_subdac_absent.spice: no such file"
} {
    report "case $message" [expect_problem [subdac_case $name] $pattern]
}

report "case flat sub-DAC without its core" \
    [expect_problem [check_subdac_hierarchy [file join $case_dir netlist_subdac_good.spice]] \
        "no .subckt subdac_core"]
report "case sub-DAC core netlist missing" \
    [expect_problem [check_subdac_core [file join $case_dir netlist_subdac_core_absent.spice]] \
        "netlist_subdac_core_absent.spice: no such file"]

# Copies of the exported netlists, each with one line changed, must fail on that line
proc netlist_mutant {name source pattern replacement} {
    return [changed_copy $name $source $pattern $replacement .spice]
}
foreach {name source pattern replacement check message expected} {
    core_ports subdac_core.spice {^(\.subckt subdac_core .*) avss vsub$} {\1 vsub avss} check_subdac_core
        "core with avss and vsub exchanged" ".subckt subdac_core has ports"
    core_body_vsub subdac_core.spice {^(XMbias vcas vcas avss) avss } {\1 vsub } check_subdac_core
        "core bias device with its body on vsub" "subdac_core: XMbias touches vsub"
    core_end subdac_core.spice {^\.ends$} ".ends\n.end" check_subdac_core
        "core netlist with a top-level .end" "unexpected card .end"
    core_cascode_l subdac_core.spice {^(XMcascode3 .* L=)1 } {\11.01 } check_subdac_core
        "core cascode L off by 0.01 um" "cascode 3 XMcascode3 has l=1.01, not 1.0"
    core_q_swapped subdac_core.spice {^(xpair4 outp outn) q4 qb4 } {\1 qb4 q4 } check_subdac_core
        "core pair with q and qb swapped" "xpair4 has q on qb4, not q4"
    two_cores subdac.spice {^xcore (.*)$} "xcore \\1\nxcore2 \\1" check_subdac_hierarchy
        "sub-DAC with two cores" "2 instances of subdac_core, not one"
    core_vsub_avss subdac.spice {^(xcore .*) dvss (subdac_core)$} {\1 avss \2} check_subdac_hierarchy
        "sub-DAC core with vsub on avss" "xcore passes"
    core_renamed subdac.spice {^xcore } {xanalog } check_subdac_hierarchy
        "sub-DAC core instance renamed" "the core's instance is xanalog, not xcore"
    core_mirror_body subdac.spice {^(XMmirror_out vcas pgate avdd) avdd } {\1 avss } check_subdac
        "sub-DAC core mirror output with its body on avss" "xcore.XMmirror_out has b on avss, not avdd"
    inverted_unswapped subdac.spice {^xdrive6 tb6 qb6 q6 } {xdrive6 tb6 q6 qb6 } check_subdac
        "sub-DAC inverted line with its driver's outputs straight" "has q on q6, not qb6"
    inverted_cell subdac.spice {^(xdecode6 .* tb6) sky130_fd_sc_hd__nand3_2$} {\1 sky130_fd_sc_hd__and3_1} check_subdac
        "sub-DAC inverted line from an and3" "tb6 from xdecode6 (sky130_fd_sc_hd__and3_1) is high for codes {7}"
    parallel_input subdac.spice {^xinvert2b b\[2\] } {xinvert2b b[1] } check_subdac
        "sub-DAC parallel bit inverter on another bit" "2 decoder cells drive b2n (A of xdecode0), and xinvert2b differs from xinvert2"
    parallel_cell subdac.spice {^(xinvert2b .*) sky130_fd_sc_hd__inv_16$} {\1 sky130_fd_sc_hd__inv_8} check_subdac
        "sub-DAC parallel bit inverters of two sizes" "and xinvert2b differs from xinvert2"
    parallel_gate subdac.spice {^xdecode0 (.*)$} "xdecode0 \\1\nxdecode0b \\1" check_subdac
        "sub-DAC line gate with a copy in parallel" "2 decoder cells drive t0"
} {
    if {[catch {netlist_mutant $name [file join $netlist_dir $source] $pattern $replacement} path]} {
        report "case $message" [list $path]
        continue
    }
    report "case $message" [expect_problem [$check $path] $expected]
}

# The reference copy as two devices in series, in a copy of the core's netlist
set series_sizes $::sizes
dict set series_sizes copy series 2
set core [file join $netlist_dir subdac_core.spice]
if {[catch {netlist_mutant core_copy_series $core {^XMcopy pgate iref avss (.*)$} \
        "XMcopy pgate iref copy_mid \\1\nXMcopy_lower copy_mid iref avss \\1"} path]} {
    report "case core copy in series" [list $path]
} else {
    report "case core copy in series" [check_subdac_core $path $series_sizes]
    report "case core copy in series against one copy device" [expect_problem [check_subdac_core $path] \
        "2 instances of sky130_fd_pr__* with g on iref, not one"]
}
report "case core one copy device against a copy in series" \
    [expect_problem [check_subdac_core $core $series_sizes] \
        "0 instances of sky130_fd_pr__* with g on iref, s on pgate, not one"]

report "netlist subdac" [check_subdac [file join $netlist_dir subdac.spice]]
report "netlist subdac hierarchy" [check_subdac_hierarchy [file join $netlist_dir subdac.spice]]
report "netlist subdac_core" [check_subdac_core [file join $netlist_dir subdac_core.spice]]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
