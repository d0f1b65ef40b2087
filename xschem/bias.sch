v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=MODE}
C {iopin.sym} -400 120 0 0 {name=p4 lab=IB_OTA}
C {iopin.sym} -400 160 0 0 {name=p5 lab=IB_GM}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IB_CMP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=NB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {Core diode, 5 uA, L=1u for mirror matching} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2A l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=RS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {One of four units, K=4 against MN1} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2B l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=PB}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=RS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {One of four units, K=4 against MN1} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=RS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {One of four units, K=4 against MN1} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN2D l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=PB}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=RS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {One of four units, K=4 against MN1} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RS1 w=1u l=32u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l21 lab=RS}
C {lab_pin.sym} 2000 30 0 0 {name=l22 lab=RS1}
T {Degeneration, sets 5 uA core current} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RS2 w=1u l=32u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l23 lab=RS1}
C {lab_pin.sym} 0 230 0 0 {name=l24 lab=VSS}
T {Degeneration, sets 5 uA core current} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=NB}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=VDD}
T {Core mirror, 5 uA into MN1} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=PB}
C {lab_pin.sym} 820 230 0 0 {name=l31 lab=PB}
C {lab_pin.sym} 820 200 0 0 {name=l32 lab=VDD}
T {Core diode, 5 uA from MN2} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MS3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1220 230 0 0 {name=l35 lab=SU}
C {lab_pin.sym} 1220 200 0 0 {name=l36 lab=VDD}
T {Weak pull-up, well under 1 uA at ff_hot} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l37 lab=SU}
C {lab_pin.sym} 1580 200 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 1620 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l40 lab=VSS}
T {Pulls SU low once NB is up} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l41 lab=PB}
C {lab_pin.sym} 1980 200 0 0 {name=l42 lab=SU}
C {lab_pin.sym} 2020 230 0 0 {name=l43 lab=NB}
C {lab_pin.sym} 2020 200 0 0 {name=l44 lab=VSS}
T {Start-up kick from PB into NB, off in the live state} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 20 430 0 0 {name=l47 lab=SWA}
C {lab_pin.sym} 20 400 0 0 {name=l48 lab=VDD}
T {Always-on twin of MPS, matches its drop} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MP3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l49 lab=SWA}
C {lab_pin.sym} 380 400 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 420 430 0 0 {name=l51 lab=IB_CMP}
C {lab_pin.sym} 420 400 0 0 {name=l52 lab=VDD}
T {Fixed 5 uA leg into the IB_CMP diode} 440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l54 lab=MODE}
C {lab_pin.sym} 820 430 0 0 {name=l55 lab=SWB}
C {lab_pin.sym} 820 400 0 0 {name=l56 lab=VDD}
T {Mode switch at the VDD end, full gate drive} 840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MP4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l57 lab=SWB}
C {lab_pin.sym} 1180 400 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 1220 430 0 0 {name=l59 lab=IB_CMP}
C {lab_pin.sym} 1220 400 0 0 {name=l60 lab=VDD}
T {Switched 5 uA leg, off in mode 1} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l61 lab=IB_CMP}
C {lab_pin.sym} 1580 400 0 0 {name=l62 lab=IB_CMP}
C {lab_pin.sym} 1620 430 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l64 lab=VSS}
T {Comparator reference diode, 10 uA or 5 uA} 1640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=CC model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l65 lab=IB_CMP}
C {lab_pin.sym} 2000 430 0 0 {name=l66 lab=VSS}
T {2 pF, holds IB_CMP against comparator kickback} 2040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNO1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l67 lab=IB_OTA}
C {lab_pin.sym} -20 600 0 0 {name=l68 lab=IB_CMP}
C {lab_pin.sym} 20 630 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l70 lab=VSS}
T {OTA sink unit, 2x IB_CMP} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNO2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l71 lab=IB_OTA}
C {lab_pin.sym} 380 600 0 0 {name=l72 lab=IB_CMP}
C {lab_pin.sym} 420 630 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l74 lab=VSS}
T {OTA sink unit, 2x IB_CMP} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNG1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l75 lab=IB_GM}
C {lab_pin.sym} 780 600 0 0 {name=l76 lab=NB}
C {lab_pin.sym} 820 630 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l78 lab=VSS}
T {Gm sink unit, 2x core, fixed in both modes} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNG2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l79 lab=IB_GM}
C {lab_pin.sym} 1180 600 0 0 {name=l80 lab=NB}
C {lab_pin.sym} 1220 630 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l82 lab=VSS}
T {Gm sink unit, 2x core, fixed in both modes} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MP5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l84 lab=PB}
C {lab_pin.sym} 1620 630 0 0 {name=l85 lab=IB_REF}
C {lab_pin.sym} 1620 600 0 0 {name=l86 lab=VDD}
T {Fixed 5 uA leg for the DAC reference amplifier, no mode switch} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNR l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l87 lab=IB_REF}
C {lab_pin.sym} 1980 600 0 0 {name=l88 lab=IB_REF}
C {lab_pin.sym} 2020 630 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l90 lab=VSS}
T {DAC reference tail diode, 5 uA in both modes} 2040 640 0 0 0.2 0.2 {}
C {iopin.sym} -400 240 0 0 {name=p7 lab=IB_REF}
