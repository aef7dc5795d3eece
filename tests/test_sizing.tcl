#!/usr/bin/env tclsh
# Tests of the sizing script: tclsh tests/test_sizing.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]
source [file join $root tests testlib.tcl]

# thesis figure
case thesis_unit_current {
    expect_equal [format %.3f [expr {[sizing::thesis_unit_current] * 1e6}]] 9.449
}

# margins, just past each limit
proc margins_with {name value} {
    set margins {}
    foreach corner $sizing::corners {
        dict set margins $corner {source 0.02 cascode 0.1 headroom 0.1 rout 1.0}
    }
    dict set margins ss_hot $name $value
    return $margins
}
foreach name {source cascode headroom rout} {
    case margin_${name}_minus_1mv {
        expect_error [list sizing::check_margins [margins_with $name -0.001]] "negative margin: $name at ss_hot"
    }
    case margin_${name}_zero {
        expect_equal [sizing::check_margins [margins_with $name 0.0]] 1
    }
}
case margin_missing_corner {
    set margins [margins_with source 0.01]
    dict unset margins ff_cold
    expect_error [list sizing::check_margins $margins] "no margins for corner ff_cold"
}
case margin_garbled {
    expect_error [list sizing::check_margins [margins_with cascode 0.1x]] "not a number"
}

# least and greatest, both orders
case worst_both_orders {
    expect_equal [sizing::worst {0.2 -0.1 0.3}] -0.1
    expect_equal [sizing::worst {0.3 0.2 -0.1}] -0.1
    expect_equal [sizing::worst {-0.1 0.3 0.2}] -0.1
}
case greatest_both_orders {
    expect_equal [sizing::greatest {11.2 7.5}] 11.2
    expect_equal [sizing::greatest {7.5 11.2}] 11.2
}
case worst_empty {
    expect_error {sizing::worst {}} "no values"
}
case worst_garbled {
    expect_error {sizing::worst {0.1 abc}} "not a number"
}

# switch choice from slice figures
proc slice_figures {args} {
    set figures {}
    foreach name {lvt nvt} {
        foreach corner $sizing::corners {
            foreach {figure value} {unit_current 10.0 rout 20.0 margin_source 20.0
                    margin_cascode 50.0 off_leak 1.0} {
                dict set figures slice_${name}_$figure $corner $value
            }
        }
    }
    foreach {row corner value} $args {
        dict set figures $row $corner $value
    }
    return $figures
}
set candidates {lvt {device nfet_01v8_lvt} nvt {device nfet_03v3_nvt}}
case choice_greater_rout_both_orders {
    expect_equal [sizing::choose_switch [slice_figures slice_lvt_rout ff_hot 48.9 slice_nvt_rout ff_hot 7.4] $candidates] lvt
    expect_equal [sizing::choose_switch [slice_figures slice_lvt_rout ff_hot 7.4 slice_nvt_rout ff_hot 48.9] $candidates] nvt
}
case choice_least_rout_decides {
    # lvt has the highest single figure but the lower least
    expect_equal [sizing::choose_switch [slice_figures slice_lvt_rout tt 900.0 slice_lvt_rout ss_hot 6.0 \
        slice_nvt_rout tt_hot 8.0] $candidates] nvt
}
foreach {figure value} {margin_cascode -0.001 margin_source -0.001 rout 3.999 unit_current 9.499
        unit_current 10.501 off_leak 500.001} {
    case choice_${figure}_${value}_rejects {
        set figures [slice_figures slice_lvt_$figure ss_cold $value slice_lvt_rout tt 900.0]
        expect_equal [sizing::choose_switch $figures $candidates] nvt
    }
}
case choice_at_bounds {
    set figures [slice_figures slice_lvt_margin_cascode ss_hot 0.0 slice_lvt_off_leak ff_hot 500.0 \
        slice_lvt_unit_current tt 9.5 slice_lvt_unit_current tt_cold 10.5 slice_lvt_rout ff_hot 4.0 \
        slice_nvt_rout ff_hot 3.0]
    expect_equal [sizing::choose_switch $figures $candidates] lvt
}
case choice_none_holds {
    set figures [slice_figures slice_lvt_margin_cascode ss_hot -5.0 slice_nvt_off_leak ff_hot 600.0]
    expect_error [list sizing::choose_switch $figures $candidates] "no switch holds the slice's bounds"
}
case choice_missing_corner {
    set figures [slice_figures]
    dict unset figures slice_nvt_off_leak ff_hot
    expect_error [list sizing::choose_switch $figures $candidates] "no slice figure slice_nvt_off_leak at ff_hot"
}
case choice_garbled {
    expect_error [list sizing::choose_switch [slice_figures slice_lvt_rout tt 4.0e] $candidates] "not a number"
}
case slice_table_comment_skipped {
    set values [sizing::read_values [file join $root tests cases slice_good.csv]]
    expect_equal [dict get $values slice_nvt_off_leak ff_hot] 6.99526
}
case slice_table_missing {
    expect_error [list sizing::read_values [file join $root tests cases slice_absent.csv]] "no such file"
}
case slice_table_no_header {
    expect_error [list sizing::read_values [file join $root tests cases slice_no_header.csv]] "no header"
}
case slice_table_garbled {
    expect_error [list sizing::read_values [file join $root tests cases slice_garbled.csv]] "is not a number"
}

