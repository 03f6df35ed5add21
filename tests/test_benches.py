"""The comparator's benches (blocks/comparator/benches), run with ngspice on behavioural comparators.

The fixture (cases/benches/behavioural.spice) has the cell's ports and known figures: offset,
hysteresis, rise and fall delays, supply currents. Each test renders the benches, puts in front of a
deck what signoff would (the cell's netlist and the conditions as .param lines, again after the deck
as signoff writes them), and runs it with the project's runner (segora.ngspice.run), so a run fails
on every log line that the runner's check rejects. The figures are read by the runner's reader.
"""

import contextlib
import dataclasses
import math
import re
from pathlib import Path

import pytest

from segora import ngspice, render, spec as specification
from segora.errors import SegoraError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "benches"
FIXTURE = CASES / "behavioural.spice"
# the fixture with a threshold that a pulse moves and an output swing that can be set
MOVING = CASES / "moving_threshold.spice"

# the fixture's own defaults, as its .param line sets them
VOS, HYST, WIDTH = 3e-3, 5e-3, 1e-6

EXIT = "ngspice exit status 1, see "


@pytest.fixture(scope="session")
def benches(tmp_path_factory):
    """The rendered bench decks, by name."""
    build = tmp_path_factory.mktemp("build")
    with contextlib.chdir(ROOT):
        written = render.render("comparator", build)
    return {path.name.removesuffix(".sp"): path.read_text() for path in written if path.suffix == ".sp"}


def marked(deck):
    """DECK with the runner's end marker echoed last in its control block, as check_log wants."""
    lines = deck.rstrip().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    assert len(ends) == 1, "a bench has one control block"
    lines.insert(ends[0], f"echo {ngspice.DONE}")
    return "\n".join(lines) + "\n"


def run_bench(folder, deck, cell=FIXTURE, vdd=1.2, vcm=0.6, need=(), **fixture):
    """Runs DECK on the cell in file CELL, with fixture parameters (fx_NAME=value); returns the figures NEED."""
    conditions = f".param vdd={vdd}\n.param vcm={vcm}\n"
    settings = "".join(f".param fx_{name}={value!r}\n" for name, value in fixture.items())
    body = marked(deck).rstrip()
    assert body.lower().endswith(".end"), "a deck ends with .end"
    body = body[:-len(".end")]
    text = (f"* {folder.name}: bench on {cell.name}\n.include {cell}\n{settings}{conditions}"
            f"{body}{conditions}.end\n")
    ngspice.run(ngspice.Run(folder.name, text), root=folder.parent)
    return ngspice.read_figures(folder, need)


def reported(line):
    """Pattern of the runner's message for a log line that its check rejects."""
    return re.escape(f"ngspice reported '{line}', see ")


def logged(folder):
    """The lines of the run's log, stripped."""
    return [line.strip() for line in (folder / ngspice.LOG).read_text().splitlines()]


def printed(folder, name):
    return any(re.match(rf"{name}\s*=", line) for line in logged(folder))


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
    # within half the fine search's step of 0.375 uV
    assert offset["trip_rise_mv"] == pytest.approx(rise * 1e3, abs=0.19e-3)
    assert offset["trip_fall_mv"] == pytest.approx(fall * 1e3, abs=0.19e-3)
    assert offset["vos_mv"] == pytest.approx(vos * 1e3, abs=0.19e-3)
    assert offset["hyst_mv"] == pytest.approx(hyst["hyst_mv"], abs=1e-3)
    assert offset["vos_tran_mv"] == pytest.approx(vos * 1e3, abs=1e-3)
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
    message = "Error: the offset is zero within the fine search's step of 0.375 uV: not a measurement"
    with pytest.raises(SegoraError, match=reported(message)):
        run_bench(tmp_path, benches["offset"], vos=0.0)
    assert not printed(tmp_path, "vos_within_limit")


@pytest.mark.parametrize("vos", [1e-6, -1e-6])
def test_offset_just_past_the_fine_step(tmp_path, benches, vos):
    # less than three fine steps of 0.375 uV from zero: a measurement, with its sign
    figures = run_bench(tmp_path, benches["offset"], vos=vos, need=OFFSET)
    assert figures["vos_mv"] == pytest.approx(vos * 1e3, abs=0.19e-3)


