* flash2, 3-bit flash of stage 2

.subckt flash2 VDD VSS INP INN CKB IBIAS Q0 Q1 Q2 Q3 Q4 Q5 Q6 QB0 QB1 QB2 QB3 QB4 QB5 QB6
xladder VDD VSS T0 T1 T2 T3 T4 T5 T6 ladder2

* mirror taps give the differential thresholds 2k 0.0476 VDD for k = -3..3
xcomp0 VDD VSS INP INN T0 T6 CKB IBIAS Q0 QB0 sa_comp
xcomp1 VDD VSS INP INN T1 T5 CKB IBIAS Q1 QB1 sa_comp
xcomp2 VDD VSS INP INN T2 T4 CKB IBIAS Q2 QB2 sa_comp
xcomp3 VDD VSS INP INN T3 T3 CKB IBIAS Q3 QB3 sa_comp
xcomp4 VDD VSS INP INN T4 T2 CKB IBIAS Q4 QB4 sa_comp
xcomp5 VDD VSS INP INN T5 T1 CKB IBIAS Q5 QB5 sa_comp
xcomp6 VDD VSS INP INN T6 T0 CKB IBIAS Q6 QB6 sa_comp
.ends
