import contextlib
import math
import shutil
import re
from pathlib import Path
from types import SimpleNamespace

import pytest
import yaml

from segora import cli, render
from segora import spec as specification
from segora.blocks import comparator
from segora.errors import SegoraError
from segora.size import (DIODE, IBIAS, Condition, Tables, fingers, knobs, layout_text, operating, size_all,
                         size_group, table_for)

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
CASES = Path(__file__).resolve().parent / "cases" / "sizing"
SIZING = ROOT / "blocks" / "comparator" / "sizing.yaml"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
TT = Condition("tt", 27, 1.2, 5e-6, "tt")


@pytest.fixture(scope="module")
def spec():
    return specification.load(ROOT / "specs" / "comparator.yaml")


@pytest.fixture(scope="module")
def tables():
    return Tables(TABLES)


@pytest.fixture(scope="module")
def models(spec):
    return comparator.models(spec)


@pytest.fixture(scope="module")
def sized_file(tmp_path_factory, spec, tables):
    """The comparator sized once from a copy of the committed sizing file."""
    folder = tmp_path_factory.mktemp("sized")
    path = folder / "sizing.yaml"
    shutil.copy(SIZING, path)
    result = comparator.size(spec, tables, path)
    return path, result


def rows_with(**changes):
    """The comparator's knob rows with some columns of some groups replaced: group=(column, value), ..."""
    rows = []
    for row in comparator.KNOBS:
        row = list(row)
        for column, value in changes.get(row[0], ()):
            row[column] = value
        rows.append(tuple(row))
    return rows


# widths and fingers

def test_fingers_take_the_fewest_inside_the_bin():
    assert fingers(10.18, 5, 7) == (2, 5.09)
    assert fingers(6.2, 5, 7) == (1, 6.2)
    # a pair needs an even count, so 6.2 um cannot stay in one 5 um finger
    assert fingers(6.2, 5, 7, even=True) is None
    assert fingers(6.2, 1, 3, even=True) == (4, 1.55)
    assert fingers(6.2, 1, 3, limit=1.5) == (5, 1.24)
    # 0.8 um of native device has no bin with a table: one finger lies in [0.7, 1), two under 0.42 um
    assert fingers(0.8, 0.42, 0.7) is None
    assert table_for(NATIVE, 0.8) is None
    assert table_for(NATIVE, 0.42) == 0.42
    assert table_for(NFET, 4.99) is None and table_for(NFET, 5.0) == 5


MIRROR_ROWS = [
    ("reference", ("XA",), "nfet", 2, 12.0, (1.0, IBIAS), DIODE, 0),
    ("leg", ("XB",), "nfet", 1, "reference", (3.0, IBIAS), 0.5, 0),
]


@pytest.mark.parametrize("rows", [MIRROR_ROWS, MIRROR_ROWS[::-1]], ids=["reference_first", "leg_first"])
def test_mirror_leg_follows_its_reference(rows, tables, models):
    sized = size_all(knobs(rows), tables, models, TT)
    reference, leg = sized["reference"], sized["leg"]
    assert leg.vgs == pytest.approx(reference.vgs, abs=1e-9)

    # worked: ID/W of the leg at the reference's VGS, its own L and VDS, in the table of its own finger
    lookup = tables.lookup(NFET, "tt", 27)
    density = operating(lookup, 1, 0.5, leg.table, vgs=reference.vgs)["id_w"]
    assert table_for(NFET, leg.finger) == leg.table
    assert leg.width == pytest.approx(15e-6 / density, abs=0.01 * leg.nf)
    assert leg.current == pytest.approx(15e-6)


def test_mirror_results_do_not_depend_on_the_order(tables, models):
    first = size_all(knobs(MIRROR_ROWS), tables, models, TT)
    second = size_all(knobs(MIRROR_ROWS[::-1]), tables, models, TT)
    assert {name: item.size() for name, item in first.items()} == {name: item.size() for name, item in second.items()}
    assert list(second) == ["leg", "reference"]


def test_device_that_no_table_serves_is_refused(tables, models):
    rows = [("tiny", ("XT",), "nfet", 0.35, 10.0, (0.002, IBIAS), 0.6, 0)]
    with pytest.raises(SegoraError, match="group tiny .XT.: no table can serve it"):
        size_all(knobs(rows), tables, models, TT)


@pytest.mark.parametrize("rows, message", [
    ([("leg", ("XB",), "nfet", 1, "nowhere", (1.0, IBIAS), 0.5, 0)], "refers to group nowhere"),
    ([("a", ("XA",), "nfet", 1, "b", (1.0, IBIAS), 0.5, 0), ("b", ("XB",), "nfet", 1, "a", (1.0, IBIAS), 0.5, 0)],
     "refer to each other in a circle"),
    ([("a", ("XA",), "nfet", 1, 10.0, (1.0, IBIAS), DIODE, 0), ("b", ("XA",), "nfet", 1, 10.0, (1.0, IBIAS), 0.5, 0)],
     "device XA is in groups a and b"),
    ([("a", ("XA",), "nmos", 1, 10.0, (1.0, IBIAS), 0.5, 0)], "is not nfet, pfet or native"),
    ([("a", ("XA",), "nfet", 1, 10.0, (0, IBIAS), 0.5, 0)], "current ratio 0 is not positive"),
    ([("a", ("XA",), "nfet", 1, "a", (1.0, IBIAS), DIODE, 0)], "cannot be diode-connected"),
    ([("a", ("XA",), "nfet", 1, 10.0, (1.0, IBIAS), 0.5)], "needs 8 columns"),
])
def test_bad_knob_table_fails(rows, message, tables, models):
    with pytest.raises(SegoraError, match=message):
        size_all(knobs(rows), tables, models, TT)


def test_missing_tables_fail_clearly(tmp_path, models):
    with pytest.raises(SegoraError, match=r"nfet_01v8_lvt_tt_27.npz: no such gm/ID table, `segora tables` writes it"):
        size_all(knobs(MIRROR_ROWS), Tables(tmp_path), models, TT)
    (tmp_path / "nfet_01v8_lvt_tt_27.npz").write_text("not a zip archive of gm/ID curves\n")
    with pytest.raises(SegoraError, match="not a readable table file"):
        size_all(knobs(MIRROR_ROWS), Tables(tmp_path), models, TT)


