# Comparator delay

The four binding delay rows (delay_rise, delay_fall, delay_rise_cm, delay_fall_cm) hold the delay to at most 3 ns for a differential input step from -20 mV to +20 mV and back, into 50 fF. The project's rows delay_rise_large and delay_fall_large hold the same limit for a step from -100 mV to +20 mV and from +100 mV to -20 mV, at every corner and at vcm 0.05, 0.6 and 1.15 V. The delay bench measures both steps in one run, so the large-step rows add no runs: `signoff sim signoff/comparator.toml delay --schematic --corner ss_hot` on this tree ran 8 runs, at the same conditions as before the rows were written.

## Decision path

The landed design had no cross-coupled stage. Four stages followed the load nodes Z1 and Z2, and after a large input the diode loads cut off and the common-mode loop of the load currents wound up, so the large step took 8 ns. The committed design (doc/comparator/design.md) puts a decision stage with a cross-coupled pmos pair behind the load nodes, clamps the load nodes with floors and ceilings, and leaves two or three stages behind the decision.

### Study

Five arrangements of the decision path were simulated on the schematic, each with the wiring of the first layout lumped as capacitors to VSS: 25 fF on each folding node (FP1, FP2, FN1, FN2), 10 fF on Z1 and Z2, and 5 fF on each signal node behind them. On the extracted netlist of the first layout (sign-off of commit 0787e34) the folding nodes carried 24 to 27 fF, the load nodes 8 to 11 fF and each node of the output stage 4.5 to 6.5 fF. The arrangements, their netlists and the wiring are in blocks/comparator/study/study.toml. The tables below were printed by `make study` on commit 6929715 (a3 is the committed netlist, so a run on a later commit gives other figures for it), which runs `signoff sim` of the delay, hyst and supply benches of signoff/comparator.toml at ss_hot and fs, vcm 0.05, 0.6 and 1.15 V, and tabulates the results with `segora study comparator --table`.

| arrangement | corner | vcm V | rise | fall | rise, large | fall, large | hysteresis | supply, OUT high | supply, OUT low |
|---|---|---|---|---|---|---|---|---|---|
| a0 | ss_hot | 0.05 | 3.53 | 3.33 | 6.89 | 6.55 | 5.51 | 130.64 | 127.00 |
| a0 | ss_hot | 0.6 | 3.44 | 3.32 | 10.60 | 10.70 | 3.29 | 119.72 | 119.82 |
| a0 | ss_hot | 1.15 | 3.82 | 3.63 | 5.34 | 5.05 | 6.29 | 112.83 | 108.88 |
| a0 | fs | 0.05 | 3.28 | 3.61 | 6.56 | 6.65 | 6.81 | 125.34 | 122.67 |
| a0 | fs | 0.6 | 3.05 | 3.28 | 9.99 | 10.28 | 3.16 | 121.72 | 121.50 |
| a0 | fs | 1.15 | 3.37 | 3.73 | 8.54 | 8.71 | 6.15 | 107.30 | 104.93 |
| a1 | ss_hot | 0.05 | 4.83 | 5.03 | 6.27 | 6.45 | 5.31 | 141.32 | 133.17 |
| a1 | ss_hot | 0.6 | 4.60 | 4.73 | 6.75 | 6.75 | 3.19 | 135.78 | 124.40 |
| a1 | ss_hot | 1.15 | 5.17 | 5.44 | 6.71 | 7.05 | 6.07 | 121.90 | 114.80 |
| a1 | fs | 0.05 | 4.55 | 5.31 | 6.20 | 6.85 | 6.59 | 136.48 | 128.71 |
| a1 | fs | 0.6 | 4.23 | 4.60 | 6.80 | 7.04 | 3.09 | 138.74 | 126.48 |
| a1 | fs | 1.15 | 4.54 | 5.30 | 6.18 | 6.93 | 5.97 | 117.92 | 110.16 |
| a2 | ss_hot | 0.05 | 3.81 | 3.87 | 5.09 | 5.09 | 5.47 | 140.89 | 126.58 |
| a2 | ss_hot | 0.6 | 3.68 | 3.68 | 6.20 | 6.05 | 3.26 | 135.34 | 119.05 |
| a2 | ss_hot | 1.15 | 4.16 | 4.23 | 5.35 | 5.38 | 6.25 | 122.00 | 108.66 |
| a2 | fs | 0.05 | 3.70 | 4.05 | 5.02 | 5.31 | 6.77 | 135.67 | 123.31 |
| a2 | fs | 0.6 | 3.35 | 3.54 | 6.42 | 6.56 | 3.14 | 137.21 | 120.95 |
| a2 | fs | 1.15 | 3.80 | 4.14 | 5.06 | 5.37 | 6.11 | 117.61 | 105.36 |
| a3 | ss_hot | 0.05 | 3.79 | 3.84 | 4.91 | 4.92 | 5.46 | 141.46 | 127.65 |
| a3 | ss_hot | 0.6 | 3.63 | 3.64 | 5.71 | 5.59 | 3.26 | 135.49 | 119.81 |
| a3 | ss_hot | 1.15 | 4.14 | 4.22 | 5.22 | 5.25 | 6.23 | 122.56 | 109.72 |
| a3 | fs | 0.05 | 3.67 | 4.04 | 4.77 | 5.10 | 6.74 | 136.25 | 124.80 |
| a3 | fs | 0.6 | 3.27 | 3.49 | 5.74 | 5.91 | 3.14 | 136.73 | 121.51 |
| a3 | fs | 1.15 | 3.78 | 4.15 | 4.83 | 5.16 | 6.09 | 118.02 | 106.62 |
| a4 | ss_hot | 0.05 | 3.83 | 3.93 | 4.62 | 4.66 | 5.39 | 140.65 | 129.74 |
| a4 | ss_hot | 0.6 | 3.68 | 3.74 | 4.86 | 4.85 | 3.23 | 132.91 | 119.70 |
| a4 | ss_hot | 1.15 | 4.22 | 4.36 | 5.12 | 5.20 | 6.17 | 120.65 | 110.67 |
| a4 | fs | 0.05 | 3.69 | 4.20 | 4.44 | 4.90 | 6.66 | 135.71 | 126.83 |
| a4 | fs | 0.6 | 3.26 | 3.54 | 4.47 | 4.70 | 3.11 | 134.32 | 121.67 |
| a4 | fs | 1.15 | 3.82 | 4.32 | 4.64 | 5.10 | 6.04 | 116.62 | 107.59 |

