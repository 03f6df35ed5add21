import argparse
import hashlib
import json
import re
import shutil
from pathlib import Path

import pytest

from segora import report
from segora.errors import SegoraError
from segora.prediction import Prediction, Term

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "report"
RESULT = Path("build/signoff/comparator/report.json")
VALUES = Path("build/signoff/comparator/spec/values.csv")
PENDING = Path("signoff/pending")
NETLIST = Path("build/netlist/comparator.spice")
NETLIST_TEXT = ".subckt comparator VDD VSS INP INN IBIAS OUT\n.ends comparator\n"
OTHER_ROW = "segora:refine                        the refinement over the templated benches is not built yet\n"
NOMINAL = {"vdd": 1.2, "vcm": 0.6}
LOW_SUPPLY = {"vdd": 1.08, "vcm": 0.54}


def predicted(name, figure, value, unit, corner="tt", at=NOMINAL):
    return Prediction(name, figure, value, unit, corner, dict(at), f"{name} = stand-in", (Term("x", value, unit),))


def standard():
    return [
        predicted("delay_rise", "delay.tpd_rise_ns", 3.0, "ns"),
        predicted("delay_rise_bind", "delay.tpd_rise_ns", 3.5, "ns", "ss_hot"),
        predicted("supply_high", "supply.idd_high_ua", 120, "uA", "ff_hot"),
        predicted("hysteresis", "hyst.hyst_mv", 3.5, "mV"),
        predicted("hysteresis_greatest", "hyst.hyst_mv", 7.0, "mV", "ff_hot", {"vdd": 1.2, "vcm": 1.0}),
        predicted("offset_sigma", "offset.vos_mv", 4.564, "mV", "ss", LOW_SUPPLY),
        predicted("area", "comparator.area_um2", 2100, "um2", "tt", {}),
    ]


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A working folder with the sign-off configuration, an empty list of open items and a sign-off result."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "comparator.toml", tmp_path / "signoff")
    shutil.copy(CASES / "comparator.limits.toml", tmp_path / "signoff")
    PENDING.write_text(OTHER_ROW)
    VALUES.parent.mkdir(parents=True)
    shutil.copy(CASES / "values.csv", VALUES)
    NETLIST.parent.mkdir(parents=True)
    NETLIST.write_text(NETLIST_TEXT)
    data = json.loads((CASES / "report.json").read_text())
    data["inputs"][NETLIST.as_posix()] = hashlib.sha256(NETLIST_TEXT.encode()).hexdigest()
    write_result(data)


def result_data():
    return json.loads(RESULT.read_text())


def write_result(data):
    RESULT.write_text(json.dumps(data))


def replace_value(old, new):
    text = VALUES.read_text()
    assert text.count(old) == 1
    VALUES.write_text(text.replace(old, new))


def make(predictions, monkeypatch, check=False):
    monkeypatch.setattr(report, "block_predictions", lambda block, sizing=None, build=None: predictions)
    args = argparse.Namespace(block="comparator", build=Path("build"), sizing=None, doc=Path("doc/report.md"),
                              pending=PENDING, check=check)
    report.run(args)
    return Path("doc/report.md").read_text()


def table_row(text, figure, condition):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 7 and cells[0] == figure and cells[1] == condition:
            return cells
    raise AssertionError(f"no row of {figure} at {condition}")


# places and item text

