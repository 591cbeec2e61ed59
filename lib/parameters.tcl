package provide jersigma::parameters 1.0

# parameters of the behavioural model at one corner, from block simulations on the corner's header and
# netlist, and the model's own draw of the dac unit errors

namespace eval parameters {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable osr 64
    # each dac unit's bottom plate moves by this much from vcm to a reference
    variable reference 0.4
    variable mask 0xffffffffffffffff
}

# dac unit draw

# fnv-1a of a text, 64 bits
proc parameters::hash {text} {
    variable mask
    set h 0xcbf29ce484222325
    foreach byte [split [encoding convertto utf-8 $text] {}] {
        scan $byte %c code
        set h [expr {(($h ^ $code) * 0x100000001b3) & $mask}]
    }
    return $h
}

# one splitmix64 output for a state
proc parameters::mix {state} {
    variable mask
    set z [expr {($state + 0x9e3779b97f4a7c15) & $mask}]
    set z [expr {(($z ^ ($z >> 30)) * 0xbf58476d1ce4e5b9) & $mask}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94d049bb133111eb) & $mask}]
    return [expr {$z ^ ($z >> 31)}]
}

# standard normal value for a key, from the seed and the key alone, so that a draw does not depend on
# the order or the numbering of a netlist
proc parameters::normal {seed key} {
    variable mask
    set state [hash "$seed/$key"]
    set first [mix $state]
    set second [mix [expr {($state + 0x9e3779b97f4a7c15) & $mask}]]
    set u1 [expr {(($first >> 11) + 0.5) / 9007199254740992.0}]
    set u2 [expr {($second >> 11) / 9007199254740992.0}]
    return [expr {sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1) * $u2)}]
}

# a parameter of the kit's model files that the header includes, with the header's own parameters
# (corner_factor and the like) put into its expression; a statistical tail after the braces is dropped
proc parameters::kit_value {header name} {
    set fh [open $header r]
    set text [read $fh]
    close $fh
    set own {}
    foreach {-> key value} [regexp -all -inline -line {^\.param\s+(\w+)\s*=\s*(\S+)} $text] {
        dict set own $key $value
    }
    if {[dict exists $own $name]} {
        return [dict get $own $name]
    }
    foreach {-> path} [regexp -all -inline -line {^\.include\s+(\S+)} $text] {
        if {![file readable $path]} continue
        set fh [open $path r]
        set body [read $fh]
        close $fh
        if {![regexp -line -- "(?:^|\\s|\\+)$name\\s*=\\s*(\\{\[^\}\]*\\}|\[^\\s;\]+)" $body -> value]} continue
        set value [string trim $value "{}"]
        dict for {key level} $own {
            set value [regsub -all "\\m$key\\M" $value $level]
        }
        if {[catch {expr $value} result]} {
            error "parameters: $name in $path is '$value', which does not evaluate"
        }
        return $result
    }
    error "parameters: no file of $header sets $name"
}

# capacitance of one mim unit at the header's corner, and its relative mismatch sigma, as the kit's
# model of sky130_fd_pr__cap_mim_m3_1 computes them
proc parameters::mim {header w l} {
    set dw [expr {[kit_value $header sw_cap_mim_dw] * 1e6}]
    set area [expr {($w + $dw) * ($l + $dw)}]
    set sigma [expr {[kit_value $header mismatch_factor] * [kit_value $header sw_mm_cmim] / sqrt($area)}]
    return [list [expr {[kit_value $header sw_cap_mim_ca] * $area}] $sigma]
}

