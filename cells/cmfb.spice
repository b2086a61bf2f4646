* cmfb common-mode feedback
.subckt cmfb outp outn vcm vbp vcn vdd vss

* Proportional path
* Sense pfets, wells at the node, 0.375 I0 each at the cores' L and density
XSP ns vbp vdd outp sky130_fd_pr__pfet_01v8_lvt w=56.25 l=1 nf=6 ad=16.31 as=16.31 pd=113.1 ps=113.1
XSN ns vbp vdd outn sky130_fd_pr__pfet_01v8_lvt w=56.25 l=1 nf=6 ad=16.31 as=16.31 pd=113.1 ps=113.1
* Reference pfets, wells at vcm, 0.89 I0 each, about 0.28 I0 left for the trim sink
XRP vcn vbp vdd vcm sky130_fd_pr__pfet_01v8_lvt w=133.5 l=1 nf=10 ad=38.71 as=38.71 pd=267.6 ps=267.6
XRN vcn vbp vdd vcm sky130_fd_pr__pfet_01v8_lvt w=133.5 l=1 nf=10 ad=38.71 as=38.71 pd=267.6 ps=267.6
* Sense mirror 1:1 at the loads' density and L
XM1 ns ns vss vss sky130_fd_pr__nfet_01v8_lvt w=112.5 l=1 nf=12 ad=32.63 as=32.63 pd=225.6 ps=225.6
XM2 vcn ns vss vss sky130_fd_pr__nfet_01v8_lvt w=112.5 l=1 nf=12 ad=32.63 as=32.63 pd=225.6 ps=225.6
* vcn diode, 0.75 of a load, so that Is/Id = 1 and the CM conductance is N G
XMD vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=112.5 l=1 nf=12 ad=32.63 as=32.63 pd=225.6 ps=225.6

* Trim integrator
* The proportional path leaves the node 5 to 36 mV off vcm, because its drains are not at vcm.
* This slow stage compares the node with vcm at equal drain voltages.

* Sense pfets, wells at the node, 24/6 for gmb ro near 17 at 2.0 to 2.3% of I0
XTSP h vbp vdd outp sky130_fd_pr__pfet_01v8_lvt w=24 l=6 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTSN h vbp vdd outn sky130_fd_pr__pfet_01v8_lvt w=24 l=6 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* Reference pfets, wells at vcm, same as the sense pair
XTRP t vbp vdd vcm sky130_fd_pr__pfet_01v8_lvt w=24 l=6 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTRN t vbp vdd vcm sky130_fd_pr__pfet_01v8_lvt w=24 l=6 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* Mirror, L = 4 to make h the high-impedance node, W = 16.8 for t at 0.40 V at ss_cold code 63
XTD t t vss vss sky130_fd_pr__nfet_01v8_lvt w=16.8 l=4 ad=4.872 as=4.872 pd=34.18 ps=34.18
XTM h t vss vss sky130_fd_pr__nfet_01v8_lvt w=16.8 l=4 ad=4.872 as=4.872 pd=34.18 ps=34.18
* Trim sink, 5 times XTD, about 0.21 I0 with h at t (0.09 to 0.38 I0 needed)
* Keep L = 4, because its gate holds node x's margin. L = 2 at the same density lost 4 to 6
* degrees there.
XMT vcn h vss vss sky130_fd_pr__nfet_01v8_lvt w=84 l=4 nf=5 ad=24.36 as=24.36 pd=168.6 ps=168.6
* h to t capacitance, tied to t so that h rises with t at power-up
XCT t h t t sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6

* Trim start-up hold
* XHS and XHSN tie h to t while release is low, so the trim starts tens of mV from its end, not
* 0.2 V.
* Once vdd, vcm and iref are present, XHV and XHD drain wait, and release rises 5 to 15 us later
* at code 0.

* Switch in XCT's well, 10/0.6 for about 1 uS at fs 0.57 V 0 C
XHS h release t t sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
* nfet half of the switch, gate on wait: with t near 0.3 V the pfet alone passes a few nA at
* sf 0.57 V 0 C, and h fell 150 mV below t while vcm was absent
XHSN h wait t vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Timing capacitance to vdd, so that wait starts high in any order
XHC wait vdd wait wait sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Reset while vcm is absent, L = 16 to leak a third of the drain at vsg = 0.2 V at fs 0.63 V 70 C
XHR wait vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Drain gated by vcm, so the reset only fights its leakage while vcm is absent. 16/0.6 so that the
* stack carries within 20% of XHD alone at code 0.
XHV wait vcm hm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.6 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Drain on a copy of the trim reference, twice XTD's W/L, so release comes 5 to 15 us after the
* last arrival at code 0, cold (2/1 let go 25 us late at sf 0.57 V 0 C)
XHD hm t vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Inverter, threshold well below wait while vdd ramps
XHP release wait vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHN release wait vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cmfb