@pytest.mark.parametrize("text, value, unit, place", [
    ("3.74567 ns (at most 3) at ss_hot vcm=0.6; 8 values from 2.7303 to 3.7457, 7 outside",
     3.74567, "ns", report.Place("ss_hot", {"vcm": 0.6})),
    ("2.910461 mV (at least 2, at most 10) at ff_cold vcm=0.6; 8 values from 2.9105 to 3.946",
     2.910461, "mV", report.Place("ff_cold", {"vcm": 0.6})),
    ("1 1 (at least 0.95) at ss vcm=0.54 vdd=1.08, mean of 40 samples", 1, "1",
     report.Place("ss", {"vcm": 0.54, "vdd": 1.08}, statistic="mean", samples=40)),
    ("2.108734 % (at most 20) at ss vcm=0.54 vdd=1.08 sample 2; 40 values from 0.012455 to 2.1087",
     2.108734, "%", report.Place("ss", {"vcm": 0.54, "vdd": 1.08}, sample=2)),
    ("4.714811 mV (at most 5) at ss vcm=0.54 vdd=1.08, sigma of 40 samples", 4.714811, "mV",
     report.Place("ss", {"vcm": 0.54, "vdd": 1.08}, statistic="sigma", samples=40)),
])
def test_item_text(text, value, unit, place):
    item = report.parse_item(text, {"tt", "ss", "ss_hot", "ff_cold"})
    assert (item.value, item.unit, item.place) == (value, unit, place)


@pytest.mark.parametrize("text, message", [
    ("3.74567 ns at ss_hot vcm=0.6", "cannot read the item text"),
    ("slow ns (at most 3) at ss_hot vcm=0.6", "cannot read the item text"),
    ("3.74567 ns (at most 3) at warm vcm=0.6", "no corner of the limits"),
    ("3.74567 ns (at most 3) at ss_hot vcm0.6", "cannot read the setting"),
    ("3.74567 ns (at most 3) at ss_hot vcm=fast", "cannot read the setting"),
    ("3.74567 ns (at most 3) at ss_hot vcm=0.6 vcm=0.7", "cannot read the setting"),
    ("3.74567 ns (at most 3) at ss_hot vcm=0.6 sample two", "cannot read the sample"),
    ("3.1 mV (at most 4) at ss_hot vcm=0.6, sigma over 40", "cannot read the statistic"),
    ("1998.717 um2 (at most 4000) at the bounding box of comparator", "no corner of the limits"),
    (None, "cannot read the item text"),
])
def test_item_text_garbled(text, message):
    with pytest.raises(SegoraError, match=message):
        report.parse_item(text, {"ss_hot"}, "report.json: item delay_rise")


def test_term_rows():
    assert report.term_row(Term("gm, pair_p", 68.153519, "uS")) == "| gm, pair_p | 68.15 uS |"
    assert report.term_row(Term("f, pair_p", 0.96855)) == "| f, pair_p | 0.9686 |"


# the configuration and its limits

def test_project_rows_count_with_the_limits(monkeypatch):
    monkeypatch.chdir(ROOT)
    limits = report.read_limits(Path("signoff/comparator.toml"))
    project = {"offset_sigma", "offset_sigma_typical", "hysteresis_sweep"}
    assert project | {"delay_rise", "offset_paper"} <= set(limits.rows)
    assert limits.files == (Path("signoff/comparator.toml"), Path("signoff/comparator.limits.toml"))
    assert "ss_hot" in limits.corners and "offset" in limits.benches and "comparator" in limits.cells


@pytest.mark.parametrize("name, change, message", [
    ("comparator.toml", lambda text: text.replace("comparator.limits", "absent.limits"),
     "absent.limits.toml: no such sign-off"),
    ("comparator.toml", lambda text: text.replace('include = "signoff/comparator.limits.toml"', "include = 3"),
     "include must name a file"),
    ("comparator.limits.toml", lambda text: 'include = "signoff/comparator.toml"\n' + text, "included twice"),
    ("comparator.toml", lambda text: text.replace('name = "offset_sigma"', 'name = "delay_rise"'),
     "row delay_rise is written twice"),
    ("comparator.toml", lambda text: text + '[[corner]]\nname = "tt"\n', "needs a name of its own"),
    ("comparator.toml", lambda text: text.replace('"offset.hyst_mv"', '"noise.hyst_mv"'),
     "figure noise.hyst_mv names no"),
    ("comparator.toml", lambda text: text + "[[spec]]\nmax = 3\n", "needs a name and a figure"),
    ("comparator.toml", lambda text: text.replace("[[bench]]", "[bench", 1), "not valid TOML"),
])
def test_garbled_configuration_fails(project, monkeypatch, name, change, message):
    path = Path("signoff") / name
    path.write_text(change(path.read_text()))
    with pytest.raises(SegoraError, match=message):
        make(standard(), monkeypatch)


