* comparator: stand-in extracted netlist of the report tests
.subckt comparator VDD VSS INP INN IBIAS OUT
R1 OUT VSS 1k
.ends
