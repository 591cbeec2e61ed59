package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]
set cases [file join $here cases]

proc exponential {tau final count step} {
    set times {}
    set values {}
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr {$final * (1 - exp(-$t / $tau))}]
    }
    return [list $times $values]
}

proc near {a b tol} {
    expr {abs($a - $b) <= $tol * abs($b)}
}

# tables

test table-1 {a well-formed table reads by vector name} -body {
    set table [measure::read_table [file join $cases codes_ok.txt]]
    list [llength [measure::column $table time]] [lindex [measure::column $table v(t4)] 3]
} -result {12 0.0}

test table-2 {a missing file fails} -body {
    measure::read_table [file join $cases absent.txt]
} -returnCodes error -match glob -result {measure: no table*}

test table-3 {a value that is no number fails} -body {
    measure::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*'nan' is not a number*}

test table-4 {a short row fails} -body {
    measure::read_table [file join $cases table_short_row.txt]
} -returnCodes error -match glob -result {*has 2 fields, expected 3*}

test table-5 {a table without vector names fails} -body {
    measure::read_table [file join $cases table_no_header.txt]
} -returnCodes error -match glob -result {*no header*}

test table-6 {a vector that was not saved fails} -body {
    measure::column [measure::read_table [file join $cases codes_ok.txt]] v(t7)
} -returnCodes error -match glob -result {*no vector 'v(t7)'*}

test figures-1 {measures are read by name} -body {
    measure::read_figures [file join $cases figures_ok.txt] {q_vdd q_vrefp}
} -result {q_vdd -1.25000e-10 q_vrefp 2.0e-12}

test figures-4 {a vector name with brackets and dots is matched literally} -body {
    measure::read_figures [file join $cases figures_ok.txt] {v(xi1.sp)}
} -result {v(xi1.sp) 9.0217381670e-01}

test figures-2 {a failed measure fails} -body {
    measure::read_figures [file join $cases figures_failed.txt] {q_vdd}
} -returnCodes error -match glob -result {*'failed', not a number*}

test figures-3 {an absent measure fails} -body {
    measure::read_figures [file join $cases figures_ok.txt] {q_vcm}
} -returnCodes error -match glob -result {*'q_vcm' missing*}

# averages

test average-1 {a ramp averages to its midpoint, a window inside the samples too} -body {
    list [measure::average {0 1 2 3 4} {0 1 2 3 4} 0 4] [measure::average {0 1 2 3 4} {0 1 2 3 4} 0.5 2.5]
} -result {2.0 1.5}

test average-2 {a pulse of 10% duty averages to a tenth of its height} -body {
    set times {0 1 1.001 2 10}
    set values {1 1 0 0 0}
    format %.3f [measure::average $times $values 0 10]
} -result 0.100

test average-3 {a window outside the waveform fails} -body {
    measure::average {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside the waveform*}

# settling

test settle-1 {a 40 ns pole settles to 0.1% in 40 ns * ln(1000)} -body {
    lassign [exponential 40e-9 0.25 2000 0.5e-9] times values
    near [measure::settle_time $times $values 0 1e-6 1e-3] [expr {40e-9 * log(1000)}] 0.01
} -result 1

test settle-2 {twice the time constant gives twice the time} -body {
    lassign [exponential 80e-9 0.25 2000 0.5e-9] times values
    near [measure::settle_time $times $values 0 1e-6 1e-3] [expr {80e-9 * log(1000)}] 0.01
} -result 1

test settle-3 {a falling step settles the same as a rising one} -body {
    lassign [exponential 40e-9 -0.25 2000 0.5e-9] times values
    near [measure::settle_time $times $values 0 1e-6 1e-3] [expr {40e-9 * log(1000)}] 0.01
} -result 1

test settle-4 {time counts from the start of the window} -body {
    lassign [exponential 40e-9 0.25 2000 0.5e-9] times values
    set shifted {}
    foreach t $times { lappend shifted [expr {$t + 100e-9}] }
    near [measure::settle_time $shifted $values 100e-9 1.1e-6 1e-3] [expr {40e-9 * log(1000)}] 0.01
} -result 1

test settle-5 {a ringing step is judged by its last exit from the band} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 0.5e-9}]
        lappend times $t
        lappend values [expr {0.25 * (1 - exp(-$t / 60e-9) * cos(2 * 3.14159265 * $t / 100e-9))}]
    }
    set settle [measure::settle_time $times $values 0 1e-6 1e-3]
    expr {$settle > 300e-9 && $settle < 60e-9 * log(1000) + 1e-9}
} -result 1

test settle-6 {a waveform still moving at the end fails} -body {
    measure::settle_time {0 1 2 3} {0 1 2 3} 0 2.5 1e-3
} -returnCodes error -match glob -result {*no settling*}

test settle-7 {a window outside the waveform fails} -body {
    measure::settle_time {0 1 2 3} {0 1 1 1} 0 5 1e-3
} -returnCodes error -match glob -result {*outside the waveform*}

