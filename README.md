# towchannelfilter

A tunable third-order Gm-C channel-select low-pass filter for the zero-IF receive path of a radio
chip, on SKY130 from a single 0.6 V supply (0.57 to 0.63 V, 0 to 70 C). Its cutoff is set from
six pins between about 0.8 and 3.1 MHz, covering 1.0 to 2.0 MHz at every corner. Its technique is
the body-driven pseudo-differential pfet pair in weak inversion: each input drives an n-well held
0.2 V below the supply, and each node's common mode is held by body-sensing common-mode feedback.
The circuits are hand-written SPICE in cells/, one block a file; this is the first cut, simulated
as a schematic (no layout yet).

```
            +------------------------------ towchannelfilter (tcf_core, vcnK joined to vcnK_fb) ----------+
 inp,inn ---+-> [Gm_in: 3 cores] --> node 1 (C1) <== gyrator: Gm_a1, Gm_a3 -> node x (Cx) ===> node 3 (C3) -+-> outp,outn
 (1 kOhm a  |                     [Rs: core, wells on node 1]   Gm_b1, Gm_b3 <- node x     [RL: core]        |   (0.5 pF
  side)     |                      CMFB1 on node 1              CMFBx on node x            CMFB3 on node 3   |    each)
 iref ------+-> bias --vbn--> dac (16 + code units) --> replica pfet (well at vcm) --> vbp to every core and CMFB
 d5..d0 ----+---------------------^                                                                         |
 vcm -------+-> replica well, CMFB references                                                               |
            +-----------------------------------------------------------------------------------------------+
```

Every core is inverting on each side; Gm_in's inputs are crossed so the filter is non-inverting.
The gyrator has one crossing in each loop (design review DR-1), so it is a positive inductor.

## Results (first cut, schematic)

From the CI run, `signoff run signoff/towchannelfilter.toml` (schematic netlists with junction
areas and estimated wire loads, SKY130A combined models, ngspice-45). The whole table, with the
limits, is signoff's build/signoff/towchannelfilter/spec/table.md after a run.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| lowest cutoff over the codes | at most 1.0 MHz | 0.803 | 0.740 | 0.846 |
| highest cutoff over the codes | at least 2.0 MHz | 3.096 | 2.534 | 3.082 |
| largest adjacent-code step | at most 8% | 5.52 | 5.45 | 5.29 |
| largest step, 10 mismatch samples | at most 8% | 5.76 (worst sample) | | |
| attenuation at 3 fc, worst code | at least 22 dB | 26.56 | 26.87 | 26.12 |
| THD, 100 mVpp 200 kHz, codes nearest 1 and 2 MHz | at most -40 dBc (stretch -50) | -50.1 | -49.1 | -49.4 |
| input noise at 100 kHz | at most 300 nV/rtHz | 207.8 | | |
| CM loop phase margin, worst node and code | at least 45 deg | 63.1 | 60.3 | 62.7 |
| power at the code nearest 2.0 MHz | at most 100 uW | 54.9 | | |
| gain at 200 kHz from power-up | -4 to +1 dB | -2.07 | -1.76 | -2.46 |
| output offset sigma, 20 samples | at most 5 mV (stretch) | 7.14 (missed) | | |
| model cutoff against transistors | at most 5% | not built | | |
| project row: node 1's vcn below vdd - 0.1 V, code 32 | at least 0 mV | 88 | 23 | 167 |

Blank cells are corners the specification does not ask for. Every binding row is met on the
schematic at every corner, and so is the project's goal of 55 degrees of CM margin; the model's
row is open. The stretch rows for THD (at ss_cold and ff_hot) and offset are missed. What is not met or not built stands in signoff/pending, which CI
prints: the model, the gyrator's layout and its analog configuration, the layout and model
faults, and the design-review figures still open (node CM error at the corners, DAC headroom at
ss_cold, node x's open-loop CM stability). doc/datasheet.md has the figures and plots;
doc/design.md has the design centre and error budget; doc/review.md the design review's
findings and their runs; doc/failures.md the failures met on the way.

## Devices

The input pairs, the DAC's replica and the CMFB's pfets are **pfet_01v8_lvt**: the kit's
pfet_01v8 carries about 10 pA a square at 0.57 V, 0 C with its gate at vss, so no size of it can
carry microamps from a 0.6 V supply (design review DR-9; doc/kitcheck.md). The loads, mirrors,
DAC units and switches are **nfet_01v8_lvt**: nfet_01v8 loads would need their gates above the
supply at ss_cold. Every capacitor is the kit's **cap_mim_m3_1**.

## Using it

Two commands do all the set-up and work on a fresh machine with the tools this project names
(ngspice, which they install if it is missing; the SKY130A kit under $PDK_ROOT; and `signoff`):

    make run      # the main job: the whole filter at typical, its response over all 64 codes and
                  # its figures (cutoff, function, power, THD, noise, CM loops, gyrator, DAC),
                  # then doc/response.png and doc/powerup.png
    make check    # the tests: pytest on the measurement code and the ladder model, then
                  # `signoff run` on every configuration in signoff/ (what CI runs)

`signoff` is a tool this project needs: the sign-off command installed on the machine. It runs
the benches at the locked corners and judges each figure against the locked limits in
signoff/towchannelfilter.limits.toml. Only its last line **SIGNOFF PASS** is signed off; the
first cut ends SIGNOFF OPEN, since what it has not built is on the pending list.

Other targets: `make kitcheck` (the DR-9 single-device check), `make vcmlag` and `make codestep`
(DR-11 and DR-12 runs, recorded in doc/records.md), `make dac` (types out cells/dac.spice from
cells/gen_dac.py).

## Layout of the repository

- cells/: gm_core, cmfb, bias, dac (the leaves that signoff supplies), gyrator, tcf_core,
  towchannelfilter (the levels above, which the benches include).
- benches/: one plain ngspice deck a bench (cutoff, cmloop, function, offset, gyrator, dac,
  vcmlag, codestep, kitcheck) with its Python post-processing; thd, noise and power are command
  benches that first find the codes nearest 1.0 and 2.0 MHz (benches/tcfbench.py).
- measure/: the measurement code (cutoff finder, coherent FFT and THD, Tian's loop gain and phase
  margin, code search, ngspice readers); model/: the ladder's equations; tests/: their tests.
- signoff/: the configuration, the locked limits (a copy of the specification's) and pending.
