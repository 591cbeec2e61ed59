source [file join [file dirname [info script]] tgate.tcl]
tgate tgate_2 2
quit -noprompt
