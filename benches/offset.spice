* offset testbench, operating point at code 32

* Include netlists
.include $ROOT/cells/tcf_core.spice
.include $ROOT/cells/towchannelfilter.spice
.include $ROOT/benches/fixture.spice

* Supplies and reference
vdd vdd 0 {vdd}
vcm vcm 0 {vdd-0.2}
iref vdd iref dc 1u

* Inputs at vcm
vsp sp vcm dc 0
vsn sn vcm dc 0

* Device under test
X1 inp inn outp outn iref d5 d4 d3 d2 d1 d0 vcm vdd 0 towchannelfilter

.control
* Run on one thread
set num_threads=1

* Print offset and output CM
op
let vos = 1000*(v(outp)-v(outn))
let vocm = 1000*((v(outp)+v(outn))/2-v(vcm))
echo "vos_mv = $&vos"
echo "vocm_mv = $&vocm"
.endc
.end
