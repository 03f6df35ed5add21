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

* floors: a replica of a load at a small current sets the gate of XF1 and XF2, which pass current into a load
* node only when it falls below the replica, so a large input leaves no load node far from its level. Each
* floor takes that current from the other load node, which a large input drives the other way, and not from
* VDD, so a held input adds nothing to the supply current through the floors
XFB FK PB VDD VDD {{ pfet }} {{ size("XFB") }}
XFR FK FK FF VSS {{ nfet }} {{ size("XFR") }}
XFL FF FF VSS VSS {{ nfet }} {{ size("XFL") }}
XF1 Z2 FK Z1 VSS {{ nfet }} {{ size("XF1") }}
XF2 Z1 FK Z2 VSS {{ nfet }} {{ size("XF2") }}

* ceilings: the same from above, so the two load currents keep their sum and the regulation does not wind up
XUB UX PB VDD VDD {{ pfet }} {{ size("XUB") }}
XUL UX UX VSS VSS {{ nfet }} {{ size("XUL") }}
XUR UK UK UX VDD {{ pfet }} {{ size("XUR") }}
XUS UK IBIAS VSS VSS {{ nfet }} {{ size("XUS") }}
XU1 VSS UK Z1 VDD {{ pfet }} {{ size("XU1") }}
XU2 VSS UK Z2 VDD {{ pfet }} {{ size("XU2") }}

* hysteresis: a small current steered by the output into the load that holds the state. Both switches take
* their gates from full-swing nodes behind the output inverter, OUT and its complement OB: with XH2 at O1, a
* node that moves through its range over about a millivolt of input, the current was shared before the trip
* and the hysteresis at ss_cold, vcm 0.8 V fell to 1.67 mV on the extracted layout (doc/comparator/delay.md)
XHS HS PB VDD VDD {{ pfet }} {{ size("XHS") }}
XH1 Z1 OUT HS VDD {{ pfet }} {{ size("XH1") }}
XH2 Z2 OB HS VDD {{ pfet }} {{ size("XH2") }}
XHP OB OUT VDD VDD {{ pfet }} {{ size("XHP") }}
XHN OB OUT VSS VSS {{ nfet }} {{ size("XHN") }}

* decision: the load currents, mirrored, into pmos diodes with a cross-coupled pair
XO1 D1 Z1 VSS VSS {{ nfet }} {{ size("XO1") }}
XO2 D2 Z2 VSS VSS {{ nfet }} {{ size("XO2") }}
XD1 D1 D1 VDD VDD {{ pfet }} {{ size("XD1") }}
XD2 D2 D2 VDD VDD {{ pfet }} {{ size("XD2") }}
XX1 D1 D2 VDD VDD {{ pfet }} {{ size("XX1") }}
XX2 D2 D1 VDD VDD {{ pfet }} {{ size("XX2") }}

* output stage: the decision currents compared in a mirror. XEL, a source of the PB mirror in series with XE2,
* limits the current that XE2 and XE3 draw while OUT is held high and D2 is far below its rest
XE1 O1 D1 VDD VDD {{ pfet }} {{ size("XE1") }}
XEL EL PB VDD VDD {{ pfet }} {{ size("XEL") }}
XE2 E D2 EL VDD {{ pfet }} {{ size("XE2") }}
XE3 E E VSS VSS {{ nfet }} {{ size("XE3") }}
XE4 O1 E VSS VSS {{ nfet }} {{ size("XE4") }}

* output inverter
XIP OUT O1 VDD VDD {{ pfet }} {{ size("XIP") }}
XIN OUT O1 VSS VSS {{ nfet }} {{ size("XIN") }}
.ends {{ block }}
