# Concrete schematics and LVS netlists of every swept variant

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib pantile names.tcl]
source [file join $root lib pantile sweep.tcl]

set template_dir [file join $root xschem]
set rcfile [file join $template_dir xschemrc]
set sch_dir [file join $root build sch]
set netlist_dir [file join $root build netlist]
# PANTILE_NETLIST, from the project's root, takes the schematics to a sch folder beside it
if {[info exists env(PANTILE_NETLIST)] && $env(PANTILE_NETLIST) ne ""} {
    set netlist_dir [file normalize [file join $root $env(PANTILE_NETLIST)]]
    set sch_dir [file join [file dirname $netlist_dir] sch]
}

proc number {value} {
    return [format %.10g $value]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Fills the ${name} placeholders of a template schematic
proc fill {template values} {
    set mapping {}
    dict for {key value} $values {
        lappend mapping "\${$key}" $value
    }
    set text [string map $mapping [read_text $template]]
    if {[regexp {\$\{[A-Za-z_]+\}} $text placeholder]} {
        error "export: $placeholder left unfilled in [file tail $template]"
    }
    return $text
}

# Cell schematic, its symbol and, when asked, the wrapper around it
proc write_cell {kind cell values wrapped} {
    global template_dir sch_dir
    write_text [file join $sch_dir $cell.sch] [fill [file join $template_dir $kind.sch] $values]
    file copy -force [file join $template_dir $kind.sym] [file join $sch_dir $cell.sym]
    if {!$wrapped} {
        return [file join $sch_dir $cell.sch]
    }

    # xschem looks symbols up on its library path only, so the wrapper names the cell by full path
    set wrapper [pantile::wrapper_name $cell]
    set text [fill [file join $template_dir ${kind}_wrap.sch] [dict create cell [file join $sch_dir $cell]]]
    write_text [file join $sch_dir $wrapper.sch] $text
    return [file join $sch_dir $wrapper.sch]
}

# Template values of one kit device, {device w l fingers}, for the role's placeholders
proc device_values {role entry} {
    return [dict create ${role}_device [dict get $entry device] ${role}_w [number [dict get $entry w]] \
        ${role}_l [number [dict get $entry l]] ${role}_fingers [dict get $entry fingers]]
}

# The driver's rings add no port, so its wrapper only places the cell
proc write_driver_wrapper {cell} {
    global sch_dir sch_header
    set text $sch_header
    append text "C {[file join $sch_dir $cell].sym} 200 0 0 0 {name=x1}\n"
    foreach {port x y flip} {t 110 0 0 q 290 -20 1 qb 290 20 1 dvdd 200 -70 1 dvss 200 70 1} {
        append text "C {lab_pin.sym} $x $y 0 $flip {name=l_$port sig_type=std_logic lab=$port}\n"
    }
    set y -80
    foreach {port direction} {t ipin q opin qb opin dvdd iopin dvss iopin} {
        append text "C {$direction.sym} -40 $y 0 0 {name=p_$port lab=$port}\n"
        incr y 30
    }
    set path [file join $sch_dir [pantile::wrapper_name $cell].sch]
    write_text $path $text
    return $path
}

# The deep n-well wrapper is the plain one with the body on avss, and the n-well ring and substrate
# as pins of their own that no device touches
proc write_dnwell_wrapper {kind cell ports} {
    global template_dir sch_dir
    if {$kind eq "unit_array"} {
        set text [unit_array_wrapper [file join $sch_dir $cell] $ports]
    } else {
        set text [fill [file join $template_dir ${kind}_wrap.sch] [dict create cell [file join $sch_dir $cell]]]
    }
    set text [string map {lab=vsub\} lab=avss\}} $text]
    set places {}
    foreach {line place} [regexp -all -inline -line {^C \{i\w*pin\.sym\} -40 (-?\d+)} $text] {
        lappend places $place
    }
    set y [expr {[lindex [lsort -integer $places] end] + 30}]
    foreach pin {avdd vsub} {
        append text "C {iopin.sym} -40 $y 0 0 {name=p_$pin lab=$pin}\n"
        incr y 30
    }
    set wrapper [pantile::dnwell_wrapper_name $cell]
    write_text [file join $sch_dir $wrapper.sch] $text
    return [file join $sch_dir $wrapper.sch]
}

