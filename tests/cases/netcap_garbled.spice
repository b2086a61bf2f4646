* a capacitor whose value is not a number, written for tests/test_netcap.py
.subckt block ap an vss
Cw0 ap vss ten
.ends block
