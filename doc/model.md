# Filter model

The model is the filter's ladder written as its state equations, with every value taken from
simulations of its own blocks at the corner you run it at. It predicts the cutoff and step at a
code, the input noise and its split by group, the output offset and its contributors, a
long-record SNDR and the two-tone IIP3. The last two are too long for transistor runs in CI, so
the model is where you read them. The model bench compares its cutoff with the whole filter's
own AC response at four codes, and the locked row model_agreement holds that difference to 5%.

You run it as any other bench:

    signoff sim signoff/towchannelfilter.toml model --corner tt

The bench is benches/modelbench.py. It lists gm_core, cmfb, bias, dac and gyrator in its `cell`,
so signoff hands it the corner's header and the netlist that the other benches simulate, with
the gyrator as its extraction. With `--schematic` the gyrator is its schematic. It reads nothing
that another bench wrote.

## Equations

One half-circuit stands for the differential mode. Its nodes are the input pins (i), the ladder's
nodes 1 and x, and the output node 3, so v = (vi, v1, vx, v3) and

    C dv/dt = -G v + b vs + sum over cores of s_k r_k(v_in,k)

where vs is half the differential source, b = (1/Rs, 0, 0, 0) with the fixture's 1 kOhm, and the
differential output is 2 v3. G and C hold every linear part:

| part | where it comes from | stamp |
|---|---|---|
| Gm_in (three cores), Rs, RL | gm_core block runs at each core's own bias | G_k from input to output with the sign s_k, g_o at the output, C_in, C_out and C_io |
| gyrator (four cores, three CMFBs) | AC runs of the gyrator's own devices at the corner's bias | its 3 x 3 admittance on nodes 1, x and 3 |
| capacitors | cells/tcf_core.spice, the gyrator's netlist, benches/fixture.spice | each half on its node, coupling terms with the sign of the two sides |
| MIMs | every cap_mim_m3_1 of those netlists, simulated alone at the corner | as capacitors |
| source | benches/fixture.spice (rsp) | 1/Rs at node i |

s_k is -1 where exactly one port of core k is crossed (Gm_in, Gm_a1, Gm_b3) and +1 otherwise.
r_k(v) is what core k's curve adds beyond its slope at zero. The curve is the half-circuit output
current against half the input voltage from a DC sweep of gm_core (±0.15 V a side), fitted with an
odd polynomial of degree 9, so the linear part is exactly the one that gives the cutoff.

The cutoff comes from the linear equations, (j w C + G) v = b vs, on the same grid and with the
same finder (measure/cutoff.py, -3.01 dB from the gain at 10 kHz) as the cutoff bench. The time
responses step the full equations by the trapezoidal rule at 25.6 MHz, with a fixed-point loop on
r_k inside each step.

## Predistortion

model/ladder.py holds the ideal ladder that set the MIM values. Each node has a capacitance to
ground and a conductance: node 1 carries Rs (G) and n1 core outputs, node x carries nx, node 3
carries RL (G) and n3, each core output a conductance go = G / A, with A the core's body gm x ro
with its load. With Gm_in of nin cores,

    Y1 v1 = nin G vin - G vx        Y1 = G + n1 go + s C1
    Yx vx = G v1 - G v3             Yx = nx go + s Cx
    Y3 v3 = G vx                    Y3 = G + n3 go + s C3

so H = nin G^3 / D with D(s) = Y1 Yx Y3 + G^2 (Y1 + Y3). For a given G, A and cutoff, C1, Cx and
C3 are chosen so that D's monic coefficients match Butterworth's. Ideal cores give C1 = C3 =
G / wc and Cx = 2 G / wc, and lossy cores move capacitance from node x to nodes 1 and 3. The
counts as built are nin = 3, n1 = 5, nx = 2 and n3 = 2, and they are taken from model/topology.py,
which lists each core with the nets on its ports for the model, its bench and the noise split.

## Block runs

Each run holds the block's ports at the whole filter's operating point at that code, read from
its own operating-point run of the filter with the inputs at vcm. A port is driven by half a
source on each side, through an ammeter, so one source gives the half-circuit quantity.

