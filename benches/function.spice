* function testbench, power-up at code 32

* Include netlists
.include $ROOT/cells/tcf_core.spice
.include $ROOT/cells/towchannelfilter.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/tone.spice

* Supplies ramped over 10 us
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vcm vcm 0 dc {vdd-0.2} pwl(0 0 10u {vdd-0.2})
iref vdd iref dc 1u pwl(0 0 10u 1u)

* CM kick at 70 us
vkick kick vcm dc 0 pwl(0 0 70u 0 70.1u 50m 72u 50m 72.1u 0)

* Drive the full-scale tone
vsp sp kick dc 0 sin(0 {tone_peak} {tone_hz})
vsn sn kick dc 0 sin(0 {-tone_peak} {tone_hz})

* Device under test
X1 inp inn outp outn iref d5 d4 d3 d2 d1 d0 vcm vdd 0 towchannelfilter

.control
* Simulator options
set num_threads=1
set wr_singlescale
set numdgt=12

* Run 100 us
tran 10n 100u 0 20n

* Write waveforms for function_post.py
wrdata function_tran.txt v(inp) v(inn) v(outp) v(outn) v(vcm) v(x1.xcore.n1p) v(x1.xcore.n1n) v(x1.xcore.xgy.xp) v(x1.xcore.xgy.xn) v(iref) v(vdd) i(vdd) v(x1.vcn1)
.endc
.end
