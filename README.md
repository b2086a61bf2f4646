# towchannelfilter

A tunable third-order Gm-C channel-select low-pass filter for the zero-IF receive path of a radio
chip, on SKY130 from a single 0.6 V supply (0.57 to 0.63 V, 0 to 70 C). Its cutoff is set from six
pins, between about 0.6 and 2.8 MHz at typical (CI run, extracted gyrator), and the code range
covers 1.0 to 2.0 MHz at every corner and crossing run. Its technique is the body-driven
pseudo-differential pfet pair in weak inversion: each input drives an n-well held 0.2 V below the
supply, and each node's common mode is held by body-sensing common-mode feedback. The circuits are
hand-written SPICE in cells/, one block a file. The gyrator (both of its transconductor pairs, the
three CMFBs and CLx) is drawn by layout/gyrator.py and simulated from its extraction inside the
filter; the other blocks are simulated as schematics with junction areas and estimated wire loads.

```
            +------------------------------ towchannelfilter (tcf_core, vcnK joined to vcnK_fb) ----------+
 inp,inn ---+-> [Gm_in: 3 cores] --> node 1 (C1) <== gyrator: Gm_a1, Gm_a3 -> node x (Cx) ===> node 3 (C3) -+-> outp,outn
 (1 kOhm a  |                     [Rs: core, wells on node 1]   Gm_b1, Gm_b3 <- node x     [RL: core]        |   (0.5 pF
  side)     |                      CMFB1 on node 1              CMFBx on node x            CMFB3 on node 3   |    each)
 iref ------+-> bias --vbn--> dac (14 + code units) --> replica pfet (well at vcm) --> vbp to every core and CMFB
 d5..d0 ----+---------------------^                                                                         |
 vcm -------+-> replica well, CMFB references                                                               |
            +-----------------------------------------------------------------------------------------------+
```

Every core is inverting on each side, and Gm_in's inputs are crossed so the filter is
non-inverting. The gyrator has one crossing in each loop (design review DR-1), so it is a positive
inductor. Each CMFB has a ratio path, which sets the loads' current and the CM loop's speed, and
a slow trim path, which compares the node with vcm at the cores' own drain voltage and removes
the ratio path's error (*Design centre as built*). The IP has no logic: the code is six static pins, and the
tuning loop that will drive them is later work.

![The drawn gyrator](doc/gyrator_layout.png)

