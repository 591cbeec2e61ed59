proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# contact of minimum drawn size centred on x y
proc via {type x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16 via4 0.59} $type]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# port labels are collected and written in the schematic's order at the end
proc port_at {net layer x1 y1 x2 y2 {side c}} {
    set ::port_box($net) [list $layer $x1 $y1 $x2 $y2 $side]
}

proc place {cell name x y {orient {}}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell {*}$orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

# ports and outline of a drawn subcell, read from its .mag file in um
proc cell_pins {cell} {
    set scale 0.01
    set file [open $cell.mag]
    set pins {}
    set layer {}
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq "magscale"} { set scale [expr {0.01 * [lindex $line 1] / [lindex $line 2]}] }
        if {[lindex $line 0] eq "rlabel"} {
            set box {}
            foreach value [lrange $line 2 5] { lappend box [expr {$value * $scale}] }
            dict set pins [lindex $line 7] [list [lindex $line 1] {*}$box]
        }
        if {[lindex $line 0] eq "<<"} { set layer [lindex $line 1] }
        if {[lindex $line 0] eq "rect" && $layer eq "nwell" && ![dict exists $pins nwell]} {
            set box {}
            foreach value [lrange $line 1 4] { lappend box [expr {$value * $scale}] }
            dict set pins nwell $box
        }
        if {[lrange $line 0 1] eq "string FIXED_BBOX"} {
            set bbox {}
            foreach value [lrange $line 2 5] { lappend bbox [expr {$value * $scale}] }
            dict set pins bbox $bbox
        }
    }
    close $file
    return $pins
}

# rail height, bottom of b and top of a, common to every switch size
proc cell_level {what} {
    lassign [dict get $::pins(tgate_1) $what] layer x1 y1 x2 y2
    expr {$what eq "a" ? $y2 : $what eq "b" ? $y1 : ($y1 + $y2) / 2.0}
}

proc cell_width {cell} {
    lassign [dict get $::pins($cell) bbox] x1 y1 x2 y2
    expr {$x2 - $x1}
}

# switch cell with its lower left corner at x y, mirrored cells have a on the right
proc switch_cell {cell name x y {mirror 0}} {
    set width [cell_width $cell]
    if {$mirror} {
        place $cell $name [expr {$x + $width}] $y h
    } else {
        place $cell $name $x $y
    }
    set ::switch($name) [list $cell $x $y $width $mirror]
}

# parent x of a distance measured from the a side of a placed switch
proc switch_x {name offset} {
    lassign $::switch($name) cell x y width mirror
    expr {$mirror ? $x + $width - $offset : $x + $offset}
}

proc pin_x {name pin} {
    lassign $::switch($name) cell
    lassign [dict get $::pins($cell) $pin] layer x1 y1 x2 y2
    switch_x $name [expr {($x1 + $x2) / 2.0}]
}

proc pin_y {name pin} {
    lassign $::switch($name) cell x y
    lassign [dict get $::pins($cell) $pin] layer x1 y1 x2 y2
    expr {$y + ($y1 + $y2) / 2.0}
}

proc hline {layer x1 x2 y {width 0.3}} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    set half [expr {$width / 2.0}]
    set end [expr {max($half, 0.2)}]
    rect $layer [expr {$x1 - $end}] [expr {$y - $half}] [expr {$x2 + $end}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {width 0.34}} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    set half [expr {$width / 2.0}]
    set end [expr {max($half, 0.2)}]
    rect $layer [expr {$x - $half}] [expr {$y1 - $end}] [expr {$x + $half}] [expr {$y2 + $end}]
}

# gate stripe up to met3 by a via1 and an offset via2, returning the via2 height
proc gate_stack {name pin offset} {
    set x [switch_x $name $offset]
    set y [pin_y $name $pin]
    set up [expr {$pin eq "en" ? $y + 0.54 : $y - 0.565}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    via via1 $x $y
    if {$up > $y} {
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.13}] [expr {$x + 0.185}] [expr {$up + 0.185}]
    } else {
        rect metal2 [expr {$x - 0.185}] [expr {$up - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.13}]
    }
    via via2 $x $up
    return $up
}

