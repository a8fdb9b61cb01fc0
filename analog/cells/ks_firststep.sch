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
C {pfet.sym} 0 -60 0 0 {name=N1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=m}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {nfet.sym} 200 -60 0 0 {name=N2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 -90 0 1 {name=l5 lab=m}
C {lab_pin.sym} 180 -60 0 0 {name=l6 lab=a}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -60 0 1 {name=l8 lab=vss}
C {nfet.sym} 800 -60 0 0 {name=N5 model=nmos_sram nfin=1}
C {lab_pin.sym} 820 -90 0 1 {name=l17 lab=m}
C {lab_pin.sym} 780 -60 0 0 {name=l18 lab=a}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 820 -60 0 1 {name=l20 lab=vss}
C {pfet.sym} 400 -60 0 0 {name=N3 model=pmos_lvt nfin=6}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=y}
C {lab_pin.sym} 380 -60 0 0 {name=l10 lab=m}
C {lab_pin.sym} 420 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l12 lab=vdd}
C {nfet.sym} 600 -60 0 0 {name=N4 model=nmos_lvt nfin=6}
C {lab_pin.sym} 620 -90 0 1 {name=l13 lab=y}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 580 -60 0 0 {name=l14 lab=m}
C {lab_pin.sym} 620 -60 0 1 {name=l16 lab=vss}
C {cap.sym} 0 440 0 0 {name=C1 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 0 410 0 1 {name=l21 lab=m}
C {lab_pin.sym} 0 470 0 1 {name=l22 lab=vss}
T {ks_step with an sram n1 beside the input pull-down} -40 -400 0 0 0.2 0.2 {}
T {the select output rises slower than a step output, so the first step ran about 0.4 ps long at tt and ff; the extra pull-down takes back about half of that, and a larger one overshoots at ss_hot} -40 -380 0 0 0.2 0.2 {}
