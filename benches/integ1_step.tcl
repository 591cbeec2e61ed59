# reads step.txt written by integ1_step.sp and prints the settling figures
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]

set vdd $env(SIGNOFF_VDD)
set table [measure::read_table [file join $env(SIGNOFF_DIR) step.txt]]
set times [measure::column $table time]
set v1 {}
foreach p [measure::column $table v(v1p)] n [measure::column $table v(v1n)] {
    lappend v1 [expr {$p - $n}]
}
set phase2 [measure::column $table v(p2)]
set rises [measure::crossings $times $phase2 [expr {$vdd / 2.0}] rise]
set falls [measure::crossings $times $phase2 [expr {$vdd / 2.0}] fall]

# first phi2 after reset release, then the hold through the next phi1
if {[llength $rises] < 2} {
    error "integ1_step: expected two phi2 pulses after reset, found [llength $rises]"
}
set start [lindex $rises 0]
set stop {}
foreach fall $falls {
    if {$fall > $start} { set stop $fall; break }
}
if {$stop eq {} || $stop > [lindex $rises 1]} {
    error "integ1_step: no end to the first phi2"
}

# the final value is taken 10 ns before phi2 falls, ahead of the switches' own charge injection
set stop [expr {$stop - 10e-9}]
set before [measure::value_at $times $v1 $start]
set after [measure::value_at $times $v1 $stop]
set step [expr {$after - $before}]
if {abs($step - 0.25) > 0.05} {
    error "integ1_step: step of [format %.4f $step] V, expected 0.25 V"
}
set shifted {}
foreach v $v1 { lappend shifted [expr {$v - $before}] }
set settle [measure::settle_time $times $shifted $start $stop 1e-3]
# hold error through phi1, from the final value to 5 ns before p1e opens the sampling switches
set hold_end {}
foreach fall [measure::crossings $times [measure::column $table v(p1e)] [expr {$vdd / 2.0}] fall] {
    if {$fall > $stop} { set hold_end [expr {$fall - 5e-9}]; break }
}
if {$hold_end eq {} || $hold_end > [lindex $rises 1]} {
    error "integ1_step: no phi1 after the first phi2"
}
set droop [expr {[measure::value_at $times $v1 $hold_end] - $after}]

puts "settle_ns = [format %.1f [expr {$settle * 1e9}]]"
puts "step_mv = [format %.2f [expr {$step * 1e3}]]"
puts "droop_uv = [format %.2f [expr {$droop * 1e6}]]"
