# reads sampling_LEVEL.txt written by sampling.sp and prints the sampling residual
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]

set vdd $env(SIGNOFF_VDD)
set half [expr {$vdd / 2.0}]
set release 12.8e-6
set levels {0.4 0.6 0.8 1.0 1.2 1.4}

proc residual {table times side source t} {
    measure::sampling_residual \
        [measure::value_at $times [measure::column $table v(xi1.tp$side)] $t] \
        [measure::value_at $times [measure::column $table v(xi1.bp$side)] $t] \
        [measure::value_at $times [measure::column $table v(vcm)] $t] \
        [measure::value_at $times [measure::column $table v($source)] $t]
}

proc sampled {table times side t} {
    expr {[measure::value_at $times [measure::column $table v(xi1.tp$side)] $t] \
        - [measure::value_at $times [measure::column $table v(xi1.bp$side)] $t]}
}


set worst 0.0
set lines {}
foreach level $levels {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) sampling_$level.txt]]
    set times [measure::column $table time]
    set source [measure::value_at $times [measure::column $table v(inp_src)] [lindex $times end]]
    if {abs($source - $level) > 1e-6} {
        error "sampling: sampling_$level.txt was run with vinp = $source V"
    }

    # second phi1 after release, the first that starts from a phi2
    set falls {}
    foreach t [measure::crossings $times [measure::column $table v(p1e)] $half fall] {
        if {$t > $release} { lappend falls $t }
    }
    if {[llength $falls] < 2} {
        error "sampling: vinp $level V has [llength $falls] p1e falls after release, expected two"
    }
    set edge [lindex $falls 1]
    set end [measure::first_after [measure::crossings $times [measure::column $table v(p1)] $half fall] $edge]
    if {$end eq {} || $end < $edge + 2e-9} {
        error "sampling: vinp $level V has no p1 fall after the p1e edge"
    }

    # read 1 ns ahead of the edge, because its feedthrough reaches the plates within 0.2 ns; with a
    # time constant near 30 ns the settling error shrinks by only 3% in that nanosecond
    set open [expr {$edge - 1e-9}]
    set rp [residual $table $times p inp_src $open]
    set rn [residual $table $times n inn_src $open]
    set worst [expr {max($worst, abs($rp), abs($rn))}]

    # differential charge once the top plates have opened, injection included, just before p1 falls
    set hold [expr {$end - 1e-9}]
    set vinp [measure::value_at $times [measure::column $table v(inp_src)] $hold]
    set vinn [measure::value_at $times [measure::column $table v(inn_src)] $hold]
    set held [expr {(([sampled $table $times p $hold] - [sampled $table $times n $hold]) - ($vinn - $vinp)) \
        / ($vinp - $vinn)}]

    lappend lines [format "vinp %.1f V: p %+.6f%%, n %+.6f%% at the edge; differential %+.5f%% held" \
        $level [expr {100 * $rp}] [expr {100 * $rn}] [expr {100 * $held}]]
}

puts "residual_pct = [format %.6f [expr {100 * $worst}]]"
foreach line $lines { puts $line }
