# Comparator offset: the trip search against the slow ramp

The row offset_agreement holds, on each of the 40 mismatch samples at ss, 1.08 V and vcm 0.54 V, the difference of the slow-ramp offset (vos_tran_mv) and the DC offset (vos_mv) to 20% of the DC offset. Both come from one run of the offset bench (blocks/comparator/benches/offset.sp.j2) on each sample. The DC offset is the mean of the two trip points found by holding the input at a value and seeing whether OUT flips; the ramp offset is the mean of the inputs at which OUT crosses vdd/2 on a slow ramp through each trip. This page records how far apart the two methods were on the same circuit, why, and what the bench does now.

## Before

In the sign-off of commit 4e13e49 (`signoff run signoff/comparator.toml`, the layout and sizing of 0787e34, extracted), the ramp offset lay above the DC offset on every sample:

| samples | vos_tran_mv - vos_mv (uV) | rising ramp lag (uV) | falling ramp lag (uV) | worst agreement |
|---|---|---|---|---|
| 40 at ss, 1.08 V, vcm 0.54 V | +11.86 to +20.79, mean +15.51 | 47.8 to 65.2 | 22.3 to 28.9 | 18.48%, sample 22 (vos_mv -0.0908 mV) |
| 40 at tt, vcm 0.6 V | +11.80 to +20.03, mean +15.82 | 40.6 to 56.2 | 14.1 to 20.9 | 9.66%, sample 4 (vos_mv -0.1519 mV) |

The ramps ran at 1 mV/us, and the rising one lagged its trip about twice as far as the falling one, so half the difference of the lags stayed in the ramp offset. With an offset sigma of 4.7 mV, a sample within 85 uV of zero (about 40% of draws of 40 samples) fails the row on that bias alone.

## What sets each method's error

These runs were made on the extracted netlist, model includes and seed of sample 22 at ss (and of sample 6 at tt where named) from the run folders of that sign-off, with decks written for this study: a path of the input as in the bench, then either a hold (a bisection over the held value, judged by OUT at the end of the hold) or a ramp. The study decks were not committed; the figures below are all that remain of them. Default ngspice tolerances, trapezoidal integration.

Holding the input, the rising trip moves in as the hold grows, because just past the trip the flip is slow (the state creeps for microseconds before OUT moves): 1.9780 mV with a hold of 200 ns, 1.9722 mV with 1 us, 1.97143 mV with 3 us. The falling trip (-2.1597 mV) did not move with the hold, but it moved with the speed of the last approach to the held value: with the last 1 mV in 100 ns the cell flips short of its trip, at -2.1592 mV; in 2 us, -2.1618 mV; in 10 or 30 us, -2.16215 mV (hold 3 us, 2 us pause before the approach). A longer pause before the approach (20 us) and a tighter tolerance (reltol 1e-5) changed neither trip by more than 0.5 uV.

A ramp crosses later than the trip. The crossings, with the lag from the trips above (1.97143 and -2.16215 mV), time step at most 2 ns:

| ramp rate | rising crossing (mV) | lag (uV) | falling crossing (mV) | lag (uV) |
|---|---|---|---|---|
| 1 mV/us | 2.0351 | 63.7 | -2.1834 | 21.2 |
| 100 uV/us | 1.9872 | 15.8 | -2.1686 | 6.4 |
| 10 uV/us | 1.9753 | 3.8 | -2.1675 | 5.4 |
| 3 uV/us | 1.9732 | 1.8 | -2.1651 | 2.9 |
| 1 uV/us | 1.9723 | 0.9 | -2.1637 | 1.6 |
| 0.3 uV/us | 1.9718 | 0.4 | -2.1630 | 0.8 |

The rising lag falls as about the 0.6th power of the rate, as a flip through a saddle-node bottleneck does; the falling lag falls more slowly below 100 uV/us. No ramp that fits in one run brings both lags under 0.5 uV.

At tt the rising bottleneck is slower, and the figures also depend on the time-step bound. On sample 6 at tt, holding for 10 us put the rising trip at 0.2129 mV with steps of at most 10 ns, 0.2123 mV with 5 ns and 0.2121 mV with 2 ns; a hold of 5 us at 5 ns gave 0.2126 mV. A ramp of 1 uV/us crossed at 0.2154 mV with 5 ns steps and 0.2136 mV with 2 ns. Gear integration made the hold and ramp figures independent of the bound between 2 and 25 ns on the rising side, but put the rising trip 4 uV further out, moved the falling trip by 3.5 to 4 uV between bounds of 25 and 5 ns, and let the step to the start of the ramp flip the cell early on the falling side; the bench stays with the trapezoidal rule.

