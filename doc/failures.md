# Design failures

The filter failed in the ways below while it was built. Each note gives what was seen, its cause and
its fix. A later note can replace an earlier fix, as F14 did for the pair's length, so you should
take the sizes as built from cells/ and the reasons for them from these notes. Figures are from
ngspice-45 with the SKY130A combined models, on the schematic unless a note names the extracted
gyrator, and from scratch runs of the whole filter at typical unless a corner is named. Before
cells/dac.spice existed, the scratch runs used a stand-in current source for the DAC (not the IP).

## F1. nfet_01v8 loads cannot hold vcn below vdd - 0.1 V (DR-9)

**Seen.** In the kit check (`make kitcheck`, *Kit check*, nfet loads), nfet_01v8 at W/L = 60
(L = 1 um) needs vcn = 577 mV at code 63, ss_cold, which is above the 0.57 V supply. At 200/0.5 it
needs 532 mV, and it misses at typical as well. W/L near 2600 would be needed, with about 1 pF of drain on
node 1 and 10 pF of gate on vcn1 (the second review's case 1).

**Cause.** nfet_01v8's threshold at 0.6 V leaves a few nA a square at vcn = 0.47 V.

**Fix.** The loads, the CMFB mirror and its vcn diode are nfet_01v8_lvt, W/L = 60, L = 1 um. They
need 474 mV at code 63 ss_cold (4 mV over the line, where the DAC already compresses) and 451 mV
at the 2 MHz code.

## F2. The kit's body gm/I is about 6 /V, not the plan's 10 /V

**Seen.** Single-device sweeps and the kit check give a body gm/I for pfet_01v8_lvt, with its well
0.2 V below the source, of 6.0 /V at code 0 and 5.0 /V at code 63 (typical, W/L = 67). Even at
10 nA it is 8.7 /V. Gate gm/I is 16 to 19 /V, not 1/(n Ut).

**Cause.** The kit's subthreshold slope factor is 1.58 while 1 + gmbs/gm is 1.35.

**Fix.** Every current about doubles against the plan. One core side carries 1.2 uA at code 0 and
3.6 uA at the 2 MHz code, and the DAC unit is iref x 2/16 into a replica 1.5 times one core side.

## F3. The pair at L = 0.5 um has a body gm x ro of 3

**Seen.** pfet_01v8_lvt 10/0.5 at Vsd = 0.2 V has gmb x ro = 3.0 (typical).

**Cause.** Drain-induced barrier lowering at Vsd = 0.2 V and short L.

**Fix.** L = 1.5 um (gmb x ro about 11). L = 2 would give 15 but twice the well capacitance.

## F4. The loads' output conductance cost the ladder 5 dB

**Seen.** With nfet loads at L = 0.5 um (gm x ro 57, but gm four times the pair's body gm), each
core's output conductance was G/6. The DC gain was -5.2 dB and node 3 lay 25% below node 1, so
the function row (-4 to +1 dB) would fail.

**Cause.** The inductor's series loss (node x conductance over G^2) and the extra conductance at
nodes 1 and 3 form a divider with the terminations.

**Fix.** Loads at L = 1 um (output conductance G/7 for the core), and Gm_in made of three cores
instead of two. The gain is -2.1 dB at typical and -1.8 to -2.5 dB over the corners.

## F5. The node capacitance was mostly the devices' own, and power went over 100 uW

**Seen.** With W = 150 um pairs, node 1 held 2.6 pF with no MIM at all (two wells at 0.7 pF, five
outputs at 0.2 pF). The plan's C = 2.0 pF could not be met, and at the plan's ratios the 2 MHz
code drew 104 uW.

**Cause.** The body-driven input's gate-to-well capacitance (about 0.25 Cox W L) and junctions.

**Fix.** W = 100 um (well 0.43 pF), and the ladder's capacitances chosen for the lossy cores (F6),
which gives 55 uW at the 2 MHz code.

## F6. The plan's 1 : 2 : 1 capacitances with lossy cores gave 20 dB at 3 fc

**Seen.** With C1 = C3 = 2.2 pF and Cx = 4.4 pF a side, the attenuation at 3 fc was 20.0 dB at
code 32, under the 22 dB row.

**Cause.** The cores' output conductance (G/7) lowers every pole's Q. The response rounds off,
and 3 fc falls where the slope is still shallow.

**Fix.** The ladder is a third-order Butterworth predistorted for that loss. Its cubic's
coefficients are matched to Butterworth's for a per-core output conductance of G/7, which gives C1 :
Cx : C3 = 2.53 : 1.97 : 2.48 pF at G = 18.8 uS (*Design centre as built*, Ladder). Attenuation at 3
fc is 26.1 to 26.9 dB over the corners, and fc per unit G rises by half.

## F7. Node CM errors of 9 mV from the CMFB pfets' drain voltage

**Seen.** With Is/Id = 0.75, node 1 sat 9.2 mV above vcm at code 63 and 2.8 mV below at code 0.

**Cause.** The CMFB's sense and reference pfets see Vsd = vdd - vcn (0.15 V) and the cores' pfets
0.2 V. At a gmb x ro of 11, their currents fall short of the ratio by a few %, and the node moves
until the loop makes it up.

**Fix, partial.** Is/Id = 1 gives more loop gain for the same current, and 1.0 to 2.2 mV at
typical. At ss_cold, where vcn comes within 0.1 V of vdd, node 1 is still 12.7 mV high at code 32. This was
left open and listed in signoff/pending (node_cm_error).

## F8. Node x's CM loop had 25 degrees of margin

**Seen.** The cmloop bench (Tian's probe, whole filter) with Is/Id = 2 gave nodes 1 and 3 60 to
74 degrees and node x 25 to 29 degrees. Node x's DC loop gain of 48 to 51 dB changed sign between
codes 0 and 63.

**Cause.** With node x's own CMFB open, the CM path through the gyrator (x to 1 to x and x to 3 to
x, DR-2) has a gain near 1 against node x's small self-conductance (two core outputs, 0.3 G).
Node x's plant is close to an integrator, and the CMFB crossed over near its second pole.

**Fix.** Is/Id = 1 (CM feedback conductance at node x of 2 G, as the second review suggested), and
node x's MIM grounded instead of floating (1.97 pF of CM capacitance a side instead of 1.42). This
gives 60 to 66 degrees at every corner and both codes.

## F9. The DAC's units leave saturation at ss_cold

**Seen.** The dac bench gives vbp of 109 mV at code 0 and 36 mV at code 63 at ss_cold, and the
replica current at code 63 is 7.2 uA instead of 9.3 uA.

**Cause.** vbp = vdd - Vsg, and at 0.57 V, 0 C the core's current density needs Vsg = 0.53 V.

**Fix, partial.** The replica is 1.5 times one core side (20 mV more vbp). The top codes compress
only at ss_cold, the fastest corner, where the highest cutoff is still 2.53 MHz and every step
rises. The plan's 0.1 V is not held, and the case is listed in signoff/pending (dac_headroom).

## F10. The node CM error at ss_cold is beyond 5 mV at code 63 (R3-2), and two repairs fall short

**Seen.** With the first-cut CMFB, the project row node_cm (function bench, schematic) gives
17.6 mV at ss_cold code 63 and 5.8 mV at code 0, 8.8 mV at ff_hot code 0, and at most 4.9 mV at
tt. Node 1 is the worst node at every corner and code.

**Cause.** Two runs of the function bench at ss_cold code 32, in a scratch copy of the
configuration, split the 12.7 mV. With ideal current copies that put the sense and reference pfet
drains at vcm, node 1 is 4.3 mV high. With the vcn diode's drain also held at vcm, it is 0.8 mV.
About two thirds of the error therefore come from the pfets' Vsd (vdd - vcn, 0.12 V against the
cores' 0.2 V, which costs them 6% of their current) and one third from the vcn diode's Vds (vcn
against the loads' vcm, 2.7% at 77 mV).

**Mirrors into vcn do not help.** At ss_cold, vcn (0.45 to 0.47 V) is above vcm, so every device
that sources current into vcn sits at Vsd = vdd - vcn. A pfet mirror's input diode needs Vsg near
0.59 V there. One kit-model operating point at ss_cold shows this. A 200/4 um pfet_01v8_lvt with
its well at vdd needs its gate at -0.02 V to carry 3.6 uA, and the core-sized pfet loses 9% of its
current between 0.2 and 0.1 V of Vsd.

**Regulated nodes, tried.** The sense pfets drain into a node held at vcm by a small amplifier
that drives the sense mirror's gates. The reference pfets, the mirror output and a load copy
(gate vcn) share a second node, which a second amplifier holds at vcm by driving vcn. In scratch
runs (ss_cold, schematic) node 1 was within 2.7 mV at code 63 and 1.6 mV at code 0. However, each
sizing latched at one of the codes, with node x at about 0.03 V and nodes 1 and 3 near vdd, and
the function run latched from power-up. The cmloop bench gave 31 degrees at node x, whose DC loop
gain fell from 18 to 8 dB.

**Fix.** Open. The regulated-node CMFB needs node x's loop gain back (more sense
current or a smaller vcn diode in the amplifier) and more vcn range against the latch, at no more
than 60 uW. The first-cut CMFB stayed in cells/cmfb.spice until then.

## F11. A trim integrator beside the ratio CMFB settles too slowly at code 0 (R3-2, attempt 1)

**Seen.** A slow trim stage was added to the first-cut CMFB. Its body-driven pair (wells at the
node and at vcm, L = 6 um, about 1.4% of I0 a device) drives an nfet sink at vcn through the
high-impedance node h, and the reference pfets were widened to supply that sink. The DC operating
point at ss_cold put node 1 within 2.6 mV of vcm at code 63 (16.3 mV before). The function bench
(ss_cold, schematic, scratch configuration) gave 3.6 mV at code 63 but 4.8 mV at code 0, with
growth_db 0.21, because node x was still 12 mV low at 40 us. cmloop at ss_cold gave 57.6 and 55.4
degrees at node x.

**Cause.** At power-up h starts at 0 V and must reach about 0.36 V on a few tens of nA into the
sink's gate, so the trim slews for some 40 us at code 0.

**Fix.** h is given a start that follows its final level (F13).

## F12. A longer-L trim with less current is slower and no more accurate (attempt 2)

**Seen.** With the trim pfets at L = 10 um, a narrower mirror and a capacitor from h to t, node 1
was 3.8 mV off at ss_cold code 63 (DC operating point). In the function transient at code 0, node
x was still 36 mV low at 40 us. cmloop at ss_cold fell to 53.4 degrees at node x.

**Cause.** The mirror's small width raised t and h to about 0.43 V, which leaves the trim pfets
0.135 V of Vsd and a gmb x ro of about 10 (29 at 0.17 V). The trim's gain fell to about 7, and
the smaller current slowed it further.

**Fix.** None in this form. The trim keeps L = 6 um and a mirror at the density of attempt 1.

## F13. Trim speed against node x's margin (attempt 3, adopted)

**Seen.** A pfet capacitor from h to t (source, drain and well on t) was added. At twice the trim
current of attempt 1, h was at 0.24 V at the end of the ramp (0.11 V in attempt 1) and the nodes
settled by 35 us at ss_cold code 0, but node x's margin fell to 53.9 degrees at code 63 (cmloop,
ss_cold). At 1.4 times the current, the cell now in cells/cmfb.spice meets node_cm at the three
corners (function bench, schematic), with 2.92 mV at ss_cold, 0.93 mV at tt and 0.58 mV at ff_hot,
worst of codes 0 and 63, and growth_db at most 0.06. Node x's margin is 56.5 degrees at ss_cold,
57.6 at tt and 57.0 at ff_hot (cmloop).

**Cause.** The trim's zero must stay well below the CM loop's crossover (0.67 MHz at ss_cold
code 0), because node x's loop is only about 60 degrees without it. Its speed and node x's margin
trade against each other directly.

**Open.** At the crossing fs 0.57 V 0 C cap high, node 1 is 7.1 mV high at code 63 (35.9 mV in
the first cut) and 4.2 mV at code 0, where the slow pfets also slow the trim (growth_db 0.11).
The trim sink must fall furthest there, and h drops well below t, so the trim's own offset
((h - t) over its gain of about 10) remains. A wider sink with more reference current would give
the trim more range, at about 1.5 uW and some vcn capacitance. That has not been tried yet.

## F14. fc_hi 1.58 MHz at sf 0.57 V, 0 C with cap high (R3-1)

**Seen.** The cutoff bench at the crossing sf 0.57 V 0 C cap high gave fc_hi 1.583 MHz against
2.0. The dac bench gave vbp 58 mV at code 0 and 14 mV at code 63, with 4.05 uA at code 63 where
about 9 uA was due (schematic, before the gyrator was drawn).

**Cause.** The kit's sf pfet_01v8_lvt is slower than ss, so the replica needs Vsg of about 0.55 V
and the DAC units leave saturation at every code.

**First fix, rejected.** The pair, replica and CMFB pfets at L = 1 with the same gate area gave
fc_hi 2.32 MHz, but fc_lo at fs 0.63 V 70 C with cap low rose to 1.094 MHz. The replica's Vsd
equals its Vsg, only 63 mV there, so it leaves saturation and the cores take 0.91 of its current.

**Fix.** L = 1 as above, the replica at 1.6 times a core side, and 14 fixed units (span 5.5). This
gives fc_hi 2.205 MHz at sf 0.57 V 0 C cap high and fc_lo 0.966 MHz at fs 0.63 V 70 C cap low
(cutoff bench, schematic). The cost is about 1.1 dB of passband gain (-3.16 dB at tt) and a larger 0
to 1 step (6.1%, 6.6% worst of 10 mismatch samples). The runs are in *Recorded runs outside CI* (DAC
headroom).

## F15. The trim stopped balancing after the pair moved to L = 1 (R3-1 against R3-2)

**Seen.** With the pair at 150/1 and the trim devices unchanged, the function bench (schematic)
gave node_cm 16.1 mV at tt, 13.7 mV at ss_cold and 18.1 mV at ff_hot, all at code 0 with the
nodes below vcm. A DC operating point of the whole filter at ss_cold code 0 put every node within
1.3 mV of vcm, so the error was the trim still settling in the 40 to 60 us window.

**Cause.** The L = 6 trim pfets carried 0.6% of I0 each instead of about 2%, because the cores'
W/L rose from 67 to 150 while theirs stayed at 1.2. The trim was 3.4 times slower, and with its
sink at 5 times a smaller mirror current, h had to sit 25 mV above t. Once the trim current was
restored, the sink's range became the limit. The corners need 0.06 to 0.27 I0 from the sink
(0.02 I0 at fs 0.57 V 0 C code 63), so h moved up to 62 mV from t, and the mirror's Vds error left
nodes up to 3.9 mV off in the DC operating point.

**Fix.** Trim pfets 24/6, mirror 16.8/4, reference pfets 133.5/1 (the sink now needs 0.09 to
0.38 I0) and the sink 84/4, centred on that range. Node_cm (function, schematic) is 1.87 mV at
tt, 4.02 mV at ss_cold and 0.88 mV at ff_hot. Node x's margin (cmloop) is 58.35, 59.42 and 60.01
degrees. A sink at L = 2 with a larger XCT settles faster (2.2 mV at ss_cold) but costs 4 to 6
degrees, down to 53.6 at ff_hot.

**Open.** At fs 0.57 V 0 C cap high, code 0, node x is 15.4 mV low at 40 to 60 us (DC operating
point 0.3 mV), and the faster L = 2 sizing still gives 7.3 mV there. The trim's start-up and node
x's margin both follow the capacitance at h, so the case needs a start-up aid rather than a
resize. The ss_cold figure misses the 3 mV target for the same reason.

## F16. The extracted gyrator put every node 40 mV above vcm

**Seen.** With the gyrator drawn and extracted, the function bench at tt (code 32) gave node CM
errors of 40.9, 40.2 and 39.6 mV at nodes 1, x and 3, where the schematic gave under 5 mV, and
the cutoff fell to 0.46 to 2.17 MHz. LVS matched.

**Cause.** The kit's models are binned by finger width. The trim's sense pfets were drawn as
halves of 3.5 um (two wells a side, A B B A) and its reference pfets as one 14 um finger, while
the schematic gave both as one 7 um device. At L = 6 a 3.5 um finger carries 30% more current a
micron than a 14 um one (single-device operating point, tt), so the trim balanced 40 mV away.

**Fix.** The trim reference is drawn in fingers of the sense halves' width, and every device of
the drawn cells (and the DAC's replica) states its fingers in the schematic (nf), so that the
schematic and the extraction fall in the same bins. The wide fingers of the ratio path (9.4 to
15 um) differ by under 1% a micron. With the fix, node CM is within 2 mV at tt (function,
extracted gyrator).

## F17. The fc law fell 13% with the trim and the fingered devices

**Seen.** The cutoff bench with the extracted gyrator gave fc_hi 1.90 MHz at sf 0.57 V 0 C cap
high (the row needs 2.0) and fc_lo 0.81 MHz at fs 0.63 V 70 C cap low, against 2.20 and 0.97 on
the schematic before these changes.

**Cause.** The per-finger bins give a core side about 7% less body gm at the same current
(G 17.97 uS at the code-32 current, gyrator bench), and the trim's 24/6 sense pfets put their
gate-to-well capacitance on every node.

**Fix.** Every node's MIM is smaller, by about 11% of the node's total (C1 0.64 to 0.37 pF, Cx
0.55 to 0.34 pF, C3 0.56 to 0.29 pF a side), which keeps the ladder's ratios. fc_hi is 2.12 MHz
at sf 0.57 V 0 C cap high and fc_lo 0.89 MHz at fs 0.63 V 70 C cap low (cutoff, extracted
gyrator), and node x keeps 58.9 degrees at tt (cmloop).

## F18. The first model put every cutoff 8% low

**Seen.** The model bench's first version gave fc 7.7 to 7.9% below the transistors' at codes 0,
10, 38 and 63 (a scratch run of benches/modelbench.py at tt, extracted gyrator), and its node x
held 2317 fF against the 2095 fF that the gyrator bench fits.

**Cause.** Every core and CMFB took its device capacitance from block runs of the schematic
cells, whose junctions carry 0.29 um of diffusion a side over the whole width. The drawn
fingers share their diffusion, so the extraction's devices carry about half of that junction,
and the model then added the extraction's wiring and wells on top of the schematic's junctions.

**Fix.** The model takes the drawn gyrator as the block that it is: an AC run of its own
devices (the netlist that the filter simulates, with its capacitors and MIMs taken out and node
x brought out) gives the gyrator's admittance, and the capacitors are added from the netlist.
The undrawn cores keep their gm_core block runs. The cutoff error fell to 0.25% at tt (same
scratch run) and node x to 2116 fF.

## F19. Wider loads cost node x 14 degrees of CM margin

**Seen.** With the loads widened from 60/1 to 150/1 for node 1's vcn headroom (the CMFB's mirror
and vcn diode widened with them), node x's CM margin fell from 57.4 to 43.1 degrees at ss_cold,
code 63, and nodes 1 and 3 lost 12 to 16 degrees (cmloop bench on a scratch deck of the
whole filter, schematic gyrator).

**Cause.** The loads' gates are most of the capacitance on vcn. At the same current and diode,
2.5 times the gate area puts the vcn pole 2.5 times lower, near node x's crossover (1.8 MHz at
ss_cold, code 63). Node x cannot cross over lower instead, because its plant's right-half-plane
pair (*Design centre as built*, CMFB) then takes the margin from below. A smaller sense current
gave 19 degrees there, and a larger vcn diode 39 degrees.

