v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -280 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -240 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {nfet.sym} 0 -400 0 0 {name=N1 model=nmos_lvt nfin=20}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 -400 0 1 {name=l2 lab=clk}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
C {nfet.sym} 200 -400 0 0 {name=N2 model=nmos_lvt nfin=16}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=xn}
C {lab_pin.sym} 180 -400 0 1 {name=l6 lab=inp}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vss}
C {nfet.sym} 400 -400 0 0 {name=N3 model=nmos_lvt nfin=16}
C {lab_pin.sym} 420 -430 0 1 {name=l9 lab=xp}
C {lab_pin.sym} 380 -400 0 1 {name=l10 lab=inn}
C {lab_pin.sym} 420 -370 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=vss}
C {nfet.sym} 600 -400 0 0 {name=N4 model=nmos_lvt nfin=4}
C {lab_pin.sym} 620 -430 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 580 -400 0 1 {name=l14 lab=outp}
C {lab_pin.sym} 620 -370 0 1 {name=l15 lab=xn}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=vss}
C {nfet.sym} 800 -400 0 0 {name=N5 model=nmos_lvt nfin=4}
C {lab_pin.sym} 820 -430 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 780 -400 0 1 {name=l18 lab=outn}
C {lab_pin.sym} 820 -370 0 1 {name=l19 lab=xp}
C {lab_pin.sym} 820 -400 0 1 {name=l20 lab=vss}
C {pfet.sym} 1000 -400 0 0 {name=N6 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1020 -370 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 980 -400 0 1 {name=l22 lab=outp}
C {lab_pin.sym} 1020 -430 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 -400 0 1 {name=l24 lab=vdd}
C {pfet.sym} 0 -200 0 0 {name=N7 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 -170 0 1 {name=l25 lab=outp}
C {lab_pin.sym} -20 -200 0 1 {name=l26 lab=outn}
C {lab_pin.sym} 20 -230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l28 lab=vdd}
C {pfet.sym} 200 -200 0 0 {name=N8 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 -170 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 180 -200 0 1 {name=l30 lab=clk}
C {lab_pin.sym} 220 -230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 220 -200 0 1 {name=l32 lab=vdd}
C {pfet.sym} 400 -200 0 0 {name=N9 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 -170 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 380 -200 0 1 {name=l34 lab=clk}
C {lab_pin.sym} 420 -230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 420 -200 0 1 {name=l36 lab=vdd}
C {pfet.sym} 600 -200 0 0 {name=N10 model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 -170 0 1 {name=l37 lab=xn}
C {lab_pin.sym} 580 -200 0 1 {name=l38 lab=clk}
C {lab_pin.sym} 620 -230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l40 lab=vdd}
C {pfet.sym} 800 -200 0 0 {name=N11 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 -170 0 1 {name=l41 lab=xp}
C {lab_pin.sym} 780 -200 0 1 {name=l42 lab=clk}
C {lab_pin.sym} 820 -230 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 820 -200 0 1 {name=l44 lab=vdd}
C {pfet.sym} 1000 -200 0 0 {name=N12 model=pmos_lvt nfin=64}
C {lab_pin.sym} 1020 -170 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 980 -200 0 1 {name=l46 lab=inp}
C {lab_pin.sym} 1020 -230 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1020 -200 0 1 {name=l48 lab=vdd}
C {nfet.sym} 0 0 0 0 {name=N13 model=nmos_lvt nfin=64}
C {lab_pin.sym} 20 -30 0 1 {name=l49 lab=vss}
C {lab_pin.sym} -20 0 0 1 {name=l50 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l52 lab=vss}
T {lvt, nfin 20 tail: short aperture} -20 -350 0 0 0.2 0.2 {}
T {nfin 16: input pair, mirror images} 180 -350 0 0 0.2 0.2 {}
T {nfin 4: cross-coupled pair} 580 -350 0 0 0.2 0.2 {}
T {nfin 1: precharge while clk is low} 180 -150 0 0 0.2 0.2 {}
T {trim on inp only, p64/n64: delays inp by the sampling aperture, so the decision flips at zero line error.} 980 -150 0 0 0.2 0.2 {}
C {cap.sym} 1200 200 0 0 {name=C1 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1200 170 0 1 {name=lw1a lab=xn}
C {lab_pin.sym} 1200 230 0 1 {name=lw1b lab=vss}
C {cap.sym} 1300 200 0 0 {name=C2 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1300 170 0 1 {name=lw2a lab=xp}
C {lab_pin.sym} 1300 230 0 1 {name=lw2b lab=vss}
C {cap.sym} 1400 200 0 0 {name=C3 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1400 170 0 1 {name=lw3a lab=tail}
C {lab_pin.sym} 1400 230 0 1 {name=lw3b lab=vss}
T {local wire on the inner nets} 1200 120 0 0 0.2 0.2 {}
