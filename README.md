# Segora

Segora sizes low-voltage analog cells on the SKY130 process and carries each one through layout, extraction and sign-off. A block is described by a locked YAML specification (specs/BLOCK.yaml). From it Segora writes the limits that sign-off holds the block to, renders the sized netlist and its testbenches from Jinja2 templates, and writes the Magic script that draws the layout. The blocks come from a capacitive proximity node for robot skin, after "Integrated circuit for capacitive sensing in collaborative robotics", sections 3.1 and 3.2. The first is the PWM comparator of the class-D guard driver, moved to 1.2 V on low-threshold devices.

## Set-up

Two commands do all the set-up on a fresh machine, from the root of a clone:

| command | what it does |
|---|---|
| `make` | makes a virtual environment in .venv from python3 when it is missing, installs the `segora` package and its Python dependencies into it at the releases pinned in constraints.txt, then checks the specification, renders the netlist and testbenches into build/, draws the layout with Magic into build/gds and builds the gm/ID tables and mismatch coefficients into build/gmid |
| `make test` | builds the gm/ID tables when they are missing, then runs the test suite (pytest) from .venv |

Every target runs Python from .venv, which git ignores. pip installs only there, so a distribution's Python that is marked externally managed, as Debian's is, serves as the base interpreter, given its venv module (Debian's package python3-venv). `make PYTHON=python3.12` makes the environment from another interpreter, and an environment made from a different one than the interpreter named on the command line is made again. The package is installed in editable mode, and is installed again when pyproject.toml or constraints.txt changes or the environment is made again. The `segora` command is .venv/bin/segora, or plain `segora` after `. .venv/bin/activate`.

pyproject.toml gives the ranges of releases that the package works with, for those who install it into an environment of their own. `make` installs from constraints.txt instead, which pins every direct and indirect dependency, and setuptools, which builds the package, to one release, so that every fresh clone builds the same tables and pages. The klayout package, for the project's KLayout Python, is pinned in pyproject.toml itself to 0.30.8, the release of the klayout program on PATH. `make lock` renews the pins. It resolves the newest releases that pyproject.toml admits for Python 3.11, the oldest interpreter the project supports, in a scratch environment, and writes constraints.txt. A renewal is a change of its own, committed after a full CI run (`bash .ci/run`) on it, because new releases can move the tables and the committed pages.

`bash .ci/run` runs the same two commands with Debian's default PATH for root, and installs python3-venv first where the venv module is missing.

`make views` copies the rendered netlist into netlist/, the committed copy that layout-versus-schematic compares against. `make signoff` runs the sign-off of the comparator on what was just built.

The tools below must be on PATH, with the SKY130 kit installed under `PDK_ROOT` (sky130A):

| tool | used for |
|---|---|
| python3 (3.11 or newer, with its venv module) | the base interpreter of .venv |
| ngspice | every simulation |
| magic | drawing the layout, extraction |
| netgen | layout versus schematic |
| klayout | design rule check |
| signoff | the project's sign-off |

`signoff` is the project's sign-off command, and the project needs it. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which holds every figure not yet met, every part not yet built, and every listed miss of the project's own test cases (rows segora:miss). The sign-off's lock check refuses a row whose key is not on the locked list. The LEF of the comparator is not built yet. signoff/comparator.toml names it all the same, so the sign-off's lef check fails on the missing file, and that failure is listed in signoff/pending as comparator:lef. Sign-off refuses a pending row under which nothing fails.

## Device tables

`make tables` runs `segora tables`, `segora mismatch` and `segora junctions`. Every simulation of the tool goes through segora/ngspice.py, which starts one batch ngspice process for each bench and corner in its own folder under build/run, with one thread, and fails on any error, warning, failed measure or unreadable line that ngspice prints.

`segora tables` sweeps VGS from -0.6 to 1.8 V and VDS from 0 to 1.8 V in 25 mV steps, at VSB of 0 and 0.3 V, for each device at tt, ss, ff, sf and fs and at -40, 27 and 85 degrees Celsius, one ngspice process for each device, corner and temperature. It records ID, gm, gds, gmb, cgg, cgd, vth and vdsat into build/gmid, one compressed NumPy file a table, and draws ID/W, gm/gds and fT against gm/ID at tt and 27 degrees Celsius into build/gmid/plots.

| device | lengths (um) | finger widths (um) |
|---|---|---|
| nfet_01v8_lvt | 0.35, 0.5, 0.7, 1, 2, 4 | 5, 1, 0.5 |
| pfet_01v8_lvt | 0.35, 0.5, 0.7, 1, 2, 4 | 5, 1, 0.5 |
| nfet_03v3_nvt | 0.5, 0.6, 0.7, 0.8, 0.9 | 5, 0.42 |

The native device is modelled only from 0.5 to 0.9 um, and its two length bins meet at 0.6 um without joining, so the lookup refuses any other length and interpolates no length between 0.5 and 0.6 um. It also refuses a finger width outside the kit's models (0.42 to 1010 um for the lvt devices, 0.42 to 101 um for the native device), and looks a width up only in the table built inside the model bin of that finger width. One point of each table (W 5 um, the middle length, VDS 0.6 V, in moderate inversion) is compared with a separate operating-point run of the same device, and the build fails where any recorded figure differs by more than 2%.

`segora mismatch` fits the Pelgrom coefficients from 40 fixed-seed samples at tt and 27 degrees Celsius of a pair of each device type at four sizes, with the threshold and beta mismatch solved from the drain currents at two gate voltages. A diode-connected pair at a fifth size, with seeds of its own, is the second simulation. Its offset sigma must equal the prediction from the coefficients within 20%. The coefficients of the build of 2026-12-23 are kept in the Run record, section Mismatch coefficients.

The kit varies only the threshold of these devices, so the fitted Abeta is not an independent beta mismatch. It stands for the change with bias of how strongly the drain current follows the threshold draw, which is fully correlated with dVT. The prediction adds the two terms as if they were independent, and it leaves out the factor gm/(gm + gds) of a diode-connected device (gds/gm is 0.23 for the native pair of that build).

`segora junctions` builds build/gmid/junctions.json, the drain and source junction capacitance of each device at each corner and temperature of the tables, from 0 to 1.8 V of reverse bias in 0.1 V steps. It runs one operating-point sweep a device and corner with five instances on one swept drain, which differ from the first in area, perimeter, width or fingers alone, and separates the capacitance per area, per um of field perimeter and per um of gate edge, with the trim of each finger's gate edge, as BSIM4 takes them from ad, pd, w and nf of an instance (the kit's models set permod = 1, so pd includes the gate edge). A drain charged by a current source is the second simulation, and its capacitance must equal the table's within 2%.