**Fix.** CLx returns to vcnx instead of vss. The differential mode sees the same 0.24 pF a side,
while a CM step at node x reaches the loads' gates through CLx at once, which puts a zero ahead
of the vcn pole. Node x has 59.4 degrees at ss_cold (cmloop, extracted gyrator).

## F20. Longer loads for the offset cost every CM loop

**Seen.** At 150/1.5 um (1.5 times the gate area of 150/1) node x had 39.7 to 42.2 degrees over
the three corners, and at 120/2 um (the plan's four times the first cut's area) 33.0 to 35.7
degrees, both with CLx on vcnx (scratch decks, schematic). Their offset sigma fell only from
4.62 to 4.33 and 4.28 mV over the same 20 seeds.

**Cause.** The gate capacitance on vcn grows with W L at the same current, so the vcn pole falls
as 1/L at a fixed W. The load offset falls only as the square root of the area, and the pairs'
3.5 mV stays.

**Fix.** None. The loads stay at L = 1 and the offset stretch row stays missed
(*Recorded runs outside CI*, Loads and vcn headroom).

## F21. The trim still settling 40 us after power-up at fs 0.57 V 0 C (R3-2)

**Seen.** At fs 0.57 V 0 C cap high, code 0, node x was 20.0 mV below vcm in the function bench's
40 to 60 us window (extracted gyrator). The powerup bench at that crossing gave 20.0 mV with iref
arriving last, 22.0 mV with vcm last and 4.1 mV with iref 20 us behind vdd and vcm, but 0.49 mV
with vdd last. A probe of the all-together ramp showed each trim's h at 0.17 V at the end of the
ramp against t at 0.36 V, and node x's h reached t only at about 70 us.

