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
C {iopin.sym} -400 -200 0 0 {name=p6 lab=T3}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=T4}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=T5}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=T6}
T {Taps at 0.55 VDD plus k times 0.0476 VDD, about 40 uA} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R0 w=2e-6 l=94.279e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l1 lab=T0}
C {lab_pin.sym} 0 430 0 0 {name=l2 lab=VSS}
T {Own instance for mismatch, 2 um wide for a stiff tap, length sets the ratio} 50 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R1 w=2e-6 l=10.777e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l3 lab=T1}
C {lab_pin.sym} 0 280 0 0 {name=l4 lab=T0}
T {Own instance for mismatch, 2 um wide for a stiff tap, length sets the ratio} 50 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R2 w=2e-6 l=10.777e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l5 lab=T2}
C {lab_pin.sym} 0 130 0 0 {name=l6 lab=T1}
T {Own instance for mismatch, 2 um wide for a stiff tap, length sets the ratio} 50 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -50 0 0 {name=R3 w=2e-6 l=10.777e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -80 0 0 {name=l7 lab=T3}
C {lab_pin.sym} 0 -20 0 0 {name=l8 lab=T2}
T {Own instance for mismatch, 2 um wide for a stiff tap, length sets the ratio} 50 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R4 w=2e-6 l=10.777e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l9 lab=T4}
C {lab_pin.sym} 0 -170 0 0 {name=l10 lab=T3}
T {Own instance for mismatch, 2 um wide for a stiff tap, length sets the ratio} 50 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -350 0 0 {name=R5 w=2e-6 l=10.777e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -380 0 0 {name=l11 lab=T5}
C {lab_pin.sym} 0 -320 0 0 {name=l12 lab=T4}
T {Own instance for mismatch, 2 um wide for a stiff tap, length sets the ratio} 50 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=R6 w=2e-6 l=10.777e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -530 0 0 {name=l13 lab=T6}
C {lab_pin.sym} 0 -470 0 0 {name=l14 lab=T5}
T {Own instance for mismatch, 2 um wide for a stiff tap, length sets the ratio} 50 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -650 0 0 {name=R7 w=2e-6 l=71.058e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -680 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 0 -620 0 0 {name=l16 lab=T6}
T {Own instance for mismatch, 2 um wide for a stiff tap, length sets the ratio} 50 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C0 model=cap_cmim w=32e-6 l=32e-6 spiceprefix=X m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l17 lab=T0}
C {lab_pin.sym} 500 30 0 0 {name=l18 lab=VSS}
T {1.6 pF with about 7 kOhm, a tap disturbed by the preamplifier tails settles within a period} 550 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 0 0 0 {name=C1 model=cap_cmim w=32e-6 l=32e-6 spiceprefix=X m=1}
C {lab_pin.sym} 750 -30 0 0 {name=l19 lab=T1}
C {lab_pin.sym} 750 30 0 0 {name=l20 lab=VSS}
T {1.6 pF with about 7 kOhm, a tap disturbed by the preamplifier tails settles within a period} 800 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C2 model=cap_cmim w=32e-6 l=32e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=T2}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=VSS}
T {1.6 pF with about 7 kOhm, a tap disturbed by the preamplifier tails settles within a period} 1050 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 0 0 0 {name=C3 model=cap_cmim w=32e-6 l=32e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1250 -30 0 0 {name=l23 lab=T3}
C {lab_pin.sym} 1250 30 0 0 {name=l24 lab=VSS}
T {1.6 pF with about 7 kOhm, a tap disturbed by the preamplifier tails settles within a period} 1300 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C4 model=cap_cmim w=32e-6 l=32e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l25 lab=T4}
C {lab_pin.sym} 1500 30 0 0 {name=l26 lab=VSS}
T {1.6 pF with about 7 kOhm, a tap disturbed by the preamplifier tails settles within a period} 1550 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1750 0 0 0 {name=C5 model=cap_cmim w=32e-6 l=32e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1750 -30 0 0 {name=l27 lab=T5}
C {lab_pin.sym} 1750 30 0 0 {name=l28 lab=VSS}
T {1.6 pF with about 7 kOhm, a tap disturbed by the preamplifier tails settles within a period} 1800 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C6 model=cap_cmim w=32e-6 l=32e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l29 lab=T6}
C {lab_pin.sym} 2000 30 0 0 {name=l30 lab=VSS}
T {1.6 pF with about 7 kOhm, a tap disturbed by the preamplifier tails settles within a period} 2050 -40 0 0 0.2 0.2 {}
