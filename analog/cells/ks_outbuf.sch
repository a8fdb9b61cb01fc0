v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=a}
C {opin.sym} -400 -360 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 -400 0 0 {name=N1p model=pmos_slvt nfin=8}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=m1}
C {lab_pin.sym} -20 -400 0 1 {name=l2 lab=a}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {nfet.sym} 200 -400 0 0 {name=N1n model=nmos_slvt nfin=7}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=m1}
C {lab_pin.sym} 180 -400 0 1 {name=l6 lab=a}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vss}
C {cap.sym} 400 -400 0 0 {name=C1 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 400 -430 0 1 {name=l9 lab=m1}
C {lab_pin.sym} 400 -370 0 1 {name=l10 lab=vss}
C {pfet.sym} 600 -400 0 0 {name=N2p model=pmos_slvt nfin=4}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=m2}
C {lab_pin.sym} 580 -400 0 1 {name=l12 lab=m1}
C {lab_pin.sym} 620 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 620 -400 0 1 {name=l14 lab=vdd}
C {nfet.sym} 800 -400 0 0 {name=N2n model=nmos_slvt nfin=4}
C {lab_pin.sym} 820 -430 0 1 {name=l15 lab=m2}
C {lab_pin.sym} 780 -400 0 1 {name=l16 lab=m1}
C {lab_pin.sym} 820 -370 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 820 -400 0 1 {name=l18 lab=vss}
C {cap.sym} 1000 -400 0 0 {name=C2 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1000 -430 0 1 {name=l19 lab=m2}
C {lab_pin.sym} 1000 -370 0 1 {name=l20 lab=vss}
C {pfet.sym} 0 -200 0 0 {name=N3p model=pmos_rvt nfin=16}
C {lab_pin.sym} 20 -170 0 1 {name=l21 lab=m3}
C {lab_pin.sym} -20 -200 0 1 {name=l22 lab=m2}
C {lab_pin.sym} 20 -230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l24 lab=vdd}
C {nfet.sym} 200 -200 0 0 {name=N3n model=nmos_rvt nfin=16}
C {lab_pin.sym} 220 -230 0 1 {name=l25 lab=m3}
C {lab_pin.sym} 180 -200 0 1 {name=l26 lab=m2}
C {lab_pin.sym} 220 -170 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l28 lab=vss}
C {cap.sym} 400 -200 0 0 {name=C3 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 400 -230 0 1 {name=l29 lab=m3}
C {lab_pin.sym} 400 -170 0 1 {name=l30 lab=vss}
C {pfet.sym} 600 -200 0 0 {name=N4p model=pmos_rvt nfin=64}
C {lab_pin.sym} 620 -170 0 1 {name=l31 lab=y}
C {lab_pin.sym} 580 -200 0 1 {name=l32 lab=m3}
C {lab_pin.sym} 620 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l34 lab=vdd}
C {nfet.sym} 800 -200 0 0 {name=N4n model=nmos_rvt nfin=64}
C {lab_pin.sym} 820 -230 0 1 {name=l35 lab=y}
C {lab_pin.sym} 780 -200 0 1 {name=l36 lab=m3}
C {lab_pin.sym} 820 -170 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 820 -200 0 1 {name=l38 lab=vss}
T {first stage p8/n7 as in ks_instage, so the slave sees a segment load} -20 -350 0 0 0.2 0.2 {}
T {taper by 4 into 40 fF} -20 -150 0 0 0.2 0.2 {}