**Cause.** XCT lifts h by only about half of t's rise, because the sink's gate holds the rest of
the capacitance at h. From there the trim integrates its small error current into that gate, so
h climbs at about 3 mV/us. The fs crossing has the slowest trim, and its final h sits within a few
mV of t, so the whole climb is spent there.

**Fix.** A start-up hold in each CMFB (XHS, XHC, XHR, XHD, XHP, XHN in cells/cmfb.spice). XHS ties
h to t until release rises, so the trim starts within tens of mV of its final h. release is the
inverted level of wait, which rides up with vdd on XHC and is pulled back to vdd while vcm is
absent. Once vdd, vcm and iref are all present, XHD drains wait on a copy of the trim reference
and the hold lets go about 8 to 10 us later at code 0. The next two notes give the first tries.

## F22. The first start-up holds did not let go, or let go too slowly

**Seen.** The first hold drove XHS's gate straight from a timing node that a pfet on vbp charged,
and reset it with a ratioed vcm detector (0.42/4 pfet, 1/1 nfet). At fs 0.57 V 0 C the detector's
output sat at 0.44 V with vcm present, so the hold never released (schematic). With a stronger
detector it released, but at ff_hot code 0 node 1 was still 22 mV low at 40 us, because h was held
near t while the timing node ramped from 0.1 to 0.3 V.

