ota2 output range in the integration phase of the second integrator
.include $ROOT/spice/integ2.spice

* supply and references, each behind its source impedance
vdd vdd 0 {vdd}
vrefp refp_src 0 1.3
rrefp refp_src vrefp 500
vrefn refn_src 0 0.5
rrefn refn_src vrefn 500
vcm cm_src 0 0.9
rcm cm_src vcm 500

* first integrator output, off the sampling capacitors in phi2
rv1p v1p vcm 1k
rv1n v1n vcm 1k

xbias ib1 ib2 ib3 vdd 0 bias
xload1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phi2 held, cmfb pair b sensing, reset off, thermometer at code 4
xi2 v1p v1n v2p v2n vcm vrefp vrefn ib2 0 vdd 0 vdd vdd 0 0 vdd vdd 0 0 vdd
+ vdd 0 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0 0 vdd
+ 0 vdd vdd 0 0 vdd vdd 0 0 vdd vdd 0
+ vdd 0 integ2

* quantizer, seven comparator input gates of about 15 ff a side
cqp v2p 0 105f
cqn v2n 0 105f

* dc gain of the phi2 loop
* The capacitive loop leaves the output level undefined at dc, so resistors in the ratio of the
* capacitors set it: 100 Mohm across Cf2 (7 units) and 25 Mohm into each summing node in place of
* Cs2 + Cdac2 (28 units), a gain of 4 at beta 0.2. They are noiseless bench parts, low enough to
* outweigh the junction gmin on the summing nodes.
vdrive drive_p vcm dc 0
edrive drive_n vcm drive_p vcm -1
rinp drive_p xi2.sp 25meg noisy=0
rinn drive_n xi2.sn 25meg noisy=0
rfbp xi2.sp v2p 100meg noisy=0
rfbn xi2.sn v2n 100meg noisy=0

* dc paths for nodes that only capacitors reach in phi2
* Inductors of 1e12 h are shorts at dc. Resistors of that size lose to gmin and give a false
* operating point.
ldcbp xi2.bpp vcm 1e12
ldcbn xi2.bpn vcm 1e12

* cmc holds the switched steady state vb + (output common mode - vcm)
bcmdc cmdc 0 v = (v(v2p) + v(v2n)) / 2 + v(xi2.vb) - v(vcm)
ldccm cmdc xi2.cmc 1e12

.control
set num_threads=1
save v(v2p) v(v2n) v(xi2.sp) v(xi2.sn) @m.xi2.xota.xref.msky130_fd_pr__nfet_01v8[id]
save @m.xi2.xota.xref.msky130_fd_pr__nfet_01v8[vds] @m.xi2.xota.xref.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xi2.xota.xctl.msky130_fd_pr__nfet_01v8[vds] @m.xi2.xota.xctl.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xi2.xota.xpdi.msky130_fd_pr__pfet_01v8[vds] @m.xi2.xota.xpdi.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xi2.xota.xtail.msky130_fd_pr__nfet_01v8[vds] @m.xi2.xota.xtail.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xi2.xota.xinp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xi2.xota.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xi2.xota.xinn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xi2.xota.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xi2.xota.xldp.msky130_fd_pr__pfet_01v8[vds] @m.xi2.xota.xldp.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xi2.xota.xldn.msky130_fd_pr__pfet_01v8[vds] @m.xi2.xota.xldn.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xi2.xota.xdrp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xi2.xota.xdrp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xi2.xota.xdrn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xi2.xota.xdrn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xi2.xota.xskp.msky130_fd_pr__nfet_01v8[vds] @m.xi2.xota.xskp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xi2.xota.xskn.msky130_fd_pr__nfet_01v8[vds] @m.xi2.xota.xskn.msky130_fd_pr__nfet_01v8[vdsat]

* 4 times the drive, inverted, would take v2 past either rail
dc vdrive -0.4 0.4 0.002

