# Recorded runs outside CI

Runs that the specification keeps out of CI, with what they printed, failures too. All are
schematic (ngspice-45, SKY130A combined models), first cut, 24 December 2026.

## Kit check (DR-9): `make kitcheck`

Single-device operating points; the full table is doc/kitcheck.md.

## vcm lagging vdd by 5 us (DR-11): `make vcmlag` (benches/vcmlag.spice)

vdd ramps 0 to vdd in 10 us; vcm and the inputs ramp 5 us later. Output and node CM against vcm
after the ramp, in mV; fwd_max is the largest vdd - vcm during the lag (the source-to-well
forward bias).

| corner | fwd_max (V) | output CM at 50 us | output CM at 80 us | node 1 at 80 us | node x at 80 us |
|---|---|---|---|---|---|
| tt | 0.400 | 0.70 | 0.70 | 0.98 | 0.45 |
| ss_cold | 0.385 | 7.88 | 7.88 | 11.16 | 4.15 |
| ff_hot | 0.415 | -4.85 | -4.85 | -6.69 | -3.34 |

The filter starts with the source-to-well junctions forward biased by up to 0.415 V for about
5 us and recovers to the same CM levels as the normal power-up (function bench); no node latches.
The CM levels themselves miss DR-11's 5 mV at ss_cold (signoff/pending output_cm_powerup).
This bench has no tone (the bench drives the inputs at vcm).

## Code changes while running (DR-12): `make codestep` (benches/codestep.spice)

Code 32 until 40 us, 0 until 70 us, then 63, code pins through 1 kOhm with 1 ns edges, a 100 mVpp
200 kHz tone throughout. Output CM minus vcm, mV:

| corner | before | step 32 to 0: peak / min | 10 us after | 25 us after | step 0 to 63: peak / min | 10 us after | 25 us after |
|---|---|---|---|---|---|---|---|
| tt | 1.74 | 0.97 / -6.24 | -1.99 | -1.99 | 14.23 / -11.57 | 2.79 | 2.79 |
| ss_cold | 9.16 | 7.97 / -0.09 | 3.44 | 3.44 | 18.43 / -5.55 | 11.48 | 11.48 |
| ff_hot | -4.04 | -4.14 / -11.21 | -6.98 | -6.98 | 7.29 / -15.12 | -3.68 | -3.68 |

The output CM settles within 10 us of each step at every corner (the 10 us and 25 us values
agree to 0.1 mV), with excursions up to 18 mV on the 0 to 63 step. The settling time itself
(the plan's "about 1 us" for vbp) was not measured by this run; the DAC's gate nets alone take
0.5 to 0.9 us for bit 5 (doc/dac.md, scratch transient).

## Crossings (ss 70 C cap high, ff 0 C cap low, ff 0.57 V 70 C, ss 0.63 V 0 C)

Not run yet: the specification asks for them before the corners close, which is later work.
