import argparse
import re

import pytest

from segora import ngspice
from segora.errors import SegoraError
from segora.ngspice import Point, Run

DIVIDER = ["* divider", "v1 in 0 1.2", "r1 in mid 1k", "r2 mid 0 2k"]


def divider(name, lines, outputs=()):
    return Run(name, "\n".join(DIVIDER + ngspice.control(lines)) + "\n", outputs=outputs)


def write_log(tmp_path, text):
    (tmp_path / ngspice.LOG).write_text(text)
    return tmp_path


# real ngspice runs

def test_run_reads_figures(tmp_path):
    job = divider("one", ["op", "let vmid = v(mid)", "print vmid", "wrdata mid.dat v(mid)"], ("mid.dat",))
    folder = ngspice.run(job, tmp_path)
    assert folder == tmp_path / "one"
    assert ngspice.read_figures(folder, ["vmid"])["vmid"] == pytest.approx(0.8, rel=1e-6)
    assert "set num_threads=1" in (folder / ngspice.DECK).read_text()


def test_run_error_names_folder(tmp_path):
    with pytest.raises(SegoraError, match=r"two: ngspice reported"):
        ngspice.run(divider("two", ["op", "print v(nowhere)"]), tmp_path)


def test_run_missing_output(tmp_path):
    with pytest.raises(SegoraError, match=r"three: ngspice did not write mid.dat"):
        ngspice.run(divider("three", ["op"], ("mid.dat",)), tmp_path)


def test_run_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SegoraError, match="not on PATH"):
        ngspice.run(divider("four", ["op"]), tmp_path)


def test_run_all_keeps_order(tmp_path):
    jobs = [divider(f"r{index}", ["op", f"let vmid = v(mid) * {index}", "print vmid"]) for index in (3, 1, 2)]
    folders = ngspice.run_all(jobs, tmp_path, workers=2)
    values = [ngspice.read_figures(folder, ["vmid"])["vmid"] for folder in folders]
    assert values == pytest.approx([2.4, 0.8, 1.6], rel=1e-6)


def test_run_all_refuses_shared_folder(tmp_path):
    with pytest.raises(SegoraError, match="share a folder"):
        ngspice.run_all([divider("same", ["op"]), divider("same", ["op"])], tmp_path)


# log

GOOD_LOG = f"Circuit: * divider\nNote: Starting dynamic gmin stepping\nvmid = 8.000000e-01\n{ngspice.DONE}\n"


def test_check_log_passes(tmp_path):
    ngspice.check_log(write_log(tmp_path, GOOD_LOG))


@pytest.mark.parametrize("line", [
    "Error: no such vector v(nowhere)",
    "Warning: singular matrix:  check node mid",
    "meas_tran: measure  tdelay  failed!",
    "Could not find a valid modelname",
])
def test_check_log_fails(tmp_path, line):
    with pytest.raises(SegoraError, match="ngspice reported"):
        ngspice.check_log(write_log(tmp_path, GOOD_LOG.replace("vmid", f"{line}\nvmid")))


def test_check_log_stopped(tmp_path):
    with pytest.raises(SegoraError, match="stopped before the end"):
        ngspice.check_log(write_log(tmp_path, GOOD_LOG.replace(ngspice.DONE, "")))


def test_check_log_missing(tmp_path):
    with pytest.raises(SegoraError, match="no ngspice.out"):
        ngspice.check_log(tmp_path)


# figures

@pytest.mark.parametrize("text,message", [
    ("vmid = 0.8\n", "figure imid is missing"),
    ("vmid = 0.8\nimid = 1e-3\nvmid = 0.7\n", "vmid is printed twice"),
    ("vmid = 0.8\nimid = 1e-3 A\n", "line 2 cannot be read"),
    ("vmid = nan\nimid = 1e-3\n", "line 1 cannot be read"),
])
def test_figures_garbled(tmp_path, text, message):
    with pytest.raises(SegoraError, match=message):
        ngspice.read_figures(write_log(tmp_path, text), ["vmid", "imid"])


