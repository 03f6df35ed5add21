import argparse
import re
import shutil
from pathlib import Path

import pytest

from segora import render
from segora.errors import SegoraError
from segora.layout import add_arguments, draw, generate
from segora.layout.netlist import read_netlist
from segora.layout import placement
from segora.layout.placement import place
from segora.layout.plan import read_plan, row_span, spread_nodes
from segora.layout.routing import _assign, route

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "layout" / "ota5"
MIXED_ROW = [("    - [native_pair]\n    - [mirror, inverter_n]\n", "    - [mirror, native_pair, inverter_n]\n")]


def make_case(folder, sizing=None, netlist=None):
    """Copies the OTA case into folder, with optional edits given as (old, new) pairs."""
    texts = {"sizing.yaml": (CASE / "sizing.yaml").read_text(), "ota5.spice": (CASE / "ota5.spice").read_text()}
    for name, edits in (("sizing.yaml", sizing), ("ota5.spice", netlist)):
        for old, new in edits or []:
            assert old in texts[name], old
            texts[name] = texts[name].replace(old, new)
        (folder / name).write_text(texts[name])
    return folder / "sizing.yaml", folder / "ota5.spice"


def run(folder, **edits):
    sizing, netlist = make_case(folder, **edits)
    return generate("ota5", sizing, netlist, folder / "build")


def test_script_for_the_test_circuit(tmp_path):
    script = run(tmp_path).read_text()
    for model in ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"):
        assert f"magic::gencell_makecell sky130::sky130_fd_pr__{model} " in script
    assert not re.search(r"\bm [0-9]", script)

    placed = re.findall(r"^device \S+ {(\S+)}", script, re.M)
    start = placed.index("input_pair_dummy_left")
    assert placed[start:start + 6] == ["input_pair_dummy_left", "XP1_a", "XP2_a", "XP2_b", "XP1_b",
                                       "input_pair_dummy_right"]
    assert script.count("sky130::nwell_draw") == 1
    assert script.count("sky130::subconn_guard_draw") == 1
    assert script.count("sky130::mvsubconn_guard_draw") == 1
    assert re.findall(r"^label {(\S+)} c metal2\nport make$", script, re.M) == \
        ["VDD", "VSS", "INP", "INN", "IBIAS", "OUT"]


def test_command_line(tmp_path):
    sizing, netlist = make_case(tmp_path)
    parser = argparse.ArgumentParser()
    add_arguments(parser)
    args = parser.parse_args(["ota5", "--sizing", str(sizing), "--netlist", str(netlist),
                              "--build", str(tmp_path / "build")])
    assert not args.draw
    args.run(args)
    assert (tmp_path / "build" / "layout" / "ota5.tcl").is_file()


def test_script_for_the_folded_case(tmp_path):
    case = CASE.parent / "folded"
    script = generate("folded", case / "sizing.yaml", case / "folded.spice", tmp_path).read_text()
    assert script.count("\ndevice ") == 48
    assert script.count("_guard_draw") + script.count("nwell_draw") == 3


@pytest.mark.parametrize("sizing, message", [
    ([("layout:", "placement:")], "no 'layout' section"),
    ([("    - [native_pair]\n", "    - native_pair\n")], "layout.rows[2] must be a non-empty list of names"),
    ([("    - [native_pair]", "    - [native_pair, nowhere]")], "nowhere, which groups does not define"),
    ([("  pins:", "  pins: [left\n  spare:")], "not valid YAML"),
    ([("{pair: [XP1, XP2]}", "{pair: [XP1]}")], "exactly two devices"),
    ([("right: [OUT]", "middle: [OUT]")], "side middle"),
])
def test_garbled_layout_section(tmp_path, sizing, message):
    with pytest.raises(SegoraError, match=re.escape(message)) as error:
        run(tmp_path, sizing=sizing)
    assert "sizing.yaml" in str(error.value)


def test_missing_sizing_file(tmp_path):
    with pytest.raises(SegoraError, match="no such sizing file"):
        generate("ota5", tmp_path / "sizing.yaml", CASE / "ota5.spice", tmp_path / "build")


def test_device_left_out(tmp_path):
    with pytest.raises(SegoraError, match="XP5 .* sit in no group"):
        run(tmp_path, sizing=[("inverter_p: [XP5]", "inverter_p: [XP4]"), ("load: [XP3, XP4]", "load: [XP3]")])


def test_device_placed_twice(tmp_path):
    with pytest.raises(SegoraError, match="XP3 is placed twice"):
        run(tmp_path, sizing=[("inverter_p: [XP5]", "inverter_p: [XP5, XP3]")])


