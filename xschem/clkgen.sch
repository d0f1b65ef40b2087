v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=CLK}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=CK}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=CKB}
T {Always-on pass gate in the CK path matches the extra inverter in the CKB path} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MR1 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=R}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {Receiver, sharpens the 100 ps external edge} 50 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MR2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=R}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {Receiver pull-down} 50 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MP1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l9 lab=P}
C {lab_pin.sym} 380 100 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 420 130 0 0 {name=l11 lab=R}
C {lab_pin.sym} 420 100 0 0 {name=l12 lab=VSS}
T {Always-on pass gate, delay of one inverter} 450 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l13 lab=R}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 420 -70 0 0 {name=l15 lab=P}
C {lab_pin.sym} 420 -100 0 0 {name=l16 lab=VDD}
T {Always-on pass gate PMOS half} 450 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MN1 l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 680 -100 0 0 {name=l18 lab=R}
C {lab_pin.sym} 720 -70 0 0 {name=l19 lab=PB}
C {lab_pin.sym} 720 -100 0 0 {name=l20 lab=VDD}
T {Inverter for the CKB phase, wide because its rise opens the latches} 750 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l21 lab=PB}
C {lab_pin.sym} 680 100 0 0 {name=l22 lab=R}
C {lab_pin.sym} 720 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l24 lab=VSS}
T {Inverter pull-down} 750 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MD1 l=0.13u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1080 -100 0 0 {name=l26 lab=P}
C {lab_pin.sym} 1120 -70 0 0 {name=l27 lab=CK}
C {lab_pin.sym} 1120 -100 0 0 {name=l28 lab=VDD}
T {CK driver, 10 latches and wire. Eight fingers keep the drain small, which sets the CK rise at ss_cold} 1150 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MD2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l29 lab=CK}
C {lab_pin.sym} 1080 100 0 0 {name=l30 lab=P}
C {lab_pin.sym} 1120 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 100 0 0 {name=l32 lab=VSS}
T {CK driver pull-down} 1150 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MD3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1380 -100 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 1420 -70 0 0 {name=l35 lab=CKB}
C {lab_pin.sym} 1420 -100 0 0 {name=l36 lab=VDD}
T {CKB driver, 10 latches, 10 comparators and wire, pull-down sized for the latch opening edge} 1450 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MD4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l37 lab=CKB}
C {lab_pin.sym} 1380 100 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 1420 130 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1420 100 0 0 {name=l40 lab=VSS}
T {CKB driver pull-down} 1450 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MX1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1780 -100 0 0 {name=l42 lab=CKB}
C {lab_pin.sym} 1820 -70 0 0 {name=l43 lab=CK}
C {lab_pin.sym} 1820 -100 0 0 {name=l44 lab=VDD}
T {Weak cross-coupled pair pulls the edges together} 1850 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MX2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l45 lab=CK}
C {lab_pin.sym} 1780 100 0 0 {name=l46 lab=CKB}
C {lab_pin.sym} 1820 130 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1820 100 0 0 {name=l48 lab=VSS}
T {Cross-coupled pull-down} 1850 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=MX3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 2080 -100 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 2120 -70 0 0 {name=l51 lab=CKB}
C {lab_pin.sym} 2120 -100 0 0 {name=l52 lab=VDD}
T {Matches MX1} 2150 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MX4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l53 lab=CKB}
C {lab_pin.sym} 2080 100 0 0 {name=l54 lab=CK}
C {lab_pin.sym} 2120 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2120 100 0 0 {name=l56 lab=VSS}
T {Matches MX2} 2150 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 300 0 0 {name=CW1 m=1 value=60f footprint=1206 device="wire load"}
C {lab_pin.sym} 1100 270 0 0 {name=l57 lab=CK}
C {lab_pin.sym} 1100 330 0 0 {name=l58 lab=VSS}
T {Wire load estimate, 300 um clock line along both flashes} 1150 260 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 300 0 0 {name=CW2 m=1 value=60f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 270 0 0 {name=l59 lab=CKB}
C {lab_pin.sym} 1400 330 0 0 {name=l60 lab=VSS}
T {Wire load estimate, 300 um clock line along both flashes} 1450 260 0 0 0.2 0.2 {}
