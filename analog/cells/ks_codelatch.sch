v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=en}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=enb}
C {opin.sym} -400 -280 0 0 {name=p4 lab=q}
C {opin.sym} -400 -240 0 0 {name=p5 lab=qb}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {pfet.sym} 0 -400 0 0 {name=N1 model=pmos_lvt nfin=6}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=p1}
C {lab_pin.sym} -20 -400 0 1 {name=l2 lab=d}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {pfet.sym} 200 -400 0 0 {name=N2 model=pmos_lvt nfin=6}
C {lab_pin.sym} 220 -370 0 1 {name=l5 lab=s}
C {lab_pin.sym} 180 -400 0 1 {name=l6 lab=enb}
C {lab_pin.sym} 220 -430 0 1 {name=l7 lab=p1}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vdd}
C {nfet.sym} 400 -400 0 0 {name=N3 model=nmos_lvt nfin=6}
C {lab_pin.sym} 420 -370 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 380 -400 0 1 {name=l10 lab=en}
C {lab_pin.sym} 420 -430 0 1 {name=l11 lab=s}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=vss}
C {nfet.sym} 600 -400 0 0 {name=N4 model=nmos_lvt nfin=6}
C {lab_pin.sym} 620 -370 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 580 -400 0 1 {name=l14 lab=d}
C {lab_pin.sym} 620 -430 0 1 {name=l15 lab=n1}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=vss}
C {pfet.sym} 800 -400 0 0 {name=N5p model=pmos_lvt nfin=4}
C {lab_pin.sym} 820 -370 0 1 {name=l17 lab=k}
C {lab_pin.sym} 780 -400 0 1 {name=l18 lab=s}
C {lab_pin.sym} 820 -430 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 820 -400 0 1 {name=l20 lab=vdd}
C {nfet.sym} 1000 -400 0 0 {name=N5n model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 -370 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 980 -400 0 1 {name=l22 lab=s}
C {lab_pin.sym} 1020 -430 0 1 {name=l23 lab=k}
C {lab_pin.sym} 1020 -400 0 1 {name=l24 lab=vss}
C {pfet.sym} 0 -200 0 0 {name=N6 model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 -170 0 1 {name=l25 lab=p2}
C {lab_pin.sym} -20 -200 0 1 {name=l26 lab=k}
C {lab_pin.sym} 20 -230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l28 lab=vdd}
C {pfet.sym} 200 -200 0 0 {name=N7 model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 -170 0 1 {name=l29 lab=s}
C {lab_pin.sym} 180 -200 0 1 {name=l30 lab=en}
C {lab_pin.sym} 220 -230 0 1 {name=l31 lab=p2}
C {lab_pin.sym} 220 -200 0 1 {name=l32 lab=vdd}
C {nfet.sym} 400 -200 0 0 {name=N8 model=nmos_rvt nfin=1}
C {lab_pin.sym} 420 -170 0 1 {name=l33 lab=n2}
C {lab_pin.sym} 380 -200 0 1 {name=l34 lab=enb}
C {lab_pin.sym} 420 -230 0 1 {name=l35 lab=s}
C {lab_pin.sym} 420 -200 0 1 {name=l36 lab=vss}
C {nfet.sym} 600 -200 0 0 {name=N9 model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 -170 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 580 -200 0 1 {name=l38 lab=k}
C {lab_pin.sym} 620 -230 0 1 {name=l39 lab=n2}
C {lab_pin.sym} 620 -200 0 1 {name=l40 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N10p model=pmos_lvt nfin=12}
C {lab_pin.sym} 20 30 0 1 {name=l41 lab=q}
C {lab_pin.sym} -20 0 0 1 {name=l42 lab=s}
C {lab_pin.sym} 20 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l44 lab=vdd}
C {nfet.sym} 200 0 0 0 {name=N10n model=nmos_lvt nfin=12}
C {lab_pin.sym} 220 30 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l46 lab=s}
C {lab_pin.sym} 220 -30 0 1 {name=l47 lab=q}
C {lab_pin.sym} 220 0 0 1 {name=l48 lab=vss}
C {pfet.sym} 400 0 0 0 {name=N11p model=pmos_lvt nfin=12}
C {lab_pin.sym} 420 30 0 1 {name=l49 lab=qb}
C {lab_pin.sym} 380 0 0 1 {name=l50 lab=k}
C {lab_pin.sym} 420 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l52 lab=vdd}
C {nfet.sym} 600 0 0 0 {name=N11n model=nmos_lvt nfin=12}
C {lab_pin.sym} 620 30 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l54 lab=k}
C {lab_pin.sym} 620 -30 0 1 {name=l55 lab=qb}
C {lab_pin.sym} 620 0 0 1 {name=l56 lab=vss}
T {lvt nfin 6: s flips early in the window, through the output stages' gates} -20 -350 0 0 0.2 0.2 {}
T {nfin 4: keeper and qb driver gates} 780 -350 0 0 0.2 0.2 {}
T {nfin 1 keeper, off while transparent} -20 -150 0 0 0.2 0.2 {}
T {nfin 12: q and qb drive the select gates of four coarse muxes, 176 fins each} -20 50 0 0 0.2 0.2 {}
T {the storage node drives no select line, so a mux's coupling cannot move it} -20 80 0 0 0.2 0.2 {}
C {cap.sym} 1400 700 0 0 {name=C1 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1400 670 0 1 {name=lw1a lab=p1}
C {lab_pin.sym} 1400 730 0 1 {name=lw1b lab=vss}
C {cap.sym} 1500 700 0 0 {name=C2 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1500 670 0 1 {name=lw2a lab=n1}
C {lab_pin.sym} 1500 730 0 1 {name=lw2b lab=vss}
C {cap.sym} 1600 700 0 0 {name=C3 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1600 670 0 1 {name=lw3a lab=p2}
C {lab_pin.sym} 1600 730 0 1 {name=lw3b lab=vss}
C {cap.sym} 1700 700 0 0 {name=C4 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1700 670 0 1 {name=lw4a lab=n2}
C {lab_pin.sym} 1700 730 0 1 {name=lw4b lab=vss}
C {cap.sym} 1800 700 0 0 {name=C5 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1800 670 0 1 {name=lw5a lab=s}
C {lab_pin.sym} 1800 730 0 1 {name=lw5b lab=vss}
C {cap.sym} 1900 700 0 0 {name=C6 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1900 670 0 1 {name=lw6a lab=k}
C {lab_pin.sym} 1900 730 0 1 {name=lw6b lab=vss}
T {local wire on the inner nets} 1400 620 0 0 0.2 0.2 {}
