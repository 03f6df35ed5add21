import argparse
import hashlib
import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from segora import ngspice, report
from segora.errors import SegoraError
from segora.prediction import Prediction

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "report"
BENCHES = ("delay", "supply", "hyst", "offset")
RESULT = Path("build/signoff/comparator/report.json")
PENDING = Path("signoff/pending")
OTHER_ROW = "segora:refine                        the refinement over the templated benches is not built yet\n"
NOMINAL = {"vdd": 1.2, "vcm": 0.6}

OWN = {
    "delay": {"tpd_rise_ns": 3.2067, "tpd_fall_ns": 2.99488},
    "supply": {"idd_high_ua": 117.31, "idd_low_ua": 109.67},
    "hyst": {"hyst_mv": 3.1},
}


def offset_of(seed):
    return 3.0 * np.sin(seed * 1.7) + 0.2


def predicted(name, figure, value, unit, corner="tt", at=NOMINAL):
    return Prediction(name, figure, value, unit, corner, dict(at), f"{name} = stand-in", {"x": (value, unit)})


def standard():
    return [
        predicted("delay_rise", "delay.tpd_rise_ns", 3.0, "ns"),
        predicted("delay_rise_bind", "delay.tpd_rise_ns", 3.5, "ns", "ss_hot", {"vcm": 0.6}),
        predicted("supply_high", "supply.idd_high_ua", 120, "uA", "ff_hot", {"vcm": 0.6}),
        predicted("hysteresis", "hyst.hyst_mv", 3.5, "mV"),
        predicted("offset_sigma", "offset.vos_mv", 2.5, "mV"),
        predicted("area", "comparator.area_um2", 2100, "um2", "tt", {}),
    ]


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A working folder with the limits, an empty list of open items, a sign-off result and a fake runner."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "comparator.limits.toml", tmp_path / "signoff")
    PENDING.write_text(OTHER_ROW)
    signoff = tmp_path / "build" / "signoff" / "comparator"
    (signoff / "netlists").mkdir(parents=True)
    shutil.copy(CASES / "comparator.spice", signoff / "netlists")
    benches = tmp_path / "build" / "benches" / "comparator"
    benches.mkdir(parents=True)
    data = json.loads((CASES / "report.json").read_text())
    for bench in BENCHES:
        shutil.copy(CASES / "bench.sp", benches / f"{bench}.sp")
        digest = hashlib.sha256((benches / f"{bench}.sp").read_bytes()).hexdigest()
        data["inputs"][f"build/benches/comparator/{bench}.sp"] = digest
    RESULT.write_text(json.dumps(data))

    monkeypatch.setattr(ngspice, "models_path", lambda kit="sky130": Path("/kit/models.lib"))
    state = {"own": {bench: dict(values) for bench, values in OWN.items()}, "printed": dict(NOMINAL),
             "offset": offset_of, "jobs": []}

    def run_all(jobs, root, workers=None):
        folders = []
        for job in jobs:
            state["jobs"].append(job)
            folder = Path(root) / job.name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ngspice.DECK).write_text(job.deck)
            bench = job.name.split("/")[0]
            if bench == "offset":
                seed = int(job.name.rsplit("_", 1)[1])
                figures = {"vos_mv": state["offset"](seed), "hyst_mv": 3.0}
            else:
                figures = state["own"][bench]
            lines = [f"{key} = {value:.10e}" for key, value in {**state["printed"], **figures}.items()]
            (folder / ngspice.LOG).write_text("\n".join(lines + [ngspice.DONE]) + "\n")
            folders.append(folder)
        return folders

    monkeypatch.setattr(ngspice, "run_all", run_all)
    return state


def result_data():
    return json.loads(RESULT.read_text())


def write_result(data):
    RESULT.write_text(json.dumps(data))


def make(predictions, monkeypatch, jobs=None):
    monkeypatch.setattr(report, "block_predictions", lambda block, sizing=None, build=None: predictions)
    args = argparse.Namespace(block="comparator", build=Path("build"), sizing=None, doc=Path("doc/report.md"),
                              pending=PENDING, jobs=jobs)
    report.run(args)
    return Path("doc/report.md").read_text()


