# Bias and DAC

The bias and the DAC set vbp, the gate bias of every core and CMFB, from iref and the six code
pins. The bias is an nfet diode on iref. The DAC copies it into fixed and switched units that
sink the current of a diode-connected replica pfet, and the replica's gate is vbp. They are in
cells/bias.spice and cells/dac.spice. cells/dac.spice is typed out by cells/gen_dac.py, so
edit the script and run `make dac` rather than editing the netlist. benches/dac.spice is the
testbench.

| port | cell | function |
|---|---|---|
| iref | bias | reference current, 1.0 uA sunk by the IP |
| vbn | bias, dac | unit gate bias, the diode's gate and drain |
| d5..d0 | dac | cutoff code, d5 the MSB |
| vbp | dac | replica gate and drain, to every core and CMFB |
| vcm | dac | wells of the replica and the pass pfets |
| vdd, vss | bias, dac | supply (the bias leaves vdd unused) |

## Bias

iref flows into an nfet diode of 16 nfet_01v8_lvt, w=3 l=2, each its own instance. Its drains
(the iref pin) and gates (vbn) are joined by a kit metal-1 resistor so that both port names
survive LVS. There is no loop, so there is no start-up circuit.

## Units and their ratio

The DAC has 79 units, each of two instances of the bias diode's device (12 um^2 a unit). The 16
fixed units have their gates on vbn, and bit b's 2^b units share the gate net gb. Every drain is
on vbp and every source on vss.

A unit copies iref x 2/16 by device count alone. In circuit the units run at Vds = vbp (0.24 to
0.33 V at tt, dac bench) while the diode runs at 0.38 V, and DIBL takes a few percent. A switched
unit carries 119.5 nA at tt, (i_code63 - i_code0)/63 from the table below, close to the iref/8.5
of the budget. In the first cut, counting 17 diode devices (2/17) gave 1.83 and 8.79 uA at codes
0 and 63, and 16 gave 1.94 and 9.32 uA.

The unit device is nfet_01v8_lvt with W/L = 1.5 and L = 2, in weak inversion at 60 nA a device.
Its current is within 5% of saturation from Vds = 0.14 V (the weak-inversion bound is about 4 Ut).
It puts vbn at 0.38 V (0.42 V at ss 0 C).

- nfet_01v8 would need vbn of about 0.55 V at ss 0 C, which leaves the iref source 20 to 30 mV.
- L = 2 is chosen for DIBL, because vbp moves 0.09 V over the codes. From Vds = 0.1 to 0.3 V the
  current rises 7.5%, against 11% at L = 1.
- 12 um^2 a unit gives a unit sigma of 4.05% (scratch Monte Carlo, tt_mm, 120 units). 4 um^2
  gives 6.8%, which breaks DR-7's 6% bound at the carries.

## Replica

The replica is pfet_01v8_lvt 240/1 in 16 fingers, diode-connected, with its source at vdd and its
well at vcm like the cores. It is 1.6 times one gm_core side's width at the pair's L, so each core
side carries 0.62 of the DAC current. L = 1 at the pair's gate area lowers Vsg and gives the units
about 50 mV more vbp at sf 0.57 V 0 C (R3-1). The ratio of 1.6 rather than 1.5 lowers the whole fc
law by 4% to keep fc_lo under 1.0 MHz at fs 0.63 V 70 C. There vbp reaches 0.569 V at code 0 (dac
bench at that crossing), and the replica's Vsd (its own Vsg) is only about 2 Ut.

The fixed units are the specification's 16, so code 0 carries 16 steps and the span is 79/16,
4.8 in circuit at tt. The first cut had a replica of 150/1.5 (1.5 times a side of 100/1.5), which
design review R3-1 moved (*Recorded runs outside CI*, DAC headroom).

## Switches

Each bit has an inverter (db = not d), then a pass pfet from vbn and a pull-down nfet, both gated
by db. Together they form an inverter whose upper rail is vbn, so g is vbn when d is high and vss
when it is low. There is no switch in the current path. Every switch device is lvt (DR-9).

- **Pass pfet, not a TG.** With its gate at vdd, the nfet half of a TG has only vdd - vbn
  (0.15 V at ss 0 C) and conducts 1e-5 of the pfet half there (under 1/60 at ff 70 C), so it
  would add only leakage and is left out.
- **Pass pfet size.** Its Vsg is only vbn (0.42 V at ss 0 C). L = 0.35, the minimum, conducts 5 to
  6 times more than L = 0.5 there. The n-well at vcm, 0.2 V less reverse bias, doubles that again
  (9 uS for W = 8 at ss 0 C). Together they give 15 times the conductance of L = 0.5 with the well
  at vdd. vbn forward-biases the well by 0.06 V at most (ss 0 C) and reverse-biases it elsewhere.
