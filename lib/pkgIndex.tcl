package ifneeded aitbias 0.1 [list source [file join $dir aitbias.tcl]]