`segora benchmark` compares the CPU time of one table run with one ngspice process for each point, and requires each point run to give the sweep's drain current within 0.1%. In the run of the Run record (Table run against one process a point) the table run was about 139,000 times faster a point.

## Sizing and report

`segora size comparator` sizes the comparator from its specification and the gm/ID tables and writes blocks/comparator/sizing.yaml, which is committed. The design choices are a table of knobs in segora/blocks/comparator.py: for each device group the device type, length, gm/ID at tt and 27 degrees Celsius, and current as a ratio of IBIAS or of another branch. A mirror leg takes its width from its reference device and the current ratio at the same VGS. A width is found as W = ID / (ID/W) and split into fingers that lie inside the model bin of one table. The command refuses a sizing that breaks one of its budgets, and records them in sizing.yaml: the VGS budget of each input pair at ss_cold and ff_hot, at 1.08 and 1.2 V, the VDS of at least 0.1 V of every conducting input device at vcm 0.05 and 1.15 V, and the supply current at ff_hot with IBIAS at 5.5 uA and the supply at 1.32 V, with the input held at the overdrive and at the width of the common-mode range. It places and routes the layout plan with the new widths, without Magic, and writes the wiring capacitance of each net of the signal path that segora/layout/wiring.py estimates from the route and the device cells into the wiring_ff section, with the coupling to other nets counted by the rules of Magic's extraction and the figures of the kit's technology file. It records the greatest predicted delay of each edge and step over the corners and the common modes 0.05, 0.6 and 1.15 V beside the delay limit, which the design may miss. It also sets the hysteresis current, which the knob table gives only as a first guess. The predicted hysteresis, 2 I_H / gm_eff with the node conductances counted, is proportional to that current. The command scales the current once so that the least and the greatest prediction over the eight corners and the common modes 0.05, 0.2, 0.4, 0.6, 0.8, 1.0 and 1.15 V lie evenly, by ratio, about the centre of the 2 to 10 mV window. It then holds that range inside the window. Run it, then `make views`, whenever the knobs change.

`make study` runs the decision-path study of doc/comparator/delay.md. `segora study comparator --prepare` writes each arrangement named in blocks/comparator/study/study.toml into build/study, with the wiring of the first layout added as capacitors on its signal nodes, and a configuration that is signoff/comparator.toml with that netlist as its schematic. The target then runs `signoff sim` of the delay, hyst and supply benches on each, at the corners and common modes of the study, one thread a ngspice run, and `segora study comparator --table` writes build/study/table.md from the values.csv of those runs. The values are read with the reader of `segora report`, held to the rows, units and corners of signoff/comparator.toml and to the schematic netlist. A missing figure, a value that is not a number and a wiring node that no device touches are errors.

