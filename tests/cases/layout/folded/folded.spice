* folded-cascode front end with three input pairs, a latch-style load, output stage and inverters
.subckt folded VDD VSS INP INN IBIAS OUT
XNB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XNT1 TN IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2
XNT2 TV IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2
XNP PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XPD PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT TP PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2
XPCS NCAS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XNCB NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XNCS PCAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XPCB PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XP1 FN1 INP TP VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=2
XP2 FN2 INN TP VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=2
XN1 FP1 INP TN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2
XN2 FP2 INN TN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2
XV1 FP1 INP TV VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.6 nf=2
XV2 FP2 INN TV VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.6 nf=2
XPF1 FP1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=2
XPF2 FP2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=2
XPC1 OA PCAS FP1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2
XPC2 OB PCAS FP2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2
XNF1 FN1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2
XNF2 FN2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2
XNC1 OA NCAS FN1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XNC2 OB NCAS FN2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XND1 OA OA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XNX1 OA OB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5
XNX2 OB OA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5
XND2 OB OB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XNO1 OM OA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XNO2 OP OB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XPO1 OM OM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XPO2 OP OM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XPI1 OI OP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XNI1 OI OP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPI2 OUT OI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2
XNI2 OUT OI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
.ends