Delays in ns, hysteresis in mV, supply current in uA.

| arrangement | worst delay, 20 mV step (ns) | worst delay, large step (ns) | hysteresis (mV) | greatest supply (uA) |
|---|---|---|---|---|
| a0: the landed back end: load currents compared in a mirror, a second gain stage and two inverters | 3.82 (delay_rise, ss_hot, 1.15 V) | 10.70 (delay_fall_large, ss_hot, 0.6 V) | 3.16 to 6.81 | 130.6 (ss_hot, 0.05 V) |
| a1: a cross-coupled nmos latch at the load nodes, the floors, a mirror stage and the output inverter | 5.44 (delay_fall, ss_hot, 1.15 V) | 7.05 (delay_fall_large, ss_hot, 1.15 V) | 3.09 to 6.59 | 141.3 (ss_hot, 0.05 V) |
| a2: the decision stage behind the load nodes (pmos diodes with a cross-coupled pmos pair), floors only | 4.23 (delay_fall, ss_hot, 1.15 V) | 6.56 (delay_fall_large, fs, 0.6 V) | 3.14 to 6.77 | 140.9 (ss_hot, 0.05 V) |
| a3: the committed netlist: the decision stage of a2, with floors and ceilings (XU1, XU2 at 0.42 um) of the load nodes | 4.22 (delay_fall, ss_hot, 1.15 V) | 5.91 (delay_fall_large, fs, 0.6 V) | 3.14 to 6.74 | 141.5 (ss_hot, 0.05 V) |
| a4: a3 with ceiling devices XU1 and XU2 of 2.75 um, which conduct at rest at ss and ss_cold | 4.36 (delay_fall, ss_hot, 1.15 V) | 5.20 (delay_fall_large, ss_hot, 1.15 V) | 3.11 to 6.66 | 140.6 (ss_hot, 0.05 V) |

Least worst delay over both steps: a4, 5.20 ns.

The offset of the three arrangements with the same front end and decision stage was run with `signoff sim build/study/NAME.toml offset --schematic --corner ss --samples 40 --at vdd=1.08 --at vcm=0.54` after `make study`:

| arrangement | offset sigma (mV) | samples within 15 mV |
|---|---|---|
| a2 | 5.66 | 40 of 40 |
| a3 | 5.63 | 40 of 40 |
| a4 | 8.33 | 38 of 40 |