def test_sizing_file_without_layout_fails(tmp_path, spec, tables):
    path = tmp_path / "sizing.yaml"
    shutil.copy(CASES / "no_layout.yaml", path)
    with pytest.raises(SegoraError, match="no layout section to carry over"):
        comparator.size(spec, tables, path)
    assert path.read_text() == (CASES / "no_layout.yaml").read_text()


# budgets

def test_gaps_between_windows_in_either_order():
    windows = [[0.0, 0.3], [0.2, 0.8], [0.7, 1.2]]
    assert comparator.gaps(windows, 0.05, 1.15) == []
    assert comparator.gaps(windows[::-1], 0.05, 1.15) == []
    # 1 mV apart is a gap, 1 mV of overlap is none
    assert comparator.gaps([[0.0, 0.5], [0.501, 1.2]], 0.05, 1.15) == [[0.5, 0.501]]
    assert comparator.gaps([[0.501, 1.2], [0.0, 0.5]], 0.05, 1.15) == [[0.5, 0.501]]
    assert comparator.gaps([[0.0, 0.5], [0.499, 1.2]], 0.05, 1.15) == []
    assert comparator.gaps([[0.1, 0.5], [0.4, 1.1]], 0.05, 1.15) == [[0.05, 0.1], [1.1, 1.15]]


def test_binding_corner_in_either_order():
    assert comparator.binding({"tt": 1.0, "ff_hot": 3.0}, float) == "ff_hot"
    assert comparator.binding({"ff_hot": 3.0, "tt": 1.0}, float) == "ff_hot"
    assert comparator.binding({"tt": 1.0, "ff_hot": 3.0}, float, largest=False) == "tt"
    assert comparator.binding({"ff_hot": 3.0, "tt": 1.0}, float, largest=False) == "tt"
    with pytest.raises(SegoraError, match="no corner"):
        comparator.binding({}, float)


def _circuits(sized, tables):
    kept = {}

    def circuits(condition):
        if condition not in kept:
            kept[condition] = comparator.Circuit(sized, tables, condition)
        return kept[condition]
    return circuits


def test_current_budget_just_inside_and_just_past(spec, tables, models, sized_file, tmp_path):
    path, result = sized_file
    entry = result.budget["current"]["ff_hot"]["high"]
    limit = result.budget["current"]["limit_ua"]
    # XPF1 and XPF2 mirror XPB, so their current and the total follow the fold_p ratio in proportion
    ratio = dict((row[0], row[5][0]) for row in comparator.KNOBS)["fold_p"]
    pairs = comparator.layout_pairs(yaml.safe_load(path.read_text())["layout"])
    for offset_ua, passes in ((-0.5, True), (0.5, False)):
        scaled = ratio * (1 + (limit + offset_ua - entry["total_ua"]) / entry["XPF1+XPF2"])
        rows = rows_with(fold_p=[(5, (scaled, IBIAS))])
        sized = size_all(knob_rows(rows), tables, models, comparator.sizing_condition(spec), pairs)
        record, problems = comparator.current_budget(sized, tables, spec, _circuits(sized, tables))
        total = record["ff_hot"]["high"]["total_ua"]
        assert total == pytest.approx(limit + offset_ua, abs=0.2)
        assert (problems == []) is passes, problems
        if not passes:
            # XEL caps XE2 at both inputs, so the large input gives the same total and is over the limit too
            assert [problem.split(":")[0] for problem in problems] == [
                "current budget at ff_hot, 1.32 V, IBIAS 5.5 uA, output high, input 20 mV",
                "current budget at ff_hot, 1.32 V, IBIAS 5.5 uA, output high, input 1100 mV"], problems
            assert all("over the 150 uA limit" in problem for problem in problems)

    copy = tmp_path / "sizing.yaml"
    shutil.copy(path, copy)
    before = copy.read_text()
    with pytest.raises(SegoraError, match="was not written, 2 budget.s. missed:\n  current budget at ff_hot"):
        comparator.size(spec, tables, copy, rows)
    assert copy.read_text() == before


def test_current_budget_counts_the_large_input(spec, tables, models, sized_file):
    # with XEL wide enough to pass the whole winning current, XE2 draws more with the input held at the width of
    # the common-mode range than at the overdrive, and the budget holds the large input on its own: the total at
    # 20 mV is set about 1 uA under the limit through the fold_p ratio (the step also moves gm_eff and so XE2, by
    # about half a uA), so only the large input is over it
    path, _ = sized_file
    pairs = comparator.layout_pairs(yaml.safe_load(path.read_text())["layout"])
    wide = rows_with(output_limit=[(5, (8, IBIAS))])
    sized = size_all(knob_rows(wide), tables, models, comparator.sizing_condition(spec), pairs)
    record, _ = comparator.current_budget(sized, tables, spec, _circuits(sized, tables))
    entry, limit = record["ff_hot"], record["limit_ua"]
    assert entry["high_large_input"]["XE2"] > entry["high"]["XE2"] + 1
    assert entry["low_large_input"]["total_ua"] == pytest.approx(entry["low"]["total_ua"], rel=1e-9)
    ratio = dict((row[0], row[5][0]) for row in comparator.KNOBS)["fold_p"]
    scaled = ratio * (1 + (limit - 1.0 - entry["high"]["total_ua"]) / entry["high"]["XPF1+XPF2"])
    rows = rows_with(output_limit=[(5, (8, IBIAS))], fold_p=[(5, (scaled, IBIAS))])
    sized = size_all(knob_rows(rows), tables, models, comparator.sizing_condition(spec), pairs)
    record, problems = comparator.current_budget(sized, tables, spec, _circuits(sized, tables))
    assert limit - 2 < record["ff_hot"]["high"]["total_ua"] < limit
    assert record["ff_hot"]["high_large_input"]["total_ua"] > limit
    assert [problem.split(":")[0] for problem in problems] == [
        "current budget at ff_hot, 1.32 V, IBIAS 5.5 uA, output high, input 1100 mV"], problems