def test_hysteresis_at_a_low_supply(tmp_path, benches):
    # at 0.9 V OUT swings 0.45 V either side of vdd/2: a flip is OUT past vdd/2 at the end of a test,
    # whatever the swing (ngspice takes '>' in a let line for a redirection, so the test is 'gt')
    rise, fall = fixture_trips()
    figures = run_bench(tmp_path, benches["hyst"], vdd=0.9, vcm=0.45, need=("trip_rise_mv", "trip_fall_mv"))
    assert figures["trip_rise_mv"] == pytest.approx(rise * 1e3, abs=1e-3)
    assert figures["trip_fall_mv"] == pytest.approx(fall * 1e3, abs=1e-3)


def test_search_that_finds_no_trip_voids_the_run(tmp_path, benches):
    # the threshold moves towards the input during the hold of each test of the search (155 to 355 ns),
    # while the coarse ramp is still at its bottom: every test flips, however far the search widens
    message = "Error: a flip 10 steps short of the coarse rising trip"
    with pytest.raises(SegoraError, match=reported(message)):
        run_bench(tmp_path, benches["hyst"], cell=MOVING, shift=-30e-3, shift_on=160e-9, shift_off=400e-9)
    assert not printed(tmp_path, "trip_rise_mv") and not printed(tmp_path, "hyst_mv")


def fine_ns(deck):
    """The length (s) of each test of the offset bench's fine search."""
    block = deck[deck.index("* fine rising trip"):]
    return float(re.search(r"^tran 0\.1n (\S+)n ", block, re.M)[1]) * 1e-9


@pytest.mark.parametrize("shift, start, end, message", [
    # the threshold moves away for the whole hold of each fine test: no flip, however far the window widens
    (30e-3, 400e-9, "hold", "Error: no flip in the fine search 4 windows past the rising trip"),
    # the threshold moves towards the input during each fine test's slow approach: a flip everywhere
    (-30e-3, 400e-9, 1100e-9, "Error: a flip in the fine search 4 windows short of the rising trip"),
])
def test_fine_search_that_finds_no_trip_voids_the_run(tmp_path, benches, shift, start, end, message):
    # the pulse starts after the 355 ns of each test of the search, whose trips it leaves alone, and
    # ends while the coarse ramp is still 30 mV and more below the rising trip
    end = fine_ns(benches["offset"]) + 100e-9 if end == "hold" else end
    with pytest.raises(SegoraError, match=reported(message)):
        run_bench(tmp_path, benches["offset"], cell=MOVING, shift=shift, shift_on=start, shift_off=end)
    assert not printed(tmp_path, "vos_mv")


def test_ramp_that_starts_past_the_trip_voids_the_run(tmp_path, benches):
    # a deliberate test bug, planted in a copy of the rendered deck: the rising ramp starts past the
    # trip, so OUT rises during the lead to the ramp and the bench must not read a crossing
    deck, count = re.subn(r"^(let pwf\[11\] = 1 \* \(1 \* trip_rise) - ", r"\1 + ", benches["offset"], flags=re.M)
    assert count == 1
    message = "Error: OUT crossed before the slow ramp through the rising trip began"
    with pytest.raises(SegoraError, match=reported(message)):
        run_bench(tmp_path, deck)
    assert not printed(tmp_path, "vos_mv")


@pytest.mark.parametrize("vos, within", [(14.9e-3, 1), (15.1e-3, 0), (-14.9e-3, 1), (-15.1e-3, 0)])
def test_offset_limit(tmp_path, benches, vos, within):
    figures = run_bench(tmp_path, benches["offset"], vos=vos, need=OFFSET)
    assert figures["vos_mv"] == pytest.approx(vos * 1e3, abs=1e-3)
    assert figures["vos_within_limit"] == within


DELAYS = ("tpd_rise_ns", "tpd_fall_ns", "tpd_rise_large_ns", "tpd_fall_large_ns")


