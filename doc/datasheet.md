# towchannelfilter datasheet

The towchannelfilter is a third-order Butterworth Gm-C low-pass filter that runs from a 0.6 V supply
on SKY130. You set its cutoff between about 0.7 and 2.9 MHz at typical with the code pins d5 to d0,
and the code range covers 1.0 to 2.0 MHz at every corner. It is the channel filter of a zero-IF
receive path and drives an ADC input directly.

Each side is a ladder with nodes 1, x and 3. Every transconductor is the same core, a
pseudo-differential pfet_01v8_lvt pair (150/1 um in 12 fingers) whose n-wells are the inputs, with
nfet_01v8_lvt loads (150/1 um in 16 fingers). Three cores drive node 1 from the input, one core on
node 1 and one on node 3 set the source and load terminations, and a gyrator of four cores forms the
inductor around node x. Each node has its own CMFB. The bias cell takes iref into a DAC of 16 fixed
and 63 switched units, and the DAC feeds a replica pfet that sets vbp for every core. The cutoff
therefore follows both the code and iref. The gyrator is drawn, and every result below is given
twice, with the gyrator's extraction and with its schematic.

## Using the filter

Connect vdd to a 0.57 to 0.63 V supply and vcm to a reference at vdd - 0.20 V that follows vdd. vcm
drives only n-wells and the CMFB reference wells and carries junction current only. Both the input
and the output common mode are vcm.

Drive inp and inn DC-coupled at vcm, each side through about 1 kOhm. Full scale is 100 mVpp
differential, which is 25 mV peak on each side. The passband gain is about -3.3 dB, so full scale
gives about 68 mVpp differential at outp and outn. The outputs are sized for 0.5 pF each (the ADC
input) and sit at vcm.

Sink 1.0 uA into iref from a current source referred to vdd. The pin settles at 0.32 to 0.42 V over
the corners, which leaves the source at least 0.145 V (ss_cold). The cutoff scales with iref, and
the code range holds for iref from 0.90 to 1.05 uA (see Crossings and reference current).

Set d5 to d0 (d5 the MSB) from static CMOS levels, each through about 1 kOhm. At the three locked
corners and the nine recorded crossings the cutoff rises with every code, by at most 5.47% a step at
nominal and 5.92% in the worst of 10 mismatch samples at any of the three corners (cutoff bench,
`make crossings`). At fs 0.57 V 70 C, with res and cap low and with them high, it does not. There
an off bit's pass pfet leaks part of iref from vbn to its pull-down, and the cutoff falls at the
carries 31 to 32, 47 to 48 and 55 to 56, by up to 0.55, 0.99 and 0.20% (*Recorded runs outside CI*,
Cutoff at fs 0.57 V 70 C). A tuning loop or a table that assumes a monotonic code must allow for
those three carries. The IP has no tuning logic yet, and you choose the code from your own tuning
loop or table. The codes nearest 1.0 and 2.0 MHz are 8 and 36 at tt, 11 and 42 at ss_cold, and 5
and 32 at ff_hot (cutoff bench, extracted gyrator). The kit gives the n-wells' capacitance to
substrate no corner, so these codes do not show its spread on silicon; 10% of that capacitance moves
the cutoff by about 0.54% (*Model figures*), which is a tenth of a code step.

### Power-up and code changes

You can bring up vdd, vcm and iref together or in any order. Every node is within 5 mV of vcm 40 us
after the last of them has started to ramp, and no node latches. Each CMFB holds its trim at a
preset until all three are present and then lets it go, 5 to 15 us after the last arrival at code 0
(less at higher codes), so allow 40 us before you rely on the common mode. While vcm is absent and
vdd is up, the input pairs' source-to-well junctions are forward biased by up to the supply.

