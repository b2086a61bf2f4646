# towchannelfilter

A tunable third-order Gm-C channel-select low-pass filter for the zero-IF receive path of a radio
chip, on SKY130 from a single 0.6 V supply (0.57 to 0.63 V, 0 to 70 C). Its cutoff is set from six
pins, and the code range covers 1.0 to 2.0 MHz at every corner and crossing run. Its technique is the body-driven
pseudo-differential pfet pair in weak inversion: each input drives an n-well held 0.2 V below the
supply, and each node's common mode is held by body-sensing common-mode feedback. The circuits are
hand-written SPICE in cells/, one block a file. The gyrator (both of its transconductor pairs, the
three CMFBs and CLx) is drawn by layout/gyrator.py and simulated from its extraction inside the
filter; the other blocks are simulated as schematics with junction areas and estimated wire loads.

```
            +------------------------------ towchannelfilter (tcf_core, vcnK joined to vcnK_fb) ----------+
 inp,inn ---+-> [Gm_in: 3 cores] --> node 1 (C1) <== gyrator: Gm_a1, Gm_a3 -> node x (Cx) ===> node 3 (C3) -+-> outp,outn
 (1 kOhm a  |                     [Rs: core, wells on node 1]   Gm_b1, Gm_b3 <- node x     [RL: core]        |   (0.5 pF
  side)     |                      CMFB1 on node 1              CMFBx on node x            CMFB3 on node 3   |    each)
 iref ------+-> bias --vbn--> dac (16 + code units) --> replica pfet (well at vcm) --> vbp to every core and CMFB
 d5..d0 ----+---------------------^                                                                         |
 vcm -------+-> replica well, CMFB references                                                               |
            +-----------------------------------------------------------------------------------------------+
```

Every core is inverting on each side, and Gm_in's inputs are crossed so the filter is
non-inverting. The gyrator has one crossing in each loop (design review DR-1), so it is a positive
inductor. Each CMFB has a ratio path, which sets the loads' current and the CM loop's speed, and
a slow trim path, which compares the node with vcm at the cores' own drain voltage and removes
the ratio path's error (*Design centre as built*). The IP has no logic: the code is six static pins, and the
tuning loop that will drive them is later work.

![The drawn gyrator](doc/gyrator_layout.png)

The gyrator as drawn (`make layout`): the CMFB of node x at the top, the two CLx MIMs, the four
cores in two rows (pairs A B B A over their interdigitated loads), then the CMFBs of nodes 1 and
3. Its size is in the datasheet (Area).

## Results

The datasheet (*towchannelfilter datasheet*, Results) holds the figure of every row at every
corner, for both netlists, with the runs that made them. This section only says where things
stand. Every binding row of the specification is met at the three locked corners with the
extracted gyrator, and so are the project's own rows and the goal of 55 degrees of CM margin.
In the CI run signoff/gyrator.toml ends SIGNOFF PASS, and signoff/towchannelfilter.toml ends
SIGNOFF OPEN, because the locked rows of the tuning logic are not built yet and stand in
signoff/pending. Each planted fault is caught. The
crossings (`make crossings`) are recorded in *Recorded runs outside CI*.

What is not yet met, and every part of the specification not yet built (the tuning master, its
comparator and logic, the IP with its tuning mode and the whole IP drawn), stands in
signoff/pending, which CI prints before the runs. A stretch row gates nothing, and the datasheet
states which one is missed.

The model (model/, bench model) writes the ladder's state equations with every value from block
runs at the corner, and gives the figures that are too long for transistor runs in CI (*Filter
model*).

![Response over codes](doc/response.png)

## Devices

The input pairs, the DAC's replica and the CMFB's pfets are **pfet_01v8_lvt**: the kit's
pfet_01v8 carries about 10 pA a square at 0.57 V, 0 C with its gate at vss, so no size of it can
carry microamps from a 0.6 V supply (design review DR-9; *Kit check*). The loads, mirrors,
DAC units and switches are **nfet_01v8_lvt**: nfet_01v8 loads would need their gates above the
supply at ss_cold. Every capacitor is the kit's **cap_mim_m3_1**.

