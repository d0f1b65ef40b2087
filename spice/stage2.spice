* stage2, Gm-C loop with its 3-bit flash

.subckt stage2 VDD VSS V1P V1N CK CKB D0 D1 D2 D3 D4 D5 D6 MODE IB_GM IB_CMP IREF VCMO
xgm VDD VSS V1P V1N V2P V2N XP XN VCMO IB_GM MODE IREF gm2
xdac3 VDD XP XN D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6 IREF dac3
xcdac3 VDD VSS V2P V2N D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6 MODE cdac3
xflash VDD VSS V2P V2N CKB IB_CMP Q0 Q1 Q2 Q3 Q4 Q5 Q6 QB0 QB1 QB2 QB3 QB4 QB5 QB6 flash2

* L3, released on the rising edge of CK
xlatch0 VDD VSS Q0 CK CKB D0 DB0 latch_pg
xlatch1 VDD VSS Q1 CK CKB D1 DB1 latch_pg
xlatch2 VDD VSS Q2 CK CKB D2 DB2 latch_pg
xlatch3 VDD VSS Q3 CK CKB D3 DB3 latch_pg
xlatch4 VDD VSS Q4 CK CKB D4 DB4 latch_pg
xlatch5 VDD VSS Q5 CK CKB D5 DB5 latch_pg
xlatch6 VDD VSS Q6 CK CKB D6 DB6 latch_pg

* flash-to-latch wires, estimated
cwq0 Q0 VSS 8f
cwq1 Q1 VSS 8f
cwq2 Q2 VSS 8f
cwq3 Q3 VSS 8f
cwq4 Q4 VSS 8f
cwq5 Q5 VSS 8f
cwq6 Q6 VSS 8f
.ends
