* codestep testbench, code changes while running

* Include netlists
.include $ROOT/cells/tcf_core.spice
.include $ROOT/cells/towchannelfilter.spice
.include $ROOT/benches/tone.spice

* Supplies and reference
vdd vdd 0 {vdd}
vcm vcm 0 {vdd-0.2}
iref vdd iref dc 1u

* Drive the full-scale tone
rsp sp inp 1k
rsn sn inn 1k
vsp sp vcm dc 0 sin(0 {tone_peak} {tone_hz})
vsn sn vcm dc 0 sin(0 {-tone_peak} {tone_hz})

* Step the code 32 to 0 at 40 us, then to 63 at 70 us
vb5 b5 0 pwl(0 {vdd} 40u {vdd} 40.001u 0 70u 0 70.001u {vdd})
vb4 b4 0 pwl(0 0 70u 0 70.001u {vdd})
rb5 b5 d5 1k
rb4 b4 d4 1k
rb3 b4 d3 1k
rb2 b4 d2 1k
rb1 b4 d1 1k
rb0 b4 d0 1k

* Load with the ADC
cop outp 0 0.5p
con outn 0 0.5p

* Device under test
X1 inp inn outp outn iref d5 d4 d3 d2 d1 d0 vcm vdd 0 towchannelfilter

.control
* Run on one thread
set num_threads=1

* Run through both steps
tran 10n 100u 0 20n

* Measure the output CM
let ocm = 1000*((v(outp)+v(outn))/2-v(vcm))
meas tran cm_before_mv find ocm at=39u
meas tran cm_peak_step1_mv max ocm from=40u to=70u
meas tran cm_min_step1_mv min ocm from=40u to=70u
meas tran cm_10us_step1_mv find ocm at=50u
meas tran cm_25us_step1_mv find ocm at=65u
meas tran cm_peak_step2_mv max ocm from=70u to=100u
meas tran cm_min_step2_mv min ocm from=70u to=100u
meas tran cm_10us_step2_mv find ocm at=80u
meas tran cm_25us_step2_mv find ocm at=95u

* Measure vbp's settling
let bias = v(x1.xcore.vbp)
meas tran vbp_end1 find bias at=69.9u
meas tran vbp_end2 find bias at=99.9u
let vbp_err1 = abs(bias - vbp_end1)
let vbp_err2 = abs(bias - vbp_end2)
meas tran vbp_settled1 when vbp_err1=1m cross=last from=40u to=69.9u
meas tran vbp_settled2 when vbp_err2=1m cross=last from=70u to=99.9u

* Find the overshoot
meas tran vbp_max1 max bias from=40u to=70u
meas tran vbp_min2 min bias from=70u to=100u
let vbp_settle_step1_us = 1e6*(vbp_settled1 - 40u)
let vbp_settle_step2_us = 1e6*(vbp_settled2 - 70u)
let vbp_over_step1_mv = 1e3*(vbp_max1 - vbp_end1)
let vbp_over_step2_mv = 1e3*(vbp_end2 - vbp_min2)

* Print the vbp figures
print vbp_settle_step1_us
print vbp_over_step1_mv
print vbp_settle_step2_us
print vbp_over_step2_mv
.endc
.end