The gyrator as drawn (`make layout`): the CMFB of node x at the top, the two CLx MIMs, the four
cores in two rows (pairs A B B A over their interdigitated loads), then the CMFBs of nodes 1 and
3. It measures 164.9 x 237.2 um (39,118 um^2, signoff's gyrator.area_um2).

## Results

The CI run is `signoff run signoff/towchannelfilter.toml` on a clean clone: every cell is the
schematic with junction areas and estimated wire loads, except the gyrator, which is its Magic
extraction (C only) from layout/gyrator.py. signoff labels these figures "schematic" because the
other cells are. The schematic column is `signoff sim signoff/towchannelfilter.toml B --corner tt
--schematic`, with the gyrator as its schematic too. All runs are ngspice-45 with the SKY130A
combined models. signoff's own table is build/signoff/towchannelfilter/spec/table.md after a run.

| row | limit | tt, schematic | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| lowest cutoff over the codes | at most 1.0 MHz | 0.628 | 0.623 | 0.568 | 0.710 |
| highest cutoff over the codes | at least 2.0 MHz | 2.856 | 2.833 | 2.578 | 2.967 |
| largest adjacent-code step | at most 8% | 6.27 | 6.26 | 6.23 | 5.75 |
| largest step, 10 mismatch samples | at most 8% | | 6.75 (worst sample) | | |
| attenuation at 3 fc, worst code | at least 22 dB | 25.19 | 25.21 | 25.11 | 25.02 |
| THD, 100 mVpp 200 kHz, codes nearest 1 and 2 MHz | at most -40 dBc (stretch -50) | | -51.6 | -53.4 | -50.1 |
| input noise at 100 kHz | at most 300 nV/rtHz | | 213.8 | | |
| CM loop phase margin, worst node and code | at least 45 deg (goal 55) | | 58.9 | 57.9 | 59.3 |
| power at the code nearest 2.0 MHz | at most 100 uW | | 60.9 | | |
| gain at 200 kHz from power-up, code 32 | -4 to +1 dB | | -3.48 | -3.41 | -3.69 |
| output offset sigma, 20 samples | at most 5 mV (stretch) | | 7.20 (missed) | | |
| model cutoff against transistors, worst of four codes | at most 5% | 0.28 | 0.35 | 0.21 | 0.41 |
| project row: node 1's vcn below vdd - 0.1 V, code 32 | at least 0 mV | | 89.4 | 20.3 | 169.8 |
| project row: worst node CM error, codes 0 / 63 | at most 5 mV | | 1.97 / 0.74 | 4.04 / 2.16 | 0.95 / 0.38 |
| gyrator alone: L at 100 kHz, code 32 (signoff/gyrator.toml, its own CI run) | more than 0 | 5.17 mH | 5.20 mH | 5.39 mH | 4.95 mH |

Blank cells are corners the specification does not ask for, or runs not made with the schematic
gyrator. Every binding row is met at every corner with the extracted gyrator, and so are the
project's rows and its goal of 55 degrees of CM margin. The stretch row for THD is met; the
stretch row for offset is missed. signoff/gyrator.toml (the drawn gyrator alone) passes DRC in
KLayout's and Magic's decks, LVS, PEX and the row gyrator_inductive at the three corners, and
ends SIGNOFF PASS. The models configuration ends SIGNOFF PASS too, with both planted circuit
faults (gyrator_uncrossed, dac_bit1_short) caught. The offset stretch row is missed, which gates
nothing, and the items in signoff/pending stay open. The model row's tt, ss_cold and ff_hot
figures are those of the CI run, and its schematic figure is from `signoff sim
signoff/towchannelfilter.toml model --corner tt --schematic`.

The crossings (`make crossings`, *Recorded runs outside CI*) were run once with the extracted gyrator: every
locked row holds at all nine, including fc_hi 2.12 MHz at sf 0.57 V 0 C cap high (design review
R3-1, fixed by a shorter pair at the same gate area) and fc_lo 0.89 MHz at fs 0.63 V 70 C cap low.
One project row missed there: at fs 0.57 V 0 C cap high, code 0, node x was still 20 mV from vcm
40 us after power-up while the CMFB's trim settled. Each CMFB now holds its trim at a preset until
vdd, vcm and iref have all arrived, and node x is within 0.63 mV there (*Recorded runs outside
CI*, trim start-up hold). `make powerup` brings vdd, vcm and iref up in every order, and every
node is within POWERUP_WORST mV of vcm 40 us after the last arrival at the three corners and the nine
crossings. The code range holds for iref from 0.95 to 1.15 uA (`make irefrange`).

What is not met stands in signoff/pending, which CI prints: the offset stretch row, the DAC
headroom at the slow cold corners, the gyrator's apparent inductance against the plan, and node
x's conditionally stable CM loop. The documents are in
doc/: *towchannelfilter datasheet* (how you use the IP and its figures), *Filter model* (the model
and its figures), *Design centre as built* (the design centre, the node capacitances schematic
against extracted and the error budget), *Design review table* (the findings and their runs),
*Design failures* (the failures met on the way), *Recorded runs outside CI*, *Kit check* and
*Bias and DAC*.

The model (model/, bench model) writes the ladder's state equations with every value from block
runs at the corner. Its cutoff agrees with the transistors' within 0.41% at every corner (CI run,
extracted gyrator), and it gives the figures too long for transistor runs in CI. From the model at
tt (`signoff sim signoff/towchannelfilter.toml model --corner tt`, extracted gyrator), a
full-scale 200 kHz tone with the noise has an SNDR of 41.5 dB, and the IIP3 at the code nearest
1.0 MHz is 770 mV peak differential a tone, against 592 mV from the transistor two-tone run
(`make iip3`, tt, extracted gyrator).

