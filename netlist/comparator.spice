* comparator: PWM comparator, gm/ID sizing from blocks/comparator/sizing.yaml
.subckt comparator VDD VSS INP INN IBIAS OUT

* bias
XB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.52 l=2 nf=2 ad=0.6554 as=1.3108 pd=5.1 ps=10.2 nrd=0.0641593 nrs=0.0641593
XBP PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.52 l=2 nf=2 ad=0.6554 as=1.3108 pd=5.1 ps=10.2 nrd=0.0641593 nrs=0.0641593
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.89 l=2 nf=1 ad=1.9981 as=1.9981 pd=14.36 ps=14.36 nrd=0.04209 nrs=0.04209
XBCN VCN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.18 l=2 nf=2 ad=0.4611 as=0.9222 pd=3.76 ps=7.52 nrd=0.091195 nrs=0.091195
XCN VCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XBCP VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.14 l=2 nf=1 ad=0.6206 as=0.6206 pd=4.86 ps=4.86 nrd=0.135514 nrs=0.135514
XCP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.98 l=2 nf=2 ad=0.1421 as=0.2842 pd=1.56 ps=3.12 nrd=0.295918 nrs=0.295918
XBCA VCA PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.73 l=2 nf=1 ad=0.5017 as=0.5017 pd=4.04 ps=4.04 nrd=0.16763 nrs=0.16763
XCA VCA VCA CA VSS sky130_fd_pr__nfet_03v3_nvt w=1.14 l=0.5 nf=2 ad=0.1653 as=0.3306 pd=1.72 ps=3.44 nrd=0.254386 nrs=0.254386
XCA2 CA CA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.34 l=1 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 nrd=0.123932 nrs=0.123932

* input pairs: lvt pmos for the bottom, native for mid-rail, lvt nmos for the top
XTP SP PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=27.52 l=2 nf=4 ad=3.9904 as=5.9856 pd=28.68 ps=43.02 nrd=0.0105378 nrs=0.0105378
XP1 FN1 INP SP VDD sky130_fd_pr__pfet_01v8_lvt w=13.42 l=0.7 nf=2 ad=1.9459 as=3.8918 pd=14 ps=28 nrd=0.0216095 nrs=0.0216095
XP2 FN2 INN SP VDD sky130_fd_pr__pfet_01v8_lvt w=13.42 l=0.7 nf=2 ad=1.9459 as=3.8918 pd=14 ps=28 nrd=0.0216095 nrs=0.0216095
XTN SN IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=17.85 l=2 nf=3 ad=3.451 as=3.451 pd=24.96 ps=24.96 nrd=0.0162465 nrs=0.0162465
XN1 FP1 INP SN VSS sky130_fd_pr__nfet_01v8_lvt w=17.4 l=0.7 nf=6 ad=2.523 as=3.364 pd=19.14 ps=25.52 nrd=0.0166667 nrs=0.0166667
XN2 FP2 INN SN VSS sky130_fd_pr__nfet_01v8_lvt w=17.4 l=0.7 nf=6 ad=2.523 as=3.364 pd=19.14 ps=25.52 nrd=0.0166667 nrs=0.0166667
XTA SA IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12.18 l=2 nf=2 ad=1.7661 as=3.5322 pd=12.76 ps=25.52 nrd=0.0238095 nrs=0.0238095
XA1 AD1 INP SA VSS sky130_fd_pr__nfet_03v3_nvt w=9.94 l=0.9 nf=2 ad=1.4413 as=2.8826 pd=10.52 ps=21.04 nrd=0.0291751 nrs=0.0291751
XA2 AD2 INN SA VSS sky130_fd_pr__nfet_03v3_nvt w=9.94 l=0.9 nf=2 ad=1.4413 as=2.8826 pd=10.52 ps=21.04 nrd=0.0291751 nrs=0.0291751

