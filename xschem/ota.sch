v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA, PMOS input, fully differential} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -400 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -400 -240 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 -80 0 0 {name=p10 lab=SENP}
C {iopin.sym} -400 -40 0 0 {name=p11 lab=SENN}
T {common-mode sense inputs, joined to OUTP and OUTN outside so a bench can open the CMFB loop there} -380 -60 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p7 lab=VCMO}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=IBIAS}
C {iopin.sym} -400 -120 0 0 {name=p9 lab=MODE}
T {MODE has no load here: the bias cell halves IB_OTA for 50 MS/s, and the whole OTA scales with it} -360 -130 0 0 0.2 0.2 {}

T {bias input} 0 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MB l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 -430 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
T {reference diode, 20 uA from IB_OTA, wide for the tail's low Vdsat} 40 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MT l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 20 -230 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=VDD}
T {tail 5x reference, 100 uA; 40u so it stays saturated at ss_cold under the PMOS pair} 40 -220 0 0 0.2 0.2 {}

T {input pair} 300 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 320 -430 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 320 -370 0 0 {name=l11 lab=X1}
C {lab_pin.sym} 320 -400 0 0 {name=l12 lab=TAIL}
T {moderate inversion for gm/Id near 15; L=0.5u lowers Vth for the 0.3 VDD input level} 340 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 320 -230 0 0 {name=l14 lab=TAIL}
C {lab_pin.sym} 320 -170 0 0 {name=l15 lab=X2}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=TAIL}
T {matched to M1} 340 -220 0 0 0.2 0.2 {}

T {first-stage loads with resistive common-mode sense} 700 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -400 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -400 0 0 {name=l17 lab=CMX}
C {lab_pin.sym} 720 -430 0 0 {name=l18 lab=X1}
C {lab_pin.sym} 720 -370 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 720 -400 0 0 {name=l20 lab=VSS}
T {50 uA load, sets the second-stage Vgs} 740 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -200 0 0 {name=l21 lab=CMX}
C {lab_pin.sym} 720 -230 0 0 {name=l22 lab=X2}
C {lab_pin.sym} 720 -170 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 720 -200 0 0 {name=l24 lab=VSS}
T {matched to M3} 740 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -400 0 0 {name=RC1 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -430 0 0 {name=l25 lab=X1}
C {lab_pin.sym} 1000 -370 0 0 {name=l26 lab=CMX}
T {104 kOhm, far above 1/gm of the load, so the first stage keeps its gain} 1020 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=RC2 w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l27 lab=X2}
C {lab_pin.sym} 1000 -170 0 0 {name=l28 lab=CMX}
T {matched to RC1} 1020 -220 0 0 0.2 0.2 {}

T {second stage} 0 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M5 l=1u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l29 lab=X1}
C {lab_pin.sym} 20 70 0 0 {name=l30 lab=OUTP}
C {lab_pin.sym} 20 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l32 lab=VSS}
T {3x M3, 150 uA for 1.5 mS against the V1 load} 40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 l=1u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=X2}
C {lab_pin.sym} 20 270 0 0 {name=l34 lab=OUTN}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VSS}
T {matched to M5} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M7 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l37 lab=CMP}
C {lab_pin.sym} 320 70 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 320 130 0 0 {name=l39 lab=OUTP}
C {lab_pin.sym} 320 100 0 0 {name=l40 lab=VDD}
T {10x M11, 150 uA, 0.25 V headroom at the top of the V1 swing} 340 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M8 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l41 lab=CMP}
C {lab_pin.sym} 320 270 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 320 330 0 0 {name=l43 lab=OUTN}
C {lab_pin.sym} 320 300 0 0 {name=l44 lab=VDD}
T {matched to M7} 340 280 0 0 0.2 0.2 {}

