v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* cb_pairs.sch             common-base pairs A and B with loads
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}

T {ports} -560 -400 0 0 0.3 0.3 {}
C {iopin.sym} -520 -360 0 0 {name=p1 lab=IN_P}
C {iopin.sym} -520 -330 0 0 {name=p2 lab=IN_N}
C {iopin.sym} -520 -300 0 0 {name=p3 lab=EA_P}
C {iopin.sym} -520 -270 0 0 {name=p4 lab=EA_N}
C {iopin.sym} -520 -240 0 0 {name=p5 lab=EB_P}
C {iopin.sym} -520 -210 0 0 {name=p6 lab=EB_N}
C {iopin.sym} -520 -180 0 0 {name=p7 lab=VB}
C {iopin.sym} -520 -150 0 0 {name=p8 lab=CA_P}
C {iopin.sym} -520 -120 0 0 {name=p9 lab=CA_N}
C {iopin.sym} -520 -90 0 0 {name=p10 lab=CB_P}
C {iopin.sym} -520 -60 0 0 {name=p11 lab=CB_N}
C {iopin.sym} -520 -30 0 0 {name=p12 lab=VCC}
C {iopin.sym} -520 0 0 0 {name=p13 lab=GND}

T {pair A} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 20 -150 0 0 {name=RAP w=4e-6 l=2.82e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VCC}
C {lab_pin.sym} 20 -120 0 1 {name=l2 lab=CA_P}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QAP model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=CA_P}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=base_a}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=EA_P}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 20 150 0 0 {name=CAP model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l7 lab=EA_P}
C {lab_pin.sym} 20 180 0 1 {name=l8 lab=IN_P}