**Cause.** XHS is in weak inversion even when fully on, so its conductance falls a decade for each
90 mV on its gate. A linear ramp therefore lets go over most of its own length, and the trim fights
a partly closed switch. The detector's 1/1 nfet at a gate of 0.37 V was no match for a forward
body-biased pfet.

**Fix.** The timing node now falls from vdd and drives XHS through an inverter, so the release takes
a few tens of mV of wait. The reset is a long pfet gated by vcm on wait itself, with no detector.

## F23. The hold timer lost its level in the extracted gyrator

**Seen.** With the extracted gyrator at fs 0.57 V 0 C, code 0, wait reached 0.36 V against 0.48 V on
the schematic, the inverter (then 0.42/1 a side) sat at its threshold with release at 0.24 to
0.31 V, and h started 150 mV under t. Node x was 8.5 mV from vcm in the function bench's window
(make crossings style run, fs_057_0c_caphi).

**Cause.** The wiring puts about 28 fF on wait (12 fF to vss, 8 fF each to release and t), and the
timing capacitor was a 6/6 pfet in depletion, only a few tens of fF while wait is near vdd. At fs
the inverter's threshold is near 0.35 V.

**Fix.** XHC is an 8/8 pfet in accumulation (gate on vdd, source, drain and well on wait, in a well
of its own), XHN is 2/0.6 and XHP 0.5/4, which puts the threshold near 0.3 V, and XHD is 2/1 to keep
the delay. wait now reaches 0.42 V at the end of the ramp at fs 0.57 V 0 C (extracted), and the hold
lets go at 19 us there.

