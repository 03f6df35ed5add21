import re
from pathlib import Path

import pytest

from segora import cli, parasitics
from segora import spec as specification
from segora.blocks import comparator
from segora.errors import SegoraError
from segora.size import Tables

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
CASES = Path(__file__).resolve().parent / "cases" / "parasitics"


@pytest.fixture(scope="module")
def spec():
    return specification.load(ROOT / "specs" / "comparator.yaml")


@pytest.fixture(scope="module")
def devices(spec):
    return parasitics.sized_devices(parasitics.typical(spec, Tables(TABLES), ROOT / comparator.SIZING))


def wiring(name):
    return parasitics.wiring(parasitics.read_netlist(CASES / name))


def femto(value):
    # pytest.approx holds an absolute tolerance of 1e-12, wider than any of these figures in farads
    return value / parasitics.FEMTO


# wiring

def test_a_net_sums_capacitors_on_both_sides():
    totals = wiring("sums.spice")
    assert femto(totals["z1"]) == pytest.approx(0.6, rel=1e-12)
    assert femto(totals["d1"]) == pytest.approx(0.38, rel=1e-12)
    assert femto(totals["OUT"]) == pytest.approx(0.03, rel=1e-12)
    assert femto(totals["VSS"]) == pytest.approx(0.55, rel=1e-12)


def test_continuation_joins_the_device_line():
    netlist = parasitics.read_netlist(CASES / "sums.spice")
    terminals, model, values = netlist.devices["X1"]
    assert terminals == ("d1", "z1", "VSS", "VSS") and values["w"] == "1.74" and values["l"] == "0.35"


@pytest.mark.parametrize("name", ["order_first.spice", "order_second.spice"])
def test_unequal_nets_in_either_order(name):
    totals = wiring(name)
    assert femto(totals["fp1"]) == pytest.approx(0.73, rel=1e-12)
    assert femto(totals["fp2"]) == pytest.approx(0.23, rel=1e-12)


def test_nets_match_in_any_case():
    totals = wiring("sums.spice")
    assert parasitics.find(totals, "Z1", "sums") == "z1"
    assert parasitics.find(totals, "out", "sums") == "OUT"


@pytest.mark.parametrize("name, message", [
    ("nowhere.spice", "nowhere.spice: no such netlist"),
    ("garbled_value.spice", "garbled_value.spice:4: capacitor Cw0 has the value '4.1e-1.6'"),
    ("garbled_capacitor.spice", "garbled_capacitor.spice:4: expected a capacitor"),
    ("garbled_line.spice", "garbled_line.spice:5: cannot read"),
    ("garbled_device.spice", "garbled_device.spice:3: expected a device"),
    ("no_subckt.spice", "no_subckt.spice: no .subckt comparator"),
    ("no_ends.spice", "no_ends.spice: .subckt comparator has no .ends"),
    ("empty.spice", "empty.spice: .subckt comparator holds no device"),
    ("blank.spice", "blank.spice: no .subckt comparator"),
    ("no_capacitors.spice", "no_capacitors.spice: no capacitors"),
])
def test_unreadable_netlist_fails(name, message):
    with pytest.raises(SegoraError, match=re.escape(message)):
        wiring(name)


def test_missing_net_fails(spec):
    with pytest.raises(SegoraError, match=r"sums\.spice: no net Q9"):
        parasitics.parasitics(CASES / "sums.spice", CASES / "schematic.spice", ["Z1", "Q9"], spec, Tables(TABLES))
    with pytest.raises(SegoraError, match=r"schematic\.spice: no net d1"):
        parasitics.parasitics(CASES / "sums.spice", CASES / "schematic.spice", ["Z1", "d1"], spec, Tables(TABLES))


def test_nets_that_differ_only_in_case_fail():
    with pytest.raises(SegoraError, match="nets OUT and out differ only in case"):
        parasitics.find(wiring("case_clash.spice"), "Out", "case_clash")


def test_missing_netlist_exits_with_2(capsys):
    assert cli.main(["parasitics", "comparator", "--netlist", str(CASES / "nowhere.spice")]) == 2
    assert "nowhere.spice: no such netlist" in capsys.readouterr().err


# devices

def test_diode_node_is_gate_and_drain_times_total_width(devices):
    schematic = parasitics.read_netlist(CASES / "schematic.spice")
    diode, sink, cascode = devices["XCP"], devices["XBCP"], devices["XPC1"]
    # XCP has two fingers, so a finger's width in place of the total would halve its part
    assert diode.nf == 2
    expected = ((diode.point["cgg_w"] + abs(diode.point["cgd_w"])) * diode.width
                + abs(sink.point["cgd_w"]) * sink.width + cascode.point["cgg_w"] * cascode.width)
    found = parasitics.device_capacitance(schematic, devices, "vcp")
    assert femto(found) == pytest.approx(femto(expected), rel=1e-9)


