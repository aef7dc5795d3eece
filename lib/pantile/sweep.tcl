# Swept variants of every generator, the sized unit among them

namespace eval pantile {}

# The sizes file: sizing/sizes.tcl, or for a candidate unit the file that PANTILE_SIZES names,
# relative to the project's root or absolute
proc pantile::sizes_path {root} {
    global env
    if {![info exists env(PANTILE_SIZES)] || $env(PANTILE_SIZES) eq ""} {
        return [file join $root sizing sizes.tcl]
    }
    set path [file normalize [file join $root $env(PANTILE_SIZES)]]
    if {![file isfile $path]} {
        error "pantile: no sizes file $path, which PANTILE_SIZES names"
    }
    return $path
}

source [pantile::sizes_path [file normalize [file join [file dirname [info script]] .. ..]]]

# Devices in series of a sized role, 1 unless its entry says otherwise
proc pantile::sized_series {role} {
    set entry [dict get $::sizes $role]
    if {![dict exists $entry series]} {
        return 1
    }
    return [check_series "sized $role" [dict get $entry series]]
}

# The cell draws one source device, so a source in series has no current cell
proc pantile::sized_current_cell {} {
    variable ::sizes
    if {[sized_series source] != 1} {
        error "pantile: the current cell draws one source device, and the sized source has [sized_series source] in series"
    }
    set source [dict get $::sizes source]
    set cascode [dict get $::sizes cascode]
    return [dict create polarity n \
        w [dict get $source w] l [dict get $source l] fingers [dict get $source fingers] \
        cascode_device [dict get $cascode device] cascode_w [dict get $cascode w] \
        cascode_l [dict get $cascode l] cascode_fingers [dict get $cascode fingers]]
}

proc pantile::sized_switch_pair {} {
    set switch [dict get $::sizes switch]
    return [dict create device [dict get $switch device] \
        w [dict get $switch w] l [dict get $switch l] fingers [dict get $switch fingers]]
}

proc pantile::sized_switch_driver {} {
    set params [dict create]
    foreach role {inverter_n inverter_p pass_n pass_p output_n output_p} {
        dict set params $role [dict get $::sizes driver_$role]
    }
    return $params
}

# The sub-DAC's array: the reference and seven units, each the sized source device split in four
# segments, one segment of every group in each row
proc pantile::sized_unit_array {} {
    set source [dict get $::sizes source]
    set segments 4
    set fingers [dict get $source fingers]
    if {$fingers % $segments != 0} {
        error "pantile: the sized source's $fingers fingers do not split into $segments segments"
    }
    set params [dict create groups 8 segments $segments device [dict get $source device] \
        w [expr {[dict get $source w] / $segments}] l [dict get $source l] \
        fingers [expr {$fingers / $segments}] pattern {
            {0 1 2 3 4 5 6 7}
            {4 5 6 7 0 1 2 3}
            {3 2 1 0 7 6 5 4}
            {7 6 5 4 3 2 1 0}
        }]
    if {[sized_series source] == 2} {
        dict set params series 2
    }
    return $params
}

# The sub-DAC's array as the core draws it: dummy rows and columns cut down to a
# micron, the drain tracks over the devices
proc pantile::compacted_unit_array {} {
    return [dict merge [sized_unit_array] {dummy_width 1.0 dummy_length 1.0 tracks over}]
}

