* cutoff testbench, all codes

* Include netlists
.include $ROOT/cells/tcf_core.spice
.include $ROOT/cells/towchannelfilter.spice
.include $ROOT/benches/fixture.spice

* Supplies and reference
vdd vdd 0 {vdd}
vcm vcm 0 {vdd-0.2}
iref vdd iref dc {iref}

* Drive 1 V differential
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5

* Device under test
X1 inp inn outp outn iref d5 d4 d3 d2 d1 d0 vcm vdd 0 towchannelfilter

.control
* Simulator options
set num_threads=1
set numdgt=10

* Sweep every code
let c = 0
while c < 64
  alterparam code=$&c
  reset
  ac dec 40 10k 30meg
  wrdata cut_c{$&c}.txt v(outp,outn)
  let c = c + 1
end

* Report the code count
echo "codes_run = $&c"
.endc
.end
