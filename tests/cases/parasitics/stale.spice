* comparator: XCP narrower than any sizing gives
.subckt comparator VDD VSS INP INN IBIAS OUT
XCP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.1 l=2 nf=2
.ends comparator
