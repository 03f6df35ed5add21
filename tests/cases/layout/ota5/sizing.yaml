layout:
  rails: {supply: VDD, ground: VSS}
  rows:  # top row first
    - [input_pair, bias, load, inverter_p]
    - [native_pair]
    - [mirror, inverter_n]
  groups:
    input_pair: {pair: [XP1, XP2]}
    bias: [XPB, XPT]
    load: [XP3, XP4]
    inverter_p: [XP5]
    native_pair: {pair: [XV1, XV2]}
    mirror: {pair: [XN1, XN2]}
    inverter_n: [XN5]
  pins:
    left: [VDD, VSS, INP, INN, IBIAS]
    right: [OUT]
