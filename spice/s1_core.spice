* s1_core, the drawn stage-1 core

.subckt s1_core VDD VSS INP INN VGP VGN OP ON V1P V1N VSP VSN Q0 Q1 Q2 CK CKB D0 D1 D2 DB0 DB1 DB2
+ TRIM0 TRIM1 TRIM2 MODE IBIAS IREF VCMO
xfilter VDD VSS INP INN VGP VGN V1P V1N VSP VSN TRIM0 TRIM1 TRIM2 MODE s1_filter
* OTA outputs leave on their own pins, joined to V1 in the level above; the CMFB senses V1
* VGP and VGN are pins for probing only
xota VDD VSS VGP VGN OP ON V1P V1N VCMO IBIAS MODE ota
xdac1 VDD VSS VGP VGN D0 D1 D2 DB0 DB1 DB2 IREF dac1
xdac2 VDD VSS VSP VSN D0 D1 D2 DB0 DB1 DB2 MODE dac2

* L1, released on the rising edge of CK
xlatch0 VDD VSS Q0 CK CKB D0 DB0 latch_pg
xlatch1 VDD VSS Q1 CK CKB D1 DB1 latch_pg
xlatch2 VDD VSS Q2 CK CKB D2 DB2 latch_pg
.ends
