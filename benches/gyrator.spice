* gyrator testbench, code 32 bias

* Supplies and reference
vdd vdd 0 {vdd}
vcm vcm 0 {vdd-0.2}

* Bias
* The bench makes vbp with its own copy of the DAC's replica, fed the nominal code-32 current
* (48 units of 118 nA), so that the drawn gyrator is the only cell of the project in the run.
ibias vbp 0 dc 5.66u
XR vbp vbp vdd vcm sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=16 ad=69.6 as=69.6 pd=480.6 ps=480.6
XCB vdd vbp sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* Drive node a
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
rsp sp inp 1k
rsn sn inn 1k
vmp inp ap dc 0
vmn inn an dc 0

* Hold node b at vcm
vbp0 bp vcm dc 0
vbn0 bn vcm dc 0

* DUT, CM loops closed
XG ap an bp bn vbp vcm vdd 0 vcn1 vcn1 vcnx vcnx vcn3 vcn3 gyrator

* G reference, one core pfet
vgp gp vcm dc 0 ac 0
vdg dg vcm dc 0
XGP dg vbp vdd gp sky130_fd_pr__pfet_01v8_lvt w=150 l=1 nf=12 ad=43.5 as=43.5 pd=300.6 ps=300.6

.control
* Run on one thread
set num_threads=1

* Measure node a's impedance
ac lin 20 100k 2meg
let w = 2*pi*frequency
let z = v(ap)/i(vmp)
let lz = imag(z)/w
let qz = imag(z)/real(z)
let l100 = 1e6*lz[0]
let lfc = 1e6*lz[19]
let q100 = qz[0]
let qfc = qz[19]

* Print L and Q
echo "l_uh = $&l100"
echo "q_100k = $&q100"
echo "l_fc_uh = $&lfc"
echo "q_fc = $&qfc"

* Write the admittance
let ya = 1/z
wrdata gyrator_ya.txt ya

* Measure node b's admittance
alter vsp acmag=0
alter vsn acmag=0
alter vbp0 acmag=0.5
alter vbn0 acmag=-0.5
ac lin 20 100k 2meg
let yb = -i(vbp0)/v(bp)
wrdata gyrator_yb.txt yb
alter vbp0 acmag=0
alter vbn0 acmag=0

* Measure G and the design L = Cx/G^2 with Cx = 1.97 pF
alter vgp acmag=1
ac lin 20 100k 2meg
let g = -real(i(vdg))
let gus = 1e6*g[0]
let lplan = 1e6*1.97e-12/(g[0]*g[0])
echo "g_us = $&gus"
wrdata gyrator_g.txt g
echo "l_plan_uh = $&lplan"
.endc
.end
