* five-transistor OTA with a native second stage and an output inverter
.subckt ota5 VDD VSS INP INN IBIAS OUT
XPB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
XPT TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2
XP1 X INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2
XP2 Y INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2
XN1 X X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2 Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XV1 ZP Y VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.6
XV2 ZN X VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.6
XP3 ZP ZP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
XP4 ZN ZP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
XP5 OUT ZN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XN5 OUT ZN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends
