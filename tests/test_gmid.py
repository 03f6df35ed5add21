import argparse
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from segora import gmid
from segora.errors import SegoraError

CASES = Path(__file__).resolve().parent / "cases" / "gmid"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
SLOPE = 1.3 * 0.02585


def curves(width, length, vsb, vds, vgs):
    """A smooth long-channel device: ID/W goes as 1/L, and VDS scales the current by (1 + VDS)."""
    x = (vgs - 0.4 - 0.1 * vsb) / (2 * SLOPE)
    soft = np.log1p(np.exp(x))
    scale = 1e-6 * width / length * (1 + vds)
    gm = scale * soft / (1 + np.exp(-x)) / SLOPE
    return {"id": scale * soft ** 2, "gm": gm, "gds": 0.05 * scale * soft ** 2 + 1e-12, "gmb": 0.2 * gm,
            "cgg": 8e-15 * width * length * np.ones_like(x), "cgd": -1e-16 * np.ones_like(x),
            "vth": 0.4 + 0.1 * vsb + 0 * x, "vdsat": 2 * SLOPE * soft + 0.05}


def synthetic(path, device=LVT, widths=(5.0,), lengths=(0.5, 2.0), vsb=(0.0, 0.3), vds=(0.3, 0.6)):
    axes = {"width": np.array(widths, float), "length": np.array(lengths, float), "vsb": np.array(vsb, float),
            "vds": np.array(vds, float), "vgs": gmid.grid(-0.2, 1.2)}
    grids = np.meshgrid(*(axes[name] for name in gmid.AXES), indexing="ij")
    gmid.write_table(path, device, "tt", 27, "models.spice", axes, curves(*grids))
    return path


def expected(vgs, length, vds, width=5.0):
    point = curves(width, length, 0.0, vds, vgs)
    return point["gm"] / point["id"], point["id"] / width


# lookup

def test_native_device_at_one_micron_is_refused(tmp_path):
    lookup = gmid.Lookup([synthetic(tmp_path / "native.npz", NATIVE, lengths=(0.5, 0.7, 0.9))])
    with pytest.raises(SegoraError, match="the native device is modelled only from 0.5 to 0.9 um"):
        lookup.size(12, 1.0, 0.6, 5)


def test_native_length_across_its_model_step_is_refused(tmp_path):
    lookup = gmid.Lookup([synthetic(tmp_path / "native.npz", NATIVE, lengths=(0.5, 0.6, 0.7))])
    with pytest.raises(SegoraError, match="step in its model at 0.6 um"):
        lookup.size(12, 0.55, 0.6, 5)
    gm_id, id_w = expected(0.5, 0.65, 0.6)
    assert lookup.size(gm_id, 0.65, 0.6, 5)["id_w"] == pytest.approx(id_w, rel=1e-3)
    assert lookup.size(gm_id, 0.6, 0.6, 5)["id_w"] > 0


