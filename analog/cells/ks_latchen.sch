v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=stable}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=open}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=hold}
C {opin.sym} -400 -200 0 0 {name=p6 lab=en}
C {opin.sym} -400 -160 0 0 {name=p7 lab=enb}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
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
C {pfet.sym} 0 0 0 0 {name=N5p model=pmos_rvt nfin=2}
C {lab_pin.sym} 20 30 0 1 {name=l41 lab=sb}
C {lab_pin.sym} -20 0 0 1 {name=l42 lab=stable}
C {lab_pin.sym} 20 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l44 lab=vdd}
C {nfet.sym} 200 0 0 0 {name=N5n model=nmos_rvt nfin=2}
C {lab_pin.sym} 220 -30 0 1 {name=l45 lab=sb}
C {lab_pin.sym} 180 0 0 1 {name=l46 lab=stable}
C {lab_pin.sym} 220 30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l48 lab=vss}
C {pfet.sym} 400 0 0 0 {name=N6a model=pmos_rvt nfin=4}
C {lab_pin.sym} 420 30 0 1 {name=l49 lab=t1}
C {lab_pin.sym} 380 0 0 1 {name=l50 lab=sb}
C {lab_pin.sym} 420 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l52 lab=vdd}
C {pfet.sym} 600 0 0 0 {name=N6b model=pmos_rvt nfin=4}
C {lab_pin.sym} 620 30 0 1 {name=l53 lab=track}
C {lab_pin.sym} 580 0 0 1 {name=l54 lab=hold}
C {lab_pin.sym} 620 -30 0 1 {name=l55 lab=t1}
C {lab_pin.sym} 620 0 0 1 {name=l56 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=N6c model=nmos_rvt nfin=2}
C {lab_pin.sym} 820 -30 0 1 {name=l57 lab=track}
C {lab_pin.sym} 780 0 0 1 {name=l58 lab=sb}
C {lab_pin.sym} 820 30 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l60 lab=vss}
C {nfet.sym} 1000 0 0 0 {name=N6d model=nmos_rvt nfin=2}
C {lab_pin.sym} 1020 -30 0 1 {name=l61 lab=track}
C {lab_pin.sym} 980 0 0 1 {name=l62 lab=hold}
C {lab_pin.sym} 1020 30 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l64 lab=vss}
C {pfet.sym} 0 200 0 0 {name=N7a model=pmos_lvt nfin=12}
C {lab_pin.sym} 20 230 0 1 {name=l65 lab=p1}
C {lab_pin.sym} -20 200 0 1 {name=l66 lab=open}
C {lab_pin.sym} 20 170 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l68 lab=vdd}
C {pfet.sym} 200 200 0 0 {name=N7b model=pmos_rvt nfin=6}
C {lab_pin.sym} 220 230 0 1 {name=l69 lab=x}
C {lab_pin.sym} 180 200 0 1 {name=l70 lab=in}
C {lab_pin.sym} 220 170 0 1 {name=l71 lab=p1}
C {lab_pin.sym} 220 200 0 1 {name=l72 lab=vdd}
C {pfet.sym} 400 200 0 0 {name=N7c model=pmos_lvt nfin=6}
C {lab_pin.sym} 420 230 0 1 {name=l73 lab=x}
C {lab_pin.sym} 380 200 0 1 {name=l74 lab=o2}
C {lab_pin.sym} 420 170 0 1 {name=l75 lab=p1}
C {lab_pin.sym} 420 200 0 1 {name=l76 lab=vdd}
C {pfet.sym} 600 200 0 0 {name=N7d model=pmos_lvt nfin=6}
C {lab_pin.sym} 620 230 0 1 {name=l77 lab=x}
C {lab_pin.sym} 580 200 0 1 {name=l78 lab=track}
C {lab_pin.sym} 620 170 0 1 {name=l79 lab=p1}
C {lab_pin.sym} 620 200 0 1 {name=l80 lab=vdd}
C {nfet.sym} 800 200 0 0 {name=N7e model=nmos_rvt nfin=6}
C {lab_pin.sym} 820 170 0 1 {name=l81 lab=x}
C {lab_pin.sym} 780 200 0 1 {name=l82 lab=in}
C {lab_pin.sym} 820 230 0 1 {name=l83 lab=n1}
C {lab_pin.sym} 820 200 0 1 {name=l84 lab=vss}
C {nfet.sym} 1000 200 0 0 {name=N7f model=nmos_lvt nfin=10}
C {lab_pin.sym} 1020 170 0 1 {name=l85 lab=n1}
C {lab_pin.sym} 980 200 0 1 {name=l86 lab=o2}
C {lab_pin.sym} 1020 230 0 1 {name=l87 lab=n2}
C {lab_pin.sym} 1020 200 0 1 {name=l88 lab=vss}
C {nfet.sym} 0 400 0 0 {name=N7g model=nmos_lvt nfin=10}
C {lab_pin.sym} 20 370 0 1 {name=l89 lab=n2}
C {lab_pin.sym} -20 400 0 1 {name=l90 lab=track}
C {lab_pin.sym} 20 430 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l92 lab=vss}
C {nfet.sym} 200 400 0 0 {name=N7h model=nmos_lvt nfin=6}
C {lab_pin.sym} 220 370 0 1 {name=l93 lab=x}
C {lab_pin.sym} 180 400 0 1 {name=l94 lab=open}
C {lab_pin.sym} 220 430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l96 lab=vss}
C {pfet.sym} 400 400 0 0 {name=N8p model=pmos_lvt nfin=24}
C {lab_pin.sym} 420 430 0 1 {name=l97 lab=en}
C {lab_pin.sym} 380 400 0 1 {name=l98 lab=x}
C {lab_pin.sym} 420 370 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 420 400 0 1 {name=l100 lab=vdd}
C {nfet.sym} 600 400 0 0 {name=N8n model=nmos_lvt nfin=24}
C {lab_pin.sym} 620 370 0 1 {name=l101 lab=en}
C {lab_pin.sym} 580 400 0 1 {name=l102 lab=x}
C {lab_pin.sym} 620 430 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l104 lab=vss}
C {pfet.sym} 800 400 0 0 {name=N9p model=pmos_lvt nfin=12}
C {lab_pin.sym} 820 430 0 1 {name=l105 lab=xb}
C {lab_pin.sym} 780 400 0 1 {name=l106 lab=x}
C {lab_pin.sym} 820 370 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 820 400 0 1 {name=l108 lab=vdd}
C {nfet.sym} 1000 400 0 0 {name=N9n model=nmos_lvt nfin=12}
C {lab_pin.sym} 1020 370 0 1 {name=l109 lab=xb}
C {lab_pin.sym} 980 400 0 1 {name=l110 lab=x}
C {lab_pin.sym} 1020 430 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l112 lab=vss}
C {pfet.sym} 0 600 0 0 {name=N10p model=pmos_lvt nfin=24}
C {lab_pin.sym} 20 630 0 1 {name=l113 lab=enb}
C {lab_pin.sym} -20 600 0 1 {name=l114 lab=xb}
C {lab_pin.sym} 20 570 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l116 lab=vdd}
C {nfet.sym} 200 600 0 0 {name=N10n model=nmos_lvt nfin=24}
C {lab_pin.sym} 220 570 0 1 {name=l117 lab=enb}
C {lab_pin.sym} 180 600 0 1 {name=l118 lab=xb}
C {lab_pin.sym} 220 630 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l120 lab=vss}
C {cap.sym} 400 600 0 0 {name=C5 value=\{2f*cfac*wire\}}
C {lab_pin.sym} 400 570 0 1 {name=l121 lab=en}
C {lab_pin.sym} 400 630 0 1 {name=l122 lab=vss}
C {cap.sym} 600 600 0 0 {name=C6 value=\{2f*cfac*wire\}}
C {lab_pin.sym} 600 570 0 1 {name=l123 lab=enb}
C {lab_pin.sym} 600 630 0 1 {name=l124 lab=vss}
C {cap.sym} 800 600 0 0 {name=C7 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 800 570 0 1 {name=l125 lab=x}
C {lab_pin.sym} 800 630 0 1 {name=l126 lab=vss}
C {cap.sym} 1000 600 0 0 {name=C8 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1000 570 0 1 {name=l127 lab=xb}
C {lab_pin.sym} 1000 630 0 1 {name=l128 lab=vss}
C {cap.sym} 0 800 0 0 {name=C9 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 0 770 0 1 {name=l129 lab=p1}
C {lab_pin.sym} 0 830 0 1 {name=l130 lab=vss}
C {cap.sym} 200 800 0 0 {name=C10 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 200 770 0 1 {name=l131 lab=n1}
C {lab_pin.sym} 200 830 0 1 {name=l132 lab=vss}
C {cap.sym} 400 800 0 0 {name=C11 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 400 770 0 1 {name=l133 lab=n2}
C {lab_pin.sym} 400 830 0 1 {name=l134 lab=vss}
C {cap.sym} 600 800 0 0 {name=C12 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 600 770 0 1 {name=l135 lab=sb}
C {lab_pin.sym} 600 830 0 1 {name=l136 lab=vss}
C {cap.sym} 800 800 0 0 {name=C13 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 800 770 0 1 {name=l137 lab=t1}
C {lab_pin.sym} 800 830 0 1 {name=l138 lab=vss}
C {cap.sym} 1000 800 0 0 {name=C14 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1000 770 0 1 {name=l139 lab=track}
C {lab_pin.sym} 1000 830 0 1 {name=l140 lab=vss}
T {nfin 4 with 0.3 fF: two stages, so the window opens about three units after tap1 and 30 ps ahead of the slave input's fall at ss_hot, 3.2 GHz} -20 -350 0 0 0.2 0.2 {}
T {nfin 2: stable and hold settle a cycle ahead of the window} -20 50 0 0 0.2 0.2 {}
T {lvt from the stack to the enables: the window opens 47 ps after tap1 at ss_hot, not 69} -20 250 0 0 0.2 0.2 {}
T {rvt nfin 6 on in, as the slave branch and its two dummies carry} 380 250 0 0 0.2 0.2 {}
T {nfin 10 on o2 and track, at the foot of the stack, settled before in} 780 250 0 0 0.2 0.2 {}
T {open forces the window whatever the rest} 180 450 0 0 0.2 0.2 {}
T {nfin 24: 29 latches and 2 fF of wire} 380 450 0 0 0.2 0.2 {}
T {nfin 12: enb follows en one stage later, and the latch opens on the later of the two} 780 450 0 0 0.2 0.2 {}
T {wire along the 29 latches, carried here} 380 650 0 0 0.2 0.2 {}
T {local wire on the inner nets} 780 650 0 0 0.2 0.2 {}
