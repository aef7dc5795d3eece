# Common-centroid array of source segments inside one ring of shorted dummy segments, no tap

namespace eval pantile {
    variable array_device_gap 0.5
    # Drain tracks on metal2, one slot a group, above each row or over its devices, then the next
    # row's gate track
    variable track_pitch 0.5
    variable track_half 0.18
    variable first_track 0.3
    variable gate_clearance 0.8
    # With the tracks over the devices, from a tooth up to the next row's diffusion
    variable over_clearance 0.7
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

# Rows of the array, bottom first: {centre finger_w dummy}. A reduced dummy row keeps the edge that
# faces the array where a full row's would be, so the outer segments see an inner segment's spacing.
proc pantile::array_rows {rows pitch_y finger_w dummy_width} {
    set descriptors {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        if {$row == 0} {
            lappend descriptors [list [grid_round [expr {$y + ($finger_w - $dummy_width) / 2.0}]] $dummy_width 1]
        } elseif {$row == $rows - 1} {
            lappend descriptors [list [grid_round [expr {$y - ($finger_w - $dummy_width) / 2.0}]] $dummy_width 1]
        } else {
            lappend descriptors [list [grid_round $y] $finger_w 0]
        }
    }
    return $descriptors
}

# Columns, left first: {centre length dummy}, a diffusion gap apart whatever their lengths
proc pantile::array_columns {columns l dummy_length fingers} {
    variable array_device_gap
    set descriptors {}
    set right 0
    for {set column 0} {$column < $columns} {incr column} {
        set dummy [expr {$column == 0 || $column == $columns - 1}]
        set length [expr {$dummy ? $dummy_length : $l}]
        set reach [device_reach $length $fingers]
        if {$column == 0} {
            set x 0
        } else {
            set x [grid_round [expr {$right + $array_device_gap + $reach}]]
        }
        set right [expr {$x + $reach}]
        lappend descriptors [list $x $length $dummy]
    }
    return $descriptors
}

# Drain track offsets from a row's centre, one a group. Between the rows they stack above the
# diffusion; over the devices they sit either side of the source strap.
proc pantile::drain_track_offsets {tracks groups finger_w source_half} {
    variable track_pitch
    variable track_half
    variable first_track
    set offsets {}
    if {$tracks eq "between"} {
        for {set group 0} {$group < $groups} {incr group} {
            lappend offsets [expr {$finger_w / 2.0 + $first_track + $group * $track_pitch}]
        }
        return $offsets
    }
    set first [expr {$source_half + $track_pitch - $track_half}]
    for {set group 0} {$group < $groups} {incr group} {
        set step [expr {$group / 2}]
        set offset [expr {$first + $step * $track_pitch}]
        lappend offsets [expr {$group % 2 ? -$offset : $offset}]
    }
    return $offsets
}

# Drain track offsets of an array's rows, from each row's centre
proc pantile::array_track_offsets {params} {
    variable via1_size
    lassign [array_compaction $params] dummy_width dummy_length tracks
    set finger_w [grid_round [expr {double([dict get $params w]) / [dict get $params fingers]}]]
    set source_half [expr {max([via_height $finger_w], $via1_size) / 2.0 + 0.05}]
    return [drain_track_offsets $tracks [dict get $params groups] $finger_w $source_half]
}

# Row pitch of an array, from its segment width and where its drain tracks run
proc pantile::array_pitch {params} {
    variable track_pitch
    variable track_half
    variable first_track
    variable gate_clearance
    variable over_clearance
    variable tooth_gap
    variable tooth_height
    lassign [array_compaction $params] dummy_width dummy_length tracks
    set groups [dict get $params groups]
    set finger_w [grid_round [expr {double([dict get $params w]) / [dict get $params fingers]}]]
    set offsets [array_track_offsets $params]
    if {$tracks eq "between"} {
        set pitch_y [expr {$finger_w + $first_track + ($groups - 1) * $track_pitch + $gate_clearance}]
    } else {
        set reach_down [expr {[tcl::mathfunc::max {*}[lmap offset $offsets {expr {-$offset}}]] + $track_half}]
        set reach_up [expr {[tcl::mathfunc::max {*}$offsets] + $track_half}]
        if {$reach_down > $finger_w / 2.0 || $reach_up > $finger_w / 2.0} {
            error "pantile: unit_array segments [format %g $finger_w] um wide leave no room for $groups drain tracks over the devices"
        }
        set pitch_y [expr {$finger_w + $tooth_gap + $tooth_height + $over_clearance}]
    }
    return [grid_up $pitch_y]
}

# The pattern's bottom row is drawn first. Device row and column 0 and the last ones are dummies.
proc pantile::unit_array {params} {
    variable track_half
    variable gate_via_drop
    variable spine_gap
    variable spine_pitch
    variable tooth_gap
    variable tooth_height
    variable via1_size
    set cell [unit_array_name $params]
    if {[cell_exists $cell]} {
        return [list $cell [port_boxes [recorded $cell]]]
    }
    lassign [array_compaction $params] dummy_width dummy_length tracks
    set series [array_series $params]
    dict with params {}
    set finger_w [grid_round [expr {double($w) / $fingers}]]
    set drawn_fingers [expr {$fingers * $series}]
    set rows [expr {[llength $pattern] + 2}]
    set columns [expr {[llength [lindex $pattern 0]] + 2}]
    set rules $sky130::ruleset

    # Pitches
    set strip_half [expr {[dict get $rules contact_size] / 2.0 + $pantile::mcon_m1_side}]
    set source_height [via_height $finger_w]
    set source_half [expr {max($source_height, $via1_size) / 2.0 + 0.05}]
    set offsets [array_track_offsets $params]
    set pitch_y [array_pitch $params]
    set row_list [array_rows $rows $pitch_y $finger_w $dummy_width]
    set column_list [array_columns $columns $l $dummy_length $drawn_fingers]
    set right_edge [grid_round [expr {[lindex $column_list end 0] + [device_reach $dummy_length $drawn_fingers]}]]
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
    set row 0
    foreach row_entry $row_list {
        lassign $row_entry y row_w dummy_row
        set pad_y [expr {$y - $row_w / 2.0 - [dict get $rules gate_to_polycont]}]
        set gate_y [grid_round [expr {$pad_y - $gate_via_drop}]]
        set row_source_height [via_height $row_w]
        set row_source_half [expr {max($row_source_height, $via1_size) / 2.0 + 0.05}]
        set source_xs {}
        set gate_xs {}
        set drain_xs [dict create]
        set track_ys [lmap offset $offsets {grid_round [expr {$y + $offset}]}]
        set column 0
        foreach column_entry $column_list {
            lassign $column_entry x length dummy_column
            set segment [draw_device $device $x $y $row_w $length $drawn_fingers bottom]
            if {$series == 2} {
                # Source, inner node and drain; the inner column keeps the kit's contacts and joins nothing
                set sources [lrange [dict get $segment columns] 0 0]
                set drains [lrange [dict get $segment columns] end end]
            } else {
                set sources [every_other [dict get $segment columns] 0]
                set drains [every_other [dict get $segment columns] 1]
            }
            paint_rect metal1 [dict get $segment gate_bar]
            lappend source_xs {*}$sources
            set label_y [expr {$y + $row_w / 4.0}]
            set label_x [lindex $drains 0]
            set label_box [list [expr {$label_x - 0.05}] [expr {$label_y - 0.05}] \
                [expr {$label_x + 0.05}] [expr {$label_y + 0.05}]]

            if {$dummy_row || $dummy_column} {
                # Drain, gate and source joined on metal1 below the diffusion
                set all [dict get $segment columns]
                paint_rect metal1 [list [expr {[lindex $all 0] - $strip_half}] [expr {$pad_y - $strip_half}] \
                    [expr {[lindex $all end] + $strip_half}] [expr {$pad_y + $strip_half}]]
                foreach column_x $all {
                    paint_rect metal1 [column_strip $column_x $pad_y $y]
                }
                label_rect s metal1 $label_box
                incr column
                continue
            }

            set group [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
            foreach gate_x [dict get $segment gates] {
                via1_at $gate_x $gate_y $via1_size
                lappend gate_xs $gate_x
            }
            set track_y [lindex $track_ys $group]
            foreach drain_x $drains {
                if {$tracks eq "between"} {
                    paint_rect metal1 [column_strip $drain_x $y $track_y]
                }
                via1_at $drain_x $track_y $via1_size
                dict lappend drain_xs $group $drain_x
            }
            label_rect d$group metal1 $label_box
            incr column
        }

        # Row straps out to the spines
        foreach source_x $source_xs {
            via1_at $source_x $y $row_source_height
        }
        track_to_spine $source_xs $y $row_source_half $source_spine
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
        incr row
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
        $pitch_y $tooth_height $right_edge]
    return [list $cell [port_boxes $shapes]]
}
