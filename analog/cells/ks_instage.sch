v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {opin.sym} -300 -170 0 0 {name=p2 lab=y}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 -60 0 0 {name=N1 model=pmos_slvt nfin=8}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=m}
C {lab_pin.sym} -20 -60 0 1 {name=l2 lab=a}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 60 0 0 {name=N2 model=nmos_slvt nfin=7}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=m}
C {lab_pin.sym} -20 60 0 1 {name=l6 lab=a}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
C {pfet.sym} 200 -60 0 0 {name=N3 model=pmos_slvt nfin=14}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=y}
C {lab_pin.sym} 180 -60 0 1 {name=l10 lab=m}
C {lab_pin.sym} 220 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -60 0 1 {name=l12 lab=vdd}
C {nfet.sym} 200 60 0 0 {name=N4 model=nmos_slvt nfin=12}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=y}
C {lab_pin.sym} 180 60 0 1 {name=l14 lab=m}
C {lab_pin.sym} 220 90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l16 lab=vss}
C {cap.sym} -150 150 0 0 {name=C1 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} -150 120 0 1 {name=l17 lab=m}
C {lab_pin.sym} -150 180 0 1 {name=l18 lab=vss}
T {slvt: minimum path} -40 -360 0 0 0.2 0.2 {}
T {p8/n7 and p14/n12: equal rise and fall, since a skewed stage widens one phase of the line clock at every segment} -40 -340 0 0 0.2 0.2 {}
