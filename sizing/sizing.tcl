#!/usr/bin/env tclsh
# Sizing of the sub-DAC unit: tclsh sizing/sizing.tcl writes sizing/sizes.tcl, and with
# --sigma S --ratio W/L [--series 2] [--switch lvt|nvt|nvt_long] --out FILE a candidate unit

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}

    variable unit_current 10e-6
    variable mismatch_target 0.0035
    variable avt 5.46e-3
    variable source_ratio 2.0
    variable source_fingers 4
    variable vdsat_excess 0.05
    variable supply 1.2
    variable output_low 0.6
    variable rout_target 4e6
    variable switch_candidates {
        lvt {device nfet_01v8_lvt w 4.0 l 0.35 fingers 2}
        nvt {device nfet_03v3_nvt w 2.0 l 0.5 fingers 2}
    }
    variable switch {}
    variable slice_figures_csv sizing/slice.csv
    variable slice_bounds {
        unit_current {9.5 10.5}
        rout {4.0 {}}
        margin_source {0.0 {}}
        margin_cascode {0.0 {}}
        off_leak {{} 500.0}
    }
    variable cascode_l 1.0
    variable cascode_fingers 2
    variable cascode_widths {2.0 4.0 8.0 16.0 32.0}
    variable headroom_reserve 0.1
    variable bias_w 1.0
    variable bias_lengths {0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.2 2.4 2.6 2.8 3.0 3.5 4.0}
    variable bias_reserve 0.02
    variable bias_branch_current 10e-6
    variable mirror {device pfet_01v8_lvt w 16.0 l 2.0 fingers 4}

    # About 1 pF of gate on the cascode gate, whose bias diode alone lets a code step move it for
    # several ns, and the source devices' drains follow it
    variable decouple {device nfet_01v8_lvt w 12.0 l 10.0 fingers 1}

    # Switch drivers pull up harder than they pull down, so that q and qb cross high and a pair
    # never has both switches off
    variable driver {
        inverter_n {device nfet_01v8 w 0.42 l 0.15 fingers 1}
        inverter_p {device pfet_01v8 w 0.84 l 0.15 fingers 1}
        pass_n     {device nfet_01v8 w 0.42 l 0.15 fingers 1}
        pass_p     {device pfet_01v8 w 0.84 l 0.15 fingers 1}
        output_n   {device nfet_01v8 w 0.58 l 0.15 fingers 1}
        output_p   {device pfet_01v8 w 4.8 l 0.15 fingers 1}
    }
    variable surface_potential 0.8
}

# Equation 4.3 of the thesis
proc sizing::thesis_unit_current {} {
    set current [expr {1.2 / (1000.0 * (2 ** 7 - 1))}]
    if {abs($current - 9.449e-6) > 0.5e-9} {
        error "sizing: thesis unit current came out as [format %.4g $current] A, not 9.449 uA"
    }
    return $current
}

proc sizing::thermal {corner_data} {
    return [expr {8.617333e-5 * ([dict get $corner_data temp] + 273.15)}]
}

proc sizing::inversion {corner_data ratio current} {
    dict with corner_data {}
    set ut [thermal $corner_data]
    return [expr {$current / (2.0 * $n * $kp * $ratio * $ut * $ut)}]
}

proc sizing::gm_over_id {corner_data ratio current} {
    set ic [inversion $corner_data $ratio $current]
    set root_ic [expr {sqrt($ic)}]
    return [expr {(1.0 - exp(-$root_ic)) / ([dict get $corner_data n] * [thermal $corner_data] * $root_ic)}]
}

proc sizing::vdsat {corner_data ratio current} {
    set ic [inversion $corner_data $ratio $current]
    set ut [thermal $corner_data]
    return [expr {$ut * (2.0 * sqrt($ic + 0.25) + [dict get $corner_data vdsat_offset])}]
}

proc sizing::threshold {corner_data source_body} {
    variable surface_potential
    dict with corner_data {}
    return [expr {$vt0 + $gamma * (sqrt($surface_potential + $source_body) - sqrt($surface_potential))}]
}

proc sizing::vgs {corner_data ratio current source_body} {
    set ic [inversion $corner_data $ratio $current]
    set ut [thermal $corner_data]
    set n [dict get $corner_data n]
    return [expr {[threshold $corner_data $source_body] + 2.0 * $n * $ut * log(exp(sqrt($ic)) - 1.0)}]
}

