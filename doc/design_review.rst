Design review table
===================

The plan was reviewed before any circuit existed (DR-1 to DR-12), again after the first cut for
the loads and node x's CM loop (R2-1, R2-2), and a third time on the first cut as built, with the
crossings, start-up variants and reference-current cases simulated (R3-1 to R3-5). A fourth round
read the plan for the tuning loop before any of it was designed (R4-1 to R4-11). Each row gives
the case that fails, its severity, what was done and the test or run that shows it. When you
change a cell, rerun the tests and runs named in its rows. No finding eased a limit.

A run named "CI" is ``signoff run`` on the configuration named, and "sim B C" is ``signoff sim
signoff/towchannelfilter.toml B --corner C``. Each figure says whether it comes from the schematic
or from the filter with the extracted gyrator.

High severity means that a binding row or the filter's function fails. Medium means that a figure
or a budget is at risk, and low means that a user must be told.

.. list-table::
   :header-rows: 1
   :widths: 8 24 7 24 24 13

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - DR-1
     - Both Gm_a inputs and both Gm_b outputs crossed. Each loop 1-x-1 and 3-x-3 then has zero or
       two crossings, so the gyrator is a negative inductor and the filter rings up from power-up.
     - high
     - One crossing in each loop. Gm_a1 senses node 1 crossed, and Gm_b3 drives node 3 crossed.
     - Row gyrator_inductive on the drawn and extracted gyrator (signoff/gyrator.toml). The gyrator
       bench prints the signed L at 100 kHz and 2 MHz, and the function bench prints growth_db.
       The planted fault gyrator_uncrossed fails the function row.
     - Shown. gyrator_inductive is met at the three corners on the extracted gyrator
       (datasheet, Results), growth_db stays within the power-up figures of the datasheet at every
       corner and crossing, and gyrator_uncrossed fails the function row (CI run). Open in part. The
       apparent L at 100 kHz is under Cx/G^2 (signoff/pending gyrator_inductance).
   * - DR-2
     - The CM path through the gyrator has positive loop gain. A node with only about G of CM
       conductance runs to a rail at power-up while an ota-by-ota bench still shows margin.
     - high
     - One CMFB a node with a CM conductance of N G. The cmloop bench breaks each node's loop in
       turn on the whole filter at codes 0 and 63, and the function bench adds a 50 mV CM kick.
     - Row cm_phase_margin (45 deg) and the project's goal of 55 deg (cmloop bench, CI). Function
       bench kick_peak_mv.
     - Shown. The row and the goal are met at the corners (datasheet, Results) and at
       the crossings (*Recorded runs outside CI*, Crossings). Node x's loop is conditionally stable at
       0 C and 0.57 V. With the CMFB's gain cut by 20 dB every loop keeps a positive margin there too
       (cmloop pm_cut20, same places), and the powerup bench ends within the node_cm limit in every
       order at every corner and crossing, so a start-up state of low gain does not latch.
   * - DR-3
     - Four CMFBs on node 1 fight over one node with their own offsets.
     - medium
     - One CMFB a node, each with its output vcnK and the load-gate net vcnK_fb as two ports, joined
       in the top cell.
     - cells/gyrator.spice and cells/towchannelfilter.spice. The cmloop bench probes each pair.
     - Shown.
   * - DR-4
     - A floating MIM counted once halves fc, so code 63 at the slow corner lands near 1.1 MHz.
     - high
     - Every MIM is grounded, so there is no floating capacitor to count.
     - Cutoff bench at typical against the plan's fc law (within 10%).
     - Not applicable to the built design.
   * - DR-5
     - Moderate inversion and the input wells' gate-bulk capacitance take the span's margin.
     - high
     - Node budget with every well, and the fc law recentred (code 0 at most 0.9 MHz, code 63 at
       least 2.2 MHz over the corners).
     - Rows cutoff_low and cutoff_high at every corner (CI).
     - Shown with the extracted gyrator (datasheet, Results, cutoff_low and cutoff_high),
       and the range holds at every crossing (*Recorded runs outside CI*, Crossings).
   * - DR-6
     - 20 um^2 nfet loads put the input noise at 100 kHz near 275 nV/rtHz.
     - medium
     - Loads of 60 um^2 and input pfets of 150 um^2.
     - Row noise (CI, tt). The noise bench prints each group's share of the input noise power at
       100 kHz, and the model bench sets its own split beside it.
     - Figure met (datasheet, Results, noise). The shares are in *Recorded runs outside
       CI* (Noise by block). The gyrator's cores are over their 50% share, and the total is over the 200
       target, under the 300 limit.
   * - DR-7
     - Step mismatch grows at the binary carries, and a 1 um^2 unit fails the 8% step.
     - medium
     - DAC unit of 12 um^2 (sigma about 4%).
     - Row cutoff_step_mismatch, 10 fixed-seed samples at typical (CI).
     - Shown (datasheet, Results, cutoff_step_mismatch). With 16 fixed units the 0 to 1 step is
       6.2% of current nominal (dac bench). At fs 0.57 V 70 C the off bits' pass pfets leak from
       vbn, and the cutoff falls at three carries (datasheet, Using the filter; signoff/pending
       cutoff_monotonic).
   * - DR-8
     - A model built from G(v), output conductance and MIM values alone misses 20 to 30% of each
       node's capacitance.
     - medium
     - The model takes node capacitances from block AC runs, the netlist's capacitors and the
       extraction.
     - Row model_agreement (model bench, every corner, codes 0, nearest 1.0 and 2.0 MHz, 63).
     - Shown (datasheet, Results, model_agreement). The drawn gyrator enters as its own
       devices' admittance, because the schematic cells' junctions overstate the drawn ones (*Design
       failures*, F18).
   * - DR-9
     - pfet_01v8 carries about 10 pA a square at 0.57 V, 0 C, so no size carries microamps.
     - high
     - pfet_01v8_lvt for the pairs, replica and CMFB pfets, and nfet_01v8_lvt loads.
     - make kitcheck (*Kit check*).
     - Shown.
   * - DR-10
     - A node's CM error moves the G of every core that senses it by about 1% a millivolt.
     - high
     - CMFB that sets the loads' current by ratio, with no error voltage (see R3-2 for the repair).
     - Project row node_cm (function bench, codes 0 and 63, every corner). The model bench
       takes each node's CM from the filter's operating point and prints its cutoff error with
       and without that correction.
     - Shown at the corners (datasheet, Results, node_cm) and at the crossings
       (*Recorded runs outside CI*, Crossings). The model bench prints its cutoff error with and
       without the node CM correction (*Filter model*).
   * - DR-11
     - vdd rising before vcm forward-biases every source-to-well junction, and the CMFBs start from
       vcn = 0.
     - high
     - vcm tracks vdd in the system, and the CMFB pulls every node back to vcm.
     - Function bench from a 10 us ramp at every corner (CI), make vcmlag, and the powerup bench
       with vdd, vcm and iref in every order (project row powerup_node_cm for iref 20 us late, code
       0, in CI; make powerup for every order, *Recorded runs outside CI*).
     - Shown. The function bench's power-up and the powerup bench in every order of
       arrival are in the datasheet (Power-up and code changes), and make vcmlag and make powerup in
       *Recorded runs outside CI*. No node latched at any corner or crossing.
   * - DR-12
     - A code step from 0 to 63 moves vbp by about 50 mV and kicks each node's CM.
     - medium
     - 4 pF vbp decoupling, and CMFB bandwidth well above the vbp settling.
     - make codestep (*Recorded runs outside CI*).
     - Run recorded, open. The output CM and vbp after each step are in the datasheet
       (Power-up and code changes). vbp takes about twice DR-12's 1 us to come within 1 mV, and a run
       without the 4 pF MIM was no faster (*Recorded runs outside CI*, vbp settling after a code step;
       signoff/pending vbp_settling).
   * - R2-1
     - nfet_01v8 loads need vcn above the supply at ss_cold and load node 1 with about 1 pF of
       drain.
     - high
     - nfet_01v8_lvt loads 60/1 sized at ss_cold for the 2 MHz code.
     - Project row vcn1_headroom (function bench, CI).
     - Kept as the project row vcn1_headroom, now at codes 0, 32 and 63, with the loads
       at 150/1 for a 20 mV design target (datasheet, Results, and *Recorded runs outside CI*,
       Crossings and Loads).
   * - R2-2
     - Node x's CM loop had 25 to 29 degrees with Is/Id = 2.
     - high
     - Is/Id = 1 and node x's MIM grounded.
     - Goal of 55 deg on cm_phase_margin (cmloop bench, CI).
     - Goal met (datasheet, Results, cm_phase_margin).
   * - R3-1
     - At sf, 0.57 V, 0 C the replica leaves the DAC units 14 mV of vbp at code 63, and fc_hi is
       1.49 MHz with cap high.
     - high
     - Pair, replica and CMFB pfets at L = 1 um with the same gate area and the replica 1.6 times a
       core side. This is attempt 2 of the three allowed (*Recorded runs outside CI*, DAC headroom,
       and *Design failures*, F14). Attempt 2 also cut the offset to 14 units, which the replica
       alone made unneeded. It is back at the specification's 16, held by the project row
       dac_offset (*Design failures*, F27).
     - Cutoff and dac benches at sf 0.57 V 0 C cap high (make crossings, *Recorded runs outside
       CI*).
     - Fixed. fc_hi at sf 0.57 V 0 C cap high is in *Recorded runs outside CI*
       (Crossings). vbp there at code 63 is under the plan's 0.1 V, so the top codes still compress
       (signoff/pending dac_headroom).
   * - R3-2
     - The CMFB pfets sit at Vsd = vdd - vcn (0.1 V at ss_cold) against the cores' 0.2 V. Node 1
       is 12.7 mV high at ss_cold code 32, and at code 63 it is 17.6 mV high at ss_cold and 35.9 mV
       at fs 0.57 V 0 C.
     - high
     - The CMFB keeps its ratio path and gains a slow trim path that compares the node with vcm at
       the cores' drain voltage and drives a sink at vcn (*Design failures*, F11 to F13 and F15).
     - Project row node_cm_error (at most 5 mV, codes 0 and 63, three corners), and the function
       bench at the crossings (make crossings).
     - Fixed at the three corners (datasheet, Results, node_cm and powerup_node_cm) and
       at every crossing in every order of arrival (*Recorded runs outside CI*, Crossings and Power-up
       in every order), with the trim's start-up hold (*Design failures*, F21 to F26).
   * - R3-3
     - The model cannot take its mismatch from the offset runs of another bench.
     - medium
     - The model bench makes its own fixed-seed mismatch runs.
     - Model bench prints the pair offset sigma it drew, and a unit test runs with an empty
       mismatch table.
     - Shown. The drawn sigmas and the model's output offset are in *Filter model* (Figures),
       beside the offset bench's figure.
   * - R3-4
     - Once the estimates leave the drawn cells, node 1 carries 105 fF and node 3 75 fF that block
       admittances no longer show.
     - medium
     - The model takes every capacitor of the netlist it simulates and the extraction.
     - Model bench prints each node's total capacitance, and a unit test adds 100 fF on node 1.
     - Shown. The model bench prints each node's total capacitance (*Filter model*), and
       the test passes.
   * - R3-5
     - At 1.2 uA of iref fc_lo is above 1.0 MHz at fast and hot with cap low. At 0.8 uA fc_hi
       falls near 2.0 MHz at ss_cold with cap high.
     - low
     - None in the circuit, because the bench reference is exact. The datasheet states the iref
       range over which the code range holds.
     - make irefrange (*Recorded runs outside CI*).
     - Recorded (make irefrange, extracted gyrator, *Recorded runs outside CI*). The
       datasheet gives the iref range over which the code range holds.
   * - R4-1
     - A switched-capacitor reference in MIM moves -11.1% at ss_cold and +11.6% at ff_hot, while
       the nodes, which are about 85% device capacitance, move about 1%. The tuned cutoff is then
       10.4% off at both locked extremes.
     - high
     - The master is a replica of the gyrator section whose nodes 1 and 3 copy the filter's device
       by device, so its frequency follows the filter's G / C.
     - Master bench, k_err_pct at codes 0, 32 and 63 at every corner (within 2%), and the tuning
       bench's tune_err_pct at ss_cold and ff_hot.
     - Open. The master and the tuning loop are not built (signoff/pending tcf_master, tcf_tuned).
   * - R4-2
     - In a balance of G dV against charge packets, the master's 5.8 mV input offset sigma against
       at most 100 mV of dV is a 5.8% sigma error in G.
     - high
     - The master oscillates and the logic counts whole periods, so a static offset moves only the
       duty cycle of osc.
     - Master bench over 10 fixed-seed samples at tt, worst k_err_pct.
     - Open. The master is not built (signoff/pending tcf_master).
   * - R4-3
     - With an integrator, the settle rule, the ripple at the strobe and the 300 us tuning time
       could not all hold (2.1 to 6.4% of ripple error).
     - medium
     - No integrator. Each trial counts clk_ref cycles over 16 periods of osc, about 190 us in all.
     - Tuning bench, tune_time_us at tgt 31 and 63. The SystemVerilog testbench checks the window
       count for every target.
     - Open. The tuning logic is not built (signoff/pending tune_fsm, tcf_tuned).
   * - R4-4
     - A reference string from vdd through vcm moves the wells' CM by 1.9 mV over the supply range
       (about 5% of cutoff) and puts about 2 uA into vcm.
     - medium
     - The replica master needs no voltage reference. Its wells sit on its own nodes, and vcm
       carries junction current only.
     - Tuning bench at both ends of the supply (crossings run). The datasheet states vcm's current.
     - Open. The tuning loop is not built (signoff/pending tcf_tuned).
   * - R4-5
     - 33 to 57 flip-flops on clk_ref take 21.6 to 37.3 uW at 16 MHz before the clock tree, over
       the logic's 20 uW.
     - medium
     - Only the synchroniser and the two counters run on clk_ref, tgt and m are captured once, and
       clk_ref is gated after done.
     - tuneflow bench, the routed logic's power from the testbench's activity (project row, within
       12 uW).
     - Open. The tuning logic is not built (signoff/pending tune_fsm,
       towchannelfilter:spec:tune_slack).
   * - R4-6
     - The kit gives the n-wells' capacitance to substrate no corner. The schematic carries
       estimates and the extraction Magic's fixed value, so no locked corner moves it.
     - medium
     - The replica master of the tuning loop will track the wells (not built). Until then the
       model bench scales the wells that are signal nodes by +10% and -10% and prints the cutoff's
       change (*Filter model*, well capacitance).
     - Model bench fc_well_p10_pct and fc_well_m10_pct, with a unit test on a ladder whose node x
       is all well and one in which a well is missing.
     - Shown. 10% of the wells moves the cutoff by -0.53 and +0.54% at tt and ss_cold and by
       -0.53 and +0.53% at ff_hot, the largest of four codes (sim model C, extracted gyrator). The
       wells without a corner are about 5% of each node (121 of 2480 fF at node 1), not 85%, because
       the pfets' junctions and gate-to-body capacitance come from the kit's models at the corner.
       The tests pass. Open until the master is built.
   * - R4-7
     - A negative core across port 1 or 3 makes the mode v1 = v3 a latch. At 1.5 times each port's
       losses, D(s) has a real root at +3.26 /us while the complex pair is damped.
     - high
     - The negative conductance sits at node x only, sized from the marginal value with a margin of
       1.5, so both ports stay net positive.
     - Master bench, the linearised master's roots at ss_cold and ff_hot, codes 0 and 63, and
       transients kicked with v1 = v3 and v1 = -v3.
     - Open. The master is not built (signoff/pending tcf_master).
   * - R4-8
     - Nothing limited the amplitude below the wells' conduction. Compression by the cores reaches
       near 180 mV a side, 0.38 V of forward bias, and moves k by 3 to 11%.
     - high
     - The negative core's current is limited so that the amplitude settles near 15 mV a side, and
       tune_cmp is AC-coupled with hysteresis below that.
     - Master bench, amplitude, forward bias and k_err_pct at ss_cold and ff_hot, and k with the
       amplitude halved and doubled (within 0.3%).
     - Open. The master and tune_cmp are not built (signoff/pending tcf_master, tune_cmp).
   * - R4-9
     - Joining the master's 5.2 pF of gate to vbp at once makes vbp jump 81 to 148 mV, and every
       core falls to a few percent of its current for up to 0.8 us.
     - high
     - Join in two steps, through a weak device for about 10 us and then the switch. Off, the gates
       sit at vdd.
     - Tuning bench, vbp's largest step at en_m and the node CMs at the end of the wait, at ss_cold
       and fs 0.57 V 0 C, code 0.
     - Open. The master is not built (signoff/pending tcf_master).
   * - R4-10
     - The plan's allocations add to 105.8 uW at tt and code 38, which the search visits at tgt 63.
     - high
     - The power row holds in the tuning mode too: master at most 20 uW, tune_cmp 3 uW, logic 12
       uW, 96 uW in all.
     - Tuning bench, mean power over the windows at the code nearest 2.0 MHz at tt, held to 100 uW.
     - Open. The tuning loop is not built (signoff/pending tcf_tuned).
   * - R4-11
     - With no oscillation, each trial counted osc edges with no clk_ref bound, so busy stayed high
       forever with the master on.
     - high
     - Every wait and window is bounded by a clk_ref count. After 1024 cycles without 16 periods
       the FSM sets err_osc, switches the master off, holds code 32 and raises done.
     - SystemVerilog testbench with osc held at 0, at 1 and stopped mid-window, and the reset test
       with osc held.
     - Open. The tuning logic is not built (signoff/pending tune_fsm).
