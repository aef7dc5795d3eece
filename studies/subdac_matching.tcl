#!/usr/bin/env tclsh
# INL and DNL of the seven units against their matching, and the gate area that it costs:
# tclsh studies/subdac_matching.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]

set row_limit 0.0078
set samples 40
set trials 2000
set units 7
expr {srand(1)}

proc normal {} {
    return [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(6.283185307179586 * rand())}]
}

# largest |INL| and |DNL| in LSB of one set of weights, the LSB being the mean unit
proc linearity {weights} {
    set total [tcl::mathop::+ {*}$weights]
    set lsb [expr {$total / [llength $weights]}]
    set sum 0.0
    set inl 0.0
    set dnl 0.0
    set code 0
    foreach weight $weights {
        incr code
        set sum [expr {$sum + $weight}]
        set inl [expr {max($inl, abs($sum - $code * $lsb) / $lsb)}]
        set dnl [expr {max($dnl, abs($weight - $lsb) / $lsb)}]
    }
    return [list $inl $dnl]
}

proc quantile {values fraction} {
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {int($fraction * ([llength $sorted] - 1))}]]
}

# Worst of 40 samples, drawn with a unit sigma of 1 %; both figures scale with sigma
set sigma 0.01
set worst_inl {}
set worst_dnl {}
for {set trial 0} {$trial < $trials} {incr trial} {
    set inl_max 0.0
    set dnl_max 0.0
    for {set sample 0} {$sample < $samples} {incr sample} {
        set weights {}
        for {set unit 0} {$unit < $units} {incr unit} {
            lappend weights [expr {1.0 + $sigma * [normal]}]
        }
        lassign [linearity $weights] inl dnl
        set inl_max [expr {max($inl_max, $inl)}]
        set dnl_max [expr {max($dnl_max, $dnl)}]
    }
    lappend worst_inl [expr {$inl_max / $sigma}]
    lappend worst_dnl [expr {$dnl_max / $sigma}]
}

puts "Worst of $samples samples over $trials sets, in LSB per unit of relative sigma:"
foreach {name values} [list INL $worst_inl DNL $worst_dnl] {
    set median [quantile $values 0.5]
    set high [quantile $values 0.9]
    puts [format "  %s: median %.3f, 90th percentile %.3f; at 0.35 %% that is %.4f and %.4f LSB" \
        $name $median $high [expr {0.0035 * $median}] [expr {0.0035 * $high}]]
    puts [format "       sigma for %.4f LSB: %.3f %% at the median, %.3f %% at the 90th percentile" \
        $row_limit [expr {100 * $row_limit / $median}] [expr {100 * $row_limit / $high}]]
    dict set at_median $name [expr {$row_limit / $median}]
    dict set at_high $name [expr {$row_limit / $high}]
}
set sigma_median [expr {min([dict get $at_median INL], [dict get $at_median DNL])}]
set sigma_high [expr {min([dict get $at_high INL], [dict get $at_high DNL])}]
puts [format "sigma needed, the tighter of INL and DNL: %.3f %% at the median, %.3f %% at the 90th percentile" \
    [expr {100 * $sigma_median}] [expr {100 * $sigma_high}]]
puts ""

# Gate area a unit against the source device's W/L, at the corner of highest gm/ID
set devices [sizing::load_devices]
set current $sizing::unit_current
set cascode [sizing::model $devices ss_hot 1.0]
puts "Source W/L against gate area and headroom (gm/ID at ff, -40 C; V_Dsat0 at its worst corner;"
puts "margin: switch source less V_Dsat0 + 50 mV + V_Dsat1, least over the corners, outp at 0.6 V):"
puts [format "  %5s %8s %10s %10s %10s %9s %11s %11s" W/L gm/ID "A 0.35%" \
    [format "A %.3f%%" [expr {100 * $sigma_median}]] [format "A %.3f%%" [expr {100 * $sigma_high}]] \
    "V_Dsat0" "lvt least" "native"]
puts [format "  %5s %8s %10s %10s %10s %9s %11s %11s" "" /V um2 um2 um2 V "margin mV" "margin mV"]
foreach ratio {2.0 1.5 1.0 0.7 0.5} {
    set gm_id [sizing::gm_over_id [sizing::model $devices ff_cold 10.0] $ratio $current]
    set area_now [expr {pow($gm_id * $sizing::avt / 0.0035, 2)}]
    set area_median [expr {pow($gm_id * $sizing::avt / $sigma_median, 2)}]
    set area_high [expr {pow($gm_id * $sizing::avt / $sigma_high, 2)}]
    set least_lvt 1e9
    set least_native 1e9
    set worst_vdsat 0.0
    foreach corner $sizing::corners {
        set source [sizing::model $devices $corner 10.0]
        set cascode [sizing::model $devices $corner 1.0]
        set switch [sizing::model $devices $corner 0.35]
        set vdsat0 [sizing::vdsat $source $ratio $current]
        set vdsat1 [sizing::vdsat $cascode 8.0 $current]
        set stack [expr {$vdsat0 + $sizing::vdsat_excess + $vdsat1}]
        set switch_source [sizing::switch_source $switch [expr {4.0 / 0.35}] $current $sizing::supply]
        set least_lvt [expr {min($least_lvt, $switch_source - $stack)}]
        # a linear native switch drops about 13 mV, so its source sits near the output's low end
        set least_native [expr {min($least_native, $sizing::output_low - 0.013 - $stack)}]
        set worst_vdsat [expr {max($worst_vdsat, $vdsat0)}]
    }
    puts [format "  %5.1f %8.2f %10.0f %10.0f %10.0f %9.3f %11.0f %11.0f" $ratio $gm_id $area_now $area_median \
        $area_high $worst_vdsat [expr {1e3 * $least_lvt}] [expr {1e3 * $least_native}]]
}
