# Run record

The README keeps the latest two-core CI time and the latest bench run times. This page keeps the runs behind the other figures that the README once gave, and the earlier times, each with the run that made it.

## Set-up

The set-up in .venv was first run on 2026-12-24 on a fresh clone of commit 7da65f7, with `PATH=/usr/local/bin:/usr/bin:/bin`, which leaves Debian's Python 3.13.5 alone on PATH, and an empty HOME, pinned to two cores (`taskset -c 0,1`). `make` passed in 281 s, 24 s of them making the environment and installing into it, and `make test` passed in 247 s (515 passed, and 4 xfailed, which are the listed misses of signoff/pending). On the same clone `make install PYTHON=python3.11` made the environment again from Debian's Python 3.11.2 in 23 s, and a second call did nothing. That clone took the newest releases (NumPy 2.5.5, SciPy 1.18.1, matplotlib 3.11.2, pytest 9.2.0), because nothing but klayout was pinned then.

Since commit 73f4a79, `make` installs from constraints.txt. The pins there were made by `make lock` with Python 3.11.7, the oldest interpreter that pyproject.toml admits. Python 3.11 takes NumPy 2.4.6, SciPy 1.17.1 and contourpy 1.3.3, where 3.13 alone would take NumPy 2.5.5, SciPy 1.18.1 and contourpy 1.4.0, which pip does not offer for 3.11. In the working tree of 73f4a79 the environment went from NumPy 2.5.5 and SciPy 1.18.1 to the pins, `make test` built the tables again and passed (521 passed, 4 xfailed), and a `signoff run signoff/comparator.toml` on 8 cores followed by `segora report comparator --check` changed no figure of doc/comparator/report.md.

## Device tables

The native device nfet_03v3_nvt is modelled only from 0.5 to 0.9 um, and its two length bins meet at 0.6 um without joining. At W of 5 um and VDS 0.6 V the drain current falls from L of 0.599 to 0.6 um by 1.4% at VGS 0 V and by 0.6% at 0.3 V at tt, and by 0.5 to 0.7% at 0.3 V at ss, ff, sf and fs, in operating-point runs of 2026-12-23 with the kit's combined models. This is why the lookup interpolates no length between 0.5 and 0.6 um.

In the table build of 2026-12-23 (`make tables`), the largest difference between a table point and its separate operating-point run was 1.2%, in gm of the native device at sf and 85 degrees Celsius against a gm taken from 5 mV steps of its terminal current, which the source resistance of the device lowers. The build fails above 2%.

## Mismatch coefficients

The build of 2026-12-23 (`make tables`, which runs `segora mismatch`) gave:

| device | AVT (mV um) | Abeta (% um) | pair | offset sigma, simulated | predicted |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 8.43 | 0.20 | 4 / 0.5 um, 40 uA | 6.24 mV | 5.96 mV |
| pfet_01v8_lvt | 15.42 | 1.34 | 4 / 0.5 um, 20 uA | 9.63 mV | 11.01 mV |
| nfet_03v3_nvt | 15.63 | 0.51 | 2.5 / 0.6 um, 50 uA | 10.88 mV | 12.79 mV |

## Table run against one process a point

`segora benchmark` was run on 2026-12-23 on the working tree of the commit that added its tests, pinned to one core (`taskset -c 2 segora benchmark`) while a table build ran on five others. The table run of nfet_01v8_lvt at tt and 27 degrees Celsius computed 254,916 device operating points (36 instances at 7,081 bias points) in 14.9 s of CPU, 58 us a point. One process for each point of a 16-point grid took 129.7 s, 8.1 s a point, a ratio of about 139,000 a point. The same 16 points in one process took 7.2 s, most of it the model load.

## Bench run times

The delay, supply and hysteresis benches were timed on 2026-12-23 on the gm/ID sizing. The decks that a `signoff run signoff/comparator.toml` left in build/signoff/comparator/spec, the same byte for byte as those of the CI run of commit 7b2eb0d, were run again, two at a time on two cores (`taskset -c 2` and `taskset -c 3`), twice each, while a CI run used two other cores.

