# Recorded runs outside CI

These runs stay out of CI. Each section gives the command that you run to repeat it, what it
printed, failures included, and whether the gyrator was its schematic or its extraction. Every run
used ngspice-45 and the SKY130A combined models.

## Kit check (DR-9): `make kitcheck`

The kit check runs single-device operating points. You find the full table in *Kit check*.

## vcm lagging vdd by 5 us (DR-11): `make vcmlag` (benches/vcmlag.spice)

vdd ramps from 0 in 10 us, and vcm and the inputs ramp 5 us later. The table gives the output and
node CM against vcm after the ramp, in mV. fwd_max is the largest vdd - vcm during the lag (the
source-to-well forward bias). The runs are `signoff sim signoff/towchannelfilter.toml vcmlag
--corner C` on the final design with the extracted gyrator (25 Dec 2026).

| corner | fwd_max (V) | output CM at 50 us | output CM at 80 us | node 1 at 80 us | node x at 80 us |
|---|---|---|---|---|---|
| tt | 0.400 | -0.63 | -0.63 | -0.65 | -0.63 |
| ss_cold | 0.385 | -0.09 | -0.09 | -0.09 | -0.09 |
| ff_hot | 0.415 | -0.98 | -0.98 | -0.99 | -0.98 |

The filter starts with the source-to-well junctions forward biased by up to 0.415 V for about
5 us, recovers to within 1.0 mV of vcm at every node, and no node latches. This bench has no
tone, because it drives the inputs at vcm. iref ramps with vdd here and in the function bench;
iref arriving late is run by the powerup bench (*Power-up in every order*).

## Code changes while running (DR-12): `make codestep` (benches/codestep.spice)

The code is 32 until 40 us, 0 until 70 us, then 63, with the code pins driven through 1 kOhm
with 1 ns edges and a 100 mVpp 200 kHz tone throughout. The table gives the output CM minus vcm,
in mV, from `signoff sim signoff/towchannelfilter.toml codestep --corner C` on the final design
with the extracted gyrator (25 Dec 2026).

| corner | before | step 32 to 0: peak / min | 10 us after | 25 us after | step 0 to 63: peak / min | 10 us after | 25 us after |
|---|---|---|---|---|---|---|---|
| tt | 0.18 | 19.86 / -2.91 | 1.11 | -0.56 | 20.07 / -21.12 | -0.62 | -0.50 |
| ss_cold | 0.85 | 13.21 / -2.62 | 1.21 | -0.03 | 15.82 / -13.27 | -0.05 | 0.17 |
| ff_hot | -0.31 | 24.02 / -3.13 | 0.46 | -1.05 | 19.25 / -25.14 | -0.90 | -0.86 |

Each step kicks the output CM by up to 25.1 mV (ff_hot, 0 to 63), and 10 us later it is within
1.3 mV of vcm at every corner, within 1.1 mV after 25 us. vbp's settling is in *vbp settling
after a code step* below.

## DAC headroom at sf 0.57 V, 0 C (R3-1)

These runs use `signoff sim` on a scratch copy of signoff/towchannelfilter.toml with two crossing
corners added: sf_057_0c_caphi (sf, 0.57 V, 0 C, res and cap high) and fs_063_70c_caplo (fs,
0.63 V, 70 C, res and cap low). Each is one bench at one corner, nominal (`--samples 0`) unless
noted, on the schematic, with the first cut's CMFB. The drawn cells' estimated wire and well
capacitors had already been moved to tcf_core, so node x lacks about 160 fF a side and every
cutoff here reads a few percent high, equally in each column.

The changes, each applied on top of the one before:

| run | change |
|---|---|
| baseline | pair 100/1.5, replica 150/1.5 (1.5 times a core side), CMFB sense 37.5/1.5 and reference 75/1.5, 16 fixed + 63 switched units |
| attempt 1 | pair 150/1, replica 225/1, CMFB sense 56.25/1 and reference 112.5/1: the same gate area at lower current density |
| attempt 2 | attempt 1 with the replica at 240/1 (1.6 times a core side) and 14 fixed units (span 5.5) |

Cutoff bench (MHz, step in %, attenuation at 3 fc in dB):

| corner | figure | baseline | attempt 1 | attempt 2 |
|---|---|---|---|---|
| sf_057_0c_caphi | fc_lo / fc_hi | 0.7150 / 1.5831 | 0.6736 / 2.3227 | 0.5693 / 2.2049 |
| fs_063_70c_caplo | fc_lo / fc_hi | 0.9814 / 3.4417 | 1.0944 / 3.6381 | 0.9661 / 3.3948 |
| ss_cold | fc_lo / fc_hi | 0.7913 / 2.7081 | 0.7128 / 2.8065 | 0.6015 / 2.6037 |
| ff_hot | fc_lo / fc_hi | 0.9006 / 3.2856 | 0.9069 / 3.3781 | 0.7744 / 3.1377 |
| worst of the four | step_pct | 5.437 | 5.367 | 6.063 |
| worst of the four | atten_3fc_db | 26.04 | 25.34 | 25.41 |

DAC bench at sf_057_0c_caphi:

| figure | baseline | attempt 1 | attempt 2 |
|---|---|---|---|
| replica current, code 0 / 63 (uA) | 1.694 / 4.046 | 1.815 / 7.203 | 1.597 / 7.257 |
| vbp, code 0 / 63 (mV) | 58.5 / 13.8 | 105.8 / 35.1 | 115.1 / 38.1 |

Attempt 1 met fc_hi at the crossing (2.32 MHz). It lost cutoff_low at fs 0.63 V 70 C cap low
(1.094 MHz) and was stopped there. Attempt 2 meets both. Its pair and replica are the design
now in cells/, while the fixed units are the specification's 16 (*Design failures*, F27).

Attempt 2 at the locked corners, against the baseline run the same way:

| bench, figure | corner | baseline | attempt 2 | limit |
|---|---|---|---|---|
| function, gain_db | tt | -2.067 | -3.161 | -4 to +1 |
| function, gain_db | ss_cold | -1.758 | -2.999 | -4 to +1 |
| function, gain_db | ff_hot | -2.463 | -3.395 | -4 to +1 |
| function, gain_db | sf_057_0c_caphi | -1.799 | -3.107 | -4 to +1 |
| function, gain_db | fs_063_70c_caplo | -2.589 | -3.399 | -4 to +1 |
| function, vcn1_margin_mv | tt / ss_cold | 87.93 / 22.62 | 91.97 / 25.43 | at least 0 |
| cutoff, fc_lo / fc_hi / step_pct | tt | 0.8559 / 3.3058 / 5.515 | 0.6715 / 2.9441 / 6.093 | 1.0 / 2.0 / 8 |
| cutoff, step_pct, 10 mismatch samples | tt | not run | 5.871 to 6.630 | 8 |
| power, power_uw (code nearest 2 MHz) | tt | 51.51 (code 27) | 55.20 (code 35) | 100 (target 60) |
| noise, vn_in_nv | tt | 216.2 | 215.5 | 300 |
| thd, thd_dbc | tt / ss_cold / ff_hot | -50.48 / -49.55 / -49.71 | -51.68 / -49.63 / -51.98 | -40 |
| cmloop, pm_deg | tt / ss_cold / ff_hot | 61.85 / 59.32 / 61.37 | 64.46 / 63.07 / 65.18 | 45 (goal 55) |

