# Signal wire along a Manhattan path between two shield wires, capped at both ends, over an optional
# plane of the metal below; the path's first point is the cell's origin

namespace eval pantile {
    variable via_box 0.32
    variable plane_via_pitch 5.0
    variable route_ends [dict create]
    variable metal_below {metal2 metal1 metal3 metal2 metal4 metal3}
    variable metal_above {metal1 metal2 metal2 metal3 metal3 metal4 metal4 metal5}
}

# Corner points of the path offset by distance to the left, with the ends moved out by reach
proc pantile::offset_line {points segments distance reach} {
    set line {}
    set count [llength $segments]
    for {set index 0} {$index <= $count} {incr index} {
        lassign [lindex $points $index] x y
        if {$index == 0} {
            lassign [lindex $segments 0] dx dy
            set x [expr {$x - $dx * $reach - $dy * $distance}]
            set y [expr {$y - $dy * $reach + $dx * $distance}]
        } elseif {$index == $count} {
            lassign [lindex $segments end] dx dy
            set x [expr {$x + $dx * $reach - $dy * $distance}]
            set y [expr {$y + $dy * $reach + $dx * $distance}]
        } else {
            lassign [lindex $segments [expr {$index - 1}]] in_x in_y
            lassign [lindex $segments $index] out_x out_y
            set x [expr {$x - ($in_y + $out_y) * $distance}]
            set y [expr {$y + ($in_x + $out_x) * $distance}]
        }
        lappend line [list $x $y]
    }
    return $line
}

