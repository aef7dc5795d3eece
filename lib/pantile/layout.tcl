# Drawing helpers shared by the generators, every length in um

namespace eval pantile {
    # Metal1 beyond an mcon, across and along a contact row, as the kit draws it
    variable mcon_m1_side 0.03
    variable mcon_m1_end 0.06
    variable m1_min_area 0.09
    variable via1_size 0.26
    variable drawn [dict create]
    variable teeth_wanted [dict create]
}

proc pantile::set_box {rect} {
    set corners {}
    foreach value $rect {
        lappend corners "[grid_round $value]um"
    }
    box values {*}$corners
}

proc pantile::paint_rect {layer rect} {
    set_box $rect
    paint $layer
}

# The kit's via1 adds metal1 beyond the cut sideways and metal2 above and below
proc pantile::via1_rect {rect} {
    set_box $rect
    sky130::via1_draw
}

proc pantile::label_rect {text layer rect {index ""}} {
    set_box $rect
    label $text c $layer
    if {$index ne ""} {
        port make $index
    }
}

proc pantile::cell_exists {name} {
    return [expr {[cellname list exists $name] ne "0"}]
}

proc pantile::open_cell {name} {
    variable editing
    if {![cell_exists $name]} {
        cellname create $name
    }
    load $name
    set editing $name
}

# getcell leaves the new instance selected, and a selection redirects some later commands
proc pantile::place {cell x y} {
    set_box {0 0 0 0}
    getcell $cell child 0 0 parent [grid_round $x]um [grid_round $y]um
    select clear
}

proc pantile::cell_bbox {} {
    select top cell
    set rect [lmap value [sky130::getbox] {grid_round $value}]
    select clear
    return $rect
}

# Remembers each drawn cell's ports as {layer rect} for wrap
proc pantile::record {cell kind ports} {
    variable drawn
    dict set drawn $cell [dict create kind $kind ports $ports]
}

# Tap teeth that a cell wants from its ring, {count first pitch height right} in its own coordinates
proc pantile::record_teeth {cell teeth} {
    variable teeth_wanted
    dict set teeth_wanted $cell $teeth
}

proc pantile::recorded {cell} {
    variable drawn
    if {![dict exists $drawn $cell]} {
        error "pantile: cell $cell was not drawn by pantile in this session"
    }
    return [dict get $drawn $cell ports]
}

proc pantile::shift_rect {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [lmap value [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]] {
        grid_round $value
    }]
}

proc pantile::port_boxes {ports} {
    set boxes [dict create]
    dict for {port shape} $ports {
        dict set boxes $port [lmap value [lindex $shape 1] {grid_round $value}]
    }
    return $boxes
}

# An array's ports follow its group count, a route's its nets in the order drawn, and a deep
# n-well wrapper's its cell's
proc pantile::port_order {kind shapes} {
    variable ports
    if {[string match *_dnwell $kind]} {
        return [dnwell_wrapper_ports [port_order [string range $kind 0 end-7] $shapes]]
    }
    if {$kind eq "unit_array"} {
        return [unit_array_ports [llength [lsearch -all -regexp [dict keys $shapes] {^d[0-9]+$}]]]
    }
    if {$kind in {shielded_route bare_route route_coupling}} {
        return [dict keys $shapes]
    }
    return [dict get $ports $kind]
}

proc pantile::label_ports {kind shapes} {
    set order [port_order $kind $shapes]
    dict for {port shape} $shapes {
        lassign $shape layer rect
        label_rect $port $layer $rect [expr {[lsearch -exact $order $port] + 1}]
    }
}