@pytest.mark.parametrize("limit, winning, expected", [
    # XE2 at 0.8 of the decision diode's width: 0.8 of 10 uA under a 10 uA limit, and the limit under 0.8 of 20 uA
    (10e-6, 10e-6, 8e-6),
    (10e-6, 20e-6, 10e-6),
    # a limit under the share, and one just over it
    (7.9e-6, 10e-6, 7.9e-6),
    (8.1e-6, 10e-6, 8e-6),
])
def test_output_current_is_capped_by_the_limit(limit, winning, expected):
    circuit = Made({"output_source": sized(5e-6, 1.6), "decision_diode": sized(6e-6, 2.0),
                    "output_limit": item(limit)})
    assert circuit.output_current(winning) == pytest.approx(expected, rel=1e-9)


def knob_rows(rows):
    return knobs(rows, "test", comparator.FINGER_RULES)


def test_vgs_budget_just_inside_and_just_past(spec, tables, models, sized_file, tmp_path, monkeypatch):
    # a lower gm/ID of the lvt NMOS pair raises its VGS, and so the bottom of its window, until it leaves a gap
    # above the windows of the other two pairs at one of the budget conditions
    path, _ = sized_file
    pairs = comparator.layout_pairs(yaml.safe_load(path.read_text())["layout"])
    base = size_all(knob_rows(comparator.KNOBS), tables, models, comparator.sizing_condition(spec), pairs)
    conditions = [comparator.corner_condition(spec, corner, vdd) for corner in comparator.BUDGET_CORNERS
                  for vdd in (spec.supply.range_v[0], spec.supply.nominal_v)]

    def overlap(gm_id):
        table = knob_rows(rows_with(pair_n=[(4, gm_id)]))
        knob = next(item for item in table if item.group == "pair_n")
        sized = dict(base)
        sized["pair_n"] = size_group(knob, sized, tables, models, comparator.sizing_condition(spec), pairs, "test")
        least = math.inf
        for condition in conditions:
            circuit = comparator.Circuit(sized, tables, condition)
            windows = {name: comparator.window(circuit, name)["window_v"] for name in comparator.PAIRS}
            below = max(windows["pair_p"][1], windows["pair_native"][1])
            least = min(least, below - windows["pair_n"][0])
        return least, sized

    low, high = 10.0, 20.6
    assert overlap(low)[0] < 0 < overlap(high)[0]
    for _ in range(14):
        middle = (low + high) / 2
        if overlap(middle)[0] < 0:
            low = middle
        else:
            high = middle
    (inside, sized_inside), (past, sized_past) = overlap(high), overlap(low)
    assert 0 <= inside < 0.005 and -0.005 < past < 0

    assert comparator.vgs_budget(sized_inside, tables, spec, _circuits(sized_inside, tables))[1] == []
    record, problems = comparator.vgs_budget(sized_past, tables, spec, _circuits(sized_past, tables))
    assert len(problems) == 1 and problems[0].startswith("VGS budget at ")
    gaps = [gap for entry in record.values() for gap in entry["uncovered_v"]]
    assert len(gaps) == 1 and gaps[0][1] - gaps[0][0] == pytest.approx(-past, abs=1e-9)

    # the lower gm/ID raises the hysteresis, and the centred hysteresis current, near 0.077 x IBIAS, puts XHS in
    # the PMOS bin of 0.55 to 1 um that no table serves; this test is of the VGS budget, so the current is held
    # at the table's first guess, where the hysteresis budget is missed as well
    monkeypatch.setattr(comparator, "centred_ratio", lambda ratio, *_: ratio)
    copy = tmp_path / "sizing.yaml"
    shutil.copy(path, copy)
    with pytest.raises(SegoraError, match="2 budget.s. missed:\n  VGS budget at .*\n  hysteresis budget: "):
        comparator.size(spec, tables, copy, rows_with(pair_n=[(4, low)]))


# the hysteresis current

def test_centred_ratio_by_hand():
    # 0.1 sqrt(2 mV 10 mV / (2.25 mV 8.53 mV)) = 0.1 sqrt(20 / 19.1925) = 0.102081, to three digits 0.102
    assert comparator.centred_ratio(0.1, 2.25e-3, 8.53e-3, (2e-3, 10e-3)) == 0.102
    # a range of 1 to 5 mV has its mean by ratio at sqrt(5) mV, 2 times under sqrt(20) mV, so the current doubles
    assert comparator.centred_ratio(0.1, 1e-3, 5e-3, (2e-3, 10e-3)) == 0.2
    assert comparator.centred_ratio(0.1, 4e-3, 20e-3, (2e-3, 10e-3)) == 0.05


@pytest.mark.parametrize("least, greatest", [(0.0, 5e-3), (-1e-3, 5e-3), (5e-3, 4e-3)])
def test_centred_ratio_of_a_garbled_range_fails(least, greatest):
    with pytest.raises(SegoraError, match="cannot be centred"):
        comparator.centred_ratio(0.1, least, greatest, (2e-3, 10e-3))


def test_hysteresis_range_in_either_order():
    values = {("tt", 0.6): 3e-3, ("ff_hot", 1.0): 8e-3, ("ss_cold", 0.8): 2.2e-3}
    for order in (values, dict(reversed(values.items()))):
        assert comparator.hysteresis_range(order) == ((("ss_cold", 0.8), 2.2e-3), (("ff_hot", 1.0), 8e-3))


class Hysteresis:
    """A circuit that gives a set hysteresis at each common mode."""

    def __init__(self, values):
        self.values = values

    def hysteresis(self, vcm):
        return self.values.get(vcm, 4e-3), {}


def hysteresis_spec(spec, low=2, high=10):
    limit = SimpleNamespace(figure="hyst.hyst_mv", stretch=False, min=low, max=high)
    return SimpleNamespace(path="made.yaml", limits=[limit], corners=spec.corners, stimulus=spec.stimulus,
                           supply=spec.supply, bias=spec.bias)