# rail on met1 out to a met4 strap at x, with via1, via2 and via3 staggered toward the rail
proc supply_stack {x y rail_end} {
    set step [expr {$rail_end < $x ? -0.6 : 0.6}]
    hline metal1 $rail_end [expr {$x + 2 * $step}] $y 0.48
    via via1 [expr {$x + 2 * $step}] $y
    hline metal2 [expr {$x + 2 * $step}] [expr {$x + $step}] $y 0.4
    via via2 [expr {$x + $step}] $y
    hline metal3 [expr {$x + $step}] $x $y 0.4
    via via3 $x $y
}

# met3 drop from a switch pin to a met2 line below it
proc drop {x y line} {
    vline metal3 $x $y $line
    via via2 $x $line
}

proc gate_drops {name en_line enb_line} {
    drop [switch_x $name 0.75] [gate_stack $name en 0.75] $en_line
    drop [switch_x $name 1.5] [gate_stack $name enb 1.5] $enb_line
}

proc b_drop {name line} {
    set x [pin_x $name b]
    set y [expr {[lindex $::switch($name) 2] + [cell_level b] + 0.275}]
    via via2 $x $y
    drop $x $y $line
}

proc a_tap {name level} {
    via via2 [pin_x $name a] [expr {[lindex $::switch($name) 2] + $level}]
}

# a placed block: its origin in the parent and its flip, none, h (left to right) or v (upside down)
proc block {cell name x y flip} {
    place $cell $name $x $y [expr {$flip eq "none" ? {} : $flip}]
    set ::block($name) [list $cell $x $y $flip]
}

# a block's port as x1 y1 x2 y2 in the parent
proc block_pin {name pin} {
    lassign $::block($name) cell x y flip
    lassign [dict get $::pins($cell) $pin] layer x1 y1 x2 y2
    set sx [expr {$flip eq "h" ? -1 : 1}]
    set sy [expr {$flip eq "v" ? -1 : 1}]
    set xs [lsort -real [list [expr {$x + $sx * $x1}] [expr {$x + $sx * $x2}]]]
    set ys [lsort -real [list [expr {$y + $sy * $y1}] [expr {$y + $sy * $y2}]]]
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]
}

proc block_pin_x {name pin} {
    lassign [block_pin $name $pin] x1 y1 x2 y2
    expr {($x1 + $x2) / 2.0}
}

proc block_pin_y {name pin} {
    lassign [block_pin $name $pin] x1 y1 x2 y2
    expr {($y1 + $y2) / 2.0}
}

# extent of a cell in um, from a scratch load
proc cell_size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    load integ1
    list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]
}

# mim unit, generated once and placed by copy
load integ1_scratch
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xunit w 10 l 10
set generated [lindex [cellname list children integ1_scratch] 0]
cellname rename $generated integ1_mim10
load integ1
snap internal

# unit origin of column i and row j, with the capm centre 0.73 um left of the origin
set pitch_x 13.2
set pitch_y 12.0
set array_x 40.0
set array_y 60.0
proc column_x {i} { expr {$::array_x + $i * $::pitch_x} }
proc row_y {j} { expr {$::array_y + $j * $::pitch_y} }

# unit plan from the bottom row up, with F for Cf1, S for Cs1 and D for the row's DAC1 unit.
# Every column holds one top-plate net, so that no top-plate track crosses a unit of another net.
set plan {
    {F+ F- D+ S- S+ D- F+ F-}
    {F+ F- S+ D- D+ S- F+ F-}
    {F+ F- D+ S- S+ D- F+ F-}
    {F+ F- S+ D- D+ S- F+ F-}
    {F+ F- D+ S- S+ D- F+ F-}
    {F+ F- S+ D- D+ S- F+ F-}
    {F+ F- D+ S- S+ D- F+ F-}
}
set column_net {sp sn tpp tpn tpp tpn sp sn}

