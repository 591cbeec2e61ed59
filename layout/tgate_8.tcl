source [file join [file dirname [info script]] tgate.tcl]
tgate tgate_8 8
quit -noprompt