## Attempts

Each attempt is a version of the offset bench, run on all 80 samples of the sign-off of 4e13e49 (the bench spliced into each sample's run deck in place of the old one, the extracted netlist and seed unchanged). The search is the bisection of hyst.sp.j2 (hold 200 ns, approach 1 mV in 100 ns); the fine search bisects a window around the search's trip again, with a slower last approach and a longer hold. The time is the mean of one run with 4 to 8 runs at once on the 8 cores of this machine, which is slower than a run alone; the time of the bench before is the README's, two runs at a time.

| attempt | search stops at | fine search: window, step, last approach, hold, time-step bound | ramp: rate, window about the fine trip, time-step bound | bias at ss (uV) | bias at tt (uV) | time a run |
|---|---|---|---|---|---|---|
| before | 1 uV | none | 1 mV/us, -0.5 to +0.5 mV, 2 ns | +11.86 to +20.79 | +11.80 to +20.03 | 6.3 to 7.1 s |
| 1 | 1 uV | +-8 uV, 0.25 uV, 50 uV in 1 us, 2 us, 10 ns | 1 uV/us, -8 to +8 uV after a 1 us pause, 5 ns | -0.71 to +0.17 | -1.20 to -0.46 | 17 s |
| 2 | 1 uV | as 1, hold 5 us, 5 ns | as 1 | -0.75 to +0.40 | -0.55 to +0.81 | 23 s |
| 3 | 1 uV | as 2 | 0.5 uV/us, -6 to +6 uV after a 1 us pause, 5 ns | -0.61 to +3.29 | -0.10 to +0.74 | 25 s |
| 4 | 1 uV | as 2 | 1 uV/us, -8 to +8 uV, led in at 50 uV/us, 2 ns | -0.68 to +0.40 | -0.54 to +0.37 | 27 s |
| 5 | 1 uV | as 2 | as 4, 5 ns | -0.77 to +0.40 | -0.52 to +0.79 | 22 s |
| 6 | 15.6 uV | +-16 uV, 0.5 uV, 20 uV in 400 ns, 1.5 us, 10 ns | 2 uV/us, -6 to +8 uV, led in at 50 uV/us, 5 ns | -0.97 to +0.57 | -1.81 to -0.23 | 10.9 s |
| 7 | 15.6 uV | +-16 uV, 0.25 uV, 20 uV in 400 ns, 1 us, 10 ns | 1 uV/us, -4 to +6 uV, led in at 50 uV/us, 5 ns | -0.64 to +0.12 | -1.90 to +0.32 | 10.0 s |
| 8 | 15.6 uV | as 6 | 1 uV/us, -6 to +6 uV, led in at 50 uV/us, 5 ns | -0.71 to +0.33 | -1.87 to -0.33 | 10.3 s |
| 9 | 31 uV | +-24 uV, 0.375 uV, 20 uV in 400 ns, 1 us, 10 ns | 1 uV/us, -4 to +4 uV, led in at 50 uV/us, 5 ns | -0.66 to +0.02 | -1.96 to +0.36 | 8.7 s |

In attempt 3 one sample at ss lay 3.29 uV off: the pause at 6 uV short of the trip, reached by an approach at 10 mV/us, flipped the cell at the ramp's start. From attempt 4 on, the input is led from 20 or 50 uV short of the trip to the ramp's start at the slow rate of the fine search's last approach, and the bench reports an error when OUT crosses before the ramp begins.

The plan holds every bench run under 10 s on one core, load included, so that the sign-off of all its runs fits the CI budget. Attempts 1 to 5 took two to three times that; their longer holds and slower time steps are what the rising trip at tt needs. Attempt 7 alone on a core took 10.0 s on sample 22 at ss and 11.3 s on sample 6 at tt. About two fifths of the Newton iterations of a run go to the operating points that start each of its 37 transients: from the deck's zero start, plain Newton iterations never converged there, and gmin stepping took about 450 iterations each. The bench now skips the plain iterations (ngspice's noopiter), which gave the same figures on sample 6 in 9.2 s, and attempt 9 takes two tests fewer in the search and a shorter ramp. Attempt 9 is the bench now. Two at a time on two otherwise idle cores, its runs took 7.5 s (sample 22 at ss), 8.0 s (sample 30 at ss), 8.5 s (samples 11 and 33 at tt), 8.9 s (sample 6 at tt) and 9.7 s (sample 20 at tt).