def test_length_outside_the_tables_is_refused(tmp_path):
    lookup = gmid.Lookup([synthetic(tmp_path / "lvt.npz")])
    with pytest.raises(SegoraError, match=r"L = 4 um is outside the tables, 0.5 to 2 um"):
        lookup.size(12, 4.0, 0.6, 5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lookup_picks_the_length(tmp_path, order):
    paths = [synthetic(tmp_path / "short.npz", lengths=(0.5,)), synthetic(tmp_path / "long.npz", lengths=(2.0,))]
    lookup = gmid.Lookup([paths[index] for index in order])
    for length in (0.5, 1.0, 2.0):
        gm_id, id_w = expected(0.5, length, 0.6)
        found = lookup.size(gm_id, length, 0.6, 5)
        assert found["id_w"] == pytest.approx(id_w, rel=1e-4)
        assert found["vgs"] == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lookup_picks_the_drain_voltage(tmp_path, order):
    paths = [synthetic(tmp_path / "low.npz", vds=(0.3,)), synthetic(tmp_path / "high.npz", vds=(0.6,))]
    lookup = gmid.Lookup([paths[index] for index in order])
    for vds, tolerance in ((0.3, 1e-4), (0.45, 1e-2), (0.6, 1e-4)):
        gm_id, id_w = expected(0.5, 0.5, vds)
        assert lookup.size(gm_id, 0.5, vds, 5)["id_w"] == pytest.approx(id_w, rel=tolerance)


def test_length_between_tables_is_interpolated(tmp_path):
    lookup = gmid.Lookup([synthetic(tmp_path / "lvt.npz")])
    gm_id, id_w = expected(0.5, 1.0, 0.6)
    assert lookup.size(gm_id, 1.0, 0.6, 5)["id_w"] == pytest.approx(id_w, rel=1e-3)


def test_reverse_lookups(tmp_path):
    lookup = gmid.Lookup([synthetic(tmp_path / "lvt.npz")])
    gm_id, id_w = expected(0.6, 0.5, 0.3)
    assert lookup.gm_id_at_vgs(0.6, 0.5, 0.3, 5) == pytest.approx(gm_id, rel=1e-6)
    assert lookup.gm_id_at_current(id_w, 0.5, 0.3, 5) == pytest.approx(gm_id, rel=1e-4)


def test_other_width_is_refused(tmp_path):
    lookup = gmid.Lookup([synthetic(tmp_path / "lvt.npz", widths=(5.0, 1.0))])
    with pytest.raises(SegoraError, match="W = 2 um: a width is looked up only in the table of its own finger width"):
        lookup.size(12, 0.5, 0.6, 2)


@pytest.mark.parametrize("device, width, refused", [(NATIVE, 0.41, True), (NATIVE, 0.42, False), (NATIVE, 102, True),
                                                     (LVT, 0.41, True), (LVT, 1011, True)])
def test_width_the_kit_does_not_model_is_refused(tmp_path, device, width, refused):
    widest = 101 if device == NATIVE else 1010
    lookup = gmid.Lookup([synthetic(tmp_path / "table.npz", device, widths=(5.0, 0.42), lengths=(0.5, 0.7))])
    gm_id, _ = expected(0.5, 0.5, 0.6)
    if refused:
        with pytest.raises(SegoraError, match=rf"W = {width:g} um: .* is modelled only from 0.42 to {widest} um"):
            lookup.size(gm_id, 0.5, 0.6, width)
    else:
        assert lookup.size(gm_id, 0.5, 0.6, width)["id_w"] > 0


def test_gm_id_outside_the_branch_is_refused(tmp_path):
    lookup = gmid.Lookup([synthetic(tmp_path / "lvt.npz")])
    with pytest.raises(SegoraError, match="gm/ID = 40 S/A is outside the range reached"):
        lookup.size(40, 0.5, 0.6, 5)


def test_incomplete_grid_is_refused(tmp_path):
    paths = [synthetic(tmp_path / "a.npz", lengths=(0.5,), vds=(0.3,)), synthetic(tmp_path / "b.npz", lengths=(2.0,))]
    with pytest.raises(SegoraError, match="L = 0.5 um, VSB = 0 V, VDS = 0.6 V, the tables do not make a full grid"):
        gmid.Lookup(paths)


# table files

def test_missing_table_file(tmp_path):
    with pytest.raises(SegoraError, match="nowhere.npz: no such table file"):
        gmid.load(tmp_path / "nowhere.npz")


def test_garbled_table_file(tmp_path):
    # a zip header followed by text, as a table file cut off in writing would start
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"PK\x03\x04 this is not a table, the archive stops here\n")
    with pytest.raises(SegoraError, match="garbled.npz: not a readable table file"):
        gmid.load(path)