@pytest.mark.parametrize("trise, tfall", [(1.5e-9, 1.5e-9), (1e-9, 2e-9), (2e-9, 1e-9)])
def test_delay(tmp_path, benches, trise, tfall):
    figures = run_bench(tmp_path, benches["delay"], trise=trise, tfall=tfall,
                        need=("vdd", "vcm", "tpd_rise_ns", "tpd_fall_ns"))
    assert figures["tpd_rise_ns"] == pytest.approx(trise * 1e9, rel=0.1)
    assert figures["tpd_fall_ns"] == pytest.approx(tfall * 1e9, rel=0.1)
    assert (figures["vdd"], figures["vcm"]) == (1.2, 0.6)


@pytest.mark.parametrize("vos, missed", [(30e-3, "t_out_rise_large"), (120e-3, "t_out_rise")])
def test_delay_without_a_switch_voids_the_run(tmp_path, benches, vos, missed):
    # an offset past the overdrive: OUT does not rise on the small step, and no delay may be read. At
    # 30 mV OUT rises only while the input is held at +100 mV, after the large rising step, and at
    # 120 mV, past every input of the bench, it never rises.
    with pytest.raises(SegoraError, match=reported("Error: OUT is not high just before the falling step")):
        run_bench(tmp_path, benches["delay"], vos=vos)
    assert f"Error: measure  {missed}  when(WHEN) : out of interval" in logged(tmp_path)
    assert not any(printed(tmp_path, name) for name in DELAYS)


def test_delay_with_the_output_high_from_the_start_voids_the_run(tmp_path, benches):
    # an offset past the overdrive the other way: OUT is high at the operating point
    with pytest.raises(SegoraError, match=reported("Error: OUT is not low at the start of the run")):
        run_bench(tmp_path, benches["delay"], vos=-30e-3)
    assert not printed(tmp_path, "tpd_rise_ns")


def steps(deck):
    """The steps of the delay bench's input through zero, in order (small rising, small falling, large
    rising, large falling), each as its start and end (s) and the change of INP (V), half the
    differential one."""
    match = re.search(r"^vp inp ncm pwl\((.*)\)$", deck, re.M)
    words = match[1].split()
    times = [float(word.removesuffix("n")) * 1e-9 for word in words[::2]]
    levels = [float(word) for word in words[1::2]]
    assert times == sorted(times)
    found = [(times[index - 1], times[index], levels[index] - levels[index - 1])
             for index in range(1, len(times)) if levels[index - 1] * levels[index] < 0]
    assert len(found) == 4
    return found


def test_delay_steps(benches):
    # differential levels from the first step on: small steps between minus and plus the overdrive,
    # then the large ones from 100 mV past zero
    with contextlib.chdir(ROOT):
        overdrive = specification.read("comparator").stimulus.overdrive_mv / 1000
    levels = [round(2 * float(word), 9) for word in
              re.search(r"^vp inp ncm pwl\((.*)\)$", benches["delay"], re.M)[1].split()[1::2]]
    assert levels == [-overdrive, -overdrive, overdrive, overdrive, -overdrive, -overdrive, -0.1, -0.1,
                      overdrive, overdrive, 0.1, 0.1, -overdrive]
    # in ps, because the default absolute tolerance of approx, 1e-12, would take any edge from 19 to 21 ps
    assert [(end - start) * 1e12 for start, end, _ in steps(benches["delay"])] == pytest.approx([20] * 4)


SHIFT = 30e-3
# past the 100 mV that the input holds ahead of a large step
LARGE_SHIFT = 150e-3