# Early table
set devices [sizing::load_devices]
case early_on_table {
    set table [dict get $devices early tt]
    expect_near [sizing::early [dict create early $table] 1.0 0.3] [dict get $table 0.3 1] 1e-9
}
case early_between {
    set model [dict create early {0.2 {1 4.0 4 16.0} 0.4 {1 16.0 4 64.0}}]
    expect_near [sizing::early $model 2.0 0.2] 8.0 1e-9
    expect_near [sizing::early $model 2.0 0.4] 32.0 1e-9
}
case early_length_outside {
    expect_error [list sizing::early [dict create early {0.2 {1 4.0 4 16.0}}] 30.0 0.2] "length 30.0 is outside"
}
case early_drain_outside {
    expect_error [list sizing::early [dict create early {0.2 {1 4.0 4 16.0} 0.4 {1 16.0 4 64.0}}] 2.0 0.5] "drain voltage 0.5 is outside"
}

# model picks the nearest reference length
case model_nearest_length {
    set short [sizing::model $devices tt 0.35]
    set long [sizing::model $devices tt 12.6]
    expect_equal [dict get $short vt0] [dict get $devices fits 0.35 tt vt0]
    expect_equal [dict get $long vt0] [dict get $devices fits 4 tt vt0]
}

# the committed sizes are what the script gives now
case sizes_reproduced {
    sizing::select_switch
    set fresh [dict get [sizing::size $devices] sizes]
    source [file join $root sizing sizes.tcl]
    expect_equal [dict get $sizing::switch device] [dict get $sizes switch device]
    foreach {key device parameter} {source_w source w source_l source l cascode_w cascode w
            cascode_l cascode l bias_w bias w bias_l bias l switch_w switch w switch_l switch l} {
        expect_equal [sizing::number [dict get $fresh $key]] [sizing::number [dict get $sizes $device $parameter]]
    }
}

# a bias branch at half the unit current halves the diode's width, and the cascode gate stays
case bias_diode_follows_branch_current {
    set full [dict get [sizing::size $devices] sizes]
    set saved $sizing::bias_branch_current
    set sizing::bias_branch_current [expr {$saved / 2.0}]
    set half [dict get [sizing::size $devices] sizes]
    set sizing::bias_branch_current $saved
    expect_near [dict get $half bias_w] [expr {[dict get $full bias_w] / 2.0}] 1e-9
    expect_equal [dict get $half bias_l] [dict get $full bias_l]
}

# the bias branch and the drivers as the sizing script holds them
case sizes_bias_branch_and_drivers {
    source [file join $root sizing sizes.tcl]
    expect_equal [dict get $sizes copy] [dict get $sizes source]
    expect_equal [dict get $sizes mirror] $sizing::mirror
    expect_equal [dict get $sizes decouple] $sizing::decouple
    dict for {name device} $sizing::driver {
        expect_equal [dict get $sizes driver_$name] $device
    }
}

