v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=iin}
C {opin.sym} -400 40 0 0 {name=p2 lab=tap0}
C {opin.sym} -400 80 0 0 {name=p3 lab=tap1}
C {opin.sym} -400 120 0 0 {name=p4 lab=tap2}
C {opin.sym} -400 160 0 0 {name=p5 lab=tap3}
C {opin.sym} -400 200 0 0 {name=p6 lab=vcmr}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l8 lab=n1}
C {lab_pin.sym} 0 30 0 1 {name=l9 lab=vss}
T {4 um for precision, 125.1 ohm unit at tt from the model} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=4e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l10 lab=n2}
C {lab_pin.sym} 400 30 0 1 {name=l11 lab=n1}
T {4 um for precision, 125.1 ohm unit at tt from the model} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R3 w=4e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l12 lab=n3}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=n2}
T {4 um for precision, 125.1 ohm unit at tt from the model} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R4 w=4e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l14 lab=n4}
C {lab_pin.sym} 1200 30 0 1 {name=l15 lab=n3}
T {4 um for precision, 125.1 ohm unit at tt from the model} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R5 w=4e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l16 lab=n5}
C {lab_pin.sym} 1600 30 0 1 {name=l17 lab=n4}
T {4 um for precision, 125.1 ohm unit at tt from the model} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R6 w=4e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=l18 lab=n6}
C {lab_pin.sym} 0 290 0 1 {name=l19 lab=n5}
T {4 um for precision, 125.1 ohm unit at tt from the model} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 260 0 0 {name=R7 w=4e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 230 0 1 {name=l20 lab=n7}
C {lab_pin.sym} 400 290 0 1 {name=l21 lab=n6}
T {4 um for precision, 125.1 ohm unit at tt from the model} 340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 260 0 0 {name=R8 w=4e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 230 0 1 {name=l22 lab=n8}
C {lab_pin.sym} 800 290 0 1 {name=l23 lab=n7}
T {4 um for precision, 125.1 ohm unit at tt from the model} 740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=R9 w=4e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 230 0 1 {name=l24 lab=tap0}
C {lab_pin.sym} 1200 290 0 1 {name=l25 lab=n8}
T {4 um for precision, 125.1 ohm unit at tt from the model} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=R10 w=4e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 230 0 1 {name=l26 lab=n10}
C {lab_pin.sym} 1600 290 0 1 {name=l27 lab=tap0}
T {4 um for precision, 125.1 ohm unit at tt from the model} 1540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R11 w=4e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 1 {name=l28 lab=tap1}
C {lab_pin.sym} 0 550 0 1 {name=l29 lab=n10}
T {4 um for precision, 125.1 ohm unit at tt from the model} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 520 0 0 {name=R12 w=4e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 490 0 1 {name=l30 lab=vcmr}
C {lab_pin.sym} 400 550 0 1 {name=l31 lab=tap1}
T {4 um for precision, 125.1 ohm unit at tt from the model} 340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 520 0 0 {name=R13 w=4e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 490 0 1 {name=l32 lab=tap2}
C {lab_pin.sym} 800 550 0 1 {name=l33 lab=vcmr}
T {4 um for precision, 125.1 ohm unit at tt from the model} 740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=R14 w=4e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 490 0 1 {name=l34 lab=n14}
C {lab_pin.sym} 1200 550 0 1 {name=l35 lab=tap2}
T {4 um for precision, 125.1 ohm unit at tt from the model} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 520 0 0 {name=R15 w=4e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 490 0 1 {name=l36 lab=tap3}
C {lab_pin.sym} 1600 550 0 1 {name=l37 lab=n14}
T {4 um for precision, 125.1 ohm unit at tt from the model} 1540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R16 w=4e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 1 {name=l38 lab=iin}
C {lab_pin.sym} 0 810 0 1 {name=l39 lab=tap3}
T {4 um for precision, 125.1 ohm unit at tt from the model} -60 840 0 0 0.2 0.2 {}
