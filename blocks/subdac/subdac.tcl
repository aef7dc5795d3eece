# Sub-DAC block: the analog core in its deep n-well, and above it one row of decoder cells and
# switch drivers on dvdd and dvss, tied by an n-tap ring inside the block's outer p-tap ring

namespace eval pantile::block {
    variable kit sky130_fd_sc_hd
    # Line, kit cell, inputs {pin net ...} and output pin of each decoder gate. Lines 3 to 6 come
    # out inverted (tb), from one NAND-type stage on the bits themselves, because every rising edge
    # of a kit cell is an hvt PMOS and two stages put one on each code edge. Their drivers are
    # placed unmirrored, so that the driver's q reaches the pair's qb.
    variable decoder {
        t0 nand3_4 {A b2n B b1n C b0n} Y
        t1 nand2_4 {A b2n B b1n} Y
        t2 nand2_4 {A b2n B x2} Y
        tb3 inv_4 {A b2} Y
        tb4 o21ai_4 {A1 b1 A2 b0 B1 b2} Y
        tb5 nand2_2 {A b2 B b1} Y
        tb6 nand3_2 {A b2 B b1 C b0} Y
    }
    # A small NAND of bits 1 and 0 sits against the gate of line 2, which then needs only a
    # 2-input NAND
    variable helpers {
        x2 nand2_2 {A b1 B b0} Y
    }
    variable inverter inv_16
    # b2n feeds three gates, so two inverters drive it side by side
    variable inverter_bits {2 2 1 0}
    variable tap tapvpwrvgnd_1
    # Contact point on each pin in the cell's own um, clear of the cell's other pins and rails
    variable access {
        inv_4 {A {0.30 1.20} Y {1.57 2.05}}
        inv_8 {A {1.30 1.20} Y {2.525 2.05}}
        inv_16 {A {1.30 1.195} Y {2.425 2.05}}
        nand3_2 {A {0.21 1.16} B {1.60 1.175} C {3.00 1.175} Y {2.88 2.05}}
        nand2_2 {A {1.40 1.20} B {0.45 1.20} Y {1.52 2.05} Y_jumper {1.80 0.78}}
        nand2_1 {A {1.11 1.20} B {0.26 1.19} Y_jumper {1.10 0.57}}
        nand2_4 {A {3.30 1.20} B {0.90 1.20} Y {3.20 2.05}}
        nand3_4 {A {4.70 1.175} B {2.76 1.175} C {0.90 1.175} Y {5.40 2.05}}
        o21ai_2 {A1 {0.285 1.25} A2 {1.02 1.175} B1 {2.97 1.08} Y {2.53 2.20}}
        o21ai_4 {A1 {0.80 1.17} A2 {2.60 1.21} B1 {4.60 1.145} Y {5.63 1.15}}
    }
    # Tracks of the decoder's inputs over the row, bottom up, the bits on metal3 and their
    # complements on metal4. The two groups swing in opposite directions, so an empty track
    # separates them.
    variable tracks {b2 b1 b0 {} b0n b1n b2n}
    variable track_pitch 0.7
    variable track_width 0.3
    variable cell_gap 0.6
    variable strap_width 0.5
    variable outer_width 1.0
    # The decoder's n-well against the core's deep n-well, at a different potential
    variable dnwell_space 4.5
}

# Size and li pin rectangles of the kit's cells, from the kit's LEF
proc pantile::block::kit_cells {} {
    variable kit
    variable kit_lef
    if {[info exists kit_lef]} {
        return $kit_lef
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.ref $kit lef $kit.lef]
    set handle [open $path]
    set kit_lef [dict create]
    set macro ""
    set pin ""
    set layer ""
    while {[gets $handle line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO {
                set macro [string range [lindex $words 1] [string length ${kit}__] end]
                set pin ""
            }
            SIZE {
                dict set kit_lef $macro size [list [lindex $words 1] [lindex $words 3]]
            }
            PIN {
                set pin [lindex $words 1]
            }
            OBS {
                set pin ""
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                if {$pin ne "" && $layer eq "li1"} {
                    set pins {}
                    if {[dict exists $kit_lef $macro pins]} {
                        set pins [dict get $kit_lef $macro pins]
                    }
                    dict set kit_lef $macro pins [concat $pins [list $pin [lrange $words 1 4]]]
                }
            }
        }
    }
    close $handle
    return $kit_lef
}

