v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* base_bias.sch            CB base divider, keeper and decoupling
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {ports} -420 -860 0 0 0.3 0.3 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=PDB}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VB}
C {iopin.sym} -400 -720 0 0 {name=p3 lab=VCC}
C {iopin.sym} -400 -680 0 0 {name=p4 lab=GND}

T {power-down inverter} -40 -560 0 0 0.3 0.3 {}
N 20 -430 20 -460 {lab=VCC}
N 20 -370 20 -340 {lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -400 0 0 {name=l1 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 -460 0 1 {name=l2 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 -400 0 0 {name=l3 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 -340 0 1 {name=l4 sig_type=std_logic lab=pd}
N 20 -230 20 -260 {lab=pd}
N 20 -170 20 -140 {lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M2
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -200 0 0 {name=l5 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 -260 0 1 {name=l6 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -200 0 0 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 -140 0 1 {name=l8 sig_type=std_logic lab=GND}
T {Sized to switch M3 within about 0.3 ns of M4.
A slower inverter leaves one leg of the divider
alone for a while, which pulled VB 45 mV up at
power-down entry.} -40 -100 0 0 0.2 0.2 {}

T {main divider} 380 -810 0 0 0.3 0.3 {}
N 440 -680 440 -710 {lab=VCC}
N 440 -620 440 -590 {lab=main_top}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -650 0 0 {name=M3
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 400 -650 0 0 {name=l9 sig_type=std_logic lab=pd}
C {lab_pin.sym} 440 -710 0 1 {name=l10 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 440 -650 0 0 {name=l11 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 440 -590 0 1 {name=l12 sig_type=std_logic lab=main_top}
T {about 85 ohm on, so its spread
moves VB by a few mV only} 530 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 -450 0 0 {name=R1
w=2e-6
l=8.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 440 -480 0 1 {name=lr1 sig_type=std_logic lab=main_top}
C {lab_pin.sym} 440 -420 0 1 {name=lr2 sig_type=std_logic lab=VB}
T {one unit, 1.09 kohm} 480 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 -330 0 0 {name=R2A
w=2e-6
l=8.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 440 -360 0 1 {name=lr3 sig_type=std_logic lab=VB}
C {lab_pin.sym} 440 -300 0 1 {name=lr4 sig_type=std_logic lab=lower_1}
C {sg13g2_pr/rppd.sym} 500 -330 0 0 {name=R2B
w=2e-6
l=8.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 -360 0 1 {name=lr5 sig_type=std_logic lab=lower_1}
C {lab_pin.sym} 500 -300 0 1 {name=lr6 sig_type=std_logic lab=lower_2}
C {sg13g2_pr/rppd.sym} 560 -330 0 0 {name=R2C
w=2e-6
l=8.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 -360 0 1 {name=lr7 sig_type=std_logic lab=lower_2}
C {lab_pin.sym} 560 -300 0 1 {name=lr8 sig_type=std_logic lab=lower_3}
C {sg13g2_pr/rppd.sym} 620 -330 0 0 {name=R2D
w=2e-6
l=8.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 620 -360 0 1 {name=lr9 sig_type=std_logic lab=lower_3}
C {lab_pin.sym} 620 -300 0 1 {name=lr10 sig_type=std_logic lab=lower_4}
C {sg13g2_pr/rppd.sym} 680 -330 0 0 {name=R2E
w=2e-6
l=8.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 680 -360 0 1 {name=lr11 sig_type=std_logic lab=lower_4}
C {lab_pin.sym} 680 -300 0 1 {name=lr12 sig_type=std_logic lab=lower_5}
C {sg13g2_pr/rppd.sym} 740 -330 0 0 {name=R2F
w=2e-6
l=8.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 740 -360 0 1 {name=lr13 sig_type=std_logic lab=lower_5}
C {lab_pin.sym} 740 -300 0 1 {name=lr14 sig_type=std_logic lab=main_bottom}
T {R2, six units of R1, 6.5 kohm; the ratio is set by the count
of equal units, so the heads and the width bias cancel} 440 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -450 0 0 {name=RDA
w=2e-6
l=8.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -480 0 1 {name=lr15 sig_type=std_logic lab=GND}
C {lab_pin.sym} 800 -420 0 1 {name=lr16 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 860 -450 0 0 {name=RDB
w=2e-6
l=8.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 860 -480 0 1 {name=lr17 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 -420 0 1 {name=lr18 sig_type=std_logic lab=GND}
T {dummies at the array ends} 780 -500 0 0 0.2 0.2 {}
T {Thevenin 1 kohm at 0.85 VCC, 0.32 mA} 640 -230 0 0 0.2 0.2 {}
N 440 -80 440 -110 {lab=main_bottom}
N 440 -20 440 10 {lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -50 0 0 {name=M4
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 -50 0 0 {name=l17 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 440 -110 0 1 {name=l18 sig_type=std_logic lab=main_bottom}
C {lab_pin.sym} 440 -50 0 0 {name=l19 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 10 0 1 {name=l20 sig_type=std_logic lab=GND}
T {about 180 ohm on, five times less
sensitive in the lower leg} 530 -60 0 0 0.2 0.2 {}

T {keeper divider} 960 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1000 -700 0 0 {name=R3A
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -730 0 1 {name=lr19 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1000 -670 0 1 {name=lr20 sig_type=std_logic lab=keeper_upper_1}
C {sg13g2_pr/rhigh.sym} 1060 -700 0 0 {name=R3B
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1060 -730 0 1 {name=lr21 sig_type=std_logic lab=keeper_upper_1}
C {lab_pin.sym} 1060 -670 0 1 {name=lr22 sig_type=std_logic lab=keeper_upper_2}
C {sg13g2_pr/rhigh.sym} 1120 -700 0 0 {name=R3C
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1120 -730 0 1 {name=lr23 sig_type=std_logic lab=keeper_upper_2}
C {lab_pin.sym} 1120 -670 0 1 {name=lr24 sig_type=std_logic lab=VB}
T {R3, three 65 um units, 0.6 Mohm} 1000 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 -560 0 0 {name=R4A
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -590 0 1 {name=lr25 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1000 -530 0 1 {name=lr26 sig_type=std_logic lab=keeper_lower_1}
C {sg13g2_pr/rhigh.sym} 1060 -560 0 0 {name=R4B
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1060 -590 0 1 {name=lr27 sig_type=std_logic lab=keeper_lower_1}
C {lab_pin.sym} 1060 -530 0 1 {name=lr28 sig_type=std_logic lab=keeper_lower_2}
C {sg13g2_pr/rhigh.sym} 1120 -560 0 0 {name=R4C
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1120 -590 0 1 {name=lr29 sig_type=std_logic lab=keeper_lower_2}
C {lab_pin.sym} 1120 -530 0 1 {name=lr30 sig_type=std_logic lab=keeper_lower_3}
C {sg13g2_pr/rhigh.sym} 1180 -560 0 0 {name=R4D
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1180 -590 0 1 {name=lr31 sig_type=std_logic lab=keeper_lower_3}
C {lab_pin.sym} 1180 -530 0 1 {name=lr32 sig_type=std_logic lab=keeper_lower_4}
C {sg13g2_pr/rhigh.sym} 1240 -560 0 0 {name=R4E
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 -590 0 1 {name=lr33 sig_type=std_logic lab=keeper_lower_4}
C {lab_pin.sym} 1240 -530 0 1 {name=lr34 sig_type=std_logic lab=keeper_lower_5}
C {sg13g2_pr/rhigh.sym} 1300 -560 0 0 {name=R4F
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 -590 0 1 {name=lr35 sig_type=std_logic lab=keeper_lower_5}
C {lab_pin.sym} 1300 -530 0 1 {name=lr36 sig_type=std_logic lab=keeper_lower_6}
C {sg13g2_pr/rhigh.sym} 1360 -560 0 0 {name=R4G
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1360 -590 0 1 {name=lr37 sig_type=std_logic lab=keeper_lower_6}
C {lab_pin.sym} 1360 -530 0 1 {name=lr38 sig_type=std_logic lab=keeper_lower_7}
C {sg13g2_pr/rhigh.sym} 1420 -560 0 0 {name=R4H
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1420 -590 0 1 {name=lr39 sig_type=std_logic lab=keeper_lower_7}
C {lab_pin.sym} 1420 -530 0 1 {name=lr40 sig_type=std_logic lab=keeper_lower_8}
C {sg13g2_pr/rhigh.sym} 1480 -560 0 0 {name=R4I
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1480 -590 0 1 {name=lr41 sig_type=std_logic lab=keeper_lower_8}
C {lab_pin.sym} 1480 -530 0 1 {name=lr42 sig_type=std_logic lab=keeper_lower_9}
C {sg13g2_pr/rhigh.sym} 1000 -430 0 0 {name=R4J
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -460 0 1 {name=lr43 sig_type=std_logic lab=keeper_lower_9}
C {lab_pin.sym} 1000 -400 0 1 {name=lr44 sig_type=std_logic lab=keeper_lower_10}
C {sg13g2_pr/rhigh.sym} 1060 -430 0 0 {name=R4K
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1060 -460 0 1 {name=lr45 sig_type=std_logic lab=keeper_lower_10}
C {lab_pin.sym} 1060 -400 0 1 {name=lr46 sig_type=std_logic lab=keeper_lower_11}
C {sg13g2_pr/rhigh.sym} 1120 -430 0 0 {name=R4L
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1120 -460 0 1 {name=lr47 sig_type=std_logic lab=keeper_lower_11}
C {lab_pin.sym} 1120 -400 0 1 {name=lr48 sig_type=std_logic lab=keeper_lower_12}
C {sg13g2_pr/rhigh.sym} 1180 -430 0 0 {name=R4M
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1180 -460 0 1 {name=lr49 sig_type=std_logic lab=keeper_lower_12}
C {lab_pin.sym} 1180 -400 0 1 {name=lr50 sig_type=std_logic lab=keeper_lower_13}
C {sg13g2_pr/rhigh.sym} 1240 -430 0 0 {name=R4N
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 -460 0 1 {name=lr51 sig_type=std_logic lab=keeper_lower_13}
C {lab_pin.sym} 1240 -400 0 1 {name=lr52 sig_type=std_logic lab=keeper_lower_14}
C {sg13g2_pr/rhigh.sym} 1300 -430 0 0 {name=R4O
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 -460 0 1 {name=lr53 sig_type=std_logic lab=keeper_lower_14}
C {lab_pin.sym} 1300 -400 0 1 {name=lr54 sig_type=std_logic lab=keeper_lower_15}
C {sg13g2_pr/rhigh.sym} 1360 -430 0 0 {name=R4P
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1360 -460 0 1 {name=lr55 sig_type=std_logic lab=keeper_lower_15}
C {lab_pin.sym} 1360 -400 0 1 {name=lr56 sig_type=std_logic lab=keeper_lower_16}
C {sg13g2_pr/rhigh.sym} 1420 -430 0 0 {name=R4Q
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1420 -460 0 1 {name=lr57 sig_type=std_logic lab=keeper_lower_16}
C {lab_pin.sym} 1420 -400 0 1 {name=lr58 sig_type=std_logic lab=GND}
T {R4, seventeen units, 3.2 Mohm: 3 to 17 by count,
Thevenin 490 kohm, 0.6 uA} 1000 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1240 -700 0 0 {name=RKA
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 -730 0 1 {name=lr59 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1240 -670 0 1 {name=lr60 sig_type=std_logic lab=GND}
C {sg13g2_pr/rhigh.sym} 1300 -700 0 0 {name=RKB
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 -730 0 1 {name=lr61 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1300 -670 0 1 {name=lr62 sig_type=std_logic lab=GND}
T {dummies at the array ends} 1220 -750 0 0 0.2 0.2 {}
T {Both legs are rhigh units of one size, so the ratio
holds although rhigh moves by -0.23 %/K.} 1000 -300 0 0 0.2 0.2 {}

T {decoupling} 1860 -810 0 0 0.3 0.3 {}
N 1900 -480 1900 -510 {lab=VB}
N 1900 -420 1900 -390 {lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1900 -450 0 0 {name=C1
model=cap_cmim
w=35e-6
l=35e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1900 -510 0 1 {name=l25 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1900 -390 0 1 {name=l26 sig_type=std_logic lab=GND}
N 2100 -480 2100 -510 {lab=VB}
N 2100 -420 2100 -390 {lab=GND}
C {sg13g2_pr/cap_cmim.sym} 2100 -450 0 0 {name=C2
model=cap_cmim
w=35e-6
l=35e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 -510 0 1 {name=l27 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2100 -390 0 1 {name=l28 sig_type=std_logic lab=GND}
N 1900 -280 1900 -310 {lab=VB}
N 1900 -220 1900 -190 {lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1900 -250 0 0 {name=C3
model=cap_cmim
w=35e-6
l=35e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1900 -310 0 1 {name=l29 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1900 -190 0 1 {name=l30 sig_type=std_logic lab=GND}
N 2100 -280 2100 -310 {lab=VB}
N 2100 -220 2100 -190 {lab=GND}
C {sg13g2_pr/cap_cmim.sym} 2100 -250 0 0 {name=C4
model=cap_cmim
w=35e-6
l=35e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 -310 0 1 {name=l31 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2100 -190 0 1 {name=l32 sig_type=std_logic lab=GND}
T {4 x 1.84 pF, 0.9 ohm at 24 GHz, drawn as a 2 by 2
array about the VB pin, the low end of the VB route} 1860 -140 0 0 0.2 0.2 {}
