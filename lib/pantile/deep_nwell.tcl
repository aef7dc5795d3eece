# Deep n-well enclosure: isolated p-well ring, n-well ring over the deep n-well's edge, substrate ring

proc pantile::grow_rect {rect by} {
    lassign $rect x1 y1 x2 y2
    return [lmap value [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]] {
        grid_round $value
    }]
}

# Ports {ground well substrate} come back in the box's coordinates, like a ring's
proc pantile::deep_nwell {params} {
    set cell [deep_nwell_name $params]
    dict with params {}
    lassign $box x1 y1 x2 y2
    set inner [list 0 0 [grid_round [expr {$x2 - $x1}]] [grid_round [expr {$y2 - $y1}]]]
    set width [grid_round $width]
    set steps [deep_nwell_steps $width]

    if {[cell_exists $cell]} {
        set drawn_nets [lsort [dict keys [recorded $cell]]]
        if {$drawn_nets ne [lsort [list $ground $well $substrate]]} {
            error "pantile: deep n-well $cell is already drawn on nets $drawn_nets"
        }
    } else {
        set ground_params [dict create box $inner width $width net $ground]
        if {[info exists teeth]} {
            dict set ground_params teeth $teeth
        }
        lassign [ptap_ring $ground_params] ground_ring ground_ports
        set ntap_box [grow_rect $inner [dict get $steps ntap_in]]
        lassign [nwell_ring [dict create box $ntap_box width $width net $well]] well_ring well_ports
        set substrate_box [grow_rect $inner [dict get $steps substrate_in]]
        lassign [ptap_ring [dict create box $substrate_box width $width net $substrate]] substrate_ring substrate_ports

        open_cell $cell
        place $ground_ring 0 0
        place $well_ring [lindex $ntap_box 0] [lindex $ntap_box 1]
        place $substrate_ring [lindex $substrate_box 0] [lindex $substrate_box 1]

        # N-well band from 0.4 um outside the deep n-well's edge to 1.03 um inside it
        set band_inner [grow_rect $inner [dict get $steps nwell_in]]
        set band_width [grid_round [expr {[dict get $steps nwell_out] - [dict get $steps nwell_in]}]]
        foreach rect [ring_sides $band_inner $band_width] {
            paint_rect nwell $rect
        }
        paint_rect dnwell [grow_rect $inner [dict get $steps dnwell_out]]

        set shapes [dict create \
            $ground [list metal1 [dict get $ground_ports $ground]] \
            $well [list metal1 [dict get $well_ports $well]] \
            $substrate [list metal1 [dict get $substrate_ports $substrate]]]
        record $cell deep_nwell $shapes
    }

    set shapes [recorded $cell]
    set ports [dict create]
    foreach net [list $ground $well $substrate] {
        dict set ports $net [shift_rect [lindex [dict get $shapes $net] 1] $x1 $y1]
    }
    set outer [grow_rect $box [dict get $steps substrate_out]]
    return [list $cell $ports $outer]
}
