foreach file [glob -nocomplain ota1.mag ota1_*.mag] {
    file delete $file
}
drc off
load ota1
cellname delete (UNNAMED)
box 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# substrate or well tie strip: diffusion, contacts, li and m1
proc tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    if {($x2 - $x1) > ($y2 - $y1)} {
        set middle [expr {($y1 + $y2) / 2.0}]
        set cut [list [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        set cut [list [expr {$middle - 0.085}] [expr {$y1 + 0.2}] [expr {$middle + 0.085}] [expr {$y2 - 0.2}]]
    }
    rect $contact {*}$cut
    rect mcon {*}$cut
}

# a transistor drawn with gate contacts on one side only is not centred on
# its diffusion, so every device is placed by the centre of its diffusion
proc device {name type args} {
    global offset
    box 0 0 0 0
    magic::gencell sky130::$type scratch {*}$args
    cellname rename [instance list celldef scratch] ota1_$name
    select cell scratch
    delete
    load ota1_$name
    box values -100um -100um 100um 100um
    select area ndiff,pdiff
    set bounds [select bbox]
    set offset($name) 0
    if {[llength $bounds] == 4} {
        set offset($name) [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0 * [cif scale out]}]
    }
    select clear
    load ota1
}

proc place {def name x y {flip 0}} {
    global offset
    set y [expr {$y - $offset($def)}]
    getcell ota1_$def child 0 0 parent ${x}um ${y}um
    if {$flip} {sideways}
    identify $name
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# device cells
device pair_low sky130_fd_pr__nfet_01v8_lvt w 2 l 2 nf 2 guard 0 topc 0 botc 1
device pair_high sky130_fd_pr__nfet_01v8_lvt w 2 l 2 nf 2 guard 0 topc 1 botc 0
device sink sky130_fd_pr__nfet_01v8 w 2 l 2 nf 5 guard 0 topc 0 botc 1
device tail sky130_fd_pr__nfet_01v8 w 2 l 2 nf 4 guard 0 topc 0 botc 1
device ref sky130_fd_pr__nfet_01v8 w 2 l 2 nf 1 guard 0 topc 0 botc 1
device ctl sky130_fd_pr__nfet_01v8 w 2 l 2 nf 1 guard 0 topc 1 botc 0
device driver sky130_fd_pr__pfet_01v8_lvt w 5 l 1 nf 4 guard 0 topc 0 botc 1
device load sky130_fd_pr__pfet_01v8 w 4 l 2 nf 2 guard 0 topc 0 botc 1
device diode sky130_fd_pr__pfet_01v8 w 2.8 l 2 nf 1 guard 0 topc 0 botc 1
device zero sky130_fd_pr__res_high_po_0p35 w 0.35 l 10 nx 4 guard 0
device filter sky130_fd_pr__res_high_po_0p35 w 0.35 l 10 nx 1 guard 0
device miller sky130_fd_pr__cap_mim_m3_1 w 17 l 17
device cmcap sky130_fd_pr__cap_mim_m3_1 w 8 l 8

# rows: bias at y 2.4, pair at 6.3 and 8.9, pmos at 16.3, capacitors from 21
set width 60.0

# supplies and substrate ring
rect m1 0 0 $width 0.6
tap psd psc 0.2 0.1 [expr {$width - 0.2}] 0.5
rect m1 8.5 11.9 51.5 12.5
tap psd psc 8.6 12.0 51.4 12.4
foreach x {8.8 51.2} {
    rect m1 [expr {$x - 0.3}] 4.0 [expr {$x + 0.3}] 12.5
    tap psd psc [expr {$x - 0.2}] 4.1 [expr {$x + 0.2}] 12.4
}
rect nwell 15.4 12.9 44.6 20.3
rect m1 0 19.4 $width 20.0
tap nsd nsc 15.8 19.5 44.2 19.9

# bias row
place sink xskp 15.63 2.4
place ref xref 23.4 2.4
place tail xtail 30.0 2.4
place ctl xctl 36.6 2.4
place sink xskn 44.37 2.4

# vb gate line along the bottom pads, out to the left edge
rect m1 0 1.01 50.3 1.24
rect m1 0 0.9 3.5 1.3

# bias row sources on m2, strapped down to the bottom rail
rect m2 9.74 1.67 50.26 1.93
foreach x {9.905 14.485 19.065 22.255 25.42 30.0 34.58 37.745 40.935 45.515 50.095} {
    via1 $x 1.8
}
foreach x {9.905 30.0 50.095} {
    rect m2 [expr {$x - 0.13}] 0.17 [expr {$x + 0.13}] 1.93
    via1 $x 0.3
}

# bias row drains
rect m2 0.4 2.27 21.515 2.53
foreach x {12.195 16.775 21.355} {via1 $x 2.4}
via2 0.55 2.4
rect m2 38.485 2.27 59.6 2.53
foreach x {38.645 43.225 47.805} {via1 $x 2.4}
via2 59.45 2.4
rect m2 27.55 2.27 32.45 2.53
foreach x {27.71 32.29} {via1 $x 2.4}
via2 30.0 2.4
rect m2 32.815 2.27 35.615 2.53
via1 35.455 2.4
via2 33.0 2.4

# reference current through the filter resistor
place filter xrfl 4.0 8.3
rect m1 3.875 1.0 4.125 1.4
rect m2 3.84 2.87 24.705 3.13
via1 24.545 3.0
rect m2 3.87 3.0 4.13 14.3
via1 4.0 14.2
rect m1 0 14.05 4.125 14.45

# cmc gate, taken from the top pad between the contacts
rect m1 35.87 2.94 36.13 3.79
stack 36.0 3.1

# input pair in two rows, common centroid with a dummy unit at each end
set pair_x {16.5 21.9 27.3 32.7 38.1 43.5}
set rows {
    6.3 pair_low {dummy a b b a dummy} -1
    8.9 pair_high {dummy b a a b dummy} 1
}
set row_index 0
foreach {y def pattern side} $rows {
    incr row_index
    set pad_inner [expr {$y + $side * 1.16}]
    set pad_outer [expr {$y + $side * 1.39}]
    set bus(inp) [expr {$y + $side * 1.95}]
    set bus(inn) [expr {$y + $side * 2.55}]
    set gate(a) inp
    set gate(b) inn
    set track(tail) [expr {$y - 0.6}]
    set track(a) $y
    set track(b) [expr {$y + 0.6}]
    foreach x $pair_x role $pattern index {0 1 2 3 4 5} {
        place $def xpair${row_index}_$index $x $y
        set left [expr {$x - 2.29}]
        set right [expr {$x + 2.29}]
        if {$role eq "dummy"} {
            rect m1 [expr {$x - 2.405}] [expr {min($y + $side, $pad_outer)}] \
                [expr {$x + 2.405}] [expr {max($y + $side, $pad_outer)}]
            if {$index == 0} {
                rect m1 8.5 [expr {min($pad_inner, $pad_outer)}] $x [expr {max($pad_inner, $pad_outer)}]
            } else {
                rect m1 $x [expr {min($pad_inner, $pad_outer)}] 51.5 [expr {max($pad_inner, $pad_outer)}]
            }
            continue
        }
        rect m1 [expr {$x - 2.125}] [expr {min($pad_inner, $pad_outer)}] \
            [expr {$x + 2.125}] [expr {max($pad_inner, $pad_outer)}]
        set target $bus($gate($role))
        rect m1 [expr {$x - 0.13}] [expr {min($pad_inner, $target)}] \
            [expr {$x + 0.13}] [expr {max($pad_inner, $target)}]
        via1 $x $target
        via1 $left $track(tail)
        via1 $right $track(tail)
        via1 $x $track($role)
    }
    foreach net {tail a b} {
        rect m2 19.45 [expr {$track($net) - 0.13}] 40.55 [expr {$track($net) + 0.13}]
    }
    rect m2 12.6 [expr {$bus(inp) - 0.13}] 38.26 [expr {$bus(inp) + 0.13}]
    rect m2 21.74 [expr {$bus(inn) - 0.13}] 47.4 [expr {$bus(inn) + 0.13}]
    via2 12.8 $bus(inp)
    via2 47.2 $bus(inn)
    via2 30.0 $track(tail)
    via2 22.745 $track(a)
    via2 37.255 $track(b)
}

# pmos row
place driver xdrp 19.4 16.3
place load xldp 25.6 16.3
place diode xpdi 30.0 16.3
place load xldn 34.4 16.3
place driver xdrn 40.6 16.3

# sources up to the vdd rail
foreach x {16.82 19.4 21.98 38.02 40.6 43.18} {
    rect m1 [expr {$x - 0.115}] 18.8 [expr {$x + 0.115}] 19.4
}
foreach x {23.31 27.89 32.11 36.69} {
    rect m1 [expr {$x - 0.115}] 18.3 [expr {$x + 0.115}] 19.4
}
rect m1 28.74 17.7 28.97 19.4

# drains on m2
rect m2 0.4 15.57 20.85 15.83
foreach x {18.11 20.69} {via1 $x 15.7}
via2 0.55 15.7
rect m2 22.56 15.57 25.76 15.83
via1 25.6 15.7
via2 22.745 15.7
rect m2 34.24 15.57 37.44 15.83
via1 34.4 15.7
via2 37.255 15.7
rect m2 39.15 15.57 59.6 15.83
foreach x {39.31 41.89} {via1 $x 15.7}
via2 59.45 15.7

# driver gates from the first-stage outputs
rect m1 16.985 13.365 22.905 13.595
stack 22.745 13.48
rect m1 37.095 13.365 43.015 13.595
stack 37.255 13.48

# pbias: load gates, diode and control drain
rect m1 23.475 13.865 36.525 14.095
rect m1 29.02 14.095 31.26 14.695
rect m1 30.9 14.695 31.26 14.9
stack 33.0 13.98

# vertical m3
rect m3 0.4 2.4 0.7 21.2
rect m3 59.3 2.4 59.6 21.2
rect m3 28.35 0 28.65 4.35
rect m3 31.35 0 31.65 3.75
via2 28.5 4.35
via2 31.5 3.75
rect m3 12.65 4.35 12.95 10.85
rect m3 47.05 3.75 47.35 11.45
rect m3 29.85 2.4 30.15 8.3
rect m3 22.595 6.3 22.895 22.0
rect m3 37.105 6.3 37.405 22.0
rect m3 32.85 2.4 33.15 13.98
rect m3 35.85 0 36.15 28.08
rect m3 29.85 12.2 30.15 24.2
stack 30.0 12.2

# compensation and common-mode capacitor row
place miller xccp 9.83 29.7 1
place miller xccn 50.17 29.7
place cmcap xcmf 29.5 28.08 1
place zero xrzp 21.5 28.08
place zero xrzn 38.5 28.08

# zero resistors: four segments in series, both ends at the bottom
foreach center {21.5 38.5} {
    set s0 [expr {$center - 1.245}]
    set s1 [expr {$center - 0.415}]
    set s2 [expr {$center + 0.415}]
    set s3 [expr {$center + 1.245}]
    rect m1 [expr {$s0 - 0.125}] 34.83 [expr {$s1 + 0.125}] 35.13
    rect m1 [expr {$s2 - 0.125}] 34.83 [expr {$s3 + 0.125}] 35.13
    rect m1 [expr {$s1 - 0.125}] 21.03 [expr {$s2 + 0.125}] 21.33
}
stack 22.745 22.0
stack 37.255 22.0

# the top-plate vias keep 1.2 um of m3 clearance from the bottom plates
foreach {strip x plate} {20.255 20.8 18.6 39.745 39.2 41.4} {
    via1 $strip 22.0
    rect m2 [expr {min($strip, $x) - 0.16}] 21.87 [expr {max($strip, $x) + 0.16}] 22.13
    via2 $x 22.0
    via3 $x 22.0
    rect m4 [expr {min($x, $plate)}] 21.7 [expr {max($x, $plate)}] 22.3
}

# cmc to the top plate of its capacitor
via3 36.0 28.08
rect m4 33.8 27.83 36.25 28.33

# ports
pin inp 1 m3 28.35 0 28.65 0.3
pin inn 2 m3 31.35 0 31.65 0.3
pin outp 3 m3 9.5 38.1 10.16 38.4
pin outn 4 m3 49.84 38.1 50.5 38.4
pin cmc 5 m3 35.85 0 36.15 0.3
pin vb 6 m1 0 0.9 0.3 1.3
pin ibn 7 m1 0 14.05 0.3 14.45
pin vdd 8 m1 0 19.4 0.3 20.0
pin vss 9 m1 0 0 0.3 0.6

select top cell
writeall force
quit -noprompt
