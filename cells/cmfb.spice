* cmfb: body-sensing common-mode feedback for one node (hand-written, first cut).
* Sense pfets (wells at outp, outn) and reference pfets (wells at vcm) share vbp with the cores, so
* every current here is a fixed ratio of one core side's current I0. The sense current Is is
* mirrored and taken from the reference current Ir; the rest, Id = Ir - Is, feeds the nfet diode MD,
* a ratioed copy of the loads, that makes vcn. At balance (node CM = vcm) Id = 0.75 I0 and MD is
* 0.75 of one load, so the loads carry exactly I0 by ratio (DR-10). A rising output CM lowers Is,
* raises Id and vcn: negative feedback. CM conductance per side = N G Is/Id = N G for N cores
* (Is/Id = 1); with Is/Id = 2 node x's loop had 25 degrees of margin (doc/failures.md).
.subckt cmfb outp outn vcm vbp vcn vdd vss
* Sense pair: 0.375 I0 each at the core's current density (W = 0.375 x 100) and L. Is = 0.75 I0
* keeps the node CM error from the pfets' unequal Vsd (0.15 V here, 0.2 V in the cores) near 2 mV
* at typical (12.7 mV at ss_cold: signoff/pending node_cm_error).
XSP ns vbp vdd outp sky130_fd_pr__pfet_01v8_lvt w=37.5 l=1.5 ad=10.9 as=10.9 pd=75.6 ps=75.6
XSN ns vbp vdd outn sky130_fd_pr__pfet_01v8_lvt w=37.5 l=1.5 ad=10.9 as=10.9 pd=75.6 ps=75.6
* Reference pair: 0.75 I0 each (Ir = Is + Id = 1.5 I0), wells at vcm. CMFB total 2.25 I0.
XRP vcn vbp vdd vcm sky130_fd_pr__pfet_01v8_lvt w=75 l=1.5 ad=21.8 as=21.8 pd=150.6 ps=150.6
XRN vcn vbp vdd vcm sky130_fd_pr__pfet_01v8_lvt w=75 l=1.5 ad=21.8 as=21.8 pd=150.6 ps=150.6
* Sense mirror 1:1 at the loads' current density and L, so its pole sits near the loads' fT / 2.
XM1 ns ns vss vss sky130_fd_pr__nfet_01v8_lvt w=45 l=1 ad=13.1 as=13.1 pd=90.6 ps=90.6
XM2 vcn ns vss vss sky130_fd_pr__nfet_01v8_lvt w=45 l=1 ad=13.1 as=13.1 pd=90.6 ps=90.6
* vcn diode: 0.75 of one load (W = 0.75 x 60) at the loads' L, so load current = I0 by ratio; its
* 1/gm against the loads' gates sets the loop's second pole (estimated from the kit check's gate
* capacitance: about 5 MHz on node 1's ten loads, 11 MHz on node x's four, at code 63).
XMD vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=45 l=1 ad=13.1 as=13.1 pd=90.6 ps=90.6
.ends cmfb