# top-plate tracks on met5, one over the capm centre of every column
set track_bottom 35.3
set track_top [expr {[row_y 6] + 6.8}]
proc track_x {i} { expr {[column_x $i] - 0.73} }
for {set i 0} {$i < 8} {incr i} {
    rect metal5 [expr {[track_x $i] - 0.8}] $track_bottom [expr {[track_x $i] + 0.8}] $track_top
}

# bottom-plate tracks on met2 under every row
set bottom_track {outp -4.0 outn -2.4 bpp -0.8 bpn 0.8 dp 2.4 dn 4.0}

# active units
for {set j 0} {$j < 7} {incr j} {
    for {set i 0} {$i < 8} {incr i} {
        set x [column_x $i]
        set y [row_y $j]
        set bottom [dict get {F+ outp F- outn S+ bpp S- bpn D+ dp D- dn} [lindex $plan $j $i]]
        set top [lindex $column_net $i]
        place integ1_mim10 xc${top}_${i}_$j $x $y

        # top plate to its track by one strap and via4 per unit. The via4 sits above the
        # unit because it may not overlap the capm contact of the unit cell.
        set tx [track_x $i]
        rect metal4 [expr {$tx - 0.7}] [expr {$y + 4.4}] [expr {$tx + 0.7}] [expr {$y + 6.7}]
        via via4 $tx [expr {$y + 6.0}]

        # bottom plate to its track by one via2 per unit, clear of the capm
        set ty [expr {$y + [dict get $bottom_track $bottom]}]
        via via2 [expr {$x + 4.6}] $ty
        rect metal2 [expr {$x + 4.3}] [expr {$ty - 0.25}] [expr {$x + 4.9}] [expr {$ty + 0.25}]
    }
}

# dummy ring with both plates tied together and strapped on met4
for {set j -1} {$j <= 7} {incr j} {
    for {set i -1} {$i <= 8} {incr i} {
        if {$i >= 0 && $i <= 7 && $j >= 0 && $j <= 6} continue
        set x [column_x $i]
        set y [row_y $j]
        place integ1_mim10 xdummy_[expr {$i + 1}]_[expr {$j + 1}] $x $y
        rect metal4 [expr {$x + 3.9}] [expr {$y - 4.8}] [expr {$x + 5.6}] [expr {$y + 4.8}]
        if {($j == -1 || $j == 7) && $i < 8} {
            rect metal4 [expr {$x + 5.6}] [expr {$y - 1.0}] [expr {$x + $pitch_x - 5.3}] [expr {$y + 1.0}]
        }
        if {($i == -1 || $i == 8) && $j < 7} {
            rect metal4 [expr {$x - 2.0}] [expr {$y + 4.6}] [expr {$x}] [expr {$y + $pitch_y - 4.6}]
        }
    }
}

# dac switches, one row of cells beside every array row, fed from a channel of met2 lines below it
foreach cell {tgate_1 tgate_2 tgate_8} { set pins($cell) [cell_pins $cell] }
set dac_cells {
    sdcp tgate_1 dp vcm p1 p1b
    srpp tgate_2 dp vrefp selp selpb
    srpn tgate_2 dp vrefn seln selnb
    sdcn tgate_1 dn vcm p1 p1b
    srnp tgate_2 dn vrefn selp selpb
    srnn tgate_2 dn vrefp seln selnb
}
set channel_nets {vcm vrefp vrefn p1 p1b selp selpb seln selnb}
set dac_globals {vcm vrefp vrefn p1 p1b}
set row_width 0
foreach {name cell a b en enb} $dac_cells { set row_width [expr {$row_width + [cell_width $cell]}] }
set left_bus_x [expr {[column_x -1] - 9.57}]
set dac_x [expr {$left_bus_x - 5.0 - $row_width}]
set dac_tap [dict create dp [expr {[cell_level a] - 1.315}] dn [expr {[cell_level a] - 0.615}]]
set dac_end {dp 0.6 dn 1.4}
set rail_x [expr {$dac_x + $row_width + 2.6}]
set global_x {}
foreach net $dac_globals { dict set global_x $net [expr {$dac_x - 1.0 - [llength [dict keys $global_x]]}] }
set edge_x [expr {$dac_x - 7.0}]

