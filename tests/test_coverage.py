import argparse
import math
import shutil
from pathlib import Path

import pytest

from segora import cli, coverage, ngspice, render
from segora.errors import SegoraError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "coverage"
VCMS = [0.05, 0.6, 1.15]
CONDITIONS = ["ss_cold, 1.08 V", "ss_cold, 1.20 V", "ff_hot, 1.08 V", "ff_hot, 1.20 V"]


# written inputs

def copy_case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "good", folder)
    return folder


def set_value(folder, sweep, vcm, column, value):
    path = folder / f"{sweep}.dat"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    for index, line in enumerate(lines[1:], 1):
        words = line.split()
        if math.isclose(float(words[0]), vcm):
            words[header.index(column)] = value if isinstance(value, str) else f"{value:.9e}"
            lines[index] = " " + "  ".join(words)
            break
    else:
        raise AssertionError(f"no row at {vcm} in {path}")
    path.write_text("\n".join(lines) + "\n")


def set_gain(folder, vcm, gain):
    for sweep, sign in (("plus", 1), ("minus", -1)):
        set_value(folder, sweep, vcm, "z1", 0.55 - sign * gain * coverage.HALF_DIFFERENTIAL_V)
        set_value(folder, sweep, vcm, "z2", 0.55 + sign * gain * coverage.HALF_DIFFERENTIAL_V)


def judged(folder):
    return coverage.judge("written", coverage.read_run(folder, VCMS), 0.6)


def edit_file(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))


# judgement

def test_written_case_passes(tmp_path):
    result = judged(copy_case(tmp_path))
    assert result.failures == []
    assert result.least_vds() == (0.15, "native", "XA1", 1.15)
    assert result.ranges("lvt PMOS") == [(0.05, 0.6)]
    assert result.ranges("native") == [(0.05, 1.15)]
    assert result.ranges("lvt NMOS") == [(0.6, 1.15)]
    assert [point.gain for point in result.points] == pytest.approx([2.0, 4.0, 1.5])


@pytest.mark.parametrize("vds, fails", [(0.099, True), (0.101, False)])
def test_vds_of_a_pair_that_carries(tmp_path, vds, fails):
    folder = copy_case(tmp_path)
    set_value(folder, "minus", 1.15, "vds_xa2", vds)
    result = judged(folder)
    assert result.point(1.15).pairs["native"].carries
    if fails:
        assert len(result.failures) == 1
        assert "native pair" in result.failures[0] and "0.099 V on XA2 at 1.15 V" in result.failures[0]
    else:
        assert result.failures == []


def test_tiny_vds_where_the_pair_does_not_carry(tmp_path):
    folder = copy_case(tmp_path)
    for sweep in coverage.SWEEPS:
        set_value(folder, sweep, 0.05, "vds_xn1", 0.001)
    result = judged(folder)
    assert not result.point(0.05).pairs["lvt NMOS"].carries
    assert result.failures == []


@pytest.mark.parametrize("share, fails", [(0.099, False), (0.101, True)])
def test_share_that_counts_as_carrying(tmp_path, share, fails):
    folder = copy_case(tmp_path)
    others = 100e-6 + 1e-9
    for sweep in coverage.SWEEPS:
        for device in ("xa1", "xa2"):
            set_value(folder, sweep, 1.15, f"gm_{device}", share / (1 - share) * others)
        set_value(folder, sweep, 1.15, "vds_xa1", 0.05)
    result = judged(folder)
    assert result.point(1.15).pairs["native"].share == pytest.approx(share)
    assert bool(result.failures) == fails


@pytest.mark.parametrize("cascode_vds, fails", [(0.049, False), (0.051, True)])
def test_native_pair_counts_only_through_a_saturated_cascode(tmp_path, cascode_vds, fails):
    folder = copy_case(tmp_path)
    set_value(folder, "plus", 1.15, "vds_xa1", 0.01)
    set_value(folder, "minus", 1.15, "vds_xac2", cascode_vds)
    result = judged(folder)
    assert result.point(1.15).pairs["native"].passes == fails
    assert bool(result.failures) == fails


