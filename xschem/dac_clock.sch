v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC retiming clock} 40 -620 0 0 0.6 0.6 {}
T {delay after the sampling edge} 40 -470 0 0 0.3 0.3 {}
T {complementary drive} 840 -470 0 0 0.3 0.3 {}
T {Two short-channel stages with MIM loads slow in the cold at 1.08 V, as the comparators
and NOR latches do, and two long-channel stages slow in the heat. Together they keep the
edge 214 to 471 ps after the last settled latch at the five corners (dac_retime,
comparators fed through 1 kohm).} 40 140 0 0 0.25 0.25 {}
C {ipin.sym} 40 -560 0 0 {name=p1 lab=clk}
C {ipin.sym} 140 -560 0 0 {name=p2 lab=pd}
C {opin.sym} 240 -560 0 0 {name=p3 lab=ck}
C {opin.sym} 340 -560 0 0 {name=p4 lab=ckb}
C {iopin.sym} 440 -560 0 0 {name=p5 lab=vsw}
C {iopin.sym} 540 -560 0 0 {name=p6 lab=vss}
C {lab_pin.sym} 50 -180 0 0 {name=l1 sig_type=std_logic lab=clk}
N 50 -180 80 -180 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -220 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -250 0 1 {name=l2 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 120 -220 0 1 {name=l3 sig_type=std_logic lab=vsw}
T {short channel, tracks the comparators in the cold} 60 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -140 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -110 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -140 0 1 {name=l5 sig_type=std_logic lab=vss}
N 80 -220 80 -180 {}
N 80 -180 80 -140 {}
N 120 -190 120 -180 {}
N 120 -180 120 -170 {}
N 120 -180 180 -180 {}
N 180 -180 280 -180 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -220 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -250 0 1 {name=l6 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 320 -220 0 1 {name=l7 sig_type=std_logic lab=vsw}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -140 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -140 0 1 {name=l9 sig_type=std_logic lab=vss}
N 280 -220 280 -180 {}
N 280 -180 280 -140 {}
N 320 -190 320 -180 {}
N 320 -180 320 -170 {}
N 320 -180 380 -180 {}
N 380 -180 480 -180 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -220 0 0 {name=MP3 l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -250 0 1 {name=l10 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 520 -220 0 1 {name=l11 sig_type=std_logic lab=vsw}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -140 0 0 {name=MN3 l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -110 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -140 0 1 {name=l13 sig_type=std_logic lab=vss}
N 480 -220 480 -180 {}
N 480 -180 480 -140 {}
N 520 -190 520 -180 {}
N 520 -180 520 -170 {}
N 520 -180 580 -180 {}
N 580 -180 680 -180 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -220 0 0 {name=MP4 l=0.6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -250 0 1 {name=l14 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 720 -220 0 1 {name=l15 sig_type=std_logic lab=vsw}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -140 0 0 {name=MN4 l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -110 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -140 0 1 {name=l17 sig_type=std_logic lab=vss}
N 680 -220 680 -180 {}
N 680 -180 680 -140 {}
N 720 -190 720 -180 {}
N 720 -180 720 -170 {}
N 720 -180 780 -180 {}
N 780 -180 880 -180 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -220 0 0 {name=MP5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -250 0 1 {name=l18 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 920 -220 0 1 {name=l19 sig_type=std_logic lab=vsw}
T {eight latch PMOS and the last inverter} 840 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -140 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -110 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -140 0 1 {name=l21 sig_type=std_logic lab=vss}
N 880 -220 880 -180 {}
N 880 -180 880 -140 {}
N 920 -190 920 -180 {}
N 920 -180 920 -170 {}
N 920 -180 1000 -180 {}
N 1000 -180 1080 -180 {}
C {lab_pin.sym} 1000 -180 0 1 {name=l22 sig_type=std_logic lab=ckb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -220 0 0 {name=MP6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -250 0 1 {name=l23 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1120 -220 0 1 {name=l24 sig_type=std_logic lab=vsw}
T {eight latch NMOS} 1060 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -140 0 0 {name=MN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -110 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -140 0 1 {name=l26 sig_type=std_logic lab=vss}
N 1080 -220 1080 -180 {}
N 1080 -180 1080 -140 {}
N 1120 -190 1120 -180 {}
N 1120 -180 1120 -170 {}
N 1120 -180 1200 -180 {}
C {lab_pin.sym} 1200 -180 0 1 {name=l27 sig_type=std_logic lab=ck}
C {sg13g2_pr/cap_cmim.sym} 180 -120 0 0 {name=C1 model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
N 180 -180 180 -150 {}
C {lab_pin.sym} 180 -90 0 1 {name=lc1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 380 -120 0 0 {name=C2 model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
N 380 -180 380 -150 {}
C {lab_pin.sym} 380 -90 0 1 {name=lc2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 20 0 0 {name=MC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -10 0 1 {name=l28 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 880 20 0 0 {name=l29 sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 50 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 20 0 1 {name=l31 sig_type=std_logic lab=vss}
T {clamps the lines low while the header is off} 840 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 20 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -10 0 1 {name=l32 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1080 20 0 0 {name=l33 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1120 50 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 20 0 1 {name=l35 sig_type=std_logic lab=vss}
T {as stage 1} 260 -290 0 0 0.2 0.2 {}
T {long L, delay that tracks the heat} 460 -290 0 0 0.2 0.2 {}
T {as stage 3} 660 -290 0 0 0.2 0.2 {}
T {half the PMOS width, for equal edges} 60 -60 0 0 0.2 0.2 {}
T {as stage 1} 260 -60 0 0 0.2 0.2 {}
T {half the PMOS width, long L} 460 -60 0 0 0.2 0.2 {}
T {as stage 3} 660 -60 0 0 0.2 0.2 {}
T {3.2 um square MIM load sets the stage delay} 140 -80 0 0 0.2 0.2 {}
T {3.2 um square MIM load sets the stage delay} 340 -80 0 0 0.2 0.2 {}
T {half the PMOS width, for equal edges} 860 -60 0 0 0.2 0.2 {}
T {half the PMOS width, for equal edges} 1060 -60 0 0 0.2 0.2 {}