for {set j 0} {$j < 7} {incr j} {
    set y [expr {[row_y $j] - 1.0}]
    set channel {}
    foreach net $channel_nets { dict set channel $net [expr {$y + 0.3 - 0.6 * [dict size $channel]}] }
    set reach {}
    set x $dac_x
    foreach {name cell a b en enb} $dac_cells {
        set name x${name}$j
        switch_cell $cell $name $x $y
        set x [expr {$x + [cell_width $cell]}]
        a_tap $name [dict get $dac_tap $a]
        b_drop $name [dict get $channel $b]
        gate_drops $name [dict get $channel $en] [dict get $channel $enb]
        foreach net [list $b $en $enb] x_pin [list [pin_x $name b] [switch_x $name 0.75] [switch_x $name 1.5]] {
            dict set reach $net $x_pin
        }
        if {![dict exists $reach $a]} { dict set reach $a [pin_x $name a] }
    }

    # plate lines from the a taps to the array tracks
    foreach side {dp dn} {
        set level [expr {$y + [dict get $dac_tap $side]}]
        set end [expr {$dac_x + $row_width + [dict get $dac_end $side]}]
        set track [expr {[row_y $j] + [dict get $bottom_track $side]}]
        hline metal3 [dict get $reach $side] $end $level 0.4
        drop $end $level $track
        set unit [lsearch [lindex $plan $j] [expr {$side eq "dp" ? "D+" : "D-"}]]
        hline metal2 $end [expr {[column_x $unit] + 4.6}] $track 0.5
    }

    # channel lines to the globals on the left and to the select ports at the edge
    foreach net $channel_nets {
        set start [expr {[dict exists $global_x $net] ? [dict get $global_x $net] : $edge_x}]
        hline metal2 $start [dict get $reach $net] [dict get $channel $net]
    }
    foreach net {selp selpb seln selnb} {
        set line [dict get $channel $net]
        port_at $net$j metal2 [expr {$edge_x - 0.2}] [expr {$line - 0.15}] [expr {$edge_x + 0.3}] [expr {$line + 0.15}] w
    }
    foreach net $dac_globals {
        set gx [dict get $global_x $net]
        set line [dict get $channel $net]
        via via2 $gx $line
        vline metal3 $gx $line [expr {$line + 0.45}] 0.4
        via via3 $gx [expr {$line + 0.45}]
    }

    # rails out to the supply straps
    supply_stack [expr {$rail_x + 1.2}] $y [expr {$dac_x + $row_width}]
    supply_stack $rail_x [expr {$y + [cell_level vdd]}] [expr {$dac_x + $row_width}]
}

# vertical straps of the dac column
set column_top [expr {[row_y 7] + 5.2}]
set column_bottom 10.0
set outline_top [expr {$column_top + 0.5}]
foreach net [list {*}$dac_globals vss vdd] {
    set x [expr {$net eq "vss" ? $rail_x + 1.2 : $net eq "vdd" ? $rail_x : [dict get $global_x $net]}]
    rect metal4 [expr {$x - 0.3}] $column_bottom [expr {$x + 0.3}] $outline_top
    port_at $net metal4 [expr {$x - 0.3}] [expr {$outline_top - 0.6}] [expr {$x + 0.3}] $outline_top n
}