## F24. Hold devices broke DRC and LVS in the drawn CMFB

**Seen.** The first drawing of the hold failed LVS (release merged with vss) and DRC (met1.2 and
nwell.1, `signoff run signoff/gyrator.toml`).

**Cause.** The contact routine placed its mcons over the last micron of a strip, which on a 0.42 um
finger ran past the diffusion into the ring tap. A gate at L = 0.5 leaves 0.105 um between its
met1 and the source and drain stripes, and a well holding only 0.42 um fingers is 0.78 um wide.

**Fix.** The mcons stay within the strip's own licons, XHS is drawn at L = 0.6 and XHN at 0.6, and no
hold pfet is narrower than 0.5 um. The drawn gyrator passes DRC, LVS, PEX and its row, and the
wells_merged fault is caught.

## F25. The start-up hold never let go at fs 0.63 V 70 C

**Seen.** With the hold and the 150 um loads, the crossing fs 0.63 V 70 C cap low had node x
23.6 mV from vcm at code 0 in the function bench (make crossings, extracted gyrator). A probe of
the same run showed wait at 0.53 V and release at 0 V in all three CMFBs from 10 to 100 us, so
the trims were held for good. The cutoff at code 0 there rose from 0.875 MHz before the hold to
0.958 MHz (cutoff bench, same crossing).