# candidate geometry from a matching target: 8.27 /V and 0.226 % give (8.27 x 5.46 / 2.26)^2 =
# 399.2 um2, so L = W = 20.0 um at W/L 1
case geometry_hand_value {
    set geometry [sizing::unit_geometry 0.00226 1.0 8.27 1]
    expect_near [dict get $geometry area] 399.2 0.1
    expect_equal [dict get $geometry length] 20.0
    expect_equal [dict get $geometry w] 20.0
    expect_equal [dict get $geometry segment_w] 5.0
}
# 0.2255 % asks 20.05 um, just past the models' 20 um
case geometry_length_just_past {
    expect_error {sizing::unit_geometry 0.002255 1.0 8.27 1} "above the 20.0 um that the models reach"
}
case geometry_series_takes_the_length {
    set geometry [sizing::unit_geometry 0.002255 1.0 8.27 2]
    expect_equal [dict get $geometry length] 20.1
    expect_equal [dict get $geometry device_l] 10.05
}
case geometry_series_length_just_past {
    expect_error {sizing::unit_geometry 0.001127 1.0 8.27 2} "above the 20.0 um"
}
# 0.786 % asks 33.0 um2: at W/L 0.085 that is 1.67 um by 19.7 um, a segment 0.41 um wide, and
# at W/L 0.086 1.69 um by 19.6 um, a segment 0.42 um
case geometry_segment_just_under_kit_width {
    expect_error {sizing::unit_geometry 0.00786 0.085 8.27 1} "under the 0.42 um"
}
case geometry_segment_at_kit_width {
    set geometry [sizing::unit_geometry 0.00786 0.086 8.27 1]
    expect_equal [dict get $geometry segment_w] 0.42
}
case geometry_three_in_series {
    expect_error {sizing::unit_geometry 0.00209 1.0 8.27 3} "1 or 2 are drawn"
}
case geometry_garbled {
    expect_error {sizing::unit_geometry 0.2x 1.0 8.27 1} "not a positive number"
    expect_error {sizing::unit_geometry 0.00209 0 8.27 1} "not a positive number"
}

# candidate options
case options_good {
    set options [sizing::parse_options {--sigma 0.00209 --ratio 1.0 --series 2 --switch nvt --out x.tcl}]
    expect_equal [dict get $options switch] nvt
    expect_equal [dict get $options series] 2
}
case options_unknown {
    expect_error {sizing::parse_options {--sigma 0.00209 --ratio 1.0 --out x.tcl --width 3}} "unknown option"
}
case options_missing_value {
    expect_error {sizing::parse_options {--ratio 1.0 --out x.tcl --sigma}} "--sigma needs a value"
}
case options_missing_out {
    expect_error {sizing::parse_options {--sigma 0.00209 --ratio 1.0}} "--out is needed"
}
case options_bad_switch {
    expect_error {sizing::parse_options {--sigma 0.00209 --ratio 1.0 --out x.tcl --switch hvt}} "none of lvt, nvt, nvt_long, best"
}

# swept stack tables
case sweep_read {
    set sweep [sizing::read_sweep [file join $root tests cases sizing_sweep_good.txt]]
    expect_equal [dict get $sweep cascode_lvt_8p0] {0.20 0.10 0.00}
    expect_near [sizing::at_gate $sweep source_lvt_8p0 0.85] 0.0 1e-12
}
case sweep_missing {
    expect_error [list sizing::read_sweep [file join $root tests cases sizing_sweep_absent.txt]] "no such file"
}
case sweep_garbled {
    expect_error [list sizing::read_sweep [file join $root tests cases sizing_sweep_garbled.txt]] "is not a number"
}
case sweep_short_line {
    expect_error [list sizing::read_sweep [file join $root tests cases sizing_sweep_short_line.txt]] "3 values for 4 names"
}
case sweep_no_scale {
    expect_error [list sizing::read_sweep [file join $root tests cases sizing_sweep_no_scale.txt]] "does not start with the sweep"
}
case sweep_gate_outside {
    set sweep [sizing::read_sweep [file join $root tests cases sizing_sweep_good.txt]]
    expect_error {sizing::at_gate $sweep source_lvt_8p0 1.01} "outside the sweep"
}

