# the whole modulator on transistors: dc mean code, power, then a sine for missing codes
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib spice.tcl]
source [file join $here .. lib parameters.tcl]
source [file join $here .. lib model.tcl]

set vdd [spice::env SIGNOFF_VDD]
set period $spice::period
# rst is held past the start-up limit of 20 us, so the dc test begins in the running state
set reset_clocks 13
set settle_clocks 20
set dc_clocks 200
set sine_clocks 128
# a mismatch sample stops after the dc test, because only loop_dc_mismatch reads it
set sample [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne {}}]
if {$sample} {
    set sine_clocks 0
    # the corner runs set the wall time of CI, so a sample yields to them; it ends second, so the
    # start-up and overload benches yield to it in turn
    set spice::niceness 5
}
# a short run for timing only: LOOP_TIMING=N simulates N clocks in all and prints run statistics
set timing [expr {[info exists env(LOOP_TIMING)] ? $env(LOOP_TIMING) : 0}]
if {$timing} {
    set reset_clocks 2
    set settle_clocks 2
    set dc_clocks [expr {$timing - 6}]
    set sine_clocks 2
}
# LOOP_SAVE=NODES saves more nodes, which must leave every figure as it is
set extra_saves [expr {[info exists env(LOOP_SAVE)] ? $env(LOOP_SAVE) : {}}]
set input_dc 0.4
set sine_peak [expr {0.8 * 10 ** (-3 / 20.0)}]
set bits {v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)}

set release [spice::release $reset_clocks]
set sine_start [expr {$release + ($settle_clocks + $dc_clocks + 0.4) * $period}]
set stop [expr {$sine_start + ($sine_clocks + 1) * $period}]
set window_start [expr {$release + $settle_clocks * $period}]
set window_stop [expr {$window_start + $dc_clocks * $period}]
# power delivered by each bench source but the input, through its own source impedance
set sources {vdd vdd vrefp refp_src vrefn refn_src vcm cm_src vclk clk_src vrst rst_src}
set measures {}
foreach {source node} $sources {
    lappend measures "let p_$source = -v($node) * i($source)"
    lappend measures "meas tran e_$source integ p_$source from=$window_start to=$window_stop"
}
set saves [concat v(dclk) v(xdut.strb) $bits $extra_saves \
    [lmap {source node} $sources {string cat "i($source) v($node)"}]]

if {$sine_clocks} {
    set input [spice::input [list 0 $input_dc $sine_start 0] [list $sine_start $sine_peak [expr {1.0 / ($sine_clocks * $period)}]]]
} else {
    set input [spice::input [list 0 $input_dc]]
}
set body [join [list "vdd vdd 0 $vdd" [spice::reset $vdd $release] $input] \n]
set control [join [concat [list "save [join $saves]" "tran 1n $stop 0 20n"] $measures [list \
    "set wr_singlescale" "set wr_vecnames" "wrdata codes.txt v(dclk) v(xdut.strb) [join $bits]" \
    "rusage totiter traniter tranpoints trancuriters time"]] \n]

# the model's block simulations run beside the transient at a corner run, each on its own thread; the
# model bench at the same corner runs the same decks, and whichever starts a deck first simulates it
set compare [expr {!$sample && !$timing}]
if {$compare} {
    set jobs [parameters::start [file join [spice::env SIGNOFF_DIR] blocks]]
}
set log [spice::run loop [spice::modulator "loop bench" $vdd $stop $body $control]]
if {$timing} {
    dict for {name value} [spice::statistics $log] {
        puts "$name = $value"
    }
    puts "clocks = $timing"
    exit 0
}
set energies [measure::read_figures $log [lmap {source node} $sources {string cat e_ $source}]]
set power [measure::power_uw [dict values $energies] [expr {$window_stop - $window_start}]]

set table [measure::read_table [file join [spice::env SIGNOFF_DIR] codes.txt]]
set codes [measure::sample_codes $table v(dclk) $bits 100e-9 $vdd]
set total [expr {$settle_clocks + $dc_clocks + $sine_clocks}]
if {[llength $codes] < $total} {
    error "loop: [llength $codes] codes, expected $total"
}
set mean [measure::mean_code $codes $settle_clocks $dc_clocks]
set sine [lrange $codes [expr {$settle_clocks + $dc_clocks}] [expr {$total - 1}]]
set slips [measure::slips $table v(xdut.strb) v(dclk) $bits 30e-9 100e-9 $vdd]
foreach t $slips {
    puts "slip: the thermometer decided at the strobe of [format %.4f [expr {$t * 1e6}]] us changed before phi2"
}

puts "mean_code = [format %.4f $mean]"
puts "error_pct_fs = [format %.4f [measure::error_pct_fs $mean $input_dc]]"
if {$sine_clocks} {
    puts "missing_codes = [measure::missing_codes $sine]"
}
puts "slips = [llength $slips]"

# the model at this corner with the same dc input, reset and window
if {$compare} {
    lassign [parameters::collect [parameters::wait $jobs] 1] parameters figures
    set options [dict create clocks [expr {$settle_clocks + $dc_clocks}] reset_clocks $reset_clocks \
        dc $input_dc amplitude 0 frequency 0]
    set result [model::simulate $parameters $options [file join [spice::env SIGNOFF_DIR] model]]
    set model_mean [measure::mean_code [dict get $result codes] $settle_clocks $dc_clocks]
    puts "model_mean_code = [format %.4f $model_mean]"
    # the row bounds the size of the difference, so its figure is unsigned; the sign says which reads higher
    set difference [expr {[measure::error_pct_fs $model_mean $input_dc] - [measure::error_pct_fs $mean $input_dc]}]
    puts "model_minus_transistors_pct_fs = [format %.4f $difference]"
    puts "agreement_pct_fs = [format %.4f [expr {abs($difference)}]]"
}
puts "power_uw = [format %.2f $power]"