# bottom-plate buses on met3 beside the array, met2 tracks into every row
set array_centre [expr {([column_x 0] + [column_x 7]) / 2.0 - 0.73}]
set bus_x [dict create bpp [expr {[column_x -1] - 9.07}] outp [expr {[column_x -1] - 7.67}]]
dict set bus_x outn [expr {[column_x 8] + 7.03}]
dict set bus_x bpn [expr {[column_x 8] + 8.43}]
set bus_top [expr {[row_y 6] + 0.5}]
for {set j 0} {$j < 7} {incr j} {
    foreach net {outp bpp} kind {F+ S+} {
        set last [lindex [lsearch -all [lindex $plan $j] $kind] end]
        hline metal2 [dict get $bus_x $net] [expr {[column_x $last] + 4.6}] [expr {[row_y $j] + [dict get $bottom_track $net]}] 0.5
        via via2 [dict get $bus_x $net] [expr {[row_y $j] + [dict get $bottom_track $net]}]
    }
    foreach net {outn bpn} kind {F- S-} {
        set first [lindex [lsearch -all [lindex $plan $j] $kind] 0]
        hline metal2 [expr {[column_x $first] + 4.6}] [dict get $bus_x $net] [expr {[row_y $j] + [dict get $bottom_track $net]}] 0.5
        via via2 [dict get $bus_x $net] [expr {[row_y $j] + [dict get $bottom_track $net]}]
    }
}

# top-plate buses on met4 under the array
set plate_bus {tpp 41.5 tpn 39.7 sp 37.9 sn 36.1}
foreach net {tpp tpn sp sn} {
    set y [dict get $plate_bus $net]
    set xs {}
    foreach i [lsearch -all $column_net $net] {
        set x [track_x $i]
        via via4 $x $y
        lappend xs $x
    }
    hline metal4 [lindex $xs 0] [lindex $xs end] $y 1.4
}

# dummy ring to the vss strap
set y [row_y 3]
rect metal4 [expr {$rail_x + 0.9}] [expr {$y - 1.0}] [expr {[column_x -1] - 4.0}] [expr {$y + 1.0}]

# switches under the array: sampling, top-plate, integration and reset, mirrored about the centre
set bottom_cells {
    gap
    sin tgate_2 0 inn bpn p1 p1b
    stn tgate_2 0 tpn vcm p1e p1eb
    svn tgate_8 0 tpn sn p2 p2b
    srvn tgate_1 0 sn vcm rs rsb
    srfn tgate_1 0 sn outn rs rsb
    gap
    ssh tgate_8 0 bpp bpn p2 p2b
    gap
    srfp tgate_1 1 sp outp rs rsb
    srvp tgate_1 1 sp vcm rs rsb
    svp tgate_8 1 tpp sp p2 p2b
    stp tgate_2 1 tpp vcm p1e p1eb
    sip tgate_2 1 inp bpp p1 p1b
    gap
}
set bottom_nets {vcm p1 p1b p1e p1eb p2 p2b rs rsb bpp bpn inp inn outp outn}
set gap 1.0
set bottom_y 27.5
set width 0
foreach item $bottom_cells {
    if {$item eq "gap"} { set width [expr {$width + $gap}] } elseif {[string match tgate_* $item]} { set width [expr {$width + [cell_width $item]}] }
}
set bottom_x [expr {$array_centre - $width / 2.0}]
set channel {}
foreach net $bottom_nets { dict set channel $net [expr {$bottom_y - 0.3 - 0.6 * [dict size $channel]}] }
set reach {}
proc reach {net x} {
    global reach
    if {![dict exists $reach $net]} { dict set reach $net [list $x $x]; return }
    lassign [dict get $reach $net] low high
    dict set reach $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}
set gaps {}
set x $bottom_x
set items $bottom_cells
while {[llength $items]} {
    if {[lindex $items 0] eq "gap"} {
        lappend gaps [expr {$x + $gap / 2.0}]
        set x [expr {$x + $gap}]
        set items [lrange $items 1 end]
        continue
    }
    lassign $items name cell mirror a b en enb
    set items [lrange $items 7 end]
    set name x$name
    switch_cell $cell $name $x $bottom_y $mirror
    set x [expr {$x + [cell_width $cell]}]
    gate_drops $name [dict get $channel $en] [dict get $channel $enb]
    reach $en [switch_x $name 0.75]
    reach $enb [switch_x $name 1.5]
    if {$b ni {sp sn}} {
        b_drop $name [dict get $channel $b]
        reach $b [pin_x $name b]
    }
    a_tap $name [expr {[cell_level a] - 1.315}]
    lappend taps($a) [pin_x $name a]
}
set bottom_end $x
hline metal1 $bottom_x $bottom_end $bottom_y 0.48
hline metal1 $bottom_x $bottom_end [expr {$bottom_y + [cell_level vdd]}] 0.48