# Synthetic stacks: the source margin rises and the cascode margin falls with the cascode gate,
# source = gate - offset and cascode = top - gate, the same at every point but the one given
proc synthetic_results {stacks {point ss_hot} {shift 0.0} {rout 5e6}} {
    set results [dict create]
    foreach name [dict keys $sizing::points] {
        set gates {0.80 1.20}
        set sweep [dict create v-sweep $gates]
        dict for {tag line} $stacks {
            lassign $line offset top
            if {$name eq $point} {set top [expr {$top + $shift}]}
            dict set sweep source_$tag [lmap gate $gates {expr {$gate - $offset}}]
            dict set sweep cascode_$tag [lmap gate $gates {expr {$top - $gate}}]
            dict set sweep tail_$tag {0.55 0.59}
            dict set sweep rout_$tag [list $rout $rout]
        }
        dict set results $name [dict create bias {0,1.0 0.95 0,2.0 1.00 1,1.0 0.95 1,2.0 1.00} \
            mirror {0,1.0 0.10 0,2.0 0.10 1,1.0 0.15 1,2.0 0.15} sweep $sweep]
    }
    return $results
}
proc with_stack_lists {body} {
    set saved [list $sizing::cascode_widths $sizing::bias_lengths $sizing::mirror_candidates]
    set sizing::cascode_widths {8.0}
    set sizing::bias_lengths {1.0 2.0}
    set sizing::mirror_candidates {{device pfet_01v8_lvt w 16.0 l 2.0 fingers 4} {device pfet_01v8_lvt w 32.0 l 2.0 fingers 4}}
    set code [catch {uplevel 1 $body} result]
    lassign $saved sizing::cascode_widths sizing::bias_lengths sizing::mirror_candidates
    return -code $code $result
}
set switch_pair {lvt {device nfet_01v8_lvt} nvt {device nfet_03v3_nvt}}

