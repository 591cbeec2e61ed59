# rst held with the clock running, then released with zero input; the first clocks of the hold are
# left out, because the common-mode feedback still converges from the arbitrary initial charge there
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib spice.tcl]

set vdd [spice::env SIGNOFF_VDD]
set period $spice::period
set hold_clocks 24
set judged_clocks 10
set after_clocks 6
set release [spice::release $hold_clocks]
set stop [expr {$release + ($after_clocks + 0.5) * $period}]
set probes {v(dclk) v(xdut.strb) v(xdut.p2) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) i(vdd)}
set bits {v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)}

set body [join [list "vdd vdd 0 $vdd" [spice::reset $vdd $release] [spice::zero_input]] \n]
set control [join [list "save [join [concat $probes $bits]]" "tran 1n $stop 0 5n" \
    "set wr_singlescale" "set wr_vecnames" "wrdata hold.txt [join [concat $probes $bits]]"] \n]
spice::run reset_hold [spice::modulator "reset hold bench" $vdd $stop $body $control]

set table [measure::read_table [file join [spice::env SIGNOFF_DIR] hold.txt]]
set times [measure::column $table time]
proc differential {table name} {
    lmap p [measure::column $table v(xdut.${name}p)] n [measure::column $table v(xdut.${name}n)] {expr {$p - $n}}
}
set v1 [differential $table v1]
set v2 [differential $table v2]
set idd [lmap i [measure::column $table i(vdd)] {expr {-$i}}]

# supply current clock by clock over the last clocks of the hold
set averages {}
for {set k [expr {$hold_clocks - $judged_clocks}]} {$k < $hold_clocks} {incr k} {
    lappend averages [measure::average $times $idd [expr {$k * $period}] [expr {($k + 1) * $period}]]
}
set mean [expr {[tcl::mathop::+ {*}$averages] / [llength $averages]}]
set spread [expr {100.0 * ([tcl::mathfunc::max {*}$averages] - [tcl::mathfunc::min {*}$averages]) / $mean}]

set first_p2 {}
foreach t [measure::crossings $times [measure::column $table v(xdut.p2)] [expr {$vdd / 2.0}] rise] {
    if {$t > $release} { set first_p2 $t; break }
}
if {$first_p2 eq {}} {
    error "reset_hold: no phi2 after release"
}

# v2 movement in the 20 ns before each strobe after release, up to where the strobe leaves its low rail
# (10% of vdd), and apart from it the comparators' own kick between that point and mid-swing. The kick
# begins within the strobe's edge, so a window ending at mid-swing counts it as ringing.
set strobe [measure::column $table v(xdut.strb)]
set starts {}
set middles {}
foreach start [measure::crossings $times $strobe [expr {$vdd / 10.0}] rise] \
    middle [measure::crossings $times $strobe [expr {$vdd / 2.0}] rise] {
    if {$start eq {} || $middle eq {}} {
        error "reset_hold: the strobe's edges leave the rail and reach mid-swing unequally often"
    }
    if {$start < $release} continue
    lappend starts $start
    lappend middles $middle
}
lassign [measure::edge_movements $times $v2 $starts $middles 20e-9] ring kick

set codes [measure::sample_codes $table v(dclk) $bits 100e-9 $vdd]
puts "idd_hold_ua = [format %.2f [expr {$mean * 1e6}]]"
puts "idd_spread_pct = [format %.3f $spread]"
puts "v2_release_mv = [format %.3f [expr {1e3 * [measure::value_at $times $v2 $release]}]]"
# v1 as phi1 holds it, 50 ns before the first phi2: ahead of p1e and of the sampling switches' kick at any corner
puts "v1_first_phi2_mv = [format %.3f [expr {1e3 * [measure::value_at $times $v1 [expr {$first_p2 - 50e-9}]]}]]"
puts "v2_ring_mv = [format %.3f [expr {1e3 * $ring}]]"
puts "v2_kick_mv = [format %.3f [expr {1e3 * $kick}]]"
puts "codes after release: [lrange $codes end-[expr {$after_clocks - 1}] end]"