# generator -> list of parameter dicts
proc pantile::sweep {} {
    set sized_pair [pantile::sized_switch_pair]
    set cells [list \
        [dict create polarity n w 0.84 l 0.35 fingers 2 cascode_device nfet_01v8_lvt cascode_w 0.42 cascode_l 0.35 cascode_fingers 1] \
        [dict create polarity n w 8.0 l 4.0 fingers 2 cascode_device nfet_01v8_lvt cascode_w 4.0 cascode_l 0.5 cascode_fingers 1] \
        [dict create polarity n w 48.0 l 20.0 fingers 8 cascode_device nfet_01v8_lvt cascode_w 32.0 cascode_l 2.0 cascode_fingers 4] \
        [dict create polarity n w 8.0 l 4.0 fingers 2 cascode_device nfet_03v3_nvt cascode_w 0.42 cascode_l 0.5 cascode_fingers 1] \
        [dict create polarity n w 25.0 l 12.5 fingers 4 cascode_device nfet_03v3_nvt cascode_w 16.0 cascode_l 2.0 cascode_fingers 2] \
        [dict create polarity p w 0.84 l 0.35 fingers 2 cascode_device pfet_01v8_lvt cascode_w 0.42 cascode_l 0.35 cascode_fingers 1] \
        [dict create polarity p w 16.0 l 2.0 fingers 4 cascode_device pfet_01v8_lvt cascode_w 8.0 cascode_l 0.5 cascode_fingers 2] \
        [dict create polarity p w 24.0 l 4.0 fingers 4 cascode_device pfet_01v8_lvt cascode_w 12.0 cascode_l 1.0 cascode_fingers 2] \
    ]
    set pairs [list \
        $sized_pair \
        [dict create device nfet_01v8_lvt w 0.84 l 0.35 fingers 2] \
        [dict create device nfet_01v8_lvt w 16.0 l 1.0 fingers 4] \
        [dict create device nfet_03v3_nvt w 2.0 l 0.5 fingers 2] \
        [dict create device nfet_03v3_nvt w 8.0 l 1.0 fingers 4] \
    ]

    set arrays [list \
        [dict create groups 2 segments 2 device nfet_01v8_lvt w 0.84 l 0.35 fingers 2 pattern {{0 1 1 0}}] \
        [dict create groups 4 segments 4 device nfet_01v8_lvt w 4.0 l 2.0 fingers 2 pattern {
            {0 1 2 3 3 2 1 0}
            {0 1 2 3 3 2 1 0}
        }] \
        [pantile::sized_unit_array] \
        [pantile::compacted_unit_array] \
        [dict create groups 2 segments 2 device nfet_01v8_lvt w 4.0 l 1.0 fingers 1 pattern {{0 1 1 0}} \
            dummy_width 0.42 dummy_length 0.35 tracks over] \
        [dict create groups 2 segments 2 device nfet_01v8_lvt w 0.84 l 0.5 fingers 1 series 2 pattern {{0 1 1 0}}] \
    ]

    # Routes: layer, length, bends and plane
    set route {width 0.3 shield_width 0.52}
    set routes [list \
        [dict merge $route {path {0 0 20 0} layer metal2 space 0.3 plane 0}] \
        [dict merge $route {path {0 0 10 0 10 8 25 8} layer metal3 space 0.45 plane 1 net outp shield_net avss}] \
        [dict merge $route {path {0 0 12 0 12 10 0 10} layer metal2 space 0.3 plane 1}] \
        [dict merge $route {path {0 0 8 0 8 6 16 6 16 0 24 0} layer metal4 space 0.45 plane 0}] \
    ]

    # The coupling bench's pair: one route shielded, one bare, the aggressors as far from the signal
    set coupling {layer metal2 length 50 width 0.3 space 0.3 shield_width 0.52 gap 1.12 aggressor_width 0.3}
    set couplings [list [dict merge $coupling {shielded 1}] [dict merge $coupling {shielded 0}]]

    # The sized driver and the half-size output stage that it replaced, which also crosses high
    set sized_driver [pantile::sized_switch_driver]
    set drivers [list $sized_driver [dict merge $sized_driver {
        output_n {device nfet_01v8 w 0.42 l 0.15 fingers 1}
        output_p {device pfet_01v8 w 2.4 l 0.15 fingers 1}}]]

    # NMOS cells wrapped in a deep n-well, {generator params} each
    set deep [list switch_pair $sized_pair unit_array [pantile::sized_unit_array]]

    # Ring width of each wrapper, in the order above; the ring's size follows its cell
    set cell_rings {0.5 0.75 2.0 0.75 1.0 0.5 0.5 0.75}
    set pair_rings {0.5 0.5 1.0 0.75 1.0}
    set array_rings {0.5 0.75 1.0 1.0 0.5 0.5}

    # The sized cell leads the cells, unless its source is in series and it has none
    if {[pantile::sized_series source] == 1} {
        set sized_cell [pantile::sized_current_cell]
        set cells [linsert $cells 0 $sized_cell]
        set cell_rings [linsert $cell_rings 0 0.5]
        set deep [linsert $deep 2 current_cell $sized_cell]
    }
    if {[llength $cell_rings] != [llength $cells] || [llength $pair_rings] != [llength $pairs]
            || [llength $array_rings] != [llength $arrays]} {
        error "pantile: the sweep needs one ring width for each wrapped variant"
    }
    return [dict create current_cell $cells current_cell_ring $cell_rings \
        switch_pair $pairs switch_pair_ring $pair_rings unit_array $arrays unit_array_ring $array_rings \
        deep_nwell $deep shielded_route $routes route_coupling $couplings switch_driver $drivers]
}