# the vss stack sits above its rail, clear of the channel line under it
rect metal1 [expr {$rail_x - 0.2}] [expr {$bottom_y - 0.24}] [expr {$rail_x + 0.2}] [expr {$bottom_y + 0.55}]
supply_stack [expr {$rail_x + 1.2}] [expr {$bottom_y + 0.35}] $rail_x
hline metal1 $rail_x $bottom_x $bottom_y 0.48
supply_stack $rail_x [expr {$bottom_y + [cell_level vdd]}] $bottom_x
foreach x $gaps {
    lassign [dict get $pins(tgate_1) nwell] x1 y1 x2 y2
    rect nwell [expr {$x - $gap / 2.0 - 0.2}] [expr {$bottom_y + $y1}] [expr {$x + $gap / 2.0 + 0.2}] [expr {$bottom_y + $y2}]
}

# plate lines along the cell tops, fed from the array by met5 drops
set level [expr {$bottom_y + [cell_level a] - 1.315}]
# The summing-node jogs run 1.6 um above the top-plate jogs that they cross.
set plate_drop [dict create \
    tpn [list [track_x 3] [expr {$array_centre - 17.3}] 0] \
    sn [list [track_x 1] [expr {$array_centre - 7.8}] 1.6] \
    sp [list [track_x 6] [expr {$array_centre + 7.8}] 1.6] \
    tpp [list [track_x 4] [expr {$array_centre + 17.3}] 0]]
dict for {net drop} $plate_drop {
    lassign $drop track_x via_x rise
    set y [expr {$level + $rise}]
    vline metal5 $track_x $y $track_bottom 1.6
    via via4 $track_x $y
    hline metal4 $track_x $via_x $y 1.18
    via via3 $via_x $y
    vline metal3 $via_x $y $level 0.4
    lappend taps($net) $via_x
}
foreach net {inn bpp inp} gap_x [list [lindex $gaps 0] [lindex $gaps 1] [lindex $gaps 3]] {
    lappend taps($net) $gap_x
    drop $gap_x $level [dict get $channel $net]
    reach $net $gap_x
}
foreach net [array names taps] {
    set xs [lsort -real $taps($net)]
    hline metal3 [lindex $xs 0] [lindex $xs end] $level 0.4
}

# amplifier under the switches, upside down so that its inputs face the summing-node drops
foreach cell {ota1 cmfb} { set pins($cell) [cell_pins $cell] }
lassign [cell_size ota1] x1 y1 x2 y2
set ota_top 15.0
block ota1 xota [expr {$array_centre - ($x1 + $x2) / 2.0}] [expr {$ota_top + $y1}] v
set ota_left [expr {$array_centre - ($x2 - $x1) / 2.0}]
set ota_bottom [expr {$ota_top - ($y2 - $y1)}]

# summing-node drops, ending in met4 jogs to the amplifier inputs
set jog_y 17.5
foreach net {sp sn} pin {inn inp} {
    lassign [dict get $plate_drop $net] track_x via_x rise
    set pin_x [block_pin_x xota $pin]
    vline metal5 $track_x $jog_y [expr {$level + $rise}] 1.6
    via via4 $track_x $jog_y
    hline metal4 $track_x $pin_x $jog_y 1.18
    via via3 $pin_x $jog_y
    vline metal3 $pin_x $jog_y [block_pin_y xota $pin]
}

# amplifier vss rail to the switch row rail, across the channel on met1
foreach offset {-20.0 20.0} {
    set x [expr {$array_centre + $offset}]
    rect metal1 [expr {$x - 1.0}] [expr {$ota_top - 0.6}] [expr {$x + 1.0}] $bottom_y
}

