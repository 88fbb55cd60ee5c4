v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* ctrl_driver.sch          Control receiver, current-mode level shift, followers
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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=MP0 w=7.5u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=VCC}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=CTRL}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=ctrl_n}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -550 0 0 {name=MN0 w=10.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -580 0 1 {name=l5 lab=ctrl_n}
C {lab_pin.sym} -20 -550 0 0 {name=l6 lab=CTRL}
C {lab_pin.sym} 20 -520 0 1 {name=l7 lab=receiver_source}
C {lab_pin.sym} 20 -550 0 1 {name=l8 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MN0S w=40u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l9 lab=receiver_source}
C {lab_pin.sym} -20 -400 0 0 {name=l10 lab=PDB}
C {lab_pin.sym} 20 -370 0 1 {name=l11 lab=GND}
C {lab_pin.sym} 20 -400 0 1 {name=l12 lab=GND}
T {MP0 7.5u, MN0 10.5u: the ratio
centres the A and B widths between the corners where the
control level sits above and below VCC, with the drawn
wiring on ctrl_n.
MN0S 40u on PDB: cuts the window current in power-down
at a fixed, low resistance, so window stays linear in ctrl_n.} -40 -330 0 0 0.2 0.2 {}
T {window divider, six units} 360 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 -700 0 0 {name=RW0 w=2u l=1.8u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -730 0 1 {name=l13 lab=VCC}
C {lab_pin.sym} 400 -670 0 1 {name=l14 lab=window}
C {sg13g2_pr/rppd.sym} 520 -700 0 0 {name=RW1 w=2u l=1.8u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -730 0 1 {name=l15 lab=window}
C {lab_pin.sym} 520 -670 0 1 {name=l16 lab=window_1}
C {sg13g2_pr/rppd.sym} 640 -700 0 0 {name=RW2 w=2u l=1.8u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -730 0 1 {name=l17 lab=window_1}
C {lab_pin.sym} 640 -670 0 1 {name=l18 lab=window_2}
C {sg13g2_pr/rppd.sym} 760 -700 0 0 {name=RW3 w=2u l=1.8u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -730 0 1 {name=l19 lab=window_2}
C {lab_pin.sym} 760 -670 0 1 {name=l20 lab=window_3}
C {sg13g2_pr/rppd.sym} 880 -700 0 0 {name=RW4 w=2u l=1.8u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -730 0 1 {name=l21 lab=window_3}
C {lab_pin.sym} 880 -670 0 1 {name=l22 lab=window_4}
C {sg13g2_pr/rppd.sym} 1000 -700 0 0 {name=RW5 w=2u l=1.8u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -730 0 1 {name=l23 lab=window_4}
C {lab_pin.sym} 1000 -670 0 1 {name=l24 lab=ctrl_n}
T {RW0 to RW5: rppd 2u by 1.8u, 267 ohm units. One unit to VCC over five
to ctrl_n puts window in the top sixth of VCC, 0.36 V wide with the
low level of ctrl_n, behind 222 ohm. Its 1.6 mA load on ctrl_n narrows
the spread of the two directions over the corners (12 to 10 ps
against 500 ohm units).} 360 -620 0 0 0.2 0.2 {}
T {reference divider, twelve units} 360 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 -380 0 0 {name=RR0 w=1u l=7.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -410 0 1 {name=l25 lab=VCC}
C {lab_pin.sym} 400 -350 0 1 {name=l26 lab=reference}
C {sg13g2_pr/rppd.sym} 520 -380 0 0 {name=RR1 w=1u l=7.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -410 0 1 {name=l27 lab=reference}
C {lab_pin.sym} 520 -350 0 1 {name=l28 lab=reference_1}
C {sg13g2_pr/rppd.sym} 640 -380 0 0 {name=RR2 w=1u l=7.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -410 0 1 {name=l29 lab=reference_1}
C {lab_pin.sym} 640 -350 0 1 {name=l30 lab=cascode_gate}
C {sg13g2_pr/rppd.sym} 760 -380 0 0 {name=RR3 w=1u l=7.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -410 0 1 {name=l31 lab=cascode_gate}
C {lab_pin.sym} 760 -350 0 1 {name=l32 lab=reference_3}
C {sg13g2_pr/rppd.sym} 880 -380 0 0 {name=RR4 w=1u l=7.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -410 0 1 {name=l33 lab=reference_3}
C {lab_pin.sym} 880 -350 0 1 {name=l34 lab=reference_4}
C {sg13g2_pr/rppd.sym} 1000 -380 0 0 {name=RR5 w=1u l=7.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -410 0 1 {name=l35 lab=reference_4}
C {lab_pin.sym} 1000 -350 0 1 {name=l36 lab=reference_5}
C {sg13g2_pr/rppd.sym} 1120 -380 0 0 {name=RR6 w=1u l=7.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -410 0 1 {name=l37 lab=reference_5}
C {lab_pin.sym} 1120 -350 0 1 {name=l38 lab=reference_6}
C {sg13g2_pr/rppd.sym} 1240 -380 0 0 {name=RR7 w=1u l=7.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -410 0 1 {name=l39 lab=reference_6}
C {lab_pin.sym} 1240 -350 0 1 {name=l40 lab=reference_7}
C {sg13g2_pr/rppd.sym} 1360 -380 0 0 {name=RR8 w=1u l=7.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -410 0 1 {name=l41 lab=reference_7}
C {lab_pin.sym} 1360 -350 0 1 {name=l42 lab=reference_8}
C {sg13g2_pr/rppd.sym} 1480 -380 0 0 {name=RR9 w=1u l=7.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -410 0 1 {name=l43 lab=reference_8}
C {lab_pin.sym} 1480 -350 0 1 {name=l44 lab=reference_9}
C {sg13g2_pr/rppd.sym} 1600 -380 0 0 {name=RR10 w=1u l=7.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -410 0 1 {name=l45 lab=reference_9}
C {lab_pin.sym} 1600 -350 0 1 {name=l46 lab=reference_10}
C {sg13g2_pr/rppd.sym} 1720 -380 0 0 {name=RR11 w=1u l=7.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 -410 0 1 {name=l47 lab=reference_10}
C {lab_pin.sym} 1720 -350 0 1 {name=l48 lab=reference_low}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -380 0 0 {name=MRN w=0.7u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -410 0 1 {name=l49 lab=reference_low}
C {lab_pin.sym} 1880 -380 0 0 {name=l50 lab=VCC}
C {lab_pin.sym} 1920 -350 0 1 {name=l51 lab=reference_replica}
C {lab_pin.sym} 1920 -380 0 1 {name=l52 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -230 0 0 {name=MRS w=2.7u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -260 0 1 {name=l53 lab=reference_replica}
C {lab_pin.sym} 1880 -230 0 0 {name=l54 lab=PDB}
C {lab_pin.sym} 1920 -200 0 1 {name=l55 lab=GND}
C {lab_pin.sym} 1920 -230 0 1 {name=l56 lab=GND}
T {RR0 to RR11: rppd 1u by 7.5u, 2 kohm units, 1.8 kohm Thevenin. One unit
over eleven puts reference at window's value for ctrl_n at half swing.
MRN, MRS: MN0 and MN0S at 1/15, for 2 kohm against 267 ohm units and
the half swing, so reference follows the receiver's low level.
cascode_gate: three units down, 0.75 VCC.} 360 -300 0 0 0.2 0.2 {}
T {current-mode pair} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RLA w=4u l=3.9u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l57 lab=VCC}
C {lab_pin.sym} 0 30 0 1 {name=l58 lab=load_a}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RLB w=4u l=3.9u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l59 lab=VCC}
C {lab_pin.sym} 300 30 0 1 {name=l60 lab=load_b}
C {sg13g2_pr/npn13G2.sym} 0 150 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 120 0 1 {name=l61 lab=load_a}
C {lab_pin.sym} -20 150 0 0 {name=l62 lab=reference}
C {lab_pin.sym} 20 180 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 20 150 0 1 {name=l64 lab=GND}
C {sg13g2_pr/npn13G2.sym} 300 150 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 120 0 1 {name=l65 lab=load_b}
C {lab_pin.sym} 280 150 0 0 {name=l66 lab=window}
C {lab_pin.sym} 320 180 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 320 150 0 1 {name=l68 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 300 0 0 {name=MLC w=12u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 270 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 130 300 0 0 {name=l70 lab=cascode_gate}
C {lab_pin.sym} 170 330 0 1 {name=l71 lab=ls_drain}
C {lab_pin.sym} 170 300 0 1 {name=l72 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 450 0 0 {name=MLS w=96u l=0.45u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 420 0 1 {name=l73 lab=ls_drain}
C {lab_pin.sym} 130 450 0 0 {name=l74 lab=NB_LS}
C {lab_pin.sym} 170 480 0 1 {name=l75 lab=ls_source}
C {lab_pin.sym} 170 450 0 1 {name=l76 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 600 0 0 {name=MLSS w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 570 0 1 {name=l77 lab=ls_source}
C {lab_pin.sym} 130 600 0 0 {name=l78 lab=PDB}
C {lab_pin.sym} 170 630 0 1 {name=l79 lab=GND}
C {lab_pin.sym} 170 600 0 1 {name=l80 lab=GND}
T {RLA, RLB: rppd 4u by 3.9u, 269 ohm. ILS runs 0.86 to 0.97 mA with
MLS below its diode's drain voltage, so this centres the swing on 0.25 V.
QA, QB: npn13G2 Nx=1 at 1 mA. Bases at most VCC, so VCE stays under
VBE plus half the window (1.19 V at 2.625 V and -40 C).
MLC 12u on cascode_gate: keeps the drain of MLS off tail, which moves
by half the window on each edge and would skew the loads (13 ps).
MLS: four sink units, 1 mA on NB_LS. MLSS: four replica switches.} -40 680 0 0 0.2 0.2 {}
T {emitter followers} 560 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QFA model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 -30 0 1 {name=l81 lab=VCC}
C {lab_pin.sym} 580 0 0 0 {name=l82 lab=load_a}
C {lab_pin.sym} 620 30 0 1 {name=l83 lab=SEL_A}
C {lab_pin.sym} 620 0 0 1 {name=l84 lab=GND}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QFB model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 920 -30 0 1 {name=l85 lab=VCC}
C {lab_pin.sym} 880 0 0 0 {name=l86 lab=load_b}
C {lab_pin.sym} 920 30 0 1 {name=l87 lab=SEL_B}
C {lab_pin.sym} 920 0 0 1 {name=l88 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=MEA w=96u l=0.45u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l89 lab=SEL_A}
C {lab_pin.sym} 580 150 0 0 {name=l90 lab=NB_EF}
C {lab_pin.sym} 620 180 0 1 {name=l91 lab=ef_source_a}
C {lab_pin.sym} 620 150 0 1 {name=l92 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MEAS w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l93 lab=ef_source_a}
C {lab_pin.sym} 580 300 0 0 {name=l94 lab=PDB}
C {lab_pin.sym} 620 330 0 1 {name=l95 lab=GND}
C {lab_pin.sym} 620 300 0 1 {name=l96 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 150 0 0 {name=MEB w=96u l=0.45u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l97 lab=SEL_B}
C {lab_pin.sym} 880 150 0 0 {name=l98 lab=NB_EF}
C {lab_pin.sym} 920 180 0 1 {name=l99 lab=ef_source_b}
C {lab_pin.sym} 920 150 0 1 {name=l100 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MEBS w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l101 lab=ef_source_b}
C {lab_pin.sym} 880 300 0 0 {name=l102 lab=PDB}
C {lab_pin.sym} 920 330 0 1 {name=l103 lab=GND}
C {lab_pin.sym} 920 300 0 1 {name=l104 lab=GND}
C {sg13g2_pr/rppd.sym} 760 150 0 0 {name=RBA w=0.5u l=27u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 120 0 1 {name=l200 lab=SEL_A}
C {lab_pin.sym} 760 180 0 1 {name=l201 lab=ef_source_a}
C {sg13g2_pr/rppd.sym} 1060 150 0 0 {name=RBB w=0.5u l=27u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 120 0 1 {name=l202 lab=SEL_B}
C {lab_pin.sym} 1060 180 0 1 {name=l203 lab=ef_source_b}
T {QFA, QFB: Nx=2 at 1 mA, VBE about 0.85 V.
MEA, MEB: four sink units each, 1 mA on NB_EF.
MEAS, MEBS: four replica switches each, on PDB.
RBA, RBB: 15 kohm bleeds, on with PDB ahead of NB_EF, so
each follower carries about 0.1 mA before the tail conducts.} 560 380 0 0 0.2 0.2 {}
T {resistor dummies} 1180 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RDW0 w=2u l=1.8u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l105 lab=GND}
C {lab_pin.sym} 1200 30 0 1 {name=l106 lab=GND}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RDW1 w=2u l=1.8u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l107 lab=GND}
C {lab_pin.sym} 1300 30 0 1 {name=l108 lab=GND}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RDR0 w=1u l=7.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l109 lab=GND}
C {lab_pin.sym} 1400 30 0 1 {name=l110 lab=GND}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RDR1 w=1u l=7.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l111 lab=GND}
C {lab_pin.sym} 1500 30 0 1 {name=l112 lab=GND}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RDL0 w=4u l=3.9u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l113 lab=GND}
C {lab_pin.sym} 1600 30 0 1 {name=l114 lab=GND}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=RDL1 w=4u l=3.9u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l115 lab=GND}
C {lab_pin.sym} 1700 30 0 1 {name=l116 lab=GND}
T {RDW0, RDW1, RDR0, RDR1 and RDL0, RDL1: end dummies of the
window, reference and load rows, sized as their units, shorted to GND.} 1160 80 0 0 0.2 0.2 {}

T {mode logic} -40 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 950 0 0 {name=MPPD w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l121 lab=VCC}
C {lab_pin.sym} -20 950 0 0 {name=l122 lab=PD}
C {lab_pin.sym} 20 980 0 1 {name=l123 lab=pd_n}
C {lab_pin.sym} 20 950 0 1 {name=l124 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MNPD w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l125 lab=pd_n}
C {lab_pin.sym} -20 1100 0 0 {name=l126 lab=PD}
C {lab_pin.sym} 20 1130 0 1 {name=l127 lab=GND}
C {lab_pin.sym} 20 1100 0 1 {name=l128 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 950 0 0 {name=MPECO w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 920 0 1 {name=l129 lab=VCC}
C {lab_pin.sym} 230 950 0 0 {name=l130 lab=ECO}
C {lab_pin.sym} 270 980 0 1 {name=l131 lab=eco_n}
C {lab_pin.sym} 270 950 0 1 {name=l132 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 1100 0 0 {name=MNECO w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1070 0 1 {name=l133 lab=eco_n}
C {lab_pin.sym} 230 1100 0 0 {name=l134 lab=ECO}
C {lab_pin.sym} 270 1130 0 1 {name=l135 lab=GND}
C {lab_pin.sym} 270 1100 0 1 {name=l136 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 950 0 0 {name=MPPI w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 920 0 1 {name=l137 lab=VCC}
C {lab_pin.sym} 480 950 0 0 {name=l138 lab=pd_n}
C {lab_pin.sym} 520 980 0 1 {name=l139 lab=pd_i}
C {lab_pin.sym} 520 950 0 1 {name=l140 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1100 0 0 {name=MNPI w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l141 lab=pd_i}
C {lab_pin.sym} 480 1100 0 0 {name=l142 lab=pd_n}
C {lab_pin.sym} 520 1130 0 1 {name=l143 lab=GND}
C {lab_pin.sym} 520 1100 0 1 {name=l144 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 950 0 0 {name=MPET w=12u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 920 0 1 {name=l145 lab=VCC}
C {lab_pin.sym} 730 950 0 0 {name=l146 lab=pd_i}
C {lab_pin.sym} 770 980 0 1 {name=l147 lab=EN_TAIL}
C {lab_pin.sym} 770 950 0 1 {name=l148 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 1100 0 0 {name=MNET w=6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1070 0 1 {name=l149 lab=EN_TAIL}
C {lab_pin.sym} 730 1100 0 0 {name=l150 lab=pd_i}
C {lab_pin.sym} 770 1130 0 1 {name=l151 lab=GND}
C {lab_pin.sym} 770 1100 0 1 {name=l152 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 950 0 0 {name=MPPB w=12u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 920 0 1 {name=l153 lab=VCC}
C {lab_pin.sym} 980 950 0 0 {name=l154 lab=pd_i}
C {lab_pin.sym} 1020 980 0 1 {name=l155 lab=PDB}
C {lab_pin.sym} 1020 950 0 1 {name=l156 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1100 0 0 {name=MNPB w=6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l157 lab=PDB}
C {lab_pin.sym} 980 1100 0 0 {name=l158 lab=pd_i}
C {lab_pin.sym} 1020 1130 0 1 {name=l159 lab=GND}
C {lab_pin.sym} 1020 1100 0 1 {name=l160 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 950 0 0 {name=MPFA w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 920 0 1 {name=l161 lab=VCC}
C {lab_pin.sym} 1230 950 0 0 {name=l162 lab=pd_n}
C {lab_pin.sym} 1270 980 0 1 {name=l163 lab=full_n}
C {lab_pin.sym} 1270 950 0 1 {name=l164 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 950 0 0 {name=MPFB w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 920 0 1 {name=l165 lab=VCC}
C {lab_pin.sym} 1430 950 0 0 {name=l166 lab=eco_n}
C {lab_pin.sym} 1470 980 0 1 {name=l167 lab=full_n}
C {lab_pin.sym} 1470 950 0 1 {name=l168 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 1100 0 0 {name=MNFA w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1070 0 1 {name=l169 lab=full_n}
C {lab_pin.sym} 1230 1100 0 0 {name=l170 lab=pd_n}
C {lab_pin.sym} 1270 1130 0 1 {name=l171 lab=stack_full}
C {lab_pin.sym} 1270 1100 0 1 {name=l172 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 1250 0 0 {name=MNFB w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1220 0 1 {name=l173 lab=stack_full}
C {lab_pin.sym} 1230 1250 0 0 {name=l174 lab=eco_n}
C {lab_pin.sym} 1270 1280 0 1 {name=l175 lab=GND}
C {lab_pin.sym} 1270 1250 0 1 {name=l176 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 950 0 0 {name=MPEF w=12u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 920 0 1 {name=l177 lab=VCC}
C {lab_pin.sym} 1680 950 0 0 {name=l178 lab=full_n}
C {lab_pin.sym} 1720 980 0 1 {name=l179 lab=EN_FULL}
C {lab_pin.sym} 1720 950 0 1 {name=l180 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1100 0 0 {name=MNEF w=6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1070 0 1 {name=l181 lab=EN_FULL}
C {lab_pin.sym} 1680 1100 0 0 {name=l182 lab=full_n}
C {lab_pin.sym} 1720 1130 0 1 {name=l183 lab=GND}
C {lab_pin.sym} 1720 1100 0 1 {name=l184 lab=GND}
T {MPPD, MNPD and MPECO, MNECO: small receivers, 1u and 2u, since
PD and ECO are static. MPPI, MNPI: restores PD. MPFA to MNFB:
NAND of pd_n and eco_n gives full_n. Output buffers (12u, 6u)
drive EN_TAIL, EN_FULL and PDB with three stages each, so the
source switches of ILS, the tail halves and the follower sinks
all switch within 0.25 ns. PDB, the most loaded, closes last.
ILS follows the tail on wake-up through the order of NB_LS and
NB_TAIL, not through this logic.} -40 1310 0 0 0.2 0.2 {}
