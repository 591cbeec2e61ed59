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
        set code 0
        foreach bit $bits {
            set v [value_at $times [column $table $bit] $t]
            if {$v > 0.8 * $vdd} {
                incr code
            } elseif {$v >= 0.2 * $vdd} {
                error "measure: $bit at [format %.4g $v] V is no logic level at [format %.6g $t] s"
            }
        }
        lappend codes $code
    }
    return $codes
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
