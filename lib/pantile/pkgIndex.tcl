package ifneeded pantile 0.1 [list source [file join $dir pantile.tcl]]
