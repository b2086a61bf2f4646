* function: the whole filter from power-up at code 32 (hand-written bench; DR-1, DR-2, DR-11)
* vdd and vcm ramp together over 10 us (vcm = vdd - 0.2 V), iref ramps with them; a 100 mVpp
* differential 200 kHz tone runs from the start; a 50 mV, 2 us common-mode kick at the inputs at
* 70 us. benches/function_post.py reads the waveforms: gain at 200 kHz over 40 to 60 us (four
* whole cycles), node CM errors there, the output CM error after the kick (90 to 100 us), and
* node 1's vcn against vdd - 0.1 V (the loads' sizing rule, second review case 1).
.include $ROOT/cells/tcf_core.spice
.include $ROOT/cells/towchannelfilter.spice
.include $ROOT/benches/fixture.spice
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vcm vcm 0 dc {vdd-0.2} pwl(0 0 10u {vdd-0.2})
iref vdd iref dc 1u pwl(0 0 10u 1u)
* input CM: vcm plus the kick (50 mV for 2 us at 70 us, 100 ns edges)
vkick kick vcm dc 0 pwl(0 0 70u 0 70.1u 50m 72u 50m 72.1u 0)
vsp sp kick dc 0 sin(0 25m 200k)
vsn sn kick dc 0 sin(0 -25m 200k)
X1 inp inn outp outn iref d5 d4 d3 d2 d1 d0 vcm vdd 0 towchannelfilter
.control
set num_threads=1
set wr_singlescale
set numdgt=12
tran 10n 100u 0 20n
wrdata function_tran.txt v(inp) v(inn) v(outp) v(outn) v(vcm) v(x1.xcore.n1p) v(x1.xcore.n1n) v(x1.xcore.xgy.xp) v(x1.xcore.xgy.xn) v(iref) v(vdd) i(vdd) v(x1.vcn1)
.endc
.end
