# Generator parameter checks, run inside Magic from an empty folder (see tests/run)

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib pantile]
package require pantile
source [file join $root tests testlib.tcl]

proc cells {} {
    return [lsort [cellname list allcells]]
}

# A refused call must stop with the message and leave no new cell behind
proc refused {script pattern} {
    set before [cells]
    expect_error $script $pattern
    set after [cells]
    if {$after ne $before} {
        error "cells appeared after a refused call: [lmap cell $after {expr {$cell in $before ? [continue] : $cell}}]"
    }
}

proc cell_params {args} {
    return [dict merge {polarity n w 0.84 l 0.35 fingers 2 cascode_device nfet_01v8_lvt
        cascode_w 0.42 cascode_l 0.35 cascode_fingers 1} $args]
}

# lengths, just past each floor
case lvt_source_l_under_floor {
    refused {pantile::current_cell [cell_params l 0.345]} "l = 0.345 um is under the 0.35 um floor of nfet_01v8_lvt"
}
case lvt_cascode_l_under_floor {
    refused {pantile::current_cell [cell_params cascode_l 0.345]} "under the 0.35 um floor"
}
case nvt_cascode_l_under_floor {
    refused {pantile::current_cell [cell_params cascode_device nfet_03v3_nvt cascode_l 0.495]} \
        "l = 0.495 um is under the 0.5 um floor of nfet_03v3_nvt"
}
case nvt_cascode_at_floor {
    lassign [pantile::current_cell [cell_params cascode_device nfet_03v3_nvt cascode_l 0.5]] cell
    expect_equal $cell current_cell_n_w0p84_l0p35_f2_cnvt_wc0p42_lc0p5_fc1
}

# widths
case finger_width_under_floor {
    refused {pantile::current_cell [cell_params w 0.83]} "finger width 0.415 um"
}
case cascode_width_under_floor {
    refused {pantile::current_cell [cell_params cascode_w 0.415]} "is under 0.42 um"
}
case widths_at_floor {
    lassign [pantile::current_cell [cell_params]] cell
    expect_equal $cell current_cell_n_w0p84_l0p35_f2_clvt_wc0p42_lc0p35_fc1
}

# devices and malformed parameters
case unknown_cascode_device {
    refused {pantile::current_cell [cell_params cascode_device nfet_nokit]} "device 'nfet_nokit' is unknown"
}
case unknown_polarity {
    refused {pantile::current_cell [cell_params polarity q]} "polarity 'q' is unknown"
}

# PMOS cells take the pfet for both devices
proc pmos_params {args} {
    return [dict merge [cell_params polarity p cascode_device pfet_01v8_lvt] $args]
}
case pmos_source_l_under_floor {
    refused {pantile::current_cell [pmos_params l 0.345]} "l = 0.345 um is under the 0.35 um floor of pfet_01v8_lvt"
}
case pmos_cascode_l_under_floor {
    refused {pantile::current_cell [pmos_params cascode_l 0.345]} "under the 0.35 um floor of pfet_01v8_lvt"
}
case pmos_with_nmos_cascode {
    refused {pantile::current_cell [pmos_params cascode_device nfet_01v8_lvt]} "does not match polarity p"
}
case nmos_with_pmos_cascode {
    refused {pantile::current_cell [cell_params cascode_device pfet_01v8_lvt]} "does not match polarity n"
}
case pmos_finger_under_floor {
    refused {pantile::current_cell [pmos_params w 0.83]} "under 0.42 um"
}
case pmos_at_floor {
    lassign [pantile::current_cell [pmos_params]] cell
    expect_equal $cell current_cell_p_w0p84_l0p35_f2_cplvt_wc0p42_lc0p35_fc1
}
case missing_parameter {
    refused {pantile::current_cell [dict remove [cell_params] cascode_l]} "needs parameter 'cascode_l'"
}
case unknown_parameter {
    refused {pantile::current_cell [cell_params body vsub]} "has no parameter 'body'"
}
case garbled_length {
    refused {pantile::current_cell [cell_params l 1.0x]} "must be numbers"
}
case zero_fingers {
    refused {pantile::current_cell [cell_params fingers 0]} "must be a whole number"
}
case off_grid_length {
    refused {pantile::current_cell [cell_params l 0.352]} "0.005 um grid"
}

