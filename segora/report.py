import csv
import hashlib
import importlib
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import pages
from .errors import SegoraError
from .prediction import Prediction, Term

FACTOR = 1.5

# a prediction of the offset is of its spread over mismatch samples, never of one sample's draw
SIGMA_FIGURES = ("offset.vos_mv",)
SIGMA_STATISTIC = "sigma"
SIGMA_SAMPLES = 40

# the item text carries about seven significant digits of the figure
TEXT_TOLERANCE = 1e-3

# report.json and values.csv of one run hold the same figure to the last digit; two rows that give one figure at
# one condition come from the same run of the bench
SAME_RUN = 1e-9

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLIST = "layout"

ITEM = re.compile(r"^(?P<value>\S+) (?P<unit>\S+) \((?P<limit>[^()]*)\) at (?P<where>[^;]+?)(?:; .*)?$")
STRETCH = re.compile(r"^stretch row (?P<name>\S+), (?:met|missed): (?P<text>.*)$")
UNMEASURED = re.compile(r"^stretch row (?P<name>\S+), not measured: (?P<reason>.*)$")
SETTING = re.compile(r"^(?P<key>[a-z]\w*)=(?P<value>\S+)$")
STATISTIC = re.compile(r"^(?P<statistic>\S+) of (?P<count>\d+) samples$")
MENTION = re.compile(r"\b(\w+\.\w+) ratio (\d+\.\d+)")


def add_arguments(parser):
    parser.description = ("Set every hand prediction of a block beside the figure that sign-off measured on the "
                          "extracted layout at the same condition, and write doc/BLOCK/report.md.")
    parser.add_argument("block", help="block name, as in segora/blocks/BLOCK.py")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder (default build)")
    parser.add_argument("--sizing", type=Path, help="sizing file (default blocks/BLOCK/sizing.yaml)")
    parser.add_argument("--doc", type=Path, help="page to write (default doc/BLOCK/report.md)")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"),
                        help="list of open items (default signoff/pending)")
    parser.add_argument("--check", action="store_true",
                        help="write nothing, and fail when the page differs from the committed one")
    parser.set_defaults(run=run)


def run(args):
    block = args.block
    limits = read_limits(Path("signoff") / f"{block}.toml")
    signoff = args.build / "signoff" / block
    result = read_result(signoff / "report.json", limits)
    values = read_values(signoff / "spec" / "values.csv", limits, unmeasured=result.unmeasured)
    check_worst(limits, result, values)
    check_netlist(args.build / "netlist" / f"{block}.spice", result)
    predictions = check_predictions(block_predictions(block, args.sizing, args.build), limits, block)

    rows = compare(block, predictions, limits, result, values)
    doc = args.doc or Path("doc") / block / "report.md"
    for row in rows:
        print(f"{row.prediction.figure:22} {condition_text(row.prediction, limits, block):26} "
              f"ratio {row.ratio:.3f}  {'within' if row.within else 'MISSED'}")
    same = pages.settle(doc, page(block, rows, result, values, limits), args.check)

    misses = [row for row in rows if not row.within]
    for row in misses:
        print(f"miss: {mention(row)} ({condition_text(row.prediction, limits, block)}), "
              f"predicted {row.prediction.value:.4g}, simulated {row.simulated.value:.4g} {row.prediction.unit}")
    check_pending(args.pending, block, misses)
    if not same:
        raise SegoraError(f"{doc} was not built from this sign-off; run make report and commit the page")


# rows and corners of the sign-off configuration

@dataclass(frozen=True)
class Limits:
    path: Path
    files: tuple
    rows: dict
    corners: dict
    benches: frozenset
    cells: frozenset

    def units(self, figure):
        return {row.get("unit") for row in self.rows.values() if row.get("figure") == figure}

    def is_cell_row(self, name):
        return self.rows[name]["figure"].split(".")[0] in self.cells


