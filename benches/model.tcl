# behavioural model at this corner: block simulations give its parameters, then a -3 dBFS tone near 1 kHz
# runs through the model and the rtl decimator, and the sndr is taken from the decimated words
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib spice.tcl]
source [file join $here .. lib parameters.tcl]
source [file join $here .. lib model.tcl]

set dir [spice::env SIGNOFF_DIR]
set seed 1
set amplitude [expr {0.8 * 10 ** (-3 / 20.0)}]
set rate [dict get $model::tone rate]
set words [dict get $model::tone words]
# sigma of each comparator's trip point over 30 fixed-seed mismatch samples at tt (make review-mismatch)
set trip_sigma_mv {22.9 21.6 20.9 18.4 18.1 24.3 21.3}
# a word of full scale: the largest level, 7, times the filter's gain of 32^3, stands for 0.8 V
set word_volts [expr {0.8 / (7 * 32768.0)}]

set jobs [parameters::start [file join $dir blocks]]
lassign [parameters::collect [parameters::wait $jobs] $seed] parameters figures
dict for {name value} $figures {
    puts "$name = $value"
}

set result [model::tone_sndr $parameters $amplitude [file join $dir tone]]

# spectrum of the decimated words for the datasheet, in dB against the tone's largest bin
set powers [dict get $result powers]
set peak [lindex $powers [dict get $result tone_bin]]
set fh [open [file join $dir spectrum.txt] w]
puts $fh "frequency_hz power_dbc"
for {set k 1} {$k < [llength $powers]} {incr k} {
    puts $fh "[expr {$k * $rate / $words}] [format %.2f [expr {10.0 * log10(max([lindex $powers $k], 1e-30) / $peak)}]]"
}
close $fh
puts "tone_hz = [format %.2f [dict get $result tone_hz]]"
puts "offset_mv = [format %.3f [expr {1e3 * $word_volts * [dict get $result offset]}]]"
puts "sndr_db = [format %.2f [dict get $result sndr_db]]"

# the same with each comparator's trip point moved by its own fixed-seed offset
set offsets {}
set trips {}
foreach trip [dict get $parameters trips] sigma $trip_sigma_mv {
    set offset [expr {1e-3 * $sigma * [parameters::normal $seed comparator[llength $offsets]]}]
    puts "trip_offset_mv_[llength $offsets] = [format %.1f [expr {1e3 * $offset}]]"
    lappend offsets $offset
    lappend trips [expr {$trip + $offset}]
}
dict set parameters trips [lsort -real $trips]
set spread [model::tone_sndr $parameters $amplitude [file join $dir spread]]
puts "sndr_spread_db = [format %.2f [dict get $spread sndr_db]]"