proc pantile::union_rect {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect [lrange $rects 1 end] {
        lassign $rect left bottom right top
        set x1 [expr {min($x1, $left)}]
        set y1 [expr {min($y1, $bottom)}]
        set x2 [expr {max($x2, $right)}]
        set y2 [expr {max($y2, $top)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Metal1 strip over a source or drain contact column, from y1 to y2
proc pantile::column_strip {x y1 y2} {
    set half [expr {[dict get $sky130::ruleset contact_size] / 2.0 + $pantile::mcon_m1_side}]
    return [list [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
}

proc pantile::via1_at {x y height} {
    variable via1_size
    set height [expr {max($height, $via1_size)}]
    via1_rect [list [expr {$x - $via1_size / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $via1_size / 2.0}] [expr {$y + $height / 2.0}]]
}

# One kit device with no guard ring, drawn in a cell of its own: the kit's generator always
# draws about the origin
proc pantile::device_cell {device finger_w l fingers gate_side} {
    set name "[device_token $device]_w[token $finger_w]_l[token $l]_f${fingers}_$gate_side"
    if {[cell_exists $name]} {
        return $name
    }
    variable editing
    set parent $editing
    open_cell $name
    set kit sky130::sky130_fd_pr__$device
    set parameters [dict merge [${kit}_defaults] [dict create w $finger_w l $l nf $fingers \
        guard 0 topc [expr {$gate_side eq "top"}] botc [expr {$gate_side eq "bottom"}]]]
    set_box {0 0 0 0}
    ${kit}_draw $parameters
    open_cell $parent
    return $name
}

# Places a device with its diffusion centred on x y, gate contacts on gate_side only.
# Returns its contact column and gate x, its diffusion and the bar over its gate contacts.
proc pantile::draw_device {device x y finger_w l fingers gate_side} {
    variable mcon_m1_side
    set rules $sky130::ruleset
    set contact [dict get $rules contact_size]
    set pitch [expr {$l + 2 * [dict get $rules gate_to_diffcont]}]
    set pad_offset [dict get $rules gate_to_polycont]
    set contact_reach [expr {$pad_offset + $contact / 2.0 + [dict get $rules poly_surround]}]
    set bare_reach [dict get $rules gate_extension]
    if {$gate_side eq "top"} {
        lassign [list $contact_reach $bare_reach] reach_up reach_down
    } else {
        lassign [list $bare_reach $contact_reach] reach_up reach_down
    }

    # The kit centres the whole device, poly included, on its origin
    set origin_y [grid_round [expr {$y + ($reach_up - $reach_down) / 2.0}]]
    set name [device_cell $device $finger_w $l $fingers $gate_side]
    place $name $x $origin_y

    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [grid_round [expr {$x + ($k - $fingers / 2.0) * $pitch}]]
    }
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [grid_round [expr {$x + ($k - ($fingers - 1) / 2.0) * $pitch}]]
    }
    set half_w [expr {$finger_w / 2.0}]
    if {$gate_side eq "top"} {
        set pad_y [expr {$y + $half_w + $pad_offset}]
    } else {
        set pad_y [expr {$y - $half_w - $pad_offset}]
    }
    set pad_half_h [expr {$contact / 2.0 + $mcon_m1_side}]
    set pad_half_l [gate_pad_half $l [expr {[lindex $gates end] - [lindex $gates 0]}]]
    set gate_bar [list [expr {[lindex $gates 0] - $pad_half_l}] [expr {$pad_y - $pad_half_h}] \
        [expr {[lindex $gates end] + $pad_half_l}] [expr {$pad_y + $pad_half_h}]]
    set reach_x [device_reach $l $fingers]
    set diffusion [list [expr {$x - $reach_x}] [expr {$y - $half_w}] \
        [expr {$x + $reach_x}] [expr {$y + $half_w}]]
    return [dict create columns $columns gates $gates gate_bar $gate_bar diffusion $diffusion]
}

# How far draw_device's metal1 gate bar reaches past its outer gates, for gates of length l spread
# over span. A one-finger bar on a short gate is under the metal1 area rule (met1.6), so it is
# lengthened.
proc pantile::gate_pad_half {l span} {
    variable mcon_m1_side
    variable mcon_m1_end
    variable m1_min_area
    variable grid
    set rules $sky130::ruleset
    set contact [dict get $rules contact_size]
    set pad [expr {max($l / 2.0 - [dict get $rules poly_surround], $contact / 2.0) + $mcon_m1_end}]
    set least [expr {($m1_min_area / (2.0 * ($contact / 2.0 + $mcon_m1_side)) - $span) / 2.0}]
    return [expr {ceil(max($pad, $least) / $grid) * $grid}]
}

# Half the diffusion width a device takes, without drawing it
proc pantile::device_reach {l fingers} {
    set rules $sky130::ruleset
    set pitch [expr {$l + 2 * [dict get $rules gate_to_diffcont]}]
    return [expr {$fingers * $pitch / 2.0 + [dict get $rules contact_size] / 2.0 + [dict get $rules diff_surround]}]
}

# Lowest edge of a layer's paint in a cell, in um
proc pantile::layer_bottom {cell layer} {
    open_cell $cell
    select top cell
    set_box [sky130::getbox]
    select area $layer
    box values {*}[lmap value [select bbox] {string cat $value i}]
    set bottom [lindex [sky130::getbox] 1]
    select clear
    return [grid_round $bottom]
}

proc pantile::write_gds {cell folder} {
    open_cell $cell
    file mkdir $folder
    set path [file join $folder $cell.gds]
    gds write $path
    return $path
}