def read_limits(path):
    """Rows, corners, benches and cells of a sign-off configuration and of the files it includes."""
    path = Path(path)
    files, rows, corners, benches, cells = [], {}, {}, set(), set()
    pending = [path]
    while pending:
        file = pending.pop(0)
        if file in files:
            raise SegoraError(f"{file}: included twice")
        if not file.is_file():
            raise SegoraError(f"{file}: no such sign-off configuration")
        try:
            data = tomllib.loads(file.read_text())
        except tomllib.TOMLDecodeError as error:
            raise SegoraError(f"{file}: not valid TOML ({error})") from None
        files.append(file)
        include = data.get("include", [])
        include = [include] if isinstance(include, str) else include
        if not isinstance(include, list) or not all(isinstance(name, str) for name in include):
            raise SegoraError(f"{file}: include must name a file or a list of files")
        pending += [Path(name) for name in include]
        for row in data.get("spec", []):
            name = row.get("name") if isinstance(row, dict) else None
            if not isinstance(name, str) or not isinstance(row.get("figure"), str) or "." not in row["figure"]:
                raise SegoraError(f"{file}: every [[spec]] row needs a name and a figure BENCH.NAME")
            if name in rows:
                raise SegoraError(f"{file}: row {name} is written twice")
            rows[name] = row
        for corner in data.get("corner", []):
            name = corner.get("name") if isinstance(corner, dict) else None
            if not isinstance(name, str) or name in corners:
                raise SegoraError(f"{file}: every [[corner]] needs a name of its own")
            corners[name] = corner
        benches |= {bench.get("name") for bench in data.get("bench", []) if isinstance(bench, dict)}
        cells |= {cell.get("name") for cell in data.get("cell", []) if isinstance(cell, dict)}
    where = " and ".join(map(str, files))
    if not rows or not corners:
        raise SegoraError(f"{where}: needs named [[spec]] rows and [[corner]] tables")
    for name, row in rows.items():
        if row["figure"].split(".")[0] not in benches | cells:
            raise SegoraError(f"{where}: row {name}: figure {row['figure']} names no [[bench]] or [[cell]]")
    return Limits(path, tuple(files), rows, corners, frozenset(benches), frozenset(cells))


# report.json

@dataclass(frozen=True)
class Result:
    path: Path
    data: dict
    figures: dict
    texts: dict
    unmeasured: dict = None  # stretch row: the sign-off's reason for leaving it unmeasured

    def figure(self, key):
        if key not in self.figures:
            raise SegoraError(f"{self.path}: no figure {key}")
        return self.figures[key]


def read_result(path, limits):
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
        if not is_number(value):
            raise SegoraError(f"{path}: figure {key} = {value!r} is not a number")
    try:
        items = {item["name"]: item.get("text") for item in data["checks"]["spec"]["items"]}
    except (KeyError, TypeError, AttributeError):
        raise SegoraError(f"{path}: no list of checks.spec.items with a name for each") from None
    notes = data["checks"]["spec"].get("notes", [])
    if not isinstance(notes, list):
        raise SegoraError(f"{path}: checks.spec.notes is not a list")
    stretch = {match["name"]: match["text"] for match in (STRETCH.match(note) for note in notes
                                                          if isinstance(note, str)) if match}
    unmeasured = {match["name"]: match["reason"] for match in (UNMEASURED.match(note) for note in notes
                                                               if isinstance(note, str)) if match}

    # sign-off lists every row that the configuration has, a stretch row among its notes, where it may say that
    # it left the row unmeasured and why
    texts = {}
    for name, row in limits.rows.items():
        if row.get("stretch") and name in unmeasured and name not in stretch:
            continue
        listed = stretch if row.get("stretch") else items
        if name not in listed:
            kind = "stretch row" if row.get("stretch") else "row"
            raise SegoraError(f"{path}: no result of {kind} {name}, which {limits.path} has")
        texts[name] = listed[name]
        if f"spec.{name}" not in figures:
            raise SegoraError(f"{path}: no figure spec.{name}")
    if strays := [name for name in unmeasured if name not in limits.rows or not limits.rows[name].get("stretch")]:
        raise SegoraError(f"{path}: {strays[0]} is not a stretch row of {limits.path}, but is noted as not measured")
    unmeasured = {name: reason for name, reason in unmeasured.items() if name not in texts}
    return Result(path, data, figures, texts, unmeasured)


# places: a corner and settings, a mismatch sample or a statistic over the samples