# Log-log interpolation in a {x y x y ...} table
proc sizing::interpolate_log {table x what} {
    set xs [dict keys $table]
    if {$x < [lindex $xs 0] - 1e-12 || $x > [lindex $xs end] + 1e-12} {
        error "sizing: $what $x is outside the Early table ([lindex $xs 0] to [lindex $xs end])"
    }
    foreach {x1 y1} $table {
        if {abs($x - $x1) < 1e-12} {return $y1}
        if {[info exists x0] && $x < $x1} {
            set fraction [expr {log($x / $x0) / log($x1 / $x0)}]
            return [expr {exp(log($y0) + $fraction * (log($y1) - log($y0)))}]
        }
        set x0 $x1
        set y0 $y1
    }
}

# Early voltage at a length and drain-source voltage
proc sizing::early {corner_data length drain} {
    set by_drain {}
    dict for {voltage table} [dict get $corner_data early] {
        lappend by_drain $voltage [interpolate_log $table $length length]
    }
    return [interpolate_log $by_drain $drain "drain voltage"]
}

# The Early table starts at 0.2 V, so a device with less is read there, which overstates its r_o
proc sizing::clamp {drain} {
    return [expr {max(0.2, min(0.6, $drain))}]
}

proc sizing::output_resistance {corner_data length current drain} {
    return [expr {[early $corner_data $length $drain] / $current}]
}

# Source voltage of a switch whose gate sits at the supply, body on ground
proc sizing::switch_source {corner_data ratio current gate} {
    set source 0.4
    for {set step 0} {$step < 200} {incr step} {
        set next [expr {$gate - [vgs $corner_data $ratio $current $source]}]
        if {abs($next - $source) < 1e-7} {return $next}
        set source [expr {0.5 * ($source + $next)}]
    }
    error "sizing: the switch source voltage did not settle"
}

proc sizing::worst {values} {
    if {[llength $values] == 0} {
        error "sizing: no values to take the least of"
    }
    set least [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "sizing: '$value' is not a number"
        }
        if {$value < $least} {set least $value}
    }
    return $least
}

proc sizing::greatest {values} {
    set negated {}
    foreach value $values {
        if {![string is double -strict $value]} {
            error "sizing: '$value' is not a number"
        }
        lappend negated [expr {-$value}]
    }
    return [expr {-[worst $negated]}]
}

proc sizing::round_up {value step} {
    return [number [expr {$step * ceil($value / $step - 1e-9)}]]
}

proc sizing::number {value} {
    set text [string trimright [format %.3f $value] 0]
    if {[string index $text end] eq "."} {append text 0}
    return $text
}

# row -> corner -> value, from a values table that signoff writes; comment lines are skipped, and
# so are rows that match none of the given patterns, which may hold several values a corner
proc sizing::read_values {path {patterns *}} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set values [dict create]
    set header {}
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "#"} continue
        if {$header eq ""} {
            set header $line
            if {$header ne "row,where,value,unit,netlist"} {
                error "$path:$number: unexpected header '$header'"
            }
            continue
        }
        set fields [split $line ,]
        set wanted 0
        foreach pattern $patterns {
            if {[string match $pattern [lindex $fields 0]]} {
                set wanted 1
            }
        }
        if {!$wanted} continue
        if {[llength $fields] != 5} {
            error "$path:$number: expected 5 fields in '$line'"
        }
        lassign $fields row where value
        if {![string is double -strict $value]} {
            error "$path:$number: value '$value' is not a number"
        }
        if {[dict exists $values $row $where]} {
            error "$path:$number: $row at $where appears twice"
        }
        dict set values $row $where $value
    }
    if {$header eq ""} {
        error "$path: no header"
    }
    return $values
}

