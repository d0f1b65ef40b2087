v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stage-1 passive network: all-pass input branch, integrating capacitors, T-network feed-forward with trim, summing resistor} -600 -760 0 0 0.4 0.4 {}
C {iopin.sym} -600 -680 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -640 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -600 0 0 {name=p3 lab=INP}
C {iopin.sym} -600 -560 0 0 {name=p4 lab=INN}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=VGP}
C {iopin.sym} -600 -480 0 0 {name=p6 lab=VGN}
C {iopin.sym} -600 -440 0 0 {name=p7 lab=V1P}
C {iopin.sym} -600 -400 0 0 {name=p8 lab=V1N}
C {iopin.sym} -600 -360 0 0 {name=p9 lab=VSP}
C {iopin.sym} -600 -320 0 0 {name=p10 lab=VSN}
C {iopin.sym} -600 -280 0 0 {name=p11 lab=TRIM0}
C {iopin.sym} -600 -240 0 0 {name=p12 lab=TRIM1}
C {iopin.sym} -600 -200 0 0 {name=p13 lab=TRIM2}
C {iopin.sym} -600 -160 0 0 {name=p14 lab=MODE}
T {side P} 0 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 0 {name=RINP w=1e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 0 {name=lP1 lab=INP}
C {lab_pin.sym} 0 -370 0 0 0 {name=lP2 lab=VGP}
T {2R_a = 20 kOhm direct, 20 uA at full scale} 20 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 0 {name=RXP w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 0 {name=lP3 lab=INN}
C {lab_pin.sym} 0 -170 0 0 0 {name=lP4 lab=APP}
T {R_a = 10 kOhm cross branch from the opposite input} 20 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 0 {name=CAP model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 0 {name=lP5 lab=APP}
C {lab_pin.sym} 0 30 0 0 0 {name=lP6 lab=VGP}
T {C_a = 0.5 pF, 2 R_a C_a = T at 100 MS/s} 20 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 0 {name=CAP2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 0 {name=lP7 lab=APP}
C {lab_pin.sym} 0 230 0 0 0 {name=lP8 lab=CASP}
T {second C_a half for 50 MS/s} 20 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 0 {name=MSAP l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 0 {name=lP9 lab=MODE}
C {lab_pin.sym} 20 370 0 0 0 {name=lP10 lab=CASP}
C {lab_pin.sym} 20 430 0 0 0 {name=lP11 lab=VGP}
C {lab_pin.sym} 20 400 0 0 0 {name=lP12 lab=VSS}
T {switch at VG for full gate drive, 6 um for a zero above ten times fs at ss_cold} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 0 {name=CIP model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 0 {name=lP13 lab=VGP}
C {lab_pin.sym} 0 630 0 0 0 {name=lP14 lab=V1N}
T {C_int = 0.5 pF keeps V1 within +-0.36 V differential} 20 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 0 {name=CIP2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 0 {name=lP15 lab=V1N}
C {lab_pin.sym} 0 830 0 0 0 {name=lP16 lab=CISP}
T {second C_int half for 50 MS/s} 20 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 0 {name=MSIP l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 0 {name=lP17 lab=MODE}
C {lab_pin.sym} 20 970 0 0 0 {name=lP18 lab=CISP}
C {lab_pin.sym} 20 1030 0 0 0 {name=lP19 lab=VGP}
C {lab_pin.sym} 20 1000 0 0 0 {name=lP20 lab=VSS}
T {as MSA, zero above 500 MHz} 40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 0 {name=RF1P w=1e-6 l=10.60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 0 {name=lP21 lab=INP}
C {lab_pin.sym} 0 1230 0 0 0 {name=lP22 lab=FFP}
T {k R_FF with k = 0.2 on the input side, so C_FF loads VS lightly} 20 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 0 {name=CFP model=cap_cmim w=17.4e-6 l=17.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 0 {name=lP23 lab=FFP}
C {lab_pin.sym} 0 1430 0 0 0 {name=lP24 lab=VSS}
T {C_FF = 0.45 pF, with about 0.14 pF of trim switches at code 4 the best suppression at 2 MHz in the model} 20 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 0 {name=CFP2 model=cap_cmim w=30.2e-6 l=30.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 0 {name=lP25 lab=FFP}
C {lab_pin.sym} 0 1630 0 0 0 {name=lP26 lab=CFSP}
T {1.37 pF more for 50 MS/s, VS keeps its fixed load in both modes} 20 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 0 {name=MSFP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 0 {name=lP27 lab=MODE}
C {lab_pin.sym} 20 1770 0 0 0 {name=lP28 lab=CFSP}
C {lab_pin.sym} 20 1830 0 0 0 {name=lP29 lab=VSS}
C {lab_pin.sym} 20 1800 0 0 0 {name=lP30 lab=VSS}
T {switch to VSS, full gate drive} 40 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 0 {name=RF2P w=1e-6 l=55.42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 0 0 {name=lP31 lab=FFP}
C {lab_pin.sym} 0 2030 0 0 0 {name=lP32 lab=VSP}
T {(1 - k) R_FF at trim code 0, 14.3 kOhm} 20 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 0 {name=RLP w=1e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2170 0 0 0 {name=lP33 lab=V1P}
C {lab_pin.sym} 0 2230 0 0 0 {name=lP34 lab=VSP}
T {R_LF = 20 kOhm, V1 weight 1 against 1.5 for R_FF and 1/3 for RDAC2} 20 2180 0 0 0.2 0.2 {}
T {R_FF trim: 1, 2 and 4 steps as switched parallel branches, each step cancels about 3 % of DAC1 full-scale error} 0 3000 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 3200 0 0 0 {name=RT0P w=0.5e-6 l=400.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3170 0 0 0 {name=lP41 lab=T0P}
C {lab_pin.sym} 0 3230 0 0 0 {name=lP42 lab=VSP}
T {204 kOhm, one step} 20 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3400 0 0 0 {name=RT1P w=0.5e-6 l=200.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3370 0 0 0 {name=lP43 lab=T1P}
C {lab_pin.sym} 0 3430 0 0 0 {name=lP44 lab=VSP}
T {102 kOhm, two steps} 20 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3600 0 0 0 {name=RT2P w=0.5e-6 l=100.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3570 0 0 0 {name=lP45 lab=T2P}
C {lab_pin.sym} 0 3630 0 0 0 {name=lP46 lab=VSP}
T {51 kOhm, four steps} 20 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 0 {name=MTN0P l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3800 0 0 0 {name=lP47 lab=TRIM0}
C {lab_pin.sym} 20 3770 0 0 0 {name=lP48 lab=FFP}
C {lab_pin.sym} 20 3830 0 0 0 {name=lP49 lab=T0P}
C {lab_pin.sym} 20 3800 0 0 0 {name=lP50 lab=VSS}
T {gate at the middle node near 0.55 VDD, sized to 1.3 kOhm at ss_cold over the swing, a tenth of a step, with widths scaled to the leg} 40 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 0 {name=MTP0P l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3900 0 0 0 {name=lP51 lab=TRIMB0}
C {lab_pin.sym} 20 3870 0 0 0 {name=lP52 lab=FFP}
C {lab_pin.sym} 20 3930 0 0 0 {name=lP53 lab=T0P}
C {lab_pin.sym} 20 3900 0 0 0 {name=lP54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 0 {name=MTN1P l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4000 0 0 0 {name=lP55 lab=TRIM1}
C {lab_pin.sym} 20 3970 0 0 0 {name=lP56 lab=FFP}
C {lab_pin.sym} 20 4030 0 0 0 {name=lP57 lab=T1P}
C {lab_pin.sym} 20 4000 0 0 0 {name=lP58 lab=VSS}
T {as bit 0} 40 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4100 0 0 0 {name=MTP1P l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 4100 0 0 0 {name=lP59 lab=TRIMB1}
C {lab_pin.sym} 20 4070 0 0 0 {name=lP60 lab=FFP}
C {lab_pin.sym} 20 4130 0 0 0 {name=lP61 lab=T1P}
C {lab_pin.sym} 20 4100 0 0 0 {name=lP62 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 0 {name=MTN2P l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4200 0 0 0 {name=lP63 lab=TRIM2}
C {lab_pin.sym} 20 4170 0 0 0 {name=lP64 lab=FFP}
C {lab_pin.sym} 20 4230 0 0 0 {name=lP65 lab=T2P}
C {lab_pin.sym} 20 4200 0 0 0 {name=lP66 lab=VSS}
T {as bit 0} 40 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4300 0 0 0 {name=MTP2P l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 4300 0 0 0 {name=lP67 lab=TRIMB2}
C {lab_pin.sym} 20 4270 0 0 0 {name=lP68 lab=FFP}
C {lab_pin.sym} 20 4330 0 0 0 {name=lP69 lab=T2P}
C {lab_pin.sym} 20 4300 0 0 0 {name=lP70 lab=VDD}
T {side N} 1200 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1200 -400 0 0 0 {name=RINN w=1e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -430 0 0 0 {name=lN1 lab=INN}
C {lab_pin.sym} 1200 -370 0 0 0 {name=lN2 lab=VGN}
T {2R_a = 20 kOhm direct, 20 uA at full scale} 1220 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 0 {name=RXN w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 0 0 {name=lN3 lab=INP}
C {lab_pin.sym} 1200 -170 0 0 0 {name=lN4 lab=APN}
T {R_a = 10 kOhm cross branch from the opposite input} 1220 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 0 {name=CAN model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 0 {name=lN5 lab=APN}
C {lab_pin.sym} 1200 30 0 0 0 {name=lN6 lab=VGN}
T {C_a = 0.5 pF, 2 R_a C_a = T at 100 MS/s} 1220 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 0 {name=CAN2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 0 {name=lN7 lab=APN}
C {lab_pin.sym} 1200 230 0 0 0 {name=lN8 lab=CASN}
T {second C_a half for 50 MS/s} 1220 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 0 {name=MSAN l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 0 {name=lN9 lab=MODE}
C {lab_pin.sym} 1220 370 0 0 0 {name=lN10 lab=CASN}
C {lab_pin.sym} 1220 430 0 0 0 {name=lN11 lab=VGN}
C {lab_pin.sym} 1220 400 0 0 0 {name=lN12 lab=VSS}
T {switch at VG for full gate drive, 6 um for a zero above ten times fs at ss_cold} 1240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 0 {name=CIN model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 0 {name=lN13 lab=VGN}
C {lab_pin.sym} 1200 630 0 0 0 {name=lN14 lab=V1P}
T {C_int = 0.5 pF keeps V1 within +-0.36 V differential} 1220 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 0 {name=CIN2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 0 {name=lN15 lab=V1P}
C {lab_pin.sym} 1200 830 0 0 0 {name=lN16 lab=CISN}
T {second C_int half for 50 MS/s} 1220 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 0 {name=MSIN l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 0 {name=lN17 lab=MODE}
C {lab_pin.sym} 1220 970 0 0 0 {name=lN18 lab=CISN}
C {lab_pin.sym} 1220 1030 0 0 0 {name=lN19 lab=VGN}
C {lab_pin.sym} 1220 1000 0 0 0 {name=lN20 lab=VSS}
T {as MSA, zero above 500 MHz} 1240 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 0 {name=RF1N w=1e-6 l=10.60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 0 {name=lN21 lab=INN}
C {lab_pin.sym} 1200 1230 0 0 0 {name=lN22 lab=FFN}
T {k R_FF with k = 0.2 on the input side, so C_FF loads VS lightly} 1220 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1400 0 0 0 {name=CFN model=cap_cmim w=17.4e-6 l=17.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 0 {name=lN23 lab=FFN}
C {lab_pin.sym} 1200 1430 0 0 0 {name=lN24 lab=VSS}
T {C_FF = 0.45 pF, with about 0.14 pF of trim switches at code 4 the best suppression at 2 MHz in the model} 1220 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 0 {name=CFN2 model=cap_cmim w=30.2e-6 l=30.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 0 {name=lN25 lab=FFN}
C {lab_pin.sym} 1200 1630 0 0 0 {name=lN26 lab=CFSN}
T {1.37 pF more for 50 MS/s, VS keeps its fixed load in both modes} 1220 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 0 {name=MSFN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1800 0 0 0 {name=lN27 lab=MODE}
C {lab_pin.sym} 1220 1770 0 0 0 {name=lN28 lab=CFSN}
C {lab_pin.sym} 1220 1830 0 0 0 {name=lN29 lab=VSS}
C {lab_pin.sym} 1220 1800 0 0 0 {name=lN30 lab=VSS}
T {switch to VSS, full gate drive} 1240 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2000 0 0 0 {name=RF2N w=1e-6 l=55.42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1970 0 0 0 {name=lN31 lab=FFN}
C {lab_pin.sym} 1200 2030 0 0 0 {name=lN32 lab=VSN}
T {(1 - k) R_FF at trim code 0, 14.3 kOhm} 1220 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2200 0 0 0 {name=RLN w=1e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2170 0 0 0 {name=lN33 lab=V1N}
C {lab_pin.sym} 1200 2230 0 0 0 {name=lN34 lab=VSN}
T {R_LF = 20 kOhm, V1 weight 1 against 1.5 for R_FF and 1/3 for RDAC2} 1220 2180 0 0 0.2 0.2 {}
T {R_FF trim: 1, 2 and 4 steps as switched parallel branches, each step cancels about 3 % of DAC1 full-scale error} 1200 3000 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 3200 0 0 0 {name=RT0N w=0.5e-6 l=400.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3170 0 0 0 {name=lN41 lab=T0N}
C {lab_pin.sym} 1200 3230 0 0 0 {name=lN42 lab=VSN}
T {204 kOhm, one step} 1220 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 3400 0 0 0 {name=RT1N w=0.5e-6 l=200.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3370 0 0 0 {name=lN43 lab=T1N}
C {lab_pin.sym} 1200 3430 0 0 0 {name=lN44 lab=VSN}
T {102 kOhm, two steps} 1220 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 3600 0 0 0 {name=RT2N w=0.5e-6 l=100.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3570 0 0 0 {name=lN45 lab=T2N}
C {lab_pin.sym} 1200 3630 0 0 0 {name=lN46 lab=VSN}
T {51 kOhm, four steps} 1220 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3800 0 0 0 {name=MTN0N l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3800 0 0 0 {name=lN47 lab=TRIM0}
C {lab_pin.sym} 1220 3770 0 0 0 {name=lN48 lab=FFN}
C {lab_pin.sym} 1220 3830 0 0 0 {name=lN49 lab=T0N}
C {lab_pin.sym} 1220 3800 0 0 0 {name=lN50 lab=VSS}
T {gate at the middle node near 0.55 VDD, sized to 1.3 kOhm at ss_cold over the swing, a tenth of a step, with widths scaled to the leg} 1240 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3900 0 0 0 {name=MTP0N l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 3900 0 0 0 {name=lN51 lab=TRIMB0}
C {lab_pin.sym} 1220 3870 0 0 0 {name=lN52 lab=FFN}
C {lab_pin.sym} 1220 3930 0 0 0 {name=lN53 lab=T0N}
C {lab_pin.sym} 1220 3900 0 0 0 {name=lN54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4000 0 0 0 {name=MTN1N l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 4000 0 0 0 {name=lN55 lab=TRIM1}
C {lab_pin.sym} 1220 3970 0 0 0 {name=lN56 lab=FFN}
C {lab_pin.sym} 1220 4030 0 0 0 {name=lN57 lab=T1N}
C {lab_pin.sym} 1220 4000 0 0 0 {name=lN58 lab=VSS}
T {as bit 0} 1240 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4100 0 0 0 {name=MTP1N l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 4100 0 0 0 {name=lN59 lab=TRIMB1}
C {lab_pin.sym} 1220 4070 0 0 0 {name=lN60 lab=FFN}
C {lab_pin.sym} 1220 4130 0 0 0 {name=lN61 lab=T1N}
C {lab_pin.sym} 1220 4100 0 0 0 {name=lN62 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4200 0 0 0 {name=MTN2N l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 4200 0 0 0 {name=lN63 lab=TRIM2}
C {lab_pin.sym} 1220 4170 0 0 0 {name=lN64 lab=FFN}
C {lab_pin.sym} 1220 4230 0 0 0 {name=lN65 lab=T2N}
C {lab_pin.sym} 1220 4200 0 0 0 {name=lN66 lab=VSS}
T {as bit 0} 1240 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4300 0 0 0 {name=MTP2N l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 4300 0 0 0 {name=lN67 lab=TRIMB2}
C {lab_pin.sym} 1220 4270 0 0 0 {name=lN68 lab=FFN}
C {lab_pin.sym} 1220 4330 0 0 0 {name=lN69 lab=T2N}
C {lab_pin.sym} 1220 4300 0 0 0 {name=lN70 lab=VDD}
T {trim bit inverters} 2400 3000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3200 0 0 {name=MIP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 3200 0 0 {name=li01 lab=TRIM0}
C {lab_pin.sym} 2420 3170 0 0 {name=li02 lab=VDD}
C {lab_pin.sym} 2420 3230 0 0 {name=li03 lab=TRIMB0}
C {lab_pin.sym} 2420 3200 0 0 {name=li04 lab=VDD}
T {static level, minimum size} 2440 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3200 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 3200 0 0 {name=li05 lab=TRIM0}
C {lab_pin.sym} 2720 3170 0 0 {name=li06 lab=TRIMB0}
C {lab_pin.sym} 2720 3230 0 0 {name=li07 lab=VSS}
C {lab_pin.sym} 2720 3200 0 0 {name=li08 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3400 0 0 {name=MIP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 3400 0 0 {name=li11 lab=TRIM1}
C {lab_pin.sym} 2420 3370 0 0 {name=li12 lab=VDD}
C {lab_pin.sym} 2420 3430 0 0 {name=li13 lab=TRIMB1}
C {lab_pin.sym} 2420 3400 0 0 {name=li14 lab=VDD}
T {static level, minimum size} 2440 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3400 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 3400 0 0 {name=li15 lab=TRIM1}
C {lab_pin.sym} 2720 3370 0 0 {name=li16 lab=TRIMB1}
C {lab_pin.sym} 2720 3430 0 0 {name=li17 lab=VSS}
C {lab_pin.sym} 2720 3400 0 0 {name=li18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3600 0 0 {name=MIP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 3600 0 0 {name=li21 lab=TRIM2}
C {lab_pin.sym} 2420 3570 0 0 {name=li22 lab=VDD}
C {lab_pin.sym} 2420 3630 0 0 {name=li23 lab=TRIMB2}
C {lab_pin.sym} 2420 3600 0 0 {name=li24 lab=VDD}
T {static level, minimum size} 2440 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3600 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 3600 0 0 {name=li25 lab=TRIM2}
C {lab_pin.sym} 2720 3570 0 0 {name=li26 lab=TRIMB2}
C {lab_pin.sym} 2720 3630 0 0 {name=li27 lab=VSS}
C {lab_pin.sym} 2720 3600 0 0 {name=li28 lab=VSS}
