v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=tap0}
C {iopin.sym} -400 40 0 0 {name=p2 lab=tap1}
C {iopin.sym} -400 80 0 0 {name=p3 lab=tap2}
C {iopin.sym} -400 120 0 0 {name=p4 lab=tap3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=sel0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=sel1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=sel2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=sel3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=le}
C {ipin.sym} -400 360 0 0 {name=p10 lab=pd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=refp0}
C {iopin.sym} -400 440 0 0 {name=p12 lab=refn0}
C {iopin.sym} -400 480 0 0 {name=p13 lab=refp1}
C {iopin.sym} -400 520 0 0 {name=p14 lab=refn1}
C {iopin.sym} -400 560 0 0 {name=p15 lab=refp2}
C {iopin.sym} -400 600 0 0 {name=p16 lab=refn2}
C {iopin.sym} -400 640 0 0 {name=p17 lab=refp3}
C {iopin.sym} -400 680 0 0 {name=p18 lab=refn3}
C {iopin.sym} -400 720 0 0 {name=p19 lab=vdd}
C {iopin.sym} -400 760 0 0 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=le}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=leb}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vdd}
T {W=1u drives the eight leb gates} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l104 lab=leb}
C {lab_pin.sym} 380 0 0 0 {name=l105 lab=le}
C {lab_pin.sym} 420 30 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l107 lab=vss}
T {W=0.5u drives the eight leb gates} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 820 30 0 1 {name=l110 lab=wake}
C {lab_pin.sym} 820 0 0 1 {name=l111 lab=vdd}
T {weak, wake rises a few ns after vsw} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l113 lab=wake}
C {lab_pin.sym} 1220 30 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l115 lab=vss}
T {gate capacitance, about 40 fF, sets the delay} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l116 lab=wake}
C {lab_pin.sym} 1580 0 0 0 {name=l117 lab=pd}
C {lab_pin.sym} 1620 30 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l119 lab=vss}
T {PD empties wake} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l121 lab=sel0}
C {lab_pin.sym} 20 290 0 1 {name=l122 lab=hp0}
C {lab_pin.sym} 20 260 0 1 {name=l123 lab=vdd}
T {pin on gates only, stack of two drives the driver} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l124 lab=hp0}
C {lab_pin.sym} 380 260 0 0 {name=l125 lab=leb}
C {lab_pin.sym} 420 290 0 1 {name=l126 lab=xb0}
C {lab_pin.sym} 420 260 0 1 {name=l127 lab=vdd}
T {stack of two drives the driver} 340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l128 lab=xb0}
C {lab_pin.sym} 780 260 0 0 {name=l129 lab=le}
C {lab_pin.sym} 820 290 0 1 {name=l130 lab=hn0}
C {lab_pin.sym} 820 260 0 1 {name=l131 lab=vss}
T {stack of two drives the driver} 740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l132 lab=hn0}
C {lab_pin.sym} 1180 260 0 0 {name=l133 lab=sel0}
C {lab_pin.sym} 1220 290 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=l135 lab=vss}
T {pin on gates only, stack of two drives the driver} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1580 260 0 0 {name=l137 lab=xb0}
C {lab_pin.sym} 1620 290 0 1 {name=l138 lab=x0}
C {lab_pin.sym} 1620 260 0 1 {name=l139 lab=vdd}
T {W=0.5u, x follows xb while the latch is open} 1540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l140 lab=x0}
C {lab_pin.sym} 1980 260 0 0 {name=l141 lab=xb0}
C {lab_pin.sym} 2020 290 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 2020 260 0 1 {name=l143 lab=vss}
T {drives the hold gates only} 1940 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l145 lab=x0}
C {lab_pin.sym} 20 550 0 1 {name=l146 lab=fp0}
C {lab_pin.sym} 20 520 0 1 {name=l147 lab=vdd}
T {strong, lifts xb first as vsw rises} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l148 lab=fp0}
C {lab_pin.sym} 380 520 0 0 {name=l149 lab=le}
C {lab_pin.sym} 420 550 0 1 {name=l150 lab=xb0}
C {lab_pin.sym} 420 520 0 1 {name=l151 lab=vdd}
T {strong, lifts xb first as vsw rises} 340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l152 lab=xb0}
C {lab_pin.sym} 780 520 0 0 {name=l153 lab=leb}
C {lab_pin.sym} 820 550 0 1 {name=l154 lab=fn0}
C {lab_pin.sym} 820 520 0 1 {name=l155 lab=vss}
T {weak hold while opaque} 740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l156 lab=fn0}
C {lab_pin.sym} 1180 520 0 0 {name=l157 lab=x0}
C {lab_pin.sym} 1220 550 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=l159 lab=vss}
T {weak hold while opaque} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l160 lab=x0}
C {lab_pin.sym} 1580 520 0 0 {name=l161 lab=pd}
C {lab_pin.sym} 1620 550 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1620 520 0 1 {name=l163 lab=vss}
T {PD clears the row, outweighs the weak inverter} 1540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 520 0 0 {name=M17 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 1980 520 0 0 {name=l165 lab=xb0}
C {lab_pin.sym} 2020 550 0 1 {name=l166 lab=g0}
C {lab_pin.sym} 2020 520 0 1 {name=l167 lab=vdd}
T {W=3u drives 8 switch gates} 1940 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 520 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 490 0 1 {name=l168 lab=g0}
C {lab_pin.sym} 2380 520 0 0 {name=l169 lab=xb0}
C {lab_pin.sym} 2420 550 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 2420 520 0 1 {name=l171 lab=vss}
T {W=1.5u drives 8 switch gates} 2340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 520 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 490 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 2780 520 0 0 {name=l173 lab=wake}
C {lab_pin.sym} 2820 550 0 1 {name=l174 lab=xb0}
C {lab_pin.sym} 2820 520 0 1 {name=l175 lab=vdd}
T {holds the row off while vsw rises} 2740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l177 lab=sel1}
C {lab_pin.sym} 20 810 0 1 {name=l178 lab=hp1}
C {lab_pin.sym} 20 780 0 1 {name=l179 lab=vdd}
T {pin on gates only, stack of two drives the driver} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l180 lab=hp1}
C {lab_pin.sym} 380 780 0 0 {name=l181 lab=leb}
C {lab_pin.sym} 420 810 0 1 {name=l182 lab=xb1}
C {lab_pin.sym} 420 780 0 1 {name=l183 lab=vdd}
T {stack of two drives the driver} 340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l184 lab=xb1}
C {lab_pin.sym} 780 780 0 0 {name=l185 lab=le}
C {lab_pin.sym} 820 810 0 1 {name=l186 lab=hn1}
C {lab_pin.sym} 820 780 0 1 {name=l187 lab=vss}
T {stack of two drives the driver} 740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l188 lab=hn1}
C {lab_pin.sym} 1180 780 0 0 {name=l189 lab=sel1}
C {lab_pin.sym} 1220 810 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 1220 780 0 1 {name=l191 lab=vss}
T {pin on gates only, stack of two drives the driver} 1140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 1580 780 0 0 {name=l193 lab=xb1}
C {lab_pin.sym} 1620 810 0 1 {name=l194 lab=x1}
C {lab_pin.sym} 1620 780 0 1 {name=l195 lab=vdd}
T {W=0.5u, x follows xb while the latch is open} 1540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 780 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 750 0 1 {name=l196 lab=x1}
C {lab_pin.sym} 1980 780 0 0 {name=l197 lab=xb1}
C {lab_pin.sym} 2020 810 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 2020 780 0 1 {name=l199 lab=vss}
T {drives the hold gates only} 1940 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l201 lab=x1}
C {lab_pin.sym} 20 1070 0 1 {name=l202 lab=fp1}
C {lab_pin.sym} 20 1040 0 1 {name=l203 lab=vdd}
T {strong, lifts xb first as vsw rises} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1040 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l204 lab=fp1}
C {lab_pin.sym} 380 1040 0 0 {name=l205 lab=le}
C {lab_pin.sym} 420 1070 0 1 {name=l206 lab=xb1}
C {lab_pin.sym} 420 1040 0 1 {name=l207 lab=vdd}
T {strong, lifts xb first as vsw rises} 340 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l208 lab=xb1}
C {lab_pin.sym} 780 1040 0 0 {name=l209 lab=leb}
C {lab_pin.sym} 820 1070 0 1 {name=l210 lab=fn1}
C {lab_pin.sym} 820 1040 0 1 {name=l211 lab=vss}
T {weak hold while opaque} 740 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l212 lab=fn1}
C {lab_pin.sym} 1180 1040 0 0 {name=l213 lab=x1}
C {lab_pin.sym} 1220 1070 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 1220 1040 0 1 {name=l215 lab=vss}
T {weak hold while opaque} 1140 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l216 lab=x1}
C {lab_pin.sym} 1580 1040 0 0 {name=l217 lab=pd}
C {lab_pin.sym} 1620 1070 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1620 1040 0 1 {name=l219 lab=vss}
T {PD clears the row, outweighs the weak inverter} 1540 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1040 0 0 {name=M31 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} 1980 1040 0 0 {name=l221 lab=xb1}
C {lab_pin.sym} 2020 1070 0 1 {name=l222 lab=g1}
C {lab_pin.sym} 2020 1040 0 1 {name=l223 lab=vdd}
T {W=3u drives 8 switch gates} 1940 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1040 0 0 {name=M32 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1010 0 1 {name=l224 lab=g1}
C {lab_pin.sym} 2380 1040 0 0 {name=l225 lab=xb1}
C {lab_pin.sym} 2420 1070 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 2420 1040 0 1 {name=l227 lab=vss}
T {W=1.5u drives 8 switch gates} 2340 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1040 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1010 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} 2780 1040 0 0 {name=l229 lab=wake}
C {lab_pin.sym} 2820 1070 0 1 {name=l230 lab=xb1}
C {lab_pin.sym} 2820 1040 0 1 {name=l231 lab=vdd}
T {holds the row off while vsw rises} 2740 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l232 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l233 lab=sel2}
C {lab_pin.sym} 20 1330 0 1 {name=l234 lab=hp2}
C {lab_pin.sym} 20 1300 0 1 {name=l235 lab=vdd}
T {pin on gates only, stack of two drives the driver} -60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l236 lab=hp2}
C {lab_pin.sym} 380 1300 0 0 {name=l237 lab=leb}
C {lab_pin.sym} 420 1330 0 1 {name=l238 lab=xb2}
C {lab_pin.sym} 420 1300 0 1 {name=l239 lab=vdd}
T {stack of two drives the driver} 340 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l240 lab=xb2}
C {lab_pin.sym} 780 1300 0 0 {name=l241 lab=le}
C {lab_pin.sym} 820 1330 0 1 {name=l242 lab=hn2}
C {lab_pin.sym} 820 1300 0 1 {name=l243 lab=vss}
T {stack of two drives the driver} 740 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l244 lab=hn2}
C {lab_pin.sym} 1180 1300 0 0 {name=l245 lab=sel2}
C {lab_pin.sym} 1220 1330 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 1220 1300 0 1 {name=l247 lab=vss}
T {pin on gates only, stack of two drives the driver} 1140 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l248 lab=vdd}
C {lab_pin.sym} 1580 1300 0 0 {name=l249 lab=xb2}
C {lab_pin.sym} 1620 1330 0 1 {name=l250 lab=x2}
C {lab_pin.sym} 1620 1300 0 1 {name=l251 lab=vdd}
T {W=0.5u, x follows xb while the latch is open} 1540 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=l252 lab=x2}
C {lab_pin.sym} 1980 1300 0 0 {name=l253 lab=xb2}
C {lab_pin.sym} 2020 1330 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 2020 1300 0 1 {name=l255 lab=vss}
T {drives the hold gates only} 1940 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l256 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l257 lab=x2}
C {lab_pin.sym} 20 1590 0 1 {name=l258 lab=fp2}
C {lab_pin.sym} 20 1560 0 1 {name=l259 lab=vdd}
T {strong, lifts xb first as vsw rises} -60 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1560 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l260 lab=fp2}
C {lab_pin.sym} 380 1560 0 0 {name=l261 lab=le}
C {lab_pin.sym} 420 1590 0 1 {name=l262 lab=xb2}
C {lab_pin.sym} 420 1560 0 1 {name=l263 lab=vdd}
T {strong, lifts xb first as vsw rises} 340 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1560 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l264 lab=xb2}
C {lab_pin.sym} 780 1560 0 0 {name=l265 lab=leb}
C {lab_pin.sym} 820 1590 0 1 {name=l266 lab=fn2}
C {lab_pin.sym} 820 1560 0 1 {name=l267 lab=vss}
T {weak hold while opaque} 740 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l268 lab=fn2}
C {lab_pin.sym} 1180 1560 0 0 {name=l269 lab=x2}
C {lab_pin.sym} 1220 1590 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 1220 1560 0 1 {name=l271 lab=vss}
T {weak hold while opaque} 1140 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l272 lab=x2}
C {lab_pin.sym} 1580 1560 0 0 {name=l273 lab=pd}
C {lab_pin.sym} 1620 1590 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 1620 1560 0 1 {name=l275 lab=vss}
T {PD clears the row, outweighs the weak inverter} 1540 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1560 0 0 {name=M45 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 1 {name=l276 lab=vdd}
C {lab_pin.sym} 1980 1560 0 0 {name=l277 lab=xb2}
C {lab_pin.sym} 2020 1590 0 1 {name=l278 lab=g2}
C {lab_pin.sym} 2020 1560 0 1 {name=l279 lab=vdd}
T {W=3u drives 8 switch gates} 1940 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1560 0 0 {name=M46 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 1 {name=l280 lab=g2}
C {lab_pin.sym} 2380 1560 0 0 {name=l281 lab=xb2}
C {lab_pin.sym} 2420 1590 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 2420 1560 0 1 {name=l283 lab=vss}
T {W=1.5u drives 8 switch gates} 2340 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1560 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1530 0 1 {name=l284 lab=vdd}
C {lab_pin.sym} 2780 1560 0 0 {name=l285 lab=wake}
C {lab_pin.sym} 2820 1590 0 1 {name=l286 lab=xb2}
C {lab_pin.sym} 2820 1560 0 1 {name=l287 lab=vdd}
T {holds the row off while vsw rises} 2740 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l288 lab=vdd}
C {lab_pin.sym} -20 1820 0 0 {name=l289 lab=sel3}
C {lab_pin.sym} 20 1850 0 1 {name=l290 lab=hp3}
C {lab_pin.sym} 20 1820 0 1 {name=l291 lab=vdd}
T {pin on gates only, stack of two drives the driver} -60 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1820 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1790 0 1 {name=l292 lab=hp3}
C {lab_pin.sym} 380 1820 0 0 {name=l293 lab=leb}
C {lab_pin.sym} 420 1850 0 1 {name=l294 lab=xb3}
C {lab_pin.sym} 420 1820 0 1 {name=l295 lab=vdd}
T {stack of two drives the driver} 340 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1820 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1790 0 1 {name=l296 lab=xb3}
C {lab_pin.sym} 780 1820 0 0 {name=l297 lab=le}
C {lab_pin.sym} 820 1850 0 1 {name=l298 lab=hn3}
C {lab_pin.sym} 820 1820 0 1 {name=l299 lab=vss}
T {stack of two drives the driver} 740 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1820 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 1 {name=l300 lab=hn3}
C {lab_pin.sym} 1180 1820 0 0 {name=l301 lab=sel3}
C {lab_pin.sym} 1220 1850 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 1220 1820 0 1 {name=l303 lab=vss}
T {pin on gates only, stack of two drives the driver} 1140 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1820 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 1 {name=l304 lab=vdd}
C {lab_pin.sym} 1580 1820 0 0 {name=l305 lab=xb3}
C {lab_pin.sym} 1620 1850 0 1 {name=l306 lab=x3}
C {lab_pin.sym} 1620 1820 0 1 {name=l307 lab=vdd}
T {W=0.5u, x follows xb while the latch is open} 1540 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1820 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1790 0 1 {name=l308 lab=x3}
C {lab_pin.sym} 1980 1820 0 0 {name=l309 lab=xb3}
C {lab_pin.sym} 2020 1850 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 2020 1820 0 1 {name=l311 lab=vss}
T {drives the hold gates only} 1940 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l312 lab=vdd}
C {lab_pin.sym} -20 2080 0 0 {name=l313 lab=x3}
C {lab_pin.sym} 20 2110 0 1 {name=l314 lab=fp3}
C {lab_pin.sym} 20 2080 0 1 {name=l315 lab=vdd}
T {strong, lifts xb first as vsw rises} -60 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2080 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2050 0 1 {name=l316 lab=fp3}
C {lab_pin.sym} 380 2080 0 0 {name=l317 lab=le}
C {lab_pin.sym} 420 2110 0 1 {name=l318 lab=xb3}
C {lab_pin.sym} 420 2080 0 1 {name=l319 lab=vdd}
T {strong, lifts xb first as vsw rises} 340 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2080 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2050 0 1 {name=l320 lab=xb3}
C {lab_pin.sym} 780 2080 0 0 {name=l321 lab=leb}
C {lab_pin.sym} 820 2110 0 1 {name=l322 lab=fn3}
C {lab_pin.sym} 820 2080 0 1 {name=l323 lab=vss}
T {weak hold while opaque} 740 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2080 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 1 {name=l324 lab=fn3}
C {lab_pin.sym} 1180 2080 0 0 {name=l325 lab=x3}
C {lab_pin.sym} 1220 2110 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 1220 2080 0 1 {name=l327 lab=vss}
T {weak hold while opaque} 1140 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 1 {name=l328 lab=x3}
C {lab_pin.sym} 1580 2080 0 0 {name=l329 lab=pd}
C {lab_pin.sym} 1620 2110 0 1 {name=l330 lab=vss}
C {lab_pin.sym} 1620 2080 0 1 {name=l331 lab=vss}
T {PD clears the row, outweighs the weak inverter} 1540 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2080 0 0 {name=M59 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2050 0 1 {name=l332 lab=vdd}
C {lab_pin.sym} 1980 2080 0 0 {name=l333 lab=xb3}
C {lab_pin.sym} 2020 2110 0 1 {name=l334 lab=g3}
C {lab_pin.sym} 2020 2080 0 1 {name=l335 lab=vdd}
T {W=3u drives 8 switch gates} 1940 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2080 0 0 {name=M60 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2050 0 1 {name=l336 lab=g3}
C {lab_pin.sym} 2380 2080 0 0 {name=l337 lab=xb3}
C {lab_pin.sym} 2420 2110 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 2420 2080 0 1 {name=l339 lab=vss}
T {W=1.5u drives 8 switch gates} 2340 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2080 0 0 {name=M61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2050 0 1 {name=l340 lab=vdd}
C {lab_pin.sym} 2780 2080 0 0 {name=l341 lab=wake}
C {lab_pin.sym} 2820 2110 0 1 {name=l342 lab=xb3}
C {lab_pin.sym} 2820 2080 0 1 {name=l343 lab=vdd}
T {holds the row off while vsw rises} 2740 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3700 0 0 {name=M62 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3670 0 1 {name=l344 lab=refp0}
C {lab_pin.sym} -20 3700 0 0 {name=l345 lab=pd}
C {lab_pin.sym} 20 3730 0 1 {name=l346 lab=vss}
C {lab_pin.sym} 20 3700 0 1 {name=l347 lab=vss}
T {grounds the line in PD, long for low leakage} -60 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3700 0 0 {name=M63 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3670 0 1 {name=l348 lab=refn0}
C {lab_pin.sym} 380 3700 0 0 {name=l349 lab=pd}
C {lab_pin.sym} 420 3730 0 1 {name=l350 lab=vss}
C {lab_pin.sym} 420 3700 0 1 {name=l351 lab=vss}
T {grounds the line in PD, long for low leakage} 340 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3700 0 0 {name=M64 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3670 0 1 {name=l352 lab=refp1}
C {lab_pin.sym} 780 3700 0 0 {name=l353 lab=pd}
C {lab_pin.sym} 820 3730 0 1 {name=l354 lab=vss}
C {lab_pin.sym} 820 3700 0 1 {name=l355 lab=vss}
T {grounds the line in PD, long for low leakage} 740 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3700 0 0 {name=M65 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3670 0 1 {name=l356 lab=refn1}
C {lab_pin.sym} 1180 3700 0 0 {name=l357 lab=pd}
C {lab_pin.sym} 1220 3730 0 1 {name=l358 lab=vss}
C {lab_pin.sym} 1220 3700 0 1 {name=l359 lab=vss}
T {grounds the line in PD, long for low leakage} 1140 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3700 0 0 {name=M66 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3670 0 1 {name=l360 lab=refp2}
C {lab_pin.sym} 1580 3700 0 0 {name=l361 lab=pd}
C {lab_pin.sym} 1620 3730 0 1 {name=l362 lab=vss}
C {lab_pin.sym} 1620 3700 0 1 {name=l363 lab=vss}
T {grounds the line in PD, long for low leakage} 1540 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3700 0 0 {name=M67 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3670 0 1 {name=l364 lab=refn2}
C {lab_pin.sym} 1980 3700 0 0 {name=l365 lab=pd}
C {lab_pin.sym} 2020 3730 0 1 {name=l366 lab=vss}
C {lab_pin.sym} 2020 3700 0 1 {name=l367 lab=vss}
T {grounds the line in PD, long for low leakage} 1940 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3700 0 0 {name=M68 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3670 0 1 {name=l368 lab=refp3}
C {lab_pin.sym} 2380 3700 0 0 {name=l369 lab=pd}
C {lab_pin.sym} 2420 3730 0 1 {name=l370 lab=vss}
C {lab_pin.sym} 2420 3700 0 1 {name=l371 lab=vss}
T {grounds the line in PD, long for low leakage} 2340 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3700 0 0 {name=M69 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 3670 0 1 {name=l372 lab=refn3}
C {lab_pin.sym} 2780 3700 0 0 {name=l373 lab=pd}
C {lab_pin.sym} 2820 3730 0 1 {name=l374 lab=vss}
C {lab_pin.sym} 2820 3700 0 1 {name=l375 lab=vss}
T {grounds the line in PD, long for low leakage} 2740 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=M70 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l376 lab=refp0}
C {lab_pin.sym} -20 2340 0 0 {name=l377 lab=g0}
C {lab_pin.sym} 20 2370 0 1 {name=l378 lab=tap0}
C {lab_pin.sym} 20 2340 0 1 {name=l379 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} -60 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2340 0 0 {name=M71 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2310 0 1 {name=l380 lab=refn0}
C {lab_pin.sym} 380 2340 0 0 {name=l381 lab=g0}
C {lab_pin.sym} 420 2370 0 1 {name=l382 lab=tap3}
C {lab_pin.sym} 420 2340 0 1 {name=l383 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 340 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2340 0 0 {name=M72 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2310 0 1 {name=l384 lab=refp1}
C {lab_pin.sym} 780 2340 0 0 {name=l385 lab=g0}
C {lab_pin.sym} 820 2370 0 1 {name=l386 lab=tap1}
C {lab_pin.sym} 820 2340 0 1 {name=l387 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 740 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2340 0 0 {name=M73 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 1 {name=l388 lab=refn1}
C {lab_pin.sym} 1180 2340 0 0 {name=l389 lab=g0}
C {lab_pin.sym} 1220 2370 0 1 {name=l390 lab=tap2}
C {lab_pin.sym} 1220 2340 0 1 {name=l391 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1140 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2340 0 0 {name=M74 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2310 0 1 {name=l392 lab=refp2}
C {lab_pin.sym} 1580 2340 0 0 {name=l393 lab=g0}
C {lab_pin.sym} 1620 2370 0 1 {name=l394 lab=tap2}
C {lab_pin.sym} 1620 2340 0 1 {name=l395 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1540 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2340 0 0 {name=M75 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2310 0 1 {name=l396 lab=refn2}
C {lab_pin.sym} 1980 2340 0 0 {name=l397 lab=g0}
C {lab_pin.sym} 2020 2370 0 1 {name=l398 lab=tap1}
C {lab_pin.sym} 2020 2340 0 1 {name=l399 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1940 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2340 0 0 {name=M76 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2310 0 1 {name=l400 lab=refp3}
C {lab_pin.sym} 2380 2340 0 0 {name=l401 lab=g0}
C {lab_pin.sym} 2420 2370 0 1 {name=l402 lab=tap3}
C {lab_pin.sym} 2420 2340 0 1 {name=l403 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 2340 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2340 0 0 {name=M77 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2310 0 1 {name=l404 lab=refn3}
C {lab_pin.sym} 2780 2340 0 0 {name=l405 lab=g0}
C {lab_pin.sym} 2820 2370 0 1 {name=l406 lab=tap0}
C {lab_pin.sym} 2820 2340 0 1 {name=l407 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 2740 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=M78 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l408 lab=refp0}
C {lab_pin.sym} -20 2600 0 0 {name=l409 lab=g1}
C {lab_pin.sym} 20 2630 0 1 {name=l410 lab=tap3}
C {lab_pin.sym} 20 2600 0 1 {name=l411 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} -60 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2600 0 0 {name=M79 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l412 lab=refn0}
C {lab_pin.sym} 380 2600 0 0 {name=l413 lab=g1}
C {lab_pin.sym} 420 2630 0 1 {name=l414 lab=tap0}
C {lab_pin.sym} 420 2600 0 1 {name=l415 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 340 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2600 0 0 {name=M80 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 1 {name=l416 lab=refp1}
C {lab_pin.sym} 780 2600 0 0 {name=l417 lab=g1}
C {lab_pin.sym} 820 2630 0 1 {name=l418 lab=tap0}
C {lab_pin.sym} 820 2600 0 1 {name=l419 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 740 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=M81 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l420 lab=refn1}
C {lab_pin.sym} 1180 2600 0 0 {name=l421 lab=g1}
C {lab_pin.sym} 1220 2630 0 1 {name=l422 lab=tap3}
C {lab_pin.sym} 1220 2600 0 1 {name=l423 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1140 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2600 0 0 {name=M82 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 1 {name=l424 lab=refp2}
C {lab_pin.sym} 1580 2600 0 0 {name=l425 lab=g1}
C {lab_pin.sym} 1620 2630 0 1 {name=l426 lab=tap1}
C {lab_pin.sym} 1620 2600 0 1 {name=l427 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1540 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2600 0 0 {name=M83 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2570 0 1 {name=l428 lab=refn2}
C {lab_pin.sym} 1980 2600 0 0 {name=l429 lab=g1}
C {lab_pin.sym} 2020 2630 0 1 {name=l430 lab=tap2}
C {lab_pin.sym} 2020 2600 0 1 {name=l431 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1940 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2600 0 0 {name=M84 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2570 0 1 {name=l432 lab=refp3}
C {lab_pin.sym} 2380 2600 0 0 {name=l433 lab=g1}
C {lab_pin.sym} 2420 2630 0 1 {name=l434 lab=tap2}
C {lab_pin.sym} 2420 2600 0 1 {name=l435 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 2340 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2600 0 0 {name=M85 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2570 0 1 {name=l436 lab=refn3}
C {lab_pin.sym} 2780 2600 0 0 {name=l437 lab=g1}
C {lab_pin.sym} 2820 2630 0 1 {name=l438 lab=tap1}
C {lab_pin.sym} 2820 2600 0 1 {name=l439 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 2740 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=M86 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l440 lab=refp0}
C {lab_pin.sym} -20 2860 0 0 {name=l441 lab=g2}
C {lab_pin.sym} 20 2890 0 1 {name=l442 lab=tap2}
C {lab_pin.sym} 20 2860 0 1 {name=l443 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} -60 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2860 0 0 {name=M87 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2830 0 1 {name=l444 lab=refn0}
C {lab_pin.sym} 380 2860 0 0 {name=l445 lab=g2}
C {lab_pin.sym} 420 2890 0 1 {name=l446 lab=tap1}
C {lab_pin.sym} 420 2860 0 1 {name=l447 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 340 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2860 0 0 {name=M88 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2830 0 1 {name=l448 lab=refp1}
C {lab_pin.sym} 780 2860 0 0 {name=l449 lab=g2}
C {lab_pin.sym} 820 2890 0 1 {name=l450 lab=tap3}
C {lab_pin.sym} 820 2860 0 1 {name=l451 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 740 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2860 0 0 {name=M89 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2830 0 1 {name=l452 lab=refn1}
C {lab_pin.sym} 1180 2860 0 0 {name=l453 lab=g2}
C {lab_pin.sym} 1220 2890 0 1 {name=l454 lab=tap0}
C {lab_pin.sym} 1220 2860 0 1 {name=l455 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1140 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2860 0 0 {name=M90 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2830 0 1 {name=l456 lab=refp2}
C {lab_pin.sym} 1580 2860 0 0 {name=l457 lab=g2}
C {lab_pin.sym} 1620 2890 0 1 {name=l458 lab=tap0}
C {lab_pin.sym} 1620 2860 0 1 {name=l459 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1540 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2860 0 0 {name=M91 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2830 0 1 {name=l460 lab=refn2}
C {lab_pin.sym} 1980 2860 0 0 {name=l461 lab=g2}
C {lab_pin.sym} 2020 2890 0 1 {name=l462 lab=tap3}
C {lab_pin.sym} 2020 2860 0 1 {name=l463 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1940 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2860 0 0 {name=M92 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2830 0 1 {name=l464 lab=refp3}
C {lab_pin.sym} 2380 2860 0 0 {name=l465 lab=g2}
C {lab_pin.sym} 2420 2890 0 1 {name=l466 lab=tap1}
C {lab_pin.sym} 2420 2860 0 1 {name=l467 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 2340 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2860 0 0 {name=M93 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2830 0 1 {name=l468 lab=refn3}
C {lab_pin.sym} 2780 2860 0 0 {name=l469 lab=g2}
C {lab_pin.sym} 2820 2890 0 1 {name=l470 lab=tap2}
C {lab_pin.sym} 2820 2860 0 1 {name=l471 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 2740 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=M94 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l472 lab=refp0}
C {lab_pin.sym} -20 3120 0 0 {name=l473 lab=g3}
C {lab_pin.sym} 20 3150 0 1 {name=l474 lab=tap1}
C {lab_pin.sym} 20 3120 0 1 {name=l475 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} -60 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3120 0 0 {name=M95 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3090 0 1 {name=l476 lab=refn0}
C {lab_pin.sym} 380 3120 0 0 {name=l477 lab=g3}
C {lab_pin.sym} 420 3150 0 1 {name=l478 lab=tap2}
C {lab_pin.sym} 420 3120 0 1 {name=l479 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 340 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3120 0 0 {name=M96 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3090 0 1 {name=l480 lab=refp1}
C {lab_pin.sym} 780 3120 0 0 {name=l481 lab=g3}
C {lab_pin.sym} 820 3150 0 1 {name=l482 lab=tap2}
C {lab_pin.sym} 820 3120 0 1 {name=l483 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 740 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3120 0 0 {name=M97 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3090 0 1 {name=l484 lab=refn1}
C {lab_pin.sym} 1180 3120 0 0 {name=l485 lab=g3}
C {lab_pin.sym} 1220 3150 0 1 {name=l486 lab=tap1}
C {lab_pin.sym} 1220 3120 0 1 {name=l487 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1140 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3120 0 0 {name=M98 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3090 0 1 {name=l488 lab=refp2}
C {lab_pin.sym} 1580 3120 0 0 {name=l489 lab=g3}
C {lab_pin.sym} 1620 3150 0 1 {name=l490 lab=tap3}
C {lab_pin.sym} 1620 3120 0 1 {name=l491 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1540 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3120 0 0 {name=M99 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3090 0 1 {name=l492 lab=refn2}
C {lab_pin.sym} 1980 3120 0 0 {name=l493 lab=g3}
C {lab_pin.sym} 2020 3150 0 1 {name=l494 lab=tap0}
C {lab_pin.sym} 2020 3120 0 1 {name=l495 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1940 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3120 0 0 {name=M100 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3090 0 1 {name=l496 lab=refp3}
C {lab_pin.sym} 2380 3120 0 0 {name=l497 lab=g3}
C {lab_pin.sym} 2420 3150 0 1 {name=l498 lab=tap0}
C {lab_pin.sym} 2420 3120 0 1 {name=l499 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 2340 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3120 0 0 {name=M101 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 3090 0 1 {name=l500 lab=refn3}
C {lab_pin.sym} 2780 3120 0 0 {name=l501 lab=g3}
C {lab_pin.sym} 2820 3150 0 1 {name=l502 lab=tap3}
C {lab_pin.sym} 2820 3120 0 1 {name=l503 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 2740 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3380 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3350 0 1 {name=l504 lab=refp0}
C {lab_pin.sym} 0 3410 0 1 {name=l505 lab=vss}
T {100 fF holds line against kickback} -60 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 3380 0 0 {name=C2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 3350 0 1 {name=l506 lab=refn0}
C {lab_pin.sym} 400 3410 0 1 {name=l507 lab=vss}
T {100 fF holds line against kickback} 340 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 3380 0 0 {name=C3 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 3350 0 1 {name=l508 lab=refp1}
C {lab_pin.sym} 800 3410 0 1 {name=l509 lab=vss}
T {100 fF holds line against kickback} 740 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3380 0 0 {name=C4 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 3350 0 1 {name=l510 lab=refn1}
C {lab_pin.sym} 1200 3410 0 1 {name=l511 lab=vss}
T {100 fF holds line against kickback} 1140 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3380 0 0 {name=C5 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 3350 0 1 {name=l512 lab=refp2}
C {lab_pin.sym} 1600 3410 0 1 {name=l513 lab=vss}
T {100 fF holds line against kickback} 1540 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 3380 0 0 {name=C6 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 3350 0 1 {name=l514 lab=refn2}
C {lab_pin.sym} 2000 3410 0 1 {name=l515 lab=vss}
T {100 fF holds line against kickback} 1940 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 3380 0 0 {name=C7 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 3350 0 1 {name=l516 lab=refp3}
C {lab_pin.sym} 2400 3410 0 1 {name=l517 lab=vss}
T {100 fF holds line against kickback} 2340 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 3380 0 0 {name=C8 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 3350 0 1 {name=l518 lab=refn3}
C {lab_pin.sym} 2800 3410 0 1 {name=l519 lab=vss}
T {100 fF holds line against kickback} 2740 3440 0 0 0.2 0.2 {}
