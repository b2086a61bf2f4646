* kitcheck body, after a corner header

* DAC unit and test currents
.param iu = 75n
.param i16 = {16*iu}
.param i43 = {43*iu}
.param i79 = {79*iu}
* Reference point for body gm/I
.param ilow = 10n

* Supplies and vcm
vdd vdd 0 {vdd}
vcm vcm 0 {vdd-0.2}
* Temperature in C for Ut
Btemp tcel 0 V=temper

* DAC replica diodes
IR16 vbp16 0 {i16}
XR16 vbp16 vbp16 vdd vcm sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58
IR79 vbp79 0 {i79}
XR79 vbp79 vbp79 vdd vcm sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58
* Swept replica copy
IRS vbps 0 {i16}
XRS vbps vbps vdd vcm sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58

* Core pfets, wells driven
EG16 g16 0 vbp16 0 1
VD16 d16 vcm 0
VW16 w16 vcm dc 0 ac 1
XC16 d16 g16 vdd w16 sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58
EG79 g79 0 vbp79 0 1
VD79 d79 vcm 0
VW79 w79 vcm dc 0 ac 1
XC79 d79 g79 vdd w79 sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58
* The 10 nA point has its gate servoed, because a 10 nA diode leaves saturation at ff_hot.
IC10 d10 0 {ilow}
EG10 g10 0 d10 vcm 1e5
XC10 d10 g10 vdd vcm sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58
* Well step at 79 units
VD79a d79a vcm 0
VW79a w79a vcm -0.5m
XC79a d79a g79 vdd w79a sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58
VD79b d79b vcm 0
VW79b w79b vcm 0.5m
XC79b d79b g79 vdd w79b sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58

* Core copy, gate swept
VDS dsw vcm 0
VSG vdd gsw dc 0.3
XCS dsw gsw vdd vcm sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58

* nfet loads
* A gain-1e5 servo drives each gate until the drain sits at vcm, so the gate is vcn.
* lvt 60/1 at two currents
IL79 0 dl79 {i79}
EL79 gl79 0 dl79 vcm 1e5
XL79 dl79 gl79 0 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* Same load, core pfet currents
FLA 0 dla VD79 1
ELA gla 0 dla vcm 1e5
XLA dla gla 0 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
FLB 0 dlb VD16 1
ELB glb 0 dlb vcm 1e5
XLB dlb glb 0 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
IL43 0 dl43 {i43}
EL43 gl43 0 dl43 vcm 1e5
XL43 dl43 gl43 0 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* Gate-capacitance copy, 79 units
EGc gc0 0 gl79 0 1
VGc gc gc0 dc 0 ac 1
VDc dc vcm 0
XLc dc gc 0 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* nfet_01v8 60/1
IS79 0 ds79 {i79}
ES79 gs79 0 ds79 vcm 1e5
XS79 ds79 gs79 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
IS43 0 ds43 {i43}
ES43 gs43 0 ds43 vcm 1e5
XS43 ds43 gs43 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* nfet_01v8 200/0.5
IW79 0 dw79 {i79}
EW79 gw79 0 dw79 vcm 1e5
XW79 dw79 gw79 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
IW43 0 dw43 {i43}
EW43 gw43 0 dw43 vcm 1e5
XW43 dw43 gw43 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58

* pfet_01v8 10/0.5, gate at vss
VDP dp vcm 0
XP dp 0 vdd vcm sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
* Run on one thread
set num_threads=1

* Solve the operating point
op

* Print the conditions
let tc = v(tcel)
let ut = 1.380649e-23*(tc + 273.15)/1.602176634e-19
let vddv = v(vdd)
let vcmv = v(vcm)
echo "temp_c = $&tc"
echo "vdd = $&vddv"
echo "vcm = $&vcmv"
echo "ut = $&ut"

* Print the replica figures
let vsg16 = v(vdd) - v(vbp16)
let vbp16v = v(vbp16)
let vsg79 = v(vdd) - v(vbp79)
let vbp79v = v(vbp79)
let vbp79_margin = v(vbp79) - 0.1
echo "rep16_vsg = $&vsg16"
echo "rep16_vbp = $&vbp16v"
echo "rep79_vsg = $&vsg79"
echo "rep79_vbp = $&vbp79v"
echo "rep79_vbp_minus_0p1 = $&vbp79_margin"

