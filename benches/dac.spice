* dac testbench, replica current against the code

* Supplies and reference
* The DAC has its own supply, so its current less the well current to vcm is the replica's.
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
let vv = v(vdd)
set vhi = $&vv

* Measure code 0
alter vd5 dc = 0
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
op
let t = 1e6*(-i(vddd) - i(vcm))
set i0 = $&t
let t = v(vbp)
set vbp0 = $&t
let t = v(vbn)
set vbn0 = $&t

* Measure code 1
alter vd5 dc = 0
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = $vhi
op
let t = 1e6*(-i(vddd) - i(vcm))
set i1 = $&t

* Measure code 2
alter vd5 dc = 0
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = $vhi
alter vd0 dc = 0
op
let t = 1e6*(-i(vddd) - i(vcm))
set i2 = $&t

* Measure code 3
alter vd5 dc = 0
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = $vhi
alter vd0 dc = $vhi
op
let t = 1e6*(-i(vddd) - i(vcm))
set i3 = $&t

* Measure code 4
alter vd5 dc = 0
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = $vhi
alter vd1 dc = 0
alter vd0 dc = 0
op
let t = 1e6*(-i(vddd) - i(vcm))
set i4 = $&t

* Measure code 7
alter vd5 dc = 0
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = $vhi
alter vd1 dc = $vhi
alter vd0 dc = $vhi
op
let t = 1e6*(-i(vddd) - i(vcm))
set i7 = $&t

* Measure code 8
alter vd5 dc = 0
alter vd4 dc = 0
alter vd3 dc = $vhi
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
op
let t = 1e6*(-i(vddd) - i(vcm))
set i8 = $&t

* Measure code 15
alter vd5 dc = 0
alter vd4 dc = 0
alter vd3 dc = $vhi
alter vd2 dc = $vhi
alter vd1 dc = $vhi
alter vd0 dc = $vhi
op
let t = 1e6*(-i(vddd) - i(vcm))
set i15 = $&t

* Measure code 16
alter vd5 dc = 0
alter vd4 dc = $vhi
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
op
let t = 1e6*(-i(vddd) - i(vcm))
set i16 = $&t

* Measure code 31
alter vd5 dc = 0
alter vd4 dc = $vhi
alter vd3 dc = $vhi
alter vd2 dc = $vhi
alter vd1 dc = $vhi
alter vd0 dc = $vhi
op
let t = 1e6*(-i(vddd) - i(vcm))
set i31 = $&t

* Measure code 32
alter vd5 dc = $vhi
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
op
let t = 1e6*(-i(vddd) - i(vcm))
set i32 = $&t

* Measure code 63
alter vd5 dc = $vhi
alter vd4 dc = $vhi
alter vd3 dc = $vhi
alter vd2 dc = $vhi
alter vd1 dc = $vhi
alter vd0 dc = $vhi
op
let t = 1e6*(-i(vddd) - i(vcm))
set i63 = $&t
let t = v(vbp)
set vbp63 = $&t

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
if s1 > smax
  let smax = s1
end
if s1 < smin
  let smin = s1
end
if s2 > smax
  let smax = s2
end
if s2 < smin
  let smin = s2
end
if s3 > smax
  let smax = s3
end
if s3 < smin
  let smin = s3
end
if s4 > smax
  let smax = s4
end
if s4 < smin
  let smin = s4
end
if s5 > smax
  let smax = s5
end
if s5 < smin
  let smin = s5
end
if s6 > smax
  let smax = s6
end
if s6 < smin
  let smin = s6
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
