# Segora

Segora sizes low-voltage analog cells on the SKY130 process and carries each one through layout, extraction and sign-off. A block is described by a locked YAML specification (specs/BLOCK.yaml). From it Segora writes the limits that sign-off holds the block to, renders the sized netlist and its testbenches from Jinja2 templates, and writes the Magic script that draws the layout. The blocks come from a capacitive proximity node for robot skin, after "Integrated circuit for capacitive sensing in collaborative robotics", sections 3.1 and 3.2. The first is the PWM comparator of the class-D guard driver, moved to 1.2 V on low-threshold devices.

## Set-up

Two commands do all the set-up on a fresh machine, from the root of a clone:

| command | what it does |
|---|---|
| `make` | installs the `segora` package and its Python dependencies when they are missing, then checks the specification, renders the netlist and testbenches into build/ and draws the layout with Magic into build/gds |
| `make test` | runs the test suite (pytest) |

`make views` copies the rendered netlist into netlist/, the committed copy that layout-versus-schematic compares against. `make signoff` runs the sign-off of the comparator on what was just built.

The tools below must be on PATH, with the SKY130 kit installed under `PDK_ROOT` (sky130A):

| tool | used for |
|---|---|
| python3 (3.11 or newer) | the `segora` package |
| ngspice | every simulation |
| magic | drawing the layout, extraction |
| netgen | layout versus schematic |
| klayout | design rule check |
| signoff | the project's sign-off |

`signoff` is the project's sign-off command, and the project needs it. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which holds every figure not yet met and every part not yet built.

## Layout of the repository

| path | contents |
|---|---|
| segora/ | the Python package and its `segora` command |
| specs/ | the locked specifications |
| blocks/comparator/ | netlist and testbench templates, sizing.yaml with the layout plan |
| netlist/ | committed netlists, copies of build/netlist |
| signoff/ | sign-off configurations, the locked limits, the list of open items |
| tests/ | pytest suites, inputs in tests/cases, patches in tests/faults |
| doc/ | design review, reports |

## Run times

Each bench run is one ngspice process on one core, models included. The times below were measured by running the decks of a `signoff run signoff/comparator.toml` one at a time on one core (`taskset -c 7 ngspice -b run.sp`), on the extracted layout, while other jobs loaded the machine.

| bench | condition | runs in a sign-off | time of one run |
|---|---|---|---|
| delay | tt, vcm 0.6 V | 64 | 1.3 s |
| supply | tt, vcm 0.6 V | 8 | 0.4 s |
| hyst | tt, vcm 0.6 V | 24 | 5.8 s |
| offset | ss, 1.08 V, vcm 0.54 V, one mismatch sample | 40 | 6.0 s |
| offset | tt, vcm 0.6 V, one mismatch sample | 40 | 7.1 s |

The runs add up to about 12 minutes of one core. `bash .ci/run` on a fresh clone with an empty HOME took 4.2 minutes on the landing of the comparator's first pass (8 cores), of which the sign-off took 3.5 minutes (191 s of it in the benches).
