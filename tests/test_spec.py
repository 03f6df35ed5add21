import tomllib
from pathlib import Path

import pytest
import yaml

from segora import cli, spec
from segora.errors import SegoraError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spec"
BLOCKS = ["comparator", "rectifier"]


def locked_spec(block):
    return ROOT / "specs" / f"{block}.yaml"


def locked_limits(block):
    return ROOT / "signoff" / f"{block}.limits.toml"


def edited(tmp_path, old, new, block="comparator"):
    text = locked_spec(block).read_text(encoding="utf-8")
    assert text.count(old) == 1, f"{old!r} must occur exactly once in the locked {block} spec"
    path = tmp_path / f"{block}.yaml"
    path.write_text(text.replace(old, new), encoding="utf-8")
    return path


def fails(path, *fragments):
    with pytest.raises(SegoraError) as caught:
        spec.load(path)
    message = str(caught.value)
    assert str(path) in message
    for fragment in fragments:
        assert fragment in message
    return message


# locked files

@pytest.mark.parametrize("block", BLOCKS)
def test_locked_spec_reads(block):
    loaded = spec.load(locked_spec(block))
    assert loaded.block == block
    assert loaded.kit == "sky130"
    assert loaded.ports and loaded.corners and loaded.limits


def test_exponent_without_sign_is_a_number():
    loaded = spec.load(locked_spec("rectifier"))
    assert loaded.input.frequency_hz == 10.0e6
    assert loaded.load.resistance_ohm == 100.0e3


@pytest.mark.parametrize("block", BLOCKS)
def test_limits_equal_locked_copy(block):
    text = spec.limits_toml(spec.load(locked_spec(block)))
    locked = locked_limits(block).read_bytes()
    assert text.encode("utf-8") == locked
    assert tomllib.loads(text) == tomllib.loads(locked.decode("utf-8"))


@pytest.mark.parametrize("block", BLOCKS)
def test_rows_match_locked_copy(block):
    source = yaml.safe_load(locked_spec(block).read_text(encoding="utf-8"))
    signoff = tomllib.loads(locked_limits(block).read_text(encoding="utf-8"))
    loaded = spec.load(locked_spec(block))
    for rows, tables, checked in ((source["corners"], signoff["corner"], loaded.corners),
                                  (source["limits"], signoff["spec"], loaded.limits)):
        assert len(rows) == len(tables) == len(checked)
        for row, table, item in zip(rows, tables, checked):
            assert row == table == item.table()
            assert list(row) == list(table) == list(item.table())


# faults

def test_missing_file_fails(tmp_path):
    fails(tmp_path / "absent.yaml", "no such file")


def test_garbled_yaml_fails():
    fails(CASES / "garbled.yaml", "not valid YAML", "line 6")


def test_unquoted_comma_in_port_fails(tmp_path):
    path = edited(tmp_path, 'about: "supply"}', "about: supply, 1.2 V}")
    fails(path, "ports[0] (VDD)", "unknown key '1.2 V'")


def test_unknown_top_level_key_fails(tmp_path):
    path = edited(tmp_path, "kit: sky130\n", "kit: sky130\nextras: 1\n")
    fails(path, "unknown key 'extras'")


def test_unknown_kit_fails(tmp_path):
    path = edited(tmp_path, "kit: sky130", "kit: nokit")
    fails(path, "kit", "nokit")


def test_wrong_type_fails(tmp_path):
    path = edited(tmp_path, "max: 20, samples: 40", "max: 20, samples: forty")
    fails(path, "limits[8] (offset_agreement): samples", "forty")


def test_repeated_yaml_key_fails(tmp_path):
    path = edited(tmp_path, "max: 4000, unit: um2", "max: 4000, max: 5000, unit: um2")
    fails(path, "'max' appears twice")


def test_limit_without_bound_fails(tmp_path):
    path = edited(tmp_path, "figure: comparator.area_um2, max: 4000,", "figure: comparator.area_um2,")
    fails(path, "limits[9] (area)", "needs min or max")


@pytest.mark.parametrize("low, good", [(10.001, False), (10, True), (9.999, True)])
def test_min_against_max(tmp_path, low, good):
    old = "figure: hyst.hyst_mv, min: 2, max: 10, unit: mV, about: difference"
    path = edited(tmp_path, old, old.replace("min: 2", f"min: {low}"))
    if good:
        assert spec.load(path).limits[6].min == low
    else:
        fails(path, "limits[6] (hysteresis)", "above max")


@pytest.mark.parametrize("old, new, label", [
    ("{name: delay_fall,", "{name: delay_rise,", "limits[1] (delay_rise)"),
    ("{name: fs,", "{name: sf,", "corners[7] (sf)"),
])
def test_repeated_name_fails(tmp_path, old, new, label):
    fails(edited(tmp_path, old, new), label, "already used")


def test_unknown_corner_in_limit_fails(tmp_path):
    path = edited(tmp_path, "corners: [ss], reason: the agreement", "corners: [ss_warm], reason: the agreement")
    fails(path, "limits[8] (offset_agreement)", "no corner named 'ss_warm'")


# command line

@pytest.fixture
def command(monkeypatch):
    # only the spec command is loaded, so the test does not depend on the other commands
    monkeypatch.setattr(cli, "COMMANDS", {"spec": "segora.spec"})
    return cli.main


def test_command_reports_error(command, tmp_path, capsys):
    path = edited(tmp_path, "kit: sky130", "kit: nokit")
    assert command(["spec", str(path)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("segora spec: ") and str(path) in error


def test_command_reads_block_name(command, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert command(["spec", "comparator"]) == 0
    assert "specs/comparator.yaml" in capsys.readouterr().out


def test_command_writes_limits(command, tmp_path, capsys):
    out = tmp_path / "rectifier.limits.toml"
    assert command(["spec", str(locked_spec("rectifier")), "--limits", str(out)]) == 0
    assert out.read_bytes() == locked_limits("rectifier").read_bytes()
    assert str(out) in capsys.readouterr().out
    assert command(["spec", str(locked_spec("rectifier")), "--limits", "-"]) == 0
    assert capsys.readouterr().out.encode("utf-8") == locked_limits("rectifier").read_bytes()
