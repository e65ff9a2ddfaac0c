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
C {opin.sym} 810 -200 0 0 {name=p107 lab=vcm1}
C {iopin.sym} 920 -200 0 0 {name=p108 lab=vdd}
C {iopin.sym} 1030 -200 0 0 {name=p109 lab=vss}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l13 sig_type=std_logic lab=g}
C {lab_pin.sym} 860 100 0 0 {name=l14 sig_type=std_logic lab=ao}
C {lab_pin.sym} 900 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {same current density as the amplifier load} 820 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 100 0 0 {name=M5 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 130 0 1 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} 1120 100 0 0 {name=l18 sig_type=std_logic lab=g}
C {lab_pin.sym} 1160 70 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {same as M3, feeds R_ref} 1080 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 100 0 0 {name=R1 w=1e-6 l=1429e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 70 0 0 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 1400 130 0 0 {name=l22 sig_type=std_logic lab=r1}
T {10 kohm unit, three make R_ref} 1340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 100 320 0 0 {name=R2 w=1e-6 l=1429e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 290 0 0 {name=l23 sig_type=std_logic lab=r1}
C {lab_pin.sym} 100 350 0 0 {name=l24 sig_type=std_logic lab=r2}
T {10 kohm unit, three make R_ref} 40 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 360 320 0 0 {name=R3 w=1e-6 l=1429e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 290 0 0 {name=l25 sig_type=std_logic lab=r2}
C {lab_pin.sym} 360 350 0 0 {name=l26 sig_type=std_logic lab=vss}
T {10 kohm unit, three make R_ref} 300 370 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 880 540 0 0 {name=M11 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l53 sig_type=std_logic lab=sb}
C {lab_pin.sym} 860 540 0 0 {name=l54 sig_type=std_logic lab=g}
C {lab_pin.sym} 900 510 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 540 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {half of M3, senses current on g} 820 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 540 0 0 {name=M12 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 510 0 1 {name=l57 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1120 540 0 0 {name=l58 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1160 570 0 1 {name=l59 sig_type=std_logic lab=sw}
C {lab_pin.sym} 1160 540 0 1 {name=l60 sig_type=std_logic lab=vss}
T {weak pull-down, about 1 uA} 1080 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 540 0 0 {name=M13 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 510 0 1 {name=l61 sig_type=std_logic lab=sw}
C {lab_pin.sym} 1380 540 0 0 {name=l62 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1420 570 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 540 0 1 {name=l64 sig_type=std_logic lab=vss}
T {weak pull-down, about 1 uA} 1340 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 760 0 0 {name=M28 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 790 0 1 {name=l65 sig_type=std_logic lab=ao}
C {lab_pin.sym} 80 760 0 0 {name=l66 sig_type=std_logic lab=sb}
C {lab_pin.sym} 120 730 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 760 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {charges the compensation cap until g carries current} 40 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 760 0 0 {name=M14 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 790 0 1 {name=l69 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 340 760 0 0 {name=l70 sig_type=std_logic lab=g}
C {lab_pin.sym} 380 730 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 760 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {same as M3} 300 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 760 0 0 {name=M15 l=10u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 730 0 1 {name=l73 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 600 760 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 640 790 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 760 0 1 {name=l76 sig_type=std_logic lab=vss}
T {copy of the DAC unit sink} 560 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 760 0 0 {name=M16 l=10u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 730 0 1 {name=l77 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 860 760 0 0 {name=l78 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 900 790 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 760 0 1 {name=l80 sig_type=std_logic lab=vss}
T {copy of the DAC unit sink} 820 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 760 0 0 {name=M17 l=5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 790 0 1 {name=l81 sig_type=std_logic lab=pbias}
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
