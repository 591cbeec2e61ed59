set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

namespace eval flow {
    variable corners {
        slow sky130_fd_sc_hd__ss_100C_1v60.lib max
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib min
    }
}

proc flow::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc flow::read_text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# detailed routing

# the router logs a count after every pass and rewrites the report at its end, so the last count
# must match the markers in the report
proc flow::route_violations {log report} {
    set counts [regexp -all -inline -line {Number of violations = (\S*?)\.?$} [read_text $log]]
    if {[llength $counts] == 0} {
        error "no violation count in $log"
    }
    set count [lindex $counts end]
    if {![string is digit -strict $count]} {
        error "violation count '$count' in $log is no number"
    }
    set markers [llength [regexp -all -inline -line {^\s*violation type:} [read_text $report]]]
    if {$markers != $count} {
        error "$log counts $count violations, $report lists $markers"
    }
    return $count
}

# timing, one corner a session

proc flow::timing_script {odb liberty sdc rules spef} {
    return [string map [list @ODB@ $odb @LIBERTY@ $liberty @SDC@ $sdc @RULES@ $rules @SPEF@ $spef] {
read_db @ODB@
read_liberty @LIBERTY@
read_sdc @SDC@
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file @RULES@
write_spef @SPEF@
read_spef @SPEF@
puts "setup_clean = [check_setup -verbose]"
puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"
}]
}

# worst of setup and hold, once check_setup has given 1 for a fully constrained design
proc flow::worst_slack {text} {
    foreach name {setup_clean setup_slack hold_slack} {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $found] != 2} {
            error "no single '$name' line"
        }
        set value([string map {_slack ""} $name]) [lindex $found 1]
    }
    if {$value(setup_clean) ne "1"} {
        error "check_setup found unconstrained or unclocked paths"
    }
    foreach side {setup hold} {
        set slack $value($side)
        if {![string is double -strict $slack] || [regexp -nocase {nan|inf} $slack] || abs($slack) > 1e6} {
            error "$side slack '$slack' is no finite number"
        }
    }
    return [expr {min($value(setup), $value(hold))}]
}

proc flow::corner_slack {run odb corner liberty rc} {
    global here
    set rules [file join [env PDK_ROOT] sky130A libs.tech openlane rules.openrcx.sky130A.$rc.calibre]
    set liberty [file join [env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd lib $liberty]
    foreach path [list $rules $liberty] {
        if {![file readable $path]} {
            error "no file $path"
        }
    }
    set script [file join $run timing_$corner.tcl]
    set log [file join $run timing_$corner.log]
    set fh [open $script w]
    puts $fh [timing_script $odb $liberty [file join $here decimator.sdc] $rules [file join $run $corner.spef]]
    close $fh
    if {[catch {exec openroad -exit -no_init -threads 1 $script >& $log}]} {
        error "openroad failed at the $corner corner, see $log"
    }
    if {[catch {worst_slack [read_text $log]} message]} {
        error "$corner corner: $message, see $log"
    }
    return $message
}

# the flow

proc flow::run {} {
    global here root
    set flow_home [file normalize [env FLOW_HOME]]
    env PDK_ROOT
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set run [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set run [file join $root build flow]
    }
    if {[string first $flow_home/ $run/] == 0} {
        error "run folder $run lies inside FLOW_HOME"
    }

    foreach part {logs objects reports results} {
        file delete -force [file join $run $part]
    }
    file mkdir $run
    cd $run

    # a calling make's jobserver would reach the flow's own make and widen it past two cores
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }
    set log [file join $run make.log]
    set make [list make -f [file join $flow_home Makefile] DESIGN_CONFIG=[file join $here config.mk] \
        WORK_HOME=$run NUM_CORES=2 finish]
    if {[catch {exec {*}$make >& $log}]} {
        set lines [split [string trimright [read_text $log]] \n]
        error "make failed, see $log\n[join [lrange $lines end-15 end] \n]"
    }

    set stage [file join sky130hd decimator base]
    set violations [route_violations [file join $run logs $stage 5_2_route.log] \
        [file join $run reports $stage 5_route_drc.rpt]]
    set odb [file join $run results $stage 6_final.odb]
    if {![file readable $odb]} {
        error "no database $odb"
    }
    set slacks {}
    foreach {corner liberty rc} $flow::corners {
        dict set slacks $corner [corner_slack $run $odb $corner $liberty $rc]
    }

    puts "route_violations = $violations"
    foreach corner {slow fast} {
        puts [format "worst_slack_%s_ns = %.4f" $corner [dict get $slacks $corner]]
    }
}

if {[info script] eq $::argv0} {
    if {[catch flow::run message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
