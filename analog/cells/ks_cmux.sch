v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=sel}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=selb}
C {opin.sym} -300 -80 0 0 {name=p5 lab=y}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=vss}
C {pfet.sym} 0 -60 0 0 {name=NA1 model=pmos_slvt nfin=11}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pa}
C {lab_pin.sym} -20 -60 0 1 {name=l2 lab=a}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 60 0 0 {name=NA2 model=nmos_slvt nfin=9}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=na}
C {lab_pin.sym} -20 60 0 1 {name=l6 lab=a}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
C {pfet.sym} 200 -60 0 0 {name=NA3 model=pmos_slvt nfin=12}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=y}
C {lab_pin.sym} 180 -60 0 1 {name=l10 lab=sel}
C {lab_pin.sym} 220 -90 0 1 {name=l11 lab=pa}
C {lab_pin.sym} 220 -60 0 1 {name=l12 lab=vdd}
C {nfet.sym} 200 60 0 0 {name=NA4 model=nmos_slvt nfin=10}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=y}
C {lab_pin.sym} 180 60 0 1 {name=l14 lab=selb}
C {lab_pin.sym} 220 90 0 1 {name=l15 lab=na}
C {lab_pin.sym} 220 60 0 1 {name=l16 lab=vss}
C {pfet.sym} 400 -60 0 0 {name=NB1 model=pmos_slvt nfin=11}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=pb}
C {lab_pin.sym} 380 -60 0 1 {name=l18 lab=b}
C {lab_pin.sym} 420 -90 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l20 lab=vdd}
C {nfet.sym} 400 60 0 0 {name=NB2 model=nmos_slvt nfin=9}
C {lab_pin.sym} 420 30 0 1 {name=l21 lab=nb}
C {lab_pin.sym} 380 60 0 1 {name=l22 lab=b}
C {lab_pin.sym} 420 90 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l24 lab=vss}
C {pfet.sym} 600 -60 0 0 {name=NB3 model=pmos_slvt nfin=12}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=y}
C {lab_pin.sym} 580 -60 0 1 {name=l26 lab=selb}
C {lab_pin.sym} 620 -90 0 1 {name=l27 lab=pb}
C {lab_pin.sym} 620 -60 0 1 {name=l28 lab=vdd}
C {nfet.sym} 600 60 0 0 {name=NB4 model=nmos_slvt nfin=10}
C {lab_pin.sym} 620 30 0 1 {name=l29 lab=y}
C {lab_pin.sym} 580 60 0 1 {name=l30 lab=sel}
C {lab_pin.sym} 620 90 0 1 {name=l31 lab=nb}
C {lab_pin.sym} 620 60 0 1 {name=l32 lab=vss}
T {both sides identical, so a coarse cell of 2^N units adds 2^N units} -40 -360 0 0 0.2 0.2 {}
T {enable devices next to y keep the idle input off the output} -40 -340 0 0 0.2 0.2 {}
T {pmos stack 11/12 against nmos 9/10: equal rise and fall at y} -40 -320 0 0 0.2 0.2 {}
C {cap.sym} 1400 700 0 0 {name=C1 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1400 670 0 1 {name=lw1a lab=pa}
C {lab_pin.sym} 1400 730 0 1 {name=lw1b lab=vss}
C {cap.sym} 1500 700 0 0 {name=C2 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1500 670 0 1 {name=lw2a lab=na}
C {lab_pin.sym} 1500 730 0 1 {name=lw2b lab=vss}
C {cap.sym} 1600 700 0 0 {name=C3 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1600 670 0 1 {name=lw3a lab=pb}
C {lab_pin.sym} 1600 730 0 1 {name=lw3b lab=vss}
C {cap.sym} 1700 700 0 0 {name=C4 value=\{0.15f*cfac*wire\}}
C {lab_pin.sym} 1700 670 0 1 {name=lw4a lab=nb}
C {lab_pin.sym} 1700 730 0 1 {name=lw4b lab=vss}
T {local wire on the inner nets} 1400 620 0 0 0.2 0.2 {}
