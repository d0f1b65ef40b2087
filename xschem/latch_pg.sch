v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=D}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=CK}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=CKB}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=Q}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=QB}
T {Transparent while CK is high, both storage nodes written at once} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MI1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=DB}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {Input buffer, drives TG2 and the second buffer} 50 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=DB}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=D}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {Input buffer pull-down} 50 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MI3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=DB}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=DD}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDD}
T {Same drive as MI1 so X and XB charge alike} 350 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MI4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=DD}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=DB}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=VSS}
T {Matches MI2} 350 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MG1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l17 lab=X}
C {lab_pin.sym} 680 100 0 0 {name=l18 lab=CK}
C {lab_pin.sym} 720 130 0 0 {name=l19 lab=DD}
C {lab_pin.sym} 720 100 0 0 {name=l20 lab=VSS}
T {Pass gate into X} 750 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MG2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l21 lab=DD}
C {lab_pin.sym} 680 -100 0 0 {name=l22 lab=CKB}
C {lab_pin.sym} 720 -70 0 0 {name=l23 lab=X}
C {lab_pin.sym} 720 -100 0 0 {name=l24 lab=VDD}
T {Pass gate PMOS half} 750 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MG3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l25 lab=XB}
C {lab_pin.sym} 980 100 0 0 {name=l26 lab=CK}
C {lab_pin.sym} 1020 130 0 0 {name=l27 lab=DB}
C {lab_pin.sym} 1020 100 0 0 {name=l28 lab=VSS}
T {Matches MG1} 1050 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MG4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l29 lab=DB}
C {lab_pin.sym} 980 -100 0 0 {name=l30 lab=CKB}
C {lab_pin.sym} 1020 -70 0 0 {name=l31 lab=XB}
C {lab_pin.sym} 1020 -100 0 0 {name=l32 lab=VDD}
T {Matches MG2} 1050 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MK1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1380 -300 0 0 {name=l34 lab=CK}
C {lab_pin.sym} 1420 -270 0 0 {name=l35 lab=KP}
C {lab_pin.sym} 1420 -300 0 0 {name=l36 lab=VDD}
T {Keeper header, off while transparent} 1450 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l37 lab=KP}
C {lab_pin.sym} 1280 -100 0 0 {name=l38 lab=XB}
C {lab_pin.sym} 1320 -70 0 0 {name=l39 lab=X}
C {lab_pin.sym} 1320 -100 0 0 {name=l40 lab=VDD}
T {Weak keeper} 1350 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MK3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l41 lab=KP}
C {lab_pin.sym} 1580 -100 0 0 {name=l42 lab=X}
C {lab_pin.sym} 1620 -70 0 0 {name=l43 lab=XB}
C {lab_pin.sym} 1620 -100 0 0 {name=l44 lab=VDD}
T {Weak keeper} 1650 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MK4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l45 lab=X}
C {lab_pin.sym} 1280 100 0 0 {name=l46 lab=XB}
C {lab_pin.sym} 1320 130 0 0 {name=l47 lab=KN}
C {lab_pin.sym} 1320 100 0 0 {name=l48 lab=VSS}
T {Weak keeper} 1350 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MK5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l49 lab=XB}
C {lab_pin.sym} 1580 100 0 0 {name=l50 lab=X}
C {lab_pin.sym} 1620 130 0 0 {name=l51 lab=KN}
C {lab_pin.sym} 1620 100 0 0 {name=l52 lab=VSS}
T {Weak keeper} 1650 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MK6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l53 lab=KN}
C {lab_pin.sym} 1380 300 0 0 {name=l54 lab=CKB}
C {lab_pin.sym} 1420 330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 300 0 0 {name=l56 lab=VSS}
T {Keeper footer, off while transparent} 1450 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=MO1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1980 -100 0 0 {name=l58 lab=XB}
C {lab_pin.sym} 2020 -70 0 0 {name=l59 lab=Q}
C {lab_pin.sym} 2020 -100 0 0 {name=l60 lab=VDD}
T {Drives 60 fF of DAC gates and pin} 2050 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MO2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l61 lab=Q}
C {lab_pin.sym} 1980 100 0 0 {name=l62 lab=XB}
C {lab_pin.sym} 2020 130 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2020 100 0 0 {name=l64 lab=VSS}
T {Drives 60 fF} 2050 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -100 0 0 {name=MO3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 2280 -100 0 0 {name=l66 lab=X}
C {lab_pin.sym} 2320 -70 0 0 {name=l67 lab=QB}
C {lab_pin.sym} 2320 -100 0 0 {name=l68 lab=VDD}
T {Matches MO1} 2350 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=MO4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 0 {name=l69 lab=QB}
C {lab_pin.sym} 2280 100 0 0 {name=l70 lab=X}
C {lab_pin.sym} 2320 130 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2320 100 0 0 {name=l72 lab=VSS}
T {Matches MO2} 2350 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 300 0 0 {name=CW1 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 270 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 2000 330 0 0 {name=l74 lab=VSS}
T {Wire load estimate, 40 um to the DAC switches} 2050 260 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 300 0 0 {name=CW2 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 2300 270 0 0 {name=l75 lab=QB}
C {lab_pin.sym} 2300 330 0 0 {name=l76 lab=VSS}
T {Wire load estimate, 40 um to the DAC switches} 2350 260 0 0 0.2 0.2 {}