# start-up

test startup-1 {the last quantity to arrive sets the time} -body {
    set times {1 2 3 4 5 6}
    set bias {0 0.5 0.99 1.0 1.0 1.0}
    set cm {0 0.3 0.6 0.85 0.9 0.9}
    list [measure::startup_time $times [list $bias $cm] {1.0 0.9} 0.02 1] \
        [measure::startup_time $times [list $cm $bias] {0.9 1.0} 0.02 1]
} -result {4 4}

test startup-2 {a quantity that leaves the band again restarts the count} -body {
    measure::startup_time {1 2 3 4 5} [list {1.0 1.0 0.5 1.0 1.0}] {1.0} 0.02 0
} -result 4

test startup-3 {a circuit that ends away from its running state fails} -body {
    # a dead bias: steady, but at zero rather than at the running current
    measure::startup_time {1 2 3 4} [list {0 0 0 0}] {1.0} 0.02 0
} -returnCodes error -match glob -result {*not in its running state*}

test startup-4 {a series of the wrong length fails} -body {
    measure::startup_time {1 2 3} [list {1 1}] {1.0} 0.02 0
} -returnCodes error -match glob -result {*2 samples, the times 3*}

# sampling and margins

test residual-1 {a fully settled sample has no residual} -body {
    measure::sampling_residual 0.9 1.3 0.9 1.3
} -result 0.0

test residual-2 {a side 1% short of its input reads +1%, in either polarity} -body {
    # the top plate at vcm, the bottom plate 4 mV short of a 0.4 V step
    list [format %.4f [measure::sampling_residual 0.9 1.296 0.9 1.3]] \
        [format %.4f [measure::sampling_residual 0.9 0.504 0.9 0.5]]
} -result {0.0100 0.0100}

test residual-3 {an input at vcm fails} -body {
    measure::sampling_residual 0.9 0.9 0.9 0.9
} -returnCodes error -match glob -result {*no signal*}

test margin-1 {the least margin is found in either order} -body {
    list [lindex [measure::least_margin {{a 0.3} {b 0.1} {c 0.2}}] 0] \
        [lindex [measure::least_margin {{c 0.2} {b 0.1} {a 0.3}}] 0]
} -result {b b}

test margin-2 {a negative margin wins over a small positive one} -body {
    lindex [measure::least_margin {{a 0.01} {b -0.05}}] 0
} -result b

test margin-3 {a garbled margin fails} -body {
    measure::least_margin {{a 0.3} {b nan}}
} -returnCodes error -match glob -result {*margin of b*}

test edges-1 {the first edge after a time, or none} -body {
    list [measure::first_after {1 2 3} 1.5] [measure::first_after {1 2 3} 3]
} -result {2 {}}

test step-1 {a ramp of 5 mV a sample has a mean step of 5 mV, falling ones negative} -body {
    list [format %.4f [measure::mean_step {0.0 0.005 0.010 0.015}]] [format %.4f [measure::mean_step {0.01 0.0}]]
} -result {0.0050 -0.0100}

test step-2 {one sample fails} -body {
    measure::mean_step {0.1}
} -returnCodes error -match glob -result {*at least two*}

# codes

test codes-1 {codes are sampled after each rising clock edge} -body {
    measure::sample_codes [measure::read_table [file join $cases codes_ok.txt]] v(dclk) \
        {v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)} 50e-9 1.8
} -result {5 3 7}

test codes-2 {a bit between logic levels fails} -body {
    measure::sample_codes [measure::read_table [file join $cases codes_metastable.txt]] v(dclk) \
        {v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)} 50e-9 1.8
} -returnCodes error -match glob -result {*v(t3) at 0.9 V is no logic level*}

test codes-3 {a clock that never rises fails} -body {
    measure::sample_codes [dict create time {0 1} v(dclk) {0 0} v(t0) {0 0}] v(dclk) {v(t0)} 0 1.8
} -returnCodes error -match glob -result {*no rising edge*}

test codes-4 {code volts span the dac levels} -body {
    list [measure::code_volts 0] [measure::code_volts 7] [measure::code_volts 3.5]
} -result {-0.8 0.8 0.0}

test codes-5 {the mean covers only the chosen codes} -body {
    measure::mean_code {7 7 5 6 5 6} 2 4
} -result 5.5

test codes-6 {too few codes fail} -body {
    measure::mean_code {5 6 5} 1 3
} -returnCodes error -match glob -result {*need codes 1 to 3*}

test codes-7 {the error has the sign of the output} -body {
    # mean 5.25 is +0.4 V, the +0.25 FS input
    list [measure::error_pct_fs 5.25 0.4] [format %.3f [measure::error_pct_fs 5.5 0.4]] \
        [format %.3f [measure::error_pct_fs 5.0 0.4]]
} -result {0.0 3.571 -3.571}

