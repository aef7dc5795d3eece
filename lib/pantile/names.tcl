# Cell names, ports and parameter rules shared by the layout generators and the schematic export

namespace eval pantile {
    variable devices {nfet_01v8_lvt nfet_03v3_nvt pfet_01v8_lvt}
    variable min_l {nfet_01v8_lvt 0.35 nfet_03v3_nvt 0.5 pfet_01v8_lvt 0.35 nfet_01v8 0.15 pfet_01v8 0.15}
    variable polarity_devices {n {nfet_01v8_lvt nfet_03v3_nvt} p {pfet_01v8_lvt}}
    variable min_finger_w 0.42
    variable grid 0.005
    variable tooth_min_height 0.29
    # A tooth's contact row starts 0.2 um in and stops 0.12 um short of its end
    variable tooth_min_length 0.49
    variable tap_spacing 0.27
    variable ports {
        current_cell {d cg g s vsub}
        current_cell_p {d cg g s vwell}
        switch_pair  {outp outn q qb com vsub}
        ptap_ring    {vsub}
        nwell_ring   {vwell}
        switch_driver {t q qb dvdd dvss}
        subdac       {b[2] b[1] b[0] outp outn iref avdd avss dvdd dvss}
        subdac_core  {q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 outp outn iref avdd avss vsub}
    }
}