The offset bench was timed again on 2026-12-24, after commit 79f2b1c gave it a fine search and slower ramps (Comparator offset: the trip search against the slow ramp). It was run in the decks of samples 22 and 30 at ss and 6, 11, 20 and 33 at tt (the extracted netlist, models and seed of each sample's sign-off run folder), two at a time on two otherwise idle cores. Before that commit one offset run took 6.3 to 7.1 s.

All four benches were timed again on 2026-12-24 on the decision stage of commit 6929715, in the decks that `signoff run signoff/comparator.toml` on its tree left in build/signoff/comparator/spec (the delay bench now with the large steps), two at a time on two cores (`taskset -c 4` and `taskset -c 5`) while a CI run used cores 0 and 1: supply 0.54 to 0.64 s, delay 2.72 to 2.83 s, hyst 4.93 to 5.26 s at tt and ss_hot, vcm 0.6 V; offset 8.52 and 8.96 s (samples 1 and 2 at ss, 1.08 V, vcm 0.54 V), 8.73 and 9.57 s (the same samples at vcm 0.05 V) and 10.16 and 11.22 s (samples 21 and 20 at tt). Single runs of the same offset decks on one core, one at a time, took 9.5 to 13.9 s, so the times moved by a third between sittings. The offset bench of commit 6929715 approaches each fine test and ramp in 400 ns instead of 100 ns, but that is not what made it slower: the bench before that change took 14.0 s in the deck of sample 20 at tt, and the new one 13.9 s, one after the other on one core. The decision stage makes each run take 27081 Newton iterations at about 0.47 ms each in that deck, so the offset runs at tt exceed the plan's 10 s for one run.

The supply_large bench was timed on 2026-12-25 on commit 0e72302, in the decks at tt and ff_hot, vcm 0.25 V, that `signoff sim signoff/comparator.toml supply_large` left on the extracted layout (the same as the decks of a sign-off run but for comments and indentation), two at a time on two cores (`taskset -c 6` and `taskset -c 7`), twice each, while a CI run used cores 0 and 1: 1.08 and 1.21 s at tt, 0.90 and 0.92 s at ff_hot.

The stretch rows offset_sigma and offset_sigma_typical read the samples of offset_yield and offset_paper and add no run. The sign-off with them left the same 80 offset folders, and the same 208 run logs, as the one of commit 0787e34 without them.

## Fault draw

At review the comparator was built again with one device group of blocks/comparator/sizing.yaml at half or twice its width, and four changes passed every row that the design passes; they were listed in signoff/pending as the rows segora:draw. Once CI compared the report page with the one built from its own sign-off (commit 73f4a79), each of the four was built again on 2026-12-24 in a clone of 73f4a79: the widths in sizing.yaml scaled, each finger rounded half up to 0.01 um (the tool refuses a finger off that grid), then `make`, `make views`, a full `signoff run signoff/comparator.toml -j 2` and `make check-pages`, each draw pinned to two cores. The review ran `--only spec`; these runs made the whole sign-off, because the page also reads the area and the other items of report.json.

| change | sign-off | delay rise/fall, rise_cm/fall_cm (ns) | page check | figures of the page that moved |
|---|---|---|---|---|---|
| XAC1/XAC2 8.9 to 17.8 um | OPEN: drc, lvs, pex and rebuilt pass, the four delay rows fail as on the design | 3.737/3.616/4.061/4.018 | fails | delay tt rise 3.101 to 3.209 ns, fall 3.096 to 3.203 ns, ss fall 3.427 to 3.557 ns; offset sigma ss 4.715 to 5.263 mV, tt 3.131 to 3.41 mV; area 2350 to 2758 um2, whose ratio 0.610 is a new miss; hysteresis ff_hot vcm 1 V 7.401 to 7.523 mV |
| XPC1/XPC2 4.46 to 2.24 um | OPEN, as above | 3.589/3.463/4.086/4.064 | fails | supply ff_hot, output high, 125.2 to 123.2 uA; hysteresis tt 3.214 to 3.591 mV; offset sigma ss 4.715 to 5.631 mV; delay fall tt 3.096 to 3.103 ns, fs 3.427 to 3.381 ns |
| XNC1/XNC2 6.75 to 3.39 um | OPEN, as above | 3.547/3.433/3.907/3.885 | fails | delay tt rise 3.101 to 3.05 ns, fall 3.096 to 3.046 ns; offset sigma tt 3.131 to 3.857 mV, ss 4.715 to 5.522 mV; the greatest hysteresis moves to ff_hot vcm 1.15 V, 8.192 mV |
| XTP 27.52 to 55.04 um | OPEN, as above; the offset bench gave no value for sample 28 at tt, vcm 0.6 V, so the stretch rows offset_paper and offset_sigma_typical are not measured | 3.548/3.431/3.967/3.916 | fails: the report stops on the missing figure of offset_sigma_typical before it compares | none printed; among the sign-off's figures, the supply at ff_hot is 137.97 uA against 125.2 uA on the page, and the offset sigma at ss 5.349 mV against 4.715 mV |

In the first three draws the check of the segora:report:comparator row failed too, because the ratios of the misses moved, and `make check-pages` printed the difference of the page. In all four it ended with status 2, so CI fails on each of the four changes, and their rows have left signoff/pending.

The fourth is caught by a void, not by a figure. The offset bench finds each trip by a search of held steps, then runs a slow ramp that ends 4 uV past the trip found, and voids the sample when OUT has not crossed by then. In 78 of that draw's other 79 offset runs the ramp's rising trip lay between 2.76 uV short of the searched one and 0.98 uV past it, in sample 30 at tt 3.98 uV past it, and in sample 28 at tt, whose searched rising trip was 2.0173 mV, more than 4 uV past it. The trip of that design thus moved by more than 4 uV between the search's hold of 1 us and the ramp of 8 us, and the bench, which reads the slow ramp only to 4 uV past the searched trip, gave no figure. The void may be right, as a slow node that moves the trip is a property of the design and not of the bench; whether the ramp should run further belongs to the work on the benches' hold times. It is written here and in no row, because the locked list of signoff/pending admits no key for it. That the page would also have differed, by the supply current, is read from the sign-off's figures; the report was not run to that point.

The page check catches a change that lands without its page. It does not catch a landing that makes the page and the pending row again from the changed design's own sign-off: such a landing passes every check of the project, and only a reader of the page's difference sees the figures move. At half width XNC lowers all four delays, by 0.03 to 0.06 ns, a direction that the redesign of the decision stage and its floorplan may weigh.

## CI times

Each run below was of a fresh clone beside ../shared, so that the sign-off's lock check compares the locked files, with an empty HOME, pinned to two cores (`taskset -c 0,1 bash .ci/run`; for 278dc90 cores 2 and 3). Since commit 7da65f7 the set-up is one step, `make`, which makes .venv from the distribution's Python. The earlier landings ran `make install`, `make tables` and `make` as three steps, added up below, with the package and scipy, matplotlib and pytest first uninstalled from the Python on PATH. Up to commit efa158d the report step ran simulations of its own. The times varied by a third or more from run to run with the same decks.

| step | 0e72302 | 6e118b8 | 57614e0 | e097216 | 2617acf | bd45478 | 6929715 | 8347ca8 | 278dc90 | 11cd397 | 73f4a79 | da0e411 | e02bf9c | 7b2eb0d | efa158d | 538cfaf |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| set-up: environment and install, netlist, layout, tables and mismatch coefficients (and the junction table from 57614e0) | 253 s | 321 s | 291 s | 264 s | 272 s | 268 s | 281 s | 408 s | 375 s | 374 s | 285 s | 289 s, 20 s of it the environment and install | 279 s | 329 s | 291 s | 515 s |
| tests | 285 s | 302 s | 339 s | 292 s | 258 s | 227 s | 254 s | 423 s | 390 s | 385 s | 234 s | 255 s | 265 s | 313 s | 236 s | 208 s |
| sign-off | 854 s | 920 s | 926 s | 972 s | 918 s | 886 s | 918 s | 753 s | 804 s | 778 s | 540 s | 499 s | 574 s | 480 s | 415 s | 601 s |
| report | 25 s, against the committed page and the parasitics table | 27 s, against the committed page and the parasitics table | 34 s, against the committed page and the parasitics table | 24 s, against the committed page | 27 s, against the committed page | 21 s, against the committed page, which differed | 24 s, against the committed page | 42 s, against the committed page | 41 s, against the committed page | 54 s, against the committed page | 24 s, against the committed page | 24 s | 23 s | 24 s | 460 s, 88 runs of its own | 800 s, 86 runs |
| total | 1417 s | 1570 s | 1590 s | 1553 s | 1475 s | 1402 s | 1477 s | 1627 s | 1610 s | 1591 s | 1083 s | 1068 s | 1141 s | 1146 s | 1402 s | 2124 s |

The run of 0e72302 was on 2026-12-25 on cores 0 and 1, while two short timings of the supply_large bench ran on cores 6 and 7, and passed with 736 tests passed and 5 listed misses, the sign-off verdict OPEN, and the report page and the parasitics table the same as the committed ones. The run of 6e118b8 was on 2026-12-24, alone on cores 0 and 1, and passed the same way. The run of 57614e0 was on 2026-12-24, alone on cores 0 and 1, and passed with the sign-off verdict OPEN and the report page and the parasitics table the same as the committed ones. The runs of 6929715, bd45478, 2617acf and e097216 were on 2026-12-24, each alone on cores 0 and 1. Those of 2617acf and e097216 passed, with the sign-off verdict OPEN and the page the same as the committed one; the two before it failed. That of 6929715 failed the sign-off's lock check, because signoff/pending held a project row under a key that the locked list does not have, which bd45478 moved. That of bd45478 passed the sign-off with the verdict OPEN and failed the page check, because the committed page had been built from a sign-off of the same tree that ran before signoff/pending listed every new row and gave the verdict FAIL; the figures were the same, and the next commit holds the page built from the sign-off of that CI run. The runs of 8347ca8, 278dc90, 11cd397, 73f4a79 and da0e411 were on 2026-12-24. Those of 278dc90 and 11cd397 ran at the same time, on cores 2 and 3 and on cores 0 and 1; that of 8347ca8 ran after them, alone, on cores 0 and 1. Each step of the three took longer than in the run of 73f4a79 with the same decks: the set-up and the sign-off by 31 to 49 %, the tests by 64 to 81 %, the report by 71 to 125 %. The lone run was no faster than the two together, and the cause was not found. The runs of 8347ca8, 278dc90 and 11cd397 built the page again from their own sign-off and found it the same as the committed one. That of da0e411 left doc/comparator/report.md unchanged. That of 73f4a79 built the page again from its sign-off and found it the same as the committed one.