# switch pairs
proc pair_params {args} {
    return [dict merge {device nfet_01v8_lvt w 0.84 l 0.35 fingers 2} $args]
}
case pair_lvt_l_under_floor {
    refused {pantile::switch_pair [pair_params l 0.345]} "l = 0.345 um is under the 0.35 um floor of nfet_01v8_lvt"
}
case pair_nvt_l_under_floor {
    refused {pantile::switch_pair [pair_params device nfet_03v3_nvt l 0.495]} \
        "l = 0.495 um is under the 0.5 um floor of nfet_03v3_nvt"
}
case pair_nvt_at_floor {
    lassign [pantile::switch_pair [pair_params device nfet_03v3_nvt l 0.5]] cell
    expect_equal $cell switch_pair_nvt_w0p84_l0p5_f2
}
case pair_dummy_finger_under_floor {
    # one finger of 0.83 um leaves a 0.415 um dummy
    refused {pantile::switch_pair [pair_params w 0.83 fingers 1]} "switch_pair dummy finger width 0.415 um"
}
case pair_switch_finger_under_floor {
    refused {pantile::switch_pair [pair_params w 0.82]} "switch_pair switch finger width 0.41 um"
}
case pair_unknown_device {
    refused {pantile::switch_pair [pair_params device nfet_nokit]} "device 'nfet_nokit' is unknown"
}
case pair_missing_parameter {
    refused {pantile::switch_pair [dict remove [pair_params] fingers]} "switch_pair needs parameter 'fingers'"
}
case pair_garbled_width {
    refused {pantile::switch_pair [pair_params w 4,0]} "must be numbers"
}
case pair_off_grid_length {
    refused {pantile::switch_pair [pair_params l 0.352]} "0.005 um grid"
}

# rings
case ring_width_under_floor {
    refused {pantile::ptap_ring {box {0 0 5 5} width 0.285 net vsub}} "under 0.29 um"
}
case ring_empty_box {
    refused {pantile::ptap_ring {box {0 0 0 5} width 0.5 net vsub}} "is empty"
}
case ring_short_box {
    refused {pantile::ptap_ring {box {0 0 5} width 0.5 net vsub}} "must be {x1 y1 x2 y2}"
}
case ring_net_garbled {
    refused {pantile::ptap_ring {box {0 0 5 5} width 0.5 net {v sub}}} "must be a plain net name"
}
case ring_at_floor {
    lassign [pantile::ptap_ring {box {0 0 3 2} width 0.29 net vsub}] cell
    expect_equal $cell ptap_ring_vsub_w3p0_h2p0_t0p29
}
case nwell_ring_width_under_floor {
    refused {pantile::nwell_ring {box {0 0 5 5} width 0.285 net vwell}} "nwell_ring width 0.285 um is under 0.29 um"
}
case nwell_ring_unknown_well {
    refused {pantile::nwell_ring {box {0 0 5 5} width 0.5 net vwell well half}} "well 'half' is unknown"
}
case nwell_ring_teeth_too_narrow {
    refused {pantile::nwell_ring {box {0 0 10 10} width 0.5 net vwell teeth {1 2.0 3.0 0.285 8.0}}} \
        "nwell_ring tooth height 0.285 um"
}
case nwell_ring_at_floor {
    lassign [pantile::nwell_ring {box {0 0 3 2} width 0.29 net vwell}] cell
    expect_equal $cell nwell_ring_vwell_w3p0_h2p0_t0p29
}
case nwell_ring_band_hole_too_narrow {
    refused {pantile::nwell_ring {box {0 0 3 1.625} width 0.5 net vwell}} "hole of 1.265 um in its well"
}
case nwell_ring_band_hole_at_spacing {
    lassign [pantile::nwell_ring {box {0 0 3 1.63} width 0.5 net vwell}] cell
    expect_equal $cell nwell_ring_vwell_w3p0_h1p63_t0p5
}
case nwell_ring_full_small_box {
    lassign [pantile::nwell_ring {box {0 0 1 1} width 0.5 net vwell well full}] cell
    expect_equal $cell nwell_ring_vwell_w1p0_h1p0_t0p5_full
}
case nwell_ring_full {
    lassign [pantile::nwell_ring {box {0 0 3 2} width 0.29 net vwell well full}] cell
    expect_equal $cell nwell_ring_vwell_w3p0_h2p0_t0p29_full
}

