Design review
=============

"Design review of the first plan" records thirteen findings on the plan of the first release and five (R14 to R18) on the built comparator, and "Cases from a second review of the plan" adds three cases. The redesign of the decision stage added two findings of its own (D1, D2), and a review of it six more (V1 to V6). This table follows each of them into the repository: the failing case, its severity, the fix that was made, and the test or run that covers it here. A finding whose part is not built yet is marked as not covered, and its part stands in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The PMOS pair at a common mode of 0.05 V, draining into NMOS diodes at 0.4 to 0.6 V, runs in deep triode and steers almost no current, so the delay rows at the common-mode extremes fail.
     - high
     - Every pair drains into a low-impedance cascode node of the folded stage (FN1/FN2 about 0.15 to 0.2 V above ground for the PMOS pair, FP1/FP2 about 0.25 V below the supply for the NMOS and native pairs). No pair drains into a diode.
     - The binding rows delay_rise_cm and delay_fall_cm (vcm 0.05 and 1.15 V, eight corners) in ``signoff run signoff/comparator.toml``, the common-mode sweep of tests/test_coverage.py, which requires a VDS of at least 0.1 V on every pair that carries the signal, and the sizer, ``segora size comparator``, which refuses a sizing where a conducting input device has less than 0.1 V of VDS at vcm 0.05 or 1.15 V at any corner, and records the least VDS in the budget of blocks/comparator/sizing.yaml.
   * - R2
     - At ss and -40 degrees Celsius an lvt NMOS and an lvt PMOS pair need 1.24 V of gate drive together, so neither conducts at mid-rail.
     - high
     - A native nfet_03v3_nvt pair covers mid-rail between the lvt PMOS pair (bottom) and the lvt NMOS pair (top).
     - tests/test_coverage.py sweeps vcm from 0.05 to 1.15 V at ss_cold and ff_hot, at 1.08 and 1.2 V, and doc/comparator/coverage.md gives the result. The sizer writes the VGS budget of each pair at ss_cold and ff_hot, at 1.08 and 1.2 V, into blocks/comparator/sizing.yaml and fails when the pairs leave a gap in the common-mode range (tests/test_sizing.py, a case just inside and one just past the budget). The four conditions fail at present (listed misses in signoff/pending): from a common mode of 0.65 to 0.80 V upward the native pair still carries 10% or more of the signal while its drain sits within 0.1 V of its source. The redesign of the decision stage left the input stage as it was, so these four misses stand with the same figures in `segora coverage comparator` of that design. The stretch rows delay_rise_sweep and delay_fall_sweep print the hand-over in every sign-off run.
   * - R3
     - gm/ID tables of the native device at L of 1, 2 and 4 um fail, because its model covers 0.5 to 0.9 um only.
     - high
     - Native lengths are held to 0.5 to 0.9 um, and the tables are built for each finger width inside one model bin.
     - The table build that ``make`` runs in every CI run sweeps the native device at 0.5 to 0.9 um only. tests/test_gmid.py shows that the lookup refuses a native device at L = 1 um, and a length between 0.5 and 0.6 um, where the two model bins do not join. The layout writer refuses a native length outside 0.5 to 0.9 um (tests/test_layout.py).
   * - R4
     - The hysteresis formula of the plan ignores the conductance at the decision nodes, so the prediction misses and the latch fault was put at tens of mV where 138 mV was simulated.
     - high
     - The hysteresis of this design is set by a current steered into the load nodes by the output, so the sweep of plus and minus 150 mV keeps both trip points of a strongly over-sized feedback inside it. This design has no alpha to set. Instead, ``segora size comparator`` sets the hysteresis current with the node conductances counted: the least and the greatest predicted hysteresis over the eight corners and the common modes from 0.05 to 1.15 V lie evenly, by ratio, about the centre of the 2 to 10 mV window.
     - The hyst bench sweeps plus and minus 150 mV. The project's row hysteresis_sweep holds the hysteresis to 2 to 10 mV at vcm 0.05, 0.2, 0.4, 0.8, 1.0 and 1.15 V at every corner. tests/test_sizing.py tests the centring by hand and the sizer's hysteresis budget just inside and just past each limit. The hysteresis prediction, 2 I_H / gm_eff with the share of the signal current that the folding and load nodes take counted, is set beside the simulated figure in doc/comparator/report.md, and tests/test_sizing.py compares it with a worked case whose arithmetic is written in the test. The delay prediction (slewing of the load nodes, then the output stages) is also in the report, and misses by more than a factor of 1.5 (listed under segora:report:comparator). The latch_oversized fault is not covered yet (segora:fault:latch_oversized).
   * - R5
     - offset_agreement divides by the DC offset, so a sample near zero offset cannot agree within 20%, and a zero offset divides by zero.
     - high
     - Trip points are found again by a fine search with a slow last approach and a hold of 1 us, to 0.375 uV; the ramps run at 1 uV/us, led in slowly from just short of the trip, with a bounded time step and an interpolated crossing; an offset within the fine step of zero voids the run. The ramps of 1 mV/us before lagged unequally (rising 48 to 65 uV, falling 22 to 29 uV, sign-off of commit 4e13e49 at ss, 1.08 V), so the two offsets of a sample differed by up to 21 uV and the worst agreement was 18.48%. In the sign-off of the tree of commit 79f2b1c they differed by -0.66 to +0.02 uV, and the worst agreement was 0.55% (doc/comparator/offset.md).
     - tests/test_benches.py: a sample with an offset under 50 uV, a zero offset that must fail, and the bench on the schematic at tt with a made-up offset of 0.05 and 2 mV, whose two methods must agree within 1 uV in each run and whose two runs must differ by 1.95 mV within 1 uV. The offset_agreement row in every sign-off run.
   * - R6
     - The CI budget counted too few mismatch runs.
     - medium
     - Runs are counted from the limits files and the project's own rows. The plan's bound of 10 s for one bench run on one core is a target that nothing holds, because the project sets its budgets by counts of runs and never by seconds. The report takes every figure from the sign-off and runs no simulation of its own, which took 88 runs out of each CI run.
     - The README records the time of one run of each bench on the committed sizing and the CI time of the landing on two cores, each with the commit it was measured on (README, Run times).
   * - R7
     - ``[[rebuilt]]`` compared a generated file with itself.
     - medium
     - ``segora render`` writes into build/ only, and ``make views`` copies the netlist into netlist/. ``[[rebuilt]]`` in signoff/comparator.toml compares the two.
     - tests/test_render.py shows that rendering never writes outside build/ and that a sizing change changes the rendered netlist, so a stale committed copy differs from it. The planted fault that shows the rebuilt check failing is not built yet (segora:fault:rebuilt_stale).
   * - R8
     - Unquoted commas in port descriptions were read as extra keys.
     - medium
     - Quoted in the locked specifications.
     - tests/test_spec.py reads both locked specifications and refuses a port with an extra key.
   * - R9
     - The standard_threshold fault moves the rectifier output by 2 to 11% only.
     - high
     - A 3% check against the committed clean value.
     - Not covered yet: the rectifier is not built (rectifier:spec, segora:fault:standard_threshold).
   * - R10
     - The rectifier output prediction left out the native threshold.
     - medium
     - The prediction subtracts it.
     - Not covered yet (segora:report:rectifier).
   * - R11
     - The report read report.json before sign-off had run.
     - low
     - The report runs after sign-off and stops when report.json or a figure is missing. The datasheet is not built yet.
     - ``segora report comparator`` runs after ``signoff run`` in CI (``make report``), and tests/test_report.py shows that it fails on a missing or garbled report.json and on a figure that it cannot find.
   * - R12
     - Inside one mismatch sample, reset without setseed drew a new sample.
     - medium
     - The runner (segora/ngspice.py) writes every point of a sample with setseed ahead of its reset.
     - tests/test_mismatch.py runs one mismatch sample at two points through the runner and finds the same device current at both, and finds two different currents when the setseed lines are left out. The sign-off benches never reset the seed, because signoff draws each sample.
   * - R13
     - The current budget left out the reference branches, IBIAS at 5.5 uA and shoot-through of the first inverter.
     - low
     - The output stage reaches both rails, and the supply rows are held at every corner.
     - The supply rows at ff_hot in every sign-off run, and the current budget that the sizer holds at ff_hot with IBIAS at 5.5 uA and the supply at 1.32 V, with the reference branches and the shoot-through of the first inverter counted (tests/test_sizing.py, a case just inside and one just past 150 uA). The crossing run at IBIAS 5.5 uA and 1.32 V is not made yet (segora:crossings:comparator).

