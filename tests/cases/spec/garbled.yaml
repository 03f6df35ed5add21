block: comparator
cell: comparator
kit: sky130
ports:
  - {name: VDD, direction: inout, about: "supply"
  - {name: VSS, direction: inout, about: "ground"}
