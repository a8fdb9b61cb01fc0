v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=a}
C {opin.sym} -400 -360 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 -400 0 0 {name=N1p model=pmos_rvt nfin=4}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=m}
C {lab_pin.sym} -20 -400 0 1 {name=l2 lab=a}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {nfet.sym} 200 -400 0 0 {name=N1n model=nmos_rvt nfin=4}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=m}
C {lab_pin.sym} 180 -400 0 1 {name=l6 lab=a}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vss}
C {cap.sym} 400 -400 0 0 {name=C1 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 400 -430 0 1 {name=l9 lab=m}
C {lab_pin.sym} 400 -370 0 1 {name=l10 lab=vss}
C {pfet.sym} 600 -400 0 0 {name=N2p model=pmos_rvt nfin=16}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=y}
C {lab_pin.sym} 580 -400 0 1 {name=l12 lab=m}
C {lab_pin.sym} 620 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 620 -400 0 1 {name=l14 lab=vdd}
C {nfet.sym} 800 -400 0 0 {name=N2n model=nmos_rvt nfin=16}
C {lab_pin.sym} 820 -430 0 1 {name=l15 lab=y}
C {lab_pin.sym} 780 -400 0 1 {name=l16 lab=m}
C {lab_pin.sym} 820 -370 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 820 -400 0 1 {name=l18 lab=vss}
T {nfin 4: light load on the 50 ohm line} -20 -350 0 0 0.2 0.2 {}
T {nfin 16: drives the branch split and the divider} 580 -350 0 0 0.2 0.2 {}