@dataclass(frozen=True)
class Place:
    corner: str
    at: dict
    sample: int | None = None
    statistic: str | None = None
    samples: int | None = None

    def text(self):
        words = [self.corner, *(f"{key}={value:g}" for key, value in sorted(self.at.items()))]
        if self.sample is not None:
            words += ["sample", str(self.sample)]
        tail = f", {self.statistic} of {self.samples} samples" if self.statistic else ""
        return " ".join(words) + tail

    def same(self, other):
        return (self.corner, self.sample, self.statistic, self.samples) == \
            (other.corner, other.sample, other.statistic, other.samples) and same_settings(self.at, other.at)


def parse_where(text, corners, where):
    """Place of a sign-off location such as 'ss vcm=0.54 vdd=1.08 sample 2' or 'tt vcm=0.6, sigma of 40 samples'."""
    head, _, tail = text.strip().partition(", ")
    statistic = samples = sample = None
    if tail:
        found = STATISTIC.match(tail)
        if not found:
            raise SegoraError(f"{where}: cannot read the statistic of {text!r}")
        statistic, samples = found["statistic"], int(found["count"])
    words = head.split()
    if len(words) >= 2 and words[-2] == "sample":
        if not words[-1].isdigit():
            raise SegoraError(f"{where}: cannot read the sample of {text!r}")
        sample = int(words[-1])
        words = words[:-2]
    if not words or words[0] not in corners:
        raise SegoraError(f"{where}: no corner of the limits in {text!r}")
    at = {}
    for word in words[1:]:
        setting = SETTING.match(word)
        number = _number(setting["value"]) if setting else None
        if number is None or setting["key"] in at:
            raise SegoraError(f"{where}: cannot read the setting {word!r} of {text!r}")
        at[setting["key"]] = number
    return Place(words[0], at, sample, statistic, samples)


@dataclass(frozen=True)
class Item:
    value: float
    unit: str
    place: Place


def parse_item(text, corners, where="report.json"):
    """Value, unit and place of an item text such as '3.74567 ns (at most 3) at ss_hot vcm=0.6; ...'."""
    match = ITEM.match(text.strip()) if isinstance(text, str) else None
    value = _number(match["value"]) if match else None
    if value is None:
        raise SegoraError(f"{where}: cannot read the item text {text!r}")
    return Item(value, match["unit"], parse_where(match["where"], corners, where))


# values.csv

@dataclass(frozen=True)
class Line:
    place: Place | None
    value: float


@dataclass(frozen=True)
class Values:
    path: Path
    lines: dict


def read_values(path, limits, netlist=NETLIST, complete=True, unmeasured=()):
    """Every value of every row of the sign-off, at each corner, condition, sample and statistic. A `signoff sim`
    of some benches on the schematic leaves rows out, so `complete` holds the file to every row of the limits but
    the stretch rows that the sign-off left unmeasured."""
    path = Path(path)
    if not path.is_file():
        raise SegoraError(f"{path}: no values of the sign-off; run `signoff run` first")
    try:
        with path.open(newline="") as file:
            table = list(csv.reader(file, strict=True))
    except (UnicodeDecodeError, csv.Error) as error:
        raise SegoraError(f"{path}: not a table of values ({error})") from None
    if not table or table[0] != VALUES_HEADER:
        raise SegoraError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    lines = {name: [] for name in limits.rows}
    for index, fields in enumerate(table[1:], start=2):
        where = f"{path}:{index}"
        if len(fields) != len(VALUES_HEADER):
            raise SegoraError(f"{where}: needs {len(VALUES_HEADER)} fields, has {len(fields)}")
        name, text, value, unit, measured = fields
        if name not in limits.rows:
            raise SegoraError(f"{where}: no row {name} in {limits.path}")
        row = limits.rows[name]
        figure = _number(value)
        if figure is None:
            raise SegoraError(f"{where}: value {value!r} of row {name} is not a number")
        if unit != row.get("unit"):
            raise SegoraError(f"{where}: row {name} is in {row.get('unit')}, not {unit}")
        if measured != netlist:
            wanted = "the extracted layout" if netlist == NETLIST else f"the {netlist} netlist"
            raise SegoraError(f"{where}: row {name} was measured on the {measured} netlist, not {wanted}")
        if limits.is_cell_row(name):
            cell = row["figure"].split(".")[0]
            if text != f"the bounding box of {cell}":
                raise SegoraError(f"{where}: cannot read the place {text!r} of row {name}")
            place = None
        else:
            place = parse_where(text, limits.corners, where)
        lines[name].append(Line(place, figure))
    missing = [name for name, found in lines.items() if not found and name not in unmeasured]
    if missing and complete:
        raise SegoraError(f"{path}: no values of row(s) {', '.join(missing)}, which {limits.path} has")
    return Values(path, lines)


