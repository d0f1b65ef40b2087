v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pass-gate latch, transparent while CK is high: the pass gates drive the outputs, which a weak keeper holds} -600 -760 0 0 0.4 0.4 {}
C {iopin.sym} -600 -680 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -640 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -600 0 0 {name=p3 lab=D}
C {iopin.sym} -600 -560 0 0 {name=p4 lab=CK}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=CKB}
C {iopin.sym} -600 -480 0 0 {name=p6 lab=Q}
C {iopin.sym} -600 -440 0 0 {name=p7 lab=QB}
T {data drivers, settled before CK rises} 0 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=lMI1g lab=D}
C {lab_pin.sym} 20 -370 0 0 {name=lMI1d lab=A}
C {lab_pin.sym} 20 -430 0 0 {name=lMI1s lab=VDD}
C {lab_pin.sym} 20 -400 0 0 {name=lMI1b lab=VDD}
T {small input load on the comparator's SR latch} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=lMI2g lab=D}
C {lab_pin.sym} 20 -230 0 0 {name=lMI2d lab=A}
C {lab_pin.sym} 20 -170 0 0 {name=lMI2s lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=lMI2b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=lMI3g lab=A}
C {lab_pin.sym} 420 -370 0 0 {name=lMI3d lab=B}
C {lab_pin.sym} 420 -430 0 0 {name=lMI3s lab=VDD}
C {lab_pin.sym} 420 -400 0 0 {name=lMI3b lab=VDD}
T {second small stage, so both outputs get a strong driver} 440 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=lMI4g lab=A}
C {lab_pin.sym} 420 -230 0 0 {name=lMI4d lab=B}
C {lab_pin.sym} 420 -170 0 0 {name=lMI4s lab=VSS}
C {lab_pin.sym} 420 -200 0 0 {name=lMI4b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MD1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=lMD1g lab=A}
C {lab_pin.sym} 820 -370 0 0 {name=lMD1d lab=DQ}
C {lab_pin.sym} 820 -430 0 0 {name=lMD1s lab=VDD}
C {lab_pin.sym} 820 -400 0 0 {name=lMD1b lab=VDD}
T {12u/4u drive 70 fF through the pass gate in about 50 ps, PMOS wide for equal edges} 840 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MD2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=lMD2g lab=A}
C {lab_pin.sym} 820 -230 0 0 {name=lMD2d lab=DQ}
C {lab_pin.sym} 820 -170 0 0 {name=lMD2s lab=VSS}
C {lab_pin.sym} 820 -200 0 0 {name=lMD2b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MD3 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=lMD3g lab=B}
C {lab_pin.sym} 1220 -370 0 0 {name=lMD3d lab=DQB}
C {lab_pin.sym} 1220 -430 0 0 {name=lMD3s lab=VDD}
C {lab_pin.sym} 1220 -400 0 0 {name=lMD3b lab=VDD}
T {matched to MD1 and MD2 for Q/QB skew} 1240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MD4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=lMD4g lab=B}
C {lab_pin.sym} 1220 -230 0 0 {name=lMD4d lab=DQB}
C {lab_pin.sym} 1220 -170 0 0 {name=lMD4s lab=VSS}
C {lab_pin.sym} 1220 -200 0 0 {name=lMD4b lab=VSS}
T {pass gates} 0 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MT1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=lMT1g lab=CK}
C {lab_pin.sym} 20 170 0 0 {name=lMT1d lab=Q}
C {lab_pin.sym} 20 230 0 0 {name=lMT1s lab=DQ}
C {lab_pin.sym} 20 200 0 0 {name=lMT1b lab=VSS}
T {about 500 Ohm on, so CK-to-Q is set by the clock edge} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MT2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=lMT2g lab=CKB}
C {lab_pin.sym} 20 430 0 0 {name=lMT2d lab=Q}
C {lab_pin.sym} 20 370 0 0 {name=lMT2s lab=DQ}
C {lab_pin.sym} 20 400 0 0 {name=lMT2b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MT3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=lMT3g lab=CK}
C {lab_pin.sym} 420 170 0 0 {name=lMT3d lab=QB}
C {lab_pin.sym} 420 230 0 0 {name=lMT3s lab=DQB}
C {lab_pin.sym} 420 200 0 0 {name=lMT3b lab=VSS}
T {matched to MT1 and MT2} 440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MT4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=lMT4g lab=CKB}
C {lab_pin.sym} 420 430 0 0 {name=lMT4d lab=QB}
C {lab_pin.sym} 420 370 0 0 {name=lMT4s lab=DQB}
C {lab_pin.sym} 420 400 0 0 {name=lMT4b lab=VDD}
T {weak keeper} 800 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MK1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=lMK1g lab=Q}
C {lab_pin.sym} 820 230 0 0 {name=lMK1d lab=QB}
C {lab_pin.sym} 820 170 0 0 {name=lMK1s lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=lMK1b lab=VDD}
T {long and narrow, holds Q and QB while CK is low} 840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MK2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=lMK2g lab=Q}
C {lab_pin.sym} 820 370 0 0 {name=lMK2d lab=QB}
C {lab_pin.sym} 820 430 0 0 {name=lMK2s lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=lMK2b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MK3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=lMK3g lab=QB}
C {lab_pin.sym} 1220 230 0 0 {name=lMK3d lab=Q}
C {lab_pin.sym} 1220 170 0 0 {name=lMK3s lab=VDD}
C {lab_pin.sym} 1220 200 0 0 {name=lMK3b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MK4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=lMK4g lab=QB}
C {lab_pin.sym} 1220 370 0 0 {name=lMK4d lab=Q}
C {lab_pin.sym} 1220 430 0 0 {name=lMK4s lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=lMK4b lab=VSS}
