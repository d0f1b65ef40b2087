v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=T0}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=T1}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=T2}
T {Taps at 0.4717, 0.55 and 0.6283 of VDD, about 40 uA} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R0 w=2e-6 l=108.736e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l1 lab=T0}
C {lab_pin.sym} 0 430 0 0 {name=l2 lab=VSS}
T {Own instance for mismatch, 2 um wide for a stiff tap, length sets the ratio} 50 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R1 w=2e-6 l=17.819e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l3 lab=T1}
C {lab_pin.sym} 0 280 0 0 {name=l4 lab=T0}
T {Own instance for mismatch, 2 um wide for a stiff tap, length sets the ratio} 50 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R2 w=2e-6 l=17.819e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l5 lab=T2}
C {lab_pin.sym} 0 130 0 0 {name=l6 lab=T1}
T {Own instance for mismatch, 2 um wide for a stiff tap, length sets the ratio} 50 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -50 0 0 {name=R3 w=2e-6 l=85.625e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -80 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 0 -20 0 0 {name=l8 lab=T2}
T {Own instance for mismatch, 2 um wide for a stiff tap, length sets the ratio} 50 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C0 model=cap_cmim w=32e-6 l=32e-6 spiceprefix=X m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=T0}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=VSS}
T {1.6 pF with about 7 kOhm, a tap disturbed by the preamplifier tails settles within a period} 550 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 0 0 0 {name=C1 model=cap_cmim w=32e-6 l=32e-6 spiceprefix=X m=1}
C {lab_pin.sym} 750 -30 0 0 {name=l11 lab=T1}
C {lab_pin.sym} 750 30 0 0 {name=l12 lab=VSS}
T {1.6 pF with about 7 kOhm, a tap disturbed by the preamplifier tails settles within a period} 800 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C2 model=cap_cmim w=32e-6 l=32e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=T2}
C {lab_pin.sym} 1000 30 0 0 {name=l14 lab=VSS}
T {1.6 pF with about 7 kOhm, a tap disturbed by the preamplifier tails settles within a period} 1050 -40 0 0 0.2 0.2 {}