# the factor

@pytest.mark.parametrize("value, simulation, within", [
    (1.49, 1.0, True), (1.51, 1.0, False), (1.0, 1.49, True), (1.0, 1.51, False), (1.5, 1.0, True),
])
def test_factor_limits(value, simulation, within):
    row = report.Row(predicted("delay_rise", "delay.tpd_rise_ns", value, "ns"), report.Simulated(simulation, "run"))
    assert row.within is within


@pytest.mark.parametrize("factor, within", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_factor_end_to_end(project, monkeypatch, factor, within):
    simulated = result_data()["figures"]["spec.supply_current_high"]
    prediction = predicted("supply_high", "supply.idd_high_ua", factor * simulated, "uA", "ff_hot")
    if within:
        text = make([prediction], monkeypatch)
    else:
        with pytest.raises(SegoraError, match=f"supply.idd_high_ua ratio {factor:.3f}"):
            make([prediction], monkeypatch)
        text = Path("doc/report.md").read_text()
    cells = table_row(text, "supply.idd_high_ua", "ff_hot, 1.2 V, vcm 0.6 V")
    assert cells[4] == f"{factor:.3f}"
    assert cells[5] == ("yes" if within else "no")
    assert cells[6] == "sign-off, row supply_current_high"


# the page against the committed one

def test_unchanged_page_passes_the_check(project, monkeypatch, capsys):
    text = make(standard(), monkeypatch)
    assert make(standard(), monkeypatch, check=True) == text
    assert "doc/report.md: the same as the page built from this sign-off" in capsys.readouterr().out


def test_page_changed_by_one_digit_fails_the_check(project, monkeypatch, capsys):
    text = make(standard(), monkeypatch)
    line = next(line for line in text.splitlines() if line.startswith("| delay.tpd_rise_ns | tt,"))
    assert "| 3.207 ns |" in line
    changed = text.replace(line, line.replace("| 3.207 ns |", "| 3.208 ns |"))
    Path("doc/report.md").write_text(changed)
    with pytest.raises(SegoraError, match=r"doc/report.md was not built from this sign-off"):
        make(standard(), monkeypatch, check=True)
    printed = capsys.readouterr().out.splitlines()
    assert "-" + line.replace("| 3.207 ns |", "| 3.208 ns |") in printed
    assert "+" + line in printed
    assert sum(entry[:1] in "-+" and not entry.startswith(("---", "+++")) for entry in printed if entry) == 2
    assert Path("doc/report.md").read_text() == changed


def test_missing_page_fails_the_check(project, monkeypatch):
    with pytest.raises(SegoraError, match=r"doc/report.md: no committed page to compare with"):
        make(standard(), monkeypatch, check=True)
    assert not Path("doc/report.md").exists()


def test_unreadable_page_fails_the_check(project, monkeypatch):
    Path("doc").mkdir()
    Path("doc/report.md").write_bytes(b"# Comparator\n\xff\xfe\n")
    with pytest.raises(SegoraError, match=r"doc/report.md: unreadable committed page"):
        make(standard(), monkeypatch, check=True)


# figures at one condition

def test_page_sets_every_prediction_beside_its_source(project, monkeypatch):
    text = make(standard(), monkeypatch)
    cells = table_row(text, "delay.tpd_rise_ns", "tt, 1.2 V, vcm 0.6 V")
    assert cells[3] == "3.207 ns" and cells[6] == "sign-off, rows delay_rise, delay_rise_paper"
    assert table_row(text, "delay.tpd_rise_ns", "ss_hot, 1.2 V, vcm 0.6 V")[3] == "3.746 ns"
    assert table_row(text, "hyst.hyst_mv", "tt, 1.2 V, vcm 0.6 V")[3] == "3.101 mV"
    assert table_row(text, "hyst.hyst_mv", "ff_hot, 1.2 V, vcm 1 V")[6] == "sign-off, row hysteresis_sweep"
    assert table_row(text, "comparator.area_um2", "layout")[3] == "1999 um2"
    assert table_row(text, "comparator.area_um2", "layout")[6] == "sign-off, comparator.area_um2 (lvs)"
    assert "generated by `segora report comparator`" in text
    assert "build/signoff/comparator/report.json (signoff 1.6c, verdict OPEN)" in text
    assert "signoff/comparator.toml and signoff/comparator.limits.toml" in text
    assert "| x | 3 ns |" in text
    assert "delay_rise = stand-in" in text
    assert not re.search(r"\b20\d\d\b", text)


@pytest.mark.parametrize("corner, at, figure, value", [
    ("ss", NOMINAL, "delay.tpd_rise_ns", "3.3 ns"),
    ("ff_hot", NOMINAL, "delay.tpd_rise_ns", "2.73 ns"),
    ("ss", {"vdd": 1.2, "vcm": 0.2}, "hyst.hyst_mv", "4.2 mV"),
    ("ss_hot", {"vdd": 1.2, "vcm": 1.0}, "hyst.hyst_mv", "7.302 mV"),
])
def test_figure_at_one_condition(project, monkeypatch, corner, at, figure, value):
    # none of these is where its row binds
    number, unit = value.split()
    prediction = predicted("stand_in", figure, float(number), unit, corner, at)
    condition = report.condition_text(prediction, report.read_limits(Path("signoff/comparator.toml")))
    assert table_row(make([prediction], monkeypatch), figure, condition)[3] == value


def test_sigma_at_one_point(project, monkeypatch):
    # 4.564 mV predicted against the sigma row's 4.714811 mV: ratio 0.96801
    text = make([predicted("offset_sigma", "offset.vos_mv", 4.564, "mV", "ss", LOW_SUPPLY)], monkeypatch)
    cells = table_row(text, "offset.vos_mv (sigma)", "ss, 1.08 V, vcm 0.54 V")
    assert cells[3:6] == ["4.715 mV", "0.968", "yes"]
    assert cells[6] == "sign-off, row offset_sigma (sigma of 40 samples)"


def test_sigma_without_sigma_row_fails(project, monkeypatch):
    # offset_paper holds a 3sigma at tt, which is no sigma figure
    prediction = predicted("offset_sigma", "offset.vos_mv", 3.4, "mV")
    message = (r"no sign-off figure for prediction offset_sigma \(offset.vos_mv sigma at tt, 1.2 V, vcm 0.6 V\); "
               r'a row of signoff/comparator.toml such as \{figure = "offset.vos_mv", stretch = true, samples = 40, '
               r'statistic = "sigma", corners = \["tt"\], at = \{vcm = 0.6\}\} would give it')
    with pytest.raises(SegoraError, match=message):
        make([prediction], monkeypatch)


def test_sample_lines_give_no_nominal_figure(project, monkeypatch):
    prediction = predicted("hysteresis_sample", "offset.hyst_mv", 4.0, "mV", "ss", LOW_SUPPLY)
    message = (r"no sign-off figure for prediction hysteresis_sample \(offset.hyst_mv at ss, 1.08 V, vcm 0.54 V\); "
               r'.* such as \{figure = "offset.hyst_mv", stretch = true, corners = \["ss"\], '
               r"at = \{vcm = 0.54, vdd = 1.08\}\}")
    with pytest.raises(SegoraError, match=message):
        make([prediction], monkeypatch)


def test_figure_at_no_condition_of_a_row_fails(project, monkeypatch):
    prediction = predicted("delay_cm", "delay.tpd_rise_ns", 3.0, "ns", "ss_hot", {"vdd": 1.2, "vcm": 1.15})
    with pytest.raises(SegoraError, match=r"prediction delay_cm \(delay.tpd_rise_ns at ss_hot, 1.2 V, vcm 1.15 V\)"
                                          r'.*corners = \["ss_hot"\], at = \{vcm = 1.15\}\} would give it'):
        make([prediction], monkeypatch)


@pytest.mark.parametrize("row, value", [("delay_rise", "3.1"), ("delay_rise", "3.3"), ("delay_rise_paper", "3.1"),
                                        ("delay_rise_paper", "3.3")])
def test_rows_that_disagree_fail(project, monkeypatch, row, value):
    replace_value(f"\n{row},tt vcm=0.6,3.2067", f"\n{row},tt vcm=0.6,{value}")
    if row == "delay_rise_paper":
        # the stretch row has this one value, which report.json gives as its worst too
        data = result_data()
        data["figures"]["spec.delay_rise_paper"] = float(value)
        notes = data["checks"]["spec"]["notes"]
        notes[:] = [note.replace("missed: 3.2067 ns", f"missed: {value} ns") for note in notes]
        write_result(data)
    first, second = (value, "3.2067") if row == "delay_rise" else ("3.2067", value)
    with pytest.raises(SegoraError, match=rf"rows disagree on delay.tpd_rise_ns at tt, 1.2 V, vcm 0.6 V "
                                          rf"\(delay_rise {first}, delay_rise_paper {second}\)"):
        make(standard()[:1], monkeypatch)


def test_rows_that_agree_pass(project, monkeypatch):
    replace_value("delay_rise,tt vcm=0.6,3.2067", "delay_rise,tt vcm=0.6,3.20670")
    cells = table_row(make(standard()[:1], monkeypatch), "delay.tpd_rise_ns", "tt, 1.2 V, vcm 0.6 V")
    assert cells[6] == "sign-off, rows delay_rise, delay_rise_paper"


@pytest.mark.parametrize("value", ["0", "-3.1005859375"])
def test_sign_off_figure_not_positive_fails(project, monkeypatch, value):
    replace_value("hysteresis,tt vcm=0.6,3.1005859375", f"hysteresis,tt vcm=0.6,{value}")
    with pytest.raises(SegoraError, match=rf"values.csv: row hysteresis: simulated hyst.hyst_mv is {float(value):g}"):
        make([predicted("hysteresis", "hyst.hyst_mv", 3.0, "mV")], monkeypatch)


# values.csv

@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value,unit", "the header is not row,where,value,unit,netlist"),
    ("ss vcm=0.6,3.30021,ns", "ss vcm=0.6,fast,ns", r"values.csv:3: value 'fast' of row delay_rise is not a number"),
    ("ss vcm=0.6,3.30021,ns", "ss vcm=0.6,nan,ns", r"values.csv:3: value 'nan' of row delay_rise is not a number"),
    ("delay_rise,ss vcm=0.6", "delay_rise,ss vcm0.6", r"values.csv:3: cannot read the setting 'vcm0.6'"),
    ("delay_rise,ss vcm=0.6", "delay_rise,warm vcm=0.6", r"values.csv:3: no corner of the limits in 'warm vcm=0.6'"),
    ("delay_rise,ss vcm=0.6", "delay_slow,ss vcm=0.6", r"values.csv:3: no row delay_slow in signoff/comparator.toml"),
    ("3.30021,ns,layout", "3.30021,ns", "values.csv:3: needs 5 fields, has 4"),
    ("3.30021,ns,layout", "3.30021,ps,layout", "values.csv:3: row delay_rise is in ns, not ps"),
    ("3.30021,ns,layout", "3.30021,ns,schematic", "measured on the schematic netlist, not the extracted layout"),
    ("the bounding box of comparator", "the die of comparator", "cannot read the place 'the die of comparator'"),
])
def test_garbled_values_fail(project, monkeypatch, old, new, message):
    replace_value(old, new)
    with pytest.raises(SegoraError, match=message):
        make(standard(), monkeypatch)
    assert not Path("doc/report.md").exists()


