import hashlib
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from segora.errors import SegoraError
from segora.layout.devices import FAMILIES, Slot
from segora.layout.netlist import read_netlist
from segora.layout.placement import PlacedGroup, Row, place
from segora.layout.plan import read_plan
from segora.layout.routing import Layout, Trunk, route
from segora.layout.wiring import couple, estimate, measure, read_tech, wiring
from segora.layout.writer import shapes, write_script

CASES = Path(__file__).parent / "cases"
WIRING = CASES / "wiring"
EXCERPT = WIRING / "excerpt.tech"
COMPARATOR = WIRING / "comparator"
ATTOFARAD = 1e-18


def attofarads(parts):
    return {key: value / ATTOFARAD for key, value in parts.items()}


def layout_of(tracks=None, trunks=(), rows=()):
    return Layout(list(rows), [], [], [], [], dict(tracks or {}), list(trunks), [], (0, 0, 0, 0))


def tracks_at(*heights):
    """metal2 tracks from 0 to 10 um, one net each (A, B, ...) with its centre at each height in nm."""
    return {(index, (chr(65 + index), "whole")): (y, 0, 10000) for index, y in enumerate(heights)}


def share(reach, distance):
    """Part of an edge's fringe that lands within distance um of it, where reach is 0.02 um-1 times the area
    capacitance between the two layers in aF/um2."""
    return 0.6366 * math.atan(reach * distance)


def routed(block, folder):
    plan = read_plan(folder / "sizing.yaml")
    circuit = read_netlist(folder / f"{block}.spice", block)
    return route(place(plan, circuit), circuit, plan)


def test_figures_of_the_default_style():
    technology = read_tech(EXCERPT)
    assert technology.substrate == {"poly": (100, 50), "li": (40, 45), "metal1": (30, 35), "metal2": (20, 40),
                                    "metal3": (10, 25)}
    assert technology.sidewall == {"poly": (10, 0), "li": (20, 0.1), "metal1": (40, 0.2), "metal2": (50, 0.3),
                                   "metal3": (70, 0.4)}
    assert technology.halo == 5
    assert technology.overlap[("metal2", "metal1")] == 125 and technology.overlap[("li", "channel")] == 90
    assert ({"metal1"}, 65) in [(set(kinds), value) for kinds, value in technology.fringe["metal2"]]
    assert sorted(value for _, value in technology.fringe["metal3"]) == [25, 40, 45, 45, 55, 70]


def test_straight_metal2_track():
    # 10 x 0.28 um: 2.8 um2 x 20 aF/um2 + 2 x (10 + 0.28) um x 40 aF/um = 56 + 822.4 aF
    layout = layout_of(tracks_at(1000))
    found = wiring(layout, read_tech(EXCERPT))
    assert set(found) == {"A"}
    assert attofarads(found["A"].route) == {"metal2": pytest.approx(878.4, rel=1e-9)}
    assert found["A"].neighbours == {} and found["A"].shielded == 0
    assert found["A"].total / ATTOFARAD == pytest.approx(878.4, rel=1e-9)


def test_net_on_two_layers():
    # two 4 um tracks joined by a trunk from 0.835 to 7.165 um, whose vias lie inside both
    # metal2: 2 x (1.12 um2 x 20 + 8.56 um x 40) = 729.6 aF
    # metal3: 0.33 x 6.33 um = 2.0889 um2 x 10 + 13.32 um x 25 = 353.889 aF
    # the trunk over its own tracks gives up 2 x 0.0924 um2 x 10 aF/um2 to substrate, and the fringe of its
    # two sides over each track, 1.835 um of track beside each: 4 x 25 aF/um x 0.28 um x share(0.2, 1.835)
    tracks = {(0, ("A", "whole")): (1000, 0, 4000), (1, ("A", "whole")): (7000, 0, 4000)}
    found = wiring(layout_of(tracks, [Trunk("A", 0, 1, 2000)]), read_tech(EXCERPT))["A"]
    assert attofarads(found.route) == pytest.approx({"metal2": 729.6, "metal3": 353.889}, rel=1e-9)
    shielded = 2 * 0.0924 * 10 + 4 * 25 * 0.28 * share(0.2, 1.835)
    assert found.shielded / ATTOFARAD == pytest.approx(shielded, rel=1e-9)
    assert found.neighbours == {}
    assert found.total / ATTOFARAD == pytest.approx(1083.489 - shielded, rel=1e-9)


