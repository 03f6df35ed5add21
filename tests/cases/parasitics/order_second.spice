* comparator, extracted by Magic
.subckt comparator VDD VSS INP INN IBIAS OUT
X0 fp2 INN sn VSS sky130_fd_pr__nfet_01v8_lvt ad=0.4205 pd=3.19 as=0.4205 ps=3.19 w=2.9 l=0.7
X1 fp1 INP sn VSS sky130_fd_pr__nfet_01v8_lvt ad=0.4205 pd=3.19 as=0.4205 ps=3.19 w=2.9 l=0.7
Cw0 fp2 VSS 2e-16
Cw1 fp2 fp1 3e-17
Cw2 VDD fp1 6e-16
Cw3 fp1 VSS 1e-16
.ends comparator
