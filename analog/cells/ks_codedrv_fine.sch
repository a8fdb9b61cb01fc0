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
C {pfet.sym} 0 -400 0 0 {name=N1p model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=ab}
C {lab_pin.sym} -20 -400 0 1 {name=l2 lab=a}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {nfet.sym} 200 -400 0 0 {name=N1n model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=ab}
C {lab_pin.sym} 180 -400 0 1 {name=l6 lab=a}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vss}
C {pfet.sym} 0 -200 0 0 {name=N2p model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 -170 0 1 {name=l9 lab=y}
C {lab_pin.sym} -20 -200 0 1 {name=l10 lab=ab}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=vdd}
C {nfet.sym} 200 -200 0 0 {name=N2n model=nmos_lvt nfin=3}
C {lab_pin.sym} 220 -230 0 1 {name=l13 lab=y}
C {lab_pin.sym} 180 -200 0 1 {name=l14 lab=ab}
C {lab_pin.sym} 220 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l16 lab=vss}
C {cap.sym} 400 -400 0 0 {name=C1 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 400 -430 0 1 {name=l17 lab=ab}
C {lab_pin.sym} 400 -370 0 1 {name=l18 lab=vss}
T {the fine loads take their bits in true form alone, so this driver has no yb} -400 -700 0 0 0.2 0.2 {}
T {y drives an n3 switch gate in each of the four segments (12 fins), or an n2 for the half load} -400 -680 0 0 0.2 0.2 {}
T {output p4/n3, a third of that load, and p2/n2 at the input} -400 -660 0 0 0.2 0.2 {}
