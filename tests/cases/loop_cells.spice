* loop cells with the instance names of the schematics
.subckt s1_filter VDD VSS INP INN VGP VGN V1P V1N VSP VSN TRIM0 TRIM1 TRIM2 MODE
XRINP INP VGP VSS rppd w=1e-6 l=77e-6 m=1 b=0
XRINN INN VGN VSS rppd w=1e-6 l=77e-6 m=1 b=0
XRXP INN AXP VSS rppd w=1e-6 l=38.5e-6 m=1 b=0
XRXN INP AXN VSS rppd w=1e-6 l=38.5e-6 m=1 b=0
XCAP AXP VGP cap_cmim w=18e-6 l=18e-6 m=1
XCAN AXN VGN cap_cmim w=18e-6 l=18e-6 m=1
XCAP2 AXP SAP cap_cmim w=18e-6 l=18e-6 m=1
XCAN2 AXN SAN cap_cmim w=18e-6 l=18e-6 m=1
XCIP VGP V1N cap_cmim w=18e-6 l=18e-6 m=1
XCIN VGN V1P cap_cmim w=18e-6 l=18e-6 m=1
XCIP2 SIP V1N cap_cmim w=18e-6 l=18e-6 m=1
XCIN2 SIN V1P cap_cmim w=18e-6 l=18e-6 m=1
XRF1P INP FFP VSS rppd w=1e-6 l=10.6e-6 m=1 b=0
XRF1N INN FFN VSS rppd w=1e-6 l=10.6e-6 m=1 b=0
XCFP FFP VSS cap_cmim w=17.4e-6 l=17.4e-6 m=1
XCFN FFN VSS cap_cmim w=17.4e-6 l=17.4e-6 m=1
XCFP2 FFP SFP cap_cmim w=30.2e-6 l=30.2e-6 m=1
XCFN2 FFN SFN cap_cmim w=30.2e-6 l=30.2e-6 m=1
XRF2P FFP VSP VSS rppd w=1e-6 l=55.4e-6 m=1 b=0
XRF2N FFN VSN VSS rppd w=1e-6 l=55.4e-6 m=1 b=0
XRT0P T0P VSP VSS rppd w=0.5e-6 l=400.8e-6 m=1 b=0
XRT0N T0N VSN VSS rppd w=0.5e-6 l=400.8e-6 m=1 b=0
XRT1P T1P VSP VSS rppd w=0.5e-6 l=200.4e-6 m=1 b=0
XRT1N T1N VSN VSS rppd w=0.5e-6 l=200.4e-6 m=1 b=0
XRT2P T2P VSP VSS rppd w=0.5e-6 l=100.2e-6 m=1 b=0
XRT2N T2N VSN VSS rppd w=0.5e-6 l=100.2e-6 m=1 b=0
XRLP V1P VSP VSS rppd w=1e-6 l=77e-6 m=1 b=0
XRLN V1N VSN VSS rppd w=1e-6 l=77e-6 m=1 b=0
.ends

.subckt dac2 VDD VSS VSP VSN D0 D1 D2 DB0 DB1 DB2 MODE
XRD0P A0P VSP VSS rppd w=0.5e-6 l=345e-6 m=1 b=0
XRD0N A0N VSN VSS rppd w=0.5e-6 l=345e-6 m=1 b=0
XRD1P A1P VSP VSS rppd w=0.5e-6 l=345e-6 m=1 b=0
XRD1N A1N VSN VSS rppd w=0.5e-6 l=345e-6 m=1 b=0
XRD2P A2P VSP VSS rppd w=0.5e-6 l=345e-6 m=1 b=0
XRD2N A2N VSN VSS rppd w=0.5e-6 l=345e-6 m=1 b=0
XCD0P A0P VSP cap_cmim w=3.6e-6 l=3.6e-6 m=1
XCD0N A0N VSN cap_cmim w=3.6e-6 l=3.6e-6 m=1
XCD1P A1P VSP cap_cmim w=3.6e-6 l=3.6e-6 m=1
XCD1N A1N VSN cap_cmim w=3.6e-6 l=3.6e-6 m=1
XCD2P A2P VSP cap_cmim w=3.6e-6 l=3.6e-6 m=1
XCD2N A2N VSN cap_cmim w=3.6e-6 l=3.6e-6 m=1
XCD0PB B0P VSP cap_cmim w=3.6e-6 l=3.6e-6 m=1
XCD0NB B0N VSN cap_cmim w=3.6e-6 l=3.6e-6 m=1
XCD1PB B1P VSP cap_cmim w=3.6e-6 l=3.6e-6 m=1
XCD1NB B1N VSN cap_cmim w=3.6e-6 l=3.6e-6 m=1
XCD2PB B2P VSP cap_cmim w=3.6e-6 l=3.6e-6 m=1
XCD2NB B2N VSN cap_cmim w=3.6e-6 l=3.6e-6 m=1
.ends

