* capacitor sums, written for tests/test_netcap.py
C0 top vss 1f
.subckt block ap an xp vss
Cw0 ap vss 10f
Cw1 an vss 12e-15
Cw2 ap an 3f
Cw3 ap xp 0.5f
Cw4 vss ap 2f
X1 ap an vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends block