![Response over codes](doc/response.png)

## Devices

The input pairs, the DAC's replica and the CMFB's pfets are **pfet_01v8_lvt**: the kit's
pfet_01v8 carries about 10 pA a square at 0.57 V, 0 C with its gate at vss, so no size of it can
carry microamps from a 0.6 V supply (design review DR-9; *Kit check*). The loads, mirrors,
DAC units and switches are **nfet_01v8_lvt**: nfet_01v8 loads would need their gates above the
supply at ss_cold. Every capacitor is the kit's **cap_mim_m3_1**.

## Using it

Two commands do all the set-up and work on a fresh machine with the tools this project names
(ngspice, which they install if it is missing; the klayout Python package, from PyPI; the
SKY130A kit under $PDK_ROOT; Magic and Netgen; and `signoff`):

    make run      # the main job: draws the gyrator, then the whole filter at typical with the
                  # extracted gyrator: its response over all 64 codes and its figures (cutoff,
                  # function, power, THD, noise, CM loops, gyrator, DAC, model), then the plots
                  # in doc/
    make check    # the tests: pytest on the measurement code and the model, then the
                  # layout, then `signoff run` on every configuration in signoff/ (what CI runs)

`signoff` is a tool this project needs: the sign-off command installed on the machine. It runs
the benches at the locked corners, checks the drawn gyrator (DRC, LVS, extraction) and judges
each figure against the locked limits in signoff/towchannelfilter.limits.toml and
signoff/gyrator.limits.toml. Only its last line **SIGNOFF PASS** is signed off. What signoff/pending
lists is not signed off by it, and CI prints that list before the runs.

Other targets: `make layout` (build/layout/gyrator.gds, never committed, and
doc/gyrator_layout.png), `make crossings` and `make irefrange` (the crossings and the reference
current off nominal), `make kitcheck` (the DR-9 single-device check), `make vcmlag` and
`make codestep` (DR-11 and DR-12 runs), `make powerup` (vdd, vcm and iref in every order), `make iip3` (the transistor two-tone run that checks the
model's IIP3), `make thdsweep` (THD against amplitude, for the datasheet's plot), `make dac`
(types out cells/dac.spice from cells/gen_dac.py). Their results are in *Recorded runs outside
CI*.

## Layout of the repository

- cells/: gm_core, cmfb, bias, dac (the leaves that signoff supplies), gyrator (drawn, supplied
  from its extraction), tcf_core and towchannelfilter (the levels above, which the benches
  include).
- layout/: gyrator.py, the klayout.db script that draws the gyrator.
- benches/: one plain ngspice deck a bench (cutoff, cmloop, function, offset, gyrator, dac,
  vcmlag, codestep, kitcheck) with its Python post-processing; thd, noise, power, iip3 and model
  are command benches that first find the codes nearest 1.0 and 2.0 MHz (benches/tcfbench.py);
  benches/modelbench.py is the model's bench; benches/crossings.py runs the crossings from a
  scratch configuration.
- measure/: the measurement code (cutoff finder, coherent FFT and THD, Tian's loop gain and its
  margins, the gyrator's port fit, capacitance per net, code search, two-tone IIP3, noise by
  device group, ngspice readers); model/: the filter's model (the ladder's state equations, its
  block runs read in, node capacitance from the netlists, SNDR and IIP3); tests/: their tests,
  with their inputs in tests/cases/ and the planted faults in tests/faults/ (gyrator_uncrossed
  and dac_bit1_short on the filter, wells_merged on the drawn gyrator).
- signoff/: the two configurations, the locked limits (copies of the specification's) and
  pending.