# Array schematics are drawn here, since their pins and devices follow the group count and pattern
set sch_header "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

proc pin_direction {port} {
    return [expr {$port eq "g" ? "ipin" : "iopin"}]
}

proc port_pins {ports} {
    set text ""
    set y -80
    foreach port $ports {
        append text "C {[pin_direction $port].sym} -40 $y 0 0 {name=p_$port lab=$port}\n"
        incr y 30
    }
    return $text
}

# Symbol pin positions: drains along the top, g left, s bottom, vsub right
proc array_pin_places {ports} {
    set drains [lrange $ports 0 end-3]
    set half [expr {max(60, 10 * [llength $drains] + 10)}]
    set places [dict create g [list [expr {-$half - 20}] 0] s {0 70} vsub [list [expr {$half + 20}] 0]]
    set x [expr {-10 * ([llength $drains] - 1)}]
    foreach port $drains {
        dict set places $port [list $x -70]
        incr x 20
    }
    return [list $half $places]
}

proc unit_array_symbol {ports} {
    lassign [array_pin_places $ports] half places
    set text "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append text "L 4 -$half -50 $half -50 {}\nL 4 $half -50 $half 50 {}\nL 4 $half 50 -$half 50 {}\nL 4 -$half 50 -$half -50 {}\n"
    foreach port $ports {
        lassign [dict get $places $port] x y
        set direction [expr {$port eq "g" ? "in" : "inout"}]
        switch -- $port {
            g {append text "L 4 $x 0 -$half 0 {}\n"}
            vsub {append text "L 4 $half 0 $x 0 {}\n"}
            s {append text "L 4 0 50 0 70 {}\n"}
            default {append text "L 4 $x -70 $x -50 {}\n"}
        }
        append text "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=$direction}\n"
        append text "T {$port} [expr {$x + 3}] [expr {$y + ($y < 0 ? 5 : -15)}] 0 0 0.15 0.15 {}\n"
    }
    append text "T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}\nT {@name} [expr {$half + 5}] -65 0 0 0.2 0.2 {}\n"
    return $text
}

# One kit device a segment and a dummy, each with a net label on every pin
proc array_device {name x y model w l fingers drain gate source {body vsub}} {
    set text "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name\nW=$w\nL=$l\nnf=$fingers\nmult=1\n"
    append text "ad=0 pd=0 as=0 ps=0\nnrd=0 nrs=0\nsa=0 sb=0 sd=0\nmodel=$model\nspiceprefix=X\n}\n"
    foreach {net dx dy flip} [list $drain 20 -30 1 $gate -20 0 0 $source 20 30 1 $body 20 0 1] {
        append text "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l_${name}_[incr ::label_count] sig_type=std_logic lab=$net}\n"
    }
    return $text
}

