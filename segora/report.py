import hashlib
import importlib
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice
from .errors import SegoraError
from .ngspice import DONE, Run
from .prediction import Prediction

FACTOR = 1.5

OWN_BENCHES = ("delay", "supply", "hyst")
SEEDS = tuple(range(1, 41))

# a prediction of the offset is of its spread over mismatch samples, never of one sample's draw
SIGMA_FIGURES = ("offset.vos_mv",)
SIGMA_BENCH = "offset"

# every bench prints the condition it ran at, which catches a .param of the bench that overrides ours
PRINTED_CONDITION = ("vdd", "vcm")
CONDITION_TOLERANCE = 1e-6

# the item text carries about seven significant digits of the figure
TEXT_TOLERANCE = 1e-3

ITEM = re.compile(r"^(?P<value>\S+) (?P<unit>\S+) \((?P<limit>[^()]*)\) at (?P<where>[^;]+?)(?:; .*)?$")
SETTING = re.compile(r"^(?P<key>[a-z]\w*)=(?P<value>\S+)$")
MENTION = re.compile(r"\b(\w+\.\w+) ratio (\d+\.\d+)")


def add_arguments(parser):
    parser.description = ("Set every hand prediction of a block beside the simulated figure, from the sign-off "
                          "results and from own ngspice runs on the extracted netlist, and write doc/BLOCK/report.md.")
    parser.add_argument("block", help="block name, as in segora/blocks/BLOCK.py")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder (default build)")
    parser.add_argument("--sizing", type=Path, help="sizing file (default blocks/BLOCK/sizing.yaml)")
    parser.add_argument("--doc", type=Path, help="page to write (default doc/BLOCK/report.md)")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"),
                        help="list of open items (default signoff/pending)")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default: all cores)")
    parser.set_defaults(run=run)


def run(args):
    if args.jobs is not None and args.jobs < 1:
        raise SegoraError(f"--jobs {args.jobs}: needs at least one ngspice run at once")
    block = args.block
    limits = read_limits(Path("signoff") / f"{block}.limits.toml")
    signoff = args.build / "signoff" / block
    result = read_result(signoff / "report.json")
    predictions = check_predictions(block_predictions(block, args.sizing, args.build), limits, block)

    rows = compare(block, predictions, limits, result, signoff, args.build, args.jobs)
    doc = args.doc or Path("doc") / block / "report.md"
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(page(block, rows, result, signoff, args.build, limits))
    for row in rows:
        print(f"{row.prediction.figure:22} {condition_text(row.prediction, limits, block):26} "
              f"ratio {row.ratio:.3f}  {'within' if row.within else 'MISSED'}")
    print(f"wrote {doc}")

    misses = [row for row in rows if not row.within]
    for row in misses:
        print(f"miss: {mention(row)} ({condition_text(row.prediction, limits, block)}), "
              f"predicted {row.prediction.value:.4g}, simulated {row.simulated.value:.4g} {row.prediction.unit}")
    check_pending(args.pending, block, misses)


# inputs

