* tcf_core filter core with loop-break ports
.subckt tcf_core inp inn outp outn iref d5 d4 d3 d2 d1 d0 vcm vdd vss vcn1 vcn1_fb vcnx vcnx_fb vcn3 vcn3_fb

* Gm_in
* Three cores, inputs crossed, the third for the gain lost to output conductance
XGI1 inn inp n1p n1n vbp vcn1_fb vdd vss gm_core
XGI2 inn inp n1p n1n vbp vcn1_fb vdd vss gm_core
XGI3 inn inp n1p n1n vbp vcn1_fb vdd vss gm_core

* Terminations
* Rs at node 1, RL at node 3 (output)
XRS n1p n1n n1p n1n vbp vcn1_fb vdd vss gm_core
XRL outp outn outp outn vbp vcn3_fb vdd vss gm_core

* Floating inductor and CMFBs
XGY n1p n1n outp outn vbp vcm vdd vss vcn1 vcn1_fb vcnx vcnx_fb vcn3 vcn3_fb gyrator

* Bias and DAC
XB iref vbn vdd vss bias
XD d5 d4 d3 d2 d1 d0 vbn vcm vbp vdd vss dac

* Node capacitors
* Grounded MIMs in the predistorted Butterworth ratios, which add CM capacitance too

* C1, 0.07 pF a side, because five core drains already load node 1
XC1P n1p vss sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
XC1N n1n vss sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
* C3, 0.18 pF a side beside the 0.5 pF ADC load
XC3P outp vss sky130_fd_pr__cap_mim_m3_1 w=9.28 l=9.28
XC3N outn vss sky130_fd_pr__cap_mim_m3_1 w=9.28 l=9.28
* vbp decoupling, 4 pF to vdd, because vbp sits a Vsg below vdd
XCB vdd vbp sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* Estimated loads of the undrawn cores
* Input wells 45 fF each, output routes 10 fF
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
* Nodes 1 and 3 about 200 um a side, vbp about 1 mm
CW1P n1p vss 20f
CW1N n1n vss 20f
CW3P outp vss 20f
CW3N outn vss 20f
CWB vbp vss 100f
.ends tcf_core