- **Inverter pfet.** L = 1, because at L = 0.5 an lvt pfet leaks 19 nA/um at ff 70 C with its gate
  at vdd, and the DAC's supply would carry that as a code-dependent error. At L = 1 it leaks
  2 nA/um and gives 70 nA/um at ss 0 C. The cell gives each bit's rise time of db beside the
  device. The inverter nfet is minimum size and pulls db down in nanoseconds.
- **Pull-down.** 1/8 um a unit gate empties the gate net in under 0.1 us at tt and 0.3 us at
  ss 0 C. Off, it leaks at most 50 pA (W = 4, ff 70 C) from vbn, 5e-5 of iref.
- **Scaling.** The pass pfet, the pull-down and the inverter's pfet scale with the bit's gate net
  (2 x 2^b unit gates), the pass pfet at 0.25 um a unit gate.

| bit | units | pass pfet W, L = 0.35 | pull-down W, L = 0.5 | inverter pfet W, L = 1 | inverter nfet |
|---|---|---|---|---|---|
| 5 | 32 | 16 | 4 | 3.36 | 0.42/0.5 |
| 4 | 16 | 8 | 2 | 1.68 | 0.42/0.5 |
| 3 | 8 | 4 | 1 | 0.84 | 0.42/0.5 |
| 2 | 4 | 2 | 0.5 | 0.42 | 0.42/0.5 |
| 1 | 2 | 1 | 0.42 | 0.42 | 0.42/0.5 |
| 0 | 1 | 0.5 | 0.42 | 0.42 | 0.42/0.5 |

Widths are in um.

## Estimated wire loads

Until the DAC is drawn, each net carries about 4 um of route a device on the net plus a 20 um
stub at 0.1 fF/um, and at least 5 fF. vcm carries 50 fF for the replica's n-well (16 fingers of
15 um, about 330 um^2 at 0.1 fF/um^2 plus its edge) and the pass pfets' well.

| net | estimate |
|---|---|
| vbp | 66 fF |
| vbn | 20 fF |
| vcm | 50 fF |
| g5, g4, g3, g2 | 29, 16, 10, 6 fF |
| g1, g0, every db and d | 5 fF |

## Testbench figures

The dac testbench instantiates bias and dac by name and drives the code pins through 1 kOhm from
static sources. The DAC has its own vdd source. Each code is run with iref on and again with iref
off, and the replica's current is the difference of that supply's current less what the wells pass
to vcm. With iref off the units carry nothing, and what is left is the bit inverters' leakage, up to
8 nA for an off 0.42/1 pfet at fs 0.63 V 70 C against a 126 nA unit. A scratch copy with a 0 V
probe in series with the replica agreed within 1 nA at that crossing.

The table below comes from `signoff sim signoff/towchannelfilter.toml dac --corner C` at the three
locked corners, on the DAC as built (16 fixed units, the 240/1 replica). Currents are in uA and
voltages in V. offset_units is the code 0 current over the step from code 0 to 1, which the
project row dac_offset holds between 15.5 and 16.5 at every corner.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| i_code0_ua | 1.9709 | 1.8410 | 2.0911 |
| i_code1_ua | 2.0923 | 1.9538 | 2.2204 |
| i_code2_ua | 2.2136 | 2.0663 | 2.3495 |
| i_code3_ua | 2.3348 | 2.1787 | 2.4786 |
| i_code4_ua | 2.4560 | 2.2910 | 2.6077 |
| i_code7_ua | 2.8188 | 2.6267 | 2.9944 |
| i_code8_ua | 2.9395 | 2.7383 | 3.1224 |
| i_code15_ua | 3.7827 | 3.5153 | 4.0219 |
| i_code16_ua | 3.9028 | 3.6257 | 4.1484 |
| i_code31_ua | 5.6987 | 5.2641 | 6.0663 |
| i_code32_ua | 5.8179 | 5.3721 | 6.1913 |
| i_code63_ua | 9.4978 | 8.6350 | 10.1279 |
| offset_units | 16.23 | 16.33 | 16.17 |
| step_max_pct | 6.16 | 6.12 | 6.18 |
| step_min_pct | 2.09 | 2.05 | 2.06 |
| vbp_code0_v | 0.327 | 0.161 | 0.519 |
| vbp_code63_v | 0.242 | 0.081 | 0.431 |
| vbn_v (iref pin) | 0.381 | 0.425 | 0.325 |

The steps are taken between adjacent codes among those printed (0-1, 1-2, 2-3, 3-4, 7-8, 15-16
and 31-32).

