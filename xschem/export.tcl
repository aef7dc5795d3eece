# Concrete schematics and LVS netlists of every swept variant

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib pantile names.tcl]
source [file join $root lib pantile sweep.tcl]

set template_dir [file join $root xschem]
set rcfile [file join $template_dir xschemrc]
set sch_dir [file join $root build sch]
set netlist_dir [file join $root build netlist]
if {[info exists env(PANTILE_NETLIST)] && $env(PANTILE_NETLIST) ne ""} {
    set netlist_dir [file normalize $env(PANTILE_NETLIST)]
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

proc netlist_problem {path top ports cells} {
    if {![file isfile $path] || [file size $path] == 0} {
        return "no netlist written"
    }
    set text [read_text $path]
    if {[string first "IS MISSING" $text] >= 0} {
        return "a symbol was not found"
    }
    foreach cell $cells {
        if {![regexp -line "^\\.subckt [string map {. \\.} $cell] (.*)\$" $text -> found]} {
            return "no .subckt $cell"
        }
        if {[string trim $found] ne $ports} {
            return ".subckt $cell has ports '[string trim $found]', not '$ports'"
        }
    }
    if {[regexp -line {^\.end\s*$} $text]} {
        return "netlist ends in a top-level .end"
    }
    return ""
}

# Runs that start together can exit 1 without a netlist, so each run is alone and gets two retries
proc export_netlist {sch top ports cells} {
    global rcfile netlist_dir
    set path [file join $netlist_dir $top.spice]
    for {set attempt 1} {$attempt <= 3} {incr attempt} {
        file delete -force $path
        set status [catch {
            exec xschem -n -s -q -x --rcfile $rcfile \
                --tcl {set undo_type memory; set lvs_netlist 1} \
                -o $netlist_dir -N $top.spice $sch 2>@1
        } output]
        set problem [netlist_problem $path $top $ports $cells]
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
set patterns {current_cell_n_* switch_pair_* ptap_ring_*}
foreach pattern $patterns {
    foreach path [glob -nocomplain -directory $sch_dir $pattern] {
        file delete $path
    }
    foreach path [glob -nocomplain -directory $netlist_dir $pattern.spice] {
        file delete $path
    }
}

foreach params [dict get $sweep current_cell] {
    set status [catch {
        set cell [pantile::current_cell_name $params]
        set values [dict create \
            w [number [dict get $params w]] l [number [dict get $params l]] \
            fingers [dict get $params fingers] cascode_device [dict get $params cascode_device] \
            cascode_w [number [dict get $params cascode_w]] cascode_l [number [dict get $params cascode_l]] \
            cascode_fingers [dict get $params cascode_fingers]]
        set sch [write_cell current_cell $cell $values 1]
        set ports [dict get $pantile::ports current_cell]
        export_netlist $sch [pantile::wrapper_name $cell] $ports [list [pantile::wrapper_name $cell] $cell]
    } message]
    if {$status} {
        puts stderr $message
        incr failures
    }
}

foreach params [dict get $sweep switch_pair] {
    set status [catch {
        set cell [pantile::switch_pair_name $params]
        lassign [pantile::dummy_size $params] dummy_w dummy_fingers
        set values [dict create \
            device [dict get $params device] w [number [dict get $params w]] \
            l [number [dict get $params l]] fingers [dict get $params fingers] \
            dummy_w [number $dummy_w] dummy_fingers $dummy_fingers]
        set sch [write_cell switch_pair $cell $values 1]
        set ports [dict get $pantile::ports switch_pair]
        export_netlist $sch [pantile::wrapper_name $cell] $ports [list [pantile::wrapper_name $cell] $cell]
    } message]
    if {$status} {
        puts stderr $message
        incr failures
    }
}

if {$failures} {
    puts stderr "export: $failures variant(s) failed"
    exit 1
}