The arrangement with the least worst delay over both steps is a4, at 5.20 ns. Its ceiling devices of 2.75 um conduct at rest at ss, and their mismatch raised the offset sigma by half, so that the binding offset_yield row stood exactly at its limit of 0.95 on the schematic. The committed arrangement is a3, which has the least worst delay of those that keep the offset of a2: 4.22 ns for the 20 mV step and 5.91 ns for the large step, against 3.82 and 10.70 ns for the landed back end (a0). The latch at the load nodes (a1) is the slowest for the 20 mV step, because the held input widens the standing difference of Z1 and Z2 that the next edge must undo. The cross-coupled pair of a2, a3 and a4 sits at 0.8 times the width of its diodes, so it does not latch. Review finding V1 of doc/design_review.rst traces most of the remaining large-step delay to the folding node that the pairs at mid-rail overdrive, not to the decision stage.

No arrangement meets the delay target of this redesign, 2.4 ns on the schematic with the lumped wiring, and none meets the 3 ns limit at ss_hot with that wiring. The landed back end keeps the fastest 20 mV step. The committed one trades 0.4 ns of it for a large step 4.8 ns faster.

### Hysteresis switches

In the first sizing of a3 the gate of XH2 was O1. The sign-off of that netlist gave 1.99 mV of hysteresis at ss_cold, vcm 0.6 V, and 1.67 mV at vcm 0.8 V, under the 2 mV limit, with 2.16 and 1.82 mV on the schematic. O1 moves through its range within about a millivolt of input, so the steered current was shared between the load nodes before OUT changed. With XH2 driven from OB, the complement of OUT, made by an inverter of two 0.42 um devices, the schematic gave 3.42 and 2.80 mV there. These four schematic figures came from `signoff sim` of the hyst bench at ss_cold on copies of the netlist with the study's wiring, made outside the repository, and the two from the sign-off were those of a run of the first sizing that was not committed. The inverter that makes OB has the width ratio of XIP and XIN. With a weaker pmos device OB switched only as OUT came near 0.45 V, and in the offset runs a slow ramp could hold OUT near 0.6 V past the trip.

## Where the time goes

The times below are those at which each node of the signal path crosses, after the input step, in the delay runs of the sign-off of commit 5b26c89 on its extracted layout. They were read by a scratch copy of those run decks with added measurements (Z1 - Z2 and D1 - D2 crossing zero, O1 and OUT crossing half the supply), made outside the repository.

| condition | edge | Z | D | O1 | OUT |
|---|---|---|---|---|---|
| tt, vcm 0.6 V | rise | 1.24 | 2.03 | 2.82 | 3.45 |
| tt, vcm 0.6 V | fall | 1.18 | 1.94 | 2.69 | 3.38 |
| ss_hot, vcm 1.15 V | rise | 1.44 | 2.46 | 3.53 | 4.42 |
| ss_hot, vcm 1.15 V | fall | 1.37 | 2.35 | 3.39 | 4.42 |
| ff_hot, vcm 1.15 V | fall | 1.29 | 2.14 | 3.42 | 4.51 |
| tt, vcm 0.6 V, large step | rise | 2.41 | 4.03 | 5.58 | 6.30 |

Times in ns after the step. The back end, from the crossing of the load nodes to OUT, takes two thirds of the delay. The decision nodes swing nearly from rail to rail in the held state (D1 at 0.46 V and D2 at 1.12 V at tt), because the losing diode cuts off while the cross-coupled device of its side carries the losing decision current alone (review finding V2), and each stage behind them slews from a held level with a current that only grows once the stage before has switched. With every extracted wiring capacitor removed from the netlist of 5b26c89, the delay at ss_hot, vcm 0.6 V fell from 3.87/3.84 ns (rise/fall) to 2.54/2.56 ns, and to 3.21/3.20 ns with half of it. Removing the wiring of one group of nets at a time at ss_hot, vcm 1.15 V saved 0.55 ns for D1 and D2, 0.5 ns for the folding nodes, 0.31 ns for O1, 0.26 ns for Z1 and Z2 and 0.1 ns or less each for OUT, OB and E.

## Attempts

Every attempt below was drawn by `segora layout comparator --run`, passed DRC and LVS in `signoff run signoff/comparator.toml --only drc,lvs`, and was measured by `signoff sim signoff/comparator.toml delay` on its own extracted layout, in a scratch clone of commit 5b26c89. Those candidates were not committed, so only these figures remain of them.

