v {xschem version=3.4.4 file_version=1.2
* Test case for cells/kisteer.sym: a parent sheet that places the macro
}
G {}
K {}
V {}
S {}
E {}
C {kisteer.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -100 -80 0 0 {name=l1 lab=in_p}
C {ipin.sym} -100 -60 0 0 {name=l2 lab=in_n}
C {opin.sym} 100 -80 0 1 {name=l3 lab=a_p}
C {opin.sym} 100 -60 0 1 {name=l4 lab=a_n}
C {opin.sym} 100 0 0 1 {name=l5 lab=b_p}
C {opin.sym} 100 20 0 1 {name=l6 lab=b_n}
C {ipin.sym} -100 0 0 0 {name=l7 lab=ctrl}
C {ipin.sym} -100 20 0 0 {name=l8 lab=eco}
C {ipin.sym} -100 40 0 0 {name=l9 lab=pd}
C {ipin.sym} -100 80 0 0 {name=l10 lab=iref}
C {iopin.sym} 0 -140 0 0 {name=l11 lab=vcc}
C {lab_pin.sym} 0 140 0 0 {name=l12 lab=0}
