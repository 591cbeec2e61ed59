# reads hold_op.txt and cm_LEVEL.txt written by cm_check.sp: summing-node common mode, v1 after a
# reset pulse, and the saturation margins of ota1 with phi2 held
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]

set vdd $env(SIGNOFF_VDD)
set half [expr {$vdd / 2.0}]
set top_plate 0.9
set release 12.8e-6
set step 16.8e-6
set reset_on 20.45e-6
set levels {0.8 1.0}


# operating point with phi2 held
set op [measure::read_table [file join $env(SIGNOFF_DIR) hold_op.txt]]
proc op_value {name} {
    lindex [measure::column $::op $name] 0
}
foreach {node high} {v(p2) 1 v(p1) 0 v(rs) 0} {
    set level [op_value $node]
    if {($high && $level < 0.9 * $vdd) || (!$high && $level > 0.1 * $vdd)} {
        error "cm_check: $node at [format %.3f $level] V in the held operating point"
    }
}

# every transistor of ota1 must be in the table
set fh [open [file join $here .. spice ota1.spice] r]
set devices {}
foreach line [split [read $fh] \n] {
    if {[regexp {^x(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__[np]fet} $line -> name]} {
        lappend devices $name
    }
}
close $fh
if {[llength $devices] == 0} {
    error "cm_check: no transistors found in ota1"
}
set entries {}
foreach name $devices {
    set vds [op_value ${name}_vds]
    set vdsat [op_value ${name}_vdsat]
    lappend entries [list $name [expr {$vds - $vdsat}] $vds $vdsat]
}
set least [measure::least_margin $entries]

# clocked runs
set swing 0.0
set ends {}
set worst_v1 {}
set lines {}
foreach level $levels {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) cm_$level.txt]]
    set times [measure::column $table time]
    set cm [lmap p [measure::column $table v(xi1.sp)] n [measure::column $table v(xi1.sn)] {
        expr {0.5 * ($p + $n) - $top_plate}
    }]
    set v1 [lmap p [measure::column $table v(v1p)] n [measure::column $table v(v1n)] {expr {$p - $n}}]
    set phase2 [measure::column $table v(p2)]
    set rises [measure::crossings $times $phase2 $half rise]
    set falls [measure::crossings $times $phase2 $half fall]

    # phi2 windows integrating a zero differential input
    # the first 20 ns hold the switch-edge spike, counted in the swing and reported apart
    set windows 0
    set end {}
    set settled 0.0
    foreach rise $rises {
        if {$rise < $release} continue
        set fall [measure::first_after $falls $rise]
        if {$fall eq {} || $rise > $step} break
        foreach t $times value $cm {
            if {$t >= $rise && $t <= $fall} { set swing [expr {max($swing, abs($value))}] }
            if {$t >= $rise + 20e-9 && $t <= $fall} { set settled [expr {max($settled, abs($value))}] }
        }
        # 1 ns ahead of the edge, whose feedthrough moves the summing nodes by about 10 mV
        set end [measure::value_at $times $cm [expr {$fall - 1e-9}]]
        incr windows
    }
    if {$windows < 2} {
        error "cm_check: input common mode $level V has $windows phi2 windows before the step"
    }
    dict set ends $level $end

    # reset pulse: rs falls in phi1, v1 read as phi2 next rises
    set rs_falls [measure::crossings $times [measure::column $table v(rs)] $half fall]
    set off [measure::first_after $rs_falls $reset_on]
    if {$off eq {}} {
        error "cm_check: input common mode $level V shows no end to the reset pulse"
    }
    set first [measure::first_after $rises $reset_on]
    if {$first eq {}} {
        error "cm_check: input common mode $level V has no phi2 after the reset pulse"
    }
    if {$first < $off} {
        error "cm_check: input common mode $level V ran phi2 during the reset pulse"
    }
    set before [measure::value_at $times $v1 $reset_on]
    if {abs($before) < 0.1} {
        error "cm_check: v1 at [format %.1f [expr {1e3 * $before}]] mV before the reset pulse, too little to test it"
    }
    set after [measure::value_at $times $v1 [expr {$first - 1e-9}]]
    if {$worst_v1 eq {} || abs($after) > abs($worst_v1)} { set worst_v1 $after }
    lappend lines [format "input common mode %.1f V: summing node %+.2f mV at the end of phi2, at most %.2f mV from 20 ns into phi2; v1 %.1f mV before reset, %+.4f mV at the first phi2 after it" \
        $level [expr {1e3 * $end}] [expr {1e3 * $settled}] [expr {1e3 * $before}] [expr {1e3 * $after}]]
}

puts "sum_cm_08_mv = [format %.2f [expr {1e3 * [dict get $ends 0.8]}]]"
puts "sum_cm_10_mv = [format %.2f [expr {1e3 * [dict get $ends 1.0]}]]"
puts "sum_cm_swing_mv = [format %.2f [expr {1e3 * $swing}]]"
puts "v1_release_mv = [format %.4f [expr {1e3 * $worst_v1}]]"
puts "min_margin_mv = [format %.1f [expr {1e3 * [lindex $least 1]}]]"
foreach line $lines { puts $line }
lassign $least name margin vds vdsat
puts [format "least margin in ota1: xi1.xota.x%s, vds %.1f mV against vdsat %.1f mV" $name [expr {1e3 * $vds}] [expr {1e3 * $vdsat}]]
