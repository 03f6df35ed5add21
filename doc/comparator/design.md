# Comparator design

The comparator has three stages: a rail-to-rail folded input stage, a decision stage with cross-coupled positive feedback, and an output stage that ends in one inverter. Every device is an lvt or native device of the SKY130 kit, sized by `segora size comparator` from the knob table in segora/blocks/comparator.py into blocks/comparator/sizing.yaml. The template is blocks/comparator/comparator.spice.j2, and netlist/comparator.spice is its rendered copy.

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | common mode 0.05 to 1.15 V |
| IBIAS | input | 5 uA into the cell, from the supply |
| OUT | output | high when INP is above INN, 50 fF load |

## Input stage

Three pairs share the common-mode range: an lvt PMOS pair (XP1, XP2) at the low end, a native pair (XA1, XA2) at mid-rail and an lvt NMOS pair (XN1, XN2) at the top. Native cascodes (XAC1, XAC2) keep the native drains off the folding nodes at high common mode. The pair currents are folded into the low-impedance nodes FP1, FP2 (PMOS sources XPF, cascodes XPC) and FN1, FN2 (NMOS sinks XNF, cascodes XNC), and meet at the load nodes Z1 and Z2. The loads XL1 and XL2 are diodes. A sense pair (XS1, XS2) and the mirror XQ1, XQ2 hold the sum of the two load currents by moving the gate CM of XNF1 and XNF2, whatever pairs conduct.

## Floors and ceilings of the load nodes

A large input drives one load node towards cut-off and the other far up, and the next edge must first undo that swing. Each load node therefore has a floor and a ceiling, followers meant to be off while the input is small:

| devices | bias | action |
|---|---|---|
| XF1, XF2 (nfet, each between Z1 and Z2) | gate FK, from the replica XFR over XFL, meant to carry 0.1 IBIAS from XFB | pass current from the other load node into a load node that falls below the floor |
| XU1, XU2 (pfet, drain VSS) | gate UK, from the replica XUR over XUL, with XUB at 0.2 IBIAS and XUS at 0.1 IBIAS | take current from a load node that rises above the ceiling |

A large input takes current from one load node and gives it to the other, so the floor of the falling node draws its current from the rising one and adds nothing to the supply current. XF1 and XF2 are the same device between the same nodes, so both conduct when either node reaches the floor, and each has half the width of a floor that serves one node alone. Each drain and source on a load node then adds the junction of half a floor.

With the ceilings in place the two load currents keep more of their sum during a large input, so the common-mode loop winds up less. The stack of XFR over XFL leaves XFB too little headroom, so the replica carries 0.02 to 0.26 uA instead of 0.5 uA and the floor level follows VDD (review finding V6). XU1 and XU2 are drawn at the least width of the kit (0.42 um). They conduct at rest, 0.68 to 0.76 uA each at tt, and their threshold mismatch reaches the load nodes as input offset: at 2.75 um they raised the offset sigma at ss, 1.08 V, vcm 0.54 V from 5.66 to 8.33 mV on the schematic, and at 0.42 um it is 5.64 mV (doc/comparator/delay.md).

## Decision stage

XO1 and XO2 mirror the load currents at 2.85 times into the decision nodes D1 and D2. Each decision node has a pmos diode (XD1, XD2) and the drain of a cross-coupled pmos device (XX1, XX2) whose gate is at the other node. The cross-coupled devices are ALPHA = 0.8 times the width of the diodes. Below 1 the pair adds gain and does not latch. Once the two decision currents stand further apart than 1 to ALPHA, the diode of the losing side cuts off and its cross-coupled device carries the whole current, so the losing decision node rises to within 64 to 145 mV of VDD (review finding V2 of doc/design_review.rst) and must come back down on the next edge. A wider pair (ALPHA over 1 plus the node conductance over the diode gm) latches and adds hysteresis of 4 (ALPHA - 1 - gds/gm) / ((ALPHA + 1) gm/ID of the input), which `segora size comparator` predicts beside the steered current below.

## Output stage

XE2 copies a share of the current of the diode XD2 into the nmos diode XE3, and XE3 is mirrored by XE4 onto O1, against XE1, which copies the current of XD1. XE2 takes its source from XEL, a leg of the PB mirror sized to pass 12.5 uA at a VDS of 0.14 V. While OUT is held high, D2 carries the whole winning decision current, and XE2 copies its share into XE3. In ngspice operating points at tt, the netlist of commit 6e118b8, without XEL, drew 16.9 uA through XE2 at +20 mV about vcm 0.6 V and 21.7 uA with INP at 1.15 V and INN at 0.05 V; the netlist of this commit draws 11.0 and 12.7 uA there, and XEL then drops 0.11 and 0.14 V. At rest XEL takes some of the gate drive of XE2 (55 mV with no input at vcm 0.6 V, where XE2 carries 6.3 uA beside 10.8 uA in XD2), so XE2 is sized for 1.0 times the current of XD2 at its VGS instead of 0.8, while XE3 and XE4 keep their sizes for 0.8. XE1 and XE4 are sized for twice the currents of XE2 and XE3 at the same VDS, so O1 still balances when the two decision currents are equal. The two never conduct together in a held state, so the extra width drives O1 harder without static current. This made the delays 0.1 to 0.6 ns shorter on the extracted layout (doc/comparator/delay.md, Attempts). O1 is the single-ended output of this comparison, and the inverter XIP, XIN drives OUT. Behind the load nodes the rising edge passes D2, E, O1 and OUT, and the falling edge D1, O1 and OUT.

## Hysteresis

