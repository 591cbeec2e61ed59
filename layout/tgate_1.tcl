source [file join [file dirname [info script]] tgate.tcl]
tgate tgate_1 1
quit -noprompt