# The switch whose slice holds every bound at every corner and keeps the greatest least output
# resistance. The switch's own V_DS - V_Dsat is not a bound: it is printed by the slice bench, and
# no candidate keeps it at the hot corners with the output at 0.6 V.
proc sizing::choose_switch {figures candidates} {
    variable corners
    variable slice_bounds
    set best {}
    set rejected {}
    foreach name [lsort [dict keys $candidates]] {
        set misses {}
        dict for {figure bounds} $slice_bounds {
            lassign $bounds low high
            foreach corner $corners {
                set row slice_${name}_$figure
                if {![dict exists $figures $row $corner]} {
                    error "sizing: no slice figure $row at $corner"
                }
                set value [dict get $figures $row $corner]
                if {![string is double -strict $value]} {
                    error "sizing: slice figure $row at $corner is '$value', not a number"
                }
                if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
                    lappend misses "$figure $value at $corner"
                }
            }
        }
        if {[llength $misses]} {
            lappend rejected "$name ([join $misses {, }])"
            continue
        }
        set least [worst [lmap corner $corners {dict get $figures slice_${name}_rout $corner}]]
        if {$best eq "" || $least > $best_rout} {
            set best $name
            set best_rout $least
        }
    }
    if {$best eq ""} {
        error "sizing: no switch holds the slice's bounds: [join $rejected {; }]"
    }
    return $best
}

# Sets the switch from the committed slice figures
proc sizing::select_switch {} {
    variable root
    variable switch
    variable switch_candidates
    variable slice_figures_csv
    set figures [read_values [file join $root $slice_figures_csv]]
    set chosen [choose_switch $figures $switch_candidates]
    set switch [dict get $switch_candidates $chosen]
    return $chosen
}

# Margins by corner and name; any under zero stops the sizing
proc sizing::check_margins {margins} {
    variable corners
    set failures {}
    foreach corner $corners {
        if {![dict exists $margins $corner]} {
            error "sizing: no margins for corner $corner"
        }
        dict for {name value} [dict get $margins $corner] {
            if {![string is double -strict $value]} {
                error "sizing: margin $name at $corner is '$value', not a number"
            }
            if {$value < 0} {
                lappend failures "$name at $corner is [format %.1f [expr {1e3 * $value}]] mV"
            }
        }
    }
    if {[llength $failures]} {
        error "sizing: negative margin: [join $failures {, }]"
    }
    return 1
}

proc sizing::load_devices {} {
    variable root
    source [file join $root sizing devices.tcl]
    return [dict get $devices nfet_01v8_lvt]
}

# Fit of the reference length nearest to the device's, with the corner's Early table
proc sizing::model {devices corner length} {
    set best {}
    dict for {reference fits} [dict get $devices fits] {
        set distance [expr {abs(log($length / double($reference)))}]
        if {$best eq "" || $distance < $best} {
            set best $distance
            set chosen [dict get $fits $corner]
        }
    }
    dict set chosen early [dict get $devices early $corner]
    return $chosen
}

# Operating point of the unit stack at one corner
proc sizing::stack {devices corner sizes} {
    variable unit_current
    variable supply
    variable output_low
    variable vdsat_excess
    variable bias_branch_current
    set current $unit_current
    dict with sizes {}

    set source_ratio [expr {$source_w / $source_l}]
    set cascode_ratio [expr {$cascode_w / $cascode_l}]
    set switch_ratio [expr {$switch_w / $switch_l}]
    set bias_ratio [expr {$bias_w / $bias_l}]

    set source_model [model $devices $corner $source_l]
    set cascode_model [model $devices $corner $cascode_l]
    set switch_model [model $devices $corner $switch_l]
    set bias_model [model $devices $corner $bias_l]

    set vdsat0 [vdsat $source_model $source_ratio $current]
    set vdsat1 [vdsat $cascode_model $cascode_ratio $current]
    set vdsat_switch [vdsat $switch_model $switch_ratio $current]
    set switch_source [switch_source $switch_model $switch_ratio $current $supply]

    # cascode gate from the diode-connected bias device, its source settles under it
    set cascode_gate [vgs $bias_model $bias_ratio $bias_branch_current 0.0]
    set vds0 0.2
    for {set step 0} {$step < 200} {incr step} {
        set next [expr {$cascode_gate - [vgs $cascode_model $cascode_ratio $current $vds0]}]
        if {abs($next - $vds0) < 1e-7} break
        set vds0 [expr {0.5 * ($vds0 + $next)}]
    }

    set vds1 [expr {$switch_source - $vds0}]
    set vds_switch [expr {$output_low - $switch_source}]
    set ro0 [output_resistance $source_model $source_l $current [clamp $vds0]]
    set ro1 [output_resistance $cascode_model $cascode_l $current [clamp $vds1]]
    set ro_switch [output_resistance $switch_model $switch_l $current [clamp $vds_switch]]
    set gm1 [expr {[gm_over_id $cascode_model $cascode_ratio $current] * $current}]
    set gm_switch [expr {[gm_over_id $switch_model $switch_ratio $current] * $current}]
    set rout_unit [expr {$gm1 * $ro1 * $ro0 + $ro1 + $ro0}]

    return [dict create \
        gm_id0 [gm_over_id $source_model $source_ratio $current] \
        vdsat0 $vdsat0 vdsat1 $vdsat1 vdsat_switch $vdsat_switch \
        ro0 $ro0 ro1 $ro1 \
        vds0 $vds0 cascode_gate $cascode_gate switch_source $switch_source \
        vds1 $vds1 vds_switch $vds_switch \
        headroom [expr {$switch_source - ($vdsat0 + $vdsat_excess) - $vdsat1}] \
        rout_unit $rout_unit \
        rout_stack [expr {$gm_switch * $ro_switch * $rout_unit}]]
}

