"""The comparator's benches (blocks/comparator/benches), run with ngspice on a behavioural comparator.

The fixture (cases/benches/behavioural.spice) has the cell's ports and known figures: offset,
hysteresis, rise and fall delays, supply currents. Each test renders the benches, puts in front of a
deck what signoff would (the cell's netlist and the conditions as .param lines, again after the deck
as signoff writes them), runs ngspice and reads the figures that the deck prints as "name = number".
A run that prints an error, exits non-zero or lacks a figure fails the harness (BenchError).
"""

import contextlib
import dataclasses
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from segora import render, spec as specification

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = Path(__file__).parent / "cases" / "benches" / "behavioural.spice"

# the fixture's own defaults, as its .param line sets them
VOS, HYST, WIDTH = 3e-3, 5e-3, 1e-6

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
# lines that void a run, as ngspice and the decks write them
FAILURE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|warning from checkvalid|"
                     r"simulation interrupted", re.I)


class BenchError(Exception):
    pass


@pytest.fixture(scope="session")
def benches(tmp_path_factory):
    """The rendered bench decks, by name."""
    build = tmp_path_factory.mktemp("build")
    with contextlib.chdir(ROOT):
        written = render.render("comparator", build)
    return {path.name.removesuffix(".sp"): path.read_text() for path in written if path.suffix == ".sp"}


def run_bench(folder, deck, cell=FIXTURE, vdd=1.2, vcm=0.6, need=(), **fixture):
    """Runs DECK on the cell in file CELL, with fixture parameters (fx_NAME=value); returns the figures."""
    conditions = f".param vdd={vdd}\n.param vcm={vcm}\n"
    settings = "".join(f".param fx_{name}={value!r}\n" for name, value in fixture.items())
    body = deck.rstrip()
    assert body.lower().endswith(".end"), "a deck ends with .end"
    body = body[:-len(".end")]
    text = (f"* {folder.name}: bench on {cell.name}\n.include {cell}\n{settings}{conditions}"
            f"{body}{conditions}.end\n")
    (folder / "run.sp").write_text(text)
    # signoff runs ngspice in this compatibility mode, on one thread
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "run.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode or failures:
        raise BenchError(f"ngspice exit {done.returncode}: " + "; ".join(failures[:4]))
    figures = {}
    for line in log.splitlines():
        if match := FIGURE.match(line):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    if missing := [name for name in need if name not in figures]:
        raise BenchError(f"no figure {', '.join(missing)}")
    return figures


def fixture_trips(vos=VOS, hyst=HYST, width=WIDTH):
    """The fixture's static trip points: where its state equation s = f(vd - vos - hyst (1/2 - s)),
    f(x) = 1 / (1 + exp(-2 x / width)), loses its low (rising trip) or high (falling trip) state."""
    # at the fold f'(x) hyst = 1, that is f (1 - f) = width / (2 hyst), on the low branch
    state = (1 - math.sqrt(1 - 2 * width / hyst)) / 2
    x = width / 2 * math.log(state / (1 - state))
    rise = vos + hyst / 2 + x - hyst * state
    return rise, 2 * vos - rise


OFFSET = ("vdd", "vcm", "vos_mv", "vos_tran_mv", "vos_agreement_pct", "vos_within_limit", "hyst_mv",
          "trip_rise_mv", "trip_fall_mv")


