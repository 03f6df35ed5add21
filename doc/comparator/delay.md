# Comparator delay after extraction

The four binding delay rows (delay_rise, delay_fall, delay_rise_cm, delay_fall_cm) hold the delay to at most 3 ns for a differential input step from -20 mV to +20 mV and back, into 50 fF. They are met on the schematic, at about 2.3 to 2.4 ns at the worst corner, and missed on the extracted layout. This page records the attempts to close them and what limits the delay. Every figure below was measured on 2026-12-23 by `signoff run signoff/comparator.toml` (or by its `signoff sim` of the delay bench for the screening runs) on the extracted netlist that sign-off made of the candidate's own layout, in a scratch copy of the repository. Those candidates and their netlists were not committed, so only the figures below remain of them.

## Where the time goes

With all extracted wiring capacitance removed from the extracted netlist of candidate F2 below, the delay at ss_hot, vcm 1.15 V fell from 3.61/3.48 ns (rise/fall) to 2.34/2.22 ns. Removing the wiring of one group of nodes at a time saved:

| nodes | wiring (fF) | saving, rise/fall (ns) |
|---|---|---|
| FP1, FP2 | 27 + 24 | 0.36/0.36 |
| O2 | 4.5 | 0.27/0.31 |
| Z1, Z2 | 8 + 11 | 0.32/0.25 |
| O3 | 6.5 | 0.25/0.23 |
| O1 | 4.9 | 0.22/0.25 |
| HS, SQ, CM | | 0.10/0.14 |
| OA | | 0.07/0.06 |

The folding nodes carry the most wiring because each touches four rows of the layout (XAC, XN, XPC, XPF). Their pole is set by the capacitance over the gm of XPC, so more current in XPF speeds them up. The O2 stage is ratioed: XO5 works against a sink of almost constant current, so its trip point trades the rising edge against the falling one. Driving that sink from Z1 alone (XS4 made weak) gives it a push-pull action.

## Attempts

On the hand sizing (rise/fall in ns, supply at ff_hot in uA with the output high/low):

| attempt | change | ss_hot, vcm 0.6 V | ss_hot, vcm 1.15 V | fs, vcm 1.15 V | supply |
|---|---|---|---|---|---|
| hand sizing | | 3.75/3.50 | 4.35/3.94 | 3.73/4.12 | 126.2/116.9 |
| A | XCL placed next to XO2 | 3.61/3.49 | 4.14/3.91 | 3.55/4.04 | 126.2/116.9 |
| B1 | A, with XO1 and XO2 at 2.4 um, XO3 and XO4 at 4 um | 3.37/3.49 | 3.78/3.88 | 3.23/3.97 | 146.9/140.2 |
| D2 | B1 with XS4 moved to the Z1 half of its row, XS3 at 0.84 um, XS4 at 0.42/2 um | 3.38/3.23 | 3.76/3.65 | 3.21/3.60 | 140.1/140.2 |
| F2 | D2 with XPF1 and XPF2 at 21 um | 3.26/3.11 | 3.61/3.48 | 3.11/3.48 | 146.7/146.7 |
| G1 | F2 with XO3 and XO4 at 3 um | 3.16/3.18 | 3.44/3.62 | 2.98/3.62 | 146.0/146.3 |

Sixteen candidates were tried on the hand sizing, and one of them could not be drawn. Less current in XPF to pay for the output stage made the load nodes slower, smaller inverter and XO5 gates moved the two edges apart by 0.9 ns or more, and nmos inverters at 0.15 um could not be drawn, because the layout writer refuses lvt devices shorter than 0.35 um. F2 held every other row in its full sign-off run, with 146.7 uA at ff_hot in both output states against the limit of 150 uA. No figure of G1 at the condition of the current budget below was recorded.

F2 does not pass the current budget of `segora size comparator`, which holds the supply current at ff_hot with IBIAS at 5.5 uA and the supply at 1.32 V: it gives 169.2 uA there. The committed sizing takes the part of F2 that fits that budget (149.3 uA): XS3 at 0.84/0.35 um, XS4 at 0.42/2 um, XO1 and XO2 at 1.76 um, XO3 and XO4 near 2.95 um, and the layout plan of attempt A. Its full sign-off gave:

| row | gm/ID sizing without F2 | with the output stage of F2 | committed sizing |
|---|---|---|---|
| delay_rise | 3.79 ns (ss_hot, vcm 0.6 V) | 3.60 ns (ss_hot, vcm 0.6 V) | 3.60 ns (ss_hot, vcm 0.6 V) |
| delay_fall | 3.69 ns (fs, vcm 0.6 V) | 3.48 ns (ss_hot, vcm 0.6 V) | 3.49 ns (ss_hot, vcm 0.6 V) |
| delay_rise_cm | 4.23 ns (ss_hot, vcm 1.15 V) | 3.96 ns (ss_hot, vcm 1.15 V) | 3.97 ns (ss_hot, vcm 1.15 V) |
| delay_fall_cm | 4.19 ns (fs, vcm 1.15 V) | 3.91 ns (fs, vcm 1.15 V) | 3.92 ns (fs, vcm 1.15 V) |
| supply current, highest | 126.8 uA (ff_hot) | 125.2 uA (ff_hot) | 125.2 uA (ff_hot) |
| offset_agreement | 11.3 % | 18.3 % | 18.5 % |

The committed sizing differs from the one beside it only in the hysteresis current. `segora size comparator` now sets it so that the least and the greatest predicted hysteresis over the corners and the common modes from 0.05 to 1.15 V lie evenly, by ratio, about the centre of the 2 to 10 mV window. That raised it from 0.1 to 0.102 times IBIAS. Each delay became 0.005 to 0.008 ns slower, because the input current must first overcome the hysteresis current. The last column is from `signoff run signoff/comparator.toml` on the sizing of commit ac7b68d, and the sign-off of commit 0787e34, which has the same sizing, gave the same four delays. The two columns beside it came from sign-off runs of those sizings in a scratch copy.

The remaining 0.6 to 1 ns needs a layout plan that keeps FP1 and FP2 within two rows and a change of topology, for example an O2 stage that is not ratioed, no OA mirror, or short-channel inverters with a layout writer that draws them.
