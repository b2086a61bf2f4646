* kitcheck corner header: ff_hot (process ff, vdd 0.63 V, 70 C). Goes before kitcheck.spice:
*   ngspice -b benches/kitcheck_corner_ff.spice benches/kitcheck.spice
* The .lib ff section carries nominal res and cap; the corner's "cap and res high" does not touch
* single devices.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd = 0.63
.temp 70
