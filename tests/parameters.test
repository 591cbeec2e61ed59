package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib spice.tcl]
source [file join $here .. lib parameters.tcl]
set cases [file join $here cases]

proc read_file {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# a header at the typical corner, as signoff writes one, on this machine's kit
proc typical_header {} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set lines {.param\ MC_MM_SWITCH=0 .param\ corner_factor=1 .param\ mismatch_factor=1}
    foreach file {parameters_cap_nom.spice models_global.spice models_capacitors.spice} {
        lappend lines ".include [file join $kit $file]"
    }
    return [makeFile [join $lines \n] header_tt.spice]
}

proc sample_sigma {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# the draw

test draw-1 {a key draws the same value every time, and another key another value} -body {
    set a [parameters::normal 1 integ1.tpp.dp3.0]
    list [expr {$a == [parameters::normal 1 integ1.tpp.dp3.0]}] \
        [expr {$a == [parameters::normal 1 integ1.tpp.dp4.0]}] [expr {$a == [parameters::normal 2 integ1.tpp.dp3.0]}]
} -result {1 0 0}

test draw-2 {4000 keys give a standard normal draw: mean within 0.05, sigma within 4%} -body {
    set values [lmap i [lrepeat 4000 0] { parameters::normal 1 unit[incr ::count] }]
    set mean [expr {[tcl::mathop::+ {*}$values] / 4000.0}]
    list [expr {abs($mean) < 0.05}] [expr {abs([sample_sigma $values] - 1.0) < 0.04}]
} -setup { set ::count 0 } -result {1 1}

test draw-3 {the units of the extracted case are named by their plates} -body {
    lmap unit [parameters::dac_units integ1 [read_file [file join $cases netlist_dac_extracted.spice]]] {
        lindex $unit 0
    }
} -result {integ1.tpp.dp0.0 integ1.tpn.dn0.0 integ1.tpp.dp1.0 integ1.tpn.dn1.0}

test draw-4 {reordered and renumbered, the extracted netlist gives every unit the same error} -body {
    set header [typical_header]
    set first [parameters::unit_errors $header 1 \
        [parameters::dac_units integ1 [read_file [file join $cases netlist_dac_extracted.spice]]]]
    set second [parameters::unit_errors $header 1 \
        [parameters::dac_units integ1 [read_file [file join $cases netlist_dac_renumbered.spice]]]]
    list [lsort [dict keys $first]] [expr {[lsort -stride 2 $first] eq [lsort -stride 2 $second]}]
} -result {{integ1.tpn.dn0.0 integ1.tpn.dn1.0 integ1.tpp.dp0.0 integ1.tpp.dp1.0} 1}

test draw-5 {two units on the same plates keep their pair of errors when their lines swap} -body {
    set header [typical_header]
    set body "xcdp1_0 tpp dp1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5\nxcdp1_1 tpp dp1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5"
    set swapped "xcdp1_1 tpp dp1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5\nxcdp1_0 tpp dp1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5"
    set a [dict values [parameters::unit_errors $header 1 [parameters::dac_units integ2 $body]]]
    set b [dict values [parameters::unit_errors $header 1 [parameters::dac_units integ2 $swapped]]]
    expr {[tcl::mathop::+ {*}$a] == [tcl::mathop::+ {*}$b]}
} -result 1

# the kit's sigma: sw_mm_cmim = 4.7e-3 over the side of the drawn unit plus sw_cap_mim_dw (0.15 um at
# the typical corner) gives 4.63e-4 for a 10 x 10 um unit
test draw-6 {the kit's sigma of a 10 x 10 um unit is 4.63e-4, and a 5 x 5 um unit's about twice it} -body {
    set header [typical_header]
    set ten [lindex [parameters::mim $header 10 10] 1]
    set five [lindex [parameters::mim $header 5 5] 1]
    list [format %.3e $ten] [format %.3f [expr {$five / $ten}]]
} -result {4.631e-04 1.971}

test draw-7 {3000 drawn 10 x 10 um units have the kit's sigma within 5%} -body {
    set header [typical_header]
    set units {}
    for {set i 0} {$i < 3000} {incr i} { lappend units [list unit$i dp0 10 10] }
    set errors [dict values [parameters::unit_errors $header 1 $units]]
    expr {abs([sample_sigma $errors] / 4.631e-4 - 1.0) < 0.05}
} -result 1

test draw-8 {the unit capacitance at the typical corner is 2 fF/um2 on the drawn side plus 0.15 um} -body {
    format %.2f [expr {1e15 * [lindex [parameters::mim [typical_header] 10 10] 0]}]
} -result 206.05

test draw-9 {a unit line without its size fails} -body {
    parameters::dac_units integ1 "X3 tpp dp2 sky130_fd_pr__cap_mim_m3_1 l=10"
} -returnCodes error -match glob -result "*no w and l*"

test draw-10 {a parameter that no included file sets fails} -body {
    parameters::kit_value [typical_header] sw_no_such_parameter
} -returnCodes error -match glob -result "*sets sw_no_such_parameter*"

# block figures

test settle-1 {a single-pole step of 50 ns time constant leaves exp(-700/50) at 700 ns} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        lappend times $t
        lappend values [expr {0.3 + 0.25 * (1 - exp(-$t / 50e-9))}]
    }
    set left [parameters::settle_left $times $values 0 700e-9]
    expr {abs($left / exp(-14.0) - 1.0) < 0.1}
} -result 1

test settle-2 {a step settled ten times faster leaves less} -body {
    set times {}
    set slow {}
    set fast {}
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        lappend times $t
        lappend slow [expr {0.25 * (1 - exp(-$t / 100e-9))}]
        lappend fast [expr {0.25 * (1 - exp(-$t / 10e-9))}]
    }
    expr {[parameters::settle_left $times $fast 0 700e-9] < [parameters::settle_left $times $slow 0 700e-9]}
} -result 1

test settle-3 {a trace without a step fails} -body {
    set times {}
    set flat {}
    for {set i 0} {$i <= 8000} {incr i} {
        lappend times [expr {$i * 0.1e-9}]
        lappend flat 0.25
    }
    parameters::settle_left $times $flat 0 700e-9
} -returnCodes error -match glob -result "*final value is zero*"

test curve-1 {a gain curve is sampled every 50 mV from a sweep in dB} -body {
    set table [measure::read_table [file join $cases ota_curve.txt]]
    lassign [parameters::gain_curve $table out1 gain1_db 0.1] volts gains
    list $volts [lmap g $gains { format %.1f $g }]
} -result {{-0.1 -0.05 0.0 0.05 0.1} {100.0 316.2 1000.0 316.2 100.0}}

test curve-2 {a sweep that does not reach the limit fails} -body {
    set table [measure::read_table [file join $cases ota_curve.txt]]
    parameters::gain_curve $table out1 gain1_db 0.9
} -returnCodes error -match glob -result "*not +-0.9 V*"

test curve-3 {a point that is not a number, or a column cut short, fails} -body {
    set table [measure::read_table [file join $cases ota_curve.txt]]
    dict set table gain1_db [lreplace [dict get $table gain1_db] 2 2 nan]
    parameters::gain_curve $table out1 gain1_db 0.1
} -returnCodes error -match glob -result "*not two numbers*"

cleanupTests