test codes-8 {missing codes count the levels never seen} -body {
    list [measure::missing_codes {0 1 2 3 4 5 6 7}] [measure::missing_codes {3 4 4 3 7}] \
        [measure::missing_codes {7 6 5 4 3 2 1 0 0}]
} -result {0 5 0}

test codes-9 {no codes at all fail} -body {
    measure::missing_codes {}
} -returnCodes error -match glob -result {*no codes*}

test slips-1 {a decision that changes before the next clock edge is a slip, a bubble of equal count too} -body {
    set slips [measure::slips [measure::read_table [file join $cases slips.txt]] v(strb) v(dclk) \
        {v(t0) v(t1) v(t2)} 30e-9 100e-9 1.8]
    lmap t $slips {format %.2f [expr {$t * 1e6}]}
} -result {1.20 3.20}

test slips-2 {a steady thermometer has no slips} -body {
    set table [dict create time {0 1e-6 1.1e-6 2e-6 2.1e-6 3e-6} v(strb) {0 0 1.8 1.8 0 0} \
        v(dclk) {0 0 0 0 1.8 1.8} v(t0) {1.8 1.8 1.8 1.8 1.8 1.8}]
    measure::slips $table v(strb) v(dclk) {v(t0)} 30e-9 100e-9 1.8
} -result {}

test slips-3 {a strobe that never rises fails} -body {
    set table [dict create time {0 1e-6} v(strb) {0 0} v(dclk) {0 1.8} v(t0) {0 0}]
    measure::slips $table v(strb) v(dclk) {v(t0)} 30e-9 100e-9 1.8
} -returnCodes error -match glob -result {*no rising edge on v(strb)*}

test slips-4 {a strobe with no clock edge after it fails} -body {
    set table [dict create time {0 1e-6 1.1e-6 3e-6} v(strb) {0 0 1.8 1.8} v(dclk) {0 0 0 0} v(t0) {0 0 0 0}]
    measure::slips $table v(strb) v(dclk) {v(t0)} 30e-9 100e-9 1.8
} -returnCodes error -match glob -result {*no strobe is followed*}

test slips-5 {an unsaved bit fails} -body {
    measure::slips [measure::read_table [file join $cases slips.txt]] v(strb) v(dclk) {v(t0) v(t3)} 30e-9 100e-9 1.8
} -returnCodes error -match glob -result {*no vector 'v(t3)'*}

# power

test power-1 {1.8 pJ over 1 us is 1.8 uW} -body {
    format %.4f [measure::power_uw {1.8e-12} 1e-6]
} -result 1.8000

test power-2 {sources add, and one that takes power back counts against the total} -body {
    format %.4f [measure::power_uw {3.6e-12 -0.9e-12} 1e-6]
} -result 2.7000

test power-3 {a garbled energy fails} -body {
    measure::power_uw {1.8e-12 x} 1e-6
} -returnCodes error -match glob -result {*'x' is not a number*}

test power-4 {no sources fail} -body {
    measure::power_uw {} 1e-6
} -returnCodes error -match glob -result {*at least one source*}

# noise

proc flat {level f1 f2 points_per_decade} {
    set freqs {}
    set density {}
    set decades [expr {log10($f2 / $f1)}]
    set count [expr {int(round($decades * $points_per_decade))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend freqs [expr {$f1 * 10 ** ($decades * $i / double($count))}]
        lappend density $level
    }
    return [list $freqs $density]
}

test noise-1 {a flat density integrates to density^2 times bandwidth} -body {
    lassign [flat 10e-9 1 1e6 50] freqs density
    near [measure::integrate_density $freqs $density 1 5000] [expr {1e-16 * 4999}] 1e-6
} -result 1

test noise-2 {a white 31 nV/sqrt(Hz) rolling off at 4 MHz folds to 9.6 uV at unit gain, twice that at g = 2} -body {
    set freqs {}
    set density {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {10 ** ($i * 8.0 / 400)}]
        lappend freqs $f
        lappend density [expr {31e-9 / sqrt(1 + ($f / 4e6) ** 2)}]
    }
    set result {}
    foreach gain {1 2} {
        set parts [measure::ota_noise $freqs $density $gain 64 5000 1e8]
        set total [expr {sqrt([dict get $parts inband_v2] + [dict get $parts folded_v2])}]
        lappend result [near $total [expr {$gain * 9.6e-6}] 0.1]
    }
    set result
} -result {1 1}

test noise-3 {halving the bandwidth halves the folded power} -body {
    set result {}
    foreach corner {4e6 2e6} {
        set freqs {}
        set density {}
        for {set i 0} {$i <= 400} {incr i} {
            set f [expr {10 ** ($i * 8.0 / 400)}]
            lappend freqs $f
            lappend density [expr {31e-9 / sqrt(1 + ($f / $corner) ** 2)}]
        }
        lappend result [dict get [measure::ota_noise $freqs $density 2 64 5000 1e8] folded_v2]
    }
    near [expr {[lindex $result 0] / [lindex $result 1]}] 2.0 0.02
} -result 1

