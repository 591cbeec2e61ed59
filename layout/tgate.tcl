proc area {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc shape {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# place a generated device with its centre at x y, under a name of our own
proc device {cell instance name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$cell $instance {*}$args
    set generated [lsearch -inline -not [cellname list children $name] ${name}_*]
    cellname rename $generated ${name}_$instance
    set half [cellname property ${name}_$instance FIXED_BBOX]
    select cell $instance
    move e [expr {$x - [lindex $half 2] / 200.0}]um
    move n [expr {$y - [lindex $half 3] / 200.0}]um
    select clear
}

proc via {x y} {
    shape metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    shape via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name index layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# One n finger of 1 um and one p finger of 2 um per um of switch width, so every
# size has the same height and the rails line up when cells abut.
proc tgate {name fingers} {
    # The guard rings stop 0.22 um inside the rails, so the contacts of a mirrored
    # neighbour that shares a rail keep their spacing.
    set height 6.85
    set nrow 1.505
    set prow 4.975
    set npitch [expr {$fingers == 1 ? 0.44 : 0.48}]
    set ppitch 0.64
    set width [expr {ceil(10 * (2.31 + 0.64 * ($fingers - 1))) / 10.0}]
    set centre [expr {$width / 2.0}]
    set edge 0.07
    set left [expr {$edge + 0.3}]
    set right [expr {$width - $edge - 0.3}]

    # start from an empty cell even when an older build is on disk
    file delete -force $name.mag ${name}_n.mag ${name}_p.mag
    load $name

    # devices
    device sky130_fd_pr__nfet_01v8_lvt n $name $centre $nrow \
        w 1 l 0.15 nf $fingers guard 1 topc 1 botc 1 viagb 100
    device sky130_fd_pr__pfet_01v8_lvt p $name $centre $prow \
        w 2 l 0.35 nf $fingers guard 1 topc 0 botc 1 viagt 100

    # rails and well
    shape metal1 0 -0.24 $width 0.24
    shape metal1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}]
    shape nwell 0 [expr {$prow - 1.92}] $width [expr {$prow + 1.92}]

    # source and drain straps, a on the even columns and b on the odd ones
    foreach {row pitch aoffset boffset} [list $nrow $npitch 0.33 -0.33 $prow $ppitch 0.73 -0.37] {
        set ay [expr {$row + $aoffset}]
        set by [expr {$row + $boffset}]
        for {set column 0} {$column <= $fingers} {incr column} {
            set x [expr {$centre + ($column - $fingers / 2.0) * $pitch}]
            if {$column % 2 == 0} {
                via $x $ay
                set alast $x
            } else {
                via $x $by
                if {![info exists bfirst]} {set bfirst $x}
            }
        }
        shape metal2 $edge [expr {$ay - 0.13}] [expr {$alast + 0.16}] [expr {$ay + 0.13}]
        shape metal2 [expr {$bfirst - 0.16}] [expr {$by - 0.13}] [expr {$width - $edge}] [expr {$by + 0.13}]
        unset bfirst
    }
    shape metal2 $edge [expr {$nrow + 0.2}] $left [expr {$prow + 0.86}]
    shape metal2 $right [expr {$nrow - 0.46}] [expr {$width - $edge}] [expr {$prow - 0.24}]

    # gates; the n contacts alternate ends, so a poly bar ties the tops together
    if {$fingers > 1} {
        set reach [expr {($fingers - 1) / 2.0 * $npitch + 0.075}]
        shape poly [expr {$centre - $reach}] [expr {$nrow + 0.61}] [expr {$centre + $reach}] [expr {$nrow + 0.94}]
    }
    set span [expr {$fingers / 2.0 * $npitch}]
    shape metal1 [expr {$centre - $span}] [expr {$nrow - 0.89}] [expr {$centre + $span}] [expr {$nrow - 0.66}]
    shape metal1 $edge [expr {$nrow + 0.66}] [expr {$width - $edge}] [expr {$nrow + 0.89}]
    shape metal1 $edge [expr {$prow - 1.255}] [expr {$width - $edge}] [expr {$prow - 1.025}]

    # ports
    pin a 1 metal2 $edge [expr {$nrow + 0.2}] $left [expr {$prow + 0.86}]
    pin b 2 metal2 $right [expr {$nrow - 0.46}] [expr {$width - $edge}] [expr {$prow - 0.24}]
    pin en 3 metal1 $edge [expr {$nrow + 0.66}] $left [expr {$nrow + 0.89}]
    pin enb 4 metal1 $edge [expr {$prow - 1.255}] $left [expr {$prow - 1.025}]
    pin vdd 5 metal1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}]
    pin vss 6 metal1 0 -0.24 $width 0.24
    foreach supply {vdd vss} use {power ground} {
        port $supply use $use
        port $supply class bidirectional
    }

    units internal
    area 0 0 $width $height
    property FIXED_BBOX [box values]
    writeall force $name ${name}_n ${name}_p
}
