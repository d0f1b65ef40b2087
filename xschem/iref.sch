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
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VD1}
T {Divider unit, 60 kOhm, VREF at VDD/2 and 5 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RD2 w=0.5u l=116u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=VD1}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=VREF}
T {Divider unit, 60 kOhm, VREF at VDD/2 and 5 uA} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RD3 w=0.5u l=116u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=VREF}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=VD3}
T {Divider unit, 60 kOhm, VREF at VDD/2 and 5 uA} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RD4 w=0.5u l=116u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=VD3}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=VSS}
T {Divider unit, 60 kOhm, VREF at VDD/2 and 5 uA} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CREFH model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=VREF}
T {0.5 pF to VDD, with CREFL VREF follows supply steps at VDD/2} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CREFL model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 lab=VREF}
C {lab_pin.sym} 2000 30 0 0 {name=l12 lab=VSS}
T {0.5 pF to VSS} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPP l=4u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=G}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=X}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=VDD}
T {Pass device, 13.33 uA at VDD/2 over R_ref} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RR1 w=1u l=28.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l17 lab=X}
C {lab_pin.sym} 400 230 0 0 {name=l18 lab=RX1}
T {String unit, 7.5 kOhm, w=1u as the input resistors} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=RR2 w=1u l=28.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l19 lab=RX1}
C {lab_pin.sym} 800 230 0 0 {name=l20 lab=RX2}
T {String unit, 7.5 kOhm, w=1u as the input resistors} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RR3 w=1u l=28.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l21 lab=RX2}
C {lab_pin.sym} 1200 230 0 0 {name=l22 lab=RX3}
T {String unit, 7.5 kOhm, w=1u as the input resistors} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RR4 w=1u l=28.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l23 lab=RX3}
C {lab_pin.sym} 1600 230 0 0 {name=l24 lab=RX4}
T {String unit, 7.5 kOhm, w=1u as the input resistors} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=RR5 w=1u l=28.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 170 0 0 {name=l25 lab=RX4}
C {lab_pin.sym} 2000 230 0 0 {name=l26 lab=RX5}
T {String unit, 7.5 kOhm, w=1u as the input resistors} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RR6 w=1u l=28.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l27 lab=RX5}
C {lab_pin.sym} 0 430 0 0 {name=l28 lab=VSS}
T {String unit, 7.5 kOhm, w=1u as the input resistors} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MA1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l29 lab=DA}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=X}
C {lab_pin.sym} 420 430 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 420 400 0 0 {name=l32 lab=VSS}
T {Sense input, W/L 8 for a low Vdsat so G keeps it saturated at VDD/2} 440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MA2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l33 lab=G}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=VREF}
C {lab_pin.sym} 820 430 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 820 400 0 0 {name=l36 lab=VSS}
T {Reference input, output side} 840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MA3 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l38 lab=DA}
C {lab_pin.sym} 1220 430 0 0 {name=l39 lab=DA}
C {lab_pin.sym} 1220 400 0 0 {name=l40 lab=VDD}
T {Mirror load diode, near the pass device's Vgs so DA sits near G} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MA4 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1580 400 0 0 {name=l42 lab=DA}
C {lab_pin.sym} 1620 430 0 0 {name=l43 lab=G}
C {lab_pin.sym} 1620 400 0 0 {name=l44 lab=VDD}
T {Mirror load output} 1640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MT l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l45 lab=TAIL}
C {lab_pin.sym} 1980 400 0 0 {name=l46 lab=IBIAS}
C {lab_pin.sym} 2020 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=l48 lab=VSS}
T {Tail 5 uA in both modes, copy of the IB_REF diode} 2040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CG model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 0 630 0 0 {name=l50 lab=G}
T {0.5 pF, with the pass gates the dominant pole, kept small for a fast start} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPC l=4u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l52 lab=G}
C {lab_pin.sym} 420 630 0 0 {name=l53 lab=ND}
C {lab_pin.sym} 420 600 0 0 {name=l54 lab=VDD}
T {Copy of the pass device, its drain at ND near X (VDD/2)} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MND l=3u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l55 lab=NX}
C {lab_pin.sym} 780 600 0 0 {name=l56 lab=ND}
C {lab_pin.sym} 820 630 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l58 lab=VSS}
T {Output diode, W/L 0.75 so ND sits near X and holds two Vdsat at ff_hot, 6.75 um2 so the DAC copies match within 1 %} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MO1 l=3u w=2.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l59 lab=NO1}
C {lab_pin.sym} 1180 600 0 0 {name=l60 lab=ND}
C {lab_pin.sym} 1220 630 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l62 lab=VSS}
T {DAC1 reference sink, 4.4 % above MND so that R_FF trim codes 4 and 5 take the DAC1 spread (model)} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MO3 l=3u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l63 lab=NO3}
C {lab_pin.sym} 1580 600 0 0 {name=l64 lab=ND}
C {lab_pin.sym} 1620 630 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l66 lab=VSS}
T {DAC3 reference sink, matched to MND} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MPB l=4u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1980 600 0 0 {name=l68 lab=G}
C {lab_pin.sym} 2020 630 0 0 {name=l69 lab=VBC}
C {lab_pin.sym} 2020 600 0 0 {name=l70 lab=VDD}
T {Third copy of the pass device, feeds the cascode bias} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MBD l=1u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l71 lab=VBC}
C {lab_pin.sym} -20 800 0 0 {name=l72 lab=VBC}
C {lab_pin.sym} 20 830 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l74 lab=VSS}
T {Cascode bias diode, sets NX between the sinks' Vdsat at ss_cold and MCD's at ff_hot} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MCD l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l75 lab=ND}
C {lab_pin.sym} 380 800 0 0 {name=l76 lab=VBC}
C {lab_pin.sym} 420 830 0 0 {name=l77 lab=NX}
C {lab_pin.sym} 420 800 0 0 {name=l78 lab=VSS}
T {Cascode of the output diode, wide for the least Vdsat} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MC1 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l79 lab=IREF1}
C {lab_pin.sym} 780 800 0 0 {name=l80 lab=VBC}
C {lab_pin.sym} 820 830 0 0 {name=l81 lab=NO1}
C {lab_pin.sym} 820 800 0 0 {name=l82 lab=VSS}
T {Cascode of the DAC1 reference sink, matched to MCD} 840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MC3 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l83 lab=IREF3}
C {lab_pin.sym} 1180 800 0 0 {name=l84 lab=VBC}
C {lab_pin.sym} 1220 830 0 0 {name=l85 lab=NO3}
C {lab_pin.sym} 1220 800 0 0 {name=l86 lab=VSS}
T {Cascode of the DAC3 reference sink, matched to MCD} 1240 840 0 0 0.2 0.2 {}
