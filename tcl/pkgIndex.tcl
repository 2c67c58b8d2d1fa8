package ifneeded lucidring 0.1 [list source [file join $dir lucidring.tcl]]