def check_worst(limits, result, values):
    """Hold the worst value of each row in report.json to its item text and to values.csv, which must come from
    the same run."""
    for name in limits.rows:
        if name in (result.unmeasured or {}):
            continue
        value = result.figure(f"spec.{name}")
        text = result.texts[name]
        where = f"{result.path}: item {name}"
        if limits.is_cell_row(name):
            lines, place = values.lines[name], "the bounding box"
        else:
            item = parse_item(text, limits.corners, where)
            if item.unit != limits.rows[name].get("unit") or not math.isclose(item.value, value,
                                                                              rel_tol=TEXT_TOLERANCE, abs_tol=1e-12):
                raise SegoraError(f"{where}: text {text!r} does not agree with figure spec.{name} = {value}")
            lines = [line for line in values.lines[name] if line.place.same(item.place)]
            place = item.place.text()
        if not any(math.isclose(line.value, value, rel_tol=SAME_RUN, abs_tol=1e-12) for line in lines):
            raise SegoraError(f"{values.path}: row {name} has no value {value:g} at {place}, which "
                              f"{result.path} gives as its worst; the two files are not of one sign-off run")


def check_netlist(path, result):
    """The predictions are made from the sizing that rendered PATH, so sign-off must have run on that netlist."""
    path = Path(path)
    if not path.is_file():
        raise SegoraError(f"{path}: no rendered netlist; run `make` first")
    recorded = (result.data.get("inputs") or {}).get(path.as_posix())
    if not recorded:
        raise SegoraError(f"{result.path}: does not record the hash of {path.as_posix()}, so the netlist it ran "
                          f"on is unknown")
    if hashlib.sha256(path.read_bytes()).hexdigest() != recorded:
        raise SegoraError(f"{path}: differs from the netlist that sign-off ran ({result.path}); run the sign-off "
                          f"again")


# predictions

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
        if not is_number(value) or value <= 0:
            raise SegoraError(f"{where}: prediction {prediction.name} = {value!r} is not a positive number")
        for term in prediction.terms:
            if not isinstance(term, Term) or not is_number(term.value) or not isinstance(term.unit, str):
                raise SegoraError(f"{where}: prediction {prediction.name}: term {term!r} is not a Term with a "
                                  f"number and a unit")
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


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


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


# simulated figures

@dataclass(frozen=True)
class Simulated:
    value: float
    run: str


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


def compare(block, predictions, limits, result, values):
    return [Row(prediction, simulated(prediction, limits, result, values, block)) for prediction in predictions]


def positive(value, where, figure):
    if value <= 0:
        raise SegoraError(f"{where}: simulated {figure} is {value:g}, not a positive figure")
    return value


