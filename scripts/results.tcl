# writes the results table of README.md and doc/datasheet.md from the spec/values.csv of signoff runs
# usage: tclsh scripts/results.tcl "run description" RUN_FOLDER[=NETLISTS] ...
# where NETLISTS, if given, replaces what signoff says of a run's netlists; a later folder's figure
# replaces an earlier one's
package require csv

set description [lindex $argv 0]
set folders [lrange $argv 1 end]
if {[llength $folders] == 0} {
    error "results: no run folders given"
}

# limits of each row, the locked ones first, then the project's own
set rows {}
foreach file {signoff/jersigma.limits.toml signoff/jersigma.toml} {
    set fh [open $file r]
    set row {}
    set inside 0
    foreach line [split [read $fh] \n] {
        if {[string index [string trim $line] 0] eq "\["} {
            if {$inside && [dict size $row]} { lappend rows $row }
            set row [dict create]
            set inside [expr {[string trim $line] eq {[[spec]]}}]
            continue
        }
        if {[regexp {^(name|figure|min|max|unit|stretch)\s*=\s*"?([^"]*)"?\s*$} $line -> key value] && $inside} {
            dict set row $key $value
        }
        if {[regexp {^corners\s*=\s*\[(.*)\]} $line -> list] && $inside} {
            dict set row corners [string map {\" "" , " "} $list]
        }
    }
    if {$inside && [dict size $row]} { lappend rows $row }
    close $fh
}

set figures {}
foreach argument $folders {
    set label {}
    if {![regexp {^([^=]+)=(.+)$} $argument -> folder label]} { set folder $argument }
    set values [file join $folder spec values.csv]
    if {![file readable $values]} {
        error "results: no $values"
    }
    set fh [open $values r]
    gets $fh
    while {[gets $fh line] >= 0} {
        lassign [csv::split $line] name where value unit netlist
        dict set figures $name $where $value
        if {$netlist eq "layout"} { set netlist extracted }
        dict set sources $name [expr {$label eq {} ? $netlist : $label}]
    }
    close $fh
}

set corners {tt ss_cold ss_hot ff_hot}
set lines [list "| row | limit | [join $corners { | }] | from |" "|---|---|[string repeat ---| [llength $corners]]---|"]
foreach row $rows {
    set name [dict get $row name]
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min]} {
        set limit "at least [dict get $row min]$unit"
    } else {
        set limit "at most [dict get $row max]$unit"
    }
    if {[dict exists $row stretch]} { append limit " (stretch)" }
    set cells {}
    foreach corner $corners {
        if {[dict exists $row corners] && $corner ni [dict get $row corners]} {
            lappend cells "-"
            continue
        }
        set cell {}
        if {[dict exists $figures $name]} {
            dict for {where value} [dict get $figures $name] {
                if {[string match "$corner*" $where]} {
                    if {![string is double -strict $value]} {
                        lappend cell $value
                        continue
                    }
                    set missed [expr {([dict exists $row min] && $value < [dict get $row min]) ||
                        ([dict exists $row max] && $value > [dict get $row max])}]
                    lappend cell "[format %.4g $value][expr {$missed ? " (missed)" : ""}]"
                }
            }
        }
        lappend cells [expr {$cell eq {} ? "not run" : [join $cell {, }]}]
    }
    set from [expr {[dict exists $sources $name] ? [dict get $sources $name] : "no figure"}]
    # what made the figure, where it is not the netlist that a bench simulated
    if {$from ne "no figure"} {
        switch -glob -- [dict get $row figure] {
            model.* { set from "model, its parameters from $from" }
            loop.agreement* { set from "model against $from" }
            decimator.* { set from "RTL in Icarus" }
            flow.* { set from "routed sky130hd layout" }
        }
    }
    lappend lines "| $name | $limit | [join $cells { | }] | $from |"
}
set table [join $lines \n]
set text "Figures of $description,\nwritten by scripts/results.tcl from their spec/values.csv. A corner with more than one figure lists its\nmismatch samples, \"-\" marks a corner that the row does not name, and \"not run\" a row whose part is not\nbuilt yet (see signoff/pending).\n\n$table"

foreach doc {README.md doc/datasheet.md} {
    set fh [open $doc r]
    set old [read $fh]
    close $fh
    if {![regsub {<!-- results -->.*<!-- /results -->} $old "<!-- results -->\n$text\n<!-- /results -->" new]} {
        error "results: no results markers in $doc"
    }
    set fh [open $doc w]
    puts -nonewline $fh $new
    close $fh
}
