* powerup testbench, vdd, vcm and iref in a given order

* Include netlists
.include $ROOT/cells/tcf_core.spice
.include $ROOT/cells/towchannelfilter.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/tone.spice

* Order of arrival
* The digits of order give the slots of vdd, vcm and iref, so 132 brings vdd, then iref, then vcm
* and 112 brings iref 20 us after vdd and vcm. Each slot starts 20 us after the one before and
* ramps over 10 us.
.param order=123
.param tvdd={20u*(floor(order/100)-1)}
.param tvcm={20u*(floor(order/10)-10*floor(order/100)-1)}
.param tiref={20u*(order-10*floor(order/10)-1)}
.param tlast={max(tvdd,max(tvcm,tiref))}
vlast tlast 0 dc {tlast}

* Supplies and reference
vdd vdd 0 dc {vdd} pwl(0 0 {tvdd} 0 {tvdd+10u} {vdd})
vcm vcm 0 dc {vdd-0.2} pwl(0 0 {tvcm} 0 {tvcm+10u} {vdd-0.2})
iref vdd iref dc 1u pwl(0 0 {tiref} 0 {tiref+10u} 1u)

* Drive the full-scale tone
vsp sp vcm dc 0 sin(0 {tone_peak} {tone_hz})
vsn sn vcm dc 0 sin(0 {-tone_peak} {tone_hz})

* Device under test
X1 inp inn outp outn iref d5 d4 d3 d2 d1 d0 vcm vdd 0 towchannelfilter

.tran 10n {tlast+80u} 0 20n

.control
* Simulator options
set num_threads=1
set wr_singlescale
set numdgt=8

* Run 80 us past the start of the last ramp
run

* Write waveforms for powerup_post.py
wrdata powerup_tran.txt v(tlast) v(vdd) v(vcm) v(inp) v(inn) v(x1.xcore.n1p) v(x1.xcore.n1n) v(x1.xcore.xgy.xp) v(x1.xcore.xgy.xn) v(outp) v(outn)
.endc
.end
