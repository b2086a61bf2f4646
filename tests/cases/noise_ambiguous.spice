* noise case, an nfet dummy that both cells could own
.subckt gm_core inp inn outp outn vbp vcn vdd vss
XMP outp vbp vdd inp sky130_fd_pr__pfet_01v8_lvt w=150 l=1 nf=12
XMN outn vbp vdd inn sky130_fd_pr__pfet_01v8_lvt w=150 l=1 nf=12
XLP outp vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=16
XLN outn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=16
.ends gm_core

.subckt cmfb outp outn vcm vbp vcn vdd vss
XSP ns vbp vdd outp sky130_fd_pr__pfet_01v8_lvt w=56.25 l=1 nf=6
XSN ns vbp vdd outn sky130_fd_pr__pfet_01v8_lvt w=56.25 l=1 nf=6
XM1 ns ns vss vss sky130_fd_pr__nfet_01v8_lvt w=45 l=1 nf=12
XM2 vcn ns vss vss sky130_fd_pr__nfet_01v8_lvt w=45 l=1 nf=12
XMD vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=45 l=1 nf=12
.ends cmfb

.subckt gyrator ap an xp xn vbp vcm vdd vss vcnx vcnx_fb
* Pair fingers, drain and source either way round
X0 vdd vbp xp an sky130_fd_pr__pfet_01v8_lvt ad=1.8125 pd=12.79 as=1.8125 ps=12.79 w=12.5 l=1
X1 xn vbp vdd ap sky130_fd_pr__pfet_01v8_lvt ad=1.8125 pd=12.79
+ as=1.8125 ps=12.79 w=12.5 l=1
* Load finger, the same size as the CMFB's mirror fingers
X2 vss vcnx_fb xp vss sky130_fd_pr__nfet_01v8_lvt ad=0.54375 pd=4.04 as=0.54375 ps=4.04 w=3.75 l=1
* CMFB fingers
X3 xcx_ns xcx_ns vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.54375 pd=4.04 as=0.54375 ps=4.04 w=3.75 l=1
X4 vss xcx_ns vcnx vss sky130_fd_pr__nfet_01v8_lvt ad=0.54375 pd=4.04 as=0.54375 ps=4.04 w=3.75 l=1
X5 vcnx vcnx vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.54375 pd=4.04 as=0.54375 ps=4.04 w=3.75 l=1
X6 xcx_ns vbp vdd xp sky130_fd_pr__pfet_01v8_lvt ad=2.71875 pd=19.33 as=1.35938 ps=9.665 w=9.375 l=1
* Dummy at a row end, MIM and wiring
X7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=3.625 pd=25.58 as=0 ps=0 w=12.5 l=1
X8 xp vss sky130_fd_pr__cap_mim_m3_1 l=12.98 w=12.98
X9 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.54375 pd=4.04 as=0.54375 ps=4.04 w=3.75 l=1
C0 xp vss 1.2f
.ends gyrator
