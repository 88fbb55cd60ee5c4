v {xschem version=3.4.4 file_version=1.2
* ============================================================================
* kisteer.sym              Symbol of the kisteer macro
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path kisteer.sym]]/../spice/kisteer.spice])"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=RFIN_P dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=RFIN_N dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=RFA_P dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=RFA_N dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=RFB_P dir=out}
B 5 97.5 17.5 102.5 22.5 {name=RFB_N dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=CTRL dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=ECO dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=PD dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=IREF dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VCC dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=GND dir=inout}
T {RFIN_P} -75 -88 0 0 0.2 0.2 {}
T {RFIN_N} -75 -68 0 0 0.2 0.2 {}
T {CTRL} -75 -8 0 0 0.2 0.2 {}
T {ECO} -75 12 0 0 0.2 0.2 {}
T {PD} -75 32 0 0 0.2 0.2 {}
T {IREF} -75 72 0 0 0.2 0.2 {}
T {RFA_P} 75 -88 0 1 0.2 0.2 {}
T {RFA_N} 75 -68 0 1 0.2 0.2 {}
T {RFB_P} 75 -8 0 1 0.2 0.2 {}
T {RFB_N} 75 12 0 1 0.2 0.2 {}
T {VCC} 5 -115 0 0 0.2 0.2 {}
T {GND} 5 100 0 0 0.2 0.2 {}
T {@symname} -30 -150 0 0 0.25 0.25 {}
T {@name} 20 130 0 0 0.2 0.2 {}
