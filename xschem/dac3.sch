v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC3: seven PMOS units steered into the Gm2 fold nodes} -600 -900 0 0 0.4 0.4 {}
C {iopin.sym} -600 -820 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -780 0 0 {name=p2 lab=XP}
C {iopin.sym} -600 -740 0 0 {name=p3 lab=XN}
C {iopin.sym} -600 -700 0 0 {name=p4 lab=D0}
C {iopin.sym} -600 -660 0 0 {name=p5 lab=D1}
C {iopin.sym} -600 -620 0 0 {name=p6 lab=D2}
C {iopin.sym} -600 -580 0 0 {name=p7 lab=D3}
C {iopin.sym} -600 -540 0 0 {name=p8 lab=D4}
C {iopin.sym} -600 -500 0 0 {name=p9 lab=D5}
C {iopin.sym} -600 -460 0 0 {name=p10 lab=D6}
C {iopin.sym} -600 -420 0 0 {name=p11 lab=DB0}
C {iopin.sym} -600 -380 0 0 {name=p12 lab=DB1}
C {iopin.sym} -600 -340 0 0 {name=p13 lab=DB2}
C {iopin.sym} -600 -300 0 0 {name=p14 lab=DB3}
C {iopin.sym} -600 -260 0 0 {name=p15 lab=DB4}
C {iopin.sym} -600 -220 0 0 {name=p16 lab=DB5}
C {iopin.sym} -600 -180 0 0 {name=p17 lab=DB6}
C {iopin.sym} -600 -140 0 0 {name=p18 lab=IREF}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MREF l=2u w=112u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 20 -330 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {reference diode for 13.33 uA, 7/3 of a unit} 40 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MU0 l=2u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=NU0}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VDD}
T {unit 5.71 uA, wide for a low Vdsat below the fold node} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MSP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=D0}
C {lab_pin.sym} 20 270 0 0 {name=l10 lab=NU0}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=XP}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=VDD}
T {to XP when the bit is 0, 2u for a small drop} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MSN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l13 lab=DB0}
C {lab_pin.sym} 20 570 0 0 {name=l14 lab=NU0}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=XN}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=VDD}
T {to XN when the bit is 1, 2u for a small drop} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MU1 l=2u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=IREF}
C {lab_pin.sym} 420 -30 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=NU1}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=VDD}
T {matched to MU0} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MSP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l21 lab=D1}
C {lab_pin.sym} 420 270 0 0 {name=l22 lab=NU1}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=XP}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=VDD}
T {to XP when the bit is 0, 2u for a small drop} 440 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MSN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l25 lab=DB1}
C {lab_pin.sym} 420 570 0 0 {name=l26 lab=NU1}
C {lab_pin.sym} 420 630 0 0 {name=l27 lab=XN}
C {lab_pin.sym} 420 600 0 0 {name=l28 lab=VDD}
T {to XN when the bit is 1, 2u for a small drop} 440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MU2 l=2u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l29 lab=IREF}
C {lab_pin.sym} 820 -30 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l31 lab=NU2}
C {lab_pin.sym} 820 0 0 0 {name=l32 lab=VDD}
T {matched to MU0} 840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MSP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l33 lab=D2}
C {lab_pin.sym} 820 270 0 0 {name=l34 lab=NU2}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=XP}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=VDD}
T {to XP when the bit is 0, 2u for a small drop} 840 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MSN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l37 lab=DB2}
C {lab_pin.sym} 820 570 0 0 {name=l38 lab=NU2}
C {lab_pin.sym} 820 630 0 0 {name=l39 lab=XN}
C {lab_pin.sym} 820 600 0 0 {name=l40 lab=VDD}
T {to XN when the bit is 1, 2u for a small drop} 840 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MU3 l=2u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l41 lab=IREF}
C {lab_pin.sym} 1220 -30 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l43 lab=NU3}
C {lab_pin.sym} 1220 0 0 0 {name=l44 lab=VDD}
T {matched to MU0} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MSP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l45 lab=D3}
C {lab_pin.sym} 1220 270 0 0 {name=l46 lab=NU3}
C {lab_pin.sym} 1220 330 0 0 {name=l47 lab=XP}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=VDD}
T {to XP when the bit is 0, 2u for a small drop} 1240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MSN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l49 lab=DB3}
C {lab_pin.sym} 1220 570 0 0 {name=l50 lab=NU3}
C {lab_pin.sym} 1220 630 0 0 {name=l51 lab=XN}
C {lab_pin.sym} 1220 600 0 0 {name=l52 lab=VDD}
T {to XN when the bit is 1, 2u for a small drop} 1240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MU4 l=2u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l53 lab=IREF}
C {lab_pin.sym} 1620 -30 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=l55 lab=NU4}
C {lab_pin.sym} 1620 0 0 0 {name=l56 lab=VDD}
T {matched to MU0} 1640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MSP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l57 lab=D4}
C {lab_pin.sym} 1620 270 0 0 {name=l58 lab=NU4}
C {lab_pin.sym} 1620 330 0 0 {name=l59 lab=XP}
C {lab_pin.sym} 1620 300 0 0 {name=l60 lab=VDD}
T {to XP when the bit is 0, 2u for a small drop} 1640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MSN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l61 lab=DB4}
C {lab_pin.sym} 1620 570 0 0 {name=l62 lab=NU4}
C {lab_pin.sym} 1620 630 0 0 {name=l63 lab=XN}
C {lab_pin.sym} 1620 600 0 0 {name=l64 lab=VDD}
T {to XN when the bit is 1, 2u for a small drop} 1640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MU5 l=2u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l65 lab=IREF}
C {lab_pin.sym} 2020 -30 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 2020 30 0 0 {name=l67 lab=NU5}
C {lab_pin.sym} 2020 0 0 0 {name=l68 lab=VDD}
T {matched to MU0} 2040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MSP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l69 lab=D5}
C {lab_pin.sym} 2020 270 0 0 {name=l70 lab=NU5}
C {lab_pin.sym} 2020 330 0 0 {name=l71 lab=XP}
C {lab_pin.sym} 2020 300 0 0 {name=l72 lab=VDD}
T {to XP when the bit is 0, 2u for a small drop} 2040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MSN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l73 lab=DB5}
C {lab_pin.sym} 2020 570 0 0 {name=l74 lab=NU5}
C {lab_pin.sym} 2020 630 0 0 {name=l75 lab=XN}
C {lab_pin.sym} 2020 600 0 0 {name=l76 lab=VDD}
T {to XN when the bit is 1, 2u for a small drop} 2040 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MU6 l=2u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l77 lab=IREF}
C {lab_pin.sym} 2420 -30 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 2420 30 0 0 {name=l79 lab=NU6}
C {lab_pin.sym} 2420 0 0 0 {name=l80 lab=VDD}
T {matched to MU0} 2440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MSP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l81 lab=D6}
C {lab_pin.sym} 2420 270 0 0 {name=l82 lab=NU6}
C {lab_pin.sym} 2420 330 0 0 {name=l83 lab=XP}
C {lab_pin.sym} 2420 300 0 0 {name=l84 lab=VDD}
T {to XP when the bit is 0, 2u for a small drop} 2440 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MSN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 600 0 0 {name=l85 lab=DB6}
C {lab_pin.sym} 2420 570 0 0 {name=l86 lab=NU6}
C {lab_pin.sym} 2420 630 0 0 {name=l87 lab=XN}
C {lab_pin.sym} 2420 600 0 0 {name=l88 lab=VDD}
T {to XN when the bit is 1, 2u for a small drop} 2440 580 0 0 0.2 0.2 {}
