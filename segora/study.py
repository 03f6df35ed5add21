import re
import tomllib
from pathlib import Path

from . import report
from .errors import SegoraError

STUDY = Path("blocks/comparator/study/study.toml")
CONFIG = Path("signoff/comparator.toml")
OUT = Path("build/study")
RESULTS = Path("build/signoff")
SCHEMATIC = 'schematic = "netlist/comparator.spice"'
# the rows of signoff/comparator.toml and its limits file that the table shows, in its column order
COLUMNS = (("delay_rise", "rise"), ("delay_fall", "fall"), ("delay_rise_large", "rise, large"),
           ("delay_fall_large", "fall, large"), ("hysteresis", "hysteresis"),
           ("supply_current_high", "supply, OUT high"), ("supply_current_low", "supply, OUT low"))
SMALL = ("delay_rise", "delay_fall")
LARGE = ("delay_rise_large", "delay_fall_large")


def add_arguments(parser):
    parser.add_argument("block", choices=["comparator"])
    step = parser.add_mutually_exclusive_group(required=True)
    step.add_argument("--prepare", action="store_true",
                      help="write each arrangement's netlist with its wiring, its configuration and the commands")
    step.add_argument("--table", action="store_true", help="tabulate the figures of the last `signoff sim` runs")
    parser.set_defaults(run=run)


def run(args):
    study = load(STUDY)
    if args.prepare:
        for path in prepare(study, CONFIG.read_text(), OUT):
            print(f"wrote {path}")
    else:
        text = table(study, RESULTS, report.read_limits(CONFIG))
        (OUT / "table.md").write_text(text)
        print(text, end="")
        print(f"wrote {OUT / 'table.md'}")


def _numbers(value, where):
    if not isinstance(value, dict) or not value:
        raise SegoraError(f"{where}: expected a table of node = fF")
    for node, farads in value.items():
        if isinstance(farads, bool) or not isinstance(farads, (int, float)) or not farads > 0:
            raise SegoraError(f"{where}: {node} = {farads!r} is not a capacitance in fF above zero")
    return dict(value)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SegoraError(f"{path}: no such study file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SegoraError(f"{path}: {error}") from None
    for key in ("corners", "vcm", "benches"):
        if not isinstance(data.get(key), list) or not data[key]:
            raise SegoraError(f"{path}: {key} must be a list that is not empty")
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in data["vcm"]):
        raise SegoraError(f"{path}: vcm holds a value that is not a number")
    for key in ("corners", "benches"):
        if any(not isinstance(value, str) or not value for value in data[key]):
            raise SegoraError(f"{path}: {key} holds an entry that is not a name")
    front = _numbers(data.get("front"), f"{path}: front")
    arrangements = data.get("arrangement")
    if not isinstance(arrangements, list) or not arrangements:
        raise SegoraError(f"{path}: no arrangement")
    names = set()
    for item in arrangements:
        for key in ("name", "netlist", "about"):
            if not isinstance(item.get(key), str) or not item[key]:
                raise SegoraError(f"{path}: an arrangement has no {key}")
        if item["name"] in names:
            raise SegoraError(f"{path}: arrangement {item['name']} is named twice")
        names.add(item["name"])
        item["wiring"] = {**front, **_numbers(item.get("wiring"), f"{path}: arrangement {item['name']}: wiring")}
    return data


def wired(text, wiring, where):
    """The netlist with one capacitor from each named node of subcircuit comparator to VSS."""
    match = re.search(r"^\.subckt comparator .*?^\.ends comparator\b", text, re.M | re.S | re.I)
    if match is None:
        raise SegoraError(f"{where}: no subcircuit comparator")
    nets = set()
    for line in match.group(0).splitlines()[1:-1]:
        words = line.split()
        if words and words[0][0] in "Xx":
            nets.update(words[1:5])
    lines = ["* lumped wiring of the study, fF (blocks/comparator/study/study.toml)"]
    for node, femto in wiring.items():
        if node not in nets:
            raise SegoraError(f"{where}: wiring names {node}, which no device of comparator touches")
        lines.append(f"CW_{node} {node} VSS {femto:g}f")
    end = match.end() - len(".ends comparator")
    return text[:end] + "\n".join(lines) + "\n" + text[end:]


def configuration(text, netlist, where):
    """signoff/comparator.toml with its schematic replaced by the study's netlist."""
    if text.count(SCHEMATIC) != 1:
        raise SegoraError(f"{where}: expected the line {SCHEMATIC} once")
    return text.replace(SCHEMATIC, f'schematic = "{netlist}"')


def folder(study, name):
    return f"{name}.sim.{'+'.join(study['benches'])}"