def test_figures_ignore_other_lines(tmp_path):
    text = "Reference value : 1.0\nvmid = 0.8\nother = junk here\nimid = -1e-3\n"
    assert ngspice.read_figures(write_log(tmp_path, text), ["vmid", "imid"]) == {"vmid": 0.8, "imid": -1e-3}


# columns

HEADER = " v-sweep        v(a)           v(b)\n"


def write_data(tmp_path, body, header=HEADER):
    path = tmp_path / "sweep.dat"
    path.write_text(header + body)
    return path


def test_columns(tmp_path):
    table = ngspice.read_columns(write_data(tmp_path, "0 1 2\n0.1 3 4\n"), ["v(a)", "v(b)"], points=2)
    assert list(table["v-sweep"]) == [0, 0.1] and list(table["v(b)"]) == [2, 4]


@pytest.mark.parametrize("body,header,message", [
    ("0 1 2\n", " v-sweep v(a)\n", "vector v(b) is missing"),
    ("0 1 2\n", " v-sweep v(b) v(a)\n", "header is not as written"),
    ("0 1 2\n0.1 3\n", HEADER, "line 3 cannot be read"),
    ("0 1 2\n0.1 3 x\n", HEADER, "line 3 cannot be read"),
    ("0 1 inf\n", HEADER, "line 2 cannot be read"),
    ("", HEADER, "no data"),
    ("0 1 2\n", HEADER, "1 points, expected 2"),
])
def test_columns_garbled(tmp_path, body, header, message):
    with pytest.raises(SegoraError, match=re.escape(message)):
        ngspice.read_columns(write_data(tmp_path, body, header), ["v(a)", "v(b)"], points=2)


def test_columns_with_a_named_scale(tmp_path):
    path = write_data(tmp_path, "0 1 2\n")
    assert list(ngspice.read_columns(path, ["v(a)", "v(b)"], scale="v-sweep")["v(a)"]) == [1]
    with pytest.raises(SegoraError, match="vector time is missing"):
        ngspice.read_columns(path, ["v(a)", "v(b)"], scale="time")


def test_columns_missing_file(tmp_path):
    with pytest.raises(SegoraError, match="no sweep.dat"):
        ngspice.read_columns(tmp_path / "sweep.dat", ["v(a)"])


# mismatch samples

def test_sample_sets_seed_before_every_reset():
    points = [Point(["alterparam vgate=0.5"], ["op", "print i(vd)"]),
              Point(["alterparam vgate=0.6"], ["op", "print i(vd)"])]
    lines = ngspice.sample_points(7, points)
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    assert len(resets) == 2
    assert all(lines[index - 1] == "setseed 7" for index in resets)
    assert lines.index("alterparam vgate=0.6") < resets[1]


@pytest.mark.parametrize("seed", [0, -3, 1.5, "7"])
def test_sample_refuses_seed(seed):
    with pytest.raises(SegoraError, match="positive integer seed"):
        ngspice.sample_points(seed, [])


# models

def test_models_need_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SegoraError, match="PDK_ROOT is not set"):
        ngspice.models_path()


def test_models_unknown_kit():
    with pytest.raises(SegoraError, match="process kit nokit"):
        ngspice.models_path("nokit")


def test_models_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SegoraError, match="no models at"):
        ngspice.models_path()


@pytest.mark.parametrize("words, jobs", [([], None), (["--jobs", "1"], 1), (["--jobs", "3"], 3)])
def test_jobs_option(words, jobs):
    parser = argparse.ArgumentParser()
    ngspice.add_jobs(parser)
    assert parser.parse_args(words).jobs == jobs


@pytest.mark.parametrize("count", ["0", "-2", "two", "1.5"])
def test_jobs_option_refuses_no_run_and_garbled_counts(count):
    parser = argparse.ArgumentParser()
    ngspice.add_jobs(parser)
    with pytest.raises(SystemExit):
        parser.parse_args(["--jobs", count])