@pytest.mark.parametrize("vos", [3e-3, -3e-3])
def test_hysteresis_and_offset_of_the_fixture(tmp_path, benches, vos):
    rise, fall = fixture_trips(vos)
    (tmp_path / "hyst").mkdir()
    hyst = run_bench(tmp_path / "hyst", benches["hyst"], vos=vos,
                     need=("vdd", "vcm", "hyst_mv", "trip_rise_mv", "trip_fall_mv"))
    assert hyst["trip_rise_mv"] == pytest.approx(rise * 1e3, abs=1e-3)
    assert hyst["trip_fall_mv"] == pytest.approx(fall * 1e3, abs=1e-3)
    assert hyst["hyst_mv"] == pytest.approx(HYST * 1e3, rel=5e-3)
    assert (hyst["vdd"], hyst["vcm"]) == (1.2, 0.6)

    (tmp_path / "offset").mkdir()
    offset = run_bench(tmp_path / "offset", benches["offset"], vos=vos, need=OFFSET)
    assert offset["vos_mv"] == pytest.approx(vos * 1e3, abs=1e-3)
    assert offset["hyst_mv"] == pytest.approx(hyst["hyst_mv"], abs=1e-3)
    assert offset["vos_tran_mv"] == pytest.approx(vos * 1e3, abs=0.02)
    assert offset["vos_agreement_pct"] < 1
    assert offset["vos_within_limit"] == 1


def test_offset_conditions_are_those_of_the_row(tmp_path, benches):
    # the row's vdd and vcm come after the deck's own defaults, and the deck prints them
    figures = run_bench(tmp_path, benches["offset"], vdd=1.08, vcm=0.54, need=OFFSET)
    assert (figures["vdd"], figures["vcm"]) == (1.08, 0.54)
    assert figures["vos_mv"] == pytest.approx(VOS * 1e3, abs=1e-3)


@pytest.mark.parametrize("vos", [30e-6, -30e-6])
def test_small_offset_still_agrees(tmp_path, benches, vos):
    figures = run_bench(tmp_path, benches["offset"], vos=vos, need=OFFSET)
    assert figures["vos_mv"] == pytest.approx(vos * 1e3, abs=1e-3)
    assert figures["vos_agreement_pct"] < 20


def test_zero_offset_voids_the_run(tmp_path, benches):
    with pytest.raises(BenchError, match="offset is zero"):
        run_bench(tmp_path, benches["offset"], vos=0.0)
    assert "vos_within_limit" not in (tmp_path / "run.log").read_text()


@pytest.mark.parametrize("vos, within", [(14.9e-3, 1), (15.1e-3, 0), (-14.9e-3, 1), (-15.1e-3, 0)])
def test_offset_limit(tmp_path, benches, vos, within):
    figures = run_bench(tmp_path, benches["offset"], vos=vos, need=OFFSET)
    assert figures["vos_mv"] == pytest.approx(vos * 1e3, abs=1e-3)
    assert figures["vos_within_limit"] == within


@pytest.mark.parametrize("trise, tfall", [(1.5e-9, 1.5e-9), (1e-9, 2e-9), (2e-9, 1e-9)])
def test_delay(tmp_path, benches, trise, tfall):
    figures = run_bench(tmp_path, benches["delay"], trise=trise, tfall=tfall,
                        need=("vdd", "vcm", "tpd_rise_ns", "tpd_fall_ns"))
    assert figures["tpd_rise_ns"] == pytest.approx(trise * 1e9, rel=0.1)
    assert figures["tpd_fall_ns"] == pytest.approx(tfall * 1e9, rel=0.1)
    assert (figures["vdd"], figures["vcm"]) == (1.2, 0.6)


def test_delay_without_a_switch_voids_the_run(tmp_path, benches):
    # an offset past the overdrive: OUT never rises, and the delay must not be read
    with pytest.raises(BenchError, match="t_out_rise"):
        run_bench(tmp_path, benches["delay"], vos=30e-3)