- gm_core, once for each of its seven configurations (Gm_in, Rs, RL, Gm_a1, Gm_a3, Gm_b1, Gm_b3),
  each at its own input and output voltages and its own load gate (vcn1, vcnx or vcn3): a DC
  sweep for the curve, AC with the input driven (G and C_in at 10 kHz and 1 MHz), AC with the
  output driven (g_o, C_out and C_io), and .noise of the output current for the core's current
  noise density.
- The gyrator's devices: the bench copies the gyrator's subcircuit from the netlist without its
  capacitors and MIMs, brings node x out on two more ports, and drives nodes 1, x and 3 in turn.
  Its four cores and three CMFBs are in it as drawn, so their junctions are the extraction's
  (*Design failures*, F18). vcnK and vcnK_fb are held together at the operating point.
- Mismatch: 20 gm_core and 20 cmfb instances in one deck at node 1's bias at code 32, with
  mismatch switched on and the seed 11 set ahead of the corner's header. Each core's offset is
  read with its loads on and off (vcn at 0), which splits it into the pair's and the loads' part.
  The CMFBs' offset is the differential current into their node.

The node CM errors of DR-10 enter through the operating point. The bench runs every block a
second time with every node at vcm (fc_err_nocm_*) to show what the correction is worth.

## Noise, offset, SNDR and IIP3

Input noise: each core side's current noise S_k enters its output node as S_k/2 in the
half-circuit. With Z_k the transimpedance from that node to v3 and H the gain,

    vn^2 = 8 k T Rs + sum over cores of 2 |Z_k|^2 S_k / |H|^2

The CMFBs, bias and DAC act on both sides alike, so their noise is common mode and has no term.

Offset: each core's half-circuit offset current, as a sigma from the mismatch deck and scaled by
its G against Rs's core, reaches the output through the DC transimpedance. The variances add.

SNDR: a full-scale tone (100 mVpp differential, 200 kHz) over 32768 samples (256 cycles) after
1024 samples of settling, with every core's noise and the source resistors' noise injected as
seeded sequences shaped to their densities (1/f included). Everything but DC and the tone's bin
up to 12.8 MHz counts as noise and distortion.

IIP3: two noiseless tones of 20 mVpp differential each at 180 and 220 kHz, 12800 samples, the
same tones and level as the transistor run (`make iip3`), measured by measure/intermod.py.

## Well capacitance

The kit gives the n-wells' capacitance to substrate no corner (design review R4-6), so the bench
scales it by +10% and -10% at each code it tests and prints the cutoff's change, fc_well_p10_cK_pct
and fc_well_m10_cK_pct at code K, and the largest of each over the codes as fc_well_p10_pct and
fc_well_m10_pct. The wells scaled are those that are signal nodes: the input well of every core
and the sense wells of every CMFB.

| wells | read from | what is scaled |
|---|---|---|
| Gm_in, Rs and RL (undrawn) | tcf_core's estimates, the capacitors C<core>WP and C<core>WN | those capacitors, 45 fF each |
| the gyrator's cores and CMFB sense pfets (drawn) | the extraction: every signal net that is a pfet's body | the net's whole capacitance to vss |

Magic books each well (0.12 fF/um^2) inside its net's capacitance to vss, together with the net's
own routes over the substrate. At ap that capacitance is 76 fF, of which the well is 64.6 fF, and
at xp 118 fF with 92.9 fF of well (*Design centre as built*), so the gyrator's part of the figure
is 18 to 27% high. With `--schematic` the gyrator has no well capacitors, so only the undrawn
cores' wells are scaled, and the bench says so on its progress lines. A missing estimate, or a well net of the extraction with
no capacitance to vss, stops the bench. The pfets' junctions and their gate-to-body capacitance
are not scaled, because they come from the kit's device models at the corner.

## Results

