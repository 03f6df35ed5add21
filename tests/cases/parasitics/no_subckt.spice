* inverter, extracted by Magic
.subckt inverter VDD VSS A Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
Cw0 Y VSS 1.2e-16
.ends inverter
