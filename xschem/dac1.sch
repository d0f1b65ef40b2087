v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC1: current-steering main DAC into VG with common-mode sinks} -600 -760 0 0 0.4 0.4 {}
C {iopin.sym} -600 -680 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -640 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -600 0 0 {name=p3 lab=VGP}
C {iopin.sym} -600 -560 0 0 {name=p4 lab=VGN}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=D0}
C {iopin.sym} -600 -480 0 0 {name=p6 lab=D1}
C {iopin.sym} -600 -440 0 0 {name=p7 lab=D2}
C {iopin.sym} -600 -400 0 0 {name=p8 lab=DB0}
C {iopin.sym} -600 -360 0 0 {name=p9 lab=DB1}
C {iopin.sym} -600 -320 0 0 {name=p10 lab=DB2}
C {iopin.sym} -600 -280 0 0 {name=p11 lab=IREFIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MREF l=7.5u w=30u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=lMREFg lab=IREFIN}
C {lab_pin.sym} 20 30 0 0 {name=lMREFd lab=IREFIN}
C {lab_pin.sym} 20 -30 0 0 {name=lMREFs lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=lMREFb lab=VDD}
T {reference diode for the 1/R current, same size as a unit; the units see its gate through RF} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MU0 l=7.5u w=30u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=lMU0g lab=IREF}
C {lab_pin.sym} 420 30 0 0 {name=lMU0d lab=NU0}
C {lab_pin.sym} 420 -30 0 0 {name=lMU0s lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=lMU0b lab=VDD}
T {unit 13.3 uA, 225 um2 for 0.1 % sigma at 0.3 V overdrive} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MSP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=lMSP0g lab=D0}
C {lab_pin.sym} 420 330 0 0 {name=lMSP0d lab=VGP}
C {lab_pin.sym} 420 270 0 0 {name=lMSP0s lab=NU0}
C {lab_pin.sym} 420 300 0 0 {name=lMSP0b lab=VDD}
T {steers to VGP when the bit is 0} 440 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MSN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=lMSN0g lab=DB0}
C {lab_pin.sym} 720 330 0 0 {name=lMSN0d lab=VGN}
C {lab_pin.sym} 720 270 0 0 {name=lMSN0s lab=NU0}
C {lab_pin.sym} 720 300 0 0 {name=lMSN0b lab=VDD}
T {steers to VGN when the bit is 1} 740 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MU1 l=7.5u w=30u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=lMU1g lab=IREF}
C {lab_pin.sym} 1020 30 0 0 {name=lMU1d lab=NU1}
C {lab_pin.sym} 1020 -30 0 0 {name=lMU1s lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=lMU1b lab=VDD}
T {unit 13.3 uA, 225 um2 for 0.1 % sigma at 0.3 V overdrive} 1040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MSP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=lMSP1g lab=D1}
C {lab_pin.sym} 1020 330 0 0 {name=lMSP1d lab=VGP}
C {lab_pin.sym} 1020 270 0 0 {name=lMSP1s lab=NU1}
C {lab_pin.sym} 1020 300 0 0 {name=lMSP1b lab=VDD}
T {steers to VGP when the bit is 0} 1040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=MSN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 300 0 0 {name=lMSN1g lab=DB1}
C {lab_pin.sym} 1320 330 0 0 {name=lMSN1d lab=VGN}
C {lab_pin.sym} 1320 270 0 0 {name=lMSN1s lab=NU1}
C {lab_pin.sym} 1320 300 0 0 {name=lMSN1b lab=VDD}
T {steers to VGN when the bit is 1} 1340 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MU2 l=7.5u w=30u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=lMU2g lab=IREF}
C {lab_pin.sym} 1620 30 0 0 {name=lMU2d lab=NU2}
C {lab_pin.sym} 1620 -30 0 0 {name=lMU2s lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=lMU2b lab=VDD}
T {unit 13.3 uA, 225 um2 for 0.1 % sigma at 0.3 V overdrive} 1640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MSP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=lMSP2g lab=D2}
C {lab_pin.sym} 1620 330 0 0 {name=lMSP2d lab=VGP}
C {lab_pin.sym} 1620 270 0 0 {name=lMSP2s lab=NU2}
C {lab_pin.sym} 1620 300 0 0 {name=lMSP2b lab=VDD}
T {steers to VGP when the bit is 0} 1640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 300 0 0 {name=MSN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 300 0 0 {name=lMSN2g lab=DB2}
C {lab_pin.sym} 1920 330 0 0 {name=lMSN2d lab=VGN}
C {lab_pin.sym} 1920 270 0 0 {name=lMSN2s lab=NU2}
C {lab_pin.sym} 1920 300 0 0 {name=lMSN2b lab=VDD}
T {steers to VGN when the bit is 1} 1940 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MR2 l=7.5u w=30u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=lMR2g lab=IREF}
C {lab_pin.sym} 20 630 0 0 {name=lMR2d lab=NBD}
C {lab_pin.sym} 20 570 0 0 {name=lMR2s lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=lMR2b lab=VDD}
T {copy of the unit current for the sinks} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MND l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=lMNDg lab=NBD}
C {lab_pin.sym} 420 570 0 0 {name=lMNDd lab=NBD}
C {lab_pin.sym} 420 630 0 0 {name=lMNDs lab=SND}
C {lab_pin.sym} 420 600 0 0 {name=lMNDb lab=VSS}
T {sink reference, degenerated as the sinks with 2.4 times their resistor} 440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MKP l=1u w=38.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=lMKPg lab=NBD}
C {lab_pin.sym} 820 570 0 0 {name=lMKPd lab=VGP}
C {lab_pin.sym} 820 630 0 0 {name=lMKPs lab=SKP}
C {lab_pin.sym} 820 600 0 0 {name=lMKPb lab=VSS}
T {2.4 units, 32 uA: 12 uA more than the units give, so VG sits near 0.3 VDD; W/L 38 keeps Vdsat near 0.13 V above RKP} 840 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MKN l=1u w=38.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=lMKNg lab=NBD}
C {lab_pin.sym} 1220 570 0 0 {name=lMKNd lab=VGN}
C {lab_pin.sym} 1220 630 0 0 {name=lMKNs lab=SKN}
C {lab_pin.sym} 1220 600 0 0 {name=lMKNb lab=VSS}
T {matched to MKP} 1240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MDE1 l=7.5u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {layout dummy at a row end of the unit array, its gate on the unit gate line as part of the filter capacitance} 40 880 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 900 0 0 {name=lMDE1g lab=IREF}
C {lab_pin.sym} 20 930 0 0 {name=lMDE1d lab=VDD}
C {lab_pin.sym} 20 870 0 0 {name=lMDE1s lab=VDD}
C {lab_pin.sym} 20 900 0 0 {name=lMDE1b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MDE2 l=7.5u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {layout dummy at a row end} 340 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 900 0 0 {name=lMDE2g lab=IREF}
C {lab_pin.sym} 320 930 0 0 {name=lMDE2d lab=VDD}
C {lab_pin.sym} 320 870 0 0 {name=lMDE2s lab=VDD}
C {lab_pin.sym} 320 900 0 0 {name=lMDE2b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MDE3 l=7.5u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {layout dummy at a row end} 640 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 900 0 0 {name=lMDE3g lab=IREF}
C {lab_pin.sym} 620 930 0 0 {name=lMDE3d lab=VDD}
C {lab_pin.sym} 620 870 0 0 {name=lMDE3s lab=VDD}
C {lab_pin.sym} 620 900 0 0 {name=lMDE3b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MDE4 l=7.5u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {layout dummy at a row end} 940 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 900 0 0 {name=lMDE4g lab=IREF}
C {lab_pin.sym} 920 930 0 0 {name=lMDE4d lab=VDD}
C {lab_pin.sym} 920 870 0 0 {name=lMDE4s lab=VDD}
C {lab_pin.sym} 920 900 0 0 {name=lMDE4b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MDR1 l=7.5u w=7u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {layout dummy row below the unit array, 1 um fingers} 1240 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 900 0 0 {name=lMDR1g lab=VDD}
C {lab_pin.sym} 1220 930 0 0 {name=lMDR1d lab=VDD}
C {lab_pin.sym} 1220 870 0 0 {name=lMDR1s lab=VDD}
C {lab_pin.sym} 1220 900 0 0 {name=lMDR1b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MDR2 l=7.5u w=7u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {layout dummy row above the unit array} 1540 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 900 0 0 {name=lMDR2g lab=VDD}
C {lab_pin.sym} 1520 930 0 0 {name=lMDR2d lab=VDD}
C {lab_pin.sym} 1520 870 0 0 {name=lMDR2s lab=VDD}
C {lab_pin.sym} 1520 900 0 0 {name=lMDR2b lab=VDD}
T {reference filter and sink degeneration} 0 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RF w=0.5e-6 l=768e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=lRFa lab=IREFIN}
C {lab_pin.sym} 0 1330 0 0 {name=lRFb lab=IREF}
T {400 kOhm into the 11 pF of the unit gates and edge dummies: a 35 kHz pole that keeps the 1/R reference's noise out of the band} 20 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1300 0 0 {name=RND w=1e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1270 0 0 {name=lRNDa lab=SND}
C {lab_pin.sym} 400 1330 0 0 {name=lRNDb lab=VSS}
T {2.4 times RKP, for the same drop at 13.3 uA} 420 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1300 0 0 {name=RKP w=1e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1270 0 0 {name=lRKPa lab=SKP}
C {lab_pin.sym} 800 1330 0 0 {name=lRKPb lab=VSS}
T {5.2 kOhm, 0.17 V at 32 uA: the sink noise is set near 4kT/R and keeps 55 mV over Vdsat at every corner} 820 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1300 0 0 {name=RKN w=1e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1270 0 0 {name=lRKNa lab=SKN}
C {lab_pin.sym} 1200 1330 0 0 {name=lRKNb lab=VSS}
T {matched to RKP} 1220 1280 0 0 0.2 0.2 {}