proc unit_array_schematic {params ports} {
    global sch_header
    lassign [pantile::array_compaction $params] dummy_width dummy_length
    set series [pantile::array_series $params]
    dict with params {}
    set text $sch_header
    set rows [llength $pattern]
    set columns [llength [lindex $pattern 0]]
    set w [number $w]
    set l [number $l]
    set count [dict create]
    set row_index 0
    foreach row $pattern {
        set column_index 0
        foreach group $row {
            dict incr count $group
            set name "Md${group}_[dict get $count $group]"
            set x [expr {200 * $column_index}]
            set y [expr {150 * $row_index}]
            if {$series == 2} {
                # Drain device over source device, through the segment's own inner net
                set inner "mid${group}_[dict get $count $group]"
                append text [array_device ${name}_top $x $y $device $w $l $fingers d$group g $inner]
                append text [array_device ${name}_bottom [expr {$x + 100}] $y $device $w $l $fingers $inner g s]
            } else {
                append text [array_device $name $x $y $device $w $l $fingers d$group g s]
            }
            incr column_index
        }
        incr row_index
    }

    # Dummy rows at top and bottom, dummy columns at the sides, the corners cut down both ways.
    # A dummy in series is drawn as the fingers of one device, all on s, so it is one device here.
    set dummy_sizes {}
    for {set row 0} {$row < $rows + 2} {incr row} {
        for {set column 0} {$column < $columns + 2} {incr column} {
            set edge_row [expr {$row == 0 || $row == $rows + 1}]
            set edge_column [expr {$column == 0 || $column == $columns + 1}]
            if {!$edge_row && !$edge_column} {
                continue
            }
            set dummy_w [expr {$edge_row ? $dummy_width * $fingers * $series : $w * $series}]
            set dummy_l [expr {$edge_column ? $dummy_length : $l}]
            lappend dummy_sizes [list [number $dummy_w] [number $dummy_l]]
        }
    }
    set dummy 0
    foreach size $dummy_sizes {
        lassign $size dummy_w dummy_l
        incr dummy
        append text [array_device "Mdummy_$dummy" [expr {200 * ($dummy - 1)}] [expr {150 * ($rows + 1)}] \
            $device $dummy_w $dummy_l [expr {$fingers * $series}] s s s]
    }
    append text [port_pins $ports]
    return $text
}

proc unit_array_wrapper {cell ports} {
    global sch_header
    lassign [array_pin_places $ports] half places
    set text $sch_header
    append text "C {$cell.sym} 400 0 0 0 {name=x1}\n"
    foreach port $ports {
        lassign [dict get $places $port] x y
        set flip [expr {$x < 0 ? 0 : 1}]
        append text "C {lab_pin.sym} [expr {400 + $x}] $y 0 $flip {name=l_$port sig_type=std_logic lab=$port}\n"
    }
    append text [port_pins $ports]
    return $text
}

proc write_unit_array {params} {
    global sch_dir
    set cell [pantile::unit_array_name $params]
    set ports [pantile::unit_array_ports [dict get $params groups]]
    write_text [file join $sch_dir $cell.sch] [unit_array_schematic $params $ports]
    write_text [file join $sch_dir $cell.sym] [unit_array_symbol $ports]
    set wrapper [pantile::wrapper_name $cell]
    write_text [file join $sch_dir $wrapper.sch] [unit_array_wrapper [file join $sch_dir $cell] $ports]
    return [list $cell [file join $sch_dir $wrapper.sch] $ports]
}

# A route wrapper is flat: a diode-connected end device at each end of the signal, the first port
proc write_route_wrapper {cell ports} {
    global sch_dir sch_header
    lassign $pantile::end_device device finger_w l
    set signal [lindex $ports 0]
    set text $sch_header
    foreach name {Mstart Mend} x {0 200} {
        append text [array_device $name $x 0 $device [number $finger_w] [number $l] 1 $signal $signal vsub]
    }
    append text [port_pins $ports]
    write_text [file join $sch_dir $cell.sch] $text
    return [file join $sch_dir $cell.sch]
}

# Every cell named in cells has the top's ports, and every cell in placed the ports listed with it
proc netlist_problem {path top ports cells {placed {}}} {
    if {![file isfile $path] || [file size $path] == 0} {
        return "no netlist written"
    }
    set text [read_text $path]
    if {[string first "IS MISSING" $text] >= 0} {
        return "a symbol was not found"
    }

    # xschem continues a long .subckt line on the next with a +
    regsub -all {\n\+\s*} $text " " text
    foreach cell $cells {
        dict set placed $cell $ports
    }
    dict for {cell cell_ports} $placed {
        if {![regexp -line "^\\.subckt [string map {. \\.} $cell] (.*)\$" $text -> found]} {
            return "no .subckt $cell"
        }
        if {[string trim $found] ne $cell_ports} {
            return ".subckt $cell has ports '[string trim $found]', not '$cell_ports'"
        }
    }
    if {[regexp -line {^\.end\s*$} $text]} {
        return "netlist ends in a top-level .end"
    }
    return ""
}