# dac units of a subcircuit body: top plate on tpp or tpn, bottom plate on a dac net. Each is named by
# cell, plates and its place among the units on the same plates, which is the same in the schematic, in
# the extracted netlist and in any renumbering of either.
proc parameters::dac_units {cell body} {
    set units {}
    set seen {}
    foreach line [split $body \n] {
        if {![regexp -nocase {^x\S*\s+(tp[pn])\s+(d[pn]\d+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> top bottom rest]} continue
        if {![regexp -nocase {(?:^|\s)w=(\S+)} $rest -> w] || ![regexp -nocase {(?:^|\s)l=(\S+)} $rest -> l]} {
            error "parameters: no w and l in '$line'"
        }
        set plates "$top.$bottom"
        dict incr seen $plates
        lappend units [list "$cell.$plates.[expr {[dict get $seen $plates] - 1}]" $bottom $w $l]
    }
    return $units
}

# relative error of each dac unit: the kit's sigma for its area times the model's own draw
proc parameters::unit_errors {header seed units} {
    set errors {}
    foreach unit $units {
        lassign $unit key bottom w l
        lassign [mim $header $w $l] capacitance sigma
        dict set errors $key [expr {$sigma * [normal $seed $key]}]
    }
    return $errors
}

# block simulations

# starts one block simulation in its own folder under dir, as a child that prints its figures. Its
# ngspice run is kept (lib/spice.tcl), so that the model bench and the loop bench at one corner share it,
# and it runs below the loop's corner runs, which set the wall time of CI, at the priority of the loop's
# mismatch samples and above the start-up and overload benches, because a loop corner run waits for it
# at its end.
proc parameters::launch {dir name args} {
    variable root
    set folder [file join $dir $name]
    file mkdir $folder
    set out [file join $folder figures.txt]
    set command [list env SIGNOFF_DIR=$folder SPICE_KEEP=1 nice -n 5 [info nameofexecutable] {*}$args >& $out]
    set here [pwd]
    cd $root
    # opened for writing only, because the child's output goes to its file; close waits for it
    set channel [open |$command w]
    cd $here
    return [list $channel $out $folder]
}

# the five block simulations that the model needs, side by side, one thread each
proc parameters::start {dir} {
    variable root
    set jobs {}
    dict set jobs noise [launch $dir noise benches/noise.tcl]
    dict set jobs dac1 [launch $dir dac1 benches/dac1_charge.tcl]
    dict set jobs curves [launch $dir curves benches/deck.tcl benches/ota_curves.sp]
    dict set jobs trips [launch $dir trips benches/deck.tcl benches/trip_points.sp benches/trip_points.tcl]
    dict set jobs step [launch $dir step benches/deck.tcl benches/integ1_step.sp]
    return $jobs
}

# waits for every job and returns their folders; a job that failed fails the whole, with its last lines
proc parameters::wait {jobs} {
    set failures {}
    set folders {}
    dict for {name job} $jobs {
        lassign $job channel out folder
        if {[catch {close $channel} message]} {
            set tail {}
            if {[file readable $out]} {
                set fh [open $out r]
                set tail [join [lrange [split [string trim [read $fh]] \n] end-5 end] \n]
                close $fh
            }
            lappend failures "$name: $message\n$tail"
        }
        dict set folders $name $folder
    }
    if {$failures ne {}} {
        error "parameters: block simulations failed\n[join $failures \n]"
    }
    return $folders
}

# gain of an ota against differential output from its fine sweep, sampled every 50 mV up to limit
proc parameters::gain_curve {table output gain limit} {
    set points {}
    foreach v [measure::column $table $output] g [measure::column $table $gain] {
        if {![measure::number $v] || ![measure::number $g]} {
            error "parameters: the sweep of $output holds the point '$v' '$g', not two numbers"
        }
        lappend points [list $v $g]
    }
    set points [lsort -real -index 0 $points]
    set outputs [lmap point $points { lindex $point 0 }]
    set gains [lmap point $points { lindex $point 1 }]
    if {[lindex $outputs 0] > -$limit || [lindex $outputs end] < $limit} {
        error "parameters: the sweep of $output spans [lindex $outputs 0] to [lindex $outputs end] V, not +-$limit V"
    }
    set volts {}
    set linear {}
    for {set i [expr {-int(round($limit / 0.05))}]} {$i <= int(round($limit / 0.05))} {incr i} {
        set v [expr {$i * 0.05}]
        lappend volts $v
        lappend linear [expr {10 ** ([measure::value_at $outputs $gains $v] / 20.0)}]
    }
    return [list $volts $linear]
}

# fraction of a step left at the end of phi2, from the 1% and 0.1% settling times of a single-pole tail
proc parameters::settle_left {times values start stop} {
    set before [measure::value_at $times $values $start]
    set shifted [lmap v $values { expr {$v - $before} }]
    set coarse [measure::settle_time $times $shifted $start $stop 1e-2]
    set fine [measure::settle_time $times $shifted $start $stop 1e-3]
    if {$fine <= $coarse} {
        error "parameters: the step settles to 0.1% at [format %.3g $fine] s, no later than to 1% at [format %.3g $coarse] s"
    }
    set tau [expr {($fine - $coarse) / log(10.0)}]
    return [expr {1e-3 * exp(-($stop - $start - $fine) / $tau)}]
}

# capacitance of a schematic body's mim units between two nets, and of its wire loads on a net
proc parameters::mim_between {header body a b} {
    set total 0.0
    foreach line [split $body \n] {
        if {![regexp -nocase "^x\\S*\\s+$a\\s+$b\\s+sky130_fd_pr__cap_mim_m3_1\\s+(.*)$" $line -> rest]} continue
        regexp -nocase {(?:^|\s)w=(\S+)} $rest -> w
        regexp -nocase {(?:^|\s)l=(\S+)} $rest -> l
        set total [expr {$total + [lindex [mim $header $w $l] 0]}]
    }
    return $total
}

proc parameters::wiring {body net exclude} {
    set total 0.0
    foreach line [split $body \n] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} continue
        if {$a ne $net && $b ne $net} continue
        if {$a in $exclude || $b in $exclude} continue
        set value [string map -nocase {f e-15 p e-12} $value]
        set total [expr {$total + $value}]
    }
    return $total
}

