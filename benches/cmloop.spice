* cmloop testbench, each CM loop by Tian's probe

* Include netlists
.include $ROOT/cells/tcf_core.spice
.include $ROOT/benches/fixture.spice

* Supplies and reference
vdd vdd 0 {vdd}
vcm vcm 0 {vdd-0.2}
iref vdd iref dc 1u

* Inputs at vcm
vsp sp vcm dc 0
vsn sn vcm dc 0

* DUT with its loop-break ports
X1 inp inn outp outn iref d5 d4 d3 d2 d1 d0 vcm vdd 0 vcn1 vcn1_fb vcnx vcnx_fb vcn3 vcn3_fb tcf_core

* Probes
* Each VpK has its + terminal on the CMFB output and IpK injects into that node (measure/loop.py).
Vp1 vcn1 vcn1_fb dc 0 ac 0
Ip1 0 vcn1 dc 0 ac 0
Vpx vcnx vcnx_fb dc 0 ac 0
Ipx 0 vcnx dc 0 ac 0
Vp3 vcn3 vcn3_fb dc 0 ac 0
Ip3 0 vcn3 dc 0 ac 0

.control
* Simulator options
set num_threads=1
set wr_singlescale
set numdgt=10

* Codes 0 and 63
foreach c 0 63
  alterparam code=$c
  reset
  op
* Print the node CM levels
  echo "code $c: V(node 1, x, 3) - vcm in mV"
  print (v(x1.n1p)+v(x1.n1n))/2e-3-v(vcm)/1e-3 (v(x1.xgy.xp)+v(x1.xgy.xn))/2e-3-v(vcm)/1e-3 (v(outp)+v(outn))/2e-3-v(vcm)/1e-3

* Break the node 1 loop
  alter vp1 acmag=1
  ac dec 20 100 1g
  wrdata cm_c{$c}_n1_v.txt v(vcn1) i(vp1)
  alter vp1 acmag=0
  alter ip1 acmag=1
  ac dec 20 100 1g
  wrdata cm_c{$c}_n1_i.txt v(vcn1) i(vp1)
  alter ip1 acmag=0

* Break the node x loop
  alter vpx acmag=1
  ac dec 20 100 1g
  wrdata cm_c{$c}_nx_v.txt v(vcnx) i(vpx)
  alter vpx acmag=0
  alter ipx acmag=1
  ac dec 20 100 1g
  wrdata cm_c{$c}_nx_i.txt v(vcnx) i(vpx)
  alter ipx acmag=0

* Break the node 3 loop
  alter vp3 acmag=1
  ac dec 20 100 1g
  wrdata cm_c{$c}_n3_v.txt v(vcn3) i(vp3)
  alter vp3 acmag=0
  alter ip3 acmag=1
  ac dec 20 100 1g
  wrdata cm_c{$c}_n3_i.txt v(vcn3) i(vp3)
  alter ip3 acmag=0
end
.endc
.end