* Read the core pfet figures
let id16 = i(vd16)
let gm16 = @m.xc16.msky130_fd_pr__pfet_01v8_lvt[gm]
let gmb16 = @m.xc16.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let gds16 = @m.xc16.msky130_fd_pr__pfet_01v8_lvt[gds]
let id79 = i(vd79)
let gm79 = @m.xc79.msky130_fd_pr__pfet_01v8_lvt[gm]
let gmb79 = @m.xc79.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let gds79 = @m.xc79.msky130_fd_pr__pfet_01v8_lvt[gds]
let id10 = abs(@m.xc10.msky130_fd_pr__pfet_01v8_lvt[id])
let gm10 = @m.xc10.msky130_fd_pr__pfet_01v8_lvt[gm]
let gmb10 = @m.xc10.msky130_fd_pr__pfet_01v8_lvt[gmbs]

* Derive the ratios
let gmbi16 = gmb16/id16
let gmi16 = gm16/id16
let av16 = gmb16/gds16
let n16 = 1 + gmb16/gm16
let wi16 = (n16 - 1)/(n16*ut)
let gmbi79 = gmb79/id79
let gmi79 = gm79/id79
let av79 = gmb79/gds79
let n79 = 1 + gmb79/gm79
let wi79 = (n79 - 1)/(n79*ut)
let gmbi10 = gmb10/id10
let gmi10 = gm10/id10
let ns10 = 1/(gmi10*ut)
let n10 = 1 + gmb10/gm10
let wi10 = (n10 - 1)/(n10*ut)
* Use 75n for .param iu, because the control block cannot read netlist parameters
let rc16 = id16/(16*75n)
let rc79 = id79/(79*75n)
let span = gmb79/gmb16
let ratio79_wi = gmbi79/wi79
let ratio79_wi10 = gmbi79/wi10
let ratio79_low = gmbi79/gmbi10
let ratio16_low = gmbi16/gmbi10
* Sign from the well step
let gmb79_step = (i(vd79a) - i(vd79b))/1m
let gmbi79_step = gmb79_step/id79
* Well current, 0.2 V forward
let iw79 = -i(vw79)

* Print the core pfet figures
echo "core16_id = $&id16"
echo "core16_id_over_replica = $&rc16"
echo "core16_gmb = $&gmb16"
echo "core16_gmb_over_id = $&gmbi16"
echo "core16_gm_over_id = $&gmi16"
echo "core16_gmb_ro = $&av16"
echo "core16_n = $&n16"
echo "core16_wi_gmb_over_id = $&wi16"
echo "core79_id = $&id79"
echo "core79_id_over_replica = $&rc79"
echo "core79_gmb = $&gmb79"
echo "core79_gmb_over_id = $&gmbi79"
echo "core79_gmb_over_id_step = $&gmbi79_step"
echo "core79_gm_over_id = $&gmi79"
echo "core79_gmb_ro = $&av79"
echo "core79_n = $&n79"
echo "core79_wi_gmb_over_id = $&wi79"
echo "core10n_id = $&id10"
echo "core10n_gmb_over_id = $&gmbi10"
echo "core10n_n = $&n10"
echo "core10n_gm_over_id = $&gmi10"
echo "core10n_slope_n = $&ns10"
echo "core10n_wi_gmb_over_id = $&wi10"
echo "core_gmb_span_79_over_16 = $&span"
echo "core79_ratio_to_wi = $&ratio79_wi"
echo "core79_ratio_to_wi_n10n = $&ratio79_wi10"
echo "core79_ratio_to_10n = $&ratio79_low"
echo "core16_ratio_to_10n = $&ratio16_low"
echo "core79_well_dc_current = $&iw79"
* Keep the 10 nA value for the sweep, which runs in another plot
set g10val = "$&gmbi10"