proc parameters::subcircuit {path cell} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set cells [lindex [spice::subcircuits $text] 0]
    if {![dict exists $cells [string tolower $cell]]} {
        error "parameters: $path holds no $cell"
    }
    return [dict get $cells [string tolower $cell]]
}

# the model's parameters from the finished jobs: a dict of the model's keys, and a dict of the figures
# that the bench prints
proc parameters::collect {folders seed} {
    variable root
    variable osr
    variable reference
    set header [spice::env SIGNOFF_HEADER]

    # dac1 charges and the sampling and feedback capacitance, wiring included, mismatch off
    set names {cs_ff cf_ff}
    foreach side {p n} {
        for {set bit 0} {$bit < 7} {incr bit} { lappend names q$side${bit}_fc }
    }
    set dac1 [measure::read_figures [file join [dict get $folders dac1] figures.txt] $names]
    set body1 [spice::extracted integ1]
    set errors [unit_errors $header $seed [dac_units integ1 $body1]]
    set q1 {}
    foreach side {p n} {
        for {set bit 0} {$bit < 7} {incr bit} {
            set key integ1.tp$side.d$side$bit.0
            if {![dict exists $errors $key]} {
                error "parameters: the extracted integ1 has no dac unit from tp$side to d$side$bit"
            }
            lappend q1 [expr {1e-15 * [dict get $dac1 q$side${bit}_fc] * (1.0 + [dict get $errors $key])}]
        }
    }

    # noise, in band; white parts spread evenly to half the clock rate
    set noise [measure::read_figures [file join [dict get $folders noise] figures.txt] \
        {cdac_ff ktc_uv thermal_uv flicker_uv}]

    # integ2 from its schematic, at this corner's capacitance
    set body2 [subcircuit [file join $root spice integ2.spice] integ2]
    set errors2 [unit_errors $header $seed [dac_units integ2 $body2]]
    set q2 {}
    foreach side {p n} {
        for {set bit 0} {$bit < 7} {incr bit} {
            set charge 0.0
            foreach unit [dac_units integ2 $body2] {
                lassign $unit key bottom w l
                if {$bottom ne "d$side$bit"} continue
                set unit_charge [expr {[lindex [mim $header $w $l] 0] * $reference}]
                set charge [expr {$charge + $unit_charge * (1.0 + [dict get $errors2 $key])}]
            }
            if {$charge == 0} {
                error "parameters: integ2 has no dac unit on d$side$bit"
            }
            lappend q2 $charge
        }
    }

    # ota gain curves and clips
    set curves [measure::read_table [file join [dict get $folders curves] ota_curves.txt]]
    set coarse [measure::read_table [file join [dict get $folders curves] ota_coarse.txt]]
    lassign [gain_curve $curves out1 gain1_db 0.9] gain1_v gain1
    lassign [gain_curve $curves out2 gain2_db 0.9] gain2_v gain2
    foreach ota {1 2} {
        set swept [measure::column $coarse out$ota]
        set clip($ota) [expr {min(abs([lindex $swept 0]), abs([lindex $swept end]))}]
    }

    # comparator trip points
    set names [lmap i {0 1 2 3 4 5 6} { string cat trip_mv_ $i }]
    set trip_figures [measure::read_figures [file join [dict get $folders trips] figures.txt] $names]
    set trips [lmap name $names { expr {1e-3 * [dict get $trip_figures $name]} }]

    # settling left at the end of the first phi2 after reset, for both integrators
    set table [measure::read_table [file join [dict get $folders step] step.txt]]
    set times [measure::column $table time]
    set vdd [spice::env SIGNOFF_VDD]
    set rises [measure::crossings $times [measure::column $table v(p2)] [expr {$vdd / 2.0}] rise]
    set falls [measure::crossings $times [measure::column $table v(p2)] [expr {$vdd / 2.0}] fall]
    set start [lindex $rises 0]
    set stop [measure::first_after $falls $start]
    if {$start eq {} || $stop eq {}} {
        error "parameters: the step bench has no whole phi2"
    }
    set stop [expr {$stop - 10e-9}]
    foreach stage {1 2} {
        set differential [lmap p [measure::column $table v(v${stage}p)] n [measure::column $table v(v${stage}n)] {
            expr {$p - $n}
        }]
        set settle($stage) [settle_left $times $differential $start $stop]
    }

    set parameters [dict create \
        cs1 [expr {1e-15 * [dict get $dac1 cs_ff]}] cf1 [expr {1e-15 * [dict get $dac1 cf_ff]}] \
        cp1 [wiring $body1 sp {outp}] cdac1 [expr {1e-15 * [dict get $noise cdac_ff]}] q1 $q1 \
        cs2 [mim_between $header $body2 tpp bpp] cf2 [mim_between $header $body2 sp outp] \
        cp2 [wiring $body2 sp {outp}] cdac2 [expr {[tcl::mathop::+ {*}[lrange $q2 0 6]] / $reference}] q2 $q2 \
        gain1_v $gain1_v gain1 $gain1 gain2_v $gain2_v gain2 $gain2 \
        settle1 $settle(1) settle2 $settle(2) clip1 $clip(1) clip2 $clip(2) trips $trips \
        ktc_rms [expr {1e-6 * [dict get $noise ktc_uv] * sqrt($osr)}] \
        thermal_rms [expr {1e-6 * [dict get $noise thermal_uv] * sqrt($osr)}] \
        flicker_rms [expr {1e-6 * [dict get $noise flicker_uv]}] seed $seed]

    set figures [dict create \
        cs1_ff [format %.1f [expr {1e15 * [dict get $parameters cs1]}]] \
        cf1_ff [format %.1f [expr {1e15 * [dict get $parameters cf1]}]] \
        dac1_ff [format %.1f [expr {1e15 * [tcl::mathop::+ {*}$q1] / (2.0 * $reference)}]] \
        gain1_db_0 [format %.2f [expr {20.0 * log10([lindex $gain1 [expr {[llength $gain1] / 2}]])}]] \
        gain2_db_0 [format %.2f [expr {20.0 * log10([lindex $gain2 [expr {[llength $gain2] / 2}]])}]] \
        clip1_v [format %.3f $clip(1)] clip2_v [format %.3f $clip(2)] \
        settle1 [format %.2e $settle(1)] settle2 [format %.2e $settle(2)] \
        ktc_uv [dict get $noise ktc_uv] thermal_uv [dict get $noise thermal_uv] \
        flicker_uv [dict get $noise flicker_uv]]
    for {set i 0} {$i < 7} {incr i} {
        dict set figures trip_mv_$i [format %.1f [expr {1e3 * [lindex $trips $i]}]]
    }
    return [list $parameters $figures]
}
