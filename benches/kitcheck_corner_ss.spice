* kitcheck corner ss_cold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd = 0.57
.temp 0