| case | run | result |
|---|---|---|
| vdd, vcm and iref ramp together over 10 us, codes 32, 0 and 63, 100 mVpp 200 kHz tone | function bench, tt, ss_cold, ff_hot | output CM within 0.71 mV of vcm at 90 to 100 us, amplitude growth at most 0.01 dB |
| vcm 5 us behind vdd, code 32, inputs at vcm | vcmlag bench, tt, ss_cold, ff_hot | source-to-well forward bias up to 0.415 V, output CM within 0.98 mV of vcm at 80 us |
| vdd, vcm and iref in each of the six orders and iref 20 us behind vdd and vcm, each a 10 us ramp 20 us after the one before, 100 mVpp 200 kHz tone, code 0 | powerup bench, tt, ss_cold, ff_hot and the nine crossings (`make powerup`) | every node within 1.38 mV of vcm (each node's CM averaged over four tone periods) from 40 us after the start of the last ramp, forward bias up to 0.65 V, amplitude growth at most 0.05 dB |
| iref 20 us behind vdd and vcm, code 0 | powerup bench, tt / ss_cold / ff_hot | every node within 0.41 / 0.62 / 0.73 mV of vcm |
| iref 20 us behind vdd and vcm, code 63 | powerup bench, tt / ss_cold / ff_hot | every node within 0.43 / 1.30 / 0.58 mV of vcm |
| code 32 to 0 at 40 us, then 0 to 63 at 70 us, while running, 100 mVpp tone | codestep bench, tt, ss_cold, ff_hot | output CM within 1.21 mV of vcm 10 us after each step, excursions up to 25.1 mV |
| vbp after the same code steps | codestep bench, tt, ss_cold, ff_hot | vbp within 1 mV of its final value 1.92 to 2.65 us after each step, overshoot at most 0.42 mV; DR-12's 1 us is missed (*Open items*) |

Every row uses the extracted gyrator. The function, vcmlag and codestep rows come from `signoff sim
signoff/towchannelfilter.toml BENCH --corner C`, and the powerup rows from `make powerup`, which
runs `signoff sim signoff/towchannelfilter.toml powerup --corner C --samples 0` at the three corners
(orders 112 to 321 at code 0, order 112 at code 63) and the crossings at code 0. Each is recorded in
*Recorded runs outside CI*, sections *vcm lagging vdd*, *Code changes while running*, *Power-up in
every order* and *vbp settling after a code step*.

## Pins

| pin | type | direction | Vmin | Vmax | notes |
|---|---|---|---|---|---|
| vdd | supply | input | 0.57 V | 0.63 V | 28.9 to 178 uA over codes and corners, iref included |
| vss | ground | input | 0 V | 0 V | substrate and the grounded MIMs |
| inp, inn | analog | input | vcm - 25 mV | vcm + 25 mV | n-wells of the input pairs, 100 mVpp differential full scale |
| outp, outn | analog | output | vcm - 18 mV | vcm + 18 mV | at full scale, 0.5 pF a side |
| vcm | reference | input | 0.37 V | 0.43 V | vdd - 0.20 V, junction current only |
| iref | bias | input | 0.32 V | 0.42 V | 1.0 uA sunk, the level is set by the IP |
| d5..d0 | digital | input | 0 V | vdd | static CMOS through 1 kOhm, d5 the MSB |

The supply current is from the function bench at codes 0 and 63 and the iref level from the same
runs. The output swing is from the thd bench (66.5 to 69.2 mVpp differential at full scale).

## Conditions

| corner | process | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 0.60 V | 27 C | typical |
| ss_cold | ss | 0.57 V | 0 C | low |
| ff_hot | ff | 0.63 V | 70 C | high |

| condition | value |
|---|---|
| source | each input side through 1 kOhm from a source at vcm |
| load | 0.5 pF from each output to vss |
| vcm | vdd - 0.20 V, ideal |
| iref | 1.0 uA from vdd into the pin |
| code pins | each through 1 kOhm from 0 or vdd |
| tone | 100 mVpp differential at 200 kHz (thd and function benches) |

## Results

Every figure is from one run of one bench at one corner on the final design, `signoff sim
signoff/towchannelfilter.toml BENCH --corner C`, with ngspice-45 and the SKY130A combined models, 25
Dec 2026. The rows marked "extracted gyrator" use the gyrator's Magic extraction (capacitance only)
and the schematics of every other block, which is what CI runs, and those marked "schematic" add
`--schematic`. signoff calls both "on the schematic", because the blocks other than the gyrator are
schematics. The min, typ and max are over ss_cold, tt and ff_hot, and typ is tt. A row that the
specification holds at tt alone has only its typ. For rows with an upper limit the worst case is
max, and for rows with a lower limit it is min. The row gyrator_inductive is from `signoff sim
signoff/gyrator.toml gyrator --corner C`, the drawn gyrator alone, and powerup_node_cm from the
`make powerup` runs (order 112, the row's case).

| row | bench, corners | limit | netlist | min | typ | max | status |
|---|---|---|---|---|---|---|---|
| cutoff_low, lowest cutoff (MHz) | cutoff, 3 | at most 1.0 | schematic | 0.637 | 0.702 | 0.799 | met |
| | | | extracted gyrator | 0.631 | 0.700 | 0.801 | met |
| cutoff_high, highest cutoff (MHz) | cutoff, 3 | at least 2.0 | schematic | 2.634 | 2.898 | 3.059 | met |
| | | | extracted gyrator | 2.614 | 2.891 | 3.061 | met |
| cutoff_step, adjacent codes (%) | cutoff, 3 | at most 8 | schematic | 5.08 | 5.46 | 5.52 | met |
| | | | extracted gyrator | 5.11 | 5.47 | 5.47 | met |
| cutoff_step_mismatch, worst of 10 samples (%) | cutoff, 3 | at most 8 | schematic | 5.36 | 5.77 | 5.83 | met |
| | | | extracted gyrator | 5.41 | 5.88 | 5.92 | met |
| stopband, attenuation at 3 fc (dB) | cutoff, 3 | at least 22 | schematic | 24.98 | 25.33 | 25.43 | met |
| | | | extracted gyrator | 25.08 | 25.37 | 25.39 | met |
| thd, 100 mVpp 200 kHz, worse code (dBc) | thd, 3 | at most -40 (stretch -50) | schematic | -52.49 | -51.12 | -49.61 | met, stretch missed at ff_hot |
| | | | extracted gyrator | -52.38 | -51.12 | -49.70 | met, stretch missed at ff_hot |
| noise, input at 100 kHz, worse code (nV/rtHz) | noise, tt | at most 300 | schematic | | 213.72 | | met |
| | | | extracted gyrator | | 213.71 | | met |
| cm_phase_margin, worst loop and code (deg) | cmloop, 3 | at least 45 (goal 55) | schematic | 59.02 | 62.10 | 64.96 | met, goal met |
| | | | extracted gyrator | 58.99 | 62.26 | 64.92 | met, goal met |
| power, code nearest 2.0 MHz (uW) | power, tt | at most 100 | schematic | | 61.34 | | met |
| | | | extracted gyrator | | 61.34 | | met |
| function and function_typical, gain at 200 kHz from power-up, code 32 (dB) | function, 3 | -4 to +1 | schematic | -3.55 | -3.31 | -3.22 | met |
| | | | extracted gyrator | -3.54 | -3.31 | -3.23 | met |
| offset_sigma, differential output, 20 samples (mV) | offset, tt | at most 5 (stretch) | schematic | | 5.10 | | stretch missed |
| | | | extracted gyrator | | 3.96 | | stretch met |
| vcn1_headroom, node 1's vcn under vdd - 0.1 V, worst of codes 0, 32 and 63 (mV) | function, 3 | at least 0 (target 20) | schematic | 38.31 | 106.90 | 188.03 | met, target met |
| | | | extracted gyrator | 38.31 | 106.90 | 188.02 | met, target met |
| node_cm, worst node CM error, codes 0 and 63 (mV) | function, 3 | at most 5 | schematic | 0.43 | 0.43 | 1.31 | met |
| | | | extracted gyrator | 0.43 | 0.43 | 1.30 | met |
| powerup_node_cm, worst node CM error from 40 us after iref starts, 20 us behind vdd and vcm, code 0 (mV) | powerup, 3 | at most 5 | extracted gyrator | 0.41 | 0.41 | 0.73 | met |
| gyrator_inductive, L a side at 100 kHz, code 32 (mH) | gyrator (signoff/gyrator.toml), 3 | more than 0 | extracted gyrator | 4.61 | 4.87 | 5.07 | met |
| model_agreement, model cutoff against the transistors, worst of four codes (%) | model, 3 | at most 5 | schematic | 0.21 | 0.30 | 0.37 | met |
| | | | extracted gyrator | 0.21 | 0.29 | 0.38 | met |
| dac_offset, code 0 current over the step from code 0 to 1 (units) | dac, 3 | 15.5 to 16.5 | schematic (bias and DAC) | 16.17 | 16.23 | 16.33 | met |

The rows vcn1_headroom, node_cm, powerup_node_cm and dac_offset are the project's own; 20 mV is
vcn1_headroom's design target, while its limit is 0. The two offset figures are separate draws,
because the extraction's devices are not the schematic's, and a sigma from 20 samples is uncertain
by about 16%. The gyrator's capacitance does not show in the noise at 100 kHz or in the DC power,
and there the two netlists agree within 0.01.

### Other figures

These come from the same runs with the extracted gyrator, except the DAC bench, which simulates the
bias and DAC cells alone.

| figure | bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cutoff at codes 0 / 32 / 63 (MHz) | cutoff | 0.700 / 1.858 / 2.891 | 0.631 / 1.683 / 2.614 | 0.801 / 2.013 / 3.061 |
| gain at 200 kHz, codes 0 / 32 / 63 (dB) | function | -3.16 / -3.31 / -3.41 | -3.18 / -3.23 / -3.25 | -3.28 / -3.54 / -3.78 |
| supply current, codes 0 / 32 / 63 (uA) | function | 33.7 / 94.7 / 152.4 | 28.9 / 80.5 / 127.9 | 41.8 / 112.1 / 178.3 |
| node 1's vcn margin, codes 0 / 32 / 63 (mV) | function | 165.1 / 125.6 / 106.9 | 91.3 / 55.2 / 38.3 | 251.0 / 208.5 / 188.0 |
| worst node CM error, codes 0 / 32 / 63 (mV) | function | 0.42 / 0.41 / 0.43 | 0.61 / 1.07 / 1.30 | 0.73 / 0.61 / 0.58 |
| output CM peak after a 50 mV CM kick, code 32 (mV) | function | 6.6 | 8.7 | 6.1 |
| iref pin level (V) | function | 0.381 | 0.425 | 0.325 |
| HD3 / HD2, 100 mVpp, code nearest 2.0 MHz (dBc) | thd | -51.1 / -100.1 | -52.4 / -99.5 | -49.7 / -99.6 |
| node x CM loop crossover, codes 0 / 63 (MHz) | cmloop | 0.57 / 2.21 | 0.48 / 1.84 | 0.68 / 2.45 |
| node x CM margin, codes 0 / 63 (deg) | cmloop | 63.4 / 62.3 | 61.0 / 59.0 | 64.9 / 65.1 |
| worst CM margin with the CMFB's gain cut by 20 dB (deg) | cmloop | 48.8 | 26.9 | 60.6 |
| vbp, codes 0 / 63 (mV) | dac | 327 / 242 | 161 / 81 | 519 / 431 |
| replica current, codes 0 / 63 (uA) | dac | 1.97 / 9.50 | 1.84 / 8.64 | 2.09 / 10.13 |

At tt the input noise of the code nearest 1.0 MHz (code 8) is 225.0, 213.7 and 293.6 nV/rtHz at 10
kHz, 100 kHz and 1 MHz, and that of the code nearest 2.0 MHz (code 36) is 172.3, 156.4 and 166.1
nV/rtHz (noise bench). At 100 kHz the gyrator's cores give 62% of the noise power, Rs and RL 22% and
the input cores 16%. On the schematic, HD2 is below -200 dBc, far under the extracted figure,
because its two sides are exactly alike.

The THD against amplitude and the two-tone IIP3 at tt with the extracted gyrator are recorded in
*Recorded runs outside CI*, sections *THD against amplitude* (`make thdsweep`) and *Two-tone IIP3*
(`make iip3`), each with the design it was run on.

## Crossings and reference current

The crossings (`make crossings`) ran each block's shortest bench once at nine process, supply,
temperature and passive combinations, with the extracted gyrator, on the final design. They are
recorded in *Recorded runs outside CI*, section *Crossings*, and the power-up runs at the same
crossings in section *Power-up in every order*. The worst case of each figure over the nine is
below.

| figure | worst over the crossings | crossing |
|---|---|---|
| cutoff at code 0 | 0.952 MHz | fs, 0.63 V, 70 C, cap low |
| cutoff at code 63 | 2.183 MHz | sf, 0.57 V, 0 C, cap high |
| adjacent step | 5.63% | fs, 0.57 V, 0 C, cap high |
| attenuation at 3 fc | 25.05 dB | ff, 0.57 V, 70 C |
| gain at 200 kHz | -3.85 dB | ff, 0.57 V, 70 C, code 63 |
| CM loop phase margin | 58.9 deg | ff, 0.63 V, 70 C, cap low |
| CM loop phase margin with the CMFB's gain cut by 20 dB | 17.9 deg, stable | fs, 0.57 V, 0 C, cap high, node x, code 63 |
| gain reduction margin of node x's loop | 22.70 dB | fs, 0.57 V, 0 C, cap high, code 63 |
| node 1's vcn margin, worst of codes 0, 32 and 63 | 22.0 mV (target 20) | fs, 0.57 V, 0 C, cap high, code 63 |
| node CM error, codes 32, 0 and 63 | 1.54 mV | fs, 0.57 V, 0 C, cap high, code 0 |
| node CM error from power-up in every order, code 0 | 1.38 mV | sf, 0.57 V, 0 C, cap high, vcm last (order 231) |
| vbp at code 63 | 37 mV | sf, 0.57 V, 0 C, cap high |
| DAC offset, dac_offset (15.5 to 16.5 units) | 15.59 units, missed | fs, 0.63 V, 70 C, cap low |
| | 16.56 units, missed | sf, 0.57 V, 0 C, cap high |

Every locked row holds at every crossing, and so do the project rows other than dac_offset. At fs
0.63 V 70 C cap low the off bits' pass pfets leak from vbn, so the first step is larger than a
unit, and at sf 0.57 V 0 C cap high the units lose current as vbp falls from 108 mV at code 0. Both
misses stand in signoff/pending (dac_offset_crossings).

The code range follows iref. The cutoff bench was run with iref off nominal at the crossings that
bound the range (`make irefrange`, extracted gyrator, recorded in *Recorded runs outside CI*,
section *Reference current off nominal*).

| iref | crossing | cutoff at code 0 / 63 | range |
|---|---|---|---|
| 0.85 uA | sf, 0.57 V, 0 C, cap high | 0.525 / 1.974 MHz | not covered |
| 0.90 uA | sf, 0.57 V, 0 C, cap high | 0.552 / 2.047 MHz | covered |
| 0.95 uA | sf, 0.57 V, 0 C, cap high | 0.578 / 2.119 MHz | covered |
| 1.00 uA | fs cap low / sf cap high (crossings run) | 0.952 / 2.183 MHz | covered |
| 1.05 uA | fs, 0.63 V, 70 C, cap low | 0.982 / 3.352 MHz | covered |
| 1.10 uA | fs, 0.63 V, 70 C, cap low | 1.013 / 3.473 MHz | not covered |

The code range therefore holds for iref from 0.90 to 1.05 uA at every corner and crossing run.

## Area

| part | size |
|---|---|
| gyrator, drawn (four cores, three CMFBs with their start-up holds, CLx) | 177.7 x 249.7 um, 44,365 um^2 |
| MIM plates of the undrawn part (C1, C3, 4 pF vbp decoupling) | 2,631 um^2 |

The gyrator's size is the bounding box of its GDS from `make layout`, and signoff/gyrator.toml
reports the same area (gyrator.area_um2). The input cores, Rs, RL, the bias and the DAC are not
drawn, so the IP's total area is not known yet.

![The drawn gyrator](gyrator_layout.png)

doc/gyrator_layout.png is written by `make layout`.

## Model figures

These figures come from the filter's model (*Filter model*), which the model bench builds at each
corner from its own block runs, `signoff sim signoff/towchannelfilter.toml model --corner C` with
the extracted gyrator. They are model figures, not transistor runs. The tones are 100 mVpp
differential at 200 kHz for the SNDR, over 256 cycles with every core's noise, and two tones of 20
mVpp differential each at 180 and 220 kHz for the IIP3.

| model figure | code | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| SNDR (dB) | nearest 1.0 MHz | 41.87 | 41.51 | 40.94 |
| | nearest 2.0 MHz | 42.24 | 41.75 | 41.03 |
| IIP3, mV peak differential a tone | nearest 1.0 MHz | 724 | 777 | 853 |
| | nearest 2.0 MHz | 783 | 851 | 949 |
| IIP3 on transistors, mV peak differential a tone (`make iip3`, extracted gyrator) | nearest 1.0 MHz | not run | 591 | not run |
| | nearest 2.0 MHz | not run | 564 | not run |
| output offset sigma, pairs / loads / total (mV) | 32 | 2.85 / 2.93 / 4.09 | 2.85 / 2.86 / 4.04 | 2.85 / 2.74 / 3.96 |
| cutoff change for +10% / -10% of the wells' capacitance to substrate (%) | worst of 0, 1.0 MHz, 2.0 MHz and 63 | -0.54 / +0.54 | -0.54 / +0.55 | -0.54 / +0.55 |

The noise sets the SNDR. The transistor two-tone run at tt (`make iip3`, the same tones at 20 mVpp a
tone, *Recorded runs outside CI*, Two-tone IIP3) gives 590.6 and 563.7 mV at codes 8 and 36, so the
model reads 2.4 and 3.6 dB high there, because it bends only each core's transconductance. No
transistor two-tone run was made at ss_cold or ff_hot, so the model's figures there are unchecked.
Budget linearity from the transistor figures. At tt the offset bench gives 3.96 mV against the
model's 4.04 mV. Take the transistor figures where both exist.

The kit gives the n-wells' capacitance to substrate no corner, so the cutoffs in *Results* and the
code table in *Using the filter* do not show its spread on silicon. It is about 5% of each node (124
of 2492 fF at node 1, tt), and 10% of it moves the cutoff by about 0.5%, which a code step of 5.5%
covers (*Recorded runs outside CI*, *Well sensitivity of the cutoff*).

## Open items

These figures are not met, or are met only in part. Each stands in the project's pending list
(signoff/pending), which CI prints.

| item | figure | run |
|---|---|---|
| vbp settling after a code step (DR-12) | vbp within 1 mV 1.92 to 2.65 us after a step, against 1 us | codestep, tt, ss_cold, ff_hot |
| THD stretch | -49.70 dBc at ff_hot against the -50 dBc stretch goal (-49.61 on the schematic); the locked -40 dBc is met | thd, ff_hot |
| offset stretch | met with the extracted gyrator (3.96 mV, the netlist that CI runs) and missed on the schematic (5.10 mV) against the 5 mV stretch goal; a sigma from 20 samples is uncertain by about 16%, so the goal is met only in part | offset, tt, 20 samples |
| DAC headroom | vbp at code 63 is 81 mV at ss_cold and 37 mV at sf 0.57 V 0 C cap high against a 0.1 V target, and the top codes compress there while every step still rises | dac at ss_cold, and crossings |
| DAC offset at the crossings | dac_offset is 15.59 units at fs 0.63 V 70 C cap low and 16.56 at sf 0.57 V 0 C cap high against 15.5 to 16.5, and 14.09 at fs 0.57 V 70 C outside the crossings, while the three locked corners give 16.17 to 16.33 | dac, crossings and a scratch run |
| monotonic code | the cutoff falls at the carries 31 to 32, 47 to 48 and 55 to 56 at fs 0.57 V 70 C, by up to 0.99% | cutoff, scratch configuration |
| gyrator inductance | apparent L = Im(Z)/w at 100 kHz is 4.87 mH against 6.05 mH from Cx/G^2 (19% low), while L stays positive | gyrator (signoff/gyrator.toml), tt |

## Plots

doc/plots.py makes the plots below from the runs named under each. `make run` remakes the first
three from its own runs at tt, and the fourth once `make thdsweep` has written its folder.

![Response over codes](response.png)

doc/response.png shows the differential gain at every eighth code and the cutoff against code, from
`signoff sim signoff/towchannelfilter.toml cutoff --corner tt` (extracted gyrator, nominal).

![Power-up](powerup.png)

doc/powerup.png shows power-up at code 32 with a 100 mVpp 200 kHz tone and a 50 mV CM kick at 70 us,
from the function bench at tt (extracted gyrator).

![Input noise density](noise_density.png)

doc/noise_density.png shows the differential input-referred noise density at the codes nearest 1.0
and 2.0 MHz, from the noise bench at tt (extracted gyrator). It is the density that the bench
prints, twice the density referred to one side's source.

![THD against amplitude](thd_amplitude.png)

doc/thd_amplitude.png shows THD and HD2 of a 200 kHz tone against its differential amplitude at the
codes nearest 1.0 and 2.0 MHz, from `make thdsweep` (tt, extracted gyrator).

The four plots were made on the final design by `python3 doc/plots.py` from the datasheet's own runs
at tt (cutoff, function and noise benches, extracted gyrator) and `make thdsweep`.

