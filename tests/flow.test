package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. build]
configure -tmpdir [file join $here .. build] {*}$argv

source [file join $here .. flow decimator.tcl]
set scratch [makeDirectory flow_cases]

proc case {name text} {
    global scratch
    set path [file join $scratch $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc markers {count} {
    string repeat "violation type: Metal Spacing\n\tsrcs: net:a\n\tbbox = (0, 0) - (1, 1) on Layer met1\n" $count
}

set passes "\[INFO DRT-0199\]   Number of violations = 149.\n\[INFO DRT-0199\]   Number of violations = 12.\n"

# route violations

test route-1 {the count of the last pass is read, and agrees with the report} -body {
    flow::route_violations [case route.log "$passes\[INFO DRT-0199\]   Number of violations = 3.\n"] \
        [case drc.rpt [markers 3]]
} -result 3

test route-2 {a clean route reads zero from an empty report} -body {
    flow::route_violations [case route.log "$passes\[INFO DRT-0199\]   Number of violations = 0.\n"] \
        [case drc.rpt ""]
} -result 0

test route-3 {a report that disagrees with the log fails} -body {
    flow::route_violations [case route.log "$passes\[INFO DRT-0199\]   Number of violations = 0.\n"] \
        [case drc.rpt [markers 2]]
} -returnCodes error -match glob -result {*counts 0 violations*lists 2}

test route-4 {a garbled count fails} -body {
    flow::route_violations [case route.log "\[INFO DRT-0199\]   Number of violations = many.\n"] \
        [case drc.rpt ""]
} -returnCodes error -match glob -result {*'many'*no number}

test route-5 {a log without a count fails} -body {
    flow::route_violations [case route.log "\[INFO DRT-0194\] Start detail routing.\n"] [case drc.rpt ""]
} -returnCodes error -match glob -result {no violation count*}

test route-6 {a missing log or report fails} -body {
    list [catch {flow::route_violations [file join $scratch absent.log] [case drc.rpt ""]} first] \
        [catch {flow::route_violations [case route.log "Number of violations = 0.\n"] \
            [file join $scratch absent.rpt]} second] $first $second
} -match glob -result {1 1 {no file *absent.log} {no file *absent.rpt}}

# slack

test slack-1 {the worse of setup and hold is taken, with its sign} -body {
    list [flow::worst_slack "setup_clean = 1\nsetup_slack = 184.63\nhold_slack = 0.70\n"] \
        [flow::worst_slack "setup_clean = 1\nsetup_slack = -0.25\nhold_slack = 0.15\n"] \
        [flow::worst_slack "setup_clean = 1\nsetup_slack = 3.5\nhold_slack = -0.05\n"]
} -result {0.7 -0.25 -0.05}

test slack-2 {unconstrained endpoints fail} -body {
    flow::worst_slack "setup_clean = 0\nsetup_slack = 184.63\nhold_slack = 0.70\n"
} -returnCodes error -match glob -result {*unconstrained*}

test slack-3 {a slack with no path behind it fails} -body {
    flow::worst_slack "setup_clean = 1\nsetup_slack = 1e+30\nhold_slack = 0.70\n"
} -returnCodes error -match glob -result {setup slack*no finite number}

test slack-4 {a garbled slack fails} -body {
    flow::worst_slack "setup_clean = 1\nsetup_slack = 184.63\nhold_slack = INF\n"
} -returnCodes error -match glob -result {hold slack 'INF'*}

test slack-5 {a missing line fails} -body {
    flow::worst_slack "setup_clean = 1\nsetup_slack = 184.63\nError: read_spef failed\n"
} -returnCodes error -match glob -result {no single 'hold_slack' line}

test slack-6 {a kit without extraction rules fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $scratch
} -body {
    flow::corner_slack $scratch [file join $scratch absent.odb] slow sky130_fd_sc_hd__ss_100C_1v60.lib max
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {no file *rules.openrcx.sky130A.max.calibre}

test slack-7 {an openroad session that stops on an error fails its corner} -body {
    flow::corner_slack $scratch [file join $scratch absent.odb] fast sky130_fd_sc_hd__ff_n40C_1v95.lib min
} -returnCodes error -match glob -result {openroad failed at the fast corner*}

cleanupTests