def test_device_type_not_drawn(tmp_path):
    with pytest.raises(SegoraError, match=r"ota5.spice:14: XN5 is a sky130_fd_pr__nfet_01v8;"):
        run(tmp_path, netlist=[("VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35",
                                "VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35")])


def test_element_other_than_a_device(tmp_path):
    with pytest.raises(SegoraError, match="element 'R1'"):
        run(tmp_path, netlist=[(".ends", "R1 OUT VSS 1k\n.ends")])


@pytest.mark.parametrize("length", ["0.45", "1.0"])
def test_native_length_out_of_range(tmp_path, length):
    with pytest.raises(SegoraError, match="XV1 is a native device with l="):
        run(tmp_path, netlist=[("XV1 ZP Y VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.6",
                                f"XV1 ZP Y VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l={length}"),
                               ("XV2 ZN X VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.6",
                                f"XV2 ZN X VSS VSS sky130_fd_pr__nfet_03v3_nvt w=2 l={length}")])


def test_multiplier_refused(tmp_path):
    with pytest.raises(SegoraError, match="m=2; repeat the instance"):
        run(tmp_path, netlist=[("w=2 l=0.35", "w=2 l=0.35 m=2")])


def test_magic_draws_the_cell(tmp_path):
    script = run(tmp_path)
    gds = draw("ota5", script)
    assert gds == (tmp_path / "build" / "gds" / "ota5.gds").resolve() and gds.stat().st_size > 0
    mag = (tmp_path / "build" / "layout" / "ota5.mag").read_text()
    ports = re.findall(r"^rlabel metal2 [-\d ]+ (\S+)\nport (\d+)", mag, re.M)
    assert ports == [(name, str(index)) for index, name in enumerate(["VDD", "VSS", "INP", "INN", "IBIAS", "OUT"], 1)]


def test_native_and_thin_groups_share_a_row(tmp_path):
    script = run(tmp_path, sizing=MIXED_ROW).read_text()
    taps = re.findall(r"^rect (mvpsd|psd) (\S+) (\S+) (\S+) (\S+)$", script, re.M)
    assert [tap[0] for tap in taps] == ["psd", "mvpsd", "psd"]
    assert len({tap[2] for tap in taps}) == 1
    for left, right in zip(taps, taps[1:]):
        assert float(right[1]) - float(left[3]) >= 1.0
    assert script.count("sky130::mvsubconn_guard_draw") == 1
    assert script.count("sky130::subconn_guard_draw") == 1


def test_magic_draws_a_shared_row(tmp_path):
    gds = draw("ota5", run(tmp_path, sizing=MIXED_ROW))
    assert gds.stat().st_size > 0


def test_pmos_and_nmos_in_one_row(tmp_path):
    with pytest.raises(SegoraError, match="mixes nmos and pmos devices; a row holds pmos only, or nmos and native"):
        run(tmp_path, sizing=[("    - [native_pair]\n    - [mirror, inverter_n]\n",
                               "    - [native_pair]\n    - [mirror, inverter_n, inverter_p]\n"),
                              ("    - [input_pair, bias, load, inverter_p]", "    - [input_pair, bias, load]")])


def test_group_of_two_device_types(tmp_path):
    with pytest.raises(SegoraError, match="group inverter_n mixes"):
        run(tmp_path, sizing=[("inverter_n: [XN5]", "inverter_n: [XN5, XV1]"),
                              ("native_pair: {pair: [XV1, XV2]}", "native_pair: [XV2]")])


def test_strips_tied_through_rings():
    # the native and pmos rows reach their rails through a dummy, so the channel above each has no rail track
    plan = read_plan(CASE / "sizing.yaml")
    circuit = read_netlist(CASE / "ota5.spice", "ota5")
    layout = route(place(plan, circuit), circuit, plan)
    rails = sorted((channel, net) for channel, (net, part) in layout.tracks if net in ("VDD", "VSS"))
    assert rails == [(0, "VSS"), (1, "VSS"), (2, "VDD")]
    assert sorted(stub.row.index for stub in layout.stubs if stub.ring is not None) == [1, 2]
    assert not any(stub.tap for stub in layout.stubs if stub.row.index in (1, 2))


