* Bench fixture for the whole filter (hand-written); each bench includes it and adds its own
* supply sources vdd and vcm (vcm = vdd - 0.2 V, tracking vdd as the specification's system does,
* DR-11), iref (1 uA into the IP's iref pin, from vdd), its signal sources on the nodes sp and sn, and its own X1 (towchannelfilter or tcf_core).
* Real sources as the specification asks: each input side through 1 kOhm from its signal source,
* 0.5 pF on each output (the ADC), the code pins through 1 kOhm.
* .param code selects the cutoff code (bit k = floor(code/2^k) mod 2); each pin's source follows
* the vdd node (a CMOS level, also while vdd ramps); vdd is signoff's parameter.
.param code=32
.param iref=1u
rsp sp inp 1k
rsn sn inn 1k
eb5 b5 0 vdd 0 {floor(code/32)-2*floor(code/64)}
eb4 b4 0 vdd 0 {floor(code/16)-2*floor(code/32)}
eb3 b3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
eb2 b2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
eb1 b1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
eb0 b0 0 vdd 0 {code-2*floor(code/2)}
rb5 b5 d5 1k
rb4 b4 d4 1k
rb3 b3 d3 1k
rb2 b2 d2 1k
rb1 b1 d1 1k
rb0 b0 d0 1k
cop outp 0 0.5p
con outn 0 0.5p
