# jersigma datasheet

jersigma is a second-order, single-loop, fully differential switched-capacitor delta-sigma modulator with
an eight-level flash quantizer and a unary capacitor DAC, on SKY130 at 1.8 V. It converts a differential
input in a 5 kHz band at 640 kHz (OSR 64) and gives a thermometer code t[6:0] with a data clock dclk. A
synthesisable sinc3 filter decimates the code by 32 to 19-bit words at 20 kHz. It is meant to sit beside
every supply domain of a power manager and measure its voltage and current, so its power counts once for
every domain.

## Loop

Both integrators delay, with a = 1/2, b = 2 and c1 = c2 = 1:

    v1[n+1] = v1[n] + a (x[n] - y[n])
    v2[n+1] = v2[n] + b (v1[n] - y[n])        y[n] = (2k - 7)/7 * 0.8 V, k = count of ones in t[6:0]

so STF = z^-2 and NTF = (1 - z^-1)^2. The quantizer thresholds on v2 are 0, +-0.229, +-0.457 and
+-0.686 V differential. Full scale (FS) is 1.6 V differential, from -0.8 V to +0.8 V, so a DC input of
+0.25 FS is +0.4 V differential and 1% FS is 16 mV.

## Ports

| port | direction | level |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vinp, vinn | input | common mode 0.8 to 1.0 V, +-0.4 V a side at full scale, source up to 1 kohm a side |
| vrefp, vrefn, vcm | reference | 1.3 V, 0.5 V and 0.9 V, each up to 500 ohm |
| clk | input | 640 kHz, 50% duty, 0 to vdd |
| rst | input | active high; clears both integrators while the clock runs |
| t0 to t6 | output | thermometer code, valid from the strobe to the next strobe |
| dclk | output | phi2 buffered; t[6:0] is stable while dclk is high |

## Timing

| phase | width at tt | what happens |
|---|---|---|
| phi1 | about 760 ns | integ1 samples the input on Cs1 (bottom-plate sampling: p1e opens the top plates 6 ns first), integ2 samples v1, integ2 holds v2, the DAC units sit at vcm |
| strobe | rises about 300 ns into phi1 | seven comparators decide on the held v2; their latches hold t[6:0] |
| phi2 | about 760 ns | both integrators integrate; the Cs1 bottom plates are shorted together; each DAC unit goes to vrefp or vrefn as its bit says |

While rst is high the clock generator holds phi1, the feedback capacitors are shorted and the summing
nodes are tied to vcm. The common-mode feedback runs on its own free-running phases, c1 and c2, so that
it keeps the outputs at vcm during reset too.

rst must stay high for at least 20 us after the supply, the references and the clock are up, the start-up
limit, so that the bias and both output common modes have settled before conversion starts. The benches
hold it for 13 clocks (20.3 us) and release it 0.1 clock into a phi1, ahead of that phi1's strobe.

## Decimation filter

rtl/ holds the logic that follows the modulator, in synthesisable SystemVerilog. rtl/count.sv turns t[6:0]
into the signed level 2k - 7, and rtl/sinc3.sv filters it with three integrators at the modulator clock and
three combs at 20 kHz. rtl/decimator.sv is the top.

| port | direction | meaning |
|---|---|---|
| clk | input | dclk of the modulator, 640 kHz |
| reset | input | synchronous, active high; clears every register |
| t[6:0] | input | thermometer code, sampled on the rising edge of clk |
| word[18:0] | output | signed two's complement, 7 x 32^3 = 229376 for a level of +7 held, which stands for +0.8 V |
| valid | output | high for one clock when a new word is out |

dclk stops while the modulator's rst is high, because the clock generator holds phi1, so the filter's
synchronous reset must stay asserted for at least one dclk edge after rst falls. The model bench keeps its
dclk running through reset and does not show this.

The integrators wrap, and the combs undo the wrap exactly because the word holds the whole range. Word m
after reset is the sinc3 sum of the levels up to clock 32m + 28, and valid rises three clocks later. The
response falls by 0.11 dB at 1 kHz and by 2.7 dB at 5 kHz, and the figures below leave that droop
uncorrected. The filter was taken through the kit's stock OpenROAD flow on sky130hd (flow/decimator.tcl)
with a 5% timing derate. The CI run's figures are in the results table.

