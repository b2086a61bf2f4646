* model test netlist: one estimated well of Gm_in and one extracted well's capacitance missing
.subckt tcf_core inp inn outp outn n1p n1n vss
CGI1WP inp vss 45f
CRSWP n1p vss 40f
CRSWN n1n vss 40f
.ends tcf_core
.subckt gyrator ap an bp bn vbp vdd vss
X0 xp vbp vdd ap sky130_fd_pr__pfet_01v8_lvt w=6.25 l=1
X1 xn vbp vdd an sky130_fd_pr__pfet_01v8_lvt w=6.25 l=1
C0 ap vss 76f
C1 an vbp 21f
.ends gyrator
