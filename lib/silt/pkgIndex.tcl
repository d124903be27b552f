package ifneeded silt 0.1 [list source [file join $dir silt.tcl]]
