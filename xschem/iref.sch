v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -400 120 0 0 {name=p4 lab=IREF1}
C {iopin.sym} -400 160 0 0 {name=p5 lab=IREF3}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RD1 w=0.5u l=116u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VREF}
T {Divider top, 60 kOhm, 5 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RD2 w=0.5u l=116u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=VREF}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=VD2}
T {Divider unit, 60 kOhm} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RD3 w=0.5u l=116u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=VD2}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=VD3}
T {Divider unit, 60 kOhm} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RD4 w=0.5u l=116u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=VD3}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=VSS}
T {Divider unit, 60 kOhm} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CREF model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=VREF}
T {1 pF to VDD so VREF follows fast supply steps} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPP l=4u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l12 lab=G}
C {lab_pin.sym} 2020 30 0 0 {name=l13 lab=X}
C {lab_pin.sym} 2020 0 0 0 {name=l14 lab=VDD}
T {Pass device, 13.33 uA, L=4u so the copy matches at 0.3 V drain drop} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RR1 w=1u l=28.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l15 lab=X}
C {lab_pin.sym} 0 230 0 0 {name=l16 lab=RX1}
T {String unit, 7.5 kOhm, w=1u as the input resistors} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RR2 w=1u l=28.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l17 lab=RX1}
C {lab_pin.sym} 400 230 0 0 {name=l18 lab=RX2}
T {String unit, 7.5 kOhm, w=1u as the input resistors} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=RR3 w=1u l=28.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l19 lab=RX2}
C {lab_pin.sym} 800 230 0 0 {name=l20 lab=RX3}
T {String unit, 7.5 kOhm, w=1u as the input resistors} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RR4 w=1u l=28.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l21 lab=RX3}
C {lab_pin.sym} 1200 230 0 0 {name=l22 lab=RX4}
T {String unit, 7.5 kOhm, w=1u as the input resistors} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RR5 w=1u l=28.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l23 lab=RX4}
C {lab_pin.sym} 1600 230 0 0 {name=l24 lab=RX5}
T {String unit, 7.5 kOhm, w=1u as the input resistors} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=RR6 w=1u l=28.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 170 0 0 {name=l25 lab=RX5}
C {lab_pin.sym} 2000 230 0 0 {name=l26 lab=RX6}
T {String unit, 7.5 kOhm, w=1u as the input resistors} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RR7 w=1u l=28.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l27 lab=RX6}
C {lab_pin.sym} 0 430 0 0 {name=l28 lab=RX7}
T {String unit, 7.5 kOhm, w=1u as the input resistors} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RR8 w=1u l=28.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l29 lab=RX7}
C {lab_pin.sym} 400 430 0 0 {name=l30 lab=RX8}
T {String unit, 7.5 kOhm, w=1u as the input resistors} 440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RR9 w=1u l=28.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l31 lab=RX8}
C {lab_pin.sym} 800 430 0 0 {name=l32 lab=VSS}
T {String unit, 7.5 kOhm, w=1u as the input resistors} 840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPC l=4u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l34 lab=G}
C {lab_pin.sym} 1220 430 0 0 {name=l35 lab=ND}
C {lab_pin.sym} 1220 400 0 0 {name=l36 lab=VDD}
T {Copy of the pass device} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MND l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l37 lab=NX}
C {lab_pin.sym} 1580 400 0 0 {name=l38 lab=ND}
C {lab_pin.sym} 1620 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l40 lab=VSS}
T {Output diode, 13.33 uA, its gate on top of the cascode (wide swing)} 1640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MO1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l41 lab=NO1}
C {lab_pin.sym} 1980 400 0 0 {name=l42 lab=ND}
C {lab_pin.sym} 2020 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=l44 lab=VSS}
T {DAC1 reference sink} 2040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MO3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l45 lab=NO3}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=ND}
C {lab_pin.sym} 20 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l48 lab=VSS}
T {DAC3 reference sink} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MA1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l49 lab=DA}
C {lab_pin.sym} 380 600 0 0 {name=l50 lab=X}
C {lab_pin.sym} 420 630 0 0 {name=l51 lab=TAIL}
C {lab_pin.sym} 420 600 0 0 {name=l52 lab=VSS}
T {Sense input, long so the tail stays low at 0.75 VDD} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MA2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l53 lab=G}
C {lab_pin.sym} 780 600 0 0 {name=l54 lab=VREF}
C {lab_pin.sym} 820 630 0 0 {name=l55 lab=TAIL}
C {lab_pin.sym} 820 600 0 0 {name=l56 lab=VSS}
T {Reference input, output side} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MA3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l58 lab=DA}
C {lab_pin.sym} 1220 630 0 0 {name=l59 lab=DA}
C {lab_pin.sym} 1220 600 0 0 {name=l60 lab=VDD}
T {Mirror load diode} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MA4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l62 lab=DA}
C {lab_pin.sym} 1620 630 0 0 {name=l63 lab=G}
C {lab_pin.sym} 1620 600 0 0 {name=l64 lab=VDD}
T {Mirror load output} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MT l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l65 lab=TAIL}
C {lab_pin.sym} 1980 600 0 0 {name=l66 lab=IBIAS}
C {lab_pin.sym} 2020 630 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l68 lab=VSS}
T {Tail, copy of the IB_CMP diode, 10 uA or 5 uA} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CG model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 0 830 0 0 {name=l70 lab=G}
T {0.5 pF, with the pass gates the dominant pole, kept small for a fast start} 40 840 0 0 0.2 0.2 {}
T {wide-swing cascodes, so the mirror drains sit at equal voltages} 0 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPB l=4u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l200 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l201 lab=G}
C {lab_pin.sym} 20 1030 0 0 {name=l202 lab=VBC}
C {lab_pin.sym} 20 1000 0 0 {name=l203 lab=VDD}
T {Third copy of the pass device, feeds the cascode bias} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MBD l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l204 lab=VBC}
C {lab_pin.sym} 380 1000 0 0 {name=l205 lab=VBC}
C {lab_pin.sym} 420 1030 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 420 1000 0 0 {name=l207 lab=VSS}
T {Cascode bias diode, a quarter of MND, about one Vdsat above its gate} 440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MCD l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l208 lab=ND}
C {lab_pin.sym} 780 1000 0 0 {name=l209 lab=VBC}
C {lab_pin.sym} 820 1030 0 0 {name=l210 lab=NX}
C {lab_pin.sym} 820 1000 0 0 {name=l211 lab=VSS}
T {Cascode of the output diode, short for a low Vgs} 840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MC1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l212 lab=IREF1}
C {lab_pin.sym} 1180 1000 0 0 {name=l213 lab=VBC}
C {lab_pin.sym} 1220 1030 0 0 {name=l214 lab=NO1}
C {lab_pin.sym} 1220 1000 0 0 {name=l215 lab=VSS}
T {Cascode of the DAC1 reference sink, matched to MCD} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MC3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l216 lab=IREF3}
C {lab_pin.sym} 1580 1000 0 0 {name=l217 lab=VBC}
C {lab_pin.sym} 1620 1030 0 0 {name=l218 lab=NO3}
C {lab_pin.sym} 1620 1000 0 0 {name=l219 lab=VSS}
T {Cascode of the DAC3 reference sink, matched to MCD} 1640 1040 0 0 0.2 0.2 {}
