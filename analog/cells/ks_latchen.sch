v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=out}
C {opin.sym} -400 -320 0 0 {name=p3 lab=en}
C {opin.sym} -400 -280 0 0 {name=p4 lab=enb}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 -400 0 0 {name=N1p model=pmos_rvt nfin=4}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=o1}
C {lab_pin.sym} -20 -400 0 1 {name=l2 lab=out}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {nfet.sym} 200 -400 0 0 {name=N1n model=nmos_rvt nfin=4}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=o1}
C {lab_pin.sym} 180 -400 0 1 {name=l6 lab=out}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vss}
C {cap.sym} 400 -400 0 0 {name=C1 value=\{0.3f*cfac*wire\}}
C {lab_pin.sym} 400 -430 0 1 {name=l9 lab=o1}
C {lab_pin.sym} 400 -370 0 1 {name=l10 lab=vss}
C {pfet.sym} 600 -400 0 0 {name=N2p model=pmos_rvt nfin=4}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=o2}
C {lab_pin.sym} 580 -400 0 1 {name=l12 lab=o1}
C {lab_pin.sym} 620 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 620 -400 0 1 {name=l14 lab=vdd}
C {nfet.sym} 800 -400 0 0 {name=N2n model=nmos_rvt nfin=4}
C {lab_pin.sym} 820 -430 0 1 {name=l15 lab=o2}
C {lab_pin.sym} 780 -400 0 1 {name=l16 lab=o1}
C {lab_pin.sym} 820 -370 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 820 -400 0 1 {name=l18 lab=vss}
C {cap.sym} 1000 -400 0 0 {name=C2 value=\{0.3f*cfac*wire\}}
C {lab_pin.sym} 1000 -430 0 1 {name=l19 lab=o2}
C {lab_pin.sym} 1000 -370 0 1 {name=l20 lab=vss}
C {pfet.sym} 0 -200 0 0 {name=N3p model=pmos_rvt nfin=4}
C {lab_pin.sym} 20 -170 0 1 {name=l21 lab=o3}
C {lab_pin.sym} -20 -200 0 1 {name=l22 lab=o2}
C {lab_pin.sym} 20 -230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l24 lab=vdd}
C {nfet.sym} 200 -200 0 0 {name=N3n model=nmos_rvt nfin=4}
C {lab_pin.sym} 220 -230 0 1 {name=l25 lab=o3}
C {lab_pin.sym} 180 -200 0 1 {name=l26 lab=o2}
C {lab_pin.sym} 220 -170 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l28 lab=vss}
C {cap.sym} 400 -200 0 0 {name=C3 value=\{0.3f*cfac*wire\}}
C {lab_pin.sym} 400 -230 0 1 {name=l29 lab=o3}
C {lab_pin.sym} 400 -170 0 1 {name=l30 lab=vss}
C {pfet.sym} 600 -200 0 0 {name=N4p model=pmos_rvt nfin=4}
C {lab_pin.sym} 620 -170 0 1 {name=l31 lab=o4}
C {lab_pin.sym} 580 -200 0 1 {name=l32 lab=o3}
C {lab_pin.sym} 620 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l34 lab=vdd}
C {nfet.sym} 800 -200 0 0 {name=N4n model=nmos_rvt nfin=4}
C {lab_pin.sym} 820 -230 0 1 {name=l35 lab=o4}
C {lab_pin.sym} 780 -200 0 1 {name=l36 lab=o3}
C {lab_pin.sym} 820 -170 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 820 -200 0 1 {name=l38 lab=vss}
C {pfet.sym} 1000 -200 0 0 {name=N5p model=pmos_rvt nfin=4}
C {lab_pin.sym} 1020 -170 0 1 {name=l39 lab=inb}
C {lab_pin.sym} 980 -200 0 1 {name=l40 lab=in}
C {lab_pin.sym} 1020 -230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1020 -200 0 1 {name=l42 lab=vdd}
C {nfet.sym} 0 0 0 0 {name=N5n model=nmos_rvt nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l43 lab=inb}
C {lab_pin.sym} -20 0 0 1 {name=l44 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l46 lab=vss}
C {pfet.sym} 200 0 0 0 {name=N6a model=pmos_rvt nfin=6}
C {lab_pin.sym} 220 30 0 1 {name=l47 lab=x}
C {lab_pin.sym} 180 0 0 1 {name=l48 lab=in}
C {lab_pin.sym} 220 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l50 lab=vdd}
C {pfet.sym} 400 0 0 0 {name=N6b model=pmos_rvt nfin=6}
C {lab_pin.sym} 420 30 0 1 {name=l51 lab=x}
C {lab_pin.sym} 380 0 0 1 {name=l52 lab=o4}
C {lab_pin.sym} 420 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l54 lab=vdd}
C {nfet.sym} 600 0 0 0 {name=N6c model=nmos_rvt nfin=6}
C {lab_pin.sym} 620 -30 0 1 {name=l55 lab=x}
C {lab_pin.sym} 580 0 0 1 {name=l56 lab=in}
C {lab_pin.sym} 620 30 0 1 {name=l57 lab=x1}
C {lab_pin.sym} 620 0 0 1 {name=l58 lab=vss}
C {nfet.sym} 800 0 0 0 {name=N6d model=nmos_rvt nfin=6}
C {lab_pin.sym} 820 -30 0 1 {name=l59 lab=x1}
C {lab_pin.sym} 780 0 0 1 {name=l60 lab=o4}
C {lab_pin.sym} 820 30 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l62 lab=vss}
C {pfet.sym} 1000 0 0 0 {name=N7a model=pmos_rvt nfin=12}
C {lab_pin.sym} 1020 30 0 1 {name=l63 lab=y1}
C {lab_pin.sym} 980 0 0 1 {name=l64 lab=inb}
C {lab_pin.sym} 1020 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l66 lab=vdd}
C {pfet.sym} 0 200 0 0 {name=N7b model=pmos_rvt nfin=12}
C {lab_pin.sym} 20 230 0 1 {name=l67 lab=y}
C {lab_pin.sym} -20 200 0 1 {name=l68 lab=o3}
C {lab_pin.sym} 20 170 0 1 {name=l69 lab=y1}
C {lab_pin.sym} 20 200 0 1 {name=l70 lab=vdd}
C {nfet.sym} 200 200 0 0 {name=N7c model=nmos_rvt nfin=6}
C {lab_pin.sym} 220 170 0 1 {name=l71 lab=y}
C {lab_pin.sym} 180 200 0 1 {name=l72 lab=inb}
C {lab_pin.sym} 220 230 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l74 lab=vss}
C {nfet.sym} 400 200 0 0 {name=N7d model=nmos_rvt nfin=6}
C {lab_pin.sym} 420 170 0 1 {name=l75 lab=y}
C {lab_pin.sym} 380 200 0 1 {name=l76 lab=o3}
C {lab_pin.sym} 420 230 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l78 lab=vss}
C {cap.sym} 600 200 0 0 {name=C4 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 600 170 0 1 {name=l79 lab=x}
C {lab_pin.sym} 600 230 0 1 {name=l80 lab=vss}
C {cap.sym} 800 200 0 0 {name=C5 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 800 170 0 1 {name=l81 lab=y}
C {lab_pin.sym} 800 230 0 1 {name=l82 lab=vss}
C {pfet.sym} 1000 200 0 0 {name=N8p model=pmos_rvt nfin=24}
C {lab_pin.sym} 1020 230 0 1 {name=l83 lab=en}
C {lab_pin.sym} 980 200 0 1 {name=l84 lab=x}
C {lab_pin.sym} 1020 170 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1020 200 0 1 {name=l86 lab=vdd}
C {nfet.sym} 0 400 0 0 {name=N8n model=nmos_rvt nfin=24}
C {lab_pin.sym} 20 370 0 1 {name=l87 lab=en}
C {lab_pin.sym} -20 400 0 1 {name=l88 lab=x}
C {lab_pin.sym} 20 430 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l90 lab=vss}
C {pfet.sym} 200 400 0 0 {name=N9p model=pmos_rvt nfin=24}
C {lab_pin.sym} 220 430 0 1 {name=l91 lab=enb}
C {lab_pin.sym} 180 400 0 1 {name=l92 lab=y}
C {lab_pin.sym} 220 370 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 220 400 0 1 {name=l94 lab=vdd}
C {nfet.sym} 400 400 0 0 {name=N9n model=nmos_rvt nfin=24}
C {lab_pin.sym} 420 370 0 1 {name=l95 lab=enb}
C {lab_pin.sym} 380 400 0 1 {name=l96 lab=y}
C {lab_pin.sym} 420 430 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l98 lab=vss}
C {cap.sym} 600 400 0 0 {name=C6 value=\{2f*cfac*wire\}}
C {lab_pin.sym} 600 370 0 1 {name=l99 lab=en}
C {lab_pin.sym} 600 430 0 1 {name=l100 lab=vss}
C {cap.sym} 800 400 0 0 {name=C7 value=\{2f*cfac*wire\}}
C {lab_pin.sym} 800 370 0 1 {name=l101 lab=enb}
C {lab_pin.sym} 800 430 0 1 {name=l102 lab=vss}
T {nfin 4 with 0.3 fF: two units as in the line} -20 -350 0 0 0.2 0.2 {}
T {nand: in and out after two units} 180 50 0 0 0.2 0.2 {}
T {nor, nfin 12 pmos for the series pair} 980 50 0 0 0.2 0.2 {}
T {nfin 24: 29 latches and 2 fF of wire} 980 250 0 0 0.2 0.2 {}
T {wire along the 29 latches, carried here} 580 450 0 0 0.2 0.2 {}
C {cap.sym} 1400 700 0 0 {name=C8 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1400 670 0 1 {name=lw8a lab=o4}
C {lab_pin.sym} 1400 730 0 1 {name=lw8b lab=vss}
C {cap.sym} 1500 700 0 0 {name=C9 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1500 670 0 1 {name=lw9a lab=inb}
C {lab_pin.sym} 1500 730 0 1 {name=lw9b lab=vss}
C {cap.sym} 1600 700 0 0 {name=C10 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1600 670 0 1 {name=lw10a lab=x1}
C {lab_pin.sym} 1600 730 0 1 {name=lw10b lab=vss}
C {cap.sym} 1700 700 0 0 {name=C11 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1700 670 0 1 {name=lw11a lab=y1}
C {lab_pin.sym} 1700 730 0 1 {name=lw11b lab=vss}
T {local wire on the inner nets} 1400 620 0 0 0.2 0.2 {}