.subckt cdac3 VDD VSS V2P V2N D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6 MODE
XC0P A0P V2P cap_cmim w=4e-6 l=4e-6 m=1
XC0N A0N V2N cap_cmim w=4e-6 l=4e-6 m=1
XC1P A1P V2P cap_cmim w=4e-6 l=4e-6 m=1
XC1N A1N V2N cap_cmim w=4e-6 l=4e-6 m=1
XC2P A2P V2P cap_cmim w=4e-6 l=4e-6 m=1
XC2N A2N V2N cap_cmim w=4e-6 l=4e-6 m=1
XC3P A3P V2P cap_cmim w=4e-6 l=4e-6 m=1
XC3N A3N V2N cap_cmim w=4e-6 l=4e-6 m=1
XC4P A4P V2P cap_cmim w=4e-6 l=4e-6 m=1
XC4N A4N V2N cap_cmim w=4e-6 l=4e-6 m=1
XC5P A5P V2P cap_cmim w=4e-6 l=4e-6 m=1
XC5N A5N V2N cap_cmim w=4e-6 l=4e-6 m=1
XC6P A6P V2P cap_cmim w=4e-6 l=4e-6 m=1
XC6N A6N V2N cap_cmim w=4e-6 l=4e-6 m=1
XC0PB B0P V2P cap_cmim w=4e-6 l=4e-6 m=1
XC0NB B0N V2N cap_cmim w=4e-6 l=4e-6 m=1
XC1PB B1P V2P cap_cmim w=4e-6 l=4e-6 m=1
XC1NB B1N V2N cap_cmim w=4e-6 l=4e-6 m=1
XC2PB B2P V2P cap_cmim w=4e-6 l=4e-6 m=1
XC2NB B2N V2N cap_cmim w=4e-6 l=4e-6 m=1
XC3PB B3P V2P cap_cmim w=4e-6 l=4e-6 m=1
XC3NB B3N V2N cap_cmim w=4e-6 l=4e-6 m=1
XC4PB B4P V2P cap_cmim w=4e-6 l=4e-6 m=1
XC4NB B4N V2N cap_cmim w=4e-6 l=4e-6 m=1
XC5PB B5P V2P cap_cmim w=4e-6 l=4e-6 m=1
XC5NB B5N V2N cap_cmim w=4e-6 l=4e-6 m=1
XC6PB B6P V2P cap_cmim w=4e-6 l=4e-6 m=1
XC6NB B6N V2N cap_cmim w=4e-6 l=4e-6 m=1
.ends

.subckt gm2 VDD VSS INP INN V2P V2N XP XN VCMO IBIAS MODE
XC2P V2P VSS cap_cmim w=20.3e-6 l=20.3e-6 m=1
XC2N V2N VSS cap_cmim w=20.3e-6 l=20.3e-6 m=1
XC2P2 V2P S2P cap_cmim w=25.8e-6 l=25.8e-6 m=1
XC2N2 V2N S2N cap_cmim w=25.8e-6 l=25.8e-6 m=1
.ends
