layout:
  rows:  # top row first
    - groups: [chain_p]
      align: diffusion
    - groups: [bias, chain_n]
      flip: true
      align: diffusion
  groups:
    chain_p: [XP1, XP2, XP3]
    chain_n: [XN1, XN2, XN3]
    bias: [XN4, XN5]
  critical: [X, Y]
  pins:
    left: [VDD, VSS, IN, IBIAS]
    right: [OUT]
