* noise case, resistors in a hierarchy
* Run by tests/test_noise_groups.py
.subckt leaf a b
r1 a b 1k
.ends leaf
.subckt core in out
xgi1 in out leaf
xgy out 0 leaf
.ends core
.subckt top in out
xcore in out core
.ends top

* Source, filter and load
vsp sp 0 dc 0 ac 1
rsp sp in 1k
x1 in out top
rl out 0 2k

.control
set num_threads=1
noise v(out) vsp dec 1 1k 10k 1
setplot noise1
set filetype=ascii
write noise_parts.raw
.endc
.end