def table_row(text, figure, condition):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 7 and cells[0] == figure and cells[1] == condition:
            return cells
    raise AssertionError(f"no row of {figure} at {condition}")


# item text

@pytest.mark.parametrize("text, value, unit, corner, at, sample", [
    ("3.74567 ns (at most 3) at ss_hot vcm=0.6; 8 values from 2.7303 to 3.7457, 7 outside",
     3.74567, "ns", "ss_hot", {"vcm": 0.6}, None),
    ("2.910461 mV (at least 2, at most 10) at ff_cold vcm=0.6; 8 values from 2.9105 to 3.946",
     2.910461, "mV", "ff_cold", {"vcm": 0.6}, None),
    ("1 1 (at least 0.95) at ss vcm=0.54 vdd=1.08, mean of 40 samples", 1, "1", "ss", {"vcm": 0.54, "vdd": 1.08},
     None),
    ("2.108734 % (at most 20) at ss vcm=0.54 vdd=1.08 sample 2; 40 values from 0.012455 to 2.1087",
     2.108734, "%", "ss", {"vcm": 0.54, "vdd": 1.08}, 2),
])
def test_item_text(text, value, unit, corner, at, sample):
    item = report.parse_item(text, {"tt", "ss", "ss_hot", "ff_cold"})
    assert (item.value, item.unit, item.corner, item.at, item.sample) == (value, unit, corner, at, sample)


@pytest.mark.parametrize("value, text", [
    (68.153519, "68.15"),
    ({"c_ff": 13.5708799, "t_ns": 0.342388}, "c_ff 13.57, t_ns 0.3424"),
    ({"pair_p": {"share": 0.96855, "area_um2": 9.394}, "load": {"share": 1.0}},
     "pair_p: share 0.9686, area_um2 9.394; load: share 1"),
    ({"value": 2.5, "unit": "uA"}, "2.5 uA"),
])
def test_term_text(value, text):
    assert report.term_text(value) == text


@pytest.mark.parametrize("text, message", [
    ("3.74567 ns at ss_hot vcm=0.6", "cannot read the item text"),
    ("slow ns (at most 3) at ss_hot vcm=0.6", "cannot read the item text"),
    ("3.74567 ns (at most 3) at warm vcm=0.6", "no corner of the limits"),
    ("3.74567 ns (at most 3) at ss_hot vcm0.6", "cannot read the setting"),
    ("3.74567 ns (at most 3) at ss_hot vcm=fast", "cannot read the setting"),
    ("1998.717 um2 (at most 4000) at the bounding box of comparator", "no corner of the limits"),
    (None, "cannot read the item text"),
])
def test_item_text_garbled(text, message):
    with pytest.raises(SegoraError, match=message):
        report.parse_item(text, {"ss_hot"}, "report.json: item delay_rise")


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
    prediction = predicted("supply_high", "supply.idd_high_ua", factor * simulated, "uA", "ff_hot", {"vcm": 0.6})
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


# simulated figures

def test_page_sets_every_prediction_beside_its_source(project, monkeypatch):
    text = make(standard(), monkeypatch, jobs=4)
    runs = "build/run/report"
    assert table_row(text, "delay.tpd_rise_ns", "tt, 1.2 V, vcm 0.6 V")[3] == "3.207 ns"
    assert table_row(text, "delay.tpd_rise_ns", "tt, 1.2 V, vcm 0.6 V")[6] == f"{runs}/delay/tt_vcm_0.6_vdd_1.2"
    assert table_row(text, "delay.tpd_rise_ns", "ss_hot, 1.2 V, vcm 0.6 V")[6] == "sign-off, row delay_rise"
    assert table_row(text, "delay.tpd_rise_ns", "ss_hot, 1.2 V, vcm 0.6 V")[3] == "3.746 ns"
    assert table_row(text, "comparator.area_um2", "layout")[3] == "1999 um2"
    assert table_row(text, "comparator.area_um2", "layout")[6] == "sign-off, comparator.area_um2 (lvs)"
    sigma = np.std([offset_of(seed) for seed in range(1, 41)], ddof=1)
    cells = table_row(text, "offset.vos_mv (sigma)", "tt, 1.2 V, vcm 0.6 V")
    assert cells[3] == f"{sigma:.4g} mV"
    assert cells[6] == f"{runs}/offset/tt_vcm_0.6_vdd_1.2_seed_1 to tt_vcm_0.6_vdd_1.2_seed_40"
    assert "generated by `segora report comparator`" in text
    assert "build/signoff/comparator/report.json (signoff 1.6c, verdict OPEN)" in text
    assert "42 ngspice runs" in text
    assert "delay_rise = stand-in" in text
    assert not re.search(r"\b20\d\d\b", text)


