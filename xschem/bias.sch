v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} 0 -300 0 0 0.6 0.6 {}
C {ipin.sym} 40 -200 0 0 {name=p100 lab=vref}
C {ipin.sym} 150 -200 0 0 {name=p101 lab=pd}
C {iopin.sym} 260 -200 0 0 {name=p102 lab=ib1}
C {iopin.sym} 370 -200 0 0 {name=p103 lab=ib2}
C {iopin.sym} 480 -200 0 0 {name=p104 lab=ilad}
C {iopin.sym} 590 -200 0 0 {name=p105 lab=pbias}
C {iopin.sym} 700 -200 0 0 {name=p106 lab=nbias}
C {iopin.sym} 810 -200 0 0 {name=p110 lab=pcas}
C {iopin.sym} 920 -200 0 0 {name=p111 lab=ncas}
C {opin.sym} 1030 -200 0 0 {name=p107 lab=vcm1}
C {iopin.sym} 1140 -200 0 0 {name=p108 lab=vdd}
C {iopin.sym} 1250 -200 0 0 {name=p109 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l1 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 120 70 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {static signal, minimum size} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l5 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 340 100 0 0 {name=l6 sig_type=std_logic lab=pd}
C {lab_pin.sym} 380 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {static signal, minimum size} 300 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=M3 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 130 0 1 {name=l9 sig_type=std_logic lab=g}
C {lab_pin.sym} 600 100 0 0 {name=l10 sig_type=std_logic lab=g}
C {lab_pin.sym} 640 70 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {L=1u, moderate overdrive, unit of the g mirrors} 560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=M4 l=2u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l13 sig_type=std_logic lab=g}
C {lab_pin.sym} 860 100 0 0 {name=l14 sig_type=std_logic lab=ao}
C {lab_pin.sym} 900 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {length and current density of the amplifier load, so its gate sits at the load diode and the amplifier has no offset} 820 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 100 0 0 {name=M5 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 130 0 1 {name=l17 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1120 100 0 0 {name=l18 sig_type=std_logic lab=g}
C {lab_pin.sym} 1160 70 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {same as M3, feeds R_ref through the cascode M50} 1080 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 320 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 350 0 1 {name=l27 sig_type=std_logic lab=t}
C {lab_pin.sym} 600 320 0 0 {name=l28 sig_type=std_logic lab=g}
C {lab_pin.sym} 640 290 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 320 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {quarter of M3, 2.5 uA tail} 560 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 320 0 0 {name=M33 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 350 0 1 {name=l31 sig_type=std_logic lab=t}
C {lab_pin.sym} 860 320 0 0 {name=l32 sig_type=std_logic lab=pd}
C {lab_pin.sym} 900 290 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 320 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {tail floor of about 1 uA while the loop starts} 820 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 320 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 350 0 1 {name=l35 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1120 320 0 0 {name=l36 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1160 290 0 1 {name=l37 sig_type=std_logic lab=t}
C {lab_pin.sym} 1160 320 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {long pair for low offset at 0.30 V input} 1080 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 350 0 1 {name=l39 sig_type=std_logic lab=ao}
C {lab_pin.sym} 1380 320 0 0 {name=l40 sig_type=std_logic lab=x}
C {lab_pin.sym} 1420 290 0 1 {name=l41 sig_type=std_logic lab=t}
C {lab_pin.sym} 1420 320 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {long pair for low offset at 0.30 V input} 1340 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 540 0 0 {name=M9 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l43 sig_type=std_logic lab=a1}
C {lab_pin.sym} 80 540 0 0 {name=l44 sig_type=std_logic lab=a1}
C {lab_pin.sym} 120 570 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 540 0 1 {name=l46 sig_type=std_logic lab=vss}
T {long load for gain} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 540 0 0 {name=M10 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 510 0 1 {name=l47 sig_type=std_logic lab=ao}
C {lab_pin.sym} 340 540 0 0 {name=l48 sig_type=std_logic lab=a1}
C {lab_pin.sym} 380 570 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 540 0 1 {name=l50 sig_type=std_logic lab=vss}
T {long load for gain} 300 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 540 0 0 {name=C1 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l51 sig_type=std_logic lab=ao}
C {lab_pin.sym} 620 570 0 0 {name=l52 sig_type=std_logic lab=vss}
T {dominant pole for 45 degrees or more} 560 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 540 0 0 {name=M11 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l53 sig_type=std_logic lab=sb}
C {lab_pin.sym} 860 540 0 0 {name=l54 sig_type=std_logic lab=g}
C {lab_pin.sym} 900 510 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 540 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {1.75 times the current of M3 at half its gate area, outruns the pull-down at a quarter of the final current or less} 820 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 540 0 0 {name=M12 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 510 0 1 {name=l57 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1120 540 0 0 {name=l58 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1160 570 0 1 {name=l59 sig_type=std_logic lab=sw}
C {lab_pin.sym} 1160 540 0 1 {name=l60 sig_type=std_logic lab=vss}
T {weak pull-down, three in series, 1.5 to 4.6 uA over the corners} 1080 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 540 0 0 {name=M13 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 510 0 1 {name=l61 sig_type=std_logic lab=sw}
C {lab_pin.sym} 1380 540 0 0 {name=l62 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1420 570 0 1 {name=l63 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 1420 540 0 1 {name=l64 sig_type=std_logic lab=vss}
T {weak pull-down, three in series, 1.5 to 4.6 uA over the corners} 1340 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 760 0 0 {name=M28 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 790 0 1 {name=l65 sig_type=std_logic lab=ao}
C {lab_pin.sym} 80 760 0 0 {name=l66 sig_type=std_logic lab=sd}
C {lab_pin.sym} 120 730 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 760 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {charges the compensation cap until g carries current, gate at VDD after} 40 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 760 0 0 {name=M14 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 790 0 1 {name=l69 sig_type=std_logic lab=x14}
C {lab_pin.sym} 340 760 0 0 {name=l70 sig_type=std_logic lab=g}
C {lab_pin.sym} 380 730 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 760 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {twice M5, so nbias charges fast after PD release} 300 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 760 0 0 {name=M15 l=10u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 730 0 1 {name=l73 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 600 760 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 640 790 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 760 0 1 {name=l76 sig_type=std_logic lab=vss}
T {twice the DAC unit sink, for M14} 560 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 760 0 0 {name=M16 l=10u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 730 0 1 {name=l77 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 860 760 0 0 {name=l78 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 900 790 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 760 0 1 {name=l80 sig_type=std_logic lab=vss}
T {copy of the DAC unit sink} 820 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 760 0 0 {name=M17 l=5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 790 0 1 {name=l81 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 1120 760 0 0 {name=l82 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1160 730 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 760 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {copy of the DAC unit source} 1080 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 760 0 0 {name=M18 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 790 0 1 {name=l85 sig_type=std_logic lab=nib}
C {lab_pin.sym} 1380 760 0 0 {name=l86 sig_type=std_logic lab=g}
C {lab_pin.sym} 1420 730 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 760 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {same as M3} 1340 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 980 0 0 {name=M19 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 950 0 1 {name=l89 sig_type=std_logic lab=nib}
C {lab_pin.sym} 80 980 0 0 {name=l90 sig_type=std_logic lab=nib}
C {lab_pin.sym} 120 1010 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 980 0 1 {name=l92 sig_type=std_logic lab=vss}
T {L=2u, strong inversion against drain voltage} 40 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 980 0 0 {name=M20 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 950 0 1 {name=l93 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 340 980 0 0 {name=l94 sig_type=std_logic lab=nib}
C {lab_pin.sym} 380 1010 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 980 0 1 {name=l96 sig_type=std_logic lab=vss}
T {twice M19 for 20 uA} 300 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 980 0 0 {name=M21 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 950 0 1 {name=l97 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 600 980 0 0 {name=l98 sig_type=std_logic lab=nib}
C {lab_pin.sym} 640 1010 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 980 0 1 {name=l100 sig_type=std_logic lab=vss}
T {twice M19 for 20 uA} 560 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 980 0 0 {name=M22 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 950 0 1 {name=l101 sig_type=std_logic lab=lp}
C {lab_pin.sym} 860 980 0 0 {name=l102 sig_type=std_logic lab=nib}
C {lab_pin.sym} 900 1010 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 980 0 1 {name=l104 sig_type=std_logic lab=vss}
T {twice M19 for 20 uA} 820 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 980 0 0 {name=M23 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1010 0 1 {name=l105 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1120 980 0 0 {name=l106 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1160 950 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 980 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {L=2u, strong inversion against drain voltage} 1080 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 980 0 0 {name=M24 l=2u w=160u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1010 0 1 {name=l109 sig_type=std_logic lab=ilad}
C {lab_pin.sym} 1380 980 0 0 {name=l110 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1420 950 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 980 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {ten times M23 for 200 uA} 1340 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1200 0 0 {name=M25 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1230 0 1 {name=l113 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 80 1200 0 0 {name=l114 sig_type=std_logic lab=g}
C {lab_pin.sym} 120 1170 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1200 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {same as M3} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 360 1200 0 0 {name=R4 w=1e-6 l=1429e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1170 0 0 {name=l117 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 360 1230 0 0 {name=l118 sig_type=std_logic lab=v1}
T {10 kohm unit, four make 4/3 R_ref} 300 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 1200 0 0 {name=R5 w=1e-6 l=1429e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1170 0 0 {name=l119 sig_type=std_logic lab=v1}
C {lab_pin.sym} 620 1230 0 0 {name=l120 sig_type=std_logic lab=v2}
T {10 kohm unit, four make 4/3 R_ref} 560 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 880 1200 0 0 {name=R6 w=1e-6 l=1429e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 1170 0 0 {name=l121 sig_type=std_logic lab=v2}
C {lab_pin.sym} 880 1230 0 0 {name=l122 sig_type=std_logic lab=v3}
T {10 kohm unit, four make 4/3 R_ref} 820 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1140 1200 0 0 {name=R7 w=1e-6 l=1429e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 1170 0 0 {name=l123 sig_type=std_logic lab=v3}
C {lab_pin.sym} 1140 1230 0 0 {name=l124 sig_type=std_logic lab=vss}
T {10 kohm unit, four make 4/3 R_ref} 1080 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=M26 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 1 {name=l125 sig_type=std_logic lab=g}
C {lab_pin.sym} 1380 1200 0 0 {name=l126 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1420 1170 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1200 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {L=0.5u for low leakage while off} 1340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1420 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1390 0 1 {name=l129 sig_type=std_logic lab=ao}
C {lab_pin.sym} 80 1420 0 0 {name=l130 sig_type=std_logic lab=pd}
C {lab_pin.sym} 120 1450 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1420 0 1 {name=l132 sig_type=std_logic lab=vss}
T {L=0.5u for low leakage while off} 40 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1420 0 0 {name=M34 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1450 0 1 {name=l133 sig_type=std_logic lab=sb}
C {lab_pin.sym} 340 1420 0 0 {name=l134 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 380 1390 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1420 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {L=0.5u for low leakage while off} 300 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1420 0 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1390 0 1 {name=l137 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 600 1420 0 0 {name=l138 sig_type=std_logic lab=pd}
C {lab_pin.sym} 640 1450 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1420 0 1 {name=l140 sig_type=std_logic lab=vss}
T {L=0.5u for low leakage while off} 560 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1420 0 0 {name=M30 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1450 0 1 {name=l141 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 860 1420 0 0 {name=l142 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 900 1390 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1420 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {L=0.5u for low leakage while off} 820 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1420 0 0 {name=M31 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1390 0 1 {name=l145 sig_type=std_logic lab=nib}
C {lab_pin.sym} 1120 1420 0 0 {name=l146 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1160 1450 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1420 0 1 {name=l148 sig_type=std_logic lab=vss}
T {L=0.5u for low leakage while off} 1080 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1420 0 0 {name=M32 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1450 0 1 {name=l149 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1380 1420 0 0 {name=l150 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1420 1390 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1420 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {L=0.5u for low leakage while off} 1340 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 100 1640 0 0 {name=RR1 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1610 0 0 {name=l1000 sig_type=std_logic lab=x}
C {lab_pin.sym} 100 1670 0 0 {name=l1001 sig_type=std_logic lab=r1}
T {R_ref unit 1 of 28 in series, same unit as the 7 of R_in} 40 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 360 1640 0 0 {name=RR2 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1610 0 0 {name=l1002 sig_type=std_logic lab=r1}
C {lab_pin.sym} 360 1670 0 0 {name=l1003 sig_type=std_logic lab=r2}
T {R_ref unit 2 of 28 in series, same unit as the 7 of R_in} 300 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 1640 0 0 {name=RR3 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1610 0 0 {name=l1004 sig_type=std_logic lab=r2}
C {lab_pin.sym} 620 1670 0 0 {name=l1005 sig_type=std_logic lab=r3}
T {R_ref unit 3 of 28 in series, same unit as the 7 of R_in} 560 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 880 1640 0 0 {name=RR4 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 1610 0 0 {name=l1006 sig_type=std_logic lab=r3}
C {lab_pin.sym} 880 1670 0 0 {name=l1007 sig_type=std_logic lab=r4}
T {R_ref unit 4 of 28 in series, same unit as the 7 of R_in} 820 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1140 1640 0 0 {name=RR5 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 1610 0 0 {name=l1008 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1140 1670 0 0 {name=l1009 sig_type=std_logic lab=r5}
T {R_ref unit 5 of 28 in series, same unit as the 7 of R_in} 1080 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 1640 0 0 {name=RR6 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1610 0 0 {name=l1010 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1400 1670 0 0 {name=l1011 sig_type=std_logic lab=r6}
T {R_ref unit 6 of 28 in series, same unit as the 7 of R_in} 1340 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 100 1860 0 0 {name=RR7 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1830 0 0 {name=l1012 sig_type=std_logic lab=r6}
C {lab_pin.sym} 100 1890 0 0 {name=l1013 sig_type=std_logic lab=r7}
T {R_ref unit 7 of 28 in series, same unit as the 7 of R_in} 40 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 360 1860 0 0 {name=RR8 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1830 0 0 {name=l1014 sig_type=std_logic lab=r7}
C {lab_pin.sym} 360 1890 0 0 {name=l1015 sig_type=std_logic lab=r8}
T {R_ref unit 8 of 28 in series, same unit as the 7 of R_in} 300 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 1860 0 0 {name=RR9 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1830 0 0 {name=l1016 sig_type=std_logic lab=r8}
C {lab_pin.sym} 620 1890 0 0 {name=l1017 sig_type=std_logic lab=r9}
T {R_ref unit 9 of 28 in series, same unit as the 7 of R_in} 560 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 880 1860 0 0 {name=RR10 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 1830 0 0 {name=l1018 sig_type=std_logic lab=r9}
C {lab_pin.sym} 880 1890 0 0 {name=l1019 sig_type=std_logic lab=r10}
T {R_ref unit 10 of 28 in series, same unit as the 7 of R_in} 820 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1140 1860 0 0 {name=RR11 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 1830 0 0 {name=l1020 sig_type=std_logic lab=r10}
C {lab_pin.sym} 1140 1890 0 0 {name=l1021 sig_type=std_logic lab=r11}
T {R_ref unit 11 of 28 in series, same unit as the 7 of R_in} 1080 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 1860 0 0 {name=RR12 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1830 0 0 {name=l1022 sig_type=std_logic lab=r11}
C {lab_pin.sym} 1400 1890 0 0 {name=l1023 sig_type=std_logic lab=r12}
T {R_ref unit 12 of 28 in series, same unit as the 7 of R_in} 1340 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 100 2080 0 0 {name=RR13 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2050 0 0 {name=l1024 sig_type=std_logic lab=r12}
C {lab_pin.sym} 100 2110 0 0 {name=l1025 sig_type=std_logic lab=r13}
T {R_ref unit 13 of 28 in series, same unit as the 7 of R_in} 40 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 360 2080 0 0 {name=RR14 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2050 0 0 {name=l1026 sig_type=std_logic lab=r13}
C {lab_pin.sym} 360 2110 0 0 {name=l1027 sig_type=std_logic lab=r14}
T {R_ref unit 14 of 28 in series, same unit as the 7 of R_in} 300 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 2080 0 0 {name=RR15 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2050 0 0 {name=l1028 sig_type=std_logic lab=r14}
C {lab_pin.sym} 620 2110 0 0 {name=l1029 sig_type=std_logic lab=r15}
T {R_ref unit 15 of 28 in series, same unit as the 7 of R_in} 560 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 880 2080 0 0 {name=RR16 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 2050 0 0 {name=l1030 sig_type=std_logic lab=r15}
C {lab_pin.sym} 880 2110 0 0 {name=l1031 sig_type=std_logic lab=r16}
T {R_ref unit 16 of 28 in series, same unit as the 7 of R_in} 820 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1140 2080 0 0 {name=RR17 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2050 0 0 {name=l1032 sig_type=std_logic lab=r16}
C {lab_pin.sym} 1140 2110 0 0 {name=l1033 sig_type=std_logic lab=r17}
T {R_ref unit 17 of 28 in series, same unit as the 7 of R_in} 1080 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 2080 0 0 {name=RR18 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2050 0 0 {name=l1034 sig_type=std_logic lab=r17}
C {lab_pin.sym} 1400 2110 0 0 {name=l1035 sig_type=std_logic lab=r18}
T {R_ref unit 18 of 28 in series, same unit as the 7 of R_in} 1340 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 100 2300 0 0 {name=RR19 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2270 0 0 {name=l1036 sig_type=std_logic lab=r18}
C {lab_pin.sym} 100 2330 0 0 {name=l1037 sig_type=std_logic lab=r19}
T {R_ref unit 19 of 28 in series, same unit as the 7 of R_in} 40 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 360 2300 0 0 {name=RR20 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2270 0 0 {name=l1038 sig_type=std_logic lab=r19}
C {lab_pin.sym} 360 2330 0 0 {name=l1039 sig_type=std_logic lab=r20}
T {R_ref unit 20 of 28 in series, same unit as the 7 of R_in} 300 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 2300 0 0 {name=RR21 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2270 0 0 {name=l1040 sig_type=std_logic lab=r20}
C {lab_pin.sym} 620 2330 0 0 {name=l1041 sig_type=std_logic lab=r21}
T {R_ref unit 21 of 28 in series, same unit as the 7 of R_in} 560 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 880 2300 0 0 {name=RR22 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 2270 0 0 {name=l1042 sig_type=std_logic lab=r21}
C {lab_pin.sym} 880 2330 0 0 {name=l1043 sig_type=std_logic lab=r22}
T {R_ref unit 22 of 28 in series, same unit as the 7 of R_in} 820 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1140 2300 0 0 {name=RR23 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2270 0 0 {name=l1044 sig_type=std_logic lab=r22}
C {lab_pin.sym} 1140 2330 0 0 {name=l1045 sig_type=std_logic lab=r23}
T {R_ref unit 23 of 28 in series, same unit as the 7 of R_in} 1080 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 2300 0 0 {name=RR24 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2270 0 0 {name=l1046 sig_type=std_logic lab=r23}
C {lab_pin.sym} 1400 2330 0 0 {name=l1047 sig_type=std_logic lab=r24}
T {R_ref unit 24 of 28 in series, same unit as the 7 of R_in} 1340 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 100 2520 0 0 {name=RR25 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2490 0 0 {name=l1048 sig_type=std_logic lab=r24}
C {lab_pin.sym} 100 2550 0 0 {name=l1049 sig_type=std_logic lab=r25}
T {R_ref unit 25 of 28 in series, same unit as the 7 of R_in} 40 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 360 2520 0 0 {name=RR26 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2490 0 0 {name=l1050 sig_type=std_logic lab=r25}
C {lab_pin.sym} 360 2550 0 0 {name=l1051 sig_type=std_logic lab=r26}
T {R_ref unit 26 of 28 in series, same unit as the 7 of R_in} 300 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 2520 0 0 {name=RR27 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2490 0 0 {name=l1052 sig_type=std_logic lab=r26}
C {lab_pin.sym} 620 2550 0 0 {name=l1053 sig_type=std_logic lab=r27}
T {R_ref unit 27 of 28 in series, same unit as the 7 of R_in} 560 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 880 2520 0 0 {name=RR28 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 2490 0 0 {name=l1054 sig_type=std_logic lab=r27}
C {lab_pin.sym} 880 2550 0 0 {name=l1055 sig_type=std_logic lab=r28}
T {R_ref unit 28 of 28 in series, same unit as the 7 of R_in} 820 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1140 2520 0 0 {name=RP11 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2490 0 0 {name=l1056 sig_type=std_logic lab=r28}
C {lab_pin.sym} 1140 2550 0 0 {name=l1057 sig_type=std_logic lab=p11}
T {string 1 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 1080 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 2520 0 0 {name=RP12 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2490 0 0 {name=l1058 sig_type=std_logic lab=p11}
C {lab_pin.sym} 1400 2550 0 0 {name=l1059 sig_type=std_logic lab=p12}
T {string 1 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 1340 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 100 2740 0 0 {name=RP13 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2710 0 0 {name=l1060 sig_type=std_logic lab=p12}
C {lab_pin.sym} 100 2770 0 0 {name=l1061 sig_type=std_logic lab=p13}
T {string 1 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 40 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 360 2740 0 0 {name=RP14 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2710 0 0 {name=l1062 sig_type=std_logic lab=p13}
C {lab_pin.sym} 360 2770 0 0 {name=l1063 sig_type=std_logic lab=vss}
T {string 1 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 300 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 2740 0 0 {name=RP21 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2710 0 0 {name=l1064 sig_type=std_logic lab=r28}
C {lab_pin.sym} 620 2770 0 0 {name=l1065 sig_type=std_logic lab=p21}
T {string 2 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 560 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 880 2740 0 0 {name=RP22 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 2710 0 0 {name=l1066 sig_type=std_logic lab=p21}
C {lab_pin.sym} 880 2770 0 0 {name=l1067 sig_type=std_logic lab=p22}
T {string 2 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 820 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1140 2740 0 0 {name=RP23 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2710 0 0 {name=l1068 sig_type=std_logic lab=p22}
C {lab_pin.sym} 1140 2770 0 0 {name=l1069 sig_type=std_logic lab=p23}
T {string 2 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 1080 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 2740 0 0 {name=RP24 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2710 0 0 {name=l1070 sig_type=std_logic lab=p23}
C {lab_pin.sym} 1400 2770 0 0 {name=l1071 sig_type=std_logic lab=vss}
T {string 2 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 1340 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 100 2960 0 0 {name=RP31 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2930 0 0 {name=l1072 sig_type=std_logic lab=r28}
C {lab_pin.sym} 100 2990 0 0 {name=l1073 sig_type=std_logic lab=p31}
T {string 3 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 40 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 360 2960 0 0 {name=RP32 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2930 0 0 {name=l1074 sig_type=std_logic lab=p31}
C {lab_pin.sym} 360 2990 0 0 {name=l1075 sig_type=std_logic lab=p32}
T {string 3 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 300 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 2960 0 0 {name=RP33 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2930 0 0 {name=l1076 sig_type=std_logic lab=p32}
C {lab_pin.sym} 620 2990 0 0 {name=l1077 sig_type=std_logic lab=p33}
T {string 3 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 560 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 880 2960 0 0 {name=RP34 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 2930 0 0 {name=l1078 sig_type=std_logic lab=p33}
C {lab_pin.sym} 880 2990 0 0 {name=l1079 sig_type=std_logic lab=vss}
T {string 3 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 820 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1140 2960 0 0 {name=RP41 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2930 0 0 {name=l1080 sig_type=std_logic lab=r28}
C {lab_pin.sym} 1140 2990 0 0 {name=l1081 sig_type=std_logic lab=p41}
T {string 4 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 1080 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 2960 0 0 {name=RP42 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2930 0 0 {name=l1082 sig_type=std_logic lab=p41}
C {lab_pin.sym} 1400 2990 0 0 {name=l1083 sig_type=std_logic lab=p42}
T {string 4 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 1340 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 100 3180 0 0 {name=RP43 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 3150 0 0 {name=l1084 sig_type=std_logic lab=p42}
C {lab_pin.sym} 100 3210 0 0 {name=l1085 sig_type=std_logic lab=p43}
T {string 4 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 40 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 360 3180 0 0 {name=RP44 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 3150 0 0 {name=l1086 sig_type=std_logic lab=p43}
C {lab_pin.sym} 360 3210 0 0 {name=l1087 sig_type=std_logic lab=vss}
T {string 4 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 300 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 3180 0 0 {name=RP51 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 3150 0 0 {name=l1088 sig_type=std_logic lab=r28}
C {lab_pin.sym} 620 3210 0 0 {name=l1089 sig_type=std_logic lab=p51}
T {string 5 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 560 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 880 3180 0 0 {name=RP52 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 3150 0 0 {name=l1090 sig_type=std_logic lab=p51}
C {lab_pin.sym} 880 3210 0 0 {name=l1091 sig_type=std_logic lab=p52}
T {string 5 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 820 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1140 3180 0 0 {name=RP53 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 3150 0 0 {name=l1092 sig_type=std_logic lab=p52}
C {lab_pin.sym} 1140 3210 0 0 {name=l1093 sig_type=std_logic lab=p53}
T {string 5 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 1080 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 3180 0 0 {name=RP54 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 3150 0 0 {name=l1094 sig_type=std_logic lab=p53}
C {lab_pin.sym} 1400 3210 0 0 {name=l1095 sig_type=std_logic lab=vss}
T {string 5 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 1340 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 100 3400 0 0 {name=RP61 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 3370 0 0 {name=l1096 sig_type=std_logic lab=r28}
C {lab_pin.sym} 100 3430 0 0 {name=l1097 sig_type=std_logic lab=p61}
T {string 6 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 40 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 360 3400 0 0 {name=RP62 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 3370 0 0 {name=l1098 sig_type=std_logic lab=p61}
C {lab_pin.sym} 360 3430 0 0 {name=l1099 sig_type=std_logic lab=p62}
T {string 6 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 300 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 3400 0 0 {name=RP63 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 3370 0 0 {name=l1100 sig_type=std_logic lab=p62}
C {lab_pin.sym} 620 3430 0 0 {name=l1101 sig_type=std_logic lab=p63}
T {string 6 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 560 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 880 3400 0 0 {name=RP64 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 3370 0 0 {name=l1102 sig_type=std_logic lab=p63}
C {lab_pin.sym} 880 3430 0 0 {name=l1103 sig_type=std_logic lab=vss}
T {string 6 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 820 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1140 3400 0 0 {name=RP71 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 3370 0 0 {name=l1104 sig_type=std_logic lab=r28}
C {lab_pin.sym} 1140 3430 0 0 {name=l1105 sig_type=std_logic lab=p71}
T {string 7 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 1080 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 3400 0 0 {name=RP72 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 3370 0 0 {name=l1106 sig_type=std_logic lab=p71}
C {lab_pin.sym} 1400 3430 0 0 {name=l1107 sig_type=std_logic lab=p72}
T {string 7 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 1340 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 100 3620 0 0 {name=RP73 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 3590 0 0 {name=l1108 sig_type=std_logic lab=p72}
C {lab_pin.sym} 100 3650 0 0 {name=l1109 sig_type=std_logic lab=p73}
T {string 7 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 40 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 360 3620 0 0 {name=RP74 w=1e-6 l=151.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 3590 0 0 {name=l1110 sig_type=std_logic lab=p73}
C {lab_pin.sym} 360 3650 0 0 {name=l1111 sig_type=std_logic lab=vss}
T {string 7 of 7 in parallel, 4 units each, add 4/7 unit for 1 + g} 300 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3900 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3870 0 1 {name=l1200 sig_type=std_logic lab=t}
C {lab_pin.sym} 80 3900 0 0 {name=l1201 sig_type=std_logic lab=pd}
C {lab_pin.sym} 120 3930 0 1 {name=l1202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 3900 0 1 {name=l1203 sig_type=std_logic lab=vss}
T {minimum size, holds the amplifier tail low while off} 40 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3900 0 0 {name=M36 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3870 0 1 {name=l1204 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 340 3900 0 0 {name=l1205 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 380 3930 0 1 {name=l1206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 3900 0 1 {name=l1207 sig_type=std_logic lab=vss}
T {weak pull-down, three in series, 1.5 to 4.6 uA over the corners} 300 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3900 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3930 0 1 {name=l1208 sig_type=std_logic lab=sc}
C {lab_pin.sym} 600 3900 0 0 {name=l1209 sig_type=std_logic lab=sb}
C {lab_pin.sym} 640 3870 0 1 {name=l1210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 3900 0 1 {name=l1211 sig_type=std_logic lab=vdd}
T {static inverter, minimum size} 560 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 3900 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 3870 0 1 {name=l1212 sig_type=std_logic lab=sc}
C {lab_pin.sym} 860 3900 0 0 {name=l1213 sig_type=std_logic lab=sb}
C {lab_pin.sym} 900 3930 0 1 {name=l1214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 3900 0 1 {name=l1215 sig_type=std_logic lab=vss}
T {static inverter, minimum size} 820 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 3900 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 3930 0 1 {name=l1216 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1120 3900 0 0 {name=l1217 sig_type=std_logic lab=sc}
C {lab_pin.sym} 1160 3870 0 1 {name=l1218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 3900 0 1 {name=l1219 sig_type=std_logic lab=vdd}
T {static inverter, minimum size, pulls the start-up gate fully to VDD} 1080 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3900 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3870 0 1 {name=l1220 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1380 3900 0 0 {name=l1221 sig_type=std_logic lab=sc}
C {lab_pin.sym} 1420 3930 0 1 {name=l1222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 3900 0 1 {name=l1223 sig_type=std_logic lab=vss}
T {static inverter, minimum size} 1340 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 4200 0 0 {name=M50 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 4230 0 1 {name=l1224 sig_type=std_logic lab=x}
C {lab_pin.sym} 1120 4200 0 0 {name=l1225 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1160 4170 0 1 {name=l1226 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1160 4200 0 1 {name=l1227 sig_type=std_logic lab=vdd}
T {cascode, holds M5 at the drain voltage of M14} 1080 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 4200 0 0 {name=M51 l=1u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 4230 0 1 {name=l1228 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 340 4200 0 0 {name=l1229 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 380 4170 0 1 {name=l1230 sig_type=std_logic lab=x14}
C {lab_pin.sym} 380 4200 0 1 {name=l1231 sig_type=std_logic lab=vdd}
T {cascode, twice M50} 300 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 4200 0 0 {name=M41 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 4170 0 1 {name=l1232 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 600 4200 0 0 {name=l1233 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 640 4230 0 1 {name=l1234 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 640 4200 0 1 {name=l1235 sig_type=std_logic lab=vss}
T {cascode diode, holds M15 at the DAC sinks drain voltage} 560 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 4200 0 0 {name=M42 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 4170 0 1 {name=l1236 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 860 4200 0 0 {name=l1237 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 900 4230 0 1 {name=l1238 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 900 4200 0 1 {name=l1239 sig_type=std_logic lab=vss}
T {cascode, same as the DAC unit sink cascode} 820 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4200 0 0 {name=M43 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 4230 0 1 {name=l1240 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1380 4200 0 0 {name=l1241 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1420 4170 0 1 {name=l1242 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 1420 4200 0 1 {name=l1243 sig_type=std_logic lab=vdd}
T {cascode diode, holds M17 at the DAC sources drain voltage} 1340 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4420 0 0 {name=M44 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 4450 0 1 {name=l1244 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 80 4420 0 0 {name=l1245 sig_type=std_logic lab=g}
C {lab_pin.sym} 120 4390 0 1 {name=l1246 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 4420 0 1 {name=l1247 sig_type=std_logic lab=vdd}
T {same as M3, feeds the ncas diode} 40 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 4420 0 0 {name=M45 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 4390 0 1 {name=l1248 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 340 4420 0 0 {name=l1249 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 380 4450 0 1 {name=l1250 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 4420 0 1 {name=l1251 sig_type=std_logic lab=vss}
T {narrow, sets ncas a saturation voltage above the cascodes gate voltage} 300 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 4420 0 0 {name=M46 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 4390 0 1 {name=l1252 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 600 4420 0 0 {name=l1253 sig_type=std_logic lab=nib}
C {lab_pin.sym} 640 4450 0 1 {name=l1254 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 4420 0 1 {name=l1255 sig_type=std_logic lab=vss}
T {same as M19, draws the pcas diode current} 560 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 4420 0 0 {name=M47 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 4450 0 1 {name=l1256 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 860 4420 0 0 {name=l1257 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 900 4390 0 1 {name=l1258 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 4420 0 1 {name=l1259 sig_type=std_logic lab=vdd}
T {narrow, sets pcas a saturation voltage below the cascodes gate voltage} 820 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 4420 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 4390 0 1 {name=l1260 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1120 4420 0 0 {name=l1261 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1160 4450 0 1 {name=l1262 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 4420 0 1 {name=l1263 sig_type=std_logic lab=vss}
T {holds the cascodes off in power-down} 1080 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4420 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 4450 0 1 {name=l1264 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1380 4420 0 0 {name=l1265 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1420 4390 0 1 {name=l1266 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 4420 0 1 {name=l1267 sig_type=std_logic lab=vdd}
T {holds the cascodes off in power-down} 1340 4470 0 0 0.2 0.2 {}
