v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* steer_quad.sch           HBT steering quad and switched tail mirror
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}

T {ports} -560 -400 0 0 0.3 0.3 {}
C {iopin.sym} -520 -360 0 0 {name=p1 lab=SEL_A}
C {iopin.sym} -520 -330 0 0 {name=p2 lab=SEL_B}
C {iopin.sym} -520 -300 0 0 {name=p3 lab=EA_P}
C {iopin.sym} -520 -270 0 0 {name=p4 lab=EA_N}
C {iopin.sym} -520 -240 0 0 {name=p5 lab=EB_P}
C {iopin.sym} -520 -210 0 0 {name=p6 lab=EB_N}
C {iopin.sym} -520 -180 0 0 {name=p7 lab=NB_TAIL}
C {iopin.sym} -520 -150 0 0 {name=p8 lab=EN_TAIL}
C {iopin.sym} -520 -120 0 0 {name=p9 lab=EN_FULL}
C {iopin.sym} -520 -90 0 0 {name=p10 lab=NB_REF}
C {iopin.sym} -520 -60 0 0 {name=p11 lab=GND}

T {steering pair, P emitters} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -250 0 0 {name=QSAP model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -280 0 1 {name=l1 lab=EA_P}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=SEL_A}
C {lab_pin.sym} 20 -220 0 1 {name=l3 lab=TAIL_P}
C {lab_pin.sym} 20 -250 0 1 {name=l4 lab=GND}
C {sg13g2_pr/npn13G2.sym} 200 -250 0 0 {name=QSBP model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 220 -280 0 1 {name=l5 lab=EB_P}
C {lab_pin.sym} 180 -250 0 0 {name=l6 lab=SEL_B}
C {lab_pin.sym} 220 -220 0 1 {name=l7 lab=TAIL_P}
C {lab_pin.sym} 220 -250 0 1 {name=l8 lab=GND}

T {steering pair, N emitters} 500 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 500 -250 0 0 {name=QSAN model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 520 -280 0 1 {name=l9 lab=EA_N}
C {lab_pin.sym} 480 -250 0 0 {name=l10 lab=SEL_A}
C {lab_pin.sym} 520 -220 0 1 {name=l11 lab=TAIL_N}
C {lab_pin.sym} 520 -250 0 1 {name=l12 lab=GND}
C {sg13g2_pr/npn13G2.sym} 700 -250 0 0 {name=QSBN model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 720 -280 0 1 {name=l13 lab=EB_N}
C {lab_pin.sym} 680 -250 0 0 {name=l14 lab=SEL_B}
C {lab_pin.sym} 720 -220 0 1 {name=l15 lab=TAIL_N}
C {lab_pin.sym} 720 -250 0 1 {name=l16 lab=GND}

T {Nx=4 as in the CB pairs. At 2 mA it sits well below ikf (9 mA), its VBE keeps
the tail headroom, and its collector adds under 10 fF to CE.} 0 -160 0 0 0.2 0.2 {}

T {tail mirror, P side} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MTPB w=96u l=0.45u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=TAIL_P}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=NB_TAIL}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=SPB}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MSPB w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l21 lab=SPB}
C {lab_pin.sym} -20 120 0 0 {name=l22 lab=EN_TAIL}
C {lab_pin.sym} 20 150 0 1 {name=l23 lab=GND}
C {lab_pin.sym} 20 120 0 1 {name=l24 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MTPF w=96u l=0.45u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l25 lab=TAIL_P}
C {lab_pin.sym} 180 0 0 0 {name=l26 lab=NB_TAIL}
C {lab_pin.sym} 220 30 0 1 {name=l27 lab=SPF}
C {lab_pin.sym} 220 0 0 1 {name=l28 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 120 0 0 {name=MSPF w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l29 lab=SPF}
C {lab_pin.sym} 180 120 0 0 {name=l30 lab=EN_FULL}
C {lab_pin.sym} 220 150 0 1 {name=l31 lab=GND}
C {lab_pin.sym} 220 120 0 1 {name=l32 lab=GND}

T {tail mirror, N side} 500 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MTNB w=96u l=0.45u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l33 lab=TAIL_N}
C {lab_pin.sym} 480 0 0 0 {name=l34 lab=NB_TAIL}
C {lab_pin.sym} 520 30 0 1 {name=l35 lab=SNB}
C {lab_pin.sym} 520 0 0 1 {name=l36 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 120 0 0 {name=MSNB w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=l37 lab=SNB}
C {lab_pin.sym} 480 120 0 0 {name=l38 lab=EN_TAIL}
C {lab_pin.sym} 520 150 0 1 {name=l39 lab=GND}
C {lab_pin.sym} 520 120 0 1 {name=l40 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MTNF w=96u l=0.45u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l41 lab=TAIL_N}
C {lab_pin.sym} 680 0 0 0 {name=l42 lab=NB_TAIL}
C {lab_pin.sym} 720 30 0 1 {name=l43 lab=SNF}
C {lab_pin.sym} 720 0 0 1 {name=l44 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 120 0 0 {name=MSNF w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l45 lab=SNF}
C {lab_pin.sym} 680 120 0 0 {name=l46 lab=EN_FULL}
C {lab_pin.sym} 720 150 0 1 {name=l47 lab=GND}
C {lab_pin.sym} 720 120 0 1 {name=l48 lab=GND}

T {Each half is four units of w=24u l=0.45u ng=4 drawn as one device of 16 fingers
at the unit's 6 um finger width, 1 mA from the 250 uA gate-line diode.
Its source switch is four replica switches (6 um each) as four 6 um fingers, so it runs
at the current density of the replica under the diode and drops the same voltage.
EN_TAIL switches the base half (B), which stays on in economy mode. EN_FULL switches
the full half (F), which economy mode cuts at its source, so NB_TAIL never moves.} 0 200 0 0 0.2 0.2 {}

T {power-down trickle sinks} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MKSA w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l61 lab=SEL_A}
C {lab_pin.sym} -20 480 0 0 {name=l62 lab=NB_REF}
C {lab_pin.sym} 20 510 0 1 {name=l63 lab=GND}
C {lab_pin.sym} 20 480 0 1 {name=l64 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=MKSB w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l65 lab=SEL_B}
C {lab_pin.sym} 180 480 0 0 {name=l66 lab=NB_REF}
C {lab_pin.sym} 220 510 0 1 {name=l67 lab=GND}
C {lab_pin.sym} 220 480 0 1 {name=l68 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 480 0 0 {name=MKTP w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l69 lab=TAIL_P}
C {lab_pin.sym} 480 480 0 0 {name=l70 lab=NB_REF}
C {lab_pin.sym} 520 510 0 1 {name=l71 lab=GND}
C {lab_pin.sym} 520 480 0 1 {name=l72 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 480 0 0 {name=MKTN w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l73 lab=TAIL_N}
C {lab_pin.sym} 680 480 0 0 {name=l74 lab=NB_REF}
C {lab_pin.sym} 720 510 0 1 {name=l75 lab=GND}
C {lab_pin.sym} 720 480 0 1 {name=l76 lab=GND}
T {About 1 uA each (1.2 to 1.5 uA over the corners), mirrored from the IREF diode,
which stays on in power-down. They let the followers hold SEL_A and SEL_B and
the quad hold every emitter node there. Clamps to a rail cannot do this safely.} 0 560 0 0 0.2 0.2 {}
