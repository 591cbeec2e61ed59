# in-band input-referred noise estimate: .noise of integ1 held in phi2, plus kT/C from the netlist's capacitors
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib spice.tcl]

set osr 64
set band 5000.0
set top 1e8
set vdd [spice::env SIGNOFF_VDD]
set temp [spice::env SIGNOFF_TEMP]

# sampling and dac capacitors of one side, as extracted from the drawn integ1
proc side_capacitors {body} {
    set sampling {}
    set dac {}
    foreach line [split $body \n] {
        if {![regexp -nocase {^x\S+\s+tpp\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> bottom params]} continue
        if {![regexp -nocase {(?:^|\s)w=(\S+)} $params -> w] || ![regexp -nocase {(?:^|\s)l=(\S+)} $params -> l]} {
            error "noise: no w and l in '$line'"
        }
        if {$bottom eq "bpp"} {
            lappend sampling [list $w $l]
        } elseif {[regexp {^dp\d+$} $bottom]} {
            lappend dac [list $w $l]
        }
    }
    if {[llength $sampling] == 0 || [llength $dac] == 0} {
        error "noise: no sampling or dac capacitors on the p side of the extracted integ1"
    }
    return [list $sampling $dac]
}
lassign [side_capacitors [spice::extracted integ1]] sampling dac
set sizes [lsort -unique [concat $sampling $dac]]

set probes {}
set index 0
foreach size $sizes {
    lassign $size w l
    append probes "vcu$index cu$index 0 dc 0 ac 1\n"
    append probes "xcu$index cu$index 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l\n"
    incr index
}
set unit_lets {}
for {set i 0} {$i < [llength $sizes]} {incr i} {
    lappend unit_lets "let cunit$i = abs(imag(i(vcu$i))) / (2 * pi * 1e6)" "print cunit$i"
}

# phi2 held: integrate, dac at code 4, reset off
set statics {p1 0 p1b @VDD@ p1e 0 p1eb @VDD@ p2 @VDD@ p2b 0 c1 0 c1b @VDD@ c2 @VDD@ c2b 0 rs 0 rsb @VDD@}
for {set i 0} {$i < 7} {incr i} {
    set up [expr {$i < 4}]
    lappend statics selp$i [expr {$up ? "@VDD@" : 0}] selpb$i [expr {$up ? 0 : "@VDD@"}]
    lappend statics seln$i [expr {$up ? 0 : "@VDD@"}] selnb$i [expr {$up ? "@VDD@" : 0}]
}
set drives {}
foreach {node level} $statics {
    append drives "v$node $node 0 $level\n"
}

set deck [string map [list @PREAMBLE@ [spice::preamble {}] @DRIVES@ $drives @PROBES@ $probes \
    @UNITS@ [join $unit_lets \n] @TOP@ $top] {integ1 noise in phi2
@PREAMBLE@

vdd vdd 0 @VDD@
vrefp refp_src 0 1.3
rrefp refp_src vrefp 500
vrefn refn_src 0 0.5
rrefn refn_src vrefn 500
vcm cm_src 0 0.9
rcm cm_src vcm 500
vinp vinp_src 0 0.9 ac 1
rinp vinp_src vinp 1k
vinn vinn_src 0 0.9
rinn vinn_src vinn 1k
@DRIVES@
xbias ib1 ib2 ib3 vdd 0 bias
* the other bias outputs into diodes like their own blocks
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

xi1 vinp vinn v1p v1n vcm vrefp vrefn ib1 p1 p1b p1e p1eb p2 p2b c1 c1b c2 c2b rs rsb
+ selp0 selpb0 seln0 selnb0 selp1 selpb1 seln1 selnb1 selp2 selpb2 seln2 selnb2 selp3 selpb3 seln3 selnb3
+ selp4 selpb4 seln4 selnb4 selp5 selpb5 seln5 selnb5 selp6 selpb6 seln6 selnb6 vdd 0 integ1

* next stage: integ2's sampling capacitors are off v1 in phi2, so its load is wiring only
cv1p v1p 0 20f
cv1n v1n 0 20f

* dc paths for nodes that only capacitors reach in a held phase. Inductors of 1e12 h are noiseless
* shorts at dc, so they set the operating point that the switched circuit keeps, and above 1 hz they
* stand far above the capacitors' own impedance. Resistors of that size lose to the junctions' gmin.
ldcfp xi1.sp v1p 1e12
ldcfn xi1.sn v1n 1e12
ldcbp xi1.bpp vcm 1e12
ldcbn xi1.bpn vcm 1e12
@CMFB_DC@

@PROBES@
.control
ac lin 1 1meg 1meg
@UNITS@
op
print v(xi1.sp) v(xi1.sn) v(v1p) v(v1n) v(xi1.cmc) v(xi1.vb)
noise v(xi1.sp, xi1.sn) vinp dec 40 1 @TOP@
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata density.txt onoise_spectrum
.endc
.end
}]
# the common-mode control node: a copy of the switched steady state, cmc - vout_cm = vb - vcm
set cmfb_dc {bcmdc cmdc 0 v = (v(v1p) + v(v1n)) / 2 + v(xi1.vb) - v(vcm)
ldccm cmdc xi1.cmc 1e12}
set deck [string map [list @VDD@ $vdd @CMFB_DC@ $cmfb_dc] $deck]
set log [spice::run noise $deck]

# a held phase has more than one dc solution; only the one at the top-plate level is the running circuit
set operating [measure::read_figures $log {v(xi1.sp) v(xi1.sn) v(v1p) v(v1n)}]
dict for {node level} $operating {
    if {abs($level - 0.9) > 0.1} {
        error "noise: $node at $level V, the operating point is not the running state"
    }
}

set units {}
for {set i 0} {$i < [llength $sizes]} {incr i} {
    dict set units [lindex $sizes $i] [dict get [measure::read_figures $log [list cunit$i]] cunit$i]
}
set cs 0.0
foreach size $sampling { set cs [expr {$cs + [dict get $units $size]}] }
set cdac 0.0
foreach size $dac { set cdac [expr {$cdac + [dict get $units $size]}] }
set gain [expr {($cs + $cdac) / $cs}]

set table [measure::read_table [file join [spice::env SIGNOFF_DIR] density.txt]]
set parts [measure::ota_noise [measure::column $table frequency] [measure::column $table onoise_spectrum] \
    $gain $osr $band $top]
set ktc [measure::ktc_v2 $temp $cs $cdac $osr]
set inband [dict get $parts inband_v2]
set folded [dict get $parts folded_v2]

puts "cs_ff = [format %.1f [expr {$cs * 1e15}]]"
puts "cdac_ff = [format %.1f [expr {$cdac * 1e15}]]"
puts "gain = [format %.3f $gain]"
puts "ktc_uv = [format %.2f [expr {1e6 * sqrt($ktc)}]]"
puts "flicker_uv = [format %.2f [expr {1e6 * sqrt($inband)}]]"
puts "thermal_uv = [format %.2f [expr {1e6 * sqrt($folded)}]]"
puts "in_band_uv = [format %.2f [expr {1e6 * sqrt($ktc + $inband + $folded)}]]"