PLACES = [
    ("plus", 0.05, "vds_xp2", "lvt PMOS", "XP2"),
    ("minus", 0.6, "vds_xn1", "lvt NMOS", "XN1"),
    ("minus", 1.15, "vds_xa2", "native", "XA2"),
    ("plus", 0.6, "vds_xa1", "native", "XA1"),
]


@pytest.mark.parametrize("lower, higher", [(a, b) for a in range(len(PLACES)) for b in range(len(PLACES)) if a != b])
def test_least_vds_wherever_it_is(tmp_path, lower, higher):
    folder = copy_case(tmp_path)
    set_value(folder, *PLACES[higher][:3], 0.13)
    set_value(folder, *PLACES[lower][:3], 0.12)
    sweep, vcm, _, pair, device = PLACES[lower]
    result = judged(folder)
    assert result.least_vds() == (0.12, pair, device, vcm)
    assert result.failures == []


@pytest.mark.parametrize("gain, fails", [(1.199, True), (1.201, False)])
def test_gain_floor(tmp_path, gain, fails):
    folder = copy_case(tmp_path)
    set_gain(folder, 1.15, gain)
    result = judged(folder)
    assert result.floor(result.point(1.15)) == pytest.approx(1.2, rel=1e-4)
    if fails:
        assert len(result.failures) == 1
        assert "gain to Z2-Z1 below its floor" in result.failures[0] and "at 1.15 V" in result.failures[0]
    else:
        assert result.failures == []


@pytest.mark.parametrize("low_vcm", [0.05, 1.15])
def test_least_gain_margin_wherever_it_is(tmp_path, low_vcm):
    folder = copy_case(tmp_path)
    floors = {0.05: 1.5, 1.15: 1.2}
    for vcm, floor in floors.items():
        set_gain(folder, vcm, floor * (1.2 if vcm == low_vcm else 1.3))
    ratio, point = judged(folder).least_gain_margin()
    assert point.vcm == low_vcm
    assert ratio == pytest.approx(1.2, rel=1e-4)


def test_no_gain_at_the_reference(tmp_path):
    folder = copy_case(tmp_path)
    set_gain(folder, 0.6, -4.0)
    result = judged(folder)
    assert len(result.failures) == 1 and "no differential gain" in result.failures[0]
    assert result.least_gain_margin() is None


def test_reference_point_missing(tmp_path):
    sweeps = coverage.read_run(copy_case(tmp_path), VCMS)
    with pytest.raises(SegoraError, match="no point at the reference common mode 0.5 V"):
        coverage.judge("written", sweeps, 0.5)


# ngspice outputs

def drop_column(folder, sweep, column, keep_header=False):
    path = folder / f"{sweep}.dat"
    rows = [line.split() for line in path.read_text().splitlines()]
    index = rows[0].index(column)
    for words in rows[1:] if keep_header else rows:
        del words[index]
    path.write_text("\n".join(" ".join(words) for words in rows) + "\n")


def drop_last_row(folder, sweep):
    path = folder / f"{sweep}.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")


BROKEN = {
    "no log": (lambda folder: (folder / ngspice.LOG).unlink(), "no ngspice.out"),
    "ngspice error": (lambda folder: shutil.copy(CASES / "error.out", folder / ngspice.LOG), "Error: no such vector"),
    "stopped early": (lambda folder: shutil.copy(CASES / "stopped.out", folder / ngspice.LOG), "stopped before"),
    "warning": (lambda folder: edit_file(folder / ngspice.LOG, "No. of Data Rows : 3\n",
                                         "No. of Data Rows : 3\nWarning: singular matrix\n"), "Warning: singular"),
    "no sweep": (lambda folder: (folder / "minus.dat").unlink(), "no minus.dat"),
    "empty sweep": (lambda folder: (folder / "plus.dat").write_text(""), "plus.dat: vector v-sweep is missing"),
    "missing vector": (lambda folder: drop_column(folder, "plus", "gm_xa1"), "plus.dat: vector gm_xa1 is missing"),
    "garbled line": (lambda folder: set_value(folder, "minus", 0.6, "id_xn1", "6.0X0e-06"),
                     "minus.dat: line 3 cannot be read"),
    "short line": (lambda folder: drop_column(folder, "plus", "vds_xn2", keep_header=True),
                   "plus.dat: line 2 cannot be read"),
    "not a number": (lambda folder: set_value(folder, "plus", 0.6, "gm_xn2", float("nan")),
                     "plus.dat: line 3 cannot be read"),
    "point missing": (lambda folder: drop_last_row(folder, "minus"), "minus.dat: 2 sweep points, expected 3"),
    "wrong point": (lambda folder: set_value(folder, "plus", 0.6, "v-sweep", 0.61),
                    "plus.dat: sweep point 0.61 V where 0.6 V was expected"),
}