@pytest.mark.parametrize("values, problem", [
    ({0.8: 2.01e-3, 1.0: 9.99e-3}, None),
    ({0.8: 1.99e-3, 1.0: 9.99e-3}, "hysteresis budget: 1.99 mV at ss_cold, vcm 0.8 V is under the 2 mV limit"),
    ({0.8: 2.01e-3, 1.0: 10.01e-3}, "hysteresis budget: 10.01 mV at ss_cold, vcm 1 V is over the 10 mV limit"),
])
def test_hysteresis_budget_just_inside_and_just_past(spec, values, problem):
    sized = {"hs_source": SimpleNamespace(knob=SimpleNamespace(current=(0.1, IBIAS)))}

    def circuits(condition):
        return Hysteresis(values if condition.name == "ss_cold" else {})

    record, problems = comparator.hysteresis_budget(sized, None, hysteresis_spec(spec), circuits)
    assert problems == ([] if problem is None else [problem])
    assert record["least"] == {"mv": pytest.approx(values[0.8] * 1e3), "corner": "ss_cold", "vcm_v": 0.8}
    assert record["greatest"] == {"mv": pytest.approx(values[1.0] * 1e3), "corner": "ss_cold", "vcm_v": 1.0}
    assert record["centre_mv"] == pytest.approx(4.47214, rel=1e-5)


@pytest.mark.parametrize("low, high", [(None, 10), (2, None), (10, 2)])
def test_hysteresis_window_missing_or_garbled_fails(spec, low, high):
    with pytest.raises(SegoraError, match="no binding hysteresis row"):
        comparator.hysteresis_window(hysteresis_spec(spec, low, high))


def test_hysteresis_budget_over_another_common_mode_range_fails(spec):
    made = hysteresis_spec(spec)
    made.stimulus = SimpleNamespace(common_mode_range_v=(0.1, 1.15))
    with pytest.raises(SegoraError, match="not the one the hysteresis current is centred over"):
        comparator.hysteresis_budget({}, None, made, lambda condition: Hysteresis({}))


def test_written_file_centres_the_hysteresis(sized_file):
    path, result = sized_file
    record = yaml.safe_load(path.read_text())["budget"]["hysteresis"]
    # the ratio is rounded to three digits, which moves the mean by under 0.5 %
    assert math.sqrt(record["least"]["mv"] * record["greatest"]["mv"]) == pytest.approx(record["centre_mv"],
                                                                                        rel=5e-3)
    assert 2 <= record["least"]["mv"] < record["greatest"]["mv"] <= 10
    assert yaml.safe_load(path.read_text())["knobs"]["hs_source"]["current"] == record["current"]
    assert any(line.startswith(f"hysteresis current {record['current']['ratio']:g} x IBIAS: ") for line in result.summary())


# predictions against worked arithmetic on small made-up circuits

def item(current, gm_id=10.0, gmb_gm=0.0, gds_gm=0.0):
    return SimpleNamespace(current=current, point={"gm_id": gm_id, "gmb_gm": gmb_gm, "gds_gm": gds_gm})


def sized(current, width, gm_id=10.0, gds_gm=0.0):
    return SimpleNamespace(current=current, width=width, point={"gm_id": gm_id, "gmb_gm": 0.0, "gds_gm": gds_gm})


class Made(comparator.Circuit):
    """A circuit whose groups, pairs and parts are given, not looked up."""

    def __init__(self, groups, pairs=None, vdd=1.2):
        self.groups = groups
        self.condition = Condition("tt", 27, vdd, 5e-6, "made")
        self._pairs = {(name, 0.6): state for name, state in (pairs or {}).items()}


def pair(current, gm_id, gds_gm):
    return comparator.PairState("made", current, 2 * current, 2 * current, 0.5, 0.5, 0.0, 0.2,
                                {"gm_id": gm_id, "gds_gm": gds_gm}, True)


def test_pair_that_does_not_conduct_has_no_conductance():
    # a pair that is off has no operating point; it adds neither gm nor gds to the folding nodes
    off = comparator.PairState("made", 0.0, 0.0, 10e-6, math.nan, math.nan, math.nan, math.nan, {}, False)
    assert (off.gm, off.gds) == (0.0, 0.0)
    on = pair(5e-6, 12, 0.05)
    assert on.gm == pytest.approx(60e-6) and on.gds == pytest.approx(3e-6)


# the VDS budget and the conducting share

class Pairs:
    """Pair states given as {(pair, vcm): (VDS, conducting)}; every other pair conducts with 0.3 V of VDS."""

    def __init__(self, states):
        self.states = states

    def pair(self, name, vcm):
        vds, conducting = self.states.get((name, vcm), (0.3, True))
        return SimpleNamespace(vds=vds, conducting=conducting)


def at_low_supply(states):
    """Circuits that take the given pair states at ss_cold and 1.08 V only."""
    def circuits(condition):
        return Pairs(states if (condition.name, condition.vdd) == ("ss_cold", 1.08) else {})
    return circuits


def missed(check, *args):
    """The problems of a budget check, with a refusal counted as one."""
    try:
        return check(*args)[1]
    except SegoraError as error:
        return [str(error)]


LOW_SUPPLY = "VDS budget at ss_cold, 1.08 V, IBIAS 5 uA, vcm 0.05 V: "


@pytest.mark.parametrize("states, problems", [
    ({("pair_n", 0.05): (0.101, True)}, []),
    ({("pair_n", 0.05): (0.1, True)}, []),
    ({("pair_n", 0.05): (0.099, True)}, [LOW_SUPPLY + "pair_n conducts with VDS 0.099 V, under 0.1 V"]),
    # an off pair carries no signal, so its VDS is not held to the budget
    ({("pair_n", 0.05): (0.099, False)}, []),
    ({("pair_native", 0.05): (0.05, True), ("pair_p", 0.05): (0.099, True)},
     [LOW_SUPPLY + "pair_p conducts with VDS 0.099 V, under 0.1 V",
      LOW_SUPPLY + "pair_native conducts with VDS 0.050 V, under 0.1 V"]),
    ({(name, 0.05): (0.3, False) for name in comparator.PAIRS}, [LOW_SUPPLY + "no input pair conducts"]),
])
def test_vds_budget_just_inside_and_just_past(spec, states, problems):
    record, found = comparator.vds_budget(None, None, spec, at_low_supply(states))
    assert found == problems
    entry = record["ss_cold_1.08v"]["vcm_0.05"]
    for (name, _), (vds, conducting) in states.items():
        assert entry[name] == (vds if conducting else "off")
    assert record["ss_cold_1.2v"]["vcm_0.05"] == dict.fromkeys(comparator.PAIRS, 0.3)