# Runs that start together can exit 1 without a netlist, so each run is alone and gets two retries
proc export_netlist {sch top ports cells {placed {}}} {
    global rcfile netlist_dir
    set path [file join $netlist_dir $top.spice]
    for {set attempt 1} {$attempt <= 3} {incr attempt} {
        file delete -force $path
        set status [catch {
            exec xschem -n -s -q -x --rcfile $rcfile \
                --tcl {set undo_type memory; set lvs_netlist 1} \
                -o $netlist_dir -N $top.spice $sch 2>@1
        } output]
        set problem [netlist_problem $path $top $ports $cells $placed]
        if {!$status && $problem eq ""} {
            puts "wrote $path"
            return
        }
        if {$problem eq ""} {
            set problem "xschem failed"
        }
        after 1000
    }
    file delete -force $path
    error "export: $top: $problem\n$output"
}

if {[auto_execok xschem] eq ""} {
    puts stderr "export: xschem is not on PATH"
    exit 1
}

# xschem will not start without its user folder
file mkdir [file join $env(HOME) .xschem]
file mkdir $sch_dir $netlist_dir

set sweep [pantile::sweep]
set failures 0

# Variants dropped from the sweep, such as an old sizing, would otherwise stay behind
set patterns {current_cell_* switch_pair_* unit_array_* ptap_ring_* nwell_ring_* shielded_route_* bare_route_*
    switch_driver* subdac*}

# With the argument subdac, only the sub-DAC and the cells that it places
if {$argv eq "subdac"} {
    set sweep [dict create current_cell {} switch_pair [list [pantile::sized_switch_pair]] \
        shielded_route {} route_coupling {} unit_array [list [pantile::compacted_unit_array]] deep_nwell {} \
        switch_driver [list [pantile::sized_switch_driver]]]
    set patterns {switch_driver* subdac*}
} elseif {$argv ne ""} {
    puts stderr "usage: tclsh xschem/export.tcl ?subdac?"
    exit 1
}
foreach pattern $patterns {
    foreach path [glob -nocomplain -directory $sch_dir $pattern] {
        file delete $path
    }
    foreach path [glob -nocomplain -directory $netlist_dir $pattern.spice] {
        file delete $path
    }
}

# One variant's schematic and netlist; a failure is counted and the others go on
proc export_variant {script} {
    global failures
    if {[catch {uplevel 1 $script} message]} {
        puts stderr $message
        incr failures
    }
}

proc export_wrapped {sch cell ports} {
    set wrapper [pantile::wrapper_name $cell]
    export_netlist $sch $wrapper $ports [list $wrapper $cell]
}

foreach params [dict get $sweep current_cell] {
    export_variant {
        set cell [pantile::current_cell_name $params]
        set kind [pantile::current_cell_kind $params]
        set values [dict create \
            w [number [dict get $params w]] l [number [dict get $params l]] \
            fingers [dict get $params fingers] cascode_device [dict get $params cascode_device] \
            cascode_w [number [dict get $params cascode_w]] cascode_l [number [dict get $params cascode_l]] \
            cascode_fingers [dict get $params cascode_fingers]]
        set sch [write_cell $kind $cell $values 1]
        export_wrapped $sch $cell [dict get $pantile::ports $kind]
    }
}

foreach params [dict get $sweep switch_pair] {
    export_variant {
        set cell [pantile::switch_pair_name $params]
        lassign [pantile::dummy_size $params] dummy_w dummy_fingers
        set values [dict create \
            device [dict get $params device] w [number [dict get $params w]] \
            l [number [dict get $params l]] fingers [dict get $params fingers] \
            dummy_w [number $dummy_w] dummy_fingers $dummy_fingers]
        set sch [write_cell switch_pair $cell $values 1]
        export_wrapped $sch $cell [dict get $pantile::ports switch_pair]
    }
}

