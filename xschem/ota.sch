v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA with CMFB} -400 -760 0 0 0.5 0.5 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -540 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -510 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=pd}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {20 uA at 1.25 uA/um, low Vdsat in every mirror} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.5u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {tail 400 uA, 50 mV margin at ss_cold} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.25u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=tail}
T {L=0.25u lowest Vt, wide for low Vsg} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.25u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=tail}
T {L=0.25u lowest Vt, wide for low Vsg} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.5u w=17.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {7/8 of the load, CMFB drive} 1660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6 l=0.5u w=17.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {7/8 of the load, CMFB drive} 2060 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 20 330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {1/8 of the load, opposite drive trims CM gain} 60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M8 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 sig_type=std_logic lab=d2}
C {lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 420 330 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {1/8 of the load, opposite drive trims CM gain} 460 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M9 l=0.25u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 330 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {output sink, L=0.25u for speed, W for 0.25 V swing at 1.08 V when fast and hot} 860 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M10 l=0.25u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1220 330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {output sink, L=0.25u for speed, W for 0.25 V swing at 1.08 V when fast and hot} 1260 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M11 l=0.5u w=480u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 270 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {output source 600 uA for slew} 1660 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M12 l=0.5u w=480u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2020 270 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 300 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {output source 600 uA for slew} 2060 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l49 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 630 0 0 {name=l50 sig_type=std_logic lab=z1}
T {0.8 pF Miller cap sets GBW} 60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C2 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l51 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 630 0 0 {name=l52 sig_type=std_logic lab=z2}
T {0.8 pF Miller cap sets GBW} 460 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R1 w=2u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l53 sig_type=std_logic lab=z1}
C {lab_pin.sym} 800 630 0 0 {name=l54 sig_type=std_logic lab=d1}
T {680 ohm, zero near GBW for phase} 860 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R2 w=2u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l55 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1200 630 0 0 {name=l56 sig_type=std_logic lab=d2}
T {680 ohm, zero near GBW for phase} 1260 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R3 w=1u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1600 630 0 0 {name=l58 sig_type=std_logic lab=cms}
T {49 kohm, light output load} 1660 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=R4 w=1u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l59 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2000 630 0 0 {name=l60 sig_type=std_logic lab=cms}
T {49 kohm, light output load} 2060 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 930 0 0 {name=l62 sig_type=std_logic lab=cms}
T {150 fF bypass, adds CMFB phase margin} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l63 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 930 0 0 {name=l64 sig_type=std_logic lab=cms}
T {150 fF bypass, adds CMFB phase margin} 460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M13 l=0.5u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l65 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 780 900 0 0 {name=l66 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 870 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 900 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {CMFB tail 160 uA} 860 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M14 l=0.25u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l69 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1180 900 0 0 {name=l70 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1220 870 0 1 {name=l71 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1220 900 0 1 {name=l72 sig_type=std_logic lab=ctail}
T {CMFB pair, wide for low Vsg} 1260 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=M15 l=0.25u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l73 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1580 900 0 0 {name=l74 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1620 870 0 1 {name=l75 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1620 900 0 1 {name=l76 sig_type=std_logic lab=ctail}
T {CMFB pair, wide for low Vsg} 1660 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=M16 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l77 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1980 900 0 0 {name=l78 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2020 930 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l80 sig_type=std_logic lab=vss}
T {80 uA diode, loads are 2.5x} 2060 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M17 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l81 sig_type=std_logic lab=cmd}
C {lab_pin.sym} -20 1200 0 0 {name=l82 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 20 1230 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l84 sig_type=std_logic lab=vss}
T {80 uA diode, loads are 2.5x} 60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l85 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 380 1200 0 0 {name=l86 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 1170 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1200 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {minimum inverter} 460 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l89 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 780 1200 0 0 {name=l90 sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 1230 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l92 sig_type=std_logic lab=vss}
T {minimum inverter} 860 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l93 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1180 1200 0 0 {name=l94 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1220 1170 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {pd clamp, turns off every PMOS mirror} 1260 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l97 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1580 1200 0 0 {name=l98 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 1230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {pd clamp, small to spare node cap} 1660 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l101 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1980 1200 0 0 {name=l102 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2020 1230 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l104 sig_type=std_logic lab=vss}
T {pd clamp, small to spare node cap} 2060 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l105 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -20 1500 0 0 {name=l106 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 1530 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l108 sig_type=std_logic lab=vss}
T {pd clamp, minimum size} 60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l109 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 380 1500 0 0 {name=l110 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 1530 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1500 0 1 {name=l112 sig_type=std_logic lab=vss}
T {pd clamp, minimum size} 460 1550 0 0 0.2 0.2 {}
