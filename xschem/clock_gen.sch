v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock generator} 0 -300 0 0 0.6 0.6 {}
C {ipin.sym} 40 -200 0 0 {name=p100 lab=clk}
C {ipin.sym} 150 -200 0 0 {name=p101 lab=pd}
C {opin.sym} 260 -200 0 0 {name=p102 lab=cka}
C {opin.sym} 370 -200 0 0 {name=p103 lab=ckb}
C {opin.sym} 480 -200 0 0 {name=p104 lab=lea}
C {opin.sym} 590 -200 0 0 {name=p105 lab=leb}
C {opin.sym} 700 -200 0 0 {name=p106 lab=clk_logic}
C {iopin.sym} 810 -200 0 0 {name=p107 lab=vsw}
C {iopin.sym} 920 -200 0 0 {name=p108 lab=vdd}
C {iopin.sym} 1030 -200 0 0 {name=p109 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MH l=0.4u w=4500u ng=450 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l1 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 120 70 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {thick oxide for low leakage, about 3.5 ohm on, 1.5 times wider for 20 mV at ff_hot} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 100 0 0 {name=C1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 360 70 0 0 {name=l5 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 360 130 0 0 {name=l6 sig_type=std_logic lab=vss}
T {5 pF each against supply spikes} 300 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 100 0 0 {name=C2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l7 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 620 130 0 0 {name=l8 sig_type=std_logic lab=vss}
T {5 pF each against supply spikes} 560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 100 0 0 {name=C3 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 880 70 0 0 {name=l9 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 880 130 0 0 {name=l10 sig_type=std_logic lab=vss}
T {5 pF each against supply spikes} 820 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 100 0 0 {name=C4 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 70 0 0 {name=l11 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1140 130 0 0 {name=l12 sig_type=std_logic lab=vss}
T {5 pF each against supply spikes} 1080 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=C5 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l13 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1400 130 0 0 {name=l14 sig_type=std_logic lab=vss}
T {5 pF each against supply spikes} 1340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 320 0 0 {name=C6 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 100 290 0 0 {name=l15 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 100 350 0 0 {name=l16 sig_type=std_logic lab=vss}
T {5 pF each against supply spikes} 40 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 320 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 350 0 1 {name=l17 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 340 320 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 380 290 0 1 {name=l19 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 380 320 0 1 {name=l20 sig_type=std_logic lab=vsw}
T {light load on the clock pin} 300 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 320 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 290 0 1 {name=l21 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 600 320 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 350 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 320 0 1 {name=l24 sig_type=std_logic lab=vss}
T {light load on the clock pin} 560 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 320 0 0 {name=MI2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 350 0 1 {name=l25 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 860 320 0 0 {name=l26 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 900 290 0 1 {name=l27 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 900 320 0 1 {name=l28 sig_type=std_logic lab=vsw}
T {drives the gates and the divider} 820 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 320 0 0 {name=MI2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 290 0 1 {name=l29 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1120 320 0 0 {name=l30 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1160 350 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 320 0 1 {name=l32 sig_type=std_logic lab=vss}
T {drives the gates and the divider} 1080 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=MT1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l33 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1380 320 0 0 {name=l34 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1420 350 0 1 {name=l35 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1420 320 0 1 {name=l36 sig_type=std_logic lab=vss}
T {minimum transmission gate} 1340 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 540 0 0 {name=MT1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l37 sig_type=std_logic lab=m1}
C {lab_pin.sym} 80 540 0 0 {name=l38 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 120 510 0 1 {name=l39 sig_type=std_logic lab=s1}
C {lab_pin.sym} 120 540 0 1 {name=l40 sig_type=std_logic lab=vsw}
T {minimum transmission gate} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 540 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l41 sig_type=std_logic lab=m2}
C {lab_pin.sym} 340 540 0 0 {name=l42 sig_type=std_logic lab=m1}
C {lab_pin.sym} 380 510 0 1 {name=l43 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 380 540 0 1 {name=l44 sig_type=std_logic lab=vsw}
T {divider latch, small} 300 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 540 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 510 0 1 {name=l45 sig_type=std_logic lab=m2}
C {lab_pin.sym} 600 540 0 0 {name=l46 sig_type=std_logic lab=m1}
C {lab_pin.sym} 640 570 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 540 0 1 {name=l48 sig_type=std_logic lab=vss}
T {divider latch, small} 560 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 540 0 0 {name=MI4P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l49 sig_type=std_logic lab=m3}
C {lab_pin.sym} 860 540 0 0 {name=l50 sig_type=std_logic lab=m2}
C {lab_pin.sym} 900 510 0 1 {name=l51 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 900 540 0 1 {name=l52 sig_type=std_logic lab=vsw}
T {weak feedback} 820 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 540 0 0 {name=MI4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 510 0 1 {name=l53 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1120 540 0 0 {name=l54 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1160 570 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 540 0 1 {name=l56 sig_type=std_logic lab=vss}
T {weak feedback} 1080 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 540 0 0 {name=MT2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 510 0 1 {name=l57 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1380 540 0 0 {name=l58 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1420 570 0 1 {name=l59 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1420 540 0 1 {name=l60 sig_type=std_logic lab=vss}
T {minimum transmission gate} 1340 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 760 0 0 {name=MT2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 790 0 1 {name=l61 sig_type=std_logic lab=m1}
C {lab_pin.sym} 80 760 0 0 {name=l62 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 120 730 0 1 {name=l63 sig_type=std_logic lab=m3}
C {lab_pin.sym} 120 760 0 1 {name=l64 sig_type=std_logic lab=vsw}
T {minimum transmission gate} 40 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 760 0 0 {name=MT3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 730 0 1 {name=l65 sig_type=std_logic lab=s1}
C {lab_pin.sym} 340 760 0 0 {name=l66 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 380 790 0 1 {name=l67 sig_type=std_logic lab=m2}
C {lab_pin.sym} 380 760 0 1 {name=l68 sig_type=std_logic lab=vss}
T {minimum transmission gate} 300 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 760 0 0 {name=MT3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 790 0 1 {name=l69 sig_type=std_logic lab=s1}
C {lab_pin.sym} 600 760 0 0 {name=l70 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 640 730 0 1 {name=l71 sig_type=std_logic lab=m2}
C {lab_pin.sym} 640 760 0 1 {name=l72 sig_type=std_logic lab=vsw}
T {minimum transmission gate} 560 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 760 0 0 {name=MI5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 790 0 1 {name=l73 sig_type=std_logic lab=s2}
C {lab_pin.sym} 860 760 0 0 {name=l74 sig_type=std_logic lab=s1}
C {lab_pin.sym} 900 730 0 1 {name=l75 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 900 760 0 1 {name=l76 sig_type=std_logic lab=vsw}
T {divider latch, small} 820 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 760 0 0 {name=MI5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 730 0 1 {name=l77 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1120 760 0 0 {name=l78 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1160 790 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 760 0 1 {name=l80 sig_type=std_logic lab=vss}
T {divider latch, small} 1080 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 760 0 0 {name=MI6P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 790 0 1 {name=l81 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1380 760 0 0 {name=l82 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1420 730 0 1 {name=l83 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1420 760 0 1 {name=l84 sig_type=std_logic lab=vsw}
T {weak feedback} 1340 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 980 0 0 {name=MI6N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 950 0 1 {name=l85 sig_type=std_logic lab=s3}
C {lab_pin.sym} 80 980 0 0 {name=l86 sig_type=std_logic lab=s2}
C {lab_pin.sym} 120 1010 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 980 0 1 {name=l88 sig_type=std_logic lab=vss}
T {weak feedback} 40 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 980 0 0 {name=MT4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 950 0 1 {name=l89 sig_type=std_logic lab=s1}
C {lab_pin.sym} 340 980 0 0 {name=l90 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 380 1010 0 1 {name=l91 sig_type=std_logic lab=s3}
C {lab_pin.sym} 380 980 0 1 {name=l92 sig_type=std_logic lab=vss}
T {minimum transmission gate} 300 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 980 0 0 {name=MT4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1010 0 1 {name=l93 sig_type=std_logic lab=s1}
C {lab_pin.sym} 600 980 0 0 {name=l94 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 640 950 0 1 {name=l95 sig_type=std_logic lab=s3}
C {lab_pin.sym} 640 980 0 1 {name=l96 sig_type=std_logic lab=vsw}
T {minimum transmission gate} 560 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 980 0 0 {name=MI7P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1010 0 1 {name=l97 sig_type=std_logic lab=ph}
C {lab_pin.sym} 860 980 0 0 {name=l98 sig_type=std_logic lab=s2}
C {lab_pin.sym} 900 950 0 1 {name=l99 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 900 980 0 1 {name=l100 sig_type=std_logic lab=vsw}
T {equal to the phb buffer} 820 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 980 0 0 {name=MI7N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 950 0 1 {name=l101 sig_type=std_logic lab=ph}
C {lab_pin.sym} 1120 980 0 0 {name=l102 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1160 1010 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 980 0 1 {name=l104 sig_type=std_logic lab=vss}
T {equal to the phb buffer} 1080 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 980 0 0 {name=MI8P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1010 0 1 {name=l105 sig_type=std_logic lab=phb}
C {lab_pin.sym} 1380 980 0 0 {name=l106 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1420 950 0 1 {name=l107 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1420 980 0 1 {name=l108 sig_type=std_logic lab=vsw}
T {equal to the ph buffer} 1340 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1200 0 0 {name=MI8N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1170 0 1 {name=l109 sig_type=std_logic lab=phb}
C {lab_pin.sym} 80 1200 0 0 {name=l110 sig_type=std_logic lab=s1}
C {lab_pin.sym} 120 1230 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1200 0 1 {name=l112 sig_type=std_logic lab=vss}
T {equal to the ph buffer} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1200 0 0 {name=MGAP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1230 0 1 {name=l113 sig_type=std_logic lab=cka_n}
C {lab_pin.sym} 340 1200 0 0 {name=l114 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 380 1170 0 1 {name=l115 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 380 1200 0 1 {name=l116 sig_type=std_logic lab=vsw}
T {equal to the ckb gate} 300 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1200 0 0 {name=MGAP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1230 0 1 {name=l117 sig_type=std_logic lab=cka_n}
C {lab_pin.sym} 600 1200 0 0 {name=l118 sig_type=std_logic lab=ph}
C {lab_pin.sym} 640 1170 0 1 {name=l119 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 640 1200 0 1 {name=l120 sig_type=std_logic lab=vsw}
T {equal to the ckb gate} 560 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1200 0 0 {name=MGAN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1170 0 1 {name=l121 sig_type=std_logic lab=cka_n}
C {lab_pin.sym} 860 1200 0 0 {name=l122 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 900 1230 0 1 {name=l123 sig_type=std_logic lab=ga}
C {lab_pin.sym} 900 1200 0 1 {name=l124 sig_type=std_logic lab=vss}
T {late input next to the output} 820 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1200 0 0 {name=MGAN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1170 0 1 {name=l125 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1120 1200 0 0 {name=l126 sig_type=std_logic lab=ph}
C {lab_pin.sym} 1160 1230 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1200 0 1 {name=l128 sig_type=std_logic lab=vss}
T {equal to the ckb gate} 1080 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MDAP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 1 {name=l129 sig_type=std_logic lab=cka}
C {lab_pin.sym} 1380 1200 0 0 {name=l130 sig_type=std_logic lab=cka_n}
C {lab_pin.sym} 1420 1170 0 1 {name=l131 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1420 1200 0 1 {name=l132 sig_type=std_logic lab=vsw}
T {drives four comparators} 1340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1420 0 0 {name=MDAN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1390 0 1 {name=l133 sig_type=std_logic lab=cka}
C {lab_pin.sym} 80 1420 0 0 {name=l134 sig_type=std_logic lab=cka_n}
C {lab_pin.sym} 120 1450 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1420 0 1 {name=l136 sig_type=std_logic lab=vss}
T {drives four comparators} 40 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1420 0 0 {name=MGBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1450 0 1 {name=l137 sig_type=std_logic lab=ckb_n}
C {lab_pin.sym} 340 1420 0 0 {name=l138 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 380 1390 0 1 {name=l139 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 380 1420 0 1 {name=l140 sig_type=std_logic lab=vsw}
T {equal to the cka gate} 300 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1420 0 0 {name=MGBP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1450 0 1 {name=l141 sig_type=std_logic lab=ckb_n}
C {lab_pin.sym} 600 1420 0 0 {name=l142 sig_type=std_logic lab=phb}
C {lab_pin.sym} 640 1390 0 1 {name=l143 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 640 1420 0 1 {name=l144 sig_type=std_logic lab=vsw}
T {equal to the cka gate} 560 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1420 0 0 {name=MGBN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1390 0 1 {name=l145 sig_type=std_logic lab=ckb_n}
C {lab_pin.sym} 860 1420 0 0 {name=l146 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 900 1450 0 1 {name=l147 sig_type=std_logic lab=gb}
C {lab_pin.sym} 900 1420 0 1 {name=l148 sig_type=std_logic lab=vss}
T {late input next to the output} 820 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1420 0 0 {name=MGBN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1390 0 1 {name=l149 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1120 1420 0 0 {name=l150 sig_type=std_logic lab=phb}
C {lab_pin.sym} 1160 1450 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1420 0 1 {name=l152 sig_type=std_logic lab=vss}
T {equal to the cka gate} 1080 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1420 0 0 {name=MDBP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1450 0 1 {name=l153 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1380 1420 0 0 {name=l154 sig_type=std_logic lab=ckb_n}
C {lab_pin.sym} 1420 1390 0 1 {name=l155 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1420 1420 0 1 {name=l156 sig_type=std_logic lab=vsw}
T {drives four comparators} 1340 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1640 0 0 {name=MDBN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1610 0 1 {name=l157 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 80 1640 0 0 {name=l158 sig_type=std_logic lab=ckb_n}
C {lab_pin.sym} 120 1670 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1640 0 1 {name=l160 sig_type=std_logic lab=vss}
T {drives four comparators} 40 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1640 0 0 {name=MEA1P l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1670 0 1 {name=l161 sig_type=std_logic lab=da1}
C {lab_pin.sym} 340 1640 0 0 {name=l162 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 380 1610 0 1 {name=l163 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 380 1640 0 1 {name=l164 sig_type=std_logic lab=vsw}
T {long L delays both enable edges} 300 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1640 0 0 {name=MEA1N l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1610 0 1 {name=l165 sig_type=std_logic lab=da1}
C {lab_pin.sym} 600 1640 0 0 {name=l166 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 640 1670 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1640 0 1 {name=l168 sig_type=std_logic lab=vss}
T {long L delays both enable edges} 560 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1640 0 0 {name=MEA2P l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1670 0 1 {name=l169 sig_type=std_logic lab=da2}
C {lab_pin.sym} 860 1640 0 0 {name=l170 sig_type=std_logic lab=da1}
C {lab_pin.sym} 900 1610 0 1 {name=l171 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 900 1640 0 1 {name=l172 sig_type=std_logic lab=vsw}
T {long L delays both enable edges} 820 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1640 0 0 {name=MEA2N l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1610 0 1 {name=l173 sig_type=std_logic lab=da2}
C {lab_pin.sym} 1120 1640 0 0 {name=l174 sig_type=std_logic lab=da1}
C {lab_pin.sym} 1160 1670 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1640 0 1 {name=l176 sig_type=std_logic lab=vss}
T {long L delays both enable edges} 1080 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1640 0 0 {name=MEA3P l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 1 {name=l177 sig_type=std_logic lab=da3}
C {lab_pin.sym} 1380 1640 0 0 {name=l178 sig_type=std_logic lab=da2}
C {lab_pin.sym} 1420 1610 0 1 {name=l179 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1420 1640 0 1 {name=l180 sig_type=std_logic lab=vsw}
T {long L delays both enable edges} 1340 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1860 0 0 {name=MEA3N l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1830 0 1 {name=l181 sig_type=std_logic lab=da3}
C {lab_pin.sym} 80 1860 0 0 {name=l182 sig_type=std_logic lab=da2}
C {lab_pin.sym} 120 1890 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1860 0 1 {name=l184 sig_type=std_logic lab=vss}
T {long L delays both enable edges} 40 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1860 0 0 {name=MEA4P l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1890 0 1 {name=l185 sig_type=std_logic lab=da4}
C {lab_pin.sym} 340 1860 0 0 {name=l186 sig_type=std_logic lab=da3}
C {lab_pin.sym} 380 1830 0 1 {name=l187 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 380 1860 0 1 {name=l188 sig_type=std_logic lab=vsw}
T {long L delays both enable edges} 300 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1860 0 0 {name=MEA4N l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1830 0 1 {name=l189 sig_type=std_logic lab=da4}
C {lab_pin.sym} 600 1860 0 0 {name=l190 sig_type=std_logic lab=da3}
C {lab_pin.sym} 640 1890 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1860 0 1 {name=l192 sig_type=std_logic lab=vss}
T {long L delays both enable edges} 560 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1860 0 0 {name=MFAP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1890 0 1 {name=l193 sig_type=std_logic lab=lea_n}
C {lab_pin.sym} 860 1860 0 0 {name=l194 sig_type=std_logic lab=da4}
C {lab_pin.sym} 900 1830 0 1 {name=l195 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 900 1860 0 1 {name=l196 sig_type=std_logic lab=vsw}
T {inverts the delayed clock, drives one buffer} 820 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1860 0 0 {name=MFAN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1830 0 1 {name=l201 sig_type=std_logic lab=lea_n}
C {lab_pin.sym} 1380 1860 0 0 {name=l202 sig_type=std_logic lab=da4}
C {lab_pin.sym} 1420 1890 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1860 0 1 {name=l204 sig_type=std_logic lab=vss}
T {half the PMOS width for equal edges} 1340 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2080 0 0 {name=MKAP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2110 0 1 {name=l209 sig_type=std_logic lab=lea}
C {lab_pin.sym} 340 2080 0 0 {name=l210 sig_type=std_logic lab=lea_n}
C {lab_pin.sym} 380 2050 0 1 {name=l211 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 380 2080 0 1 {name=l212 sig_type=std_logic lab=vsw}
T {drives the select latch} 300 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2080 0 0 {name=MKAN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2050 0 1 {name=l213 sig_type=std_logic lab=lea}
C {lab_pin.sym} 600 2080 0 0 {name=l214 sig_type=std_logic lab=lea_n}
C {lab_pin.sym} 640 2110 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 2080 0 1 {name=l216 sig_type=std_logic lab=vss}
T {drives the select latch} 560 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2080 0 0 {name=MEB1P l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2110 0 1 {name=l217 sig_type=std_logic lab=db1}
C {lab_pin.sym} 860 2080 0 0 {name=l218 sig_type=std_logic lab=cka}
C {lab_pin.sym} 900 2050 0 1 {name=l219 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 900 2080 0 1 {name=l220 sig_type=std_logic lab=vsw}
T {long L delays both enable edges} 820 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2080 0 0 {name=MEB1N l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2050 0 1 {name=l221 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1120 2080 0 0 {name=l222 sig_type=std_logic lab=cka}
C {lab_pin.sym} 1160 2110 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 2080 0 1 {name=l224 sig_type=std_logic lab=vss}
T {long L delays both enable edges} 1080 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2080 0 0 {name=MEB2P l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2110 0 1 {name=l225 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1380 2080 0 0 {name=l226 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1420 2050 0 1 {name=l227 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1420 2080 0 1 {name=l228 sig_type=std_logic lab=vsw}
T {long L delays both enable edges} 1340 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2300 0 0 {name=MEB2N l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2270 0 1 {name=l229 sig_type=std_logic lab=db2}
C {lab_pin.sym} 80 2300 0 0 {name=l230 sig_type=std_logic lab=db1}
C {lab_pin.sym} 120 2330 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2300 0 1 {name=l232 sig_type=std_logic lab=vss}
T {long L delays both enable edges} 40 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2300 0 0 {name=MEB3P l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2330 0 1 {name=l233 sig_type=std_logic lab=db3}
C {lab_pin.sym} 340 2300 0 0 {name=l234 sig_type=std_logic lab=db2}
C {lab_pin.sym} 380 2270 0 1 {name=l235 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 380 2300 0 1 {name=l236 sig_type=std_logic lab=vsw}
T {long L delays both enable edges} 300 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2300 0 0 {name=MEB3N l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2270 0 1 {name=l237 sig_type=std_logic lab=db3}
C {lab_pin.sym} 600 2300 0 0 {name=l238 sig_type=std_logic lab=db2}
C {lab_pin.sym} 640 2330 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 2300 0 1 {name=l240 sig_type=std_logic lab=vss}
T {long L delays both enable edges} 560 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2300 0 0 {name=MEB4P l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2330 0 1 {name=l241 sig_type=std_logic lab=db4}
C {lab_pin.sym} 860 2300 0 0 {name=l242 sig_type=std_logic lab=db3}
C {lab_pin.sym} 900 2270 0 1 {name=l243 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 900 2300 0 1 {name=l244 sig_type=std_logic lab=vsw}
T {long L delays both enable edges} 820 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2300 0 0 {name=MEB4N l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2270 0 1 {name=l245 sig_type=std_logic lab=db4}
C {lab_pin.sym} 1120 2300 0 0 {name=l246 sig_type=std_logic lab=db3}
C {lab_pin.sym} 1160 2330 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 2300 0 1 {name=l248 sig_type=std_logic lab=vss}
T {long L delays both enable edges} 1080 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2300 0 0 {name=MFBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2330 0 1 {name=l249 sig_type=std_logic lab=leb_n}
C {lab_pin.sym} 1380 2300 0 0 {name=l250 sig_type=std_logic lab=db4}
C {lab_pin.sym} 1420 2270 0 1 {name=l251 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1420 2300 0 1 {name=l252 sig_type=std_logic lab=vsw}
T {inverts the delayed clock, drives one buffer} 1340 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2520 0 0 {name=MFBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2490 0 1 {name=l257 sig_type=std_logic lab=leb_n}
C {lab_pin.sym} 340 2520 0 0 {name=l258 sig_type=std_logic lab=db4}
C {lab_pin.sym} 380 2550 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2520 0 1 {name=l260 sig_type=std_logic lab=vss}
T {half the PMOS width for equal edges} 300 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2520 0 0 {name=MKBP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2550 0 1 {name=l265 sig_type=std_logic lab=leb}
C {lab_pin.sym} 860 2520 0 0 {name=l266 sig_type=std_logic lab=leb_n}
C {lab_pin.sym} 900 2490 0 1 {name=l267 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 900 2520 0 1 {name=l268 sig_type=std_logic lab=vsw}
T {drives the select latch} 820 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2520 0 0 {name=MKBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2490 0 1 {name=l269 sig_type=std_logic lab=leb}
C {lab_pin.sym} 1120 2520 0 0 {name=l270 sig_type=std_logic lab=leb_n}
C {lab_pin.sym} 1160 2550 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 2520 0 1 {name=l272 sig_type=std_logic lab=vss}
T {drives the select latch} 1080 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2520 0 0 {name=MLP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2550 0 1 {name=l273 sig_type=std_logic lab=clk_logic}
C {lab_pin.sym} 1380 2520 0 0 {name=l274 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1420 2490 0 1 {name=l275 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1420 2520 0 1 {name=l276 sig_type=std_logic lab=vsw}
T {drives the pointer register clock} 1340 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2740 0 0 {name=MLN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2710 0 1 {name=l277 sig_type=std_logic lab=clk_logic}
C {lab_pin.sym} 80 2740 0 0 {name=l278 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 120 2770 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2740 0 1 {name=l280 sig_type=std_logic lab=vss}
T {drives the pointer register clock} 40 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2740 0 0 {name=MC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2710 0 1 {name=l281 sig_type=std_logic lab=cka}
C {lab_pin.sym} 340 2740 0 0 {name=l282 sig_type=std_logic lab=pd}
C {lab_pin.sym} 380 2770 0 1 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2740 0 1 {name=l284 sig_type=std_logic lab=vss}
T {holds the line low when the header is off} 300 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2740 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2710 0 1 {name=l285 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 600 2740 0 0 {name=l286 sig_type=std_logic lab=pd}
C {lab_pin.sym} 640 2770 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 2740 0 1 {name=l288 sig_type=std_logic lab=vss}
T {holds the line low when the header is off} 560 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2740 0 0 {name=MC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2710 0 1 {name=l289 sig_type=std_logic lab=lea}
C {lab_pin.sym} 860 2740 0 0 {name=l290 sig_type=std_logic lab=pd}
C {lab_pin.sym} 900 2770 0 1 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 2740 0 1 {name=l292 sig_type=std_logic lab=vss}
T {holds the line low when the header is off} 820 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2740 0 0 {name=MC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2710 0 1 {name=l293 sig_type=std_logic lab=leb}
C {lab_pin.sym} 1120 2740 0 0 {name=l294 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1160 2770 0 1 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 2740 0 1 {name=l296 sig_type=std_logic lab=vss}
T {holds the line low when the header is off} 1080 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2740 0 0 {name=MC5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2710 0 1 {name=l297 sig_type=std_logic lab=clk_logic}
C {lab_pin.sym} 1380 2740 0 0 {name=l298 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1420 2770 0 1 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 2740 0 1 {name=l300 sig_type=std_logic lab=vss}
T {holds the line low when the header is off} 1340 2790 0 0 0.2 0.2 {}