def prepare(study, config, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written, commands = [], ["# written by segora study comparator --prepare; `make study` runs it",
                             "# one thread a ngspice run, and signoff sim exits 1 when a row is missed, which a "
                             "study expects", "export OMP_NUM_THREADS=1"]
    for item in study["arrangement"]:
        source = Path(item["netlist"])
        if not source.is_file():
            raise SegoraError(f"{source}: no such netlist (arrangement {item['name']})")
        netlist = out / f"{item['name']}.spice"
        netlist.write_text(wired(source.read_text(), item["wiring"], source))
        toml = out / f"{item['name']}.toml"
        toml.write_text(configuration(config, netlist, CONFIG))
        written += [netlist, toml]
        vcm = ",".join(f"{value:g}" for value in study["vcm"])
        commands.append(f"signoff sim {toml} {' '.join(study['benches'])} --schematic "
                        f"--corner {','.join(study['corners'])} --at vcm={vcm}; [ $? -le 1 ] || exit 1")
    script = out / "commands.sh"
    script.write_text("\n".join(commands) + "\n")
    return written + [script]


def read_values(path, limits):
    """{(row, corner, vcm): value} of a values.csv that `signoff sim` left on the schematic; values at other
    conditions, samples or statistics are left out."""
    path = Path(path)
    if not path.is_file():
        raise SegoraError(f"{path}: no such file, run the study's signoff sim first")
    values = {}
    for row, lines in report.read_values(path, limits, netlist="schematic", complete=False).lines.items():
        for line in lines:
            place = line.place
            if place is None or place.sample is not None or place.statistic or set(place.at) != {"vcm"}:
                continue
            key = (row, place.corner, place.at["vcm"])
            if key in values and values[key] != line.value:
                raise SegoraError(f"{path}: two figures for {row} at {place.corner} vcm={place.at['vcm']:g}")
            values[key] = line.value
    return values


def figures(study, values, where):
    """{(corner, vcm): {row: value}} over the study's grid; a missing figure is an error."""
    grid = {}
    for corner in study["corners"]:
        for vcm in study["vcm"]:
            point = {}
            for row, _ in COLUMNS:
                key = (row, corner, float(vcm))
                if key not in values:
                    raise SegoraError(f"{where}: no figure of {row} at {corner}, vcm {vcm:g} V")
                point[row] = values[key]
            grid[(corner, float(vcm))] = point
    return grid


def worst(grid, rows):
    """(value, corner, vcm, row) of the largest figure of the rows."""
    return max(((point[row], corner, vcm, row) for (corner, vcm), point in grid.items() for row in rows),
               key=lambda item: item[0])


def summary(grid):
    small, large = worst(grid, SMALL), worst(grid, LARGE)
    hysteresis = [point["hysteresis"] for point in grid.values()]
    supply = worst(grid, ("supply_current_high", "supply_current_low"))
    return {"small": small, "large": large, "delay": max(small, large, key=lambda item: item[0]),
            "hysteresis": (min(hysteresis), max(hysteresis)), "supply": supply}


def table(study, results, limits):
    lines = ["| arrangement | corner | vcm V | " + " | ".join(title for _, title in COLUMNS) + " |",
             "|---|---|---|" + "---|" * len(COLUMNS)]
    summaries = {}
    for item in study["arrangement"]:
        path = Path(results) / folder(study, item["name"]) / "spec" / "values.csv"
        grid = figures(study, read_values(path, limits), path)
        summaries[item["name"]] = summary(grid)
        for (corner, vcm), point in grid.items():
            lines.append(f"| {item['name']} | {corner} | {vcm:g} | "
                         + " | ".join(f"{point[row]:.2f}" for row, _ in COLUMNS) + " |")
    lines += ["", "Delays in ns, hysteresis in mV, supply current in uA.", "",
              "| arrangement | worst delay, 20 mV step (ns) | worst delay, large step (ns) | hysteresis (mV) "
              "| greatest supply (uA) |", "|---|---|---|---|---|"]
    for item in study["arrangement"]:
        figure = summaries[item["name"]]
        small, large, supply = figure["small"], figure["large"], figure["supply"]
        least, greatest = figure["hysteresis"]
        lines.append(f"| {item['name']}: {item['about']} | {small[0]:.2f} ({small[3]}, {small[1]}, {small[2]:g} V) | "
                     f"{large[0]:.2f} ({large[3]}, {large[1]}, {large[2]:g} V) | {least:.2f} to {greatest:.2f} | "
                     f"{supply[0]:.1f} ({supply[1]}, {supply[2]:g} V) |")
    chosen = min(summaries, key=lambda name: summaries[name]["delay"][0])
    lines += ["", f"Least worst delay over both steps: {chosen}, {summaries[chosen]['delay'][0]:.2f} ns."]
    return "\n".join(lines) + "\n"