def test_own_runs_one_bench_one_condition(project, monkeypatch):
    make(standard(), monkeypatch)
    names = [job.name for job in project["jobs"]]
    assert names[:2] == ["delay/tt_vcm_0.6_vdd_1.2", "hyst/tt_vcm_0.6_vdd_1.2"]
    assert names[2:] == [f"offset/tt_vcm_0.6_vdd_1.2_seed_{seed}" for seed in range(1, 41)]
    delay = project["jobs"][0].deck.splitlines()
    assert delay[1:6] == [".lib /kit/models.lib tt", ".temp 27", ".param vcm=0.6", ".param vdd=1.2",
                          ".include cells.spice"]
    assert delay[delay.index(".control") + 1] == "set num_threads=1"
    assert delay[delay.index(".endc") - 1] == f"echo {ngspice.DONE}"
    assert delay[delay.index(".endc") + 1:] == [".param vcm=0.6", ".param vdd=1.2", ".end"]
    sample = project["jobs"][9].deck.splitlines()
    assert sample[1:4] == [".lib /kit/models.lib tt_mm", ".option seed=8", ".temp 27"]
    assert project["jobs"][0].files["cells.spice"] == (CASES / "comparator.spice").read_text()


@pytest.mark.parametrize("text", ["* no control block\n.end\n", ".control\n.endc\n.control\n.endc\n.end\n",
                                  ".end\n.control\nop\n.endc\n"])
def test_bench_without_one_control_block_fails(text):
    with pytest.raises(SegoraError, match="needs exactly one .control block"):
        report.compose("comparator", "delay", text, "/kit/models.lib", {"name": "tt", "process": "tt", "temp": 27},
                       NOMINAL)


def test_no_own_run_when_sign_off_has_every_figure(project, monkeypatch):
    make([predicted("area", "comparator.area_um2", 2000, "um2", "tt", {})], monkeypatch)
    assert project["jobs"] == []


def test_run_at_another_condition_fails(project, monkeypatch):
    project["printed"]["vcm"] = 1.15
    with pytest.raises(SegoraError, match=r"delay/tt_vcm_0.6_vdd_1.2: ran at vcm 1.15, not 0.6"):
        make(standard()[:1], monkeypatch)


@pytest.mark.parametrize("value", [0.0, -3.1])
def test_own_figure_not_positive_fails(project, monkeypatch, value):
    project["own"]["hyst"]["hyst_mv"] = value
    with pytest.raises(SegoraError, match=rf"hyst/tt_vcm_0.6_vdd_1.2: simulated hyst.hyst_mv is {value:g}"):
        make(standard(), monkeypatch)


@pytest.mark.parametrize("value", [0.0, -2.910461])
def test_sign_off_figure_not_positive_fails(project, monkeypatch, value):
    data = result_data()
    data["figures"]["spec.hysteresis"] = value
    item = next(item for item in data["checks"]["spec"]["items"] if item["name"] == "hysteresis")
    item["text"] = item["text"].replace("2.910461", f"{value:g}")
    write_result(data)
    prediction = predicted("hysteresis", "hyst.hyst_mv", 3.0, "mV", "ff_cold", {"vcm": 0.6})
    with pytest.raises(SegoraError, match=rf"report.json: row hysteresis: simulated hyst.hyst_mv is {value:g}"):
        make([prediction], monkeypatch)