| attempt | change | ss_hot, 0.6 V | ss_hot, 1.15 V | ff_hot, 1.15 V | tt, 0.6 V | worst, 20 mV / large step |
|---|---|---|---|---|---|---|
| 5b26c89 | | 3.87/3.84 | 4.41/4.43 | 4.07/4.52 | 3.44/3.39 | 4.52 / 6.31 |
| 1a | every node of the signal path in two neighbouring rows: the pmos pair, the pmos cascodes, XPF and the pmos half of the decision stage in one row, over a row with the nmos pair, the native cascodes, XNF and the nmos half | 4.27/4.27 | 4.88/4.96 | 4.47/5.07 | 3.82/3.78 | 5.07 / 6.79 |
| 1b | 1a with XP1, XP2 at 4 fingers, XPF1, XPF2 at 8 and XAC1, XAC2 at 2, which lowers the two rows | 4.22/4.22 | 4.91/4.96 | 4.47/5.02 | 3.76/3.72 | 5.02 / 6.36 |
| 2a | an inverter of 0.84/0.42 um between O1 and the output inverter, XE1 and XE2 on the other decision nodes, XH2 switched from its output, XHP and XHN removed | 4.21/4.28 | 4.76/4.80 | 4.54/4.34 | 3.64/3.75 | 4.80 / 6.63 |
| 2b | 2a with the new inverter at 0.42/0.42 um | 4.15/4.76 | 4.68/5.31 | 4.39/4.67 | 3.58/4.07 | 5.31 / 7.04 |
| 3a | XX1, XX2 at 0.5 of the width of XD1, XD2, with the sum of both widths kept | 3.82/3.83 | 4.36/4.47 | 3.98/4.70 | 3.40/3.39 | 4.70 / 6.39 |
| 3b | the same at 0.25 | 3.91/3.98 | 4.61/4.82 | 4.00/5.09 | 3.45/3.50 | 5.09 / 6.52 |
| 4a | XE1 at 2.8 um, XE4 at 1.64 um, XX1, XX2 at 1.22 um | 3.46/3.56 | 3.77/4.04 | 3.56/4.07 | 3.10/3.12 | 4.10 / 5.89 |
| 4b | XE1 at 3.22 um, XE4 at 1.72 um, XX1, XX2 at 1.22 um | 3.51/3.50 | 3.88/3.90 | 3.68/3.88 | 3.13/3.07 | 3.96 / 5.90 |
| 5 | commit 57614e0: XE1 and XE4 sized by `segora size comparator` for twice the current of XE2 and XE3 (2.8 and 1.93 um), the cross-coupled pair kept | 3.50/3.76 | 3.81/4.40 | 3.08/4.42 | 3.13/3.28 | 4.42 / 5.88 |

Delays in ns, rise/fall for the 20 mV step, on each candidate's own extracted layout. The worst is over ff_hot, fs, ss_hot and tt at vcm 0.05, 0.6 and 1.15 V for the attempts, and over the eight corners of the sign-off for 5b26c89 and 57614e0.

The two-row floorplans (1a, 1b) made every row that holds a pair and the decision stage as high as the pair's fingers, so the gate and drain stubs of the small devices grew: the wiring of D1 rose from 5.5 to 8.6 fF, D2 from 6.2 to 11.2 fF and OUT from 6.7 to 11.3 fF, while FP1 fell only from 33.7 to 25.0 fF. The extra stage of 2a and 2b costs more than the lighter O1 saves, because the small inverter passes about 7 uA at its trip point. A narrower cross-coupled pair (3a, 3b) lets D cross earlier but leaves a smaller swing to drive XE1 and XE2, so O1 is no faster. The wider XE1 and XE4 of 4a and 4b give O1 more drive without static current, because the two never conduct together in a held state. In the sign-off of 4b through `segora size comparator` (XX1, XX2 at 0.7 of the diodes, XE1 and XE4 out of the ratio of XE2 and XE3) the offset sigma at ss, 1.08 V rose from 5.23 to 7.02 mV, offset_yield fell from 1 to exactly its limit of 0.95 and offset_yield_low_cm from 0.925 to 0.85. Commit 57614e0 keeps the cross-coupled pair and gives XE1 and XE4 twice the current of XE2 and XE3 at the same VDS, so that O1 balances at equal decision currents. Its sign-off gave an offset sigma of 6.12 mV, offset_yield 0.975 and offset_yield_low_cm 0.925, for delays 0.1 to 0.6 ns below those of 5b26c89.