# gate 0.95 (L 1.0): source 50 mV, cascode 60 mV; gate 1.00 (L 2.0): 100 mV and 10 mV
case stack_best_bias_length {
    with_stack_lists {
        set sized [sizing::size_stack [synthetic_results {lvt_8p0 {0.90 1.01}}] lvt]
        expect_equal [dict get $sized length] 1.0
        expect_near [dict get $sized least] 0.05 1e-9
        expect_equal [dict get $sized mirror] 0
    }
}
# the stack reserve is 20 mV: 19 mV at one point fails, 20 mV holds
case stack_reserve_just_past {
    with_stack_lists {
        set sized [sizing::size_stack [synthetic_results {lvt_8p0 {0.90 1.01}} ss_hot -0.041] lvt]
        expect_equal [dict exists $sized failure] 1
    }
}
case stack_reserve_at_limit {
    with_stack_lists {
        set sized [sizing::size_stack [synthetic_results {lvt_8p0 {0.93 1.01}} ss_hot 0.0] lvt]
        expect_near [dict get $sized least] 0.02 1e-9
    }
}
# the mirror's headroom at 1.14 V and gate 0.95: 1.14 - 0.95 - 0.15 = 40 mV; a 0.175 V device
# leaves 15 mV, under the 20 mV reserve, so the second is taken only when the first fails
case stack_mirror_smallest_that_holds {
    with_stack_lists {
        set results [synthetic_results {lvt_8p0 {0.90 1.01}}]
        dict for {name result} $results {
            dict set results $name mirror {0,1.0 0.175 0,2.0 0.175 1,1.0 0.15 1,2.0 0.15}
        }
        set sized [sizing::size_stack $results lvt]
        expect_equal [dict get $sized mirror] 1
        expect_near [dict get $sized mirror_headroom] 0.04 1e-9
    }
}
case stack_no_mirror_holds {
    with_stack_lists {
        set results [synthetic_results {lvt_8p0 {0.90 1.01}}]
        dict for {name result} $results {
            dict set results $name mirror {0,1.0 0.175 0,2.0 0.175 1,1.0 0.18 1,2.0 0.18}
        }
        expect_equal [dict get [sizing::size_stack $results lvt] failure] "lvt: no mirror keeps 0.02 V over its saturation"
    }
}
# twice the 2 MOhm row at every point
case stack_rout_just_under {
    with_stack_lists {
        set sized [sizing::size_stack [synthetic_results {lvt_8p0 {0.90 1.01}} ss_hot 0.0 3.99e6] lvt]
        expect_equal [dict get $sized failure] "lvt: no cascode width and bias length keeps 4 MOhm at every point"
    }
}
case stack_rout_at_target {
    with_stack_lists {
        set sized [sizing::size_stack [synthetic_results {lvt_8p0 {0.90 1.01}} ss_hot 0.0 4.0e6] lvt]
        expect_near [dict get $sized least] 0.05 1e-9
    }
}
case stack_choice_both_orders {
    with_stack_lists {
        set results [synthetic_results {lvt_8p0 {0.90 1.01} nvt_8p0 {0.88 1.03}}]
        expect_equal [dict get [sizing::choose_stack $results $switch_pair] switch] nvt
        set results [synthetic_results {lvt_8p0 {0.88 1.03} nvt_8p0 {0.90 1.01}}]
        expect_equal [dict get [sizing::choose_stack $results $switch_pair] switch] lvt
    }
}
case stack_choice_none {
    with_stack_lists {
        set results [synthetic_results {lvt_8p0 {0.90 0.96} nvt_8p0 {0.90 0.965}}]
        expect_error [list sizing::choose_stack $results $switch_pair] "no switch sizes"
    }
}
case stack_missing_point {
    with_stack_lists {
        set results [synthetic_results {lvt_8p0 {0.90 1.01}}]
        dict unset results ff_hot_low
        expect_error [list sizing::size_stack $results lvt] "no simulated stack at ff_hot_low"
    }
}
case stack_point_output_garbled {
    expect_error {sizing::read_point_output "bias 0,1.0 = 0.9x"} "not a number"
}
# on mirror 1 the diode sits 20 mV lower (gate 0.93 at L 1.0): source 30 mV, cascode 80 mV
case stack_gate_follows_mirror {
    with_stack_lists {
        set results [synthetic_results {lvt_8p0 {0.90 1.01}}]
        dict for {name result} $results {
            dict set results $name bias {0,1.0 0.95 0,2.0 1.00 1,1.0 0.93 1,2.0 0.98}
        }
        set margins [sizing::stack_margins $results lvt 8.0 1.0 1]
        expect_near [dict get $margins ss_hot source] 0.03 1e-9
        expect_near [dict get $margins ss_hot cascode] 0.08 1e-9
    }
}
case stack_missing_mirror_diode {
    with_stack_lists {
        set results [synthetic_results {lvt_8p0 {0.90 1.01}}]
        dict set results tt bias {0,1.0 0.95}
        expect_error [list sizing::stack_margins $results lvt 8.0 2.0 0] "no bias diode of L 2.0 on mirror 0 at tt"
    }
}

# replica devices for the dc bench
source [file join $root sizing replicas.tcl]
set replica_sizes {source {device nfet_01v8_lvt w 21.68 l 10.85 fingers 4 series 2}
    cascode {device nfet_01v8_lvt w 16.0 l 1.0 fingers 2} mirror {device pfet_01v8_lvt w 48.0 l 2.0 fingers 6}}
case replicas_series_pair {
    set text [replicas::replica_text $replica_sizes]
    expect_equal [regexp -line {^xupper d g n b sky130_fd_pr__nfet_01v8_lvt w=21.68 l=10.85 nf=4 ad=6.287 pd=45.68$} $text] 1
    expect_equal [regexp -line {^xlower n g s b sky130_fd_pr__nfet_01v8_lvt w=21.68 l=10.85 nf=4$} $text] 1
    expect_equal [regexp -line {^vlower} $text] 0
}
case replicas_single_device {
    set text [replicas::replica_text [dict replace $replica_sizes source {device nfet_01v8_lvt w 20.0 l 20.0 fingers 4}]]
    expect_equal [regexp -line {^vlower n s 0$} $text] 1
    expect_equal [regexp -line {^xlower} $text] 0
}
case replicas_three_in_series {
    expect_error {replicas::replica_text [dict replace $replica_sizes source {device nfet_01v8_lvt w 20.0 l 5.0 fingers 4 series 3}]} "1 or 2 are drawn"
}
case replicas_missing_role {
    expect_error {replicas::replica_text [dict remove $replica_sizes mirror]} "no mirror"
}
case replicas_missing_key {
    expect_error {replicas::replica_text [dict replace $replica_sizes cascode {device nfet_01v8_lvt w 16.0 fingers 2}]} "has no l"
}