@pytest.mark.parametrize("row", ["hysteresis_sweep", "offset_sigma", "delay_rise_paper"])
def test_row_missing_from_values_fails(project, monkeypatch, row):
    VALUES.write_text("".join(line for line in VALUES.read_text().splitlines(keepends=True)
                              if not line.startswith(f"{row},")))
    with pytest.raises(SegoraError, match=rf"values.csv: no values of row\(s\) {row}, which signoff/comparator.toml"):
        make(standard(), monkeypatch)


@pytest.mark.parametrize("data", [b"row,where,value,unit,netlist\n\xff\xfe\n", b'row,where\n"tt vcm=0.6"x,1\n'])
def test_values_that_are_no_table_fail(project, monkeypatch, data):
    VALUES.write_bytes(data)
    with pytest.raises(SegoraError, match=r"values.csv: not a table of values"):
        make(standard(), monkeypatch)


def test_missing_values_fail(project, monkeypatch):
    VALUES.unlink()
    with pytest.raises(SegoraError, match=r"values.csv: no values of the sign-off; run `signoff run` first"):
        make(standard(), monkeypatch)


def test_values_of_another_run_fail(project, monkeypatch):
    replace_value("delay_rise,ss_hot vcm=0.6,3.74567", "delay_rise,ss_hot vcm=0.6,3.5")
    with pytest.raises(SegoraError, match=r"row delay_rise has no value 3.74567 at ss_hot vcm=0.6, which .*report.json "
                                          r"gives as its worst; the two files are not of one sign-off run"):
        make(standard(), monkeypatch)


