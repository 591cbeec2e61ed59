package provide jersigma::measure 1.0

namespace eval measure {
    variable boltzmann 1.380649e-23
    variable full_scale 1.6
    variable dac_step [expr {0.8 / 7.0}]
}

# tables

# finite numbers only; tcl's own test takes nan and inf
proc measure::number {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no table $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    if {[llength $lines] < 2} {
        error "measure: $path has no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: $path has no header of vector names"
        }
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "measure: $path row $row has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names value $fields {
            if {![number $value]} {
                error "measure: $path row $row: '$value' is not a number"
            }
            dict lappend table $name $value
        }
        incr row
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no vector '$name' in table ([dict keys $table])"
    }
    return [dict get $table $name]
}

# ngspice prints measures as "name = value"; a measure that failed is absent or says failed
proc measure::read_figures {path names} {
    if {![file readable $path]} {
        error "measure: no log $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set figures {}
    foreach name $names {
        set quoted [regsub -all {[][{}()*+?.\\^$|]} [string tolower $name] {\\&}]
        set pattern "(?n)^\\s*$quoted\\s*=\\s*(\\S+)"
        if {![regexp -nocase -- $pattern $text -> value]} {
            error "measure: '$name' missing from $path"
        }
        if {![number $value]} {
            error "measure: '$name' in $path is '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# waveforms

proc measure::crossings {times values level edge} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: crossings needs two equal vectors of at least two points"
    }
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not '$edge'"
    }
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up [expr {$v0 < $level && $v >= $level}]
        set down [expr {$v0 > $level && $v <= $level}]
        if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
            lappend result [expr {$t0 + ($level - $v0) * ($t - $t0) / double($v - $v0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $result
}

proc measure::value_at {times values t} {
    set n [llength $times]
    if {$n == 0 || $t < [lindex $times 0] || $t > [lindex $times end]} {
        error "measure: time $t outside the waveform"
    }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    set ta [lindex $times $lo]
    set tb [lindex $times $hi]
    set va [lindex $values $lo]
    set vb [lindex $values $hi]
    if {$tb == $ta} { return $vb }
    return [expr {$va + ($vb - $va) * ($t - $ta) / double($tb - $ta)}]
}

# time average by trapezoids over [t1, t2]
proc measure::average {times values t1 t2} {
    if {$t2 <= $t1} {
        error "measure: averaging window ends before it starts"
    }
    set area 0.0
    set ta $t1
    set va [value_at $times $values $t1]
    foreach t $times v $values {
        if {$t <= $t1} continue
        if {$t >= $t2} break
        set area [expr {$area + 0.5 * ($va + $v) * ($t - $ta)}]
        set ta $t
        set va $v
    }
    set vb [value_at $times $values $t2]
    set area [expr {$area + 0.5 * ($va + $vb) * ($t2 - $ta)}]
    return [expr {$area / ($t2 - $t1)}]
}

# time from start until the waveform stays within tol (relative) of its value at stop
proc measure::settle_time {times values start stop tol} {
    if {$stop <= $start} {
        error "measure: settling window ends before it starts"
    }
    set final [value_at $times $values $stop]
    set band [expr {abs($final) * $tol}]
    if {$band == 0} {
        error "measure: final value is zero, a relative band is undefined"
    }
    set window {}
    foreach t $times v $values {
        if {$t >= $start && $t <= $stop} { lappend window $t $v }
    }
    set last -1
    set index 0
    foreach {t v} $window {
        if {abs($v - $final) > $band} { set last $index }
        incr index
    }
    if {$last < 0} {
        return 0.0
    }
    if {$last == $index - 1} {
        error "measure: no settling within [expr {$stop - $start}] s"
    }
    lassign [lrange $window [expr {2 * $last}] [expr {2 * $last + 3}]] ta va tb vb
    set edge [expr {$va > $final ? $final + $band : $final - $band}]
    return [expr {$ta + ($edge - $va) * ($tb - $ta) / double($vb - $va) - $start}]
}

# time from t0 until every series stays within tol (relative) of its reference; the series are sampled at times
proc measure::startup_time {times series refs tol t0} {
    if {[llength $series] != [llength $refs] || [llength $series] == 0} {
        error "measure: startup needs one reference for each series"
    }
    set count [llength $times]
    foreach values $series ref $refs {
        if {[llength $values] != $count} {
            error "measure: a startup series has [llength $values] samples, the times $count"
        }
        if {$ref == 0} {
            error "measure: a reference of zero leaves no relative band"
        }
    }
    set first 0
    for {set i 0} {$i < $count} {incr i} {
        foreach values $series ref $refs {
            if {abs([lindex $values $i] - $ref) > $tol * abs($ref)} {
                set first [expr {$i + 1}]
                break
            }
        }
    }
    if {$first >= $count} {
        error "measure: the circuit is not in its running state at the end"
    }
    return [expr {max(0.0, [lindex $times $first] - $t0)}]
}

# sampling and margins

# charge error of one sampled side against the ideal vcm - vin, relative to the signal vin - vcm
proc measure::sampling_residual {top bottom vcm vin} {
    if {$vin == $vcm} {
        error "measure: an input at vcm leaves no signal to refer the residual to"
    }
    return [expr {(($top - $bottom) - ($vcm - $vin)) / ($vin - $vcm)}]
}

# the entry of {name margin ...} lists with the least margin
proc measure::least_margin {entries} {
    if {[llength $entries] == 0} {
        error "measure: no devices to compare"
    }
    set least {}
    foreach entry $entries {
        if {![number [lindex $entry 1]]} {
            error "measure: margin of [lindex $entry 0] is '[lindex $entry 1]'"
        }
        if {$least eq {} || [lindex $entry 1] < [lindex $least 1]} {
            set least $entry
        }
    }
    return $least
}

proc measure::first_after {edges t} {
    foreach edge $edges {
        if {$edge > $t} { return $edge }
    }
    return {}
}

# mean change from one sample to the next
proc measure::mean_step {values} {
    if {[llength $values] < 2} {
        error "measure: a step needs at least two samples"
    }
    return [expr {([lindex $values end] - [lindex $values 0]) / double([llength $values] - 1)}]
}

# codes

# thermometer bits at one time, each of which must be at a logic level
proc measure::thermometer_at {table bits t vdd} {
    set times [column $table time]
    set levels {}
    foreach bit $bits {
        set v [value_at $times [column $table $bit] $t]
        if {$v > 0.8 * $vdd} {
            lappend levels 1
        } elseif {$v < 0.2 * $vdd} {
            lappend levels 0
        } else {
            error "measure: $bit at [format %.4g $v] V is no logic level at [format %.6g $t] s"
        }
    }
    return $levels
}

proc measure::sample_codes {table clock bits delay vdd} {
    set times [column $table time]
    set edges [crossings $times [column $table $clock] [expr {$vdd / 2.0}] rise]
    if {[llength $edges] == 0} {
        error "measure: no rising edge on $clock"
    }
    set codes {}
    foreach edge $edges {
        set t [expr {$edge + $delay}]
        if {$t > [lindex $times end]} break
        lappend codes [tcl::mathop::+ {*}[thermometer_at $table $bits $t $vdd]]
    }
    return $codes
}

# times of the strobes whose decision, read decided after the strobe rises, is not the thermometer that
# the next clock edge presents, read fed after that edge
proc measure::slips {table strobe clock bits decided fed vdd} {
    set times [column $table time]
    set strobes [crossings $times [column $table $strobe] [expr {$vdd / 2.0}] rise]
    set edges [crossings $times [column $table $clock] [expr {$vdd / 2.0}] rise]
    if {[llength $strobes] == 0} {
        error "measure: no rising edge on $strobe"
    }
    set slips {}
    set compared 0
    foreach t $strobes {
        set edge [first_after $edges [expr {$t + $decided}]]
        if {$edge eq {} || $edge + $fed > [lindex $times end]} break
        if {[thermometer_at $table $bits [expr {$t + $decided}] $vdd] ne [thermometer_at $table $bits [expr {$edge + $fed}] $vdd]} {
            lappend slips $t
        }
        incr compared
    }
    if {$compared == 0} {
        error "measure: no strobe is followed by a clock edge"
    }
    return $slips
}

proc measure::code_volts {code} {
    variable dac_step
    return [expr {(2.0 * $code - 7.0) * $dac_step}]
}

proc measure::mean_code {codes first count} {
    if {$first < 0 || $count < 1 || $first + $count > [llength $codes]} {
        error "measure: need codes $first to [expr {$first + $count - 1}], have [llength $codes]"
    }
    set sum 0.0
    foreach code [lrange $codes $first [expr {$first + $count - 1}]] {
        if {![string is integer -strict $code] || $code < 0 || $code > 7} {
            error "measure: '$code' is no 3-bit code"
        }
        set sum [expr {$sum + $code}]
    }
    return [expr {$sum / $count}]
}

# error of the mean output against a differential input, in percent of the 1.6 V full scale
proc measure::error_pct_fs {mean input} {
    variable full_scale
    return [expr {100.0 * ([code_volts $mean] - $input) / $full_scale}]
}

proc measure::missing_codes {codes} {
    if {[llength $codes] == 0} {
        error "measure: no codes"
    }
    set missing 0
    for {set code 0} {$code < 8} {incr code} {
        if {[lsearch -exact $codes $code] < 0} { incr missing }
    }
    return $missing
}

# power

# energies in joules, each the integral of the power that one source delivers over the span
proc measure::power_uw {energies span} {
    if {$span <= 0} {
        error "measure: power needs a positive time span"
    }
    if {[llength $energies] == 0} {
        error "measure: power needs at least one source"
    }
    set total 0.0
    foreach energy $energies {
        if {![number $energy]} {
            error "measure: energy '$energy' is not a number"
        }
        set total [expr {$total + $energy}]
    }
    return [expr {1e6 * $total / $span}]
}

# noise

# integral of density^2 over f1..f2, with density in V/sqrt(Hz), trapezoids on a log-spaced sweep
proc measure::integrate_density {freqs density f1 f2} {
    if {[llength $freqs] != [llength $density] || [llength $freqs] < 2} {
        error "measure: noise needs two equal vectors"
    }
    if {$f1 < [lindex $freqs 0] * 0.999 || $f2 > [lindex $freqs end] * 1.001} {
        error "measure: band $f1 to $f2 Hz lies outside the sweep"
    }
    set total 0.0
    set fa [lindex $freqs 0]
    set sa [expr {[lindex $density 0] ** 2}]
    foreach fb [lrange $freqs 1 end] d [lrange $density 1 end] {
        set sb [expr {$d ** 2}]
        set lo [expr {max($fa, $f1)}]
        set hi [expr {min($fb, $f2)}]
        if {$hi > $lo} {
            set s_lo [expr {$sa + ($sb - $sa) * ($lo - $fa) / ($fb - $fa)}]
            set s_hi [expr {$sa + ($sb - $sa) * ($hi - $fa) / ($fb - $fa)}]
            set total [expr {$total + 0.5 * ($s_lo + $s_hi) * ($hi - $lo)}]
        }
        set fa $fb
        set sa $sb
    }
    return $total
}

# summing-node noise referred to the input: in band once, the rest folded by 1/osr, times the charge gain
proc measure::ota_noise {freqs density gain osr band top} {
    set inband [integrate_density $freqs $density [lindex $freqs 0] $band]
    set folded [expr {[integrate_density $freqs $density $band $top] / $osr}]
    return [dict create \
        inband_v2 [expr {$gain * $gain * $inband}] \
        folded_v2 [expr {$gain * $gain * $folded}]]
}

proc measure::ktc_v2 {temp_c cs cdac osr} {
    variable boltzmann
    if {$cs <= 0 || $cdac < 0} {
        error "measure: capacitors must be positive"
    }
    set kt [expr {$boltzmann * ($temp_c + 273.15)}]
    return [expr {2.0 * $kt / ($osr * $cs) * (1.0 + $cdac / $cs)}]
}

# spectrum

# the mean of values and the values less their mean under a blackman window, as {mean windowed}. The mean
# is taken out first, so that an offset does not leak into the lobe of a tone near dc. what names a value
# in the error for one that is not a number.
proc measure::blackman_window {values what} {
    set count [llength $values]
    set sum 0.0
    set index 0
    foreach value $values {
        if {![number $value]} {
            error "measure: $what $index is '$value', not a number"
        }
        set sum [expr {$sum + $value}]
        incr index
    }
    set mean [expr {$sum / $count}]
    set pi [expr {acos(-1)}]
    set windowed {}
    set n 0
    foreach value $values {
        set phase [expr {2.0 * $pi * $n / $count}]
        lappend windowed [expr {(0.42 - 0.5 * cos($phase) + 0.08 * cos(2.0 * $phase)) * ($value - $mean)}]
        incr n
    }
    return [list $mean $windowed]
}

# powers of bins 0 to top of one sample a clock, blackman-windowed with the mean taken out
proc measure::blackman_powers {samples top} {
    set count [llength $samples]
    set windowed [lindex [blackman_window $samples sample] 1]

    # twiddles
    set pi [expr {acos(-1)}]
    set cosines {}
    set sines {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {2.0 * $pi * $n / $count}]
        lappend cosines [expr {cos($phase)}]
        lappend sines [expr {sin($phase)}]
    }

    set powers {}
    for {set k 0} {$k <= $top} {incr k} {
        set re 0.0
        set im 0.0
        set m 0
        foreach value $windowed {
            set re [expr {$re + $value * [lindex $cosines $m]}]
            set im [expr {$im - $value * [lindex $sines $m]}]
            set m [expr {($m + $k) % $count}]
        }
        lappend powers [expr {$re * $re + $im * $im}]
    }
    return $powers
}

# last bin within a band edge, for a record of count samples
proc measure::band_bins {count rate band} {
    if {![number $rate] || ![number $band] || $band <= 0 || $band > $rate / 2.0} {
        error "measure: a band edge of '$band' Hz does not lie within half the rate of '$rate' Hz"
    }
    return [expr {int(floor($band * $count / double($rate) + 1e-9))}]
}

# sndr over 0 to band of one sample a clock, the tone being the largest bin. A blackman window spreads a tone
# on a bin over two bins either side, so a tone three bins from dc stays clear of the dc lobe, and its
# sidelobes fall faster than second-order noise rises.
proc measure::sndr_db {samples rate band} {
    set lobe 2
    set count [llength $samples]
    set last [band_bins $count $rate $band]
    if {$last < 2 * $lobe + 2} {
        set needed [expr {int(ceil((2 * $lobe + 2) * $rate / double($band)))}]
        error "measure: $count samples do not resolve the band, a tone clear of dc needs $needed"
    }

    # bins up to a lobe past the band edge, to see a tone just outside
    set powers [blackman_powers $samples [expr {$last + $lobe}]]

    set tone 0
    for {set k 1} {$k < [llength $powers]} {incr k} {
        if {[lindex $powers $k] > [lindex $powers $tone]} { set tone $k }
    }
    set signal 0.0
    set noise 0.0
    for {set k 0} {$k < [llength $powers]} {incr k} {
        if {abs($k - $tone) <= $lobe} {
            set signal [expr {$signal + [lindex $powers $k]}]
        } elseif {$k > $lobe && $k <= $last} {
            set noise [expr {$noise + [lindex $powers $k]}]
        }
    }
    if {$signal <= $noise} {
        error "measure: no tone stands above the noise in the band"
    }
    if {$tone <= $lobe} {
        error "measure: the tone at bin $tone falls in the dc bins 0 to $lobe"
    }
    if {$tone + $lobe > $last} {
        error "measure: the tone at bin $tone lies outside the band, whose edge is bin $last"
    }
    if {$noise == 0} {
        error "measure: the band holds no noise, so the sndr has no bound"
    }
    return [expr {10.0 * log10($signal / $noise)}]
}

# sndr of a short record that holds exactly periods cycles of its tone, so the tone sits on bin periods and
# its blackman lobe on the two bins either side, down to bin 0 for a tone near dc. The band's other bins
# from 1 to its edge are noise, and their mean power is scaled to every bin of the band, 1 to the edge.
proc measure::sndr_periodic_db {samples rate band periods} {
    set lobe 2
    set count [llength $samples]
    set last [band_bins $count $rate $band]
    if {![string is integer -strict $periods] || $periods < 1} {
        error "measure: '$periods' is not a whole number of periods"
    }
    if {$periods + $lobe >= $last} {
        error "measure: $count samples give a band of $last bins, which holds no noise bin beside the tone's lobe on bin $periods"
    }

    set powers [blackman_powers $samples $last]
    lassign [tone_and_noise $powers $periods $lobe 1 $last] signal noise
    return [expr {10.0 * log10($signal / $noise)}]
}

# power of a tone's lobe, and of the noise in bins first to last outside it, scaled to the whole band of
# last bins; a tone that does not stand above the noise, or a band without noise, fails
proc measure::tone_and_noise {powers tone lobe first last} {
    set signal 0.0
    set noise 0.0
    set bins 0
    for {set k 0} {$k <= $last} {incr k} {
        if {abs($k - $tone) <= $lobe} {
            set signal [expr {$signal + [lindex $powers $k]}]
        } elseif {$k >= $first} {
            set noise [expr {$noise + [lindex $powers $k]}]
            incr bins
        }
    }
    if {$bins == 0} {
        error "measure: the band holds no bin outside the tone's lobe"
    }
    set noise [expr {$noise * $last / double($bins)}]
    if {$signal <= $noise} {
        error "measure: no tone stands above the noise in the band"
    }
    if {$noise == 0} {
        error "measure: the band holds no noise, so the sndr has no bound"
    }
    return [list $signal $noise $bins]
}

# codes of the ideal loop for one differential input a clock, with a = 1/2, b = 2 and both integrators
# delaying; the quantizer counts the thresholds at (i - 3) * 2/7 * 0.8 V that v2 exceeds
proc measure::ideal_loop {inputs} {
    variable dac_step
    if {[llength $inputs] == 0} {
        error "measure: the ideal loop has no inputs"
    }
    set a 0.5
    set b 2.0
    set v1 0.0
    set v2 0.0
    set codes {}
    foreach x $inputs {
        if {![number $x]} {
            error "measure: input '$x' is not a number"
        }
        set code 0
        for {set i 0} {$i < 7} {incr i} {
            if {$v2 > ($i - 3) * 2.0 * $dac_step} { incr code }
        }
        set y [code_volts $code]
        set next1 [expr {$v1 + $a * ($x - $y)}]
        set next2 [expr {$v2 + $b * ($v1 - $y)}]
        set v1 $next1
        set v2 $next2
        lappend codes $code
    }
    return $codes
}

# largest movement of a node over a window that ends where each strobe edge starts, and apart from it
# the largest movement from that start to the edge's middle; starts and middles pair edge by edge
proc measure::edge_movements {times values starts middles window} {
    if {[llength $starts] == 0 || [llength $starts] != [llength $middles]} {
        error "measure: [llength $starts] edge starts and [llength $middles] middles"
    }
    if {![string is double -strict $window] || $window <= 0} {
        error "measure: window '$window' is not a positive time"
    }
    set before 0.0
    set during 0.0
    foreach start $starts middle $middles {
        if {$middle < $start} {
            error "measure: edge middle at $middle comes before its start at $start"
        }
        set level [value_at $times $values $start]
        set before [expr {max($before, abs($level - [value_at $times $values [expr {$start - $window}]]))}]
        set during [expr {max($during, abs([value_at $times $values $middle] - $level))}]
    }
    return [list $before $during]
}

# threshold of one comparator from its decisions on a rising ramp: the split that the fewest decisions
# contradict, midway between the inputs on either side; returns the threshold and that count
proc measure::trip_point {inputs decisions} {
    set count [llength $inputs]
    if {$count < 2 || $count != [llength $decisions]} {
        error "measure: trip point needs as many decisions as inputs, at least two ([llength $inputs] and [llength $decisions])"
    }
    foreach d $decisions {
        if {$d ne "0" && $d ne "1"} { error "measure: decision '$d' is neither 0 nor 1" }
    }
    set misfits [llength [lsearch -all -exact $decisions 0]]
    set best $misfits
    set split 0
    for {set k 0} {$k < $count} {incr k} {
        if {[lindex $decisions $k]} { incr misfits } else { incr misfits -1 }
        if {$misfits < $best} {
            set best $misfits
            set split [expr {$k + 1}]
        }
    }
    if {$split == 0 || $split == $count} {
        error "measure: no crossing inside the ramp from [lindex $inputs 0] to [lindex $inputs end]"
    }
    set trip [expr {([lindex $inputs [expr {$split - 1}]] + [lindex $inputs $split]) / 2.0}]
    return [list $trip $best]
}

# dac charges

# steps, patterns and injected hold one entry a clock: the change of a feedback capacitor's voltage over
# the clock, the thermometer bits in force, and 1 where a known charge was added beside the dac
proc measure::check_clocks {steps patterns injected} {
    set count [llength $steps]
    if {$count < 3 || [llength $patterns] != $count || [llength $injected] != $count} {
        error "measure: need as many patterns and injection flags as steps, at least three ([llength $steps], [llength $patterns], [llength $injected])"
    }
    set width [llength [lindex $patterns 0]]
    foreach step $steps pattern $patterns flag $injected {
        if {![number $step]} {
            error "measure: step '$step' is not a number"
        }
        if {$width == 0 || [llength $pattern] != $width} {
            error "measure: pattern '$pattern' does not have the [llength [lindex $patterns 0]] bits of the first"
        }
        foreach bit [concat $pattern $flag] {
            if {$bit ne "0" && $bit ne "1"} {
                error "measure: '$bit' in pattern '$pattern' or its injection flag is neither 0 nor 1"
            }
        }
    }
}

# step of the known charge: its clock's step against the mean of its two neighbours, which must carry
# the same pattern and no charge of their own, so that a linear drift of the other charges cancels
proc measure::known_step {steps patterns injected} {
    check_clocks $steps $patterns $injected
    set found {}
    for {set k 0} {$k < [llength $steps]} {incr k} {
        if {![lindex $injected $k]} continue
        set before [expr {$k - 1}]
        set after [expr {$k + 1}]
        if {$before < 0 || $after >= [llength $steps] || [lindex $injected $before] || [lindex $injected $after]
                || [lindex $patterns $before] ne [lindex $patterns $k] || [lindex $patterns $after] ne [lindex $patterns $k]} {
            error "measure: the known charge in clock $k lacks a neighbour on each side with its pattern and no charge"
        }
        lappend found [expr {[lindex $steps $k] - ([lindex $steps $before] + [lindex $steps $after]) / 2.0}]
    }
    if {[llength $found] == 0} {
        error "measure: no clock carries the known charge"
    }
    set step [expr {[tcl::mathop::+ {*}$found] / double([llength $found])}]
    if {$step == 0} {
        error "measure: the known charge leaves no step"
    }
    return $step
}

# charge of each bit, in the unit and sense of the known charge. A clock whose pattern differs from the
# one before in a single bit, neither of them carrying the known charge, changes the step by twice that
# bit's charge. The turns on and off of a bit are averaged, so that a linear drift of the rest cancels.
proc measure::bit_charges {steps patterns injected charge} {
    if {![number $charge] || $charge == 0} {
        error "measure: the known charge '$charge' is no number other than zero"
    }
    set known [known_step $steps $patterns $injected]
    set width [llength [lindex $patterns 0]]
    set turns [lrepeat $width {{} {}}]
    for {set k 1} {$k < [llength $steps]} {incr k} {
        if {[lindex $injected $k] || [lindex $injected $k-1]} continue
        set changed {}
        for {set bit 0} {$bit < $width} {incr bit} {
            if {[lindex $patterns $k $bit] != [lindex $patterns $k-1 $bit]} { lappend changed $bit }
        }
        if {[llength $changed] != 1} continue
        set bit [lindex $changed 0]
        set change [expr {([lindex $steps $k] - [lindex $steps $k-1]) / 2.0}]
        if {[lindex $patterns $k $bit]} {
            lset turns $bit 0 [concat [lindex $turns $bit 0] $change]
        } else {
            lset turns $bit 1 [concat [lindex $turns $bit 1] [expr {-$change}]]
        }
    }
    set charges {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lassign [lindex $turns $bit] ons offs
        if {[llength $ons] == 0 || [llength $offs] == 0} {
            error "measure: bit $bit is not turned both on and off on its own"
        }
        set mean [expr {([tcl::mathop::+ {*}$ons] / double([llength $ons]) + [tcl::mathop::+ {*}$offs] / double([llength $offs])) / 2.0}]
        lappend charges [expr {$charge * $mean / $known}]
    }
    return $charges
}

# mean of the values and the largest deviation of one from it, in percent of the mean
proc measure::spread_pct {values} {
    if {[llength $values] == 0} {
        error "measure: no values to compare"
    }
    foreach value $values {
        if {![number $value]} {
            error "measure: value '$value' is not a number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$mean == 0} {
        error "measure: a mean of zero leaves no relative spread"
    }
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value - $mean))}]
    }
    return [list $mean [expr {100.0 * $largest / abs($mean)}]]
}