@pytest.mark.parametrize("fault, message", [
    ("early_rise", "Error: OUT is not low just before the rising step"),
    ("glitch_high", "Error: the rising delay is not positive"),
    ("early_fall", "Error: OUT is not high just before the falling step"),
    ("glitch_low", "Error: the falling delay is not positive"),
    ("early_rise_large", "Error: OUT is not low just before the large rising step"),
    ("glitch_high_large", "Error: the large rising delay is not positive"),
    ("early_fall_large", "Error: OUT is not high just before the large falling step"),
    ("glitch_low_large", "Error: the large falling delay is not positive"),
])
def test_delay_with_an_early_switch_or_a_glitch_voids_the_run(tmp_path, benches, fault, message):
    # the threshold moves past the input while it is held, 10 ns before a step; a glitch moves it
    # back 5 ns later, so that OUT is in its starting state again at the step
    rise, fall, rise_large, fall_large = (start for start, _, _ in steps(benches["delay"]))
    shift, start = {"early_rise": (-SHIFT, rise), "glitch_high": (-SHIFT, rise),
                    "early_fall": (SHIFT, fall), "glitch_low": (SHIFT, fall),
                    "early_rise_large": (-LARGE_SHIFT, rise_large), "glitch_high_large": (-LARGE_SHIFT, rise_large),
                    "early_fall_large": (LARGE_SHIFT, fall_large), "glitch_low_large": (LARGE_SHIFT, fall_large)}[fault]
    end = start - 5e-9 if fault.startswith("glitch") else 1.0
    with pytest.raises(SegoraError, match=reported(message)):
        run_bench(tmp_path, benches["delay"], cell=MOVING, shift=shift, shift_on=start - 10e-9, shift_off=end)
    assert not any(printed(tmp_path, name) for name in DELAYS)