A bug in the search came to light on the way: `let flipped = ... > 0` in a control block is a redirection to a file named 0, not a comparison, so a flip was counted only when OUT had gone 0.5 V past vdd/2. At 0.9 V that is never. The search and the fine search now use `gt`, and a test runs the hysteresis bench at 0.9 V.

## After

`signoff run signoff/comparator.toml` on the tree of commit 79f2b1c (this bench; the sizing and layout unchanged), 2026-12-24:

| samples | vos_tran_mv - vos_mv (uV) | rising ramp lag (uV) | falling ramp lag (uV) | worst agreement |
|---|---|---|---|---|
| 40 at ss, 1.08 V, vcm 0.54 V | -0.657 to +0.018, mean -0.424 | 0.23 to 0.65 | 0.41 to 1.72 | 0.55%, sample 22 (vos_mv -0.0953 mV) |
| 40 at tt, vcm 0.6 V | -1.961 to +0.357, mean -1.197 | -2.81 to +2.02 | 0.85 to 1.40 | 0.59%, sample 4 (vos_mv -0.1564 mV) |

The lags are measured from the fine search's trips. offset_agreement passed at 0.55% (limit 20%), where it had passed at 18.48%. No other row moved by more than 9 uV: the hysteresis of the mismatch samples by up to 8.7 uV (the bench's trips are now the fine search's), offset_paper by 3.0 uV, and two hysteresis_sweep figures and hysteresis_cm by 1 uV (the search's flip test, now `gt`). The four delay rows stay open as before.

A sample fails the row on the bench's bias alone only if its offset lies within about 3.3 uV of zero (0.66 uV is 20% of it); with the offset sigma of 4.7 mV at ss, a draw of 40 samples holds such a sample about 2% of the time. The 40 samples and their seeds are those of the locked rows, and none lies that close: the nearest is sample 22, at -95.3 uV.

tests/test_benches.py runs the bench twice on the committed schematic at tt, without mismatch, with a made-up offset of 0.05 mV and of 2 mV in series with INP in the test's own wrapper. In the same runs made outside pytest with this bench, the two methods agreed to 0.16 uV (0.05 mV) and 0.25 uV (2 mV), and the offsets of the two runs differed by 1.95013 mV (DC) and 1.95022 mV (ramp), in the sense of the source. The bench before gave 5.96 and 5.95 uV between the methods, so the test fails on it.

## Approach

The decision stage that replaced the landed back end (doc/comparator/design.md) lags the input by a few nanoseconds near its trip, where the currents it compares are nearly equal. In the sign-off of this tree before the change below, sample 21 at tt, vcm 0.6 V, voided its run: OUT crossed 23 ns after the approach ended, with the input still 20 uV short of the trip that the fine search had found, before the slow ramp began. The fine search's tests follow the same path to that point, so its trip had been set by the approach of 1 mV in 100 ns as well. The same deck with only the ramp's approach slowed to 400 ns did not flip within 4 uV past that trip.

The fine tests and the ramps now approach in 400 ns and stop 40 uV short, then go on at the same 0.05 uV/ns as before; the coarse search of the hyst bench keeps its 100 ns. `signoff sim signoff/comparator.toml offset --corner tt --samples 40 --at vcm=0.6` on the extracted layout then gave a value for all 40 samples at tt, vcm 0.6 V, at 1.2 and at 1.08 V, with the two methods within 1.89% of each other (offset_agreement). A fine test is 700 ns longer than before.

## What is left

At ss the two methods now agree to within a fraction of a microvolt on every sample, and the row judges the circuit while no sample lies within a few microvolts of zero. At tt the fine search's hold of 1 us leaves the rising trip up to about 3 uV outside, and the two offsets differ by up to about 2 uV; no row compares them there, and the holds that would close it (5 us or more, with steps of 5 ns or less) do not fit in the 10 s of one run.