test noise-4 {a band outside the sweep fails} -body {
    lassign [flat 10e-9 10 1e6 10] freqs density
    measure::integrate_density $freqs $density 1 5000
} -returnCodes error -match glob -result {*outside the sweep*}

test noise-5 {kT/C of 1.44 pF with an equal dac at 85 C and OSR 64 is 14.6 uV} -body {
    format %.1f [expr {1e6 * sqrt([measure::ktc_v2 85 1.44e-12 1.44e-12 64])}]
} -result 14.6

test noise-6 {a dac twice the sampling capacitor raises kT/C by sqrt(3/2)} -body {
    set a [measure::ktc_v2 85 1e-12 1e-12 64]
    set b [measure::ktc_v2 85 1e-12 2e-12 64]
    format %.3f [expr {$b / $a}]
} -result 1.500

# spectrum

# a linear congruential generator, uniform in -0.5 to 0.5, so that every run draws the same disturbance
proc uniform {seed count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        lappend values [expr {$seed / 2147483648.0 - 0.5}]
    }
    return $values
}

# the sum of {amplitude cycles} sines over count samples, plus an optional disturbance of one value a sample
proc tones {count sines {disturbance {}}} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {$disturbance eq {} ? 0.0 : [lindex $disturbance $n]}]
        foreach {amplitude cycles} $sines {
            set value [expr {$value + $amplitude * sin(2 * $pi * $cycles * $n / $count)}]
        }
        lappend values $value
    }
    return $values
}

test spectrum-1 {a unit sine over white noise of 50 uV^2 reads its sndr over the 493 noise bins of 512} -body {
    # one bin a hertz, the tone at bin 100, the noise in bins 3 to 500 but the tone's five
    set step [expr {sqrt(12 * 0.5e-4)}]
    set noise [lmap v [uniform 1 1024] {expr {$step * $v}}]
    set known [expr {10 * log10(0.5 / (0.5e-4 * 493 / 512.0))}]
    expr {abs([measure::sndr_db [tones 1024 {1.0 100} $noise] 1024 500] - $known) < 0.3}
} -result 1

test spectrum-2 {twice the noise lowers the sndr by 6.0 dB} -body {
    set step [expr {sqrt(12 * 0.5e-4)}]
    set once [lmap v [uniform 1 1024] {expr {$step * $v}}]
    set twice [lmap v $once {expr {2 * $v}}]
    format %.1f [expr {[measure::sndr_db [tones 1024 {1.0 100} $once] 1024 500] - \
        [measure::sndr_db [tones 1024 {1.0 100} $twice] 1024 500]}]
} -result 6.0

test spectrum-3 {a third harmonic at -60 dBc in band reads 60 dB} -body {
    set sndr [measure::sndr_db [tones 2048 {0.5657 3 0.5657e-3 9}] 640e3 5e3]
    expr {abs($sndr - 60.0) < 0.5}
} -result 1

test spectrum-4 {a seventh harmonic at -20 dBc out of band is not counted} -body {
    format %.2f [measure::sndr_db [tones 2048 {0.5657 3 0.5657e-3 9 0.05657 21}] 640e3 5e3]
} -result 60.00

test spectrum-14 {a spur on the band edge counts the three bins of its lobe inside the band} -body {
    # bins 14 to 16 hold 0.04^2 + 0.25^2 + 0.42^2 of the lobe's 0.3046
    format %.2f [measure::sndr_db [tones 2048 {0.5657 3 0.5657e-3 16}] 640e3 5e3]
} -result 61.03

test spectrum-5 {the larger of two tones is the signal, in either order} -body {
    list [format %.2f [measure::sndr_db [tones 2048 {1.0 5 0.5 11}] 640e3 5e3]] \
        [format %.2f [measure::sndr_db [tones 2048 {0.5 5 1.0 11}] 640e3 5e3]]
} -result {6.02 6.02}

test spectrum-6 {an offset does not count} -body {
    set sines [tones 2048 {0.5657 3 0.5657e-3 9}]
    format %.2f [measure::sndr_db [lmap v $sines {expr {$v + 0.3}}] 640e3 5e3]
} -result 60.00

test spectrum-7 {too few samples to resolve the band fail} -body {
    measure::sndr_db [tones 512 {1.0 3}] 640e3 5e3
} -returnCodes error -match glob -result {measure: 512 samples do not resolve the band, * needs 768}

test spectrum-8 {a garbled sample fails} -body {
    measure::sndr_db [lreplace [tones 2048 {1.0 3}] 7 7 nan] 640e3 5e3
} -returnCodes error -match glob -result {measure: sample 7 is 'nan', not a number}

test spectrum-9 {a tone in the dc bins fails} -body {
    measure::sndr_db [tones 2048 {1.0 2 1e-3 9}] 640e3 5e3
} -returnCodes error -match glob -result {measure: the tone at bin 2 falls in the dc bins*}

