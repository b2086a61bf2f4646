* dac testbench, replica current against the code

* Supplies and reference
* The DAC has its own supply. Its current less the well current to vcm is the replica's plus the
* leakage of the bit inverters, which the control section measures with iref off and removes.
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vcm vcm 0 {vdd-0.2}
iref vdd iref dc 1u

* Code pins through 1 kOhm
vd5 dp5 0 dc 0
rd5 dp5 d5 1k
vd4 dp4 0 dc 0
rd4 dp4 d4 1k
vd3 dp3 0 dc 0
rd3 dp3 d3 1k
vd2 dp2 0 dc 0
rd2 dp2 d2 1k
vd1 dp1 0 dc 0
rd1 dp1 d1 1k
vd0 dp0 0 dc 0
rd0 dp0 d0 1k

* Device under test
xbias iref vbn vdd 0 bias
xdac d5 d4 d3 d2 d1 d0 vbn vcm vbp vddd 0 dac

.control
* Run on one thread
set num_threads=1

* Read the supply level
op
let t = v(vdd)
set vhi = $&t

* Measure each code, iref on then off
* With iref off the units carry nothing, so the DAC's supply carries only the inverters' leakage
* (8 nA from an off 0.42/1 pfet at fs 0.63 V 70 C, against a 126 nA unit).
foreach code 0 1 2 3 4 7 8 15 16 31 32 63
  let t = $vhi*($code % 2)
  alter vd0 dc = $&t
  let t = $vhi*(floor($code/2) % 2)
  alter vd1 dc = $&t
  let t = $vhi*(floor($code/4) % 2)
  alter vd2 dc = $&t
  let t = $vhi*(floor($code/8) % 2)
  alter vd3 dc = $&t
  let t = $vhi*(floor($code/16) % 2)
  alter vd4 dc = $&t
  let t = $vhi*(floor($code/32) % 2)
  alter vd5 dc = $&t
  alter iref dc = 1u
  op
  let t = -i(vddd) - i(vcm)
  set on = $&t
  let t = v(vbp)
  set vbp$code = $&t
  let t = v(vbn)
  set vbn$code = $&t
  alter iref dc = 0
  op
  let t = 1e6*($on + i(vddd) + i(vcm))
  set i$code = $&t
end

* Print the currents
echo "i_code0_ua = $i0"
echo "i_code1_ua = $i1"
echo "i_code2_ua = $i2"
echo "i_code3_ua = $i3"
echo "i_code4_ua = $i4"
echo "i_code7_ua = $i7"
echo "i_code8_ua = $i8"
echo "i_code15_ua = $i15"
echo "i_code16_ua = $i16"
echo "i_code31_ua = $i31"
echo "i_code32_ua = $i32"
echo "i_code63_ua = $i63"

* Steps in percent
let s0 = 100*( $i1 - $i0 )/ $i0
let s1 = 100*( $i2 - $i1 )/ $i1
let s2 = 100*( $i3 - $i2 )/ $i2
let s3 = 100*( $i4 - $i3 )/ $i3
let s4 = 100*( $i8 - $i7 )/ $i7
let s5 = 100*( $i16 - $i15 )/ $i15
let s6 = 100*( $i32 - $i31 )/ $i31

* Find the largest and smallest
let smax = s0
let smin = s0
foreach step s1 s2 s3 s4 s5 s6
  if $step > smax
    let smax = $step
  end
  if $step < smin
    let smin = $step
  end
end

* Fixed offset in units of the code 0 to 1 step
let offset = $i0 /( $i1 - $i0 )

* Print steps and bias levels
echo "offset_units = $&offset"
echo "step_max_pct = $&smax"
echo "step_min_pct = $&smin"
echo "vbp_code0_v = $vbp0"
echo "vbp_code63_v = $vbp63"
echo "vbn_v = $vbn0"
.endc
.end
