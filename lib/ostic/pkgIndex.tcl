package ifneeded ostic 0.1 [list source [file join $dir ostic.tcl]]