C {sg13g2_pr/rppd.sym} 220 -150 0 0 {name=RAN w=4e-6 l=2.82e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -180 0 1 {name=l9 lab=VCC}
C {lab_pin.sym} 220 -120 0 1 {name=l10 lab=CA_N}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QAN model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 220 -30 0 1 {name=l11 lab=CA_N}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=base_a}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=EA_N}
C {lab_pin.sym} 220 0 0 1 {name=l14 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 220 150 0 0 {name=CAN model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l15 lab=EA_N}
C {lab_pin.sym} 220 180 0 1 {name=l16 lab=IN_N}

T {pair B} 500 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 520 -150 0 0 {name=RBP w=4e-6 l=2.82e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -180 0 1 {name=l17 lab=VCC}
C {lab_pin.sym} 520 -120 0 1 {name=l18 lab=CB_P}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=QBP model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 520 -30 0 1 {name=l19 lab=CB_P}
C {lab_pin.sym} 480 0 0 0 {name=l20 lab=base_b}
C {lab_pin.sym} 520 30 0 1 {name=l21 lab=EB_P}
C {lab_pin.sym} 520 0 0 1 {name=l22 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 520 150 0 0 {name=CBP model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l23 lab=EB_P}
C {lab_pin.sym} 520 180 0 1 {name=l24 lab=IN_P}

C {sg13g2_pr/rppd.sym} 720 -150 0 0 {name=RBN w=4e-6 l=2.82e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -180 0 1 {name=l25 lab=VCC}
C {lab_pin.sym} 720 -120 0 1 {name=l26 lab=CB_N}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=QBN model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 720 -30 0 1 {name=l27 lab=CB_N}
C {lab_pin.sym} 680 0 0 0 {name=l28 lab=base_b}
C {lab_pin.sym} 720 30 0 1 {name=l29 lab=EB_N}
C {lab_pin.sym} 720 0 0 1 {name=l30 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 720 150 0 0 {name=CBN model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l31 lab=EB_N}
C {lab_pin.sym} 720 180 0 1 {name=l32 lab=IN_N}

T {Nx=4 puts the emitter input resistance at 23 ohm (2 mA) and 37 ohm (1 mA) at tt,
so the match centres near 29 ohm and both modes stay below -12 dB.
Nx=2 raises economy mode to 46 ohm, and Nx=8 drops fast mode to 19 ohm
with twice the junction capacitance on CE.} 0 260 0 0 0.2 0.2 {}
T {RL of 200 ohm, 4 um wide for 2 mA, holds each output at 200 ohm in both states
and sets the gain to RL / (4 Rin).} 0 -280 0 0 0.2 0.2 {}
T {Cp of 0.25 pF (12.9 x 12.9 um) is 26 ohm at 24.125 GHz and is the series element
of the input match. With Rin from 23 to 37 ohm its parallel equivalent stays at 53 to 56 ohm.
The top plate is on the emitter and the bottom plate on the input net to keep CE small.} 0 360 0 0 0.2 0.2 {}

T {base bypass} 0 460 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 20 560 0 0 {name=RVA w=5e-6 l=0.9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 530 0 1 {name=l53 lab=VB}
C {lab_pin.sym} 20 590 0 1 {name=l54 lab=base_a}
C {sg13g2_pr/cap_cmim.sym} 220 560 0 0 {name=CVA model=cap_cmim w=21e-6 l=21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l55 lab=base_a}
C {lab_pin.sym} 220 590 0 1 {name=l56 lab=ret_a}
C {sg13g2_pr/rppd.sym} 320 560 0 0 {name=RRA w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 530 0 1 {name=l61 lab=ret_a}
C {lab_pin.sym} 320 590 0 1 {name=l62 lab=GND}
C {sg13g2_pr/rppd.sym} 520 560 0 0 {name=RVB w=5e-6 l=0.9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 530 0 1 {name=l57 lab=VB}
C {lab_pin.sym} 520 590 0 1 {name=l58 lab=base_b}
C {sg13g2_pr/cap_cmim.sym} 720 560 0 0 {name=CVB model=cap_cmim w=21e-6 l=21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 530 0 1 {name=l59 lab=base_b}
C {lab_pin.sym} 720 590 0 1 {name=l60 lab=ret_b}
C {sg13g2_pr/rppd.sym} 820 560 0 0 {name=RRB w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 530 0 1 {name=l63 lab=ret_b}
C {lab_pin.sym} 820 590 0 1 {name=l64 lab=GND}
C {sg13g2_pr/rppd.sym} 20 800 0 0 {name=RDAP w=5e-6 l=0.7e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=base_a}
C {lab_pin.sym} 20 830 0 1 {name=l66 lab=damp_a}
C {sg13g2_pr/rppd.sym} 220 800 0 0 {name=RDAN w=5e-6 l=0.7e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 770 0 1 {name=l67 lab=base_a}
C {lab_pin.sym} 220 830 0 1 {name=l68 lab=damp_a}
C {sg13g2_pr/rppd.sym} 520 800 0 0 {name=RDBP w=5e-6 l=0.7e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 770 0 1 {name=l69 lab=base_b}
C {lab_pin.sym} 520 830 0 1 {name=l70 lab=damp_b}
C {sg13g2_pr/rppd.sym} 720 800 0 0 {name=RDBN w=5e-6 l=0.7e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 770 0 1 {name=l71 lab=base_b}
C {lab_pin.sym} 720 830 0 1 {name=l72 lab=damp_b}
T {50 ohm (5 x 0.7 um) at the outer end of each half of the base bar, joined in series at the axis,
so 100 ohm spans the bar's 16 pH from the P to the N devices. Without it the bases show about
-1 mohm in differential mode near 17 GHz, where the emitters load them capacitively.} 0 870 0 0 0.2 0.2 {}
T {0.66 pF (21 x 21 um) beside each pair, with the P and N bases strapped to its top plate.} 0 640 0 0 0.2 0.2 {}
T {10 ohm (20 x 0.5 um) in each bypass's ground return damps the common-mode base loop, which
otherwise lets the selected collectors show -2.8 ohm in common mode near 200 GHz at fast_cold.} 0 670 0 0 0.2 0.2 {}
T {61 ohm (5 x 0.9 um) from VB to each pair. With the return resistors the VB route's resonance
with the bypasses has a Q under 0.5, and the base current drops about 1 mV.} 0 720 0 0 0.2 0.2 {}
