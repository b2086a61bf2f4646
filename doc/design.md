# Design centre as built (first cut)

What the cells hold and why, with the figures that set each choice. Every figure here is from the
schematic (ngspice-45, SKY130A combined models, junction areas and estimated wire loads), and
names its run. Runs: **CI run** is `signoff run signoff/towchannelfilter.toml` (all corners);
**sim B C** is `signoff sim signoff/towchannelfilter.toml B --corner C`; **kit check** is
`make kitcheck` (doc/kitcheck.md); **scratch** is a deck outside the project, named where used.

## Devices (DR-9)

| device | where | why |
|---|---|---|
| pfet_01v8_lvt | core pair, replica, CMFB sense and reference pfets | pfet_01v8 carries 10 pA a square at ss_cold with its gate at vss (kit check) |
| nfet_01v8_lvt | core loads, CMFB mirror and vcn diode, DAC units, bias diode, switches | nfet_01v8 needs vcn above vdd at ss_cold (kit check; doc/failures.md F1) |
| cap_mim_m3_1 | every capacitor of the IP | the specification's capacitor |

## gm_core (cells/gm_core.spice)

- Pair: pfet_01v8_lvt W/L = 100/1.5 um, sources at vdd, gates at vbp, wells the inputs.
  Body gm/I 6.0 /V at code 0 and 5.0 /V at code 63 (typical, kit check); gmb x ro about 11.
- Loads: nfet_01v8_lvt 60/1 um, gates at the node's vcn; gm x ro about 73, output conductance
  about G/17 (kit check).
- Per side at code 27, typical (scratch admittance run with a stand-in DAC current): G = 18.8 uS,
  output conductance 2.76 uS (G/6.8), well (input) capacitance 472 fF with its estimated well to
  substrate, output capacitance 154 fF.

## Ladder (cells/tcf_core.spice, cells/gyrator.spice)

Per side, the grounded equivalent (model/ladder.py has the equations):

    Y1 v1 = 3 G vin - G vx,   Yx vx = G v1 - G v3,   Y3 v3 = G vx

with Y1 = G + 5 go + s C1 (Rs and five core outputs), Yx = 2 go + s Cx, Y3 = G + 2 go + s C3
(RL and two core outputs). Gm_in is three cores (F4): the ideal DC gain would be 3.5 dB, the
lossy one is -2.1 dB.

The capacitances are a third-order Butterworth predistorted for go = G/7 (F6): C1 : Cx : C3 =
2.53 : 1.97 : 2.48 pF a side at G = 18.8 uS and 2.0 MHz. (model/ladder.py's `predistort(18.8e-6,
7, 2e6)` gives 2.57 : 1.93 : 2.51; the cells carry an earlier solve of the same equations, within
2%.) Node budget, per side, from the admittances above:

| node | devices | MIM (grounded) | total |
|---|---|---|---|
| 1 | two wells (Rs, Gm_a1) 0.94 pF, five core outputs 0.77 pF, CMFB sense wells 0.15 pF, wiring 0.02 pF: 1.89 pF | 0.64 pF | 2.53 pF |
| x | two wells (Gm_b1, Gm_b3) 0.94 pF, two outputs 0.31 pF, CMFB 0.15 pF, wiring 0.02 pF: 1.42 pF | 0.55 pF | 1.97 pF |
| 3 | two wells (RL, Gm_a3) 0.94 pF, two outputs 0.31 pF, CMFB 0.15 pF, ADC 0.5 pF, wiring 0.02 pF: 1.92 pF | 0.56 pF | 2.48 pF |

Every MIM is grounded (none floating), so each node's CM capacitance equals its differential
one; node x needs it for its CM loop (F8). DR-4's doubling of floating caps therefore does not
arise. The gyrator bench (sim gyrator tt) measures L = +4.65 mH at 100 kHz against Cx/G^2 =
5.31 mH from its own G of 19.25 uS: the node x capacitance is about 12% below this budget.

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

iref (1 uA) into 16 unit devices; each DAC unit is two such devices, so a unit is iref x 2/16,
118 to 121 nA in circuit. 16 fixed + 63 switched units feed the replica, 1.5 times one core side,
so a core side carries about 2/3 of the DAC current: 1.2 uA at code 0, 3.6 uA at code 30
(typical). The replica's 4 pF vbp decoupling MIM is in tcf_core.

## Error budget against the first cut

| figure | limit | plan | first cut (schematic; run) |
|---|---|---|---|
| input noise at 100 kHz, worse code | 300 nV/rtHz | 200 | 207.8 at code 5 (1.02 MHz), 156.6 at code 30 (CI run, tt) |
| THD, 100 mVpp, 200 kHz | -40 dBc | -46 | -50.1 tt, -49.1 ss_cold, -49.4 ff_hot; all HD3 (CI run) |
| offset sigma | 5 mV (stretch) | about 5 | 7.14 mV, 20 samples (CI run, tt) |
| cutoff span, code 0 to 63 | 1.0 and 2.0 MHz covered | 0.68 to 3.05 MHz | 0.80 to 3.10 tt, 0.74 to 2.53 ss_cold, 0.85 to 3.08 ff_hot (CI run) |
| adjacent step | 8% | 6.25% + mismatch | 5.52% (code 0 to 1) tt; 5.76% worst of 10 mismatch samples (CI run) |
| attenuation at 3 fc | 22 dB | 24.6 | 26.1 to 26.9 dB (CI run) |
| power at the 2 MHz code | 100 uW | 34 | 54.9 uW at code 30 (CI run, tt) |
| CM loop phase margin | 45 deg | 55 | 60.3 ss_cold, 62.7 ff_hot, 63.1 tt (CI run) |
| node CM error | 2 mV (DR-10) | | 1.0 to 2.2 mV tt; 12.7 mV ss_cold, -5.7 mV ff_hot (CI run, function) |
| DAC headroom vbp | 0.1 V at ss_cold | | 36 mV at code 63, 109 mV at code 0 (sim dac ss_cold) |
