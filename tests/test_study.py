from pathlib import Path

import pytest

from segora import report, study
from segora.errors import SegoraError

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "blocks" / "comparator" / "study" / "study.toml"
BENCHES = "delay+hyst+supply"
NETLIST = """\
* comparator: a two-device stand-in
.subckt comparator VDD VSS INP INN IBIAS OUT
XN1 FP1 INP SN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XO OUT FP1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends comparator
.subckt spare A B
XS Q A B B sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends spare
"""
STUDY = """\
corners = ["ss_hot"]
vcm = [0.6]
benches = ["delay", "hyst", "supply"]

[front]
FP1 = 25
Z1 = 10

[[arrangement]]
name = "x"
netlist = "x.spice"
about = "the first"
wiring = {OA = 5}

[[arrangement]]
name = "y"
netlist = "y.spice"
about = "the second"
wiring = {D1 = 5, Z1 = 8}
"""
POINT = {"delay_rise": 3.0, "delay_fall": 3.0, "delay_rise_large": 2.0, "delay_fall_large": 2.0,
         "hysteresis": 3.0, "supply_current_high": 100.0, "supply_current_low": 90.0}


LIMITS = """\
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 85

[[corner]]
name = "fs"
process = "fs"
vdd = 1.2
temp = 27

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[bench]]
name = "delay"
deck = "delay.sp"

[[bench]]
name = "hyst"
deck = "hyst.sp"

[[bench]]
name = "supply"
deck = "supply.sp"

[[bench]]
name = "offset"
deck = "offset.sp"
""" + "".join(f'\n[[spec]]\nname = "{row}"\nfigure = "{figure}"\nmax = 1000\nunit = "{unit}"\n' for row, figure, unit in [
    ("delay_rise", "delay.tpd_rise_ns", "ns"), ("delay_fall", "delay.tpd_fall_ns", "ns"),
    ("delay_rise_large", "delay.tpd_rise_large_ns", "ns"), ("delay_fall_large", "delay.tpd_fall_large_ns", "ns"),
    ("hysteresis", "hyst.hyst_mv", "mV"), ("supply_current_high", "supply.idd_high_ua", "uA"),
    ("supply_current_low", "supply.idd_low_ua", "uA"), ("offset_paper", "offset.vos_mv", "mV")])


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return report.read_limits(path)


def edited(tmp_path, old, new):
    assert STUDY.count(old) == 1
    path = tmp_path / "study.toml"
    path.write_text(STUDY.replace(old, new))
    return path


def tiny(names, corners=("ss_hot",), vcm=(0.6,)):
    return {"corners": list(corners), "vcm": list(vcm), "benches": ["delay", "hyst", "supply"],
            "arrangement": [{"name": name, "about": f"arrangement {name}"} for name in names]}


def write_values(results, name, grid):
    lines = ["row,where,value,unit,netlist"]
    for (corner, vcm), point in grid.items():
        for row, value in point.items():
            unit = "ns" if row.startswith("delay") else "mV" if row == "hysteresis" else "uA"
            lines.append(f"{row},{corner} vcm={vcm:g},{value},{unit},schematic")
    path = results / f"{name}.sim.{BENCHES}" / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text("\n".join(lines) + "\n")


# load

def test_committed_study_loads():
    data = study.load(COMMITTED)
    front = data["front"]
    assert [item["name"] for item in data["arrangement"]] == ["a0", "a1", "a2", "a3", "a4"]
    assert data["arrangement"][0]["wiring"] == {**front, "OA": 5, "O1": 5, "O2": 5, "O3": 5}
    assert all(item["wiring"].items() >= front.items() for item in data["arrangement"])


def test_committed_netlists_take_their_wiring():
    for item in study.load(COMMITTED)["arrangement"]:
        text = (ROOT / item["netlist"]).read_text()
        assert study.wired(text, item["wiring"], item["netlist"]).count("\nCW_") == len(item["wiring"])


def test_arrangement_wiring_overrides_front(tmp_path):
    data = study.load(edited(tmp_path, "Z1 = 10", "Z1 = 0.5"))
    assert data["arrangement"][0]["wiring"] == {"FP1": 25, "Z1": 0.5, "OA": 5}
    assert data["arrangement"][1]["wiring"] == {"FP1": 25, "Z1": 8, "D1": 5}


@pytest.mark.parametrize("old, new, message", [
    ("[front]", "[front", "study.toml"),
    ("vcm = [0.6]", "vcm = []", "vcm must be a list that is not empty"),
    ("vcm = [0.6]", 'vcm = ["0.6"]', "vcm holds a value that is not a number"),
    ("FP1 = 25", "FP1 = 0", "front: FP1 = 0 is not a capacitance"),
    ("{OA = 5}", "{OA = 0}", "arrangement x: wiring: OA = 0 is not"),
    ("{OA = 5}", "{OA = -5}", "OA = -5 is not"),
    ("{OA = 5}", '{OA = "5"}', "OA = '5' is not"),
    ("{OA = 5}", "{OA = true}", "OA = True is not"),
    ('netlist = "x.spice"\n', "", "an arrangement has no netlist"),
    ('name = "y"', 'name = "x"', "arrangement x is named twice"),
    ('corners = ["ss_hot"]', 'corners = ["ss_hot", 3]', "corners holds an entry that is not a name"),
])
def test_garbled_study_fails(tmp_path, old, new, message):
    with pytest.raises(SegoraError, match=message):
        study.load(edited(tmp_path, old, new))