# report.json

@pytest.mark.parametrize("row, kind", [("offset_sigma", "stretch row"), ("delay_rise_paper", "stretch row"),
                                       ("hysteresis", "row"), ("hysteresis_sweep", "row")])
def test_row_missing_from_result_fails(project, monkeypatch, row, kind):
    data = result_data()
    spec = data["checks"]["spec"]
    spec["items"] = [item for item in spec["items"] if item["name"] != row]
    spec["notes"] = [note for note in spec["notes"] if not note.startswith(f"stretch row {row},")]
    write_result(data)
    with pytest.raises(SegoraError, match=rf"report.json: no result of {kind} {row}, which signoff/comparator.toml "
                                          "has"):
        make(standard(), monkeypatch)


def leave_unmeasured(row, reason="vos_mv is -14.2, at most 12 by its sign alone"):
    """The sign-off's notes and figures for a stretch row that it did not measure, with its values left out."""
    data = result_data()
    spec = data["checks"]["spec"]
    spec["notes"] = [note for note in spec["notes"] if not note.startswith(f"stretch row {row},")]
    spec["notes"].append(f"stretch row {row}, not measured: {reason}")
    data["figures"].pop(f"spec.{row}", None)
    write_result(data)
    VALUES.write_text("".join(line for line in VALUES.read_text().splitlines(keepends=True)
                              if not line.startswith(f"{row},")))


