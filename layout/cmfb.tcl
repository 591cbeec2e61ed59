source [file join [file dirname [info script]] tgate.tcl]

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    shape $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell instance x y {orientation {}}} {
    area $x $y $x $y
    getcell $cell {*}$orientation
    identify $instance
}

# place a capacitor turned on its side, centred on its met3 plate
proc capacitor {cell instance x y} {
    place $cell $instance 0 0 90
    select cell $instance
    set bounds [box values]
    move e [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 400.0}]um
    move n [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 400.0}]um
    select clear
}

proc capacitor_cell {name size} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch w $size l $size
    foreach child [cellname list children cmfb] {
        if {$child ne "tgate_1" && ![string match cmfb_* $child]} {set generated $child}
    }
    select cell scratch
    delete
    cellname rename $generated $name
}

# a horizontal met3 track with via2 drops and via3 ends at the given x
proc track {y start end drops joins} {
    shape metal3 $start [expr {$y - 0.2}] $end [expr {$y + 0.2}]
    foreach x $drops {square via2 $x $y 0.28}
    foreach x $joins {square via3 $x $y 0.32}
}

file delete -force cmfb.mag cmfb_sense.mag cmfb_refresh.mag
load cmfb
units internal
set pitch 2.4
set row 6.85
set clocks {p1 2.165 2.395 p1b 3.72 3.95 p2 11.305 11.535 p2b 9.75 9.98}

# switches: phase 1 row at the bottom, phase 2 row mirrored above it on the shared vdd rail
set lower {xsa1 xsa2 xsa3 xsa4 xsb5 xsb6 xsb7 xsb8}
set upper {xsa5 xsa6 xsa7 xsa8 xsb1 xsb2 xsb3 xsb4}
for {set column 0} {$column < 8} {incr column} {
    place tgate_1 [lindex $lower $column] [expr {$column * $pitch}] 0
    place tgate_1 [lindex $upper $column] [expr {$column * $pitch}] $row v
}
set right [expr {8 * $pitch}]

# clocks
foreach {name y1 y2} $clocks {
    shape metal1 0.07 $y1 [expr {$right - 0.07}] $y2
}

# second vss rail joined down the right side
shape metal1 $right -0.24 [expr {$right + 0.6}] 0.24
shape metal1 $right [expr {2 * $row - 0.24}] [expr {$right + 0.6}] [expr {2 * $row + 0.24}]
shape metal1 [expr {$right + 0.2}] -0.24 [expr {$right + 0.6}] [expr {2 * $row + 0.24}]

# MIM plates keep 1.34 um from unrelated met3
set sense [expr {$right + 1.6}]

# switch side: one met3 track per net and row, joined across the rows on met4
set tracks {1.3 outp 2.05 outn 2.8 cmc 3.55 vcm 4.3 vb}
set nets {outp outn cmc vcm vb}
set lower_nets {outp cmc outn cmc vcm vb vcm vb}
set upper_nets {vcm vb vcm vb outp cmc outn cmc}
foreach {y net} $tracks {
    set join [expr {1.0 + [lsearch $nets $net]}]
    set top [expr {2 * $row - $y}]
    set lower_drops {}
    set upper_drops {}
    for {set column 0} {$column < 8} {incr column} {
        set x [expr {$column * $pitch + 2.18}]
        if {[lindex $lower_nets $column] eq $net} {lappend lower_drops $x}
        if {[lindex $upper_nets $column] eq $net} {lappend upper_drops $x}
    }
    set joins [list $join]
    if {$net eq "cmc"} {lappend joins [expr {$right + 0.25}]}
    set places [concat $lower_drops $joins]
    set end [expr {[tcl::mathfunc::max {*}$places] + 0.2}]
    if {$net eq "outp"} {set end [expr {$sense + 0.3}]}
    track $y 0 $end $lower_drops $joins
    set places [concat $upper_drops $joins]
    set end [expr {[tcl::mathfunc::max {*}$places] + 0.2}]
    if {$net eq "outn"} {set end [expr {$sense + 0.3}]}
    track $top [expr {[tcl::mathfunc::min {*}$places] - 0.2}] $end $upper_drops $joins
    shape metal4 [expr {$join - 0.2}] [expr {$y - 0.2}] [expr {$join + 0.2}] [expr {$top + 0.2}]
}

# sense capacitors at the right, bottom plates on the outp and outn tracks
capacitor_cell cmfb_sense 4
capacitor_cell cmfb_refresh 3
capacitor cmfb_sense xsnp [expr {$sense + 2.2}] 2.93
capacitor cmfb_sense xsnn [expr {$sense + 2.2}] 10.73
foreach y {2.8 10.9} {
    shape metal4 [expr {$right + 0.05}] [expr {$y - 0.2}] [expr {$sense + 1.2}] [expr {$y + 0.2}]
}

# refresh capacitors, one over each pair of switch columns; the met3 pad of each
# top plate sits below the plate edge, 1.34 um clear of the MIM
set base 14.6
set centre [expr {$base + 2.43}]
foreach instance {xcap xcan xcbp xcbn} pair {0 1 2 3} {
    set x [expr {$pair * 2 * $pitch}]
    capacitor cmfb_refresh $instance [expr {$x + 1.7}] $centre

    # bottom plate from the even column, which rises from the lower row
    shape metal2 [expr {$x + 0.07}] 5.8 [expr {$x + 0.37}] [expr {$base + 0.1}]
    shape metal3 [expr {$x + 0.02}] [expr {$base - 0.4}] [expr {$x + 0.42}] [expr {$base + 0.1}]
    square via2 [expr {$x + 0.22}] [expr {$base - 0.2}] 0.28

    # top plate from the odd column, on met2 under the plate and met4 beside it
    set riser [expr {$x + 4.05}]
    shape metal2 [expr {$x + 2.47}] 5.8 [expr {$x + 2.77}] 13.6
    shape metal2 [expr {$x + 2.47}] 13.3 [expr {$riser + 0.15}] 13.6
    shape metal2 [expr {$riser - 0.15}] 13.3 [expr {$riser + 0.15}] [expr {$base - 0.1}]
    shape metal3 [expr {$riser - 0.25}] [expr {$base - 0.5}] [expr {$riser + 0.25}] [expr {$base + 0.25}]
    square via2 $riser [expr {$base - 0.3}] 0.28
    square via3 $riser [expr {$base + 0.04}] 0.32
    shape metal4 [expr {$riser - 0.2}] [expr {$base - 0.15}] [expr {$riser + 0.2}] [expr {$centre + 0.2}]
    shape metal4 [expr {$x + 2.9}] [expr {$centre - 0.2}] [expr {$riser + 0.2}] [expr {$centre + 0.2}]
}

# ports
set index 1
foreach net {outp outn vcm vb cmc} {
    set y [lindex $tracks [expr {[lsearch $tracks $net] - 1}]]
    pin $net $index metal3 0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}]
    incr index
}
foreach {name y1 y2} $clocks {
    pin $name $index metal1 0.07 $y1 0.37 $y2
    incr index
}
pin vdd $index metal1 0 [expr {$row - 0.24}] 0.4 [expr {$row + 0.24}]
pin vss [incr index] metal1 0 -0.24 0.4 0.24
foreach supply {vdd vss} use {power ground} {
    port $supply use $use
    port $supply class bidirectional
}

writeall force cmfb cmfb_sense cmfb_refresh
quit -noprompt