Findings on the built comparator
--------------------------------

R14 to R16 are answered by the decision stage of doc/comparator/design.md, whose study is in doc/comparator/delay.md. R17 has its row but not yet its fault, and R18 is fixed in the README. The table says where each one stands in this repository.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - id
     - failing case
     - where it stands
   * - R14
     - The delay depends on how far the input was before the edge: after a step from -100 mV to +20 mV the diode loads at Z1 and Z2 cut off and the common-mode loop of the load currents winds up, 7.87 to 8.08 ns at tt and ss_hot before any wiring, in the review's runs of the committed schematic.
     - The rows delay_rise_large and delay_fall_large in signoff/comparator.toml hold the large step to 3 ns at every corner and at vcm 0.05, 0.6 and 1.15 V, from the same run of the delay bench. Floors and ceilings of the load nodes shorten the large step, which on the extracted layout of this commit is still over the limit, so both rows stand in signoff/pending with their figures.
   * - R15
     - No cross-coupled positive-feedback gain stage, which the specification names, so the latch_oversized fault cannot be planted as worded.
     - The decision stage (XD1, XD2 with the cross-coupled XX1, XX2) is in the signal path. The hysteresis prediction adds the latch term, which is zero at the committed width ratio of 0.8, with a worked case in tests/test_sizing.py. The fault itself is not planted yet (segora:fault:latch_oversized in signoff/pending).
   * - R16
     - Four stages of 0.45 to 0.6 ns each follow the decision, so a floorplan alone cannot close the delay rows.
     - Two stages follow the decision nodes for the falling edge (O1, OUT) and three for the rising edge (E, O1, OUT). The four binding delay rows are still missed after extraction and stand in signoff/pending with the figures of this commit. The floorplan is the next issue.
   * - R17
     - A half-width device of the lvt PMOS pair passes every binding offset row.
     - The project's row offset_yield_low_cm (ss, 1.08 V, vcm 0.05 V, 40 samples) is written, and the committed design itself misses it, so it stands in signoff/pending with its figure. The half-width fault of the PMOS pair is not planted yet (segora:fault:half_width_input).
   * - R18
     - The README's run times were measured on an earlier sizing.
     - The README's run-time table was measured again on the gm/ID sizing.
   * - D1
     - Found in this redesign: with the gate of the hysteresis switch XH2 at O1, a node that moves through its range within about a millivolt of input, the steered current was shared before the trip, and the hysteresis at ss_cold fell under 2 mV after extraction.
     - XH2 takes its gate from OB, the complement of OUT from an inverter with the ratio of the output inverter. The rows hysteresis and hysteresis_sweep hold it at every corner.
   * - D2
     - Found in this redesign: ceiling devices of the load nodes that conduct at rest add their mismatch to the input offset (sigma 8.33 against 5.66 mV on the schematic at ss, 1.08 V).
     - XU1 and XU2 are drawn at 0.42 um (sigma 5.63 mV). The offset runs of the study are in doc/comparator/delay.md. offset_yield and offset_sigma hold it after extraction.
   * - D3
     - Settled supply current over 150 uA beyond 20 mV of input (184.5 uA at tt): floors drew from VDD, and XE2 copied the whole winning current.
     - Floors between the load nodes, and XEL; supply_current_large_input holds: 143.2 uA at most.

