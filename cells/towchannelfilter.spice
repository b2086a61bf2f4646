* towchannelfilter top cell
.subckt towchannelfilter inp inn outp outn iref d5 d4 d3 d2 d1 d0 vcm vdd vss

* Core, CM loops closed
XCORE inp inn outp outn iref d5 d4 d3 d2 d1 d0 vcm vdd vss vcn1 vcn1 vcnx vcnx vcn3 vcn3 tcf_core
.ends towchannelfilter
