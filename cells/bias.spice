* bias: the DAC's unit reference. iref (1.0 uA, sunk by the IP; constant over temperature) flows
* into an nfet diode of 16 devices identical to the DAC's (two a unit), so a unit copies iref x 2/16
* by device count alone. The units sit at Vds = vbp (0.19 to 0.28 V typical) against the diode's
* vbn (0.38 V); DIBL costs them 3 to 6%, so in circuit a unit carries 118 to 121 nA, iref/8.5 as
* budgeted. No self-biased loop, so no start-up circuit.
.subckt bias iref vbn vdd vss
* Diode: 16 x nfet_01v8_lvt w=3 l=2, the DAC's unit device (its size and reason: cells/gen_dac.py);
* each its own instance (no m=), so each draws its own mismatch as the units do; 16 = a 4 x 4
* common-centroid block. vdd is unused here (kept for a uniform interface).
XD0 iref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD1 iref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD2 iref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD3 iref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD4 iref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD5 iref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD6 iref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD7 iref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD8 iref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD9 iref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD10 iref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD11 iref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD12 iref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD13 iref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD14 iref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD15 iref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* The pin net (drains) and the gate net (vbn) are one node: a kit metal-1 resistor (about 0.1 Ohm,
* rm1 marker in layout) joins them so both port names survive LVS.
RJ iref vbn sky130_fd_pr__res_generic_m1 w=0.5 l=0.5
* Estimated wire loads until drawn: the iref pin route (about 50 um) and the diode's gate row
* (16 gates, about 4 um each, at 0.1 fF/um).
CWIR iref vss 5f
CWBN vbn vss 7f
.ends bias
