# Cell names, ports and parameter rules shared by the layout generators and the schematic export

namespace eval pantile {
    variable devices {nfet_01v8_lvt nfet_03v3_nvt}
    variable min_l {nfet_01v8_lvt 0.35 nfet_03v3_nvt 0.5}
    variable min_finger_w 0.42
    variable grid 0.005
    variable ports {
        current_cell {d cg g s vsub}
        switch_pair  {outp outn q qb com vsub}
        ptap_ring    {vsub}
    }
}

proc pantile::token {value} {
    set text [format %g $value]
    if {[string first . $text] < 0} {append text .0}
    return [string map {. p - m} $text]
}

proc pantile::device_token {device} {
    return [dict get {nfet_01v8_lvt lvt nfet_03v3_nvt nvt} $device]
}

proc pantile::on_grid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# Stops with a message on a device the kit has no model for or that we do not use
proc pantile::check_device {what device w l fingers} {
    variable devices
    variable min_l
    variable min_finger_w
    if {$device ni $devices} {
        error "pantile: $what device '$device' is unknown (use one of: $devices)"
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "pantile: $what fingers '$fingers' must be a whole number of at least 1"
    }
    if {![string is double -strict $w] || ![string is double -strict $l]} {
        error "pantile: $what w '$w' and l '$l' must be numbers in um"
    }
    set lmin [dict get $min_l $device]
    if {$l < $lmin - 1e-9} {
        error "pantile: $what l = $l um is under the $lmin um floor of $device"
    }
    set finger_w [expr {double($w) / $fingers}]
    if {$finger_w < $min_finger_w - 1e-9} {
        error "pantile: $what finger width $finger_w um (w $w um over $fingers fingers) is under $min_finger_w um"
    }
    if {![on_grid $finger_w] || ![on_grid $l]} {
        error "pantile: $what finger width $finger_w um and l $l um must lie on the 0.005 um grid"
    }
    return $finger_w
}

proc pantile::require {params keys what} {
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "pantile: $what needs parameter '$key'"
        }
    }
    foreach key [dict keys $params] {
        if {$key ni $keys} {
            error "pantile: $what has no parameter '$key'"
        }
    }
}

proc pantile::current_cell_name {params} {
    require $params {polarity w l fingers cascode_device cascode_w cascode_l cascode_fingers} current_cell
    dict with params {}
    if {$polarity ne "n"} {
        error "pantile: current_cell polarity '$polarity' is unknown (only n is drawn)"
    }
    check_device "current_cell source" nfet_01v8_lvt $w $l $fingers
    check_device "current_cell cascode" $cascode_device $cascode_w $cascode_l $cascode_fingers
    return "current_cell_n_w[token $w]_l[token $l]_f${fingers}_c[device_token $cascode_device]_wc[token $cascode_w]_lc[token $cascode_l]_fc${cascode_fingers}"
}

# The dummy takes half the fingers of an even switch, or one finger of half its width
proc pantile::dummy_size {params} {
    dict with params {}
    if {$fingers % 2 == 0} {
        return [list [expr {$w / 2.0}] [expr {$fingers / 2}]]
    }
    return [list [expr {$w / 2.0}] 1]
}

proc pantile::switch_pair_name {params} {
    require $params {device w l fingers} switch_pair
    dict with params {}
    check_device "switch_pair switch" $device $w $l $fingers
    lassign [dummy_size $params] dummy_w dummy_fingers
    check_device "switch_pair dummy" $device $dummy_w $l $dummy_fingers
    return "switch_pair_[device_token $device]_w[token $w]_l[token $l]_f${fingers}"
}

proc pantile::ptap_ring_name {params} {
    require $params {box width net} ptap_ring
    dict with params {}
    if {[llength $box] != 4} {
        error "pantile: ptap_ring box '$box' must be {x1 y1 x2 y2} in um"
    }
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "pantile: ptap_ring box '$box' is empty"
    }
    if {$width < 0.29} {
        error "pantile: ptap_ring width $width um is under 0.29 um, too narrow for a tap contact"
    }
    return "ptap_ring_w[token [expr {$x2 - $x1}]]_h[token [expr {$y2 - $y1}]]_t[token $width]"
}

proc pantile::wrapper_name {cell} {
    return "${cell}_wrap"
}