`segora report comparator` (`make report`, after `signoff run`) writes doc/comparator/report.md. It sets each hand prediction (supply current in both output states and with a large input, hysteresis, delay, offset sigma and area) beside the figure that the sign-off measured on the extracted layout at the same corner and condition, and runs no simulation of its own. The figures come from build/signoff/comparator/spec/values.csv, which holds the value of every row of signoff/comparator.toml and its limits file at every corner, condition and mismatch sample, and from report.json of the same run. The offset sigma comes from the project's stretch rows offset_sigma (ss, 1.08 V, vcm 0.54 V) and offset_sigma_typical (tt, vcm 0.6 V), which take the standard deviation over the 40 samples that offset_yield and offset_paper already run. The command fails when a row of the configuration is missing from the results, when two rows give different figures at one condition, when a prediction finds no figure, and when build/netlist/comparator.spice differs from the netlist that the sign-off ran. A prediction off by more than a factor of 1.5 must be named with its ratio in the segora:report:comparator row of signoff/pending, and the command fails when the row and the misses disagree.

`segora parasitics comparator` (also in `make report`) sets the wiring capacitance of each net of the signal path, summed over the coupling capacitors of the extracted netlist that the sign-off leaves in build/signoff/comparator/netlists, beside the device capacitance of the same net (cgg and cgd of the gm/ID tables, and the junctions of the junction table) and beside the wiring that `segora size comparator` estimated from the layout plan. It writes the table between its two marker lines in doc/comparator/delay.md. It fails when the netlist is missing or a line of it cannot be read, when a net is not found, and when the estimate of Z1, Z2, D1 or D2 lies more than 30% from the extraction.

`make check-pages`, the last step of CI, builds the report page and the parasitics table again, writes nothing, and fails with the difference printed when the committed page or table is not the one built from that sign-off, so the figures on a committed page are those of the sign-off of its own commit.

## Layout of the repository

| path | contents |
|---|---|
| segora/ | the Python package and its `segora` command |
| specs/ | the locked specifications |
| blocks/comparator/ | netlist and testbench templates, sizing.yaml with the layout plan, the arrangements of the decision-path study in study/ |
| netlist/ | committed netlists, copies of build/netlist |
| signoff/ | sign-off configurations, the locked limits, the list of open items |
| tests/ | pytest suites, with their inputs in tests/cases |
| doc/ | design review, reports, the run record |
| constraints.txt | the pinned release of every Python package that `make` installs, generated by `make lock` |

## Run times

Each bench run is one ngspice process on one core, models included. The times below are of one run, two at a time on two cores, in the run decks of the sign-off of the commit named (Run record, Bench run times).

| bench | condition | runs in a sign-off | time of one run | decks of |
|---|---|---|---|---|
| delay | tt and ss_hot, vcm 0.6 V, both steps | 64 | 2.7 to 2.8 s | 6929715 |
| supply | tt and ff_hot, vcm 0.6 V | 8 | 0.5 to 0.6 s | 6929715 |
| supply_large | tt and ff_hot, vcm 0.25 V, six operating points | 24 | 0.9 to 1.2 s | 0e72302 |
| hyst | tt and ss_hot, vcm 0.6 V | 56 | 4.9 to 5.3 s | 6929715 |
| offset | ss, 1.08 V, vcm 0.54 V, two mismatch samples | 40 | 8.5 to 9.0 s | 6929715 |
| offset | ss, 1.08 V, vcm 0.05 V (offset_yield_low_cm), two mismatch samples | 40 | 8.7 to 9.6 s | 6929715 |
| offset | tt, vcm 0.6 V, two mismatch samples | 40 | 10.2 to 11.2 s | 6929715 |

The 272 runs add up to about 25 minutes of one core. The tests run the offset bench twice more on the schematic at tt (tests/test_benches.py, a made-up offset), each in about 8 s. The plan allows 10 s for one bench run. The offset runs at tt exceed it since the decision stage was built, at 10.2 to 11.2 s two at a time and up to 13.9 s alone in another sitting, because the circuit takes more Newton iterations, not because of the bench (Run record, Bench run times). No test holds that bound, because the project sets its budgets by counts of runs and a test would have to time a run in seconds. The report makes no simulation of its own and reads the sign-off's figures.

`bash .ci/run` prints the time at which each step starts. The latest two-core run (`taskset -c 0,1 bash .ci/run` on a fresh clone of commit 0e72302 with an empty HOME, on the machine's cores 0 and 1, with nothing else on them) passed in 1417 s: 253 s for the set-up, 285 s for the tests, 854 s for the sign-off and 25 s for the report and the parasitics table against the committed pages. The earlier CI times are kept in the Run record, section CI times.