def test_truncated_table_file(tmp_path):
    path = synthetic(tmp_path / "cut.npz")
    path.write_bytes(path.read_bytes()[:len(path.read_bytes()) // 2])
    with pytest.raises(SegoraError, match="cut.npz: not a readable table file"):
        gmid.load(path)


def test_table_without_the_arrays(tmp_path):
    np.savez_compressed(tmp_path / "other.npz", id=np.zeros(3))
    with pytest.raises(SegoraError, match="other.npz: not a gm/ID table, it has no array 'gm'"):
        gmid.load(tmp_path / "other.npz")


def test_table_with_a_wrong_shape(tmp_path):
    path = synthetic(tmp_path / "lvt.npz")
    contents = dict(np.load(path))
    contents["gds"] = contents["gds"][:, :, :, :, :-1]
    np.savez_compressed(path, **contents)
    with pytest.raises(SegoraError, match=r"lvt.npz: gds has shape \(1, 2, 2, 2, 56\), the axes make"):
        gmid.load(path)


# operating-point check

def operating_point():
    point = {"id": 5e-6, "gm": 7e-5, "gds": 1e-6, "gmb": 1.5e-5, "cgg": 2.4e-14, "cgd": -2e-17, "vth": 0.48,
             "vdsat": 0.09}
    return point, {**point, "id_source": 5e-6, "gm_step": 7e-5, "gds_step": 1e-6}


@pytest.mark.parametrize("factor, fails", [(1.021, True), (0.979, True), (1.019, False), (0.981, False)])
@pytest.mark.parametrize("quantity", ["id", "gm", "gds", "vth"])
def test_check_limit(quantity, factor, fails):
    table, operating = operating_point()
    table[quantity] *= factor
    failures = gmid.check_failures(table, operating, "case")
    assert bool(failures) == fails
    assert all(line.startswith(f"case: {quantity}") for line in failures)


def test_check_skips_a_quantity_near_zero():
    table, operating = operating_point()
    table["cgd"] *= 3
    assert "cgd" not in gmid.differences(table, operating) and not gmid.check_failures(table, operating, "case")


def test_check_fails_on_a_zero_current():
    table, operating = operating_point()
    operating["id_source"] = 0.0
    assert gmid.check_failures(table, operating, "case")


@pytest.mark.parametrize("larger", ["id", "gm"])
def test_summary_names_the_worst_difference(tmp_path, larger):
    path = tmp_path / "table.npz"
    path.write_bytes(b"x")
    table, operating = operating_point()
    table["id"] *= 1.010 if larger == "id" else 1.005
    table["gm"] *= 1.010 if larger == "gm" else 1.005
    built = gmid.report(path, LVT, table, operating)
    assert f"worst {larger} +1.000%" in built.summary and not built.failures


def report_of(tmp_path, table, operating):
    path = tmp_path / "table.npz"
    path.write_bytes(b"x")
    return gmid.report(path, LVT, table, operating)


# each small quantity at 0.9 and 1.1 times its cut-off, with cgd moved well above its own cut-off first
@pytest.mark.parametrize("quantity, under, note", [
    ("gmb", 9e-10, "gmb (operating point 9e-10 S, under 1e-09 S)"),
    ("cgg", 9e-17, "cgg (operating point 9e-17 F, under 1e-16 F)"),
    ("cgd", -9e-17, "cgd (operating point -9e-17 F, under 1e-16 F in magnitude)"),
    ("vth", 0.045, "vth (operating point 0.045 V, under 0.05 V)"),
    ("vdsat", 0.045, "vdsat (operating point 0.045 V, under 0.05 V)"),
])
def test_small_quantity_under_its_cut_off_is_named_and_not_compared(tmp_path, quantity, under, note):
    table, operating = operating_point()
    operating["cgd"] = table["cgd"] = -2e-15
    assert under == pytest.approx(0.9 * math.copysign(gmid.NEAR_ZERO[quantity], under))
    operating[quantity] = under
    table[quantity] = 1.03 * under
    assert quantity not in gmid.differences(table, operating)
    assert gmid.check_failures(table, operating, "case") == []
    built = report_of(tmp_path, table, operating)
    assert built.summary.endswith(f"of 10 compared, not compared: {note}") and built.failures == []


@pytest.mark.parametrize("quantity, over", [("gmb", 1.1e-9), ("cgg", 1.1e-16), ("cgd", -1.1e-16), ("vth", 0.055),
                                            ("vdsat", 0.055)])
def test_small_quantity_over_its_cut_off_is_compared(tmp_path, quantity, over):
    table, operating = operating_point()
    operating["cgd"] = table["cgd"] = -2e-15
    assert over == pytest.approx(1.1 * math.copysign(gmid.NEAR_ZERO[quantity], over))
    operating[quantity] = over
    table[quantity] = 1.03 * over
    sign = "+" if over > 0 else "-"
    assert gmid.differences(table, operating)[quantity] == pytest.approx(math.copysign(0.03, over))
    assert gmid.check_failures(table, operating, "case") == [
        f"case: {quantity} table {1.03 * over:.6g}, operating point {over:.6g} ({sign}3.00%)"]
    built = report_of(tmp_path, table, operating)
    assert "not compared" not in built.summary and len(built.failures) == 1
    assert built.summary.endswith(f"worst {quantity} {sign}3.000% of 11 compared")


def test_summary_names_every_quantity_not_compared(tmp_path):
    table, operating = operating_point()
    operating["vth"] = table["vth"] = 0.031
    built = report_of(tmp_path, table, operating)
    assert built.summary.endswith("of 9 compared, not compared: cgd (operating point -2e-17 F, under 1e-16 F in "
                                  "magnitude), vth (operating point 0.031 V, under 0.05 V)")


@pytest.mark.parametrize("quantity", [*gmid.NEAR_ZERO, "id_source"])
def test_check_fails_on_a_nan_reference(tmp_path, quantity):
    table, operating = operating_point()
    operating[quantity] = math.nan
    value = table[gmid.COMPARED[quantity]]
    assert gmid.check_failures(table, operating, "case") == [
        f"case: {quantity} table {value:.6g}, operating point nan, which cannot be compared"]
    built = report_of(tmp_path, table, operating)
    assert f"{quantity} (operating point" not in built.summary and f"worst {quantity} " in built.summary
    assert len(built.failures) == 1


@pytest.mark.parametrize("quantity", [*gmid.NEAR_ZERO, "gm_step"])
def test_check_fails_on_a_missing_reference(tmp_path, quantity):
    table, operating = operating_point()
    del operating[quantity]
    value = table[gmid.COMPARED[quantity]]
    assert gmid.check_failures(table, operating, "case") == [
        f"case: {quantity} table {value:.6g}, no operating-point value to compare it with"]
    assert len(report_of(tmp_path, table, operating).failures) == 1


def check_case(tmp_path, old=None, new=None):
    folder = tmp_path / "check"
    shutil.copytree(CASES / "check", folder)
    if old:
        log = folder / "ngspice.out"
        assert old in log.read_text()
        log.write_text(log.read_text().replace(old, new))
    return folder


def test_check_log_is_read(tmp_path):
    results = gmid.read_check(check_case(tmp_path), NATIVE, (-40, 27, 85))
    assert [result["id"] for result in results] == pytest.approx([8.1599297e-06, 1.7681824e-05, 2.6477173e-05])
    assert results[0]["gm_step"] == pytest.approx(results[0]["gm"], rel=0.02)


@pytest.mark.parametrize("old, new, message", [
    ("gm_1 = ", "gm_1 = oops ", "line .* cannot be read"),
    ("gate_up_2 = ", "gate_upper_2 = ", "figure gate_up_2 is missing"),
    ("TEMP = 85.000000", "TEMP = 27.000000", "did not run at -40, 27, 85 C in turn"),
])
def test_check_log_garbled(tmp_path, old, new, message):
    with pytest.raises(SegoraError, match=message):
        gmid.read_check(check_case(tmp_path, old, new), NATIVE, (-40, 27, 85))


def test_check_log_without_a_temperature_change(tmp_path):
    folder = check_case(tmp_path)
    log = folder / "ngspice.out"
    text = log.read_text()
    for index in (1, 2):
        line = next(line for line in text.splitlines() if line.startswith(f"vth_{index} = "))
        text = text.replace(line, f"vth_{index} = 1.0161831e-01")
    log.write_text(text)
    with pytest.raises(SegoraError, match="the temperature option had no effect"):
        gmid.read_check(folder, NATIVE, (-40, 27, 85))


# sweep output

def sweep_case(tmp_path, rows):
    folder = tmp_path / "sweep"
    folder.mkdir()
    (folder / "ngspice.out").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    names = ["v(g)", "v(d)"] + [gmid.vector(name, NATIVE, quantity) for name, _ in gmid.instances(NATIVE)
                                for quantity in gmid.QUANTITIES]
    row = " ".join(["-6.0000000e-01"] * (len(names) + 1))
    (folder / gmid.SWEEP).write_text(" ".join(["v-sweep", *names]) + "\n" + "\n".join(rows(row)) + "\n")
    return folder


def test_sweep_with_an_unreadable_line(tmp_path):
    folder = sweep_case(tmp_path, lambda row: [row, row.replace("-6.0000000e-01", "nan", 1)])
    with pytest.raises(SegoraError, match=f"{folder}: sweep.dat: line 3 cannot be read"):
        gmid.read_sweep(folder, NATIVE, 27)


def test_sweep_that_stopped_early(tmp_path):
    folder = sweep_case(tmp_path, lambda row: [row] * 3)
    with pytest.raises(SegoraError, match=f"{folder}: sweep.dat: 3 points, expected 7081"):
        gmid.read_sweep(folder, NATIVE, 27)


def test_sweep_deck_turns_the_pmos_round():
    deck = gmid.sweep_deck("sky130_fd_pr__pfet_01v8_lvt", "tt", 27, "models.spice")
    assert "vg 0 g 0\nvd 0 d 0\nvb0 b0 0 0\nvb1 b1 0 0.3\n" in deck
    assert "dc vg -0.6 1.8 0.025 vd 0 1.8 0.025" in deck


# runs ngspice, one sweep and one check of the native device at tt, 27 C (about 18 s)

def test_ngspice_native_table_at_tt_27(tmp_path):
    built = gmid.build([NATIVE], ["tt"], [27], tmp_path / "gmid", tmp_path / "run", jobs=2)
    assert [item.failures for item in built] == [[]]
    lookup = gmid.Lookup([built[0].path])
    assert lookup.axes["vgs"].shape == (97,) and lookup.axes["vds"].shape == (73,)
    found = lookup.size(12, 0.75, 0.6, 5)
    assert lookup.gm_id_at_current(found["id_w"], 0.75, 0.6, 5) == pytest.approx(12, rel=1e-3)
    assert 1e-7 < found["id_w"] < 1e-4 and 0 < found["vdsat"] < found["vgs"] + 0.5
    assert math.isclose(lookup.temperature, 27)
    assert gmid.plot([built[0].path], tmp_path / "gmid")[0].stat().st_size > 10_000


def test_command_fails_when_a_point_is_off(tmp_path, monkeypatch):
    failing = gmid.Built(tmp_path / "t.npz", "summary", ["t.npz at W 5 um: gm table 1, operating point 1.03 (-2.91%)"])
    monkeypatch.setattr(gmid, "build", lambda *args: [failing])
    monkeypatch.setattr(gmid, "plot", lambda *args: [])
    parser = argparse.ArgumentParser()
    gmid.add_arguments(parser)
    args = parser.parse_args(["--build", str(tmp_path), "--device", "nfet_03v3_nvt", "--temp", "-40"])
    assert args.temp == [-40]
    with pytest.raises(SegoraError, match=r"gmid: 1 table point\(s\) differ .* by more than 2%"):
        args.run(args)
