import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from segora import mismatch, ngspice, spec
from segora.errors import SegoraError
from segora.ngspice import Point, Run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mismatch"
NFET = mismatch.DEVICES[0]
NATIVE = mismatch.DEVICES[2]


def test_seeds():
    comparator = spec.load(ROOT / "specs" / "comparator.yaml")
    assert len(mismatch.SEEDS) == len(mismatch.OFFSET_SEEDS) == comparator.stimulus.mismatch_samples
    assert not set(mismatch.SEEDS) & set(mismatch.OFFSET_SEEDS)


# one sample at two points

def two_points(models, name, seeded):
    current = f"@m.x1.m{NFET.name}[id]"
    points = [Point([f"alterparam rload={load}"], ["op", f"let id_{index} = {current}", f"let load_{index} = -i(vs)",
                                                   f"print id_{index} load_{index}"])
              for index, load in ((1, "1k"), (2, "2k"))]
    if seeded:
        lines = ngspice.sample_points(7, points)
    else:
        lines = [line for point in points for line in [*point.setup, "reset", *point.analysis]]
    deck = ["* one mismatch sample at two loads of another branch", f".lib {models} {mismatch.SECTION}", ".temp 27",
            ".param rload=1k", "vg g 0 0.7", "vd d 0 0.6", f"x1 d g 0 0 {NFET.name} w=1 l=0.5", "vs s 0 1",
            "rl s 0 {rload}", *ngspice.control(["option numdgt=12", *lines])]
    return Run(name, "\n".join(deck) + "\n")


def test_two_points_of_one_sample_see_the_same_device(tmp_path):
    models = ngspice.models_path()
    jobs = [two_points(models, "seeded", True), two_points(models, "unseeded", False)]
    figures = [ngspice.read_figures(folder, ["id_1", "id_2", "load_1", "load_2"])
               for folder in ngspice.run_all(jobs, tmp_path, workers=2)]
    for found in figures:
        assert found["load_1"] == pytest.approx(1e-3, rel=1e-6)
        assert found["load_2"] == pytest.approx(0.5e-3, rel=1e-6)
    seeded, unseeded = figures
    assert seeded["id_1"] == pytest.approx(seeded["id_2"], rel=1e-9, abs=0)
    assert abs(unseeded["id_1"] / unseeded["id_2"] - 1) > 1e-4


def test_pair_deck_sets_both_biases_of_each_sample():
    deck = mismatch.pair_run(mismatch.DEVICES[1], Path("models.lib"), seeds=(5, 6)).deck.splitlines()
    assert ".param vgate=-0.7" in deck and "vg g 0 {vgate}" in deck
    control = [line for line in deck if line.split()[0] in ("alterparam", "setseed", "reset", "op")]
    assert control == [line for seed in (5, 6) for vgs in (-0.7, -1.1)
                       for line in (f"alterparam vgate={vgs:g}", f"setseed {seed}", "reset", "op")]


# fit

def pair_at(dvt, dbeta, gm_id, current=1e-5):
    """ID_a, ID_b, gm_a, gm_b of a pair whose mismatch is dvt and dbeta, with gm/ID the same on both sides."""
    ratio = dbeta - gm_id * dvt
    id_a = current * (2 + ratio) / 2
    id_b = current * (2 - ratio) / 2
    return id_a, id_b, gm_id * id_a, gm_id * id_b


def synthetic_pair(area, avt, abeta, count, rng, gm_ids=(10.0, 4.0)):
    dvt = rng.normal(0, avt / math.sqrt(area), count)
    dbeta = rng.normal(0, abeta / math.sqrt(area), count)
    return [pair_at(dvt, dbeta, gm_id) for gm_id in gm_ids]


def test_fit_of_synthetic_samples():
    rng = np.random.default_rng(1)
    areas = [0.5, 1.5, 3, 5]
    spreads = [mismatch.spread(*synthetic_pair(area, 5e-3, 1e-2, 20000, rng)) for area in areas]
    for _, _, gm_ids in spreads:
        assert gm_ids == pytest.approx([10.0, 4.0])
    assert mismatch.pelgrom(areas, [vt for vt, _, _ in spreads]) == pytest.approx(5e-3, rel=0.03)
    assert mismatch.pelgrom(areas, [beta for _, beta, _ in spreads]) == pytest.approx(1e-2, rel=0.03)