proc pantile::grid_round {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Up to the next grid step, a value already on the grid staying where it is
proc pantile::grid_up {value} {
    variable grid
    return [grid_round [expr {ceil($value / $grid - 1e-6) * $grid}]]
}

proc pantile::token {value} {
    set text [format %g $value]
    if {[string first . $text] < 0} {append text .0}
    return [string map {. p - m} $text]
}

proc pantile::device_token {device} {
    return [dict get {nfet_01v8_lvt lvt nfet_03v3_nvt nvt pfet_01v8_lvt plvt nfet_01v8 nfet pfet_01v8 pfet} $device]
}

proc pantile::on_grid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# Stops with a message on a device the kit has no model for or that we do not use. A generator
# with devices of its own passes them as known.
proc pantile::check_device {what device w l fingers {known {}}} {
    variable devices
    variable min_l
    variable min_finger_w
    if {![llength $known]} {
        set known $devices
    }
    if {$device ni $known} {
        error "pantile: $what device '$device' is unknown (use one of: $known)"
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

proc pantile::require {params keys what {optional {}}} {
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "pantile: $what needs parameter '$key'"
        }
    }
    foreach key [dict keys $params] {
        if {$key ni $keys && $key ni $optional} {
            error "pantile: $what has no parameter '$key'"
        }
    }
}

proc pantile::current_cell_name {params} {
    variable polarity_devices
    require $params {polarity w l fingers cascode_device cascode_w cascode_l cascode_fingers} current_cell
    dict with params {}
    if {![dict exists $polarity_devices $polarity]} {
        error "pantile: current_cell polarity '$polarity' is unknown (use n or p)"
    }
    check_device "current_cell source" [current_cell_source $params] $w $l $fingers
    check_device "current_cell cascode" $cascode_device $cascode_w $cascode_l $cascode_fingers
    if {$cascode_device ni [dict get $polarity_devices $polarity]} {
        error "pantile: current_cell cascode '$cascode_device' does not match polarity $polarity"
    }
    return "current_cell_${polarity}_w[token $w]_l[token $l]_f${fingers}_c[device_token $cascode_device]_wc[token $cascode_w]_lc[token $cascode_l]_fc${cascode_fingers}"
}

# The source device is the lvt device of the cell's polarity
proc pantile::current_cell_source {params} {
    variable polarity_devices
    return [lindex [dict get $polarity_devices [dict get $params polarity]] 0]
}

# Layout and schematic kind of a current cell, which sets its body port
proc pantile::current_cell_kind {params} {
    return [expr {[dict get $params polarity] eq "p" ? "current_cell_p" : "current_cell"}]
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

namespace eval pantile {
    # Switch driver roles in name order: the device each takes and its code in the name
    variable driver_roles {
        inverter_n {nfet_01v8 in}
        inverter_p {pfet_01v8 ip}
        pass_n     {nfet_01v8 pn}
        pass_p     {pfet_01v8 pp}
        output_n   {nfet_01v8 on}
        output_p   {pfet_01v8 op}
    }
}

# Every role appears in the name with its width. One length closes the name when all six roles
# share it; otherwise each role carries its own. The layout draws every device as one finger and
# gives the two devices of a stage one set of columns, so they must share a length.
proc pantile::switch_driver_name {params} {
    variable driver_roles
    if {[catch {dict size $params}]} {
        error "pantile: switch_driver parameters '$params' must be a dict of roles"
    }
    require $params [dict keys $driver_roles] switch_driver
    set widths {}
    set lengths {}
    dict for {role spec} $driver_roles {
        lassign $spec model code
        set entry [dict get $params $role]
        if {[catch {dict size $entry}]} {
            error "pantile: switch_driver $role '$entry' must be {device w l fingers}"
        }
        require $entry {device w l fingers} "switch_driver $role"
        dict with entry {}
        if {$device ne $model} {
            error "pantile: switch_driver $role takes $model, not '$device'"
        }
        check_device "switch_driver $role" $device $w $l $fingers [list $model]
        if {$fingers != 1} {
            error "pantile: switch_driver $role has $fingers fingers, and the driver draws one finger a device"
        }
        lappend widths $code[token $w]
        dict set lengths $role $l
    }
    foreach {n_role p_role} {inverter_n inverter_p pass_n pass_p output_n output_p} {
        set n_l [dict get $lengths $n_role]
        set p_l [dict get $lengths $p_role]
        if {abs($n_l - $p_l) > 1e-9} {
            error "pantile: switch_driver $n_role and $p_role lengths $n_l and $p_l um differ, and a stage's two devices share one length"
        }
    }
    set tokens [lsort -unique [lmap l [dict values $lengths] {token $l}]]
    if {[llength $tokens] == 1} {
        return "switch_driver_[join $widths _]_l[lindex $tokens 0]"
    }
    set parts [lmap width $widths l [dict values $lengths] {string cat $width l [token $l]}]
    return "switch_driver_[join $parts _]"
}

# Teeth {count first pitch height length} are tap strips out from the ring's left side into its box,
# one every pitch from first up, all clear of the other three sides
proc pantile::check_teeth {kind teeth box_w box_h} {
    variable tooth_min_height
    variable tap_spacing
    if {[llength $teeth] != 5} {
        error "pantile: $kind teeth '$teeth' must be {count first pitch height length} in um"
    }
    lassign $teeth count first pitch height length
    if {![string is integer -strict $count] || $count < 1} {
        error "pantile: $kind teeth count '$count' must be a whole number of at least 1"
    }
    foreach value [list $first $pitch $height $length] {
        if {![string is double -strict $value] || ![on_grid $value]} {
            error "pantile: $kind teeth '$teeth' must be numbers on the 0.005 um grid"
        }
    }
    if {$height < $tooth_min_height - 1e-9} {
        error "pantile: $kind tooth height $height um is under $tooth_min_height um, too narrow for a tap contact"
    }
    variable tooth_min_length
    if {$length < $tooth_min_length - 1e-9} {
        error "pantile: $kind tooth length $length um is under $tooth_min_length um, too short for its contact row"
    }
    if {$count > 1 && $pitch - $height < $tap_spacing - 1e-9} {
        error "pantile: $kind teeth $pitch um apart leave less than $tap_spacing um between them"
    }
    set top [expr {$first + ($count - 1) * $pitch + $height}]
    if {$first < $tap_spacing - 1e-9 || $top > $box_h - $tap_spacing + 1e-9 || $length > $box_w - $tap_spacing + 1e-9} {
        error "pantile: $kind teeth '$teeth' come within $tap_spacing um of the ring's other sides"
    }
}

proc pantile::ptap_ring_name {params} {
    return [ring_name ptap_ring $params {}]
}

# A band of well leaves a hole inside the ring, which must be one n-well spacing across
proc pantile::nwell_ring_name {params} {
    variable ntap_well_enclosure
    variable nwell_space
    set name [ring_name nwell_ring $params well]
    set well band
    if {[dict exists $params well]} {
        set well [dict get $params well]
        if {$well ni {band full}} {
            error "pantile: nwell_ring well '$well' is unknown (use band or full)"
        }
        append name _$well
    }
    lassign [dict get $params box] x1 y1 x2 y2
    set hole [expr {min($x2 - $x1, $y2 - $y1) - 2 * $ntap_well_enclosure}]
    if {$well eq "band" && $hole < $nwell_space - 1e-9} {
        error "pantile: nwell_ring band leaves a hole of [format %g $hole] um in its well, under the $nwell_space um n-well spacing (use well full)"
    }
    return $name
}

proc pantile::ring_name {kind params optional} {
    require $params {box width net} $kind [concat teeth $optional]
    dict with params {}
    if {[llength $box] != 4} {
        error "pantile: $kind box '$box' must be {x1 y1 x2 y2} in um"
    }
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "pantile: $kind box '$box' is empty"
    }
    if {$width < 0.29} {
        error "pantile: $kind width $width um is under 0.29 um, too narrow for a tap contact"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        error "pantile: $kind net '$net' must be a plain net name"
    }
    set name "${kind}_${net}_w[token [expr {$x2 - $x1}]]_h[token [expr {$y2 - $y1}]]_t[token $width]"
    if {[info exists teeth]} {
        check_teeth $kind $teeth [expr {$x2 - $x1}] [expr {$y2 - $y1}]
        lassign $teeth count first pitch height length
        append name "_k${count}_y[token $first]_p[token $pitch]_s[token $height]_x[token $length]"
    }
    return $name
}

namespace eval pantile {
    # N-well beyond an n-tap on each side (diff/tap.10)
    variable ntap_well_enclosure 0.18
    # P-tap to n-well (diff/tap.11)
    variable ptap_nwell_space 0.13
    # N-well over the deep n-well's edge, outside and inside (nwell.5a)
    variable nwell_dnwell_out 0.4
    variable nwell_dnwell_in 1.03
    # N-well spacing (nwell.2a)
    variable nwell_space 1.27
}

# Distances out from the box edge to each ring and well edge, all on the grid
proc pantile::deep_nwell_steps {width} {
    variable ptap_nwell_space
    variable ntap_well_enclosure
    variable nwell_dnwell_out
    variable nwell_dnwell_in
    set ground_out $width
    set nwell_in [grid_round [expr {$ground_out + $ptap_nwell_space}]]
    set ntap_in [grid_round [expr {$nwell_in + $ntap_well_enclosure}]]
    set ntap_out [grid_round [expr {$ntap_in + $width}]]
    set nwell_out [grid_round [expr {max($nwell_in + $nwell_dnwell_in + $nwell_dnwell_out,
        $ntap_out + $ntap_well_enclosure)}]]
    set dnwell_out [grid_round [expr {$nwell_out - $nwell_dnwell_out}]]
    set substrate_in [grid_round [expr {$nwell_out + $ptap_nwell_space}]]
    set substrate_out [grid_round [expr {$substrate_in + $width}]]
    return [dict create ground_out $ground_out nwell_in $nwell_in ntap_in $ntap_in ntap_out $ntap_out \
        dnwell_out $dnwell_out nwell_out $nwell_out substrate_in $substrate_in substrate_out $substrate_out]
}

# The n-well band's inner edges face each other across the isolated p-well, so the box
# with its ground ring must be at least one n-well spacing across.
proc pantile::deep_nwell_name {params} {
    variable nwell_space
    require $params {box width ground well substrate} deep_nwell teeth
    dict with params {}
    set name [ring_name deep_nwell [dict create box $box width $width net $ground] {}]
    if {[llength [lsort -unique [list $ground $well $substrate]]] != 3} {
        error "pantile: deep_nwell nets '$ground $well $substrate' must be three different nets"
    }
    lassign $box x1 y1 x2 y2
    set nwell_in [dict get [deep_nwell_steps [grid_round $width]] nwell_in]
    set hole [expr {min($x2 - $x1, $y2 - $y1) + 2 * $nwell_in}]
    if {$hole < $nwell_space - 1e-9} {
        error "pantile: deep_nwell's isolated p-well, [format %g $hole] um across, is under the $nwell_space um n-well spacing (nwell.2a)"
    }
    if {[info exists teeth]} {
        check_teeth deep_nwell $teeth [expr {$x2 - $x1}] [expr {$y2 - $y1}]
        lassign $teeth count first pitch height length
        append name "_k${count}_y[token $first]_p[token $pitch]_s[token $height]_x[token $length]"
    }
    return $name
}

proc pantile::wrapper_name {cell} {
    return "${cell}_wrap"
}

# An NMOS cell in a deep n-well: its body is the isolated ground, beside the well and the substrate
proc pantile::dnwell_wrapper_name {cell} {
    return "${cell}_dnwell_wrap"
}

proc pantile::dnwell_wrapper_ports {ports} {
    return [concat [lrange $ports 0 end-1] avss avdd vsub]
}

# Pattern rows are lists of group numbers, bottom row first; one digit or letter a segment in the name
proc pantile::pattern_token {pattern} {
    set digits 0123456789abcdefghijklmnopqrstuvwxyz
    return [join [lmap row $pattern {join [lmap group $row {string index $digits $group}] ""}] _]
}

# Every group must hold its count of segments, placed so that its centroid is the array's.
# The check is made on doubled pattern coordinates, which are whole numbers.
proc pantile::check_pattern {groups segments pattern} {
    if {![string is integer -strict $groups] || $groups < 2 || $groups > 36} {
        error "pantile: unit_array groups '$groups' must be a whole number from 2 to 36"
    }
    if {![string is integer -strict $segments] || $segments < 1} {
        error "pantile: unit_array segments '$segments' must be a whole number of at least 1"
    }
    set rows [llength $pattern]
    if {$rows < 1} {
        error "pantile: unit_array pattern is empty"
    }
    set columns [llength [lindex $pattern 0]]
    set count [dict create]
    set offset [dict create]
    for {set group 0} {$group < $groups} {incr group} {
        dict set count $group 0
        dict set offset $group {0 0}
    }
    set row_index 0
    foreach row $pattern {
        if {[llength $row] != $columns} {
            error "pantile: unit_array pattern row [expr {$row_index + 1}] has [llength $row] segments, the first has $columns"
        }
        set column_index 0
        foreach group $row {
            if {![string is integer -strict $group] || $group < 0 || $group >= $groups} {
                error "pantile: unit_array pattern entry '$group' is not a group from 0 to [expr {$groups - 1}]"
            }
            dict incr count $group
            lassign [dict get $offset $group] dx dy
            dict set offset $group [list [expr {$dx + 2 * $column_index - ($columns - 1)}] \
                [expr {$dy + 2 * $row_index - ($rows - 1)}]]
            incr column_index
        }
        incr row_index
    }
    dict for {group found} $count {
        if {$found != $segments} {
            error "pantile: unit_array pattern gives group $group $found segments, not $segments"
        }
    }
    dict for {group shift} $offset {
        lassign $shift dx dy
        if {$dx != 0 || $dy != 0} {
            error "pantile: unit_array pattern has no common centroid: group $group sits\
                [format %g [expr {$dx / (2.0 * $segments)}]] columns and [format %g [expr {$dy / (2.0 * $segments)}]] rows off the centre"
        }
    }
}

# Devices in series in a segment, each of length l: 1, or 2 for a length past the kit's models
proc pantile::check_series {what series} {
    if {$series ni {1 2}} {
        error "pantile: $what series '$series' must be 1 or 2"
    }
    return $series
}

proc pantile::array_series {params} {
    if {![dict exists $params series]} {
        return 1
    }
    return [check_series unit_array [dict get $params series]]
}

proc pantile::unit_array_name {params} {
    require $params {groups segments device w l fingers pattern} unit_array {dummy_width dummy_length tracks series}
    set series [array_series $params]
    dict with params {}
    check_pattern $groups $segments $pattern
    set finger_w [check_device "unit_array segment" $device $w $l $fingers]
    if {$series == 2 && $fingers != 1} {
        error "pantile: unit_array series 2 draws each segment as one finger a device, not $fingers"
    }
    set name "unit_array_[device_token $device]_w[token $w]_l[token $l]_f${fingers}_g${groups}_[pattern_token $pattern]"
    if {$series == 2} {
        append name _s2
    }
    lassign [array_compaction $params] dummy_width dummy_length tracks
    if {$dummy_width != $finger_w} {
        append name _dw[token $dummy_width]
    }
    if {$dummy_length != $l} {
        append name _dl[token $dummy_length]
    }
    if {$tracks eq "over"} {
        append name _over
    }
    return $name
}

# Dummy row finger width, dummy column length and drain track place; the defaults draw full-size
# dummies and the tracks between the rows
proc pantile::array_compaction {params} {
    variable min_l
    variable min_finger_w
    set device [dict get $params device]
    set l [dict get $params l]
    set finger_w [expr {double([dict get $params w]) / [dict get $params fingers]}]
    set dummy_width $finger_w
    set dummy_length $l
    set tracks between
    if {[dict exists $params dummy_width]} {
        set dummy_width [dict get $params dummy_width]
    }
    if {[dict exists $params dummy_length]} {
        set dummy_length [dict get $params dummy_length]
    }
    if {[dict exists $params tracks]} {
        set tracks [dict get $params tracks]
    }
    if {![string is double -strict $dummy_width] || $dummy_width < $min_finger_w - 1e-9
            || $dummy_width > $finger_w + 1e-9 || ![on_grid $dummy_width]} {
        error "pantile: unit_array dummy_width '$dummy_width' must lie on the grid from $min_finger_w um to the segment's finger width $finger_w um"
    }
    set lmin [dict get $min_l $device]
    if {![string is double -strict $dummy_length] || $dummy_length < $lmin - 1e-9
            || $dummy_length > $l + 1e-9 || ![on_grid $dummy_length]} {
        error "pantile: unit_array dummy_length '$dummy_length' must lie on the grid from $lmin um to the segment's length $l um"
    }
    if {$tracks ni {between over}} {
        error "pantile: unit_array tracks '$tracks' must be between or over"
    }
    return [list [grid_round $dummy_width] [grid_round $dummy_length] $tracks]
}

# Ports of a generator's cell, which for an array follow its group count
proc pantile::kind_ports {kind params} {
    variable ports
    if {$kind eq "unit_array"} {
        return [unit_array_ports [dict get $params groups]]
    }
    return [dict get $ports $kind]
}

# Group drains first, then the shared gate and source
proc pantile::unit_array_ports {groups} {
    set names {}
    for {set group 0} {$group < $groups} {incr group} {
        lappend names d$group
    }
    return [concat $names g s vsub]
}

# Routes: the metals a signal may run on, each with its width and spacing floor (met2.1, 2, met3.1, 2,
# met4.1, 2), and the pad that a via stack or a plane via needs on a wire
namespace eval pantile {
    variable route_layers {metal2 {0.14 0.14} metal3 {0.3 0.3} metal4 {0.3 0.3}}
    variable route_pad 0.52
    # Device at each end of a wrapped route: model, finger width and length
    variable end_device {nfet_01v8_lvt 0.84 0.35}
    # The plane stops this far along the route from each end, clear of the end's via stack
    variable plane_setback 1.0
}

proc pantile::layer_token {layer} {
    return [string map {metal m} $layer]
}

# Turns a path {x0 y0 x1 y1 ...} into Manhattan segments {dx dy length}; points where the path goes
# straight on are dropped
proc pantile::route_segments {path} {
    if {[llength $path] < 4 || [llength $path] % 2} {
        error "pantile: shielded_route path '$path' must be at least two points {x0 y0 x1 y1 ...} in um"
    }
    foreach value $path {
        if {![string is double -strict $value] || ![on_grid $value]} {
            error "pantile: shielded_route path '$path' must be numbers on the 0.005 um grid"
        }
    }
    set segments {}
    set point 1
    foreach {x1 y1} [lrange $path 0 end-2] {x2 y2} [lrange $path 2 end] {
        if {$x2 eq ""} {
            break
        }
        set dx [expr {$x2 - $x1}]
        set dy [expr {$y2 - $y1}]
        if {abs($dx) > 1e-9 && abs($dy) > 1e-9} {
            error "pantile: shielded_route segment $point of '$path' is not horizontal or vertical"
        }
        set length [expr {abs($dx) + abs($dy)}]
        if {$length < 1e-9} {
            error "pantile: shielded_route segment $point of '$path' has no length"
        }
        set direction [list [expr {$dx > 1e-9 ? 1 : ($dx < -1e-9 ? -1 : 0)}] [expr {$dy > 1e-9 ? 1 : ($dy < -1e-9 ? -1 : 0)}]]
        if {[llength $segments]} {
            lassign [lindex $segments end] last_dx last_dy last_length
            if {[list $last_dx $last_dy] eq $direction} {
                lset segments end 2 [expr {$last_length + $length}]
                incr point
                continue
            }
            if {$last_dx == -[lindex $direction 0] && $last_dy == -[lindex $direction 1]} {
                error "pantile: shielded_route path '$path' turns back on itself at point [expr {$point}]"
            }
        }
        lappend segments [list {*}$direction $length]
        incr point
    }
    return $segments
}

# Half the width that the route takes across its axis, shields included
proc pantile::route_reach {params} {
    set shielded 1
    dict with params {}
    if {!$shielded} {
        return [expr {$width / 2.0}]
    }
    return [expr {$width / 2.0 + $space + $shield_width}]
}

# Every pair of segments that do not meet at a corner must keep their envelopes a spacing apart
proc pantile::check_route_crossing {params segments} {
    variable route_layers
    set shielded 1
    dict with params {}
    set spacing [lindex [dict get $route_layers $layer] 1]
    set reach [expr {[route_reach $params] + $spacing / 2.0}]
    # The end caps reach past the path's ends
    variable route_pad
    set cap [expr {$route_pad / 2.0 + ($shielded ? $space + $shield_width : 0)}]
    set x [lindex $path 0]
    set y [lindex $path 1]
    set boxes {}
    set last [expr {[llength $segments] - 1}]
    set index 0
    foreach segment $segments {
        lassign $segment dx dy length
        if {$index == 0} {
            set x [expr {$x - $dx * $cap}]
            set y [expr {$y - $dy * $cap}]
            set length [expr {$length + $cap}]
        }
        if {$index == $last} {
            set length [expr {$length + $cap}]
        }
        incr index
        set x2 [expr {$x + $dx * $length}]
        set y2 [expr {$y + $dy * $length}]
        lappend boxes [list [expr {min($x, $x2) - $reach}] [expr {min($y, $y2) - $reach}] \
            [expr {max($x, $x2) + $reach}] [expr {max($y, $y2) + $reach}]]
        set x $x2
        set y $y2
    }
    for {set first 0} {$first < [llength $boxes]} {incr first} {
        for {set second [expr {$first + 2}]} {$second < [llength $boxes]} {incr second} {
            lassign [lindex $boxes $first] a1 b1 a2 b2
            lassign [lindex $boxes $second] c1 d1 c2 d2
            if {$a1 < $c2 - 1e-9 && $c1 < $a2 - 1e-9 && $b1 < $d2 - 1e-9 && $d1 < $b2 - 1e-9} {
                error "pantile: shielded_route path '$path' runs into itself: segments [expr {$first + 1}] and [expr {$second + 1}] come within [format %g $spacing] um"
            }
        }
    }
}

proc pantile::shielded_route_name {params} {
    variable route_layers
    variable route_pad
    require $params {path layer width space shield_width plane} shielded_route {shielded net shield_net}
    set shielded 1
    set net sig
    set shield_net shield
    dict with params {}
    foreach name [list $net $shield_net] {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name] || $name eq "vsub"} {
            error "pantile: shielded_route net '$name' must be a plain net name other than vsub"
        }
    }
    if {$net eq $shield_net} {
        error "pantile: shielded_route signal and shield are both on net '$net'"
    }
    if {![dict exists $route_layers $layer]} {
        error "pantile: shielded_route layer '$layer' is unknown (use one of: [dict keys $route_layers])"
    }
    lassign [dict get $route_layers $layer] min_width min_space
    foreach {key value} [list width $width space $space shield_width $shield_width] {
        if {![string is double -strict $value] || ![on_grid $value]} {
            error "pantile: shielded_route $key '$value' must be a number on the 0.005 um grid"
        }
    }
    if {$width < $min_width - 1e-9} {
        error "pantile: shielded_route width $width um is under the $min_width um floor of $layer"
    }
    if {$shielded ni {0 1} || $plane ni {0 1}} {
        error "pantile: shielded_route shielded '$shielded' and plane '$plane' must be 0 or 1"
    }
    if {$plane && !$shielded} {
        error "pantile: shielded_route plane needs the shields, which carry its vias"
    }
    set pad_overhang [expr {max($route_pad - $width, 0) / 2.0}]
    if {$shielded} {
        if {$space - $pad_overhang < $min_space - 1e-9} {
            error "pantile: shielded_route space $space um leaves the end via pad under the $min_space um spacing of $layer"
        }
        if {$shield_width < $route_pad - 1e-9} {
            error "pantile: shielded_route shield width $shield_width um is under the $route_pad um pad of a via"
        }
    }
    set segments [route_segments $path]
    check_route_crossing $params $segments
    variable plane_setback
    if {$plane} {
        foreach end [list [lindex $segments 0] [lindex $segments end]] {
            if {[lindex $end 2] < 2 * $plane_setback - 1e-9} {
                error "pantile: shielded_route plane needs end segments of at least [expr {2 * $plane_setback}] um"
            }
        }
    }

    set moves ""
    foreach segment $segments {
        lassign $segment dx dy length
        append moves [dict get {1,0 e -1,0 w 0,1 n 0,-1 s} $dx,$dy][token $length]
    }
    set name "[expr {$shielded ? "shielded" : "bare"}]_route_[layer_token $layer]_w[token $width]"
    if {$shielded} {
        append name "_s[token $space]_t[token $shield_width]"
    }
    append name "_$moves"
    if {$plane} {
        append name _plane
    }
    if {$net ne "sig"} {
        append name "_n$net"
    }
    if {$shielded && $shield_net ne "shield"} {
        append name "_g$shield_net"
    }
    return $name
}