The figures below are from `signoff sim signoff/towchannelfilter.toml model --corner C`, one
run a corner on the final design, with the gyrator as its extraction (the models configuration as
CI runs it), and one run at tt with `--schematic`, 25 Dec 2026. The transistor figures beside them
are the model bench's own AC runs for the cutoff, and the noise bench, the offset bench and `make
iip3` for the rest (*Recorded runs outside CI*). The codes are the ones nearest 1.0 and 2.0 MHz at
each corner (8 and 36 at tt, 11 and 42 at ss_cold, 5 and 32 at ff_hot).

| figure | tt | ss_cold | ff_hot | tt, schematic gyrator |
|---|---|---|---|---|
| cutoff error against the transistors, worst of codes 0, 1 MHz, 2 MHz, 63 (fc_err_pct, limit 5%) | 0.29% | 0.21% | 0.38% | 0.30% |
| the same without the node CM correction (fc_err_nocm_pct) | 0.74% | 0.43% | 1.01% | 0.73% |
| worst node CM error in the operating point, four codes | 0.83 mV | 0.42 mV | 1.17 mV | 0.83 mV |
| step from code 0 to code 1, model / transistors | 5.48 / 5.47% | 5.49 / 5.46% | 5.10 / 5.11% | 5.48 / 5.46% |
| node 1 / x / 3 total capacitance a side, code nearest 1 MHz | 2492 / 2124 / 2502 fF | 2544 / 2117 / 2501 fF | 2442 / 2136 / 2506 fF | 2476 / 2132 / 2475 fF |
| of which well to substrate, node 1 / x / 3 (cwell1_ff, cwellx_ff, cwell3_ff) | 123.5 / 120.0 / 125.4 fF | 123.5 / 120.0 / 125.4 fF | 123.5 / 120.0 / 125.4 fF | 45.0 / 0.0 / 45.0 fF |
| cutoff change for +10% / -10% of the wells, largest of the four codes (fc_well_p10_pct, fc_well_m10_pct) | -0.54 / +0.55% | -0.54 / +0.54% | -0.54 / +0.55% | -0.09 / +0.09% |
| input noise at 100 kHz, 1 MHz code | 213.72 nV/rtHz | 202.47 nV/rtHz | 230.24 nV/rtHz | 213.72 nV/rtHz |
| input noise at 100 kHz, 2 MHz code | 156.45 nV/rtHz | 146.88 nV/rtHz | 170.19 nV/rtHz | 156.46 nV/rtHz |
| SNDR, 100 mVpp 200 kHz, 1 MHz / 2 MHz code | 41.51 / 41.75 dB | 41.87 / 42.24 dB | 40.94 / 41.03 dB | 41.48 / 41.72 dB |
| IIP3, mV peak differential a tone, 1 MHz / 2 MHz code | 777 / 851 | 724 / 783 | 853 / 949 | 777 / 851 |
| pair / load offset sigma drawn, referred to the input | 1.43 / 1.44 mV | 1.42 / 1.47 mV | 1.46 / 1.40 mV | 1.43 / 1.44 mV |
| output offset sigma, pairs / loads / CMFBs / total | 2.85 / 2.86 / 0.00 / 4.04 mV | 2.85 / 2.93 / 0.00 / 4.09 mV | 2.85 / 2.74 / 0.00 / 3.96 mV | 2.85 / 2.86 / 0.00 / 4.04 mV |

At tt the transistors give the same noise (213.71 and 156.45 nV/rtHz, noise bench, extracted
gyrator), with the same split: Gm_in 16.3%, Rs and RL 21.5%, the gyrator's cores 62.1% in the model,
against 16.32, 21.54 and 62.07% from the noise bench's per-device split. The CMFBs, bias and DAC
give under 0.01% there, as the model assumes. The offset bench gives 3.96 mV (extracted gyrator) and
5.10 mV (schematic) over its 20 samples of the whole filter, against the model's 4.04 mV. The
transistor two-tone run gives an IIP3 of 590.6 and 563.7 mV at codes 8 and 36 (`make iip3`), so the
model reads 2.4 and 3.6 dB high. The SNDR is set by the noise. The THD of the same tone is -52.2 and
-51.1 dBc (thd bench, tt), and the integrated output noise is about 42 dB below the tone.

## What the model leaves out

- The cores' output conductance is linear, and each core's curve is taken with its output held
  at the operating point. The transistor two-tone run gives a lower IIP3 than the model (table
  above), which points at the output swing and the drain junctions that the model does not bend.
- The CM loops are not in the model's time responses. Their effect on the differential mode
  enters only through each node's operating point.
- The mismatch is drawn at one bias (node 1, code 32) and scaled by G for every core. The
  offset bench draws the whole filter.
- The 20 mismatch samples give the sigma within about 16% (one sigma of a sample sigma).
