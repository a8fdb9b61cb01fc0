v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=a0}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=a1}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=a2}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=a3}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=s0}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=s0b}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=s1}
C {ipin.sym} -300 10 0 0 {name=p8 lab=s1b}
C {opin.sym} -300 40 0 0 {name=p9 lab=y}
C {iopin.sym} -300 70 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 100 0 0 {name=p11 lab=vss}
C {pfet.sym} 0 -60 0 0 {name=NP0 model=pmos_slvt nfin=12}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=p0}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=a0}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {pfet.sym} 200 -60 0 0 {name=NP1 model=pmos_slvt nfin=12}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=p1}
C {lab_pin.sym} 180 -60 0 0 {name=l6 lab=a1}
C {lab_pin.sym} 220 -90 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -60 0 1 {name=l8 lab=vdd}
C {pfet.sym} 400 -60 0 0 {name=NP2 model=pmos_slvt nfin=12}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=p2}
C {lab_pin.sym} 380 -60 0 0 {name=l10 lab=a2}
C {lab_pin.sym} 420 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l12 lab=vdd}
C {pfet.sym} 600 -60 0 0 {name=NP3 model=pmos_slvt nfin=12}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=p3}
C {lab_pin.sym} 580 -60 0 0 {name=l14 lab=a3}
C {lab_pin.sym} 620 -90 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 -60 0 1 {name=l16 lab=vdd}
C {pfet.sym} 800 -60 0 0 {name=NQ0 model=pmos_slvt nfin=16}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=q0}
C {lab_pin.sym} 780 -60 0 0 {name=l18 lab=s0}
C {lab_pin.sym} 820 -90 0 1 {name=l19 lab=p0}
C {lab_pin.sym} 820 -60 0 1 {name=l20 lab=vdd}
C {pfet.sym} 1000 -60 0 0 {name=NQ1 model=pmos_slvt nfin=16}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=q0}
C {lab_pin.sym} 980 -60 0 0 {name=l22 lab=s0b}
C {lab_pin.sym} 1020 -90 0 1 {name=l23 lab=p1}
C {lab_pin.sym} 1020 -60 0 1 {name=l24 lab=vdd}
C {pfet.sym} 1200 -60 0 0 {name=NQ2 model=pmos_slvt nfin=16}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=q1}
C {lab_pin.sym} 1180 -60 0 0 {name=l26 lab=s0}
C {lab_pin.sym} 1220 -90 0 1 {name=l27 lab=p2}
C {lab_pin.sym} 1220 -60 0 1 {name=l28 lab=vdd}
C {pfet.sym} 1400 -60 0 0 {name=NQ3 model=pmos_slvt nfin=16}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=q1}
C {lab_pin.sym} 1380 -60 0 0 {name=l30 lab=s0b}
C {lab_pin.sym} 1420 -90 0 1 {name=l31 lab=p3}
C {lab_pin.sym} 1420 -60 0 1 {name=l32 lab=vdd}
C {pfet.sym} 0 180 0 0 {name=NR0 model=pmos_slvt nfin=16}
C {lab_pin.sym} 20 210 0 1 {name=l33 lab=y}
C {lab_pin.sym} -20 180 0 0 {name=l34 lab=s1}
C {lab_pin.sym} 20 150 0 1 {name=l35 lab=q0}
C {lab_pin.sym} 20 180 0 1 {name=l36 lab=vdd}
C {pfet.sym} 200 180 0 0 {name=NR1 model=pmos_slvt nfin=16}
C {lab_pin.sym} 220 210 0 1 {name=l37 lab=y}
C {lab_pin.sym} 180 180 0 0 {name=l38 lab=s1b}
C {lab_pin.sym} 220 150 0 1 {name=l39 lab=q1}
C {lab_pin.sym} 220 180 0 1 {name=l40 lab=vdd}
C {nfet.sym} 400 180 0 0 {name=N0 model=nmos_slvt nfin=10}
C {lab_pin.sym} 420 150 0 1 {name=l41 lab=n0}
C {lab_pin.sym} 380 180 0 0 {name=l42 lab=a0}
C {lab_pin.sym} 420 210 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 420 180 0 1 {name=l44 lab=vss}
C {nfet.sym} 600 180 0 0 {name=N1 model=nmos_slvt nfin=10}
C {lab_pin.sym} 620 150 0 1 {name=l45 lab=n1}
C {lab_pin.sym} 580 180 0 0 {name=l46 lab=a1}
C {lab_pin.sym} 620 210 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 180 0 1 {name=l48 lab=vss}
C {nfet.sym} 800 180 0 0 {name=N2 model=nmos_slvt nfin=10}
C {lab_pin.sym} 820 150 0 1 {name=l49 lab=n2}
C {lab_pin.sym} 780 180 0 0 {name=l50 lab=a2}
C {lab_pin.sym} 820 210 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 820 180 0 1 {name=l52 lab=vss}
C {nfet.sym} 1000 180 0 0 {name=N3 model=nmos_slvt nfin=10}
C {lab_pin.sym} 1020 150 0 1 {name=l53 lab=n3}
C {lab_pin.sym} 980 180 0 0 {name=l54 lab=a3}
C {lab_pin.sym} 1020 210 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1020 180 0 1 {name=l56 lab=vss}
C {nfet.sym} 1200 180 0 0 {name=NM0 model=nmos_slvt nfin=12}
C {lab_pin.sym} 1220 150 0 1 {name=l57 lab=m0}
C {lab_pin.sym} 1180 180 0 0 {name=l58 lab=s0b}
C {lab_pin.sym} 1220 210 0 1 {name=l59 lab=n0}
C {lab_pin.sym} 1220 180 0 1 {name=l60 lab=vss}
C {nfet.sym} 1400 180 0 0 {name=NM1 model=nmos_slvt nfin=12}
C {lab_pin.sym} 1420 150 0 1 {name=l61 lab=m0}
C {lab_pin.sym} 1380 180 0 0 {name=l62 lab=s0}
C {lab_pin.sym} 1420 210 0 1 {name=l63 lab=n1}
C {lab_pin.sym} 1420 180 0 1 {name=l64 lab=vss}
C {nfet.sym} 0 420 0 0 {name=NM2 model=nmos_slvt nfin=12}
C {lab_pin.sym} 20 390 0 1 {name=l65 lab=m1}
C {lab_pin.sym} -20 420 0 0 {name=l66 lab=s0b}
C {lab_pin.sym} 20 450 0 1 {name=l67 lab=n2}
C {lab_pin.sym} 20 420 0 1 {name=l68 lab=vss}
C {nfet.sym} 200 420 0 0 {name=NM3 model=nmos_slvt nfin=12}
C {lab_pin.sym} 220 390 0 1 {name=l69 lab=m1}
C {lab_pin.sym} 180 420 0 0 {name=l70 lab=s0}
C {lab_pin.sym} 220 450 0 1 {name=l71 lab=n3}
C {lab_pin.sym} 220 420 0 1 {name=l72 lab=vss}
C {nfet.sym} 400 420 0 0 {name=NK0 model=nmos_slvt nfin=12}
C {lab_pin.sym} 420 390 0 1 {name=l73 lab=y}
C {lab_pin.sym} 380 420 0 0 {name=l74 lab=s1b}
C {lab_pin.sym} 420 450 0 1 {name=l75 lab=m0}
C {lab_pin.sym} 420 420 0 1 {name=l76 lab=vss}
C {nfet.sym} 600 420 0 0 {name=NK1 model=nmos_slvt nfin=12}
C {lab_pin.sym} 620 390 0 1 {name=l77 lab=y}
C {lab_pin.sym} 580 420 0 0 {name=l78 lab=s1}
C {lab_pin.sym} 620 450 0 1 {name=l79 lab=m1}
C {lab_pin.sym} 620 420 0 1 {name=l80 lab=vss}
C {cap.sym} 0 920 0 0 {name=C1 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 0 890 0 1 {name=l81 lab=p0}
C {lab_pin.sym} 0 950 0 1 {name=l82 lab=vss}
C {cap.sym} 200 920 0 0 {name=C2 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 200 890 0 1 {name=l83 lab=p1}
C {lab_pin.sym} 200 950 0 1 {name=l84 lab=vss}
C {cap.sym} 400 920 0 0 {name=C3 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 400 890 0 1 {name=l85 lab=p2}
C {lab_pin.sym} 400 950 0 1 {name=l86 lab=vss}
C {cap.sym} 600 920 0 0 {name=C4 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 600 890 0 1 {name=l87 lab=p3}
C {lab_pin.sym} 600 950 0 1 {name=l88 lab=vss}
C {cap.sym} 800 920 0 0 {name=C5 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 800 890 0 1 {name=l89 lab=q0}
C {lab_pin.sym} 800 950 0 1 {name=l90 lab=vss}
C {cap.sym} 1000 920 0 0 {name=C6 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1000 890 0 1 {name=l91 lab=q1}
C {lab_pin.sym} 1000 950 0 1 {name=l92 lab=vss}
C {cap.sym} 1200 920 0 0 {name=C7 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1200 890 0 1 {name=l93 lab=n0}
C {lab_pin.sym} 1200 950 0 1 {name=l94 lab=vss}
C {cap.sym} 1400 920 0 0 {name=C8 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1400 890 0 1 {name=l95 lab=n1}
C {lab_pin.sym} 1400 950 0 1 {name=l96 lab=vss}
C {cap.sym} 1600 920 0 0 {name=C9 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1600 890 0 1 {name=l97 lab=n2}
C {lab_pin.sym} 1600 950 0 1 {name=l98 lab=vss}
C {cap.sym} 1800 920 0 0 {name=C10 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1800 890 0 1 {name=l99 lab=n3}
C {lab_pin.sym} 1800 950 0 1 {name=l100 lab=vss}
C {cap.sym} 2000 920 0 0 {name=C11 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 2000 890 0 1 {name=l101 lab=m0}
C {lab_pin.sym} 2000 950 0 1 {name=l102 lab=vss}
C {cap.sym} 2200 920 0 0 {name=C12 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 2200 890 0 1 {name=l103 lab=m1}
C {lab_pin.sym} 2200 950 0 1 {name=l104 lab=vss}
T {second select level, input a(2*s1+s0) to y, inverted} -40 -400 0 0 0.2 0.2 {}
T {select devices p16/n12 larger than the inputs, to drive the step entry} -40 -380 0 0 0.2 0.2 {}
