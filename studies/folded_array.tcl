# The sized array folded to four columns and eight rows, for the resize's floorplan estimate; run in
# Magic from an empty folder as make layouts does, with PANTILE_SIZES naming the candidate and
# PANTILE_GDS the output folder
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib pantile]
package require pantile
source [file join $root lib pantile sweep.tcl]

set gds_dir [file join $root build gds]
if {[info exists env(PANTILE_GDS)] && $env(PANTILE_GDS) ne ""} {
    set gds_dir [file join $root $env(PANTILE_GDS)]
}
file mkdir $gds_dir

# Each group twice in the upper half and mirrored through the centre in the lower half
set params [dict replace [pantile::compacted_unit_array] pattern {
    {0 1 2 3}
    {4 5 6 7}
    {7 6 5 4}
    {3 2 1 0}
    {0 1 2 3}
    {4 5 6 7}
    {7 6 5 4}
    {3 2 1 0}
}]
lassign [pantile::unit_array $params] cell
lassign [pantile::wrap $cell 1.0] wrapper
puts "wrote [pantile::write_gds $wrapper $gds_dir]"