## Behavioural model

model/modulator.sv is a real-number model of the loop in SystemVerilog, run in Icarus. Each clock, phi1
samples the input with its noise and the comparators decide on the held v2, and in phi2 each integrator
moves its output by the charge balance of its summing node:

    Cf (v[n+1] - v[n]) = Cs x - sum_i s_i q_i + (Cf + Cp + Cs + Cdac) vx[n+1] - (Cf + Cp) vx[n]

where s_i is +1 for a high bit and -1 for a low one, q_i is the charge of DAC unit i, and the summing node
sits at vx = -v / A(v) with the OTA's gain A taken from its curve against differential output. The step is
then cut short by the settling left at the end of phi2 and held within the OTA's clip. The second
integrator takes v1 as it stood before the same phi2, so both integrators delay as in the loop above.

The model bench (benches/model.tcl) takes every parameter at its corner from five block simulations on the
corner's netlist, with the drawn integ1 extracted, side by side on one thread each:

| parameter | from |
|---|---|
| Cs1, Cf1 and the 14 DAC1 bit charges | dac1_charge: a known charge, each bit turned alone and a 0.2 V input step in the extracted integ1, mismatch off, wiring included |
| DAC1 mismatch | the model's own draw with seed 1, keyed by each unit's plates, times the kit's sigma for the unit's area (4.63e-4 for 10 x 10 um at tt) |
| Cs2, Cf2 and the DAC2 units | the MIM units of spice/integ2.spice at the corner's capacitance, with the same draw |
| ota1 and ota2 gain against output, and their clip | ota_curves: open-loop DC sweeps of each OTA with its CMFB, to +-0.9 V and to saturation |
| settling left at the end of phi2 | integ1_step: a single-pole fit to the 1% and 0.1% settling times of each integrator's first step |
| seven comparator trip points | trip_points: a slow ramp at the loop's strobe rate |
| kT/C, OTA thermal and flicker noise | the noise bench's three parts, an estimate from .noise, as seeded random sequences |

A -3 dBFS tone at 1000.98 Hz (bin 205 of 4096 words) runs through the model and rtl/decimator.sv, and the
SNDR over 0 to 5 kHz is taken from 4096 decimated words after 8 words of settling, with a Blackman window,
the tone's lobe of bins 202 to 208 as signal and bins 0 to 3 left out as DC. A second run moves each
comparator's trip point by a fixed-seed draw with the sigma of that comparator over 30 mismatch samples
(22.9, 21.6, 20.9, 18.4, 18.1, 24.3 and 21.3 mV).

| figure at the corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Cs1 as the input charge sees it, per side | 1518.1 fF | 1715.4 fF | 1715.4 fF | 1334.3 fF |
| DAC1, sum of the bit charges over 0.8 V, per side | 1518.8 fF | 1716.1 fF | 1716.5 fF | 1335.1 fF |
| Cf1, per side | 3039.2 fF | 3429.4 fF | 3431.7 fF | 2675.8 fF |
| ota1 and ota2 DC gain at zero output | 72.6, 70.6 dB | 71.2, 69.2 dB | 72.3, 70.0 dB | 72.3, 70.9 dB |
| v1 and v2 clip, differential | 1.72, 1.72 V | 1.43, 1.40 V | 1.41, 1.37 V | 1.72, 1.73 V |
| step left at the end of phi2, integ1 and integ2 | 2.3e-8, 1.2e-6 | 9.5e-8, 1.0e-4 | 2.0e-11, 4.9e-5 | 4.3e-11, 3.7e-9 |
| SNDR, -3 dBFS at 1001 Hz (model_sndr) | 79.75 dB | 80.51 dB | 79.13 dB | 78.77 dB |
| SNDR with the comparator offsets drawn | 79.90 dB | 80.53 dB | 79.14 dB | 78.86 dB |

These come from `signoff sim` runs of the model bench on 2026-12-24, and the CI run of commit 091576a
(2026-12-25) gave the same SNDR figures (block parameters from the schematics with integ1 extracted). The comparator offsets move the SNDR by less than 0.2 dB,
because the loop shapes an error at the quantizer like its own quantization noise. The SNDR is set by the
noise: the kT/C, thermal and flicker parts of the noise bench at each corner's own temperature.

