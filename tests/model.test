package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib model.tcl]
set rate 640e3
set pi [expr {acos(-1)}]
# every run of this file has its own folder, so that concurrent runs never share an image
set work [file normalize [file join $here .. build tests model-[pid]]]
file mkdir $work

proc inputs {count dc amplitude frequency} {
    global rate pi
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {$dc + $amplitude * sin(2.0 * $pi * $frequency * $n / $rate)}]
    }
    return $values
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc mean_level {codes} {
    set sum 0.0
    foreach code $codes {
        set sum [expr {$sum + [measure::code_volts $code]}]
    }
    return [expr {$sum / [llength $codes]}]
}

proc first_difference {a b} {
    set index 0
    foreach x $a y $b {
        if {$x != $y} { return $index }
        incr index
    }
    return none
}

proc with {changes} {
    return [dict merge [model::ideal_parameters] $changes]
}

proc scaled {values factor} {
    set result {}
    foreach value $values {
        lappend result [expr {$value * $factor}]
    }
    return $result
}

proc write_text {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# radix-2 fft in place on two lists
proc fft {re im} {
    global pi
    set count [llength $re]
    set j 0
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $re $i]; lset re $i [lindex $re $j]; lset re $j $swap
            set swap [lindex $im $i]; lset im $i [lindex $im $j]; lset im $j $swap
        }
        set bit [expr {$count >> 1}]
        while {$bit >= 1 && ($j & $bit)} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos(-2.0 * $pi * $k / $size)}]
            set wi [expr {sin(-2.0 * $pi * $k / $size)}]
            for {set a $k} {$a < $count} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
            }
        }
    }
    return [list $re $im]
}

# Power of a sequence at the model's rate between two frequencies, from a hann periodogram of its means over
# blocks of 16 clocks. The droop of the block mean is divided out bin by bin; what it aliases into the band
# lies below 0.5%.
proc band_power {values low high} {
    global rate pi
    set block 16
    set means {}
    for {set i 0} {$i + $block <= [llength $values]} {incr i $block} {
        lappend means [mean [lrange $values $i [expr {$i + $block - 1}]]]
    }
    set count [llength $means]
    set offset [mean $means]
    set windowed {}
    set energy 0.0
    for {set k 0} {$k < $count} {incr k} {
        set w [expr {0.5 - 0.5 * cos(2.0 * $pi * $k / $count)}]
        lappend windowed [expr {$w * ([lindex $means $k] - $offset)}]
        set energy [expr {$energy + $w * $w}]
    }
    lassign [fft $windowed [lrepeat $count 0.0]] re im
    set resolution [expr {$rate / $block / $count}]
    set first [expr {int(ceil($low / $resolution))}]
    set last [expr {int(floor($high / $resolution))}]
    set power 0.0
    for {set k $first} {$k <= $last} {incr k} {
        set f [expr {$k * $resolution}]
        set droop [expr {sin($pi * $f * $block / $rate) / ($block * sin($pi * $f / $rate))}]
        set bin [expr {2.0 * ([lindex $re $k] ** 2 + [lindex $im $k] ** 2) / ($count * $energy)}]
        set power [expr {$power + $bin / ($droop * $droop)}]
    }
    return [list $power $first $last]
}

# known answers of the ideal loop
# Clock 0 is the first after reset. Its strobe decides on v2 = 0, as the ideal loop's first step does, and
# its phi2 takes x[0], so the codes line up with measure::ideal_loop clock for clock.

test model-1 {with ideal parameters a dc input gives the ideal loop's codes clock for clock} -body {
    set result [model::simulate [model::ideal_parameters] {clocks 4000 dc 0.3} $work]
    list [llength [dict get $result codes]] \
        [first_difference [dict get $result codes] [measure::ideal_loop [inputs 4000 0.3 0 0]]]
} -result {4000 none}

test model-2 {with ideal parameters a sine gives the ideal loop's codes clock for clock} -body {
    set result [model::simulate [model::ideal_parameters] {clocks 4000 dc 0.05 amplitude 0.5 frequency 1000} $work]
    set codes [dict get $result codes]
    list [first_difference $codes [measure::ideal_loop [inputs 4000 0.05 0.5 1000]]] \
        [lsort -unique $codes]
} -result {none {0 1 2 3 4 5 6 7}}