def test_stretch_row_left_unmeasured_is_named_on_the_page(project, monkeypatch):
    leave_unmeasured("delay_rise_paper")
    page = make(standard(), monkeypatch)
    assert ("The sign-off left the stretch row delay_rise_paper unmeasured, and the page uses no figure of it: "
            "vos_mv is -14.2, at most 12 by its sign alone") in page


def test_binding_row_noted_as_unmeasured_fails(project, monkeypatch):
    data = result_data()
    data["checks"]["spec"]["notes"].append("stretch row hysteresis, not measured: no reason")
    write_result(data)
    with pytest.raises(SegoraError, match=r"report.json: hysteresis is not a stretch row of signoff/comparator.toml"):
        make(standard(), monkeypatch)


def test_prediction_of_an_unmeasured_row_fails(project, monkeypatch):
    # the offset predictions read offset_sigma, so an unmeasured offset_sigma leaves them without a figure
    leave_unmeasured("offset_sigma")
    with pytest.raises(SegoraError):
        make(standard(), monkeypatch)


def test_sign_off_figure_missing_fails(project, monkeypatch):
    data = result_data()
    del data["figures"]["spec.offset_sigma"]
    write_result(data)
    with pytest.raises(SegoraError, match=r"report.json: no figure spec.offset_sigma"):
        make(standard(), monkeypatch)