def simulated(prediction, limits, result, values, block):
    """The sign-off figure at the prediction's corner and condition, from every row that gives it."""
    if is_cell_figure(prediction, block):
        value = positive(result.figure(prediction.figure), result.path, prediction.figure)
        return Simulated(value, f"sign-off, {prediction.figure} ({cell_check(result, prediction.figure)})")
    sigma = prediction.figure in SIGMA_FIGURES
    wanted = settings(prediction.corner, prediction.at, limits)
    found = []
    for name, row in limits.rows.items():
        if row["figure"] != prediction.figure or (row.get("statistic") == SIGMA_STATISTIC) != sigma:
            continue
        for line in values.lines[name]:
            place = line.place
            # a line of one sample or of another statistic describes no nominal figure and no sigma
            if place.sample is not None or place.statistic != (SIGMA_STATISTIC if sigma else None):
                continue
            if place.corner == prediction.corner and same_settings(settings(place.corner, place.at, limits), wanted):
                found.append((name, line))
    condition = condition_text(prediction, limits, block)
    if not found:
        raise SegoraError(f"{values.path}: no sign-off figure for prediction {prediction.name} "
                          f"({prediction.figure}{' sigma' if sigma else ''} at {condition}); a row of {limits.path} "
                          f"such as {{{suggested_row(prediction, limits)}}} would give it")
    first = found[0][1].value
    if any(not math.isclose(line.value, first, rel_tol=SAME_RUN, abs_tol=1e-12) for _, line in found):
        detail = ", ".join(f"{name} {line.value:g}" for name, line in found)
        raise SegoraError(f"{values.path}: rows disagree on {prediction.figure} at {condition} ({detail})")
    names = list(dict.fromkeys(name for name, _ in found))
    value = positive(first, f"{values.path}: row {names[0]}", prediction.figure)
    run = f"sign-off, row{'s' if len(names) > 1 else ''} {', '.join(names)}"
    if sigma:
        run += f" ({found[0][1].place.statistic} of {found[0][1].place.samples} samples)"
    return Simulated(value, run)


def suggested_row(prediction, limits):
    corner = prediction.corner
    at = {key: value for key, value in sorted(prediction.at.items())
          if not (key == "vdd" and math.isclose(value, limits.corners[corner].get("vdd", math.nan)))}
    words = [f'figure = "{prediction.figure}"', "stretch = true"]
    if prediction.figure in SIGMA_FIGURES:
        words += [f"samples = {SIGMA_SAMPLES}", f'statistic = "{SIGMA_STATISTIC}"']
    words.append(f'corners = ["{corner}"]')
    if at:
        words.append("at = {" + ", ".join(f"{key} = {value:g}" for key, value in at.items()) + "}")
    return ", ".join(words)


def cell_check(result, figure):
    for name, check in result.data.get("checks", {}).items():
        if isinstance(check, dict) and figure in (check.get("figures") or {}):
            return name
    return "figures"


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

def page(block, rows, result, values, limits):
    version = result.data.get("version")
    verdict = result.data.get("verdict")
    about = ", ".join(part for part in (f"signoff {version}" if version else "",
                                        f"verdict {verdict}" if verdict else "") if part)
    configuration = " and ".join(map(str, limits.files))
    lines = [f"# {block.capitalize()} predictions against simulation", "",
             f"This page sets each hand prediction of the {block} beside the figure that ngspice gave for the same "
             f"bench and condition, and checks that the two lie within a factor of {FACTOR:g}. "
             f"It is generated by `segora report {block}` from the sign-off results in {result.path}"
             + (f" ({about})" if about else "") + f" and {values.path}, which hold every value of the rows of "
             f"{configuration} on the extracted layout. CI builds the page again from the sign-off of the "
             f"commit that holds it and fails when the two differ, so every figure here is that sign-off's.", "",
             "Each simulated figure is the value of a row at the corner and condition of its prediction, which "
             "need not be where that row binds. Where several rows give the same figure at one condition, all of "
             "them are named, and they must agree. An offset prediction is compared with the standard deviation "
             "of vos_mv over the mismatch samples of a row with the statistic sigma. The area is the figure of the "
             "layout check named beside it.", "",
             "The ratio is the prediction divided by the simulated figure.", "",
             f"| figure | condition | prediction | simulation | ratio | within {FACTOR:g} | source |",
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
    for name, reason in sorted((result.unmeasured or {}).items()):
        lines += ["", f"The sign-off left the stretch row {name} unmeasured, and the page uses no figure of it: "
                      f"{reason}"]

    lines += ["", "## Equations", ""]
    for row in rows:
        prediction = row.prediction
        lines += [f"### {prediction.name}, {condition_text(prediction, limits, block)}", "",
                  f"{prediction.figure} = {prediction.value:.4g} {prediction.unit}", ""]
        if prediction.equation:
            lines += ["```", prediction.equation, "```", ""]
        if prediction.terms:
            lines += ["| term | value |", "|---|---|"]
            lines += [term_row(term) for term in prediction.terms]
            lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def term_row(term):
    return f"| {term.name} | {f'{term.value:.4g} {term.unit}'.strip()} |"


def _number(word):
    try:
        value = float(word)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None
