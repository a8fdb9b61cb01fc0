v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=a}
C {opin.sym} -400 -360 0 0 {name=p2 lab=master}
C {opin.sym} -400 -320 0 0 {name=p3 lab=slave}
C {opin.sym} -400 -280 0 0 {name=p4 lab=data}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 -400 0 0 {name=N1p model=pmos_slvt nfin=10}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=split}
C {lab_pin.sym} -20 -400 0 1 {name=l2 lab=a}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {nfet.sym} 200 -400 0 0 {name=N1n model=nmos_slvt nfin=8}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=split}
C {lab_pin.sym} 180 -400 0 1 {name=l6 lab=a}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vss}
C {cap.sym} 400 -400 0 0 {name=C1 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 400 -430 0 1 {name=l9 lab=split}
C {lab_pin.sym} 400 -370 0 1 {name=l10 lab=vss}
C {pfet.sym} 0 -100 0 0 {name=N2p model=pmos_slvt nfin=12}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=master}
C {lab_pin.sym} -20 -100 0 1 {name=l12 lab=split}
C {lab_pin.sym} 20 -130 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l14 lab=vdd}
C {nfet.sym} 200 -100 0 0 {name=N2n model=nmos_slvt nfin=9}
C {lab_pin.sym} 220 -130 0 1 {name=l15 lab=master}
C {lab_pin.sym} 180 -100 0 1 {name=l16 lab=split}
C {lab_pin.sym} 220 -70 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l18 lab=vss}
C {pfet.sym} 600 -100 0 0 {name=N3p model=pmos_slvt nfin=12}
C {lab_pin.sym} 620 -70 0 1 {name=l19 lab=slave}
C {lab_pin.sym} 580 -100 0 1 {name=l20 lab=split}
C {lab_pin.sym} 620 -130 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l22 lab=vdd}
C {nfet.sym} 800 -100 0 0 {name=N3n model=nmos_slvt nfin=9}
C {lab_pin.sym} 820 -130 0 1 {name=l23 lab=slave}
C {lab_pin.sym} 780 -100 0 1 {name=l24 lab=split}
C {lab_pin.sym} 820 -70 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=l26 lab=vss}
C {pfet.sym} 1200 -100 0 0 {name=N4p model=pmos_slvt nfin=12}
C {lab_pin.sym} 1220 -70 0 1 {name=l27 lab=data}
C {lab_pin.sym} 1180 -100 0 1 {name=l28 lab=split}
C {lab_pin.sym} 1220 -130 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1220 -100 0 1 {name=l30 lab=vdd}
C {nfet.sym} 1400 -100 0 0 {name=N4n model=nmos_slvt nfin=9}
C {lab_pin.sym} 1420 -130 0 1 {name=l31 lab=data}
C {lab_pin.sym} 1380 -100 0 1 {name=l32 lab=split}
C {lab_pin.sym} 1420 -70 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1420 -100 0 1 {name=l34 lab=vss}
T {p10/n8: the shared net, a fanout of 3.5 into three like drivers} -20 -350 0 0 0.2 0.2 {}
T {p12/n9: a copy of the segment output driver, so every branch edge is a tap edge} -20 -50 0 0 0.2 0.2 {}
