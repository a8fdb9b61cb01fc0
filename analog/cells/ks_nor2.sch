v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=b}
C {opin.sym} -400 -320 0 0 {name=p3 lab=y}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 -400 0 0 {name=N1 model=pmos_rvt nfin=4}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=m}
C {lab_pin.sym} -20 -400 0 1 {name=l2 lab=a}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {pfet.sym} 200 -400 0 0 {name=N2 model=pmos_rvt nfin=4}
C {lab_pin.sym} 220 -370 0 1 {name=l5 lab=y}
C {lab_pin.sym} 180 -400 0 1 {name=l6 lab=b}
C {lab_pin.sym} 220 -430 0 1 {name=l7 lab=m}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vdd}
C {nfet.sym} 400 -400 0 0 {name=N3 model=nmos_rvt nfin=2}
C {lab_pin.sym} 420 -430 0 1 {name=l9 lab=y}
C {lab_pin.sym} 380 -400 0 1 {name=l10 lab=a}
C {lab_pin.sym} 420 -370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=vss}
C {nfet.sym} 600 -400 0 0 {name=N4 model=nmos_rvt nfin=2}
C {lab_pin.sym} 620 -430 0 1 {name=l13 lab=y}
C {lab_pin.sym} 580 -400 0 1 {name=l14 lab=b}
C {lab_pin.sym} 620 -370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=vss}
C {cap.sym} 800 -400 0 0 {name=C1 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 800 -430 0 1 {name=l17 lab=m}
C {lab_pin.sym} 800 -370 0 1 {name=l18 lab=vss}
T {nfin 4 pmos for the series pair, nfin 2 nmos: a light load on the toggle stages} -20 -350 0 0 0.2 0.2 {}
T {local wire on the inner net} 780 -350 0 0 0.2 0.2 {}
