* vcmlag testbench, vcm 5 us behind vdd

* Include netlists
.include $ROOT/cells/tcf_core.spice
.include $ROOT/cells/towchannelfilter.spice
.include $ROOT/benches/fixture.spice

* Supplies, vcm late
* While vcm lags, every source-to-well junction is forward biased by more than 0.2 V.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vcm vcm 0 dc {vdd-0.2} pwl(0 0 5u 0 15u {vdd-0.2})
iref vdd iref dc 1u pwl(0 0 10u 1u)

* Inputs at vcm
vsp sp vcm dc 0
vsn sn vcm dc 0

* Device under test
X1 inp inn outp outn iref d5 d4 d3 d2 d1 d0 vcm vdd 0 towchannelfilter

.control
* Run on one thread
set num_threads=1

* Run 80 us from power-up
tran 10n 80u 0 50n

* Measure the forward bias
let fwd = v(vdd) - v(vcm)
meas tran fwd_max_v max fwd from=0 to=20u

* Measure the CM levels
let ocm = 1000*((v(outp)+v(outn))/2-v(vcm))
let n1cm = 1000*((v(x1.xcore.n1p)+v(x1.xcore.n1n))/2-v(vcm))
let nxcm = 1000*((v(x1.xcore.xgy.xp)+v(x1.xcore.xgy.xn))/2-v(vcm))
let ocmabs = (v(outp)+v(outn))/2
meas tran out_cm_50us_mv find ocm at=50u
meas tran out_cm_80us_mv find ocm at=80u
meas tran node1_cm_80us_mv find n1cm at=80u
meas tran nodex_cm_80us_mv find nxcm at=80u
meas tran out_cm_peak_v max ocmabs from=0 to=80u
.endc
.end