T {Miller compensation with nulling resistor} 700 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=RZ1 w=1e-6 l=7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 70 0 0 {name=l45 lab=OUTP}
C {lab_pin.sym} 700 130 0 0 {name=l46 lab=Z1}
T {about 2 kOhm, above 1/gm of M5, so the zero sits in the left half plane near 0.5 GHz and adds lead at the integrator crossover} 720 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=CC1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l47 lab=Z1}
C {lab_pin.sym} 900 130 0 0 {name=l48 lab=X1}
T {0.22 pF sets the OTA unity gain near 400 MHz} 920 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 300 0 0 {name=RZ2 w=1e-6 l=7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 270 0 0 {name=l49 lab=OUTN}
C {lab_pin.sym} 700 330 0 0 {name=l50 lab=Z2}
T {matched to RZ1} 720 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=CC2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l51 lab=Z2}
C {lab_pin.sym} 900 330 0 0 {name=l52 lab=X2}
T {matched to CC1} 920 280 0 0 0.2 0.2 {}

T {output common-mode feedback to VCMO} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RS1 w=0.5e-6 l=120e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l53 lab=SENP}
C {lab_pin.sym} 0 630 0 0 {name=l54 lab=VCMS}
T {62 kOhm sense, small next to R_LF so V1 is barely loaded} 20 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RS2 w=0.5e-6 l=120e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l55 lab=SENN}
C {lab_pin.sym} 0 830 0 0 {name=l56 lab=VCMS}
T {matched to RS1} 20 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 600 0 0 {name=CS1 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 570 0 0 {name=l85 lab=SENP}
C {lab_pin.sym} 150 630 0 0 {name=l86 lab=VCMS}
T {60 fF across RS1, a lead that lifts the common-mode phase margin} 170 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 800 0 0 {name=CS2 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 770 0 0 {name=l87 lab=SENN}
C {lab_pin.sym} 150 830 0 0 {name=l88 lab=VCMS}
T {matched to CS1} 170 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l57 lab=VCMO}
C {lab_pin.sym} 320 570 0 0 {name=l58 lab=CMP}
C {lab_pin.sym} 320 630 0 0 {name=l59 lab=CMTA}
C {lab_pin.sym} 320 600 0 0 {name=l60 lab=VSS}
T {NMOS pair fits the 0.65 VDD level at ss_cold} 340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l61 lab=VCMS}
C {lab_pin.sym} 320 770 0 0 {name=l62 lab=CMD}
C {lab_pin.sym} 320 830 0 0 {name=l63 lab=CMTB}
C {lab_pin.sym} 320 800 0 0 {name=l64 lab=VSS}
T {matched to M9} 340 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M11 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l65 lab=CMP}
C {lab_pin.sym} 620 570 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 620 630 0 0 {name=l67 lab=CMP}
C {lab_pin.sym} 620 600 0 0 {name=l68 lab=VDD}
T {diode, 15 uA, mirrors 1:10 into M7 and M8} 640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M12 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l69 lab=CMD}
C {lab_pin.sym} 620 770 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 620 830 0 0 {name=l71 lab=CMD}
C {lab_pin.sym} 620 800 0 0 {name=l72 lab=VDD}
T {balances M11} 640 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M13A l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l73 lab=NB}
C {lab_pin.sym} 920 570 0 0 {name=l74 lab=CMTA}
C {lab_pin.sym} 920 630 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l76 lab=VSS}
T {half of the 30 uA tail, 0.75x M15} 940 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M13B l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l73b lab=NB}
C {lab_pin.sym} 920 370 0 0 {name=l74b lab=CMTB}
C {lab_pin.sym} 920 430 0 0 {name=l75b lab=VSS}
C {lab_pin.sym} 920 400 0 0 {name=l76b lab=VSS}
T {matched to M13A} 940 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 400 0 0 {name=RD w=0.5e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 370 0 0 {name=lRDa lab=CMTA}
C {lab_pin.sym} 1100 430 0 0 {name=lRDb lab=CMTB}
T {20 kOhm degeneration cuts the CM loop's gain about threefold, so its unity gain stays below the CMP pole} 1120 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=M14 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l77 lab=IBIAS}
C {lab_pin.sym} 920 770 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 920 830 0 0 {name=l79 lab=NB}
C {lab_pin.sym} 920 800 0 0 {name=l80 lab=VDD}
T {copies the 20 uA reference into the NMOS side, matched to MB} 940 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M15 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l81 lab=NB}
C {lab_pin.sym} 1220 770 0 0 {name=l82 lab=NB}
C {lab_pin.sym} 1220 830 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l84 lab=VSS}
T {NMOS reference diode} 1240 780 0 0 0.2 0.2 {}