def test_vds_budget_fails_on_a_conducting_pair_without_a_vds(spec):
    found = missed(comparator.vds_budget, None, None, spec, at_low_supply({("pair_n", 0.05): (math.nan, True)}))
    assert [problem.split(": ", 1)[1] for problem in found] == ["pair_n conducts with no VDS solved"], found


SATURATED = 20e-6


class Shared(Made):
    """Pairs whose solve is given. Each tail is in triode below 50 mV, and the pair's source pulls the tail's VDS
    down as the pair's current rises, so that the tail current solves to the given share of SATURATED."""

    def __init__(self, shares, vds=0.3):
        super().__init__({tail: item(SATURATED) for tail, *_ in comparator.PAIRS.values()})
        self.shares, self.vds = shares, vds

    def _pair_point(self, name, vcm, current):
        tail_vds = (1.5 * self.shares[name] * SATURATED - current) * 0.05 / SATURATED
        return 0.5, self.vds, 0.0, tail_vds, {"gm_id": 15.0, "gds_gm": 0.05}

    def tail_current(self, name, vds):
        return SATURATED * min(max(vds, 0.0) / 0.05, 1.0)


@pytest.mark.parametrize("share, conducting", [(0.099, False), (0.101, True), (0.0, False)])
def test_conducting_share_just_inside_and_just_past(share, conducting):
    circuit = Shared(dict.fromkeys(comparator.PAIRS, share))
    for name in comparator.PAIRS:
        state = circuit.pair(name, 0.6)
        assert state.tail_current == pytest.approx(share * SATURATED, rel=1e-4)
        assert state.saturated == SATURATED
        assert bool(state.conducting) is conducting
        if conducting:
            assert state.current == pytest.approx(share * SATURATED / 2, rel=1e-4) and state.gm > 0
        else:
            assert state.current == 0.0 and state.gm == 0.0


@pytest.mark.parametrize("on", list(comparator.PAIRS))
def test_one_pair_over_the_conducting_share_carries_the_budget(spec, on):
    shares = {name: 0.101 if name == on else 0.099 for name in comparator.PAIRS}
    record, problems = comparator.vds_budget(None, None, spec, lambda condition: Shared(shares))
    assert problems == []
    assert record["tt_1.2v"]["vcm_0.05"] == {name: 0.3 if name == on else "off" for name in comparator.PAIRS}


def test_no_pair_over_the_conducting_share_misses_the_budget(spec):
    shares = dict.fromkeys(comparator.PAIRS, 0.099)
    record, problems = comparator.vds_budget(None, None, spec, lambda condition: Shared(shares, vds=0.099))
    # eight corners at 1.2 V and the two budget corners at 1.08 V, each at its two common modes
    assert len(problems) == 20 and all(problem.endswith(": no input pair conducts") for problem in problems)
    assert problems[0] == "VDS budget at tt, 1.2 V, IBIAS 5 uA, vcm 0.05 V: no input pair conducts"
    assert problems[-1] == "VDS budget at ff_hot, 1.08 V, IBIAS 5 uA, vcm 1.03 V: no input pair conducts"
    assert record["ff_hot_1.08v"]["vcm_1.03"] == dict.fromkeys(comparator.PAIRS, "off")


def test_conducting_pair_under_the_vds_budget(spec):
    shares = {name: 0.101 if name == "pair_n" else 0.099 for name in comparator.PAIRS}
    _, problems = comparator.vds_budget(None, None, spec, lambda condition: Shared(shares, vds=0.099))
    assert len(problems) == 20
    assert problems[0] == ("VDS budget at tt, 1.2 V, IBIAS 5 uA, vcm 0.05 V: pair_n conducts with VDS 0.099 V, "
                           "under 0.1 V")


def test_pair_with_a_garbled_solve_fails():
    # the pair carries 10.1 % of its tail current, but its VDS did not solve
    circuit = Shared(dict.fromkeys(comparator.PAIRS, 0.101), vds=math.nan)
    with pytest.raises(SegoraError, match="pair_n at vcm 0.6 V carries .* uA, but its VDS did not solve"):
        circuit.pair("pair_n", 0.6)


def test_hysteresis_by_hand():
    groups = {
        "cascode_p": item(10e-6, 10, 0.2, 0.1), "cascode_n": item(5e-6, 20, 0.2, 0.1),
        "cascode_native": item(8e-6, 20, 0.1, 0.2), "load": item(5e-6, 10, 0.0, 0.02),
        "fold_p": item(25e-6, 8, 0.0, 0.05), "fold_n": item(12e-6, 10, 0.0, 0.05),
        "hs_source": item(0.5e-6), "decision_input": item(12e-6, 12, 0.0, 0.02),
        "decision_diode": sized(6.6e-6, 2.0, 7, 0.05), "decision_cross": sized(5.4e-6, 1.6, 7, 0.05),
    }
    pairs = {"pair_p": pair(6e-6, 12.5, 0.04), "pair_n": pair(8e-6, 20, 0.0125),
             "pair_native": pair(8e-6, 17.5, 1 / 14)}
    value, terms = Made(groups, pairs).hysteresis(0.6)
    # the cross-coupled pair at 0.8 times its diodes' width does not latch, so it adds no hysteresis
    assert terms["alpha"] == pytest.approx(0.8) and terms["latch_mv"] == 0.0

    # in uS: cascodes pass gm + gmb + gds = 100 + 20 + 10 = 130 (P and N) and 160 + 16 + 32 = 208 (native);
    # the native pair's gds of 10 gives its own cascode a share of 208 / 218 = 0.95413
    # FP: 10 (XPF) + 2 (XN) + 32 * 10 / 218 = 13.46789; FN: 6 (XNF) + 3 (XP) = 9
    # seen from the load node: XPC gives 10 * 13.46789 / 143.46789 = 0.93874, XNC 10 * 9 / 139 = 0.64748
    # share at FP = 1 / (1 + 13.46789 (1 + 10 / 51.64748) / 130) = 0.889949
    # share at FN = 1 / (1 + 9 (1 + 10 / 51.93874) / 130) = 0.923736
    # gm_eff = 75 * 0.923736 + 160 * 0.889949 + 140 * 0.889949 * 0.954128 = 330.55 uS
    # V_H = 2 * 0.5 uA / 330.55 uS = 3.0252 mV
    assert terms["shares"]["pair_p"] == pytest.approx(0.923736, rel=1e-5)
    assert terms["shares"]["pair_n"] == pytest.approx(0.889949, rel=1e-5)
    assert terms["shares"]["pair_native"] == pytest.approx(0.889949 * 208 / 218, rel=1e-5)
    assert terms["gm_eff_us"] == pytest.approx(330.55, rel=1e-4)
    assert value == pytest.approx(3.0252e-3, rel=1e-4)


