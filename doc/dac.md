# bias and dac

Cells: cells/bias.spice, cells/dac.spice (typed out by cells/gen_dac.py), bench benches/dac.spice.

## What it is

- **bias**: iref (1.0 uA, sunk by the IP) into an nfet diode of 16 nfet_01v8_lvt, w=3 l=2, each
  its own instance. Its drains (the iref pin) and gates (vbn) are joined by a kit metal-1 resistor
  so that both port names survive LVS. There is no loop, so there is no start-up circuit.
- **dac**: 77 units of two instances each of the same device (12 um^2 a unit). The 14 fixed
  units have their gates on vbn; bit b's 2^b units share the gate net gb. Every drain is on vbp
  and every source on vss. vbp comes from the diode-connected replica, pfet_01v8_lvt w=240 l=1 in
  16 fingers with its well at vcm: 1.6 times one gm_core side's width at its L, so each core side
  carries 0.62 of the DAC current. The first cut had 16 fixed units and a replica of 150/1.5
  (1.5 times a side of 100/1.5); design review R3-1 moved both (doc/records.md). The figures
  below that name 79 units or 150/1.5 are the first cut's.
- **Ratio**: a unit copies iref x 2/16 by device count alone. In circuit the units run at
  Vds = vbp (0.18 to 0.27 V at tt) while the diode runs at 0.38 V, and DIBL takes 3 to 6%. A unit
  therefore carries 118 to 121 nA, the iref/8.5 of the budget. Counting 17 diode devices
  (2/17) gave 1.83 and 8.79 uA at codes 0 and 63; 16 gives 1.94 and 9.32 uA.
- **Unit device**: nfet_01v8_lvt, W/L = 1.5, L = 2, in weak inversion. Its current is within 5%
  of saturation from Vds = 0.14 V. It puts vbn at 0.38 V (0.42 V at ss 0 C).
  - nfet_01v8 would need about 0.55 V at ss 0 C, which leaves the iref source 20 to 30 mV.
  - 12 um^2 a unit gives a unit sigma of 4.05%: scratch Monte Carlo, tt_mm, 120 units.
    4 um^2 gives 6.8%, which breaks DR-7's 6% bound at the carries.
- **Switches**: each bit has an inverter (db = not d), then a pass pfet from vbn and a pull-down
  nfet, both gated by db. Every switch device is lvt (DR-9).
  - **Pass pfet, not a TG**: with its gate at vdd, the nfet half of a TG has only vdd - vbn
    (0.15 V at ss 0 C) and conducts 1e-5 of the pfet half there, so it is left out.
  - **Pass pfet size**: L = 0.35 and its n-well at vcm. Both are needed, because its Vsg is only
    vbn: together they give 15x the conductance of L = 0.5 with the well at vdd.
  - **Scaling**: the pass pfet, the pull-down and the inverter's pfet scale with the bit's gate
    net.
  - **Inverter pfet**: L = 1, because at L = 0.5 an lvt pfet leaks 19 nA/um at ff 70 C, and the
    DAC's supply would carry that as a code-dependent error.

## Bench figures (schematic)

`signoff sim signoff/towchannelfilter.toml dac --corner tt`, with the same run at `--corner
ss_cold` and `--corner ff_hot`. Currents are in uA and voltages in V. The current is the replica's:
the dac's vdd current less what the replica's well passes to vcm. Inverter leakage adds at most
9 nA (0.1%) at ff 70 C, checked against a 0 V probe in series with the replica in a scratch copy.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| i_code0_ua | 1.9412 | 1.7935 | 2.0683 |
| i_code1_ua | 2.0607 | 1.9018 | 2.1967 |
| i_code2_ua | 2.1800 | 2.0096 | 2.3241 |
| i_code3_ua | 2.2992 | 2.1170 | 2.4523 |
| i_code4_ua | 2.4183 | 2.2239 | 2.5789 |
| i_code7_ua | 2.7750 | 2.5420 | 2.9619 |
| i_code8_ua | 2.8937 | 2.6471 | 3.0875 |
| i_code15_ua | 3.7222 | 3.3672 | 3.9770 |
| i_code16_ua | 3.8402 | 3.4677 | 4.0997 |
| i_code31_ua | 5.6028 | 4.8831 | 5.9940 |
| i_code32_ua | 5.7197 | 4.9705 | 6.1137 |
| i_code63_ua | 9.3229 | 7.1684 | 9.9953 |
| step_max_pct | 6.15 | 6.03 | 6.21 |
| step_min_pct | 2.09 | 1.79 | 2.00 |
| vbp_code0_v | 0.273 | 0.109 | 0.466 |
| vbp_code63_v | 0.184 | 0.036 | 0.371 |
| vbn_v (iref pin) | 0.381 | 0.425 | 0.325 |

