* gyrator floating inductor with the three CMFBs
.subckt gyrator ap an bp bn vbp vcm vdd vss vcn1 vcn1_fb vcnx vcnx_fb vcn3 vcn3_fb

* Transconductors
* Every core inverts, so each loop 1-x-1 and 3-x-3 holds one crossing (DR-1).

* Gm_a1: node 1 crossed into node x
XA1 an ap xp xn vbp vcnx_fb vdd vss gm_core
* Gm_a3: node 3 straight into node x
XA3 bp bn xp xn vbp vcnx_fb vdd vss gm_core
* Gm_b1: node x into node 1, straight
XB1 xp xn ap an vbp vcn1_fb vdd vss gm_core
* Gm_b3: node x into node 3, crossed
XB3 xp xn bn bp vbp vcn3_fb vdd vss gm_core

* One CMFB a node
* vcnK and vcnK_fb are joined only in the top cell, so that the cmloop bench can break each loop.
XC1 ap an vcm vbp vcn1 vdd vss cmfb
XCX xp xn vcm vbp vcnx vdd vss cmfb
XC3 bp bn vcm vbp vcn3 vdd vss cmfb

* CLx, 0.24 pF a side to vcnx
* The return to vcnx rather than vss gives the loads' gates a lead on a CM step at node x, while
* the differential mode sees the same capacitor. It holds node x's CM margin.
XCL1 xp vcnx sky130_fd_pr__cap_mim_m3_1 w=10.87 l=10.87
XCL2 xn vcnx sky130_fd_pr__cap_mim_m3_1 w=10.87 l=10.87
.ends gyrator