@pytest.mark.parametrize("gm_ids", [(10.0, 4.0), (4.0, 10.0)])
def test_solve_recovers_each_sample(gm_ids):
    dvt = np.array([2e-3, -1e-3, 0.0, 0.0])
    dbeta = np.array([0.0, 0.0, 1e-2, -3e-3])
    points = [mismatch.current_ratio(*pair_at(dvt, dbeta, gm_id)) for gm_id in gm_ids]
    found_vt, found_beta = mismatch.solve(*points)
    assert found_vt == pytest.approx(dvt, rel=1e-9, abs=1e-15)
    assert found_beta == pytest.approx(dbeta, rel=1e-9, abs=1e-15)


def test_solve_signs():
    # a with the higher threshold draws less current, a with the higher beta more
    threshold = [mismatch.current_ratio(*pair_at(np.array([1e-3]), np.array([0.0]), gm_id)) for gm_id in (10, 4)]
    assert threshold[0][0][0] < 0
    assert mismatch.solve(*threshold)[0][0] == pytest.approx(1e-3, rel=1e-9)
    beta = [mismatch.current_ratio(*pair_at(np.array([0.0]), np.array([1e-2]), gm_id)) for gm_id in (10, 4)]
    assert beta[0][0][0] > 0
    assert mismatch.solve(*beta)[1][0] == pytest.approx(1e-2, rel=1e-9)


def test_solve_with_equal_gm_id_fails():
    ratios = np.array([1e-2, -2e-2])
    gm_ids = np.array([8.0, 8.0])
    with pytest.raises(SegoraError, match="run: gm/ID differs by a factor of only 1.0000 between the two biases"):
        mismatch.solve((ratios, gm_ids), (ratios, gm_ids), "run")


@pytest.mark.parametrize("factor, fails", [(1.4999, True), (1.5001, False)])
@pytest.mark.parametrize("higher_first", [True, False])
def test_solve_at_the_gm_id_limit(factor, fails, higher_first):
    gm_ids = [np.array([4.0 * factor]), np.array([4.0])]
    if not higher_first:
        gm_ids.reverse()
    points = [(np.array([1e-2]), gm_id) for gm_id in gm_ids]
    if fails:
        with pytest.raises(SegoraError, match="needs 1.5 or more"):
            mismatch.solve(*points)
    else:
        mismatch.solve(*points)


@pytest.mark.parametrize("spacings", [(3.0, 1.4), (1.4, 3.0)])
def test_solve_takes_the_closest_sample(spacings):
    first = (np.zeros(2), 4.0 * np.array(spacings))
    second = (np.zeros(2), np.full(2, 4.0))
    with pytest.raises(SegoraError, match="factor of only 1.4000"):
        mismatch.solve(first, second)


def test_fit_is_exact_on_exact_sigmas():
    areas = np.array([0.5, 1.5, 3, 5])
    assert mismatch.pelgrom(areas, 7.5 / np.sqrt(areas)) == pytest.approx(7.5, rel=1e-12)


def test_fit_of_unequal_sigmas_in_both_orders():
    areas, sigmas = [0.5, 2, 5], [10.0, 4.0, 3.0]
    expected = math.sqrt((10 ** 2 / 0.5 + 4 ** 2 / 2 + 3 ** 2 / 5) / (1 / 0.5 ** 2 + 1 / 2 ** 2 + 1 / 5 ** 2))
    assert mismatch.pelgrom(areas, sigmas) == pytest.approx(expected, rel=1e-12)
    assert mismatch.pelgrom(areas[::-1], sigmas[::-1]) == pytest.approx(expected, rel=1e-12)


def test_fit_refuses_a_bad_area():
    with pytest.raises(SegoraError, match="areas must be positive"):
        mismatch.pelgrom([0.5, 0], [1, 2])


# data files

