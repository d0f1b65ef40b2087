* coarsemash, 1-1 filtering MASH modulator

.subckt coarsemash VDD VSS INP INN VCM CLK MODE TRIM0 TRIM1 TRIM2
+ D1_0 D1_1 D1_2 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6
xclock VDD VSS CLK CK CKB clkgen
xbias VDD VSS MODE IB_OTA IB_GM IB_CMP IB_REF bias
xiref VDD VSS IB_REF IREF1 IREF3 iref
xvcm VDD VSS VCM VCMO1 VCMO2 vcm

* stage 1 output V1 feeds stage 2 directly
xstage1 VDD VSS INP INN V1P V1N CK CKB D1_0 D1_1 D1_2 TRIM0 TRIM1 TRIM2 MODE
+ IB_OTA IB_CMP IREF1 VCMO1 stage1
xstage2 VDD VSS V1P V1N CK CKB D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6 MODE
+ IB_GM IB_CMP IREF3 VCMO2 stage2
.ends
