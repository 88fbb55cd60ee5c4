v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* bias_gen.sch             IREF mirror and sink gate-line drivers
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {ports} -420 -960 0 0 0.3 0.3 {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=IREF}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=PDB}
C {iopin.sym} -400 -820 0 0 {name=p3 lab=NB_TAIL}
C {iopin.sym} -400 -780 0 0 {name=p4 lab=NB_EF}
C {iopin.sym} -400 -740 0 0 {name=p5 lab=NB_LS}
C {iopin.sym} -400 -700 0 0 {name=p6 lab=VCC}
C {iopin.sym} -400 -660 0 0 {name=p7 lab=GND}

T {power-down inverter} -40 -560 0 0 0.3 0.3 {}
N 20 -430 20 -460 {lab=VCC}
N 20 -370 20 -340 {lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1
l=0.45u
w=2u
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
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -200 0 0 {name=l5 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 -260 0 1 {name=l6 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -200 0 0 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 -140 0 1 {name=l8 sig_type=std_logic lab=GND}
T {small, drives the three 2u pull-downs} -40 -100 0 0 0.2 0.2 {}

T {reference and first mirror} 380 -960 0 0 0.3 0.3 {}
N 440 -630 440 -660 {lab=VCC}
N 440 -570 440 -540 {lab=pgate}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -600 0 0 {name=M7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 400 -600 0 0 {name=l9 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 440 -660 0 1 {name=l10 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 440 -600 0 0 {name=l11 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 440 -540 0 1 {name=l12 sig_type=std_logic lab=pgate}
T {pull-up, holds pgate
at VCC in power-down} 530 -610 0 0 0.2 0.2 {}
N 440 -130 440 -160 {lab=IREF}
N 440 -70 440 -40 {lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -100 0 0 {name=M3
l=1u
w=4.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 -100 0 0 {name=l13 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 440 -160 0 1 {name=l14 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 440 -100 0 0 {name=l15 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 -40 0 1 {name=l16 sig_type=std_logic lab=GND}
T {50 uA at 1.06 V, l=1u for matching} 530 -110 0 0 0.2 0.2 {}
T {No switch on this diode. The bench source keeps
pushing 50 uA in power-down and needs a path.} 380 0 0 0 0.2 0.2 {}
N 860 -630 860 -660 {lab=VCC}
N 860 -570 860 -540 {lab=pgate}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -600 0 0 {name=M6
l=0.45u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -600 0 0 {name=l17 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 860 -660 0 1 {name=l18 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 860 -600 0 0 {name=l19 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 860 -540 0 1 {name=l20 sig_type=std_logic lab=pgate}
T {two 8u fingers,
100 uA at VSG 1.0 V} 950 -610 0 0 0.2 0.2 {}
N 860 -380 860 -410 {lab=pgate}
N 860 -320 860 -290 {lab=mirror_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -350 0 0 {name=M5
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -350 0 0 {name=l21 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 860 -410 0 1 {name=l22 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 860 -350 0 0 {name=l23 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 -290 0 1 {name=l24 sig_type=std_logic lab=mirror_drain}
T {supply cut, drops 0.26 V
and leaves M4 saturated} 950 -360 0 0 0.2 0.2 {}
N 860 -130 860 -160 {lab=mirror_drain}
N 860 -70 860 -40 {lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -100 0 0 {name=M4
l=1u
w=9.6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -100 0 0 {name=l25 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 860 -160 0 1 {name=l26 sig_type=std_logic lab=mirror_drain}
C {lab_pin.sym} 860 -100 0 0 {name=l27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 860 -40 0 1 {name=l28 sig_type=std_logic lab=GND}
T {two M3 fingers, 100 uA} 950 -110 0 0 0.2 0.2 {}

T {gate-line sources} 1220 -960 0 0 0.3 0.3 {}
N 1280 -630 1280 -660 {lab=VCC}
N 1280 -570 1280 -540 {lab=NB_TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -600 0 0 {name=M8
l=0.45u
w=40u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -600 0 0 {name=l29 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1280 -660 0 1 {name=l30 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1280 -600 0 0 {name=l31 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1280 -540 0 1 {name=l32 sig_type=std_logic lab=NB_TAIL}
N 1700 -630 1700 -660 {lab=VCC}
N 1700 -570 1700 -540 {lab=NB_EF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -600 0 0 {name=M9
l=0.45u
w=40u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1660 -600 0 0 {name=l33 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1700 -660 0 1 {name=l34 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1700 -600 0 0 {name=l35 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1700 -540 0 1 {name=l36 sig_type=std_logic lab=NB_EF}
N 2120 -630 2120 -660 {lab=VCC}
N 2120 -570 2120 -540 {lab=NB_LS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -600 0 0 {name=M10
l=0.45u
w=40u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2080 -600 0 0 {name=l37 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2120 -660 0 1 {name=l38 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2120 -600 0 0 {name=l39 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2120 -540 0 1 {name=l40 sig_type=std_logic lab=NB_LS}
T {M8 to M10: five M6 fingers each, 250 uA.
Short l keeps pgate near 0.2 pF, so it
falls in about 2 ns at wake-up.} 2190 -640 0 0 0.2 0.2 {}

T {line diodes, sink unit over its replica switch} 1220 -480 0 0 0.3 0.3 {}
N 1280 -380 1280 -410 {lab=NB_TAIL}
N 1280 -320 1280 -290 {lab=tail_source}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -350 0 0 {name=M11
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -350 0 0 {name=l41 sig_type=std_logic lab=NB_TAIL}
C {lab_pin.sym} 1280 -410 0 1 {name=l42 sig_type=std_logic lab=NB_TAIL}
C {lab_pin.sym} 1280 -350 0 0 {name=l43 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 -290 0 1 {name=l44 sig_type=std_logic lab=tail_source}
N 1280 -130 1280 -160 {lab=tail_source}
N 1280 -70 1280 -40 {lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -100 0 0 {name=M12
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -100 0 0 {name=l45 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1280 -160 0 1 {name=l46 sig_type=std_logic lab=tail_source}
C {lab_pin.sym} 1280 -100 0 0 {name=l47 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 -40 0 1 {name=l48 sig_type=std_logic lab=GND}
N 1700 -380 1700 -410 {lab=NB_EF}
N 1700 -320 1700 -290 {lab=follower_source}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -350 0 0 {name=M13
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1660 -350 0 0 {name=l49 sig_type=std_logic lab=NB_EF}
C {lab_pin.sym} 1700 -410 0 1 {name=l50 sig_type=std_logic lab=NB_EF}
C {lab_pin.sym} 1700 -350 0 0 {name=l51 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 -290 0 1 {name=l52 sig_type=std_logic lab=follower_source}
N 1700 -130 1700 -160 {lab=follower_source}
N 1700 -70 1700 -40 {lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -100 0 0 {name=M14
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1660 -100 0 0 {name=l53 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1700 -160 0 1 {name=l54 sig_type=std_logic lab=follower_source}
C {lab_pin.sym} 1700 -100 0 0 {name=l55 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 -40 0 1 {name=l56 sig_type=std_logic lab=GND}
N 2120 -380 2120 -410 {lab=NB_LS}
N 2120 -320 2120 -290 {lab=shift_source}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -350 0 0 {name=M15
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2080 -350 0 0 {name=l57 sig_type=std_logic lab=NB_LS}
C {lab_pin.sym} 2120 -410 0 1 {name=l58 sig_type=std_logic lab=NB_LS}
C {lab_pin.sym} 2120 -350 0 0 {name=l59 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2120 -290 0 1 {name=l60 sig_type=std_logic lab=shift_source}
N 2120 -130 2120 -160 {lab=shift_source}
N 2120 -70 2120 -40 {lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -100 0 0 {name=M16
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2080 -100 0 0 {name=l61 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2120 -160 0 1 {name=l62 sig_type=std_logic lab=shift_source}
C {lab_pin.sym} 2120 -100 0 0 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2120 -40 0 1 {name=l64 sig_type=std_logic lab=GND}
T {M11, M13, M15: the sink unit,
diode-connected, 250 uA at 0.97 V} 2190 -360 0 0 0.2 0.2 {}
T {M12, M14, M16: replica source switch,
always on, w=6u for one unit. A sink of
N units needs a source switch N times as
wide (w=24u ng=4 for a 4-unit half).} 2190 -130 0 0 0.2 0.2 {}

T {power-down pull-downs} 1220 40 0 0 0.3 0.3 {}
N 1280 120 1280 90 {lab=NB_TAIL}
N 1280 180 1280 210 {lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 150 0 0 {name=M17
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 150 0 0 {name=l65 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1280 90 0 1 {name=l66 sig_type=std_logic lab=NB_TAIL}
C {lab_pin.sym} 1280 150 0 0 {name=l67 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 210 0 1 {name=l68 sig_type=std_logic lab=GND}
N 1700 120 1700 90 {lab=NB_EF}
N 1700 180 1700 210 {lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 150 0 0 {name=M18
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1660 150 0 0 {name=l69 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1700 90 0 1 {name=l70 sig_type=std_logic lab=NB_EF}
C {lab_pin.sym} 1700 150 0 0 {name=l71 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1700 210 0 1 {name=l72 sig_type=std_logic lab=GND}
N 2120 120 2120 90 {lab=NB_LS}
N 2120 180 2120 210 {lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 150 0 0 {name=M19
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2080 150 0 0 {name=l73 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2120 90 0 1 {name=l74 sig_type=std_logic lab=NB_LS}
C {lab_pin.sym} 2120 150 0 0 {name=l75 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2120 210 0 1 {name=l76 sig_type=std_logic lab=GND}
T {M17 to M19: 2u, each line falls
below 0.1 V within 3.2 ns} 2190 140 0 0 0.2 0.2 {}

T {NB_LS delay load} 2700 -480 0 0 0.3 0.3 {}
N 2780 -380 2780 -410 {lab=GND}
N 2780 -320 2780 -290 {lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 -350 0 0 {name=M20
l=0.45u
w=480u
ng=80
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2740 -350 0 0 {name=l77 sig_type=std_logic lab=NB_LS}
C {lab_pin.sym} 2780 -410 0 1 {name=l78 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2780 -350 0 0 {name=l79 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2780 -290 0 1 {name=l80 sig_type=std_logic lab=GND}
T {Twenty unit gates with the channel at ground.
They make NB_LS slew slower than NB_TAIL with
its 16 loads, so ILS cannot come up ahead of
the tail at wake-up. Fourteen were enough with
the bench loads, but not with 100 fF more on
NB_TAIL.} 2700 -240 0 0 0.2 0.2 {}

T {layout dummies, every terminal on one rail} 2700 -960 0 0 0.3 0.3 {}
N 2760 -860 2760 -890 {lab=GND}
N 2760 -800 2760 -770 {lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 -830 0 0 {name=MD1
l=1u
w=4.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -830 0 0 {name=lMD1 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2760 -890 0 1 {name=lMD1d sig_type=std_logic lab=GND}
C {lab_pin.sym} 2760 -830 0 0 {name=lMD1b sig_type=std_logic lab=GND}
C {lab_pin.sym} 2760 -770 0 1 {name=lMD1s sig_type=std_logic lab=GND}
N 2960 -860 2960 -890 {lab=GND}
N 2960 -800 2960 -770 {lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 -830 0 0 {name=MD2
l=1u
w=4.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 -830 0 0 {name=lMD2 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2960 -890 0 1 {name=lMD2d sig_type=std_logic lab=GND}
C {lab_pin.sym} 2960 -830 0 0 {name=lMD2b sig_type=std_logic lab=GND}
C {lab_pin.sym} 2960 -770 0 1 {name=lMD2s sig_type=std_logic lab=GND}
T {ends of the M3 and M4 row} 3080 -840 0 0 0.2 0.2 {}
N 2760 -660 2760 -690 {lab=VCC}
N 2760 -600 2760 -570 {lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 -630 0 0 {name=MD3
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -630 0 0 {name=lMD3 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2760 -690 0 1 {name=lMD3d sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2760 -630 0 0 {name=lMD3b sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2760 -570 0 1 {name=lMD3s sig_type=std_logic lab=VCC}
N 2960 -660 2960 -690 {lab=VCC}
N 2960 -600 2960 -570 {lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 -630 0 0 {name=MD4
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2920 -630 0 0 {name=lMD4 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2960 -690 0 1 {name=lMD4d sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2960 -630 0 0 {name=lMD4b sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2960 -570 0 1 {name=lMD4s sig_type=std_logic lab=VCC}
T {ends of the M6 and M8 to M10 row} 3080 -640 0 0 0.2 0.2 {}
N 3460 -860 3460 -890 {lab=GND}
N 3460 -800 3460 -770 {lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 3440 -830 0 0 {name=MD5
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 -830 0 0 {name=lMD5 sig_type=std_logic lab=GND}
C {lab_pin.sym} 3460 -890 0 1 {name=lMD5d sig_type=std_logic lab=GND}
C {lab_pin.sym} 3460 -830 0 0 {name=lMD5b sig_type=std_logic lab=GND}
C {lab_pin.sym} 3460 -770 0 1 {name=lMD5s sig_type=std_logic lab=GND}
N 3660 -860 3660 -890 {lab=GND}
N 3660 -800 3660 -770 {lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 -830 0 0 {name=MD6
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 -830 0 0 {name=lMD6 sig_type=std_logic lab=GND}
C {lab_pin.sym} 3660 -890 0 1 {name=lMD6d sig_type=std_logic lab=GND}
C {lab_pin.sym} 3660 -830 0 0 {name=lMD6b sig_type=std_logic lab=GND}
C {lab_pin.sym} 3660 -770 0 1 {name=lMD6s sig_type=std_logic lab=GND}
T {ends of the line diode row} 3780 -840 0 0 0.2 0.2 {}
N 3460 -660 3460 -690 {lab=GND}
N 3460 -600 3460 -570 {lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 3440 -630 0 0 {name=MD7
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 -630 0 0 {name=lMD7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 3460 -690 0 1 {name=lMD7d sig_type=std_logic lab=GND}
C {lab_pin.sym} 3460 -630 0 0 {name=lMD7b sig_type=std_logic lab=GND}
C {lab_pin.sym} 3460 -570 0 1 {name=lMD7s sig_type=std_logic lab=GND}
N 3660 -660 3660 -690 {lab=GND}
N 3660 -600 3660 -570 {lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 -630 0 0 {name=MD8
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 -630 0 0 {name=lMD8 sig_type=std_logic lab=GND}
C {lab_pin.sym} 3660 -690 0 1 {name=lMD8d sig_type=std_logic lab=GND}
C {lab_pin.sym} 3660 -630 0 0 {name=lMD8b sig_type=std_logic lab=GND}
C {lab_pin.sym} 3660 -570 0 1 {name=lMD8s sig_type=std_logic lab=GND}
T {ends of the source switch row} 3780 -640 0 0 0.2 0.2 {}