**Cause.** XHR, the 0.5/4 pfet that resets wait while vcm is absent, still has 0.2 V of Vsg once
vcm is there. With fast pfets at 70 C and 0.63 V it leaks 12.2 nA, against 9.5 nA through XHD
with t at 0.31 V (single-device operating points at that crossing). The hold had not been run at
that crossing before.

**Fix.** A longer XHR alone (0.5/16, 2.5 nA there) let go at fs 0.63 V 70 C, but at sf 0.57 V 0 C
cap high with vcm arriving last XHD then beat the reset while vcm was absent, and node x was
6.0 and 8.3 mV off in orders 132 and 231 (powerup bench, schematic gyrator). XHV, an nfet gated by
vcm, now sits in series with XHD, so the drain stops while vcm is absent and XHR only has to beat
leakage. XHR is 0.5/16. In the drawing XHV's gate route crossed the reference pfets' vcn stripes
(LVS: vcm shorted to vcn1, vcnx and vcn3), so vcm became a shared net of the CMFB block with a bus
on each side of the rows.

## F26. The hold's pfet switch could not hold h at sf 0.57 V 0 C

**Seen.** Power-up in every order at the crossings (`make powerup`, extracted gyrator, code 0)
missed the 5 mV node CM limit at two of them: 7.25 mV at sf 0.57 V 0 C cap high with vcm last
(order 231), 6.07 mV there in order 132, and 5.64 mV at ss 0.63 V 0 C with iref last (order 123).
Every locked corner held (3.33 mV at worst, ss_cold). A probe of a scratch copy of the sf run
(schematic gyrator) showed h 150 to 190 mV below t while vcm was absent and still 50 mV below it
at release, and release 20 to 25 us after vcm.

