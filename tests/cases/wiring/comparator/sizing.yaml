layout:
  rows:  # top row first
    - [bias_p, bias_cascode_p, tail_p, pair_p]
    - [fold_p]
    - groups: [hysteresis, regulation_p, ceiling_replica, stage_p]
      align: diffusion
    - groups: [bias_n, regulation_sink, bias_cascode_n, catch_bias, stage_n_z2, stage_n_z1]
      flip: true
      align: diffusion
    - groups: [pair_n, fold_n]
      flip: true
    - groups: [pair_native, cascode_native, bias_native, bias_native_foot, tails_n]
      flip: true
  groups:
    bias_p: [XPB, XBCN, XBCA, XFB, XUB]
    bias_cascode_p: [XCP]
    tail_p: [XTP]
    pair_p: {pair: [XP1, XP2]}
    fold_p: {pair: [XPF1, XPF2]}
    hysteresis: [XHS]
    regulation_p: [XQ1, XQ2]
    ceiling_replica: [XUR]
    # the decision stage sits between the Z2 and Z1 cascodes, each half next to its own load node
    stage_p: [XPC2, XU2, XH2, XD2, XX2, XE2, XHP, XIP, XE1, XX1, XD1, XH1, XU1, XPC1]
    bias_n: [XB0, XBP, XUS]
    regulation_sink: [XQR]
    bias_cascode_n: [XBCP, XCN]
    catch_bias: [XFR, XFL, XUL]
    # each load ties its drain to the gate bar it shares with XS, XF and XO
    stage_n_z2: [XNC2, XL2, XS2, XF2, XO2, XE3]
    stage_n_z1: [XE4, XIN, XHN, XO1, XF1, XS1, XL1, XNC1]
    pair_n: {pair: [XN1, XN2]}
    fold_n: {pair: [XNF1, XNF2]}
    pair_native: {pair: [XA1, XA2]}
    cascode_native: [XAC1, XAC2]
    bias_native: [XCA]
    bias_native_foot: [XCA2]
    tails_n: [XTN, XTA]
  # weights rank the nodes of the decision path by the delay each adds per fF
  critical: {O1: 40, D1: 30, D2: 30, E: 15, Z1: 8, Z2: 8, OUT: 4}
  pins:
    left: [VDD, VSS, INP, INN, IBIAS]
    right: [OUT]