def copy_case(tmp_path, name):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def test_written_samples(tmp_path):
    fit = mismatch.fit_device(NFET, copy_case(tmp_path, "pairs"), seeds=(1, 2, 3))
    assert fit["samples"] == 3 and len(fit["sizes"]) == 4
    assert fit["vgs_v"] == [0.7, 1.1]
    assert all(first > 2 * second for first, second in (size["gm_id"] for size in fit["sizes"]))
    assert fit["avt_mv_um"] > 0 and fit["abeta_pct_um"] > 0


@pytest.mark.parametrize("case, seeds, message", [
    ("missing", (1, 2, 3), "no mismatch.dat"),
    ("garbled", (1, 2, 3), "line 4 cannot be read"),
    ("pairs", (1, 2, 4), "not the seeds"),
    ("pairs", (1, 2, 3, 4), "3 points, expected 4"),
])
def test_bad_samples_fail(tmp_path, case, seeds, message):
    folder = tmp_path / case if case == "missing" else copy_case(tmp_path, case)
    with pytest.raises(SegoraError, match=message):
        mismatch.fit_device(NFET, folder, seeds=seeds)


# result file

def test_coefficients_of_a_written_file():
    found = mismatch.coefficients(NFET.name, CASES / "two_devices.json")
    assert (found.avt_mv_um, found.abeta_pct_um) == (8.0, 0.25)


def test_coefficients_read_back(tmp_path):
    path = tmp_path / "gmid" / "mismatch.json"
    mismatch.write(path, {NATIVE.name: {"avt_mv_um": 12.5, "abeta_pct_um": 0.75}})
    assert mismatch.coefficients(NATIVE.name, path) == mismatch.Coefficients(NATIVE.name, 12.5, 0.75)


@pytest.mark.parametrize("name, device, message", [
    ("two_devices.json", NATIVE.name, "no mismatch coefficients for sky130_fd_pr__nfet_03v3_nvt"),
    ("garbled.json", NFET.name, "not valid JSON"),
    ("absent.json", NFET.name, "no such file"),
])
def test_bad_result_file_fails(name, device, message):
    with pytest.raises(SegoraError, match=message):
        mismatch.coefficients(device, CASES / name)


# offset check

def test_predicted_offset_by_hand():
    assert mismatch.predicted_offset(10, 0, 4, 10) == pytest.approx(5e-3)
    assert mismatch.predicted_offset(10, 2, 4, 10) == pytest.approx(math.sqrt(26) * 1e-3)


@pytest.mark.parametrize("ratio, fails", [(1.2001, True), (1.1999, False), (0.7999, True), (0.8001, False)])
def test_offset_within_twenty_percent(ratio, fails):
    predicted = 6e-3
    if fails:
        with pytest.raises(SegoraError, match="off the Pelgrom prediction"):
            mismatch.compare_offset(ratio * predicted, predicted, "run")
    else:
        assert mismatch.compare_offset(ratio * predicted, predicted, "run") == pytest.approx(ratio - 1)


# hand check against the kit

def kit_parameter(models, section, name):
    """Value of a .param as the library section sets it, in the section or in a file it includes."""
    text = models.read_text()
    body = re.search(rf"^\.lib {section}\n(.*?)^\.endl {section}", text, re.MULTILINE | re.DOTALL).group(1)
    pattern = re.compile(rf"^[.+]\s*(?:param\s+)?{re.escape(name)}\s*=\s*([-+.\deE]+)", re.MULTILINE)
    if found := pattern.search(body):
        return float(found.group(1))
    for include in re.findall(r"^\.include (\S+)", body, re.MULTILINE):
        if found := pattern.search((models.parent / include).read_text(errors="replace")):
            return float(found.group(1))
    raise AssertionError(f"{name} is not set in section {section} of {models}")


def test_fitted_avt_against_the_kit(tmp_path):
    models = ngspice.models_path()
    factor = kit_parameter(models, mismatch.SECTION, "mismatch_factor")
    coefficient = kit_parameter(models, mismatch.SECTION, f"sw_mm_vth0_{NFET.name}")
    expected_mv_um = math.sqrt(2) * coefficient * factor * 1e3
    folder = ngspice.run(mismatch.pair_run(NFET, models), tmp_path)
    fit = mismatch.fit_device(NFET, folder)
    assert fit["avt_mv_um"] == pytest.approx(expected_mv_um, rel=0.25)