proc pantile::block::kit_width {cell} {
    set cells [kit_cells]
    if {![dict exists $cells $cell size]} {
        error "pantile: no cell ${pantile::block::kit}__$cell in the kit's LEF"
    }
    return [lindex [dict get $cells $cell size] 0]
}

# Contact point of a pin; an mcon there must lie wholly on one of the pin's li rectangles
proc pantile::block::pin_point {cell pin {point ""}} {
    variable access
    if {$point eq ""} {
        set point $pin
    }
    if {![dict exists $access $cell $point]} {
        error "pantile: no contact point $point for pin $pin of $cell"
    }
    lassign [dict get $access $cell $point] x y
    set half [expr {[dict get $sky130::ruleset contact_size] / 2.0}]
    foreach {name rect} [dict get [kit_cells] $cell pins] {
        lassign $rect x1 y1 x2 y2
        if {$name eq $pin && $x - $half >= $x1 - 1e-9 && $x + $half <= $x2 + 1e-9
                && $y - $half >= $y1 - 1e-9 && $y + $half <= $y2 + 1e-9} {
            return [list $x $y]
        }
    }
    error "pantile: the contact point ($x, $y) is off every li rectangle of pin $pin of $cell"
}

# mcon with its metal1, at a point
proc pantile::block::mcon_at {x y} {
    set half [expr {[dict get $sky130::ruleset contact_size] / 2.0}]
    pantile::core::rect viali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    pantile::core::rect metal1 [expr {$x - $half - 0.06}] [expr {$y - $half - 0.03}] [expr {$x + $half + 0.06}] [expr {$y + $half + 0.03}]
}

# The complements run on metal4, further than metal3 from the row's metal1 and metal2
proc pantile::block::track_layer {net} {
    return [expr {[string match b?n $net] ? "metal4" : "metal3"}]
}

proc pantile::block::track_via {net x y} {
    pantile::core::via2_at $x $y
    if {[track_layer $net] eq "metal4"} {
        pantile::core::rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        pantile::via_up metal3 $x $y
    }
}

# A rect of a cell mirrored about the middle of its width
proc pantile::block::mirror {rect width} {
    lassign $rect x1 y1 x2 y2
    return [list [pantile::grid_round [expr {$width - $x2}]] $y1 [pantile::grid_round [expr {$width - $x1}]] $y2]
}

# A cell flipped left to right, its outline from x to x plus width; the child's origin lands on
# the parent's point after the flip
proc pantile::block::place_mirrored {cell x y width} {
    pantile::set_box {0 0 0 0}
    getcell $cell h child 0 0 parent [pantile::grid_round [expr {$x + $width}]]um [pantile::grid_round $y]um
    select clear
}

proc pantile::block::label {text layer rect} {
    variable shapes
    pantile::core::rect $layer {*}$rect
    pantile::label_rect $text $layer $rect [expr {[lsearch -exact [dict get $pantile::ports subdac] $text] + 1}]
    dict set shapes $text [list $layer $rect]
}

# Helpers that feed a gate with these inputs, each {net gate inputs output}
proc pantile::block::gate_helpers {inputs} {
    variable helpers
    set found {}
    foreach {name helper_gate helper_inputs helper_output} $helpers {
        if {$name in $inputs} {
            lappend found [list $name $helper_gate $helper_inputs $helper_output]
        }
    }
    return $found
}

# Width that a line's gate, its helpers and its tap cell take between two drivers, gaps included
proc pantile::block::slot_width {gate inputs} {
    variable tap
    variable cell_gap
    set width [expr {2 * $cell_gap + [kit_width $tap] + [kit_width $gate]}]
    foreach helper [gate_helpers $inputs] {
        set width [expr {$width + [kit_width [lindex $helper 1]]}]
    }
    return $width
}

