# Bare cell inside a closed guard ring, its ports labelled again at the top: a p-tap ring on vsub,
# or for a PMOS cell an n-tap ring on vwell in n-well over the whole box

namespace eval pantile {
    variable ring_space 0.6
}

# Box of a cell's ring, ring_space around the cell's outline
proc pantile::ring_box_of {cell} {
    variable ring_space
    open_cell $cell
    lassign [cell_bbox] x1 y1 x2 y2
    return [lmap value [list [expr {$x1 - $ring_space}] [expr {$y1 - $ring_space}] \
        [expr {$x2 + $ring_space}] [expr {$y2 + $ring_space}]] {grid_round $value}]
}

# Teeth that the cell asked for, moved into the coordinates of its ring's box
proc pantile::teeth_in_box {cell box} {
    variable teeth_wanted
    if {![dict exists $teeth_wanted $cell]} {
        return {}
    }
    lassign [dict get $teeth_wanted $cell] count first pitch height right
    lassign $box x1 y1
    return [list $count [grid_round [expr {$first - $y1}]] $pitch $height [grid_round [expr {$right - $x1}]]]
}

# The extractor sees a top-cell label only on top-cell paint, so each port's metal is repeated
proc pantile::label_wrapper {wrapper kind shapes} {
    dict for {port shape} $shapes {
        lassign $shape layer rect
        paint_rect $layer $rect
    }
    label_ports $kind $shapes
    record $wrapper $kind $shapes
    return [list $wrapper [port_boxes $shapes]]
}

proc pantile::wrap {cell {ring_width 0.5}} {
    variable drawn
    set shapes [recorded $cell]
    set kind [dict get $drawn $cell kind]
    set wrapper [wrapper_name $cell]
    if {[cell_exists $wrapper]} {
        return [list $wrapper [port_boxes [recorded $wrapper]]]
    }

    set ring_box [ring_box_of $cell]
    if {$kind eq "current_cell_p"} {
        set ring_params [dict create box $ring_box width $ring_width net vwell well full]
        set ring_kind nwell_ring
    } else {
        set ring_params [dict create box $ring_box width $ring_width net vsub]
        set ring_kind ptap_ring
    }
    set body [dict get $ring_params net]
    set teeth [teeth_in_box $cell $ring_box]
    if {[llength $teeth]} {
        dict set ring_params teeth $teeth
    }
    lassign [$ring_kind $ring_params] ring ring_ports

    open_cell $wrapper
    place $cell 0 0
    place $ring [lindex $ring_box 0] [lindex $ring_box 1]
    dict set shapes $body [list metal1 [dict get $ring_ports $body]]
    return [label_wrapper $wrapper $kind $shapes]
}

# Bare NMOS cell in a deep n-well enclosure: avss on the isolated p-well's ring, avdd on the
# n-well ring, vsub on the substrate ring outside
proc pantile::wrap_deep_nwell {cell {ring_width 0.5}} {
    variable drawn
    set shapes [recorded $cell]
    set kind [dict get $drawn $cell kind]
    if {$kind eq "current_cell_p"} {
        error "pantile: wrap_deep_nwell takes an NMOS cell, not a $kind"
    }
    set wrapper [dnwell_wrapper_name $cell]
    if {[cell_exists $wrapper]} {
        return [list $wrapper [port_boxes [recorded $wrapper]]]
    }

    set box [ring_box_of $cell]
    set params [dict create box $box width $ring_width ground avss well avdd substrate vsub]
    set teeth [teeth_in_box $cell $box]
    if {[llength $teeth]} {
        dict set params teeth $teeth
    }
    lassign [deep_nwell $params] enclosure enclosure_ports

    open_cell $wrapper
    place $cell 0 0
    place $enclosure [lindex $box 0] [lindex $box 1]
    dict for {net rect} $enclosure_ports {
        dict set shapes $net [list metal1 $rect]
    }
    return [label_wrapper $wrapper ${kind}_dnwell $shapes]
}
