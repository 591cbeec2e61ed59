ota1 and ota2 dc gain against differential output in their phi2 operating point

* supply, phi2 held, summing-node level
vdd vdd 0 {vdd}
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vcm vcm 0 0.9

xbias ib1 ib2 ib3 vdd 0 bias
xload3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the clock generator's input diode

* open loop, because the phi2 network is capacitors only and loads neither outputs nor summing nodes at dc
* one drive for both, each split evenly about the summing-node level by a gain the sweeps set
vdrive drive 0 dc 0
e1p in1p vcm drive 0 0.5
e1n in1n vcm drive 0 -0.5
e2p in2p vcm drive 0 0.5
e2n in2n vcm drive 0 -0.5

xota1 in1p in1n out1p out1n cmc1 vb1 ib1 vdd 0 ota1
xcm1 out1p out1n vcm vb1 cmc1 p1 p1b p2 p2b vdd 0 cmfb
xota2 in2p in2n out2p out2n cmc2 vb2 ib2 vdd 0 ota2
xcm2 out2p out2n vcm vb2 cmc2 p1 p1b p2 p2b vdd 0 cmfb

* cmc sees only capacitors at dc, and its switched steady state is vb + (output common mode - vcm)
e1cp ls1p out1p vb1 vcm 1
e1cn ls1n out1n vb1 vcm 1
r1cp ls1p cmc1 1g
r1cn ls1n cmc1 1g
e2cp ls2p out2p vb2 vcm 1
e2cn ls2n out2n vb2 vcm 1
r2cp ls2p cmc2 1g
r2cn ls2n cmc2 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(drive) v(out1p) v(out1n) v(out2p) v(out2n)

* keep the sweeps near 300 points, because some input fingers of the extracted ota1 have drain and
* source swapped, and every dc point then converges only by gmin stepping, about 0.3 s each

* gain at zero output, 1 uv either side
dc vdrive -1u 1u 1u
let slope1 = (v(out1p)[2] - v(out1n)[2] - v(out1p)[0] + v(out1n)[0]) / 2u
let slope2 = (v(out2p)[2] - v(out2n)[2] - v(out2p)[0] + v(out2n)[0]) / 2u
set zero = $curplot
let cm1 = (v(out1p)[1] + v(out1n)[1]) / 2
let cm2 = (v(out2p)[1] + v(out2n)[1]) / 2
echo "output common mode at zero drive: ota1 $&cm1 V, ota2 $&cm2 V"

* coarse sweep to 8 v of output at that gain, for the drives that reach 0.9 v either way
* where the gain falls with swing, interpolation between coarse points lands past 0.9 v, so the fine
* span covers it
let k1 = 1 / slope1
let k2 = 1 / slope2
let h1 = k1 / 2
let h2 = k2 / 2
let m1 = -h1
let m2 = -h2
alter e1p gain = $&h1
alter e1n gain = $&m1
alter e2p gain = $&h2
alter e2n gain = $&m2
dc vdrive -8 8 0.4
set coarse = $curplot
let out1 = v(out1p) - v(out1n)
let out2 = v(out2p) - v(out2n)
let drive = v(drive)
* the model takes each output's clip from the ends of this sweep
wrdata ota_coarse.txt out1 out2
let low1 = 1e99
let high1 = 1e99
let low2 = 1e99
let high2 = 1e99
meas dc low1 find drive when out1=-0.9 > /dev/null
meas dc high1 find drive when out1=0.9 > /dev/null
meas dc low2 find drive when out2=-0.9 > /dev/null
meas dc high2 find drive when out2=0.9 > /dev/null
if low1 > 1e98 | high1 > 1e98 | low2 > 1e98 | high2 > 1e98
  echo "error: an output does not reach 0.9 V differential either way within 8 V at its zero-output gain"
  quit
end

* fine sweep, 250 steps over the wider side of each span and a tenth more
let span1 = abs(low1)
if abs(high1) > span1
  let span1 = abs(high1)
end
let span2 = abs(low2)
if abs(high2) > span2
  let span2 = abs(high2)
end
let k1 = 1.1 * {$zero}.k1 * span1
let k2 = 1.1 * {$zero}.k2 * span2
let h1 = k1 / 2
let h2 = k2 / 2
let m1 = -h1
let m2 = -h2
alter e1p gain = $&h1
alter e1n gain = $&m1
alter e2p gain = $&h2
alter e2n gain = $&m2
dc vdrive -1 1 8m
let k1 = {$coarse}.k1
let k2 = {$coarse}.k2
let out1 = v(out1p) - v(out1n)
let out2 = v(out2p) - v(out2n)
let drive = v(drive)
let gain1_db = db(deriv(out1) / k1)
let gain2_db = db(deriv(out2) / k2)
wrdata ota_curves.txt out1 gain1_db out2 gain2_db

* a failed measure keeps its preset, so the presets gate the prints
foreach ota 1 2
  let g_0 = 1e99
  let g_p35 = 1e99
  let g_n35 = 1e99
  let g_p70 = 1e99
  let g_n70 = 1e99
  let g_p80 = 1e99
  let g_n80 = 1e99
  let e_p70 = 1e99
  let e_n70 = 1e99
  meas dc g_0 find gain{$ota}_db when out{$ota}=0 > /dev/null
  meas dc g_p35 find gain{$ota}_db when out{$ota}=0.35 > /dev/null
  meas dc g_n35 find gain{$ota}_db when out{$ota}=-0.35 > /dev/null
  meas dc g_p70 find gain{$ota}_db when out{$ota}=0.7 > /dev/null
  meas dc g_n70 find gain{$ota}_db when out{$ota}=-0.7 > /dev/null
  meas dc g_p80 find gain{$ota}_db when out{$ota}=0.8 > /dev/null
  meas dc g_n80 find gain{$ota}_db when out{$ota}=-0.8 > /dev/null
  meas dc e_p70 find drive when out{$ota}=0.7 > /dev/null
  meas dc e_n70 find drive when out{$ota}=-0.7 > /dev/null
  let missing = 0
  foreach name g_0 g_p35 g_n35 g_p70 g_n70 g_p80 g_n80 e_p70 e_n70
    if $name > 1e98
      echo "error: the measure $name of ota$ota found nothing"
      let missing = missing + 1
    end
  end
  if missing = 0
    * the error is the amplifier input, v(sn) - v(sp) in the integrator, with the sign of the output
    let e_p70 = 1e6 * k{$ota} * e_p70
    let e_n70 = 1e6 * k{$ota} * e_n70
    echo "ota{$ota}_gain_db_0 = $&g_0"
    echo "ota{$ota}_gain_db_p35 = $&g_p35"
    echo "ota{$ota}_gain_db_n35 = $&g_n35"
    echo "ota{$ota}_gain_db_p70 = $&g_p70"
    echo "ota{$ota}_gain_db_n70 = $&g_n70"
    echo "ota{$ota}_gain_db_p80 = $&g_p80"
    echo "ota{$ota}_gain_db_n80 = $&g_n80"
    echo "ota{$ota}_error_uv_p70 = $&e_p70"
    echo "ota{$ota}_error_uv_n70 = $&e_n70"
  end
end
.endc
.end