def test_parallel_metal2_tracks():
    # 0.5 um apart over 10 um: sidewall 50 aF x 10 / (0.5 + 0.3) = 625 aF, counted for both nets; the
    # neighbour takes the fringe to substrate beyond 0.5 um: 40 aF/um x 10 um x (1 - share(0.02 x 20, 0.5))
    found = wiring(layout_of(tracks_at(1000, 1780)), read_tech(EXCERPT))
    blocked = 40 * 10 * (1 - share(0.4, 0.5))
    for net, other in (("A", "B"), ("B", "A")):
        assert attofarads(found[net].neighbours) == pytest.approx({other: 625}, rel=1e-9)
        assert found[net].shielded / ATTOFARAD == pytest.approx(blocked, rel=1e-9)
        assert found[net].total / ATTOFARAD == pytest.approx(878.4 - blocked + 625, rel=1e-9)


@pytest.mark.parametrize("spacing, coupled", [(4995, 50 * 10 / (4.995 + 0.3)), (5000, None)])
def test_coupling_ends_at_the_halo(spacing, coupled):
    found = wiring(layout_of(tracks_at(1000, 1280 + spacing)), read_tech(EXCERPT))
    if coupled is None:
        assert found["A"].neighbours == {} and found["A"].shielded == 0
        assert found["A"].total / ATTOFARAD == pytest.approx(878.4, rel=1e-9)
    else:
        assert attofarads(found["A"].neighbours) == pytest.approx({"B": coupled}, rel=1e-9)


@pytest.mark.parametrize("first, second", [(500, 1000), (1000, 500)])
def test_nearest_track_takes_the_coupling(first, second):
    # B lies between A and C, so A and C see only B
    found = wiring(layout_of(tracks_at(1000, 1280 + first, 1560 + first + second)), read_tech(EXCERPT))
    assert attofarads(found["A"].neighbours) == pytest.approx({"B": 50 * 10 / (first / 1000 + 0.3)}, rel=1e-9)
    assert attofarads(found["C"].neighbours) == pytest.approx({"B": 50 * 10 / (second / 1000 + 0.3)}, rel=1e-9)


def test_metal2_crossing_metal1():
    # area: 0.23 x 0.28 um x 125 aF/um2; fringe of the track's two long edges down onto the 2 and 3.72 um of
    # metal1 beside them, and of the metal1 sides up onto 4 um of track and the 5 um of the halo, at a
    # reach of 0.02 x 125 um-1
    conductors = [("metal2", "A", (0, 2000, 10000, 2280)), ("metal1", "B", (4000, 0, 4230, 6000))]
    shielded, pairs = couple(conductors, read_tech(EXCERPT))
    fringe = (65 * 0.23 * (share(2.5, 2.0) + share(2.5, 3.72))
              + 50 * 0.28 * (share(2.5, 4.0) + share(2.5, 5.0)))
    assert attofarads(pairs) == pytest.approx({("A", "B"): 125 * 0.23 * 0.28 + fringe}, rel=1e-9)
    assert shielded[("A", "metal2")] / ATTOFARAD == pytest.approx(
        20 * 0.23 * 0.28 + 40 * 0.23 * (share(0.4, 2.0) + share(0.4, 3.72)), rel=1e-9)


@pytest.mark.parametrize("long, short", [("A", "B"), ("B", "A")])
def test_unequal_nets(long, short):
    # the short track runs 0.14 um beside the first 5 um of the long one
    tracks = {(0, (long, "whole")): (1000, 0, 10000), (0, (short, "whole")): (1420, 0, 5000)}
    found = wiring(layout_of(tracks), read_tech(EXCERPT))
    sidewall = 50 * 5 / (0.14 + 0.3)
    blocked = 40 * 5 * (1 - share(0.4, 0.14))
    assert found[long].total / ATTOFARAD == pytest.approx(878.4 - blocked + sidewall, rel=1e-9)
    assert found[short].total / ATTOFARAD == pytest.approx(1.4 * 20 + 10.56 * 40 - blocked + sidewall, rel=1e-9)


