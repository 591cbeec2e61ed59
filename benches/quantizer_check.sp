quantizer check: code errors, decision time, kickback and ladder current
.include $ROOT/spice/quantizer.spice

vsup vdd 0 {vdd}

* references behind 500 ohm
vrefp_src refp_s 0 1.3
rrefp refp_s refp 500
vrefn_src refn_s 0 0.5
rrefn refn_s refn 500

* strobe, 640 kHz, high from 300 ns into phi1 to its end
vstrb strb_s 0 pulse(0 {vdd} 300n 1n 1n 480.25n 1562.5n)
rstrb strb_s strb 100

* v2 steps in phi2, scaled by the loaded ladder span so that the targets sit on the real thresholds
vv2 v2 0 pwl(
+ 0.0n -0.850000 1000.0n -0.850000 1020.0n -0.705714 2562.5n -0.705714 2582.5n -0.665714 4125.0n -0.665714
+ 4145.0n -0.477143 5687.5n -0.477143 5707.5n -0.437143 7250.0n -0.437143 7270.0n -0.248571 8812.5n -0.248571
+ 8832.5n -0.208571 10375.0n -0.208571 10395.0n -0.020000 11937.5n -0.020000 11957.5n 0.020000 13500.0n 0.020000
+ 13520.0n 0.208571 15062.5n 0.208571 15082.5n 0.248571 16625.0n 0.248571 16645.0n 0.437143 18187.5n 0.437143
+ 18207.5n 0.477143 19750.0n 0.477143 19770.0n 0.665714 21312.5n 0.665714 21332.5n 0.705714 22875.0n 0.705714
+ 22895.0n 0.850000 24437.5n 0.850000 24457.5n 0.705714 26000.0n 0.705714 26020.0n 0.665714 27562.5n 0.665714
+ 27582.5n 0.477143 29125.0n 0.477143 29145.0n 0.437143 30687.5n 0.437143 30707.5n 0.248571 32250.0n 0.248571
+ 32270.0n 0.208571 33812.5n 0.208571 33832.5n 0.020000 35375.0n 0.020000 35395.0n -0.020000 36937.5n -0.020000
+ 36957.5n -0.208571 38500.0n -0.208571 38520.0n -0.248571 40062.5n -0.248571 40082.5n -0.437143 41625.0n -0.437143
+ 41645.0n -0.477143 43187.5n -0.477143 43207.5n -0.665714 44750.0n -0.665714 44770.0n -0.705714 46312.5n -0.705714
+ 46332.5n -0.050000 47875.0n -0.050000 47895.0n 0.001000 49437.5n 0.001000 49457.5n 0.050000 51000.0n 0.050000
+ 51020.0n -0.001000 52562.5n -0.001000 52582.5n -0.050000 54125.0n -0.050000 54145.0n 0.001000 55687.5n 0.001000
+ 55707.5n 0.050000 57250.0n 0.050000 57270.0n -0.001000
+ )
bspan span 0 v=v(refp)-v(refn)
rspan span spanf 10k
cspan spanf 0 100p
bvp vp_s 0 v=0.9+0.5*v(v2)*v(spanf)/0.8
bvn vn_s 0 v=0.9-0.5*v(v2)*v(spanf)/0.8
rvp vp_s vp 3k
rvn vn_s vn 3k

xq vp vn refp refn strb t0 t1 t2 t3 t4 t5 t6 vdd 0 quantizer

* dac driver inputs
xln0 tl0 t0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp0 tl0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln1 tl1 t1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp1 tl1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln2 tl2 t2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp2 tl2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln3 tl3 t3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp3 tl3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln4 tl4 t4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp4 tl4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln5 tl5 t5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp5 tl5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln6 tl6 t6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp6 tl6 t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.control
set num_threads=1
save vdd strb vp vn t0 t1 t2 t3 t4 t5 t6 vrefp_src#branch
tran 1n 59.77u