The loop bench runs the same model at its corner with the transistor run's DC input of +0.25 FS, its 13
clocks of reset and its window of 200 clocks after 20, and prints the size of the difference of the two mean codes as
the agreement.

## Stable input range

![model SNDR against amplitude](plots/model-sndr-amplitude.png)

At ff_hot, the corner of the lowest model_sndr, and at ss_hot, the corner of the smallest OTA clip, the
model's SNDR rises by 10 dB for every 10 dB of input from 22.3 and 22.7 dB at -60 dBFS, to a peak of 80.8
and 80.4 dB at -0.5 dBFS. At 0 dBFS the loop overloads and the SNDR falls to 66.2 and 65.8 dB. The stable
input range is therefore up to -0.5 dBFS at both corners, and the dynamic range is about 82 dB. The
clip of v2 (1.37 V differential at ss_hot) lies well outside the 0.9 V that v2 reaches at -3 dBFS, so the
low supply does not narrow the range. Over 30 seeds of the DAC unit draw at -3 dBFS the SNDR lies between
76.97 and 79.45 dB at ff_hot (median 78.95 dB) and between 77.35 and 79.92 dB at ss_hot (median 79.45 dB).
The figures come from the model with its block parameters from the schematics and the extracted integ1
(make review-model-sweep, doc/records/review-model-sweep.txt, 2026-12-24).

## Overload

An input beyond full scale drives both integrators into their clip. After 16 clocks at 1.25 FS, which take
v2 to 1.62 to 2.00 V differential, and a step back to +0.25 FS, the output stays at code 7 for 12 clocks at
tt, 9 at ss_cold and ss_hot and 11 at ff_hot, then swings for a few clocks while the integrators unwind
(once down to code 1 at tt). From the 16th clock after the step, the mean code over 32 clocks lies within
0.45% FS of the input at every corner, so the codes of the first 16 clocks after an overload ends should
be discarded. These figures come from the overload bench in the CI run of commit 091576a (2026-12-25, integ1 extracted,
the other blocks schematic).

## Spectrum on transistors and in the model

A record of 1024 clocks of a -3 dBFS sine at 1250 Hz, two whole periods, on the whole modulator at tt
(integ1 extracted, the other blocks schematic, a noiseless transient) gives 87.4 dB SNDR over 0 to 5 kHz,
against 92.3 dB for the ideal loop on the same input and analysis, a loss of 4.9 dB (make review-spectrum,
2026-12-24). With 1024 points a bin is 625 Hz wide, the tone's Blackman lobe on bins 0 to 4 is the
signal, and the mean power of bins 5 to 8 is scaled to the band's eight bins. So short a record is
coarse, and what it reads for the ideal loop itself depends on the tone's bin and phase, so the loss
against the ideal loop is the figure that counts. Device noise is not in the transient and comes on top
(see the noise budget below). The behavioural model at tt with its noise off, on the same input and
analysis, gives 87.6 dB, 0.2 dB from the transistors (make review-spectrum-model, 2026-12-24).

![model output spectrum](plots/model-spectrum.png)

The plot shows the decimated words of the model bench at tt in the CI run, noise on, with the droop of the
sinc3 filter uncorrected. The floor near -110 dB against the tone is the model's device noise, and above
the band's edge at 5 kHz (dashed) the sinc3 droop holds down the rise of the shaped quantization noise.

## Capacitors and noise

| capacitor | per side | built from |
|---|---|---|
| Cs1, Cdac1 | 1.44 pF each | 7 units of 10 x 10 um cap_mim_m3_1 (one DAC unit per bit) |
| Cf1 | 2.88 pF | 14 units |
| Cs2 | 373 fF | 14 units of 3.5 x 3.5 um |
| Cdac2 | 7 x 53 fF | 2 units per bit |
| Cf2 | 186 fF | 7 units |

The in-band noise is estimated as (2kT/(OSR Cs))(1 + Cdac/Cs) plus the noise of the first integrator's
summing node from .noise in phi2, referred to the input with the charge gain (Cs1 + Cdac1)/Cs1 = 2, counted
once in band and with its wide-band part folded by 1/OSR. ngspice has no periodic noise analysis, so this is
an estimate.

