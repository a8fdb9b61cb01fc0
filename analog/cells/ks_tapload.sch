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
C {pfet.sym} 0 -60 0 0 {name=N1 model=pmos_rvt nfin=20}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=y}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {nfet.sym} 200 -60 0 0 {name=N2 model=nmos_rvt nfin=20}
C {lab_pin.sym} 220 -90 0 1 {name=l5 lab=y}
C {lab_pin.sym} 180 -60 0 0 {name=l6 lab=a}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -60 0 1 {name=l8 lab=vss}
T {extra load on tap 0 of the coarse chain} -40 -400 0 0 0.2 0.2 {}
T {the input stage drives tap 0 with a sharper edge than a unit drives the other taps, which made the first unit about 1 ps short; p20/n20 brings it within 0.1 ps at tt} -40 -380 0 0 0.2 0.2 {}
