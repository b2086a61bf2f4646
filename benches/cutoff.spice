* cutoff: the whole filter's AC response at all 64 codes (hand-written bench)
* Differential input of 1 V (AC) through the fixture's 1 kOhm a side; one wrdata file a code, which
* benches/cutoff_post.py turns into fc_lo_mhz, fc_hi_mhz, step_pct and atten_3fc_db.
.include $ROOT/cells/tcf_core.spice
.include $ROOT/cells/towchannelfilter.spice
.include $ROOT/benches/fixture.spice
vdd vdd 0 {vdd}
vcm vcm 0 {vdd-0.2}
iref vdd iref dc {iref}
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
X1 inp inn outp outn iref d5 d4 d3 d2 d1 d0 vcm vdd 0 towchannelfilter
.control
set num_threads=1
set numdgt=10
let c = 0
while c < 64
  alterparam code=$&c
  reset
  ac dec 40 10k 30meg
  wrdata cut_c{$&c}.txt v(outp,outn)
  let c = c + 1
end
echo "codes_run = $&c"
.endc
.end
