# Input common-mode coverage of the comparator

The input stage of the comparator contains three differential pairs, each with its own tail: an lvt PMOS pair (XP1/XP2) for the bottom of the common-mode range, a native pair (XA1/XA2) for mid-rail and an lvt NMOS pair (XN1/XN2) for the top. The native pair reaches the top folding nodes through the native cascodes XAC1/XAC2. The folded cascode sums the pair currents into the load nodes Z1 and Z2. Two lvt pairs alone leave a gap at mid-rail at ss and -40 C, which the native pair fills.

## Checks

The input common mode is swept from 0.05 to 1.15 V in 10 mV steps at ss_cold and ff_hot, each at the low and the nominal supply. Every sweep is run twice, with INP 1 mV above INN and then the same amount below it, on a copy of the netlist with the hysteresis current switched off (gates of XH1 and XH2 at VDD). The figures are taken from the operating points of these sweeps.

| figure | definition |
| --- | --- |
| pair gm | mean gm of the two devices of the pair in both sweeps |
| pair VDS | least VDS of the two devices in both sweeps (VSD for the PMOS pair) |
| counted gm | pair gm, or zero for the native pair unless both native cascodes have a VDS of at least their VDSAT in both sweeps |
| share | counted gm of the pair divided by the sum of the counted gm of the three pairs |
| summed gm | sum of the pair gm of the three pairs, whatever the state of the cascodes |
| gain | change of V(Z2)-V(Z1) divided by the change of V(INP)-V(INN) between the two sweeps |

A pair carries the signal where its share is at least 10%. Wherever a pair carries the signal, its VDS must be at least 0.1 V.

The load currents are held constant, so the gain follows the summed gm and drops wherever fewer pairs conduct. A signal that the pairs produce but that does not reach the loads shows instead as a drop of the gain per unit of summed gm. The gain must therefore be at least 0.5 times the summed gm at the same point multiplied by the gain per unit of summed gm at vcm 0.6 V of the same condition.

## Pairs that carry the signal

Common-mode ranges in volts. The last column gives the range where the native cascodes are saturated, outside which the native pair is not counted.

| condition | lvt PMOS | native | lvt NMOS | native cascodes saturated |
| --- | --- | --- | --- | --- |
| ss_cold, 1.08 V | 0.05 to 0.44 | 0.05 to 1.11 | 0.48 to 1.15 | 0.05 to 1.15 |
| ss_cold, 1.20 V | 0.05 to 0.54 | 0.05 to 1.12 | 0.49 to 1.15 | 0.05 to 1.15 |
| ff_hot, 1.08 V | 0.05 to 0.79 | 0.05 to 1.02 | 0.36 to 1.15 | 0.05 to 1.15 |
| ff_hot, 1.20 V | 0.05 to 0.93 | 0.05 to 1.03 | 0.36 to 1.15 | 0.05 to 1.15 |

## Least VDS

Least VDS of any pair over the points where that pair carries the signal.

| condition | VDS (V) | device | vcm (V) | share | drain current (uA) |
| --- | --- | --- | --- | --- | --- |
| ss_cold, 1.08 V | 0.009 | XA1 (native) | 1.11 | 10% | 8.15 |
| ss_cold, 1.20 V | 0.009 | XA1 (native) | 1.12 | 10% | 8.17 |
| ff_hot, 1.08 V | 0.012 | XA1 (native) | 1.02 | 10% | 7.22 |
| ff_hot, 1.20 V | 0.012 | XA1 (native) | 1.03 | 10% | 7.23 |

## Gain to Z1 and Z2

| condition | 0.05 V | 0.2 V | 0.4 V | 0.6 V | 0.8 V | 1 V | 1.15 V | least against its floor |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold, 1.08 V | 1.97 | 2.82 | 2.18 | 3.58 | 4.66 | 2.80 | 2.66 | 1.52 times, at 1.01 V |
| ss_cold, 1.20 V | 2.51 | 3.77 | 3.45 | 4.51 | 5.62 | 3.45 | 3.22 | 1.53 times, at 1.03 V |
| ff_hot, 1.08 V | 2.85 | 3.09 | 3.67 | 5.02 | 2.76 | 1.96 | 1.78 | 1.18 times, at 1.15 V |
| ff_hot, 1.20 V | 3.22 | 3.47 | 4.17 | 5.86 | 3.87 | 2.68 | 2.41 | 1.43 times, at 1.15 V |

## Native cascodes

At high common mode the native pair is in deep triode. Without the cascodes its two devices would join the top folding nodes through their common source and shunt most of the signal of the lvt NMOS pair before it reaches the loads. The comparator is compared with a copy that has the native drains straight on the folding nodes, at ff_hot, 1.20 V and vcm 1.15 V. The gain is measured as above. The delay is measured with the hysteresis on, from a step of INP between 20 mV below and 20 mV above INN to the output crossing half the supply, into the load of the delay bench.

| netlist | gain | rising delay (ns) | falling delay (ns) |
| --- | --- | --- | --- |
| with native cascodes | 2.41 | 2.63 | 3.01 |
| without native cascodes | 0.51 | 5.59 | 17.76 |

The cascodes must keep at least 2 times the gain of the copy without them, and keep 4.76 times. The gain floor of the sweep at this point is 1.69.

## Failing checks

- ss_cold, 1.08 V: the native pair carries the signal with VDS below 0.1 V at 34 point(s) between 0.78 and 1.11 V, least 0.009 V on XA1 at 1.11 V
- ss_cold, 1.20 V: the native pair carries the signal with VDS below 0.1 V at 33 point(s) between 0.80 and 1.12 V, least 0.009 V on XA1 at 1.12 V
- ff_hot, 1.08 V: the native pair carries the signal with VDS below 0.1 V at 38 point(s) between 0.65 and 1.02 V, least 0.012 V on XA1 at 1.02 V
- ff_hot, 1.20 V: the native pair carries the signal with VDS below 0.1 V at 37 point(s) between 0.67 and 1.03 V, least 0.012 V on XA1 at 1.03 V

## Generation

This page is generated by `segora coverage comparator` from build/netlist/comparator.spice, which `segora render comparator` writes. The ngspice runs are kept in build/run/coverage/, one folder for each condition and native_cascodes for the comparison of the cascodes.