@pytest.mark.parametrize("trise, tfall", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_delay_of_the_moving_cell_at_rest(tmp_path, benches, trise, tfall):
    # the pulse after the end of the run: the cell is the fixture
    figures = run_bench(tmp_path, benches["delay"], cell=MOVING, shift=LARGE_SHIFT, trise=trise, tfall=tfall,
                        need=DELAYS)
    for name, delay in zip(DELAYS, (trise, tfall, trise, tfall)):
        assert figures[name] == pytest.approx(delay * 1e9, abs=0.01), name


@pytest.mark.parametrize("low, high, message", [
    (0.09, 1, None),
    (0.11, 1, "rising step"),
    (0, 0.91, None),
    (0, 0.89, "falling step"),
])
def test_delay_wants_the_output_at_its_rail(tmp_path, benches, low, high, message):
    # OUT settled at a tenth of the supply from the rail, or short of it, ahead of the small and the
    # large steps alike
    if message is None:
        figures = run_bench(tmp_path, benches["delay"], cell=MOVING, low=low, high=high, need=DELAYS)
        assert all(figures[name] > 0 for name in DELAYS)
    else:
        state = "low" if low else "high"
        with pytest.raises(SegoraError, match=reported(f"Error: OUT is not {state} just before the {message}")):
            run_bench(tmp_path, benches["delay"], cell=MOVING, low=low, high=high)
        assert f"Error: OUT is not {state} just before the large {message}" in logged(tmp_path)


FAST = 2e-12


def trip_for_delay(deck, step, delay):
    """The trip point (V) of INP - INN that gives DELAY (s) on step STEP of the delay bench (as steps
    lists them), with both delays of the cell at FAST: the drive trips when the input passes the trip
    point, and OUT crosses vdd/2 the cell's delay later."""
    start, end, change = steps(deck)[step]
    return (delay - FAST) * 2 * change / (end - start)


@pytest.mark.parametrize("step, name, figure", [
    (0, "rising", "tpd_rise_ns"),
    (1, "falling", "tpd_fall_ns"),
    (2, "large rising", "tpd_rise_large_ns"),
    (3, "large falling", "tpd_fall_large_ns"),
])
@pytest.mark.parametrize("delay", [4e-12, -4e-12])
def test_delay_just_past_zero(tmp_path, benches, step, name, figure, delay):
    # a fast cell whose trip lies just ahead of the input crossing, or just after it; the bench's time
    # points resolve the delay to about 2 ps, so the cases lie 4 ps either side of zero
    deck = benches["delay"]
    start, _, change = steps(deck)[step]
    edge = 1 if change > 0 else -1
    trip = trip_for_delay(deck, step, delay)
    if step < 2:
        cell = {"vos": trip - edge * HYST / 2}
    else:
        # a large step slews three times as fast, so the offset alone would put the trip outside the
        # small steps' swing: the moving cell's threshold moves from 5 ns before the step to 10 ns after
        cell = {"cell": MOVING, "shift": trip - VOS - edge * HYST / 2, "shift_on": start - 5e-9,
                "shift_off": start + 10e-9}
    if delay > 0:
        figures = run_bench(tmp_path, deck, trise=FAST, tfall=FAST, need=(figure,), **cell)
        assert figures[figure] == pytest.approx(delay * 1e9, abs=2e-3)
    else:
        with pytest.raises(SegoraError, match=reported(f"Error: the {name} delay is not positive")):
            run_bench(tmp_path, deck, trise=FAST, tfall=FAST, **cell)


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
    with contextlib.chdir(ROOT):
        overdrive = specification.read("comparator").stimulus.overdrive_mv
    with pytest.raises(SegoraError, match=reported(f"Error: OUT is not high with the input at +{overdrive} mV")):
        run_bench(tmp_path, benches["supply"], vos=30e-3)


LARGE = ("vdd", "vcm", "points_high", "points_low", "idd_large_high_ua", "idd_large_low_ua", "idd_large_ua")


@pytest.mark.parametrize("ihigh, ilow, gp, gn, high, low", [
    # OUT high at INP 0.65, 0.75 and 1.15 V, low at INP 0.55, 0.45 and 0.05 V (INN the other way): 10 uA/V of INP
    # puts the greatest of each state at its highest INP, 40 + 5 + 11.5 and 20 + 5 + 5.5 uA
    (40e-6, 20e-6, 10e-6, 0, 56.5, 30.5),
    # the states the other way round, and the greatest at the highest INN: the low state wins
    (20e-6, 40e-6, 0, 10e-6, 30.5, 56.5),
    # less current at a higher INP: the greatest of the high state is its first point (INP 0.65 V), 40 + 5 - 6.5, and
    # that of the low state its last (INP 0.05 V), 20 + 5 - 0.5
    (40e-6, 20e-6, -10e-6, 0, 38.5, 24.5),
])
def test_supply_large_input_takes_the_greatest(tmp_path, benches, ihigh, ilow, gp, gn, high, low):
    figures = run_bench(tmp_path, benches["supply_large"], ihigh=ihigh, ilow=ilow, gp=gp, gn=gn, need=LARGE)
    assert (figures["vdd"], figures["vcm"]) == (1.2, 0.6)
    assert (figures["points_high"], figures["points_low"]) == (3, 3)
    assert figures["idd_large_high_ua"] == pytest.approx(high, abs=1e-3)
    assert figures["idd_large_low_ua"] == pytest.approx(low, abs=1e-3)
    assert figures["idd_large_ua"] == pytest.approx(max(high, low), abs=1e-3)


def test_supply_large_input_at_the_row_common_mode(tmp_path, benches):
    # at vcm 0.25 V the points of the high state are INP 0.3, 0.4 and 1.15 V
    figures = run_bench(tmp_path, benches["supply_large"], vcm=0.25, gp=10e-6, need=LARGE)
    assert figures["vcm"] == 0.25
    assert figures["idd_large_high_ua"] == pytest.approx(56.5, abs=1e-3)
    assert figures["idd_large_low_ua"] == pytest.approx(20 + 5 + 2, abs=1e-3)


@pytest.mark.parametrize("vos, first, also", [
    # a threshold above +100 mV keeps OUT low there, and one below -100 mV keeps it high at -100 mV
    (0.12, "Error: OUT is not high with the input at +100 mV", []),
    (-0.12, "Error: OUT is not low with the input at -100 mV", []),
    # one beyond the whole range keeps OUT low at every point, the two ends of the range included
    (1.2, "Error: OUT is not high with the input at +100 mV",
     ["Error: OUT is not high with the input at +300 mV", "Error: OUT is not high with INP at 1.15 V and INN at 0.05 V"]),
])
def test_supply_large_input_with_the_wrong_state_voids_the_run(tmp_path, benches, vos, first, also):
    with pytest.raises(SegoraError, match=reported(first)):
        run_bench(tmp_path, benches["supply_large"], vos=vos)
    lines = logged(tmp_path)
    assert all(line in lines for line in also)


@pytest.mark.parametrize("bench", ["delay", "supply", "supply_large", "hyst", "offset"])
def test_missing_cell_fails(tmp_path, benches, bench):
    other = tmp_path / "other.spice"
    other.write_text(FIXTURE.read_text().replace(".subckt comparator ", ".subckt comparator2 "))
    with pytest.raises(SegoraError, match=EXIT):
        run_bench(tmp_path, benches[bench], cell=other)
    assert "Error: unknown subckt: xdut vdd 0 inp inn ibias out comparator" in logged(tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("\n.ends comparator", "\n", "Error: Mismatch of .subckt ... .ends statements!"),
    ("tanh(", "tahn(", "Error: no such function 'tahn' at line {line}"),
])
def test_garbled_cell_fails(tmp_path, benches, old, new, message):
    garbled = tmp_path / "garbled.spice"
    text = FIXTURE.read_text()
    assert text.count(old) == 1
    garbled.write_text(text.replace(old, new))
    with pytest.raises(SegoraError, match=EXIT):
        run_bench(tmp_path, benches["offset"], cell=garbled)
    line = text[:text.index(old)].count("\n") + 1
    assert message.format(line=line) in logged(tmp_path)