# comparison with one ngspice operating point of the unit at tt
proc ngspice_point {sizes vds0} {
    set folder [file join $::root build tests sizing]
    file mkdir $folder
    set source [dict get $sizes source]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set deck [file join $folder unit_tt.sp]
    set handle [open $deck w]
    puts $handle "* source device of the unit at tt, held at 10 uA
.lib $library tt
.option temp=27
idrive 0 d 10u
eservo g 0 d hold 1000
vhold hold 0 $vds0
xsource d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=[dict get $source w] l=[dict get $source l] nf=[dict get $source fingers]
.control
op
let gm_id = @m.xsource.msky130_fd_pr__nfet_01v8_lvt\[gm\] / @m.xsource.msky130_fd_pr__nfet_01v8_lvt\[id\]
let vdsat = @m.xsource.msky130_fd_pr__nfet_01v8_lvt\[vdsat\]
let ro = 1 / @m.xsource.msky130_fd_pr__nfet_01v8_lvt\[gds\]
echo \"gm_id = \$&gm_id\"
echo \"vdsat = \$&vdsat\"
echo \"ro = \$&ro\"
.endc
.end"
    close $handle
    set output [exec ngspice -b $deck 2>@1]
    set point {}
    foreach name {gm_id vdsat ro} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "ngspice printed no $name"
        }
        dict set point $name $value
    }
    return $point
}

proc within {estimate simulated tolerance} {
    if {![string is double -strict $estimate] || ![string is double -strict $simulated] || $simulated == 0} {
        error "cannot compare '$estimate' with '$simulated'"
    }
    set error [expr {abs($estimate - $simulated) / abs($simulated)}]
    if {$error > $tolerance} {
        error "estimate $estimate is [format %.1f [expr {100 * $error}]] % from $simulated"
    }
    return $error
}

case within_just_past {
    expect_error {within 1.101 1.0 0.10} "% from"
    expect_error {within 0.899 1.0 0.10} "% from"
    expect_near [within 1.099 1.0 0.10] 0.099 1e-9
}
case within_garbled {
    expect_error {within 1.0 nan1 0.10} "cannot compare"
}

source [file join $root sizing sizes.tcl]
set sized [dict create source_w [dict get $sizes source w] source_l [dict get $sizes source l] \
    cascode_w [dict get $sizes cascode w] cascode_l [dict get $sizes cascode l] \
    switch_w [dict get $sizes switch w] switch_l [dict get $sizes switch l] \
    bias_w [dict get $sizes bias w] bias_l [dict get $sizes bias l]]
set estimate [sizing::stack $devices tt $sized]
set simulated [ngspice_point $sizes [dict get $estimate vds0]]
case unit_gm_id_against_ngspice {
    within [dict get $estimate gm_id0] [dict get $simulated gm_id] 0.10
}
case unit_vdsat_against_ngspice {
    within [dict get $estimate vdsat0] [dict get $simulated vdsat] 0.10
}
case unit_ro_against_ngspice {
    within [dict get $estimate ro0] [dict get $simulated ro] 0.10
}
puts [format "tt unit: gm/ID %.2f against %.2f /V, V_Dsat %.3f against %.3f V, r_o %.3g against %.3g Ohm" \
    [dict get $estimate gm_id0] [dict get $simulated gm_id] [dict get $estimate vdsat0] [dict get $simulated vdsat] \
    [dict get $estimate ro0] [dict get $simulated ro]]

finish
