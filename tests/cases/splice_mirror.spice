* Test case for tcl/splice.tcl: two mirror-image resistors on the same nets
.subckt cb_pairs VB CA_P CA_N GND
XQAP CA_P base_a VB GND npn13g2 nx=4
XQAN CA_N base_a VB GND npn13g2 nx=4
X1 base_a damp_a GND rppd l=0.69u w=5u
X2 base_a damp_a GND rppd l=0.69u w=5u
.ends cb_pairs
