* comparator, extracted by Magic
.subckt comparator VDD VSS INP INN IBIAS OUT
X0 OUT o1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
Cw0 OUT VSS 1e-16
Cw1 out VSS 2e-16
.ends comparator
