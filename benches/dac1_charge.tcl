# charge that each dac1 unit delivers in one phi2, and the sampling capacitance that the input sees, mismatch
# off, for the behavioural model. Each side's
# feedback capacitor is read late in every phi1, so that a clock's step is the charge that reached its
# summing node. The thermometer turns one bit a clock, which changes the step by twice that bit's charge,
# and an ideal current source adds a known charge in one phi2 to scale the steps. The capacitance between
# summing node and output, wiring included, cancels. A charge counts positive into sp and out of sn, as a
# high bit delivers it.
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib spice.tcl]

set vdd [spice::env SIGNOFF_VDD]
set period $spice::period
set reset_clocks 8
set known_charge 160e-15
set known_width 160e-9
set known_delay 30e-9
# differential input step, sampled in one phi1
set input_step 0.2
# the feedback capacitor is read this long before phi2 begins, when phi1 has settled and no switch
# touches the summing node
set lead 10e-9

proc window {first count} {
    set bits [lrepeat 7 0]
    for {set i 0} {$i < $count} {incr i} { lset bits [expr {($first + $i) % 7}] 1 }
    return $bits
}

# warm-up clocks at codes 3 and 4 by turns, while the common mode of the summing nodes settles after the
# reset, because a drift that is not linear would stay in the turns of the bits. Then a window of four
# bits and three by turns moves round until every bit has turned on and off alone. The known charge acts
# as a fourth bit in the middle of three clocks at code 3, so that v1 steps up and down by one level in
# every clock.
set patterns [lmap count {3 4 3 4 3 4 3 4 3 4 3 4 3} { window 0 $count }]
set warm_up [llength $patterns]
set injected [lrepeat $warm_up 0]
for {set k 0} {$k <= 14} {incr k} {
    set bits [window [expr {($k + 1) / 2}] [expr {4 - $k % 2}]]
    lappend patterns $bits
    lappend injected 0
    if {$k == 7} {
        lappend patterns $bits $bits
        lappend injected 1 0
    }
}
# the input step in the middle of three clocks at the last pattern, which turns no bit
set last [lindex $patterns end]
lappend patterns $last $last $last
lappend injected 0 0 0
set sampled [concat [lrepeat [expr {[llength $patterns] - 2}] 0] 1 0]
set clocks [llength $patterns]
set release [spice::release $reset_clocks]
set stop [expr {($reset_clocks + $clocks + 0.5) * $period + 100e-9}]

# thermometer, changed early in phi1
set thermometer {}
for {set bit 0} {$bit < 7} {incr bit} {
    set level [expr {[lindex $patterns 0 $bit] * $vdd}]
    set points [list 0 $level]
    for {set j 1} {$j < $clocks} {incr j} {
        set next [expr {[lindex $patterns $j $bit] * $vdd}]
        if {$next == $level} continue
        set t [expr {($reset_clocks + $j + 0.2) * $period}]
        lappend points [format %.10e $t] $level [format %.10e [expr {$t + 1e-9}]] $next
        set level $next
    }
    lappend thermometer "vt$bit t${bit}_src 0 pwl([join $points])" "rt$bit t${bit}_src t$bit 100"
    lappend thermometer "xd$bit t$bit p2 selp$bit selpb$bit seln$bit selnb$bit vdd 0 dacdrv"
}

# known charge, into sp and out of sn
set current [expr {$known_charge / $known_width}]
set points {0 0}
foreach j [lsearch -all $injected 1] {
    set t [expr {($reset_clocks + $j + 0.5) * $period + $known_delay}]
    foreach {offset level} [list 0 0 1e-9 $current [expr {$known_width - 1e-9}] $current $known_width 0] {
        lappend points [format %.10e [expr {$t + $offset}]] $level
    }
}
set injection [list "iknownp 0 xi1.sp pwl([join $points])" "iknownn xi1.sn 0 pwl([join $points])"]

# input, raised in the phi2 before its clock and lowered in the phi2 of its clock, while the sampling
# switches are open
set j [lsearch $sampled 1]
set input [spice::input [list 0 0 [expr {($reset_clocks + $j - 0.3) * $period}] $input_step \
    [expr {($reset_clocks + $j + 0.7) * $period}] 0]]