DAC bench, attempt 2, vbp at code 0 / 63 (mV): 334 / 244 at tt, 168 / 84 at ss_cold (baseline
109 / 36), 526 / 433 at ff_hot, 575 / 489 at fs_063_70c_caplo. The cutoff bench at
sf_057_0c_caphi with its 10 mismatch samples gave step_pct 5.79 to 6.58.

The length was chosen from device runs: scratch ngspice decks with the kit's corner models, the
bias and DAC cells, and one core side at Vsd = 0.2 V with its well at vcm. The body gm of a core
side, at the same gate area:

| pair L (um) | sf 0.57 V 0 C, code 63 (uS) | fs 0.63 V 70 C, code 0 (uS) | ratio | body gm x ro, tt |
|---|---|---|---|---|
| 1.5 | 14.4 | 8.0 | 1.80 | 10 to 12 |
| 1.25 | 18.9 | 8.7 | 2.18 | 9 to 10 |
| 1.0 | 24.2 | 10.0 | 2.42 | 8 |
| 0.8 | 26.6 | 12.9 | 2.06 | 6 |

The cutoff follows this ratio at about 0.88 times it. The range covers both 1.0 and 2.0 MHz only
if the ratio is above about 2.3, so L = 1 is close to the best that a diode-connected replica can
do. The replica's Vsd is its own Vsg, which runs from 0.055 V (fs 70 C, code 0) to 0.53 V (sf 0 C,
code 63) over the corners. The units need vbp of about 4 Ut (94 mV at 0 C) and the replica needs
a Vsd of about 4 Ut (118 mV at 70 C) to hold its ratio to the cores: about 0.68 V together,
against a 0.57 to 0.63 V supply. Any current density trades the units' compression at sf cold
against the replica's loss of saturation at fs hot. At L = 1 the cores carry 0.91 of the
replica's current at fs 70 C, code 0, instead of 0.67.

## Crossings: `make crossings` (benches/crossings.py)

Each block's shortest bench (cutoff, function at codes 32, 0 and 63, cmloop at codes 0 and 63, dac,
gyrator) at the nine crossings, one folder a corner, from a scratch copy of
signoff/towchannelfilter.toml with the crossings added as corners. The gyrator is its extraction
(layout/gyrator.py, Magic, C only), and every other cell is the schematic. Corner names give
process, supply, temperature and, where set, res and cap (caphi is both high, caplo both low). The
node CM figure is the largest |V(node) - vcm| over nodes 1, x and 3, 40 to 60 us after power-up. The
CM margin is the worst of the six loops (nodes 1, x and 3 at codes 0 and 63), and the margin with
the gain cut by 20 dB is the worst of the same six loops with each loop gain scaled by 0.1 (pm_cut20
of the cmloop bench). The gain reduction margin is the further cut at which a loop whose phase
passes -180 degrees above unity would go unstable (gmr_db; none where the phase never passes it). L
is Im(Z)/w at 100 kHz (gyrator bench).