# common-mode feedback to the left of the amplifier, below the channel, mirrored so that
# its ports face the amplifier's side ports
lassign [cell_size cmfb] x1 y1 x2 y2
set cmfb_right [expr {$ota_left - 13.0}]
block cmfb xcm [expr {$cmfb_right + $x1}] [expr {-2.5 - $y1}] h
set cmfb_left [expr {$cmfb_right - ($x2 - $x1)}]

# trunks on met4 between the two blocks, met3 stubs to the cmfb ports
set trunk [dict create cmc 1.5 vb 3.0 outp 4.5 outn 6.0 vcm 7.5]
dict for {net offset} $trunk { dict set trunk $net [expr {$ota_left - $offset}] }
foreach net {outp outn cmc vcm vb} {
    set x [dict get $trunk $net]
    set y [block_pin_y xcm $net]
    hline metal3 $cmfb_right $x $y 0.4
    via via3 $x $y
    set ends($net) [list $y]
}

# channel ends of the trunks
foreach net {outp outn vcm} {
    set x [dict get $trunk $net]
    set line [dict get $channel $net]
    via via2 $x $line
    vline metal3 $x $line [expr {$line - 0.45}] 0.4
    via via3 $x [expr {$line - 0.45}]
    lappend ends($net) [expr {$line - 0.45}]
    reach $net $x
}

# amplifier outputs run under the block to the trunks
set ota_outputs {outp 1.5 outn 2.6}
foreach net {outp outn} {
    set x [dict get $trunk $net]
    set y [expr {$ota_bottom - [dict get $ota_outputs $net]}]
    vline metal3 [block_pin_x xota $net] [block_pin_y xota $net] $y
    hline metal3 [block_pin_x xota $net] $x $y 0.4
    via via3 $x $y
    lappend ends($net) $y
}

# cmc over the amplifier top, vb from its side
set x [block_pin_x xota cmc]
set y [expr {$ota_top + 1.0}]
vline metal3 $x [block_pin_y xota cmc] $y
via via3 $x $y
hline metal4 $x [dict get $trunk cmc] $y 0.4
lappend ends(cmc) $y
set y [block_pin_y xota vb]
hline metal1 [expr {$ota_left - 0.3}] [expr {$ota_left + 0.2}] $y 0.3
via via1 [expr {$ota_left - 0.3}] $y
via via2 [expr {$ota_left - 0.9}] $y
hline metal2 [expr {$ota_left - 0.9}] [expr {$ota_left - 0.3}] $y
hline metal3 [dict get $trunk vb] [expr {$ota_left - 0.9}] $y 0.4
via via3 [dict get $trunk vb] $y
lappend ends(vb) $y
foreach net [array names ends] {
    set ys [lsort -real $ends($net)]
    vline metal4 [dict get $trunk $net] [lindex $ys 0] [lindex $ys end] 0.6
}

# bias and cmfb clock ports down to the bottom edge on met2
set port_y [expr {$ota_bottom - 4.0}]
set y [block_pin_y xota ibn]
hline metal1 [expr {$ota_left - 0.3}] [expr {$ota_left + 0.2}] $y 0.3
via via1 [expr {$ota_left - 0.3}] $y
vline metal2 [expr {$ota_left - 0.3}] $y $port_y 0.3
port_at ibn metal2 [expr {$ota_left - 0.45}] [expr {$port_y - 0.2}] [expr {$ota_left - 0.15}] [expr {$port_y + 0.3}] s
foreach net {c1 c1b c2 c2b} pin {p1 p1b p2 p2b} offset {0.6 1.2 1.8 2.4} {
    set x [expr {$cmfb_right + $offset}]
    set y [block_pin_y xcm $pin]
    hline metal1 [expr {$cmfb_right - 0.2}] $x $y 0.23
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    via via1 $x $y
    vline metal2 $x $y $port_y 0.3
    port_at $net metal2 [expr {$x - 0.15}] [expr {$port_y - 0.2}] [expr {$x + 0.15}] [expr {$port_y + 0.3}] s
}

