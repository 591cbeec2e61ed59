# jersigma

jersigma is a fully differential, second-order, single-loop switched-capacitor delta-sigma modulator with a
3-bit flash quantizer, on SKY130 at 1.8 V. It samples at 640 kHz with an oversampling ratio of 64, so its
signal band is 0 to 5 kHz, and its full scale is 1.6 V differential. It measures supply voltage and current
for a power manager, and one instance sits beside every voltage domain, so its power counts many times over.
The whole modulator is hand-written SPICE on the kit's devices. The references and the master clock come from
outside; the bias currents are made inside by a self-biased constant-gm generator.

## Block diagram

```
               phi1: sample              phi2: integrate
 vinp ──1k──┐  ┌───────────────┐ v1  ┌───────────────┐ v2  ┌────────────────┐   t0..t6
 vinn ──1k──┴─►│ integ1        ├────►│ integ2        ├────►│ quantizer      ├──┬──────►
               │ Cs1, Cf1,     │     │ Cs2, Cf2,     │     │ 14-segment     │  │
               │ DAC1, ota1,   │     │ DAC2, ota2,   │     │ ladder, seven  │  │
               │ cmfb          │     │ cmfb          │     │ StrongARM      │  │
               └──────▲────────┘     └──────▲────────┘     └───────▲────────┘  │
                      │ selects             │ selects              │ strb      │
               ┌──────┴─────────────────────┴──────┐               │           │
               │ dacdrv (one per thermometer bit)  │◄──────────────┼───────────┘
               └──────▲────────────────────────────┘               │
  clk ──100──► ┌──────┴───────────────────────────────────────────┴┐
  rst ───────► │ clockgen: phi1, phi1 early, phi2, strobe, reset,   ├──► dclk
               │ free-running common-mode feedback phases           │
               └──────▲─────────────────────────────────────────────┘
               ┌──────┴──────┐
               │ bias        │  constant-gm on res_high_po, with start-up
               └─────────────┘
 vrefp, vrefn, vcm ──500──► integ1, integ2, quantizer
```

## Results

<!-- results -->
<!-- /results -->

## Sign-off

`signoff` is a tool that the project needs: it judges every row of the specification at every corner, from
the project's own benches. Only a last line of `SIGNOFF PASS` is signed off. Until then the run ends
`SIGNOFF OPEN`, and every row or part that is not met or not built yet stands in `signoff/pending` with its
reason. CI prints that list.

The locked limits are a copy of the specification's lock in `signoff/jersigma.limits.toml`, and
`signoff/jersigma.toml` holds the implementation: cells, benches and settings.

## Use

Two commands do all the set-up on a fresh machine (they install tcl, tcllib and ngspice where missing):

| command | what it does |
|---|---|
| `make sim` | the loop bench at tt: the whole modulator on transistors, printing its figures |
| `make test` | what CI runs: the measurement tests, `signoff run` on each configuration in signoff/, and the pending list |

`make review` reruns the design-review cases and rewrites their records in doc/records/.

## Contents

| folder | content |
|---|---|
| spice/ | one block a file, hand-written SPICE |
| benches/ | ngspice decks and the Tcl command benches and post scripts |
| lib/ | the Tcl measurement procedures and the ngspice runner of the command benches |
| tests/ | tests of the measurement code, their cases, and the planted faults |
| signoff/ | sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | design review, datasheet, design notes and recorded runs |

The reference thesis, "Improved SNR Formula and Design Model for Second-Order Single-Loop Multi-Bit
Sigma-Delta Modulators" (in Traditional Chinese), is cited by title and section and is not part of the
project.
