package ifneeded belstack 0.1 [list source [file join $dir belstack.tcl]]
