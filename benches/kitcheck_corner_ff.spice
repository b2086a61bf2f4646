* kitcheck corner ff_hot
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd = 0.63
.temp 70
