* comparator: the VCP bias and one folding cascode
.subckt comparator VDD VSS INP INN IBIAS OUT

XBCP VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.14 l=2 nf=1
XCP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.98 l=2 nf=2
XPC1 Z1 VCP FP1 VDD sky130_fd_pr__pfet_01v8_lvt w=4.46 l=0.35 nf=2
.ends comparator
