# the whole modulator on transistors: dc mean code, power, then a sine for missing codes
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib spice.tcl]

set vdd [spice::env SIGNOFF_VDD]
set period 1.5625e-6
set reset_clocks 2
set settle_clocks 20
set dc_clocks 200
set sine_clocks 128
# a short run for timing only: LOOP_TIMING=N simulates N clocks in all and prints run statistics
set timing [expr {[info exists env(LOOP_TIMING)] ? $env(LOOP_TIMING) : 0}]
if {$timing} {
    set settle_clocks 2
    set dc_clocks [expr {$timing - 6}]
    set sine_clocks 2
}
set input_dc 0.4
set sine_peak [expr {0.8 * 10 ** (-3 / 20.0)}]
set input_cm 0.9
set bits {v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)}

# rst falls in phi1 so the first dclk edge after it starts the count
set release [expr {($reset_clocks + 0.25) * $period}]
set sine_start [expr {$release + ($settle_clocks + $dc_clocks + 0.25) * $period}]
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

set breakpoints [spice::strobe_breakpoints 0 $period [expr {int(ceil($stop / $period))}] [spice::strobe_delay $vdd]]

set deck [string map [list @BREAKPOINTS@ $breakpoints \
    @PREAMBLE@ [spice::preamble {integ1 integ2 quantizer jersigma}] \
    @RELEASE@ $release @RELEASE2@ [expr {$release + 1e-9}] \
    @DCP@ [expr {$input_cm + $input_dc / 2}] @DCN@ [expr {$input_cm - $input_dc / 2}] \
    @SINE_START@ $sine_start @SINE_END@ [expr {$sine_start + 1e-9}] @HALF_PEAK@ [expr {$sine_peak / 2}] \
    @FREQ@ [expr {1.0 / ($sine_clocks * $period)}] @STOP@ $stop \
    @MEASURES@ [join $measures \n] @REFERENCES@ [spice::references] @CLOCK@ [spice::clock $vdd] \
    @INSTANCE@ [spice::instance] @LOADS@ [spice::output_loads] @VDD@ $vdd] {loop bench
@PREAMBLE@

vdd vdd 0 @VDD@
@REFERENCES@
@CLOCK@
vrst rst_src 0 pwl(0 @VDD@ @RELEASE@ @VDD@ @RELEASE2@ 0)
rrst rst_src rst 100

* dc input, then a sine of one period starting at zero phase
vdcp dcp 0 pwl(0 @DCP@ @SINE_START@ @DCP@ @SINE_END@ 0.9)
vsinp inp_src dcp sin(0 @HALF_PEAK@ @FREQ@ @SINE_START@)
rinp inp_src vinp 1k
vdcn dcn 0 pwl(0 @DCN@ @SINE_START@ @DCN@ @SINE_END@ 0.9)
vsinn inn_src dcn sin(0 -@HALF_PEAK@ @FREQ@ @SINE_START@)
rinn inn_src vinn 1k

@INSTANCE@
@LOADS@
@BREAKPOINTS@

.option klu
.control
save v(dclk) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) i(vdd) i(vrefp) i(vrefn) i(vcm) i(vclk) i(vrst) v(vdd) v(refp_src) v(refn_src) v(cm_src) v(clk_src) v(rst_src)
tran 1n @STOP@ 0 20n
@MEASURES@
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(dclk) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
rusage totiter traniter tranpoints trancuriters time
.endc
.end
}]

set log [spice::run loop $deck]
if {$timing} {
    set fh [open $log r]
    set text [read $fh]
    close $fh
    foreach {label name} {"Transient iterations" iterations "Transient timepoints" time_points "Total analysis time" cpu_s} {
        if {![regexp -line "^$label\[^=\]*=\\s*(\\S+)" $text -> value]} {
            error "loop: '$label' missing from the run statistics"
        }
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

puts "mean_code = [format %.4f $mean]"
puts "error_pct_fs = [format %.4f [measure::error_pct_fs $mean $input_dc]]"
puts "missing_codes = [measure::missing_codes $sine]"
puts "power_uw = [format %.2f $power]"