# Ports of a route's wrapper: the signal, the shield if drawn, the aggressors of a coupling cell
proc pantile::route_ports {params {coupling 0}} {
    set ports [list [expr {[dict exists $params net] ? [dict get $params net] : "sig"}]]
    if {![dict exists $params shielded] || [dict get $params shielded]} {
        lappend ports [expr {[dict exists $params shield_net] ? [dict get $params shield_net] : "shield"}]
    }
    if {$coupling} {
        lappend ports side cross
    }
    return [lappend ports vsub]
}

proc pantile::route_coupling_name {params} {
    variable route_layers
    require $params {layer length width space shield_width shielded gap aggressor_width} route_coupling ring_width
    dict with params {}
    set route [shielded_route_name [dict create path [list 0 0 $length 0] layer $layer width $width \
        space $space shield_width $shield_width plane 0 shielded $shielded]]
    lassign [dict get $route_layers $layer] min_width min_space
    set least [expr {$shielded ? $space + $shield_width + $min_space : $min_space}]
    if {$gap < $least - 1e-9} {
        error "pantile: route_coupling gap $gap um leaves the aggressor within $min_space um of the route"
    }
    if {$aggressor_width < $min_width - 1e-9} {
        error "pantile: route_coupling aggressor width $aggressor_width um is under the $min_width um floor of $layer"
    }
    return "${route}_g[token $gap]_a[token $aggressor_width]_coupling"
}
