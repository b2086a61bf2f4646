# Design centre as built

The towchannelfilter is a third-order Gm-C ladder built from one body-driven transconductor,
gm_core. Each core's n-wells are its inputs and its gates sit at vbp, which a current DAC and a
replica pfet set from the code pins. This document gives the sizes in cells/ and the figures
that set them, so that you can check each cell's one-line reasons against it. Every figure names
the run that made it (see Runs at the end) and says whether the gyrator in it was the schematic
or its extraction. Every other cell is always the schematic, with junction areas and estimated
wire loads.

## Devices (DR-9)

| device | where | why |
|---|---|---|
| pfet_01v8_lvt | core pair, replica, CMFB sense, reference and trim pfets | pfet_01v8 carries 10 pA a square at ss_cold with its gate at vss (kit check) |
| nfet_01v8_lvt | core loads, CMFB mirrors, vcn diode and trim sink, DAC units, bias diode, switches | nfet_01v8 needs vcn above vdd at ss_cold (kit check, *Design failures*, F1) |
| cap_mim_m3_1 | every capacitor of the IP | the specification's capacitor |

The kit's models are binned by finger width. Every device of the drawn cells therefore states its
fingers in the schematic (nf) as they are drawn, and devices whose currents are ratioed are drawn
in fingers of one width (*Design failures*, F16).

## gm_core (cells/gm_core.spice)

The pair is pfet_01v8_lvt 150/1 um in 12 fingers of 12.5 um, with its sources at vdd, its gates at
vbp and its wells as the inputs. L = 1 at the first cut's gate area (100/1.5) lowers the current
density, which gives the DAC's units about 50 mV more vbp at sf 0.57 V 0 C (R3-1, *Recorded runs
outside CI*, DAC headroom). Body gm x ro is about 8 at typical. The loads are nfet_01v8_lvt 150/1 um
in 16 fingers of 9.375 um, with their gates at the node's vcn. Their width holds node 1's vcn at
least 20 mV below vdd - 0.1 V at every corner, crossing and code (the CMFB's reference pfets drain
at vcn). Their length stays at 1 um, because their gate capacitance on vcn sets the CM loops'
second pole (*Design failures*, wider and longer loads).

One core side at the code-32 current (5.66 uA into the replica, the gyrator bench's reference
side, tt) has G = 18.65 uS (sim gyrator tt).

## Ladder (cells/tcf_core.spice, cells/gyrator.spice)

Per side, the grounded equivalent is (model/ladder.py has the equations)

    Y1 v1 = 3 G vin - G vx,   Yx vx = G v1 - G v3,   Y3 v3 = G vx

with Y1 = G + 5 go + s C1 (Rs and five core outputs), Yx = 2 go + s Cx and Y3 = G + 2 go + s C3 (RL
and two core outputs). The node capacitances are a third-order Butterworth predistorted for go = G/7
(*Design failures*, F6). At L = 1 the cores' go is nearer G/5.5, which costs about 1 dB of passband
gain (*Design failures*, F14), and the ratios were kept.

Gm_in is three cores with their inputs crossed (*Design failures*, F4). Two ideal cores would give 0
dB. Each core's output conductance (about G/5.5 at L = 1) loads nodes 1, x and 3 and costs about 5
dB, which the third core buys back.

C1 and C3 are grounded. CLx returns to vcnx, which is a CM node, so the differential mode sees
it as grounded too, and DR-4's doubling of floating capacitors does not arise. For the CM mode
CLx is a lead from node x to its loads' gates (CMFB below). Once the trim's sense wells and the
fingered pair had lowered the fc law, every MIM was cut by about 11% of its node's total (*Design
failures*, F17). The 150 um loads' drains then took about 307, 97 and 113 fF a side from C1, CLx
and C3, which kept the fc law within 0.1% (sim cutoff tt before and after that change). If you
change one, keep the ratios.

