* three inverters and a diode bias, for links, bridges and flipped rows
.subckt chain VDD VSS IN OUT IBIAS
XP1 X IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XP2 Y X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XP3 OUT Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
XN1 X IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XN2 Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XN3 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35
XN4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XN5 IN IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends
