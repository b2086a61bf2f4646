# Design centre as built

This is what the cells hold and why, with the figures that set each choice. Every figure names
its run and says whether the gyrator in it was the schematic or its extraction; every other cell
is always the schematic, with junction areas and estimated wire loads. Runs: **CI run** is
`signoff run signoff/towchannelfilter.toml` (all corners, extracted gyrator); **sim B C** is
`signoff sim signoff/towchannelfilter.toml B --corner C` (extracted gyrator), and **sim B C
schematic** the same with `--schematic`; **kit check** is `make kitcheck` (doc/kitcheck.md);
**crossings** is `make crossings` (doc/records.md). All use ngspice-45 and the SKY130A combined
models.

## Devices (DR-9)

| device | where | why |
|---|---|---|
| pfet_01v8_lvt | core pair, replica, CMFB sense, reference and trim pfets | pfet_01v8 carries 10 pA a square at ss_cold with its gate at vss (kit check) |
| nfet_01v8_lvt | core loads, CMFB mirrors, vcn diode and trim sink, DAC units, bias diode, switches | nfet_01v8 needs vcn above vdd at ss_cold (kit check; doc/failures.md F1) |
| cap_mim_m3_1 | every capacitor of the IP | the specification's capacitor |

The kit's models are binned by finger width, so every device of the drawn cells states its
fingers in the schematic (nf) as they are drawn, and devices whose currents are ratioed are drawn
in fingers of one width (doc/failures.md F16).

## gm_core (cells/gm_core.spice)

- Pair: pfet_01v8_lvt 150/1 um in 12 fingers of 12.5 um, sources at vdd, gates at vbp, wells the
  inputs. L = 1 at the first cut's gate area (100/1.5) lowers the current density, which gives the
  DAC's units about 50 mV more vbp at sf 0.57 V 0 C (R3-1, doc/records.md). Body gm x ro is about
  8 at typical.
- Loads: nfet_01v8_lvt 60/1 um in 16 fingers, gates at the node's vcn.
- One core side at the code-32 current (5.43 uA into the replica, gyrator bench's reference
  side, tt): G = 17.97 uS (sim gyrator tt).

## Ladder (cells/tcf_core.spice, cells/gyrator.spice)

Per side, the grounded equivalent (model/ladder.py has the equations):

    Y1 v1 = 3 G vin - G vx,   Yx vx = G v1 - G v3,   Y3 v3 = G vx

with Y1 = G + 5 go + s C1 (Rs and five core outputs), Yx = 2 go + s Cx, Y3 = G + 2 go + s C3
(RL and two core outputs). Gm_in is three cores (F4). The node capacitances are a third-order
Butterworth predistorted for go = G/7 (F6). At L = 1 the cores' go is nearer G/5.5, which costs
about 1 dB of passband gain (doc/failures.md F14); the ratios were kept. Every MIM is grounded,
so each node's CM capacitance equals its differential one, and DR-4's doubling of floating
capacitors does not arise. Once the trim's sense wells and the fingered pair had lowered the fc
law, every MIM was cut by about 11% of its node's total (F17): C1 0.37 pF, CLx 0.34 pF and C3
0.29 pF a side.

### Node capacitance, schematic against extracted

The gyrator bench fits the admittance a side into each port, with the other port held, to
Y = g + s C + G^2 / (gx + s Cx) (measure/admittance.py, within 0.08% over 100 kHz to 2 MHz).
C is the gyrator's own capacitance at that node (its cores' wells and outputs, the CMFB's sense
and trim wells, wiring) and Cx is node x's total. The undrawn cores, the MIMs C1 and C3 and the
ADC load add the same to nodes 1 and 3 in both columns.

| node, a side | schematic (sim gyrator tt schematic) | extracted (sim gyrator tt) |
|---|---|---|
| node 1, the gyrator's part (port a) | 1131.6 fF | 1157.4 fF |
| node x, total | 2083.6 fF | 2095.5 fF |
| node 3, the gyrator's part (port b) | 1131.5 fF | 1161.4 fF |
| inductance Cx/G^2 | 6.45 mH | 6.49 mH |

The extraction adds 130 to 215 fF of wiring and well to each net (table below), but its drawn
junctions share diffusion between fingers while the schematic's carry 0.29 um a side over the
whole width, so the totals differ by only 1 to 3%. The cutoff follows:

| cutoff at tt | code 0 | code 32 | code 63 |
|---|---|---|---|
| schematic (sim cutoff tt schematic) | 0.628 MHz | 1.806 MHz | 2.856 MHz |
| extracted (sim cutoff tt) | 0.623 MHz | 1.791 MHz | 2.833 MHz |

### The drawn gyrator

layout/gyrator.py draws the gyrator (`make layout`, doc/gyrator_layout.png): 136.6 x 223.7 um
with the two CLx MIMs. Each core pair is split into halves placed A B B A in one row, each half in
an n-well of its own net with its n-tap on that net, with a dummy well at each end; the CMFB sense
halves likewise, the reference and trim reference pfets in wells at vcm, the loads interdigitated
in one vss-tapped region. DRC (KLayout and Magic), LVS and PEX pass (signoff/gyrator.toml). The
extracted capacitance a side (measure/netcap.py on sim gyrator tt's netlist; the partner net
counted twice) against the schematic estimates that the drawing replaced:

| net | to every other net | to vss | n-well on the net, x 0.12 fF/um^2 | first cut's estimate |
|---|---|---|---|---|
| ap, an | 130.0, 131.7 fF | 76.3, 75.7 fF | 538 um^2, 64.6 fF | 85 fF |
| xp, xn | 213.5, 210.5 fF | 117.6, 117.1 fF | 774 um^2, 92.9 fF | 160 fF |
| bp, bn | 141.4, 141.4 fF | 75.4, 78.3 fF | 538 um^2, 64.6 fF | 85 fF |

Each input well's capacitance to substrate is in the extraction: Magic puts 0.12 fF/um^2 of the
n-well on the net, inside its capacitance to vss, with no perimeter part and no diode. The undrawn
cores in tcf_core keep their estimates (45 fF a well, 10 fF an output). Note that Magic counts
the met4 over each MIM's met3 plate as wiring on top of the device, about 0.7 fF a MIM.

## CMFB (cells/cmfb.spice; DR-2, DR-3, DR-10, R3-2)

One CMFB a node, in two paths that share vcn.

The proportional path is the first cut's ratio CMFB. Sense pfets (wells at the node) carry
Is = 0.75 I0 and reference pfets (wells at vcm) carry Ir. The sense current is mirrored 1:1 and
taken from Ir, and the rest feeds the vcn diode, 0.75 of one load, so the loads carry I0 by ratio.
Its CM conductance a side is N G for the N cores on the node, and it sets the loop's crossover
(0.67 MHz at code 0 and 2.2 MHz at code 63 at ss_cold, cmloop).

