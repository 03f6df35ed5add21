* comparator, extracted by Magic
.subckt comparator VDD VSS INP INN IBIAS OUT
.ends comparator
