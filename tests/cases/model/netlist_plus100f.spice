* model test netlist, 100 fF more on each side of node 1
.subckt tcf_core inp inn outp outn n1p n1n vss
CA n1p vss 30f
CB n1n vss 30f
CC n1p n1n 5f
CD outp vss 40f
CE outn vss 40f
CF inp vss 10f
CG inn vss 10f
XC1P n1p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1N n1n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
CADD1 n1p vss 100f
CADD2 n1n vss 100f
.ends tcf_core