def test_area_missing_fails(project, monkeypatch):
    data = result_data()
    del data["figures"]["comparator.area_um2"]
    write_result(data)
    with pytest.raises(SegoraError, match=r"report.json: no figure comparator.area_um2"):
        make(standard(), monkeypatch)


def test_item_text_against_figure_fails(project, monkeypatch):
    data = result_data()
    data["figures"]["spec.delay_rise"] = 2.5
    write_result(data)
    with pytest.raises(SegoraError, match=r"item delay_rise: text .* does not agree with figure spec.delay_rise"):
        make(standard(), monkeypatch)


@pytest.mark.parametrize("change, message", [
    (lambda value: "{ not json", "not valid JSON"),
    (lambda value: json.dumps({k: v for k, v in value.items() if k != "figures"}), "no figures"),
    (lambda value: json.dumps({**value, "figures": {}}), "no figures"),
    (lambda value: json.dumps({**value, "figures": {**value["figures"], "spec.delay_rise": "3.7 ns"}}),
     r"figure spec.delay_rise = '3.7 ns' is not a number"),
    (lambda value: json.dumps({**value, "figures": {**value["figures"], "spec.hysteresis": None}}),
     "is not a number"),
    (lambda value: json.dumps({**value, "checks": {}}), "no list of checks.spec.items"),
    (lambda value: json.dumps({**value, "checks": {"spec": {**value["checks"]["spec"], "notes": "none"}}}),
     "checks.spec.notes is not a list"),
    (lambda value: "[1, 2]", "not a sign-off result"),
])
def test_garbled_result_fails(project, monkeypatch, change, message):
    RESULT.write_text(change(result_data()))
    with pytest.raises(SegoraError, match=message):
        make(standard(), monkeypatch)
    assert not Path("doc/report.md").exists()


def test_missing_result_fails(project, monkeypatch):
    RESULT.unlink()
    with pytest.raises(SegoraError, match=r"report.json: no sign-off results; run `signoff run` first"):
        make(standard(), monkeypatch)
    assert not Path("doc/report.md").exists()


# predictions

@pytest.mark.parametrize("prediction, message", [
    (predicted("delay_rise", "delay.tpd_rise_ns", 0.0, "ns"), "is not a positive number"),
    (predicted("delay_rise", "delay.tpd_rise_ns", 3000, "ps"), "is in ps, delay.tpd_rise_ns is in ns"),
    (predicted("delay_rise", "delay.tpd_slow_ns", 3.0, "ns"), "no row of signoff/comparator.toml"),
    (predicted("delay_rise", "delay.tpd_rise_ns", 3.0, "ns", "warm"), "no corner warm"),
    (Prediction("delay_rise", "delay.tpd_rise_ns", 3.0, "ns", "tt", NOMINAL, "t", ({"t_ns": 3.0},)),
     "term {'t_ns': 3.0} is not a Term"),
    (Prediction("delay_rise", "delay.tpd_rise_ns", 3.0, "ns", "tt", NOMINAL, "t", (Term("t", "3 ns"),)),
     "is not a Term with a number"),
])
def test_bad_prediction_fails(project, monkeypatch, prediction, message):
    with pytest.raises(SegoraError, match=message):
        make([prediction], monkeypatch)


