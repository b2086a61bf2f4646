# Kit check (design review DR-9)

The kit check decides which SKY130 devices the filter can use at 0.6 V, and at what bias. It
takes single-device operating points (and one 1 MHz AC point) of the kit's own models, one device
of each kind at its planned size and bias, with no circuit around it, no layout and no mismatch.
It uses ngspice-45 and the SKY130A combined library (sky130.lib.spice, sections tt, ss and ff).
Its figures answer DR-9's questions and are not figures of the filter. The cells as built use
other sizes (*Design centre as built*).

## Running it

Run `make kitcheck` (outside CI, about 12 s). It calls benches/kitcheck.sh, which runs one corner
at a time in /tmp/kitcheck_work:

```
ngspice -D ngbehavior=hsa -D ng_nomodcheck -b benches/kitcheck_corner_ss.spice benches/kitcheck.spice
ngspice -D ngbehavior=hsa -D ng_nomodcheck -b benches/kitcheck_corner_ff.spice benches/kitcheck.spice
ngspice -D ngbehavior=hsa -D ng_nomodcheck -b /tmp/kitcheck_work/kitcheck_corner_tt.spice benches/kitcheck.spice
```

The corner header goes first and holds the .lib section, .param vdd and .temp.
benches/kitcheck.spice holds everything else, so it is not a deck on its own. The script writes the
three-line tt header itself, sets ngbehavior=hsa as the kit's own spinit does, and fails on any
ngspice error, failed measure, failed operating point or missing value.

| corner | process | vdd | temperature |
|---|---|---|---|
| ss_cold | ss | 0.57 V | 0 C |
| ff_hot | ff | 0.63 V | 70 C |
| tt (reference) | tt | 0.60 V | 27 C |

The .lib sections carry nominal res and cap, which does not matter for single devices. vcm is
vdd - 0.2 V throughout. One DAC unit is 75 nA (iref/13.33) at every corner. Every MOS has
ad = as = 0.29 W and pd = ps = 2 (W + 0.29) (um). The kit has no n-well-to-substrate diode, so the
well capacitance below is gate-to-bulk plus the source and drain junctions only.

The deck prints `name = number` lines in V, A, S, F and /V (gm/I), or as plain ratios. The tables
give each printed name in brackets.

## DAC replica and its headroom

The replica is pfet_01v8_lvt 100/1.5, diode-connected, with its well at vcm.

| figure | ss_cold | ff_hot | tt |
|---|---|---|---|
| Vsg at 16 units, 1.20 uA [rep16_vsg] | 461.1 mV | 156.4 mV | 323.1 mV |
| vbp at 16 units [rep16_vbp] | 108.9 mV | 473.6 mV | 276.9 mV |
| Vsg at 79 units, 5.925 uA [rep79_vsg] | 546.4 mV | 251.4 mV | 412.6 mV |
| vbp at 79 units [rep79_vbp] | **23.6 mV** | 378.6 mV | 187.4 mV |
| vbp - 0.1 V at 79 units [rep79_vbp_minus_0p1] | **-76.4 mV** | +278.6 mV | +87.4 mV |
| units at which vbp falls to 0.1 V [rep_units_at_vbp_0p1] | 19.1 (code 3) | 1422 | 282 |
| W at L = 1.5 um for vbp = 0.1 V at 79 units, scaled [rep_w_for_vbp_0p1_79u] | 414 um | 5.6 um | 28 um |

vbp is below the planned 0.1 V at ss_cold for every code above 3, and at code 63 it is 24 mV.

## Core pfet

The core pfet is pfet_01v8_lvt 100/1.5 with its drain at vcm, its gate at the replica's vbp and its
well at vcm.

