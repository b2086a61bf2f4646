# Review table

Each finding of the design review of the plan (DR-1 to DR-12) and of its second review (cases
R2-1 and R2-2, found by reading the plan; each was checked here by simulation), the test or run
that shows it, and its status now. Runs are named as in doc/design.md (CI run: `signoff run
signoff/towchannelfilter.toml`; sim B C: `signoff sim ... B --corner C`); all are schematic.

| finding | test or run | status |
|---|---|---|
| DR-1 gyrator crossings made a negative inductor | gyrator bench (sim gyrator tt): L = +4.65 mH at 100 kHz, Q 0.19; at 2 MHz +6.42 mH, Q 0.77; at 100 kHz +5.91 mH ss_cold, +4.43 mH ff_hot (sim gyrator C). Function bench: growth_db = 0 at every corner (CI run). Planted fault gyrator_uncrossed (Gm_b3 uncrossed) fails the function row (CI run, faults) | shown: L positive. Open: L is 12.5% under Cx/G^2 = 5.31 mH at tt (8% at ss_cold, 15% at ff_hot), the plan asked 10% (signoff/pending gyrator_inductance). The gyrator bench is not run by CI (no row uses it until the analog configuration exists) |
| DR-2 CM loop through the gyrator has positive gain | cmloop bench on the whole filter, each node's loop broken in turn, codes 0 and 63, every corner (CI run): worst margin 60.3 deg; function bench's 50 mV CM kick: output CM returns, largest excursion 4.4 mV tt, 9.2 mV ss_cold, 9.3 mV ff_hot (CI run) | shown. CM feedback conductance is 5 G + Rs at node 1, 2 G at node x, 2 G + RL at node 3: node x is under the plan's 4 G, by choice (R2-2, failures F8); with node x's CMFB open its DC loop gain is negative at some corners (sign_c*_nx = -1 in the cmloop figures), the gyrator's CM gain exceeding node x's own conductance; the margin is read from the crossover (measure/loop.py) |
| DR-3 one CMFB a node, loop-break ports | gyrator cell: three CMFBs, ports vcnK and vcnK_fb joined in towchannelfilter; the cmloop bench probes each | shown |
| DR-4 floating capacitors counted once | every MIM is grounded in the first cut (node budget in doc/design.md), so there is no floating cap to count; the cutoff bench at typical: code 32 at 2.07 MHz against the plan's law of about 1.94 MHz (7%) | not applicable to the built design; cutoff within 10% of the plan's law |
| DR-5 moderate inversion and gate-bulk capacitance | kit check (body gm/I 6.0 to 5.0 /V from code 0 to 63, about 55% of (n-1)/(n Ut)); node budget books every well (doc/design.md); cutoff bench: code 0 at most 0.85 MHz, code 63 at least 2.53 MHz over the corners (CI run) | shown for the span (code 0 below 0.9 MHz at every corner, code 63 above 2.2 MHz). The 90% body gm/I target cannot be met with the kit (doc/kitcheck.md) |
| DR-6 loads' flicker noise | noise bench (CI run, tt): 207.8 nV/rtHz at 100 kHz, 219.8 at 10 kHz (code 5): the 1/f part is small; loads 60 um^2, inputs 150 um^2 | figure met. Open: each group's share is not printed (signoff/pending noise_shares) |
| DR-7 step mismatch at the binary carries | cutoff_step_mismatch, 10 fixed-seed samples at typical (CI run): worst 5.76%; DAC unit 12 um^2, sigma 4.05% (doc/dac.md) | shown |
| DR-8 model left out device capacitances | model not built; the ladder's equations are in model/ladder.py (tested), its node capacitances from block admittances are in doc/design.md | open (signoff/pending model, towchannelfilter:spec:model_agreement) |
| DR-9 pfet_01v8 cannot carry the current at 0.6 V | kit check (doc/kitcheck.md): pfet_01v8 10 pA a square at ss_cold; nfet_01v8 loads need vcn above vdd | shown: pfet_01v8_lvt and nfet_01v8_lvt throughout (failures F1) |
| DR-10 node CM error becomes a G error | function bench prints V(node) - vcm at nodes 1, x, 3 (CI run): 2.2, 1.0, 1.2 mV at tt; 12.7, 4.7, 8.5 mV at ss_cold; -5.7, -2.9, -4.4 mV at ff_hot | open at the corners (signoff/pending node_cm_error; failures F7). The model's node-CM correction waits for the model |
| DR-11 power-up with vcm before or after vdd | function bench from a 10 us ramp at every corner (CI run): output CM 1.2 mV tt, 8.5 mV ss_cold, -4.4 mV ff_hot from vcm at 90 to 100 us; vcm lagging vdd by 5 us (make vcmlag, doc/records.md): recovers to the same levels, no latch | shown for start-up; open: the 5 mV bound is missed at ss_cold (signoff/pending output_cm_powerup) |
| DR-12 code changes while running | make codestep (doc/records.md): code 32 to 0 to 63 with the tone running; largest output CM excursion 15 to 18 mV, settled within 10 us at every corner | run recorded; open: the plan's 1 us vbp settling is not shown (the bit-5 gate net alone takes 0.5 to 0.9 us, doc/dac.md) |
| R2-1 nfet loads' drains use up node 1's capacitance | kit check and node budget: with nfet_01v8_lvt 60/1 loads a core output is 154 fF, node 1 holds 1.89 pF of devices and 0.64 pF of MIM | held for the plan (nfet_01v8 loads would not fit); fixed by the lvt loads sized at ss_cold for the 2 MHz code (F1). Kept as the project's row vcn1_headroom (signoff/towchannelfilter.toml): node 1's vcn stays below vdd - 0.1 V at code 32, by 88 mV tt, 23 mV ss_cold, 167 mV ff_hot (CI run, function bench) |
| R2-2 node x's CM loop cannot reach 45 degrees | cmloop bench (CI run): node x 25 to 29 deg with Is/Id = 2; 60 to 66 deg with Is/Id = 1 (2 G at node x) and node x's MIM grounded | held for the plan; fixed (F8). Kept as a goal on the locked row's figure: cm_phase_margin at least 55 deg (signoff/towchannelfilter.toml); 60.3 deg worst (CI run) |
