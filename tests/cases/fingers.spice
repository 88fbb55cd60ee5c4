* Test case for tcl/fingers.tcl: fingers of two devices, one of them reversed
.subckt cell a b c d GND
X1 a g b GND sg13_hv_nmos ad=1p pd=3u as=2p ps=5u w=6u l=0.45u pre_layout=0
X2 b g a GND sg13_hv_nmos ad=4p pd=7u as=0 ps=0 w=6u l=0.45u pre_layout=0
C1 a GND 1f
X3 c g d GND sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=0.45u pre_layout=0
X4 c h d GND sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=0.45u pre_layout=0
X5 c g d GND sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=1u pre_layout=0
X6 a g b GND sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=6u l=0.45u m=2 pre_layout=0
X7 a b c GND npn13g2 nx=4
.ends cell