test spectrum-10 {a tone past the band edge fails} -body {
    measure::sndr_db [tones 2048 {1.0 20 1e-3 9}] 640e3 5e3
} -returnCodes error -match glob -result {measure: the tone at bin 18 lies outside the band*}

test spectrum-11 {a tone whose lobe crosses the band edge fails} -body {
    measure::sndr_db [tones 2048 {1.0 15 1e-3 9}] 640e3 5e3
} -returnCodes error -match glob -result {measure: the tone at bin 15 lies outside the band*}

test spectrum-12 {a record without a tone fails, whether silent, constant or noise} -body {
    set step [expr {sqrt(12 * 0.5e-4)}]
    set noise [lmap v [uniform 1 2048] {expr {$step * $v}}]
    lmap record [list [lrepeat 2048 0.0] [lrepeat 2048 0.5] $noise] {
        catch {measure::sndr_db $record 640e3 5e3} message
        set message
    }
} -match glob -result {{*no tone stands above*} {*no tone stands above*} {*no tone stands above*}}

test spectrum-13 {a band edge beyond half the rate fails} -body {
    measure::sndr_db [tones 2048 {1.0 3}] 640e3 400e3
} -returnCodes error -match glob -result {*does not lie within half the rate*}

# short records with a whole number of periods

test periodic-1 {a unit sine on bin 2 over white noise of 50 uV^2 reads its sndr over the 500 bins of the band} -body {
    # one bin a hertz, the tone's lobe on bins 0 to 4, the noise of bins 5 to 500 scaled to bins 1 to 500
    set step [expr {sqrt(12 * 0.5e-4)}]
    set noise [lmap v [uniform 1 1024] {expr {$step * $v}}]
    set known [expr {10 * log10(0.5 / (0.5e-4 * 500 / 512.0))}]
    expr {abs([measure::sndr_periodic_db [tones 1024 {1.0 2} $noise] 1024 500 2] - $known) < 1.0}
} -result 1

test periodic-2 {twice the noise power reads 3.01 dB lower} -body {
    set step [expr {sqrt(12 * 0.5e-4)}]
    set once [lmap v [uniform 1 1024] {expr {$step * $v}}]
    set twice [lmap v $once {expr {sqrt(2) * $v}}]
    format %.2f [expr {[measure::sndr_periodic_db [tones 1024 {1.0 2} $once] 1024 500 2] - \
        [measure::sndr_periodic_db [tones 1024 {1.0 2} $twice] 1024 500 2]}]
} -result 3.01

test periodic-3 {1024 clocks at 640 kHz: a spur at -60 dBc on bin 7 fills bins 5 to 8 and counts twice, for the 8 bins of the band} -body {
    # bins 5 to 8 hold the spur's lobe but bin 9's 0.0016 of 0.3046, and the tone's lobe on bins 0 to 4 loses
    # as much on bin 0 to its own image, so the ratio is 60 dB less 3.01 dB for the scaling
    format %.2f [measure::sndr_periodic_db [tones 1024 {1.0 2 1e-3 7}] 640e3 5e3 2]
} -result 56.99

test periodic-4 {a spur past the band edge is not counted} -body {
    format %.2f [measure::sndr_periodic_db [tones 1024 {1.0 2 1e-3 7 0.1 13}] 640e3 5e3 2]
} -result 56.99

test periodic-5 {a tone on another bin than the periods named is not the signal} -body {
    measure::sndr_periodic_db [tones 1024 {1.0 6 1e-3 2}] 640e3 5e3 2
} -returnCodes error -match glob -result {*no tone stands above the noise*}

test periodic-6 {a record too short for the band fails} -body {
    measure::sndr_periodic_db [tones 512 {1.0 2 1e-3 3}] 640e3 5e3 2
} -returnCodes error -match glob -result {measure: 512 samples give a band of 4 bins, which holds no noise bin*}

test periodic-7 {a garbled sample or a broken number of periods fails} -body {
    list [catch {measure::sndr_periodic_db [lreplace [tones 1024 {1.0 2}] 9 9 x] 640e3 5e3 2} message] $message \
        [catch {measure::sndr_periodic_db [tones 1024 {1.0 2}] 640e3 5e3 2.5} message] $message
} -result {1 {measure: sample 9 is 'x', not a number} 1 {measure: '2.5' is not a whole number of periods}}

test periodic-8 {an offset does not count} -body {
    format %.2f [measure::sndr_periodic_db [lmap v [tones 1024 {1.0 2 1e-3 7}] {expr {$v + 0.3}}] 640e3 5e3 2]
} -result 56.99

# decimated words at 20 kHz: 4096 words put 4.88 Hz in a bin, the band edge on bin 1024 and 1 kHz near bin 205

