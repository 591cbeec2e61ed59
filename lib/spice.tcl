package provide jersigma::spice 1.0

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 1.5625e-6
    variable delays {}
    # finished ngspice runs, by key
    variable runs [file join $root build runs]
    # priority (nice) of this bench's ngspice runs: the loop's corner runs set the wall time of CI and
    # keep 0; the benches that yield to them set their own level
    variable niceness 0
}

proc spice::env {name} {
    if {![info exists ::env($name)]} {
        error "spice: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# the header and the cells come from signoff, integ1 among them as drawn and extracted; blocks above
# the leaf cells come from spice/
proc spice::preamble {blocks} {
    variable root
    extracted integ1
    set lines [list ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]"]
    foreach block $blocks {
        lappend lines ".include [file join $root spice $block.spice]"
    }
    return [join $lines \n]
}

# body of a cell in signoff's netlist; the extracted netlist is flat and carries wiring capacitance,
# where the schematic calls the project's own subcircuits and has none
proc spice::extracted {cell} {
    set path [env SIGNOFF_NETLIST]
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set cells [lindex [subcircuits $text] 0]
    if {![dict exists $cells [string tolower $cell]]} {
        error "spice: $path holds no $cell; list it in the bench's cells"
    }
    set body [split [dict get $cells [string tolower $cell]] \n]
    set calls 0
    set wiring 0
    foreach line $body {
        regsub {\s[;$].*$} $line {} line
        if {[regexp -nocase {^x\S*\s.*\s(ota1|ota2|cmfb|tgate_\d+)\s*$} $line]} { incr calls }
        if {[regexp -nocase {^c\S*\s+\S+\s+\S+\s+\S+} $line]} { incr wiring }
    }
    if {$calls > 0 || $wiring == 0} {
        error "spice: the $cell in $path is not the extracted one ($calls subcircuit calls, $wiring wiring capacitors)"
    }
    return [join $body \n]
}

# runs one deck in the bench's folder and returns its log; any ngspice error voids the run. With keep,
# or with SPICE_KEEP=1 in the environment, a run of the same deck is taken from build/runs.
proc spice::run {name text {keep 0}} {
    variable runs
    set dir [env SIGNOFF_DIR]
    set init "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
    set fh [open [file join $dir .spiceinit] w]
    puts $fh $init
    close $fh
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set fh [open $deck w]
    puts $fh $text
    close $fh
    set outputs [lassign [outputs $text] keepable]
    set keep [expr {$keep || ([info exists ::env(SPICE_KEEP)] && $::env(SPICE_KEEP) eq "1")}]
    if {$keep && $keepable} {
        set store [file join $runs [key "$init\n$text"]]
        file mkdir $runs
        set message [kept_run $store $dir $deck $log $outputs]
    } else {
        set message [simulate $dir $deck $log]
    }
    if {$message ne {}} {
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

# runs ngspice on a deck in dir; returns its error message, or nothing when it ran
proc spice::simulate {dir deck log} {
    variable niceness
    set here [pwd]
    cd $dir
    set failed [catch {exec nice -n $niceness ngspice -b -o $log $deck 2>@1} message]
    cd $here
    return [expr {$failed ? $message : {}}]
}

# a kept run is stored under build/runs, under a key of what it reads, and a later run of the same deck
# takes the stored log and data files in place of simulating again. So the model bench and the loop
# bench at one corner, which run the same five block decks, simulate them once, and the strobe delay is
# taken once at a corner for every whole-modulator bench. A run that another process is making is
# waited for; one whose process has ended without storing it is made again.
proc spice::kept_run {store dir deck log outputs} {
    set claim $store.claim
    while {1} {
        if {[file isdirectory $store]} {
            file copy -force [file join $store log] $log
            foreach output $outputs {
                file copy -force [file join $store $output] [file join $dir $output]
            }
            return {}
        }
        if {![catch {open $claim {WRONLY CREAT EXCL}} fh]} {
            puts $fh [pid]
            close $fh
            set message [simulate $dir $deck $log]
            if {$message eq {}} {
                set staging $store.[pid]
                file mkdir $staging
                file copy -force $log [file join $staging log]
                foreach output $outputs {
                    set path [file join $dir $output]
                    if {![file exists $path]} {
                        set message "the deck wrote no $output"
                        break
                    }
                    file copy -force $path [file join $staging $output]
                }
                # a rename is atomic, so no reader sees a store half written
                if {$message ne {} || [catch {file rename $staging $store}]} {
                    file delete -force $staging
                }
            }
            file delete -force $claim
            return $message
        }
        # the claim of another process: wait while it lives, or take over a claim whose process ended
        set owner {}
        catch {
            set fh [open $claim r]
            set owner [string trim [read $fh]]
            close $fh
        }
        if {$owner ne {} && ![file exists /proc/$owner]} {
            file delete -force $claim
            continue
        }
        after 5000
    }
}

# files that a deck writes besides its log: the literal names of its wrdata lines, after 1 for a deck
# that can be kept. A deck that writes in any other way, or names a file through a variable, gives 0.
proc spice::outputs {text} {
    set outputs {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^(write|wrs2p|shell|fprint|print\s.*>|echo\s.*>)} $line]} {
            return 0
        }
        if {[regexp -nocase {^wrdata\s+(\S+)} $line -> name]} {
            if {[string first \$ $name] >= 0 || [string first \{ $name] >= 0} {
                return 0
            }
            lappend outputs $name
        }
    }
    return [list 1 {*}[lsort -unique $outputs]]
}

# key of a deck: a hash of its text with every included file that is not the kit's written out in full,
# and with signoff's netlist cut to the subcircuits that the deck reaches, comments left out. Two benches
# whose decks differ only in where their header and cells lie, or in cells that the deck never calls,
# share a key.
proc spice::key {text} {
    set netlist [expr {[info exists ::env(SIGNOFF_NETLIST)] ? [file normalize $::env(SIGNOFF_NETLIST)] : {}}]
    set expanded [expand $text $netlist 0]
    set cells {}
    set outside {}
    if {$netlist ne {}} {
        lassign [subcircuits [read_file $netlist]] cells outside
    }
    set reached {}
    set pending [calls $expanded]
    while {$pending ne {}} {
        set pending [lassign $pending cell]
        if {$cell in $reached || ![dict exists $cells $cell]} continue
        lappend reached $cell
        lappend pending {*}[calls [dict get $cells $cell]]
    }
    set parts [list $expanded $outside]
    foreach cell [lsort $reached] {
        lappend parts [dict get $cells $cell]
    }
    return [lindex [exec sha256sum << [join $parts \n]] 0]
}

proc spice::read_file {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# a deck with its includes written out, but for the kit's files, which are named by path, and the
# netlist, which the key takes apart
proc spice::expand {text netlist depth} {
    if {$depth > 8} {
        error "spice: includes nested more than 8 deep"
    }
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+["']?([^"'\s]+)} $line -> path]} {
            set path [file normalize $path]
            if {$path eq $netlist} {
                lappend lines "* netlist"
                continue
            }
            if {![kit_file $path]} {
                lappend lines "* include [file tail $path]" [expand [read_file $path] $netlist [expr {$depth + 1}]]
                continue
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc spice::kit_file {path} {
    return [expr {[info exists ::env(PDK_ROOT)] && [string match "[file normalize $::env(PDK_ROOT)]/*" $path]}]
}

# the subcircuits of a netlist as a dict of name and body, and its lines outside them; comments and
# blank lines are left out and continuation lines joined
proc spice::subcircuits {text} {
    set cells {}
    set outside {}
    set name {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} continue
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {
            set name [string tolower $cell]
            dict set cells $name $line
            continue
        }
        if {$name ne {}} {
            dict append cells $name \n$line
            if {[regexp -nocase {^\.ends} $line]} { set name {} }
            continue
        }
        lappend outside $line
    }
    return [list $cells [join $outside \n]]
}

# names of the subcircuits that a text calls: the last word of each x line that is not a parameter
proc spice::calls {text} {
    set names {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {![regexp -nocase {^\s*x} $line]} continue
        set words [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*]
        if {[llength $words] > 1} {
            lappend names [string tolower [lindex $words end]]
        }
    }
    return [lsort -unique $names]
}

# run statistics that rusage printed into a log: iterations, time points and cpu seconds
proc spice::statistics {log} {
    set fh [open $log r]
    set text [read $fh]
    close $fh
    set figures {}
    foreach {label name} {"Transient iterations" iterations "Transient timepoints" time_points "Total analysis time" cpu_s} {
        if {![regexp -line "^$label\[^=\]*=\\s*(\\S+)" $text -> value]} {
            error "spice: '$label' missing from the run statistics in $log"
        }
        dict set figures $name $value
    }
    return $figures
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

# differential input at a common mode of 0.9 V through 1 kohm a side: levels {time volts ...} hold from
# their time on, with 1 ns edges, and an optional sine {start peak frequency} adds from its start
proc spice::input {levels {sine {}}} {
    if {[llength $levels] < 2 || [llength $levels] % 2} {
        error "spice: input levels must be pairs of time and volts"
    }
    set lines {}
    foreach {side sign} {p 1 n -1} {
        set points {}
        set last {}
        foreach {time volts} $levels {
            set level [expr {0.9 + $sign * $volts / 2.0}]
            if {$last ne {}} {
                lappend points $time $last
            }
            lappend points [expr {$time == 0 ? 0 : $time + 1e-9}] $level
            set last $level
        }
        if {$sine eq {}} {
            lappend lines "vin$side in${side}_src 0 pwl([join $points])"
        } else {
            lassign $sine start peak frequency
            lappend lines "vdc$side dc$side 0 pwl([join $points])"
            lappend lines "vsin$side in${side}_src dc$side sin(0 [expr {$sign * $peak / 2.0}] $frequency $start)"
        }
        lappend lines "rin$side in${side}_src vin$side 1k"
    }
    return [join $lines \n]
}

proc spice::zero_input {} {
    return [input {0 0}]
}

# rst is released early in a phi1, ahead of its strobe, so that the next dclk edge starts the first whole clock
proc spice::release {clocks} {
    variable period
    return [expr {($clocks + 0.1) * $period}]
}

proc spice::reset {vdd release} {
    return "vrst rst_src 0 pwl(0 $vdd $release $vdd [expr {$release + 1e-9}] 0)\nrrst rst_src rst 100"
}

# gear, because trapezoidal integration rings from step to step on the references behind their 500 ohm;
# trtol=2, because at the default of 7 a step can carry a settled latch over to its other state
proc spice::options {} {
    return ".option klu method=gear trtol=2"
}

# the whole modulator with the bench's own supply, rst and input lines in body, and its analysis in control
proc spice::modulator {title vdd stop body control} {
    variable period
    set count [expr {int(ceil($stop / $period))}]
    return [join [list $title [preamble {integ2 quantizer jersigma}] $body [references] [clock $vdd] \
        [instance] [output_loads] [strobe_breakpoints 0 $period $count [strobe_delay $vdd]] [options] \
        .control $control .endc .end] \n]
}

proc spice::instance {} {
    return "xdut vdd 0 vinp vinn vrefp vrefn vcm clk rst t0 t1 t2 t3 t4 t5 t6 dclk jersigma"
}

# the comparators regenerate within a nanosecond after the strobe, an internal edge that ngspice can step
# over in one long time step; a noiseless latch then stays at its balance point. A dummy source with corners
# through each strobe window forces short steps there. The delay from the clock's rising edge to the strobe
# is taken first from three clocks of the whole modulator at this corner, with short steps throughout.
proc spice::strobe_delay {vdd} {
    variable delays
    if {[dict exists $delays $vdd]} {
        return [dict get $delays $vdd]
    }
    set deck [string map [list @PREAMBLE@ [preamble {integ2 quantizer jersigma}] @VDD@ $vdd \
        @CLOCK@ [clock $vdd] @REFERENCES@ [references] @ZERO@ [zero_input] @INSTANCE@ [instance] \
        @LOADS@ [output_loads] @OPTIONS@ [options]] {strobe delay
@PREAMBLE@
vdd vdd 0 @VDD@
@REFERENCES@
@CLOCK@
vrst rst 0 0
@ZERO@
@INSTANCE@
@LOADS@
@OPTIONS@
.control
save v(xdut.strb)
tran 0.1n 4.7u 0 0.5n
meas tran tstrb when v(xdut.strb)=@HALF@ rise=3
let strobe_delay = tstrb - 3.125e-6
print strobe_delay
.endc
.end
}]
    set deck [string map [list @HALF@ [expr {$vdd / 2.0}]] $deck]
    # at full priority, because a loop corner run may be waiting for it
    variable niceness
    set own $niceness
    set niceness 0
    set failed [catch {run strobe_delay $deck 1} log]
    set niceness $own
    if {$failed} {
        error $log
    }
    source [file join $::spice::root lib measure.tcl]
    set delay [dict get [measure::read_figures $log strobe_delay] strobe_delay]
    if {$delay < 50e-9 || $delay > 700e-9} {
        error "spice: strobe delay of $delay s is outside phi1"
    }
    dict set delays $vdd $delay
    return $delay
}

# a dummy source with corners closing in from 30 ns before each strobe, so that no long step crosses the
# strobe's own delay chain, then every 0.25 ns from 1.5 ns before to 3.5 ns after it, where the latches
# decide. Each corner restarts ngspice's step from a small one, so the corners are kept few.
proc spice::strobe_breakpoints {first_rise period count delay} {
    set points {0 0}
    set level 0
    for {set k 0} {$k < $count} {incr k} {
        set strobe [expr {$first_rise + $k * $period + $delay}]
        set offsets {-30e-9 -20e-9 -12e-9 -6e-9 -3e-9}
        for {set step -6} {$step <= 14} {incr step} { lappend offsets [expr {$step * 0.25e-9}] }
        foreach offset $offsets {
            set level [expr {1e-3 - $level}]
            lappend points [format %.10e [expr {$strobe + $offset}]] $level
        }
    }
    return "vbreak break 0 pwl([join $points])\nrbreak break 0 1meg"
}
