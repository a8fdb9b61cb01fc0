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
C {nfet.sym} 0 -60 0 0 {name=NS0 model=nmos_lvt nfin=3}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=y}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=f0}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=c0}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vss}
C {nfet.sym} 400 -60 0 0 {name=NL0 model=nmos_rvt nfin=5}
C {lab_pin.sym} 420 -90 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 380 -60 0 0 {name=l10 lab=c0}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 -60 0 1 {name=l12 lab=vss}
C {pfet.sym} 600 -60 0 0 {name=NP0 model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -60 0 0 {name=l14 lab=c0}
C {lab_pin.sym} 620 -90 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 -60 0 1 {name=l16 lab=vdd}
C {nfet.sym} 800 -60 0 0 {name=NS1 model=nmos_lvt nfin=3}
C {lab_pin.sym} 820 -90 0 1 {name=l17 lab=y}
C {lab_pin.sym} 780 -60 0 0 {name=l18 lab=f1}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=c1}
C {lab_pin.sym} 820 -60 0 1 {name=l20 lab=vss}
C {nfet.sym} 1200 -60 0 0 {name=NL1 model=nmos_rvt nfin=5}
C {lab_pin.sym} 1220 -90 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1180 -60 0 0 {name=l26 lab=c1}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1220 -60 0 1 {name=l28 lab=vss}
C {pfet.sym} 1400 -60 0 0 {name=NP1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1380 -60 0 0 {name=l30 lab=c1}
C {lab_pin.sym} 1420 -90 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1420 -60 0 1 {name=l32 lab=vdd}
C {nfet.sym} 1600 -60 0 0 {name=NS2 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1620 -90 0 1 {name=l33 lab=y}
C {lab_pin.sym} 1580 -60 0 0 {name=l34 lab=f2}
C {lab_pin.sym} 1620 -30 0 1 {name=l35 lab=c2}
C {lab_pin.sym} 1620 -60 0 1 {name=l36 lab=vss}
C {nfet.sym} 2000 -60 0 0 {name=NL2 model=nmos_rvt nfin=5}
C {lab_pin.sym} 2020 -90 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1980 -60 0 0 {name=l42 lab=c2}
C {lab_pin.sym} 2020 -30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2020 -60 0 1 {name=l44 lab=vss}
C {pfet.sym} 2200 -60 0 0 {name=NP2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2220 -30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2180 -60 0 0 {name=l46 lab=c2}
C {lab_pin.sym} 2220 -90 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2220 -60 0 1 {name=l48 lab=vdd}
C {nfet.sym} 2400 -60 0 0 {name=NS3 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2420 -90 0 1 {name=l49 lab=y}
C {lab_pin.sym} 2380 -60 0 0 {name=l50 lab=f3}
C {lab_pin.sym} 2420 -30 0 1 {name=l51 lab=c3}
C {lab_pin.sym} 2420 -60 0 1 {name=l52 lab=vss}
C {nfet.sym} 2800 -60 0 0 {name=NL3 model=nmos_rvt nfin=5}
C {lab_pin.sym} 2820 -90 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2780 -60 0 0 {name=l58 lab=c3}
C {lab_pin.sym} 2820 -30 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2820 -60 0 1 {name=l60 lab=vss}
C {pfet.sym} 3000 -60 0 0 {name=NP3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 3020 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2980 -60 0 0 {name=l62 lab=c3}
C {lab_pin.sym} 3020 -90 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 3020 -60 0 1 {name=l64 lab=vdd}
C {nfet.sym} 0 180 0 0 {name=NS4 model=nmos_lvt nfin=3}
C {lab_pin.sym} 20 150 0 1 {name=l65 lab=y}
C {lab_pin.sym} -20 180 0 0 {name=l66 lab=f4}
C {lab_pin.sym} 20 210 0 1 {name=l67 lab=c4}
C {lab_pin.sym} 20 180 0 1 {name=l68 lab=vss}
C {nfet.sym} 400 180 0 0 {name=NL4 model=nmos_rvt nfin=5}
C {lab_pin.sym} 420 150 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 380 180 0 0 {name=l74 lab=c4}
C {lab_pin.sym} 420 210 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 420 180 0 1 {name=l76 lab=vss}
C {pfet.sym} 600 180 0 0 {name=NP4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 210 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 580 180 0 0 {name=l78 lab=c4}
C {lab_pin.sym} 620 150 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 620 180 0 1 {name=l80 lab=vdd}
C {nfet.sym} 800 180 0 0 {name=NS5 model=nmos_lvt nfin=3}
C {lab_pin.sym} 820 150 0 1 {name=l81 lab=y}
C {lab_pin.sym} 780 180 0 0 {name=l82 lab=f5}
C {lab_pin.sym} 820 210 0 1 {name=l83 lab=c5}
C {lab_pin.sym} 820 180 0 1 {name=l84 lab=vss}
C {nfet.sym} 1200 180 0 0 {name=NL5 model=nmos_rvt nfin=5}
C {lab_pin.sym} 1220 150 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1180 180 0 0 {name=l90 lab=c5}
C {lab_pin.sym} 1220 210 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1220 180 0 1 {name=l92 lab=vss}
C {pfet.sym} 1400 180 0 0 {name=NP5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1420 210 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1380 180 0 0 {name=l94 lab=c5}
C {lab_pin.sym} 1420 150 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1420 180 0 1 {name=l96 lab=vdd}
C {nfet.sym} 1600 180 0 0 {name=NS6 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1620 150 0 1 {name=l97 lab=y}
C {lab_pin.sym} 1580 180 0 0 {name=l98 lab=f6}
C {lab_pin.sym} 1620 210 0 1 {name=l99 lab=c6}
C {lab_pin.sym} 1620 180 0 1 {name=l100 lab=vss}
C {nfet.sym} 2000 180 0 0 {name=NL6 model=nmos_rvt nfin=5}
C {lab_pin.sym} 2020 150 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1980 180 0 0 {name=l106 lab=c6}
C {lab_pin.sym} 2020 210 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2020 180 0 1 {name=l108 lab=vss}
C {pfet.sym} 2200 180 0 0 {name=NP6 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2220 210 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2180 180 0 0 {name=l110 lab=c6}
C {lab_pin.sym} 2220 150 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2220 180 0 1 {name=l112 lab=vdd}
C {nfet.sym} 2400 180 0 0 {name=NS7 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2420 150 0 1 {name=l113 lab=y}
C {lab_pin.sym} 2380 180 0 0 {name=l114 lab=f7}
C {lab_pin.sym} 2420 210 0 1 {name=l115 lab=c7}
C {lab_pin.sym} 2420 180 0 1 {name=l116 lab=vss}
C {nfet.sym} 2800 180 0 0 {name=NL7 model=nmos_rvt nfin=5}
C {lab_pin.sym} 2820 150 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 2780 180 0 0 {name=l122 lab=c7}
C {lab_pin.sym} 2820 210 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2820 180 0 1 {name=l124 lab=vss}
C {pfet.sym} 3000 180 0 0 {name=NP7 model=pmos_lvt nfin=2}
C {lab_pin.sym} 3020 210 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2980 180 0 0 {name=l126 lab=c7}
C {lab_pin.sym} 3020 150 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 3020 180 0 1 {name=l128 lab=vdd}
C {nfet.sym} 0 420 0 0 {name=NS8 model=nmos_lvt nfin=3}
C {lab_pin.sym} 20 390 0 1 {name=l129 lab=y}
C {lab_pin.sym} -20 420 0 0 {name=l130 lab=f8}
C {lab_pin.sym} 20 450 0 1 {name=l131 lab=c8}
C {lab_pin.sym} 20 420 0 1 {name=l132 lab=vss}
C {nfet.sym} 400 420 0 0 {name=NL8 model=nmos_rvt nfin=5}
C {lab_pin.sym} 420 390 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 380 420 0 0 {name=l138 lab=c8}
C {lab_pin.sym} 420 450 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 420 420 0 1 {name=l140 lab=vss}
C {pfet.sym} 600 420 0 0 {name=NP8 model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 450 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 580 420 0 0 {name=l142 lab=c8}
C {lab_pin.sym} 620 390 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 620 420 0 1 {name=l144 lab=vdd}
C {nfet.sym} 800 420 0 0 {name=NS9 model=nmos_lvt nfin=3}
C {lab_pin.sym} 820 390 0 1 {name=l145 lab=y}
C {lab_pin.sym} 780 420 0 0 {name=l146 lab=f9}
C {lab_pin.sym} 820 450 0 1 {name=l147 lab=c9}
C {lab_pin.sym} 820 420 0 1 {name=l148 lab=vss}
C {nfet.sym} 1200 420 0 0 {name=NL9 model=nmos_rvt nfin=5}
C {lab_pin.sym} 1220 390 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1180 420 0 0 {name=l154 lab=c9}
C {lab_pin.sym} 1220 450 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1220 420 0 1 {name=l156 lab=vss}
C {pfet.sym} 1400 420 0 0 {name=NP9 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1420 450 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1380 420 0 0 {name=l158 lab=c9}
C {lab_pin.sym} 1420 390 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1420 420 0 1 {name=l160 lab=vdd}
C {nfet.sym} 1600 420 0 0 {name=NS10 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1620 390 0 1 {name=l161 lab=y}
C {lab_pin.sym} 1580 420 0 0 {name=l162 lab=f10}
C {lab_pin.sym} 1620 450 0 1 {name=l163 lab=c10}
C {lab_pin.sym} 1620 420 0 1 {name=l164 lab=vss}
C {nfet.sym} 2000 420 0 0 {name=NL10 model=nmos_rvt nfin=5}
C {lab_pin.sym} 2020 390 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1980 420 0 0 {name=l170 lab=c10}
C {lab_pin.sym} 2020 450 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2020 420 0 1 {name=l172 lab=vss}
C {pfet.sym} 2200 420 0 0 {name=NP10 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2220 450 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2180 420 0 0 {name=l174 lab=c10}
C {lab_pin.sym} 2220 390 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 2220 420 0 1 {name=l176 lab=vdd}
C {nfet.sym} 2400 420 0 0 {name=NS11 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2420 390 0 1 {name=l177 lab=y}
C {lab_pin.sym} 2380 420 0 0 {name=l178 lab=f11}
C {lab_pin.sym} 2420 450 0 1 {name=l179 lab=c11}
C {lab_pin.sym} 2420 420 0 1 {name=l180 lab=vss}
C {nfet.sym} 2800 420 0 0 {name=NL11 model=nmos_rvt nfin=5}
C {lab_pin.sym} 2820 390 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 2780 420 0 0 {name=l186 lab=c11}
C {lab_pin.sym} 2820 450 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 2820 420 0 1 {name=l188 lab=vss}
C {pfet.sym} 3000 420 0 0 {name=NP11 model=pmos_lvt nfin=2}
C {lab_pin.sym} 3020 450 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 2980 420 0 0 {name=l190 lab=c11}
C {lab_pin.sym} 3020 390 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 3020 420 0 1 {name=l192 lab=vdd}
C {nfet.sym} 0 660 0 0 {name=NS12 model=nmos_lvt nfin=3}
C {lab_pin.sym} 20 630 0 1 {name=l193 lab=y}
C {lab_pin.sym} -20 660 0 0 {name=l194 lab=f12}
C {lab_pin.sym} 20 690 0 1 {name=l195 lab=c12}
C {lab_pin.sym} 20 660 0 1 {name=l196 lab=vss}
C {nfet.sym} 400 660 0 0 {name=NL12 model=nmos_rvt nfin=5}
C {lab_pin.sym} 420 630 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 380 660 0 0 {name=l202 lab=c12}
C {lab_pin.sym} 420 690 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 420 660 0 1 {name=l204 lab=vss}
C {pfet.sym} 600 660 0 0 {name=NP12 model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 690 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 580 660 0 0 {name=l206 lab=c12}
C {lab_pin.sym} 620 630 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 620 660 0 1 {name=l208 lab=vdd}
C {nfet.sym} 800 660 0 0 {name=NS13 model=nmos_lvt nfin=3}
C {lab_pin.sym} 820 630 0 1 {name=l209 lab=y}
C {lab_pin.sym} 780 660 0 0 {name=l210 lab=f13}
C {lab_pin.sym} 820 690 0 1 {name=l211 lab=c13}
C {lab_pin.sym} 820 660 0 1 {name=l212 lab=vss}
C {nfet.sym} 1200 660 0 0 {name=NL13 model=nmos_rvt nfin=5}
C {lab_pin.sym} 1220 630 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1180 660 0 0 {name=l218 lab=c13}
C {lab_pin.sym} 1220 690 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1220 660 0 1 {name=l220 lab=vss}
C {pfet.sym} 1400 660 0 0 {name=NP13 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1420 690 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 1380 660 0 0 {name=l222 lab=c13}
C {lab_pin.sym} 1420 630 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1420 660 0 1 {name=l224 lab=vdd}
C {nfet.sym} 1600 660 0 0 {name=NS14 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1620 630 0 1 {name=l225 lab=y}
C {lab_pin.sym} 1580 660 0 0 {name=l226 lab=f14}
C {lab_pin.sym} 1620 690 0 1 {name=l227 lab=c14}
C {lab_pin.sym} 1620 660 0 1 {name=l228 lab=vss}
C {nfet.sym} 2000 660 0 0 {name=NL14 model=nmos_rvt nfin=5}
C {lab_pin.sym} 2020 630 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 1980 660 0 0 {name=l234 lab=c14}
C {lab_pin.sym} 2020 690 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 2020 660 0 1 {name=l236 lab=vss}
C {pfet.sym} 2200 660 0 0 {name=NP14 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2220 690 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 2180 660 0 0 {name=l238 lab=c14}
C {lab_pin.sym} 2220 630 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 2220 660 0 1 {name=l240 lab=vdd}
C {nfet.sym} 2400 660 0 0 {name=NS15 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2420 630 0 1 {name=l241 lab=y}
C {lab_pin.sym} 2380 660 0 0 {name=l242 lab=f15}
C {lab_pin.sym} 2420 690 0 1 {name=l243 lab=c15}
C {lab_pin.sym} 2420 660 0 1 {name=l244 lab=vss}
C {nfet.sym} 2800 660 0 0 {name=NL15 model=nmos_rvt nfin=5}
C {lab_pin.sym} 2820 630 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 2780 660 0 0 {name=l250 lab=c15}
C {lab_pin.sym} 2820 690 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 2820 660 0 1 {name=l252 lab=vss}
C {pfet.sym} 3000 660 0 0 {name=NP15 model=pmos_lvt nfin=2}
C {lab_pin.sym} 3020 690 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 2980 660 0 0 {name=l254 lab=c15}
C {lab_pin.sym} 3020 630 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 3020 660 0 1 {name=l256 lab=vdd}
C {nfet.sym} 0 900 0 0 {name=NSH model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 870 0 1 {name=l257 lab=y}
C {lab_pin.sym} -20 900 0 0 {name=l258 lab=h}
C {lab_pin.sym} 20 930 0 1 {name=l259 lab=ch}
C {lab_pin.sym} 20 900 0 1 {name=l260 lab=vss}
C {nfet.sym} 200 900 0 0 {name=NLH model=nmos_rvt nfin=3}
C {lab_pin.sym} 220 870 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 180 900 0 0 {name=l262 lab=ch}
C {lab_pin.sym} 220 930 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 220 900 0 1 {name=l264 lab=vss}
C {pfet.sym} 400 900 0 0 {name=NPH model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 930 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=l266 lab=ch}
C {lab_pin.sym} 420 870 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 420 900 0 1 {name=l268 lab=vdd}
T {each load: an lvt n3 switch onto the gates of an rvt n5 NMOS to vss and an lvt p2 PMOS to vdd} -40 -400 0 0 0.2 0.2 {}
T {the NMOS gate alone gains on the step at ff_cold and the PMOS gate alone at ss_hot; rvt n5 with p2 gave sixteen loads of -0.42, +0.17 and +0.51 fine steps against a step at tt, ss_hot and ff_cold (bench line), rvt n7 with p1 +1.2, +1.7 and +2.5} -40 -380 0 0 0.2 0.2 {}
T {no second switch: 16 more switch fins on y cost 0.55 ps of Tmin at ss_hot, which the headroom row needs} -40 -360 0 0 0.2 0.2 {}
T {half load: lvt n2 switch onto rvt n3 and lvt p1 gates} -40 -340 0 0 0.2 0.2 {}
T {f0b to f15b and hb are not used inside} -40 -320 0 0 0.2 0.2 {}