| capacitor | cell | value a side | MIM (um) |
|---|---|---|---|
| C1 | tcf_core | 0.07 pF | 5.62 x 5.62 |
| CLx | gyrator | 0.24 pF, node x to vcnx | 10.87 x 10.87 |
| C3 | tcf_core | 0.18 pF, beside the 0.5 pF ADC load | 9.28 x 9.28 |
| vbp decoupling, vdd to vbp | tcf_core | 4 pF | 44.57 x 44.57 |

The decoupling MIM returns to vdd because vbp sits a Vsg below vdd, so vbp follows the supply.
It does not set vbp's settling after a code step. The pfet gates on vbp hold about 12 pF of their
own, and a run without the MIM settled as slowly as one with it (*Recorded runs outside CI*, vbp
settling after a code step). DR-12's 1 us is not met, and signoff/pending vbp_settling holds the
figures.

### Estimated loads

The drawn gyrator carries its own extracted capacitance. Only the undrawn blocks carry estimates,
placed beside them in the schematic.

| load | cell | estimate | basis |
|---|---|---|---|
| input n-well of each undrawn core (Gm_in, Rs, RL) to substrate | tcf_core | 45 fF | about 350 um^2 at 0.1 fF/um^2 plus its edge |
| output route of each undrawn core | tcf_core | 10 fF | about 100 um at 0.1 fF/um |
| nodes 1 and 3 between the gyrator and the undrawn cores | tcf_core | 20 fF a side | about 200 um |
| vbp | tcf_core | 100 fF | about 1 mm |
| iref pin | bias | 5 fF | about 50 um of route |
| vbn, the diode's gate row | bias | 7 fF | 16 gates of about 4 um at 0.1 fF/um |
| DAC nets | dac | *Bias and DAC*, estimated wire loads | |

### Node capacitance, schematic against extracted

The gyrator bench fits the admittance a side into each port, with the other port held, to
Y = g + s C + G^2 / (gx + s Cx) (measure/admittance.py, within 0.08% over 100 kHz to 2 MHz).
C is the gyrator's own capacitance at that node (its cores' wells and outputs, the CMFB's sense
and trim wells, wiring) and Cx is node x's total. The undrawn cores, the MIMs C1 and C3 and the
ADC load add the same to nodes 1 and 3 in both columns.

| node, a side | schematic (sim gyrator tt schematic, final design) | extracted (sim gyrator tt, final design) |
|---|---|---|
| node 1, the gyrator's part (port a) | 1195.5 fF | 1216.1 fF |
| node x, total (from port a) | 2105.2 fF | 2103.3 fF |
| node 3, the gyrator's part (port b) | 1195.3 fF | 1221.0 fF |
| inductance Cx/G^2 (from port a) | 6.05 mH | 6.05 mH |

The extraction adds 140 to 230 fF of wiring and well to each net (table below). Its drawn
junctions share diffusion between fingers, while the schematic's carry 0.29 um a side over the
whole width, so the totals differ by only 0 to 2%. The cutoff follows.

| cutoff at tt | code 0 | code 32 | code 63 |
|---|---|---|---|
| schematic (sim cutoff tt schematic) | 0.702 MHz | 1.863 MHz | 2.898 MHz |
| extracted (sim cutoff tt) | 0.700 MHz | 1.858 MHz | 2.891 MHz |

### The drawn gyrator