@pytest.mark.parametrize("fault", BROKEN)
def test_broken_output_fails(tmp_path, fault):
    folder = copy_case(tmp_path)
    damage, message = BROKEN[fault]
    damage(folder)
    with pytest.raises(SegoraError) as caught:
        coverage.read_run(folder, VCMS)
    assert str(caught.value).startswith(str(folder))
    assert message in str(caught.value)


def test_written_comparison_of_the_cascodes(tmp_path):
    gains, delays = coverage.read_case(CASES / "case", 1.15, 1.2)
    assert gains["cascoded"] == pytest.approx(1.5866, rel=1e-4)
    assert gains["bare"] == pytest.approx(0.48155, rel=1e-4)
    # input at vcm halfway through its 10 ps edges; OUT at 0.6 V by linear interpolation between written points
    assert delays["rise_cascoded"] == pytest.approx(22.0e-9 - 20.005e-9, abs=1e-15)
    assert delays["fall_cascoded"] == pytest.approx(62.5e-9 - 60.005e-9, abs=1e-15)
    assert delays["rise_bare"] is None and delays["fall_bare"] is None
    case, failures = coverage.judge_case("written", 1.15, gains, delays)
    assert failures == [] and case.ratio == pytest.approx(3.2948, rel=1e-3)


@pytest.mark.parametrize("cascoded, fails", [(0.999, True), (1.001, False)])
def test_cascode_gain_ratio(cascoded, fails):
    _, failures = coverage.judge_case("written", 1.15, {"cascoded": cascoded, "bare": 0.5}, {})
    assert bool(failures) == fails


def test_comparison_fails_when_the_cascoded_comparator_does_not_switch(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASES / "case", folder)
    lines = (folder / "case_tran.dat").read_text().splitlines()
    flat = [lines[0]] + [" ".join(line.split()[:2] + ["0", line.split()[3]]) for line in lines[1:]]
    (folder / "case_tran.dat").write_text("\n".join(flat) + "\n")
    with pytest.raises(SegoraError, match="with its native cascodes does not switch"):
        coverage.read_case(folder, 1.15, 1.2)


@pytest.mark.parametrize("old, new, message", [
    ("v(out_bare)", "v(out_other)", r"vector v\(out_bare\) is missing"),
    ("2.100000000e-08", "2.1e-08x", "line 5 cannot be read"),
    (" 1.200000000e+00 2.000000000e-01", " nan 2.000000000e-01", "line 5 cannot be read"),
])
def test_garbled_waveform_fails(tmp_path, old, new, message):
    folder = tmp_path / "case"
    shutil.copytree(CASES / "case", folder)
    path = folder / "case_tran.dat"
    assert path.read_text().count(old) == 1, old
    edit_file(path, old, new)
    with pytest.raises(SegoraError, match=message):
        coverage.read_case(folder, 1.15, 1.2)


def test_missing_waveform_fails(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASES / "case", folder)
    (folder / "case_tran.dat").unlink()
    with pytest.raises(SegoraError, match="no case_tran.dat"):
        coverage.read_case(folder, 1.15, 1.2)


# netlist and decks

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        render.render("comparator", build)
    return build / "netlist" / "comparator.spice"


def edited_netlist(tmp_path, netlist, old, new):
    path = tmp_path / "comparator.spice"
    text = netlist.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))
    return path


def test_variants(netlist):
    circuit = coverage.read_circuit(netlist)
    static = coverage.variant(circuit, hysteresis=False, cascodes=True, name="comparator_static")
    assert ".subckt comparator_static VDD VSS INP INN IBIAS OUT" in static
    assert "\nXH1 Z1 VDD HS VDD " in static and "\nXH2 Z2 VDD HS VDD " in static
    assert "\nXAC1 FP1 VCA AD1 VSS " in static

    bare = coverage.variant(circuit, hysteresis=True, cascodes=False, name="comparator_bare")
    assert "\nXAC1 " not in bare and "\nXAC2 " not in bare
    assert "\nXA1 FP1 INP SA VSS " in bare and "\nXA2 FP2 INN SA VSS " in bare
    assert "\nXH1 Z1 OUT HS VDD " in bare and "\nXH2 Z2 OB HS VDD " in bare