# deep n-wells
proc deep_params {args} {
    return [dict merge {box {0 0 5 4} width 0.5 ground avss well avdd substrate vsub} $args]
}
case deep_nwell_pwell_too_narrow {
    refused {pantile::deep_nwell [deep_params box {0 0 0.005 4} width 0.3]} \
        "isolated p-well, 0.865 um across, is under the 1.27 um n-well spacing"
}
case deep_nwell_pwell_at_spacing {
    lassign [pantile::deep_nwell [deep_params box {0 0 0.41 4} width 0.3]] cell
    expect_equal $cell deep_nwell_avss_w0p41_h4p0_t0p3
}
case deep_nwell_ring_too_narrow {
    refused {pantile::deep_nwell [deep_params width 0.285]} "deep_nwell width 0.285 um is under 0.29 um"
}
case deep_nwell_nets_shared {
    refused {pantile::deep_nwell [deep_params substrate avss]} "must be three different nets"
}
case deep_nwell_missing_net {
    refused {pantile::deep_nwell [dict remove [deep_params] well]} "deep_nwell needs parameter 'well'"
}
case deep_nwell_redrawn_on_other_nets {
    refused {pantile::deep_nwell [deep_params box {0 0 0.41 4} width 0.3 well vdd]} "already drawn on nets"
}
case deep_nwell_steps {
    set steps [pantile::deep_nwell_steps 0.5]
    expect_equal [lmap key {nwell_in ntap_in ntap_out dnwell_out nwell_out substrate_in substrate_out} {
        dict get $steps $key}] {0.630 0.810 1.310 1.660 2.060 2.190 2.690}
}
case deep_nwell_wide_ntap_widens_band {
    set steps [pantile::deep_nwell_steps 1.5]
    expect_equal [dict get $steps nwell_out] 3.490
}

# shielded routes
proc route_params {args} {
    return [dict merge {path {0 0 20 0} layer metal2 width 0.3 space 0.3 shield_width 0.52 plane 0} $args]
}
case route_turns_back {
    refused {pantile::shielded_route [route_params path {0 0 10 0 4 0}]} "turns back on itself at point 2"
}
# Shields 0.97 um out from the axis on each leg, plus the 0.14 um metal2 spacing: legs 2.08 um apart
case route_runs_into_itself {
    refused {pantile::shielded_route [route_params path {0 0 10 0 10 2.075 0 2.075}]} "runs into itself: segments 1 and 3"
}
case route_clears_itself {
    lassign [pantile::shielded_route [route_params path {0 0 10 0 10 2.08 0 2.08}]] cell
    expect_equal $cell shielded_route_m2_w0p3_s0p3_t0p52_e10p0n2p08w10p0
}
case route_not_manhattan {
    refused {pantile::shielded_route [route_params path {0 0 10 0 12 3}]} "segment 2 of '0 0 10 0 12 3' is not horizontal or vertical"
}
case route_no_length {
    refused {pantile::shielded_route [route_params path {0 0 10 0 10 0}]} "segment 2 of '0 0 10 0 10 0' has no length"
}
case route_straight_points_merge {
    lassign [pantile::shielded_route [route_params path {0 0 5 0 20 0}]] cell
    expect_equal $cell shielded_route_m2_w0p3_s0p3_t0p52_e20p0
}
case route_named_nets {
    lassign [pantile::shielded_route [route_params net outp shield_net avss]] cell
    expect_equal $cell shielded_route_m2_w0p3_s0p3_t0p52_e20p0_noutp_gavss
}
case route_shield_on_signal_net {
    refused {pantile::shielded_route [route_params net outp shield_net outp]} "signal and shield are both on net 'outp'"
}
case route_net_on_substrate {
    refused {pantile::shielded_route [route_params shield_net vsub]} "net 'vsub' must be a plain net name other than vsub"
}
case route_garbled_path {
    refused {pantile::shielded_route [route_params path {0 0 20}]} "must be at least two points"
}
case route_unknown_layer {
    refused {pantile::shielded_route [route_params layer metal7]} "layer 'metal7' is unknown"
}
case route_width_under_floor {
    refused {pantile::shielded_route [route_params layer metal3 width 0.295 space 0.45]} "width 0.295 um is under the 0.3 um floor of metal3"
}
case route_space_under_pad {
    refused {pantile::shielded_route [route_params layer metal3 space 0.405]} "leaves the end via pad under the 0.3 um spacing"
}
case route_space_at_pad {
    lassign [pantile::shielded_route [route_params layer metal3 space 0.41]] cell
    expect_equal $cell shielded_route_m3_w0p3_s0p41_t0p52_e20p0
}
case route_shield_under_pad {
    refused {pantile::shielded_route [route_params shield_width 0.515]} "shield width 0.515 um is under the 0.52 um pad"
}
case route_plane_without_shields {
    refused {pantile::shielded_route [route_params shielded 0 plane 1]} "plane needs the shields"
}
case route_plane_short_end {
    refused {pantile::shielded_route [route_params path {0 0 1.995 0 1.995 10 20 10} plane 1]} "end segments of at least 2.0 um"
}
case route_wrap_vertical_end {
    lassign [pantile::shielded_route [route_params path {0 0 10 0 10 10}]] cell
    refused [list pantile::wrap_route $cell] "needs the end of $cell to run horizontally"
}
case route_wrap_end_inside {
    lassign [pantile::shielded_route [route_params path {0 0 10 0 10 10 20 10 20 5 15 5}]] cell
    refused [list pantile::wrap_route $cell] "needs the end of $cell at the route's left edge"
}
case route_wrap_ends_too_close {
    lassign [pantile::shielded_route [route_params path {0 0 10 0 10 2.995 0 2.995}]] cell
    refused [list pantile::wrap_route $cell] "at least 3 um apart when they face the same way"
}
case coupling_gap_at_shield {
    refused {pantile::route_coupling {layer metal2 length 20 width 0.3 space 0.3 shield_width 0.52 shielded 1
        gap 0.955 aggressor_width 0.3}} "gap 0.955 um leaves the aggressor within 0.14 um"
}