Review of the decision stage
----------------------------

One reviewer who had no part in the redesign read the specification, the plan and doc/comparator/design.md, and backed the findings below with 13 ngspice runs of the committed schematic or edited copies of it, without wiring, outside the repository. The figures are the reviewer's. None of these findings is mended in the circuit of this commit.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 45

   * - id
     - failing case
     - severity
     - where it stands
   * - V1
     - The large-step rows fail on the bare schematic: 4.10/4.07 ns (rise/fall) at tt, vcm 0.6 V, and 3.84/3.85 ns at ss, 85 C. At vcm 0.6 to 0.8 V the nmos and native pairs steer 30 to 38 uA into one folding node, which XPF feeds with 26 to 27 uA, so FP2 collapses to 0.598 V at the -100 mV hold. XPF1 and XPF2 at 36 um gave 3.02/3.02 ns; the cross-coupled pair and the floors are not the lever.
     - high
     - Not covered yet. The rows delay_rise_large and delay_fall_large stand in signoff/pending; the current of the folding sources against the tails that fold into them is for the delay issue that follows, within the supply rows.
   * - V2
     - The hand delay model of the decision path is off by about two: 1.103/0.928 ns predicted against 2.174/2.186 ns on the bare schematic at tt. The losing decision diode cuts off (XD1 carries 0 to 0.28 uA while XX1 carries the whole current), so the losing decision node rises to within 64 to 145 mV of VDD, and the Z term leaves out the swing of the folding nodes.
     - medium
     - Not covered yet. The report's delay ratios (0.27 to 0.32 after extraction) stand in the row segora:report:comparator; the delay prediction is rebuilt in the next issue. doc/comparator/design.md no longer says that the decision nodes recover at once.
   * - V3
     - The pmos folding cascodes XPC1 and XPC2 run near triode: gm/gds of 0.5 to 0.8 at 1.08 V and 1.3 to 2.1 at 1.2 V at vcm 0.6 V, because Z sits at the VGS of the load diode, 0.60 to 0.79 V, so the folding nodes follow the load nodes.
     - medium
     - Not covered yet, and no budget of the sizer holds the cascode's VSD.
   * - V4
     - The offset prediction leaves out the decision path, whose mismatch referred to the input is 4.32 mV sigma at ss, 1.08 V, vcm 0.54 V (XO1/XO2 alone 3.23 mV), against 4.56 mV for all that the model counts.
     - medium
     - Not covered yet. offset_yield holds 40 of 40 samples after extraction, with a sigma of 5.23 mV, and offset_sigma (5 mV, stretch) is missed.
   * - V5
     - At 1.32 V and IBIAS 5.5 uA the supply current is 157 to 161 uA at ff, ss and tt, 85 C, where the sizer predicts 149.8 uA: the XL to XO mirror of mixed lengths runs at 3.37 instead of 2.85, and the ceilings carry 0.68 to 0.76 uA each at rest.
     - low
     - Listed under segora:crossings:comparator in signoff/pending, with the figures of a run on the schematic. At 1.2 V and 5 uA the locked supply rows and supply_current_large_input hold (Comparator design, Currents).
   * - V6
     - The floor replica cannot carry its 0.5 uA (0.019 to 0.255 uA, with FK 4 to 75 mV below VDD), so the floor level follows VDD, and the ceilings conduct at rest at every corner, not at ss alone.
     - low
     - Not covered yet. doc/comparator/design.md now says so.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - case
     - failing case
     - resolution here
     - covered by
   * - 1
     - A hysteresis set by the ratio of a cross-coupled to a diode-connected pair near 1.1 rests on a small difference of two matched currents, so a mismatch of a few percent between them removes it in a large share of parts, and no row looked at the hysteresis of a mismatch sample.
     - Held for the plan. The hysteresis is now made by a current of about 0.5 uA (0.102 times IBIAS) that the output state steers into one of the two load nodes. It equals twice that current over the input transconductance and does not rest on the matching of a latch. The offset bench prints hyst_mv for every mismatch sample.
     - The project's row hysteresis_mismatch in signoff/comparator.toml holds offset.hyst_mv between 2 and 10 mV on every one of the 40 samples at ss, 1.08 V, vcm 0.54 V. The row hysteresis_sweep holds the nominal hysteresis in the same window across the common-mode range.
   * - 2
     - At high common mode the native pair, in deep triode, joins the two folding nodes through its common source and shunts the signal of the lvt NMOS pair.
     - Held for the plan, as simulated at ff_hot, 1.2 V, vcm 1.15 V: with the first sizing the gain to the load nodes was 0.48 without isolation and 1.59 with it, and the falling delay 10.0 ns against 3.1 ns. Native cascodes (XAC1, XAC2) now sit between the native drains and the folding nodes. With the present sizing a copy without them keeps a gain of 0.51 against 2.41, and its rising and falling delays on the schematic are 5.59 and 17.76 ns against 2.63 and 3.01 ns (doc/comparator/coverage.md, from ``segora coverage comparator``). The common-mode sweep also checks the differential gain that reaches the load nodes.
     - tests/test_coverage.py: the comparison with a copy that has no cascodes (at least twice the gain), and the gain floor of the sweep, which holds at all four conditions.
   * - 3
     - The start-up bench of the rectifier scores a power-good that rises with VOUT before VOUT is ready, and gives no threshold for ready.
     - Not built yet. The start-up bench, when written, must state the rising and falling power-good thresholds of VOUT, score a sample only if PG stays low until VOUT reaches the rising threshold and then goes high within 5 us and stays high, and add a run with VOUT falling. This rule is written in doc/rectifier/design.md, and the case is listed in signoff/pending.
     - Not covered yet. Listed under rectifier:spec in signoff/pending.
