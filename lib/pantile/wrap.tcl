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

namespace eval pantile {
    # N-tap ring of a cell row: its box below the dvss rail and over the top of the dvdd rail
    variable row_ring_width 0.5
    variable row_ring_below 0.7
    variable row_ring_side 1.0
}

# Closed n-tap ring on dvdd round a row of cells from x1 to x2 whose dvss rail is centred on y and
# dvdd rail on y + height, drawn in the open cell. Its band meets the row's n-well along the top, and
# n-well from the end cells' own well bottoms (west_well, east_well) up joins them at both ends too,
# so the row's n-well leaves no narrow notch. Returns the ring's outer box, n-well included, and its
# metal1 port.
proc pantile::row_ring {x1 x2 y height west_well east_well} {
    variable row_ring_width
    variable row_ring_below
    variable row_ring_side
    variable ntap_well_enclosure
    variable editing
    set parent $editing
    set box [lmap value [list [expr {$x1 - $row_ring_side}] [expr {$y - $row_ring_below}] \
        [expr {$x2 + $row_ring_side}] [expr {$y + $height + 0.05}]] {grid_round $value}]
    lassign [nwell_ring [dict create box $box width $row_ring_width net dvdd]] ring ports
    open_cell $parent
    place $ring [lindex $box 0] [lindex $box 1]
    set well_top [expr {$y + $height + 0.19}]
    foreach {from to bottom} [list [lindex $box 0] $x1 $west_well $x2 [lindex $box 2] $east_well] {
        paint_rect nwell [lmap value [list $from $bottom $to $well_top] {grid_round $value}]
    }
    set outer [grow_rect $box [expr {$row_ring_width + $ntap_well_enclosure}]]
    return [list $outer [dict get $ports dvdd]]
}

# Distance from the row's dvss rail down to the bottom of its ring's n-well band
proc pantile::row_ring_reach {} {
    variable row_ring_width
    variable row_ring_below
    variable ntap_well_enclosure
    return [expr {$row_ring_below + $row_ring_width + $ntap_well_enclosure}]
}

# Bare switch driver in the row's rings and ties: a kit tap cell beside it, an n-tap ring on dvdd
# whose band meets the driver's n-well, inside a p-tap ring on dvss that the dvss rail reaches on
# metal2 at both ends
proc pantile::wrap_driver {cell {ring_width 0.5}} {
    variable via1_size
    set shapes [recorded $cell]
    set wrapper [wrapper_name $cell]
    if {[cell_exists $wrapper]} {
        return [list $wrapper [port_boxes [recorded $wrapper]]]
    }
    open_cell $cell
    lassign [cell_bbox] x1 y1 x2 y2
    set height [grid_round [expr {[lindex [dict get $shapes dvdd] 1 3] - 0.24}]]
    set well_low [layer_bottom $cell nwell]

    # A kit tap cell west of the driver, as in the block's row, ties the substrate under its NMOS:
    # the kit's p-tap reach (LU.2) does not cross the n-tap ring's well band
    set tap sky130_fd_sc_hd__tapvpwrvgnd_1
    addpath [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
    set tap_x [grid_round [expr {$x1 - 0.6 - 0.46}]]
    open_cell $wrapper
    place $cell 0 0
    place $tap $tap_x 0
    paint_rect metal1 [list $tap_x 2.48 [grid_round [expr {$tap_x + 0.46}]] [expr {$height + 0.24}]]
    paint_rect nwell [list [grid_round [expr {$tap_x - 0.19}]] 1.305 $x2 [expr {$height + 0.19}]]
    set x1 $tap_x
    lassign [row_ring $x1 $x2 0 $height $well_low $well_low] ntap_outer ntap_port
    set box [grow_rect $ntap_outer 0.6]
    lassign [ptap_ring [dict create box $box width $ring_width net dvss]] ring ring_ports
    open_cell $wrapper
    place $ring [lindex $box 0] [lindex $box 1]
    # The rail runs on past the cell's ends, clear of q and qb, to its vias
    set west [expr {[lindex $box 0] - $ring_width / 2.0}]
    set east [expr {[lindex $box 2] + $ring_width / 2.0}]
    paint_rect metal1 [lmap value [list [expr {$x1 - 0.6}] -0.24 [expr {$x2 + 0.6}] 0.24] {grid_round $value}]
    foreach {from to} [list [expr {$x1 - 0.4}] $west [expr {$x2 + 0.4}] $east] {
        via1_at $from 0 $via1_size
        via1_at $to 0 $via1_size
        paint_rect metal2 [lmap value [list [expr {min($from, $to) - 0.13}] -0.13 [expr {max($from, $to) + 0.13}] 0.13] {grid_round $value}]
    }
    dict set shapes dvdd [list metal1 $ntap_port]
    dict set shapes dvss [list metal1 [dict get $ring_ports dvss]]
    return [label_wrapper $wrapper switch_driver $shapes]
}