* Print the load figures
let vcn_lvt79 = v(gl79)
let vcn_lvt43 = v(gl43)
let vcn_n60_79 = v(gs79)
let vcn_n60_43 = v(gs43)
let vcn_n200_79 = v(gw79)
let vcn_n200_43 = v(gw43)
let vcn_max = v(vdd) - 0.1
let m_lvt79 = vcn_max - vcn_lvt79
let m_lvt43 = vcn_max - vcn_lvt43
let m_n60_79 = vcn_max - vcn_n60_79
let m_n60_43 = vcn_max - vcn_n60_43
let m_n200_79 = vcn_max - vcn_n200_79
let m_n200_43 = vcn_max - vcn_n200_43
let gml79 = @m.xl79.msky130_fd_pr__nfet_01v8_lvt[gm]
let gdsl79 = @m.xl79.msky130_fd_pr__nfet_01v8_lvt[gds]
let avl79 = gml79/gdsl79
let gml43 = @m.xl43.msky130_fd_pr__nfet_01v8_lvt[gm]
let gdsl43 = @m.xl43.msky130_fd_pr__nfet_01v8_lvt[gds]
let avl43 = gml43/gdsl43
let idlc = -i(vdc)
let vcn_lvtc = v(gla)
let m_lvtc = vcn_max - vcn_lvtc
let ld_err = v(dl79) - v(vcm)
echo "vcn_max = $&vcn_max"
echo "load_lvt60x1_i79_vcn = $&vcn_lvt79"
echo "load_lvt60x1_i79_margin = $&m_lvt79"
echo "load_lvt60x1_core79_vcn = $&vcn_lvtc"
echo "load_lvt60x1_core79_margin = $&m_lvtc"
echo "load_lvt60x1_i43_vcn = $&vcn_lvt43"
echo "load_lvt60x1_i43_margin = $&m_lvt43"
echo "load_lvt60x1_i79_gm_ro = $&avl79"
echo "load_lvt60x1_i43_gm_ro = $&avl43"
echo "load_lvt60x1_i79_servo_err = $&ld_err"
* Gain of one core side
let gdsla = @m.xla.msky130_fd_pr__nfet_01v8_lvt[gds]
let gdslb = @m.xlb.msky130_fd_pr__nfet_01v8_lvt[gds]
let av79l = gmb79/(gds79 + gdsla)
let av16l = gmb16/(gds16 + gdslb)
echo "core79_gmb_over_gds_with_load = $&av79l"
echo "core16_gmb_over_gds_with_load = $&av16l"
echo "load_n60x1_i79_vcn = $&vcn_n60_79"
echo "load_n60x1_i79_margin = $&m_n60_79"
echo "load_n60x1_i43_vcn = $&vcn_n60_43"
echo "load_n60x1_i43_margin = $&m_n60_43"
echo "load_n200x0p5_i79_vcn = $&vcn_n200_79"
echo "load_n200x0p5_i79_margin = $&m_n200_79"
echo "load_n200x0p5_i43_vcn = $&vcn_n200_43"
echo "load_n200x0p5_i43_margin = $&m_n200_43"
* Check the gate-capacitance copy's current
echo "load_lvt60x1_cgate_copy_id = $&idlc"

* Print the pfet_01v8 current
let ip = i(vdp)
let ipsq = ip/(10/0.5)
echo "pfet01v8_10x0p5_id = $&ip"
echo "pfet01v8_id_per_square = $&ipsq"

* Measure capacitances at 1 MHz
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let yw79 = -i(vw79)
let yw16 = -i(vw16)
let yg = -i(vgc)
let cw79 = imag(yw79)/w
let gw79 = real(yw79)
let cw16 = imag(yw16)/w
let cgl = imag(yg)/w
echo "core79_well_cap = $&cw79"
echo "core79_well_g = $&gw79"
echo "core16_well_cap = $&cw16"
echo "load_lvt60x1_i79_gate_cap = $&cgl"

* Sweep body gm/I against current
set cw79val = "$&cw79"
* Save the device's own drain current, because the ammeter resolves only about 3e-17 A here
save @m.xcs.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcs.msky130_fd_pr__pfet_01v8_lvt[gmbs] v(vbps)
dc VSG -0.45 0.65 2m
let ids = abs(@m.xcs.msky130_fd_pr__pfet_01v8_lvt[id])
let r = @m.xcs.msky130_fd_pr__pfet_01v8_lvt[gmbs]/ids/$g10val
meas dc i90 find ids when r=0.9 fall=last
meas dc i80 find ids when r=0.8 fall=last
* Check the low-current plateau
meas dc r10p find r when ids=10p
meas dc r1n find r when ids=1n
* W scales the density at fixed L to the width that would hold 90% at 79 units.
let i90sq = i90/(100/1.5)
let i80sq = i80/(100/1.5)
let w90 = 1.5*79*75n/i90sq
let cw90 = $cw79val*w90/100

* Print the sweep figures
echo "gmb_90pct_id_per_square = $&i90sq"
echo "gmb_80pct_id_per_square = $&i80sq"
echo "gmb_90pct_w_at_l1p5_79u = $&w90"
echo "gmb_90pct_well_cap_est = $&cw90"
echo "gmb_ratio_10pa_to_10n = $&r10p"
echo "gmb_ratio_1na_to_10n = $&r1n"

* Sweep the replica current
dc IRS 0.1u 400u 0.1u
meas dc ivbp when v(vbps)=0.1
let uvbp = ivbp/75n
* The width for 0.1 V at 79 units scales the current by W at the same Vsg.
let wvbp = 100*79*75n/ivbp
echo "rep_units_at_vbp_0p1 = $&uvbp"
echo "rep_w_for_vbp_0p1_79u = $&wvbp"
quit 0
.endc
.end
