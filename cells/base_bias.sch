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
N 440 -480 440 -510 {lab=main_top}
N 440 -420 440 -390 {lab=VB}
C {sg13g2_pr/rppd.sym} 440 -450 0 0 {name=R1
w=2e-6
l=8.2e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 440 -510 0 1 {name=l13 sig_type=std_logic lab=main_top}
C {lab_pin.sym} 440 -390 0 1 {name=l14 sig_type=std_logic lab=VB}
T {1.09 kohm, upper leg 1.18 kohm with M3} 640 -430 0 0 0.2 0.2 {}
N 440 -280 440 -310 {lab=VB}
N 440 -220 440 -190 {lab=main_bottom}
C {sg13g2_pr/rppd.sym} 440 -250 0 0 {name=R2
w=2e-6
l=50.1e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 440 -310 0 1 {name=l15 sig_type=std_logic lab=VB}
C {lab_pin.sym} 440 -190 0 1 {name=l16 sig_type=std_logic lab=main_bottom}
T {6.5 kohm, lower leg 6.67 kohm with M4.
Thevenin 1 kohm at 0.85 VCC, 0.32 mA.} 640 -230 0 0 0.2 0.2 {}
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
N 1000 -480 1000 -510 {lab=VCC}
N 1000 -420 1000 -390 {lab=VB}
C {sg13g2_pr/rhigh.sym} 1000 -450 0 0 {name=R3
w=0.5e-6
l=195e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -510 0 1 {name=l21 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1000 -390 0 1 {name=l22 sig_type=std_logic lab=VB}
N 1000 -280 1000 -310 {lab=VB}
N 1000 -220 1000 -190 {lab=GND}
C {sg13g2_pr/rhigh.sym} 1000 -250 0 0 {name=R4
w=0.5e-6
l=1105e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -310 0 1 {name=l23 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1000 -190 0 1 {name=l24 sig_type=std_logic lab=GND}
T {lengths in the ratio 3 to 17, 3.8 Mohm in all,
Thevenin 490 kohm, 0.6 uA} 960 -140 0 0 0.2 0.2 {}
T {Both legs are rhigh of one width, so the ratio
holds although rhigh moves by -0.23 %/K.} 960 -90 0 0 0.2 0.2 {}

T {decoupling} 1460 -810 0 0 0.3 0.3 {}
N 1500 -480 1500 -510 {lab=VB}
N 1500 -420 1500 -390 {lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1500 -450 0 0 {name=C1
model=cap_cmim
w=35e-6
l=35e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 -510 0 1 {name=l25 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1500 -390 0 1 {name=l26 sig_type=std_logic lab=GND}
N 1700 -480 1700 -510 {lab=VB}
N 1700 -420 1700 -390 {lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1700 -450 0 0 {name=C2
model=cap_cmim
w=35e-6
l=35e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1700 -510 0 1 {name=l27 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1700 -390 0 1 {name=l28 sig_type=std_logic lab=GND}
N 1500 -280 1500 -310 {lab=VB}
N 1500 -220 1500 -190 {lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1500 -250 0 0 {name=C3
model=cap_cmim
w=35e-6
l=35e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 -310 0 1 {name=l29 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1500 -190 0 1 {name=l30 sig_type=std_logic lab=GND}
N 1700 -280 1700 -310 {lab=VB}
N 1700 -220 1700 -190 {lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1700 -250 0 0 {name=C4
model=cap_cmim
w=35e-6
l=35e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1700 -310 0 1 {name=l31 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1700 -190 0 1 {name=l32 sig_type=std_logic lab=GND}
T {4 x 1.84 pF, 0.9 ohm at 24 GHz, split in four
so each pair can have a capacitor beside it} 1460 -140 0 0 0.2 0.2 {}