- **Monotonic**: at every corner. The largest step is always 0 to 1, 1/16 nominal.
- **All 64 codes (scratch sweep)**: monotonic at all three corners. The smallest step is 62 to 63:
  1.26% at tt, 0.79% at ss_cold and 1.28% at ff_hot.
- **Mismatch**: `--samples 10` at tt gave step_max_pct 6.11 to 6.66 and step_min_pct 0.88 to
  2.56, so all ten samples are monotonic at the printed codes.
- **Headroom (ss_cold)**: vbp is 0.109 V at code 0 and 36 mV at code 63. The units leave
  saturation, so code 63 gives 7.17 uA against 9.3 (a span of 4.0 against 4.8 at tt). That is the
  weak-inversion bound 1 - exp(-Vds/Ut), 0.78 at 36 mV and 0 C. No unit device does better. Only a
  wider replica (vbp up by nUt ln(ratio)), at the cost of the 1:1 with the core, would.
- **Compliance**: vbn, the iref pin, leaves the iref source 0.145 V at ss_cold (0.57 V supply).
- **Power**: DAC plus replica is the replica current, 1.94 to 9.32 uA at tt; the bias is iref
  itself.
- **Log warning**: ngspice warns that the kit's metal-1 resistor model has a parameter (tref) it
  ignores. The warning comes from the kit's model line. There is no other warning.

## Code-change settling (DR-12)

This is a scratch transient, not committed. It has bias and dac, with vbp loaded by 16 core-side
pfets (w=150 l=1.5) and three CMFBs' pfets, drains at vcm, and no decoupling MIM. Code pins go
through 1 kOhm with 1 ns edges.

Times are in us, from the edge.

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

- **Turning a bit off** takes 0.3 us or less.
- **Turning a bit on** is limited by charge. Bit 5's gates take 0.45 pC from vbn (tt, measured),
  and only iref (1 uA) can supply it, so the gate net needs about 0.5 us whatever the switch.
  - Meanwhile vbn sags: by 90 mV at tt on 31 to 32, and by 130 mV on 0 to 63. Every on unit's
    current dips while that lasts.
  - At ss_cold the pass pfet (Vsg = vbn) is the limit instead.
- **Earlier switches**: on 31 to 32, a 1 um TG took 4.1 us at tt. A W = 8 TG (L = 0.5, well at
  vdd) took 1.6 us at tt and 7.8 us at ss_cold. The pass pfet above takes 0.54 and 0.88 us.
- **vbp**: about 1.2 us to within 1 mV even when bits turn off. That is vbp's own time constant,
  the replica's gm against the cores' gate capacitance, and the MIM that tcf_core adds will lengthen
  it.
- **Verdict**: "well under 1 us" holds at tt and ff_hot for a one-bit carry, but not for 0 to 63,
  nor at ss_cold.
- **Options, not taken**:
  - Mirror iref up k times into a k-times larger diode. This costs 2k uA and makes the charge k
    times faster.
  - Smaller units. The charge falls with the area, but mismatch rises (DR-7).

## Not done

- No layout.
- The DR-12 transient and the 64-code sweep are scratch decks; they need make targets to be
  recorded runs.
- There is no crossing-corner run.
