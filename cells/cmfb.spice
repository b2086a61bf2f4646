* cmfb: common-mode feedback for one node
.subckt cmfb outp outn vcm vbp vcn vdd vss

* Proportional path
* Sense pfets, wells at the node: 0.375 I0 each at the cores' L and current density (Is = 0.75 I0)
XSP ns vbp vdd outp sky130_fd_pr__pfet_01v8_lvt w=56.25 l=1 ad=16.31 as=16.31 pd=113.1 ps=113.1
XSN ns vbp vdd outn sky130_fd_pr__pfet_01v8_lvt w=56.25 l=1 ad=16.31 as=16.31 pd=113.1 ps=113.1
* Reference pfets, wells at vcm: 0.84 I0 each, Is + Id + 0.18 I0 of headroom for the trim sink
XRP vcn vbp vdd vcm sky130_fd_pr__pfet_01v8_lvt w=126 l=1 ad=36.54 as=36.54 pd=252.6 ps=252.6
XRN vcn vbp vdd vcm sky130_fd_pr__pfet_01v8_lvt w=126 l=1 ad=36.54 as=36.54 pd=252.6 ps=252.6
* Sense mirror 1:1 at the loads' density and L
XM1 ns ns vss vss sky130_fd_pr__nfet_01v8_lvt w=45 l=1 ad=13.1 as=13.1 pd=90.6 ps=90.6
XM2 vcn ns vss vss sky130_fd_pr__nfet_01v8_lvt w=45 l=1 ad=13.1 as=13.1 pd=90.6 ps=90.6
* vcn diode, 0.75 of one load, so Is/Id = 1 and the CM conductance is N G for N cores
XMD vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=45 l=1 ad=13.1 as=13.1 pd=90.6 ps=90.6

* Trim integrator
* The proportional path alone leaves the node 5 to 36 mV off vcm, because its pfets drain at vcn
* and the vcn diode's drain is not at vcm. This slow stage compares the node with vcm at equal
* drain voltages and moves the sink at vcn until the error is gone.
* Sense pfets, wells at the node: L = 6 for gmb x ro near 17, about 2% of I0 each
XTSP h vbp vdd outp sky130_fd_pr__pfet_01v8_lvt w=7 l=6 ad=2.03 as=2.03 pd=14.6 ps=14.6
XTSN h vbp vdd outn sky130_fd_pr__pfet_01v8_lvt w=7 l=6 ad=2.03 as=2.03 pd=14.6 ps=14.6
* Reference pfets, wells at vcm: equal to the sense pair
XTRP t vbp vdd vcm sky130_fd_pr__pfet_01v8_lvt w=7 l=6 ad=2.03 as=2.03 pd=14.6 ps=14.6
XTRN t vbp vdd vcm sky130_fd_pr__pfet_01v8_lvt w=7 l=6 ad=2.03 as=2.03 pd=14.6 ps=14.6
* Mirror at L = 4 (gm x ro near 140), so h is the high-impedance node
XTD t t vss vss sky130_fd_pr__nfet_01v8_lvt w=8.4 l=4 ad=2.44 as=2.44 pd=17.4 ps=17.4
XTM h t vss vss sky130_fd_pr__nfet_01v8_lvt w=8.4 l=4 ad=2.44 as=2.44 pd=17.4 ps=17.4
* Trim sink, 5 times XTD at its density: about 0.19 I0 with h at t, so h stays near t
XMT vcn h vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=4 ad=12.2 as=12.2 pd=84.6 ps=84.6
* Integrating capacitance from h to t: a pfet with source, drain and well on t. It keeps the trim
* well below the CM loop's crossover. It is tied to t rather than vss, so h rises with t at
* power-up instead of slewing up from 0 V on the trim current.
XCT t h t t sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
.ends cmfb