def test_missing_block_module_fails():
    with pytest.raises(SegoraError, match=r"segora/blocks/noblock.py: no hand design"):
        report.block_predictions("noblock")


# open items

def missing_delay():
    return [predicted("delay_rise", "delay.tpd_rise_ns", 1.0, "ns"), standard()[-1]]


def test_miss_named_in_pending_passes(project, monkeypatch):
    PENDING.write_text(OTHER_ROW + "segora:report:comparator   delay.tpd_rise_ns ratio 0.312 at tt, the slewing "
                                   "term leaves out the wiring\n")
    text = make(missing_delay(), monkeypatch)
    assert table_row(text, "delay.tpd_rise_ns", "tt, 1.2 V, vcm 0.6 V")[5] == "no"
    assert "1 of 2 predictions lie outside" in text


def test_miss_without_pending_row_fails(project, monkeypatch):
    with pytest.raises(SegoraError, match=r"no row segora:report:comparator; add\n.*delay.tpd_rise_ns ratio 0.312"):
        make(missing_delay(), monkeypatch)
    assert Path("doc/report.md").exists()


@pytest.mark.parametrize("reason, message", [
    ("no prediction of the comparator is compared with simulation yet", "does not name delay.tpd_rise_ns ratio 0.312"),
    ("delay.tpd_rise_ns ratio 0.350 at tt", "does not name delay.tpd_rise_ns ratio 0.312"),
    ("delay.tpd_rise_ns ratio 0.312, hyst.hyst_mv ratio 1.620", "names hyst.hyst_mv ratio 1.620, which is not a miss"),
])
def test_miss_not_named_fails(project, monkeypatch, reason, message):
    PENDING.write_text(OTHER_ROW + f"segora:report:comparator   {reason}\n")
    with pytest.raises(SegoraError, match=message):
        make(missing_delay(), monkeypatch)


def test_pending_row_without_miss_fails(project, monkeypatch):
    PENDING.write_text(OTHER_ROW + "segora:report:comparator   delay.tpd_rise_ns ratio 0.312\n")
    with pytest.raises(SegoraError, match=r"row segora:report:comparator is listed, but every prediction is within"):
        make(standard(), monkeypatch)


def test_no_miss_no_row_passes(project, monkeypatch):
    text = make(standard(), monkeypatch)
    assert "Every prediction lies within a factor of 1.5" in text


def test_pending_row_twice_fails(project, monkeypatch):
    row = "segora:report:comparator   delay.tpd_rise_ns ratio 0.312\n"
    PENDING.write_text(OTHER_ROW + row + row)
    with pytest.raises(SegoraError, match="listed twice"):
        make(missing_delay(), monkeypatch)


def test_missing_pending_fails(project, monkeypatch):
    PENDING.unlink()
    with pytest.raises(SegoraError, match=r"signoff/pending: no list of open items"):
        make(standard(), monkeypatch)


def test_arguments():
    parser = argparse.ArgumentParser()
    report.add_arguments(parser)
    args = parser.parse_args(["comparator"])
    assert (args.build, args.pending, args.doc, args.sizing) == (Path("build"), PENDING, None, None)


# the netlist that sign-off ran

def test_netlist_changed_since_sign_off_fails(project, monkeypatch):
    NETLIST.write_text(NETLIST_TEXT.replace("OUT", "OUT IBIAS2"))
    with pytest.raises(SegoraError, match="comparator.spice: differs from the netlist that sign-off ran"):
        make(standard(), monkeypatch)


def test_netlist_missing_fails(project, monkeypatch):
    NETLIST.unlink()
    with pytest.raises(SegoraError, match="comparator.spice: no rendered netlist"):
        make(standard(), monkeypatch)


def test_netlist_hash_not_recorded_fails(project, monkeypatch):
    data = result_data()
    del data["inputs"][NETLIST.as_posix()]
    write_result(data)
    with pytest.raises(SegoraError, match="does not record the hash of build/netlist/comparator.spice"):
        make(standard(), monkeypatch)