No attempt comes near the 3 ns limit at ss_hot or at vcm 1.15 V. Without any wiring the layout of 5b26c89 still took 2.54 ns at ss_hot, vcm 0.6 V, and the load nodes alone need 1.2 to 1.4 ns to cross after a 20 mV step (2.2 to 2.6 ns after the large step), so neither the floorplan nor the back end can close the rows. Each stage of the back end integrates the current of the stage before, so halving one stage's capacitance or doubling its current bought 0.1 to 0.3 ns. The supply current of this commit reaches 143.2 uA of the 150 uA limit over the input range (row supply_current_large_input, ss_hot, in the run at vcm 0.25 V, OUT high), which leaves no room to raise the currents of the folding branches or of the decision stage. The delay rows and the large-step rows stay in signoff/pending with the figures of this commit.

The floorplan of this commit is that of 5b26c89 with the floors XF1 and XF2 moved to the middle of their row and XEL added to the top row: the folding nodes FP1 and FP2 touch four rows and FN1 and FN2 three, while every other node of the signal path lies in two neighbouring rows. The test tests/test_layout.py::test_comparator_signal_nodes_within_two_rows fails on it and is listed in signoff/pending.

## Sign-off of this commit

`signoff run signoff/comparator.toml` on the tree of this commit gave, on the extracted layout:

| row | limit | this commit | 6e118b8 |
|---|---|---|---|
| delay_rise | 3 ns | 3.51 ns (ss_hot, vcm 0.6 V) | 3.50 ns (ss_hot, vcm 0.6 V) |
| delay_fall | 3 ns | 3.74 ns (ss_hot, vcm 0.6 V) | 3.76 ns (ss_hot, vcm 0.6 V) |
| delay_rise_cm | 3 ns | 3.84 ns (ss_hot, vcm 1.15 V) | 3.81 ns (ss_hot, vcm 1.15 V) |
| delay_fall_cm | 3 ns | 4.29 ns (ss_hot, vcm 1.15 V) | 4.42 ns (ff_hot, vcm 1.15 V) |
| delay_rise_large | 3 ns | 4.98 ns (ss_hot, vcm 1.15 V) | 5.88 ns (tt, vcm 0.6 V) |
| delay_fall_large | 3 ns | 5.45 ns (ss_hot, vcm 1.15 V) | 5.86 ns (fs, vcm 0.6 V) |
| hysteresis, hysteresis_sweep | 2 to 10 mV | 2.58 to 7.98 mV | 2.58 to 8.02 mV |
| supply_current_high, supply_current_low | 150 uA | 135.2 uA (ff_hot, OUT high) | 141.6 uA (ff_hot, OUT high) |
| supply_current_large_input | 150 uA | 143.2 uA (ss_hot, vcm 0.25 V, OUT high) | no row |
| offset_yield | 0.95 | 0.975, sigma 5.72 mV | 0.975, sigma 6.12 mV |
| offset_yield_low_cm | 0.95 | 0.825 | 0.925 |

Every delay row that held at a corner in the sign-off of 6e118b8 holds there in this one; the nearest to the limit are delay_rise_sweep at ff_cold, vcm 0.8 V (2.96 ns) and delay_fall_sweep at ff_cold, vcm 0.4 V (2.95 ns). With the floors taking their current from the other load node and with XEL, the large steps are up to 1.77 ns shorter than in the sign-off of 6e118b8, and longer only for the falling step at vcm 1.15 V at ss (by 0.01 ns) and ss_cold (by 0.15 ns).

## Delay prediction

`segora report comparator` sets the predicted delay of both steps beside the sign-off's figure at tt and at the corner where the prediction is greatest, at vcm 0.6 V, and the equation and the terms of each stage are on doc/comparator/report.md. Each node's capacitance is the device part (cgg and cgd of the gm/ID tables, Miller by the swings, and the junctions of its drains and sources from the junction table that `segora junctions` builds) and the wiring that `segora size comparator` estimates from the layout plan before Magic draws it. The sizer writes that estimate into the wiring_ff section of blocks/comparator/sizing.yaml and records the greatest predicted delay of each edge and step in its delay budget.

The stages and their predicted times at tt, vcm 0.6 V, for commit 57614e0, beside the intervals between the node crossings of the sign-off run of 57614e0 at that condition:

| stage | predicted, rise | measured, rise | predicted, fall | measured, fall |
|---|---|---|---|---|
| folding nodes and load nodes (to Z) | 0.95 | 1.24 | 0.95 | 1.18 |
| decision node (Z to D) | 0.78 | 0.83 | 0.85 | 0.81 |
| E and O1 (D to O1) | 0.66 | 0.53 | 0.45 | 0.65 |
| output inverter (O1 to OUT) | 0.79 | 0.54 | 0.66 | 0.63 |
| in all | 3.18 | 3.14 | 2.91 | 3.27 |

