# the whole modulator on transistors against the ideal loop: sndr of a -3 dBFS sine over 0 to 5 kHz
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib spice.tcl]
source [file join $here .. lib parameters.tcl]
source [file join $here .. lib model.tcl]

set vdd [spice::env SIGNOFF_VDD]
set period $spice::period
set reset_clocks 13
set settle_clocks 16
# a short trial: SPECTRUM_CLOCKS=N records N clocks of the sine, and below 640 the band holds no noise bin
set sine_clocks 1024
if {[info exists env(SPECTRUM_CLOCKS)]} {
    set sine_clocks $env(SPECTRUM_CLOCKS)
    if {![string is integer -strict $sine_clocks] || $sine_clocks < 1} {
        error "spectrum: SPECTRUM_CLOCKS is '$sine_clocks', not a number of clocks"
    }
}
# two whole periods in the record put the tone on bin 2, 1250 Hz for 1024 clocks
set periods 2
set sine_peak [expr {0.8 * 10 ** (-3 / 20.0)}]
set frequency [expr {$periods / ($sine_clocks * $period)}]
set band 5000.0
set bits {v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)}

# SPECTRUM_MODEL=only runs the behavioural model at this corner in place of the transistors, its noise off,
# on the same sine and analysis, beside the ideal loop
if {[info exists env(SPECTRUM_MODEL)]} {
    if {$env(SPECTRUM_MODEL) ne "only"} {
        error "spectrum: SPECTRUM_MODEL is '$env(SPECTRUM_MODEL)', not 'only'"
    }
    set dir [spice::env SIGNOFF_DIR]
    lassign [parameters::collect [parameters::wait [parameters::start [file join $dir blocks]]] 1] parameters figures
    foreach name {ktc_rms thermal_rms flicker_rms} { dict set parameters $name 0.0 }
    # as on transistors, the sine's zero phase is where the first clock after settling begins, and each
    # clock takes its input where phi1 ends, half a clock later
    set start [expr {$settle_clocks - 0.5}]
    set options [dict create clocks [expr {$settle_clocks + $sine_clocks}] reset_clocks $reset_clocks \
        dc 0 amplitude $sine_peak frequency $frequency start $start]
    set result [model::simulate $parameters $options [file join $dir model]]
    set codes [lrange [dict get $result codes] $settle_clocks end]
    set rate [expr {1.0 / $period}]
    set pi [expr {acos(-1)}]
    set inputs {}
    for {set n 0} {$n < $settle_clocks + $sine_clocks} {incr n} {
        lappend inputs [expr {$n < $settle_clocks ? 0.0 : $sine_peak * sin(2.0 * $pi * $frequency * ($n - $start) * $period)}]
    }
    set ideal [lrange [measure::ideal_loop $inputs] $settle_clocks end]
    set model_sndr [measure::sndr_periodic_db [lmap code $codes {measure::code_volts $code}] $rate $band $periods]
    set ideal_sndr [measure::sndr_periodic_db [lmap code $ideal {measure::code_volts $code}] $rate $band $periods]
    puts "model_sndr_db = [format %.2f $model_sndr]"
    puts "ideal_sndr_db = [format %.2f $ideal_sndr]"
    puts "model_loss_db = [format %.2f [expr {$ideal_sndr - $model_sndr}]]"
    exit 0
}

# the sine starts at zero phase on the rising clock edge that begins the first clock after settling
set release [spice::release $reset_clocks]
set sine_start [expr {($reset_clocks + $settle_clocks) * $period}]
set stop [expr {$sine_start + ($sine_clocks + 1) * $period}]

set body [join [list "vdd vdd 0 $vdd" [spice::reset $vdd $release] \
    [spice::input {0 0} [list $sine_start $sine_peak $frequency]]] \n]
set control [join [list "save v(dclk) v(xdut.strb) [join $bits]" "tran 1n $stop 0 20n" \
    "set wr_singlescale" "set wr_vecnames" "wrdata spectrum.txt v(dclk) v(xdut.strb) [join $bits]" \
    "rusage totiter traniter tranpoints trancuriters time"] \n]
set log [spice::run spectrum [spice::modulator "spectrum bench" $vdd $stop $body $control]]
set statistics [spice::statistics $log]

set table [measure::read_table [file join [spice::env SIGNOFF_DIR] spectrum.txt]]
set codes [measure::sample_codes $table v(dclk) $bits 100e-9 $vdd]
set slips [measure::slips $table v(xdut.strb) v(dclk) $bits 30e-9 100e-9 $vdd]
foreach t $slips {
    puts "slip: the thermometer decided at the strobe of [format %.4f [expr {$t * 1e6}]] us changed before phi2"
}
puts "slips = [llength $slips]"

# input that each transistor clock sampled
# dclk rises at the start of phi2, so the code read after it is the decision of that clock's phi1, and the
# input is taken where clk falls and phi1 ends, 781.25 ns after the clock's rising edge. The non-overlap
# delay of a few nanoseconds is left out.
set edges [measure::crossings [measure::column $table time] [measure::column $table v(dclk)] [expr {$vdd / 2.0}] rise]
set pi [expr {acos(-1)}]
set inputs {}
set first {}
foreach edge [lrange $edges 0 [expr {[llength $codes] - 1}]] {
    set sampled [expr {floor($edge / $period) * $period + 781.25e-9}]
    if {$sampled < $sine_start} {
        lappend inputs 0.0
        continue
    }
    if {$first eq {}} {
        set first [llength $inputs]
    }
    lappend inputs [expr {$sine_peak * sin(2.0 * $pi * $frequency * ($sampled - $sine_start))}]
}
if {$first eq {} || $first + $sine_clocks > [llength $codes]} {
    error "spectrum: [llength $codes] codes hold no record of $sine_clocks clocks of the sine"
}
set last [expr {$first + $sine_clocks - 1}]
puts "settling codes: $first"

# transistor and ideal loop on the same record and analysis
set rate [expr {1.0 / $period}]
set volts [lmap code [lrange $codes $first $last] {measure::code_volts $code}]
set ideal [lmap code [lrange [measure::ideal_loop [lrange $inputs 0 $last]] $first end] {measure::code_volts $code}]
set sndr [measure::sndr_periodic_db $volts $rate $band $periods]
set ideal_sndr [measure::sndr_periodic_db $ideal $rate $band $periods]
set top [measure::band_bins $sine_clocks $rate $band]
puts "bins: [format %.1f [expr {$rate / $sine_clocks}]] Hz wide, tone on bin $periods, signal on bins\
    [expr {max(0, $periods - 2)}] to [expr {$periods + 2}], noise on bins [expr {$periods + 3}] to $top scaled to bins 1 to $top"

puts "sndr_db = [format %.2f $sndr]"
puts "ideal_sndr_db = [format %.2f $ideal_sndr]"
puts "sndr_loss_db = [format %.2f [expr {$ideal_sndr - $sndr}]]"
puts "cpu_s = [dict get $statistics cpu_s]"
puts "clocks = [expr {int(ceil($stop / $period))}]"
