# Common-centroid array of source segments inside one ring of shorted dummy segments, no tap

namespace eval pantile {
    variable array_device_gap 0.5
    # Drain tracks on metal2 above each row, one slot a group, then the next row's gate track
    variable track_pitch 0.5
    variable track_half 0.18
    variable first_track 0.3
    variable gate_clearance 0.8
    # The gate via sits a little below the gate bar, to keep its metal2 clear of a narrow source row
    variable gate_via_drop 0.02
    # Metal1 spines on the right: one a group, then g and s
    variable spine_gap 0.5
    variable spine_pitch 0.6
    # The ring's tap teeth run along each gap between rows, just above the lower row's poly
    variable tooth_gap 0.3
    variable tooth_height 0.4
}

# Horizontal metal2 track through the given via centres, on to its spine
proc pantile::track_to_spine {xs y half spine_x} {
    variable via1_size
    set left [expr {[tcl::mathfunc::min {*}$xs] - $via1_size / 2.0}]
    paint_rect metal2 [list $left [expr {$y - $half}] [expr {$spine_x + $via1_size / 2.0}] [expr {$y + $half}]]
    via1_at $spine_x $y $via1_size
}

# The pattern's bottom row is drawn first. Device row and column 0 and the last ones are dummies.
proc pantile::unit_array {params} {
    variable array_device_gap
    variable track_pitch
    variable track_half
    variable first_track
    variable gate_clearance
    variable gate_via_drop
    variable spine_gap
    variable spine_pitch
    variable tooth_gap
    variable tooth_height
    variable via1_size
    variable grid
    set cell [unit_array_name $params]
    if {[cell_exists $cell]} {
        return [list $cell [port_boxes [recorded $cell]]]
    }
    dict with params {}
    set finger_w [grid_round [expr {double($w) / $fingers}]]
    set rows [expr {[llength $pattern] + 2}]
    set columns [expr {[llength [lindex $pattern 0]] + 2}]
    set rules $sky130::ruleset

    # Pitches
    set reach [device_reach $l $fingers]
    set pitch_x [grid_round [expr {2 * $reach + $array_device_gap}]]
    set pitch_y [expr {$finger_w + $first_track + ($groups - 1) * $track_pitch + $gate_clearance}]
    set pitch_y [grid_round [expr {ceil($pitch_y / $grid - 1e-6) * $grid}]]
    set gate_bar_offset [expr {$finger_w / 2.0 + [dict get $rules gate_to_polycont]}]
    set strip_half [expr {[dict get $rules contact_size] / 2.0 + $pantile::mcon_m1_side}]
    set source_height [via_height $finger_w]
    set source_half [expr {max($source_height, $via1_size) / 2.0 + 0.05}]
    set right_edge [expr {($columns - 1) * $pitch_x + $reach}]
    set spines {}
    for {set spine 0} {$spine < $groups + 2} {incr spine} {
        lappend spines [grid_round [expr {$right_edge + $spine_gap + $via1_size / 2.0 + 0.05 + $spine * $spine_pitch}]]
    }
    set gate_spine [lindex $spines $groups]
    set source_spine [lindex $spines end]

    open_cell $cell
    set drain_ys [dict create]
    set gate_ys {}
    set source_ys {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [grid_round [expr {$row * $pitch_y}]]
        set pad_y [expr {$y - $gate_bar_offset}]
        set gate_y [grid_round [expr {$pad_y - $gate_via_drop}]]
        set source_xs {}
        set gate_xs {}
        set drain_xs [dict create]
        set track_ys {}
        for {set group 0} {$group < $groups} {incr group} {
            lappend track_ys [grid_round [expr {$y + $finger_w / 2.0 + $first_track + $group * $track_pitch}]]
        }
        for {set column 0} {$column < $columns} {incr column} {
            set x [grid_round [expr {$column * $pitch_x}]]
            set segment [draw_device $device $x $y $finger_w $l $fingers bottom]
            set sources [every_other [dict get $segment columns] 0]
            set drains [every_other [dict get $segment columns] 1]
            paint_rect metal1 [dict get $segment gate_bar]
            lappend source_xs {*}$sources
            set label_y [expr {$y + $finger_w / 4.0}]
            set label_x [lindex $drains 0]
            set label_box [list [expr {$label_x - 0.05}] [expr {$label_y - 0.05}] \
                [expr {$label_x + 0.05}] [expr {$label_y + 0.05}]]

            set dummy [expr {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1}]
            if {$dummy} {
                # Drain, gate and source joined on metal1 below the diffusion
                set all [dict get $segment columns]
                paint_rect metal1 [list [expr {[lindex $all 0] - $strip_half}] [expr {$pad_y - $strip_half}] \
                    [expr {[lindex $all end] + $strip_half}] [expr {$pad_y + $strip_half}]]
                foreach column_x $all {
                    paint_rect metal1 [column_strip $column_x $pad_y $y]
                }
                label_rect s metal1 $label_box
                continue
            }

            set group [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
            foreach gate_x [dict get $segment gates] {
                via1_at $gate_x $gate_y $via1_size
                lappend gate_xs $gate_x
            }
            set track_y [lindex $track_ys $group]
            foreach drain_x $drains {
                paint_rect metal1 [column_strip $drain_x $y $track_y]
                via1_at $drain_x $track_y $via1_size
                dict lappend drain_xs $group $drain_x
            }
            label_rect d$group metal1 $label_box
        }

        # Row straps out to the spines
        foreach source_x $source_xs {
            via1_at $source_x $y $source_height
        }
        track_to_spine $source_xs $y $source_half $source_spine
        lappend source_ys $y
        if {[llength $gate_xs]} {
            track_to_spine $gate_xs $gate_y $track_half $gate_spine
            lappend gate_ys $gate_y
        }
        dict for {group xs} $drain_xs {
            set track_y [lindex $track_ys $group]
            track_to_spine $xs $track_y $track_half [lindex $spines $group]
            dict lappend drain_ys $group $track_y
        }
    }

    # Spines
    set spine_half [expr {$via1_size / 2.0 + 0.05}]
    set shapes [dict create]
    set spine_nets {}
    for {set group 0} {$group < $groups} {incr group} {
        lappend spine_nets d$group [lindex $spines $group] [dict get $drain_ys $group]
    }
    lappend spine_nets g $gate_spine $gate_ys s $source_spine $source_ys
    foreach {net x ys} $spine_nets {
        set half_y [expr {$net eq "s" ? $source_half : $track_half}]
        set rect [list [expr {$x - $spine_half}] [expr {[tcl::mathfunc::min {*}$ys] - $half_y}] \
            [expr {$x + $spine_half}] [expr {[tcl::mathfunc::max {*}$ys] + $half_y}]]
        paint_rect metal1 $rect
        dict set shapes $net [list metal1 [lmap value $rect {grid_round $value}]]
    }
    label_ports unit_array $shapes
    record $cell unit_array $shapes
    record_teeth $cell [list [expr {$rows - 1}] [grid_round [expr {$finger_w / 2.0 + $tooth_gap}]] \
        $pitch_y $tooth_height [grid_round $right_edge]]
    return [list $cell [port_boxes $shapes]]
}
