layout:
  rows:  # top row first
    - [pmos_pair, pbias]
    - [pfold, pout]
    - [native_pair]
    - [nmos_pair, ntail]
    - [nfold, decision, nout]
  groups:
    pmos_pair: {pair: [XP1, XP2]}
    pbias: [XPD, XPT, XPCS, XPCB]
    pfold: [XPF1, XPC1, XPC2, XPF2]
    pout: [XPO1, XPO2, XPI1, XPI2]
    native_pair: {pair: [XV1, XV2]}
    nmos_pair: {pair: [XN1, XN2]}
    ntail: [XNT1, XNT2, XNB, XNP, XNCS, XNCB]
    nfold: [XNF1, XNC1, XNC2, XNF2]
    decision: [XND1, XNX1, XNX2, XND2]
    nout: [XNO1, XNO2, XNI1, XNI2]
  pins:
    left: [VDD, VSS, INP, INN, IBIAS]
    right: [OUT]