| figure | ss_cold | ff_hot | tt |
|---|---|---|---|
| Ut = kT/q [ut] | 23.54 mV | 29.57 mV | 25.86 mV |
| current at 16 units [core16_id] | 1.090 uA | 1.232 uA | 1.144 uA |
| core / replica current, 16 units [core16_id_over_replica] | 0.908 | 1.027 | 0.954 |
| body gm at 16 units (G per side, code 0) [core16_gmb] | 6.92 uS | 6.85 uS | 6.89 uS |
| body gm/I at 16 units [core16_gmb_over_id] | 6.35 /V | 5.56 /V | 6.02 /V |
| gate gm/I at 16 units [core16_gm_over_id] | 19.9 /V | 17.5 /V | 18.9 /V |
| body gm x ro at 16 units [core16_gmb_ro] | 12.4 | 11.5 | 12.1 |
| n = 1 + gmbs/gm at 16 units [core16_n] | 1.320 | 1.317 | 1.318 |
| (n-1)/(n Ut) at 16 units [core16_wi_gmb_over_id] | 10.29 /V | 8.14 /V | 9.33 /V |
| current at 79 units [core79_id] | 5.395 uA | 5.803 uA | 5.574 uA |
| core / replica current, 79 units [core79_id_over_replica] | 0.911 | 0.979 | 0.941 |
| body gm at 79 units (G per side, code 63) [core79_gmb] | 29.2 uS | 26.3 uS | 27.9 uS |
| body gm/I at 79 units [core79_gmb_over_id] | 5.42 /V | 4.54 /V | 5.01 /V |
| same, from a +-0.5 mV well step [core79_gmb_over_id_step] | 5.42 /V | 4.53 /V | 5.01 /V |
| gate gm/I at 79 units [core79_gm_over_id] | 17.5 /V | 14.8 /V | 16.2 /V |
| body gm x ro at 79 units [core79_gmb_ro] | 11.4 | 8.74 | 10.3 |
| n = 1 + gmbs/gm at 79 units [core79_n] | 1.311 | 1.306 | 1.309 |
| (n-1)/(n Ut) at 79 units [core79_wi_gmb_over_id] | 10.07 /V | 7.92 /V | 9.12 /V |
| body gm/I at 10 nA (drain at vcm, gate servoed) [core10n_gmb_over_id] | 9.37 /V | 7.93 /V | 8.74 /V |
| gate gm/I at 10 nA [core10n_gm_over_id] | 26.8 /V | 21.9 /V | 24.7 /V |
| n = 1 + gmbs/gm at 10 nA [core10n_n] | 1.349 | 1.362 | 1.354 |
| subthreshold slope factor 1/(Ut gm/I) at 10 nA [core10n_slope_n] | 1.583 | 1.545 | 1.565 |
| (n-1)/(n Ut) at 10 nA [core10n_wi_gmb_over_id] | 10.99 /V | 8.99 /V | 10.10 /V |
| **79 units: measured / (n-1)/(n Ut) at the same bias** [core79_ratio_to_wi] | **0.538** | 0.573 | 0.550 |
| 79 units: measured / (n-1)/(n Ut) with n at 10 nA [core79_ratio_to_wi_n10n] | 0.493 | 0.504 | 0.496 |
| **79 units: measured / the 10 nA value** [core79_ratio_to_10n] | **0.579** | 0.572 | 0.573 |
| 16 units: measured / the 10 nA value [core16_ratio_to_10n] | 0.678 | 0.701 | 0.689 |
| body gm span, 79 over 16 units [core_gmb_span_79_over_16] | 4.23 | 3.84 | 4.06 |
| current a square where body gm/I is 90% of its 10 nA value [gmb_90pct_id_per_square] | 0.67 nA | 0.80 nA | 0.73 nA |
| the same for 80% [gmb_80pct_id_per_square] | 2.45 nA | 3.60 nA | 2.92 nA |
| body gm/I at 1 nA over its 10 nA value [gmb_ratio_1na_to_10n] | 1.111 | 1.107 | 1.108 |
| body gm/I at 10 pA over its 10 nA value [gmb_ratio_10pa_to_10n] | 1.261 | 1.273 | 1.264 |
| W at L = 1.5 um for 90% at 79 units, scaled [gmb_90pct_w_at_l1p5_79u] | 13.2 mm | 11.1 mm | 12.2 mm |
| its well capacitance, scaled from 100 um [gmb_90pct_well_cap_est] | 57 pF | 48 pF | 52 pF |
| one side's gain, gmb / (gds pfet + gds load), 16 units [core16_gmb_over_gds_with_load] | 6.97 | 6.89 | 7.00 |
| one side's gain, gmb / (gds pfet + gds load), 79 units [core79_gmb_over_gds_with_load] | 6.54 | 5.63 | 6.19 |
| well capacitance to AC ground, 1 MHz, 16 units [core16_well_cap] | 434 fF | 431 fF | 432 fF |
| well capacitance to AC ground, 1 MHz, 79 units [core79_well_cap] | 432 fF | 429 fF | 430 fF |
| well conductance, 1 MHz, 79 units [core79_well_g] | 0.15 nS | 4.55 nS | 0.23 nS |
| DC current into the well, 79 units [core79_well_dc_current] | -0.33 pA | -175 pA | -3.2 pA |