# Cells of the row west to east, each {name cell x inputs output_pin output_net}: each gate sits
# left of its driver with a kit tap cell against its west side, which ties the substrate beside
# the row's NMOS within the kit's latch-up distance, and the bit inverters sit east of the last driver
proc pantile::block::row_cells {driver_xs driver_width} {
    variable decoder
    variable inverter
    variable inverter_bits
    variable tap
    variable cell_gap
    set tap_width [kit_width $tap]
    set cells {}
    set previous_right ""
    foreach {line gate inputs output} $decoder driver_x $driver_xs {
        set x [pantile::grid_round [expr {$driver_x - $cell_gap - [kit_width $gate]}]]
        set helper_cells {}
        foreach helper [gate_helpers $inputs] {
            lassign $helper name helper_gate helper_inputs helper_output
            set x_helper [pantile::grid_round [expr {$x - [kit_width $helper_gate]}]]
            lappend helper_cells [list helper_$name $helper_gate $x_helper $helper_inputs $helper_output $name]
        }
        set left [expr {[llength $helper_cells] ? [lindex $helper_cells end 2] : $x}]
        set tap_x [pantile::grid_round [expr {$left - $tap_width}]]
        if {$previous_right ne "" && $tap_x < $previous_right + $cell_gap - 1e-9} {
            error "pantile: the $gate of line $line overlaps the driver on its left"
        }
        lappend cells [list tap_$line $tap $tap_x {} {} {}] {*}$helper_cells [list decode_$line $gate $x $inputs $output $line]
        set previous_right [expr {$driver_x + $driver_width}]
    }
    set x [pantile::grid_round [expr {$previous_right + $cell_gap}]]
    lappend cells [list tap_inverters $tap $x {} {} {}]
    set x [expr {$x + $tap_width}]
    set width [kit_width $inverter]
    # A tap cell after every second inverter keeps each NMOS within the kit's latch-up distance
    set count 0
    foreach bit $inverter_bits {
        lappend cells [list invert$bit $inverter $x [list A b$bit] Y b${bit}n]
        set x [pantile::grid_round [expr {$x + $width + $cell_gap}]]
        if {[incr count] % 2 == 0 && $count < [llength $inverter_bits]} {
            set tap_x [pantile::grid_round [expr {$x - $cell_gap}]]
            lappend cells [list tap_inverters$count $tap $tap_x {} {} {}]
            set x [pantile::grid_round [expr {$tap_x + $tap_width}]]
        }
    }
    lappend cells [list tap_east $tap [pantile::grid_round [expr {$x - $cell_gap}]] {} {} {}]
    return $cells
}

