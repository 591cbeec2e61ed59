# behavioural model at one corner: sndr against the amplitude of a tone near 1 kHz, then over 30 seeds of
# the dac unit draw at -3 dBFS; the block simulations run once
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib spice.tcl]
source [file join $here .. lib parameters.tcl]
source [file join $here .. lib model.tcl]

set dir [spice::env SIGNOFF_DIR]
set levels_dbfs {-60 -50 -40 -30 -20 -12 -9 -6 -5 -4 -3 -2.5 -2 -1.5 -1 -0.5 0}
set seeds 30

set folders [parameters::wait [parameters::start [file join $dir blocks]]]

proc tone_sndr {parameters dbfs folder} {
    if {[catch {model::tone_sndr $parameters [expr {0.8 * 10 ** ($dbfs / 20.0)}] $folder} analysis]} {
        # an overloaded loop can leave no tone that stands above its noise
        return [list {} $analysis]
    }
    return [list [dict get $analysis sndr_db] {}]
}

lassign [parameters::collect $folders 1] parameters figures
set table [open [file join $dir sweep.txt] w]
puts $table "dbfs sndr_db"
set best {}
foreach dbfs $levels_dbfs {
    lassign [tone_sndr $parameters $dbfs [file join $dir amplitude]] sndr failure
    if {$sndr eq {}} {
        puts "at $dbfs dBFS: no sndr ($failure)"
        continue
    }
    puts "at $dbfs dBFS: sndr [format %.2f $sndr] dB"
    puts $table "$dbfs [format %.3f $sndr]"
    if {$best eq {} || $sndr > [lindex $best 1]} {
        set best [list $dbfs $sndr]
    }
}
close $table
puts "peak_sndr_db = [format %.2f [lindex $best 1]]"
puts "peak_dbfs = [lindex $best 0]"

set results {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    lassign [parameters::collect $folders $seed] parameters figures
    lassign [tone_sndr $parameters -3 [file join $dir seeds]] sndr failure
    if {$sndr eq {}} {
        error "model_sweep: seed $seed gives no sndr at -3 dBFS ($failure)"
    }
    puts "seed $seed: sndr [format %.2f $sndr] dB"
    lappend results $sndr
}
set sorted [lsort -real $results]
puts "seeds = $seeds"
puts "seed_sndr_min_db = [format %.2f [lindex $sorted 0]]"
set middle [expr {$seeds / 2}]
set median [expr {$seeds % 2 ? [lindex $sorted $middle] : ([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
puts "seed_sndr_median_db = [format %.2f $median]"
puts "seed_sndr_max_db = [format %.2f [lindex $sorted end]]"
