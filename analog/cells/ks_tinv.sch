v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=en}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=enb}
C {opin.sym} -300 -110 0 0 {name=p4 lab=y}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 -60 0 0 {name=N1 model=pmos_slvt nfin=13}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pm}
C {lab_pin.sym} -20 -60 0 1 {name=l2 lab=a}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 60 0 0 {name=N2 model=nmos_slvt nfin=6}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=nm}
C {lab_pin.sym} -20 60 0 1 {name=l6 lab=a}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
C {pfet.sym} 200 -60 0 0 {name=N3 model=pmos_slvt nfin=8}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=y}
C {lab_pin.sym} 180 -60 0 1 {name=l10 lab=enb}
C {lab_pin.sym} 220 -90 0 1 {name=l11 lab=pm}
C {lab_pin.sym} 220 -60 0 1 {name=l12 lab=vdd}
C {nfet.sym} 200 60 0 0 {name=N4 model=nmos_slvt nfin=7}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=y}
C {lab_pin.sym} 180 60 0 1 {name=l14 lab=en}
C {lab_pin.sym} 220 90 0 1 {name=l15 lab=nm}
C {lab_pin.sym} 220 60 0 1 {name=l16 lab=vss}
T {slvt: tap 0 is on the minimum path and all eight taps must match} -40 -360 0 0 0.2 0.2 {}
T {N4 nfin 7: sets sixteen loads to one step} -40 -340 0 0 0.2 0.2 {}
T {pmos 13/8, stronger than the pull-down: the fine loads hold vdd less a threshold while fn is high, so a rising fn moves more of their charge. The skew is split between code 0 and the top code.} -40 -320 0 0 0.2 0.2 {}
C {cap.sym} 1400 700 0 0 {name=C1 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1400 670 0 1 {name=lw1a lab=pm}
C {lab_pin.sym} 1400 730 0 1 {name=lw1b lab=vss}
C {cap.sym} 1500 700 0 0 {name=C2 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1500 670 0 1 {name=lw2a lab=nm}
C {lab_pin.sym} 1500 730 0 1 {name=lw2b lab=vss}
T {local wire on the inner nets} 1400 620 0 0 0.2 0.2 {}