## Using it

Two commands do all the set-up and work on a fresh machine with the tools this project names
(ngspice, which they install if it is missing; the klayout Python package, from PyPI; the
SKY130A kit under $PDK_ROOT; Magic and Netgen; and `signoff`):

    make run      # the main job: draws the gyrator, then the whole filter at typical with the
                  # extracted gyrator: its response over all 64 codes and its figures (cutoff,
                  # function, power, THD, noise, CM loops, gyrator, DAC, model), then the plots
                  # in doc/
    make check    # the tests: pytest on the measurement code and the model, then the
                  # layout, then `signoff run` on every configuration in signoff/ (what CI runs)

The Python packages of requirements.txt are installed in a virtual environment, build/venv,
because a Debian python3 refuses pip (where `python3 -m venv` fails, make installs python3-venv
first). The Makefile puts build/venv/bin first on PATH for every recipe, so the benches that
signoff starts use it too. When you run `signoff` or a script by hand, put it first on your own
PATH (`export PATH=$PWD/build/venv/bin:$PATH`) after `make deps`. `make test` runs the tests
alone.

`signoff` is a tool this project needs: the sign-off command installed on the machine. It runs
the benches at the locked corners, checks the drawn gyrator (DRC, LVS, extraction) and judges
each figure against the locked limits in signoff/towchannelfilter.limits.toml and
signoff/gyrator.limits.toml. Only its last line **SIGNOFF PASS** is signed off. What signoff/pending
lists is not signed off by it, and CI prints that list before the runs.

Other targets: `make layout` (build/layout/gyrator.gds, never committed, and
doc/gyrator_layout.png), `make crossings` and `make irefrange` (the crossings and the reference
current off nominal), `make kitcheck` (the DR-9 single-device check), `make vcmlag` and
`make codestep` (DR-11 and DR-12 runs), `make powerup` (vdd, vcm and iref in every order), `make iip3` (the transistor two-tone run that checks the
model's IIP3), `make thdsweep` (THD against amplitude, for the datasheet's plot), `make dac`
(types out cells/dac.spice from cells/gen_dac.py). Their results are in *Recorded runs outside
CI*.

## Layout of the repository

- cells/: gm_core, cmfb, bias, dac (the leaves that signoff supplies), gyrator (drawn, supplied
  from its extraction), tcf_core and towchannelfilter (the levels above, which the benches
  include).
- layout/: gyrator.py, the klayout.db script that draws the gyrator.
- benches/: one plain ngspice deck a bench (cutoff, cmloop, function, powerup, offset, gyrator,
  dac, vcmlag, codestep, kitcheck) with its Python post-processing, the fixture that every
  whole-filter deck includes, and tone.spice, the full-scale tone that the decks and
  measure/tone.py share; thd, noise, power, iip3 and model
  are command benches that first find the codes nearest 1.0 and 2.0 MHz (benches/tcfbench.py);
  benches/modelbench.py is the model's bench; benches/crossings.py runs the crossings from a
  scratch configuration.
- measure/: the measurement code (cutoff finder, coherent FFT and THD, Tian's loop gain and its
  margins, the gyrator's port fit, capacitance per net, code search, two-tone IIP3, noise by
  device group, ngspice readers, SPICE values, the tone read from its deck); model/: the filter's model
  (its topology, the ladder's state equations, its block runs read in, node and well capacitance
  from the netlists, SNDR and IIP3); tests/: their tests, with their inputs in tests/cases/ and
  the planted faults in tests/faults/ (gyrator_uncrossed and dac_bit1_short on the filter,
  wells_merged on the drawn gyrator).
- signoff/: the two configurations, the locked limits (copies of the specification's) and
  pending.
