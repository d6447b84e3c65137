package ifneeded leyden 0.1 [list source [file join $dir leyden.tcl]]
