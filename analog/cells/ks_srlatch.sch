v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=sb}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=rb}
C {opin.sym} -400 -320 0 0 {name=p3 lab=q}
C {opin.sym} -400 -280 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 -400 0 0 {name=N1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=q}
C {lab_pin.sym} -20 -400 0 1 {name=l2 lab=sb}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {pfet.sym} 200 -400 0 0 {name=N2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 220 -370 0 1 {name=l5 lab=q}
C {lab_pin.sym} 180 -400 0 1 {name=l6 lab=qb}
C {lab_pin.sym} 220 -430 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vdd}
C {nfet.sym} 400 -400 0 0 {name=N3 model=nmos_rvt nfin=2}
C {lab_pin.sym} 420 -430 0 1 {name=l9 lab=q}
C {lab_pin.sym} 380 -400 0 1 {name=l10 lab=qb}
C {lab_pin.sym} 420 -370 0 1 {name=l11 lab=s1}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=vss}
C {nfet.sym} 600 -400 0 0 {name=N4 model=nmos_rvt nfin=2}
C {lab_pin.sym} 620 -430 0 1 {name=l13 lab=s1}
C {lab_pin.sym} 580 -400 0 1 {name=l14 lab=sb}
C {lab_pin.sym} 620 -370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=vss}
C {pfet.sym} 800 -400 0 0 {name=N5 model=pmos_rvt nfin=2}
C {lab_pin.sym} 820 -370 0 1 {name=l17 lab=qb}
C {lab_pin.sym} 780 -400 0 1 {name=l18 lab=rb}
C {lab_pin.sym} 820 -430 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 820 -400 0 1 {name=l20 lab=vdd}
C {pfet.sym} 1000 -400 0 0 {name=N6 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1020 -370 0 1 {name=l21 lab=qb}
C {lab_pin.sym} 980 -400 0 1 {name=l22 lab=q}
C {lab_pin.sym} 1020 -430 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 -400 0 1 {name=l24 lab=vdd}
C {nfet.sym} 0 -200 0 0 {name=N7 model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 -230 0 1 {name=l25 lab=qb}
C {lab_pin.sym} -20 -200 0 1 {name=l26 lab=q}
C {lab_pin.sym} 20 -170 0 1 {name=l27 lab=s2}
C {lab_pin.sym} 20 -200 0 1 {name=l28 lab=vss}
C {nfet.sym} 200 -200 0 0 {name=N8 model=nmos_rvt nfin=2}
C {lab_pin.sym} 220 -230 0 1 {name=l29 lab=s2}
C {lab_pin.sym} 180 -200 0 1 {name=l30 lab=rb}
C {lab_pin.sym} 220 -170 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l32 lab=vss}
T {nfin 2: light, equal load on both sampler outputs} -20 -350 0 0 0.2 0.2 {}
T {set and reset on the nmos next to vss, on in either state, so the sampler sees no memory} 580 -350 0 0 0.2 0.2 {}
C {cap.sym} 1400 700 0 0 {name=C1 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1400 670 0 1 {name=lw1a lab=s1}
C {lab_pin.sym} 1400 730 0 1 {name=lw1b lab=vss}
C {cap.sym} 1500 700 0 0 {name=C2 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1500 670 0 1 {name=lw2a lab=s2}
C {lab_pin.sym} 1500 730 0 1 {name=lw2b lab=vss}
T {local wire on the inner nets} 1400 620 0 0 0.2 0.2 {}
