* {{ block }}: PWM comparator, {{ method }} sizing from blocks/{{ block }}/sizing.yaml
.subckt {{ block }} VDD VSS INP INN IBIAS OUT

* bias
XB0 IBIAS IBIAS VSS VSS {{ nfet }} {{ size("XB0") }}
XBP PB IBIAS VSS VSS {{ nfet }} {{ size("XBP") }}
XPB PB PB VDD VDD {{ pfet }} {{ size("XPB") }}
XBCN VCN PB VDD VDD {{ pfet }} {{ size("XBCN") }}
XCN VCN VCN VSS VSS {{ nfet }} {{ size("XCN") }}
XBCP VCP IBIAS VSS VSS {{ nfet }} {{ size("XBCP") }}
XCP VCP VCP VDD VDD {{ pfet }} {{ size("XCP") }}
XBCA VCA PB VDD VDD {{ pfet }} {{ size("XBCA") }}
XCA VCA VCA CA VSS {{ native }} {{ size("XCA") }}
XCA2 CA CA VSS VSS {{ nfet }} {{ size("XCA2") }}

* input pairs: lvt pmos for the bottom, native for mid-rail, lvt nmos for the top
XTP SP PB VDD VDD {{ pfet }} {{ size("XTP") }}
XP1 FN1 INP SP VDD {{ pfet }} {{ size("XP1") }}
XP2 FN2 INN SP VDD {{ pfet }} {{ size("XP2") }}
XTN SN IBIAS VSS VSS {{ nfet }} {{ size("XTN") }}
XN1 FP1 INP SN VSS {{ nfet }} {{ size("XN1") }}
XN2 FP2 INN SN VSS {{ nfet }} {{ size("XN2") }}
XTA SA IBIAS VSS VSS {{ nfet }} {{ size("XTA") }}
XA1 AD1 INP SA VSS {{ native }} {{ size("XA1") }}
XA2 AD2 INN SA VSS {{ native }} {{ size("XA2") }}

* native cascodes cut the native pair off the folding nodes at high common mode
XAC1 FP1 VCA AD1 VSS {{ native }} {{ size("XAC1") }}
XAC2 FP2 VCA AD2 VSS {{ native }} {{ size("XAC2") }}

* folded cascode
XPF1 FP1 PB VDD VDD {{ pfet }} {{ size("XPF1") }}
XPF2 FP2 PB VDD VDD {{ pfet }} {{ size("XPF2") }}
XPC1 Z1 VCP FP1 VDD {{ pfet }} {{ size("XPC1") }}
XPC2 Z2 VCP FP2 VDD {{ pfet }} {{ size("XPC2") }}
XNF1 FN1 CM VSS VSS {{ nfet }} {{ size("XNF1") }}
XNF2 FN2 CM VSS VSS {{ nfet }} {{ size("XNF2") }}
XNC1 Z1 VCN FN1 VSS {{ nfet }} {{ size("XNC1") }}
XNC2 Z2 VCN FN2 VSS {{ nfet }} {{ size("XNC2") }}
XL1 Z1 Z1 VSS VSS {{ nfet }} {{ size("XL1") }}
XL2 Z2 Z2 VSS VSS {{ nfet }} {{ size("XL2") }}

* load current held by the bottom folding sources, whatever pairs conduct
XS1 SQ Z1 VSS VSS {{ nfet }} {{ size("XS1") }}
XS2 SQ Z2 VSS VSS {{ nfet }} {{ size("XS2") }}
XQ1 SQ SQ VDD VDD {{ pfet }} {{ size("XQ1") }}
XQ2 CM SQ VDD VDD {{ pfet }} {{ size("XQ2") }}
XQR CM IBIAS VSS VSS {{ nfet }} {{ size("XQR") }}

* hysteresis: a small current steered by the output into the load that holds the state
XHS HS PB VDD VDD {{ pfet }} {{ size("XHS") }}
XH1 Z1 OUT HS VDD {{ pfet }} {{ size("XH1") }}
XH2 Z2 O3 HS VDD {{ pfet }} {{ size("XH2") }}

* output stage: load currents compared in a mirror
XO1 OA Z1 VSS VSS {{ nfet }} {{ size("XO1") }}
XO2 O1 Z2 VSS VSS {{ nfet }} {{ size("XO2") }}
XO3 OA OA VDD VDD {{ pfet }} {{ size("XO3") }}
XO4 O1 OA VDD VDD {{ pfet }} {{ size("XO4") }}
* a native diode from OA keeps O1 within about 0.4 V of OA when XO2 wins. Without it O1 falls
* close to ground, and the falling edge spent about half a nanosecond climbing back.
XCL OA OA O1 VSS {{ native }} {{ size("XCL") }}

* second gain stage, its trip point set where both load currents are equal
XO5 O2 O1 VDD VDD {{ pfet }} {{ size("XO5") }}
XS3 O2 Z1 VSS VSS {{ nfet }} {{ size("XS3") }}
XS4 O2 Z2 VSS VSS {{ nfet }} {{ size("XS4") }}

* inverters
XI1P O3 O2 VDD VDD {{ pfet }} {{ size("XI1P") }}
XI1N O3 O2 VSS VSS {{ nfet }} {{ size("XI1N") }}
XI2P OUT O3 VDD VDD {{ pfet }} {{ size("XI2P") }}
XI2N OUT O3 VSS VSS {{ nfet }} {{ size("XI2N") }}
.ends {{ block }}
