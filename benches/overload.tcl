# recovery from overload: an input beyond full scale drives both integrators into their clip, then the
# input steps back to +0.25 FS and the mean code must return within 2% FS
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib spice.tcl]

set vdd [spice::env SIGNOFF_VDD]
# the loop's corner runs set the wall time of CI, so this bench yields to them
set spice::niceness 19
set period $spice::period
# the overload itself sets the state, so rst is held only briefly
set reset_clocks 2
set overload_clocks 16
set recovery_clocks 16
set mean_clocks 32
# 1.25 FS, 0.5 V a side about the 0.9 V common mode
set overload 2.0
set input_dc 0.4
set bits {v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)}
set probes [concat v(dclk) v(xdut.strb) v(xdut.v2p) v(xdut.v2n) $bits]

set release [spice::release $reset_clocks]
# the input steps back at the start of a phi2, so that the next phi1 samples it whole
set back [expr {$release + ($overload_clocks + 0.4) * $period}]
set stop [expr {$release + ($overload_clocks + $recovery_clocks + $mean_clocks + 0.5) * $period}]

set body [join [list "vdd vdd 0 $vdd" [spice::reset $vdd $release] [spice::input [list 0 $overload $back $input_dc]]] \n]
set control [join [list "save [join $probes]" "tran 1n $stop 0 20n" \
    "set wr_singlescale" "set wr_vecnames" "wrdata overload.txt [join $probes]"] \n]
spice::run overload [spice::modulator "overload bench" $vdd $stop $body $control]

set table [measure::read_table [file join [spice::env SIGNOFF_DIR] overload.txt]]
set times [measure::column $table time]
set codes [measure::sample_codes $table v(dclk) $bits 100e-9 $vdd]
set total [expr {$overload_clocks + $recovery_clocks + $mean_clocks}]
if {[llength $codes] < $total} {
    error "overload: [llength $codes] codes, expected $total"
}
set mean [measure::mean_code $codes [expr {$overload_clocks + $recovery_clocks}] $mean_clocks]

# the largest v2 while overloaded shows how far the loop was driven
set peak 0.0
foreach t $times p [measure::column $table v(xdut.v2p)] n [measure::column $table v(xdut.v2n)] {
    if {$t > $release && $t < $back} {
        set peak [expr {max($peak, $p - $n)}]
    }
}

puts "codes while overloaded: [lrange $codes 0 [expr {$overload_clocks - 1}]]"
puts "codes while recovering: [lrange $codes $overload_clocks [expr {$overload_clocks + $recovery_clocks - 1}]]"
puts "overload_v2_v = [format %.4f $peak]"
puts "mean_code = [format %.4f $mean]"
puts "error_pct_fs = [format %.4f [measure::error_pct_fs $mean $input_dc]]"