test fft-1 {a cosine on bin 3 of 16 gives 8 on bins 3 and 13 and nothing elsewhere} -body {
    set pi [expr {acos(-1)}]
    set record [lmap n [lsearch -all [lrepeat 16 x] x] {expr {cos(2 * $pi * 3 * $n / 16)}}]
    lassign [measure::fft $record [lrepeat 16 0.0]] real imaginary
    lmap re $real im $imaginary {format %.6f [expr {hypot($re, $im)}]}
} -result {0.000000 0.000000 0.000000 8.000000 0.000000 0.000000 0.000000 0.000000 0.000000 0.000000 0.000000 0.000000 0.000000 8.000000 0.000000 0.000000}

test fft-2 {a sine on bin 1 of 8 turns up as -4j on bin 1} -body {
    set pi [expr {acos(-1)}]
    set record [lmap n {0 1 2 3 4 5 6 7} {expr {sin(2 * $pi * $n / 8)}}]
    lassign [measure::fft $record [lrepeat 8 0.0]] real imaginary
    list [expr {abs([lindex $real 1]) < 1e-9}] [format %.6f [lindex $imaginary 1]] [format %.6f [lindex $imaginary 7]]
} -result {1 -4.000000 4.000000}

test fft-3 {a length that is no power of two, or unequal lists, fail} -body {
    list [catch {measure::fft [lrepeat 12 0.0] [lrepeat 12 0.0]} message] $message \
        [catch {measure::fft [lrepeat 8 0.0] [lrepeat 4 0.0]} message] $message
} -match glob -result {1 {measure: the fft needs*12 and 12} 1 {measure: the fft needs*8 and 4}}

# a tone of 1e5 on bin 205 over white noise of variance 100^2: the band is half of the 10 kHz up to half
# the rate, so it holds 100^2 / 2 of noise against the tone's 1e10 / 2, 60 dB
proc noisy_words {sigma {sines {1e5 205}}} {
    set step [expr {sqrt(12) * $sigma}]
    tones 4096 $sines [lmap v [uniform 7 4096] {expr {$step * $v}}]
}

test words-1 {a tone over white noise of known power reads 60 dB within 0.5 dB, its tone at 1000.98 Hz} -body {
    set result [measure::words_sndr [noisy_words 100] 20e3 5e3]
    list [expr {abs([dict get $result sndr_db] - 60.0) < 0.5}] [format %.2f [dict get $result tone_hz]] \
        [dict get $result signal_bins] [dict get $result noise_bins]
} -result {1 1000.98 {202 208} 1014}

test words-2 {half the noise power reads 3.01 dB higher} -body {
    set once [dict get [measure::words_sndr [noisy_words 100] 20e3 5e3] sndr_db]
    set half [dict get [measure::words_sndr [noisy_words [expr {100 / sqrt(2)}]] 20e3 5e3] sndr_db]
    list [expr {abs($half - $once - 3.01) < 0.3}] [format %.2f [expr {$half - $once}]]
} -result {1 3.01}

test words-3 {a larger tone at 7 kHz is not the signal, the tone in the band is} -body {
    set alone [measure::words_sndr [noisy_words 100] 20e3 5e3]
    set both [measure::words_sndr [noisy_words 100 {1e5 205 2e5 1434}] 20e3 5e3]
    list [format %.2f [dict get $both tone_hz]] [format %.3f [expr {[dict get $both sndr_db] - [dict get $alone sndr_db]}]]
} -result {1000.98 0.000}

test words-4 {an offset comes back apart and leaves the sndr} -body {
    set words [noisy_words 100]
    set mean [expr {[tcl::mathop::+ {*}$words] / 4096.0}]
    set plain [measure::words_sndr $words 20e3 5e3]
    set shifted [measure::words_sndr [lmap v $words {expr {$v + 12345.6}}] 20e3 5e3]
    list [format %.4f [expr {[dict get $shifted offset] - $mean}]] \
        [format %.4f [expr {[dict get $shifted sndr_db] - [dict get $plain sndr_db]}]]
} -result {12345.6000 0.0000}

test words-5 {a spur at -60 dBc alone is the noise of 1014 bins scaled to the 1024 of the band, 59.96 dB} -body {
    format %.2f [dict get [measure::words_sndr [tones 4096 {1e5 205 1e2 500}] 20e3 5e3] sndr_db]
} -result 59.96

test words-9 {a tone half a bin off its bin reads the 55.00 dB of the window's leakage} -body {
    format %.2f [dict get [measure::words_sndr [tones 4096 {1e5 205.5}] 20e3 5e3] sndr_db]
} -result 55.00

test words-6 {4095 words, or a count that is no power of two, fail} -body {
    list [catch {measure::words_sndr [lrange [noisy_words 100] 1 end] 20e3 5e3} message] $message \
        [catch {measure::words_sndr [concat [noisy_words 100] [lrepeat 904 0]] 20e3 5e3} message] $message
} -result {1 {measure: 4095 words, at least 4096 are needed} 1 {measure: 5000 words, the fft needs a power of two}}