test model-3 {a dc input of +0.25 FS reads 0.4 V within 0.2% FS over 200 clocks} -body {
    set result [model::simulate [model::ideal_parameters] {clocks 220 dc 0.4} $work]
    set mean [measure::mean_code [dict get $result codes] 20 200]
    expr {abs([measure::error_pct_fs $mean 0.4]) <= 0.2}
} -result 1

test model-4 {the first code after reset is the decision on v2 = 0, and the states start from 0} -body {
    set result [model::simulate [model::ideal_parameters] {clocks 2 dc 0.4 states 1} $work]
    list [lindex [dict get $result codes] 0] [lindex [dict get $result v1] 0] [lindex [dict get $result v2] 0]
} -result {3 0.000000000000e+00 0.000000000000e+00}

# finite gain
# With a flat gain A each integrator leaks. In the mean, integrator 1 balances cs1 (x - y) against
# (cf1 + cs1 + cdac1 - cf1) v1 / A = 2 cf1 v1 / A, so x - y = 2 v1 / A, and integrator 2 likewise gives
# v1 - y = 2 v2 / A. Both states sit near the input, so a 0.4 V input reads about 0.4 / (1 + 2 / A) = 0.392 V
# at A = 100, 0.5% FS low.

test model-5 {a flat gain of 100 moves the mean states and the mean level as the leaky integrators say} -body {
    set gain 100.0
    set result [model::simulate [with [list gain1 $gain gain2 $gain]] {clocks 20100 dc 0.4 states 1} $work]
    set level [mean_level [lrange [dict get $result codes] 100 end]]
    set v1 [mean [lrange [dict get $result v1] 100 end]]
    set v2 [mean [lrange [dict get $result v2] 100 end]]
    list [expr {abs((0.4 - $level) / (2.0 * $v1 / $gain) - 1.0) < 0.01}] \
        [expr {abs(($v1 - $level) / (2.0 * $v2 / $gain) - 1.0) < 0.01}] \
        [expr {abs($level - 0.392) < 0.3e-3}]
} -result {1 1 1}

proc interpolate {points values v} {
    if {$v <= [lindex $points 0]} { return [lindex $values 0] }
    if {$v >= [lindex $points end]} { return [lindex $values end] }
    set i 1
    while {$v > [lindex $points $i]} { incr i }
    set v0 [lindex $points [expr {$i - 1}]]
    set g0 [lindex $values [expr {$i - 1}]]
    return [expr {$g0 + ([lindex $values $i] - $g0) * ($v - $v0) / ([lindex $points $i] - $v0)}]
}

test model-13 {a gain too low or too steep for the iteration is solved by bisection to the same balance} -body {
    # from rest the first step is 0.5 (x - y) / (1 + 2 / A), with y = -0.8 / 7 for code 3
    set checks {}
    foreach gain {100.0 1.5} {
        set result [model::simulate [with [list gain1 $gain]] {clocks 2 dc 0.4 states 1} $work]
        set expected [expr {0.5 * (0.4 + 0.8 / 7.0) / (1.0 + 2.0 / $gain)}]
        lappend checks [expr {abs([lindex [dict get $result v1] 1] - $expected) < 1e-9}]
    }

    # a gain that falls to 2 between 0.6 and 0.7 V; every step of v2 must balance its charge
    set points {-0.7 -0.6 0.6 0.7}
    set gains {2.0 3000.0 3000.0 2.0}
    set parameters [with [list gain2_v $points gain2 $gains]]
    set peak [expr {0.8 * 10 ** (-3 / 20.0)}]
    set result [model::simulate $parameters [list clocks 2000 amplitude $peak frequency 1000 states 1] $work]
    set cs [dict get $parameters cs2]
    set cf [dict get $parameters cf2]
    set total [expr {$cf + $cs + [dict get $parameters cdac2]}]
    set worst 0.0
    set largest 0.0
    foreach code [lrange [dict get $result codes] 0 end-1] v1 [lrange [dict get $result v1] 0 end-1] \
            v2 [lrange [dict get $result v2] 0 end-1] next [lrange [dict get $result v2] 1 end] {
        set residual [expr {$cf * ($next - $v2) + $total * $next / [interpolate $points $gains $next]
            - $cs * ($v1 - [measure::code_volts $code]) - $cf * $v2 / [interpolate $points $gains $v2]}]
        set worst [expr {max($worst, abs($residual / $cf))}]
        set largest [expr {max($largest, abs($next))}]
    }
    lappend checks [expr {$largest > 0.65}] [expr {$worst < 1e-9}]
} -result {1 1 1 1}