@pytest.mark.parametrize("old, new, message", [
    ("XAC2 FP2 VCA AD2", "XAC3 FP2 VCA AD2", "no device XAC2 in subcircuit comparator"),
    ("XAC1 FP1 VCA AD1", "XAC1 FP1 VCA AD2", "cascode XAC1 does not sit on the drain of XA1"),
    ("XN2 FP2 INN SN", "XN2 FP2 INN SN2", "XN1 and XN2 do not share a source node"),
    ("XH2 Z2 OB HS", "XH1 Z2 OB HS", "device XH1 appears twice"),
    (".subckt comparator VDD", ".subckt comparator VCC", "port VCC"),
])
def test_netlist_faults(tmp_path, netlist, old, new, message):
    path = edited_netlist(tmp_path, netlist, old, new)
    with pytest.raises(SegoraError) as caught:
        coverage.read_circuit(path)
    assert str(caught.value).startswith(str(path)) and message in str(caught.value)


def test_sweep_deck(netlist, monkeypatch):
    monkeypatch.chdir(ROOT)
    spec = coverage.specification.read("comparator")
    circuit = coverage.read_circuit(netlist)
    condition = coverage.conditions(spec)[0]
    assert (condition.name, condition.process, condition.temp, condition.vdd) == ("ss_cold_1v08", "ss", -40, 1.08)
    deck = coverage.sweep_deck(circuit, spec, condition, coverage.grid(0.05, 1.15))
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss\n" in deck
    assert ".temp -40\n" in deck and "vsup vdd 0 1.08\n" in deck and "ibias vdd ibias 5u\n" in deck
    assert deck.count("dc vcm 0.05 1.15 0.01\n") == 2
    assert "let gm_xa1 = @m.xdut.xa1.msky130_fd_pr__nfet_03v3_nvt[gm]\n" in deck
    assert "let vds_xp1 = v(xdut.sp) - v(xdut.fn1)\n" in deck
    assert "set num_threads=1\n" in deck and "set ngbehavior=hsa\n" in ngspice.SPICEINIT


def test_models_need_pdk_root(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SegoraError, match="PDK_ROOT is not set"):
        coverage.models_path(coverage.specification.read("comparator"))


def test_grid():
    points = coverage.grid(0.05, 1.15)
    assert len(points) == 111 and points[0] == 0.05 and points[-1] == 1.15 and 0.6 in points
    with pytest.raises(SegoraError):
        coverage.grid(0.05, 1.155)


def test_command_line(tmp_path, monkeypatch, capsys):
    parser = argparse.ArgumentParser()
    coverage.add_arguments(parser)
    args = parser.parse_args(["comparator"])
    assert args.jobs == 3 and args.netlist is None and args.run is coverage.run
    with pytest.raises(SystemExit):
        parser.parse_args(["comparator", "--jobs", "4"])

    monkeypatch.chdir(ROOT)
    missing = tmp_path / "none.spice"
    assert cli.main(["coverage", "comparator", "--netlist", str(missing), "--build", str(tmp_path),
                     "--doc", str(tmp_path / "coverage.md")]) == 2
    assert f"{missing}: no such netlist" in capsys.readouterr().err
    assert not (tmp_path / "coverage.md").exists()


# failures of one check at one condition

def check(condition, failure):
    """Check of segora.coverage.judge that wrote a failure, or None for a failure of no known check."""
    text = failure.removeprefix(f"{condition}: ")
    if text == failure:
        return None
    if any(text.startswith(f"the {pair.name} pair carries the signal with VDS below ") for pair in coverage.PAIRS):
        return "vds"
    if text.startswith(f"gain to {coverage.LOADS[1]}-{coverage.LOADS[0]} below its floor at "):
        return "gain"
    if text.startswith(f"no differential gain to {coverage.LOADS[0]}/{coverage.LOADS[1]} at the reference "):
        return "reference"
    return None


