v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC unit} 0 -300 0 0 0.6 0.6 {}
C {ipin.sym} 40 -200 0 0 {name=p100 lab=d}
C {ipin.sym} 150 -200 0 0 {name=p101 lab=db}
C {iopin.sym} 260 -200 0 0 {name=p102 lab=outp}
C {iopin.sym} 370 -200 0 0 {name=p103 lab=outn}
C {ipin.sym} 480 -200 0 0 {name=p104 lab=pbias}
C {ipin.sym} 590 -200 0 0 {name=p105 lab=nbias}
C {ipin.sym} 700 -200 0 0 {name=p109 lab=pcas}
C {ipin.sym} 810 -200 0 0 {name=p110 lab=ncas}
C {ipin.sym} 920 -200 0 0 {name=p106 lab=pd}
C {iopin.sym} 1030 -200 0 0 {name=p107 lab=vdd}
C {iopin.sym} 1140 -200 0 0 {name=p108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M1 l=5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l1 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 120 70 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {50 um2 for 0.4 % matching} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 100 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 130 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 340 100 0 0 {name=l6 sig_type=std_logic lab=db}
C {lab_pin.sym} 380 70 0 1 {name=l7 sig_type=std_logic lab=src}
C {lab_pin.sym} 380 100 0 1 {name=l8 sig_type=std_logic lab=src}
T {small for low charge injection, body on source for headroom} 300 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 130 0 1 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 100 0 0 {name=l10 sig_type=std_logic lab=d}
C {lab_pin.sym} 640 70 0 1 {name=l11 sig_type=std_logic lab=src}
C {lab_pin.sym} 640 100 0 1 {name=l12 sig_type=std_logic lab=src}
T {small for low charge injection, body on source for headroom} 560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=M4 l=10u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l13 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 860 100 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 900 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {120 um2 for 0.4 % matching, wide for saturation under the cascode} 820 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 70 0 1 {name=l17 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 100 0 0 {name=l18 sig_type=std_logic lab=d}
C {lab_pin.sym} 1160 130 0 1 {name=l19 sig_type=std_logic lab=snk}
C {lab_pin.sym} 1160 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {small for low charge injection} 1080 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1380 100 0 0 {name=l22 sig_type=std_logic lab=db}
C {lab_pin.sym} 1420 130 0 1 {name=l23 sig_type=std_logic lab=snk}
C {lab_pin.sym} 1420 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {small for low charge injection} 1340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 350 0 1 {name=l25 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 80 320 0 0 {name=l26 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 120 290 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 320 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {L=0.5u for low leakage while off} 40 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=M8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=l29 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 340 320 0 0 {name=l30 sig_type=std_logic lab=pd}
C {lab_pin.sym} 380 350 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 320 0 1 {name=l32 sig_type=std_logic lab=vss}
T {L=0.5u for low leakage while off} 300 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 320 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 350 0 1 {name=l33 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 600 320 0 0 {name=l34 sig_type=std_logic lab=pd}
C {lab_pin.sym} 640 290 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 320 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {minimum inverter, static signal} 560 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 320 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 290 0 1 {name=l37 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 860 320 0 0 {name=l38 sig_type=std_logic lab=pd}
C {lab_pin.sym} 900 350 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 320 0 1 {name=l40 sig_type=std_logic lab=vss}
T {minimum inverter, static signal} 820 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 320 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 290 0 1 {name=l200 sig_type=std_logic lab=snk}
C {lab_pin.sym} 1120 320 0 0 {name=l201 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1160 350 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 320 0 1 {name=l203 sig_type=std_logic lab=vss}
T {minimum size, holds the sink node low while off} 1080 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 540 0 0 {name=M12 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l204 sig_type=std_logic lab=src}
C {lab_pin.sym} 80 540 0 0 {name=l205 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 120 510 0 1 {name=l206 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 120 540 0 1 {name=l207 sig_type=std_logic lab=vdd}
T {cascode, holds M1's drain at its bias leg's level} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 540 0 0 {name=M13 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 510 0 1 {name=l208 sig_type=std_logic lab=snk}
C {lab_pin.sym} 340 540 0 0 {name=l209 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 380 570 0 1 {name=l210 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 380 540 0 1 {name=l211 sig_type=std_logic lab=vss}
T {cascode, holds M4's drain at its bias leg's level} 300 590 0 0 0.2 0.2 {}