# dac and clip

test model-6 {halving every q1 doubles the dc gain of the loop} -body {
    set parameters [model::ideal_parameters]
    dict set parameters q1 [scaled [dict get $parameters q1] 0.5]
    set result [model::simulate $parameters {clocks 2020 dc 0.2} $work]
    set mean [measure::mean_code [dict get $result codes] 20 2000]
    expr {abs([measure::error_pct_fs $mean 0.4]) <= 0.2}
} -result 1

test model-7 {a clip of 0.3 V holds v2, and with it the codes to 2 to 5} -body {
    set free [model::simulate [model::ideal_parameters] {clocks 2000 amplitude 0.3 frequency 1000 states 1} $work]
    set held [model::simulate [with {clip2 0.3}] {clocks 2000 amplitude 0.3 frequency 1000 states 1} $work]
    set v2 [dict get $held v2]
    list [expr {[tcl::mathfunc::max {*}[dict get $free v2]] > 0.5}] \
        [lsort -unique [dict get $free codes]] \
        [tcl::mathfunc::max {*}$v2] [tcl::mathfunc::min {*}$v2] [lsort -unique [dict get $held codes]]
} -result {1 {1 2 3 4 5 6} 3.000000000000e-01 -3.000000000000e-01 {2 3 4 5}}

test model-8 {incomplete settling of integrator 1 scales its step} -body {
    set result [model::simulate [with {settle1 0.25}] {clocks 2 dc 0.4 states 1} $work]
    # the first step is 0.75 * 0.5 * (0.4 - y) with y = -1/7 * 0.8 for code 3
    expr {abs([lindex [dict get $result v1] 1] - 0.75 * 0.5 * (0.4 + 0.8 / 7.0)) < 1e-9}
} -result 1

# noise

test model-9 {white noise has the rms of its two kinds together, is white, and follows the seed} -body {
    set options {clocks 20000 noise 1}
    set first [dict get [model::simulate [with {ktc_rms 3e-4 thermal_rms 4e-4}] $options $work] noise]
    set second [dict get [model::simulate [with {ktc_rms 3e-4 thermal_rms 4e-4 seed 2}] $options $work] noise]
    set offset [mean $first]
    set square 0.0
    set product 0.0
    set last 0.0
    foreach value $first {
        set square [expr {$square + ($value - $offset) ** 2}]
        set product [expr {$product + ($value - $offset) * $last}]
        set last [expr {$value - $offset}]
    }
    set rms [expr {sqrt($square / [llength $first])}]
    list [expr {abs($rms / 5e-4 - 1.0) < 0.02}] [expr {abs($product / $square) < 0.03}] \
        [expr {[lrange $first 0 9] ne [lrange $second 0 9]}]
} -result {1 1 1}

test model-10 {noise moves the codes off the ideal loop's} -body {
    set result [model::simulate [with {thermal_rms 1e-3}] {clocks 2000 dc 0.3} $work]
    expr {[first_difference [dict get $result codes] [measure::ideal_loop [inputs 2000 0.3 0 0]]] ne "none"}
} -result 1

# The record of 131072 clocks (0.2 s) resolves 4.9 Hz, and the decade from 1 Hz up holds too few bins for a
# power within 20%. So the check takes 100 Hz to 5 kHz, where a 1/f density of rms^2 / ln(5000) / f holds
# ln(5000 / 100) / ln(5000) of the in-band power, and the two parts either side of 700 Hz hold as much.

