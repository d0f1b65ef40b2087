v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CDAC3: unit capacitors into V2 with MODE-gated second halves} -600 -900 0 0 0.4 0.4 {}
C {iopin.sym} -600 -820 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -780 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -740 0 0 {name=p3 lab=V2P}
C {iopin.sym} -600 -700 0 0 {name=p4 lab=V2N}
C {iopin.sym} -600 -660 0 0 {name=p5 lab=D0}
C {iopin.sym} -600 -620 0 0 {name=p6 lab=D1}
C {iopin.sym} -600 -580 0 0 {name=p7 lab=D2}
C {iopin.sym} -600 -540 0 0 {name=p8 lab=D3}
C {iopin.sym} -600 -500 0 0 {name=p9 lab=D4}
C {iopin.sym} -600 -460 0 0 {name=p10 lab=D5}
C {iopin.sym} -600 -420 0 0 {name=p11 lab=D6}
C {iopin.sym} -600 -380 0 0 {name=p12 lab=DB0}
C {iopin.sym} -600 -340 0 0 {name=p13 lab=DB1}
C {iopin.sym} -600 -300 0 0 {name=p14 lab=DB2}
C {iopin.sym} -600 -260 0 0 {name=p15 lab=DB3}
C {iopin.sym} -600 -220 0 0 {name=p16 lab=DB4}
C {iopin.sym} -600 -180 0 0 {name=p17 lab=DB5}
C {iopin.sym} -600 -140 0 0 {name=p18 lab=DB6}
C {iopin.sym} -600 -100 0 0 {name=p19 lab=MODE}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1100 0 0 {name=MGD l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 1100 0 0 {name=l900 lab=MODE}
C {lab_pin.sym} -380 1070 0 0 {name=l901 lab=NG}
C {lab_pin.sym} -380 1130 0 0 {name=l902 lab=VSS}
C {lab_pin.sym} -380 1100 0 0 {name=l903 lab=VSS}
T {MODE footer shared by the 14 NAND pull-downs, wide enough for every unit falling at once} -360 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP0P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=D0}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=DR0P}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {driver, settles 48 fF well inside T/2} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MIN0P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=D0}
C {lab_pin.sym} 20 170 0 0 {name=l6 lab=DR0P}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {driver pull-down, half the PMOS width} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=C0P model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 0 {name=l9 lab=DR0P}
C {lab_pin.sym} 300 130 0 0 {name=l10 lab=V2P}
T {unit 24 fF, 1/7 of the flash-2 range per period} 320 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MGA0P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l11 lab=D0}
C {lab_pin.sym} 20 470 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 20 530 0 0 {name=l13 lab=DG0P}
C {lab_pin.sym} 20 500 0 0 {name=l14 lab=VDD}
T {NAND2 with MODE, high in mode 0} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MGB0P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l15 lab=MODE}
C {lab_pin.sym} 20 670 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 20 730 0 0 {name=l17 lab=DG0P}
C {lab_pin.sym} 20 700 0 0 {name=l18 lab=VDD}
T {holds the second half at VDD in mode 0} 40 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MGC0P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l19 lab=D0}
C {lab_pin.sym} 20 870 0 0 {name=l20 lab=DG0P}
C {lab_pin.sym} 20 930 0 0 {name=l21 lab=NG}
C {lab_pin.sym} 20 900 0 0 {name=l22 lab=VSS}
T {NAND2 series pull-down} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C0PB model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l27 lab=DG0P}
C {lab_pin.sym} 300 630 0 0 {name=l28 lab=V2P}
T {second half, driven in mode 1 only} 320 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MIP0N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l29 lab=DB0}
C {lab_pin.sym} 820 -30 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l31 lab=DR0N}
C {lab_pin.sym} 820 0 0 0 {name=l32 lab=VDD}
T {driver, settles 48 fF well inside T/2} 840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MIN0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l33 lab=DB0}
C {lab_pin.sym} 820 170 0 0 {name=l34 lab=DR0N}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=VSS}
T {driver pull-down, half the PMOS width} 840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 100 0 0 {name=C0N model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 70 0 0 {name=l37 lab=DR0N}
C {lab_pin.sym} 1100 130 0 0 {name=l38 lab=V2N}
T {unit 24 fF, 1/7 of the flash-2 range per period} 1120 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MGA0N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l39 lab=DB0}
C {lab_pin.sym} 820 470 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 820 530 0 0 {name=l41 lab=DG0N}
C {lab_pin.sym} 820 500 0 0 {name=l42 lab=VDD}
T {NAND2 with MODE, high in mode 0} 840 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MGB0N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 700 0 0 {name=l43 lab=MODE}
C {lab_pin.sym} 820 670 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 820 730 0 0 {name=l45 lab=DG0N}
C {lab_pin.sym} 820 700 0 0 {name=l46 lab=VDD}
T {holds the second half at VDD in mode 0} 840 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MGC0N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l47 lab=DB0}
C {lab_pin.sym} 820 870 0 0 {name=l48 lab=DG0N}
C {lab_pin.sym} 820 930 0 0 {name=l49 lab=NG}
C {lab_pin.sym} 820 900 0 0 {name=l50 lab=VSS}
T {NAND2 series pull-down} 840 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 600 0 0 {name=C0NB model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l55 lab=DG0N}
C {lab_pin.sym} 1100 630 0 0 {name=l56 lab=V2N}
T {second half, driven in mode 1 only} 1120 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MIP1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l57 lab=D1}
C {lab_pin.sym} 1620 -30 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=l59 lab=DR1P}
C {lab_pin.sym} 1620 0 0 0 {name=l60 lab=VDD}
T {matched to unit 0} 1640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MIN1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l61 lab=D1}
C {lab_pin.sym} 1620 170 0 0 {name=l62 lab=DR1P}
C {lab_pin.sym} 1620 230 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l64 lab=VSS}
T {driver pull-down, half the PMOS width} 1640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 100 0 0 {name=C1P model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 0 {name=l65 lab=DR1P}
C {lab_pin.sym} 1900 130 0 0 {name=l66 lab=V2P}
T {matched to unit 0} 1920 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MGA1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 500 0 0 {name=l67 lab=D1}
C {lab_pin.sym} 1620 470 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 1620 530 0 0 {name=l69 lab=DG1P}
C {lab_pin.sym} 1620 500 0 0 {name=l70 lab=VDD}
T {NAND2 with MODE, high in mode 0} 1640 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=MGB1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 700 0 0 {name=l71 lab=MODE}
C {lab_pin.sym} 1620 670 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 1620 730 0 0 {name=l73 lab=DG1P}
C {lab_pin.sym} 1620 700 0 0 {name=l74 lab=VDD}
T {holds the second half at VDD in mode 0} 1640 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MGC1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l75 lab=D1}
C {lab_pin.sym} 1620 870 0 0 {name=l76 lab=DG1P}
C {lab_pin.sym} 1620 930 0 0 {name=l77 lab=NG}
C {lab_pin.sym} 1620 900 0 0 {name=l78 lab=VSS}
T {NAND2 series pull-down} 1640 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 600 0 0 {name=C1PB model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 570 0 0 {name=l83 lab=DG1P}
C {lab_pin.sym} 1900 630 0 0 {name=l84 lab=V2P}
T {second half, driven in mode 1 only} 1920 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MIP1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l85 lab=DB1}
C {lab_pin.sym} 2420 -30 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 2420 30 0 0 {name=l87 lab=DR1N}
C {lab_pin.sym} 2420 0 0 0 {name=l88 lab=VDD}
T {matched to unit 0} 2440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MIN1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 200 0 0 {name=l89 lab=DB1}
C {lab_pin.sym} 2420 170 0 0 {name=l90 lab=DR1N}
C {lab_pin.sym} 2420 230 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2420 200 0 0 {name=l92 lab=VSS}
T {driver pull-down, half the PMOS width} 2440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 100 0 0 {name=C1N model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 70 0 0 {name=l93 lab=DR1N}
C {lab_pin.sym} 2700 130 0 0 {name=l94 lab=V2N}
T {matched to unit 0} 2720 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MGA1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 500 0 0 {name=l95 lab=DB1}
C {lab_pin.sym} 2420 470 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 2420 530 0 0 {name=l97 lab=DG1N}
C {lab_pin.sym} 2420 500 0 0 {name=l98 lab=VDD}
T {NAND2 with MODE, high in mode 0} 2440 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 700 0 0 {name=MGB1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 700 0 0 {name=l99 lab=MODE}
C {lab_pin.sym} 2420 670 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 2420 730 0 0 {name=l101 lab=DG1N}
C {lab_pin.sym} 2420 700 0 0 {name=l102 lab=VDD}
T {holds the second half at VDD in mode 0} 2440 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MGC1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 900 0 0 {name=l103 lab=DB1}
C {lab_pin.sym} 2420 870 0 0 {name=l104 lab=DG1N}
C {lab_pin.sym} 2420 930 0 0 {name=l105 lab=NG}
C {lab_pin.sym} 2420 900 0 0 {name=l106 lab=VSS}
T {NAND2 series pull-down} 2440 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 600 0 0 {name=C1NB model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 570 0 0 {name=l111 lab=DG1N}
C {lab_pin.sym} 2700 630 0 0 {name=l112 lab=V2N}
T {second half, driven in mode 1 only} 2720 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MIP2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 0 0 0 {name=l113 lab=D2}
C {lab_pin.sym} 3220 -30 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 3220 30 0 0 {name=l115 lab=DR2P}
C {lab_pin.sym} 3220 0 0 0 {name=l116 lab=VDD}
T {matched to unit 0} 3240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MIN2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 200 0 0 {name=l117 lab=D2}
C {lab_pin.sym} 3220 170 0 0 {name=l118 lab=DR2P}
C {lab_pin.sym} 3220 230 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 3220 200 0 0 {name=l120 lab=VSS}
T {driver pull-down, half the PMOS width} 3240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 100 0 0 {name=C2P model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 70 0 0 {name=l121 lab=DR2P}
C {lab_pin.sym} 3500 130 0 0 {name=l122 lab=V2P}
T {matched to unit 0} 3520 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 500 0 0 {name=MGA2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 500 0 0 {name=l123 lab=D2}
C {lab_pin.sym} 3220 470 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 3220 530 0 0 {name=l125 lab=DG2P}
C {lab_pin.sym} 3220 500 0 0 {name=l126 lab=VDD}
T {NAND2 with MODE, high in mode 0} 3240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 700 0 0 {name=MGB2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 700 0 0 {name=l127 lab=MODE}
C {lab_pin.sym} 3220 670 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 3220 730 0 0 {name=l129 lab=DG2P}
C {lab_pin.sym} 3220 700 0 0 {name=l130 lab=VDD}
T {holds the second half at VDD in mode 0} 3240 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 900 0 0 {name=MGC2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 900 0 0 {name=l131 lab=D2}
C {lab_pin.sym} 3220 870 0 0 {name=l132 lab=DG2P}
C {lab_pin.sym} 3220 930 0 0 {name=l133 lab=NG}
C {lab_pin.sym} 3220 900 0 0 {name=l134 lab=VSS}
T {NAND2 series pull-down} 3240 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 600 0 0 {name=C2PB model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 570 0 0 {name=l139 lab=DG2P}
C {lab_pin.sym} 3500 630 0 0 {name=l140 lab=V2P}
T {second half, driven in mode 1 only} 3520 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MIP2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 0 0 0 {name=l141 lab=DB2}
C {lab_pin.sym} 4020 -30 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 4020 30 0 0 {name=l143 lab=DR2N}
C {lab_pin.sym} 4020 0 0 0 {name=l144 lab=VDD}
T {matched to unit 0} 4040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 200 0 0 {name=MIN2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 200 0 0 {name=l145 lab=DB2}
C {lab_pin.sym} 4020 170 0 0 {name=l146 lab=DR2N}
C {lab_pin.sym} 4020 230 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 4020 200 0 0 {name=l148 lab=VSS}
T {driver pull-down, half the PMOS width} 4040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4300 100 0 0 {name=C2N model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4300 70 0 0 {name=l149 lab=DR2N}
C {lab_pin.sym} 4300 130 0 0 {name=l150 lab=V2N}
T {matched to unit 0} 4320 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 500 0 0 {name=MGA2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 500 0 0 {name=l151 lab=DB2}
C {lab_pin.sym} 4020 470 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 4020 530 0 0 {name=l153 lab=DG2N}
C {lab_pin.sym} 4020 500 0 0 {name=l154 lab=VDD}
T {NAND2 with MODE, high in mode 0} 4040 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 700 0 0 {name=MGB2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 700 0 0 {name=l155 lab=MODE}
C {lab_pin.sym} 4020 670 0 0 {name=l156 lab=VDD}
C {lab_pin.sym} 4020 730 0 0 {name=l157 lab=DG2N}
C {lab_pin.sym} 4020 700 0 0 {name=l158 lab=VDD}
T {holds the second half at VDD in mode 0} 4040 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 900 0 0 {name=MGC2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 900 0 0 {name=l159 lab=DB2}
C {lab_pin.sym} 4020 870 0 0 {name=l160 lab=DG2N}
C {lab_pin.sym} 4020 930 0 0 {name=l161 lab=NG}
C {lab_pin.sym} 4020 900 0 0 {name=l162 lab=VSS}
T {NAND2 series pull-down} 4040 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4300 600 0 0 {name=C2NB model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4300 570 0 0 {name=l167 lab=DG2N}
C {lab_pin.sym} 4300 630 0 0 {name=l168 lab=V2N}
T {second half, driven in mode 1 only} 4320 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=MIP3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 0 0 0 {name=l169 lab=D3}
C {lab_pin.sym} 4820 -30 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 4820 30 0 0 {name=l171 lab=DR3P}
C {lab_pin.sym} 4820 0 0 0 {name=l172 lab=VDD}
T {matched to unit 0} 4840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 200 0 0 {name=MIN3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 200 0 0 {name=l173 lab=D3}
C {lab_pin.sym} 4820 170 0 0 {name=l174 lab=DR3P}
C {lab_pin.sym} 4820 230 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 4820 200 0 0 {name=l176 lab=VSS}
T {driver pull-down, half the PMOS width} 4840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 100 0 0 {name=C3P model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5100 70 0 0 {name=l177 lab=DR3P}
C {lab_pin.sym} 5100 130 0 0 {name=l178 lab=V2P}
T {matched to unit 0} 5120 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 500 0 0 {name=MGA3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 500 0 0 {name=l179 lab=D3}
C {lab_pin.sym} 4820 470 0 0 {name=l180 lab=VDD}
C {lab_pin.sym} 4820 530 0 0 {name=l181 lab=DG3P}
C {lab_pin.sym} 4820 500 0 0 {name=l182 lab=VDD}
T {NAND2 with MODE, high in mode 0} 4840 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 700 0 0 {name=MGB3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 700 0 0 {name=l183 lab=MODE}
C {lab_pin.sym} 4820 670 0 0 {name=l184 lab=VDD}
C {lab_pin.sym} 4820 730 0 0 {name=l185 lab=DG3P}
C {lab_pin.sym} 4820 700 0 0 {name=l186 lab=VDD}
T {holds the second half at VDD in mode 0} 4840 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 900 0 0 {name=MGC3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 900 0 0 {name=l187 lab=D3}
C {lab_pin.sym} 4820 870 0 0 {name=l188 lab=DG3P}
C {lab_pin.sym} 4820 930 0 0 {name=l189 lab=NG}
C {lab_pin.sym} 4820 900 0 0 {name=l190 lab=VSS}
T {NAND2 series pull-down} 4840 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 600 0 0 {name=C3PB model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5100 570 0 0 {name=l195 lab=DG3P}
C {lab_pin.sym} 5100 630 0 0 {name=l196 lab=V2P}
T {second half, driven in mode 1 only} 5120 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=MIP3N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 0 0 0 {name=l197 lab=DB3}
C {lab_pin.sym} 5620 -30 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} 5620 30 0 0 {name=l199 lab=DR3N}
C {lab_pin.sym} 5620 0 0 0 {name=l200 lab=VDD}
T {matched to unit 0} 5640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 200 0 0 {name=MIN3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 200 0 0 {name=l201 lab=DB3}
C {lab_pin.sym} 5620 170 0 0 {name=l202 lab=DR3N}
C {lab_pin.sym} 5620 230 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 5620 200 0 0 {name=l204 lab=VSS}
T {driver pull-down, half the PMOS width} 5640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5900 100 0 0 {name=C3N model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5900 70 0 0 {name=l205 lab=DR3N}
C {lab_pin.sym} 5900 130 0 0 {name=l206 lab=V2N}
T {matched to unit 0} 5920 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 500 0 0 {name=MGA3N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 500 0 0 {name=l207 lab=DB3}
C {lab_pin.sym} 5620 470 0 0 {name=l208 lab=VDD}
C {lab_pin.sym} 5620 530 0 0 {name=l209 lab=DG3N}
C {lab_pin.sym} 5620 500 0 0 {name=l210 lab=VDD}
T {NAND2 with MODE, high in mode 0} 5640 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 700 0 0 {name=MGB3N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 700 0 0 {name=l211 lab=MODE}
C {lab_pin.sym} 5620 670 0 0 {name=l212 lab=VDD}
C {lab_pin.sym} 5620 730 0 0 {name=l213 lab=DG3N}
C {lab_pin.sym} 5620 700 0 0 {name=l214 lab=VDD}
T {holds the second half at VDD in mode 0} 5640 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 900 0 0 {name=MGC3N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 900 0 0 {name=l215 lab=DB3}
C {lab_pin.sym} 5620 870 0 0 {name=l216 lab=DG3N}
C {lab_pin.sym} 5620 930 0 0 {name=l217 lab=NG}
C {lab_pin.sym} 5620 900 0 0 {name=l218 lab=VSS}
T {NAND2 series pull-down} 5640 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5900 600 0 0 {name=C3NB model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5900 570 0 0 {name=l223 lab=DG3N}
C {lab_pin.sym} 5900 630 0 0 {name=l224 lab=V2N}
T {second half, driven in mode 1 only} 5920 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 0 0 0 {name=MIP4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6380 0 0 0 {name=l225 lab=D4}
C {lab_pin.sym} 6420 -30 0 0 {name=l226 lab=VDD}
C {lab_pin.sym} 6420 30 0 0 {name=l227 lab=DR4P}
C {lab_pin.sym} 6420 0 0 0 {name=l228 lab=VDD}
T {matched to unit 0} 6440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 200 0 0 {name=MIN4P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6380 200 0 0 {name=l229 lab=D4}
C {lab_pin.sym} 6420 170 0 0 {name=l230 lab=DR4P}
C {lab_pin.sym} 6420 230 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 6420 200 0 0 {name=l232 lab=VSS}
T {driver pull-down, half the PMOS width} 6440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6700 100 0 0 {name=C4P model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6700 70 0 0 {name=l233 lab=DR4P}
C {lab_pin.sym} 6700 130 0 0 {name=l234 lab=V2P}
T {matched to unit 0} 6720 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 500 0 0 {name=MGA4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6380 500 0 0 {name=l235 lab=D4}
C {lab_pin.sym} 6420 470 0 0 {name=l236 lab=VDD}
C {lab_pin.sym} 6420 530 0 0 {name=l237 lab=DG4P}
C {lab_pin.sym} 6420 500 0 0 {name=l238 lab=VDD}
T {NAND2 with MODE, high in mode 0} 6440 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 700 0 0 {name=MGB4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6380 700 0 0 {name=l239 lab=MODE}
C {lab_pin.sym} 6420 670 0 0 {name=l240 lab=VDD}
C {lab_pin.sym} 6420 730 0 0 {name=l241 lab=DG4P}
C {lab_pin.sym} 6420 700 0 0 {name=l242 lab=VDD}
T {holds the second half at VDD in mode 0} 6440 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 900 0 0 {name=MGC4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6380 900 0 0 {name=l243 lab=D4}
C {lab_pin.sym} 6420 870 0 0 {name=l244 lab=DG4P}
C {lab_pin.sym} 6420 930 0 0 {name=l245 lab=NG}
C {lab_pin.sym} 6420 900 0 0 {name=l246 lab=VSS}
T {NAND2 series pull-down} 6440 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6700 600 0 0 {name=C4PB model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6700 570 0 0 {name=l251 lab=DG4P}
C {lab_pin.sym} 6700 630 0 0 {name=l252 lab=V2P}
T {second half, driven in mode 1 only} 6720 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 0 0 0 {name=MIP4N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7180 0 0 0 {name=l253 lab=DB4}
C {lab_pin.sym} 7220 -30 0 0 {name=l254 lab=VDD}
C {lab_pin.sym} 7220 30 0 0 {name=l255 lab=DR4N}
C {lab_pin.sym} 7220 0 0 0 {name=l256 lab=VDD}
T {matched to unit 0} 7240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 200 0 0 {name=MIN4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7180 200 0 0 {name=l257 lab=DB4}
C {lab_pin.sym} 7220 170 0 0 {name=l258 lab=DR4N}
C {lab_pin.sym} 7220 230 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 7220 200 0 0 {name=l260 lab=VSS}
T {driver pull-down, half the PMOS width} 7240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7500 100 0 0 {name=C4N model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7500 70 0 0 {name=l261 lab=DR4N}
C {lab_pin.sym} 7500 130 0 0 {name=l262 lab=V2N}
T {matched to unit 0} 7520 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 500 0 0 {name=MGA4N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7180 500 0 0 {name=l263 lab=DB4}
C {lab_pin.sym} 7220 470 0 0 {name=l264 lab=VDD}
C {lab_pin.sym} 7220 530 0 0 {name=l265 lab=DG4N}
C {lab_pin.sym} 7220 500 0 0 {name=l266 lab=VDD}
T {NAND2 with MODE, high in mode 0} 7240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 700 0 0 {name=MGB4N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7180 700 0 0 {name=l267 lab=MODE}
C {lab_pin.sym} 7220 670 0 0 {name=l268 lab=VDD}
C {lab_pin.sym} 7220 730 0 0 {name=l269 lab=DG4N}
C {lab_pin.sym} 7220 700 0 0 {name=l270 lab=VDD}
T {holds the second half at VDD in mode 0} 7240 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 900 0 0 {name=MGC4N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7180 900 0 0 {name=l271 lab=DB4}
C {lab_pin.sym} 7220 870 0 0 {name=l272 lab=DG4N}
C {lab_pin.sym} 7220 930 0 0 {name=l273 lab=NG}
C {lab_pin.sym} 7220 900 0 0 {name=l274 lab=VSS}
T {NAND2 series pull-down} 7240 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7500 600 0 0 {name=C4NB model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7500 570 0 0 {name=l279 lab=DG4N}
C {lab_pin.sym} 7500 630 0 0 {name=l280 lab=V2N}
T {second half, driven in mode 1 only} 7520 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 0 0 0 {name=MIP5P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7980 0 0 0 {name=l281 lab=D5}
C {lab_pin.sym} 8020 -30 0 0 {name=l282 lab=VDD}
C {lab_pin.sym} 8020 30 0 0 {name=l283 lab=DR5P}
C {lab_pin.sym} 8020 0 0 0 {name=l284 lab=VDD}
T {matched to unit 0} 8040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 200 0 0 {name=MIN5P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7980 200 0 0 {name=l285 lab=D5}
C {lab_pin.sym} 8020 170 0 0 {name=l286 lab=DR5P}
C {lab_pin.sym} 8020 230 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 8020 200 0 0 {name=l288 lab=VSS}
T {driver pull-down, half the PMOS width} 8040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 8300 100 0 0 {name=C5P model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8300 70 0 0 {name=l289 lab=DR5P}
C {lab_pin.sym} 8300 130 0 0 {name=l290 lab=V2P}
T {matched to unit 0} 8320 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 500 0 0 {name=MGA5P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7980 500 0 0 {name=l291 lab=D5}
C {lab_pin.sym} 8020 470 0 0 {name=l292 lab=VDD}
C {lab_pin.sym} 8020 530 0 0 {name=l293 lab=DG5P}
C {lab_pin.sym} 8020 500 0 0 {name=l294 lab=VDD}
T {NAND2 with MODE, high in mode 0} 8040 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 700 0 0 {name=MGB5P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7980 700 0 0 {name=l295 lab=MODE}
C {lab_pin.sym} 8020 670 0 0 {name=l296 lab=VDD}
C {lab_pin.sym} 8020 730 0 0 {name=l297 lab=DG5P}
C {lab_pin.sym} 8020 700 0 0 {name=l298 lab=VDD}
T {holds the second half at VDD in mode 0} 8040 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 900 0 0 {name=MGC5P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7980 900 0 0 {name=l299 lab=D5}
C {lab_pin.sym} 8020 870 0 0 {name=l300 lab=DG5P}
C {lab_pin.sym} 8020 930 0 0 {name=l301 lab=NG}
C {lab_pin.sym} 8020 900 0 0 {name=l302 lab=VSS}
T {NAND2 series pull-down} 8040 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 8300 600 0 0 {name=C5PB model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8300 570 0 0 {name=l307 lab=DG5P}
C {lab_pin.sym} 8300 630 0 0 {name=l308 lab=V2P}
T {second half, driven in mode 1 only} 8320 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8800 0 0 0 {name=MIP5N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8780 0 0 0 {name=l309 lab=DB5}
C {lab_pin.sym} 8820 -30 0 0 {name=l310 lab=VDD}
C {lab_pin.sym} 8820 30 0 0 {name=l311 lab=DR5N}
C {lab_pin.sym} 8820 0 0 0 {name=l312 lab=VDD}
T {matched to unit 0} 8840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8800 200 0 0 {name=MIN5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8780 200 0 0 {name=l313 lab=DB5}
C {lab_pin.sym} 8820 170 0 0 {name=l314 lab=DR5N}
C {lab_pin.sym} 8820 230 0 0 {name=l315 lab=VSS}
C {lab_pin.sym} 8820 200 0 0 {name=l316 lab=VSS}
T {driver pull-down, half the PMOS width} 8840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 9100 100 0 0 {name=C5N model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9100 70 0 0 {name=l317 lab=DR5N}
C {lab_pin.sym} 9100 130 0 0 {name=l318 lab=V2N}
T {matched to unit 0} 9120 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8800 500 0 0 {name=MGA5N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8780 500 0 0 {name=l319 lab=DB5}
C {lab_pin.sym} 8820 470 0 0 {name=l320 lab=VDD}
C {lab_pin.sym} 8820 530 0 0 {name=l321 lab=DG5N}
C {lab_pin.sym} 8820 500 0 0 {name=l322 lab=VDD}
T {NAND2 with MODE, high in mode 0} 8840 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8800 700 0 0 {name=MGB5N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8780 700 0 0 {name=l323 lab=MODE}
C {lab_pin.sym} 8820 670 0 0 {name=l324 lab=VDD}
C {lab_pin.sym} 8820 730 0 0 {name=l325 lab=DG5N}
C {lab_pin.sym} 8820 700 0 0 {name=l326 lab=VDD}
T {holds the second half at VDD in mode 0} 8840 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8800 900 0 0 {name=MGC5N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8780 900 0 0 {name=l327 lab=DB5}
C {lab_pin.sym} 8820 870 0 0 {name=l328 lab=DG5N}
C {lab_pin.sym} 8820 930 0 0 {name=l329 lab=NG}
C {lab_pin.sym} 8820 900 0 0 {name=l330 lab=VSS}
T {NAND2 series pull-down} 8840 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 9100 600 0 0 {name=C5NB model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9100 570 0 0 {name=l335 lab=DG5N}
C {lab_pin.sym} 9100 630 0 0 {name=l336 lab=V2N}
T {second half, driven in mode 1 only} 9120 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 0 0 0 {name=MIP6P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9580 0 0 0 {name=l337 lab=D6}
C {lab_pin.sym} 9620 -30 0 0 {name=l338 lab=VDD}
C {lab_pin.sym} 9620 30 0 0 {name=l339 lab=DR6P}
C {lab_pin.sym} 9620 0 0 0 {name=l340 lab=VDD}
T {matched to unit 0} 9640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 200 0 0 {name=MIN6P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9580 200 0 0 {name=l341 lab=D6}
C {lab_pin.sym} 9620 170 0 0 {name=l342 lab=DR6P}
C {lab_pin.sym} 9620 230 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 9620 200 0 0 {name=l344 lab=VSS}
T {driver pull-down, half the PMOS width} 9640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 9900 100 0 0 {name=C6P model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9900 70 0 0 {name=l345 lab=DR6P}
C {lab_pin.sym} 9900 130 0 0 {name=l346 lab=V2P}
T {matched to unit 0} 9920 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 500 0 0 {name=MGA6P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9580 500 0 0 {name=l347 lab=D6}
C {lab_pin.sym} 9620 470 0 0 {name=l348 lab=VDD}
C {lab_pin.sym} 9620 530 0 0 {name=l349 lab=DG6P}
C {lab_pin.sym} 9620 500 0 0 {name=l350 lab=VDD}
T {NAND2 with MODE, high in mode 0} 9640 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 700 0 0 {name=MGB6P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9580 700 0 0 {name=l351 lab=MODE}
C {lab_pin.sym} 9620 670 0 0 {name=l352 lab=VDD}
C {lab_pin.sym} 9620 730 0 0 {name=l353 lab=DG6P}
C {lab_pin.sym} 9620 700 0 0 {name=l354 lab=VDD}
T {holds the second half at VDD in mode 0} 9640 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 900 0 0 {name=MGC6P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9580 900 0 0 {name=l355 lab=D6}
C {lab_pin.sym} 9620 870 0 0 {name=l356 lab=DG6P}
C {lab_pin.sym} 9620 930 0 0 {name=l357 lab=NG}
C {lab_pin.sym} 9620 900 0 0 {name=l358 lab=VSS}
T {NAND2 series pull-down} 9640 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 9900 600 0 0 {name=C6PB model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9900 570 0 0 {name=l363 lab=DG6P}
C {lab_pin.sym} 9900 630 0 0 {name=l364 lab=V2P}
T {second half, driven in mode 1 only} 9920 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10400 0 0 0 {name=MIP6N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10380 0 0 0 {name=l365 lab=DB6}
C {lab_pin.sym} 10420 -30 0 0 {name=l366 lab=VDD}
C {lab_pin.sym} 10420 30 0 0 {name=l367 lab=DR6N}
C {lab_pin.sym} 10420 0 0 0 {name=l368 lab=VDD}
T {matched to unit 0} 10440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10400 200 0 0 {name=MIN6N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10380 200 0 0 {name=l369 lab=DB6}
C {lab_pin.sym} 10420 170 0 0 {name=l370 lab=DR6N}
C {lab_pin.sym} 10420 230 0 0 {name=l371 lab=VSS}
C {lab_pin.sym} 10420 200 0 0 {name=l372 lab=VSS}
T {driver pull-down, half the PMOS width} 10440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 10700 100 0 0 {name=C6N model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 10700 70 0 0 {name=l373 lab=DR6N}
C {lab_pin.sym} 10700 130 0 0 {name=l374 lab=V2N}
T {matched to unit 0} 10720 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10400 500 0 0 {name=MGA6N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10380 500 0 0 {name=l375 lab=DB6}
C {lab_pin.sym} 10420 470 0 0 {name=l376 lab=VDD}
C {lab_pin.sym} 10420 530 0 0 {name=l377 lab=DG6N}
C {lab_pin.sym} 10420 500 0 0 {name=l378 lab=VDD}
T {NAND2 with MODE, high in mode 0} 10440 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10400 700 0 0 {name=MGB6N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10380 700 0 0 {name=l379 lab=MODE}
C {lab_pin.sym} 10420 670 0 0 {name=l380 lab=VDD}
C {lab_pin.sym} 10420 730 0 0 {name=l381 lab=DG6N}
C {lab_pin.sym} 10420 700 0 0 {name=l382 lab=VDD}
T {holds the second half at VDD in mode 0} 10440 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10400 900 0 0 {name=MGC6N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10380 900 0 0 {name=l383 lab=DB6}
C {lab_pin.sym} 10420 870 0 0 {name=l384 lab=DG6N}
C {lab_pin.sym} 10420 930 0 0 {name=l385 lab=NG}
C {lab_pin.sym} 10420 900 0 0 {name=l386 lab=VSS}
T {NAND2 series pull-down} 10440 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 10700 600 0 0 {name=C6NB model=cap_cmim w=3.95e-6 l=3.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 10700 570 0 0 {name=l391 lab=DG6N}
C {lab_pin.sym} 10700 630 0 0 {name=l392 lab=V2N}
T {second half, driven in mode 1 only} 10720 580 0 0 0.2 0.2 {}
