v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC2: R//C excess-loop-delay DAC into VS, three units, gated second CDAC2 half} -600 -560 0 0 0.4 0.4 {}
C {iopin.sym} -600 -480 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -440 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -400 0 0 {name=p3 lab=VSP}
C {iopin.sym} -600 -360 0 0 {name=p4 lab=VSN}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=D0}
C {iopin.sym} -600 -280 0 0 {name=p6 lab=D1}
C {iopin.sym} -600 -240 0 0 {name=p7 lab=D2}
C {iopin.sym} -600 -200 0 0 {name=p8 lab=DB0}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=DB1}
C {iopin.sym} -600 -120 0 0 {name=p10 lab=DB2}
C {iopin.sym} -600 -80 0 0 {name=p11 lab=MODE}
T {unit 0, side P} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MDP0P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=lMDP0P1 lab=D0}
C {lab_pin.sym} 20 -30 0 0 {name=lMDP0P2 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=lMDP0P3 lab=DRV0P}
C {lab_pin.sym} 20 0 0 0 {name=lMDP0P4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MDN0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=lMDN0P1 lab=D0}
C {lab_pin.sym} 20 170 0 0 {name=lMDN0P2 lab=DRV0P}
C {lab_pin.sym} 20 230 0 0 {name=lMDN0P3 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=lMDN0P4 lab=VSS}
T {driver below 1.8 kOhm at ss_cold, 1 % of RDAC2} 40 -20 0 0 0.2 0.2 {}
T {RDAC2 unit 180 kOhm, three give weight 1/3 of R_LF} 6920 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6900 0 0 0 {name=RD0P_1 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6900 -30 0 0 0 {name=lRD0Pa_1 lab=DRV0P}
C {lab_pin.sym} 6900 30 0 0 0 {name=lRD0Pb_1 lab=RD0P_1}
C {sg13g2_pr/rppd.sym} 6960 0 0 0 {name=RD0P_2 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6960 -30 0 0 0 {name=lRD0Pa_2 lab=RD0P_1}
C {lab_pin.sym} 6960 30 0 0 0 {name=lRD0Pb_2 lab=RD0P_2}
C {sg13g2_pr/rppd.sym} 7020 0 0 0 {name=RD0P_3 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7020 -30 0 0 0 {name=lRD0Pa_3 lab=RD0P_2}
C {lab_pin.sym} 7020 30 0 0 0 {name=lRD0Pb_3 lab=RD0P_3}
C {sg13g2_pr/rppd.sym} 7080 0 0 0 {name=RD0P_4 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7080 -30 0 0 0 {name=lRD0Pa_4 lab=RD0P_3}
C {lab_pin.sym} 7080 30 0 0 0 {name=lRD0Pb_4 lab=RD0P_4}
C {sg13g2_pr/rppd.sym} 7140 0 0 0 {name=RD0P_5 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7140 -30 0 0 0 {name=lRD0Pa_5 lab=RD0P_4}
C {lab_pin.sym} 7140 30 0 0 0 {name=lRD0Pb_5 lab=RD0P_5}
C {sg13g2_pr/rppd.sym} 7200 0 0 0 {name=RD0P_6 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7200 -30 0 0 0 {name=lRD0Pa_6 lab=RD0P_5}
C {lab_pin.sym} 7200 30 0 0 0 {name=lRD0Pb_6 lab=RD0P_6}
C {sg13g2_pr/rppd.sym} 7260 0 0 0 {name=RD0P_7 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7260 -30 0 0 0 {name=lRD0Pa_7 lab=RD0P_6}
C {lab_pin.sym} 7260 30 0 0 0 {name=lRD0Pb_7 lab=RD0P_7}
C {sg13g2_pr/rppd.sym} 7320 0 0 0 {name=RD0P_8 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7320 -30 0 0 0 {name=lRD0Pa_8 lab=RD0P_7}
C {lab_pin.sym} 7320 30 0 0 0 {name=lRD0Pb_8 lab=VSP}
T {eight segments keep the RDAC2 unit at 175.8 kOhm with the heads} 6920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CD0P model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=lCD0Pa lab=DRV0P}
C {lab_pin.sym} 500 30 0 0 {name=lCD0Pb lab=VSP}
T {CDAC2 unit, sets the fast path of the DAC2 step} 520 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MGPA0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=lMGPA0P1 lab=D0}
C {lab_pin.sym} 20 470 0 0 {name=lMGPA0P2 lab=VDD}
C {lab_pin.sym} 20 530 0 0 {name=lMGPA0P3 lab=DRB0P}
C {lab_pin.sym} 20 500 0 0 {name=lMGPA0P4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MGPB0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=lMGPB0P1 lab=MODE}
C {lab_pin.sym} 20 670 0 0 {name=lMGPB0P2 lab=VDD}
C {lab_pin.sym} 20 730 0 0 {name=lMGPB0P3 lab=DRB0P}
C {lab_pin.sym} 20 700 0 0 {name=lMGPB0P4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MGNA0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=lMGNA0P1 lab=D0}
C {lab_pin.sym} 20 870 0 0 {name=lMGNA0P2 lab=DRB0P}
C {lab_pin.sym} 20 930 0 0 {name=lMGNA0P3 lab=GM0P}
C {lab_pin.sym} 20 900 0 0 {name=lMGNA0P4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MGNB0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=lMGNB0P1 lab=MODE}
C {lab_pin.sym} 20 1070 0 0 {name=lMGNB0P2 lab=GM0P}
C {lab_pin.sym} 20 1130 0 0 {name=lMGNB0P3 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=lMGNB0P4 lab=VSS}
T {mode gate, held high in mode 0} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=CD0PB model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=lCD0PBa lab=DRB0P}
C {lab_pin.sym} 500 530 0 0 {name=lCD0PBb lab=VSP}
T {second CDAC2 half for 50 MS/s} 520 480 0 0 0.2 0.2 {}
T {unit 0, side N} 800 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MDP0N l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=lMDP0N1 lab=DB0}
C {lab_pin.sym} 820 -30 0 0 {name=lMDP0N2 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=lMDP0N3 lab=DRV0N}
C {lab_pin.sym} 820 0 0 0 {name=lMDP0N4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MDN0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=lMDN0N1 lab=DB0}
C {lab_pin.sym} 820 170 0 0 {name=lMDN0N2 lab=DRV0N}
C {lab_pin.sym} 820 230 0 0 {name=lMDN0N3 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=lMDN0N4 lab=VSS}
T {driver below 1.8 kOhm at ss_cold, 1 % of RDAC2} 840 -20 0 0 0.2 0.2 {}
T {RDAC2 unit 180 kOhm, three give weight 1/3 of R_LF} 9320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 9300 0 0 0 {name=RD0N_1 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9300 -30 0 0 0 {name=lRD0Na_1 lab=DRV0N}
C {lab_pin.sym} 9300 30 0 0 0 {name=lRD0Nb_1 lab=RD0N_1}
C {sg13g2_pr/rppd.sym} 9360 0 0 0 {name=RD0N_2 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9360 -30 0 0 0 {name=lRD0Na_2 lab=RD0N_1}
C {lab_pin.sym} 9360 30 0 0 0 {name=lRD0Nb_2 lab=RD0N_2}
C {sg13g2_pr/rppd.sym} 9420 0 0 0 {name=RD0N_3 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9420 -30 0 0 0 {name=lRD0Na_3 lab=RD0N_2}
C {lab_pin.sym} 9420 30 0 0 0 {name=lRD0Nb_3 lab=RD0N_3}
C {sg13g2_pr/rppd.sym} 9480 0 0 0 {name=RD0N_4 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9480 -30 0 0 0 {name=lRD0Na_4 lab=RD0N_3}
C {lab_pin.sym} 9480 30 0 0 0 {name=lRD0Nb_4 lab=RD0N_4}
C {sg13g2_pr/rppd.sym} 9540 0 0 0 {name=RD0N_5 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9540 -30 0 0 0 {name=lRD0Na_5 lab=RD0N_4}
C {lab_pin.sym} 9540 30 0 0 0 {name=lRD0Nb_5 lab=RD0N_5}
C {sg13g2_pr/rppd.sym} 9600 0 0 0 {name=RD0N_6 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9600 -30 0 0 0 {name=lRD0Na_6 lab=RD0N_5}
C {lab_pin.sym} 9600 30 0 0 0 {name=lRD0Nb_6 lab=RD0N_6}
C {sg13g2_pr/rppd.sym} 9660 0 0 0 {name=RD0N_7 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9660 -30 0 0 0 {name=lRD0Na_7 lab=RD0N_6}
C {lab_pin.sym} 9660 30 0 0 0 {name=lRD0Nb_7 lab=RD0N_7}
C {sg13g2_pr/rppd.sym} 9720 0 0 0 {name=RD0N_8 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9720 -30 0 0 0 {name=lRD0Na_8 lab=RD0N_7}
C {lab_pin.sym} 9720 30 0 0 0 {name=lRD0Nb_8 lab=VSN}
T {eight segments keep the RDAC2 unit at 175.8 kOhm with the heads} 9320 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CD0N model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=lCD0Na lab=DRV0N}
C {lab_pin.sym} 1300 30 0 0 {name=lCD0Nb lab=VSN}
T {CDAC2 unit, sets the fast path of the DAC2 step} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MGPA0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=lMGPA0N1 lab=DB0}
C {lab_pin.sym} 820 470 0 0 {name=lMGPA0N2 lab=VDD}
C {lab_pin.sym} 820 530 0 0 {name=lMGPA0N3 lab=DRB0N}
C {lab_pin.sym} 820 500 0 0 {name=lMGPA0N4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MGPB0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 700 0 0 {name=lMGPB0N1 lab=MODE}
C {lab_pin.sym} 820 670 0 0 {name=lMGPB0N2 lab=VDD}
C {lab_pin.sym} 820 730 0 0 {name=lMGPB0N3 lab=DRB0N}
C {lab_pin.sym} 820 700 0 0 {name=lMGPB0N4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MGNA0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=lMGNA0N1 lab=DB0}
C {lab_pin.sym} 820 870 0 0 {name=lMGNA0N2 lab=DRB0N}
C {lab_pin.sym} 820 930 0 0 {name=lMGNA0N3 lab=GM0N}
C {lab_pin.sym} 820 900 0 0 {name=lMGNA0N4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MGNB0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1100 0 0 {name=lMGNB0N1 lab=MODE}
C {lab_pin.sym} 820 1070 0 0 {name=lMGNB0N2 lab=GM0N}
C {lab_pin.sym} 820 1130 0 0 {name=lMGNB0N3 lab=VSS}
C {lab_pin.sym} 820 1100 0 0 {name=lMGNB0N4 lab=VSS}
T {mode gate, held high in mode 0} 840 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 500 0 0 {name=CD0NB model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 470 0 0 {name=lCD0NBa lab=DRB0N}
C {lab_pin.sym} 1300 530 0 0 {name=lCD0NBb lab=VSN}
T {second CDAC2 half for 50 MS/s} 1320 480 0 0 0.2 0.2 {}
T {unit 1, side P} 1600 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MDP1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=lMDP1P1 lab=D1}
C {lab_pin.sym} 1620 -30 0 0 {name=lMDP1P2 lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=lMDP1P3 lab=DRV1P}
C {lab_pin.sym} 1620 0 0 0 {name=lMDP1P4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MDN1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=lMDN1P1 lab=D1}
C {lab_pin.sym} 1620 170 0 0 {name=lMDN1P2 lab=DRV1P}
C {lab_pin.sym} 1620 230 0 0 {name=lMDN1P3 lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=lMDN1P4 lab=VSS}
T {driver below 1.8 kOhm at ss_cold, 1 % of RDAC2} 1640 -20 0 0 0.2 0.2 {}
T {RDAC2 unit 180 kOhm, three give weight 1/3 of R_LF} 11720 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 11700 0 0 0 {name=RD1P_1 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 11700 -30 0 0 0 {name=lRD1Pa_1 lab=DRV1P}
C {lab_pin.sym} 11700 30 0 0 0 {name=lRD1Pb_1 lab=RD1P_1}
C {sg13g2_pr/rppd.sym} 11760 0 0 0 {name=RD1P_2 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 11760 -30 0 0 0 {name=lRD1Pa_2 lab=RD1P_1}
C {lab_pin.sym} 11760 30 0 0 0 {name=lRD1Pb_2 lab=RD1P_2}
C {sg13g2_pr/rppd.sym} 11820 0 0 0 {name=RD1P_3 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 11820 -30 0 0 0 {name=lRD1Pa_3 lab=RD1P_2}
C {lab_pin.sym} 11820 30 0 0 0 {name=lRD1Pb_3 lab=RD1P_3}
C {sg13g2_pr/rppd.sym} 11880 0 0 0 {name=RD1P_4 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 11880 -30 0 0 0 {name=lRD1Pa_4 lab=RD1P_3}
C {lab_pin.sym} 11880 30 0 0 0 {name=lRD1Pb_4 lab=RD1P_4}
C {sg13g2_pr/rppd.sym} 11940 0 0 0 {name=RD1P_5 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 11940 -30 0 0 0 {name=lRD1Pa_5 lab=RD1P_4}
C {lab_pin.sym} 11940 30 0 0 0 {name=lRD1Pb_5 lab=RD1P_5}
C {sg13g2_pr/rppd.sym} 12000 0 0 0 {name=RD1P_6 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 12000 -30 0 0 0 {name=lRD1Pa_6 lab=RD1P_5}
C {lab_pin.sym} 12000 30 0 0 0 {name=lRD1Pb_6 lab=RD1P_6}
C {sg13g2_pr/rppd.sym} 12060 0 0 0 {name=RD1P_7 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 12060 -30 0 0 0 {name=lRD1Pa_7 lab=RD1P_6}
C {lab_pin.sym} 12060 30 0 0 0 {name=lRD1Pb_7 lab=RD1P_7}
C {sg13g2_pr/rppd.sym} 12120 0 0 0 {name=RD1P_8 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 12120 -30 0 0 0 {name=lRD1Pa_8 lab=RD1P_7}
C {lab_pin.sym} 12120 30 0 0 0 {name=lRD1Pb_8 lab=VSP}
T {eight segments keep the RDAC2 unit at 175.8 kOhm with the heads} 11720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CD1P model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=lCD1Pa lab=DRV1P}
C {lab_pin.sym} 2100 30 0 0 {name=lCD1Pb lab=VSP}
T {CDAC2 unit, sets the fast path of the DAC2 step} 2120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MGPA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 500 0 0 {name=lMGPA1P1 lab=D1}
C {lab_pin.sym} 1620 470 0 0 {name=lMGPA1P2 lab=VDD}
C {lab_pin.sym} 1620 530 0 0 {name=lMGPA1P3 lab=DRB1P}
C {lab_pin.sym} 1620 500 0 0 {name=lMGPA1P4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=MGPB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 700 0 0 {name=lMGPB1P1 lab=MODE}
C {lab_pin.sym} 1620 670 0 0 {name=lMGPB1P2 lab=VDD}
C {lab_pin.sym} 1620 730 0 0 {name=lMGPB1P3 lab=DRB1P}
C {lab_pin.sym} 1620 700 0 0 {name=lMGPB1P4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MGNA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=lMGNA1P1 lab=D1}
C {lab_pin.sym} 1620 870 0 0 {name=lMGNA1P2 lab=DRB1P}
C {lab_pin.sym} 1620 930 0 0 {name=lMGNA1P3 lab=GM1P}
C {lab_pin.sym} 1620 900 0 0 {name=lMGNA1P4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=MGNB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1100 0 0 {name=lMGNB1P1 lab=MODE}
C {lab_pin.sym} 1620 1070 0 0 {name=lMGNB1P2 lab=GM1P}
C {lab_pin.sym} 1620 1130 0 0 {name=lMGNB1P3 lab=VSS}
C {lab_pin.sym} 1620 1100 0 0 {name=lMGNB1P4 lab=VSS}
T {mode gate, held high in mode 0} 1640 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 500 0 0 {name=CD1PB model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 470 0 0 {name=lCD1PBa lab=DRB1P}
C {lab_pin.sym} 2100 530 0 0 {name=lCD1PBb lab=VSP}
T {second CDAC2 half for 50 MS/s} 2120 480 0 0 0.2 0.2 {}
T {unit 1, side N} 2400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MDP1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=lMDP1N1 lab=DB1}
C {lab_pin.sym} 2420 -30 0 0 {name=lMDP1N2 lab=VDD}
C {lab_pin.sym} 2420 30 0 0 {name=lMDP1N3 lab=DRV1N}
C {lab_pin.sym} 2420 0 0 0 {name=lMDP1N4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MDN1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 200 0 0 {name=lMDN1N1 lab=DB1}
C {lab_pin.sym} 2420 170 0 0 {name=lMDN1N2 lab=DRV1N}
C {lab_pin.sym} 2420 230 0 0 {name=lMDN1N3 lab=VSS}
C {lab_pin.sym} 2420 200 0 0 {name=lMDN1N4 lab=VSS}
T {driver below 1.8 kOhm at ss_cold, 1 % of RDAC2} 2440 -20 0 0 0.2 0.2 {}
T {RDAC2 unit 180 kOhm, three give weight 1/3 of R_LF} 14120 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 14100 0 0 0 {name=RD1N_1 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 14100 -30 0 0 0 {name=lRD1Na_1 lab=DRV1N}
C {lab_pin.sym} 14100 30 0 0 0 {name=lRD1Nb_1 lab=RD1N_1}
C {sg13g2_pr/rppd.sym} 14160 0 0 0 {name=RD1N_2 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 14160 -30 0 0 0 {name=lRD1Na_2 lab=RD1N_1}
C {lab_pin.sym} 14160 30 0 0 0 {name=lRD1Nb_2 lab=RD1N_2}
C {sg13g2_pr/rppd.sym} 14220 0 0 0 {name=RD1N_3 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 14220 -30 0 0 0 {name=lRD1Na_3 lab=RD1N_2}
C {lab_pin.sym} 14220 30 0 0 0 {name=lRD1Nb_3 lab=RD1N_3}
C {sg13g2_pr/rppd.sym} 14280 0 0 0 {name=RD1N_4 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 14280 -30 0 0 0 {name=lRD1Na_4 lab=RD1N_3}
C {lab_pin.sym} 14280 30 0 0 0 {name=lRD1Nb_4 lab=RD1N_4}
C {sg13g2_pr/rppd.sym} 14340 0 0 0 {name=RD1N_5 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 14340 -30 0 0 0 {name=lRD1Na_5 lab=RD1N_4}
C {lab_pin.sym} 14340 30 0 0 0 {name=lRD1Nb_5 lab=RD1N_5}
C {sg13g2_pr/rppd.sym} 14400 0 0 0 {name=RD1N_6 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 14400 -30 0 0 0 {name=lRD1Na_6 lab=RD1N_5}
C {lab_pin.sym} 14400 30 0 0 0 {name=lRD1Nb_6 lab=RD1N_6}
C {sg13g2_pr/rppd.sym} 14460 0 0 0 {name=RD1N_7 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 14460 -30 0 0 0 {name=lRD1Na_7 lab=RD1N_6}
C {lab_pin.sym} 14460 30 0 0 0 {name=lRD1Nb_7 lab=RD1N_7}
C {sg13g2_pr/rppd.sym} 14520 0 0 0 {name=RD1N_8 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 14520 -30 0 0 0 {name=lRD1Na_8 lab=RD1N_7}
C {lab_pin.sym} 14520 30 0 0 0 {name=lRD1Nb_8 lab=VSN}
T {eight segments keep the RDAC2 unit at 175.8 kOhm with the heads} 14120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 0 0 0 {name=CD1N model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 0 {name=lCD1Na lab=DRV1N}
C {lab_pin.sym} 2900 30 0 0 {name=lCD1Nb lab=VSN}
T {CDAC2 unit, sets the fast path of the DAC2 step} 2920 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MGPA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 500 0 0 {name=lMGPA1N1 lab=DB1}
C {lab_pin.sym} 2420 470 0 0 {name=lMGPA1N2 lab=VDD}
C {lab_pin.sym} 2420 530 0 0 {name=lMGPA1N3 lab=DRB1N}
C {lab_pin.sym} 2420 500 0 0 {name=lMGPA1N4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 700 0 0 {name=MGPB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 700 0 0 {name=lMGPB1N1 lab=MODE}
C {lab_pin.sym} 2420 670 0 0 {name=lMGPB1N2 lab=VDD}
C {lab_pin.sym} 2420 730 0 0 {name=lMGPB1N3 lab=DRB1N}
C {lab_pin.sym} 2420 700 0 0 {name=lMGPB1N4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MGNA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 900 0 0 {name=lMGNA1N1 lab=DB1}
C {lab_pin.sym} 2420 870 0 0 {name=lMGNA1N2 lab=DRB1N}
C {lab_pin.sym} 2420 930 0 0 {name=lMGNA1N3 lab=GM1N}
C {lab_pin.sym} 2420 900 0 0 {name=lMGNA1N4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=MGNB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1100 0 0 {name=lMGNB1N1 lab=MODE}
C {lab_pin.sym} 2420 1070 0 0 {name=lMGNB1N2 lab=GM1N}
C {lab_pin.sym} 2420 1130 0 0 {name=lMGNB1N3 lab=VSS}
C {lab_pin.sym} 2420 1100 0 0 {name=lMGNB1N4 lab=VSS}
T {mode gate, held high in mode 0} 2440 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 500 0 0 {name=CD1NB model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 470 0 0 {name=lCD1NBa lab=DRB1N}
C {lab_pin.sym} 2900 530 0 0 {name=lCD1NBb lab=VSN}
T {second CDAC2 half for 50 MS/s} 2920 480 0 0 0.2 0.2 {}
T {unit 2, side P} 3200 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MDP2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 0 0 0 {name=lMDP2P1 lab=D2}
C {lab_pin.sym} 3220 -30 0 0 {name=lMDP2P2 lab=VDD}
C {lab_pin.sym} 3220 30 0 0 {name=lMDP2P3 lab=DRV2P}
C {lab_pin.sym} 3220 0 0 0 {name=lMDP2P4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MDN2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 200 0 0 {name=lMDN2P1 lab=D2}
C {lab_pin.sym} 3220 170 0 0 {name=lMDN2P2 lab=DRV2P}
C {lab_pin.sym} 3220 230 0 0 {name=lMDN2P3 lab=VSS}
C {lab_pin.sym} 3220 200 0 0 {name=lMDN2P4 lab=VSS}
T {driver below 1.8 kOhm at ss_cold, 1 % of RDAC2} 3240 -20 0 0 0.2 0.2 {}
T {RDAC2 unit 180 kOhm, three give weight 1/3 of R_LF} 16520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 16500 0 0 0 {name=RD2P_1 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 16500 -30 0 0 0 {name=lRD2Pa_1 lab=DRV2P}
C {lab_pin.sym} 16500 30 0 0 0 {name=lRD2Pb_1 lab=RD2P_1}
C {sg13g2_pr/rppd.sym} 16560 0 0 0 {name=RD2P_2 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 16560 -30 0 0 0 {name=lRD2Pa_2 lab=RD2P_1}
C {lab_pin.sym} 16560 30 0 0 0 {name=lRD2Pb_2 lab=RD2P_2}
C {sg13g2_pr/rppd.sym} 16620 0 0 0 {name=RD2P_3 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 16620 -30 0 0 0 {name=lRD2Pa_3 lab=RD2P_2}
C {lab_pin.sym} 16620 30 0 0 0 {name=lRD2Pb_3 lab=RD2P_3}
C {sg13g2_pr/rppd.sym} 16680 0 0 0 {name=RD2P_4 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 16680 -30 0 0 0 {name=lRD2Pa_4 lab=RD2P_3}
C {lab_pin.sym} 16680 30 0 0 0 {name=lRD2Pb_4 lab=RD2P_4}
C {sg13g2_pr/rppd.sym} 16740 0 0 0 {name=RD2P_5 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 16740 -30 0 0 0 {name=lRD2Pa_5 lab=RD2P_4}
C {lab_pin.sym} 16740 30 0 0 0 {name=lRD2Pb_5 lab=RD2P_5}
C {sg13g2_pr/rppd.sym} 16800 0 0 0 {name=RD2P_6 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 16800 -30 0 0 0 {name=lRD2Pa_6 lab=RD2P_5}
C {lab_pin.sym} 16800 30 0 0 0 {name=lRD2Pb_6 lab=RD2P_6}
C {sg13g2_pr/rppd.sym} 16860 0 0 0 {name=RD2P_7 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 16860 -30 0 0 0 {name=lRD2Pa_7 lab=RD2P_6}
C {lab_pin.sym} 16860 30 0 0 0 {name=lRD2Pb_7 lab=RD2P_7}
C {sg13g2_pr/rppd.sym} 16920 0 0 0 {name=RD2P_8 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 16920 -30 0 0 0 {name=lRD2Pa_8 lab=RD2P_7}
C {lab_pin.sym} 16920 30 0 0 0 {name=lRD2Pb_8 lab=VSP}
T {eight segments keep the RDAC2 unit at 175.8 kOhm with the heads} 16520 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3700 0 0 0 {name=CD2P model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 -30 0 0 {name=lCD2Pa lab=DRV2P}
C {lab_pin.sym} 3700 30 0 0 {name=lCD2Pb lab=VSP}
T {CDAC2 unit, sets the fast path of the DAC2 step} 3720 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 500 0 0 {name=MGPA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 500 0 0 {name=lMGPA2P1 lab=D2}
C {lab_pin.sym} 3220 470 0 0 {name=lMGPA2P2 lab=VDD}
C {lab_pin.sym} 3220 530 0 0 {name=lMGPA2P3 lab=DRB2P}
C {lab_pin.sym} 3220 500 0 0 {name=lMGPA2P4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 700 0 0 {name=MGPB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 700 0 0 {name=lMGPB2P1 lab=MODE}
C {lab_pin.sym} 3220 670 0 0 {name=lMGPB2P2 lab=VDD}
C {lab_pin.sym} 3220 730 0 0 {name=lMGPB2P3 lab=DRB2P}
C {lab_pin.sym} 3220 700 0 0 {name=lMGPB2P4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 900 0 0 {name=MGNA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 900 0 0 {name=lMGNA2P1 lab=D2}
C {lab_pin.sym} 3220 870 0 0 {name=lMGNA2P2 lab=DRB2P}
C {lab_pin.sym} 3220 930 0 0 {name=lMGNA2P3 lab=GM2P}
C {lab_pin.sym} 3220 900 0 0 {name=lMGNA2P4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1100 0 0 {name=MGNB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 1100 0 0 {name=lMGNB2P1 lab=MODE}
C {lab_pin.sym} 3220 1070 0 0 {name=lMGNB2P2 lab=GM2P}
C {lab_pin.sym} 3220 1130 0 0 {name=lMGNB2P3 lab=VSS}
C {lab_pin.sym} 3220 1100 0 0 {name=lMGNB2P4 lab=VSS}
T {mode gate, held high in mode 0} 3240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3700 500 0 0 {name=CD2PB model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 470 0 0 {name=lCD2PBa lab=DRB2P}
C {lab_pin.sym} 3700 530 0 0 {name=lCD2PBb lab=VSP}
T {second CDAC2 half for 50 MS/s} 3720 480 0 0 0.2 0.2 {}
T {unit 2, side N} 4000 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MDP2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 0 0 0 {name=lMDP2N1 lab=DB2}
C {lab_pin.sym} 4020 -30 0 0 {name=lMDP2N2 lab=VDD}
C {lab_pin.sym} 4020 30 0 0 {name=lMDP2N3 lab=DRV2N}
C {lab_pin.sym} 4020 0 0 0 {name=lMDP2N4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 200 0 0 {name=MDN2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 200 0 0 {name=lMDN2N1 lab=DB2}
C {lab_pin.sym} 4020 170 0 0 {name=lMDN2N2 lab=DRV2N}
C {lab_pin.sym} 4020 230 0 0 {name=lMDN2N3 lab=VSS}
C {lab_pin.sym} 4020 200 0 0 {name=lMDN2N4 lab=VSS}
T {driver below 1.8 kOhm at ss_cold, 1 % of RDAC2} 4040 -20 0 0 0.2 0.2 {}
T {RDAC2 unit 180 kOhm, three give weight 1/3 of R_LF} 18920 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 18900 0 0 0 {name=RD2N_1 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 18900 -30 0 0 0 {name=lRD2Na_1 lab=DRV2N}
C {lab_pin.sym} 18900 30 0 0 0 {name=lRD2Nb_1 lab=RD2N_1}
C {sg13g2_pr/rppd.sym} 18960 0 0 0 {name=RD2N_2 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 18960 -30 0 0 0 {name=lRD2Na_2 lab=RD2N_1}
C {lab_pin.sym} 18960 30 0 0 0 {name=lRD2Nb_2 lab=RD2N_2}
C {sg13g2_pr/rppd.sym} 19020 0 0 0 {name=RD2N_3 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 19020 -30 0 0 0 {name=lRD2Na_3 lab=RD2N_2}
C {lab_pin.sym} 19020 30 0 0 0 {name=lRD2Nb_3 lab=RD2N_3}
C {sg13g2_pr/rppd.sym} 19080 0 0 0 {name=RD2N_4 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 19080 -30 0 0 0 {name=lRD2Na_4 lab=RD2N_3}
C {lab_pin.sym} 19080 30 0 0 0 {name=lRD2Nb_4 lab=RD2N_4}
C {sg13g2_pr/rppd.sym} 19140 0 0 0 {name=RD2N_5 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 19140 -30 0 0 0 {name=lRD2Na_5 lab=RD2N_4}
C {lab_pin.sym} 19140 30 0 0 0 {name=lRD2Nb_5 lab=RD2N_5}
C {sg13g2_pr/rppd.sym} 19200 0 0 0 {name=RD2N_6 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 19200 -30 0 0 0 {name=lRD2Na_6 lab=RD2N_5}
C {lab_pin.sym} 19200 30 0 0 0 {name=lRD2Nb_6 lab=RD2N_6}
C {sg13g2_pr/rppd.sym} 19260 0 0 0 {name=RD2N_7 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 19260 -30 0 0 0 {name=lRD2Na_7 lab=RD2N_6}
C {lab_pin.sym} 19260 30 0 0 0 {name=lRD2Nb_7 lab=RD2N_7}
C {sg13g2_pr/rppd.sym} 19320 0 0 0 {name=RD2N_8 w=0.5e-6 l=43.01e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 19320 -30 0 0 0 {name=lRD2Na_8 lab=RD2N_7}
C {lab_pin.sym} 19320 30 0 0 0 {name=lRD2Nb_8 lab=VSN}
T {eight segments keep the RDAC2 unit at 175.8 kOhm with the heads} 18920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4500 0 0 0 {name=CD2N model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4500 -30 0 0 {name=lCD2Na lab=DRV2N}
C {lab_pin.sym} 4500 30 0 0 {name=lCD2Nb lab=VSN}
T {CDAC2 unit, sets the fast path of the DAC2 step} 4520 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 500 0 0 {name=MGPA2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 500 0 0 {name=lMGPA2N1 lab=DB2}
C {lab_pin.sym} 4020 470 0 0 {name=lMGPA2N2 lab=VDD}
C {lab_pin.sym} 4020 530 0 0 {name=lMGPA2N3 lab=DRB2N}
C {lab_pin.sym} 4020 500 0 0 {name=lMGPA2N4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 700 0 0 {name=MGPB2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 700 0 0 {name=lMGPB2N1 lab=MODE}
C {lab_pin.sym} 4020 670 0 0 {name=lMGPB2N2 lab=VDD}
C {lab_pin.sym} 4020 730 0 0 {name=lMGPB2N3 lab=DRB2N}
C {lab_pin.sym} 4020 700 0 0 {name=lMGPB2N4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 900 0 0 {name=MGNA2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 900 0 0 {name=lMGNA2N1 lab=DB2}
C {lab_pin.sym} 4020 870 0 0 {name=lMGNA2N2 lab=DRB2N}
C {lab_pin.sym} 4020 930 0 0 {name=lMGNA2N3 lab=GM2N}
C {lab_pin.sym} 4020 900 0 0 {name=lMGNA2N4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1100 0 0 {name=MGNB2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 1100 0 0 {name=lMGNB2N1 lab=MODE}
C {lab_pin.sym} 4020 1070 0 0 {name=lMGNB2N2 lab=GM2N}
C {lab_pin.sym} 4020 1130 0 0 {name=lMGNB2N3 lab=VSS}
C {lab_pin.sym} 4020 1100 0 0 {name=lMGNB2N4 lab=VSS}
T {mode gate, held high in mode 0} 4040 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4500 500 0 0 {name=CD2NB model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4500 470 0 0 {name=lCD2NBa lab=DRB2N}
C {lab_pin.sym} 4500 530 0 0 {name=lCD2NBb lab=VSN}
T {second CDAC2 half for 50 MS/s} 4520 480 0 0 0.2 0.2 {}