test model-11 {the flicker sequence has its in-band power within 20% and falls as 1/f} -body {
    set rms 1e-3
    set result [model::simulate [with [list flicker_rms $rms]] {clocks 131072 noise 1} $work]
    set noise [dict get $result noise]
    set density [expr {$rms ** 2 / log(5000.0)}]
    set ratios {}
    foreach {low high} {100 5000 100 700 700 5000} {
        lassign [band_power $noise $low $high] power first last
        lappend ratios [expr {$power / ($density * log(($last + 0.5) / ($first - 0.5)))}]
    }
    lassign $ratios whole lower upper
    list [expr {abs($whole - 1.0) < 0.2}] [expr {abs($lower / $upper - 1.0) < 0.3}]
} -result {1 1}

# tone through the decimator
# A -3 dBFS tone at 1 kHz is 4.9556 levels, a sinc3 by 32 has a dc gain of 32^3 and a droop of 0.98774 at
# 1 kHz, so the words carry a sine of 160395 at 20 words a period.

test model-12 {133000 clocks of a -3 dBFS tone give 4156 words with the tone's amplitude} -body {
    set peak [expr {0.8 * 10 ** (-3 / 20.0)}]
    set start [clock milliseconds]
    set result [model::simulate [model::ideal_parameters] [list clocks 133000 amplitude $peak frequency 1000] $work]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set words [lrange [dict get $result words] 4 end]
    set sine 0.0
    set cosine 0.0
    set index 4
    foreach word $words {
        set sine [expr {$sine + $word * sin(2.0 * $pi * $index / 20.0)}]
        set cosine [expr {$cosine + $word * cos(2.0 * $pi * $index / 20.0)}]
        incr index
    }
    set amplitude [expr {2.0 * hypot($sine, $cosine) / [llength $words]}]
    set all [dict get $result words]
    puts "model run of 133000 clocks: $seconds s, words [tcl::mathfunc::min {*}$all] to\
        [tcl::mathfunc::max {*}$all], fitted amplitude [format %.1f $amplitude]"
    list [llength $all] [expr {abs($amplitude / 160395.0 - 1.0) < 0.002}] [expr {abs([mean $words]) < 100}]
} -result {4156 1 1}

# parameters

test parameters-1 {the parameter file holds every key in order, in full precision} -body {
    set path [model::write_parameters [model::ideal_parameters] [file join $work written.txt]]
    set fh [open $path r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    list [llength $lines] [lindex $lines 0] [llength [lindex $lines 4]] [lindex $lines end]
} -result {23 {cs1 1 1.4420000000000001e-12} 16 {seed 1 1}}

test parameters-2 {a missing key fails} -body {
    model::write_parameters [dict remove [model::ideal_parameters] cdac2] [file join $work written.txt]
} -returnCodes error -result {model: parameter 'cdac2' is missing}

test parameters-3 {a garbled value fails} -body {
    model::write_parameters [with {cf1 2.88e-12x}] [file join $work written.txt]
} -returnCodes error -result {model: cf1 holds '2.88e-12x', not a number}

test parameters-4 {a list of the wrong length fails} -body {
    set parameters [model::ideal_parameters]
    dict set parameters q1 [lrange [dict get $parameters q1] 1 end]
    model::write_parameters $parameters [file join $work written.txt]
} -returnCodes error -match glob -result {model: q1 needs 14 values*}

test parameters-5 {a garbled list value fails} -body {
    set parameters [model::ideal_parameters]
    dict set parameters trips [lreplace [dict get $parameters trips] 3 3 nan]
    model::write_parameters $parameters [file join $work written.txt]
} -returnCodes error -result {model: trips holds 'nan', not a number}

test parameters-6 {an unknown key fails} -body {
    model::write_parameters [with {clip3 1.0}] [file join $work written.txt]
} -returnCodes error -result {model: 'clip3' is no parameter of the model}

test parameters-7 {thresholds out of order fail} -body {
    model::write_parameters [with {trips {-0.6 -0.4 -0.2 0.0 0.3 0.2 0.6}}] [file join $work written.txt]
} -returnCodes error -result {model: trips must ascend, has 0.3 then 0.2}

test parameters-8 {a gain curve whose two lists differ in length fails} -body {
    model::write_parameters [with {gain2_v {-0.5 0.0 0.5} gain2 {300 400}}] [file join $work written.txt]
} -returnCodes error -match glob -result {model: gain2 needs 3 values*}

test parameters-9 {a negative noise, a settling of 1 and a fractional seed fail} -body {
    set messages {}
    foreach change {{thermal_rms -1e-6} {settle2 1.0} {seed 1.5}} {
        catch {model::write_parameters [with $change] [file join $work written.txt]} message
        lappend messages $message
    }
    set messages
} -result {{model: thermal_rms is -1e-6, below 0} {model: settle2 must be below 1} {model: seed '1.5' is no integer from 0 to 2^31 - 1}}

# failures of a run

test run-1 {options without clocks, or with an unknown key, fail} -body {
    set messages {}
    foreach options {{dc 0.1} {clocks 10 tone 1} {clocks 0}} {
        catch {model::simulate [model::ideal_parameters] $options $work} message
        lappend messages $message
    }
    set messages
} -result {{model: the options give no clocks} {model: 'tone' is no option of the model run} {model: clocks '0' is no positive whole number}}

test run-2 {a run that stops with an error fails} -setup {
    set saved $model::root
    set copy [file join $work stopped]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $saved model] [file join $saved rtl] $copy
    set path [file join $copy model bench.sv]
    set fh [open $path r]
    set text [read $fh]
    close $fh
    write_text $path [string map {{modulator.load(params);} {$fatal(1, "planted stop");}} $text]
    set model::root $copy
} -body {
    model::simulate [model::ideal_parameters] {clocks 10} [file join $work stopped run]
} -cleanup {
    set model::root $saved
} -returnCodes error -match glob -result {model: vvp failed:*planted stop*}

