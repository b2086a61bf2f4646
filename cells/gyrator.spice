* gyrator: floating inductor between node 1 (a) and node 3 (b), with the three CMFBs (hand-written).
* Every core is inverting. One crossing per loop (DR-1): Gm_a1 senses node 1 crossed and Gm_a3 node 3
* straight into node x; Gm_b1 drives node 1 straight and Gm_b3 drives node 3 crossed. Then
* CLx dvx/dt = G (v1 - v3) and the current leaving node 1 and entering node 3 is G vx: L = CLx / G^2.
* One CMFB per node (DR-3); each brings out its output vcnK and the load-gate net vcnK_fb that it
* drives, joined by a wire in the top cell, so the cmloop bench can break each loop in turn.
.subckt gyrator ap an bp bn vbp vcm vdd vss vcn1 vcn1_fb vcnx vcnx_fb vcn3 vcn3_fb
* Gm_a1: node 1 crossed into node x
XA1 an ap xp xn vbp vcnx_fb vdd vss gm_core
* Gm_a3: node 3 straight into node x
XA3 bp bn xp xn vbp vcnx_fb vdd vss gm_core
* Gm_b1: node x into node 1, straight
XB1 xp xn ap an vbp vcn1_fb vdd vss gm_core
* Gm_b3: node x into node 3, crossed
XB3 xp xn bn bp vbp vcn3_fb vdd vss gm_core
* One CMFB a node
XC1 ap an vcm vbp vcn1 vdd vss cmfb
XCX xp xn vcm vbp vcnx vdd vss cmfb
XC3 bp bn vcm vbp vcn3 vdd vss cmfb
* CLx, 0.34 pF a side, grounded rather than floating: its CM capacitance holds node x's CM loop
* margin (floating, it would add none)
XCL1 xp vss sky130_fd_pr__cap_mim_m3_1 w=12.98 l=12.98
XCL2 xn vss sky130_fd_pr__cap_mim_m3_1 w=12.98 l=12.98
.ends gyrator
