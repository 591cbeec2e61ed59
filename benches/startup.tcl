# start-up from a discharged circuit under a fast and a slow supply ramp, against the running state
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib spice.tcl]

set vdd [spice::env SIGNOFF_VDD]
# the loop's corner runs set the wall time of CI, so this bench yields to them
set spice::niceness 19
set tol 0.02
# the bias core's resistor carries the reference current, so its voltage tracks that current
set bias_node xdut.xbias.ns
set probes [list v($bias_node) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)]
set runs {
    running 0 30e-6
    fast 1e-6 30e-6
    slow 40e-6 70e-6
}

proc deck {name ramp stop} {
    global vdd probes
    if {$ramp > 0} {
        set supply "vdd vdd 0 pwl(0 0 $ramp $vdd)"
        set start "uic"
    } else {
        set supply "vdd vdd 0 $vdd"
        set start ""
    }
    set body [join [list $supply "vrst rst 0 0" [spice::zero_input]] \n]
    set control [join [list "save v(dclk) [join $probes]" "tran 2n $stop 0 10n $start" \
        "set wr_singlescale" "set wr_vecnames" "wrdata samples.txt v(dclk) [join $probes]"] \n]
    return [spice::modulator "start-up bench" $vdd $stop $body $control]
}

# bias voltage and both output common modes, each averaged over one clock from a dclk rise to the next,
# since the outputs of a switched circuit move within the clock
proc sample {name} {
    global vdd bias_node
    set dir [spice::env SIGNOFF_DIR]
    file rename -force [file join $dir samples.txt] [file join $dir $name.txt]
    set table [measure::read_table [file join $dir $name.txt]]
    set times [measure::column $table time]
    set edges [measure::crossings $times [measure::column $table v(dclk)] [expr {$vdd / 2.0}] rise]
    set bias_v [measure::column $table v($bias_node)]
    foreach stage {1 2} {
        set cm$stage [lmap p [measure::column $table v(xdut.v${stage}p)] n [measure::column $table v(xdut.v${stage}n)] {
            expr {($p + $n) / 2}
        }]
    }
    set at {}
    set series {{} {} {}}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        lappend at $stop
        set index 0
        foreach values [list $bias_v $cm1 $cm2] {
            lset series $index [concat [lindex $series $index] [measure::average $times $values $start $stop]]
            incr index
        }
    }
    if {[llength $at] < 4} {
        error "startup: $name has only [llength $at] whole clocks"
    }
    return [list $at $series]
}

set worst 0.0
foreach {name ramp stop} $runs {
    spice::run $name [deck $name $ramp $stop]
    lassign [sample $name] at series
    if {$name eq "running"} {
        set refs [lmap values $series {
            expr {([lindex $values end] + [lindex $values end-1] + [lindex $values end-2] + [lindex $values end-3]) / 4}
        }]
        # about 1 uA through the core's 72 kohm; far below that, the reference itself is the dead state
        if {[lindex $refs 0] < 0.02} {
            error "startup: the running state has no bias current ([lindex $refs 0] V on the core resistor)"
        }
        puts "running_bias_v = [format %.4f [lindex $refs 0]]"
        puts "running_cm1_v = [format %.4f [lindex $refs 1]]"
        puts "running_cm2_v = [format %.4f [lindex $refs 2]]"
        continue
    }
    set settle [measure::startup_time $at $series $refs $tol $ramp]
    puts "${name}_us = [format %.2f [expr {$settle * 1e6}]]"
    set worst [expr {max($worst, $settle)}]
}
puts "settle_us = [format %.2f [expr {$worst * 1e6}]]"