**Cause.** t sits near 0.3 V, so XHS, a pfet with its gate at vss, has only about 0.3 V of
Vsg and passes a few nA, while the trim's own currents on h are tens of nA. Making XHS four times
wider moved h by only 40 mV. The drain XHD (2/1) carried a few nA at code 0 in the cold corners,
so the release came late as well.

**Fix.** XHSN, an nfet 10/0.6 with its gate on wait, now sits beside XHS, so the switch conducts
with either gate, and the stack is four times wider (XHV 16/0.6, XHD 8/1). On the scratch runs
every node was within 1.4 mV of vcm 40 us after the last arrival in the three missed cases and
at fs 0.57 V 0 C and fs 0.63 V 70 C (*Recorded runs outside CI*, Trim start-up hold at the cold
crossings). The crossings and the power-up runs were then made again on the drawn design.

## F27. The DAC's fixed offset was 14 units against the specification's 16

**Seen.** cells/dac.spice had 14 fixed units (XF0 to XF13). On the bias and DAC alone at the
locked corners the code 0 current was 14.1 to 14.3 times the step from code 0 to 1, the first step
7.0% of the current and the span 5.4, against the specification's 16 units, 1/16 and about 4.9. No
row held the offset, so no CI run could see it.

**Cause.** Attempt 2 of R3-1 (F14) cut the offset to 14 together with the 240/1 replica, to hold
fc_lo under 1.0 MHz at fs 0.63 V 70 C cap low and fc_hi over 2.0 MHz at sf 0.57 V 0 C cap high.
Those crossings are not bound by the specification, and the replica alone now holds both.

