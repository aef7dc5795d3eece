# Switch driver: q and qb from t through an inverter and a matched pass gate

namespace eval pantile {
    variable driver_edge 0.3
    variable driver_rail 0.24
    variable driver_strip 0.3
    variable driver_tie 0.14
    variable driver_metal_space 0.14
    # The kit's hd cells start their n-well here, so a driver beside them shares the well edge
    variable driver_well_bottom 1.305
    # N-well to n-diffusion (diff/tap.9)
    variable driver_well_space 0.34
}

# Via1 on a vertical metal1 strip: the extra metal goes along the strip, where the strip already
# has it, instead of sideways toward the next column
proc pantile::strip_via {x y} {
    variable via1_size
    set half [expr {$via1_size / 2.0}]
    set cut [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    paint_rect via1 $cut
    set long [list [expr {$x - $half}] [expr {$y - $half - 0.05}] [expr {$x + $half}] [expr {$y + $half + 0.05}]]
    paint_rect metal2 $long
    paint_rect metal1 $long
}

# Where the kit really puts a device that draw_device centres on 0 0: the diffusion's centre and
# the gate contact's distance out from the diffusion edge. The kit sets a PMOS gate contact
# further out than an NMOS one and centres its outline with the n-well in it, so both are
# measured on a scratch cell instead of assumed.
proc pantile::kit_placement {device w l gate_side} {
    variable kit_placements
    variable editing
    set key [list $device $w $l $gate_side]
    if {[info exists kit_placements] && [dict exists $kit_placements $key]} {
        return [dict get $kit_placements $key]
    }
    set parent $editing
    set scratch pantile_scratch
    open_cell $scratch
    draw_device $device 0 0 $w $l 1 $gate_side
    select top cell
    expand
    set_box {-20 -20 20 20}
    select area ndiff,ndiffc,pdiff,pdiffc
    lassign [lmap value [select bbox] {magic::i2u $value}] - diff_low - diff_high
    select clear
    set_box {-20 -20 20 20}
    select area polycont
    lassign [lmap value [select bbox] {magic::i2u $value}] - pad_low - pad_high
    select clear
    open_cell $parent
    cellname delete $scratch
    set center [expr {($diff_low + $diff_high) / 2.0}]
    if {$gate_side eq "top"} {
        set pad [expr {($pad_low + $pad_high) / 2.0 - $diff_high}]
    } else {
        set pad [expr {$diff_low - ($pad_low + $pad_high) / 2.0}]
    }
    set placement [list [grid_round $center] [grid_round $pad]]
    dict set kit_placements $key $placement
    return $placement
}

# Stages left to right are the q inverter, the inverter, the pass gate and the qb inverter, each an
# NMOS below a PMOS with the gate contacts facing across a middle band. Drains meet on metal2
# risers, tn, t and tp cross the band on metal2, and the pass gate's gates reach their rails on
# metal1 ties in the gaps beside it.
proc pantile::switch_driver {params} {
    variable driver_edge
    variable driver_rail
    variable driver_strip
    variable driver_tie
    variable driver_metal_space
    variable driver_well_bottom
    variable driver_well_space
    variable via1_size
    set cell [switch_driver_name $params]
    if {[cell_exists $cell]} {
        return [list $cell [port_boxes [recorded $cell]]]
    }
    set rules $sky130::ruleset
    set space $driver_metal_space
    set via_half [expr {$via1_size / 2.0}]
    set pad_via_half [expr {$via_half + 0.05}]
    set strip_half [expr {$driver_strip / 2.0}]
    set tie_half [expr {$driver_tie / 2.0}]
    set column_half [expr {[dict get $rules contact_size] / 2.0 + $pantile::mcon_m1_side}]
    set diff_space [dict get $rules diff_spacing]

    # Stage geometry: column offset from the gate, diffusion half width, gate bar half length
    foreach stage {output inverter pass} {
        set l [dict get $params ${stage}_n l]
        dict set offset $stage [expr {$l / 2.0 + [dict get $rules gate_to_diffcont]}]
        dict set reach $stage [device_reach $l 1]
        dict set bar $stage [gate_pad_half $l 0]
    }
    foreach {name stage} {q output a inverter b pass d output} {
        set off_$name [dict get $offset $stage]
        set reach_$name [dict get $reach $stage]
        set bar_$name [dict get $bar $stage]
    }

    # Gate vias sit beside the gate, one metal2 space clear of the drain riser next to it
    set shift_q [grid_up [expr {max(0, $strip_half + $space + $via_half - $off_q)}]]
    set shift_a [grid_up [expr {max(0, $via_half + $space + $via_half - $off_a)}]]
    set shift_d [grid_up [expr {max(0, $strip_half + $space + $via_half - $off_d)}]]
    set via_end_q [expr {max($bar_q, $shift_q + $pad_via_half)}]
    set via_end_a [expr {max($bar_a, $shift_a + $pad_via_half)}]
    set via_end_d [expr {max($bar_d, $shift_d + $pad_via_half)}]

    # Columns in x
    set x_q [grid_up [expr {$driver_edge + max($reach_q, $off_q + $strip_half)}]]
    set x_a [grid_up [expr {$x_q + max($reach_q + $reach_a + $diff_space, $via_end_q + $space + $bar_a)}]]
    set x_ground [grid_up [expr {$x_a + max($via_end_a, $off_a + $column_half) + $space + $tie_half}]]
    set x_b [grid_up [expr {max($x_ground + $tie_half + $space + max($via_half + $off_b, $bar_b),
        $x_a + $reach_a + $reach_b + $diff_space)}]]
    set x_supply [grid_up [expr {$x_b + max($off_b + $via_half, $bar_b) + $space + $tie_half}]]
    set x_d [grid_up [expr {max($x_supply + $tie_half + $space + max($via_end_d, $off_d + $column_half),
        $x_b + $reach_b + $reach_d + $diff_space)}]]
    set width [grid_up [expr {$x_d + max($reach_d, $off_d + $strip_half) + $driver_edge}]]

    # Rows in y: NMOS tops level, PMOS bottoms level, the gate pads of the pass gate one poly
    # space apart
    open_cell $cell
    set shift {}
    set n_pad 0
    set p_pad 0
    foreach role {inverter_n inverter_p pass_n pass_p output_n output_p} {
        set entry [dict get $params $role]
        set side [string index $role end]
        lassign [kit_placement [dict get $entry device] [grid_round [dict get $entry w]] \
            [dict get $entry l] [expr {$side eq "n" ? "top" : "bottom"}]] center pad
        dict set shift $role $center
        set ${side}_pad [expr {max([set ${side}_pad], $pad)}]
    }
    set n_widths [lmap role {output_n inverter_n pass_n} {dict get $params $role w}]
    set p_widths [lmap role {output_p inverter_p pass_p} {dict get $params $role w}]
    set poly_pad_half [expr {[dict get $rules contact_size] / 2.0 + [dict get $rules poly_surround]}]
    set n_top [grid_up [expr {$driver_rail + $space + [tcl::mathfunc::max {*}$n_widths]}]]
    set n_gate_y [grid_round [expr {$n_top + $n_pad}]]
    set p_gate_y [grid_up [expr {$n_gate_y + max(2 * $poly_pad_half + [dict get $rules poly_spacing],
        $via_half + $space + $column_half)}]]
    set p_bottom [grid_round [expr {$p_gate_y + $p_pad}]]
    set height [grid_up [expr {$p_bottom + [tcl::mathfunc::max {*}$p_widths] + $space + $driver_rail}]]
    set well_bottom [grid_up [expr {max($n_top + $driver_well_space, $driver_well_bottom)}]]
    if {$well_bottom > $p_bottom - [dict get $rules sub_surround] + 1e-9} {
        error "pantile: switch_driver n-well at $well_bottom um leaves the PMOS without its enclosure"
    }

    set devices {}
    foreach {name x stage} [list q $x_q output a $x_a inverter b $x_b pass d $x_d output] {
        foreach {side gate_side} {n top p bottom} {
            set entry [dict get $params ${stage}_$side]
            set w [grid_round [dict get $entry w]]
            set l [dict get $entry l]
            set y [expr {$side eq "n" ? $n_top - $w / 2.0 : $p_bottom + $w / 2.0}]
            set y [grid_round [expr {$y - [dict get $shift ${stage}_$side]}]]
            set layout [draw_device [dict get $entry device] $x $y $w $l 1 $gate_side]
            lassign [dict get $layout diffusion] left - right
            if {$side eq "n"} {
                dict set layout diffusion [list $left [expr {$n_top - $w}] $right $n_top]
            } else {
                dict set layout diffusion [list $left $p_bottom $right [expr {$p_bottom + $w}]]
            }
            dict set devices $name$side $layout
        }
    }

    # Sources to the rails, drains of q and a on the left, of d on the right. Column vias sit
    # at the band end of each diffusion, their metal inside the kit's strip.
    set n_via_y [expr {$n_top - $via_half - 0.08}]
    set p_via_y [expr {$p_bottom + $via_half + 0.08}]
    foreach {name column} {q 1 a 1 d 0} {
        lassign [dict get $devices ${name}n diffusion] - n_low
        lassign [dict get $devices ${name}p diffusion] - - - p_high
        set x [lindex [dict get $devices ${name}n columns] $column]
        paint_rect metal1 [column_strip $x -$driver_rail $n_low]
        paint_rect metal1 [column_strip $x $p_high [expr {$height + $driver_rail}]]
    }
    foreach name {q a b d} {
        foreach side {n p} {
            set via_y [expr {$side eq "n" ? $n_via_y : $p_via_y}]
            foreach x [dict get $devices $name$side columns] {
                if {($name in {q a} && $x > [dict get $devices $name$side gates])
                        || ($name eq "d" && $x < [dict get $devices $name$side gates])} {
                    continue
                }
                strip_via $x $via_y
            }
        }
    }

    # Metal2 risers and the band crossings
    set riser_low [expr {$n_via_y - $via_half - 0.05}]
    set riser_high [expr {$p_via_y + $via_half + 0.05}]
    set q_x [expr {$x_q - $off_q}]
    set tn_x [expr {$x_a - $off_a}]
    set t_x [expr {$x_b - $off_b}]
    set tp_x [expr {$x_b + $off_b}]
    set qb_x [expr {$x_d + $off_d}]
    set q_strip [list [expr {$q_x - $strip_half}] -$driver_rail [expr {$q_x + $strip_half}] $riser_high]
    set qb_strip [list [expr {$qb_x - $strip_half}] -$driver_rail [expr {$qb_x + $strip_half}] $riser_high]
    set t_strip [list [expr {$t_x - $strip_half}] $riser_low [expr {$t_x + $strip_half}] [expr {$height + $driver_rail}]]
    foreach strip [list $q_strip $qb_strip $t_strip] {
        paint_rect metal2 $strip
    }
    foreach x [list $tn_x $tp_x] {
        paint_rect metal2 [list [expr {$x - $via_half}] $riser_low [expr {$x + $via_half}] $riser_high]
    }
    set band_low [expr {$n_gate_y - $via_half}]
    set band_high [expr {$n_gate_y + $via_half}]
    set gate_via_q [expr {$x_q + $shift_q}]
    set gate_via_a [expr {$x_a + $shift_a}]
    set gate_via_d [expr {$x_d - $shift_d}]
    foreach {from to} [list $gate_via_q $tn_x $gate_via_a $t_x $tp_x $gate_via_d] {
        paint_rect metal2 [list [expr {$from - $via_half}] $band_low [expr {$to + $via_half}] $band_high]
    }
    foreach x [list $gate_via_q $gate_via_a $gate_via_d] {
        via1_at $x $n_gate_y $via1_size
    }

    # Gate bars; the inverters' two gates also meet in poly across the band
    set bar_half_h [expr {[dict get $rules contact_size] / 2.0 + $pantile::mcon_m1_side}]
    foreach {name from to} [list \
            q [expr {$x_q - $bar_q}] [expr {$x_q + $via_end_q}] \
            a [expr {$x_a - $bar_a}] [expr {$x_a + $via_end_a}] \
            b [expr {$x_b - $bar_b}] [expr {$x_supply + $tie_half}] \
            d [expr {$x_d - $via_end_d}] [expr {$x_d + $bar_d}]] {
        paint_rect metal1 [list $from [expr {$n_gate_y - $bar_half_h}] $to [expr {$n_gate_y + $bar_half_h}]]
    }
    foreach name {q a d} {
        set l [dict get $params [dict get {q output a inverter d output} $name]_n l]
        set x [dict get $devices ${name}n gates]
        set half [set bar_$name]
        paint_rect metal1 [list [expr {$x - $half}] [expr {$p_gate_y - $bar_half_h}] \
            [expr {$x + $half}] [expr {$p_gate_y + $bar_half_h}]]
        set half [expr {max($l / 2.0, $poly_pad_half)}]
        paint_rect poly [list [expr {$x - $half}] $n_gate_y [expr {$x + $half}] $p_gate_y]
    }
    paint_rect metal1 [list [expr {$x_ground - $tie_half}] [expr {$p_gate_y - $bar_half_h}] \
        [expr {$x_b + $bar_b}] [expr {$p_gate_y + $bar_half_h}]]

    # Pass gate ties: the PMOS gate down to dvss, the NMOS gate up to dvdd
    paint_rect metal1 [list [expr {$x_ground - $tie_half}] 0 [expr {$x_ground + $tie_half}] $p_gate_y]
    paint_rect metal1 [list [expr {$x_supply - $tie_half}] $n_gate_y [expr {$x_supply + $tie_half}] $height]

    # Rails and well
    set dvss_rail [list 0 -$driver_rail $width $driver_rail]
    set dvdd_rail [list 0 [expr {$height - $driver_rail}] $width [expr {$height + $driver_rail}]]
    paint_rect metal1 $dvss_rail
    paint_rect metal1 $dvdd_rail
    paint_rect nwell [list 0 $well_bottom $width [expr {$height + 0.19}]]

    set shapes [dict create \
        t [list metal2 $t_strip] \
        q [list metal2 $q_strip] \
        qb [list metal2 $qb_strip] \
        dvdd [list metal1 $dvdd_rail] \
        dvss [list metal1 $dvss_rail]]
    label_ports switch_driver $shapes
    record $cell switch_driver $shapes
    return [list $cell [port_boxes $shapes]]
}