* native cascodes cut the native pair off the folding nodes at high common mode
XAC1 FP1 VCA AD1 VSS sky130_fd_pr__nfet_03v3_nvt w=8.9 l=0.5 nf=1 ad=2.581 as=2.581 pd=18.38 ps=18.38 nrd=0.0325843 nrs=0.0325843
XAC2 FP2 VCA AD2 VSS sky130_fd_pr__nfet_03v3_nvt w=8.9 l=0.5 nf=1 ad=2.581 as=2.581 pd=18.38 ps=18.38 nrd=0.0325843 nrs=0.0325843

* folded cascode
XPF1 FP1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20.68 l=1.2 nf=4 ad=2.9986 as=4.4979 pd=21.84 ps=32.76 nrd=0.0140232 nrs=0.0140232
XPF2 FP2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20.68 l=1.2 nf=4 ad=2.9986 as=4.4979 pd=21.84 ps=32.76 nrd=0.0140232 nrs=0.0140232
XPC1 Z1 VCP FP1 VDD sky130_fd_pr__pfet_01v8_lvt w=4.46 l=0.35 nf=2 ad=0.6467 as=1.2934 pd=5.04 ps=10.08 nrd=0.0650224 nrs=0.0650224
XPC2 Z2 VCP FP2 VDD sky130_fd_pr__pfet_01v8_lvt w=4.46 l=0.35 nf=2 ad=0.6467 as=1.2934 pd=5.04 ps=10.08 nrd=0.0650224 nrs=0.0650224
XNF1 FN1 CM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.92 l=2 nf=4 ad=1.2934 as=1.9401 pd=10.08 ps=15.12 nrd=0.0325112 nrs=0.0325112
XNF2 FN2 CM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.92 l=2 nf=4 ad=1.2934 as=1.9401 pd=10.08 ps=15.12 nrd=0.0325112 nrs=0.0325112
XNC1 Z1 VCN FN1 VSS sky130_fd_pr__nfet_01v8_lvt w=6.75 l=0.35 nf=3 ad=1.305 as=1.305 pd=10.16 ps=10.16 nrd=0.042963 nrs=0.042963
XNC2 Z2 VCN FN2 VSS sky130_fd_pr__nfet_01v8_lvt w=6.75 l=0.35 nf=3 ad=1.305 as=1.305 pd=10.16 ps=10.16 nrd=0.042963 nrs=0.042963
XL1 Z1 Z1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.73 l=0.7 nf=1 ad=0.2117 as=0.2117 pd=2.04 ps=2.04 nrd=0.39726 nrs=0.39726
XL2 Z2 Z2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.73 l=0.7 nf=1 ad=0.2117 as=0.2117 pd=2.04 ps=2.04 nrd=0.39726 nrs=0.39726

* load current held by the bottom folding sources, whatever pairs conduct
XS1 SQ Z1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.46 l=1.4 nf=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 nrd=0.630435 nrs=0.630435
XS2 SQ Z2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.46 l=1.4 nf=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 nrd=0.630435 nrs=0.630435
XQ1 SQ SQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833
XQ2 CM SQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.39 l=1 nf=1 ad=0.6931 as=0.6931 pd=5.36 ps=5.36 nrd=0.121339 nrs=0.121339
XQR CM IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.98 l=2 nf=1 ad=0.8642 as=0.8642 pd=6.54 ps=6.54 nrd=0.0973154 nrs=0.0973154

* floors: a replica of a load at a small current sets the gate of XF1 and XF2, which pass current into a load
* node only when it falls below the replica, so a large input leaves no load node far from its level. Each
* floor takes that current from the other load node, which a large input drives the other way, and not from
* VDD, so a held input adds nothing to the supply current through the floors
XFB FK PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=3 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0.29 nrs=0.29
XFR FK FK FF VSS sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.35 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nrd=0.467742 nrs=0.467742
XFL FF FF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XF1 Z2 FK Z1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.23 l=0.35 nf=1 ad=0.3567 as=0.3567 pd=3.04 ps=3.04 nrd=0.235772 nrs=0.235772
XF2 Z1 FK Z2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.23 l=0.35 nf=1 ad=0.3567 as=0.3567 pd=3.04 ps=3.04 nrd=0.235772 nrs=0.235772