@pytest.mark.parametrize("flip", [False, True])
def test_device_cell(flip):
    # one nmos finger, w 1 um and l 0.5 um, drawn as the kit's generator draws it
    slot = Slot("XM", "XM", "sky130_fd_pr__nfet_01v8_lvt", 1000, 500, 1, "D", "G", "S", x=0, top=0)
    row = Row(0, [PlacedGroup("only", FAMILIES[slot.model], [slot], False, 0, slot.width)], flip=flip)
    found = wiring(layout_of(rows=[row]), read_tech(EXCERPT), supply="VDD", ground="S")
    assert set(found) == {"D", "G"}
    assert found["D"].neighbours["G"] > 0 and found["D"].neighbours["S"] > 0

    # contact column: li 0.17 x 1.04 um and metal1 0.23 x 1 um
    column = {"li": 0.1768 * 40 + 2.42 * 45, "metal1": 0.23 * 30 + 2.46 * 35}
    # gate: poly 0.5 x 0.44 um out to the contact and 0.5 x 0.13 um past the diffusion, without the
    # edges along the channel, li 0.5 x 0.17 um and metal1 0.46 x 0.23 um on the contact
    gate = {"poly": 0.285 * 100 + 2.14 * 50, "li": 0.085 * 40 + 1.34 * 45, "metal1": 0.1058 * 30 + 1.38 * 35}
    for net, expected in (("D", column), ("G", gate)):
        assert attofarads(found[net].cells) == pytest.approx(expected, rel=1e-9)
        assert attofarads(found[net].route) == pytest.approx(dict.fromkeys(expected, 0.0), abs=1e-9)


def test_comparator_with_the_kit_figures():
    found = estimate("comparator", COMPARATOR / "sizing.yaml", COMPARATOR / "comparator.spice")
    assert not {"VDD", "VSS"} & set(found)
    for net in ("FP1", "FP2", "FN1", "FN2", "AD1", "AD2", "Z1", "Z2", "D1", "D2", "E", "O1", "OB", "OUT"):
        assert found[net].coupling > found[net].substrate > 0, net
    assert set(found["Z1"].cells) >= {"poly", "li", "metal1"}
    assert found["Z1"].route["metal2"] > 0
    assert found["D1"].neighbours["D2"] == found["D2"].neighbours["D1"] > 0
    assert {"VDD", "VSS", "FN1"} <= set(found["Z1"].neighbours)


def test_tech_file_missing(tmp_path):
    with pytest.raises(SegoraError, match="no such Magic technology file"):
        read_tech(tmp_path / "nokit.tech")


def test_tech_file_under_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SegoraError, match="PDK_ROOT is not set"):
        estimate("comparator", COMPARATOR / "sizing.yaml", COMPARATOR / "comparator.spice")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SegoraError, match="no such Magic technology file"):
        read_tech()
    folder = tmp_path / "sky130A" / "libs.tech" / "magic"
    folder.mkdir(parents=True)
    (folder / "sky130A.tech").write_text(EXCERPT.read_text())
    assert read_tech().substrate["metal2"] == (20, 40)


def test_tech_file_without_metal2():
    with pytest.raises(SegoraError, match=re.escape("has no defaultperimeter allm2 metal2 line")):
        read_tech(WIRING / "no_metal2.tech")


def test_garbled_figure():
    with pytest.raises(SegoraError, match=re.escape("garbled.tech:56: expected 'defaultareacap allm2 metal2 VALUE'")):
        read_tech(WIRING / "garbled.tech")