The "scaled" rows scale the simulated current density (or capacitance) by W at fixed L. They are
estimates from this run, not simulations of the wider device.

## nfet loads

Each load has its drain at vcm and its gate servoed to carry the current, so the gate voltage is
the vcn it needs. The margin is taken against vdd - 0.1 V.

| figure | ss_cold | ff_hot | tt |
|---|---|---|---|
| vdd - 0.1 V [vcn_max] | 470 mV | 530 mV | 500 mV |
| nfet_01v8_lvt 60/1, 79 units 5.925 uA: vcn [load_lvt60x1_i79_vcn] | 474.3 mV | 379.7 mV | 432.6 mV |
| its margin below vdd - 0.1 V [load_lvt60x1_i79_margin] | **-4.3 mV** | +150.3 mV | +67.4 mV |
| nfet_01v8_lvt 60/1 at the core's own 79-unit current: vcn [load_lvt60x1_core79_vcn] | 470.6 mV | 378.7 mV | 430.1 mV |
| its margin [load_lvt60x1_core79_margin] | -0.6 mV | +151.3 mV | +69.9 mV |
| nfet_01v8_lvt 60/1, 43 units 3.225 uA: vcn [load_lvt60x1_i43_vcn] | 451.0 mV | 352.1 mV | 407.7 mV |
| its margin [load_lvt60x1_i43_margin] | +19.0 mV | +177.9 mV | +92.3 mV |
| nfet_01v8_lvt 60/1 gm x ro, 79 units [load_lvt60x1_i79_gm_ro] | 73.0 | 75.6 | 74.7 |
| nfet_01v8_lvt 60/1 gm x ro, 43 units [load_lvt60x1_i43_gm_ro] | 71.4 | 73.4 | 72.7 |
| nfet_01v8_lvt 60/1 gate capacitance, 1 MHz, drain held, 79 units [load_lvt60x1_i79_gate_cap] | 288 fF | 281 fF | 284 fF |
| nfet_01v8 60/1, 79 units: vcn [load_n60x1_i79_vcn] | 577.3 mV | 491.5 mV | 540.4 mV |
| its margin [load_n60x1_i79_margin] | **-107.3 mV** | +38.5 mV | **-40.4 mV** |
| nfet_01v8 60/1, 43 units: vcn [load_n60x1_i43_vcn] | 552.9 mV | 462.1 mV | 514.1 mV |
| its margin [load_n60x1_i43_margin] | **-82.9 mV** | +67.9 mV | **-14.1 mV** |
| nfet_01v8 200/0.5, 79 units: vcn [load_n200x0p5_i79_vcn] | 531.8 mV | 429.3 mV | 488.4 mV |
| its margin [load_n200x0p5_i79_margin] | **-61.8 mV** | +100.7 mV | +11.6 mV |
| nfet_01v8 200/0.5, 43 units: vcn [load_n200x0p5_i43_vcn] | 508.9 mV | 401.1 mV | 463.5 mV |
| its margin [load_n200x0p5_i43_margin] | **-38.9 mV** | +128.9 mV | +36.5 mV |

Two checks are printed beside these. The servo's drain error is vcn/1e5 (under 5 uV)
[load_lvt60x1_i79_servo_err], and the gate-capacitance copy carries 5.925 uA
[load_lvt60x1_cgate_copy_id].