def test_missing_study_fails(tmp_path):
    with pytest.raises(SegoraError, match="no such study file"):
        study.load(tmp_path / "study.toml")


# netlist and configuration

def test_wiring_goes_before_the_end_of_comparator():
    lines = study.wired(NETLIST, {"FP1": 25, "OUT": 4.5}, "x.spice").splitlines()
    end = lines.index(".ends comparator")
    assert lines[end - 2:end] == ["CW_FP1 FP1 VSS 25f", "CW_OUT OUT VSS 4.5f"]
    assert sum(line.startswith("CW_") for line in lines) == 2
    kept = [line for line in lines if not line.startswith(("CW_", "*"))]
    assert kept == [line for line in NETLIST.splitlines() if not line.startswith("*")]


@pytest.mark.parametrize("node", ["Q", "IBIAS"])
def test_wiring_on_an_untouched_node_fails(node):
    with pytest.raises(SegoraError, match=f"x.spice: wiring names {node}, which no device"):
        study.wired(NETLIST, {"FP1": 25, node: 5}, "x.spice")


@pytest.mark.parametrize("text", [NETLIST.replace("comparator VDD", "comparator_core VDD"),
                                  ".subckt spare" + NETLIST.split(".subckt spare")[1], ""])
def test_netlist_without_comparator_fails(text):
    with pytest.raises(SegoraError, match="x.spice: no subcircuit comparator"):
        study.wired(text, {"FP1": 25}, "x.spice")


def test_configuration_takes_the_study_netlist():
    text = f'include = "signoff/comparator.limits.toml"\n{study.SCHEMATIC}\nlayout = "gds/comparator.gds"\n'
    assert study.configuration(text, Path("build/study/a1.spice"), "comparator.toml") == (
        'include = "signoff/comparator.limits.toml"\n'
        'schematic = "build/study/a1.spice"\nlayout = "gds/comparator.gds"\n')


@pytest.mark.parametrize("text", ['schematic = "netlist/nokit.spice"\n', f"{study.SCHEMATIC}\n" * 2])
def test_configuration_without_one_schematic_fails(text):
    with pytest.raises(SegoraError, match="comparator.toml: expected the line"):
        study.configuration(text, Path("build/study/a1.spice"), "comparator.toml")


# values

def test_values_at_corner_and_common_mode(tmp_path, limits):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndelay_rise,ss_hot vcm=0.6,3.1,ns,schematic\n"
                    "delay_rise,ss_hot vcm=0.6 vdd=1.08,9.9,ns,schematic\ndelay_rise,fs vcm=1.15,2.5,ns,schematic\n"
                    "offset_paper,\"tt vcm=0.6, 3sigma of 40 samples\",8.1,mV,schematic\n")
    assert study.read_values(path, limits) == {("delay_rise", "ss_hot", 0.6): 3.1, ("delay_rise", "fs", 1.15): 2.5}