This run is on the final design (the loads of attempt 1, the hold with XHSN of *Design failures*,
F26, and the DAC's 16 fixed units of F27): `make crossings`, one run, 25 Dec 2026. The dac bench
was changed to take the inverters' leakage off its currents while that run went on, so its column
here is from `signoff sim` of the dac bench alone at each crossing, from the same scratch
configuration.

| corner | fc_lo / fc_hi (MHz) | step (%) | 3 fc (dB) | gain, codes 32 / 0 / 63 (dB) | node CM worst, codes 32 / 0 / 63 (mV) | vcn1 margin, codes 0 / 32 / 63 (mV) | CM margin (deg) | CM margin, gain cut 20 dB (deg) | gain reduction margin (dB) | vbp, codes 0 / 63 (mV) | DAC offset (units) | L (mH) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_057_70c | 0.795 / 3.048 | 5.06 | 25.1 | -3.609 / -3.35 / -3.851 | 0.458 / 0.607 / 0.428 | 190.88 / 148.36 / 127.8 | 62.77 | 57.40 (code 0, nx) | none | 459 / 372 | 16.08 | 4.53 |
| ff_063_0c | 0.767 / 3.210 | 5.53 | 25.4 | -3.31 / -3.283 / -3.362 | 0.389 / 0.631 / 0.346 | 188.56 / 152.12 / 134.74 | 64.04 | 51.97 (code 63, nx) | none | 385 / 303 | 16.24 | 4.21 |
| ff_063_70c_caplo | 0.819 / 3.135 | 5.10 | 25.2 | -3.54 / -3.279 / -3.782 | 0.606 / 0.731 / 0.583 | 251.02 / 208.5 / 188.02 | 58.88 | 59.95 (code 0, nx) | none | 519 / 431 | 16.17 | 4.46 |
| fs_057_0c_caphi | 0.758 / 3.129 | 5.63 | 25.5 | -3.328 / -3.356 / -3.41 | 0.726 / 1.541 / 1.119 | 75.45 / 39.47 / 22.02 | 69.22 | 17.92 (code 63, nx) | code 0 38.14, code 63 22.70 | 385 / 302 | 15.81 | 4.10 |
| fs_063_70c_caplo | 0.952 / 3.224 | 4.20 | 25.3 | -3.552 / -3.279 / -3.841 | 0.594 / 0.704 / 0.588 | 191.74 / 153.79 / 133.75 | 59.47 | 57.20 (code 0, nx) | none | 569 / 487 | 15.59 | 3.91 |
| sf_057_0c_caphi | 0.604 / 2.183 | 5.43 | 25.1 | -3.269 / -3.211 / -3.281 | 0.837 / 1.136 / 0.903 | 144.11 / 109.73 / 96.48 | 60.26 | 35.87 (code 63, nx) | code 63 31.82 | 108 / 37 | 16.56 | 5.40 |
| ss_057_0c_caphi | 0.617 / 2.555 | 5.49 | 25.3 | -3.232 / -3.181 / -3.245 | 1.069 / 0.611 / 1.295 | 91.35 / 55.19 / 38.31 | 64.20 | 27.28 (code 63, nx) | code 0 41.25, code 63 25.89 | 161 / 81 | 16.33 | 5.24 |
| ss_057_70c | 0.639 / 2.623 | 5.52 | 25.3 | -3.349 / -3.142 / -3.515 | 0.536 / 0.408 / 0.586 | 156.12 / 111.71 / 90.83 | 58.92 | 46.71 (code 63, nx) | none | 297 / 208 | 16.22 | 5.67 |
| ss_063_0c | 0.640 / 2.709 | 5.54 | 25.4 | -3.165 / -3.109 / -3.18 | 0.657 / 0.529 / 0.705 | 151.42 / 114.93 / 97.55 | 60.71 | 43.53 (code 63, nx) | none | 220 / 139 | 16.27 | 5.14 |

Every locked row holds at every crossing, and so do the project rows vcn1_headroom and node_cm.
The project row dac_offset (15.5 to 16.5 units) misses at two crossings. At fs 0.63 V 70 C cap
low it is 15.59: the off bits' pass pfets leak from vbn there, so turning bit 0 on stops its own
leak, raises vbn by 90 uV and adds 0.24% to every unit, so the first step is 2.6% larger than
i_code0/16 (a scratch copy with a 0 V probe in series with the replica gave the same 15.60). At sf
0.57 V 0 C cap high it is 16.56, because vbp is only 108 mV at code 0 and the units lose current
as vbp falls with the code. Both stand in signoff/pending (dac_offset_crossings).

The smallest margins are node 1's vcn at fs 0.57 V 0 C cap high, code 63 (22.02 mV against the
20 mV target), the gain at ff 0.57 V 70 C, code 63 (-3.85 dB against -4 dB), node x's CM loop with
its gain cut by 20 dB at the same fs crossing, code 63 (17.92 degrees, still stable), and vbp at
code 63 at sf 0.57 V 0 C cap high (37 mV, signoff/pending dac_headroom). The node CM error is at
most 1.54 mV (fs 0.57 V 0 C cap high, code 0), and growth_db is at most 0.04 dB, so no run grew
or latched. The cutoff rises with every code at every crossing (the cutoff bench's monotonic flag).

## Reference current off nominal: `make irefrange` (R3-5)

The cutoff bench with iref set through a corner parameter, from the same kind of scratch
configuration as the crossings, extracted gyrator, on the final design (`make irefrange`, one
run, 25 Dec 2026). The runs at the crossings that bound the range (fs 0.63 V 70 C cap low for the
lowest cutoff, sf 0.57 V 0 C cap high for the highest) decide it.

| corner | iref (uA) | fc_lo / fc_hi (MHz) | codes nearest 1.0 / 2.0 MHz | step (%) | 3 fc (dB) |
|---|---|---|---|---|---|
| fs 0.63 V 70 C cap low | 1.05 | 0.982 / 3.352 | 0 / 26 | 4.29 | 25.3 |
| fs 0.63 V 70 C cap low | 1.10 | 1.013 / 3.473 | 0 / 24 | 4.39 | 25.2 |
| fs 0.63 V 70 C cap low | 1.15 | 1.043 / 3.597 | 0 / 22 | 4.40 | 25.2 |
| ff 0.63 V 70 C cap low | 1.20 | 0.950 / 3.638 | 1 / 23 | 5.16 | 25.1 |
| tt | 1.20 | 0.820 / 3.390 | 4 / 27 | 5.51 | 25.4 |
| tt | 0.80 | 0.576 / 2.380 | 14 / 49 | 5.47 | 25.4 |
| ss 0.57 V 0 C cap high | 0.80 | 0.508 / 2.103 | 18 / 59 | 5.48 | 25.3 |
| sf 0.57 V 0 C cap high | 1.20 | 0.708 / 2.407 | 8 / 41 | 5.37 | 25.1 |
| sf 0.57 V 0 C cap high | 0.95 | 0.578 / 2.119 | 14 / 56 | 5.41 | 25.1 |
| sf 0.57 V 0 C cap high | 0.90 | 0.552 / 2.047 | 16 / 60 | 5.39 | 25.1 |
| sf 0.57 V 0 C cap high | 0.85 | 0.525 / 1.974 | 18 / 63 | 5.38 | 25.1 |

At 1.0 uA the same two crossings give fc_lo 0.952 MHz and fc_hi 2.183 MHz (*Crossings*). The code
range therefore covers 1.0 and 2.0 MHz at every corner and crossing run for iref from 0.90 to
1.05 uA. It is lost at 1.10 uA at fs 0.63 V 70 C cap low (fc_lo 1.013 MHz) and at 0.85 uA at sf
0.57 V 0 C cap high (fc_hi 1.974 MHz).

## Cutoff at fs 0.57 V 70 C

This combination is not among the nine crossings. It was run as the cutoff bench and the dac bench
at one corner each, `signoff sim CONFIG cutoff --corner C --samples 0` and the same for dac, on a
scratch copy of signoff/towchannelfilter.toml with the corners fs_057_70c_caplo and
fs_057_70c_caphi added (fs, 0.57 V, 70 C, res and cap low or high), extracted gyrator, on the final
design (25 Dec 2026). The cutoff bench prints monotonic = 0 at both. The falling steps, from the
run folder's 64 responses with measure/cutoff.py:

| corner | 31 to 32 | 47 to 48 | 55 to 56 | fc_lo / fc_hi (MHz) | largest step (%) |
|---|---|---|---|---|---|
| fs 0.57 V 70 C cap low | -0.55% | -0.99% | -0.18% | 0.902 / 3.174 | 4.59 |
| fs 0.57 V 70 C cap high | -0.52% | -0.93% | -0.20% | 0.881 / 3.098 | 4.52 |

Every other step rises. The dac bench there gives the replica current 5.827 uA at code 31 and
5.786 uA at code 32 (step_min_pct -0.69), and offset_units 14.09, against dac_offset's 15.5. With
a bit off, its pass pfet (L = 0.35, gate at vdd, source at vbn, well at vcm) leaks from vbn to the
bit's pull-down, which takes part of iref from the bias diode. At code 32 the five low bits off
leak more than bit 5 alone does at code 31. A scratch copy of the dac bench that prints vbn at
those codes gives 373.82 mV at code 31 and 372.61 mV at code 32 (no change at tt), so every unit
loses about 3%, more than the 2.1% that the carry adds. Every locked row holds at both
combinations (cutoff_low, cutoff_high, cutoff_step and stopband on this run).

## Noise by block (DR-6): `signoff sim signoff/towchannelfilter.toml noise --corner tt`

The noise bench splits the output noise at 100 kHz by device (the noise command's summary count)
and sums it by block. Inside the extracted gyrator each transistor is placed in its cell by its
finger size and its gate, body, drain and source nets (measure/noise_groups.py). The run was at tt
with the extracted gyrator, nominal, on the final design (25 Dec 2026). Shares are of the input
noise power, in percent, as the bench prints them (two decimals).

| group | budget | code 8 (1.002 MHz) | code 36 (1.997 MHz) |
|---|---|---|---|
| Gm_in (three cores) | 25 | 16.32 | 16.06 |
| Rs and RL | 25 | 21.54 | 21.58 |
| gyrator cores | 50 | 62.07 | 62.23 |
| CMFBs | under 10 with bias and DAC | 0.00 | 0.00 |
| bias and DAC | | 0.00 | 0.00 |
| 1 kOhm source resistors | | 0.07 | 0.14 |
| 1 kOhm code-pin resistors | | 0.00 | 0.00 |
| input noise, nV/rtHz | 200 (limit 300) | 213.71 | 156.45 |
| 1/f part of the total | | 1.55 | 2.89 |

The CMFBs, bias and DAC act on both sides of every core alike, so their noise is common mode and
cancels at the differential output of a nominal run (an earlier run that printed more digits put
them near 1e-5 %). Mismatch can let part of it through, and no mismatch run of the noise bench was
made. The gyrator cores take 62% against their 50% budget, while Gm_in and Rs and RL stay under
theirs, and the total is 213.71 nV/rtHz against the 200 target. The 1/f noise that DR-6 feared
is under 3% of the total at 100 kHz.

The model puts the same split beside it at the same codes (model bench, tt, extracted gyrator):
Gm_in 16.3 and 16.1%, Rs and RL 21.5 and 21.6%, the gyrator's cores 62.1 and 62.2%, the source
0.1%, and 213.72 and 156.45 nV/rtHz in all.

## Two-tone IIP3: `make iip3` (benches/iip3.py)

Two tones of equal amplitude at 180 and 220 kHz drive the filter at the codes nearest 1.0 and
2.0 MHz, with third-order products at 140 and 260 kHz. Every tone and product falls on an exact
bin of a 50 us record (1280 points at 25.6 MHz, bins of 20 kHz), taken after the same 60 us of
settling as the THD bench. Levels are differential peak-to-peak at the sources, each tone, so
20 mVpp is 10 mV peak differential. The run was at tt with the extracted gyrator, on the final
design (`signoff sim signoff/towchannelfilter.toml iip3 --corner tt -j 2`, 25 Dec 2026).

| code (cutoff) | IM3 at 20 mVpp (dBc) | IM3 at 40 mVpp (dBc) | IM3 slope | IIP3 (mV peak, a tone) | IIP3 (dBV, rms of a tone) |
|---|---|---|---|---|---|
| 8 (1.002 MHz) | -70.85 | -58.56 | 3.04 | 590.6 | -7.58 |
| 36 (1.997 MHz) | -70.04 | -57.77 | 3.03 | 563.7 | -7.99 |

IM3 rises 3.0 dB per dB of input between the two levels, so the IIP3 is quoted from the 20 mVpp
run. The IIP3 from the 40 mVpp run is 582.3 and 556.2 mV. The model's IIP3 at the same codes,
tones and level is 2.4 and 3.6 dB higher (`signoff sim signoff/towchannelfilter.toml model
--corner tt`, extracted gyrator). The model bends only each core's transconductance, with its
output held at the operating point (*Filter model*), so the difference is what the output swing
and the junctions add.

| source | IIP3, code 8 | IIP3, code 36 |
|---|---|---|
| transistors, extracted gyrator (this run) | 590.6 mV | 563.7 mV |
| model, same tones and level (model bench, tt) | 776.8 mV | 850.9 mV |

## THD against amplitude: `make thdsweep` (benches/thd.py --sweep)

The THD bench's own deck and record (a coherent 200 kHz tone, 8 cycles after 60 us) at five
amplitudes, differential peak-to-peak at the sources, at the codes nearest 1.0 and 2.0 MHz. The run
was at tt with the extracted gyrator, on the final design (`signoff sim
signoff/towchannelfilter.toml thdsweep --corner tt -j 2`, 25 Dec 2026). It writes thd_sweep.csv
in its run folder for the datasheet's plot. THD and harmonics are in dBc.

| amplitude (mVpp) | THD, code 8 | HD2, code 8 | HD3, code 8 | THD, code 36 | HD2, code 36 | HD3, code 36 |
|---|---|---|---|---|---|---|
| 20 | -80.39 | -106.04 | -80.64 | -79.39 | -114.04 | -79.60 |
| 50 | -64.57 | -98.13 | -64.58 | -63.55 | -106.16 | -63.55 |
| 100 | -52.18 | -92.29 | -52.18 | -51.12 | -100.10 | -51.12 |
| 200 | -38.75 | -86.93 | -38.76 | -37.69 | -93.69 | -37.69 |
| 400 | -23.66 | -81.65 | -23.66 | -23.20 | -85.89 | -23.20 |

HD3 sets the THD at every point and rises close to 2 dB per dB up to 200 mVpp. The 100 mVpp
points equal the locked thd bench's figures at tt. At 200 mVpp (twice full scale) THD is
-37.7 dBc at code 36. Interpolated in dB between 100 and 200 mVpp, the -40 dBc limit is reached
near 178 mVpp at code 36 and 188 mVpp at code 8.

## Well sensitivity of the cutoff (R4-6): `signoff sim signoff/towchannelfilter.toml model --corner C`

The model bench scales the capacitance to substrate of every n-well that is a signal node by +10%
and -10% at the four codes it tests (*Filter model*, well capacitance). One run was made at each
locked corner with the extracted gyrator and one at tt with `--schematic`, on the final design
(25 Dec 2026). The wells are the same at every corner, because neither the estimates nor Magic's
value has a corner.

| corner, netlist | codes | well to substrate a side, node 1 / x / 3 | fc change, +10% | fc change, -10% |
|---|---|---|---|---|
| tt, extracted gyrator | 0, 8, 36, 63 | 123.5 / 120.0 / 125.4 fF | -0.53 to -0.54% | +0.54 to +0.55% |
| ss_cold, extracted gyrator | 0, 11, 42, 63 | 123.5 / 120.0 / 125.4 fF | -0.53 to -0.54% | +0.54% |
| ff_hot, extracted gyrator | 0, 5, 32, 63 | 123.5 / 120.0 / 125.4 fF | -0.54% | +0.54 to +0.55% |
| tt, schematic gyrator | 0, 8, 36, 63 | 45.0 / 0 / 45.0 fF | -0.08 to -0.09% | +0.08 to +0.09% |

The schematic gyrator carries no well capacitor, so its run scales only the undrawn cores' 45 fF
estimates. The wells that have no corner are about 5% of each node (124 of 2492 fF at node 1, 120
of 2124 fF at node x, tt), not the 85% that the review assumed. The rest of each node's device
capacitance is the pfets' junctions and gate-to-body capacitance, which the kit's device models
give at each corner. So a 10% error in the wells moves the untuned cutoff by about 0.5%, a tenth
of one code step. The gyrator's share is taken as its nets' whole capacitance to vss, which holds
15 to 21% of routing besides the well, so the figure is slightly high.

## Shared code checked against the benches before it

SPICE values, the filter's topology and the test tone were each written once
(measure/spice_value.py, model/topology.py, measure/tone.py), and every user now calls them. The
benches that use them were run at tt with the extracted gyrator, before and after, and print the
same figures:

| bench | command | figures compared |
|---|---|---|
| model | `signoff sim signoff/towchannelfilter.toml model --corner tt` (and ss_cold, ff_hot) | every figure of the run before, to the last digit printed; the new ones are added |
| function | `signoff sim signoff/towchannelfilter.toml function --corner tt --samples 0` | the post-processing of the same waveforms by the old and the new function_post.py, byte for byte |
| noise | `signoff sim signoff/towchannelfilter.toml noise --corner tt --samples 0` | 213.75 nV/rtHz and the shares, the old and the new grouping on the same rawfiles |
| thd | `signoff sim signoff/towchannelfilter.toml thd --corner tt --samples 0` | -53.10 and -51.64 dBc, equal to *THD against amplitude* at 100 mVpp |
| cutoff | `signoff sim signoff/towchannelfilter.toml cutoff --corner tt -j 2` | every figure of the nominal run and of the 10 mismatch samples (fc 0.6225 to 2.833 MHz, step 6.262%, 6.746% worst sample, 25.21 dB at 3 fc) |

## Loads, node 1's vcn headroom and node x's CM loop

These attempts size the loads for node 1's vcn headroom (the project row vcn1_headroom, now at
codes 0, 32 and 63, with a design target of 20 mV) and for the offset stretch row, and they
answer node x's conditionally stable CM loop. Node 1's vcn is the loads' Vgs at the core
current, and every node's vcn is the same within 1.5 mV. Its worst case is the crossing fs
0.57 V 0 C cap high at code 63, where the slow nfet and the fast pfets meet.

Each attempt widens the loads and keeps the CMFB's mirror and vcn diode at the loads' L and
finger width (0.75 of a load, so the ratio holds). Where the drains grew, the MIMs were cut by
the added junction so that each node's total, and the fc law, stay.

| attempt | loads | mirror and vcn diode | C1 / CLx / C3 a side | CLx returns to |
|---|---|---|---|---|
| as built | 60/1, 16 fingers of 3.75 um | 45/1, 12 fingers | 0.37 / 0.34 / 0.29 pF | vss |
| 1 (kept) | 150/1, 16 fingers of 9.375 um | 112.5/1, 12 fingers | 0.07 / 0.24 / 0.18 pF | vcnx |
| 2 | 120/2, 16 fingers | 90/2, 12 fingers | 0.17 / 0.28 / 0.22 pF | vcnx |
| 3 | 150/1.5, 16 fingers | 112.5/1.5, 12 fingers | 0.07 / 0.24 / 0.18 pF | vcnx |

Attempt 1 was drawn (layout/gyrator.py) and run with the extracted gyrator, bench by bench:
`signoff sim signoff/towchannelfilter.toml B --corner C` and the crossings by
`python3 benches/crossings.py --only NAMES --benches B`. Attempts 2 and 3 failed node x's CM
margin on a scratch deck of the whole filter, schematic gyrator (build/x, ngspice with the kit's
corner files, never committed), so they were not drawn. That scratch deck gives every attempt
its figures on one footing: the offset over seeds 1 to 20 at tt (operating point), vcn1 at
code 63 and node x's margin from the cmloop deck with its own post-processing. The as-built
column of the bench rows is the CI run, except vcn1 at ss_cold code 63 (sim function ss_cold).
The rows marked schematic for attempts 2 and 3 are the locked benches themselves on a scratch
copy of the project with that attempt's loads, mirror, diode and MIMs, `signoff sim
signoff/towchannelfilter.toml B --corner tt --schematic`, since neither attempt was drawn; their
run folders were not kept. Their node capacitance was not extracted: the MIMs were cut by the
drains' added junction so that each node's total stays that of the as-built column.

| figure | as built | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| offset sigma, offset bench, 20 samples, tt, extracted gyrator (mV) | 7.20 | 5.29 | not drawn | not drawn |
| offset sigma, offset bench, 20 samples, tt, schematic gyrator (mV) | 6.27 | 5.17 | 4.68 | 4.73 |
| offset sigma, scratch deck, seeds 1 to 20 (mV) | 5.71 | 4.62 | 4.28 | 4.33 |
| model's output offset, pairs / loads (mV, sim model tt) | 3.82 / 4.29 | 3.85 / 2.90 | | |
| input noise at 100 kHz, tt (nV/rtHz) | 213.8 | 213.7 | 205.1 (schematic) | 209.4 (schematic) |
| THD, tt / ss_cold / ff_hot (dBc) | -51.6 / -53.4 / -50.1 | -51.1 / -52.4 / -49.7 | -50.31 / not run / not run (schematic) | -50.61 / not run / not run (schematic) |
| adjacent step, tt (%) | 6.26 | 6.26 | 6.27 (schematic) | 6.26 (schematic) |
| power at the 2 MHz code, tt (uW) | 60.9 | 61.3 | 61.20 (schematic) | 61.34 (schematic) |
| vcn1 margin, ss_cold code 63 (mV) | 1.65 | 39.2 | 30.6 (scratch) | 41.3 (scratch) |
| vcn1 margin, fs 0.57 V 0 C cap high, code 63 (mV) | -12.4 (scratch) | 22.9 | 15.1 (scratch) | 25.8 (scratch) |
| node 1 / x / 3 total a side, tt (fF, sim model tt) | 2480 / 2116 / 2492 | 2489 / 2121 / 2499 | MIMs sized for the same | MIMs sized for the same |
| CM margin, worst node and code, ss_cold (deg) | 57.9 | 59.4 | 33.3 (scratch) | 39.7 (scratch) |
| CM margin, worst node and code, tt (deg) | 58.9 | 62.6 | 33.83 (schematic) | 40.07 (schematic) |
| CM margin, worst over tt, ss_cold, ff_hot (deg) | 57.9 | 59.4 | 33.0 (scratch) | 39.7 (scratch) |

Attempt 1 is kept. It holds vcn1 20 mV clear at every corner and crossing, cuts the offset from
7.20 to 5.29 mV, and keeps the CM margin, the power and the noise. The offset stretch row is
still missed by 0.29 mV. The THD stretch figure at ff_hot moved from -50.1 to -49.7 dBc (the
locked row is -40). Attempts 2 and 3 cut the offset further only on the scratch deck (4.28 and
4.33 mV against 4.62), and both fail the CM row's 45 degrees at node x, because the loads' gate
capacitance on vcn grows with L (*Design failures*, longer loads). Attempt 2 also misses the
20 mV target at the fs crossing.

On the final design, whose hold (F26) adds one device to each CMFB and so changes the mismatch
draw of every device after it, the offset bench gives 3.96 mV with the extracted gyrator and
5.10 mV on the schematic over the same 20 samples (datasheet, Results). Over the runs of attempt
1 the draws have given 3.95, 4.35, 5.10, 5.17 and 5.29 mV, so the design sits at the 5 mV stretch
goal, within the 16% that a 20-sample sigma carries, and signoff/pending stretch_offset says so.

Without CLx on vcnx, attempt 1's loads alone gave node x 43.1 degrees at ss_cold (scratch deck,
40 fingers of 3.75 um), so that change is part of the attempt (*Design failures*, wider loads).

Attempt 1 at the locked corners, extracted gyrator (sim B C). These runs and the crossings below
were made before the hold of F26; the final design's figures are in the datasheet (Results) and
in *Crossings* above.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| fc_lo / fc_hi (MHz) | 0.623 / 2.834 | 0.562 / 2.561 | 0.719 / 3.003 | 1.0 / 2.0 |
| step (%) / 3 fc (dB) | 6.26 / 25.4 | 6.27 / 25.4 | 5.75 / 25.1 | 8 / 22 |
| gain, codes 32 / 0 / 63 (dB) | -3.30 / -3.20 / -3.40 | -3.23 / -3.29 / -3.24 | -3.53 / -3.27 / -3.77 | -4 to +1 |
| node CM worst, codes 0 / 63 (mV) | 1.74 / 0.43 | 3.71 / 1.28 | 0.93 / 0.58 | 5 |
| vcn1 margin, codes 0 / 32 / 63 (mV) | 169.5 / 127.2 / 107.9 | 95.1 / 56.6 / 39.2 | 255.9 / 210.2 / 189.1 | 0 (target 20) |
| CM margin, worst (deg) / gain reduction margin (dB) | 62.6 / none | 59.4 / 26.1 | 65.3 / none | 45 (goal 55) |
| model cutoff against transistors (%) | 0.35 | 0.22 | 0.47 | 5 |
| THD (dBc) | -51.1 | -52.4 | -49.7 | -40 (stretch -50) |

At tt, the step over 10 mismatch samples is 6.01 to 6.60% (sim cutoff tt), the input noise 213.7
nV/rtHz (sim noise tt), the power 61.3 uW at code 38 (sim power tt) and the gyrator's L at 100 kHz
5.24 mH with G = 17.97 uS (sim gyrator tt). signoff/gyrator.toml ends SIGNOFF PASS (DRC, LVS, PEX,
gyrator_inductive, wells_merged caught).

Attempt 1 at the crossings, extracted gyrator (crossings as above, function and cmloop at every
crossing, cutoff at the three that bound the range):

| corner | fc_lo / fc_hi (MHz) | gain, codes 32 / 0 / 63 (dB) | node CM worst, codes 0 / 63 (mV) | vcn1 margin, codes 0 / 32 / 63 (mV) | CM margin (deg) | gain reduction margin (dB) |
|---|---|---|---|---|---|---|
| ss 0.57 V 0 C cap high | not run | -3.23 / -3.30 / -3.24 | 3.72 / 1.28 | 95.1 / 56.6 / 39.2 | 64.6 | 26.2 |
| ff 0.63 V 70 C cap low | not run | -3.52 / -3.27 / -3.77 | 0.93 / 0.58 | 255.9 / 210.2 / 189.1 | 59.3 | none |
| ff 0.57 V 70 C | not run | -3.59 / -3.35 / -3.84 | 1.06 / 0.41 | 195.7 / 150.1 / 128.9 | 63.1 | none |
| ss 0.63 V 0 C | not run | -3.16 / -3.18 / -3.18 | 2.50 / 0.70 | 155.4 / 116.4 / 98.5 | 61.1 | none |
| ss 0.57 V 70 C | not run | -3.34 / -3.16 / -3.51 | 1.11 / 0.58 | 161.3 / 113.5 / 91.9 | 59.2 | none |
| ff 0.63 V 0 C | not run | -3.31 / -3.33 / -3.36 | 2.03 / 0.35 | 192.6 / 153.6 / 135.6 | 64.4 | none |
| sf 0.57 V 0 C cap high | 0.539 / 2.153 | -3.27 / -3.26 / -3.28 | 2.62 / 0.90 | 148.1 / 111.0 / 97.1 | 60.7 | 32.3 |
| fs 0.57 V 0 C cap high | 0.676 / 3.065 | -3.33 / -3.52 / -3.40 | 12.96 / 1.09 | 78.2 / 40.9 / 22.9 | 69.6 | 22.9 |
| fs 0.63 V 70 C cap low | 0.875 / 3.166 | -3.54 / -3.27 / -3.82 | 0.85 / 0.52 | 195.6 / 155.4 / 134.8 | 59.8 | none |

Every node keeps vcn1 at least 22.9 mV clear (fs 0.57 V 0 C cap high, code 63), and every locked
row holds at every crossing. The node CM error at fs 0.57 V 0 C cap high, code 0, is 13.0 mV
(20.0 before), still the trim settling at 40 us (signoff/pending crossing_fs_cold_nodecm).

### Node x's CM loop with its gain cut by 20 dB

The cmloop bench now prints these margins itself (pm_cut20, gmr_db). On the final design they
are in *Crossings* above and in the datasheet (Other figures): with the gain cut by 20 dB the
worst loop keeps 27.5 degrees at ss_cold and 18.9 degrees at fs 0.57 V 0 C cap high (node x,
code 63), and power-up in every order ends within 2.25 mV of vcm at every corner and crossing
(*Power-up in every order*), so the low-gain state does not latch. The runs below are the first
ones, on a scratch copy of the post-processing before the bench printed them.

Node x's loop is now conditionally stable only at 0 C and 0.57 V (gain reduction margin 26.1 dB at
ss_cold, 26.2, 32.3 and 22.9 dB at the ss, sf and fs crossings with cap high). At tt, ff_hot and the
other crossings its phase never passes -180 degrees above unity. To show the margin that is left
when the CMFB's gain falls by 20 dB, a scratch copy of benches/cmloop_post.py
(build/cmloop_minus20.py) scales each loop gain T of the cmloop bench's runs by 0.1 before it takes
the margins. Tian's T is the return ratio at the break between vcnK and vcnK_fb, so 0.1 T is the
loop with an ideal 20 dB attenuator placed there. The runs are sim cmloop C, extracted gyrator.

| corner | node x, code 0: margin (deg) / crossover (MHz) | node x, code 63 | a further reduction that it holds | nodes 1 and 3, worst |
|---|---|---|---|---|
| tt | 51.6 / 0.095 | 48.8 / 0.417 | unconditional | 107.1 deg |
| ss_cold | 40.9 / 0.082 | 27.3 / 0.339 | 6.1 dB (code 63) | 108.9 deg |
| ff_hot | 60.6 / 0.111 | 63.4 / 0.461 | unconditional | 105.8 deg |

The same scaling on the crossings' runs gives node x 27.7 degrees (6.2 dB more to spare) at ss
0.57 V 0 C cap high, 35.9 degrees (12.3 dB) at sf 0.57 V 0 C cap high and 18.8 degrees (2.9 dB)
at fs 0.57 V 0 C cap high, all at code 63.

With 20 dB less gain every loop is still stable at the three corners and the crossings. The
thinnest case is node x at fs 0.57 V 0 C cap high, code 63, with 18.8 degrees and 2.9 dB to
spare, and at the locked corners node x at ss_cold, code 63, with 27.3 degrees and 6.1 dB. As
built, the same cut would have made node x's loop unstable at ss_cold, since its gain reduction
margin was 18.7 dB.

## Trim start-up hold at fs 0.57 V 0 C (R3-2)

These runs were made on the loads as built, before attempt 1 and before F26, when the hold was
first added; they show what the hold did, and the final design's figures are in the datasheet.

The crossing fs 0.57 V 0 C cap high missed node_cm at code 0 because the trim was still settling
(*Design failures*). Each CMFB now has a start-up hold (*Design centre as built*, Trim start-up
hold). The runs below use the extracted gyrator. The figures before the hold are from the same
commands in a plain copy of the commit before it (`git archive cf7c73a`, made under build/).

    python3 benches/crossings.py --only fs_057_0c_caphi --benches function cmloop --jobs 1 --out build/x1
    signoff sim signoff/towchannelfilter.toml cmloop --corner C -j 1 --samples 0
    signoff sim signoff/towchannelfilter.toml function --corner C -j 1 --samples 0

| corner | figure | before | with the hold |
|---|---|---|---|
| fs_057_0c_caphi | node CM worst, codes 32 / 0 / 63 (mV) | 1.31 / 20.00 / 2.99 | 1.66 / 0.63 / 3.16 |
| fs_057_0c_caphi | node x at code 0 (mV) | -20.00 | 0.54 |
| fs_057_0c_caphi | growth_db at code 0 | 0.055 | -0.008 |
| fs_057_0c_caphi | CM margin, worst loop and code (deg) | 60.68 | 60.56 |
| fs_057_0c_caphi | gm_reduction_db | 14.41 | 14.43 |
| ss_cold | CM margin (deg) / gm_reduction_db | 57.93 / 18.74 | 57.77 / 18.77 |
| ss_cold, schematic gyrator | CM margin (deg) / gm_reduction_db | 58.56 / 18.39 | 58.57 / 18.40 |
| tt | CM margin (deg) | 58.89 (CI run) | 58.70 |
| ff_hot | CM margin (deg) | 59.30 (CI run) | 59.10 |
| tt | node CM worst, codes 0 / 63 (mV) | 1.97 / 0.74 (CI run) | 0.64 / 0.74 |
| ss_cold | node CM worst, codes 0 / 63 (mV) | 4.04 / 2.16 (CI run) | 1.09 / 2.16 |
| ff_hot | node CM worst, codes 0 / 63 (mV) | 0.95 / 0.38 (CI run) | 0.73 / 0.38 |

The hold brings the crossing within 0.63 mV at code 0 and halves the slow corners' code 0 error.
On the schematic the hold leaves node x's margin unchanged (58.57 against 58.56 degrees at
ss_cold). With the extracted gyrator the margin falls by 0.12 to 0.2 degrees, which follows from
the wider CMFB block and its longer shared buses rather than from the hold's devices. The gain
reduction margin does not fall anywhere.

## Trim start-up hold at the cold crossings (F26)

`make powerup` on the drawn design with the first hold missed the 5 mV node CM limit at
sf 0.57 V 0 C cap high (7.25 mV, order 231; 6.07 mV, order 132) and ss 0.63 V 0 C (5.64 mV,
order 123), with the extracted gyrator (*Design failures*, F26). The changes were tried on scratch
copies of those runs' decks (build/pux, never committed) with the schematic gyrator, code 0, and
`ngspice -b run.sp`. The figure is the worst node's CM error in mV, averaged over 5 us around 40
and 50 us after the start of the last ramp (the bench's window starts at 40 us). Release is the
first 5 us sample at which node x's release is above 0.3 V, in us from the start of the run.

| change | sf 0.57 V 0 C, 231 | sf 0.57 V 0 C, 132 | ss 0.63 V 0 C, 123 | fs 0.57 V 0 C, 123 / 112 | fs 0.63 V 70 C, 132 |
|---|---|---|---|---|---|
| as drawn (XHS 10/0.6, XHV 4/0.6, XHD 2/1) | 18.09 / 6.14, release 75 | 14.92 / 5.05, release 75 | 6.05 / 3.28, release 85 | 2.22 / 2.16 | 0.81 |
| XHS 40/0.6 | 8.68 / 6.17, release 80 | not run | not run | not run | not run |
| XHS 40/0.6, XHV 16/0.6, XHD 8/1 | 12.50 / 4.00, release 60 | not run | not run | not run | not run |
| XHSN 10/0.6 beside XHS | 3.00 / 0.96, release 75 | 2.92 / 1.00, release 80 | 6.93 / 3.90, release 85 | 2.59 / 2.08 | 0.83 |
| XHSN 10/0.6, XHV 16/0.6, XHD 8/1 (kept) | 1.39 / 0.48, release 60 | 0.85 / 0.51, release 60 | 1.68 / 0.52, release 65 | 0.72 / 0.73 | 0.68 |

A wider pfet switch helps little, because its gate drive is t's 0.3 V in any width. The nfet
half holds h at t while vcm is absent, and the wider stack brings the release 10 to 15 us after
the last arrival at the cold corners, where the trim then has less than 10 mV to go. The kept
change was drawn (layout/gyrator.py), signoff/gyrator.toml ended SIGNOFF PASS, and the crossings
and the power-up runs were made again on it (*Crossings*, *Power-up in every order*).

## Power-up in every order: `make powerup` (benches/powerup.spice)

vdd, vcm and iref each ramp over 10 us, in the slots that the order's digits give (vdd, vcm, iref),
each slot 20 us after the one before, with the inputs at vcm and a 100 mVpp 200 kHz tone. 112 is
iref 20 us behind vdd and vcm. The bench prints the worst node's CM error, averaged over four tone
periods from 40 us after the start of the last ramp, the largest vdd minus the lowest well (input,
node or vcm) over the run, and the tone's growth over the next four periods. The runs use the
extracted gyrator, code 0, `signoff sim signoff/towchannelfilter.toml powerup --corner C --samples 0
-j 2 --at code=0 --at order=112,123,132,213,231,312,321` at the three corners, and
`benches/crossings.py --benches powerup --at code=0 order=...` at the crossings. Worst node CM error
in mV:

| corner | 112 | 123 | 132 | 213 | 231 | 312 | 321 | forward bias, worst (V) | growth, worst (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.41 | 0.46 | 0.41 | 0.41 | 0.41 | 0.37 | 0.37 | 0.623 | 0.005 |
| ss_cold | 0.62 | 0.62 | 0.70 | 0.62 | 0.68 | 0.65 | 0.65 | 0.595 | 0.016 |
| ff_hot | 0.73 | 0.73 | 0.73 | 0.73 | 0.73 | 0.70 | 0.70 | 0.630 | 0.001 |
| ff_057_70c | 0.62 | 0.62 | 0.60 | 0.62 | 0.60 | 0.57 | 0.57 | 0.584 | 0.001 |
| ff_063_0c | 0.62 | 0.67 | 0.62 | 0.62 | 0.62 | 0.57 | 0.57 | 0.654 | 0.005 |
| ff_063_70c_caplo | 0.73 | 0.73 | 0.73 | 0.73 | 0.73 | 0.70 | 0.70 | 0.630 | 0.001 |
| fs_057_0c_caphi | 0.40 | 0.39 | 0.39 | 0.40 | 0.39 | 0.42 | 0.42 | 0.595 | 0.006 |
| fs_063_70c_caplo | 0.68 | 0.68 | 0.68 | 0.68 | 0.68 | 0.67 | 0.67 | 0.630 | 0.000 |
| sf_057_0c_caphi | 1.02 | 0.62 | 0.58 | 1.03 | 1.38 | 1.12 | 1.10 | 0.595 | 0.051 |
| ss_057_0c_caphi | 0.61 | 0.62 | 0.70 | 0.61 | 0.68 | 0.65 | 0.65 | 0.595 | 0.016 |
| ss_057_70c | 0.41 | 0.40 | 0.41 | 0.41 | 0.41 | 0.42 | 0.42 | 0.584 | 0.002 |
| ss_063_0c | 0.49 | 0.48 | 0.48 | 0.49 | 0.48 | 0.46 | 0.46 | 0.654 | 0.013 |

The runs are on the final design (the hold with XHSN of *Design failures*, F26, and the DAC's 16
fixed units of F27), 25 Dec 2026. Every node is within 1.38 mV of vcm at every corner, crossing and
order, and the tone's growth is at most 0.05 dB, so no run latched. The worst case is sf 0.57 V 0 C
cap high with vcm last (order 231). Before F26 the same runs missed 5 mV there (7.25 mV) and at
ss 0.63 V 0 C (5.64 mV, order 123).

With iref 20 us behind vdd and vcm at code 63 the worst node is within 0.43, 1.30 and 0.58 mV at tt,
ss_cold and ff_hot, with no growth (same bench, `--at code=63 --at order=112`, `make powerup`). The
forward bias reaches the supply only in the orders with vcm after vdd, while vcm is absent. CI holds
order 112 at code 0 at the three corners (project row powerup_node_cm), which took about 50 s a
corner here.

## vbp settling after a code step (DR-12): `make codestep`

The codestep bench now also prints the time for vbp to stay within 1 mV of its level at the end
of each step, and its overshoot. The runs are `signoff sim signoff/towchannelfilter.toml codestep
--corner C -j 1` on the final design, extracted gyrator (25 Dec 2026).

| corner | step 32 to 0: settling (us) / overshoot (mV) | step 0 to 63: settling (us) / overshoot (mV) | output CM 10 us after the steps (mV) |
|---|---|---|---|
| tt | 2.16 / 0.40 | 2.00 / 0.02 | 1.11 / -0.62 |
| ss_cold | 1.92 / 0.42 | 2.65 / 0.02 | 1.21 / -0.05 |
| ff_hot | 2.19 / 0.34 | 1.93 / 0.01 | 0.46 / -0.90 |

vbp settles in 1.9 to 2.7 us without ringing, against DR-12's 1 us (signoff/pending vbp_settling). A
scratch AC run of the whole filter at tt (a 1 A AC current into vbp, extracted gyrator) gives 1/gm
of 28.6 kOhm and a pole at 354 kHz at code 0, so vbp holds 15.7 pF: the 4 pF MIM and about 12 pF of
the pfet gates on vbp. The time constant is 0.45 us, and a step of several tens of mV needs four to
five of them to come within 1 mV. At code 63 the same run gives 6.1 kOhm and 18.9 pF (0.12 us), so
the step to code 63 is set mostly by the DAC's own switching (its gate nets take 0.5 to 0.9 us for
bit 5, *Bias and DAC*).

A scratch copy of the codestep run at tt with the 4 pF vbp MIM removed (build/, never committed,
extracted gyrator, on the hold before F26) settled in 2.40 and 1.92 us, against about 2.38 and
2.00 us with the MIM, so the MIM does not set the settling. In that run vbp came within 0.4 mV
of its end 1.0 us after the step from 32 to 0, and then moved by up to 2 mV between 1.5 and
2.5 us while vbn stayed within 5 uV. After the step from 0 to 63 the DAC's switching kicked vbn
by -125 mV, and it recovered in about 1.5 to 2 us. The slow part is therefore the replica and the
DAC's own nets rather than the decoupling, and DR-12's 1 us stays open (signoff/pending
vbp_settling).
