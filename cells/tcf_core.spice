* tcf_core filter core with loop-break ports
.subckt tcf_core inp inn outp outn iref d5 d4 d3 d2 d1 d0 vcm vdd vss vcn1 vcn1_fb vcnx vcnx_fb vcn3 vcn3_fb
* Gm_in: three cores in parallel, inputs crossed. Two would give 0 dB with ideal cores; each
* core's output conductance (about G/5.5 at L = 1) loads nodes 1, x and 3 and costs about 5 dB,
* which the third core buys back (doc/failures.md).
XGI1 inn inp n1p n1n vbp vcn1_fb vdd vss gm_core
XGI2 inn inp n1p n1n vbp vcn1_fb vdd vss gm_core
XGI3 inn inp n1p n1n vbp vcn1_fb vdd vss gm_core
* Rs at node 1, RL at node 3 (the output)
XRS n1p n1n n1p n1n vbp vcn1_fb vdd vss gm_core
XRL outp outn outp outn vbp vcn3_fb vdd vss gm_core
* Floating inductor and the three CMFBs
XGY n1p n1n outp outn vbp vcm vdd vss vcn1 vcn1_fb vcnx vcnx_fb vcn3 vcn3_fb gyrator
* Bias and DAC: vbp follows the code through the replica
XB iref vbn vdd vss bias
XD d5 d4 d3 d2 d1 d0 vbn vcm vbp vdd vss dac

* Node capacitors
* Every MIM is grounded, so it adds CM capacitance too. The three MIMs keep the ladder's ratios of
* a Butterworth predistorted for the cores' output conductance; each was cut by about 11% of its
* node's total once the trim's sense wells and the fingered pair lowered the fc law (doc/failures.md).
* C1, 0.37 pF a side
XC1P n1p vss sky130_fd_pr__cap_mim_m3_1 w=13.45 l=13.45
XC1N n1n vss sky130_fd_pr__cap_mim_m3_1 w=13.45 l=13.45
* C3, 0.29 pF a side beside the 0.5 pF ADC load
XC3P outp vss sky130_fd_pr__cap_mim_m3_1 w=11.89 l=11.89
XC3N outn vss sky130_fd_pr__cap_mim_m3_1 w=11.89 l=11.89
* vbp decoupling to vdd (vbp is a Vsg below vdd): 4 pF. With the replica's 1/gm (about 11 kOhm at
* code 32, estimated from its current) that is a time constant near 50 ns, plus the cores' gates;
* the code-step run (doc/records.md) shows the output CM settled 10 us after a step, and the 1 us
* of DR-12 is not yet shown.
XCB vdd vbp sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* Estimated loads of the undrawn cores
* The drawn gyrator carries its own extracted capacitance, so only Gm_in, Rs and RL get estimates
* here: each input n-well to substrate (about 350 um^2 at 0.1 fF/um^2 plus its edge, 45 fF) and
* each output's route (about 100 um at 0.1 fF/um, 10 fF).
CGI1WP inp vss 45f
CGI1WN inn vss 45f
CGI1OP n1p vss 10f
CGI1ON n1n vss 10f
CGI2WP inp vss 45f
CGI2WN inn vss 45f
CGI2OP n1p vss 10f
CGI2ON n1n vss 10f
CGI3WP inp vss 45f
CGI3WN inn vss 45f
CGI3OP n1p vss 10f
CGI3ON n1n vss 10f
CRSWP n1p vss 45f
CRSWN n1n vss 45f
CRSOP n1p vss 10f
CRSON n1n vss 10f
CRLWP outp vss 45f
CRLWN outn vss 45f
CRLOP outp vss 10f
CRLON outn vss 10f

* Estimated routes until drawn
* Node 1 and node 3 between the gyrator and the undrawn cores (about 200 um a side), vbp (about
* 1 mm).
CW1P n1p vss 20f
CW1N n1n vss 20f
CW3P outp vss 20f
CW3N outn vss 20f
CWB vbp vss 100f
.ends tcf_core