**Fix.** 16 fixed units in cells/gen_dac.py, held by the project row dac_offset (15.5 to 16.5
units, dac bench): 16.17 to 16.33 at the locked corners. The whole filter with the extracted
gyrator then gives fc_lo 0.952 MHz at fs 0.63 V 70 C cap low and fc_hi 2.183 MHz at sf 0.57 V 0 C
cap high (make crossings), and the largest step falls from 6.27 to 5.47% (cutoff bench). The
costs are small but real: the iref range over which the code range holds narrows from 0.90 to
1.15 uA to 0.90 to 1.05 uA (make irefrange), vbp at code 63 falls by 1.3 mV at ss_cold and at sf
0.57 V 0 C cap high (81 and 37 mV, pending dac_headroom), and node 1's vcn margin at fs 0.57 V 0 C
cap high, code 63, falls from 22.9 to 22.0 mV against its 20 mV target.

The first crossing run found the row missed at fs 0.63 V 70 C cap low (15.28 units). Part of that
was the bench. It took the replica's current from the DAC's supply, which also feeds the bit
inverters, and an off 0.42/1 inverter pfet leaks about 8 nA there against a 126 nA unit. The dac
bench now repeats each code with iref off and takes that current away, which a scratch copy with a
0 V probe in series with the replica confirmed within 1 nA. The rest is the DAC's own: the off
bits' pass pfets leak from vbn, so bit 0 turning on raises every unit by 0.24%, and the row stays
missed there at 15.59. At sf 0.57 V 0 C cap high it reads 16.56, because the units lose current as
vbp falls from 108 mV. A scratch run at fs 0.57 V 70 C, outside the crossings, reads 14.09 for
the same leak (F28). All three stand in signoff/pending (dac_offset_crossings). The gyrator bench's
reference current moved from 5.43 to 5.66 uA, the nominal code-32 current with 16 fixed units.

## F28. The cutoff falls at three carries at fs 0.57 V 70 C

**Seen.** The cutoff bench at fs 0.57 V 70 C, with res and cap low and with them high, prints
monotonic = 0. The cutoff falls by up to 0.55% at 31 to 32, 0.99% at 47 to 48 and 0.20% at 55 to
56 (scratch configuration, extracted gyrator). The datasheet had said that the cutoff rises with
every code, and the recorded crossings hold no fs corner at 0.57 V and 70 C.

**Cause.** With a bit off, its pass pfet (L = 0.35, gate at vdd, source at vbn, well at vcm) leaks
from vbn to the bit's pull-down and takes part of iref from the bias diode. The fs pfet is fast and
leaks most at 70 C, and at 0.57 V its gate at vdd is only 0.20 V above vbn, against 0.26 V at
0.63 V, where the cutoff still rises with every code. At code 32 the five low bits off
leak more than bit 5 alone at code 31, so vbn falls by 1.21 mV and every unit loses about 3%,
more than the carry's 2.1%.

**Fix.** None in the circuit yet. The datasheet and doc/dac.md bound the monotonic claim to the
corners and crossings that were run and name the three carries, and signoff/pending holds
cutoff_monotonic. A pass pfet that leaks less with its gate at vdd (longer, or with its well at
vdd) would cut the leak at the cost of the switch's speed at ss 0 C (DR-12). That was not tried.
