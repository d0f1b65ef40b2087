v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VCM}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VCMO1}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VCMO2}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=T1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
T {Unit, 4 kOhm, 15 uA string} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=T2}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=T1}
T {Unit, 4 kOhm, 15 uA string} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R3 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=T3}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=T2}
T {Unit, 4 kOhm, 15 uA string} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R4 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=T4}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=T3}
T {Unit, 4 kOhm, 15 uA string} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R5 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=T5}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=T4}
T {Unit, 4 kOhm, 15 uA string} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R6 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 lab=T6}
C {lab_pin.sym} 2000 30 0 0 {name=l12 lab=T5}
T {Unit, 4 kOhm, 15 uA string} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R7 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l13 lab=T7}
C {lab_pin.sym} 0 230 0 0 {name=l14 lab=T6}
T {Unit, 4 kOhm, 15 uA string} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R8 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l15 lab=T8}
C {lab_pin.sym} 400 230 0 0 {name=l16 lab=T7}
T {Unit, 4 kOhm, 15 uA string} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=R9 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l17 lab=T9}
C {lab_pin.sym} 800 230 0 0 {name=l18 lab=T8}
T {Unit, 4 kOhm, 15 uA string} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R10 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l19 lab=VCM}
C {lab_pin.sym} 1200 230 0 0 {name=l20 lab=T9}
T {Unit, 4 kOhm, 15 uA string} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=R11 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l21 lab=VCMO2}
C {lab_pin.sym} 1600 230 0 0 {name=l22 lab=VCM}
T {Unit, 4 kOhm, 15 uA string} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=R12 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 170 0 0 {name=l23 lab=T12}
C {lab_pin.sym} 2000 230 0 0 {name=l24 lab=VCMO2}
T {Unit, 4 kOhm, 15 uA string} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R13 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l25 lab=VCMO1}
C {lab_pin.sym} 0 430 0 0 {name=l26 lab=T12}
T {Unit, 4 kOhm, 15 uA string} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R14 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l27 lab=T14}
C {lab_pin.sym} 400 430 0 0 {name=l28 lab=VCMO1}
T {Unit, 4 kOhm, 15 uA string} 440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R15 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l29 lab=T15}
C {lab_pin.sym} 800 430 0 0 {name=l30 lab=T14}
T {Unit, 4 kOhm, 15 uA string} 840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R16 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l31 lab=T16}
C {lab_pin.sym} 1200 430 0 0 {name=l32 lab=T15}
T {Unit, 4 kOhm, 15 uA string} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=R17 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l33 lab=T17}
C {lab_pin.sym} 1600 430 0 0 {name=l34 lab=T16}
T {Unit, 4 kOhm, 15 uA string} 1640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=R18 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l35 lab=T18}
C {lab_pin.sym} 2000 430 0 0 {name=l36 lab=T17}
T {Unit, 4 kOhm, 15 uA string} 2040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R19 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l37 lab=T19}
C {lab_pin.sym} 0 630 0 0 {name=l38 lab=T18}
T {Unit, 4 kOhm, 15 uA string} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R20 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 400 630 0 0 {name=l40 lab=T19}
T {Unit, 4 kOhm, 15 uA string} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l41 lab=VCM}
C {lab_pin.sym} 800 630 0 0 {name=l42 lab=VSS}
T {2 pF} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l43 lab=VCMO1}
C {lab_pin.sym} 1200 630 0 0 {name=l44 lab=VSS}
T {2 pF} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=C3 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l45 lab=VCMO2}
C {lab_pin.sym} 1600 630 0 0 {name=l46 lab=VSS}
T {2 pF} 1640 640 0 0 0.2 0.2 {}