def test_supply(tmp_path, benches):
    figures = run_bench(tmp_path, benches["supply"], ihigh=40e-6, ilow=20e-6,
                        need=("vdd", "vcm", "idd_high_ua", "idd_low_ua", "out_high_v", "out_low_v"))
    # the reference current of the spec comes from the same supply
    with contextlib.chdir(ROOT):
        bias = specification.read("comparator").bias.nominal_ua
    assert figures["idd_high_ua"] == pytest.approx(40 + bias, abs=1e-3)
    assert figures["idd_low_ua"] == pytest.approx(20 + bias, abs=1e-3)
    assert figures["out_high_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["out_low_v"] == pytest.approx(0, abs=1e-3)


def test_supply_with_the_output_stuck_voids_the_run(tmp_path, benches):
    with pytest.raises(BenchError, match="OUT is not high"):
        run_bench(tmp_path, benches["supply"], vos=30e-3)


@pytest.mark.parametrize("bench", ["delay", "supply", "hyst", "offset"])
def test_missing_cell_fails(tmp_path, benches, bench):
    other = tmp_path / "other.spice"
    other.write_text(FIXTURE.read_text().replace(".subckt comparator ", ".subckt comparator2 "))
    with pytest.raises(BenchError, match="unknown subckt"):
        run_bench(tmp_path, benches[bench], cell=other)


@pytest.mark.parametrize("old, new", [("\n.ends comparator", "\n"), ("tanh(", "tahn(")])
def test_garbled_cell_fails(tmp_path, benches, old, new):
    garbled = tmp_path / "garbled.spice"
    assert old in FIXTURE.read_text()
    garbled.write_text(FIXTURE.read_text().replace(old, new))
    with pytest.raises(BenchError):
        run_bench(tmp_path, benches["offset"], cell=garbled)


@pytest.mark.parametrize("bench", ["delay", "supply", "hyst", "offset"])
def test_deck_without_conditions_fails(tmp_path, benches, bench):
    folder = tmp_path / bench
    folder.mkdir()
    text = f"* {bench} without conditions\n.include {FIXTURE}\n{benches[bench]}"
    (folder / "run.sp").write_text(text)
    done = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "run.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    assert done.returncode or re.search(r"error", log, re.I), log[-400:]


def test_missing_cell_file_fails(tmp_path, benches):
    with pytest.raises(BenchError):
        run_bench(tmp_path, benches["supply"], cell=tmp_path / "nowhere.spice")


def test_harness_wants_every_figure(tmp_path, benches):
    with pytest.raises(BenchError, match="no figure hyst_mv"):
        run_bench(tmp_path, benches["supply"], need=("idd_high_ua", "hyst_mv"))


def test_benches_take_their_conditions_from_the_spec(tmp_path, monkeypatch):
    # a spec with other conditions: the decks follow it, and hold no kit model of their own
    original = specification.read

    def other(block):
        spec = original(block)
        return dataclasses.replace(
            spec,
            supply=dataclasses.replace(spec.supply, nominal_v=1.1),
            bias=dataclasses.replace(spec.bias, nominal_ua=4.0),
            load=dataclasses.replace(spec.load, capacitance_ff=30),
            stimulus=dataclasses.replace(spec.stimulus, overdrive_mv=10, common_mode_v=0.5, offset_limit_mv=12))

    monkeypatch.setattr(specification, "read", other)
    monkeypatch.chdir(ROOT)
    decks = {path.name.removesuffix(".sp"): path.read_text()
             for path in render.render("comparator", tmp_path / "build") if path.suffix == ".sp"}
    assert set(decks) >= {"delay", "supply", "hyst", "offset"}
    for name, deck in decks.items():
        # the conditions come from whoever runs the deck, never from a default of its own
        assert not re.search(r"^\.param\s+(vdd|vcm)\b", deck, re.M), name
        assert "vsup vdd 0 {vdd}\n" in deck and "{vcm}" in deck, name
        assert "ibias vdd ibias 4.0u\n" in deck, name
        assert "cload out 0 30f\n" in deck, name
        assert not re.search(r"sky130|\.lib|\.include", deck, re.I), name
    assert "pwl(0 -0.005 " in decks["delay"] and "vp inp ncm dc 0.005\n" in decks["supply"]
    assert "<= 12\n" in decks["offset"] and " - 0.01\n" in decks["hyst"]

    (tmp_path / "run").mkdir()
    figures = run_bench(tmp_path / "run", decks["offset"], vos=13e-3, need=OFFSET)
    assert figures["vos_within_limit"] == 0
