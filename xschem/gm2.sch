v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gm2: degenerated folded-cascode transconductor, NMOS input, with CMFB and the C2 bank} -600 -900 0 0 0.4 0.4 {}
C {iopin.sym} -600 -820 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -780 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -740 0 0 {name=p3 lab=INP}
C {iopin.sym} -600 -700 0 0 {name=p4 lab=INN}
C {iopin.sym} -600 -660 0 0 {name=p5 lab=V2P}
C {iopin.sym} -600 -620 0 0 {name=p6 lab=V2N}
C {iopin.sym} -600 -580 0 0 {name=p7 lab=XP}
C {iopin.sym} -600 -540 0 0 {name=p8 lab=XN}
C {iopin.sym} -600 -500 0 0 {name=p9 lab=VCMO}
C {iopin.sym} -600 -460 0 0 {name=p10 lab=IBIAS}
C {iopin.sym} -600 -420 0 0 {name=p11 lab=MODE}
T {bias} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MREF l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 -430 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
T {reference diode for the 10 uA from the bias cell} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MBN l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 420 -430 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 420 -370 0 0 {name=l7 lab=VBN}
C {lab_pin.sym} 420 -400 0 0 {name=l8 lab=VDD}
T {twice the reference, 22 uA, so VBN charges the tail gates within the start-up time} 440 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=MNB l=2u w=60u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 820 -430 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 820 -370 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 -400 0 0 {name=l12 lab=VSS}
T {NMOS bias diode, low density so the tails keep a small Vdsat} 840 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=MNP l=2u w=6.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 1220 -430 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 1220 -370 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 -400 0 0 {name=l16 lab=VSS}
T {2.7 uA for the fold source diode, kept small for the current budget} 1240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MBP l=1u w=3.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -400 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 1620 -430 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1620 -370 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 1620 -400 0 0 {name=l20 lab=VDD}
T {fold source diode, wide for a low Vdsat} 1640 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=MNC l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -400 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 2020 -430 0 0 {name=l22 lab=VBC}
C {lab_pin.sym} 2020 -370 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 -400 0 0 {name=l24 lab=VSS}
T {3 uA for the cascode bias} 2040 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MBC l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -400 0 0 {name=l25 lab=VBC}
C {lab_pin.sym} 2420 -430 0 0 {name=l26 lab=YBC}
C {lab_pin.sym} 2420 -370 0 0 {name=l27 lab=VBC}
C {lab_pin.sym} 2420 -400 0 0 {name=l28 lab=VDD}
T {cascode replica at the cascode current density} 2440 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 -400 0 0 {name=RBC w=1e-6 l=330e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -430 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 2800 -370 0 0 {name=l30 lab=YBC}
T {85 kOhm, its drop sets the fold nodes about 0.2 V below VDD} 2820 -420 0 0 0.2 0.2 {}
T {input pair, tails and degeneration} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIP l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l31 lab=INP}
C {lab_pin.sym} 20 -30 0 0 {name=l32 lab=XN}
C {lab_pin.sym} 20 30 0 0 {name=l33 lab=SP}
C {lab_pin.sym} 20 0 0 0 {name=l34 lab=VSS}
T {W=40u L=1u for a low Vgs at ss_cold, drain crossed to XN so V2d rises with V1d} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MIN l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l35 lab=INN}
C {lab_pin.sym} 420 -30 0 0 {name=l36 lab=XP}
C {lab_pin.sym} 420 30 0 0 {name=l37 lab=SN}
C {lab_pin.sym} 420 0 0 0 {name=l38 lab=VSS}
T {matched to MIP} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RDEG w=1e-6 l=88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l39 lab=SP}
C {lab_pin.sym} 800 30 0 0 {name=l40 lab=SN}
T {22.9 kOhm degeneration, sets Gm near 100 uS with the pair's 1/gm and the tails' output resistance} 820 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MTP l=2u w=192u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l41 lab=VBN}
C {lab_pin.sym} 1220 -30 0 0 {name=l42 lab=SP}
C {lab_pin.sym} 1220 30 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l44 lab=VSS}
T {tail 70 uA, three times the largest signal current, L=2u for output resistance, 4u fingers as MNB} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MTN l=2u w=192u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l45 lab=VBN}
C {lab_pin.sym} 1620 -30 0 0 {name=l46 lab=SN}
C {lab_pin.sym} 1620 30 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l48 lab=VSS}
T {matched to MTP} 1640 -20 0 0 0.2 0.2 {}
T {fold sources, cascodes and output sinks} 0 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MFP l=1u w=107u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l49 lab=VBP}
C {lab_pin.sym} 20 370 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=XP}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VDD}
T {80 uA fold source, DAC3 adds 20 uA on average, L=1u keeps the VBP gate load small for start-up} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MFN l=1u w=107u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l53 lab=VBP}
C {lab_pin.sym} 420 370 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 420 430 0 0 {name=l55 lab=XN}
C {lab_pin.sym} 420 400 0 0 {name=l56 lab=VDD}
T {matched to MFP} 440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MCP l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l57 lab=VBC}
C {lab_pin.sym} 820 370 0 0 {name=l58 lab=XP}
C {lab_pin.sym} 820 430 0 0 {name=l59 lab=V2P}
C {lab_pin.sym} 820 400 0 0 {name=l60 lab=VDD}
T {cascode near 30 uA, wide for a low Vdsat} 840 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MCN l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l61 lab=VBC}
C {lab_pin.sym} 1220 370 0 0 {name=l62 lab=XN}
C {lab_pin.sym} 1220 430 0 0 {name=l63 lab=V2N}
C {lab_pin.sym} 1220 400 0 0 {name=l64 lab=VDD}
T {matched to MCP} 1240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MSP l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l65 lab=VCM}
C {lab_pin.sym} 1620 370 0 0 {name=l66 lab=SDP}
C {lab_pin.sym} 1620 430 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l68 lab=VSS}
T {output sink near 33 uA, 10 times MCM, W/L 12 for a Vdsat near 0.16 V under its cascode, gate area kept small for the CMFB pole} 1640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MSN l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 400 0 0 {name=l69 lab=VCM}
C {lab_pin.sym} 2020 370 0 0 {name=l70 lab=SDN}
C {lab_pin.sym} 2020 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=l72 lab=VSS}
T {matched to MSP} 2040 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MSCP l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 400 0 0 {name=l141 lab=VBCN}
C {lab_pin.sym} 2420 370 0 0 {name=l142 lab=V2P}
C {lab_pin.sym} 2420 430 0 0 {name=l143 lab=SDP}
C {lab_pin.sym} 2420 400 0 0 {name=l144 lab=VSS}
T {sink cascode, raises the V2 output resistance so that stage 2 integrates without a leak in band} 2440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MSCN l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 400 0 0 {name=l145 lab=VBCN}
C {lab_pin.sym} 2820 370 0 0 {name=l146 lab=V2N}
C {lab_pin.sym} 2820 430 0 0 {name=l147 lab=SDN}
C {lab_pin.sym} 2820 400 0 0 {name=l148 lab=VSS}
T {matched to MSCP} 2840 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -400 0 0 {name=MPB l=1u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -400 0 0 {name=l149 lab=VBP}
C {lab_pin.sym} 3220 -430 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 3220 -370 0 0 {name=l151 lab=VBCN}
C {lab_pin.sym} 3220 -400 0 0 {name=l152 lab=VDD}
T {5 uA, twice MBP, into the cascode gate diode} 3240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -400 0 0 {name=MNCB l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 -400 0 0 {name=l155 lab=VBCN}
C {lab_pin.sym} 4020 -430 0 0 {name=l156 lab=VBCN}
C {lab_pin.sym} 4020 -370 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 4020 -400 0 0 {name=l158 lab=VSS}
T {cascode gate diode at about 6 times the MSCP current density, so the sink drains sit near 1.2 Vdsat and track it over corners} 4040 -420 0 0 0.2 0.2 {}
T {common-mode feedback, degenerated pairs against VCMO} 0 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MKP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l73 lab=V2P}
C {lab_pin.sym} 20 770 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 20 830 0 0 {name=l75 lab=KP}
C {lab_pin.sym} 20 800 0 0 {name=l76 lab=VSS}
T {senses V2P, a gate load only} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MKPR l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=l77 lab=VCMO}
C {lab_pin.sym} 420 770 0 0 {name=l78 lab=VCMD}
C {lab_pin.sym} 420 830 0 0 {name=l79 lab=KPR}
C {lab_pin.sym} 420 800 0 0 {name=l80 lab=VSS}
T {VCMO side, steals current from the sink diode} 440 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=RKP w=0.5e-6 l=180e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 0 {name=l81 lab=KP}
C {lab_pin.sym} 800 830 0 0 {name=l82 lab=KPR}
T {92 kOhm: CM loop gain low enough for 50 deg at every corner, linear over 0.2 V per side} 820 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MQP l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l83 lab=VBN}
C {lab_pin.sym} 1220 770 0 0 {name=l84 lab=KP}
C {lab_pin.sym} 1220 830 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l86 lab=VSS}
T {tail 3 uA, 1/24 of MTP} 1240 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MQPR l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 800 0 0 {name=l87 lab=VBN}
C {lab_pin.sym} 1620 770 0 0 {name=l88 lab=KPR}
C {lab_pin.sym} 1620 830 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1620 800 0 0 {name=l90 lab=VSS}
T {tail 3 uA, 1/24 of MTP} 1640 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MKN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l91 lab=V2N}
C {lab_pin.sym} 20 1070 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 20 1130 0 0 {name=l93 lab=KN}
C {lab_pin.sym} 20 1100 0 0 {name=l94 lab=VSS}
T {senses V2N} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MKNR l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1100 0 0 {name=l95 lab=VCMO}
C {lab_pin.sym} 420 1070 0 0 {name=l96 lab=VCMD}
C {lab_pin.sym} 420 1130 0 0 {name=l97 lab=KNR}
C {lab_pin.sym} 420 1100 0 0 {name=l98 lab=VSS}
T {matched to MKPR} 440 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1100 0 0 {name=RKN w=0.5e-6 l=180e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1070 0 0 {name=l99 lab=KN}
C {lab_pin.sym} 800 1130 0 0 {name=l100 lab=KNR}
T {matched to RKP} 820 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MQN l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1100 0 0 {name=l101 lab=VBN}
C {lab_pin.sym} 1220 1070 0 0 {name=l102 lab=KN}
C {lab_pin.sym} 1220 1130 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1220 1100 0 0 {name=l104 lab=VSS}
T {tail 3 uA, 1/24 of MTP} 1240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=MQNR l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1100 0 0 {name=l105 lab=VBN}
C {lab_pin.sym} 1620 1070 0 0 {name=l106 lab=KNR}
C {lab_pin.sym} 1620 1130 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1620 1100 0 0 {name=l108 lab=VSS}
T {tail 3 uA, 1/24 of MTP} 1640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MPC l=1u w=8.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 800 0 0 {name=l109 lab=VBP}
C {lab_pin.sym} 2020 770 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 2020 830 0 0 {name=l111 lab=VCMD}
C {lab_pin.sym} 2020 800 0 0 {name=l112 lab=VDD}
T {CMFB supply, 7.2 uA at tt: the VCMO-side tails and the fold-source share of MCM, tracks MFP} 2040 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=MCM2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1100 0 0 {name=l113 lab=VCMD}
C {lab_pin.sym} 2420 1070 0 0 {name=l114 lab=VCMD}
C {lab_pin.sym} 2420 1130 0 0 {name=l115 lab=VCM}
C {lab_pin.sym} 2420 1100 0 0 {name=l116 lab=VSS}
T {level shift, W/L 0.5 so that MKPR and MKNR stay saturated at ff_hot and sit nearer MKP's drain voltage} 2440 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MCM l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 800 0 0 {name=l117 lab=VCM}
C {lab_pin.sym} 2420 770 0 0 {name=l118 lab=VCM}
C {lab_pin.sym} 2420 830 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2420 800 0 0 {name=l120 lab=VSS}
T {sink diode, 1/10 of MSP} 2440 780 0 0 0.2 0.2 {}
T {C2 bank and V2 wire load} 0 1340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=C2P model=cap_cmim w=14.72e-6 l=14.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l121 lab=V2P}
C {lab_pin.sym} 0 1530 0 0 {name=l122 lab=VSS}
T {C2 0.33 pF, 0.7 of what fills the 1 pF node, so the stage-2 gain sits between the slow and fast corners (model)} 20 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=C2N model=cap_cmim w=14.72e-6 l=14.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l123 lab=V2N}
C {lab_pin.sym} 400 1530 0 0 {name=l124 lab=VSS}
T {matched to C2P} 420 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=C2P2 model=cap_cmim w=21.55e-6 l=21.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l125 lab=V2P}
C {lab_pin.sym} 800 1530 0 0 {name=l126 lab=B2P}
T {second half 0.70 pF for mode 1, scaled as C2P} 820 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=C2N2 model=cap_cmim w=21.55e-6 l=21.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l127 lab=V2N}
C {lab_pin.sym} 1200 1530 0 0 {name=l128 lab=B2N}
T {matched to C2P2} 1220 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MWP l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=l129 lab=MODE}
C {lab_pin.sym} 1620 1470 0 0 {name=l130 lab=B2P}
C {lab_pin.sym} 1620 1530 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1620 1500 0 0 {name=l132 lab=VSS}
T {switch to VSS with full gate drive, zero above 500 MHz at ss_cold} 1640 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MWN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=l133 lab=MODE}
C {lab_pin.sym} 2020 1470 0 0 {name=l134 lab=B2N}
C {lab_pin.sym} 2020 1530 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 2020 1500 0 0 {name=l136 lab=VSS}
T {matched to MWP} 2040 1480 0 0 0.2 0.2 {}
C {capa.sym} 2400 1500 0 0 {name=CWP m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 1470 0 0 {name=l137 lab=V2P}
C {lab_pin.sym} 2400 1530 0 0 {name=l138 lab=VSS}
T {wire load estimate for the V2P route} 2420 1480 0 0 0.2 0.2 {}
C {capa.sym} 2800 1500 0 0 {name=CWN m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2800 1470 0 0 {name=l139 lab=V2N}
C {lab_pin.sym} 2800 1530 0 0 {name=l140 lab=VSS}
T {wire load estimate for the V2N route} 2820 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1100 0 0 {name=MPCR l=2u w=7.76u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1100 0 0 {name=l159 lab=IREF}
C {lab_pin.sym} 2020 1070 0 0 {name=l160 lab=VDD}
C {lab_pin.sym} 2020 1130 0 0 {name=l161 lab=VCMD}
C {lab_pin.sym} 2020 1100 0 0 {name=l162 lab=VDD}
T {CMFB supply, DAC3 share of MCM: 1/14.4 of the DAC3 reference diode, about 1 uA at tt} 2040 1080 0 0 0.2 0.2 {}
C {iopin.sym} -600 -380 0 0 {name=p12 lab=IREF}