* offset by 1 V, since compose reads a leading minus as a subtraction
compose v2set values 0.150000 0.294286 0.334286 0.522857 0.562857 0.751429 0.791429 0.980000 1.020000 1.208571 1.248571 1.437143 1.477143 1.665714 1.705714 1.850000 1.705714 1.665714 1.477143 1.437143 1.248571 1.208571 1.020000 0.980000 0.791429 0.751429 0.562857 0.522857 0.334286 0.294286 0.950000 1.001000 1.050000 0.999000 0.950000 1.001000 1.050000 0.999000
let v2set = v2set - 1
let period = 1562.5n
let half = v(vdd)[0]/2
let vdiff = v(vp) - v(vn)
let errors = 0
let checks = 0
let missing = 0
let decision = 0
let decision_far = 0
let kick = 0
let kickdiff = 0

let n = 0
while n < length(v2set)
  let rise = n*period + 300n
  let fall = n*period + 781n
  let start = n*period
  let i = 0
  foreach out t0 t1 t2 t3 t4 t5 t6
    let thr = (i - 3)*0.8/3.5
    let want = v2set[n] gt thr
    let changed = 0
    if n gt 0
      let changed = (v2set[n-1] gt thr) ne want
    end

    * thermometer before strobe fall and before the next strobe
    if abs(v2set[n] - thr) ge 0.0199
      let tsample = fall - 10n
      meas tran qend find v($out) at=$&tsample
      let tsample = rise + period - 10n
      meas tran qnext find v($out) at=$&tsample
      if (qend gt half) ne want
        let errors = errors + 1
      end
      if (qnext gt half) ne want
        let errors = errors + 1
      end
      let checks = checks + 2
    end

    * delay of every toggling bit, at 1 mV and at 20 mV or more
    if changed
      meas tran tstrobe when v(strb)=$&half rise=1 td=$&start
      let tbit = -1
      meas tran tbit when v($out)=$&half cross=1 td=$&start
      let dly = tbit - tstrobe
      if (tbit lt 0) or (dly lt 0) or (dly gt 480n)
        let missing = missing + 1
      else
        if abs(v2set[n] - thr) lt 0.002
          let decision = max(decision, dly)
        else
          let decision_far = max(decision_far, dly)
        end
      end
    end
    let i = i + 1
  end

  * kickback at both strobe edges against the level just before the edge
  if n gt 0
    foreach edge rise fall
      let tbase = $edge - 2n
      let tend = $edge + 100n
      meas tran pbase find v(vp) at=$&tbase
      meas tran nbase find v(vn) at=$&tbase
      meas tran dbase find vdiff at=$&tbase
      meas tran pmax max v(vp) from=$&tbase to=$&tend
      meas tran pmin min v(vp) from=$&tbase to=$&tend
      meas tran nmax max v(vn) from=$&tbase to=$&tend
      meas tran nmin min v(vn) from=$&tbase to=$&tend
      meas tran dmax max vdiff from=$&tbase to=$&tend
      meas tran dmin min vdiff from=$&tbase to=$&tend
      let kick = max(kick, max(max(pmax - pbase, pbase - pmin), max(nmax - nbase, nbase - nmin)))
      let kickdiff = max(kickdiff, max(dmax - dbase, dbase - dmin))
    end
  end
  let n = n + 1
end

let tend = length(v2set)*period
let tstart = tend - period
meas tran iref avg vrefp_src#branch from=$&tstart to=$&tend

let code_errors = errors
let code_checks = checks
let decision_ns = decision*1e9
let decision_20mv_ns = decision_far*1e9
let toggles_missing = missing
let kick_mv = kick*1e3
let kick_diff_mv = kickdiff*1e3
let ladder_ua = -iref*1e6
print code_errors code_checks decision_ns decision_20mv_ns toggles_missing kick_mv kick_diff_mv ladder_ua
.endc

.end
