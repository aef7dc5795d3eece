# Differential switch pair with a half-size shorted dummy beside each switch

namespace eval pantile {
    variable device_gap 0.5
    # Rows of metal2 below the devices (outputs, then com) and above (q, then qb)
    variable row_gap 0.3
    variable row_pitch 0.66
}

# Left to right: dummy P, switch P | switch N, dummy N. The N half is the P half mirrored about
# x = 0; the kit draws a device symmetric in x, so only the nets given to its columns change.
proc pantile::switch_pair {params} {
    variable device_gap
    variable row_gap
    variable row_pitch
    variable via1_size
    set cell [switch_pair_name $params]
    if {[cell_exists $cell]} {
        return [list $cell [port_boxes [recorded $cell]]]
    }
    dict with params {}
    lassign [dummy_size $params] dummy_w dummy_fingers
    set finger_w [grid_round [expr {double($w) / $fingers}]]
    set dummy_finger_w [grid_round [expr {double($dummy_w) / $dummy_fingers}]]

    # Placement
    set switch_reach [device_reach $l $fingers]
    set dummy_reach [device_reach $l $dummy_fingers]
    set switch_x [grid_round [expr {-($device_gap / 2.0 + $switch_reach)}]]
    set dummy_x [grid_round [expr {$switch_x - $switch_reach - $device_gap - $dummy_reach}]]
    set switch_y [grid_round [expr {-$finger_w / 2.0}]]
    set dummy_y [grid_round [expr {-$dummy_finger_w / 2.0}]]

    open_cell $cell
    set switch_p [draw_device $device $switch_x $switch_y $finger_w $l $fingers top]
    set dummy_p [draw_device $device $dummy_x $dummy_y $dummy_finger_w $l $dummy_fingers top]
    set switch_n [draw_device $device [expr {-$switch_x}] $switch_y $finger_w $l $fingers top]
    set dummy_n [draw_device $device [expr {-$dummy_x}] $dummy_y $dummy_finger_w $l $dummy_fingers top]

    # Contact columns by net
    set switch_columns [dict get $switch_p columns]
    set drain_p [every_other $switch_columns 0]
    set source_p [every_other $switch_columns 1]
    set drain_n [lsort -real [lmap x $drain_p {expr {-$x}}]]
    set source_n [lsort -real [lmap x $source_p {expr {-$x}}]]
    set outp_columns [concat [dict get $dummy_p columns] $drain_p]
    set outn_columns [concat $drain_n [dict get $dummy_n columns]]
    set com_columns [concat $source_p $source_n]

    # Output and com rows below
    set bottom [expr {min(-$finger_w, -$dummy_finger_w)}]
    set output_y [grid_round [expr {$bottom - $row_gap - $via1_size / 2.0}]]
    set com_y [grid_round [expr {$output_y - $row_pitch}]]
    foreach device_layout [list $dummy_p $switch_p $switch_n $dummy_n] {
        set diffusion_bottom [lindex [dict get $device_layout diffusion] 1]
        foreach x [dict get $device_layout columns] {
            if {$x in $com_columns} {
                set row_y $com_y
            } else {
                set row_y $output_y
            }
            paint_rect metal1 [column_strip $x $row_y $diffusion_bottom]
        }
    }
    set outp_bar [via_bar $outp_columns $output_y $via1_size]
    set outn_bar [via_bar $outn_columns $output_y $via1_size]
    set com_bar [via_bar $com_columns $com_y $via1_size]

    # Gate bars
    foreach device_layout [list $dummy_p $switch_p $switch_n $dummy_n] {
        paint_rect metal1 [dict get $device_layout gate_bar]
    }

    # Gate rows above: q joins switch P and dummy N, qb joins dummy P and switch N
    set gate_top [lindex [dict get $switch_p gate_bar] 3]
    set q_y [grid_round [expr {$gate_top + $row_gap + $via1_size / 2.0}]]
    set qb_y [grid_round [expr {$q_y + $row_pitch}]]
    set half_jumper [expr {$via1_size / 2.0 + 0.05}]
    foreach {device_layout x row_y} [list \
            $switch_p $switch_x $q_y $dummy_n [expr {-$dummy_x}] $q_y \
            $dummy_p $dummy_x $qb_y $switch_n [expr {-$switch_x}] $qb_y] {
        set gate_bottom [lindex [dict get $device_layout gate_bar] 1]
        paint_rect metal1 [list [expr {$x - $half_jumper}] $gate_bottom [expr {$x + $half_jumper}] $row_y]
    }
    set q_bar [via_bar [list $switch_x [expr {-$dummy_x}]] $q_y $via1_size]
    set qb_bar [via_bar [list $dummy_x [expr {-$switch_x}]] $qb_y $via1_size]

    set shapes [dict create \
        outp [list metal2 $outp_bar] \
        outn [list metal2 $outn_bar] \
        q [list metal2 $q_bar] \
        qb [list metal2 $qb_bar] \
        com [list metal2 $com_bar]]
    label_ports switch_pair $shapes
    record $cell switch_pair $shapes
    return [list $cell [port_boxes $shapes]]
}