@pytest.mark.parametrize("old, new, message", [
    (" defaultareacap     allm1 metal1 30\n", " defaultareacap     allm1 metal1 -30\n", "with a positive value"),
    (" defaultareacap     allm1 metal1 30\n", " defaultareacap     allm1 metal1\n", "with a positive value"),
    (" defaultareacap     allm1 metal1 30\n", " defaultareacap     allm1 metal1 30 31\n", "with a positive value"),
    (" defaultareacap     allm3 metal3 10\n", " defaultareacap     allm3 metal3 10\n" * 2,
     "a second 'defaultareacap allm3 metal3' line"),
    (" units microns\n", "", "does not say 'units microns'"),
    ("extract\n", "extraction\n", "no extract section"),
    (" defaultsidewall    allm2 metal2 50 0.3\n", "", "has no defaultsidewall allm2 metal2 line"),
    (" defaultsidewall    allm2 metal2 50 0.3\n", " defaultsidewall    allm2 metal2 fifty 0.3\n",
     "expected 'defaultsidewall allm2 metal2 VALUE [OFFSET]'"),
    (" defaultsidewall    allm2 metal2 50 0.3\n", " defaultsidewall    allm2 metal2 50 -0.3\n", "an offset of at least 0"),
    (" defaultsidewall    allm2 metal2 50 0.3\n", " defaultsidewall    allm2 metal2 50 0.3 1\n", "an offset of at least 0"),
    (" sidehalo 5\n", "", "has no sidehalo line"),
    (" planeorder metal1 4\n", "", "no planeorder line for metal1"),
    (" defaultoverlap     allm2 metal2 allm1 metal1 125\n", "", "no defaultoverlap line for metal2 over metal1"),
    (" defaultsideoverlap allli locali allm1 metal1 35\n", "",
     "no defaultsideoverlap line from the edges of li to metal1"),
    (" defaultsideoverlap allm2 metal2 allm1 metal1 65\n", " defaultsideoverlap allm2 metal2 allm1 metal1\n",
     "expected 'defaultsideoverlap TYPES PLANE TYPES PLANE VALUE'"),
    (" defaultoverlap     allm2 metal2 allm1 metal1 125\n", " defaultoverlap     allm2 metal2 allm1x metal1 125\n",
     "does not know which of its layers the magic type allm1x is"),
])
def test_garbled_tech_files(tmp_path, old, new, message):
    text = EXCERPT.read_text()
    assert old in text
    path = tmp_path / "edited.tech"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SegoraError, match=re.escape(message)):
        read_tech(path)


@pytest.mark.parametrize("later", ["li", "metal1"])
def test_contact_takes_the_later_figures(tmp_path, later):
    text = EXCERPT.read_text()
    lines = {layer: f" defaultareacap     {types} {plane} {area}\n defaultperimeter   {types} {plane} {perimeter}\n"
             for layer, types, plane, area, perimeter in (("li", "allli", "locali", 40, 45),
                                                           ("metal1", "allm1", "metal1", 30, 35))}
    if later == "li":
        text = text.replace(lines["li"], "").replace(lines["metal1"], lines["metal1"] + lines["li"])
    path = tmp_path / "edited.tech"
    path.write_text(text)
    assert read_tech(path).cut_figures("li", "metal1") == (later, later)


@pytest.mark.parametrize("first, value", [("allactive", 15), ("allpolynonres", 16)])
def test_first_overlap_line_of_a_pair_counts(tmp_path, first, value):
    # both lines cover metal3 over the channel, and magic keeps the first
    lines = [" defaultoverlap     allm3 metal3 allactive active 15\n",
             " defaultoverlap     allm3 metal3 allpolynonres active 16\n"]
    text = EXCERPT.read_text()
    if first == "allpolynonres":
        text = text.replace(lines[0], "").replace(lines[1], lines[1] + lines[0])
    path = tmp_path / "edited.tech"
    path.write_text(text)
    assert read_tech(path).overlap[("metal3", "channel")] == value