The ratio alone is not exact. The sense and reference pfets drain at vcn (Vsd = vdd - vcn, 0.1 V
at ss_cold against the cores' 0.2 V) and the vcn diode's drain is at vcn instead of vcm, so the
node moves until the loop makes up the difference: 17.6 mV at ss_cold and 35.9 mV at fs 0.57 V
0 C at code 63 (doc/failures.md, F10). The trim path removes that error. A small body-driven pair
compares the node (wells at outp and outn) with vcm at equal drain voltages, and its mirror's
high-impedance output h drives an nfet sink at vcn. The reference pfets carry about 0.28 I0 more
than Is + Id at tt to feed that sink, so the trim can move vcn either way. The corners and
crossings need 0.09 to 0.38 I0 from the sink, and its size puts h within 30 mV of t over that
range, because the mirror's Vds error sets the trim's own offset. A pfet from h to t, with source,
drain and well on t, lets h rise with t at power-up.

| quantity | value |
|---|---|
| CMFB current | about 2.6 I0 a node (first cut 2.25 I0) |
| trim pair | 24/6 um, 2.0 to 2.3% of I0 a device |
| trim sink | 84/4 um, 5 times the trim mirror, 0.21 I0 with h at t |
| DC loop gain, node 1 / x / 3, ss_cold code 0 | 37.2 / 44.3 / 32.2 dB (first cut 11.5 / 18.2 / 7.3) |

The capacitance at h sets both the trim's speed and node x's margin, and most of it is the sink's
gate. Keep the sink at L = 4. The same density at L = 2 with a larger pfet from h to t settled
faster but cost node x 4 to 6 degrees (53.6 at ff_hot).

Note that node x's loop no longer has a negative DC gain. With its own CMFB open, its plant has a
right-half-plane pole pair, near 30 kHz at code 0 and 100 kHz at code 63 (the gyrator's
positive CM path with the trims of nodes 1 and 3), and the loop is stable with two encirclements.
The phase therefore unwraps by +360 degrees before the crossover, and benches/cmloop_post.py
prints node x's margin measured from the -1 point. The loop is conditionally stable: it stays
stable if node x's loop gain falls by less than about 18 dB (ss_cold, code 63) in the band where
its phase passes 180 degrees.

Results are from the schematic, with the cmfb in cells/cmfb.spice. Each was one `signoff sim` run
of one bench at one corner on a scratch copy of the configuration whose gyrator is the schematic,
with the two crossings added as corners. The tt function run was repeated on the committed
configuration with `--schematic` and gave the same figures. The function bench's node_cm takes
the mean over 40 to 60 us from power-up.

| run | node_cm, code 0 / 63 | node x margin, worst code | vcn1 margin, code 32 |
|---|---|---|---|
| tt | 1.87 / 0.76 mV | 59.4 deg | 91.8 mV |
| ss_cold | 4.02 / 2.17 mV | 58.4 deg | 24.1 mV |
| ff_hot | 0.88 / 0.36 mV | 60.0 deg | 170.3 mV |
| ss 0.57 V 0 C cap high | 3.96 / 2.17 mV | not run | 24.1 mV |
| fs 0.57 V 0 C cap high | 15.35 / 2.92 mV | not run | 8.2 mV |

The fs crossing misses 5 mV at code 0. Its DC operating point is within 0.3 mV of vcm, so the
error is the trim still settling at 40 us, and the slow pfets make it slowest there
(doc/failures.md, F15). At code 63 there node 1's vcn is 10.8 mV above vdd - 0.1 V. Nodes 1
and 3 keep 75.8 degrees or more at the three corners.

## Bias and DAC (cells/bias.spice, cells/dac.spice by cells/gen_dac.py; doc/dac.md)

iref (1 uA) flows into 16 unit devices, and each DAC unit is two such devices, so a unit is
iref x 2/16, 118 to 121 nA in circuit. 14 fixed and 63 switched units (a span of 5.5) feed the
replica, 240/1 um in 16 fingers, 1.6 times one core side, so a core side carries 0.62 of the DAC
current. The replica's 4 pF vbp decoupling MIM is in tcf_core. The replica's Vsd is its own Vsg,
so the units' headroom at sf 0.57 V 0 C and the replica's saturation at fs 0.63 V 70 C pull the
current density in opposite directions (doc/records.md, DAC headroom). vbp at code 0 / 63 is
168 / 83 mV at ss 0.57 V 0 C and 114 / 38 mV at sf 0.57 V 0 C (crossings), so the top codes
compress at the slow cold corners while every step still rises.

## Error budget

The first cut's column is the schematic with every estimated load (its CI run). The current
column is the CI run with the extracted gyrator.

| figure | limit | plan | first cut | now |
|---|---|---|---|---|
| input noise at 100 kHz, worse code | 300 nV/rtHz | 200 | 207.8 (tt) | 213.8 (tt, code 10) |
| THD, 100 mVpp, 200 kHz | -40 dBc | -46 | -50.1 tt, -49.1 ss_cold, -49.4 ff_hot | -51.6 tt, -53.4 ss_cold, -50.1 ff_hot |
| offset sigma | 5 mV (stretch) | about 5 | 7.14 mV (tt) | 7.20 mV (tt) |
| cutoff span, code 0 to 63 | 1.0 and 2.0 MHz covered | 0.68 to 3.05 MHz | 0.80 to 3.10 tt, 0.74 to 2.53 ss_cold, 0.85 to 3.08 ff_hot | 0.62 to 2.83 tt, 0.57 to 2.58 ss_cold, 0.71 to 2.97 ff_hot |
| adjacent step | 8% | 6.25% + mismatch | 5.52% tt, 5.76% worst of 10 samples | 6.26% tt, 6.75% worst of 10 samples |
| attenuation at 3 fc | 22 dB | 24.6 | 26.1 to 26.9 dB | 25.0 to 25.2 dB |
| power at the 2 MHz code | 100 uW | 34 | 54.9 uW (code 30) | 60.9 uW (code 38) |
| CM loop phase margin | 45 deg | 55 | 60.3 to 63.1 | 57.9 to 59.3 |
| node CM error, codes 0 and 63 | 5 mV (R3-2) | 3 | 17.6 mV at ss_cold | 4.04 mV worst (ss_cold, code 0) |
| passband gain, code 32 | -4 to +1 dB | | -2.46 to -1.76 dB | -3.69 to -3.41 dB |
| DAC headroom vbp, code 63 | 0.1 V at ss_cold | | 36 mV (ss_cold) | 83 mV at ss 0.57 V 0 C (crossings) |
