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

cleanupTests
