import shutil
from pathlib import Path

import pytest
import yaml

from segora import render
from segora.errors import SegoraError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the parts of the repository that rendering reads, as the working folder."""
    for part in ("specs", "blocks", "netlist"):
        shutil.copytree(ROOT / part, tmp_path / part)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def files(folder):
    return {path.relative_to(folder): path.read_bytes() for path in folder.rglob("*") if path.is_file()}


def test_render_writes_into_build_only(project):
    before = files(project)
    written = render.render("comparator")

    after = files(project)
    assert written and all(path.parts[0] == "build" for path in written)
    assert set(after) - set(before) == set(written)
    assert {path: data for path, data in after.items() if path.parts[0] != "build"} == before


def test_sizing_change_reaches_only_the_built_netlist(project):
    render.render("comparator")
    built = Path("build/netlist/comparator.spice")
    first = built.read_text()
    committed = Path("netlist/comparator.spice").read_text()

    sizing = yaml.safe_load(Path("blocks/comparator/sizing.yaml").read_text())
    half = sizing["devices"]["XA1"]["w"] / 2
    sizing["devices"]["XA1"]["w"] = half
    Path("blocks/comparator/sizing.yaml").write_text(yaml.safe_dump(sizing, sort_keys=False))
    render.render("comparator")

    assert built.read_text() != first
    assert f"XA1 AD1 INP SA VSS sky130_fd_pr__nfet_03v3_nvt w={half:.6g} " in built.read_text()
    assert Path("netlist/comparator.spice").read_text() == committed


def test_instance_size_counts_shared_diffusion():
    # two fingers of 5 um share one drain strip and have two source strips
    words = dict(item.split("=") for item in render.instance_size({"w": 10, "l": 0.5, "nf": 2}).split())
    assert words["w"] == "10" and words["nf"] == "2"
    assert float(words["ad"]) == pytest.approx(1 * 5 * 0.29)
    assert float(words["as"]) == pytest.approx(2 * 5 * 0.29)
    assert float(words["pd"]) == pytest.approx(2 * 1 * 5.29)
    assert float(words["ps"]) == pytest.approx(2 * 2 * 5.29)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["devices"].pop("XL1"), "no size for device XL1"),
    (lambda data: data["devices"].update(XSPARE={"w": 1, "l": 1}), "XSPARE is sized but not in the netlist"),
    (lambda data: data["devices"]["XL1"].update(m=2), "takes w, l and optionally nf"),
    (lambda data: data["devices"]["XL1"].update(w=0), "not a positive number"),
    (lambda data: data["devices"]["XL1"].update(nf=1.5), "nf must be a whole number"),
    (lambda data: data.update(colour="red"), "unknown key 'colour'"),
])
def test_bad_sizing_fails(project, change, message):
    path = Path("blocks/comparator/sizing.yaml")
    data = yaml.safe_load(path.read_text())
    change(data)
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    with pytest.raises(SegoraError, match=message):
        render.render("comparator")


def test_missing_or_garbled_sizing_fails(project):
    path = Path("blocks/comparator/sizing.yaml")
    path.write_text("devices: [unclosed\n")
    with pytest.raises(SegoraError, match="not valid YAML"):
        render.render("comparator")
    path.unlink()
    with pytest.raises(SegoraError, match="no such sizing file"):
        render.render("comparator")
