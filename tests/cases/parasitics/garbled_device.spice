* comparator, extracted by Magic
.subckt comparator VDD VSS INP INN IBIAS OUT
X0 z1 z1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2117 pd=2.04 as=0.2117 ps=2.04 w=0.73 l=0.7
Cw0 z1 VSS 4.1e-16
.ends comparator
