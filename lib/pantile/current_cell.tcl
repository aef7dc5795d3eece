# Cascode current cell: lvt source device below, cascode above, no tap; NMOS or PMOS

namespace eval pantile {
    # Metal1 strap joining the source device's drains to the cascode's sources
    variable strap_gap 0.2
    variable strap_height 0.4
    variable cascode_gap {nfet_01v8_lvt 0.2 nfet_03v3_nvt 0.2 pfet_01v8_lvt 0.2}
}

# Via rows on a contact column: tall enough for several cuts on wide fingers
proc pantile::via_height {finger_w} {
    return [grid_round [expr {min(max($finger_w - 0.2, $pantile::via1_size), 1.0)}]]
}

proc pantile::via_bar {columns y height} {
    variable via1_size
    set half_h [expr {max($height, $via1_size) / 2.0 + 0.05}]
    foreach x $columns {
        via1_at $x $y $height
    }
    set bar [list [expr {[lindex $columns 0] - $via1_size / 2.0}] [expr {$y - $half_h}] \
        [expr {[lindex $columns end] + $via1_size / 2.0}] [expr {$y + $half_h}]]
    paint_rect metal2 $bar
    return $bar
}

proc pantile::every_other {items start} {
    set picked {}
    for {set k $start} {$k < [llength $items]} {incr k 2} {
        lappend picked [lindex $items $k]
    }
    return $picked
}

proc pantile::current_cell {params} {
    variable strap_gap
    variable strap_height
    variable cascode_gap
    set cell [current_cell_name $params]
    if {[cell_exists $cell]} {
        return [list $cell [port_boxes [recorded $cell]]]
    }
    set kind [current_cell_kind $params]
    set source_device [current_cell_source $params]
    dict with params {}
    set source_w [grid_round [expr {double($w) / $fingers}]]
    set cascode_finger_w [grid_round [expr {double($cascode_w) / $cascode_fingers}]]

    open_cell $cell
    set source [draw_device $source_device 0 0 $source_w $l $fingers bottom]

    # Drain to cascode strap
    set strap_y1 [expr {$source_w / 2.0 + $strap_gap}]
    set strap_y2 [expr {$strap_y1 + $strap_height}]
    set cascode_y [expr {$strap_y2 + [dict get $cascode_gap $cascode_device] + $cascode_finger_w / 2.0}]
    set cascode [draw_device $cascode_device 0 $cascode_y $cascode_finger_w $cascode_l $cascode_fingers top]

    # Source device drains up, cascode sources down
    set source_drains [every_other [dict get $source columns] 0]
    set cascode_sources [every_other [dict get $cascode columns] 1]
    set strap_rects {}
    foreach x $source_drains {
        lappend strap_rects [column_strip $x [lindex [dict get $source diffusion] 1] $strap_y2]
    }
    foreach x $cascode_sources {
        lappend strap_rects [column_strip $x $strap_y1 [lindex [dict get $cascode diffusion] 3]]
    }
    foreach rect $strap_rects {
        paint_rect metal1 $rect
    }
    set strap [union_rect $strap_rects]
    set strap [list [lindex $strap 0] $strap_y1 [lindex $strap 2] $strap_y2]
    paint_rect metal1 $strap
    label_rect m metal1 $strap

    # Gate bars
    paint_rect metal1 [dict get $source gate_bar]
    paint_rect metal1 [dict get $cascode gate_bar]

    # Source and drain bars on metal2
    set source_bar [via_bar [every_other [dict get $source columns] 1] 0 [via_height $source_w]]
    set drain_bar [via_bar [every_other [dict get $cascode columns] 0] $cascode_y [via_height $cascode_finger_w]]

    # One n-well over both devices, as their own wells would stand too close apart
    if {$polarity eq "p"} {
        paint_rect nwell [cell_bbox]
    }

    set shapes [dict create \
        d [list metal2 $drain_bar] \
        cg [list metal1 [dict get $cascode gate_bar]] \
        g [list metal1 [dict get $source gate_bar]] \
        s [list metal2 $source_bar]]
    label_ports $kind $shapes
    record $cell $kind $shapes
    return [list $cell [port_boxes $shapes]]
}
