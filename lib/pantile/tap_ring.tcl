# Closed guard rings of p-tap or n-tap: tap diffusion, licon, li, mcon and metal1 all the way round

namespace eval pantile {
    # Tap beyond a contact row: across the ring, and past its ends (licon.7 wants 0.12 one way)
    variable ring_contact_side 0.06
    variable ring_contact_end 0.12
    # Gap between the side rows and the top and bottom rows, over licon and mcon spacing
    variable ring_contact_gap 0.2
    variable ring_layers {
        p {tap psubstratepdiff contact psubstratepcontact}
        n {tap nsubstratendiff contact nsubstratencontact}
    }
}

# Rectangles of a ring of thickness width around the inner rect; the corners overlap
proc pantile::ring_sides {inner width} {
    lassign $inner x1 y1 x2 y2
    set x0 [expr {$x1 - $width}]
    set y0 [expr {$y1 - $width}]
    set x3 [expr {$x2 + $width}]
    set y3 [expr {$y2 + $width}]
    return [list \
        [list $x0 $y0 $x3 $y1] \
        [list $x0 $y2 $x3 $y3] \
        [list $x0 $y0 $x1 $y3] \
        [list $x2 $y0 $x3 $y3]]
}

# Contact rows: top and bottom run the full length, the sides stop short of them, as rows
# crossing at a corner would leave the tap and li too little overlap in either direction
proc pantile::ring_contacts {inner width} {
    variable ring_contact_side
    variable ring_contact_end
    variable ring_contact_gap
    lassign $inner x1 y1 x2 y2
    set side $ring_contact_side
    set rows [list \
        [list [expr {$x1 - $width + $ring_contact_end}] [expr {$y1 - $width + $side}] \
            [expr {$x2 + $width - $ring_contact_end}] [expr {$y1 - $side}]] \
        [list [expr {$x1 - $width + $ring_contact_end}] [expr {$y2 + $side}] \
            [expr {$x2 + $width - $ring_contact_end}] [expr {$y2 + $width - $side}]]]
    set low [expr {$y1 - $side + $ring_contact_gap}]
    set high [expr {$y2 + $side - $ring_contact_gap}]
    if {$high - $low >= [dict get $sky130::ruleset contact_size]} {
        lappend rows \
            [list [expr {$x1 - $width + $side}] $low [expr {$x1 - $side}] $high] \
            [list [expr {$x2 + $side}] $low [expr {$x2 + $width - $side}] $high]
    }
    return $rows
}

# The cell is drawn with the box's lower left corner at its origin, so that rings of one size
# share one cell; the ports and outer box come back in the box's own coordinates
proc pantile::ptap_ring {params} {
    return [tap_ring p [ptap_ring_name $params] $params]
}

# An n-tap ring sits in a band of n-well over the ring, or in n-well over its whole box (well full)
proc pantile::nwell_ring {params} {
    return [tap_ring n [nwell_ring_name $params] $params]
}

proc pantile::tap_ring {type cell params} {
    variable ring_layers
    set well band
    dict with params {}
    lassign $box x1 y1 x2 y2
    set inner [list 0 0 [grid_round [expr {$x2 - $x1}]] [grid_round [expr {$y2 - $y1}]]]
    set width [grid_round $width]
    set tap [dict get $ring_layers $type tap]
    set tap_contact [dict get $ring_layers $type contact]

    set own_side [lindex [ring_sides $inner $width] 0]
    if {[cell_exists $cell]} {
        set shapes [recorded $cell]
    } else {
        open_cell $cell

        # Tap, li and metal1 over the whole ring
        foreach rect [ring_sides $inner $width] {
            paint_rect $tap $rect
            paint_rect locali $rect
            paint_rect metal1 $rect
        }

        foreach rect [ring_contacts $inner $width] {
            paint_rect $tap_contact $rect
            paint_rect viali $rect
        }

        # Teeth carry tap and li only, so metal1 can cross them
        set tooth_rects {}
        if {[info exists teeth]} {
            variable ring_contact_side
            variable ring_contact_end
            variable ring_contact_gap
            lassign $teeth count first pitch height length
            for {set tooth 0} {$tooth < $count} {incr tooth} {
                set bottom [expr {$first + $tooth * $pitch}]
                set rect [list [expr {-$width}] $bottom $length [expr {$bottom + $height}]]
                lappend tooth_rects $rect
                paint_rect $tap $rect
                paint_rect locali $rect
                paint_rect $tap_contact [list $ring_contact_gap [expr {$bottom + $ring_contact_side}] \
                    [expr {$length - $ring_contact_end}] [expr {$bottom + $height - $ring_contact_side}]]
            }
        }

        # N-well
        if {$type eq "n"} {
            variable ntap_well_enclosure
            set margin $ntap_well_enclosure
            if {$well eq "full"} {
                paint_rect nwell [list [expr {-$width - $margin}] [expr {-$width - $margin}] \
                    [expr {[lindex $inner 2] + $width + $margin}] [expr {[lindex $inner 3] + $width + $margin}]]
            } else {
                set band_inner [list $margin $margin [expr {[lindex $inner 2] - $margin}] [expr {[lindex $inner 3] - $margin}]]
                foreach rect [ring_sides $band_inner [expr {$width + 2 * $margin}]] {
                    paint_rect nwell $rect
                }
                foreach rect $tooth_rects {
                    lassign $rect left bottom right top
                    paint_rect nwell [list $left [expr {$bottom - $margin}] [expr {$right + $margin}] [expr {$top + $margin}]]
                }
            }
        }

        set shapes [dict create $net [list metal1 [lmap value $own_side {grid_round $value}]]]
        label_rect $net metal1 $own_side 1
        record $cell [expr {$type eq "p" ? "ptap_ring" : "nwell_ring"}] $shapes
    }

    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
    set ports [dict create $net [shift_rect [lindex [dict get $shapes $net] 1] $x1 $y1]]
    return [list $cell $ports [lmap value $outer {grid_round $value}]]
}
