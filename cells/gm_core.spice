* gm_core body-driven transconductor
.subckt gm_core inp inn outp outn vbp vcn vdd vss

* Input pair
* pfet_01v8_lvt, because pfet_01v8 carries picoamps at 0.6 V (DR-9). 150/1 in 12 fingers keeps
* the first cut's gate area at a lower current density, which leaves the DAC's units about 50 mV
* more vbp at sf 0.57 V 0 C (R3-1). Do not widen it, because its well is most of each node's
* capacitance.
XMP outp vbp vdd inp sky130_fd_pr__pfet_01v8_lvt w=150 l=1 nf=12 ad=43.5 as=43.5 pd=300.6 ps=300.6
XMN outn vbp vdd inn sky130_fd_pr__pfet_01v8_lvt w=150 l=1 nf=12 ad=43.5 as=43.5 pd=300.6 ps=300.6

* Loads
* nfet_01v8_lvt, because nfet_01v8 would need vcn above the supply at ss 0 C (DR-9). W = 150 keeps
* vcn 20 mV under vdd - 0.1 V at fs 0.57 V 0 C code 63, and L = 1 keeps the gate load on vcn
* within the CM loops' margin. The 9.375 um fingers match the CMFB's mirror fingers.
XLP outp vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=150 l=1 nf=16 ad=43.5 as=43.5 pd=300.6 ps=300.6
XLN outn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=150 l=1 nf=16 ad=43.5 as=43.5 pd=300.6 ps=300.6
.ends gm_core
