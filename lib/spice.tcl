package provide jersigma::spice 1.0

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc spice::env {name} {
    if {![info exists ::env($name)]} {
        error "spice: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# the header and the cells come from signoff; blocks above the leaf cells come from spice/
proc spice::preamble {blocks} {
    variable root
    set lines [list ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]"]
    foreach block $blocks {
        lappend lines ".include [file join $root spice $block.spice]"
    }
    return [join $lines \n]
}

# runs one deck in the bench's folder and returns its log; any ngspice error voids the run
proc spice::run {name text} {
    set dir [env SIGNOFF_DIR]
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
    close $fh
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set fh [open $deck w]
    puts $fh $text
    close $fh
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b -o $log $deck 2>@1} message]
    cd $here
    if {$failed} {
        error "spice: ngspice failed on $name: $message"
    }
    set fh [open $log r]
    set text [read $fh]
    close $fh
    foreach pattern {{\merror\M} {fatal} {singular matrix} {timestep too small}} {
        if {[regexp -nocase -line -- "^.*$pattern.*$" $text line]} {
            error "spice: $name: $line"
        }
    }
    return $log
}

# references and master clock as the product sees them: 500 ohm and 100 ohm source impedance, 1 ns edges
proc spice::references {} {
    return [join {
        "vrefp refp_src 0 1.3" "rrefp refp_src vrefp 500"
        "vrefn refn_src 0 0.5" "rrefn refn_src vrefn 500"
        "vcm cm_src 0 0.9" "rcm cm_src vcm 500"
    } \n]
}

proc spice::clock {vdd} {
    return "vclk clk_src 0 pulse(0 $vdd 0 1n 1n 780.25n 1562.5n)\nrclk clk_src clk 100"
}

# pin loads of the outputs, as a pad ring would present them
proc spice::output_loads {} {
    set lines {}
    for {set i 0} {$i < 7} {incr i} { lappend lines "ct$i t$i 0 20f" }
    lappend lines "cdclk dclk 0 50f"
    return [join $lines \n]
}

proc spice::instance {} {
    return "xdut vdd 0 vinp vinn vrefp vrefn vcm clk rst t0 t1 t2 t3 t4 t5 t6 dclk jersigma"
}
