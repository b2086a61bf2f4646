* gyrator: the floating inductor alone, code 32 (hand-written bench; DR-1)
* Node a is driven differentially through 1 kOhm a side, node b is held at vcm; the impedance into
* node a, per side, gives the signed inductance L = Im(Z)/w and Q = Im(Z)/Re(Z), at 100 kHz and at
* 2 MHz (the cutoff near code 32). A separate core at the same bias gives G, so that the plan's
* L = Cx/G^2 (Cx = 1.97 pF a side at node x, tcf_core's node budget) can be set beside it.
vdd vdd 0 {vdd}
vcm vcm 0 {vdd-0.2}
iref vdd iref dc 1u
XB iref vbn vdd 0 bias
XD d5 d4 d3 d2 d1 d0 vbn vcm vbp vdd 0 dac
* vbp decoupling as in tcf_core
XCB vdd vbp sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
* code 32: d5 high through 1 kOhm, the others low
vb5 b5 0 {vdd}
rb5 b5 d5 1k
rb4 d4 0 1k
rb3 d3 0 1k
rb2 d2 0 1k
rb1 d1 0 1k
rb0 d0 0 1k
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
rsp sp inp 1k
rsn sn inn 1k
vmp inp ap dc 0
vmn inn an dc 0
vbp0 bp vcm dc 0
vbn0 bn vcm dc 0
XG ap an bp bn vbp vcm vdd 0 vcn1 vcn1 vcnx vcnx vcn3 vcn3 gyrator
* G of one core at this bias: inputs driven, outputs held at vcm, loads at node x's vcn
vgp gp vcm dc 0 ac 0
vgn gn vcm dc 0 ac 0
vop op vcm dc 0
von on vcm dc 0
X2 gp gn op on vbp vcnx vdd 0 gm_core
.control
set num_threads=1
ac lin 20 100k 2meg
let w = 2*pi*frequency
let z = v(ap)/i(vmp)
let lz = imag(z)/w
let qz = imag(z)/real(z)
let l100 = 1e6*lz[0]
let lfc = 1e6*lz[19]
let q100 = qz[0]
let qfc = qz[19]
echo "l_uh = $&l100"
echo "q_100k = $&q100"
echo "l_fc_uh = $&lfc"
echo "q_fc = $&qfc"
alter vsp acmag=0
alter vsn acmag=0
alter vgp acmag=0.5
alter vgn acmag=-0.5
ac lin 20 100k 2meg
let g = real(i(von)-i(vop))
let gus = 1e6*g[0]
let lplan = 1e6*1.97e-12/(g[0]*g[0])
echo "g_us = $&gus"
echo "l_plan_uh = $&lplan"
.endc
.end
