* Test case for tcl/splice.tcl: a cut-down extraction of cb_pairs
.subckt cb_pairs IN_P EA_P VB CA_P CA_N VCC GND
X0 VCC CA_P GND rppd l=2.82u w=4u
X3 base_a GND cap_cmim l=23u w=23u
X4 VB base_a GND rppd l=0.5u w=5u
X7 EA_P IN_P cap_cmim l=12.9u w=12.9u
XQAP CA_P base_a EA_P GND npn13g2
+ nx=4
XQAN CA_N base_a EA_P GND npn13g2 nx=4
Cw0 CA_P base_a 2.517e-16
.ends cb_pairs