test words-7 {a word that is no number fails} -body {
    measure::words_sndr [lreplace [noisy_words 100] 17 17 0x1g] 20e3 5e3
} -returnCodes error -result {measure: word 17 is '0x1g', not a number}

test words-8 {a tone in the dc bins, one at the band edge, or none fails} -body {
    lmap record [list [tones 4096 {1e5 5 1e2 500}] [tones 4096 {1e5 1022 1e2 500}] [noisy_words 100 {}]] {
        catch {measure::words_sndr $record 20e3 5e3} message
        set message
    }
} -match glob -result {{*tone at bin 5 has its lobe in the dc bins 0 to 3} {*tone at bin 1022 has its lobe past the band edge at bin 1024} {*no tone stands above*}}

test ideal-1 {+0.4 V gives a mean code of 5.25, -0.4 V one of 1.75} -body {
    lmap input {0.4 -0.4} {
        set mean [measure::mean_code [measure::ideal_loop [lrepeat 416 $input]] 16 400]
        expr {abs($mean - (3.5 + 3.5 * $input / 0.8)) < 0.01}
    }
} -result {1 1}

test ideal-2 {a -3 dBFS sine of 3 cycles in 2048 clocks reads at least 88 dB} -body {
    set codes [measure::ideal_loop [tones 2048 [list [expr {0.8 * 10 ** (-3 / 20.0)}] 3]]]
    expr {[measure::sndr_db [lmap code $codes {measure::code_volts $code}] 640e3 5e3] >= 88}
} -result 1

test ideal-3 {a garbled or missing input fails} -body {
    list [catch {measure::ideal_loop {0.1 x 0.2}} message] $message [catch {measure::ideal_loop {}} message] $message
} -result {1 {measure: input 'x' is not a number} 1 {measure: the ideal loop has no inputs}}

# comparator trip points

test trip-1 {a clean step gives the midpoint of the two inputs around it and no misfit} -body {
    measure::trip_point {-0.010 -0.008 -0.006 -0.004 -0.002} {0 0 0 1 1}
} -result {-0.005 0}

test trip-2 {one contrary decision on either side is counted and leaves the threshold} -body {
    list [measure::trip_point {1 2 3 4 5 6 7 8} {0 1 0 0 1 1 1 1}] [measure::trip_point {1 2 3 4 5 6 7 8} {0 0 0 0 1 1 0 1}]
} -result {{4.5 1} {4.5 1}}

test trip-3 {the threshold follows the decisions, not the middle of the ramp} -body {
    list [lindex [measure::trip_point {0 1 2 3 4 5 6 7 8 9} {0 1 1 1 1 1 1 1 1 1}] 0] \
        [lindex [measure::trip_point {0 1 2 3 4 5 6 7 8 9} {0 0 0 0 0 0 0 0 1 1}] 0]
} -result {0.5 7.5}

test trip-4 {a ramp that never crosses fails} -body {
    list [catch {measure::trip_point {1 2 3} {1 1 1}} message] [catch {measure::trip_point {1 2 3} {0 0 0}} message] $message
} -result {1 1 {measure: no crossing inside the ramp from 1 to 3}}

test trip-5 {unequal lists or a garbled decision fail} -body {
    list [catch {measure::trip_point {1 2 3} {0 1}} message] [catch {measure::trip_point {1 2 3} {0 x 1}} message] $message
} -result {1 1 {measure: decision 'x' is neither 0 nor 1}}

# node movement before and within a strobe edge

# 0.5 mv of drift over the 20 ns before the edge starts at 100 ns, then a 2 mv kick by its middle at 100.25 ns
set drift_times {0 60e-9 80e-9 100e-9 100.25e-9 101e-9 200e-9}
set drift_values {0 0 0 0.5e-3 2.5e-3 2.5e-3 2.5e-3}

test edge-1 {drift before the edge and the kick within it come out apart} -body {
    lmap value [measure::edge_movements $drift_times $drift_values {100e-9} {100.25e-9} 20e-9] {format %.3g $value}
} -result {0.0005 0.002}

test edge-2 {a window of half the length sees half the drift} -body {
    format %.3g [lindex [measure::edge_movements $drift_times $drift_values {100e-9} {100.25e-9} 10e-9] 0]
} -result 0.00025

test edge-3 {the larger movement of two edges is taken in either order} -body {
    set times {0 10 20 30 40 50 60 70 80}
    set values {0 0 1 1 1 4 6 6 6}
    list [measure::edge_movements $times $values {20 50} {25 55} 10] \
        [measure::edge_movements $times $values {50 20} {55 25} 10]
} -result {{3.0 1.0} {3.0 1.0}}

test edge-4 {a falling node counts by its size} -body {
    measure::edge_movements {0 10 20} {0 -2 -3} {10} {20} 10
} -result {2.0 1.0}