def test_coupling_matches_magic(tmp_path):
    # a finger pair with its contacts, a metal2 track over it and one beside that, under a metal3 strap
    conductors, contacts, paint = [], [], []
    for x, net in ((145, "D"), (935, "S"), (1725, "P")):
        conductors += [("diffusion", net, (x - 145, 130, x + 145, 1130)), ("li", net, (x - 85, 110, x + 85, 1150)),
                       ("metal1", net, (x - 115, 130, x + 115, 1130))]
        contacts += [("diffusion", "li", (x - 85, 190, x + 85, 1070)), ("li", "metal1", (x - 85, 190, x + 85, 1070))]
        paint += [("ndiffc", (x - 85, 190, x + 85, 1070)), ("viali", (x - 85, 190, x + 85, 1070))]
    for x, net in ((540, "G"), (1330, "H")):
        conductors += [("channel", net, (x - 250, 130, x + 250, 1130)), ("poly", net, (x - 250, 1130, x + 250, 1570)),
                       ("poly", net, (x - 250, 0, x + 250, 130)), ("li", net, (x - 250, 1320, x + 250, 1490)),
                       ("metal1", net, (x - 230, 1290, x + 230, 1520))]
        contacts += [("poly", "li", (x - 170, 1320, x + 170, 1490)), ("li", "metal1", (x - 170, 1320, x + 170, 1490))]
        paint += [("polycont", (x - 170, 1320, x + 170, 1490)), ("viali", (x - 170, 1320, x + 170, 1490))]
    conductors += [("metal2", "T", (-2000, 600, 4000, 880)), ("metal2", "B", (-2000, 1380, 4000, 1660)),
                   ("metal3", "M", (700, -1000, 1100, 3000))]
    layers = {"diffusion": "ndiff", "channel": "nfet", "li": "locali"}
    paint = [(layers.get(kind, kind), rectangle) for kind, _, rectangle in conductors] + paint
    labels = {net: (layers.get(kind, kind), rectangle) for kind, net, rectangle in conductors}
    script = ["drc off", "tech unlock *", "cellname create hand", "load hand"]
    script += [f"box values {' '.join(f'{value / 1000}um' for value in rectangle)}\npaint {layer}"
               for layer, rectangle in paint]
    script += [f"box values {(rectangle[0] + 20) / 1000}um {(rectangle[1] + 20) / 1000}um "
               f"{(rectangle[0] + 20) / 1000}um {(rectangle[1] + 20) / 1000}um\nlabel {net} c {layer}"
               for net, (layer, rectangle) in labels.items()]
    script += ["extract do local", "ext2spice lvs", "ext2spice hierarchy off", "ext2spice subcircuit top on",
               "ext2spice cthresh 0", "extract no resistance", "extract all", "ext2spice -o hand.spice",
               "quit -noprompt"]
    (tmp_path / "hand.tcl").write_text("\n".join(script) + "\n")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "hand.tcl"], cwd=tmp_path,
                   stdin=subprocess.DEVNULL, capture_output=True, check=True, timeout=120)
    extracted = {}
    for line in (tmp_path / "hand.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("C"):
            extracted[tuple(sorted(words[1:3]))] = float(words[3].rstrip("f")) * 1000

    technology = read_tech()
    shielded, pairs = couple(conductors, technology, contacts)
    expected = {pair: value / ATTOFARAD for pair, value in pairs.items()}
    for net in {net for _, net, _ in conductors}:
        total = 0.0
        for layer, (area, perimeter) in technology.substrate.items():
            hidden = [shape for kind, other, shape in conductors if kind == "channel" and other == net]
            size, edge = measure([shape for kind, other, shape in conductors if kind == layer and other == net],
                                 hidden if layer == "poly" else [])
            total += size * 1e-6 * area + edge * 1e-3 * perimeter - shielded.get((net, layer), 0) / ATTOFARAD
        expected[tuple(sorted((net, "VSUBS")))] = total
    assert len(extracted) > 20
    pairs = set(extracted) | set(expected)
    assert {pair: extracted.get(pair, 0) for pair in pairs} == pytest.approx(
        {pair: expected.get(pair, 0) for pair in pairs}, abs=0.02, rel=2e-4)


def test_strap_between_two_nets():
    layout = routed("comparator", COMPARATOR)
    nets = {shape[0] for shape in shapes(layout)}
    assert "FP1" in nets
    layout.straps[0].right += 5
    with pytest.raises(SegoraError, match="does not join two contacts of one net"):
        list(shapes(layout))


# sha256 of write_script's output, with the sources named by file name, made by the writer of
# commit 5b26c89, before the shapes were split out of write_script
SCRIPTS = {
    "comparator": (COMPARATOR, "2a9643c64415d6879f1acdd0d83a1dff477b302aa48955fae3c3eb5e66871dcb"),
    "ota5": (CASES / "layout" / "ota5", "c7f6fe9b596e89846106b3aadc8c8acfc21feefccbdecbe95160fb64135b0d10"),
    "chain": (CASES / "layout" / "chain", "e045dad71c9e4aeeeadab438b74dbce55ebe1b3da2cfa34fd1db89ba17796e4b"),
    "folded": (CASES / "layout" / "folded", "57a3fe56f10ad7c9f2a643eba33d22ead4af96383df19f5f4423adff7bb2b9e3"),
}


@pytest.mark.parametrize("block", SCRIPTS)
def test_script_unchanged(block):
    folder, digest = SCRIPTS[block]
    script = write_script(routed(block, folder), block, ["sizing.yaml", f"{block}.spice"])
    assert hashlib.sha256(script.encode()).hexdigest() == digest
