bias generator start-up and load currents

* supplies: fast and slow ramp from zero
vfast vddf 0 pwl(0 0 1u {vdd})
vslow vdds 0 pwl(0 0 1m {vdd})

* generator on the fast ramp, loaded by three receiving diodes
xbf if1 if2 if3 vddf 0 bias
vmf1 if1 df1 0
vmf2 if2 df2 0
vmf3 if3 df3 0
xdf1 df1 df1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdf2 df2 df2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdf3 df3 df3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58

* generator on the slow ramp
xbs is1 is2 is3 vdds 0 bias
vms1 is1 ds1 0
vms2 is2 ds2 0
vms3 is3 ds3 0
xds1 ds1 ds1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xds2 ds2 ds2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds3 ds3 ds3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58

.save v(vddf) i(vmf1) i(vmf2) i(vmf3) i(vms1) i(vfast) v(if1) v(if2) v(if3)

.control
set num_threads=1
option method=gear
tran 10n 1.1m 0 1u uic

* running state, 100 us after the slow ramp ends
meas tran ff1 avg i(vmf1) from=1.08m to=1.1m
meas tran ff2 avg i(vmf2) from=1.08m to=1.1m
meas tran ff3 avg i(vmf3) from=1.08m to=1.1m
meas tran fs1 avg i(vms1) from=1.08m to=1.1m
meas tran iddf avg i(vfast) from=1.08m to=1.1m
meas tran vo1 avg v(if1) from=1.08m to=1.1m
meas tran vo2 avg v(if2) from=1.08m to=1.1m
meas tran vo3 avg v(if3) from=1.08m to=1.1m
meas tran vsup find v(vddf) at=1.1m
meas tran endf find i(vmf1) at=1u
meas tran ends find i(vms1) at=1m

let ib1_ua = ff1*1e6
let ib2_ua = ff2*1e6
let ib3_ua = ff3*1e6
let vib1 = vo1
let vib2 = vo2
let vib3 = vo3
let idd_ua = -iddf*1e6
let core_uw = (-iddf - ff1 - ff2 - ff3)*vsup*1e6
let started_fast = ff1 gt 0.3u
let started_slow = fs1 gt 0.3u
let slow_vs_fast = fs1/ff1
let end_ratio_fast = endf/ff1
let end_ratio_slow = ends/fs1

* settling to 2% after each ramp; a failed crossing leaves a negative flag
let errf = abs(i(vmf1)/ff1 - 1)
let errs = abs(i(vms1)/fs1 - 1)
let tsf = -1
let tss = -1
meas tran tsf when errf=0.02 cross=last
meas tran tss when errs=0.02 cross=last
let startup_fast_us = (tsf - 1u)*1e6
let startup_slow_us = (tss - 1m)*1e6
if startup_fast_us lt 0
  let startup_fast_us = 0
end
if startup_slow_us lt 0
  let startup_slow_us = 0
end
if tsf lt 0
  let started_fast = 0
end
if tss lt 0
  let started_slow = 0
end
let bias_ok = started_fast * started_slow * (abs(slow_vs_fast - 1) lt 0.02)

print ib1_ua ib2_ua ib3_ua vib1 vib2 vib3 idd_ua core_uw
print startup_fast_us startup_slow_us end_ratio_fast end_ratio_slow slow_vs_fast
print started_fast started_slow bias_ok
.endc
.end
