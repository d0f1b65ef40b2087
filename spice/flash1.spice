* flash1, 2-bit flash of stage 1

.subckt flash1 VDD VSS INP INN CKB IBIAS Q0 Q1 Q2 QB0 QB1 QB2
xladder VDD VSS T0 T1 T2 ladder1

* mirror taps give the differential thresholds -0.1567, 0, +0.1567 VDD
xcomp0 VDD VSS INP INN T0 T2 CKB IBIAS Q0 QB0 sa_comp
xcomp1 VDD VSS INP INN T1 T1 CKB IBIAS Q1 QB1 sa_comp
xcomp2 VDD VSS INP INN T2 T0 CKB IBIAS Q2 QB2 sa_comp
.ends
