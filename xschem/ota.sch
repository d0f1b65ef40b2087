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
C {iopin.sym} -400 -200 0 0 {name=p7 lab=SENP}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=SENN}
C {iopin.sym} -400 -120 0 0 {name=p9 lab=VCMO}
C {iopin.sym} -400 -80 0 0 {name=p10 lab=IBIAS}
C {iopin.sym} -400 -40 0 0 {name=p11 lab=MODE}
T {common-mode sense inputs, joined to OUTP and OUTN outside so a bench can open the CMFB loop there} -380 -60 0 0 0.2 0.2 {}
T {MODE is high at 50 MS/s and switches in the second Miller capacitors} -360 -130 0 0 0.2 0.2 {}
T {bias} 0 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MB l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=lMBg lab=IBIAS}
C {lab_pin.sym} 20 -430 0 0 {name=lMBt lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=lMBo lab=IBIAS}
C {lab_pin.sym} 20 -400 0 0 {name=lMBb lab=VDD}
T {reference diode, 20 uA from IB_OTA} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M14 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=lM14g lab=IBIAS}
C {lab_pin.sym} 20 -230 0 0 {name=lM14t lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=lM14o lab=NB}
C {lab_pin.sym} 20 -200 0 0 {name=lM14b lab=VDD}
T {copies the 20 uA reference into the NMOS side, matched to MB} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M15 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=lM15g lab=NB}
C {lab_pin.sym} 20 -30 0 0 {name=lM15t lab=NB}
C {lab_pin.sym} 20 30 0 0 {name=lM15o lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=lM15b lab=VSS}
T {NMOS reference diode, same finger and length as M3} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M17 l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=lM17g lab=IBIAS}
C {lab_pin.sym} 20 170 0 0 {name=lM17t lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=lM17o lab=NBC}
C {lab_pin.sym} 20 200 0 0 {name=lM17b lab=VDD}
T {7.5 uA into the cascode gate diode} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M16 l=1.4u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=lM16g lab=NBC}
C {lab_pin.sym} 20 370 0 0 {name=lM16t lab=NBC}
C {lab_pin.sym} 20 430 0 0 {name=lM16o lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=lM16b lab=VSS}
T {cascode gate diode at high density; its size splits X between M3 and M3C, at least 40 mV over Vdsat each at every corner} 40 380 0 0 0.2 0.2 {}
T {tail, input pair and cascoded loads} 400 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MT l=1u w=23.2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=lMTg lab=IBIAS}
C {lab_pin.sym} 420 -430 0 0 {name=lMTt lab=VDD}
C {lab_pin.sym} 420 -370 0 0 {name=lMTo lab=TAIL}
C {lab_pin.sym} 420 -400 0 0 {name=lMTb lab=VDD}
T {fixed tail, about 58 uA at tt; its width centres the CMFB part so that V1 sits within 50 mV of VCMO at every corner} 440 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MTC l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=lMTCg lab=CMD}
C {lab_pin.sym} 420 -230 0 0 {name=lMTCt lab=VDD}
C {lab_pin.sym} 420 -170 0 0 {name=lMTCo lab=TAIL}
C {lab_pin.sym} 420 -200 0 0 {name=lMTCb lab=VDD}
T {CMFB part of the tail, about 40 uA, four times M12} 440 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1 l=0.6u w=28.8u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=lM1g lab=INP}
C {lab_pin.sym} 420 -30 0 0 {name=lM1t lab=TAIL}
C {lab_pin.sym} 420 30 0 0 {name=lM1o lab=X1}
C {lab_pin.sym} 420 0 0 0 {name=lM1b lab=TAIL}
T {weak inversion for gm near 0.55 mS at 50 uA; L=0.6u raises ro1 at a small VG load} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M2 l=0.6u w=28.8u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=lM2g lab=INN}
C {lab_pin.sym} 420 170 0 0 {name=lM2t lab=TAIL}
C {lab_pin.sym} 420 230 0 0 {name=lM2o lab=X2}
C {lab_pin.sym} 420 200 0 0 {name=lM2b lab=TAIL}
T {matched to M1} 440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=M3 l=2u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=lM3g lab=NB}
C {lab_pin.sym} 820 -430 0 0 {name=lM3t lab=S1}
C {lab_pin.sym} 820 -370 0 0 {name=lM3o lab=VSS}
C {lab_pin.sym} 820 -400 0 0 {name=lM3b lab=VSS}
T {50 uA sink, 2.5 times M15, wide for a low Vdsat under its cascode} 840 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M4 l=2u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=lM4g lab=NB}
C {lab_pin.sym} 820 -230 0 0 {name=lM4t lab=S2}
C {lab_pin.sym} 820 -170 0 0 {name=lM4o lab=VSS}
C {lab_pin.sym} 820 -200 0 0 {name=lM4b lab=VSS}
T {matched to M3} 840 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3C l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=lM3Cg lab=NBC}
C {lab_pin.sym} 820 -30 0 0 {name=lM3Ct lab=X1}
C {lab_pin.sym} 820 30 0 0 {name=lM3Co lab=S1}
C {lab_pin.sym} 820 0 0 0 {name=lM3Cb lab=VSS}
T {cascode, lifts the load far above ro1, so the first stage gain is gm1 ro1} 840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M4C l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=lM4Cg lab=NBC}
C {lab_pin.sym} 820 170 0 0 {name=lM4Ct lab=X2}
C {lab_pin.sym} 820 230 0 0 {name=lM4Co lab=S2}
C {lab_pin.sym} 820 200 0 0 {name=lM4Cb lab=VSS}
T {matched to M3C} 840 180 0 0 0.2 0.2 {}
T {second stage} 1200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=M5 l=2u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=lM5g lab=X1}
C {lab_pin.sym} 1220 -430 0 0 {name=lM5t lab=OUTP}
C {lab_pin.sym} 1220 -370 0 0 {name=lM5o lab=VSS}
C {lab_pin.sym} 1220 -400 0 0 {name=lM5b lab=VSS}
T {130 uA at tt; W/L 9 puts X near 0.47 V, between the pair's and the cascode's headroom} 1240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M6 l=2u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=lM6g lab=X2}
C {lab_pin.sym} 1220 -230 0 0 {name=lM6t lab=OUTN}
C {lab_pin.sym} 1220 -170 0 0 {name=lM6o lab=VSS}
C {lab_pin.sym} 1220 -200 0 0 {name=lM6b lab=VSS}
T {matched to M5} 1240 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M7 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=lM7g lab=IBIAS}
C {lab_pin.sym} 1220 -30 0 0 {name=lM7t lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=lM7o lab=OUTP}
C {lab_pin.sym} 1220 0 0 0 {name=lM7b lab=VDD}
T {fixed load, 6.5 times MB; L=2u for output resistance} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M8 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=lM8g lab=IBIAS}
C {lab_pin.sym} 1220 170 0 0 {name=lM8t lab=VDD}
C {lab_pin.sym} 1220 230 0 0 {name=lM8o lab=OUTN}
C {lab_pin.sym} 1220 200 0 0 {name=lM8b lab=VDD}
T {matched to M7} 1240 180 0 0 0.2 0.2 {}
T {Miller compensation with nulling resistor} 1600 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1600 -400 0 0 {name=RZ1 w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -430 0 0 {name=lRZ1a lab=OUTP}
C {lab_pin.sym} 1600 -370 0 0 {name=lRZ1b lab=Z1}
T {about 2.7 kOhm, places the zero on the output pole} 1620 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -400 0 0 {name=CC1 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -430 0 0 {name=lCC1a lab=Z1}
C {lab_pin.sym} 1800 -370 0 0 {name=lCC1b lab=X1}
T {0.34 pF, integrator loop unity near 120 MHz at tt} 1820 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -200 0 0 {name=RZ2 w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -230 0 0 {name=lRZ2a lab=OUTN}
C {lab_pin.sym} 1600 -170 0 0 {name=lRZ2b lab=Z2}
T {matched to RZ1} 1620 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -200 0 0 {name=CC2 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -230 0 0 {name=lCC2a lab=Z2}
C {lab_pin.sym} 1800 -170 0 0 {name=lCC2b lab=X2}
T {matched to CC1} 1820 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CM1 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=lCM1a lab=Z1}
C {lab_pin.sym} 1600 30 0 0 {name=lCM1b lab=W1}
T {0.17 pF more in mode 1, where the halved bias lowers the output pole} 1620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MW1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=lMW1g lab=MODE}
C {lab_pin.sym} 1820 -30 0 0 {name=lMW1t lab=W1}
C {lab_pin.sym} 1820 30 0 0 {name=lMW1o lab=X1}
C {lab_pin.sym} 1820 0 0 0 {name=lMW1b lab=VSS}
T {mode switch, on at 50 MS/s, 12 um for its zero above 500 MHz at ss_cold, where X1 leaves it little gate drive} 1840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=CM2 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=lCM2a lab=Z2}
C {lab_pin.sym} 1600 230 0 0 {name=lCM2b lab=W2}
T {matched to CM1} 1620 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MW2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=lMW2g lab=MODE}
C {lab_pin.sym} 1820 170 0 0 {name=lMW2t lab=W2}
C {lab_pin.sym} 1820 230 0 0 {name=lMW2o lab=X2}
C {lab_pin.sym} 1820 200 0 0 {name=lMW2b lab=VSS}
T {matched to MW1} 1840 180 0 0 0.2 0.2 {}
T {output common-mode feedback: degenerated pairs against VCMO, into the tail} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M9P l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=lM9Pg lab=VCMO}
C {lab_pin.sym} 20 570 0 0 {name=lM9Pt lab=CMP}
C {lab_pin.sym} 20 630 0 0 {name=lM9Po lab=CMTA}
C {lab_pin.sym} 20 600 0 0 {name=lM9Pb lab=VSS}
T {VCMO side of the OUTP pair} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M10P l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=lM10Pg lab=SENP}
C {lab_pin.sym} 20 770 0 0 {name=lM10Pt lab=CMD}
C {lab_pin.sym} 20 830 0 0 {name=lM10Po lab=CMTB}
C {lab_pin.sym} 20 800 0 0 {name=lM10Pb lab=VSS}
T {senses OUTP, a gate load only} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 700 0 0 {name=RDP w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 670 0 0 {name=lRDPa lab=CMTA}
C {lab_pin.sym} 300 730 0 0 {name=lRDPb lab=CMTB}
T {78 kOhm, sets the CM loop near 14 MHz and keeps the pair linear over the V1 swing} 320 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M13A l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=lM13Ag lab=NB}
C {lab_pin.sym} 620 570 0 0 {name=lM13At lab=CMTA}
C {lab_pin.sym} 620 630 0 0 {name=lM13Ao lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=lM13Ab lab=VSS}
T {tail 5 uA, a quarter of M15} 640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M13B l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=lM13Bg lab=NB}
C {lab_pin.sym} 620 770 0 0 {name=lM13Bt lab=CMTB}
C {lab_pin.sym} 620 830 0 0 {name=lM13Bo lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=lM13Bb lab=VSS}
T {tail 5 uA} 640 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M9N l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=lM9Ng lab=VCMO}
C {lab_pin.sym} 920 570 0 0 {name=lM9Nt lab=CMP}
C {lab_pin.sym} 920 630 0 0 {name=lM9No lab=CMTC}
C {lab_pin.sym} 920 600 0 0 {name=lM9Nb lab=VSS}
T {VCMO side of the OUTN pair} 940 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=M10N l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=lM10Ng lab=SENN}
C {lab_pin.sym} 920 770 0 0 {name=lM10Nt lab=CMD}
C {lab_pin.sym} 920 830 0 0 {name=lM10No lab=CMTD}
C {lab_pin.sym} 920 800 0 0 {name=lM10Nb lab=VSS}
T {senses OUTN} 940 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 700 0 0 {name=RDN w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 670 0 0 {name=lRDNa lab=CMTC}
C {lab_pin.sym} 1200 730 0 0 {name=lRDNb lab=CMTD}
T {matched to RDP} 1220 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M13C l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=lM13Cg lab=NB}
C {lab_pin.sym} 1520 570 0 0 {name=lM13Ct lab=CMTC}
C {lab_pin.sym} 1520 630 0 0 {name=lM13Co lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=lM13Cb lab=VSS}
T {tail 5 uA} 1540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=M13D l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 800 0 0 {name=lM13Dg lab=NB}
C {lab_pin.sym} 1520 770 0 0 {name=lM13Dt lab=CMTD}
C {lab_pin.sym} 1520 830 0 0 {name=lM13Do lab=VSS}
C {lab_pin.sym} 1520 800 0 0 {name=lM13Db lab=VSS}
T {tail 5 uA} 1540 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M11 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=lM11g lab=CMP}
C {lab_pin.sym} 1820 570 0 0 {name=lM11t lab=VDD}
C {lab_pin.sym} 1820 630 0 0 {name=lM11o lab=CMP}
C {lab_pin.sym} 1820 600 0 0 {name=lM11b lab=VDD}
T {diode load of the VCMO sides, balances M12} 1840 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=M12 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 800 0 0 {name=lM12g lab=CMD}
C {lab_pin.sym} 1820 770 0 0 {name=lM12t lab=VDD}
C {lab_pin.sym} 1820 830 0 0 {name=lM12o lab=CMD}
C {lab_pin.sym} 1820 800 0 0 {name=lM12b lab=VDD}
T {diode of the sense sides, mirrors into MTC: a high output CM raises the tail and pulls the outputs down} 1840 780 0 0 0.2 0.2 {}