@pytest.mark.parametrize("alpha, gds_gm, expected_mv", [
    # excess 2.4 - 1 - 0.2 = 1.2: the trip at 2 * 1.2 / (3.4 * 25) = 28.2353 mV, twice that between the trips
    (2.4, 0.2, 56.4706),
    # just past the loop gain of one, 1.21 - 1 - 0.2 = 0.01: 4 * 0.01 / (2.21 * 25) = 0.723982 mV
    (1.21, 0.2, 0.723982),
    # at and under it the pair does not latch
    (1.2, 0.2, 0.0),
    (0.8, 0.0, 0.0),
])
def test_latch_hysteresis_by_hand(alpha, gds_gm, expected_mv):
    # decision currents 1 to alpha at the trip point, an input of 25 S/A over the current of one side
    assert comparator.latch_hysteresis(alpha, gds_gm, 25) * 1e3 == pytest.approx(expected_mv, rel=1e-5, abs=1e-12)


class Staged(Made):
    """The delay's parts given directly: transconductances, node voltages, drives, device capacitances and wiring."""

    DEVICES_FF = {"FP1": 30, "FP2": 26, "FN1": 14, "FN2": 20, "AD1": 16, "AD2": 10, "Z1": 18, "Z2": 15, "D1": 7,
                  "D2": 8, "E": 6, "O1": 11, "OUT": 2}
    WIRING_FF = {"FP1": 6, "Z2": 5, "D1": 3, "D2": 4}
    DRIVES_UA = {"inverter_p": 140, "inverter_n": 220}

    def __init__(self, groups, vdd=1.2):
        super().__init__(groups, {"pair_n": self.conducting(20e-6)}, vdd)
        self._pairs.update({(name, 0.6): self.off() for name in ("pair_p", "pair_native")})
        self.wiring = {node: value * 1e-15 for node, value in self.WIRING_FF.items()}
        self.nodes = {"FP": 0.85, "FN": 0.3, "CA": 0.55}

    @staticmethod
    def conducting(tail):
        return comparator.PairState("made", tail / 2, tail, tail, 0.5, 0.5, 0.0, 0.2, {}, True)

    @staticmethod
    def off():
        return comparator.PairState("made", 0.0, 0.0, 10e-6, math.nan, math.nan, math.nan, math.nan, {}, False)

    def folding(self, vcm):
        return {"gm_eff": 300e-6, "g_z": 50e-6, "gm": {"pair_p": 0.0, "pair_n": 300e-6, "pair_native": 0.0},
                "shares": dict.fromkeys(comparator.PAIRS, 1.0)}

    def point(self, group, current=None, vds=None, vgs=None, **bias):
        # a decision diode's VSG of 0.4 V plus 10 mV a uA, the cross-coupled device a resistor of 10 kohm um,
        # the output diode at 0.3 V plus 20 mV a uA, and the output source off at the held VSG
        if group == "decision_diode":
            return {"vgs": 0.4 + 1e4 * current}
        if group == "decision_cross":
            return {"id_w": 1e-4 * vds}
        if group == "output_source":
            return {"id_w": 0.0}
        if group == "output_diode":
            return {"vgs": 0.3 + 2e4 * current}
        return {"vgs": {"floor": 0.6, "load": 0.8}[group]}

    def drive(self, group, vgs, vds):
        return self.DRIVES_UA[group] * 1e-6

    def capacitance(self, node, swings):
        return self.DEVICES_FF[node] * 1e-15, {}

    def junctions(self, node):
        return 0.0


def staged_groups(hysteresis=0.5e-6, limit=30e-6):
    return {"hs_source": item(hysteresis), "load": item(5e-6), "decision_input": item(12e-6),
            "cascode_p": item(10e-6, 10, 0.2), "cascode_n": item(5e-6, 20), "cascode_native": item(8e-6, 20),
            "floor_foot": SimpleNamespace(vgs=0.4), "floor_replica": SimpleNamespace(vgs=0.6),
            "decision_diode": sized(6.6e-6, 2.0, 7, 0.05), "decision_cross": sized(5.28e-6, 1.6),
            "output_source": sized(5.3e-6, 1.6), "output_pull": sized(10.6e-6, 3.2),
            "output_diode": sized(5.3e-6, 1.0), "output_mirror": sized(8e-6, 1.5), "output_limit": item(limit)}


