# Bare cell inside a closed guard ring, its ports labelled again at the top: a p-tap ring on vsub,
# or for a PMOS cell an n-tap ring on vwell in n-well over the whole box

namespace eval pantile {
    variable ring_space 0.6
}

proc pantile::wrap {cell {ring_width 0.5}} {
    variable drawn
    variable ring_space
    set shapes [recorded $cell]
    set kind [dict get $drawn $cell kind]
    set wrapper [wrapper_name $cell]
    if {[cell_exists $wrapper]} {
        return [list $wrapper [port_boxes [recorded $wrapper]]]
    }

    # Ring box
    open_cell $cell
    lassign [cell_bbox] x1 y1 x2 y2
    set ring_box [lmap value [list [expr {$x1 - $ring_space}] [expr {$y1 - $ring_space}] \
        [expr {$x2 + $ring_space}] [expr {$y2 + $ring_space}]] {grid_round $value}]
    if {$kind eq "current_cell_p"} {
        set ring_params [dict create box $ring_box width $ring_width net vwell well full]
        set ring_kind nwell_ring
    } else {
        set ring_params [dict create box $ring_box width $ring_width net vsub]
        set ring_kind ptap_ring
    }
    set body [dict get $ring_params net]
    variable teeth_wanted
    if {[dict exists $teeth_wanted $cell]} {
        lassign [dict get $teeth_wanted $cell] count first pitch height right
        lassign $ring_box ring_x1 ring_y1
        dict set ring_params teeth [list $count [grid_round [expr {$first - $ring_y1}]] $pitch $height \
            [grid_round [expr {$right - $ring_x1}]]]
    }
    lassign [$ring_kind $ring_params] ring ring_ports

    open_cell $wrapper
    place $cell 0 0
    place $ring [lindex $ring_box 0] [lindex $ring_box 1]

    # The extractor sees a top-cell label only on top-cell paint, so each port's metal is repeated
    dict set shapes $body [list metal1 [dict get $ring_ports $body]]
    dict for {port shape} $shapes {
        lassign $shape layer rect
        paint_rect $layer $rect
    }
    label_ports $kind $shapes
    record $wrapper $kind $shapes
    return [list $wrapper [port_boxes $shapes]]
}