proc sizing::margins_of {point} {
    variable vdsat_excess
    variable rout_target
    dict with point {}
    return [dict create \
        source [expr {$vds0 - $vdsat0 - $vdsat_excess}] \
        cascode [expr {$vds1 - $vdsat1}] \
        headroom $headroom \
        rout [expr {($rout_unit - $rout_target) / $rout_target}]]
}

proc sizing::size {devices} {
    variable corners
    variable unit_current
    variable mismatch_target
    variable avt
    variable source_ratio
    variable source_fingers
    variable switch
    variable cascode_l
    variable cascode_fingers
    variable cascode_widths
    variable headroom_reserve
    variable bias_w
    variable bias_lengths
    variable bias_reserve
    variable bias_branch_current

    # matching area at the corner of highest gm/ID, with the long-device fit
    set ratios {}
    foreach corner $corners {
        lappend ratios [gm_over_id [model $devices $corner 10.0] $source_ratio $unit_current]
    }
    set gm_id_max [greatest $ratios]
    set area [expr {pow($gm_id_max * $avt / $mismatch_target, 2)}]
    set source_l [round_up [expr {sqrt($area / $source_ratio)}] 0.05]
    set source_w [number [expr {$source_ratio * $source_l}]]

    # the bias diode's width follows its branch current, which keeps the cascode gate in place
    set sizes [dict create source_w $source_w source_l $source_l \
        switch_w [dict get $switch w] switch_l [dict get $switch l] \
        cascode_l $cascode_l bias_w [number [expr {$bias_w * $bias_branch_current / $unit_current}]]]

    # narrowest cascode that leaves the headroom reserve at every corner
    set chosen {}
    foreach width $cascode_widths {
        dict set sizes cascode_w $width
        dict set sizes bias_l 1.0
        set headrooms {}
        foreach corner $corners {
            lappend headrooms [dict get [stack $devices $corner $sizes] headroom]
        }
        if {[worst $headrooms] >= $headroom_reserve} {
            set chosen $width
            break
        }
    }
    if {$chosen eq ""} {
        error "sizing: no cascode width leaves $headroom_reserve V of headroom at every corner"
    }

    # shortest bias device that keeps the source device's margin at every corner
    set chosen_bias {}
    foreach length $bias_lengths {
        dict set sizes bias_l $length
        set least {}
        foreach corner $corners {
            lappend least [dict get [margins_of [stack $devices $corner $sizes]] source]
        }
        if {[worst $least] >= $bias_reserve} {
            set chosen_bias $length
            break
        }
    }
    if {$chosen_bias eq ""} {
        error "sizing: no bias device length gives $bias_reserve V over the source device's saturation"
    }
    return [dict create sizes $sizes gm_id_max $gm_id_max area $area]
}

proc sizing::write_sizes {path sizes} {
    variable source_fingers
    variable cascode_fingers
    variable switch
    variable mirror
    variable decouple
    variable driver
    dict with sizes {}
    set switch_fingers [dict get $switch fingers]
    set dummy_fingers [expr {$switch_fingers % 2 == 0 ? $switch_fingers / 2 : 1}]
    set handle [open $path w]
    puts $handle "# Generated by sizing/sizing.tcl; do not edit."
    puts $handle "set sizes \[dict create \\"
    puts $handle "    source  {device nfet_01v8_lvt w $source_w l $source_l fingers $source_fingers} \\"
    puts $handle "    cascode {device nfet_01v8_lvt w $cascode_w l $cascode_l fingers $cascode_fingers} \\"
    puts $handle "    switch  {device [dict get $switch device] w $switch_w l $switch_l fingers $switch_fingers} \\"
    puts $handle "    dummy   {device [dict get $switch device] w [number [expr {$switch_w / 2.0}]] l $switch_l fingers $dummy_fingers} \\"
    puts $handle "    bias    {device nfet_01v8_lvt w $bias_w l $bias_l fingers 1} \\"
    puts $handle "    copy    {device nfet_01v8_lvt w $source_w l $source_l fingers $source_fingers} \\"
    puts $handle "    mirror  {$mirror} \\"
    puts $handle "    decouple {$decouple} \\"
    dict for {name device} $driver {
        puts $handle "    driver_$name {$device} \\"
    }
    puts $handle "\]"
    close $handle
}

