# Draws every swept variant and writes its GDS to build/gds; run by make in Magic
# from a fresh run folder, because Magic reads a CELL.mag it finds in the working folder

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib pantile]
package require pantile
source [file join $root lib pantile sweep.tcl]

# PANTILE_GDS is read from the project's root, since Magic runs in a folder of its own
set gds_dir [file join $root build gds]
if {[info exists env(PANTILE_GDS)] && $env(PANTILE_GDS) ne ""} {
    set gds_dir [file normalize [file join $root $env(PANTILE_GDS)]]
}
file mkdir $gds_dir

# Layouts of variants that left the sweep would otherwise stay behind
foreach pattern {current_cell_* switch_pair_* switch_driver_* unit_array_* ptap_ring_* nwell_ring_* deep_nwell_* shielded_route_* bare_route_* subdac*} {
    foreach path [glob -nocomplain -directory $gds_dir $pattern.gds] {
        file delete $path
    }
}

set sweep [pantile::sweep]
set failures 0

proc build {script} {
    global failures
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "build_layouts: $message"
        incr failures
    }
}

foreach params [dict get $sweep current_cell] ring_width [dict get $sweep current_cell_ring] {
    build {
        lassign [pantile::current_cell $params] cell
        lassign [pantile::wrap $cell $ring_width] wrapper
        puts "wrote [pantile::write_gds $wrapper $gds_dir]"
    }
}

foreach params [dict get $sweep switch_pair] ring_width [dict get $sweep switch_pair_ring] {
    build {
        lassign [pantile::switch_pair $params] cell
        lassign [pantile::wrap $cell $ring_width] wrapper
        puts "wrote [pantile::write_gds $wrapper $gds_dir]"
    }
}

foreach params [dict get $sweep unit_array] ring_width [dict get $sweep unit_array_ring] {
    build {
        lassign [pantile::unit_array $params] cell
        lassign [pantile::wrap $cell $ring_width] wrapper
        puts "wrote [pantile::write_gds $wrapper $gds_dir]"
    }
}

foreach params [dict get $sweep shielded_route] {
    build {
        lassign [pantile::shielded_route $params] cell
        lassign [pantile::wrap_route $cell] wrapper
        puts "wrote [pantile::write_gds $wrapper $gds_dir]"
    }
}

foreach params [dict get $sweep route_coupling] {
    build {
        lassign [pantile::route_coupling $params] cell
        puts "wrote [pantile::write_gds $cell $gds_dir]"
    }
}

foreach {kind params} [dict get $sweep deep_nwell] {
    build {
        lassign [pantile::$kind $params] cell
        lassign [pantile::wrap_deep_nwell $cell] wrapper
        puts "wrote [pantile::write_gds $wrapper $gds_dir]"
    }
}

foreach params [dict get $sweep switch_driver] {
    build {
        lassign [pantile::switch_driver $params] cell
        lassign [pantile::wrap_driver $cell] wrapper
        puts "wrote [pantile::write_gds $wrapper $gds_dir]"
    }
}

# Blocks, from the swept cells above
source [file join $root blocks subdac core.tcl]
source [file join $root blocks subdac subdac.tcl]
build {
    puts "wrote [pantile::write_gds [pantile::subdac_core] $gds_dir]"
}
build {
    puts "wrote [pantile::write_gds [pantile::subdac] $gds_dir]"
}

if {$failures} {
    puts stderr "build_layouts: $failures variant(s) failed"
    exit 1
}
exit 0