test run-3 {a source that does not compile fails} -setup {
    set saved $model::root
    set copy [file join $work broken]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $saved model] [file join $saved rtl] $copy
    set path [file join $copy model modulator.sv]
    set fh [open $path a]
    puts $fh "module broken (; endmodule"
    close $fh
    set model::root $copy
} -body {
    model::simulate [model::ideal_parameters] {clocks 10} [file join $work broken run]
} -cleanup {
    set model::root $saved
} -returnCodes error -match glob -result {model: iverilog failed:*}

test run-4 {the model refuses a parameter file with a key out of place} -body {
    set image [model::compile $work]
    set path [write_text [file join $work shuffled.txt] "cf1 1 2.88e-12\ncs1 1 1.44e-12\n"]
    model::run vvp vvp -n $image +params=$path +clocks=10
} -returnCodes error -match glob -result {*found parameter 'cf1' where 'cs1' belongs*}

test run-5 {a short output, a missing one and a non-number fail} -body {
    set messages {}
    set short [write_text [file join $work short.txt] "3\n4\n"]
    set garbled [write_text [file join $work garbled.txt] "3\nx\n4\n"]
    foreach {path count} [list $short 3 [file join $work absent.txt] 3 $garbled 3] {
        catch {model::read_numbers $path integer $count 1} message
        lappend messages [string map [list $work WORK] $message]
    }
    set messages
} -result {{model: WORK/short.txt has 2 lines, expected 3} {model: the run wrote no WORK/absent.txt} {model: WORK/garbled.txt line 2: 'x' is not a number}}

test tone-1 {the tone test of the ideal loop puts the tone near 1 kHz and reads the ideal loop's sndr} -body {
    set result [model::tone_sndr [model::ideal_parameters] [expr {0.8 * 10 ** (-3 / 20.0)}] [file join $work tone]]
    list [format %.2f [dict get $result tone_hz]] [expr {[dict get $result sndr_db] > 90 && [dict get $result sndr_db] < 100}]
} -result {1000.98 1}

test tone-2 {a tone at -60 dBFS reads near 60 dB less} -body {
    set result [model::tone_sndr [model::ideal_parameters] [expr {0.8 * 10 ** (-60 / 20.0)}] [file join $work tone]]
    expr {[dict get $result sndr_db] > 30 && [dict get $result sndr_db] < 40}
} -result 1

file delete -force $work
cleanupTests
