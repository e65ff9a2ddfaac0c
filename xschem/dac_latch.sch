v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC retiming latch} 40 -620 0 0 0.6 0.6 {}
T {d to xb, clocked} 40 -470 0 0 0.3 0.3 {}
T {db to x, clocked} 240 -470 0 0 0.3 0.3 {}
T {keeper} 500 -470 0 0 0.3 0.3 {}
T {unit drivers} 860 -470 0 0 0.3 0.3 {}
T {Both internal nodes are driven in the same clock phase, so q and qb
move together whatever the comparator's decision time.} 40 140 0 0 0.25 0.25 {}
C {ipin.sym} 40 -560 0 0 {name=p1 lab=d}
C {ipin.sym} 140 -560 0 0 {name=p2 lab=db}
C {ipin.sym} 240 -560 0 0 {name=p3 lab=ck}
C {ipin.sym} 340 -560 0 0 {name=p4 lab=ckb}
C {opin.sym} 440 -560 0 0 {name=p5 lab=q}
C {opin.sym} 540 -560 0 0 {name=p6 lab=qb}
C {iopin.sym} 640 -560 0 0 {name=p7 lab=vdd}
C {iopin.sym} 740 -560 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MPA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -300 0 0 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} 120 -330 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -300 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -220 0 0 {name=MPA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -220 0 0 {name=l4 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 120 -220 0 1 {name=l5 sig_type=std_logic lab=vdd}
T {series pair, wide enough to overdrive the keeper} 150 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -140 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -140 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 120 -140 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -60 0 0 {name=l8 sig_type=std_logic lab=d}
C {lab_pin.sym} 120 -30 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -60 0 1 {name=l10 sig_type=std_logic lab=vss}
T {half the PMOS width, for equal edges} 150 -20 0 0 0.2 0.2 {}
N 120 -270 120 -250 {lab=pa}
N 120 -110 120 -90 {lab=na}
N 120 -190 120 -180 {lab=xb}
N 120 -180 120 -170 {lab=xb}
N 120 -180 150 -180 {lab=xb}
N 150 -180 150 -420 {lab=xb}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l11 sig_type=std_logic lab=db}
C {lab_pin.sym} 320 -330 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -220 0 0 {name=MPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -220 0 0 {name=l14 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 320 -220 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -140 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -140 0 0 {name=l16 sig_type=std_logic lab=ck}
C {lab_pin.sym} 320 -140 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=MNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -60 0 0 {name=l18 sig_type=std_logic lab=db}
C {lab_pin.sym} 320 -30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -60 0 1 {name=l20 sig_type=std_logic lab=vss}
N 320 -270 320 -250 {lab=pb}
N 320 -110 320 -90 {lab=nb}
N 320 -190 320 -180 {lab=x}
N 320 -180 320 -170 {lab=x}
N 320 -180 350 -180 {lab=x}
N 350 -180 350 60 {lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -220 0 0 {name=MPK1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -250 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -220 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {weak, the clocked stacks overdrive it} 430 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -140 0 0 {name=MNK1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -110 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -140 0 1 {name=l24 sig_type=std_logic lab=vss}
N 480 -220 480 -180 {lab=x}
N 480 -180 480 -140 {lab=x}
N 480 -180 450 -180 {lab=x}
N 450 -180 450 60 {lab=x}
N 520 -190 520 -180 {lab=xb}
N 520 -180 520 -170 {lab=xb}
N 520 -180 550 -180 {lab=xb}
N 550 -180 550 -420 {lab=xb}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -220 0 0 {name=MPK2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -250 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -220 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -140 0 0 {name=MNK2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -110 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -140 0 1 {name=l28 sig_type=std_logic lab=vss}
N 680 -220 680 -180 {lab=xb}
N 680 -180 680 -140 {lab=xb}
N 680 -180 650 -180 {lab=xb}
N 650 -180 650 -420 {lab=xb}
N 720 -190 720 -180 {lab=x}
N 720 -180 720 -170 {lab=x}
N 720 -180 750 -180 {lab=x}
N 750 -180 750 60 {lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -220 0 0 {name=MPQ l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -250 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -220 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {drives two switch gates, C_eld and 20 fF of wire} 830 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -140 0 0 {name=MNQ l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -110 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -140 0 1 {name=l32 sig_type=std_logic lab=vss}
N 880 -220 880 -180 {lab=xb}
N 880 -180 880 -140 {lab=xb}
N 880 -180 850 -180 {lab=xb}
N 850 -180 850 -420 {lab=xb}
N 920 -190 920 -180 {lab=q}
N 920 -180 920 -170 {lab=q}
N 920 -180 950 -180 {lab=q}
C {lab_pin.sym} 950 -180 0 1 {name=l33 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -220 0 0 {name=MPQB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -250 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -220 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -140 0 0 {name=MNQB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -110 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -140 0 1 {name=l37 sig_type=std_logic lab=vss}
N 1080 -220 1080 -180 {lab=x}
N 1080 -180 1080 -140 {lab=x}
N 1080 -180 1050 -180 {lab=x}
N 1050 -180 1050 60 {lab=x}
N 1120 -190 1120 -180 {lab=qb}
N 1120 -180 1120 -170 {lab=qb}
N 1120 -180 1150 -180 {lab=qb}
C {lab_pin.sym} 1150 -180 0 1 {name=l38 sig_type=std_logic lab=qb}
N 150 -420 550 -420 {lab=xb}
N 550 -420 650 -420 {lab=xb}
N 650 -420 850 -420 {lab=xb}
N 350 60 450 60 {lab=x}
N 450 60 750 60 {lab=x}
N 750 60 1050 60 {lab=x}
T {same as the d side, so x and xb move together} 350 -260 0 0 0.2 0.2 {}
T {half the PMOS width, as on the d side} 350 -20 0 0 0.2 0.2 {}
T {weak, as its partner} 630 -290 0 0 0.2 0.2 {}
T {long and narrow, holds the node only} 430 -90 0 0 0.2 0.2 {}
T {long and narrow, holds the node only} 630 -90 0 0 0.2 0.2 {}
T {half the PMOS width, for equal edges} 830 -90 0 0 0.2 0.2 {}
T {as the q driver, so q and qb are alike} 1030 -290 0 0 0.2 0.2 {}
T {half the PMOS width, for equal edges} 1030 -90 0 0 0.2 0.2 {}