def test_source_node_takes_gate_less_drain_part(devices):
    schematic = parasitics.read_netlist(CASES / "schematic.spice")
    cascode = devices["XPC1"]
    expected = (cascode.point["cgg_w"] - abs(cascode.point["cgd_w"])) * cascode.width
    found = parasitics.device_capacitance(schematic, devices, "FP1")
    assert femto(found) == pytest.approx(femto(expected), rel=1e-9)
    with pytest.raises(SegoraError, match=r"schematic\.spice: no net FN1"):
        parasitics.device_capacitance(schematic, devices, "FN1")


def test_stale_schematic_width_fails(devices):
    with pytest.raises(SegoraError, match=r"stale\.spice: XCP has w=0\.1"):
        parasitics.check_widths(parasitics.read_netlist(CASES / "stale.spice"), devices)


# table and estimates

EXTRACTED = {"FP1": 1e-14}


@pytest.mark.parametrize("estimate, ratio", [(1.29e-14, 1.29), (0.71e-14, 0.71)])
def test_estimate_just_inside_tolerance(estimate, ratio):
    assert parasitics.compare({"fp1": estimate}, EXTRACTED, "FP1") == pytest.approx(ratio)


@pytest.mark.parametrize("estimate", [1.31e-14, 0.69e-14])
def test_estimate_just_past_tolerance_fails(estimate):
    with pytest.raises(SegoraError, match="outside 30%"):
        parasitics.compare({"FP1": estimate}, EXTRACTED, "FP1")


@pytest.mark.parametrize("estimates, extracted", [({}, EXTRACTED), ({"FP1": 1e-14}, {}),
                                                  ({"FP1": 0.0}, EXTRACTED), ({"FP1": 1e-14}, {"FP1": None})])
def test_missing_or_empty_figure_fails(estimates, extracted):
    with pytest.raises(SegoraError, match="FP1: "):
        parasitics.compare(estimates, extracted, "FP1")


def test_table_rows_and_estimate_column():
    rows = [parasitics.Row("FP1", 3e-15, 1.5e-15, 0.5e-15), parasitics.Row("OB", 5e-16, 0.0)]
    text = parasitics.table(rows, "extracted.spice", "schematic.spice", estimates={"FP1": 3.3e-15, "OB": 2e-16})
    lines = text.splitlines()
    assert lines[0] == ("| net | wiring (fF) | devices (fF) | junctions (fF) | wiring / devices | estimate (fF) | "
                        "estimate / wiring |")
    # 3 fF of wiring over 1.5 + 0.5 fF of devices and junctions; an estimate past 30 % is listed, not refused
    assert lines[2] == "| FP1 | 3.00 | 1.50 | 0.50 | 1.50 | 3.30 | 1.10 |"
    assert lines[3] == "| OB | 0.50 | 0.00 | - | - | 0.20 | 0.40 |"
    assert "extracted.spice" in lines[-1] and "schematic.spice" in lines[-1] and "junction" in lines[-1]
    with pytest.raises(SegoraError, match="OB: "):
        parasitics.table(rows, "extracted.spice", "schematic.spice", estimates={"FP1": 3.3e-15})


PAGE = """# Delay

text before
<!-- table written by segora parasitics comparator; do not edit by hand -->
old table
<!-- end of the table of segora parasitics comparator -->
text after
"""


def test_section_is_written_between_its_markers_and_checked(tmp_path, capsys):
    page = tmp_path / "delay.md"
    page.write_text(PAGE)
    assert parasitics.settle_section(page, "| net |\n", check=False)
    written = page.read_text()
    assert written.startswith("# Delay\n\ntext before\n") and written.endswith("text after\n")
    assert "old table" not in written and f"{parasitics.BEGIN}\n| net |\n{parasitics.END}" in written
    assert parasitics.settle_section(page, "| net |\n", check=True)
    assert not parasitics.settle_section(page, "| net | 1 |\n", check=True)
    assert "+| net | 1 |" in capsys.readouterr().out
    assert page.read_text() == written


@pytest.mark.parametrize("text", [PAGE.replace(parasitics.END, ""), PAGE.replace(parasitics.BEGIN, ""),
                                  PAGE + parasitics.BEGIN + "\n", "no markers\n"])
def test_page_without_its_markers_fails(tmp_path, text):
    page = tmp_path / "delay.md"
    page.write_text(text)
    with pytest.raises(SegoraError, match="needs one line"):
        parasitics.settle_section(page, "| net |\n", check=True)


def test_missing_page_fails(tmp_path):
    with pytest.raises(SegoraError, match="no such page"):
        parasitics.settle_section(tmp_path / "delay.md", "| net |\n", check=False)
