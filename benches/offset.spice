* offset: differential output offset at the operating point, code 32 (hand-written bench)
* signoff runs it over fixed-seed mismatch samples; each prints its signed offset.
.include $ROOT/cells/tcf_core.spice
.include $ROOT/cells/towchannelfilter.spice
.include $ROOT/benches/fixture.spice
vdd vdd 0 {vdd}
vcm vcm 0 {vdd-0.2}
iref vdd iref dc 1u
vsp sp vcm dc 0
vsn sn vcm dc 0
X1 inp inn outp outn iref d5 d4 d3 d2 d1 d0 vcm vdd 0 towchannelfilter
.control
set num_threads=1
op
let vos = 1000*(v(outp)-v(outn))
let vocm = 1000*((v(outp)+v(outn))/2-v(vcm))
echo "vos_mv = $&vos"
echo "vocm_mv = $&vocm"
.endc
.end