* saturation margin of each device and the least of them per point
let m_ref = abs(@m.xi2.xota.xref.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xi2.xota.xref.msky130_fd_pr__nfet_01v8[vdsat])
let m_ctl = abs(@m.xi2.xota.xctl.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xi2.xota.xctl.msky130_fd_pr__nfet_01v8[vdsat])
let m_pdi = abs(@m.xi2.xota.xpdi.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xi2.xota.xpdi.msky130_fd_pr__pfet_01v8[vdsat])
let m_tail = abs(@m.xi2.xota.xtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xi2.xota.xtail.msky130_fd_pr__nfet_01v8[vdsat])
let m_inp = abs(@m.xi2.xota.xinp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xi2.xota.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_inn = abs(@m.xi2.xota.xinn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xi2.xota.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_ldp = abs(@m.xi2.xota.xldp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xi2.xota.xldp.msky130_fd_pr__pfet_01v8[vdsat])
let m_ldn = abs(@m.xi2.xota.xldn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xi2.xota.xldn.msky130_fd_pr__pfet_01v8[vdsat])
let m_drp = abs(@m.xi2.xota.xdrp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xi2.xota.xdrp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_drn = abs(@m.xi2.xota.xdrn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xi2.xota.xdrn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_skp = abs(@m.xi2.xota.xskp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xi2.xota.xskp.msky130_fd_pr__nfet_01v8[vdsat])
let m_skn = abs(@m.xi2.xota.xskn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xi2.xota.xskn.msky130_fd_pr__nfet_01v8[vdsat])
let id_ref = @m.xi2.xota.xref.msky130_fd_pr__nfet_01v8[id]
let margin = m_ref
foreach name ref ctl pdi tail inp inn ldp ldn drp drn skp skn
  let lower = m_$name lt margin
  let margin = lower * m_$name + (1 - lower) * margin
end

* walk out from the zero-input point to the last point on each side with 100 mv to spare
let points = length(margin)
let middle = floor(points / 2)
let found = 0
if margin[middle] ge 0.1
  let up = middle
  while up lt points - 1
    if margin[up + 1] lt 0.1
      let found = found + 1
      break
    end
    let up = up + 1
  end
  let down = middle
  while down gt 0
    if margin[down - 1] lt 0.1
      let found = found + 1
      break
    end
    let down = down - 1
  end
else
  echo "error: less than 100 mV of margin with zero input"
end

if found = 2
  * interpolate each side to the 100 mv crossing
  let fu = (margin[up] - 0.1) / (margin[up] - margin[up + 1])
  let pu = v(v2p)[up] + fu * (v(v2p)[up + 1] - v(v2p)[up])
  let nu = v(v2n)[up] + fu * (v(v2n)[up + 1] - v(v2n)[up])
  let fd = (margin[down] - 0.1) / (margin[down] - margin[down - 1])
  let pd = v(v2p)[down] + fd * (v(v2p)[down - 1] - v(v2p)[down])
  let nd = v(v2n)[down] + fd * (v(v2n)[down - 1] - v(v2n)[down])
  let ends = vector(4)
  let ends[0] = pu
  let ends[1] = nu
  let ends[2] = pd
  let ends[3] = nd
  let out_lo_v = vecmin(ends)
  let out_hi_v = vecmax(ends)
  let diff_up = abs(pu - nu)
  let diff_down = abs(pd - nd)
  let diff_range_v = diff_up
  if diff_down lt diff_range_v
    let diff_range_v = diff_down
  end
  let margin_zero_mv = 1000 * margin[middle]
  let ib2_ua = 1e6 * id_ref[middle]
  let sum_p = v(xi2.sp)[middle]
  let sum_n = v(xi2.sn)[middle]
  let cm_zero = (v(v2p)[middle] + v(v2n)[middle]) / 2

  * first device below 100 mv past each end
  let at_up = up + 1
  let at_down = down - 1
  foreach side up down
    let at = at_$side
    set limit = none
    let least = 1e3
    foreach name ref ctl pdi tail inp inn ldp ldn drp drn skp skn
      let here = m_{$name}[at]
      if here lt least
        let least = here
        set limit = $name
      end
    end
    let v2p_at = v(v2p)[at]
    let v2n_at = v(v2n)[at]
    let least_mv = 1000 * least
    echo "limit past the $side end: x$limit at $&least_mv mV, v2p $&v2p_at V, v2n $&v2n_at V"
  end

  * margins at the last point inside the range on the up side
  set table = ""
  foreach name ref ctl pdi tail inp inn ldp ldn drp drn skp skn
    let here_mv = 1000 * m_{$name}[up]
    set table = "$table x$name $&here_mv"
  end
  echo "margins in mV at the up end:$table"

  let v2_first = v(v2p)[0] - v(v2n)[0]
  let v2_last = v(v2p)[points - 1] - v(v2n)[points - 1]
  echo "sweep ends: v2 $&v2_first V to $&v2_last V"
  echo "zero input: summing nodes $&sum_p V and $&sum_n V, output common mode $&cm_zero V"
  echo "ends: v2p $&pu V with v2n $&nu V, v2p $&pd V with v2n $&nd V"

  echo "out_lo_v = $&out_lo_v"
  echo "out_hi_v = $&out_hi_v"
  echo "diff_range_v = $&diff_range_v"
  echo "margin_zero_mv = $&margin_zero_mv"
  echo "ib2_ua = $&ib2_ua"
else
  echo "error: the sweep did not reach the end of the range on both sides"
end
.endc
.end
