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
N 440 -500 440 -520 {lab=main_top}
N 440 -440 440 -420 {lab=VB}
C {sg13g2_pr/rppd.sym} 440 -470 0 0 {name=R1
w=2e-6
l=8.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 440 -520 0 1 {name=lr1 sig_type=std_logic lab=main_top}
C {lab_pin.sym} 440 -420 0 1 {name=lr2 sig_type=std_logic lab=VB}
T {one unit, 1.09 kohm;
upper leg 1.18 kohm with M3} 480 -500 0 0 0.2 0.2 {}
N 440 -330 440 -350 {lab=VB}
N 440 -270 440 -250 {lab=lower_1}
C {sg13g2_pr/rppd.sym} 440 -300 0 0 {name=R2A
w=2e-6
l=8.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 440 -350 0 1 {name=lr3 sig_type=std_logic lab=VB}
C {lab_pin.sym} 440 -250 0 1 {name=lr4 sig_type=std_logic lab=lower_1}
N 520 -330 520 -350 {lab=lower_1}
N 520 -270 520 -250 {lab=lower_2}
C {sg13g2_pr/rppd.sym} 520 -300 0 0 {name=R2B
w=2e-6
l=8.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 -350 0 1 {name=lr5 sig_type=std_logic lab=lower_1}
C {lab_pin.sym} 520 -250 0 1 {name=lr6 sig_type=std_logic lab=lower_2}
N 600 -330 600 -350 {lab=lower_2}
N 600 -270 600 -250 {lab=lower_3}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R2C
w=2e-6
l=8.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -350 0 1 {name=lr7 sig_type=std_logic lab=lower_2}
C {lab_pin.sym} 600 -250 0 1 {name=lr8 sig_type=std_logic lab=lower_3}
N 680 -330 680 -350 {lab=lower_3}
N 680 -270 680 -250 {lab=lower_4}
C {sg13g2_pr/rppd.sym} 680 -300 0 0 {name=R2D
w=2e-6
l=8.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 680 -350 0 1 {name=lr9 sig_type=std_logic lab=lower_3}
C {lab_pin.sym} 680 -250 0 1 {name=lr10 sig_type=std_logic lab=lower_4}
N 760 -330 760 -350 {lab=lower_4}
N 760 -270 760 -250 {lab=lower_5}
C {sg13g2_pr/rppd.sym} 760 -300 0 0 {name=R2E
w=2e-6
l=8.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 760 -350 0 1 {name=lr11 sig_type=std_logic lab=lower_4}
C {lab_pin.sym} 760 -250 0 1 {name=lr12 sig_type=std_logic lab=lower_5}
N 840 -330 840 -350 {lab=lower_5}
N 840 -270 840 -250 {lab=main_bottom}
C {sg13g2_pr/rppd.sym} 840 -300 0 0 {name=R2F
w=2e-6
l=8.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 840 -350 0 1 {name=lr13 sig_type=std_logic lab=lower_5}
C {lab_pin.sym} 840 -250 0 1 {name=lr14 sig_type=std_logic lab=main_bottom}
T {R2, six units of R1, 6.5 kohm, lower leg 6.67 kohm with M4.
The ratio is a count of equal units, so heads and width bias cancel.
Thevenin 1 kohm at 0.85 VCC, 0.32 mA} 440 -230 0 0 0.2 0.2 {}
N 700 -500 700 -520 {lab=GND}
N 700 -440 700 -420 {lab=GND}
C {sg13g2_pr/rppd.sym} 700 -470 0 0 {name=RDA
w=2e-6
l=8.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -520 0 1 {name=lr15 sig_type=std_logic lab=GND}
C {lab_pin.sym} 700 -420 0 1 {name=lr16 sig_type=std_logic lab=GND}
N 780 -500 780 -520 {lab=GND}
N 780 -440 780 -420 {lab=GND}
C {sg13g2_pr/rppd.sym} 780 -470 0 0 {name=RDB
w=2e-6
l=8.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 -520 0 1 {name=lr17 sig_type=std_logic lab=GND}
C {lab_pin.sym} 780 -420 0 1 {name=lr18 sig_type=std_logic lab=GND}
T {dummies at the array ends} 680 -540 0 0 0.2 0.2 {}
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
N 1000 -730 1000 -750 {lab=VCC}
N 1000 -670 1000 -650 {lab=keeper_upper_1}
C {sg13g2_pr/rhigh.sym} 1000 -700 0 0 {name=R3A
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -750 0 1 {name=lr19 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1000 -650 0 1 {name=lr20 sig_type=std_logic lab=keeper_upper_1}
N 1080 -730 1080 -750 {lab=keeper_upper_1}
N 1080 -670 1080 -650 {lab=keeper_upper_2}
C {sg13g2_pr/rhigh.sym} 1080 -700 0 0 {name=R3B
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1080 -750 0 1 {name=lr21 sig_type=std_logic lab=keeper_upper_1}
C {lab_pin.sym} 1080 -650 0 1 {name=lr22 sig_type=std_logic lab=keeper_upper_2}
N 1160 -730 1160 -750 {lab=keeper_upper_2}
N 1160 -670 1160 -650 {lab=VB}
C {sg13g2_pr/rhigh.sym} 1160 -700 0 0 {name=R3C
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1160 -750 0 1 {name=lr23 sig_type=std_logic lab=keeper_upper_2}
C {lab_pin.sym} 1160 -650 0 1 {name=lr24 sig_type=std_logic lab=VB}
T {R3, three 65 um units, 0.6 Mohm} 1000 -630 0 0 0.2 0.2 {}
N 1000 -550 1000 -570 {lab=VB}
N 1000 -490 1000 -470 {lab=keeper_lower_1}
C {sg13g2_pr/rhigh.sym} 1000 -520 0 0 {name=R4A
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -570 0 1 {name=lr25 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1000 -470 0 1 {name=lr26 sig_type=std_logic lab=keeper_lower_1}
N 1080 -550 1080 -570 {lab=keeper_lower_1}
N 1080 -490 1080 -470 {lab=keeper_lower_2}
C {sg13g2_pr/rhigh.sym} 1080 -520 0 0 {name=R4B
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1080 -570 0 1 {name=lr27 sig_type=std_logic lab=keeper_lower_1}
C {lab_pin.sym} 1080 -470 0 1 {name=lr28 sig_type=std_logic lab=keeper_lower_2}
N 1160 -550 1160 -570 {lab=keeper_lower_2}
N 1160 -490 1160 -470 {lab=keeper_lower_3}
C {sg13g2_pr/rhigh.sym} 1160 -520 0 0 {name=R4C
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1160 -570 0 1 {name=lr29 sig_type=std_logic lab=keeper_lower_2}
C {lab_pin.sym} 1160 -470 0 1 {name=lr30 sig_type=std_logic lab=keeper_lower_3}
N 1240 -550 1240 -570 {lab=keeper_lower_3}
N 1240 -490 1240 -470 {lab=keeper_lower_4}
C {sg13g2_pr/rhigh.sym} 1240 -520 0 0 {name=R4D
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 -570 0 1 {name=lr31 sig_type=std_logic lab=keeper_lower_3}
C {lab_pin.sym} 1240 -470 0 1 {name=lr32 sig_type=std_logic lab=keeper_lower_4}
N 1320 -550 1320 -570 {lab=keeper_lower_4}
N 1320 -490 1320 -470 {lab=keeper_lower_5}
C {sg13g2_pr/rhigh.sym} 1320 -520 0 0 {name=R4E
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1320 -570 0 1 {name=lr33 sig_type=std_logic lab=keeper_lower_4}
C {lab_pin.sym} 1320 -470 0 1 {name=lr34 sig_type=std_logic lab=keeper_lower_5}
N 1400 -550 1400 -570 {lab=keeper_lower_5}
N 1400 -490 1400 -470 {lab=keeper_lower_6}
C {sg13g2_pr/rhigh.sym} 1400 -520 0 0 {name=R4F
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -570 0 1 {name=lr35 sig_type=std_logic lab=keeper_lower_5}
C {lab_pin.sym} 1400 -470 0 1 {name=lr36 sig_type=std_logic lab=keeper_lower_6}
N 1480 -550 1480 -570 {lab=keeper_lower_6}
N 1480 -490 1480 -470 {lab=keeper_lower_7}
C {sg13g2_pr/rhigh.sym} 1480 -520 0 0 {name=R4G
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1480 -570 0 1 {name=lr37 sig_type=std_logic lab=keeper_lower_6}
C {lab_pin.sym} 1480 -470 0 1 {name=lr38 sig_type=std_logic lab=keeper_lower_7}
N 1560 -550 1560 -570 {lab=keeper_lower_7}
N 1560 -490 1560 -470 {lab=keeper_lower_8}
C {sg13g2_pr/rhigh.sym} 1560 -520 0 0 {name=R4H
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 -570 0 1 {name=lr39 sig_type=std_logic lab=keeper_lower_7}
C {lab_pin.sym} 1560 -470 0 1 {name=lr40 sig_type=std_logic lab=keeper_lower_8}
N 1640 -550 1640 -570 {lab=keeper_lower_8}
N 1640 -490 1640 -470 {lab=keeper_lower_9}
C {sg13g2_pr/rhigh.sym} 1640 -520 0 0 {name=R4I
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1640 -570 0 1 {name=lr41 sig_type=std_logic lab=keeper_lower_8}
C {lab_pin.sym} 1640 -470 0 1 {name=lr42 sig_type=std_logic lab=keeper_lower_9}
N 1000 -390 1000 -410 {lab=keeper_lower_9}
N 1000 -330 1000 -310 {lab=keeper_lower_10}
C {sg13g2_pr/rhigh.sym} 1000 -360 0 0 {name=R4J
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -410 0 1 {name=lr43 sig_type=std_logic lab=keeper_lower_9}
C {lab_pin.sym} 1000 -310 0 1 {name=lr44 sig_type=std_logic lab=keeper_lower_10}
N 1080 -390 1080 -410 {lab=keeper_lower_10}
N 1080 -330 1080 -310 {lab=keeper_lower_11}
C {sg13g2_pr/rhigh.sym} 1080 -360 0 0 {name=R4K
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1080 -410 0 1 {name=lr45 sig_type=std_logic lab=keeper_lower_10}
C {lab_pin.sym} 1080 -310 0 1 {name=lr46 sig_type=std_logic lab=keeper_lower_11}
N 1160 -390 1160 -410 {lab=keeper_lower_11}
N 1160 -330 1160 -310 {lab=keeper_lower_12}
C {sg13g2_pr/rhigh.sym} 1160 -360 0 0 {name=R4L
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1160 -410 0 1 {name=lr47 sig_type=std_logic lab=keeper_lower_11}
C {lab_pin.sym} 1160 -310 0 1 {name=lr48 sig_type=std_logic lab=keeper_lower_12}
N 1240 -390 1240 -410 {lab=keeper_lower_12}
N 1240 -330 1240 -310 {lab=keeper_lower_13}
C {sg13g2_pr/rhigh.sym} 1240 -360 0 0 {name=R4M
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1240 -410 0 1 {name=lr49 sig_type=std_logic lab=keeper_lower_12}
C {lab_pin.sym} 1240 -310 0 1 {name=lr50 sig_type=std_logic lab=keeper_lower_13}
N 1320 -390 1320 -410 {lab=keeper_lower_13}
N 1320 -330 1320 -310 {lab=keeper_lower_14}
C {sg13g2_pr/rhigh.sym} 1320 -360 0 0 {name=R4N
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1320 -410 0 1 {name=lr51 sig_type=std_logic lab=keeper_lower_13}
C {lab_pin.sym} 1320 -310 0 1 {name=lr52 sig_type=std_logic lab=keeper_lower_14}
N 1400 -390 1400 -410 {lab=keeper_lower_14}
N 1400 -330 1400 -310 {lab=keeper_lower_15}
C {sg13g2_pr/rhigh.sym} 1400 -360 0 0 {name=R4O
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -410 0 1 {name=lr53 sig_type=std_logic lab=keeper_lower_14}
C {lab_pin.sym} 1400 -310 0 1 {name=lr54 sig_type=std_logic lab=keeper_lower_15}
N 1480 -390 1480 -410 {lab=keeper_lower_15}
N 1480 -330 1480 -310 {lab=keeper_lower_16}
C {sg13g2_pr/rhigh.sym} 1480 -360 0 0 {name=R4P
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1480 -410 0 1 {name=lr55 sig_type=std_logic lab=keeper_lower_15}
C {lab_pin.sym} 1480 -310 0 1 {name=lr56 sig_type=std_logic lab=keeper_lower_16}
N 1560 -390 1560 -410 {lab=keeper_lower_16}
N 1560 -330 1560 -310 {lab=GND}
C {sg13g2_pr/rhigh.sym} 1560 -360 0 0 {name=R4Q
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 -410 0 1 {name=lr57 sig_type=std_logic lab=keeper_lower_16}
C {lab_pin.sym} 1560 -310 0 1 {name=lr58 sig_type=std_logic lab=GND}
T {R4, seventeen units, 3.2 Mohm: 3 to 17 by count,
Thevenin 490 kohm, 0.6 uA} 1000 -290 0 0 0.2 0.2 {}
N 1280 -730 1280 -750 {lab=GND}
N 1280 -670 1280 -650 {lab=GND}
C {sg13g2_pr/rhigh.sym} 1280 -700 0 0 {name=RKA
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1280 -750 0 1 {name=lr59 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 -650 0 1 {name=lr60 sig_type=std_logic lab=GND}
N 1360 -730 1360 -750 {lab=GND}
N 1360 -670 1360 -650 {lab=GND}
C {sg13g2_pr/rhigh.sym} 1360 -700 0 0 {name=RKB
w=0.5e-6
l=65e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1360 -750 0 1 {name=lr61 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1360 -650 0 1 {name=lr62 sig_type=std_logic lab=GND}
T {dummies at the array ends} 1260 -770 0 0 0.2 0.2 {}
T {Both legs are rhigh units of one size, so the ratio
holds although rhigh moves by -0.23 %/K.} 1000 -240 0 0 0.2 0.2 {}

T {decoupling} 2060 -810 0 0 0.3 0.3 {}
N 2100 -480 2100 -510 {lab=VB}
N 2100 -420 2100 -390 {lab=GND}
C {sg13g2_pr/cap_cmim.sym} 2100 -450 0 0 {name=C1
model=cap_cmim
w=35e-6
l=35e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 -510 0 1 {name=l25 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2100 -390 0 1 {name=l26 sig_type=std_logic lab=GND}
N 2300 -480 2300 -510 {lab=VB}
N 2300 -420 2300 -390 {lab=GND}
C {sg13g2_pr/cap_cmim.sym} 2300 -450 0 0 {name=C2
model=cap_cmim
w=35e-6
l=35e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2300 -510 0 1 {name=l27 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2300 -390 0 1 {name=l28 sig_type=std_logic lab=GND}
N 2100 -280 2100 -310 {lab=VB}
N 2100 -220 2100 -190 {lab=GND}
C {sg13g2_pr/cap_cmim.sym} 2100 -250 0 0 {name=C3
model=cap_cmim
w=35e-6
l=35e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 -310 0 1 {name=l29 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2100 -190 0 1 {name=l30 sig_type=std_logic lab=GND}
N 2300 -280 2300 -310 {lab=VB}
N 2300 -220 2300 -190 {lab=GND}
C {sg13g2_pr/cap_cmim.sym} 2300 -250 0 0 {name=C4
model=cap_cmim
w=35e-6
l=35e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2300 -310 0 1 {name=l31 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2300 -190 0 1 {name=l32 sig_type=std_logic lab=GND}
T {4 x 1.84 pF, 0.9 ohm at 24 GHz, drawn as a 2 by 2
array about the VB pin, the low end of the VB route} 2060 -140 0 0 0.2 0.2 {}