`make layout` runs layout/gyrator.py, which draws the gyrator with its two CLx MIMs
(doc/gyrator_layout.png, size in the datasheet's Area). Each core pair is split into halves placed A B B A in
one row. Each half sits in an n-well of its own net with its n-tap on that net, and a dummy well
closes each end. The CMFB sense halves are placed the same way, the reference and trim reference
pfets sit in wells at vcm, and the loads are interdigitated in one vss-tapped region. DRC
(KLayout and Magic), LVS and PEX pass (signoff/gyrator.toml).

The table gives the extracted capacitance a side (`python3 -m measure.netcap` on the netlist of
sim gyrator tt on the final design, with the partner net counted twice) against the schematic
estimates that the drawing replaced. The well areas are the drawing's.

| net | to every other net | to vss | n-well on the net, x 0.12 fF/um^2 | first cut's estimate |
|---|---|---|---|---|
| ap, an | 140.0, 141.8 fF | 79.5, 77.6 fF | 538 um^2, 64.6 fF | 85 fF |
| xp, xn | 227.2, 223.6 fF | 120.6, 119.5 fF | 774 um^2, 92.9 fF | 160 fF |
| bp, bn | 151.0, 150.5 fF | 78.5, 82.3 fF | 538 um^2, 64.6 fF | 85 fF |

Each input well's capacitance to substrate is in the extraction. Magic puts 0.12 fF/um^2 of the
n-well on the net, inside its capacitance to vss, with no perimeter part and no diode. The undrawn
cores in tcf_core keep their estimates. Note that Magic counts the met4 over each MIM's met3 plate
as wiring on top of the device, about 0.7 fF a MIM.

## CMFB (cells/cmfb.spice, DR-2, DR-3, DR-10, R3-2)

Each node has one CMFB, in two paths that share vcn.

The proportional path is the first cut's ratio CMFB. Sense pfets (wells at the node) carry
Is = 0.75 I0 and reference pfets (wells at vcm) carry Ir. The sense current is mirrored 1:1 and
taken from Ir, and the rest feeds the vcn diode, 0.75 of one load, so the loads carry I0 by ratio.
Its CM conductance a side is N G for the N cores on the node, and it sets the loop's crossover
(the cmloop bench's fu_mhz figures, which the datasheet gives for node x at each corner).

The ratio alone is not exact. The sense and reference pfets drain at vcn (Vsd = vdd - vcn, 0.1 V
at ss_cold against the cores' 0.2 V) and the vcn diode's drain is at vcn instead of vcm, so the
node moves until the loop makes up the difference. With the ratio path alone, node 1 is 12.7 mV high
at ss_cold code 32, and at code 63 it is 17.6 mV high at ss_cold and 35.9 mV at fs 0.57 V 0 C (*Design failures*, F10).

The trim path removes that error. A small body-driven pair compares the node (wells at outp and
outn) with vcm at equal drain voltages, and its mirror's high-impedance output h drives an nfet
sink at vcn. The reference pfets carry about 0.28 I0 more than Is + Id at tt to feed that sink,
so the trim can move vcn either way. The corners and crossings need 0.09 to 0.38 I0 from the sink.
Its size puts h within 30 mV of t over that range, which matters because the mirror's Vds error
sets the trim's own offset. A pfet from h to t, with source, drain and well on t, lets h rise
with t at power-up instead of slewing up from 0 V on the trim current.

| quantity | value |
|---|---|
| CMFB current | about 2.6 I0 a node (first cut 2.25 I0) |
| trim pair | 24/6 um, 2.0 to 2.3% of I0 a device |
| trim mirror | 16.8/4 um, gm x ro near 140, t at 0.40 V at ss_cold code 63, which leaves the trim pfets 0.17 V of Vsd |
| trim sink | 84/4 um, 5 times the trim mirror, 0.21 I0 with h at t |
| DC loop gain, node 1 / x / 3, ss_cold code 0 | 38.5 / 45.5 / 33.4 dB (first cut 11.5 / 18.2 / 7.3) |

The capacitance at h sets both the trim's speed and node x's margin, and most of it is the sink's
gate. Keep the sink at L = 4. The same density at L = 2 with a larger pfet from h to t settled
faster but cost node x 4 to 6 degrees (53.6 at ff_hot).

CLx gives node x's loop a lead. It returns to vcnx, so a CM step at node x reaches the loads'
gates through CLx before the sense path's poles at ns and vcn respond. The 150 um loads put 2.5
times the first cut's gate capacitance on vcn, and without that lead node x had 43 degrees at
ss_cold (*Design failures*, wider loads). The loads stay at L = 1 for the same reason.

Note that node x's loop no longer has a negative DC gain. With its own CMFB open, its plant has a
right-half-plane pole pair (the gyrator's positive CM path with the trims of nodes 1 and 3), and
at 0 C and 0.57 V the loop is stable with two encirclements. The phase therefore unwraps by +360
degrees before the crossover, and benches/cmloop_post.py prints node x's margin measured from
the -1 point. There the loop is conditionally stable, and the cmloop bench prints how far its
gain may fall (gm_reduction_db) and every loop's margin with the CMFB's gain cut by 20 dB
(pm_cut20). Both are in the datasheet for the corners and in *Recorded runs outside CI*
(Crossings) for the crossings. At tt, ff_hot and the warm or 0.63 V crossings it is
unconditionally stable.

The node CM error, node 1's vcn margin and the CM loops' margins at the corners are in the
datasheet (Results), and at the crossings in *Recorded runs outside CI* (Crossings).

### Trim start-up hold

From power-up h would have to climb about 0.2 V on the trim's own error current, which took some
60 us at fs 0.57 V 0 C, code 0 (*Design failures*). A hold in each CMFB ties h to t until the
supplies and the bias have settled, so the trim starts with its sink at 5 times XTD's current and
only has tens of mV to go. The hold has no clock and no port of its own.

| device | size (um) | job |
|---|---|---|
| XHS | pfet 10/0.6, well on t | switch from h to t, on while release is low |
| XHSN | nfet 10/0.6, gate on wait | the switch's nfet half, on while wait is high, because with t near 0.3 V the pfet alone passes only a few nA at sf 0.57 V 0 C |
| XHC | pfet 8/8 in accumulation, well on wait | timing capacitance from wait to vdd, so wait rides up with vdd |
| XHR | pfet 0.5/16, gate on vcm | pulls wait back to vdd while vcm is absent |
| XHV | nfet 16/0.6, gate on vcm | lets XHD drain wait only while vcm is present |
| XHD | nfet 8/1, gate on t | drains wait on a copy of the trim reference (about twice XTD's W/L), which flows only once vdd and iref are there, so release comes 5 to 15 us after the last arrival at code 0 |
| XHP, XHN | pfet 0.5/4, nfet 2/0.6 | inverter from wait to release, threshold near 0.3 V |

wait starts near vdd in any order of arrival. After the last of vdd, vcm and iref arrives, XHV and
XHD pull it down, and release rises when wait crosses the inverter's threshold. Once released,
XHS has 0.2 to 0.4 V of reverse gate drive and XHSN's gate is at vss, and the hold draws only
leakage, with wait near vss and release at vdd.

With vcm present, XHR still sees 0.2 V of Vsg and leaks against the drain. XHV is there so that
XHR can be long. At fs 0.63 V 70 C the first stack (XHV 4/0.6, XHD 2/1) carried 8.7 nA at code 0
against 2.5 nA through XHR, where a 0.5/4 XHR alone would leak 12.2 nA against XHD's 9.5 nA and
hold the trim for good (single-device operating points with t at 0.31 V, *Design failures*, F25).
The stack is now four times wider, because the first one let go 20 to 25 us after vcm at
sf 0.57 V 0 C, and the pfet switch alone let h fall 150 mV below t while vcm was absent
(*Design failures*, F26). While vcm is absent,
XHV is off and XHR only has to beat its leakage.

## Bias and DAC (cells/bias.spice, cells/dac.spice by cells/gen_dac.py)

iref (1 uA, sunk by the IP and constant over temperature) flows into 16 unit devices, and each
DAC unit is two such devices, so a unit is iref x 2/16, 118 to 121 nA in circuit. Each diode
device is its own instance, so that it draws its own mismatch as the units do, and the 16 are
planned as a 4 x 4 common-centroid block. The iref pin (the drains) and vbn (the gates) are one
node, joined by a kit metal-1 resistor of about 0.1 Ohm (with an rm1 marker once drawn) so that
both port names survive LVS. The bias has no self-biased loop and needs no start-up circuit. Its
vdd port is unused and kept for a uniform interface.

16 fixed and 63 switched units (a span of 79/16, 4.8 in circuit at tt) feed the replica, 240/1 um in
16 fingers, 1.6 times one core side, so a core side carries 0.62 of the DAC current. The replica's
Vsd is its own Vsg, so the units' headroom at sf 0.57 V 0 C and the replica's saturation at fs 0.63
V 70 C pull the current density in opposite directions (*Recorded runs outside CI*, DAC headroom).
vbp at code 0 / 63 is 161 / 81 mV at ss 0.57 V 0 C and 108 / 37 mV at sf 0.57 V 0 C (crossings), so
the top codes compress at the slow cold corners while every step still rises. *Bias and DAC* has the
unit, replica and switch sizes in full.

## Testbenches

Every whole-filter testbench includes benches/fixture.spice and adds its own supplies, its
signal sources on sp and sn, and its own X1 (towchannelfilter or tcf_core). vcm is vdd - 0.2 V
and tracks vdd as the specification's system does (DR-11). iref is 1 uA from vdd into the iref
pin. The fixture holds the real sources that the specification asks for.

| part | value |
|---|---|
| source resistance | 1 kOhm a side, from sp and sn to inp and inn |
| code pins | 1 kOhm each from a source that follows the vdd node, so the pins stay at CMOS levels while vdd ramps |
| code | .param code (default 32), bit k = floor(code/2^k) mod 2 |
| reference current | .param iref (default 1 uA), used by the cutoff bench so that `make irefrange` can set it |
| ADC load | 0.5 pF on each output |

## Error budget

The first cut's column is the schematic with every estimated load (its CI run). The figures as
built are in the datasheet (Results), each with its run.

| figure | limit | plan | first cut |
|---|---|---|---|
| input noise at 100 kHz, worse code | 300 nV/rtHz | 200 | 207.8 (tt) |
| THD, 100 mVpp, 200 kHz | -40 dBc | -46 | -50.1 tt, -49.1 ss_cold, -49.4 ff_hot |
| offset sigma | 5 mV (stretch) | about 5 | 7.14 mV (tt) |
| cutoff span, code 0 to 63 | 1.0 and 2.0 MHz covered | 0.68 to 3.05 MHz | 0.80 to 3.10 tt, 0.74 to 2.53 ss_cold, 0.85 to 3.08 ff_hot |
| adjacent step | 8% | 6.25% + mismatch | 5.52% tt, 5.76% worst of 10 samples |
| attenuation at 3 fc | 22 dB | 24.6 | 26.1 to 26.9 dB |
| power at the 2 MHz code | 100 uW | 34 | 54.9 uW (code 30) |
| CM loop phase margin | 45 deg | 55 | 60.3 to 63.1 |
| node CM error, codes 0 and 63 | 5 mV (R3-2) | 3 | 17.6 mV (ss_cold, code 63) |
| passband gain, code 32 | -4 to +1 dB | | -2.46 to -1.76 dB |
| DAC headroom vbp, code 63 | 0.1 V at ss_cold | | 36 mV (ss_cold) |

## Runs

All runs use ngspice-45 and the SKY130A combined models.

| name | command | gyrator |
|---|---|---|
| CI run | `signoff run signoff/towchannelfilter.toml`, all corners | extracted |
| sim B C | `signoff sim signoff/towchannelfilter.toml B --corner C` | extracted |
| sim B C schematic | the same with `--schematic` | schematic |
| kit check | `make kitcheck` (*Kit check*) | not used |
| crossings | `make crossings` (*Recorded runs outside CI*, Crossings) | extracted |