def test_delay_by_hand():
    circuit = Staged(staged_groups())
    rise, rise_terms = circuit.delay(0.6, "rise", 0.02, 50e-15)
    fall, fall_terms = circuit.delay(0.6, "fall", 0.02, 50e-15)

    # folding: only the nmos pair conducts, through FP (30 + 6 fF) and XPC's 100 * 1.2 = 120 uS: 0.3 ns
    # load nodes: I_held = 300 uS * 20 mV + 0.5 uA = 6.5 uA, I_ex = 5.5 uA, within the floor at 1.0 - 0.6 =
    #   0.4 V and the ceiling at 0.8 V; Z1 has 18 fF and Z2 15 + 5 fF: 20 fF / 50 uS * ln(12 / 5.5) = 0.312064 ns
    # decision: alpha 1.6 / 2 = 0.8; loads 5 +- 3 uA, times 12 / 5, so 19.2 and 4.8 uA; the losing side's XX
    #   carries 4.8 uA at 4.8 / 160 = 0.03 V and the sides meet at VSG(12 / 1.8 uA) = 0.466667 V, a swing of
    #   0.436667 V at (0.2 * 12 + 19.2 - 0.8 * 4.8) / 2 = 8.88 uA
    #   rise: D2 of 8 + 4 fF falls in 12 * 0.436667 / 8.88 = 0.590090 ns; fall: D1 of 7 + 3 fF in 0.491742 ns
    # output: once D has switched XE2 carries 0.8 of 19.2 uA = 15.36 uA, under XEL's 30 uA, XE4 1.5 times that,
    #   23.04 uA, and XE1 1.6 times 19.2 uA, 30.72 uA, each half of it on the way
    #   rise: E of 6 fF rises from 0.3 V to where XE3 carries its 5.3 uA at rest, 0.3 + 0.02 * 5.3 = 0.406 V:
    #         6 * 0.106 / 7.68 = 0.0828125 ns;
    #         XE4 pulls O1 of 11 fF down 0.6 V: 11 * 0.6 / 11.52 = 0.572917 ns; XIP lifts 52 fF by 0.6 V at
    #         70 uA: 0.445714 ns
    #   fall: XE1 lifts O1 in 11 * 0.6 / 15.36 = 0.429688 ns and XIN pulls OUT down at 110 uA: 0.283636 ns
    assert rise_terms["fold"]["t_ns"] == pytest.approx(0.3, rel=1e-5)
    assert rise_terms["Z"]["t_ns"] == pytest.approx(0.312064, rel=1e-5)
    assert rise_terms["D2"]["t_ns"] == pytest.approx(0.590090, rel=1e-5) and "D1" not in rise_terms
    assert fall_terms["D1"]["t_ns"] == pytest.approx(0.491742, rel=1e-5) and "D2" not in fall_terms
    assert rise_terms["D2"]["wire_ff"] == pytest.approx(4, rel=1e-5)
    assert rise_terms["E"]["t_ns"] == pytest.approx(0.0828125, rel=1e-5) and "E" not in fall_terms
    assert rise_terms["O1"]["t_ns"] == pytest.approx(0.572917, rel=1e-5)
    assert fall_terms["O1"]["t_ns"] == pytest.approx(0.429688, rel=1e-5)
    assert rise_terms["OUT"]["t_ns"] == pytest.approx(0.445714, rel=1e-5)
    assert fall_terms["OUT"]["t_ns"] == pytest.approx(0.283636, rel=1e-5)
    assert "regeneration" not in rise_terms and "FP recovery" not in rise_terms
    assert rise == pytest.approx(2.303597e-9, rel=1e-5)
    assert fall == pytest.approx(1.817129e-9, rel=1e-5)


def test_delay_with_the_output_current_limited_by_hand():
    # XEL passes 10 uA, under the 15.36 uA of XE2's share: E of 6 fF rises 0.106 V at 5 uA, 0.1272 ns, and XE4
    # pulls O1 down with 1.5 * 10 uA, half of it on the way: 11 fF * 0.6 V / 7.5 uA = 0.88 ns. XE1, which XEL
    # does not feed, lifts O1 as before
    circuit = Staged(staged_groups(limit=10e-6))
    _, rise_terms = circuit.delay(0.6, "rise", 0.02, 50e-15)
    _, fall_terms = circuit.delay(0.6, "fall", 0.02, 50e-15)
    assert rise_terms["E"]["i_ua"] == pytest.approx(5, rel=1e-9)
    assert rise_terms["E"]["t_ns"] == pytest.approx(0.1272, rel=1e-5)
    assert rise_terms["O1"]["t_ns"] == pytest.approx(0.88, rel=1e-5)
    assert fall_terms["O1"]["t_ns"] == pytest.approx(0.429688, rel=1e-5)


def test_delay_of_the_large_step_by_hand():
    circuit = Staged(staged_groups())
    _, terms = circuit.delay(0.6, "rise", 0.02, 50e-15, held=0.1)

    # the nmos pair steers min(300 uS * 0.1 V, 20 uA) / 2 = 10 uA into one folding node, no more than XPC carries
    # at rest, so FP stays in its range; the load nodes, held 30.5 uA / 50 uS = 0.61 V apart, lie beyond the 0.4 V
    # window and slew half of it at 5 / 2 + 2.75 = 5.25 uA: 20 fF * 0.2 V / 5.25 uA = 0.761905 ns
    assert "FP recovery" not in terms
    assert terms["Z"]["t_ns"] == pytest.approx(0.761905, rel=1e-5)


def test_folding_node_recovers_when_the_pair_takes_more_than_its_cascode():
    groups = staged_groups()
    groups["cascode_p"] = item(9.9e-6, 10, 0.2)
    circuit = Staged(groups)
    # 10 uA steered against 9.9 uA at rest: FP (36 fF) falls to the pair's own bottom, vcm - VGS + vdsat
    circuit.point = lambda group, **bias: ({"vgs": 0.45, "vdsat": 0.1} if group == "pair_n" else
                                           Staged.point(circuit, group, **bias))
    _, terms = circuit.delay(0.6, "rise", 0.02, 50e-15, held=0.1)
    # FP at 0.85 V falls to 0.6 - 0.45 + 0.1 = 0.25 V and recovers at 9.9 uA: 36 * 0.6 / 9.9 = 2.181818 ns
    assert terms["FP recovery"]["t_ns"] == pytest.approx(2.181818, rel=1e-5)


def test_delay_fails_when_the_overdrive_cannot_beat_the_hysteresis():
    with pytest.raises(SegoraError, match="under the hysteresis current"):
        Staged(staged_groups(hysteresis=7e-6)).delay(0.6, "rise", 0.02, 50e-15)


# the written file

def test_sizing_twice_gives_the_same_file(sized_file, spec, tables, tmp_path):
    path, _ = sized_file
    again = tmp_path / "sizing.yaml"
    shutil.copy(path, again)
    comparator.size(spec, tables, again)
    assert again.read_bytes() == path.read_bytes()


