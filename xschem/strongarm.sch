v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=refp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=refn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=clk}
C {opin.sym} -400 200 0 0 {name=p6 lab=outp}
C {opin.sym} -400 240 0 0 {name=p7 lab=outn}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=vdd}
T {W=4u drives tail and resets} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l14 lab=clkb}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 420 30 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l17 lab=vss}
T {W=3u fast tail turn-on} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=clkb}
C {lab_pin.sym} 820 -30 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l21 lab=vdd}
T {W=20u for 0.5 ns decision} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M4 l=0.4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l22 lab=xa}
C {lab_pin.sym} -20 260 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l24 lab=tail}
C {lab_pin.sym} 20 260 0 1 {name=l25 lab=vdd}
T {L=0.4u, as the 2 nm length draw sets the offset, W=8u for little kickback} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=M5 l=0.4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l26 lab=xb}
C {lab_pin.sym} 380 260 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 420 230 0 1 {name=l28 lab=tail}
C {lab_pin.sym} 420 260 0 1 {name=l29 lab=vdd}
T {L=0.4u, as the 2 nm length draw sets the offset, W=8u for little kickback} 340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=M6 l=0.4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l30 lab=xa}
C {lab_pin.sym} 780 260 0 0 {name=l31 lab=refn}
C {lab_pin.sym} 820 230 0 1 {name=l32 lab=tail}
C {lab_pin.sym} 820 260 0 1 {name=l33 lab=vdd}
T {matches the signal pair} 740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=M7 l=0.4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l34 lab=xb}
C {lab_pin.sym} 1180 260 0 0 {name=l35 lab=refp}
C {lab_pin.sym} 1220 230 0 1 {name=l36 lab=tail}
C {lab_pin.sym} 1220 260 0 1 {name=l37 lab=vdd}
T {matches the signal pair} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M8 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l38 lab=outn}
C {lab_pin.sym} -20 520 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 20 490 0 1 {name=l40 lab=xa}
C {lab_pin.sym} 20 520 0 1 {name=l41 lab=vdd}
T {W=7u for less offset and faster regeneration} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=M9 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 1 {name=l42 lab=outp}
C {lab_pin.sym} 380 520 0 0 {name=l43 lab=outn}
C {lab_pin.sym} 420 490 0 1 {name=l44 lab=xb}
C {lab_pin.sym} 420 520 0 1 {name=l45 lab=vdd}
T {W=7u for less offset and faster regeneration} 340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=M10 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l46 lab=outn}
C {lab_pin.sym} 780 520 0 0 {name=l47 lab=outp}
C {lab_pin.sym} 820 550 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 820 520 0 1 {name=l49 lab=vss}
T {L=0.2u for matching} 740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=M11 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l50 lab=outp}
C {lab_pin.sym} 1180 520 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 1220 550 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=l53 lab=vss}
T {L=0.2u for matching} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M12 l=0.26u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l54 lab=outn}
C {lab_pin.sym} -20 780 0 0 {name=l55 lab=clkb}
C {lab_pin.sym} 20 810 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l57 lab=vss}
T {L=0.26u, best offset tried} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 780 0 0 {name=M13 l=0.26u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l58 lab=outp}
C {lab_pin.sym} 380 780 0 0 {name=l59 lab=clkb}
C {lab_pin.sym} 420 810 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 420 780 0 1 {name=l61 lab=vss}
T {L=0.26u, best offset tried} 340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=M14 l=0.26u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l62 lab=xa}
C {lab_pin.sym} 780 780 0 0 {name=l63 lab=clkb}
C {lab_pin.sym} 820 810 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 820 780 0 1 {name=l65 lab=vss}
T {L=0.26u, best offset tried} 740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=M15 l=0.26u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l66 lab=xb}
C {lab_pin.sym} 1180 780 0 0 {name=l67 lab=clkb}
C {lab_pin.sym} 1220 810 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1220 780 0 1 {name=l69 lab=vss}
T {L=0.26u, best offset tried} 1140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M16 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l70 lab=clkb}
C {lab_pin.sym} -20 1040 0 0 {name=l71 lab=refp}
C {lab_pin.sym} 20 1010 0 1 {name=l72 lab=clkb}
C {lab_pin.sym} 20 1040 0 1 {name=l73 lab=vdd}
T {W=0.5u cancels the reference pair's common-mode kickback} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1040 0 0 {name=M17 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l74 lab=clkb}
C {lab_pin.sym} 380 1040 0 0 {name=l75 lab=refn}
C {lab_pin.sym} 420 1010 0 1 {name=l76 lab=clkb}
C {lab_pin.sym} 420 1040 0 1 {name=l77 lab=vdd}
T {matches M16} 340 1100 0 0 0.2 0.2 {}