@dataclass(frozen=True)
class Limits:
    path: Path
    rows: dict
    corners: dict

    def units(self, figure):
        return {row.get("unit") for row in self.rows.values() if row.get("figure") == figure}


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise SegoraError(f"{path}: no such limits file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SegoraError(f"{path}: not valid TOML ({error})") from None
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    corners = {corner.get("name"): corner for corner in data.get("corner", []) if isinstance(corner, dict)}
    if not rows or not corners or None in rows or None in corners:
        raise SegoraError(f"{path}: needs named [[spec]] rows and [[corner]] tables")
    return Limits(path, rows, corners)


@dataclass(frozen=True)
class Result:
    path: Path
    data: dict
    figures: dict
    items: dict

    def figure(self, key):
        if key not in self.figures:
            raise SegoraError(f"{self.path}: no figure {key}")
        return self.figures[key]


def read_result(path):
    path = Path(path)
    if not path.is_file():
        raise SegoraError(f"{path}: no sign-off results; run `signoff run` first")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SegoraError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise SegoraError(f"{path}: not a sign-off result")
    figures = data.get("figures")
    if not isinstance(figures, dict) or not figures:
        raise SegoraError(f"{path}: no figures")
    for key, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SegoraError(f"{path}: figure {key} = {value!r} is not a number")
    try:
        listed = data["checks"]["spec"]["items"]
        items = {item["name"]: item for item in listed}
    except (KeyError, TypeError):
        raise SegoraError(f"{path}: no list of checks.spec.items with a name for each") from None
    return Result(path, data, figures, items)


def block_predictions(block, sizing=None, build=Path("build")):
    name = f"segora.blocks.{block}"
    try:
        module = importlib.import_module(name)
    except ModuleNotFoundError as error:
        if error.name not in (name, "segora.blocks"):
            raise
        raise SegoraError(f"segora/blocks/{block}.py: no hand design of block {block}") from None
    sizing = sizing or Path("blocks") / block / "sizing.yaml"
    return module.predictions(sizing_path=sizing, tables=build / "gmid", mismatch=build / "gmid" / "mismatch.json")


def check_predictions(predictions, limits, block):
    where = f"segora/blocks/{block}.py"
    predictions = list(predictions or [])
    if not predictions:
        raise SegoraError(f"{where}: no predictions")
    seen = set()
    for prediction in predictions:
        if not isinstance(prediction, Prediction):
            raise SegoraError(f"{where}: {prediction!r} is not a Prediction")
        value = prediction.value
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SegoraError(f"{where}: prediction {prediction.name} = {value!r} is not a positive number")
        units = limits.units(prediction.figure)
        if not units:
            raise SegoraError(f"{where}: prediction {prediction.name}: no row of {limits.path} has the figure "
                              f"{prediction.figure}")
        if units != {prediction.unit}:
            raise SegoraError(f"{where}: prediction {prediction.name} is in {prediction.unit}, "
                              f"{prediction.figure} is in {', '.join(sorted(map(str, units)))}")
        if not is_cell_figure(prediction, block) and prediction.corner not in limits.corners:
            raise SegoraError(f"{where}: prediction {prediction.name}: no corner {prediction.corner} in {limits.path}")
        key = (prediction.figure, condition_key(prediction, limits, block))
        if key in seen:
            raise SegoraError(f"{where}: two predictions of {prediction.figure} at one condition")
        seen.add(key)
    return predictions


# conditions

def is_cell_figure(prediction, block):
    return prediction.figure.split(".")[0] == block


def settings(corner, at, limits):
    values = {"vdd": limits.corners[corner].get("vdd")}
    values.update(at)
    return values


def same_settings(first, second):
    return first.keys() == second.keys() and all(
        isinstance(first[key], (int, float)) and isinstance(second[key], (int, float))
        and math.isclose(first[key], second[key], rel_tol=0, abs_tol=1e-9) for key in first)


def condition_key(prediction, limits, block):
    if is_cell_figure(prediction, block):
        return ()
    values = settings(prediction.corner, prediction.at, limits)
    return (prediction.corner, *sorted((key, round(value, 9)) for key, value in values.items()))


def condition_text(prediction, limits, block=None):
    if (block and is_cell_figure(prediction, block)) or prediction.corner not in limits.corners:
        return "layout"
    values = settings(prediction.corner, prediction.at, limits)
    words = [prediction.corner, f"{values.pop('vdd'):g} V"]
    words += [f"{key} {value:g} V" for key, value in sorted(values.items())]
    return ", ".join(words)


# item text of the sign-off results

@dataclass(frozen=True)
class Item:
    value: float
    unit: str
    corner: str
    at: dict
    sample: int | None = None


def parse_item(text, corners, where="report.json"):
    """Value, unit, corner and settings of an item text such as '3.74567 ns (at most 3) at ss_hot vcm=0.6; ...'."""
    match = ITEM.match(text.strip()) if isinstance(text, str) else None
    value = _number(match["value"]) if match else None
    if value is None:
        raise SegoraError(f"{where}: cannot read the item text {text!r}")
    place = match["where"].split(",")[0].split()
    sample = None
    if len(place) >= 2 and place[-2] == "sample":
        if not place[-1].isdigit():
            raise SegoraError(f"{where}: cannot read the sample of {text!r}")
        sample = int(place[-1])
        place = place[:-2]
    if not place or place[0] not in corners:
        raise SegoraError(f"{where}: no corner of the limits in {text!r}")
    at = {}
    for word in place[1:]:
        setting = SETTING.match(word)
        number = _number(setting["value"]) if setting else None
        if number is None:
            raise SegoraError(f"{where}: cannot read the setting {word!r} of {text!r}")
        at[setting["key"]] = number
    return Item(value, match["unit"], place[0], at, sample)


# simulated figures

@dataclass(frozen=True)
class Simulated:
    value: float
    run: str
    runs: int = 0


@dataclass(frozen=True)
class Row:
    prediction: Prediction
    simulated: Simulated

    @property
    def ratio(self):
        return self.prediction.value / self.simulated.value

    @property
    def within(self):
        return 1 / FACTOR <= self.ratio <= FACTOR


def compare(block, predictions, limits, result, signoff, build, jobs=None):
    found = {}
    own = []
    for index, prediction in enumerate(predictions):
        value = signoff_value(prediction, limits, result, block)
        if value is None:
            own.append(index)
        else:
            found[index] = value

    unplaced = [predictions[index] for index in own if not own_run_can_give(predictions[index], limits)]
    if unplaced:
        names = "; ".join(f"{item.figure} at {condition_text(item, limits)}" for item in unplaced)
        raise SegoraError(f"{result.path}: no simulated figure for {names} (the report runs its own benches "
                          f"only for {', '.join(OWN_BENCHES)} and the offset sigma, at a corner of the limits)")
    if own:
        found.update(simulate(block, [predictions[index] for index in own], own, limits, result, signoff, build,
                              jobs))

    return [Row(prediction, found[index]) for index, prediction in enumerate(predictions)]


def positive(value, where, figure):
    if value <= 0:
        raise SegoraError(f"{where}: simulated {figure} is {value:g}, not a positive figure")
    return value


def signoff_value(prediction, limits, result, block):
    """The sign-off figure of a row that binds at the prediction's condition, or None if no row does."""
    if is_cell_figure(prediction, block):
        value = positive(result.figure(prediction.figure), result.path, prediction.figure)
        return Simulated(value, f"sign-off, {prediction.figure} ({cell_check(result, prediction.figure)})")
    wanted = settings(prediction.corner, prediction.at, limits)
    matches = []
    for name, row in limits.rows.items():
        # a sampled row binds at one sample's draw or at a statistic, which no nominal prediction describes
        if row.get("figure") != prediction.figure or "samples" in row:
            continue
        item = result.items.get(name)
        if item is None:
            if row.get("stretch"):
                continue
            raise SegoraError(f"{result.path}: no result of row {name}")
        where = f"{result.path}: item {name}"
        parsed = parse_item(item.get("text"), limits.corners, where)
        value = result.figure(f"spec.{name}")
        if parsed.unit != row.get("unit") or not math.isclose(parsed.value, value, rel_tol=TEXT_TOLERANCE,
                                                              abs_tol=1e-12):
            raise SegoraError(f"{where}: text {item.get('text')!r} does not agree with figure spec.{name} = {value}")
        if parsed.corner == prediction.corner and same_settings(settings(parsed.corner, parsed.at, limits), wanted):
            matches.append((name, value))
    if not matches:
        return None
    if len({value for _, value in matches}) > 1:
        raise SegoraError(f"{result.path}: rows {', '.join(name for name, _ in matches)} disagree on "
                          f"{prediction.figure} at {condition_text(prediction, limits)}")
    name, value = matches[0]
    return Simulated(positive(value, f"{result.path}: row {name}", prediction.figure), f"sign-off, row {name}")


def cell_check(result, figure):
    for name, check in result.data.get("checks", {}).items():
        if isinstance(check, dict) and figure in (check.get("figures") or {}):
            return name
    return "figures"


def own_run_can_give(prediction, limits):
    bench = prediction.figure.split(".")[0]
    return prediction.corner in limits.corners and (bench in OWN_BENCHES or prediction.figure in SIGMA_FIGURES)


def simulate(block, predictions, indices, limits, result, signoff, build, jobs=None):
    netlist = signoff / "netlists" / f"{block}.spice"
    if not netlist.is_file():
        raise SegoraError(f"{netlist}: no extracted netlist of the sign-off")
    cells = netlist.read_text()
    models = ngspice.models_path()

    # one run of each bench at each condition that a prediction names, and the samples of the sigma
    wanted = {}
    for prediction in predictions:
        bench, name = prediction.figure.split(".", 1)
        condition = settings(prediction.corner, prediction.at, limits)
        label = condition_label(prediction.corner, condition)
        entry = wanted.setdefault((bench, label), {"corner": prediction.corner, "condition": condition,
                                                   "names": set()})
        entry["names"].add(name)

    batch = []
    for (bench, label), entry in sorted(wanted.items()):
        text = bench_text(block, bench, build, result)
        corner = limits.corners[entry["corner"]]
        if bench == SIGMA_BENCH:
            for seed in SEEDS:
                deck = compose(block, bench, text, models, corner, entry["condition"], seed)
                batch.append(Run(f"{bench}/{label}_seed_{seed}", deck, {"cells.spice": cells}))
        else:
            deck = compose(block, bench, text, models, corner, entry["condition"])
            batch.append(Run(f"{bench}/{label}", deck, {"cells.spice": cells}))
    root = build / "run" / "report"
    folders = dict(zip((job.name for job in batch), ngspice.run_all(batch, root, jobs)))

    figures = {}
    for (bench, label), entry in wanted.items():
        names, condition = entry["names"], entry["condition"]
        if bench == SIGMA_BENCH:
            runs = [folders[f"{bench}/{label}_seed_{seed}"] for seed in SEEDS]
            samples = {name: [read_run(folder, names, condition)[name] for folder in runs] for name in names}
            where = f"{runs[0]} to {runs[-1].name}"
            for name, values in samples.items():
                sigma = positive(float(np.std(values, ddof=1)), where, f"sigma of {bench}.{name}")
                figures[bench, name, label] = Simulated(sigma, where, len(runs))
        else:
            folder = folders[f"{bench}/{label}"]
            for name, value in read_run(folder, names, condition).items():
                figures[bench, name, label] = Simulated(positive(value, folder, f"{bench}.{name}"), str(folder), 1)
    found = {}
    for index, prediction in zip(indices, predictions):
        bench, name = prediction.figure.split(".", 1)
        label = condition_label(prediction.corner, settings(prediction.corner, prediction.at, limits))
        found[index] = figures[bench, name, label]
    return found


def condition_label(corner, condition):
    return "_".join([corner, *(f"{key}_{value:g}" for key, value in sorted(condition.items()))])


def bench_text(block, bench, build, result):
    path = build / "benches" / block / f"{bench}.sp"
    if not path.is_file():
        raise SegoraError(f"{path}: no rendered bench")
    key = f"build/benches/{block}/{bench}.sp"
    recorded = (result.data.get("inputs") or {}).get(key)
    if not recorded:
        raise SegoraError(f"{result.path}: does not record the hash of {key}, so the bench it ran is unknown")
    data = path.read_bytes()
    if hashlib.sha256(data).hexdigest() != recorded:
        raise SegoraError(f"{path}: differs from the bench that sign-off ran ({result.path}); run the sign-off again")
    return data.decode()


def compose(block, bench, text, models, corner, condition, seed=None):
    """Deck of one bench at one condition: models, temperature, the condition, the cells, then the bench."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    finish = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0] or finish and finish[-1] < ends[0]:
        raise SegoraError(f"bench {bench} of {block}: needs exactly one .control block, ahead of .end")
    if finish:
        lines = lines[:finish[-1]]
    parameters = [f".param {key}={value:g}" for key, value in sorted(condition.items())]

    # ngspice takes the last definition of a parameter, so the condition is written again after the bench, as
    # sign-off writes it, and no .param of a bench can override it
    lines[ends[0]:ends[0]] = [f"echo {DONE}"]
    lines[starts[0] + 1:starts[0] + 1] = ["set num_threads=1"]
    lines += parameters + [".end"]

    section = corner["process"] + ("_mm" if seed is not None else "")
    header = [f"* {block} {bench} at {condition_label(corner['name'], condition)}"
              + (f", mismatch sample {seed}" if seed is not None else ""),
              f".lib {models} {section}"]
    if seed is not None:
        header.append(f".option seed={seed}")
    header.append(f".temp {corner['temp']:g}")
    header += parameters
    header.append(".include cells.spice")
    return "\n".join(header + lines) + "\n"


def read_run(folder, names, condition):
    figures = ngspice.read_figures(folder, sorted(names) + list(PRINTED_CONDITION))
    for key in PRINTED_CONDITION:
        if not math.isclose(figures[key], condition[key], rel_tol=0, abs_tol=CONDITION_TOLERANCE):
            raise SegoraError(f"{folder}: ran at {key} {figures[key]:g}, not {condition[key]:g}")
    return {name: figures[name] for name in names}


# open items

def mention(row):
    return f"{row.prediction.figure} ratio {row.ratio:.3f}"


def check_pending(path, block, misses):
    path = Path(path)
    if not path.is_file():
        raise SegoraError(f"{path}: no list of open items")
    key = f"segora:report:{block}"
    reasons = [line.split(None, 1) for line in path.read_text().splitlines() if line.split()[:1] == [key]]
    if len(reasons) > 1:
        raise SegoraError(f"{path}: row {key} is listed twice")
    reason = reasons[0][1].strip() if reasons and len(reasons[0]) > 1 else None
    if reasons and not reason:
        raise SegoraError(f"{path}: row {key} gives no reason")

    wanted = [mention(row) for row in misses]
    suggestion = f"{key}  prediction off by more than a factor of {FACTOR:g}: {', '.join(wanted)}"
    if not misses:
        if reasons:
            raise SegoraError(f"{path}: row {key} is listed, but every prediction is within a factor of "
                              f"{FACTOR:g}; remove it")
        return
    if reason is None:
        raise SegoraError(f"{path}: {len(misses)} prediction(s) off by more than a factor of {FACTOR:g} and no row "
                          f"{key}; add\n{suggestion}")
    unnamed = [text for text in wanted if text not in reason]
    stale = [" ratio ".join(found) for found in MENTION.findall(reason) if " ratio ".join(found) not in wanted]
    if unnamed or stale:
        detail = "; ".join([*(f"does not name {text}" for text in unnamed),
                            *(f"names {text}, which is not a miss of this run" for text in stale)])
        raise SegoraError(f"{path}: row {key} {detail}; write\n{suggestion}")


# page

def page(block, rows, result, signoff, build, limits):
    own = {row.simulated.run: row.simulated.runs for row in rows if row.simulated.runs}
    samples = any(row.prediction.figure in SIGMA_FIGURES for row in rows if row.simulated.runs)
    version = result.data.get("version")
    verdict = result.data.get("verdict")
    about = ", ".join(part for part in (f"signoff {version}" if version else "",
                                        f"verdict {verdict}" if verdict else "") if part)
    sources = f"the sign-off results in {result.path}" + (f" ({about})" if about else "")
    if own:
        sources += (f" and {sum(own.values())} ngspice runs of its own under {build / 'run' / 'report'} on the "
                    f"extracted netlist of that sign-off, {signoff / 'netlists' / f'{block}.spice'}")

    lines = [f"# {block.capitalize()} predictions against simulation", "",
             f"This page sets each hand prediction of the {block} beside the figure that ngspice gave for the same "
             f"bench and condition, and checks that the two lie within a factor of {FACTOR:g}. "
             f"It is generated by `segora report {block}` from {sources}.", "",
             "A figure from sign-off is the worst value of its row, at the corner and condition where that row "
             "binds. The runs of the report itself are made at the condition of their prediction, with the models of "
             "that corner's section, one bench at one condition a run."]
    if samples:
        lines[-1] += (f" An offset prediction is compared with the standard deviation of vos_mv over "
                      f"{len(SEEDS)} mismatch samples of the mismatch section of its corner, with the seeds {SEEDS[0]} to "
                      f"{SEEDS[-1]}, one run a sample.")
    lines += ["", "The ratio is the prediction divided by the simulated figure.", "",
              f"| figure | condition | prediction | simulation | ratio | within {FACTOR:g} | run |",
              "|---|---|---|---|---|---|---|"]
    for row in rows:
        prediction = row.prediction
        unit = prediction.unit
        figure = prediction.figure + (" (sigma)" if prediction.figure in SIGMA_FIGURES else "")
        lines.append(f"| {figure} | {condition_text(prediction, limits, block)} | {prediction.value:.4g} {unit} | "
                     f"{row.simulated.value:.4g} {unit} | {row.ratio:.3f} | {'yes' if row.within else 'no'} | "
                     f"{row.simulated.run} |")
    missed = sum(not row.within for row in rows)
    lines.append("")
    lines.append(f"Every prediction lies within a factor of {FACTOR:g} of its simulated figure." if not missed else
                 f"{missed} of {len(rows)} predictions lie outside a factor of {FACTOR:g} of the simulated figure.")

    lines += ["", "## Equations", ""]
    for row in rows:
        prediction = row.prediction
        lines += [f"### {prediction.name}, {condition_text(prediction, limits, block)}", "",
                  f"{prediction.figure} = {prediction.value:.4g} {prediction.unit}", ""]
        if prediction.equation:
            lines += ["```", prediction.equation, "```", ""]
        if prediction.terms:
            lines += ["| term | value |", "|---|---|"]
            lines += [f"| {name} | {term_text(value)} |" for name, value in prediction.terms.items()]
            lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def term_text(value):
    if isinstance(value, bool):
        return str(value)
    if isinstance(value, (int, float)):
        return f"{value:.4g}"
    if isinstance(value, (tuple, list)) and len(value) == 2 and isinstance(value[0], (int, float)):
        return f"{value[0]:.4g} {value[1]}"
    if isinstance(value, dict) and "value" in value:
        return f"{term_text(value['value'])} {value.get('unit', '')}".strip()
    if isinstance(value, dict):
        if any(isinstance(part, dict) for part in value.values()):
            return "; ".join(f"{key}: {term_text(part)}" for key, part in value.items())
        return ", ".join(f"{key} {term_text(part)}" for key, part in value.items())
    return str(value)


def _number(word):
    try:
        value = float(word)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None
