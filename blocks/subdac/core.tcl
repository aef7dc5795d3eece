# Sub-DAC analog core in its deep n-well: switch row at the top facing the drivers, output buses,
# cascode row, unit array with its drain lines leaving on the east side, reference copy and PMOS
# mirror at the bottom, vcas diode and capacitor beside the cascodes

namespace eval pantile::core {
    variable ring_width 1.0
    variable pair_pitch 10.0
    # Metal2 drain lines above the array's ring, and metal3 verticals east of it
    variable line_pitch 0.6
    variable line_width 0.3
    variable column_pitch 0.7
    variable column_width 0.3
    # Output buses on metal3, each between two avss shields
    variable bus_width 0.4
    variable shield_width 0.52
    variable bus_space 0.4
    variable row_gap 1.5
}

proc pantile::core::size {role} {
    set entry [dict get $::sizes $role]
    dict with entry {}
    return [list $device [grid [expr {double($w) / $fingers}]] $l $fingers]
}

proc pantile::core::grid {value} {
    return [pantile::grid_round $value]
}

proc pantile::core::rect {layer x1 y1 x2 y2} {
    pantile::paint_rect $layer [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Vertical or horizontal wire of a given width between two points
proc pantile::core::wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    }
}

proc pantile::core::via2_at {x y} {
    pantile::set_box [list [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc pantile::core::via1_at {x y} {
    pantile::via1_at $x $y $pantile::via1_size
}

# Metal1 column strip over a contact column from y1 to y2
proc pantile::core::strip {x y1 y2} {
    pantile::paint_rect metal1 [pantile::column_strip $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

proc pantile::core::label {text layer rect} {
    variable shapes
    pantile::paint_rect $layer $rect
    pantile::label_rect $text $layer $rect [expr {[lsearch -exact [dict get $pantile::ports subdac_core] $text] + 1}]
    dict set shapes $text [list $layer $rect]
}

proc pantile::subdac_core {} {
    namespace upvar core ring_width ring_width pair_pitch pair_pitch line_pitch line_pitch \
        line_width line_width column_pitch column_pitch column_width column_width bus_width bus_width \
        shield_width shield_width bus_space bus_space row_gap row_gap
    set cell subdac_core
    if {[cell_exists $cell]} {
        return $cell
    }
    set core::shapes [dict create]

    # Pieces drawn in cells of their own
    set array_params [compacted_unit_array]
    lassign [unit_array $array_params] array array_ports
    lassign [switch_pair [sized_switch_pair]] pair pair_ports
    set array_box [ring_box_of $array]
    set array_ring_params [dict create box $array_box width $ring_width net avss]
    set teeth [teeth_in_box $array $array_box]
    if {[llength $teeth]} {
        dict set array_ring_params teeth $teeth
    }
    lassign [ptap_ring $array_ring_params] array_ring array_ring_ports array_ring_outer

    lassign [core::size cascode] cascode_device cascode_w cascode_l cascode_fingers
    lassign [core::size copy] copy_device copy_w copy_l copy_fingers
    lassign [core::size mirror] mirror_device mirror_w mirror_l mirror_fingers
    lassign [core::size bias] bias_device bias_w bias_l bias_fingers
    lassign [core::size decouple] decouple_device decouple_w decouple_l decouple_fingers

    # Bias row placement: diffusions from y = 0 up, gate contacts on top
    set copy_x [core::grid [device_reach $copy_l $copy_fingers]]
    set mirror_reach [device_reach $mirror_l $mirror_fingers]
    set mirror_ring_in [core::grid [expr {$copy_x + [device_reach $copy_l $copy_fingers] + 2.5}]]
    set mirror_in_x [core::grid [expr {$mirror_ring_in + 0.6 + $mirror_reach}]]
    set mirror_out_x [core::grid [expr {$mirror_in_x + 2 * $mirror_reach + 0.5}]]
    set contact_reach [expr {[dict get $sky130::ruleset gate_to_polycont] + [dict get $sky130::ruleset contact_size] / 2.0 + 0.03}]
    set mirror_box [list $mirror_ring_in -0.6 [core::grid [expr {$mirror_out_x + $mirror_reach + 0.6}]] \
        [core::grid [expr {$mirror_w + $contact_reach + 0.6}]]]
    lassign [nwell_ring [dict create box $mirror_box width 0.5 net avdd well full]] mirror_ring mirror_ring_ports

    open_cell $cell
    set copy [draw_device $copy_device $copy_x [expr {$copy_w / 2.0}] $copy_w $copy_l $copy_fingers top]
    set mirror_in [draw_device $mirror_device $mirror_in_x [expr {$mirror_w / 2.0}] $mirror_w $mirror_l $mirror_fingers top]
    set mirror_out [draw_device $mirror_device $mirror_out_x [expr {$mirror_w / 2.0}] $mirror_w $mirror_l $mirror_fingers top]
    foreach device [list $copy $mirror_in $mirror_out] {
        paint_rect metal1 [dict get $device gate_bar]
    }
    if {[lindex [dict get $mirror_in gate_bar] 3] > [lindex $mirror_box 3] - 0.6 + 1e-6} {
        error "pantile: the mirror's gate bar reaches past its ring box"
    }
    set bias_top [lindex [dict get $copy gate_bar] 3]

    # PMOS mirror in a full n-well ring on avdd
    place $mirror_ring [lindex $mirror_box 0] [lindex $mirror_box 1]
    core::rect metal1 [lindex [dict get $mirror_in gate_bar] 0] [lindex [dict get $mirror_in gate_bar] 1] \
        [lindex [dict get $mirror_out gate_bar] 2] [lindex [dict get $mirror_out gate_bar] 3]
    foreach device [list $mirror_in $mirror_out] {
        foreach x [every_other [dict get $device columns] 0] {
            core::strip $x [lindex [dict get $device diffusion] 1] [expr {[lindex $mirror_box 1] - 0.25}]
        }
    }

    # pgate: copy drains, mirror input drains and both mirror gates
    set copy_y [expr {$copy_w / 2.0}]
    set mirror_y [expr {$mirror_w / 2.0}]
    set pgate_bar [via_bar [every_other [dict get $copy columns] 1] $copy_y [via_height $copy_w]]
    set in_drains [every_other [dict get $mirror_in columns] 1]
    via_bar $in_drains $mirror_y [via_height $mirror_w]
    set pgate_x [lindex $in_drains 0]
    core::rect metal2 [lindex $pgate_bar 0] [lindex $pgate_bar 1] [expr {$pgate_x + 0.13}] [lindex $pgate_bar 3]
    set gate_y [expr {([lindex [dict get $mirror_in gate_bar] 1] + [lindex [dict get $mirror_in gate_bar] 3]) / 2.0}]
    core::via1_at $pgate_x $gate_y
    core::wire metal2 0.26 $pgate_x $mirror_y $pgate_x $gate_y

    # vcas: mirror output drains east to the vcas column
    set vcas_y $mirror_y
    set out_drains [every_other [dict get $mirror_out columns] 1]
    via_bar $out_drains $vcas_y [via_height $mirror_w]

    # avss columns run down to the enclosure's ring, which is placed last
    set avss_strips {}
    foreach x [every_other [dict get $copy columns] 0] {
        lappend avss_strips $x [lindex [dict get $copy diffusion] 1]
    }

    # Unit array in its own p-tap ring on avss
    set array_y [core::grid [expr {$bias_top + $row_gap + 0.6 - [lindex $array_box 1] + $ring_width}]]
    set array_x [core::grid [expr {-[lindex $array_box 0] + $ring_width}]]
    place $array $array_x $array_y
    place $array_ring [expr {[lindex $array_box 0] + $array_x}] [expr {[lindex $array_box 1] + $array_y}]
    set ring_outer [shift_rect $array_ring_outer $array_x $array_y]
    lassign $ring_outer ring_x1 ring_y1 ring_x2 ring_y2
    set ports [dict create]
    dict for {net rect} $array_ports {
        dict set ports $net [shift_rect $rect $array_x $array_y]
    }

    # Source mesh: metal3 verticals over the array, on every row strap and on the ring
    set source_ys [lmap row [array_rows [expr {[llength [dict get $array_params pattern]] + 2}] \
        [array_pitch $array_params] [expr {double([dict get $array_params w]) / [dict get $array_params fingers]}] \
        [dict get $array_params dummy_width]] {expr {[lindex $row 0] + $array_y}}]
    # One vertical over each inner column of segments
    set array_columns [array_columns [expr {[llength [lindex [dict get $array_params pattern] 0]] + 2}] \
        [dict get $array_params l] [dict get $array_params dummy_length] [dict get $array_params fingers]]
    set mesh_xs [lmap column [lrange $array_columns 1 end-1] {core::grid [expr {[lindex $column 0] + $array_x}]}]
    foreach x $mesh_xs {
        core::wire metal3 0.4 $x [expr {$ring_y1 + $ring_width / 2.0}] $x [expr {$ring_y2 - $ring_width / 2.0}]
        foreach y $source_ys {
            core::via2_at $x $y
        }
        foreach y [list [expr {$ring_y1 + $ring_width / 2.0}] [expr {$ring_y2 - $ring_width / 2.0}]] {
            via_stack metal3 $x $y
        }
    }
    set s_rect [dict get $ports s]
    foreach y $source_ys {
        core::rect metal1 [lindex $s_rect 0] [expr {$y - 0.2}] [expr {$ring_x2 - 0.1}] [expr {$y + 0.2}]
    }

    # Drain lines out of the array: each group's track in the top real row runs on east past the ring
    set columns_x0 [core::grid [expr {$ring_x2 + 1.0}]]
    set groups [dict get $array_params groups]
    set top_row [lindex $source_ys end-1]
    set offsets [array_track_offsets $array_params]
    set column_xs {}
    for {set group 0} {$group <= $groups} {incr group} {
        lappend column_xs [core::grid [expr {$columns_x0 + $group * $column_pitch}]]
    }
    set vcas_x [core::grid [expr {$columns_x0 + ($groups + 1) * $column_pitch}]]
    set exit_ys {}
    for {set group 0} {$group < $groups} {incr group} {
        set y [core::grid [expr {$top_row + [lindex $offsets $group]}]]
        set spine [dict get $ports d$group]
        set x [lindex $column_xs $group]
        core::wire metal2 $line_width [expr {([lindex $spine 0] + [lindex $spine 2]) / 2.0}] $y $x $y
        core::via2_at $x $y
        lappend exit_ys $y
    }
    set g_rect [dict get $ports g]
    set g_y [expr {[lindex $g_rect 3] - 0.18}]
    set g_x [lindex $column_xs $groups]
    core::wire metal2 0.36 [expr {([lindex $g_rect 0] + [lindex $g_rect 2]) / 2.0}] $g_y $g_x $g_y
    core::via2_at $g_x $g_y

    # Cascode row above the array and its drain lines, one pair over each cascode
    set lines_y0 [core::grid [expr {$ring_y2 + 1.0}]]
    set line_ys {}
    for {set group 0} {$group < $groups} {incr group} {
        lappend line_ys [core::grid [expr {$lines_y0 + $group * $line_pitch}]]
    }
    set cascode_finger $cascode_w
    set cascode_y [core::grid [expr {[lindex $line_ys end] + 1.0 + $cascode_finger / 2.0}]]
    set pair_x0 [core::grid [expr {$ring_x1 + 6.0}]]
    set cascodes {}
    # Group 0 is the reference; unit k is group k + 1
    for {set group 0} {$group < $groups} {incr group} {
        if {$group == 0} {
            set x [core::grid [expr {$pair_x0 + ($groups - 1) * $pair_pitch}]]
        } else {
            set x [core::grid [expr {$pair_x0 + ($group - 1) * $pair_pitch}]]
        }
        set cascode [draw_device $cascode_device $x $cascode_y $cascode_finger $cascode_l $cascode_fingers top]
        paint_rect metal1 [dict get $cascode gate_bar]
        lappend cascodes $cascode

        # Sources down to the group's line, which runs east to its column
        set line_y [lindex $line_ys $group]
        foreach source_x [every_other [dict get $cascode columns] 0] {
            core::strip $source_x $line_y [lindex [dict get $cascode diffusion] 1]
            core::via1_at $source_x $line_y
        }
        set column_x [lindex $column_xs $group]
        core::wire metal2 $line_width [lindex [every_other [dict get $cascode columns] 0] 0] $line_y $column_x $line_y
        core::via2_at $column_x $line_y
        core::wire metal3 $column_width $column_x [lindex $exit_ys $group] $column_x $line_y
    }
    # vcas leaves the bar on metal 2 east of the reference cascode's drain, where iref climbs past
    # the bar; a short cascode's bar ends too close to that drain, so the bar is lengthened
    set reference [lindex $cascodes 0]
    set reference_drain [lindex [every_other [dict get $reference columns] 1] 0]
    set vcas_bar [union_rect [lmap cascode $cascodes {dict get $cascode gate_bar}]]
    set vcas_bar_y [expr {([lindex $vcas_bar 1] + [lindex $vcas_bar 3]) / 2.0}]
    set vcas_via_x [core::grid [expr {max([lindex $vcas_bar 2] - 0.2, $reference_drain + 0.6)}]]
    lset vcas_bar 2 [expr {max([lindex $vcas_bar 2], $vcas_via_x + 0.2)}]
    core::rect metal1 [lindex $vcas_bar 0] [lindex $vcas_bar 1] [lindex $vcas_bar 2] [lindex $vcas_bar 3]
    core::via1_at $vcas_via_x $vcas_bar_y
    core::wire metal2 0.36 $vcas_via_x $vcas_bar_y $vcas_x $vcas_bar_y
    core::via2_at $vcas_x $vcas_bar_y
    core::wire metal2 0.36 [lindex $out_drains 0] $vcas_y $vcas_x $vcas_y
    core::via2_at $vcas_x $vcas_y

    # iref: the reference cascode's drain, the array gate and the copy gate, on the column after the drains
    set cascode_top [lindex [dict get $reference gate_bar] 3]
    set iref_y [core::grid [expr {$cascode_top + 0.6}]]
    core::via1_at $reference_drain $cascode_y
    core::wire metal2 0.26 $reference_drain $cascode_y $reference_drain $iref_y
    core::wire metal2 0.36 $reference_drain $iref_y $g_x $iref_y
    core::via2_at $g_x $iref_y
    set copy_gate_y [expr {([lindex [dict get $copy gate_bar] 1] + [lindex [dict get $copy gate_bar] 3]) / 2.0}]
    set copy_gate_x [lindex [dict get $copy gates] end]
    via_stack metal3 $copy_gate_x $copy_gate_y
    core::wire metal3 $column_width $copy_gate_x $copy_gate_y $g_x $copy_gate_y
    core::wire metal3 $column_width $g_x $copy_gate_y $g_x $iref_y

    # vcas diode and capacitor east of the reference cascode, over the drain lines: sources down to
    # the array's ring, gates up on one metal2 line to the vcas column
    set device_floor [core::grid [expr {$ring_y2 + 0.6}]]
    set cap_x [core::grid [expr {[lindex [dict get $reference diffusion] 2] + 3.0 + [device_reach $decouple_l $decouple_fingers]}]]
    set decouple [draw_device $decouple_device $cap_x [expr {$device_floor + $decouple_w / 2.0}] \
        $decouple_w $decouple_l $decouple_fingers top]
    set cap_gate_y [expr {([lindex [dict get $decouple gate_bar] 1] + [lindex [dict get $decouple gate_bar] 3]) / 2.0}]
    set diode_x [core::grid [expr {$cap_x + [device_reach $decouple_l $decouple_fingers] + 1.0 + [device_reach $bias_l $bias_fingers]}]]
    set bias [draw_device $bias_device $diode_x [expr {$device_floor + $bias_w / 2.0}] $bias_w $bias_l $bias_fingers top]
    if {[lindex [dict get $bias diffusion] 2] > $columns_x0 - 1.5} {
        error "pantile: the vcas diode reaches the drain columns"
    }
    foreach device [list $decouple $bias] {
        paint_rect metal1 [dict get $device gate_bar]
    }
    set diode_drain [lindex [every_other [dict get $bias columns] 1] 0]
    set diode_bar [dict get $bias gate_bar]
    core::strip $diode_drain [lindex [dict get $bias diffusion] 1] $cap_gate_y
    core::rect metal1 [lindex $diode_bar 0] [lindex $diode_bar 1] $diode_drain [lindex $diode_bar 3]
    set cap_gate_x [lindex [dict get $decouple gates] 0]
    core::via1_at $cap_gate_x $cap_gate_y
    core::via1_at $diode_drain $cap_gate_y
    core::wire metal2 0.36 $cap_gate_x $cap_gate_y $vcas_x $cap_gate_y
    core::via2_at $vcas_x $cap_gate_y
    core::wire metal3 $column_width $vcas_x $vcas_y $vcas_x $cap_gate_y
    foreach x [concat [dict get $decouple columns] [lindex [every_other [dict get $bias columns] 0] 0]] {
        core::strip $x $device_floor [expr {$ring_y2 - $ring_width / 2.0}]
    }

    # Output buses on metal3 between avss shields, from the east cap out to the west edge
    set bus_pitch [expr {($shield_width + $bus_width) / 2.0 + $bus_space}]
    set shield3_y [core::grid [expr {$iref_y + 1.0 + $shield_width / 2.0}]]
    set outn_y [core::grid [expr {$shield3_y + $bus_pitch}]]
    set shield2_y [core::grid [expr {$outn_y + $bus_pitch}]]
    set outp_y [core::grid [expr {$shield2_y + $bus_pitch}]]
    set shield1_y [core::grid [expr {$outp_y + $bus_pitch}]]

    # Switch row: each pair over its cascode, com straight down to the cascode's drain
    set pair_com_bottom [lindex [dict get $pair_ports com] 1]
    set pair_y [core::grid [expr {$shield1_y + $shield_width / 2.0 + 1.0 - $pair_com_bottom}]]
    set pair_xs {}
    set q_stubs {}
    for {set unit 0} {$unit < $groups - 1} {incr unit} {
        set x [core::grid [expr {$pair_x0 + $unit * $pair_pitch}]]
        lappend pair_xs $x
        place $pair $x $pair_y
        set cascode [lindex $cascodes [expr {$unit + 1}]]
        set drain_x [lindex [every_other [dict get $cascode columns] 1] 0]
        set com [shift_rect [dict get $pair_ports com] $x $pair_y]
        core::via1_at $drain_x $cascode_y
        core::wire metal2 0.26 $drain_x $cascode_y $drain_x [expr {([lindex $com 1] + [lindex $com 3]) / 2.0}]

        set outp [shift_rect [dict get $pair_ports outp] $x $pair_y]
        set outp_x [expr {[lindex $outp 0] + 0.14}]
        core::wire metal2 0.28 $outp_x [lindex $outp 3] $outp_x $outp_y
        core::via2_at $outp_x $outp_y
        set outn [shift_rect [dict get $pair_ports outn] $x $pair_y]
        set outn_x [expr {[lindex $outn 2] - 0.14}]
        core::wire metal2 0.28 $outn_x [lindex $outn 3] $outn_x $outn_y
        core::via2_at $outn_x $outn_y

        set q [shift_rect [dict get $pair_ports q] $x $pair_y]
        set qb [shift_rect [dict get $pair_ports qb] $x $pair_y]
        lappend q_stubs q$unit [expr {[lindex $q 2] - 0.14}] [lindex $q 1]
        lappend q_stubs qb$unit [expr {[lindex $qb 0] + 0.14}] [lindex $qb 1]
    }
    set bus_east [core::grid [expr {[lindex $pair_xs end] + 5.0}]]

    # Enclosure around everything so far
    set content [cell_bbox]
    set box [grow_rect $content 0.6]
    set enclosure_params [dict create box $box width $ring_width ground avss well avdd substrate vsub]
    lassign [deep_nwell $enclosure_params] enclosure enclosure_ports outer
    open_cell $cell
    place $enclosure [lindex $box 0] [lindex $box 1]
    lassign $box box_x1 box_y1 box_x2 box_y2
    lassign $outer outer_x1 outer_y1 outer_x2 outer_y2
    set steps [deep_nwell_steps $ring_width]
    set ground_x1 [expr {$box_x1 - $ring_width / 2.0}]
    set ground_y1 [expr {$box_y1 - $ring_width / 2.0}]
    set well_y1 [expr {$box_y1 - [dict get $steps ntap_in] - $ring_width / 2.0}]

    # Bias row avss down to the enclosure's ring, the mirror's ring down to its avdd ring
    foreach {x y} $avss_strips {
        core::strip $x $y $ground_y1
    }
    set mirror_ring_y [expr {[lindex $mirror_box 1] - 0.25}]
    foreach x [list [expr {[lindex $mirror_box 0] + 1.0}] [expr {[lindex $mirror_box 2] - 1.0}]] {
        core::via1_at $x $mirror_ring_y
        core::via1_at $x $well_y1
        core::wire metal2 0.26 $x $mirror_ring_y $x $well_y1
    }

    # The array's ring joins the enclosure's on the west side
    foreach y [list [expr {$ring_y1 + 3.0}] [expr {($ring_y1 + $ring_y2) / 2.0}] [expr {$ring_y2 - 3.0}]] {
        core::rect metal1 $ground_x1 [expr {$y - 0.25}] [expr {$ring_x1 + 0.5}] [expr {$y + 0.25}]
    }

    # Buses and shields out to the west edge; the shields drop onto the ground ring there
    foreach y [list $outp_y $outn_y] {
        core::wire metal3 $bus_width $outer_x1 $y $bus_east $y
    }
    foreach y [list $shield1_y $shield2_y $shield3_y] {
        core::wire metal3 $shield_width $outer_x1 $y [expr {$bus_east + 0.9}] $y
        via_stack metal3 $ground_x1 $y
    }
    core::wire metal3 $shield_width [expr {$bus_east + 0.9}] $shield3_y [expr {$bus_east + 0.9}] $shield1_y

    # Pins
    foreach {name x y} $q_stubs {
        core::wire metal2 0.28 $x $y $x [expr {$outer_y2 - 0.2}]
        core::label $name metal2 [list [expr {$x - 0.14}] [expr {$outer_y2 - 0.5}] [expr {$x + 0.14}] $outer_y2]
    }
    foreach {name y} [list outp $outp_y outn $outn_y] {
        set half [expr {$bus_width / 2.0}]
        core::label $name metal3 [list $outer_x1 [expr {$y - $half}] [expr {$outer_x1 + 0.5}] [expr {$y + $half}]]
    }
    core::via2_at $g_x $copy_gate_y
    core::wire metal2 0.36 $g_x $copy_gate_y [expr {$outer_x2 - 0.2}] $copy_gate_y
    core::label iref metal2 [list [expr {$outer_x2 - 0.5}] [expr {$copy_gate_y - 0.18}] $outer_x2 [expr {$copy_gate_y + 0.18}]]
    foreach net {avdd avss vsub} {
        core::label $net metal1 [dict get $enclosure_ports $net]
    }
    record $cell subdac_core $core::shapes
    return $cell
}
