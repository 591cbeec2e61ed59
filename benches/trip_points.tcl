# reads trips.txt of trip_points.sp and prints each comparator's trip point, its offset from the loaded
# ladder's threshold, and the decisions that contradict it
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]

set vdd $env(SIGNOFF_VDD)
set period 1.5625e-6
set window 80
set stride 82

set table [measure::read_table [file join $env(SIGNOFF_DIR) trips.txt]]
set times [measure::column $table time]
set input [measure::column $table vin]
set strobes [measure::crossings $times [measure::column $table v(strb)] [expr {$vdd / 2.0}] rise]
if {[llength $strobes] < 7 * $stride - 2} {
    error "trip_points: [llength $strobes] strobes, expected [expr {7 * $stride - 2}]"
}
set span [expr {[measure::value_at $times [measure::column $table v(refp)] 1e-6] -
                [measure::value_at $times [measure::column $table v(refn)] 1e-6]}]

# the latch output is read 400 ns after the strobe rises, before the strobe falls
set total 0
for {set i 0} {$i < 7} {incr i} {
    set output [measure::column $table v(t$i)]
    set inputs {}
    set decisions {}
    foreach edge [lrange $strobes [expr {$i * $stride}] [expr {$i * $stride + $window - 1}]] {
        lappend inputs [measure::value_at $times $input $edge]
        lappend decisions [expr {[measure::value_at $times $output [expr {$edge + 400e-9}]] > $vdd / 2.0}]
    }
    lassign [measure::trip_point $inputs $decisions] trip misfits
    set nominal [expr {($i - 3) * 2.0 / 7.0 * $span}]
    puts "trip_mv_$i = [format %.2f [expr {1e3 * $trip}]]"
    puts "offset_mv_$i = [format %.2f [expr {1e3 * ($trip - $nominal)}]]"
    puts "misfits_$i = $misfits"
    incr total $misfits
}
puts "misfits = $total"