Times in ns. Over the eight corners and the three common modes of the delay rows, the prediction lies between 0.60 (ff_hot, vcm 0.6 V, large step, falling) and 1.47 (ss_cold, vcm 1.15 V, large step, rising) times the figure of the sign-off of 57614e0. It reads low at ff_hot on the falling edge, where the slow input of the output inverter is not counted, and high at ss_cold, and the report compares neither condition. The sizer's delay budget takes the greatest prediction over all corners and common modes, so it carries the high side. The tables' cgd of a saturated device is about 1e-18 F/um, as if it held no overlap capacitance, while a device in triode shows 1e-15 F/um. That was not traced further, so the device part of a drain may lack its overlap. The folding node FN has no recovery term, because at vcm 0.05 V, where the pmos pair alone folds into it, the sign-off of 5b26c89 held FN1 and FN2 within 40 mV of their rest through the large step at tt.

## Parasitics

The table is written by `segora parasitics comparator` from the extracted netlist of the sign-off (`make report` runs it after `segora report comparator`, and `make check-pages` compares it with the table built from the sign-off of the CI run). The table below came from `signoff run signoff/comparator.toml` on the tree of this commit. The estimate of the sizer holds every coupling capacitor that Magic extracts, to the rails and to other nets, from the area, perimeter, sidewall and overlap figures of the extract section of the kit's Magic technology file, and the command fails when the estimate of Z1, Z2, D1 or D2 lies more than 30 % from the extraction.

<!-- table written by segora parasitics comparator; do not edit by hand -->
| net | wiring (fF) | devices (fF) | junctions (fF) | wiring / devices | estimate (fF) | estimate / wiring |
| --- | --- | --- | --- | --- | --- | --- |
| FP1 | 36.45 | 7.48 | 15.11 | 1.61 | 36.38 | 1.00 |
| FP2 | 25.25 | 7.48 | 15.11 | 1.12 | 25.18 | 1.00 |
| FN1 | 17.79 | 11.60 | 8.22 | 0.90 | 17.75 | 1.00 |
| FN2 | 19.59 | 11.60 | 8.22 | 0.99 | 19.55 | 1.00 |
| AD1 | 8.48 | 6.25 | 4.07 | 0.82 | 8.43 | 0.99 |
| AD2 | 8.70 | 6.25 | 4.07 | 0.84 | 8.65 | 0.99 |
| Z1 | 9.73 | 11.41 | 4.63 | 0.61 | 9.72 | 1.00 |
| Z2 | 10.73 | 11.41 | 4.63 | 0.67 | 10.71 | 1.00 |
| D1 | 5.66 | 10.82 | 2.30 | 0.43 | 5.67 | 1.00 |
| D2 | 6.11 | 8.98 | 2.30 | 0.54 | 6.11 | 1.00 |
| E | 4.52 | 4.44 | 1.17 | 0.81 | 4.52 | 1.00 |
| O1 | 3.49 | 6.52 | 2.08 | 0.41 | 3.48 | 1.00 |
| OB | 5.46 | 1.34 | - | 4.08 | 5.46 | 1.00 |
| OUT | 6.94 | 4.17 | 1.34 | 1.26 | 6.93 | 1.00 |

Wiring capacitance is summed from the capacitors of build/signoff/comparator/netlists/comparator.spice, each counted for both of its nets. Device capacitance is cgg and cgd of the gm/ID tables at tt for the devices of netlist/comparator.spice, and junction capacitance that of their drains and sources on the net from the junction table at the net's rest voltage, where the delay prediction knows the net. The estimate is the wiring that `segora size comparator` estimated from the layout plan, and the nets Z1, Z2, D1, D2 must lie within 30% of the extraction.
<!-- end of the table of segora parasitics comparator -->

## Earlier attempts on the landed back end

These attempts were made on the back end that commit 57614e0 replaced. Every figure below was measured on 2026-12-23 by `signoff run signoff/comparator.toml` (or by its `signoff sim` of the delay bench for the screening runs) on the extracted netlist that sign-off made of the candidate's own layout, in a scratch copy of the repository. Those candidates and their netlists were not committed, so only the figures below remain of them. The nodes OA, O1, O2 and O3 and the devices XO3, XO4, XO5, XCL, XS3 and XS4 named here are those of blocks/comparator/study/a0.spice.

### Where the time went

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

### Attempts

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
