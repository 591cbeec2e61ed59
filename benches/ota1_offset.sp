ota1 input offset in unity-gain feedback, its reset network

vdd vdd 0 {vdd}
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vcm cmsrc 0 0.9
rcm cmsrc vcm 500
* bias current of about 1 uA, in place of the bias block
vib ibsrc 0 10
rib ibsrc ibn 10meg

* each output drives the opposite-sign input, as rst wires it through cf1 and the summing node
xdut outn outp outp outn cmc vb ibn vdd 0 ota1
xcm outp outn vcm vb cmc p1 p1b p2 p2b vdd 0 cmfb

* cmc sees only capacitors at dc, and its switched steady state is vb + (output common mode - vcm)
ecp lsp outp vb vcm 1
ecn lsn outn vb vcm 1
rcp lsp cmc 1g
rcn lsn cmc 1g

.control
set num_threads=1
op
* the loop gain is above 60 dB, so the differential output is the input offset within 0.1%
let offset = 1e3 * (v(outn) - v(outp))
let out_cm = (v(outp) + v(outn)) / 2
echo "offset_mv = $&offset"
echo "out_cm_v = $&out_cm"
.endc
.end
