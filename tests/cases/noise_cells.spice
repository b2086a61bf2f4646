* noise case, schematic gyrator and its cells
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
XA1 an ap xp xn vbp vcnx_fb vdd vss gm_core
XCX xp xn vcm vbp vcnx vdd vss cmfb
XCL1 xp vss sky130_fd_pr__cap_mim_m3_1 w=12.98 l=12.98
.ends gyrator