@pytest.mark.parametrize("text, message", [
    ("name,where,value,unit,netlist\ndelay_rise,ss_hot vcm=0.6,3.1,ns,schematic\n", "the header is not"),
    ("row,where,value,unit,netlist\ndelay_rise,ss_hot vcm=0.6,fast,ns,schematic\n", ":2: value 'fast' of row"),
    ("row,where,value,unit,netlist\ndelay_rise,ss_hot vcm=0.6,3.1,ns,schematic\n"
     "delay_rise,ss_hot vcm=0.6,3.2,ns,schematic\n", "two figures for delay_rise at ss_hot vcm=0.6"),
    ("row,where,value,unit,netlist\ndelay_rise,ss_hot vcm=0.6,nan,ns,schematic\n", "is not a number"),
    ("row,where,value,unit,netlist\ndelay_rise,ss_hot vcm=0.6,inf,ns,schematic\n", "is not a number"),
    ("row,where,value,unit,netlist\nnokit_row,ss_hot vcm=0.6,3.1,ns,schematic\n", "no row nokit_row"),
    ("row,where,value,unit,netlist\ndelay_rise,ss_hot vcm=0.6,3.1,ps,schematic\n", "is in ns, not ps"),
    ("row,where,value,unit,netlist\ndelay_rise,ss_hot vcm=0.6,3.1,ns,layout\n",
     "measured on the layout netlist, not the schematic netlist"),
    ("row,where,value,unit,netlist\ndelay_rise,nokit vcm=0.6,3.1,ns,schematic\n", "no corner of the limits"),
])
def test_garbled_values_fail(tmp_path, limits, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(SegoraError, match=message):
        study.read_values(path, limits)


def test_missing_values_fail(tmp_path, limits):
    with pytest.raises(SegoraError, match="no such file, run the study's signoff sim first"):
        study.read_values(tmp_path / "values.csv", limits)


# figures and table

def test_missing_figure_names_the_row(tmp_path, limits):
    point = {row: value for row, value in POINT.items() if row != "delay_fall_large"}
    write_values(tmp_path, "x", {("ss_hot", 0.6): point})
    with pytest.raises(SegoraError, match="no figure of delay_fall_large at ss_hot, vcm 0.6 V"):
        study.table(tiny(["x"]), tmp_path, limits)


@pytest.mark.parametrize("rows", [study.SMALL, study.LARGE])
@pytest.mark.parametrize("place", [("ss_hot", 0.6, 0), ("ss_hot", 0.6, 1), ("fs", 1.15, 0), ("fs", 1.15, 1)])
def test_worst_is_the_greatest_delay(rows, place):
    grid = {("ss_hot", 0.6): {rows[0]: 2.0, rows[1]: 2.1}, ("fs", 1.15): {rows[0]: 2.2, rows[1]: 2.3}}
    corner, vcm, index = place
    grid[(corner, vcm)][rows[index]] = 2.5
    assert study.worst(grid, rows) == (2.5, corner, vcm, rows[index])


@pytest.mark.parametrize("first, second", [((3.5, 120.0), (2.5, 80.0)), ((2.5, 80.0), (3.5, 120.0))])
def test_summary_spans_hysteresis_and_takes_greatest_supply(first, second):
    grid = {("ss_hot", 0.6): {**POINT, "hysteresis": first[0], "supply_current_low": first[1]},
            ("fs", 1.15): {**POINT, "hysteresis": second[0], "supply_current_low": second[1]}}
    figure = study.summary(grid)
    corner, vcm = ("ss_hot", 0.6) if first[1] > second[1] else ("fs", 1.15)
    assert figure["hysteresis"] == (2.5, 3.5)
    assert figure["supply"] == (120.0, corner, vcm, "supply_current_low")


@pytest.mark.parametrize("x, y, chosen", [
    ({"delay_rise": 3.4}, {"delay_rise": 3.1}, "y, 3.10"),
    ({"delay_fall": 3.1}, {"delay_fall": 3.4}, "x, 3.10"),
    ({"delay_rise_large": 3.6}, {"delay_fall_large": 3.3}, "y, 3.30"),
    ({"delay_fall_large": 3.3}, {"delay_rise_large": 3.6}, "x, 3.30"),
    ({"delay_rise": 3.5}, {"delay_fall_large": 3.4}, "y, 3.40"),
    ({"delay_fall_large": 3.4}, {"delay_rise": 3.5}, "x, 3.40"),
])
def test_table_chooses_least_worst_delay(tmp_path, limits, x, y, chosen):
    corners, vcm = ("ss_hot", "fs"), (0.6, 1.15)
    grid = {(corner, value): POINT for corner in corners for value in vcm}
    write_values(tmp_path, "x", {**grid, ("fs", 1.15): {**POINT, **x}})
    write_values(tmp_path, "y", {**grid, ("ss_hot", 0.6): {**POINT, **y}})
    text = study.table(tiny(["x", "y"], corners, vcm), tmp_path, limits)
    assert text.splitlines()[-1] == f"Least worst delay over both steps: {chosen} ns."


def test_hand_checked_table(tmp_path, limits):
    # a is slower only on its large falling step, 3.55 ns, which is the worst delay of either arrangement; b's
    # worst is its 20 mV rising step, 3.50 ns, so b is chosen although its 20 mV step is the slower one
    a = {"delay_rise": 3.1, "delay_fall": 3.4, "delay_rise_large": 2.8, "delay_fall_large": 3.55,
         "hysteresis": 4.2, "supply_current_high": 120.0, "supply_current_low": 95.0}
    b = {**a, "delay_rise": 3.5, "delay_fall": 3.2, "delay_rise_large": 3.0, "delay_fall_large": 3.1}
    write_values(tmp_path, "a", {("ss_hot", 0.6): a})
    write_values(tmp_path, "b", {("ss_hot", 0.6): b})
    lines = study.table(tiny(["a", "b"]), tmp_path, limits).splitlines()
    assert "| a | ss_hot | 0.6 | 3.10 | 3.40 | 2.80 | 3.55 | 4.20 | 120.00 | 95.00 |" in lines
    assert ("| a: arrangement a | 3.40 (delay_fall, ss_hot, 0.6 V) | 3.55 (delay_fall_large, ss_hot, 0.6 V) "
            "| 4.20 to 4.20 | 120.0 (ss_hot, 0.6 V) |") in lines
    assert ("| b: arrangement b | 3.50 (delay_rise, ss_hot, 0.6 V) | 3.10 (delay_fall_large, ss_hot, 0.6 V) "
            "| 4.20 to 4.20 | 120.0 (ss_hot, 0.6 V) |") in lines
    assert lines[-1] == "Least worst delay over both steps: b, 3.50 ns."
