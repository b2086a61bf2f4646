* model test netlist: estimated wells of the undrawn cores and an extracted gyrator
.subckt tcf_core inp inn outp outn n1p n1n vss
CGI1WP inp vss 45f
CGI1WN inn vss 45f
CRSWP n1p vss 40f
CRSWN vss n1n 40f
CRSOP n1p vss 10f
CRSON n1n vss 10f
CRLWP outp vss 30f
CRLWN outn vss 30f
.ends tcf_core
.subckt gyrator ap an bp bn vbp vdd vss
X0 xp vbp vdd ap sky130_fd_pr__pfet_01v8_lvt w=6.25 l=1
X1 xn vbp vdd an sky130_fd_pr__pfet_01v8_lvt w=6.25 l=1
X2 bp vbp vdd xp sky130_fd_pr__pfet_01v8_lvt w=6.25 l=1
X3 bn vbp vdd xn sky130_fd_pr__pfet_01v8_lvt w=6.25 l=1
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.25 l=1
X5 xp vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1
C0 ap vss 76f
C1 an vss 74f
C2 vss xp 1.2e-13
C3 xn vss 118f
C4 ap vbp 21f
C5 bp vss 15f
.ends gyrator
.subckt gyrator_schematic ap an bp bn vbp vdd vss
XA1 an ap xp xn vbp vcnx vdd vss gm_core
C0 ap vss 5f
.ends gyrator_schematic
