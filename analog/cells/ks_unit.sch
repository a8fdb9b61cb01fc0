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
C {pfet.sym} 0 -60 0 0 {name=N1 model=pmos_rvt nfin=8}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=m}
C {lab_pin.sym} -20 -60 0 1 {name=l2 lab=a}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 60 0 0 {name=N2 model=nmos_rvt nfin=8}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=m}
C {lab_pin.sym} -20 60 0 1 {name=l6 lab=a}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
C {pfet.sym} 200 -60 0 0 {name=N3 model=pmos_rvt nfin=10}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=y}
C {lab_pin.sym} 180 -60 0 1 {name=l10 lab=m}
C {lab_pin.sym} 220 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -60 0 1 {name=l12 lab=vdd}
C {nfet.sym} 200 60 0 0 {name=N4 model=nmos_rvt nfin=9}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=y}
C {lab_pin.sym} 180 60 0 1 {name=l14 lab=m}
C {lab_pin.sym} 220 90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l16 lab=vss}
C {cap.sym} -150 150 0 0 {name=C1 value=\{0.15f*cfac*wire\}}
C {cap.sym} 400 60 0 0 {name=C2 value=\{2.2f*cfac\}}
C {lab_pin.sym} 400 30 0 1 {name=l17 lab=y}
C {lab_pin.sym} 400 90 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -150 120 0 1 {name=l25 lab=m}
C {lab_pin.sym} -150 180 0 1 {name=l26 lab=vss}
T {input near a mux input, so the last unit of a chain is loaded like the rest} -40 -360 0 0 0.2 0.2 {}
T {C2: load on y, sets the unit delay; 2.2 fF on the p10/n9 output gives about 11.5 ps at tt} -40 -340 0 0 0.2 0.2 {}
T {p8/n8 into p10/n9: both inverters balanced, so rise and fall stay within 0.4 ps a unit at every corner} -40 -320 0 0 0.2 0.2 {}
