v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* ctrl_driver.sch          Control driver and steering-level followers
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}

T {ports} -560 -800 0 0 0.3 0.3 {}
C {iopin.sym} -520 -760 0 0 {name=p1 lab=CTRL}
C {iopin.sym} -520 -730 0 0 {name=p2 lab=ECO}
C {iopin.sym} -520 -700 0 0 {name=p3 lab=PD}
C {iopin.sym} -520 -670 0 0 {name=p4 lab=NB_EF}
C {iopin.sym} -520 -640 0 0 {name=p5 lab=NB_LS}
C {iopin.sym} -520 -610 0 0 {name=p6 lab=SEL_A}
C {iopin.sym} -520 -580 0 0 {name=p7 lab=SEL_B}
C {iopin.sym} -520 -550 0 0 {name=p8 lab=EN_TAIL}
C {iopin.sym} -520 -520 0 0 {name=p9 lab=EN_FULL}
C {iopin.sym} -520 -490 0 0 {name=p10 lab=PDB}
C {iopin.sym} -520 -460 0 0 {name=p11 lab=VCC}
C {iopin.sym} -520 -430 0 0 {name=p12 lab=GND}

T {receiver} -40 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=MP0 w=10u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=VCC}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=CTRL}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=ctrl_n}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -550 0 0 {name=MN0 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -580 0 1 {name=l5 lab=ctrl_n}
C {lab_pin.sym} -20 -550 0 0 {name=l6 lab=CTRL}
C {lab_pin.sym} 20 -520 0 1 {name=l7 lab=GND}
C {lab_pin.sym} 20 -550 0 1 {name=l8 lab=GND}
T {MP0, MN0: drives the split and the pass gate
in one stage. 22 to 32 fF at CTRL, under 2 ps
behind 50 ohm. Another hv stage in front would
add about 120 ps. The input rides above VCC by
up to 0.25 V, which only turns MP0 harder off.} -40 -480 0 0 0.2 0.2 {}

T {split, two paths of one stage} 210 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -700 0 0 {name=MP1 w=8u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -730 0 1 {name=l9 lab=VCC}
C {lab_pin.sym} 230 -700 0 0 {name=l10 lab=ctrl_n}
C {lab_pin.sym} 270 -670 0 1 {name=l11 lab=ctrl_i}
C {lab_pin.sym} 270 -700 0 1 {name=l12 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -550 0 0 {name=MN1 w=6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -580 0 1 {name=l13 lab=ctrl_i}
C {lab_pin.sym} 230 -550 0 0 {name=l14 lab=ctrl_n}
C {lab_pin.sym} 270 -520 0 1 {name=l15 lab=GND}
C {lab_pin.sym} 270 -550 0 1 {name=l16 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -700 0 0 {name=MTP w=8u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -730 0 1 {name=l17 lab=ctrl_n}
C {lab_pin.sym} 480 -700 0 0 {name=l18 lab=GND}
C {lab_pin.sym} 520 -670 0 1 {name=l19 lab=ctrl_t}
C {lab_pin.sym} 520 -700 0 1 {name=l20 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -550 0 0 {name=MTN w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -580 0 1 {name=l21 lab=ctrl_n}
C {lab_pin.sym} 480 -550 0 0 {name=l22 lab=VCC}
C {lab_pin.sym} 520 -520 0 1 {name=l23 lab=ctrl_t}
C {lab_pin.sym} 520 -550 0 1 {name=l24 lab=GND}
T {MP1, MN1: inverter path to ctrl_i (CTRL).
MTP, MTN: always-on pass gate to ctrl_t (not CTRL),
standing in for an inverter so both paths are one
stage deep. Sized together so the two arrive within
about 60 ps at every corner. The overlap latch
absorbs what is left.} 320 -480 0 0 0.2 0.2 {}

T {overlap latch, cross-coupled NAND gates} 760 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -700 0 0 {name=MPGA w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -730 0 1 {name=l25 lab=VCC}
C {lab_pin.sym} 780 -700 0 0 {name=l26 lab=ctrl_t}
C {lab_pin.sym} 820 -670 0 1 {name=l27 lab=gate_a}
C {lab_pin.sym} 820 -700 0 1 {name=l28 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -700 0 0 {name=MPXA w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 1 {name=l29 lab=VCC}
C {lab_pin.sym} 980 -700 0 0 {name=l30 lab=gate_b}
C {lab_pin.sym} 1020 -670 0 1 {name=l31 lab=gate_a}
C {lab_pin.sym} 1020 -700 0 1 {name=l32 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -550 0 0 {name=MNGA w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -580 0 1 {name=l33 lab=gate_a}
C {lab_pin.sym} 780 -550 0 0 {name=l34 lab=ctrl_t}
C {lab_pin.sym} 820 -520 0 1 {name=l35 lab=stack_a}
C {lab_pin.sym} 820 -550 0 1 {name=l36 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -400 0 0 {name=MNXA w=5u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l37 lab=stack_a}
C {lab_pin.sym} 780 -400 0 0 {name=l38 lab=gate_b}
C {lab_pin.sym} 820 -370 0 1 {name=l39 lab=GND}
C {lab_pin.sym} 820 -400 0 1 {name=l40 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -700 0 0 {name=MPGB w=16u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -730 0 1 {name=l41 lab=VCC}
C {lab_pin.sym} 1280 -700 0 0 {name=l42 lab=ctrl_i}
C {lab_pin.sym} 1320 -670 0 1 {name=l43 lab=gate_b}
C {lab_pin.sym} 1320 -700 0 1 {name=l44 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -700 0 0 {name=MPXB w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 1 {name=l45 lab=VCC}
C {lab_pin.sym} 1480 -700 0 0 {name=l46 lab=gate_a}
C {lab_pin.sym} 1520 -670 0 1 {name=l47 lab=gate_b}
C {lab_pin.sym} 1520 -700 0 1 {name=l48 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -550 0 0 {name=MNGB w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -580 0 1 {name=l49 lab=gate_b}
C {lab_pin.sym} 1280 -550 0 0 {name=l50 lab=ctrl_i}
C {lab_pin.sym} 1320 -520 0 1 {name=l51 lab=stack_b}
C {lab_pin.sym} 1320 -550 0 1 {name=l52 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -400 0 0 {name=MNXB w=5u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=l53 lab=stack_b}
C {lab_pin.sym} 1280 -400 0 0 {name=l54 lab=gate_a}
C {lab_pin.sym} 1320 -370 0 1 {name=l55 lab=GND}
C {lab_pin.sym} 1320 -400 0 1 {name=l56 lab=GND}
T {MPGA, MPGB: 16u pull-ups give gate edges of 70 to 105 ps
(10-90) at tt into the pair.
MNGA with MNXA, MNGB with MNXB: a gate can only fall once
the other gate is high, so the pair crosses with both
gates near VCC and the tail node barely moves.
That keeps the tail capacitance from pushing a common-mode
step through RLS, which is what skews the two levels.
MNXA, MNXB at 5u (against 8u) set how long the falling gate
waits, and trim the skew of both edges to within 5 ps.
MPXA, MPXB at 1u only complete the NAND gates.} 760 -330 0 0 0.2 0.2 {}

T {level-shift pair} -40 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RLA w=4u l=3.6u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l57 lab=VCC}
C {lab_pin.sym} 0 -70 0 1 {name=l58 lab=load_a}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=RLB w=4u l=3.6u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -130 0 1 {name=l59 lab=VCC}
C {lab_pin.sym} 300 -70 0 1 {name=l60 lab=load_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=MDA w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l61 lab=load_a}
C {lab_pin.sym} -20 50 0 0 {name=l62 lab=gate_a}
C {lab_pin.sym} 20 80 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 20 50 0 1 {name=l64 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 50 0 0 {name=MDB w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 20 0 1 {name=l65 lab=load_b}
C {lab_pin.sym} 280 50 0 0 {name=l66 lab=gate_b}
C {lab_pin.sym} 320 80 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 320 50 0 1 {name=l68 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 200 0 0 {name=MLS w=96u l=0.45u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 130 200 0 0 {name=l70 lab=NB_LS}
C {lab_pin.sym} 170 230 0 1 {name=l71 lab=ls_source}
C {lab_pin.sym} 170 200 0 1 {name=l72 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 350 0 0 {name=MLSS w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 320 0 1 {name=l73 lab=ls_source}
C {lab_pin.sym} 130 350 0 0 {name=l74 lab=PDB}
C {lab_pin.sym} 170 380 0 1 {name=l75 lab=GND}
C {lab_pin.sym} 170 350 0 1 {name=l76 lab=GND}
T {RLA, RLB: rppd 4u by 3.6u, 250 ohm, so ILS sets the 0.25 V swing.
MDA, MDB: 10u in 2 fingers, VGS about 1.6 V at 1 mA. Narrower
pairs leave MLS near triode at slow_hot, where tail sits lowest.
Wider pairs load the latch and couple more gate edge into load_a
and load_b through Cgd.
MLS: ILS, four sink units (24u, l=0.45u, ng=4) as one device of
16 fingers at the unit finger width, 1 mA on NB_LS.
MLSS: four 6u replica switches as four fingers, on PDB.} -40 420 0 0 0.2 0.2 {}

T {emitter followers} 560 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 600 -100 0 0 {name=QFA model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 -130 0 1 {name=l77 lab=VCC}
C {lab_pin.sym} 580 -100 0 0 {name=l78 lab=load_a}
C {lab_pin.sym} 620 -70 0 1 {name=l79 lab=SEL_A}
C {lab_pin.sym} 620 -100 0 1 {name=l80 lab=GND}
C {sg13g2_pr/npn13G2.sym} 900 -100 0 0 {name=QFB model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 920 -130 0 1 {name=l81 lab=VCC}
C {lab_pin.sym} 880 -100 0 0 {name=l82 lab=load_b}
C {lab_pin.sym} 920 -70 0 1 {name=l83 lab=SEL_B}
C {lab_pin.sym} 920 -100 0 1 {name=l84 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 50 0 0 {name=MEA w=96u l=0.45u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 20 0 1 {name=l85 lab=SEL_A}
C {lab_pin.sym} 580 50 0 0 {name=l86 lab=NB_EF}
C {lab_pin.sym} 620 80 0 1 {name=l87 lab=ef_source_a}
C {lab_pin.sym} 620 50 0 1 {name=l88 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MEAS w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l89 lab=ef_source_a}
C {lab_pin.sym} 580 200 0 0 {name=l90 lab=PDB}
C {lab_pin.sym} 620 230 0 1 {name=l91 lab=GND}
C {lab_pin.sym} 620 200 0 1 {name=l92 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 50 0 0 {name=MEB w=96u l=0.45u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 20 0 1 {name=l93 lab=SEL_B}
C {lab_pin.sym} 880 50 0 0 {name=l94 lab=NB_EF}
C {lab_pin.sym} 920 80 0 1 {name=l95 lab=ef_source_b}
C {lab_pin.sym} 920 50 0 1 {name=l96 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MEBS w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l97 lab=ef_source_b}
C {lab_pin.sym} 880 200 0 0 {name=l98 lab=PDB}
C {lab_pin.sym} 920 230 0 1 {name=l99 lab=GND}
C {lab_pin.sym} 920 200 0 1 {name=l100 lab=GND}
T {QFA, QFB: Nx=2 at 1 mA, VBE about 0.85 V, so the low-state
VCE (0.25 V plus VBE) stays near 1.2 V at 2.625 V and -40 C.
MEA, MEB: four sink units each, 1 mA on NB_EF.
MEAS, MEBS: four replica switches each, on PDB.
In power-down SEL_A and SEL_B float one leakage VBE below VCC.} 560 280 0 0 0.2 0.2 {}

T {estimated wire loads} 1180 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -100 0 0 {name=CWLA model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l101 lab=load_a}
C {lab_pin.sym} 1200 -70 0 1 {name=l102 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1300 -100 0 0 {name=CWLB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 1 {name=l103 lab=load_b}
C {lab_pin.sym} 1300 -70 0 1 {name=l104 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1400 -100 0 0 {name=CWGA model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 -130 0 1 {name=l105 lab=gate_a}
C {lab_pin.sym} 1400 -70 0 1 {name=l106 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1500 -100 0 0 {name=CWGB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -130 0 1 {name=l107 lab=gate_b}
C {lab_pin.sym} 1500 -70 0 1 {name=l108 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1600 -100 0 0 {name=CWTL model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 -130 0 1 {name=l109 lab=tail}
C {lab_pin.sym} 1600 -70 0 1 {name=l110 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1700 -100 0 0 {name=CWSA model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1700 -130 0 1 {name=l111 lab=SEL_A}
C {lab_pin.sym} 1700 -70 0 1 {name=l112 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1800 -100 0 0 {name=CWSB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 -130 0 1 {name=l113 lab=SEL_B}
C {lab_pin.sym} 1800 -70 0 1 {name=l114 lab=GND}
T {SEL_A, SEL_B: the route to the quad bases.} 1160 -20 0 0 0.2 0.2 {}

T {mode logic} -40 530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPPD w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l115 lab=VCC}
C {lab_pin.sym} -20 600 0 0 {name=l116 lab=PD}
C {lab_pin.sym} 20 630 0 1 {name=l117 lab=pd_n}
C {lab_pin.sym} 20 600 0 1 {name=l118 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MNPD w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l119 lab=pd_n}
C {lab_pin.sym} -20 750 0 0 {name=l120 lab=PD}
C {lab_pin.sym} 20 780 0 1 {name=l121 lab=GND}
C {lab_pin.sym} 20 750 0 1 {name=l122 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 600 0 0 {name=MPECO w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 570 0 1 {name=l123 lab=VCC}
C {lab_pin.sym} 230 600 0 0 {name=l124 lab=ECO}
C {lab_pin.sym} 270 630 0 1 {name=l125 lab=eco_n}
C {lab_pin.sym} 270 600 0 1 {name=l126 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 750 0 0 {name=MNECO w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 720 0 1 {name=l127 lab=eco_n}
C {lab_pin.sym} 230 750 0 0 {name=l128 lab=ECO}
C {lab_pin.sym} 270 780 0 1 {name=l129 lab=GND}
C {lab_pin.sym} 270 750 0 1 {name=l130 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 600 0 0 {name=MPPI w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l131 lab=VCC}
C {lab_pin.sym} 480 600 0 0 {name=l132 lab=pd_n}
C {lab_pin.sym} 520 630 0 1 {name=l133 lab=pd_i}
C {lab_pin.sym} 520 600 0 1 {name=l134 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 750 0 0 {name=MNPI w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 720 0 1 {name=l135 lab=pd_i}
C {lab_pin.sym} 480 750 0 0 {name=l136 lab=pd_n}
C {lab_pin.sym} 520 780 0 1 {name=l137 lab=GND}
C {lab_pin.sym} 520 750 0 1 {name=l138 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 600 0 0 {name=MPET w=12u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 570 0 1 {name=l139 lab=VCC}
C {lab_pin.sym} 730 600 0 0 {name=l140 lab=pd_i}
C {lab_pin.sym} 770 630 0 1 {name=l141 lab=EN_TAIL}
C {lab_pin.sym} 770 600 0 1 {name=l142 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 750 0 0 {name=MNET w=6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 720 0 1 {name=l143 lab=EN_TAIL}
C {lab_pin.sym} 730 750 0 0 {name=l144 lab=pd_i}
C {lab_pin.sym} 770 780 0 1 {name=l145 lab=GND}
C {lab_pin.sym} 770 750 0 1 {name=l146 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MPPB w=12u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l147 lab=VCC}
C {lab_pin.sym} 980 600 0 0 {name=l148 lab=pd_i}
C {lab_pin.sym} 1020 630 0 1 {name=l149 lab=PDB}
C {lab_pin.sym} 1020 600 0 1 {name=l150 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 750 0 0 {name=MNPB w=6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 1 {name=l151 lab=PDB}
C {lab_pin.sym} 980 750 0 0 {name=l152 lab=pd_i}
C {lab_pin.sym} 1020 780 0 1 {name=l153 lab=GND}
C {lab_pin.sym} 1020 750 0 1 {name=l154 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 600 0 0 {name=MPFA w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 570 0 1 {name=l155 lab=VCC}
C {lab_pin.sym} 1230 600 0 0 {name=l156 lab=pd_n}
C {lab_pin.sym} 1270 630 0 1 {name=l157 lab=full_n}
C {lab_pin.sym} 1270 600 0 1 {name=l158 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 600 0 0 {name=MPFB w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 570 0 1 {name=l159 lab=VCC}
C {lab_pin.sym} 1430 600 0 0 {name=l160 lab=eco_n}
C {lab_pin.sym} 1470 630 0 1 {name=l161 lab=full_n}
C {lab_pin.sym} 1470 600 0 1 {name=l162 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 750 0 0 {name=MNFA w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 720 0 1 {name=l163 lab=full_n}
C {lab_pin.sym} 1230 750 0 0 {name=l164 lab=pd_n}
C {lab_pin.sym} 1270 780 0 1 {name=l165 lab=stack_full}
C {lab_pin.sym} 1270 750 0 1 {name=l166 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 900 0 0 {name=MNFB w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 870 0 1 {name=l167 lab=stack_full}
C {lab_pin.sym} 1230 900 0 0 {name=l168 lab=eco_n}
C {lab_pin.sym} 1270 930 0 1 {name=l169 lab=GND}
C {lab_pin.sym} 1270 900 0 1 {name=l170 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 600 0 0 {name=MPEF w=12u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l171 lab=VCC}
C {lab_pin.sym} 1680 600 0 0 {name=l172 lab=full_n}
C {lab_pin.sym} 1720 630 0 1 {name=l173 lab=EN_FULL}
C {lab_pin.sym} 1720 600 0 1 {name=l174 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 750 0 0 {name=MNEF w=6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 720 0 1 {name=l175 lab=EN_FULL}
C {lab_pin.sym} 1680 750 0 0 {name=l176 lab=full_n}
C {lab_pin.sym} 1720 780 0 1 {name=l177 lab=GND}
C {lab_pin.sym} 1720 750 0 1 {name=l178 lab=GND}
T {MPPD, MNPD and MPECO, MNECO: small receivers, 1u and 2u, since
PD and ECO are static. MPPI, MNPI: restores PD. MPFA to MNFB:
NAND of pd_n and eco_n gives full_n. Output buffers (12u, 6u)
drive EN_TAIL, EN_FULL and PDB with three stages each, so the
source switches of ILS, the tail halves and the follower sinks
all switch within 0.25 ns. PDB, the most loaded, closes last.
ILS follows the tail on wake-up through the order of NB_LS and
NB_TAIL, not through this logic.} -40 960 0 0 0.2 0.2 {}