def condition_failures(report, condition):
    sweeps = [found for found in report.coverages if found.condition == condition]
    if len(sweeps) != 1:
        pytest.fail(f"{len(sweeps)} sweeps at {condition}, expected one")
    if unknown := [failure for failure in sweeps[0].failures if check(condition, failure) is None]:
        pytest.fail(f"{condition}: failure of no known check: {unknown}")
    return sweeps[0].failures


def hold(failures, listed):
    # pytest.fail raises no AssertionError, so a listed miss that shows any other failure fails outright
    if listed is not None and failures and failures != [listed]:
        pytest.fail(f"listed miss {listed!r}, but the check gives {failures}")
    assert failures == []


def written_failures(tmp_path):
    folder = copy_case(tmp_path)
    set_value(folder, "minus", 1.15, "vds_xa2", 0.099)
    set_value(folder, "plus", 0.6, "vds_xp1", 0.099)
    set_gain(folder, 1.15, 1.199)
    return judged(folder).failures


def test_failures_by_check(tmp_path):
    failures = written_failures(tmp_path)
    assert [check("written", failure) for failure in failures] == ["vds", "vds", "gain"]
    assert check("other", failures[0]) is None
    assert check("written", "written: a check that the tests do not know") is None

    folder = copy_case(tmp_path / "reference")
    set_gain(folder, 0.6, -4.0)
    assert [check("written", failure) for failure in judged(folder).failures] == ["reference"]


def test_hold(tmp_path):
    pmos, native, gain = written_failures(tmp_path)
    hold([], None)
    hold([], native)
    with pytest.raises(AssertionError):
        hold([native], None)
    with pytest.raises(AssertionError):
        hold([native], native)
    for failures in ([pmos], [native, pmos], [pmos, native], [native, gain], [native, native]):
        with pytest.raises(pytest.fail.Exception):
            hold(failures, native)


def test_unknown_failure_fails_outright(tmp_path):
    result = judged(copy_case(tmp_path))
    result.failures.append("written: a check that the tests do not know")
    report = coverage.Report("comparator", [result], None, None, list(result.failures))
    with pytest.raises(pytest.fail.Exception, match="failure of no known check"):
        condition_failures(report, "written")
    with pytest.raises(pytest.fail.Exception, match="2 sweeps at written"):
        condition_failures(coverage.Report("comparator", [result, result], None, None, []), "written")
    with pytest.raises(pytest.fail.Exception, match="0 sweeps at other"):
        condition_failures(report, "other")


# sweeps of the rendered netlist

@pytest.fixture(scope="module")
def report(netlist, tmp_path_factory):
    runs = tmp_path_factory.mktemp("runs")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        return coverage.measure("comparator", netlist, runs)


def condition_id(label):
    return label.replace(", ", "_").replace(" V", "V")


@pytest.mark.parametrize("condition", CONDITIONS, ids=condition_id)
def test_condition_vds(report, condition, listed_miss):
    failures = condition_failures(report, condition)
    if any(check(condition, failure) == "reference" for failure in failures):
        pytest.fail(f"{condition}: the VDS check did not run, there is no gain at the reference common mode")
    hold([failure for failure in failures if check(condition, failure) == "vds"], listed_miss)


@pytest.mark.parametrize("condition", CONDITIONS, ids=condition_id)
def test_condition_gain(report, condition, listed_miss):
    failures = condition_failures(report, condition)
    hold([failure for failure in failures if check(condition, failure) in ("gain", "reference")], listed_miss)


def test_native_cascodes_keep_the_gain(report):
    case = report.case
    assert case.condition == "ff_hot, 1.20 V" and case.vcm == 1.15
    swept = [failure for found in report.coverages for failure in found.failures]
    assert [failure for failure in report.failures if failure not in swept] == []
    assert case.gains["cascoded"] >= coverage.CASCODE_GAIN_MIN * case.gains["bare"]


def test_page(report, netlist):
    text = coverage.page(report, netlist)
    assert text.startswith("# Input common-mode coverage of the comparator\n")
    for condition in CONDITIONS:
        assert text.count(f"| {condition} |") == 3
    assert "generated by `segora coverage comparator`" in text
