from pathlib import Path

import numpy as np
import pytest

from segora import junction
from segora.errors import SegoraError

CASES = Path(__file__).resolve().parent / "cases" / "junction"
TABLE = CASES / "table"
BUILT = Path(__file__).resolve().parent.parent / "build" / "gmid"
LVT = "sky130_fd_pr__nfet_01v8_lvt"


def femtofarads(temperature=27, reverse_v=0.25, area=2.0, perimeter=12.0, folder=TABLE, device=LVT, corner="tt"):
    # 4 um in 2 fingers with a trim of 0.05 um leaves a gate edge of 3.9 um
    found = junction.junction(device, corner, temperature, area, perimeter, reverse_v, folder, width_um=4.0,
                              fingers=2)
    return found / 1e-15


# lookup

@pytest.mark.parametrize("area, perimeter, expected", [
    (2.0, 12.0, 2 * 1.1 + 8.1 * 0.045 + 3.9 * 0.16),
    (2.0, 3.9, 2 * 1.1 + 3.9 * 0.16),
    (0.0, 12.0, 8.1 * 0.045 + 3.9 * 0.16),
    (2.0, 3.0, 2 * 1.1 + 3.9 * 0.16),
], ids=["all parts", "no field sidewall", "no area", "pd shorter than the gate edge"])
def test_hand_worked_lookup(area, perimeter, expected):
    assert femtofarads(area=area, perimeter=perimeter) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("temperature, reverse_v, expected", [
    (27, 0.0, 3.585), (27, 0.25, 3.1885), (27, 0.75, 2.63275), (27, 1.0, 2.4735),
    (85, 0.25, 2.63275), (85, 0.75, 3.1885),
])
def test_bias_is_interpolated_whichever_way_the_values_run(temperature, reverse_v, expected):
    assert femtofarads(temperature, reverse_v) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("reverse_v", [-0.001, 1.001])
def test_bias_outside_the_table_is_refused(reverse_v):
    with pytest.raises(SegoraError, match=rf"reverse bias of {reverse_v} V is outside the table, 0 to 1 V"):
        femtofarads(reverse_v=reverse_v)


@pytest.mark.parametrize("change, message", [
    ({"device": "nokit"}, "no device nokit"),
    ({"corner": "ss"}, "has no corner ss"),
    ({"temperature": -40}, "has no table at -40 C, only at 27, 85 C"),
])
def test_entry_not_in_the_table_is_refused(change, message):
    with pytest.raises(SegoraError, match=message):
        femtofarads(**change)


def test_missing_table(tmp_path):
    with pytest.raises(SegoraError, match="no junction table"):
        femtofarads(folder=tmp_path)


@pytest.mark.parametrize("case, message", [
    ("truncated", "not a readable JSON file"),
    ("short", r"sky130_fd_pr__nfet_01v8_lvt/tt/27/area needs 3 values"),
])
def test_garbled_table(case, message):
    with pytest.raises(SegoraError, match=message):
        femtofarads(folder=CASES / case)


# separation

def test_separation_recovers_the_parts():
    reverse_v = np.array([0.0, 0.6, 1.2])
    area, perimeter, gate_edge, trim = 1.2 / (1 + reverse_v), 0.03 / (1 + 0.1 * reverse_v), 0.18 / (1 + reverse_v), 0.05

    def capbd(width, fingers, ad, pd):
        edge = width - fingers * trim
        return (area * ad + perimeter * (pd - edge) + gate_edge * edge) * 1e-15

    probes = {name: capbd(*probe) for name, probe in junction.PROBES.items()}
    parts, found = junction.separate(probes)
    assert found == pytest.approx(trim, rel=1e-9)
    for name, expected in (("area", area), ("perimeter", perimeter), ("gate_edge", gate_edge)):
        assert parts[name] == pytest.approx(expected, rel=1e-9)
    junction.check_parts("probes", probes, parts, found)


# runs ngspice once, the charging run and the multi-finger drain of the lvt NMOS (about 5 s); needs the built table

def test_ngspice_charging_run_matches_the_table(tmp_path):
    result = junction.check(LVT, BUILT, tmp_path)
    assert result.charging == pytest.approx(result.charging_table, rel=junction.CHARGING_LIMIT)
    assert result.direct == pytest.approx(result.direct_table, rel=junction.DIRECT_LIMIT)
    assert 150e-15 < result.charging_table < 250e-15