# integ2 is held in reset, where it loads v1 as in operation with its summing nodes at vcm, because over
# the run it would integrate its way to the rails
set load [list "vrs2 rs2 0 $vdd" "vrsb2 rsb2 0 0" \
    "xi2 v1p v1n v2p v2n vcm vrefp vrefn ib2 p1 p1b p1e p1eb p2 p2b c1 c1b c2 c2b rs2 rsb2" \
    "+ selp0 selpb0 seln0 selnb0 selp1 selpb1 seln1 selnb1 selp2 selpb2 seln2 selnb2 selp3 selpb3 seln3 selnb3" \
    "+ selp4 selpb4 seln4 selnb4 selp5 selpb5 seln5 selnb5 selp6 selpb6 seln6 selnb6 vdd 0 integ2"]

set probes {v(p2) v(xi1.sp) v(xi1.sn) v(v1p) v(v1n)}
set deck [join [list "dac1 charge bench" [spice::preamble {integ2}] ".param MC_MM_SWITCH=0" \
    "vdd vdd 0 $vdd" [spice::references] [spice::clock $vdd] [spice::reset $vdd $release] $input \
    "xbias ib1 ib2 ib3 vdd 0 bias" \
    "xclk clk rst ib3 p1 p1b p1e p1eb p2 p2b strb rs rsb dclk c1 c1b c2 c2b vdd 0 clockgen" \
    {*}$thermometer \
    "xi1 vinp vinn v1p v1n vcm vrefp vrefn ib1 p1 p1b p1e p1eb p2 p2b c1 c1b c2 c2b rs rsb" \
    "+ selp0 selpb0 seln0 selnb0 selp1 selpb1 seln1 selnb1 selp2 selpb2 seln2 selnb2 selp3 selpb3 seln3 selnb3" \
    "+ selp4 selpb4 seln4 selnb4 selp5 selpb5 seln5 selnb5 selp6 selpb6 seln6 selnb6 vdd 0 integ1" \
    {*}$load {*}$injection [spice::options] \
    .control "save [join $probes]" "tran 0.5n $stop 0 2n" \
    "set wr_singlescale" "set wr_vecnames" "wrdata charge.txt [join $probes]" .endc .end] \n]
spice::run dac1_charge $deck

set table [measure::read_table [file join [spice::env SIGNOFF_DIR] charge.txt]]
set times [measure::column $table time]
# feedback capacitors before each phi2
set rises [measure::crossings $times [measure::column $table v(p2)] [expr {$vdd / 2.0}] rise]
foreach side {p n} {
    set across($side) [lmap top [measure::column $table v(xi1.s$side)] out [measure::column $table v(v1$side)] {
        expr {$top - $out}
    }]
    set levels($side) {}
}
for {set j 0} {$j <= $clocks} {incr j} {
    set start [expr {($reset_clocks + $j) * $period}]
    set rise [measure::first_after $rises [expr {$start + 0.25 * $period}]]
    if {$rise eq {} || $rise > $start + 0.75 * $period} {
        error "dac1_charge: no phi2 in clock [expr {$reset_clocks + $j}]"
    }
    foreach side {p n} {
        lappend levels($side) [measure::value_at $times $across($side) [expr {$rise - $lead}]]
    }
}

# steps of the clocks after the warm-up
set charges {}
foreach side {p n} {
    set steps {}
    for {set j $warm_up} {$j < $clocks} {incr j} {
        lappend steps [expr {[lindex $levels($side) $j+1] - [lindex $levels($side) $j]}]
    }
    set clocked [list $steps [lrange $patterns $warm_up end] [lrange $injected $warm_up end]]
    set response($side) [measure::known_step {*}$clocked]
    set from_input($side) [measure::known_step $steps [lrange $patterns $warm_up end] [lrange $sampled $warm_up end]]
    set q($side) [measure::bit_charges {*}$clocked $known_charge]
    lappend charges {*}$q($side)
}
lassign [measure::spread_pct $charges] unit spread

foreach side {p n} {
    for {set bit 0} {$bit < 7} {incr bit} {
        puts "q$side${bit}_fc = [format %.3f [expr {1e15 * [lindex $q($side) $bit]}]]"
    }
}
puts "unit_fc = [format %.3f [expr {1e15 * $unit}]]"
puts "spread_pct = [format %.4f $spread]"
# differential feedback capacitance, wiring across it included, as the known charge sees it
puts "cf_ff = [format %.1f [expr {2e15 * $known_charge / ($response(p) - $response(n))}]]"
# sampling capacitance of one side, wiring included, as the input charge sees it; the input moves
# each side by half the step, against the sense of a high bit
set cs [expr {-2.0 * $known_charge * ($from_input(p) - $from_input(n)) / (($response(p) - $response(n)) * $input_step)}]
if {$cs <= 0} {
    error "dac1_charge: the input step moves v1 with a high bit, not against it"
}
puts "cs_ff = [format %.1f [expr {1e15 * $cs}]]"
