* gm_core: body-driven pseudo-differential transconductor (hand-written, first cut).
* Each side is inverting: a rising well lowers that side's pfet current, so i(outp) = -G v(inp).
* Sources at vdd, gates at vbp (from the DAC's replica), wells are the inputs at vcm = vdd - 0.2 V;
* nfet loads at vcn from the node's CMFB. Sizes from the kit check (doc/kitcheck.md).
.subckt gm_core inp inn outp outn vbp vcn vdd vss
* Input pair, pfet_01v8_lvt (DR-9: pfet_01v8 carries picoamps at 0.6 V).
* W/L = 150 at L = 1 um, the same gate area as 100/1.5: the lower current density lowers Vsg, so
* the DAC's replica (same L and density) leaves its units about 50 mV more vbp at sf 0.57 V 0 C
* (R3-1). Body gm/I 6.1 to 5.4 /V from code 0 to 63 at typical; body gm x ro falls from 11 to 8
* (7 at fs 70 C, code 63), which costs about 1 dB of passband gain. Shorter L loses the window:
* at 0.8 um the replica leaves saturation at fs 70 C, code 0 (records, DAC headroom section).
XMP outp vbp vdd inp sky130_fd_pr__pfet_01v8_lvt w=150 l=1 nf=12 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMN outn vbp vdd inn sky130_fd_pr__pfet_01v8_lvt w=150 l=1 nf=12 ad=43.5 as=43.5 pd=300.6 ps=300.6
* Loads, nfet_01v8_lvt (nfet_01v8 would need W/L about 2600 for vcn <= vdd - 0.1 V at ss 0 C):
* W/L = 60 holds vcn near 0.47 V at 5 uA (the 2 MHz code) at ss 0 C. L = 1 um: its output
* conductance is 1/17 of the pair's body gm (L = 0.5 um gave 1/13, and the ladder lost 5 dB);
* its gate (about 290 fF, doc/kitcheck.md) sets the CMFB's second pole with 10 loads on vcn1.
XLP outp vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=16 ad=17.4 as=17.4 pd=120.6 ps=120.6
XLN outn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=16 ad=17.4 as=17.4 pd=120.6 ps=120.6
.ends gm_core
