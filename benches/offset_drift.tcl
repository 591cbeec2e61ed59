# reads drift_0.txt and drift_5.txt of offset_drift.sp and prints the drift per clock that 5 mV of
# amplifier offset adds, divided by the offset: the charge gain (Cs1 + Cdac1)/Cf1 = 2 Cs1/Cf1 = 1
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]

set vdd $env(SIGNOFF_VDD)
set offset 0.005
set release 12.8e-6

proc drift {name} {
    global vdd release
    set table [measure::read_table [file join $::env(SIGNOFF_DIR) $name]]
    set times [measure::column $table time]
    set v1 [lmap p [measure::column $table v(v1p)] n [measure::column $table v(v1n)] {expr {$p - $n}}]
    set ends {}
    foreach fall [measure::crossings $times [measure::column $table v(p2)] [expr {$vdd / 2.0}] fall] {
        if {$fall > $release} { lappend ends [measure::value_at $times $v1 [expr {$fall - 10e-9}]] }
    }
    if {[llength $ends] < 3} {
        error "offset_drift: $name has [llength $ends] phi2 after release, expected at least three"
    }
    return [measure::mean_step $ends]
}

set nominal [drift drift_0.txt]
set shifted [drift drift_5.txt]
puts "drift_mv = [format %.3f [expr {1e3 * $nominal}]]"
puts "drift_offset_mv = [format %.3f [expr {1e3 * $shifted}]]"
puts "offset_gain = [format %.4f [expr {abs($shifted - $nominal) / $offset}]]"
