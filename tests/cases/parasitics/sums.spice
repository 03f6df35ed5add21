* comparator, extracted by Magic
.subckt comparator VDD VSS INP INN IBIAS OUT
X0 z1 z1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2117 pd=2.04 as=0.2117 ps=2.04 w=0.73 l=0.7
X1 d1 z1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5046 pd=4.06
+ as=0.5046 ps=4.06 w=1.74 l=0.35
X2 VDD d1 d1 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.5278 pd=4.22 as=0.5278 ps=4.22 w=1.82 l=0.35
Cw0 VSS d1 1.5e-16
Cw1 d1 z1 2e-16
Cw2 z1 VSS 4e-16
Cw3 OUT d1 3e-17
.ends comparator
