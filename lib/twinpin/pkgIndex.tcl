package ifneeded twinpin 0.1 [list source [file join $dir twinpin.tcl]]