proc sizing::main {} {
    variable root
    variable corners
    variable unit_current

    set thesis [thesis_unit_current]
    puts [format "thesis unit current: %.3f uA (1.2 V / (1 kOhm x 127))" [expr {$thesis * 1e6}]]
    puts [format "our unit current:    %.3f uA" [expr {$unit_current * 1e6}]]

    variable switch
    set chosen [select_switch]
    puts "switch: $chosen ([dict get $switch device]), the slice's greatest least r_out among those that hold every bound"

    set devices [load_devices]
    if {[dict get $switch device] ne "nfet_01v8_lvt"} {
        error "sizing: the stack estimate has fits for an nfet_01v8_lvt switch only, not [dict get $switch device]"
    }
    set result [size $devices]
    set sizes [dict get $result sizes]
    dict with sizes {}
    puts [format "source device: gm/ID %.2f /V at most, area %.1f um2 -> W %.2f um, L %.2f um" \
        [dict get $result gm_id_max] [dict get $result area] $source_w $source_l]
    puts [format "cascode W %.1f um L %.2f um, switch W %.1f um L %.2f um, bias W %.1f um L %.2f um" \
        $cascode_w $cascode_l $switch_w $switch_l $bias_w $bias_l]
    puts ""
    puts [format "%-8s %6s %7s %7s %7s %7s %7s | %8s %8s %8s %8s %8s | %9s %9s" corner gm/ID \
        vdsat0 vds0 vcas vs_sw vds_sw source cascode headroom switch rout rout_unit rout_stack]
    puts [format "%-8s %6s %7s %7s %7s %7s %7s | %8s %8s %8s %8s %8s | %9s %9s" "" /V \
        V V V V V mV mV mV mV % MOhm MOhm]
    set margins {}
    foreach corner $corners {
        set point [stack $devices $corner $sizes]
        set corner_margins [margins_of $point]
        dict set margins $corner $corner_margins
        dict with point {}
        puts [format "%-8s %6.2f %7.3f %7.3f %7.3f %7.3f %7.3f | %8.1f %8.1f %8.1f %8.1f %8.0f | %9.1f %9.0f" \
            $corner $gm_id0 $vdsat0 $vds0 $cascode_gate $switch_source $vds_switch \
            [expr {1e3 * [dict get $corner_margins source]}] \
            [expr {1e3 * [dict get $corner_margins cascode]}] \
            [expr {1e3 * [dict get $corner_margins headroom]}] \
            [expr {1e3 * ($vds_switch - $vdsat_switch)}] \
            [expr {100 * [dict get $corner_margins rout]}] \
            [expr {$rout_unit / 1e6}] [expr {$rout_stack / 1e6}]]
    }
    puts ""
    puts "source: V_DS0 over V_Dsat0 + 50 mV; cascode: V_DS1 over V_Dsat1; headroom: switch source"
    puts "less V_Dsat0 + 50 mV + V_Dsat1; switch: V_DS over V_Dsat at 0.6 V out (shown, not required);"
    puts "rout: source and cascode alone (gm1 ro1 ro0) over 4 MOhm; rout_stack adds the saturated switch."

    check_margins $margins
    write_sizes [file join $root sizing sizes.tcl] $sizes
    puts "wrote sizing/sizes.tcl"
}

source [file join [file dirname [info script]] stack.tcl]

# With no arguments the committed unit; with --sigma, --ratio and --out a candidate unit
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set command [expr {[llength $::argv] ? [list sizing::candidate_main $::argv] : "sizing::main"}]
    if {[catch $command message]} {
        puts stderr $message
        exit 1
    }
}
