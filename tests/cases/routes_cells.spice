* Known capacitances for the route budgets
.subckt kisteer_active RFIN_P RFIN_N
C1 ea_p gnd 10f
C2 ea_n gnd 11f
C3 eb_p gnd 9f
C4 eb_n gnd 9.5f
C5 ea_p eb_p 1e-15
C6 sel_a gnd 20f
C7 sel_b gnd 23f
.ends kisteer_active
.subckt cb_pairs EA_P EA_N EB_P EB_N
C1 EA_P GND 6f
C2 EA_N GND 6f
C3 EB_P GND 6f
C4 EB_N GND 6f
.ends cb_pairs
.subckt steer_quad EA_P EA_N EB_P EB_N SEL_A SEL_B
C1 EA_P GND 1f
C2 EA_N GND 1f
C3 EB_P GND 1f
C4 EB_N GND 1f
C5 SEL_A GND 5f
C6 SEL_B GND 5f
.ends steer_quad
.subckt ctrl_driver SEL_A SEL_B
C1 SEL_A GND 10f
C2 SEL_B GND 10f
.ends ctrl_driver