# unit arrays
proc array_params {args} {
    return [dict merge {groups 2 segments 2 device nfet_01v8_lvt w 0.84 l 0.35 fingers 2
        pattern {{0 1 1 0}}} $args]
}
case array_one_group {
    refused {pantile::unit_array [array_params groups 1 segments 4 pattern {{0 0 0 0}}]} \
        "groups '1' must be a whole number from 2"
}
case array_odd_pattern {
    # three segments each in one row of six: no order gives both groups one centroid
    refused {pantile::unit_array [array_params segments 3 pattern {{0 1 0 1 0 1}}]} "has no common centroid"
}
case array_group_one_step_off {
    refused {pantile::unit_array [array_params pattern {{0 1 0 1}}]} \
        "group 0 sits -0.5 columns and 0 rows off the centre"
}
case array_rows_swapped_off {
    refused {pantile::unit_array [array_params pattern {{0 0} {1 1}}]} \
        "group 0 sits 0 columns and -0.5 rows off the centre"
}
case array_wrong_count {
    refused {pantile::unit_array [array_params pattern {{0 1 1 1}}]} "gives group 0 1 segments, not 2"
}
case array_ragged_rows {
    refused {pantile::unit_array [array_params pattern {{0 1} {1}}]} "row 2 has 1 segments, the first has 2"
}
case array_unknown_group {
    refused {pantile::unit_array [array_params pattern {{0 2 2 0}}]} "entry '2' is not a group from 0 to 1"
}
case array_l_under_floor {
    refused {pantile::unit_array [array_params l 0.345]} "l = 0.345 um is under the 0.35 um floor"
}
case array_finger_under_floor {
    refused {pantile::unit_array [array_params w 0.83]} "unit_array segment finger width 0.415 um"
}
case array_unknown_device {
    refused {pantile::unit_array [array_params device nfet_nokit]} "device 'nfet_nokit' is unknown"
}
case array_missing_pattern {
    refused {pantile::unit_array [dict remove [array_params] pattern]} "unit_array needs parameter 'pattern'"
}
case array_at_floor {
    lassign [pantile::unit_array [array_params]] cell
    expect_equal $cell unit_array_lvt_w0p84_l0p35_f2_g2_0110
}
case array_defaults_name_unchanged {
    expect_equal [pantile::unit_array_name [array_params dummy_width 0.42 dummy_length 0.35 tracks between]] \
        unit_array_lvt_w0p84_l0p35_f2_g2_0110
}
case array_compacted_name {
    expect_equal [pantile::unit_array_name [array_params w 8.0 l 1.0 dummy_width 0.5 dummy_length 0.35 tracks over]] \
        unit_array_lvt_w8p0_l1p0_f2_g2_0110_dw0p5_dl0p35_over
}
case array_dummy_width_under_floor {
    refused {pantile::unit_array [array_params w 4.0 dummy_width 0.415]} \
        "dummy_width '0.415' must lie on the grid from 0.42 um"
}
case array_dummy_width_over_segment {
    refused {pantile::unit_array [array_params w 4.0 dummy_width 2.005]} \
        "to the segment's finger width 2.0 um"
}
case array_dummy_length_under_floor {
    refused {pantile::unit_array [array_params l 1.0 dummy_length 0.345]} \
        "dummy_length '0.345' must lie on the grid from 0.35 um"
}
case array_dummy_length_over_segment {
    refused {pantile::unit_array [array_params l 1.0 dummy_length 1.005]} "to the segment's length 1.0 um"
}
case array_dummy_length_off_grid {
    refused {pantile::unit_array [array_params l 1.0 dummy_length 0.502]} "dummy_length '0.502'"
}
case array_tracks_unknown {
    refused {pantile::unit_array [array_params tracks above]} "tracks 'above' must be between or over"
}
case array_tracks_over_narrow {
    # two tracks either side of a 1 um source strap need 2.1 um of finger
    refused {pantile::unit_array [array_params w 4.18 fingers 2 tracks over]} \
        "segments 2.09 um wide leave no room for 2 drain tracks"
}
case array_tracks_over_fits {
    lassign [pantile::unit_array [array_params w 4.2 fingers 2 tracks over]] cell
    expect_equal $cell unit_array_lvt_w4p2_l0p35_f2_g2_0110_over
}

