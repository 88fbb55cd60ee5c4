* Test case for tcl/splice.tcl: an instance line cut short
.subckt cb_pairs IN_P EA_P VB CA_P VCC GND
X4 VB base_a GND rppd l=0.5u w=5u
XQAP CA_P
X3 base_a GND cap_cmim l=23u w=23u
.ends cb_pairs