## pfet_01v8

pfet_01v8 10/0.5 has its gate at vss (Vsg = vdd), its source at vdd and its well and drain at vcm.

| figure | ss_cold | ff_hot | tt |
|---|---|---|---|
| current [pfet01v8_10x0p5_id] | 0.207 nA | 101 nA | 4.76 nA |
| per square [pfet01v8_id_per_square] | **10.3 pA** | 5.05 nA | 238 pA |

## Conclusions, one for each DR-9 question

- **Input pair, replica and CMFB pfets are pfet_01v8_lvt, because pfet_01v8 cannot carry the
  current.** With its gate at vss, pfet_01v8 carries 10.3 pA a square at ss_cold, so 5.925 uA
  would need W/L of about 5.7e5 and leave no room for the DAC. DR-9 quoted 0.8 nA at tt and
  0.5 nA at ss 0 C for 10/0.5. This run gives 4.8 nA at tt and 0.21 nA at ss_cold, 0.57 V, and
  the conclusion is the same.
- **pfet_01v8_lvt at 100/1.5 does not give the DAC its headroom at ss_cold.** vbp is 109 mV at
  code 0 but 24 mV at code 63, and below 0.1 V above code 3. Holding 0.1 V at code 63 would take a
  core and replica width of about 414 um at L = 1.5 um (scaled), about 4x the well capacitance.
- **Body gm/I at the top code is 54% of (n-1)/(n Ut) at ss_cold (58% of its 10 nA value), against
  the planned 90%, and no practical W/L at this current reaches it.** At W/L = 67 the 79-unit
  current is 81 nA a square, which is moderate inversion (gate gm/I 17.5 /V against 26.8 /V at
  10 nA). The kit's body gm/I stays within 10% of its 10 nA value only below 0.67 nA a square, so
  90% would take W of about 13 mm at L = 1.5 um and about 57 pF of well per input. The
  weak-inversion formula also flatters the kit. Its subthreshold slope factor (1.58) is larger
  than 1 + gmbs/gm (1.35), so even at 10 nA body gm/I is only 85% of (n-1)/(n Ut). There is no
  low-current plateau either. Body gm/I is 11% higher at 1 nA and 26% higher at 10 pA than at
  10 nA, so "the low-current asymptote" is a reference point (10 nA), not a limit.
- **Loads are nfet_01v8_lvt 60/1, because nfet_01v8 needs a gate above vdd - 0.1 V.** At ss_cold
  nfet_01v8 needs vcn = 577 mV at 60/1 (above vdd) and 532 mV at 200/0.5 for code 63, and at 60/1
  it fails at tt as well. nfet_01v8_lvt 60/1 needs 474 mV for 5.925 uA, which is 4 mV over the
  470 mV line at code 63, ss_cold (0.6 mV over at the core's own 5.40 uA), and 19 mV under it at
  43 units. Its gm x ro is about 73 and its gate about 288 fF.
- **Each input well is about 430 fF** (gate-to-bulk plus junctions, not the n-well to substrate),
  nearly constant with code and corner. Its real part (0.15 to 4.6 nS) is over 1000x below G.

## What else this run shows

- The core side carries 0.91 of the replica's current at ss_cold (its Vsd is 0.2 V against the
  replica's 0.55 V) and 0.98 to 1.03 at ff_hot. The replica is therefore not 1:1, and the error
  moves with the corner.
- The body gm span from code 0 to 63 is 4.23x at ss_cold and 3.84x at ff_hot, not the plan's
  4.94 x 0.91 = 4.5x. G per side is 6.9 uS at code 0 and 26 to 29 uS at code 63 (plan 8.5 and 38).
- One core side's output gain, gmb / (gds of pfet and load), is 5.6 to 7.0, below the plan's 15.
  The pfet alone gives 8.7 to 12.4 at L = 1.5 um.
- ngspice warns that the kit's nfet_01v8 bin used at L = 1 um (ss) has a negative Eta0. The
  operating point converges.