* ceilings: the same from above, so the two load currents keep their sum and the regulation does not wind up
XUB UX PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.83 l=3 nf=1 ad=0.5307 as=0.5307 pd=4.24 ps=4.24 nrd=0.15847 nrs=0.15847
XUL UX UX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XUR UK UK UX VDD sky130_fd_pr__pfet_01v8_lvt w=1.06 l=0.35 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 nrd=0.273585 nrs=0.273585
XUS UK IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XU1 VSS UK Z1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
XU2 VSS UK Z2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476

* hysteresis: a small current steered by the output into the load that holds the state. Both switches take
* their gates from full-swing nodes behind the output inverter, OUT and its complement OB: with XH2 at O1, a
* node that moves through its range over about a millivolt of input, the current was shared before the trip
* and the hysteresis at ss_cold, vcm 0.8 V fell to 1.67 mV on the extracted layout (doc/comparator/delay.md)
XHS HS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.94 l=3 nf=2 ad=0.1363 as=0.2726 pd=1.52 ps=3.04 nrd=0.308511 nrs=0.308511
XH1 Z1 OUT HS VDD sky130_fd_pr__pfet_01v8_lvt w=0.51 l=0.35 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6 nrd=0.568627 nrs=0.568627
XH2 Z2 OB HS VDD sky130_fd_pr__pfet_01v8_lvt w=0.51 l=0.35 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6 nrd=0.568627 nrs=0.568627
XHP OB OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 nrd=0.345238 nrs=0.345238
XHN OB OUT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476

* decision: the load currents, mirrored, into pmos diodes with a cross-coupled pair
XO1 D1 Z1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.74 l=0.35 nf=1 ad=0.5046 as=0.5046 pd=4.06 ps=4.06 nrd=0.166667 nrs=0.166667
XO2 D2 Z2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.74 l=0.35 nf=1 ad=0.5046 as=0.5046 pd=4.06 ps=4.06 nrd=0.166667 nrs=0.166667
XD1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.82 l=0.35 nf=1 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 nrd=0.159341 nrs=0.159341
XD2 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.82 l=0.35 nf=1 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 nrd=0.159341 nrs=0.159341
XX1 D1 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.53 l=0.35 nf=1 ad=0.4437 as=0.4437 pd=3.64 ps=3.64 nrd=0.189542 nrs=0.189542
XX2 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.53 l=0.35 nf=1 ad=0.4437 as=0.4437 pd=3.64 ps=3.64 nrd=0.189542 nrs=0.189542

* output stage: the decision currents compared in a mirror. XEL, a source of the PB mirror in series with XE2,
* limits the current that XE2 and XE3 draw while OUT is held high and D2 is far below its rest
XE1 O1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0.103571 nrs=0.103571
XEL EL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=23.84 l=2 nf=4 ad=3.4568 as=5.1852 pd=25 ps=37.5 nrd=0.0121644 nrs=0.0121644
XE2 E D2 EL VDD sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.35 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714
XE3 E E VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.81 l=0.35 nf=1 ad=0.2349 as=0.2349 pd=2.2 ps=2.2 nrd=0.358025 nrs=0.358025
XE4 O1 E VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.93 l=0.35 nf=1 ad=0.5597 as=0.5597 pd=4.44 ps=4.44 nrd=0.150259 nrs=0.150259

* output inverter
XIP OUT O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.99 l=0.35 nf=1 ad=0.5771 as=0.5771 pd=4.56 ps=4.56 nrd=0.145729 nrs=0.145729
XIN OUT O1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends comparator