- **Monotonic** among the printed codes at the three locked corners and the nine crossings
  (step_min_pct above zero, `make crossings`). The largest step is always 0 to 1, 1/16 nominal. At
  fs 0.57 V 70 C it is not: the replica current falls by 0.69% from code 31 to 32 (dac bench on a
  scratch configuration), because an off bit's pass pfet leaks from vbn to its pull-down there.
- **All 64 codes** are monotonic at the three locked corners and the nine crossings, as the cutoff
  bench shows on the whole filter (step_pct and its monotonic flag). At fs 0.57 V 70 C, with res
  and cap low and with them high, the cutoff falls at the carries 31 to 32, 47 to 48 and 55 to 56
  (*Recorded runs outside CI*, Cutoff at fs 0.57 V 70 C). The first cut's scratch sweep of the DAC
  alone gave a smallest step of 0.79 to 1.28% at 62 to 63, and it was not repeated for the DAC as
  built.
- **Mismatch.** The row cutoff_step_mismatch covers the DAC's units on the whole filter (10 samples
  at each locked corner, 5.92% worst at ss_cold, `signoff sim` cutoff, extracted gyrator). The first
  cut's `--samples 10` on this bench gave step_max_pct 6.11 to 6.66, and it was not repeated.
- **Headroom at ss_cold.** vbp is 0.161 V at code 0 and 81 mV at code 63. The units leave
  saturation near the top codes, so code 63 gives 8.64 uA against 9.50 at tt (a span of 4.69
  against 4.82). That is the weak-inversion bound 1 - exp(-Vds/Ut). No unit device does better.
  Only a wider replica (vbp up by nUt ln(ratio)) would, at the cost of the ratio to the core.
- **Compliance.** vbn, the iref pin, leaves the iref source 0.145 V at ss_cold (0.57 V supply).
- **Power.** DAC plus replica draw the replica current, 1.97 to 9.50 uA at tt, and the bias draws
  iref itself.
- **Log warning.** ngspice warns that the kit's metal-1 resistor model has a parameter (tref) that
  it ignores. The warning comes from the kit's model line, and there is no other warning.

## Code-change settling (DR-12)

This is a scratch transient, not committed, and it predates R3-1's changes. It has bias and dac,
with vbp loaded by 16 core-side pfets (w=150 l=1.5) and three CMFBs' pfets, drains at vcm, and no
decoupling MIM. Code pins go through 1 kOhm with 1 ns edges. Times are in us from the edge.

| step | corner | g5 within 5% | vbn within 1 mV | lowest vbn (V) | vbp within 1 mV |
|---|---|---|---|---|---|
| 31 to 32 | tt | 0.54 | 0.95 | 0.289 | 1.30 |
| 0 to 63 | tt | 1.01 | 1.66 | 0.252 | 1.89 |
| 32 to 0 | tt | 0.06 | under 0.02 | 0.381 | 1.19 |
| 31 to 32 | ss_cold | 0.88 | 1.57 | 0.385 | 1.94 |
| 0 to 63 | ss_cold | 1.39 | 2.47 | 0.360 | 2.67 |
| 63 to 0 | ss_cold | 0.27 | 0.35 | 0.425 | 1.36 |
| 31 to 32 | ff_hot | 0.50 | 0.89 | 0.189 | 1.25 |
| 0 to 63 | ff_hot | 0.96 | 1.58 | 0.144 | 1.81 |

Turning a bit off takes 0.3 us or less. Turning a bit on is limited by charge. Bit 5's gates take
0.45 pC from vbn (tt, measured), and only iref (1 uA) can supply it, so the gate net needs about
0.5 us whatever the switch. Meanwhile vbn sags by 90 mV at tt on 31 to 32 and by 130 mV on 0 to
63, and every unit that is on dips in current while that lasts. At ss_cold the pass pfet
(Vsg = vbn) is the limit instead.

Earlier switches were slower. On 31 to 32 a 1 um TG took 4.1 us at tt, and a W = 8 TG (L = 0.5,
well at vdd) took 1.6 us at tt and 7.8 us at ss_cold. The pass pfet above takes 0.54 and 0.88 us.

vbp takes about 1.2 us to come within 1 mV even when bits turn off. That is vbp's own time
constant, the replica's gm against the cores' gate capacitance, and the MIM that tcf_core adds
will lengthen it. "Well under 1 us" therefore holds at tt and ff_hot for a one-bit carry, but not
for 0 to 63, nor at ss_cold.

Two options were not taken. You could mirror iref up k times into a k-times larger diode, which
costs 2k uA and makes the charge k times faster. Smaller units would lower the charge with their
area, but mismatch would rise (DR-7).

## Not done

- The DAC is not drawn.
- The DR-12 transient and the 64-code sweep are scratch decks. They need make targets to become
  recorded runs.
