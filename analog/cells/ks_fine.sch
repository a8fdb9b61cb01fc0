v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=y}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=f0}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=f1}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=f2}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=f3}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=f4}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=f5}
C {ipin.sym} -300 10 0 0 {name=p8 lab=f6}
C {ipin.sym} -300 40 0 0 {name=p9 lab=f7}
C {ipin.sym} -300 70 0 0 {name=p10 lab=f8}
C {ipin.sym} -300 100 0 0 {name=p11 lab=f9}
C {ipin.sym} -300 130 0 0 {name=p12 lab=f10}
C {ipin.sym} -300 160 0 0 {name=p13 lab=f11}
C {ipin.sym} -300 190 0 0 {name=p14 lab=f12}
C {ipin.sym} -300 220 0 0 {name=p15 lab=f13}
C {ipin.sym} -300 250 0 0 {name=p16 lab=f14}
C {ipin.sym} -300 280 0 0 {name=p17 lab=f15}
C {ipin.sym} -300 310 0 0 {name=p18 lab=h}
C {ipin.sym} -300 340 0 0 {name=p19 lab=f0b}
C {ipin.sym} -300 370 0 0 {name=p20 lab=f1b}
C {ipin.sym} -300 400 0 0 {name=p21 lab=f2b}
C {ipin.sym} -300 430 0 0 {name=p22 lab=f3b}
C {ipin.sym} -300 460 0 0 {name=p23 lab=f4b}
C {ipin.sym} -300 490 0 0 {name=p24 lab=f5b}
C {ipin.sym} -300 520 0 0 {name=p25 lab=f6b}
C {ipin.sym} -300 550 0 0 {name=p26 lab=f7b}
C {ipin.sym} -300 580 0 0 {name=p27 lab=f8b}
C {ipin.sym} -300 610 0 0 {name=p28 lab=f9b}
C {ipin.sym} -300 640 0 0 {name=p29 lab=f10b}
C {ipin.sym} -300 670 0 0 {name=p30 lab=f11b}
C {ipin.sym} -300 700 0 0 {name=p31 lab=f12b}
C {ipin.sym} -300 730 0 0 {name=p32 lab=f13b}
C {ipin.sym} -300 760 0 0 {name=p33 lab=f14b}
C {ipin.sym} -300 790 0 0 {name=p34 lab=f15b}
C {ipin.sym} -300 820 0 0 {name=p35 lab=hb}
C {iopin.sym} -300 850 0 0 {name=p36 lab=vdd}
C {iopin.sym} -300 880 0 0 {name=p37 lab=vss}
C {nfet.sym} 0 -60 0 0 {name=NS0 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=y}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=f0}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=c0}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vss}
C {nfet.sym} 200 -60 0 0 {name=NL0 model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 -90 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 180 -60 0 0 {name=l6 lab=c0}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -60 0 1 {name=l8 lab=vss}
C {nfet.sym} 400 -60 0 0 {name=NS1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 420 -90 0 1 {name=l9 lab=y}
C {lab_pin.sym} 380 -60 0 0 {name=l10 lab=f1}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=c1}
C {lab_pin.sym} 420 -60 0 1 {name=l12 lab=vss}
C {nfet.sym} 600 -60 0 0 {name=NL1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 620 -90 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 580 -60 0 0 {name=l14 lab=c1}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 -60 0 1 {name=l16 lab=vss}
C {nfet.sym} 800 -60 0 0 {name=NS2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 820 -90 0 1 {name=l17 lab=y}
C {lab_pin.sym} 780 -60 0 0 {name=l18 lab=f2}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=c2}
C {lab_pin.sym} 820 -60 0 1 {name=l20 lab=vss}
C {nfet.sym} 1000 -60 0 0 {name=NL2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 -90 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 980 -60 0 0 {name=l22 lab=c2}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1020 -60 0 1 {name=l24 lab=vss}
C {nfet.sym} 1200 -60 0 0 {name=NS3 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1220 -90 0 1 {name=l25 lab=y}
C {lab_pin.sym} 1180 -60 0 0 {name=l26 lab=f3}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=c3}
C {lab_pin.sym} 1220 -60 0 1 {name=l28 lab=vss}
C {nfet.sym} 1400 -60 0 0 {name=NL3 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 -90 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1380 -60 0 0 {name=l30 lab=c3}
C {lab_pin.sym} 1420 -30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1420 -60 0 1 {name=l32 lab=vss}
C {nfet.sym} 0 180 0 0 {name=NS4 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 150 0 1 {name=l33 lab=y}
C {lab_pin.sym} -20 180 0 0 {name=l34 lab=f4}
C {lab_pin.sym} 20 210 0 1 {name=l35 lab=c4}
C {lab_pin.sym} 20 180 0 1 {name=l36 lab=vss}
C {nfet.sym} 200 180 0 0 {name=NL4 model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 150 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 180 180 0 0 {name=l38 lab=c4}
C {lab_pin.sym} 220 210 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 220 180 0 1 {name=l40 lab=vss}
C {nfet.sym} 400 180 0 0 {name=NS5 model=nmos_lvt nfin=4}
C {lab_pin.sym} 420 150 0 1 {name=l41 lab=y}
C {lab_pin.sym} 380 180 0 0 {name=l42 lab=f5}
C {lab_pin.sym} 420 210 0 1 {name=l43 lab=c5}
C {lab_pin.sym} 420 180 0 1 {name=l44 lab=vss}
C {nfet.sym} 600 180 0 0 {name=NL5 model=nmos_lvt nfin=4}
C {lab_pin.sym} 620 150 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 580 180 0 0 {name=l46 lab=c5}
C {lab_pin.sym} 620 210 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 180 0 1 {name=l48 lab=vss}
C {nfet.sym} 800 180 0 0 {name=NS6 model=nmos_lvt nfin=4}
C {lab_pin.sym} 820 150 0 1 {name=l49 lab=y}
C {lab_pin.sym} 780 180 0 0 {name=l50 lab=f6}
C {lab_pin.sym} 820 210 0 1 {name=l51 lab=c6}
C {lab_pin.sym} 820 180 0 1 {name=l52 lab=vss}
C {nfet.sym} 1000 180 0 0 {name=NL6 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 150 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 980 180 0 0 {name=l54 lab=c6}
C {lab_pin.sym} 1020 210 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1020 180 0 1 {name=l56 lab=vss}
C {nfet.sym} 1200 180 0 0 {name=NS7 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1220 150 0 1 {name=l57 lab=y}
C {lab_pin.sym} 1180 180 0 0 {name=l58 lab=f7}
C {lab_pin.sym} 1220 210 0 1 {name=l59 lab=c7}
C {lab_pin.sym} 1220 180 0 1 {name=l60 lab=vss}
C {nfet.sym} 1400 180 0 0 {name=NL7 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 150 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1380 180 0 0 {name=l62 lab=c7}
C {lab_pin.sym} 1420 210 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1420 180 0 1 {name=l64 lab=vss}
C {nfet.sym} 0 420 0 0 {name=NS8 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 390 0 1 {name=l65 lab=y}
C {lab_pin.sym} -20 420 0 0 {name=l66 lab=f8}
C {lab_pin.sym} 20 450 0 1 {name=l67 lab=c8}
C {lab_pin.sym} 20 420 0 1 {name=l68 lab=vss}
C {nfet.sym} 200 420 0 0 {name=NL8 model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 390 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 180 420 0 0 {name=l70 lab=c8}
C {lab_pin.sym} 220 450 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 220 420 0 1 {name=l72 lab=vss}
C {nfet.sym} 400 420 0 0 {name=NS9 model=nmos_lvt nfin=4}
C {lab_pin.sym} 420 390 0 1 {name=l73 lab=y}
C {lab_pin.sym} 380 420 0 0 {name=l74 lab=f9}
C {lab_pin.sym} 420 450 0 1 {name=l75 lab=c9}
C {lab_pin.sym} 420 420 0 1 {name=l76 lab=vss}
C {nfet.sym} 600 420 0 0 {name=NL9 model=nmos_lvt nfin=4}
C {lab_pin.sym} 620 390 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 580 420 0 0 {name=l78 lab=c9}
C {lab_pin.sym} 620 450 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 620 420 0 1 {name=l80 lab=vss}
C {nfet.sym} 800 420 0 0 {name=NS10 model=nmos_lvt nfin=4}
C {lab_pin.sym} 820 390 0 1 {name=l81 lab=y}
C {lab_pin.sym} 780 420 0 0 {name=l82 lab=f10}
C {lab_pin.sym} 820 450 0 1 {name=l83 lab=c10}
C {lab_pin.sym} 820 420 0 1 {name=l84 lab=vss}
C {nfet.sym} 1000 420 0 0 {name=NL10 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 390 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 980 420 0 0 {name=l86 lab=c10}
C {lab_pin.sym} 1020 450 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1020 420 0 1 {name=l88 lab=vss}
C {nfet.sym} 1200 420 0 0 {name=NS11 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1220 390 0 1 {name=l89 lab=y}
C {lab_pin.sym} 1180 420 0 0 {name=l90 lab=f11}
C {lab_pin.sym} 1220 450 0 1 {name=l91 lab=c11}
C {lab_pin.sym} 1220 420 0 1 {name=l92 lab=vss}
C {nfet.sym} 1400 420 0 0 {name=NL11 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 390 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1380 420 0 0 {name=l94 lab=c11}
C {lab_pin.sym} 1420 450 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1420 420 0 1 {name=l96 lab=vss}
C {nfet.sym} 0 660 0 0 {name=NS12 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 630 0 1 {name=l97 lab=y}
C {lab_pin.sym} -20 660 0 0 {name=l98 lab=f12}
C {lab_pin.sym} 20 690 0 1 {name=l99 lab=c12}
C {lab_pin.sym} 20 660 0 1 {name=l100 lab=vss}
C {nfet.sym} 200 660 0 0 {name=NL12 model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 630 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 180 660 0 0 {name=l102 lab=c12}
C {lab_pin.sym} 220 690 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 220 660 0 1 {name=l104 lab=vss}
C {nfet.sym} 400 660 0 0 {name=NS13 model=nmos_lvt nfin=4}
C {lab_pin.sym} 420 630 0 1 {name=l105 lab=y}
C {lab_pin.sym} 380 660 0 0 {name=l106 lab=f13}
C {lab_pin.sym} 420 690 0 1 {name=l107 lab=c13}
C {lab_pin.sym} 420 660 0 1 {name=l108 lab=vss}
C {nfet.sym} 600 660 0 0 {name=NL13 model=nmos_lvt nfin=4}
C {lab_pin.sym} 620 630 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 580 660 0 0 {name=l110 lab=c13}
C {lab_pin.sym} 620 690 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 620 660 0 1 {name=l112 lab=vss}
C {nfet.sym} 800 660 0 0 {name=NS14 model=nmos_lvt nfin=4}
C {lab_pin.sym} 820 630 0 1 {name=l113 lab=y}
C {lab_pin.sym} 780 660 0 0 {name=l114 lab=f14}
C {lab_pin.sym} 820 690 0 1 {name=l115 lab=c14}
C {lab_pin.sym} 820 660 0 1 {name=l116 lab=vss}
C {nfet.sym} 1000 660 0 0 {name=NL14 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 630 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 980 660 0 0 {name=l118 lab=c14}
C {lab_pin.sym} 1020 690 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1020 660 0 1 {name=l120 lab=vss}
C {nfet.sym} 1200 660 0 0 {name=NS15 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1220 630 0 1 {name=l121 lab=y}
C {lab_pin.sym} 1180 660 0 0 {name=l122 lab=f15}
C {lab_pin.sym} 1220 690 0 1 {name=l123 lab=c15}
C {lab_pin.sym} 1220 660 0 1 {name=l124 lab=vss}
C {nfet.sym} 1400 660 0 0 {name=NL15 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 630 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1380 660 0 0 {name=l126 lab=c15}
C {lab_pin.sym} 1420 690 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1420 660 0 1 {name=l128 lab=vss}
C {nfet.sym} 0 900 0 0 {name=NSH model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 870 0 1 {name=l129 lab=y}
C {lab_pin.sym} -20 900 0 0 {name=l130 lab=h}
C {lab_pin.sym} 20 930 0 1 {name=l131 lab=ch}
C {lab_pin.sym} 20 900 0 1 {name=l132 lab=vss}
C {nfet.sym} 200 900 0 0 {name=NLH model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 870 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 180 900 0 0 {name=l134 lab=ch}
C {lab_pin.sym} 220 930 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 220 900 0 1 {name=l136 lab=vss}
T {each load: nfin 4 switch onto the gate of an nfin 4 device tied to vss, a sixteenth of a step} -40 -400 0 0 0.2 0.2 {}
T {a gate load follows the devices over corners, where a capacitor would follow cfac} -40 -380 0 0 0.2 0.2 {}
T {half load: the same pair at nfin 2} -40 -360 0 0 0.2 0.2 {}
T {f0b to f15b and hb are not used inside} -40 -340 0 0 0.2 0.2 {}
