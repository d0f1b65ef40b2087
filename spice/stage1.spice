* stage1, active-RC loop with its 2-bit flash

.subckt stage1 VDD VSS INP INN V1P V1N CK CKB D0 D1 D2 TRIM0 TRIM1 TRIM2 MODE
+ IB_OTA IB_CMP IREF VCMO
xcore VDD VSS INP INN VGP VGN V1P V1N V1P V1N VSP VSN Q0 Q1 Q2 CK CKB D0 D1 D2 DB0 DB1 DB2
+ TRIM0 TRIM1 TRIM2 MODE IB_OTA IREF VCMO s1_core
xflash VDD VSS VSP VSN CKB IB_CMP Q0 Q1 Q2 QB0 QB1 QB2 flash1

* flash-to-latch wires outside the drawn core, estimated
cwq0 Q0 VSS 8f
cwq1 Q1 VSS 8f
cwq2 Q2 VSS 8f
.ends