@pytest.mark.parametrize("bench", ["delay", "supply", "supply_large", "hyst", "offset"])
def test_deck_without_conditions_fails(tmp_path, benches, bench):
    text = f"* {bench} without conditions\n.include {FIXTURE}\n{marked(benches[bench])}"
    with pytest.raises(SegoraError, match=EXIT):
        ngspice.run(ngspice.Run(bench, text), root=tmp_path)
    lines = logged(tmp_path / bench)
    assert "Undefined parameter [vdd]" in lines and "Undefined parameter [vcm]" in lines


def test_missing_cell_file_fails(tmp_path, benches):
    with pytest.raises(SegoraError, match=EXIT):
        run_bench(tmp_path, benches["supply"], cell=tmp_path / "nowhere.spice")
    assert f"Error: Could not find include file {tmp_path / 'nowhere.spice'}" in logged(tmp_path)


def test_harness_wants_every_figure(tmp_path, benches):
    with pytest.raises(SegoraError, match="figure hyst_mv is missing from ngspice.out"):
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


# the offset bench on the committed schematic at tt, without mismatch: a made-up offset, an ideal
# source in series with INP in this wrapper (never in the design), moves the measured offset by its
# value; the cell sees INP less the source, so the offset rises by the source's value
MADE_UP = """.lib {models} tt
.include {netlist}
.subckt comparator_made VDD VSS INP INN IBIAS OUT
vmade INP INPI {offset!r}
xcell VDD VSS INPI INN IBIAS OUT comparator
.ends comparator_made
"""


def made_up_run(name, deck, offset):
    """The run of the offset bench DECK on the schematic, with a made-up offset OFFSET (V) in series with INP."""
    instance = "xdut vdd 0 inp inn ibias out comparator\n"
    assert deck.count(instance) == 1, "the bench has one instance of the cell"
    deck = deck.replace(instance, "xdut vdd 0 inp inn ibias out comparator_made\n")
    body = marked(deck).rstrip()
    assert body.lower().endswith(".end"), "a deck ends with .end"
    cell = MADE_UP.format(models=ngspice.models_path(), netlist=ROOT / "netlist" / "comparator.spice", offset=offset)
    conditions = ".param vdd=1.2\n.param vcm=0.6\n"
    return ngspice.Run(name, f"* {name}: offset bench, schematic at tt, made-up offset {offset!r} V\n{cell}"
                             f"{conditions}{body[:-len('.end')]}{conditions}.end\n")


def test_made_up_offset_on_the_schematic(tmp_path, benches):
    # both methods within 1 uV of each other in each run, and the two runs 1.95 mV apart within 1 uV,
    # in the sense of the source
    small, large = 0.05e-3, 2e-3
    runs = [made_up_run("small", benches["offset"], small), made_up_run("large", benches["offset"], large)]
    folders = ngspice.run_all(runs, root=tmp_path, workers=2)
    figures = [ngspice.read_figures(folder, OFFSET) for folder in folders]
    for each in figures:
        assert each["vos_tran_mv"] == pytest.approx(each["vos_mv"], abs=1e-3)
    assert figures[1]["vos_mv"] - figures[0]["vos_mv"] == pytest.approx((large - small) * 1e3, abs=1e-3)
    assert figures[1]["vos_tran_mv"] - figures[0]["vos_tran_mv"] == pytest.approx((large - small) * 1e3, abs=1e-3)
