# Magic layout primitives for sky130A; load inside Magic with the kit's magicrc

package provide pantile 0.1

namespace eval pantile {
    variable library [file dirname [file normalize [info script]]]
}

foreach part {names layout current_cell switch_pair switch_driver unit_array tap_ring deep_nwell shielded_route wrap} {
    source [file join $pantile::library $part.tcl]
}
unset part