# series segments
case array_series_one_name_unchanged {
    expect_equal [pantile::unit_array_name [array_params series 1]] unit_array_lvt_w0p84_l0p35_f2_g2_0110
}
case array_series_three {
    refused {pantile::unit_array [array_params fingers 1 series 3]} "unit_array series '3' must be 1 or 2"
}
case array_series_two_fingers {
    refused {pantile::unit_array [array_params series 2]} "series 2 draws each segment as one finger a device, not 2"
}

# Net of a layer's paint under a point of the edit cell
proc net_at {layer x y} {
    pantile::set_box [list [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]]
    select clear
    select area $layer
    set net [getnode]
    select clear
    return $net
}
case array_series_columns {
    set params [array_params w 0.84 l 0.5 fingers 1 series 2]
    lassign [pantile::unit_array $params] cell
    expect_equal $cell unit_array_lvt_w0p84_l0p5_f1_g2_0110_s2

    # select area sees only the edit cell's own paint, so the array is probed through a flat copy
    pantile::open_cell $cell
    flatten ${cell}_flat
    pantile::open_cell ${cell}_flat

    # Source, both gates, inner node and drain of each segment in the pattern's row
    set pitch [expr {0.5 + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]
    set y [pantile::array_pitch $params]
    set found {}
    set want {}
    set inner {}
    foreach column [lrange [pantile::array_columns 6 0.5 0.5 2] 1 end-1] group {0 1 1 0} {
        set x [lindex $column 0]
        foreach offset [list -$pitch [expr {-$pitch / 2}] [expr {$pitch / 2}] $pitch] \
                layer {ndiffc nmoslvt nmoslvt ndiffc} {
            lappend found [net_at $layer [expr {$x + $offset}] $y]
        }
        lappend want s g g d$group
        lappend inner [net_at ndiffc $x $y]
    }
    expect_equal $found $want
    set joined [lmap net $inner {expr {$net eq "" || $net in {d0 d1 g s vsub} ? $net : [continue]}}]
    expect_equal $joined {}
    expect_equal [llength [lsort -unique $inner]] 4
}

# ring teeth
case teeth_too_narrow {
    refused {pantile::ptap_ring {box {0 0 10 10} width 0.5 net vsub teeth {1 2.0 3.0 0.285 8.0}}} \
        "tooth height 0.285 um is under 0.29 um"
}
case teeth_too_short {
    refused {pantile::ptap_ring {box {0 0 10 10} width 0.5 net vsub teeth {1 2.0 3.0 0.4 0.485}}} \
        "tooth length 0.485 um is under 0.49 um"
}
case teeth_at_shortest {
    lassign [pantile::ptap_ring {box {0 0 10 10} width 0.5 net vsub teeth {1 2.0 3.0 0.4 0.49}}] cell
    expect_equal $cell ptap_ring_vsub_w10p0_h10p0_t0p5_k1_y2p0_p3p0_s0p4_x0p49
}
case teeth_reach_far_side {
    refused {pantile::ptap_ring {box {0 0 10 10} width 0.5 net vsub teeth {1 2.0 3.0 0.4 9.735}}} \
        "come within 0.27 um of the ring's other sides"
}
case teeth_reach_top {
    refused {pantile::ptap_ring {box {0 0 10 10} width 0.5 net vsub teeth {3 3.335 3.0 0.4 8.0}}} \
        "come within 0.27 um of the ring's other sides"
}
case teeth_too_close {
    refused {pantile::ptap_ring {box {0 0 10 10} width 0.5 net vsub teeth {2 2.0 0.665 0.4 8.0}}} \
        "leave less than 0.27 um between them"
}
case teeth_garbled {
    refused {pantile::ptap_ring {box {0 0 10 10} width 0.5 net vsub teeth {1 2.0 3.0 0.4}}} \
        "must be {count first pitch height length}"
}
case teeth_at_limits {
    lassign [pantile::ptap_ring {box {0 0 10 10} width 0.5 net vsub teeth {2 0.27 0.67 0.29 9.73}}] cell
    expect_equal $cell ptap_ring_vsub_w10p0_h10p0_t0p5_k2_y0p27_p0p67_s0p29_x9p73
}

# switch drivers, from the sized roles
source [file join $root lib pantile sweep.tcl]
proc driver_params {args} {
    set params [pantile::sized_switch_driver]
    foreach {role changes} $args {
        dict set params $role [dict merge [dict get $params $role] $changes]
    }
    return $params
}
set sized_driver switch_driver_in0p42_ip0p84_pn0p42_pp0p84_on0p58_op4p8_l0p15
case driver_sized_name {
    expect_equal [pantile::switch_driver_name [driver_params]] $sized_driver
}
case driver_pullup_changes_name {
    expect_equal [pantile::switch_driver_name [driver_params output_p {w 2.0}]] \
        switch_driver_in0p42_ip0p84_pn0p42_pp0p84_on0p58_op2p0_l0p15
}
case driver_every_role_in_name {
    set names [list $sized_driver]
    foreach role {inverter_n inverter_p pass_n pass_p output_n output_p} {
        lappend names [pantile::switch_driver_name [driver_params $role {w 0.845}]]
    }
    foreach stage {inverter pass output} {
        lappend names [pantile::switch_driver_name [driver_params ${stage}_n {l 0.18} ${stage}_p {l 0.18}]]
    }
    lappend names [pantile::switch_driver_name [driver_params inverter_n {l 0.18} inverter_p {l 0.18} \
        pass_n {l 0.18} pass_p {l 0.18} output_n {l 0.18} output_p {l 0.18}]]
    expect_equal [llength [lsort -unique $names]] [llength $names]
}
case driver_stage_length_in_name {
    expect_equal [pantile::switch_driver_name [driver_params pass_n {l 0.18} pass_p {l 0.18}]] \
        switch_driver_in0p42l0p15_ip0p84l0p15_pn0p42l0p18_pp0p84l0p18_on0p58l0p15_op4p8l0p15
}
case driver_wrapper_name {
    expect_equal [pantile::wrapper_name $sized_driver] ${sized_driver}_wrap
}
case driver_pmos_in_nmos_role {
    refused {pantile::switch_driver [driver_params inverter_n {device pfet_01v8}]} \
        "switch_driver inverter_n takes nfet_01v8, not 'pfet_01v8'"
}
case driver_unknown_device {
    refused {pantile::switch_driver [driver_params output_p {device pfet_nokit}]} \
        "switch_driver output_p takes pfet_01v8, not 'pfet_nokit'"
}
case driver_missing_role {
    refused {pantile::switch_driver [dict remove [driver_params] pass_p]} "switch_driver needs parameter 'pass_p'"
}
case driver_unknown_role {
    refused {pantile::switch_driver [dict merge [driver_params] {buffer_n {device nfet_01v8 w 0.42 l 0.15 fingers 1}}]} \
        "switch_driver has no parameter 'buffer_n'"
}
case driver_missing_length {
    refused {pantile::switch_driver [dict replace [driver_params] output_n {device nfet_01v8 w 0.42 fingers 1}]} \
        "switch_driver output_n needs parameter 'l'"
}
case driver_garbled_role {
    refused {pantile::switch_driver [dict replace [driver_params] output_p {device pfet_01v8 w}]} \
        "switch_driver output_p 'device pfet_01v8 w' must be {device w l fingers}"
}
case driver_garbled_width {
    refused {pantile::switch_driver [driver_params pass_p {w 0,84}]} "must be numbers"
}
case driver_l_under_floor {
    refused {pantile::switch_driver [driver_params output_n {l 0.145} output_p {l 0.145}]} \
        "l = 0.145 um is under the 0.15 um floor of nfet_01v8"
}
case driver_width_under_floor {
    refused {pantile::switch_driver [driver_params pass_n {w 0.415}]} "finger width 0.415 um"
}
case driver_two_fingers {
    refused {pantile::switch_driver [driver_params output_p {fingers 2}]} "output_p has 2 fingers"
}
case driver_stage_lengths_differ {
    refused {pantile::switch_driver [driver_params inverter_n {l 0.18}]} \
        "inverter_n and inverter_p lengths 0.18 and 0.15 um differ"
}
case driver_stage_lengths_differ_other_way {
    refused {pantile::switch_driver [driver_params inverter_p {l 0.18}]} \
        "inverter_n and inverter_p lengths 0.15 and 0.18 um differ"
}

# The driver's outline, rails and outputs as the block assembler uses them
proc driver_size {ports} {
    lassign [dict get $ports dvss] - - width
    lassign [dict get $ports dvdd] - bottom
    return [list $width [expr {$bottom + 0.24}]]
}
case driver_outline {
    lassign [pantile::switch_driver [driver_params]] cell ports
    lassign [driver_size $ports] width height
    if {$width > 5.0 || $height > 8.0} {
        error "driver is $width um by $height um, over 5 um by 8 um"
    }
    expect_equal [dict get $ports dvss] [list 0.000 -0.240 $width 0.240]
    expect_equal [dict get $ports dvdd] [list 0.000 [format %.3f [expr {$height - 0.24}]] $width \
        [format %.3f [expr {$height + 0.24}]]]
}
case driver_outputs_reach_down {
    lassign [pantile::switch_driver [driver_params]] cell ports
    lassign [dict get $ports q] q_left q_bottom q_right
    lassign [dict get $ports qb] qb_left qb_bottom qb_right
    if {$q_bottom > 0 || $qb_bottom > 0} {
        error "q starts at $q_bottom um and qb at $qb_bottom um, above y = 0"
    }
    if {$q_right - $q_left < 0.3 - 1e-9 || $qb_right - $qb_left < 0.3 - 1e-9} {
        error "q or qb is under 0.3 um wide"
    }
    if {$qb_left - $q_right < 1.0} {
        error "q and qb are [expr {$qb_left - $q_right}] um apart"
    }
}
case driver_input_reached_from_above {
    lassign [pantile::switch_driver [driver_params]] cell ports
    lassign [dict get $ports t] t_left - t_right t_top
    lassign [dict get $ports dvdd] - - - rail_top
    lassign [dict get $ports q] - - q_right
    lassign [dict get $ports qb] qb_left
    expect_equal $t_top $rail_top
    if {$t_left < $q_right || $t_right > $qb_left} {
        error "t at $t_left to $t_right um is not between q and qb"
    }
}
case driver_edges_clear {
    lassign [pantile::switch_driver [driver_params]] cell ports
    lassign [driver_size $ports] width height
    pantile::open_cell $cell
    select top cell
    expand
    set found {}
    foreach band [list {0 0.245 0.3} [list [expr {$width - 0.3}] 0.245 $width]] {
        lassign $band left bottom right
        pantile::set_box [list $left $bottom $right [expr {$height - 0.245}]]
        select area *,-nwell
        lappend found {*}[lindex [what -list] 0]
        select clear
    }
    expect_equal $found {}
}
case driver_drc_alone_and_abutting {
    lassign [pantile::switch_driver [driver_params]] cell ports
    lassign [driver_size $ports] width
    pantile::open_cell $cell
    select top cell
    drc catchup
    expect_equal [drc listall why] {}
    pantile::open_cell driver_abutting
    pantile::place $cell 0 0
    pantile::place $cell $width 0
    select top cell
    drc catchup
    expect_equal [drc listall why] {}
}
case driver_redrawn_as_is {
    lassign [pantile::switch_driver [driver_params]] cell ports
    set before [cells]
    expect_equal [pantile::switch_driver [driver_params]] [list $cell $ports]
    expect_equal [cells] $before
}
case driver_leaves_no_scratch {
    pantile::switch_driver [driver_params output_p {w 2.0}]
    expect_equal [pantile::cell_exists pantile_scratch] 0
}
# The rows follow the widest NMOS and the widest PMOS, whichever role it is
case driver_widest_nmos_either_role {
    lassign [driver_size [lindex [pantile::switch_driver [driver_params inverter_n {w 1.0}]] 1]] - first
    lassign [driver_size [lindex [pantile::switch_driver [driver_params output_n {w 1.0}]] 1]] - second
    lassign [driver_size [lindex [pantile::switch_driver [driver_params]] 1]] - sized
    expect_equal $first $second
    expect_near [expr {$first - $sized}] 0.42 1e-6
}
case driver_widest_pmos_either_role {
    lassign [driver_size [lindex [pantile::switch_driver [driver_params pass_p {w 5.4}]] 1]] - first
    lassign [driver_size [lindex [pantile::switch_driver [driver_params output_p {w 5.4}]] 1]] - second
    lassign [driver_size [lindex [pantile::switch_driver [driver_params]] 1]] - sized
    expect_equal $first $second
    expect_near [expr {$first - $sized}] 0.6 1e-6
}

# a drawn cell labels every port of its kind on metal
# After a load of a cell already in memory, port finds nothing until the cell is made the edit cell
proc missing_ports {cell names} {
    pantile::open_cell $cell
    select top cell
    edit
    select clear
    return [lmap name $names {expr {[port $name index] eq "" ? $name : [continue]}}]
}
case current_cell_ports {
    lassign [pantile::current_cell [cell_params]] cell
    lassign [pantile::wrap $cell 0.5] wrapper
    expect_equal [missing_ports $wrapper [dict get $pantile::ports current_cell]] {}
}
case pmos_cell_ports {
    lassign [pantile::current_cell [pmos_params]] cell
    lassign [pantile::wrap $cell 0.5] wrapper
    expect_equal [missing_ports $wrapper [dict get $pantile::ports current_cell_p]] {}
}
case switch_pair_ports {
    lassign [pantile::switch_pair [pair_params]] cell
    lassign [pantile::wrap $cell 0.5] wrapper
    expect_equal [missing_ports $wrapper [dict get $pantile::ports switch_pair]] {}
}
case unit_array_ports {
    lassign [pantile::unit_array [array_params]] cell
    lassign [pantile::wrap $cell 0.5] wrapper
    expect_equal [missing_ports $wrapper {d0 d1 g s vsub}] {}
}
case deep_nwell_wrapper_ports {
    lassign [pantile::switch_pair [pair_params]] cell
    lassign [pantile::wrap_deep_nwell $cell 0.5] wrapper
    expect_equal [missing_ports $wrapper {outp outn q qb com avss avdd vsub}] {}
}
case deep_nwell_refuses_pmos {
    lassign [pantile::current_cell [pmos_params]] cell
    refused [list pantile::wrap_deep_nwell $cell 0.5] "takes an NMOS cell, not a current_cell_p"
}
case route_wrapper_ports {
    lassign [pantile::shielded_route [route_params path {0 0 10 0 10 8 25 8} plane 1]] cell
    lassign [pantile::wrap_route $cell] wrapper
    expect_equal [missing_ports $wrapper {sig shield vsub}] {}
}
case route_named_net_ports {
    lassign [pantile::shielded_route [route_params net outp shield_net avss]] cell
    lassign [pantile::wrap_route $cell] wrapper
    expect_equal [missing_ports $wrapper {outp avss vsub}] {}
}
case coupling_ports {
    lassign [pantile::route_coupling {layer metal2 length 20 width 0.3 space 0.3 shield_width 0.52 shielded 1
        gap 1.12 aggressor_width 0.3}] cell
    expect_equal [missing_ports $cell {sig shield side cross vsub}] {}
}
case switch_driver_ports {
    lassign [pantile::switch_driver [driver_params]] cell
    expect_equal [missing_ports $cell [dict get $pantile::ports switch_driver]] {}
}
case missing_port_is_seen {
    expect_equal [missing_ports current_cell_n_w0p84_l0p35_f2_clvt_wc0p42_lc0p35_fc1_wrap {d nowhere}] nowhere
}

finish