def test_tracks_for_the_longest_chain_first():
    # the left-edge rule would give a, b and c a track each; c must lie under b
    spans = {("a", "whole"): [0, 1000], ("b", "whole"): [500, 2000], ("c", "whole"): [1500, 2500]}
    above = {("c", "whole"): {("b", "whole")}}
    order = _assign(1, spans, above, None)
    assert order == {("b", "whole"): 0, ("a", "whole"): 1, ("c", "whole"): 1}


def test_comparator_layout_follows_its_netlist(tmp_path, monkeypatch):
    # the netlist is rendered in a copy without the benches, which this test does not need
    for name in ("blocks/comparator/comparator.spice.j2", "blocks/comparator/sizing.yaml", "specs/comparator.yaml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    monkeypatch.chdir(tmp_path)
    netlist = render.render("comparator", tmp_path / "build")[0]
    script = generate("comparator", tmp_path / "blocks" / "comparator" / "sizing.yaml", netlist,
                      tmp_path / "build").read_text()
    devices = re.findall(r"^X(\w+) ", netlist.read_text(), re.M)
    placed = set(re.findall(r"^device(?:_down)? \S+ {X(\w+?)(?:_[ab])?} ", script, re.M))
    assert placed == set(devices)


CHAIN = Path(__file__).parent / "cases" / "layout" / "chain"


def chain_layout(folder=None, edits=()):
    """Routes the chain case, with optional edits of its sizing file written into folder."""
    path = CHAIN / "sizing.yaml"
    if edits:
        sizing = path.read_text()
        for old, new in edits:
            assert old in sizing, old
            sizing = sizing.replace(old, new)
        path = folder / "sizing.yaml"
        path.write_text(sizing)
    plan = read_plan(path)
    circuit = read_netlist(CHAIN / "chain.spice", "chain")
    return route(place(plan, circuit), circuit, plan)


def test_flipped_row_hangs_its_devices_down(tmp_path):
    script = generate("chain", CHAIN / "sizing.yaml", CHAIN / "chain.spice", tmp_path).read_text()
    assert re.findall(r"^device_down \S+ {(\S+)}", script, re.M) == ["XN4", "XN5", "XN1", "XN2", "XN3"]
    assert re.findall(r"^device \S+ {(\S+)}", script, re.M) == ["XP1", "XP2", "XP3"]
    layout = chain_layout()
    lower, upper = layout.rows
    assert (lower.gate_channel, lower.diffusion_channel) == (0, 1)
    assert (upper.gate_channel, upper.diffusion_channel) == (2, 1)
    assert lower.at(lower.strip) < lower.y < upper.y < upper.at(upper.strip)


def test_diffusion_side_lined_up(tmp_path):
    for row in chain_layout().rows:
        assert len({slot.foot for slot in row.slots}) == 1
        assert max(slot.top for slot in row.slots) == 0
    upper = chain_layout(tmp_path, [("      align: diffusion\n    - groups: [bias", "    - groups: [bias")]).rows[1]
    assert {slot.top for slot in upper.slots} == {0}
    assert len({slot.foot for slot in upper.slots}) == 3


def test_drains_linked_to_the_next_gate():
    layout = chain_layout()
    gate_links = sorted(link.net for link in layout.links if link.right - link.left < 230)
    diode_links = [link.net for link in layout.links if link.right - link.left == 230]
    assert gate_links == ["IN", "X", "X", "Y", "Y"]
    assert diode_links == ["IBIAS"]
    # a gate that a link feeds needs no stub of its own
    assert not [stub for stub in layout.stubs if stub.net in ("X", "Y") and stub.start > 0]


def test_facing_stubs_bridged_without_a_track():
    layout = chain_layout()
    bridged = sorted(stub.net for stub in layout.stubs if stub.bridge is not None)
    assert bridged == ["X", "X", "Y", "Y"]
    assert not any(net in ("X", "Y") for _, (net, _) in layout.tracks)
    for stub in layout.stubs:
        if stub.bridge is not None:
            assert stub.bridge.bridge is stub and stub.rising != stub.bridge.rising
            assert abs(stub.x - stub.bridge.x) <= 180


def test_ports_keep_their_tracks():
    layout = chain_layout()
    assert all(stub.bridge is None for stub in layout.stubs if stub.net in ("OUT", "IN", "IBIAS"))
    pins = [port for port, _, _ in layout.pins]
    assert pins == ["VDD", "VSS", "IN", "OUT", "IBIAS"]


def test_rows_slid_to_line_up_critical_nets(monkeypatch):
    plan = read_plan(CHAIN / "sizing.yaml")
    circuit = read_netlist(CHAIN / "chain.spice", "chain")
    monkeypatch.setattr(placement, "_shift", lambda rows, plan, rails: None)
    unmoved = place(plan, circuit)
    monkeypatch.undo()
    moved = place(plan, circuit)
    rails = {"VDD", "VSS"}
    assert placement.spread(moved, plan, rails) < placement.spread(unmoved, plan, rails)
    drains = {slot.device: x for row in moved for slot in row.slots
              for x, net in slot.diffusion_contacts() if net == slot.drain}
    assert abs(drains["XP2"] - drains["XN2"]) <= 100


def test_devices_turned_to_share_contacts():
    layout = chain_layout()
    turned = {slot.device: slot.flipped for row in layout.rows for slot in row.slots}
    # each drain faces the gate it drives
    assert turned["XP1"] and turned["XN1"]
    assert not turned["XP3"] and not turned["XN3"]


def test_critical_weights(tmp_path):
    plan = read_plan(make_case(tmp_path, sizing=[("  pins:", "  critical: {X: 3, Y: 0.5}\n  pins:")])[0])
    assert plan.critical == {"X": 3, "Y": 0.5}
    plan = read_plan(make_case(tmp_path, sizing=[("  pins:", "  critical: [X]\n  pins:")])[0])
    assert plan.critical == {"X": 10}


@pytest.mark.parametrize("sizing, message", [
    ([("    - [native_pair]\n", "    - {groups: [native_pair], flip: yes please}\n")], "flip must be true or false"),
    ([("    - [native_pair]\n", "    - {groups: [native_pair], align: drains}\n")], "align must be gates or diffusion"),
    ([("    - [native_pair]\n", "    - {native_pair: true}\n")], "must be a list of group names or"),
    ([("  pins:", "  critical: {X: -1}\n  pins:")], "must be a positive weight"),
])
def test_garbled_row_options(tmp_path, sizing, message):
    with pytest.raises(SegoraError, match=re.escape(message)):
        run(tmp_path, sizing=sizing)


def test_magic_draws_flipped_and_linked_rows(tmp_path):
    script = generate("chain", CHAIN / "sizing.yaml", CHAIN / "chain.spice", tmp_path)
    gds = draw("chain", script)
    mag = (tmp_path / "layout" / "chain.mag").read_text()
    assert gds.stat().st_size > 0
    assert re.findall(r"^rlabel metal2 [-\d ]+ (\S+)\nport (\d+)", mag, re.M) == \
        [(name, str(index)) for index, name in enumerate(["VDD", "VSS", "IN", "OUT", "IBIAS"], 1)]


# rows spanned by the nodes of a signal path

def ota_plan_and_netlist():
    return read_plan(CASE / "sizing.yaml"), read_netlist(CASE / "ota5.spice", "ota5")


def test_row_span_of_each_node():
    plan, circuit = ota_plan_and_netlist()
    # rows from the bottom: mirror and inverter_n, native_pair, then the pmos row
    assert row_span(plan, circuit, "ZP") == [1, 2]
    assert row_span(plan, circuit, "zn") == [0, 1, 2]
    assert row_span(plan, circuit, "TAIL") == [2]


def test_nodes_past_two_rows_or_in_rows_apart_are_listed():
    plan, circuit = ota_plan_and_netlist()
    # ZP lies in two neighbouring rows; OUT in two rows with the native row between them; X in three rows
    assert spread_nodes(plan, circuit, ["ZP", "OUT", "X", "TAIL"]) == {"OUT": [0, 2], "X": [0, 1, 2]}
    assert spread_nodes(plan, circuit, ["X"], most=3) == {}


def test_row_span_of_a_net_without_devices_fails():
    plan, circuit = ota_plan_and_netlist()
    with pytest.raises(SegoraError, match="no device has a drain, gate or source on NOPE"):
        row_span(plan, circuit, "NOPE")


def test_row_span_of_a_device_in_no_row_fails(tmp_path):
    _, netlist = make_case(tmp_path, netlist=[(".ends", "XN6 OUT ZN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35\n.ends")])
    with pytest.raises(SegoraError, match="XN6 sits in no row"):
        row_span(read_plan(CASE / "sizing.yaml"), read_netlist(netlist, "ota5"), "OUT")


def test_comparator_signal_nodes_within_two_rows():
    from segora.blocks.comparator import SIGNAL_NETS
    plan = read_plan(ROOT / "blocks" / "comparator" / "sizing.yaml")
    circuit = read_netlist(ROOT / "netlist" / "comparator.spice", "comparator")
    assert spread_nodes(plan, circuit, SIGNAL_NETS) == {}