# vdd of both blocks on a met4 strap from the switch row rail, vss on met1 to the amplifier rail
set vdd_x [expr {$ota_left - 9.0}]
set vdd_top [expr {$bottom_y + [cell_level vdd]}]
set y [block_pin_y xota vdd]
supply_stack $vdd_x $y [expr {$ota_left + 0.2}]
supply_stack $vdd_x $vdd_top $bottom_x
vline metal4 $vdd_x $y $vdd_top 0.6
set y [block_pin_y xcm vdd]
via via3 $vdd_x $y
hline metal3 [expr {$cmfb_right + 0.9}] $vdd_x $y 0.4
via via2 [expr {$cmfb_right + 0.9}] $y
hline metal2 [expr {$cmfb_right + 0.3}] [expr {$cmfb_right + 0.9}] $y 0.4
via via1 [expr {$cmfb_right + 0.3}] $y
hline metal1 [expr {$cmfb_right - 0.2}] [expr {$cmfb_right + 0.3}] $y 0.48
set vss_x [expr {$ota_left - 1.2}]
vline metal1 $vss_x [block_pin_y xcm vss] [block_pin_y xota vss] 0.6
hline metal1 [expr {$cmfb_right - 0.2}] $vss_x [block_pin_y xcm vss] 0.48
hline metal1 $vss_x [expr {$ota_left + 0.2}] [block_pin_y xota vss] 0.6

# channel under the switches, out to the buses, the dac column straps and the ports
set left_edge $edge_x
set right_edge [expr {[dict get $bus_x bpn] + 2.0}]
foreach net {vcm p1 p1b} { reach $net [dict get $global_x $net] }
foreach net {bpp outp bpn outn} { reach $net [dict get $bus_x $net] }
foreach net {p1e p1eb p2 p2b rs rsb inn} { reach $net $left_edge }
reach inp $right_edge
foreach net $bottom_nets {
    lassign [dict get $reach $net] low high
    hline metal2 $low $high [dict get $channel $net]
}
foreach net {vcm p1 p1b} {
    set gx [dict get $global_x $net]
    set line [dict get $channel $net]
    via via2 $gx $line
    vline metal3 $gx $line [expr {$line + 0.45}] 0.4
    via via3 $gx [expr {$line + 0.45}]
}
dict for {net x} $bus_x {
    set top [expr {$net in {outp outn} ? $column_top : $bus_top}]
    vline metal3 $x [dict get $channel $net] $top 1.0
    via via2 $x [dict get $channel $net]
}
foreach net {outp outn} {
    set x [dict get $bus_x $net]
    port_at $net metal3 [expr {$x - 0.5}] [expr {$outline_top - 1.0}] [expr {$x + 0.5}] $outline_top n
}
foreach net {p1e p1eb p2 p2b rs rsb inn} {
    set line [dict get $channel $net]
    port_at $net metal2 [expr {$left_edge - 0.2}] [expr {$line - 0.15}] [expr {$left_edge + 0.3}] [expr {$line + 0.15}] w
}
set line [dict get $channel inp]
port_at inp metal2 [expr {$right_edge - 0.3}] [expr {$line - 0.15}] [expr {$right_edge + 0.2}] [expr {$line + 0.15}] e

# integration switch outputs meet the reset switch inputs on met2
foreach {left left_pin right right_pin} {xsvn b xsrvn a xsrvp a xsvp b} {
    set y [expr {$bottom_y + 3.0}]
    rect metal2 [expr {[pin_x $left $left_pin] - 0.15}] [expr {$y - 0.5}] [expr {[pin_x $right $right_pin] + 0.15}] [expr {$y + 0.5}]
}

# ports in the schematic's order
set file [open [file join [file dirname [info script]] .. spice integ1.spice]]
set order [lrange [lindex [split [read $file] \n] 0] 2 end]
close $file
set index 0
foreach net $order {
    if {![info exists port_box($net)]} continue
    lassign $port_box($net) layer x1 y1 x2 y2 side
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $net $side $layer
    port make [incr index]
}

# lower left corner of the outline to the origin
select top cell
select area
move to 0 0
select clear

writeall force integ1 integ1_mim10
quit -noprompt