| corner, at 85 C | Cs1 | kT/C | OTA, in band once | OTA, folded | total |
|---|---|---|---|---|---|
| tt | 1.44 pF | 14.6 uV | 23.3 uV | 37.6 uV | 46.6 uV |
| ss (cap high) | 1.64 pF | 13.7 uV | 23.5 uV | 36.9 uV | 45.9 uV |
| ff (cap low) | 1.26 pF | 15.7 uV | 23.0 uV | 39.7 uV | 48.5 uV |

These come from the noise bench (`signoff sim signoff/jersigma.toml noise --at temp=85`) on the schematic,
2026-12-23. The in-band part is mostly flicker noise (its corner is near 5 kHz) and the folded part is the
white floor of about 38 nV/sqrt(Hz) at the summing node, folded from the 6 MHz closed-loop bandwidth.
The limit is 120 uVrms, with the kT/C part at most 60 uVrms. Quantization noise is not included; the ideal
loop gives 93 dB SQNR at -3 dBFS.

![summing-node noise density](plots/noise-density.png)

## Power

Power counts every source of the bench but the input signal: the supply, the three references, the
master clock and rst, each through its own source impedance. Over the 200 clocks of the DC test at tt it is
58.4 uW in the CI run of commit 091576a (2026-12-25, schematic, integ1 extracted), against 130 uW in the
specification and the 80 uW stretch. On a fixed 1 uA reference, in place of the bias generator's 1.10 uA
(record of make review-ota2-swing, schematic), the two OTAs draw 18.0 uA and 5.2 uA (32 and 9 uW, the
blocks table's schematic runs of 2026-12-23). The bias generator's core draws 4.4 uW, and
its three outputs are counted in the blocks that take them (doc/notes/bias-power.md). The decimator is not
included.

## Results

![integ1 steps after reset](plots/integ1-step.png)

<!-- results -->
Figures of the CI run of 2026-12-25 (make test in a clean clone of commit 091576a, signoff run on signoff/integ1.toml and signoff/jersigma.toml),
written by scripts/results.tcl from their spec/values.csv. A corner with more than one figure lists its
mismatch samples, "-" marks a corner that the row does not name, and "not run" a row whose part is not
built yet (see signoff/pending).

| row | limit | tt | ss_cold | ss_hot | ff_hot | from |
|---|---|---|---|---|---|---|
| model_sndr | at least 68 dB | 79.75 | 80.51 | 79.13 | 78.77 | model, its parameters from schematic, integ1 extracted |
| model_sndr_stretch | at least 74 dB (stretch) | 79.75 | 80.51 | 79.13 | 78.77 | model, its parameters from schematic, integ1 extracted |
| agreement | at most 1 % FS | 0.2143 | 0.0714 | 0.2143 | 0.1429 | model against schematic, integ1 extracted |
| ota1_gain | at least 60 dB | 72.42 | 71.55 | 72.18 | 71.7 | extracted |
| integ1_settling | at most 700 ns | 378.8 | 543.8 | 391.4 | 248.5 | extracted |
| ota1_pm | at least 55 deg | 74.72 | 89.45 | 78.92 | 67.61 | schematic, integ1 extracted |
| ota2_pm | at least 55 deg | 81.01 | 91.52 | 84.39 | 75.87 | schematic, integ1 extracted |
| ota1_cm_pm | at least 45 deg | 60.69 | 69.54 | 64.71 | 54.94 | schematic, integ1 extracted |
| ota2_cm_pm | at least 45 deg | 66.26 | 74.47 | 69.85 | 59.89 | schematic, integ1 extracted |
| ota1_hold_pm | at least 45 deg | 83.13 | 96.83 | 89.51 | 74.78 | schematic, integ1 extracted |
| ota2_hold_pm | at least 45 deg | 71.57 | 79.88 | 76.43 | 61.34 | schematic, integ1 extracted |
| startup | at most 20 us | 9.18 | 10.76 | 9.19 | 9.17 | schematic, integ1 extracted |
| noise | at most 120 uVrms | 44.6 | 44.29 | 44.29 | 46.03 | schematic, integ1 extracted |
| noise_ktc | at most 60 uVrms | 14.64 | 13.73 | 13.73 | 15.66 | schematic, integ1 extracted |
| loop_dc | at most 2 % FS | 0.1429 | 0 | 0.1429 | 0.0714 | schematic, integ1 extracted |
| loop_dc_mismatch | at most 2 % FS | 0.1429, -0.1429, -0.2857 | - | - | - | schematic, integ1 extracted |
| loop_codes | at most 0 | 0 | 0 | 0 | 0 | schematic, integ1 extracted |
| power | at most 130 uW | 58.37 | - | - | - | schematic, integ1 extracted |
| power_stretch | at most 80 uW (stretch) | 58.37 | - | - | - | schematic, integ1 extracted |
| decimator | at most 0 | 0 | - | - | - | RTL in Icarus |
| decimator_reset | at most 0 | 0 | - | - | - | RTL in Icarus |
| flow_route | at most 0 | 0 | - | - | - | routed sky130hd layout |
| flow_slack_slow | at least 0 ns | 0.7013 | - | - | - | routed sky130hd layout |
| flow_slack_fast | at least 0 ns | 0.1541 | - | - | - | routed sky130hd layout |
| loop_slips | at most 0 | 0 | 0 | 0 | 0 | schematic, integ1 extracted |
| overload_recovery | at most 2 % FS | 0 | 0.4464 | 0 | 0 | schematic, integ1 extracted |
<!-- /results -->

The ota rows take each margin from the principal phase of the loop gain, folded into one turn; the run
before had read the phi1 network of ota1 a turn high at every corner (doc/notes/hold-margin-phase-wrap.md).
The loop, startup, noise and overload rows ran with the drawn cells extracted and the other blocks on
their schematics. The ota rows come from each OTA, ota1 as drawn, in a schematic copy of its integrator
network on a fixed 1 uA reference in place of the bias generator.

## Blocks

Schematic figures from `signoff sim` runs of each bench at each corner, 2026-12-23.

| block | figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| ota1 | DC gain, on a fixed 1 uA reference | 73.6 dB | 73.0 dB | 73.5 dB | 73.1 dB |
| ota1 | loop unity gain in phi2, on a fixed 1 uA reference | 5.5 MHz | 7.1 MHz | 4.6 MHz | 4.9 MHz |
| ota1 | supply current, on a fixed 1 uA reference | 18.0 uA | 19.5 uA | 18.2 uA | 17.0 uA |
| ota2 | DC gain, on a fixed 1 uA reference | 70.5 dB | 69.4 dB | 69.9 dB | 70.5 dB |
| ota2 | loop unity gain in phi2, on a fixed 1 uA reference | 2.3 MHz | 2.4 MHz | 1.8 MHz | 2.3 MHz |
| ota2 | supply current, on a fixed 1 uA reference | 5.2 uA | 5.2 uA | 5.2 uA | 5.1 uA |
| integ1 | 0.25 V step to 0.1% | 281 ns | 411 ns | 335 ns | 186 ns |
| integ1 | hold droop through phi1 on that step | 162 uV | 102 uV | 187 uV | 160 uV |

The ota rows were taken on a fixed 1 uA reference in place of the bias generator. In the modulator the OTA
currents and unity-gain frequencies scale with the generator's output, 0.76 uA at ss_cold to 1.55 uA at
ff_hot (record of make review-ota2-swing, schematic).

The clock generator gives a non-overlap of 16.3 ns at tt, 25.6 ns at ss_cold and 12.2 ns at ff_hot, p1e
falls 4.2 to 9.2 ns ahead of p1, and the strobe rises 202 ns (ff_hot) to 494 ns (ss_cold) after p1, from
the clockgen_check bench (schematic, 2026-12-23). The bias generator gives 1.10 uA at tt, 0.76 uA at ss_cold and 1.55 uA at ff_hot
on each output. The comparators decide within 2 ns. Without mismatch their trip points at tt lie at
-664.7, -444.1, -223.6, +1.0, +223.6, +444.1 and +664.7 mV, up to 19 mV inside the loaded ladder's
thresholds, and over 30 fixed-seed mismatch samples at tt their offsets have a sigma of 18.1 to 24.3 mV,
above the 20 mV at three sigma that the plan aimed for (make review-mismatch and make review-trip-corners,
schematic). The ota1 input offset over the same samples has a sigma of 1.75 mV.

Each DAC1 unit of the extracted integ1 delivers 86.53 to 87.11 fC in one phi2 at tt with mismatch off,
86.78 fC on average, and the bits of one side differ from that mean by at most 0.39% (make
review-dac1-charge, extracted integ1 with its subcells, other blocks schematic).

## Layout

![the drawn first integrator](plots/integ1-layout.png)

The first integrator is drawn whole in Magic, each cell by its own Tcl script in layout/ on the kit's device
generators. The 56 capacitor units of 10 x 10 um (per side 7 Cs1, 7 DAC1 and 14 Cf1) form one array of 8
columns and 7 rows inside a ring of 34 dummy units with both plates on vss. Each group's p and n units are
placed point-symmetrically about the array's centre, and every row holds one DAC1 unit of each side. Each
column carries one top-plate net on met5 (sp, sn, tpp, tpn, tpp, tpn, sp, sn), and each unit reaches it by
its own met4 strap and via. The bottom plates run on met2 under the rows, and the DAC1 bottom-plate wires
cross the top-plate tracks only at right angles. The DAC1 switches stand in one column of rows on the left,
and the integration-path switches in a mirrored row under the array, with the three tgate_8 in the middle,
above ota1, which is turned so that its inputs face the summing-node wires. The input pair of ota1 is in
common centroid (ABBA over BAAB, four units of two fingers each side) with dummies at the row ends, and the
loads and output stages are mirrored about the same axis.

| cell | size | wiring capacitance |
|---|---|---|
| integ1 | 168.0 x 177.3 um | 2693 fF |
| ota1 | 60.0 x 38.4 um | 226 fF |
| cmfb | 25.2 x 19.7 um | 124 fF |
| tgate_1, tgate_2, tgate_8 | 2.4, 3.0 and 6.8 um wide, 6.85 um tall | 5.1, 7.0 and 17.3 fF |

Every cell passes DRC in the kit's KLayout deck and in Magic's full rules and matches its schematic in LVS.
In the extraction (capacitance only) the two summing nodes couple by 13.7 fF and carry 221.7 and 218.8 fF
to everything else, and the top-plate nets tpp and tpn carry 188.0 and 188.4 fF. The bottom-plate nets are
not balanced yet (266.6 fF on bpp, 246.7 fF on bpn), because every DAC1 switch is on the left edge. The
figures come from a signoff run of signoff/integ1.toml on 2026-12-23, and the sizes from the scripts.

## Changes from the published design

The architecture was published as a 0.18 um, 1.8 V design with OSR 96, a 3-bit flash quantizer and a
3.6 pF sampling capacitor; its designers sized it with the ideal quantization formula, predicted 106 dB and
measured 82 dB (reference thesis, section 4.5 and its Table 4.1). jersigma differs as follows.

| item | published | jersigma | why |
|---|---|---|---|
| sizing of Cs | ideal quantization formula | kT/C-aware budget, P_Q + (2kT/(OSR Cs))(1 + Cdac/Cs) | the ideal formula ignores the charge noise of every unit capacitor, which is what separated 106 dB from 82 dB |
| performance model | the ideal quantization formula | a real-number model whose every parameter comes from block simulations at each corner, on the extracted first integrator | a prediction from ideal blocks stood 24 dB above the measurement |
| process | 0.18 um | SKY130 | the kit on hand |
| OSR, clock | 96 | 64 at 640 kHz | 5 kHz band at a low clock, for power |
| full scale | | 1.6 V differential | +-0.4 V a side around 0.9 V at 1.62 V supply |
| Cs1 | 3.6 pF | 1.44 pF | kT/C alone needs 86 fF; the DAC unit's matching (0.047% for 10 x 10 um) sets the unit, and seven units make Cs1 |
| OTA | | two-stage Miller, NMOS low-vt input pair | the input common mode of 0.9 V leaves a PMOS pair no headroom at ss, 1.62 V, -40 C |
| reset | | clock held in phi1, CMFB free-running | a reset with the clocks running left ota2 without phase margin in phi2 |