# decimated words

# discrete fourier transform of a record whose length is a power of two, radix 2 in place
proc measure::fft {real imaginary} {
    set count [llength $real]
    if {$count < 2 || ($count & ($count - 1)) != 0 || [llength $imaginary] != $count} {
        error "measure: the fft needs two equal lists of a power of two values, not [llength $real] and [llength $imaginary]"
    }

    # bit-reversed order
    set j 0
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $real $i]
            lset real $i [lindex $real $j]
            lset real $j $swap
            set swap [lindex $imaginary $i]
            lset imaginary $i [lindex $imaginary $j]
            lset imaginary $j $swap
        }
        set bit [expr {$count >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # twiddles
    set pi [expr {acos(-1)}]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend cosines [expr {cos(2.0 * $pi * $k / $count)}]
        lappend sines [expr {-sin(2.0 * $pi * $k / $count)}]
    }

    # butterflies
    for {set span 1} {$span < $count} {set span [expr {2 * $span}]} {
        set size [expr {2 * $span}]
        set stride [expr {$count / $size}]
        for {set k 0} {$k < $span} {incr k} {
            set wr [lindex $cosines [expr {$k * $stride}]]
            set wi [lindex $sines [expr {$k * $stride}]]
            for {set a $k} {$a < $count} {incr a $size} {
                set b [expr {$a + $span}]
                set br [lindex $real $b]
                set bi [lindex $imaginary $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $real $a]
                set ai [lindex $imaginary $a]
                lset real $a [expr {$ar + $tr}]
                lset imaginary $a [expr {$ai + $ti}]
                lset real $b [expr {$ar - $tr}]
                lset imaginary $b [expr {$ai - $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# sndr over 0 to band of decimated words, the filter's droop left in. The tone is the largest bin above
# the dc bins 0 to 3, and the signal is its blackman main lobe, the tone's bin and three either side. The
# other bins from 4 to the band edge are noise, scaled to every bin of the band, 1 to the edge. The mean is
# taken out before the window and returned as the offset.
# The record must hold a whole number of the tone's periods, because a tone half a bin off reads no more
# than 55 dB from the window's leakage alone.
proc measure::words_sndr {words rate band} {
    set lobe 3
    set count [llength $words]
    if {$count < 4096} {
        error "measure: $count words, at least 4096 are needed"
    }
    if {($count & ($count - 1)) != 0} {
        error "measure: $count words, the fft needs a power of two"
    }
    lassign [blackman_window $words word] offset windowed
    set last [band_bins $count $rate $band]

    # spectrum
    lassign [fft $windowed [lrepeat $count 0.0]] real imaginary
    set powers {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        lappend powers [expr {[lindex $real $k] ** 2 + [lindex $imaginary $k] ** 2}]
    }

    # tone, signal and noise
    set tone [expr {$lobe + 1}]
    for {set k $tone} {$k <= $last} {incr k} {
        if {[lindex $powers $k] > [lindex $powers $tone]} { set tone $k }
    }
    if {$tone - $lobe <= $lobe} {
        error "measure: the tone at bin $tone has its lobe in the dc bins 0 to $lobe"
    }
    if {$tone + $lobe > $last} {
        error "measure: the tone at bin $tone has its lobe past the band edge at bin $last"
    }
    # the dc bins 0 to lobe count neither as signal nor as noise
    lassign [tone_and_noise $powers $tone $lobe [expr {$lobe + 1}] $last] signal noise counted
    return [dict create \
        sndr_db [expr {10.0 * log10($signal / $noise)}] \
        offset $offset \
        tone_hz [expr {$tone * double($rate) / $count}] \
        tone_bin $tone \
        signal_bins [list [expr {$tone - $lobe}] [expr {$tone + $lobe}]] \
        noise_bins $counted \
        band_bins $last \
        powers $powers]
}