# Rectangles of a wire of the given width along a line, each reaching half a width past its corners
proc pantile::line_rects {line width} {
    set half [expr {$width / 2.0}]
    set rects {}
    foreach start [lrange $line 0 end-1] end [lrange $line 1 end] {
        lassign $start x1 y1
        lassign $end x2 y2
        lappend rects [list [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
    }
    return $rects
}

proc pantile::via_up {lower x y} {
    variable via_box
    set half [expr {$via_box / 2.0}]
    set_box [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    sky130::[dict get {metal1 via1 metal2 via2 metal3 via3} $lower]_draw
}

# Via stack from metal1 up to layer at x y, with a pad on every metal
proc pantile::via_stack {layer x y} {
    variable route_pad
    variable metal_above
    set half [expr {$route_pad / 2.0}]
    set metal metal1
    while {1} {
        paint_rect $metal [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        if {$metal eq $layer} {
            break
        }
        via_up $metal $x $y
        set metal [dict get $metal_above $metal]
    }
}

proc pantile::shielded_route {params} {
    variable route_pad
    variable plane_setback
    variable plane_via_pitch
    variable metal_below
    variable route_ends
    set cell [shielded_route_name $params]
    set kind [expr {[dict exists $params shielded] && ![dict get $params shielded] ? "bare_route" : "shielded_route"}]
    if {[cell_exists $cell]} {
        return [list $cell [port_boxes [recorded $cell]]]
    }
    set shielded 1
    set net sig
    set shield_net shield
    dict with params {}
    set segments [route_segments $path]

    # Corner points from the origin
    set points [list {0 0}]
    set x 0
    set y 0
    foreach segment $segments {
        lassign $segment dx dy length
        set x [grid_round [expr {$x + $dx * $length}]]
        set y [grid_round [expr {$y + $dy * $length}]]
        lappend points [list $x $y]
    }

    open_cell $cell
    set signal_rects [line_rects [offset_line $points $segments 0 0] $width]
    foreach rect $signal_rects {
        paint_rect $layer $rect
    }
    set shapes [dict create $net [list $layer [lmap value [lindex $signal_rects 0] {grid_round $value}]]]

    if {$shielded} {
        # Shields on both sides, joined by a cap beyond each end of the signal
        set offset [expr {$width / 2.0 + $space + $shield_width / 2.0}]
        set cap [expr {$route_pad / 2.0 + $space + $shield_width / 2.0}]
        set left [offset_line $points $segments $offset $cap]
        set right [offset_line $points $segments -$offset $cap]
        set shield_rects [concat [line_rects $left $shield_width] [line_rects $right $shield_width] \
            [line_rects [list [lindex $left 0] [lindex $right 0]] $shield_width] \
            [line_rects [list [lindex $left end] [lindex $right end]] $shield_width]]
        foreach rect $shield_rects {
            paint_rect $layer $rect
        }
        dict set shapes $shield_net [list $layer [lmap value [lindex $shield_rects end] {grid_round $value}]]

        if {$plane} {
            set below [dict get $metal_below $layer]
            set reach [expr {$offset + $shield_width / 2.0}]
            set last [expr {[llength $segments] - 1}]
            set index 0
            foreach segment $segments start [lrange $points 0 end-1] {
                lassign $segment dx dy length
                lassign $start x0 y0
                set from [expr {$index == 0 ? $plane_setback : -$reach}]
                set to [expr {$index == $last ? $length - $plane_setback : $length + $reach}]
                set ax [expr {$x0 + $dx * $from}]
                set ay [expr {$y0 + $dy * $from}]
                set bx [expr {$x0 + $dx * $to}]
                set by [expr {$y0 + $dy * $to}]
                paint_rect $below [list [expr {min($ax, $bx) - abs($dy) * $reach}] [expr {min($ay, $by) - abs($dx) * $reach}] \
                    [expr {max($ax, $bx) + abs($dy) * $reach}] [expr {max($ay, $by) + abs($dx) * $reach}]]

                # Vias from both shields down to the plane, clear of corners and of the plane's ends
                set margin [expr {$offset + $route_pad}]
                set low [expr {$index == 0 ? $plane_setback + $route_pad : $margin}]
                set high [expr {$index == $last ? $length - $plane_setback - $route_pad : $length - $margin}]
                if {$high >= $low} {
                    set count [expr {int(floor(($high - $low) / $plane_via_pitch)) + 1}]
                    set step [expr {$count > 1 ? ($high - $low) / ($count - 1) : 0}]
                    for {set via 0} {$via < $count} {incr via} {
                        set along [expr {$count > 1 ? $low + $via * $step : ($low + $high) / 2.0}]
                        foreach side {1 -1} {
                            via_up $below [grid_round [expr {$x0 + $dx * $along - $dy * $side * $offset}]] \
                                [grid_round [expr {$y0 + $dy * $along + $dx * $side * $offset}]]
                        }
                    }
                }
                incr index
            }
        }
    }

    label_ports $kind $shapes
    record $cell $kind $shapes
    lassign [lindex $segments 0] first_dx first_dy
    lassign [lindex $segments end] last_dx last_dy
    set cap_reach [expr {$shielded ? $route_pad / 2.0 + $space + $shield_width : $route_pad / 2.0}]
    dict set route_ends $cell [dict create layer $layer points $points cap_reach $cap_reach \
        start [list {*}[lindex $points 0] [expr {-$first_dx}] [expr {-$first_dy}]] \
        end [list {*}[lindex $points end] $last_dx $last_dy]]
    return [list $cell [port_boxes $shapes]]
}

# A diode-connected nfet at each end of a route: gate and drain on the signal, source strapped to
# the substrate ring, so that LVS sees the route join two devices
namespace eval pantile {
    variable end_device_gap 0.5
}

# An end of the route, {x y ux uy} with u pointing away from the route, must point along x and lie
# at the route's extreme in that direction, so that its device and strap have the side to themselves
proc pantile::check_route_end {cell which end points} {
    lassign $end x y ux uy
    if {$uy != 0} {
        error "pantile: wrap_route needs the $which of $cell to run horizontally"
    }
    foreach point $points {
        if {$ux * ([lindex $point 0] - $x) > 1e-9} {
            error "pantile: wrap_route needs the $which of $cell at the route's [expr {$ux > 0 ? "right" : "left"}] edge"
        }
    }
}

proc pantile::check_route_ends {cell} {
    variable route_ends
    set ends [dict get $route_ends $cell]
    set points [dict get $ends points]
    foreach which {start end} {
        check_route_end $cell $which [dict get $ends $which] $points
    }
    lassign [dict get $ends start] start_x start_y start_u
    lassign [dict get $ends end] end_x end_y end_u
    if {$start_u == $end_u && abs($start_y - $end_y) < 3.0} {
        error "pantile: wrap_route needs the two ends of $cell at least 3 um apart when they face the same way"
    }
}

# Draws the end devices in the open cell; returns each one's strap start {x y direction}
proc pantile::route_end_devices {cell} {
    variable route_ends
    variable end_device
    variable end_device_gap
    variable mcon_m1_side
    set ends [dict get $route_ends $cell]
    set layer [dict get $ends layer]
    lassign $end_device device finger_w l
    set rules $sky130::ruleset
    set pitch [expr {$l + 2 * [dict get $rules gate_to_diffcont]}]
    set straps {}
    foreach which {start end} {
        lassign [dict get $ends $which] x y ux
        via_stack $layer $x $y

        # Device beyond the cap, its gate bar level with the route
        set near [expr {$x + $ux * ([dict get $ends cap_reach] + $end_device_gap)}]
        set device_x [grid_round [expr {$near + $ux * $pitch / 2.0}]]
        set device_y [grid_round [expr {$y - $finger_w / 2.0 - [dict get $rules gate_to_polycont]}]]
        set drawn [draw_device $device $device_x $device_y $finger_w $l 1 top]
        set columns [dict get $drawn columns]
        lassign [dict get $drawn diffusion] diff_x1 diff_y1 diff_x2 diff_y2
        lassign [dict get $drawn gate_bar] bar_x1 bar_y1 bar_x2 bar_y2
        set drain_x [expr {$ux > 0 ? [lindex $columns 0] : [lindex $columns end]}]
        set source_x [expr {$ux > 0 ? [lindex $columns end] : [lindex $columns 0]}]

        # Signal to gate and drain, source column on its own
        paint_rect metal1 [dict get $drawn gate_bar]
        set gate_x [lindex [dict get $drawn gates] 0]
        paint_rect metal1 [list [expr {min($x, $gate_x)}] $bar_y1 [expr {max($x, $gate_x)}] $bar_y2]
        paint_rect metal1 [column_strip $drain_x $diff_y1 $bar_y2]
        paint_rect metal1 [column_strip $source_x $diff_y1 $diff_y2]
        lappend straps [list $source_x $device_y $ux]
    }
    return $straps
}

# Metal1 from each end device's source out to the ring
proc pantile::strap_to_ring {straps ring_box ring_width} {
    lassign $ring_box x1 y1 x2 y2
    foreach strap $straps {
        lassign $strap x y ux
        set edge [expr {$ux > 0 ? $x2 + $ring_width / 2.0 : $x1 - $ring_width / 2.0}]
        paint_rect metal1 [list [expr {min($x, $edge)}] [expr {$y - 0.15}] [expr {max($x, $edge)}] [expr {$y + 0.15}]]
    }
}

# Ring around everything drawn in the open wrapper, the sources strapped to it, ports labelled
proc pantile::finish_route_wrapper {wrapper kind shapes straps ring_width} {
    set ring_box [ring_box_of $wrapper]
    lassign [ptap_ring [dict create box $ring_box width $ring_width net vsub]] ring ring_ports
    open_cell $wrapper
    place $ring [lindex $ring_box 0] [lindex $ring_box 1]
    strap_to_ring $straps $ring_box $ring_width
    dict set shapes vsub [list metal1 [dict get $ring_ports vsub]]
    return [label_wrapper $wrapper $kind $shapes]
}

proc pantile::wrap_route {cell {ring_width 0.5}} {
    variable drawn
    set wrapper [wrapper_name $cell]
    if {[cell_exists $wrapper]} {
        return [list $wrapper [port_boxes [recorded $wrapper]]]
    }
    set shapes [recorded $cell]
    set kind [dict get $drawn $cell kind]
    check_route_ends $cell
    open_cell $wrapper
    place $cell 0 0
    set straps [route_end_devices $cell]
    return [finish_route_wrapper $wrapper $kind $shapes $straps $ring_width]
}

# A straight route with an aggressor beside it on its own metal, gap from the signal's edge, and
# one crossing its middle on the metal above
proc pantile::route_coupling {params} {
    variable drawn
    variable metal_above
    set cell [route_coupling_name $params]
    if {[cell_exists $cell]} {
        return [list $cell [port_boxes [recorded $cell]]]
    }
    set ring_width 0.5
    dict with params {}
    set route_params [dict create path [list 0 0 $length 0] layer $layer width $width space $space \
        shield_width $shield_width plane 0 shielded $shielded]
    lassign [shielded_route $route_params] route
    set shapes [recorded $route]
    set kind route_coupling

    open_cell $cell
    place $route 0 0
    set straps [route_end_devices $route]

    set side_y [expr {$width / 2.0 + $gap}]
    set side [list 0 $side_y $length [expr {$side_y + $aggressor_width}]]
    paint_rect $layer $side
    set above [dict get $metal_above $layer]
    set reach [expr {[route_reach $route_params] + 1.0}]
    set middle [expr {$length / 2.0}]
    set cross [list [expr {$middle - $aggressor_width / 2.0}] -$reach [expr {$middle + $aggressor_width / 2.0}] $reach]
    paint_rect $above $cross
    dict set shapes side [list $layer [lmap value $side {grid_round $value}]]
    dict set shapes cross [list $above [lmap value $cross {grid_round $value}]]
    return [finish_route_wrapper $cell $kind $shapes $straps $ring_width]
}