foreach params [dict get $sweep shielded_route] {
    export_variant {
        set wrapper [pantile::wrapper_name [pantile::shielded_route_name $params]]
        set ports [pantile::route_ports $params]
        export_netlist [write_route_wrapper $wrapper $ports] $wrapper $ports [list $wrapper]
    }
}

foreach params [dict get $sweep route_coupling] {
    export_variant {
        set cell [pantile::route_coupling_name $params]
        set ports [pantile::route_ports $params 1]
        export_netlist [write_route_wrapper $cell $ports] $cell $ports [list $cell]
    }
}

foreach params [dict get $sweep unit_array] {
    export_variant {
        lassign [write_unit_array $params] cell sch ports
        export_wrapped $sch $cell $ports
    }
}

# After the plain variants, whose cell schematics these wrappers call
foreach {kind params} [dict get $sweep deep_nwell] {
    export_variant {
        set cell [pantile::${kind}_name $params]
        set ports [pantile::kind_ports $kind $params]
        set sch [write_dnwell_wrapper $kind $cell $ports]
        set wrapper [pantile::dnwell_wrapper_name $cell]
        export_netlist $sch $wrapper [pantile::dnwell_wrapper_ports $ports] [list $wrapper]
    }
}

# Swept drivers, each named like its cell; the sub-DAC's own switch_driver comes with the sub-DAC
foreach params [dict get $sweep switch_driver] {
    export_variant {
        set cell [pantile::switch_driver_name $params]
        set ports [dict get $pantile::ports switch_driver]
        set values {}
        dict for {role entry} $params {
            set values [dict merge $values [device_values $role $entry]]
        }
        export_netlist [write_cell switch_driver $cell $values 0] $cell $ports [list $cell]
        export_wrapped [write_driver_wrapper $cell] $cell $ports
    }
}

# The sub-DAC last, since its core places the sized pair and array
export_variant {
    set values [dict create \
        switch_pair [file join $sch_dir [pantile::switch_pair_name [pantile::sized_switch_pair]]] \
        unit_array [file join $sch_dir [pantile::unit_array_name [pantile::compacted_unit_array]]]]
    foreach role {cascode copy mirror bias decouple} {
        set values [dict merge $values [device_values $role [dict get $::sizes $role]]]
    }

    # A copy in series: the template's device on pgate, a second one under it down to avss
    dict set values copy_source avss
    dict set values copy_lower ""
    if {[pantile::sized_series copy] == 2} {
        set copy [dict get $::sizes copy]
        dict set values copy_source copy_mid
        dict set values copy_lower [array_device Mcopy_lower 1200 1200 [dict get $copy device] \
            [number [dict get $copy w]] [number [dict get $copy l]] [dict get $copy fingers] \
            copy_mid iref avss avss]
    }
    set sch [write_cell subdac_core subdac_core $values 0]
    export_netlist $sch subdac_core [dict get $pantile::ports subdac_core] {subdac_core}
}

export_variant {
    set values {}
    foreach role {inverter_n inverter_p pass_n pass_p output_n output_p} {
        set values [dict merge $values [device_values $role [dict get $::sizes driver_$role]]]
    }
    write_cell switch_driver switch_driver $values 0

    set values [dict create driver [file join $sch_dir switch_driver] core [file join $sch_dir subdac_core]]
    set sch [file join $sch_dir subdac.sch]
    write_text $sch [fill [file join $template_dir subdac.sch] $values]
    export_netlist $sch subdac [dict get $pantile::ports subdac] {subdac} \
        [dict create subdac_core [dict get $pantile::ports subdac_core]]
}

if {$failures} {
    puts stderr "export: $failures variant(s) failed"
    exit 1
}