A current of 0.102 times IBIAS from XHS is steered by XH1 and XH2 into the load node that holds the present state. XH1 takes its gate from OUT and XH2 from OB, the output of the small inverter XHP, XHN on OUT. That inverter has the width ratio of XIP and XIN, so it switches as OUT passes the middle of the supply and the steering regenerates at once. With a smaller pmos device (0.44 against 0.48 um) OB switched only as OUT came near 0.45 V, and a slow ramp could hold OUT near 0.6 V, past the trip, for several microseconds. The hysteresis is twice that current over the input transconductance that reaches the load nodes. The sizer scales the current once so that the least and the greatest prediction over the eight corners and the common modes from 0.05 to 1.15 V lie evenly, by ratio, about the centre of the 2 to 10 mV window.

Both switch gates must swing fully at the trip point. With the gate of XH2 at O1, which moves over its range within about a millivolt of input, the current was shared between the two load nodes before the output changed, and the hysteresis at ss_cold, vcm 0.8 V fell to 1.67 mV on the extracted layout, below the 2 mV limit.

## Currents

| branch | current at the sizing condition (tt, 27 C, 1.2 V) |
|---|---|
| tails XTP, XTN, XTA | 19.5, 22.5, 15.65 uA |
| folding sources XPF1, XPF2 | 25.3 uA each |
| loads XL1, XL2 | 4.65 uA each |
| decision inputs XO1, XO2 | 13.25 uA each |
| output sources XE1, XE2 | 11.78 and 7.36 uA at balance, XE2 at the VGS of XD2 without the drop of XEL, XE3 and XE4 sized for 5.89 uA; XE1 off while OUT is high |
| output limit XEL | 12.5 uA at a VDS of 0.14 V, the current of XE2 and XE3 while OUT is held high |
| floor and ceiling replicas, hysteresis | 0.5, 1.0 and 0.51 uA |

`segora size comparator` refuses a sizing whose supply current at ff_hot, with IBIAS at 5.5 uA and the supply at 1.32 V, is over 150 uA. It counts the current at the lowest common mode, 0.05 V, where the PMOS tail runs saturated, with the input held at the 20 mV overdrive and at 1.1 V, the width of the common-mode range, which steers the whole load current to one side. The decision currents are counted at rest. The sizing in this commit predicts 147.6 uA there with the output high at either input, because XEL caps XE2 at both, and 135.0 uA with it low.

The sign-off corners hold the supply at 1.2 V and IBIAS at 5 uA. On the extracted layout of this commit the locked rows, at vcm 0.6 V and plus and minus 20 mV, give at most 135.2 uA (ff_hot, OUT high). The project row supply_current_large_input takes the settled current at plus and minus 100 and 300 mV about vcm 0.25, 0.45 and 0.6 V, and with one input at 0.05 V and the other at 1.15 V, in both orders. The greatest is 143.2 uA (ss_hot, in the run at vcm 0.25 V, OUT high), and with OUT low 130.5 uA (ss_hot, vcm 0.25 V). The current is highest at the low common modes, where XTP runs saturated instead of in triode as at vcm 0.6 V, and with OUT high, where XE2 and XE3 carry the current of XEL.

At 1.32 V and IBIAS 5.5 uA the schematic draws more than the budget predicts: with the input at plus and minus 20 mV at most 155.0 uA (ss_hot, vcm 0.25 V, OUT high) and 152.9 uA at ff_hot, vcm 0.6 V, and at the inputs of supply_current_large_input at most 161.0 uA (ss_hot, vcm 0.25 V, OUT high). These figures came from `signoff sim build/crossing/comparator.toml supply supply_large --schematic --corner tt,ss,ss_cold,ss_hot,ff_cold,ff_hot,sf,fs --at vdd=1.32 --at vcm=0.25,0.45,0.6`, where build/crossing/comparator.toml is signoff/comparator.toml with its two supply decks copied to build/crossing and the IBIAS source of each copy set to 5.5u. They are over 150 uA and stand in signoff/pending under segora:crossings:comparator, beside the binding supply rows, which they do not replace. The choice of this decision path among three others is recorded in doc/comparator/delay.md.

## Layout

The layout plan in blocks/comparator/sizing.yaml places each half of the decision stage next to its own load node, in the rows stage_p, stage_n_z2 and stage_n_z1, so that Z1, Z2, D1, D2, E, O1, OB and OUT each lie in two neighbouring rows. The folding nodes do not: FP1 and FP2 touch four rows (XAC, XN, XPC and XPF) and FN1 and FN2 three (XP, XNF and XNC). Floorplans that hold them in two rows as well were drawn and were slower, because the rows of the pairs then carry the small devices of the decision stage (doc/comparator/delay.md, Attempts). XHP stands before XIP in stage_p. With XHP between XIP and XE1 the layout writer put two via1 cuts of one net 0.02 um apart, which the sign-off's DRC failed (via.2). It did the same to Z2 with XF1 among the devices of Z1, so the floors XF2 and XF1 stand in the middle of their row, between XE3 and XE4, where both load nodes reach them. The writer has no test of that case yet.

`segora size comparator` places and routes the plan with the new widths, without Magic, and estimates the wiring capacitance of each net of the signal path from the shapes of the route and of the device cells. It uses the area, perimeter, sidewall and overlap capacitances of the extract section of the kit's Magic technology file, with the distance rules of Magic's extraction, and it counts the coupling to every other net. The estimate goes into the wiring_ff section of the sizing file, where the delay prediction reads it. On the layout of this commit it lies within 1 % of the extracted wiring of every signal net (doc/comparator/delay.md, Parasitics).
