v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=a}
C {opin.sym} -400 -360 0 0 {name=p2 lab=y}
C {opin.sym} -400 -320 0 0 {name=p3 lab=yb}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 -400 0 0 {name=N1p model=pmos_lvt nfin=16}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=ab}
C {lab_pin.sym} -20 -400 0 1 {name=l2 lab=a}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {nfet.sym} 200 -400 0 0 {name=N1n model=nmos_lvt nfin=12}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=ab}
C {lab_pin.sym} 180 -400 0 1 {name=l6 lab=a}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vss}
C {pfet.sym} 0 -200 0 0 {name=N2p model=pmos_lvt nfin=64}
C {lab_pin.sym} 20 -170 0 1 {name=l9 lab=y}
C {lab_pin.sym} -20 -200 0 1 {name=l10 lab=ab}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=vdd}
C {nfet.sym} 200 -200 0 0 {name=N2n model=nmos_lvt nfin=48}
C {lab_pin.sym} 220 -230 0 1 {name=l13 lab=y}
C {lab_pin.sym} 180 -200 0 1 {name=l14 lab=ab}
C {lab_pin.sym} 220 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l16 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N3p model=pmos_lvt nfin=16}
C {lab_pin.sym} 20 30 0 1 {name=l17 lab=m}
C {lab_pin.sym} -20 0 0 1 {name=l18 lab=ab}
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vdd}
C {nfet.sym} 200 0 0 0 {name=N3n model=nmos_lvt nfin=12}
C {lab_pin.sym} 220 -30 0 1 {name=l21 lab=m}
C {lab_pin.sym} 180 0 0 1 {name=l22 lab=ab}
C {lab_pin.sym} 220 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l24 lab=vss}
C {pfet.sym} 0 200 0 0 {name=N4p model=pmos_lvt nfin=64}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=yb}
C {lab_pin.sym} -20 200 0 1 {name=l26 lab=m}
C {lab_pin.sym} 20 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
C {nfet.sym} 200 200 0 0 {name=N4n model=nmos_lvt nfin=48}
C {lab_pin.sym} 220 170 0 1 {name=l29 lab=yb}
C {lab_pin.sym} 180 200 0 1 {name=l30 lab=m}
C {lab_pin.sym} 220 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l32 lab=vss}
C {cap.sym} 400 -400 0 0 {name=C1 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 400 -430 0 1 {name=l33 lab=ab}
C {lab_pin.sym} 400 -370 0 1 {name=l34 lab=vss}
C {cap.sym} 600 -400 0 0 {name=C2 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 600 -430 0 1 {name=l35 lab=m}
C {lab_pin.sym} 600 -370 0 1 {name=l36 lab=vss}
T {y and yb each drive the s0 selects of sixteen coarse muxes in the master, 704 fins} -400 -700 0 0 0.2 0.2 {}
T {outputs p64/n48, a sixth of that load} -400 -680 0 0 0.2 0.2 {}
T {p16/n12 into the yb stage, a quarter of its gates, and p16/n12 at the input, a fifth of ab} -400 -660 0 0 0.2 0.2 {}
T {lvt throughout, since the driver's delay counts against the code deadline} -400 -640 0 0 0.2 0.2 {}
T {yb is one stage behind y, so the muxes settle on yb} -400 -620 0 0 0.2 0.2 {}
