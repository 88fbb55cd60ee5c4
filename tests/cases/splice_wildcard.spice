* Test case for tcl/splice.tcl: a resistor whose first net has no name
.subckt cb_pairs VB CB_P GND
XQBP CB_P base_b VB GND npn13g2 nx=4
X7 net_n32_1_n22_15 base_b GND rppd l=0.7u w=5u
X8 base_b VB GND rppd l=0.9u w=5u
.ends cb_pairs