def test_written_file_keeps_the_plan_and_renders(sized_file, tmp_path, monkeypatch):
    path, result = sized_file
    text = path.read_text()
    assert text.startswith("# Generated by `segora size comparator`")
    assert "Do not edit it by hand" in text.splitlines()[0]
    assert layout_text(path) == layout_text(SIZING)
    data = yaml.safe_load(text)
    assert data["method"] == "gm/ID"
    assert data["budget"]["current"]["limit_ua"] == 150
    assert not any("m" in size for size in data["devices"].values())
    for pair_devices in comparator.layout_pairs(data["layout"]):
        assert data["devices"][pair_devices].get("nf", 1) % 2 == 0

    for part in ("specs", "blocks", "netlist"):
        shutil.copytree(ROOT / part, tmp_path / part)
    shutil.copy(path, tmp_path / "blocks" / "comparator" / "sizing.yaml")
    monkeypatch.chdir(tmp_path)
    render.render("comparator")
    netlist = Path("build/netlist/comparator.spice").read_text()
    assert "gm/ID sizing" in netlist.splitlines()[0]
    size = data["devices"]["XP1"]
    assert f"XP1 FN1 INP SP VDD sky130_fd_pr__pfet_01v8_lvt w={size['w']:g} l={size['l']:g} nf={size['nf']} " in netlist


def test_predictions_of_the_written_file(sized_file, tables, spec):
    path, _ = sized_file
    found = comparator.predictions(path, tables, ROOT / "build" / "gmid" / "mismatch.json", spec)
    figures = {(item.figure, item.corner) for item in found}
    for figure in ("supply.idd_high_ua", "supply.idd_low_ua", "supply_large.idd_large_ua", "hyst.hyst_mv",
                   "delay.tpd_rise_ns", "delay.tpd_fall_ns", "offset.vos_mv"):
        assert (figure, "tt") in figures
    assert ("comparator.area_um2", "tt") in figures
    for item in found:
        assert math.isfinite(item.value) and item.value > 0 and item.equation and item.terms
    high = {item.corner: item.value for item in found if item.figure == "supply.idd_high_ua"}
    low = {item.corner: item.value for item in found if item.figure == "supply.idd_low_ua"}
    assert high["tt"] > low["tt"]
    # the large input is predicted at the lowest common mode of its row, where XTP runs saturated, so it draws
    # more than the overdrive at vcm 0.6 V, where XTP is in triode
    large = {item.corner: item for item in found if item.figure == "supply_large.idd_large_ua"}
    assert large["tt"].at == {"vdd": 1.2, "vcm": comparator.LARGE_INPUT_VCM_V}
    assert large["tt"].value > high["tt"]


def test_predictions_fail_on_a_missing_mismatch_file(sized_file, tables, spec, tmp_path):
    path, _ = sized_file
    with pytest.raises(SegoraError, match="no such file, segora mismatch writes it"):
        comparator.predictions(path, tables, tmp_path / "mismatch.json", spec)


def test_committed_sizing_is_what_the_sizer_writes(tmp_path):
    copy = tmp_path / "sizing.yaml"
    shutil.copy(SIZING, copy)
    with contextlib.chdir(ROOT):
        assert cli.main(["size", "comparator", "--sizing", str(copy)]) == 0
    assert copy.read_text() == SIZING.read_text()


# the wiring estimate and the delay budget

class Timed:
    """A circuit whose delay is given for each (vcm, edge, held) and is 1 ns elsewhere."""

    def __init__(self, name, delays):
        self.condition = SimpleNamespace(name=name)
        self.delays = delays

    def delay(self, vcm, edge, overdrive, load, held):
        return self.delays.get((vcm, edge, held), 1e-9), {}


@pytest.mark.parametrize("order", [1, -1])
def test_delay_budget_takes_the_greatest_in_either_order(spec, order):
    slow = Timed("ss_hot", {(1.15, "rise", 0.02): 4.2e-9, (0.6, "fall", 0.1): 6.1e-9})
    fast = Timed("ff_hot", {(1.15, "rise", 0.02): 4.1e-9, (0.05, "fall", 0.1): 6.2e-9})
    record = comparator.delay_budget(spec, [slow, fast][::order])
    assert record["limit_ns"] == 3
    assert record["rise_step"] == {"ns": 4.2, "corner": "ss_hot", "vcm_v": 1.15}
    assert record["fall_large"] == {"ns": 6.2, "corner": "ff_hot", "vcm_v": 0.05}
    assert record["fall_step"]["ns"] == 1.0 and record["rise_large"]["ns"] == 1.0


def test_large_step_matches_the_delay_bench():
    bench = (Path("blocks") / "comparator" / "benches" / "delay.sp.j2").read_text()
    found = re.search(r"\{% set LARGE = ([0-9.]+) %\}", bench)
    assert found and float(found.group(1)) == comparator.LARGE_STEP_V


def test_sized_file_holds_the_wiring_of_every_signal_net(sized_file):
    path, result = sized_file
    wiring = comparator.read_wiring(path)
    assert set(wiring) == set(comparator.SIGNAL_NETS)
    assert all(1e-16 < value < 1e-13 for value in wiring.values())
    assert set(result.budget["delay"]) == {"limit_ns", "rise_step", "fall_step", "rise_large", "fall_large"}


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("wiring_ff"), "no wiring_ff section"),
    (lambda data: data["wiring_ff"].pop("D2"), "wiring of D2 must be a positive number"),
    (lambda data: data["wiring_ff"].update(O1="3 fF"), "wiring of O1 must be a positive number"),
    (lambda data: data["wiring_ff"].update(Z1=0), "wiring of Z1 must be a positive number"),
])
def test_missing_or_garbled_wiring_fails(sized_file, tmp_path, change, message):
    path, _ = sized_file
    data = yaml.safe_load(path.read_text())
    change(data)
    broken = tmp_path / "sizing.yaml"
    broken.write_text(yaml.safe_dump(data))
    with pytest.raises(SegoraError, match=message):
        comparator.read_wiring(broken)