test edge-5 {unpaired edges, an edge whose middle comes first, a window before the record or no window fail} -body {
    list [catch {measure::edge_movements {0 10 20} {0 0 0} {10 15} {12} 5} first] \
        [catch {measure::edge_movements {0 10 20} {0 0 0} {} {} 5}] \
        [catch {measure::edge_movements {0 10 20} {0 0 0} {12} {10} 5} second] \
        [catch {measure::edge_movements {0 10 20} {0 0 0} {10} {12} 15} third] \
        [catch {measure::edge_movements {0 10 20} {0 0 0} {10} {12} x} fourth] \
        $first $second $third $fourth
} -result {1 1 1 1 1 {measure: 2 edge starts and 1 middles} {measure: edge middle at 10 comes before its start at 12} {measure: time -5 outside the waveform} {measure: window 'x' is not a positive time}}

# dac charges

# a window of three or four bits that turns one bit a clock, with the known charge in the middle of three
# clocks of one pattern; a clock steps by the charges over a feedback capacitor of 2.88 pf, plus an
# offset and a drift
proc dac_clocks {charges known drift} {
    set patterns {}
    set injected {}
    for {set k 0} {$k <= 14} {incr k} {
        set first [expr {($k + 1) / 2}]
        set bits [lrepeat 7 0]
        for {set i 0} {$i < 4 - $k % 2} {incr i} { lset bits [expr {($first + $i) % 7}] 1 }
        lappend patterns $bits
        lappend injected 0
        if {$k == 8} {
            lappend patterns $bits $bits
            lappend injected 1 0
        }
    }
    set steps {}
    foreach bits $patterns flag $injected {
        set charge [expr {3.0 + $flag * $known}]
        foreach bit $bits q $charges { set charge [expr {$charge + (2 * $bit - 1) * $q}] }
        lappend steps [expr {$charge / 2880.0 + $drift * [llength $steps]}]
    }
    return [list $steps $patterns $injected]
}

set dac_charges {80.0 80.5 79.2 81.0 79.9 80.3 79.6}

test dac-1 {the charges of a drifting record come back in the known charge's sense} -body {
    lassign [dac_clocks $dac_charges -160.0 2e-4] steps patterns injected
    set charges [measure::bit_charges $steps $patterns $injected -160.0]
    lmap q $charges expected $dac_charges { near $q $expected 1e-9 }
} -result {1 1 1 1 1 1 1}

test dac-2 {the known step is the known charge over the capacitor, and a response of the other sign gives the same charges} -body {
    lassign [dac_clocks $dac_charges -160.0 2e-4] steps patterns injected
    set known [measure::known_step $steps $patterns $injected]
    set mirrored [lmap step $steps { expr {-$step} }]
    set charges [measure::bit_charges $mirrored $patterns $injected -160.0]
    list [near $known [expr {-160.0 / 2880}] 1e-9] {*}[lmap q $charges expected $dac_charges { near $q $expected 1e-9 }]
} -result {1 1 1 1 1 1 1 1}

test dac-3 {a bit turned only one way, or a known charge without its neighbours or absent, fails} -body {
    lassign [dac_clocks $dac_charges -160.0 0] steps patterns injected
    set result {}
    catch {measure::bit_charges [lrange $steps 0 end-1] [lrange $patterns 0 end-1] [lrange $injected 0 end-1] -160.0} message
    lappend result $message
    set moved [lreplace $injected 9 10 0 1]
    catch {measure::bit_charges $steps $patterns $moved -160.0} message
    lappend result $message
    catch {measure::bit_charges $steps $patterns [lrepeat [llength $steps] 0] -160.0} message
    lappend result $message
} -result {{measure: bit 3 is not turned both on and off on its own} {measure: the known charge in clock 10 lacks a neighbour on each side with its pattern and no charge} {measure: no clock carries the known charge}}

test dac-4 {a garbled step, bit, length or known charge fails} -body {
    lassign [dac_clocks $dac_charges -160.0 0] steps patterns injected
    lmap arguments [list [list [lreplace $steps 3 3 nan] $patterns $injected -160.0] \
        [list $steps [lreplace $patterns 2 2 {1 1 2 0 0 0 0}] $injected -160.0] \
        [list $steps [lreplace $patterns 2 2 {1 1 1 0 0 0}] $injected -160.0] \
        [list [lrange $steps 1 end] $patterns $injected -160.0] \
        [list $steps $patterns $injected 0]] {
        catch {measure::bit_charges {*}$arguments} message
        set message
    }
} -match glob -result {{*step 'nan' is not a number} {*'2' in pattern*neither 0 nor 1} {*does not have the 7 bits*} {*need as many patterns*} {*known charge '0'*}}

test spread-1 {mean and largest deviation in percent; an empty or garbled list fails} -body {
    list [measure::spread_pct {1 2 3}] [measure::spread_pct {-80 -80}] \
        [catch {measure::spread_pct {}} message] $message [catch {measure::spread_pct {1 x}} message] $message
} -result {{2.0 50.0} {-80.0 0.0} 1 {measure: no values to compare} 1 {measure: value 'x' is not a number}}

cleanupTests
