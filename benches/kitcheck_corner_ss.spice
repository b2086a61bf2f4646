* kitcheck corner header: ss_cold (process ss, vdd 0.57 V, 0 C). Goes before kitcheck.spice:
*   ngspice -b benches/kitcheck_corner_ss.spice benches/kitcheck.spice
* The .lib ss section carries nominal res and cap; the corner's "cap and res low" does not touch
* single devices.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd = 0.57
.temp 0
