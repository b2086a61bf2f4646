* test cases, RC low-pass
* Run ngspice -b make_cases.cir here for the good cases. The garbled ones were edited by hand
* from ac_default.txt (ac_truncated.txt cut in its last row, ac_text.txt with "abc" in row 4,
* ac_nan.txt with "nan" in row 3), and empty.txt, values_garbled.txt and values_nan.txt typed.

* Low-pass, gain 0.5, pole 318.31 kHz
V1 in 0 DC 1 AC 1 SIN(0 1 100k)
R1 in out 1k
C1 out 0 1n
R2 out 0 1k
.control
* Run on one thread
set num_threads=1

* AC runs in three layouts
ac dec 2 1k 1meg
wrdata ac_default.txt v(out) i(V1)
set wr_singlescale
set wr_vecnames
wrdata ac_single_names.txt v(out) i(V1)
unset wr_singlescale
unset wr_vecnames
wrdata ac_appended.txt v(out)
set appendwrite
wrdata ac_appended.txt v(out)
unset appendwrite

* Transient and values
tran 1u 5u
wrdata tran_default.txt v(out) v(in)
meas tran vmax max v(out)
echo "vmax_v = $&vmax" > values.txt
echo "fpole_hz = 318309.9" >> values.txt
.endc
.end
