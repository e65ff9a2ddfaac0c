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
C {iopin.sym} -400 360 0 0 {name=p10 lab=refp0}
C {iopin.sym} -400 400 0 0 {name=p11 lab=refn0}
C {iopin.sym} -400 440 0 0 {name=p12 lab=refp1}
C {iopin.sym} -400 480 0 0 {name=p13 lab=refn1}
C {iopin.sym} -400 520 0 0 {name=p14 lab=refp2}
C {iopin.sym} -400 560 0 0 {name=p15 lab=refn2}
C {iopin.sym} -400 600 0 0 {name=p16 lab=refp3}
C {iopin.sym} -400 640 0 0 {name=p17 lab=refn3}
C {iopin.sym} -400 680 0 0 {name=p18 lab=vdd}
C {iopin.sym} -400 720 0 0 {name=p19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l20 lab=leb}
C {lab_pin.sym} -20 0 0 0 {name=l21 lab=le}
C {lab_pin.sym} 20 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l23 lab=vdd}
T {W=1u drives four gates} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l24 lab=leb}
C {lab_pin.sym} 380 0 0 0 {name=l25 lab=le}
C {lab_pin.sym} 420 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l27 lab=vss}
T {W=0.5u drives four gates} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l28 lab=x0}
C {lab_pin.sym} -20 260 0 0 {name=l29 lab=le}
C {lab_pin.sym} 20 290 0 1 {name=l30 lab=sel0}
C {lab_pin.sym} 20 260 0 1 {name=l31 lab=vss}
T {minimum, light latch} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l32 lab=x0}
C {lab_pin.sym} 380 260 0 0 {name=l33 lab=leb}
C {lab_pin.sym} 420 230 0 1 {name=l34 lab=sel0}
C {lab_pin.sym} 420 260 0 1 {name=l35 lab=vdd}
T {minimum, light latch} 340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l36 lab=xb0}
C {lab_pin.sym} 780 260 0 0 {name=l37 lab=x0}
C {lab_pin.sym} 820 230 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 820 260 0 1 {name=l39 lab=vdd}
T {W=1u drives driver} 740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l40 lab=xb0}
C {lab_pin.sym} 1180 260 0 0 {name=l41 lab=x0}
C {lab_pin.sym} 1220 290 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=l43 lab=vss}
T {W=0.5u drives driver} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l44 lab=hp0}
C {lab_pin.sym} -20 520 0 0 {name=l45 lab=xb0}
C {lab_pin.sym} 20 490 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l47 lab=vdd}
T {weak hold, easy to overwrite} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 1 {name=l48 lab=x0}
C {lab_pin.sym} 380 520 0 0 {name=l49 lab=le}
C {lab_pin.sym} 420 490 0 1 {name=l50 lab=hp0}
C {lab_pin.sym} 420 520 0 1 {name=l51 lab=vdd}
T {weak hold, easy to overwrite} 340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l52 lab=x0}
C {lab_pin.sym} 780 520 0 0 {name=l53 lab=leb}
C {lab_pin.sym} 820 550 0 1 {name=l54 lab=hn0}
C {lab_pin.sym} 820 520 0 1 {name=l55 lab=vss}
T {weak hold, easy to overwrite} 740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l56 lab=hn0}
C {lab_pin.sym} 1180 520 0 0 {name=l57 lab=xb0}
C {lab_pin.sym} 1220 550 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=l59 lab=vss}
T {weak hold, easy to overwrite} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=M11 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 1 {name=l60 lab=g0}
C {lab_pin.sym} 1580 520 0 0 {name=l61 lab=xb0}
C {lab_pin.sym} 1620 490 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1620 520 0 1 {name=l63 lab=vdd}
T {W=3u drives 8 switch gates} 1540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l64 lab=g0}
C {lab_pin.sym} 1980 520 0 0 {name=l65 lab=xb0}
C {lab_pin.sym} 2020 550 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 2020 520 0 1 {name=l67 lab=vss}
T {W=1.5u drives 8 switch gates} 1940 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l68 lab=x1}
C {lab_pin.sym} -20 780 0 0 {name=l69 lab=le}
C {lab_pin.sym} 20 810 0 1 {name=l70 lab=sel1}
C {lab_pin.sym} 20 780 0 1 {name=l71 lab=vss}
T {minimum, light latch} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l72 lab=x1}
C {lab_pin.sym} 380 780 0 0 {name=l73 lab=leb}
C {lab_pin.sym} 420 750 0 1 {name=l74 lab=sel1}
C {lab_pin.sym} 420 780 0 1 {name=l75 lab=vdd}
T {minimum, light latch} 340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 810 0 1 {name=l76 lab=xb1}
C {lab_pin.sym} 780 780 0 0 {name=l77 lab=x1}
C {lab_pin.sym} 820 750 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 820 780 0 1 {name=l79 lab=vdd}
T {W=1u drives driver} 740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l80 lab=xb1}
C {lab_pin.sym} 1180 780 0 0 {name=l81 lab=x1}
C {lab_pin.sym} 1220 810 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1220 780 0 1 {name=l83 lab=vss}
T {W=0.5u drives driver} 1140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l84 lab=hp1}
C {lab_pin.sym} -20 1040 0 0 {name=l85 lab=xb1}
C {lab_pin.sym} 20 1010 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l87 lab=vdd}
T {weak hold, easy to overwrite} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1040 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l88 lab=x1}
C {lab_pin.sym} 380 1040 0 0 {name=l89 lab=le}
C {lab_pin.sym} 420 1010 0 1 {name=l90 lab=hp1}
C {lab_pin.sym} 420 1040 0 1 {name=l91 lab=vdd}
T {weak hold, easy to overwrite} 340 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l92 lab=x1}
C {lab_pin.sym} 780 1040 0 0 {name=l93 lab=leb}
C {lab_pin.sym} 820 1070 0 1 {name=l94 lab=hn1}
C {lab_pin.sym} 820 1040 0 1 {name=l95 lab=vss}
T {weak hold, easy to overwrite} 740 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l96 lab=hn1}
C {lab_pin.sym} 1180 1040 0 0 {name=l97 lab=xb1}
C {lab_pin.sym} 1220 1070 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1220 1040 0 1 {name=l99 lab=vss}
T {weak hold, easy to overwrite} 1140 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=M21 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l100 lab=g1}
C {lab_pin.sym} 1580 1040 0 0 {name=l101 lab=xb1}
C {lab_pin.sym} 1620 1010 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1620 1040 0 1 {name=l103 lab=vdd}
T {W=3u drives 8 switch gates} 1540 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1040 0 0 {name=M22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 1 {name=l104 lab=g1}
C {lab_pin.sym} 1980 1040 0 0 {name=l105 lab=xb1}
C {lab_pin.sym} 2020 1070 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2020 1040 0 1 {name=l107 lab=vss}
T {W=1.5u drives 8 switch gates} 1940 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l108 lab=x2}
C {lab_pin.sym} -20 1300 0 0 {name=l109 lab=le}
C {lab_pin.sym} 20 1330 0 1 {name=l110 lab=sel2}
C {lab_pin.sym} 20 1300 0 1 {name=l111 lab=vss}
T {minimum, light latch} -60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1330 0 1 {name=l112 lab=x2}
C {lab_pin.sym} 380 1300 0 0 {name=l113 lab=leb}
C {lab_pin.sym} 420 1270 0 1 {name=l114 lab=sel2}
C {lab_pin.sym} 420 1300 0 1 {name=l115 lab=vdd}
T {minimum, light latch} 340 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1330 0 1 {name=l116 lab=xb2}
C {lab_pin.sym} 780 1300 0 0 {name=l117 lab=x2}
C {lab_pin.sym} 820 1270 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 820 1300 0 1 {name=l119 lab=vdd}
T {W=1u drives driver} 740 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l120 lab=xb2}
C {lab_pin.sym} 1180 1300 0 0 {name=l121 lab=x2}
C {lab_pin.sym} 1220 1330 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1220 1300 0 1 {name=l123 lab=vss}
T {W=0.5u drives driver} 1140 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l124 lab=hp2}
C {lab_pin.sym} -20 1560 0 0 {name=l125 lab=xb2}
C {lab_pin.sym} 20 1530 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l127 lab=vdd}
T {weak hold, easy to overwrite} -60 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1560 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1590 0 1 {name=l128 lab=x2}
C {lab_pin.sym} 380 1560 0 0 {name=l129 lab=le}
C {lab_pin.sym} 420 1530 0 1 {name=l130 lab=hp2}
C {lab_pin.sym} 420 1560 0 1 {name=l131 lab=vdd}
T {weak hold, easy to overwrite} 340 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1560 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l132 lab=x2}
C {lab_pin.sym} 780 1560 0 0 {name=l133 lab=leb}
C {lab_pin.sym} 820 1590 0 1 {name=l134 lab=hn2}
C {lab_pin.sym} 820 1560 0 1 {name=l135 lab=vss}
T {weak hold, easy to overwrite} 740 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l136 lab=hn2}
C {lab_pin.sym} 1180 1560 0 0 {name=l137 lab=xb2}
C {lab_pin.sym} 1220 1590 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1220 1560 0 1 {name=l139 lab=vss}
T {weak hold, easy to overwrite} 1140 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1560 0 0 {name=M31 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1590 0 1 {name=l140 lab=g2}
C {lab_pin.sym} 1580 1560 0 0 {name=l141 lab=xb2}
C {lab_pin.sym} 1620 1530 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1620 1560 0 1 {name=l143 lab=vdd}
T {W=3u drives 8 switch gates} 1540 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1560 0 0 {name=M32 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 1 {name=l144 lab=g2}
C {lab_pin.sym} 1980 1560 0 0 {name=l145 lab=xb2}
C {lab_pin.sym} 2020 1590 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 2020 1560 0 1 {name=l147 lab=vss}
T {W=1.5u drives 8 switch gates} 1940 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l148 lab=x3}
C {lab_pin.sym} -20 1820 0 0 {name=l149 lab=le}
C {lab_pin.sym} 20 1850 0 1 {name=l150 lab=sel3}
C {lab_pin.sym} 20 1820 0 1 {name=l151 lab=vss}
T {minimum, light latch} -60 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1820 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1850 0 1 {name=l152 lab=x3}
C {lab_pin.sym} 380 1820 0 0 {name=l153 lab=leb}
C {lab_pin.sym} 420 1790 0 1 {name=l154 lab=sel3}
C {lab_pin.sym} 420 1820 0 1 {name=l155 lab=vdd}
T {minimum, light latch} 340 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1820 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1850 0 1 {name=l156 lab=xb3}
C {lab_pin.sym} 780 1820 0 0 {name=l157 lab=x3}
C {lab_pin.sym} 820 1790 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 820 1820 0 1 {name=l159 lab=vdd}
T {W=1u drives driver} 740 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1820 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 1 {name=l160 lab=xb3}
C {lab_pin.sym} 1180 1820 0 0 {name=l161 lab=x3}
C {lab_pin.sym} 1220 1850 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1220 1820 0 1 {name=l163 lab=vss}
T {W=0.5u drives driver} 1140 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l164 lab=hp3}
C {lab_pin.sym} -20 2080 0 0 {name=l165 lab=xb3}
C {lab_pin.sym} 20 2050 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 20 2080 0 1 {name=l167 lab=vdd}
T {weak hold, easy to overwrite} -60 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2080 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2110 0 1 {name=l168 lab=x3}
C {lab_pin.sym} 380 2080 0 0 {name=l169 lab=le}
C {lab_pin.sym} 420 2050 0 1 {name=l170 lab=hp3}
C {lab_pin.sym} 420 2080 0 1 {name=l171 lab=vdd}
T {weak hold, easy to overwrite} 340 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2080 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2050 0 1 {name=l172 lab=x3}
C {lab_pin.sym} 780 2080 0 0 {name=l173 lab=leb}
C {lab_pin.sym} 820 2110 0 1 {name=l174 lab=hn3}
C {lab_pin.sym} 820 2080 0 1 {name=l175 lab=vss}
T {weak hold, easy to overwrite} 740 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2080 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 1 {name=l176 lab=hn3}
C {lab_pin.sym} 1180 2080 0 0 {name=l177 lab=xb3}
C {lab_pin.sym} 1220 2110 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1220 2080 0 1 {name=l179 lab=vss}
T {weak hold, easy to overwrite} 1140 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2080 0 0 {name=M41 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2110 0 1 {name=l180 lab=g3}
C {lab_pin.sym} 1580 2080 0 0 {name=l181 lab=xb3}
C {lab_pin.sym} 1620 2050 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 1620 2080 0 1 {name=l183 lab=vdd}
T {W=3u drives 8 switch gates} 1540 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2080 0 0 {name=M42 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2050 0 1 {name=l184 lab=g3}
C {lab_pin.sym} 1980 2080 0 0 {name=l185 lab=xb3}
C {lab_pin.sym} 2020 2110 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 2020 2080 0 1 {name=l187 lab=vss}
T {W=1.5u drives 8 switch gates} 1940 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=M43 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l188 lab=refp0}
C {lab_pin.sym} -20 2340 0 0 {name=l189 lab=g0}
C {lab_pin.sym} 20 2370 0 1 {name=l190 lab=tap0}
C {lab_pin.sym} 20 2340 0 1 {name=l191 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} -60 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2340 0 0 {name=M44 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2310 0 1 {name=l192 lab=refn0}
C {lab_pin.sym} 380 2340 0 0 {name=l193 lab=g0}
C {lab_pin.sym} 420 2370 0 1 {name=l194 lab=tap3}
C {lab_pin.sym} 420 2340 0 1 {name=l195 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 340 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2340 0 0 {name=M45 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2310 0 1 {name=l196 lab=refp1}
C {lab_pin.sym} 780 2340 0 0 {name=l197 lab=g0}
C {lab_pin.sym} 820 2370 0 1 {name=l198 lab=tap1}
C {lab_pin.sym} 820 2340 0 1 {name=l199 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 740 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2340 0 0 {name=M46 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 1 {name=l200 lab=refn1}
C {lab_pin.sym} 1180 2340 0 0 {name=l201 lab=g0}
C {lab_pin.sym} 1220 2370 0 1 {name=l202 lab=tap2}
C {lab_pin.sym} 1220 2340 0 1 {name=l203 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1140 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2340 0 0 {name=M47 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2310 0 1 {name=l204 lab=refp2}
C {lab_pin.sym} 1580 2340 0 0 {name=l205 lab=g0}
C {lab_pin.sym} 1620 2370 0 1 {name=l206 lab=tap2}
C {lab_pin.sym} 1620 2340 0 1 {name=l207 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1540 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2340 0 0 {name=M48 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2310 0 1 {name=l208 lab=refn2}
C {lab_pin.sym} 1980 2340 0 0 {name=l209 lab=g0}
C {lab_pin.sym} 2020 2370 0 1 {name=l210 lab=tap1}
C {lab_pin.sym} 2020 2340 0 1 {name=l211 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1940 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2340 0 0 {name=M49 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2310 0 1 {name=l212 lab=refp3}
C {lab_pin.sym} 2380 2340 0 0 {name=l213 lab=g0}
C {lab_pin.sym} 2420 2370 0 1 {name=l214 lab=tap3}
C {lab_pin.sym} 2420 2340 0 1 {name=l215 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 2340 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2340 0 0 {name=M50 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2310 0 1 {name=l216 lab=refn3}
C {lab_pin.sym} 2780 2340 0 0 {name=l217 lab=g0}
C {lab_pin.sym} 2820 2370 0 1 {name=l218 lab=tap0}
C {lab_pin.sym} 2820 2340 0 1 {name=l219 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 2740 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=M51 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l220 lab=refp0}
C {lab_pin.sym} -20 2600 0 0 {name=l221 lab=g1}
C {lab_pin.sym} 20 2630 0 1 {name=l222 lab=tap3}
C {lab_pin.sym} 20 2600 0 1 {name=l223 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} -60 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2600 0 0 {name=M52 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l224 lab=refn0}
C {lab_pin.sym} 380 2600 0 0 {name=l225 lab=g1}
C {lab_pin.sym} 420 2630 0 1 {name=l226 lab=tap0}
C {lab_pin.sym} 420 2600 0 1 {name=l227 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 340 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2600 0 0 {name=M53 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 1 {name=l228 lab=refp1}
C {lab_pin.sym} 780 2600 0 0 {name=l229 lab=g1}
C {lab_pin.sym} 820 2630 0 1 {name=l230 lab=tap0}
C {lab_pin.sym} 820 2600 0 1 {name=l231 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 740 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=M54 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l232 lab=refn1}
C {lab_pin.sym} 1180 2600 0 0 {name=l233 lab=g1}
C {lab_pin.sym} 1220 2630 0 1 {name=l234 lab=tap3}
C {lab_pin.sym} 1220 2600 0 1 {name=l235 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1140 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2600 0 0 {name=M55 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 1 {name=l236 lab=refp2}
C {lab_pin.sym} 1580 2600 0 0 {name=l237 lab=g1}
C {lab_pin.sym} 1620 2630 0 1 {name=l238 lab=tap1}
C {lab_pin.sym} 1620 2600 0 1 {name=l239 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1540 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2600 0 0 {name=M56 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2570 0 1 {name=l240 lab=refn2}
C {lab_pin.sym} 1980 2600 0 0 {name=l241 lab=g1}
C {lab_pin.sym} 2020 2630 0 1 {name=l242 lab=tap2}
C {lab_pin.sym} 2020 2600 0 1 {name=l243 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1940 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2600 0 0 {name=M57 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2570 0 1 {name=l244 lab=refp3}
C {lab_pin.sym} 2380 2600 0 0 {name=l245 lab=g1}
C {lab_pin.sym} 2420 2630 0 1 {name=l246 lab=tap2}
C {lab_pin.sym} 2420 2600 0 1 {name=l247 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 2340 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2600 0 0 {name=M58 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2570 0 1 {name=l248 lab=refn3}
C {lab_pin.sym} 2780 2600 0 0 {name=l249 lab=g1}
C {lab_pin.sym} 2820 2630 0 1 {name=l250 lab=tap1}
C {lab_pin.sym} 2820 2600 0 1 {name=l251 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 2740 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=M59 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l252 lab=refp0}
C {lab_pin.sym} -20 2860 0 0 {name=l253 lab=g2}
C {lab_pin.sym} 20 2890 0 1 {name=l254 lab=tap2}
C {lab_pin.sym} 20 2860 0 1 {name=l255 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} -60 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2860 0 0 {name=M60 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2830 0 1 {name=l256 lab=refn0}
C {lab_pin.sym} 380 2860 0 0 {name=l257 lab=g2}
C {lab_pin.sym} 420 2890 0 1 {name=l258 lab=tap1}
C {lab_pin.sym} 420 2860 0 1 {name=l259 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 340 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2860 0 0 {name=M61 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2830 0 1 {name=l260 lab=refp1}
C {lab_pin.sym} 780 2860 0 0 {name=l261 lab=g2}
C {lab_pin.sym} 820 2890 0 1 {name=l262 lab=tap3}
C {lab_pin.sym} 820 2860 0 1 {name=l263 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 740 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2860 0 0 {name=M62 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2830 0 1 {name=l264 lab=refn1}
C {lab_pin.sym} 1180 2860 0 0 {name=l265 lab=g2}
C {lab_pin.sym} 1220 2890 0 1 {name=l266 lab=tap0}
C {lab_pin.sym} 1220 2860 0 1 {name=l267 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1140 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2860 0 0 {name=M63 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2830 0 1 {name=l268 lab=refp2}
C {lab_pin.sym} 1580 2860 0 0 {name=l269 lab=g2}
C {lab_pin.sym} 1620 2890 0 1 {name=l270 lab=tap0}
C {lab_pin.sym} 1620 2860 0 1 {name=l271 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1540 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2860 0 0 {name=M64 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2830 0 1 {name=l272 lab=refn2}
C {lab_pin.sym} 1980 2860 0 0 {name=l273 lab=g2}
C {lab_pin.sym} 2020 2890 0 1 {name=l274 lab=tap3}
C {lab_pin.sym} 2020 2860 0 1 {name=l275 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1940 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2860 0 0 {name=M65 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2830 0 1 {name=l276 lab=refp3}
C {lab_pin.sym} 2380 2860 0 0 {name=l277 lab=g2}
C {lab_pin.sym} 2420 2890 0 1 {name=l278 lab=tap1}
C {lab_pin.sym} 2420 2860 0 1 {name=l279 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 2340 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2860 0 0 {name=M66 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2830 0 1 {name=l280 lab=refn3}
C {lab_pin.sym} 2780 2860 0 0 {name=l281 lab=g2}
C {lab_pin.sym} 2820 2890 0 1 {name=l282 lab=tap2}
C {lab_pin.sym} 2820 2860 0 1 {name=l283 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 2740 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=M67 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l284 lab=refp0}
C {lab_pin.sym} -20 3120 0 0 {name=l285 lab=g3}
C {lab_pin.sym} 20 3150 0 1 {name=l286 lab=tap1}
C {lab_pin.sym} 20 3120 0 1 {name=l287 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} -60 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3120 0 0 {name=M68 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3090 0 1 {name=l288 lab=refn0}
C {lab_pin.sym} 380 3120 0 0 {name=l289 lab=g3}
C {lab_pin.sym} 420 3150 0 1 {name=l290 lab=tap2}
C {lab_pin.sym} 420 3120 0 1 {name=l291 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 340 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3120 0 0 {name=M69 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3090 0 1 {name=l292 lab=refp1}
C {lab_pin.sym} 780 3120 0 0 {name=l293 lab=g3}
C {lab_pin.sym} 820 3150 0 1 {name=l294 lab=tap2}
C {lab_pin.sym} 820 3120 0 1 {name=l295 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 740 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3120 0 0 {name=M70 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3090 0 1 {name=l296 lab=refn1}
C {lab_pin.sym} 1180 3120 0 0 {name=l297 lab=g3}
C {lab_pin.sym} 1220 3150 0 1 {name=l298 lab=tap1}
C {lab_pin.sym} 1220 3120 0 1 {name=l299 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1140 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3120 0 0 {name=M71 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3090 0 1 {name=l300 lab=refp2}
C {lab_pin.sym} 1580 3120 0 0 {name=l301 lab=g3}
C {lab_pin.sym} 1620 3150 0 1 {name=l302 lab=tap3}
C {lab_pin.sym} 1620 3120 0 1 {name=l303 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1540 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3120 0 0 {name=M72 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3090 0 1 {name=l304 lab=refn2}
C {lab_pin.sym} 1980 3120 0 0 {name=l305 lab=g3}
C {lab_pin.sym} 2020 3150 0 1 {name=l306 lab=tap0}
C {lab_pin.sym} 2020 3120 0 1 {name=l307 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 1940 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3120 0 0 {name=M73 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3090 0 1 {name=l308 lab=refp3}
C {lab_pin.sym} 2380 3120 0 0 {name=l309 lab=g3}
C {lab_pin.sym} 2420 3150 0 1 {name=l310 lab=tap0}
C {lab_pin.sym} 2420 3120 0 1 {name=l311 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 2340 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3120 0 0 {name=M74 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 3090 0 1 {name=l312 lab=refn3}
C {lab_pin.sym} 2780 3120 0 0 {name=l313 lab=g3}
C {lab_pin.sym} 2820 3150 0 1 {name=l314 lab=tap3}
C {lab_pin.sym} 2820 3120 0 1 {name=l315 lab=vss}
T {L=0.5u low Vt, Ron 2.6k worst} 2740 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3380 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3350 0 1 {name=l316 lab=refp0}
C {lab_pin.sym} 0 3410 0 1 {name=l317 lab=vss}
T {100 fF holds line against kickback} -60 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 3380 0 0 {name=C2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 3350 0 1 {name=l318 lab=refn0}
C {lab_pin.sym} 400 3410 0 1 {name=l319 lab=vss}
T {100 fF holds line against kickback} 340 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 3380 0 0 {name=C3 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 3350 0 1 {name=l320 lab=refp1}
C {lab_pin.sym} 800 3410 0 1 {name=l321 lab=vss}
T {100 fF holds line against kickback} 740 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3380 0 0 {name=C4 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 3350 0 1 {name=l322 lab=refn1}
C {lab_pin.sym} 1200 3410 0 1 {name=l323 lab=vss}
T {100 fF holds line against kickback} 1140 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3380 0 0 {name=C5 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 3350 0 1 {name=l324 lab=refp2}
C {lab_pin.sym} 1600 3410 0 1 {name=l325 lab=vss}
T {100 fF holds line against kickback} 1540 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 3380 0 0 {name=C6 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 3350 0 1 {name=l326 lab=refn2}
C {lab_pin.sym} 2000 3410 0 1 {name=l327 lab=vss}
T {100 fF holds line against kickback} 1940 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 3380 0 0 {name=C7 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 3350 0 1 {name=l328 lab=refp3}
C {lab_pin.sym} 2400 3410 0 1 {name=l329 lab=vss}
T {100 fF holds line against kickback} 2340 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 3380 0 0 {name=C8 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 3350 0 1 {name=l330 lab=refn3}
C {lab_pin.sym} 2800 3410 0 1 {name=l331 lab=vss}
T {100 fF holds line against kickback} 2740 3440 0 0 0.2 0.2 {}