proc pantile::subdac {} {
    namespace upvar block kit kit tracks tracks track_pitch track_pitch track_width track_width \
        cell_gap cell_gap outer_width outer_width dnwell_space dnwell_space
    set cell subdac
    if {[cell_exists $cell]} {
        return $cell
    }
    set block::shapes [dict create]

    # Pieces
    set core [subdac_core]
    set core_shapes [recorded $core]
    open_cell $core
    lassign [cell_bbox] core_x1 core_y1 core_x2 core_y2
    lassign [switch_driver [sized_switch_driver]] driver driver_ports
    open_cell $driver
    lassign [cell_bbox] driver_x1 driver_y1 driver_x2 driver_y2
    set driver_width [expr {$driver_x2 - $driver_x1}]
    set row_height [lindex [dict get $driver_ports dvdd] 3]
    set row_height [grid_round [expr {$row_height - 0.24}]]
    set driver_well [layer_bottom $driver nwell]
    addpath [file join $::env(PDK_ROOT) sky130A libs.ref $kit mag]

    # Row height from the driver, row base clear of the deep n-well by the well spacing below
    # the n-tap ring's band
    set steps [deep_nwell_steps $core::ring_width]
    set dnwell_top [expr {$core_y2 - [dict get $steps substrate_out] + [dict get $steps dnwell_out]}]
    set row_y [core::grid [expr {ceil(($dnwell_top + $dnwell_space + [row_ring_reach]) / 0.005) * 0.005}]]

    open_cell $cell
    place $core 0 0

    # Drivers over their pairs, mirrored so that qb is on the west as on the pair: each q strip
    # straight above the pair's q pin. A driver of an inverted line is placed as drawn, which
    # puts its qb strip where a mirrored driver has q, so its qb feeds the pair's q.
    set mirrored_ports [dict map {port rect} $driver_ports {block::mirror $rect $driver_width}]
    set inverted_ports [dict create t [dict get $driver_ports t] q [dict get $driver_ports qb] \
        qb [dict get $driver_ports q]]
    set q_offset [expr {([lindex [dict get $mirrored_ports q] 0] + [lindex [dict get $mirrored_ports q] 2]) / 2.0}]
    set strip_top [expr {max([lindex [dict get $driver_ports q] 3], [lindex [dict get $driver_ports qb] 3])}]
    set driver_xs {}
    set unit_ports {}
    foreach {line gate inputs output} $block::decoder {
        set unit [regsub {^tb?} $line ""]
        lassign [lindex [dict get $core_shapes q$unit] 1] x1 y1 x2 y2
        set x [core::grid [expr {($x1 + $x2) / 2.0 - $q_offset}]]
        if {[llength $driver_xs]} {
            set least [expr {[lindex $driver_xs end] + $driver_width + [block::slot_width $gate $inputs]}]
            set x [core::grid [expr {max($x, ceil($least / 0.005) * 0.005)}]]
        }
        lappend driver_xs $x
        if {[string match tb* $line]} {
            lappend unit_ports $inverted_ports
            place $driver $x $row_y
        } else {
            lappend unit_ports $mirrored_ports
            block::place_mirrored $driver $x $row_y $driver_width
        }
    }
    set cells [block::row_cells $driver_xs $driver_width]
    set row_x1 [lindex $cells 0 2]
    set last [lindex $cells end]
    set row_x2 [expr {[lindex $last 2] + [block::kit_width [lindex $last 1]]}]

    # Kit cells, and a metal1 strap at each end of each one from its VPWR rail up to the row's
    # dvdd rail. Narrow straps keep metal1 from under the decoder's tracks.
    set kit_spans {}
    foreach entry $cells {
        lassign $entry name gate x
        place ${kit}__$gate $x $row_y
        set width [block::kit_width $gate]
        lappend kit_spans $x [expr {$x + $width}]
        set strap_top [expr {$row_y + $row_height + 0.24}]
        if {$width < 2 * $block::strap_width + 0.5} {
            core::rect metal1 $x [expr {$row_y + 2.48}] [expr {$x + $width}] $strap_top
        } else {
            core::rect metal1 $x [expr {$row_y + 2.48}] [expr {$x + $block::strap_width}] $strap_top
            core::rect metal1 [expr {$x + $width - $block::strap_width}] [expr {$row_y + 2.48}] \
                [expr {$x + $width}] $strap_top
        }
    }

    # Rails across the whole row, gaps included, dvss on past both ends to its vias
    core::rect metal1 [expr {$row_x1 - 0.6}] [expr {$row_y - 0.24}] [expr {$row_x2 + 0.6}] [expr {$row_y + 0.24}]
    core::rect metal1 $row_x1 [expr {$row_y + $row_height - 0.24}] $row_x2 [expr {$row_y + $row_height + 0.24}]

    # N-well over the kit cells up to the row's top, across the gaps between neighbouring kit
    # cells, and over the drivers from their own well, which keeps clear of their NMOS
    set well_top [expr {$row_y + $row_height + 0.19}]
    set kit_well [expr {$row_y + 1.305}]
    set previous ""
    foreach {x1 x2} $kit_spans {
        set from [expr {$previous ne "" && $x1 - $previous < 2 * $cell_gap + 1e-9 ? $previous : $x1}]
        core::rect nwell [expr {$from - 0.19}] $kit_well [expr {$x2 + 0.19}] $well_top
        set previous $x2
    }
    set well_low [expr {$row_y + max(1.305, $driver_well)}]
    core::rect nwell $row_x1 $well_low $row_x2 $well_top

    # Decoder inputs: up on metal2 to their metal3 tracks over the row
    set track_y0 [expr {$row_y + 3.0}]
    set track_ys [dict create]
    set track_spans [dict create]
    set block::helper_nets [dict create]
    foreach {net helper_gate helper_inputs helper_output} $block::helpers {
        dict set block::helper_nets $net {}
    }
    set helper_outputs {}
    set index 0
    foreach net $tracks {
        if {$net eq ""} {
            incr index
            continue
        }
        dict set track_ys $net [core::grid [expr {$track_y0 + $index * $track_pitch}]]
        incr index
    }
    foreach entry $cells {
        lassign $entry name gate x inputs output output_net
        if {$output eq ""} {
            continue
        }
        foreach {pin net} $inputs {
            lassign [block::pin_point $gate $pin] px py
            set px [expr {$x + $px}]
            set py [expr {$row_y + $py}]
            if {[dict exists $block::helper_nets $net]} {
                dict set block::helper_nets $net [list $px $py]
                continue
            }
            set ty [dict get $track_ys $net]
            block::mcon_at $px $py
            core::via1_at $px $py
            core::wire metal2 0.2 $px $py $px $ty
            block::track_via $net $px $ty
            dict lappend track_spans $net $px
        }
        if {[dict exists $block::helper_nets $output_net]} {
            lassign [block::pin_point $gate $output ${output}_jumper] px py
        } else {
            lassign [block::pin_point $gate $output] px py
        }
        set px [expr {$x + $px}]
        set py [expr {$row_y + $py}]
        block::mcon_at $px $py
        if {[dict exists $block::helper_nets $output_net]} {
            # Helper output along metal1 above the ground rail, then up onto its gate's pin
            lappend helper_outputs $output_net $px $py
        } elseif {[string match b*n $output_net]} {
            set ty [dict get $track_ys $output_net]
            core::via1_at $px $py
            core::wire metal2 0.2 $px $py $px $ty
            block::track_via $output_net $px $ty
            dict lappend track_spans $output_net $px
        } else {
            # Gate output east on metal1 into the gap, up on metal2 over the driver's west
            # strip and across onto its t
            set unit [regsub {^tb?} $output_net ""]
            set width [block::kit_width $gate]
            set gap_x [expr {$x + $width + $cell_gap / 2.0}]
            core::wire metal1 0.23 $px $py $gap_x $py
            core::via1_at $gap_x $py
            lassign [dict get [lindex $unit_ports $unit] t] tx1 ty1 tx2 ty2
            set tx [expr {[lindex $driver_xs $unit] + ($tx1 + $tx2) / 2.0}]
            set ty [expr {$row_y + $strip_top + 0.6}]
            core::wire metal2 0.26 $gap_x $py $gap_x $ty
            core::wire metal2 0.26 $gap_x $ty $tx $ty
        }
    }

    foreach {net px py} $helper_outputs {
        lassign [dict get $block::helper_nets $net] gx gy
        block::mcon_at $gx $gy
        core::wire metal1 0.23 $px $py $gx $py
        core::wire metal1 0.23 $gx $py $gx $gy
    }

    # Tracks, the three bits out to the west edge later
    set track_x1 [expr {$row_x1 - 2.0}]
    dict for {net y} $track_ys {
        set xs [lsort -real [dict get $track_spans $net]]
        set west [expr {[string match b?n $net] ? [lindex $xs 0] : $track_x1}]
        core::wire [block::track_layer $net] $track_width $west $y [lindex $xs end] $y
    }

    # Gate lines down to the core. Where a wide gate pushes a driver east of its pair both lines
    # jog, so qb, whose pin is the western one, jogs above q.
    set jog_y [expr {$core_y2 + 1.0}]
    set previous_q ""
    for {set unit 0} {$unit < 7} {incr unit} {
        set driver_x [lindex $driver_xs $unit]
        foreach pin {q qb} level [list $jog_y [expr {$jog_y + 0.8}]] {
            lassign [dict get [lindex $unit_ports $unit] $pin] sx1 sy1 sx2 sy2
            set from_x [expr {$driver_x + ($sx1 + $sx2) / 2.0}]
            set from_y [expr {$row_y + $sy1 + 0.14}]
            lassign [lindex [dict get $core_shapes $pin$unit] 1] px1 py1 px2 py2
            set to_x [expr {($px1 + $px2) / 2.0}]
            set to_y [expr {$py2 - 0.14}]

            # A q line coming down east of the next pair's qb pin would cross that qb's jog
            if {$pin eq "qb" && $previous_q ne "" && $previous_q + 0.42 > min($to_x, $from_x) - 1e-9} {
                error "pantile: the driver of line [expr {$unit - 1}] sits too far east, over the qb line of pair $unit"
            }
            if {$pin eq "q"} {
                set q_from $from_x
            }
            core::wire metal2 0.28 $from_x $from_y $from_x $level
            core::wire metal2 0.28 $from_x $level $to_x $level
            core::wire metal2 0.28 $to_x $level $to_x $to_y
        }
        set previous_q $q_from
    }

    # N-tap ring on dvdd round the row
    lassign [row_ring $row_x1 $row_x2 $row_y $row_height $kit_well [expr {$row_y + $driver_well}]] \
        ntap_outer ntap_port

    # Outer p-tap ring on dvss round the core and the row
    set outer_box [grow_rect [union_rect [list [list $core_x1 $core_y1 $core_x2 $core_y2] $ntap_outer]] 0.6]
    lassign [ptap_ring [dict create box $outer_box width $outer_width net dvss]] outer_ring outer_ports
    open_cell $cell
    place $outer_ring [lindex $outer_box 0] [lindex $outer_box 1]
    lassign $outer_box box_x1 box_y1 box_x2 box_y2
    set edge_x1 [expr {$box_x1 - $outer_width}]
    set edge_x2 [expr {$box_x2 + $outer_width}]
    set side_x1 [expr {$box_x1 - $outer_width / 2.0}]
    set side_x2 [expr {$box_x2 + $outer_width / 2.0}]

    # The core's substrate ring joins the outer ring on both sides
    foreach y [list [expr {$core_y1 + 5.0}] [expr {$core_y2 - 5.0}]] {
        core::rect metal1 $side_x1 [expr {$y - 0.25}] [expr {$core_x1 + 0.5}] [expr {$y + 0.25}]
        core::rect metal1 [expr {$core_x2 - 0.5}] [expr {$y - 0.25}] $side_x2 [expr {$y + 0.25}]
    }

    # The row's dvss rail up over the n-tap ring on metal2 to the outer ring's top, at both ends
    set top_y [expr {$box_y2 + $outer_width / 2.0}]
    foreach x [list [expr {$row_x1 - 0.4}] [expr {$row_x2 + 0.4}]] {
        core::via1_at $x $row_y
        core::via1_at $x $top_y
        core::wire metal2 0.26 $x $row_y $x $top_y
    }

    # Pins
    foreach bit {2 1 0} {
        set y [dict get $track_ys b$bit]
        core::wire metal3 $track_width $edge_x1 $y $track_x1 $y
        block::label "b\[$bit\]" metal3 [list $edge_x1 [expr {$y - $track_width / 2.0}] \
            [expr {$edge_x1 + 0.5}] [expr {$y + $track_width / 2.0}]]
    }
    foreach net {outp outn} {
        lassign [lindex [dict get $core_shapes $net] 1] x1 y1 x2 y2
        core::rect metal3 $edge_x1 $y1 $x2 $y2
        block::label $net metal3 [list $edge_x1 $y1 [expr {$edge_x1 + 0.5}] $y2]
    }
    lassign [lindex [dict get $core_shapes iref] 1] x1 y1 x2 y2
    core::rect metal2 $x1 $y1 $edge_x2 $y2
    block::label iref metal2 [list [expr {$edge_x2 - 0.5}] $y1 $edge_x2 $y2]
    foreach net {avdd avss} {
        block::label $net metal1 [lindex [dict get $core_shapes $net] 1]
    }
    block::label dvdd metal1 $ntap_port
    block::label dvss metal1 [dict get $outer_ports dvss]
    record $cell subdac $block::shapes
    return $cell
}
