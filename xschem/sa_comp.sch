v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=REFP}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=REFN}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=CK}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=IBIAS}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=Q}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=QB}
T {Preamplifier subtracts the threshold, StrongARM evaluates while CK is high, PMOS set devices on its outputs flip a keeper latch that holds the decision} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MT1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=TA}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 430 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=VSS}
T {Same W/L as the bias diode, 1:1 mirror, 10 uA} 50 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MT2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l5 lab=TB}
C {lab_pin.sym} 380 400 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 420 430 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l8 lab=VSS}
T {Same W/L as the bias diode, 1:1 mirror, 10 uA} 450 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 250 0 0 {name=MA1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 220 0 0 {name=l9 lab=CN}
C {lab_pin.sym} -120 250 0 0 {name=l10 lab=INP}
C {lab_pin.sym} -80 280 0 0 {name=l11 lab=TA}
C {lab_pin.sym} -80 250 0 0 {name=l12 lab=VSS}
T {8 um by 0.5 um, weak inversion at 0.59 V gate, about 4 mV of offset} -50 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MA2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l13 lab=CP}
C {lab_pin.sym} 180 250 0 0 {name=l14 lab=REFP}
C {lab_pin.sym} 220 280 0 0 {name=l15 lab=TA}
C {lab_pin.sym} 220 250 0 0 {name=l16 lab=VSS}
T {Matches MA1, compares INP with REFP} 250 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MB1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l17 lab=CP}
C {lab_pin.sym} 380 250 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 420 280 0 0 {name=l19 lab=TB}
C {lab_pin.sym} 420 250 0 0 {name=l20 lab=VSS}
T {Matches MA1, about 40 fF of gate per input} 450 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 250 0 0 {name=MB2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l21 lab=CN}
C {lab_pin.sym} 680 250 0 0 {name=l22 lab=REFN}
C {lab_pin.sym} 720 280 0 0 {name=l23 lab=TB}
C {lab_pin.sym} 720 250 0 0 {name=l24 lab=VSS}
T {Matches MA1, compares INN with REFN} 750 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=RL1 w=0.5e-6 l=54e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 100 130 0 0 {name=l26 lab=PN}
T {About 30 kOhm, 0.3 V drop keeps the StrongARM pair on} 150 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=RL2 w=0.5e-6 l=54e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 500 130 0 0 {name=l28 lab=PP}
T {Matches RL1} 550 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=l29 lab=SX}
C {lab_pin.sym} 1180 450 0 0 {name=l30 lab=CK}
C {lab_pin.sym} 1220 480 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 450 0 0 {name=l32 lab=VSS}
T {Clocked tail, minimum L for fast start} 1250 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 350 0 0 {name=MS1 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 320 0 0 {name=l33 lab=XN}
C {lab_pin.sym} 1080 350 0 0 {name=l34 lab=PP}
C {lab_pin.sym} 1120 380 0 0 {name=l35 lab=SX}
C {lab_pin.sym} 1120 350 0 0 {name=l36 lab=VSS}
T {Input pair, offset divided by the preamplifier gain of about 4.5} 1150 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 350 0 0 {name=MS2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 320 0 0 {name=l37 lab=XP}
C {lab_pin.sym} 1380 350 0 0 {name=l38 lab=PN}
C {lab_pin.sym} 1420 380 0 0 {name=l39 lab=SX}
C {lab_pin.sym} 1420 350 0 0 {name=l40 lab=VSS}
T {Matches MS1} 1450 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MS3 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l41 lab=ON}
C {lab_pin.sym} 1080 200 0 0 {name=l42 lab=OP}
C {lab_pin.sym} 1120 230 0 0 {name=l43 lab=XN}
C {lab_pin.sym} 1120 200 0 0 {name=l44 lab=VSS}
T {Cross-coupled NMOS, 0.2 um long for matching} 1150 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MS4 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l45 lab=OP}
C {lab_pin.sym} 1380 200 0 0 {name=l46 lab=ON}
C {lab_pin.sym} 1420 230 0 0 {name=l47 lab=XP}
C {lab_pin.sym} 1420 200 0 0 {name=l48 lab=VSS}
T {Matches MS3} 1450 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 50 0 0 {name=MS5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 20 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1080 50 0 0 {name=l50 lab=OP}
C {lab_pin.sym} 1120 80 0 0 {name=l51 lab=ON}
C {lab_pin.sym} 1120 50 0 0 {name=l52 lab=VDD}
T {Cross-coupled PMOS, 0.2 um long for matching} 1150 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 50 0 0 {name=MS6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 20 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1380 50 0 0 {name=l54 lab=ON}
C {lab_pin.sym} 1420 80 0 0 {name=l55 lab=OP}
C {lab_pin.sym} 1420 50 0 0 {name=l56 lab=VDD}
T {Matches MS5} 1450 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -150 0 0 {name=MS7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1080 -150 0 0 {name=l58 lab=CK}
C {lab_pin.sym} 1120 -120 0 0 {name=l59 lab=ON}
C {lab_pin.sym} 1120 -150 0 0 {name=l60 lab=VDD}
T {Output reset, small to limit clock load} 1150 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=MS8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1380 -150 0 0 {name=l62 lab=CK}
C {lab_pin.sym} 1420 -120 0 0 {name=l63 lab=OP}
C {lab_pin.sym} 1420 -150 0 0 {name=l64 lab=VDD}
T {Matches MS7} 1450 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=MC1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 0 {name=l121 lab=PN}
C {lab_pin.sym} -320 100 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} -280 130 0 0 {name=l123 lab=CN}
C {lab_pin.sym} -280 100 0 0 {name=l124 lab=VSS}
T {Cascode at VDD, stops the StrongARM kick reaching the input gates} -250 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MC2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l125 lab=PP}
C {lab_pin.sym} 780 100 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 820 130 0 0 {name=l127 lab=CP}
C {lab_pin.sym} 820 100 0 0 {name=l128 lab=VSS}
T {Matches MC1} 850 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=MQ1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 1780 250 0 0 {name=l166 lab=ON}
C {lab_pin.sym} 1820 280 0 0 {name=l167 lab=Q}
C {lab_pin.sym} 1820 250 0 0 {name=l168 lab=VDD}
T {Sets Q on a positive decision. Off through reset, so both outputs carry the same load whatever Q holds} 1850 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 250 0 0 {name=MQ2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 220 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 2080 250 0 0 {name=l170 lab=OP}
C {lab_pin.sym} 2120 280 0 0 {name=l171 lab=QB}
C {lab_pin.sym} 2120 250 0 0 {name=l172 lab=VDD}
T {Sets QB on a negative decision} 2150 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -150 0 0 {name=MK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -180 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 2480 -150 0 0 {name=l138 lab=QB}
C {lab_pin.sym} 2520 -120 0 0 {name=l139 lab=Q}
C {lab_pin.sym} 2520 -150 0 0 {name=l140 lab=VDD}
T {Keeper pull-up, holds Q high through reset} 2550 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 50 0 0 {name=MK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 20 0 0 {name=l141 lab=Q}
C {lab_pin.sym} 2480 50 0 0 {name=l142 lab=QB}
C {lab_pin.sym} 2520 80 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2520 50 0 0 {name=l144 lab=VSS}
T {Keeper pull-down, minimum width so that the set device wins by about three to one at every corner} 2550 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -150 0 0 {name=MK3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -180 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 2780 -150 0 0 {name=l146 lab=Q}
C {lab_pin.sym} 2820 -120 0 0 {name=l147 lab=QB}
C {lab_pin.sym} 2820 -150 0 0 {name=l148 lab=VDD}
T {Matches MK1} 2850 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 50 0 0 {name=MK4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 20 0 0 {name=l149 lab=QB}
C {lab_pin.sym} 2780 50 0 0 {name=l150 lab=Q}
C {lab_pin.sym} 2820 80 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2820 50 0 0 {name=l152 lab=VSS}
T {Matches MK2} 2850 10 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 400 0 0 {name=CW1 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 370 0 0 {name=l153 lab=Q}
C {lab_pin.sym} 2000 430 0 0 {name=l154 lab=VSS}
T {Wire load estimate, 20 um to the latch} 2050 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 400 0 0 {name=CW2 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 2300 370 0 0 {name=l155 lab=QB}
C {lab_pin.sym} 2300 430 0 0 {name=l156 lab=VSS}
T {Wire load estimate, 20 um to the output} 2350 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -150 0 0 {name=MS9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 680 -150 0 0 {name=l174 lab=CK}
C {lab_pin.sym} 720 -120 0 0 {name=l175 lab=XN}
C {lab_pin.sym} 720 -150 0 0 {name=l176 lab=VDD}
T {Resets XN to VDD. Without it the node that fell last cycle starts lower and the comparator repeats its decision} 750 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -350 0 0 {name=MS10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -380 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 680 -350 0 0 {name=l178 lab=CK}
C {lab_pin.sym} 720 -320 0 0 {name=l179 lab=XP}
C {lab_pin.sym} 720 -350 0 0 {name=l180 lab=VDD}
T {Matches MS9} 750 -390 0 0 0.2 0.2 {}