def test_equal_offsets_fail(project, monkeypatch):
    project["offset"] = lambda seed: 2.0
    with pytest.raises(SegoraError, match=r"simulated sigma of offset.vos_mv is 0"):
        make(standard(), monkeypatch)


def test_own_figure_missing_fails(project, monkeypatch):
    del project["own"]["delay"]["tpd_rise_ns"]
    with pytest.raises(SegoraError, match=r"delay/tt_vcm_0.6_vdd_1.2: figure tpd_rise_ns is missing"):
        make(standard(), monkeypatch)


def test_sign_off_figure_missing_fails(project, monkeypatch):
    data = result_data()
    del data["figures"]["spec.delay_rise"]
    write_result(data)
    with pytest.raises(SegoraError, match=r"report.json: no figure spec.delay_rise"):
        make(standard(), monkeypatch)


def test_area_missing_fails(project, monkeypatch):
    data = result_data()
    del data["figures"]["comparator.area_um2"]
    write_result(data)
    with pytest.raises(SegoraError, match=r"report.json: no figure comparator.area_um2"):
        make(standard(), monkeypatch)


def test_figure_nowhere_fails(project, monkeypatch):
    # a sampled figure that is not a sigma: sign-off gives a statistic of it and the report runs no such bench
    prediction = predicted("agreement", "offset.vos_agreement_pct", 2.0, "%", "tt", {"vcm": 0.6})
    with pytest.raises(SegoraError, match=r"no simulated figure for offset.vos_agreement_pct at tt"):
        make([prediction], monkeypatch)


def test_figure_at_another_corner_is_simulated(project, monkeypatch, capsys):
    prediction = predicted("delay_cold", "delay.tpd_rise_ns", 2.0, "ns", "ss_cold", {"vcm": 0.6})
    with pytest.raises(SegoraError, match="segora:report:comparator"):
        make([prediction], monkeypatch)
    assert "delay.tpd_rise_ns ratio 0.624 (ss_cold, 1.2 V, vcm 0.6 V)" in capsys.readouterr().out


def test_item_text_against_figure_fails(project, monkeypatch):
    data = result_data()
    data["figures"]["spec.delay_rise"] = 2.5
    write_result(data)
    with pytest.raises(SegoraError, match=r"item delay_rise: text .* does not agree with figure spec.delay_rise"):
        make(standard(), monkeypatch)


def test_changed_bench_fails(project, monkeypatch):
    path = Path("build/benches/comparator/hyst.sp")
    path.write_text(path.read_text().replace("op", "op\nprint vdd"))
    with pytest.raises(SegoraError, match=r"hyst.sp: differs from the bench that sign-off ran"):
        make(standard(), monkeypatch)


def test_missing_netlist_fails(project, monkeypatch):
    Path("build/signoff/comparator/netlists/comparator.spice").unlink()
    with pytest.raises(SegoraError, match=r"netlists/comparator.spice: no extracted netlist"):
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


@pytest.mark.parametrize("prediction, message", [
    (predicted("delay_rise", "delay.tpd_rise_ns", 0.0, "ns"), "is not a positive number"),
    (predicted("delay_rise", "delay.tpd_rise_ns", 3000, "ps"), "is in ps, delay.tpd_rise_ns is in ns"),
    (predicted("delay_rise", "delay.tpd_slow_ns", 3.0, "ns"), "no row of signoff/comparator.limits.toml"),
    (predicted("delay_rise", "delay.tpd_rise_ns", 3.0, "ns", "warm"), "no corner warm"),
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
    assert (args.build, args.pending, args.doc, args.jobs) == (Path("build"), PENDING, None, None)
    args = parser.parse_args(["comparator", "--jobs", "0"])
    with pytest.raises(SegoraError, match="--jobs 0"):
        args.run(args)
