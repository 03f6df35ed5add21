* comparator: PWM comparator, hand sizing from blocks/comparator/sizing.yaml
.subckt comparator VDD VSS INP INN IBIAS OUT

* bias
XB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XBP PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
XBCN VCN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XCN VCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XBCP VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XCP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XBCA VCA PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XCA VCA VCA CA VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XCA2 CA CA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818

* input pairs: lvt pmos for the bottom, native for mid-rail, lvt nmos for the top
XTP SP PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=2 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.00966667 nrs=0.00966667
XP1 FN1 INP SP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XP2 FN2 INN SP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XTN SN IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=2 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0161111 nrs=0.0161111
XN1 FP1 INP SN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XN2 FP2 INN SN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XTA SA IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0241667 nrs=0.0241667
XA1 AD1 INP SA VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XA2 AD2 INN SA VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029

* native cascodes cut the native pair off the folding nodes at high common mode
XAC1 FP1 VCA AD1 VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XAC2 FP2 VCA AD2 VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029

* folded cascode
XPF1 FP1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=1 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 nrd=0.0161111 nrs=0.0161111
XPF2 FP2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=1 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 nrd=0.0161111 nrs=0.0161111
XPC1 Z1 VCP FP1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XPC2 Z2 VCP FP2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XNF1 FN1 CM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625
XNF2 FN2 CM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625
XNC1 Z1 VCN FN1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483333 nrs=0.0483333
XNC2 Z2 VCN FN2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483333 nrs=0.0483333
XL1 Z1 Z1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.414286 nrs=0.414286
XL2 Z2 Z2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.414286 nrs=0.414286

* load current held by the bottom folding sources, whatever pairs conduct
XS1 SQ Z1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
XS2 SQ Z2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
XQ1 SQ SQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XQ2 CM SQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XQR CM IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.75 l=2 nf=1 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 nrd=0.105455 nrs=0.105455

* hysteresis: a small current steered by the output into the load that holds the state
XHS HS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XH1 Z1 OUT HS VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XH2 Z2 O3 HS VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* output stage: load currents compared in a mirror
XO1 OA Z1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.35 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.241667 nrs=0.241667
XO2 O1 Z2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.35 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.241667 nrs=0.241667
XO3 OA OA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XO4 O1 OA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* a native diode from OA keeps O1 within about 0.4 V of OA when XO2 wins. Without it O1 falls
* close to ground, and the falling edge spent about half a nanosecond climbing back.
XCL OA OA O1 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476

* second gain stage, its trip point set where both load currents are equal
XO5 O2 O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.207143 nrs=0.207143
XS3 O2 Z1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
XS4 O2 Z2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476

* inverters
XI1P O3 O2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XI1N O3 O2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XI2P OUT O3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667
XI2N OUT O3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends comparator
