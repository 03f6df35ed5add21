import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
import yaml

from . import blocks, gmid
from . import spec as specification
from .errors import SegoraError
from .render import read_sizing

TABLES = Path("build") / "gmid"

# finger-width bins of the models in um, each with the width of the table built inside it (None where no table
# is built); a lookup is made only in the table of the finger's own bin
BINS = {
    "sky130_fd_pr__nfet_01v8_lvt": ((0.42, 1, 0.5), (1, 3, 1), (3, 5, None), (5, 7, 5), (7, math.inf, None)),
    "sky130_fd_pr__pfet_01v8_lvt": ((0.42, 0.55, 0.5), (0.55, 1, None), (1, 3, 1), (3, 5, None), (5, 7, 5),
                                    (7, math.inf, None)),
    "sky130_fd_pr__nfet_03v3_nvt": ((0.42, 0.7, 0.42), (0.7, 1, None), (1, 4, None), (4, 101, 5)),
}
MOST_FINGERS = 16
GRID_UM = 0.01

DIODE = "diode"
IBIAS = "IBIAS"

# the tables hold VSB of 0 and 0.3 V only, so past 0.3 V VGS and log ID/W are carried on linearly in
# sqrt(2 phi_F + VSB), the form of the body effect, with 2 phi_F taken as 0.8 V
SURFACE_POTENTIAL_V = 0.8
HIGHEST_VSB_V = 1.0

DIODE_TOLERANCE_V = 1e-5


def add_arguments(parser):
    parser.description = ("Size a block by gm/ID from its specification and the gm/ID tables, check its budgets and "
                          "write blocks/BLOCK/sizing.yaml.")
    parser.add_argument("block", help="block name, as in blocks/BLOCK and specs/BLOCK.yaml")
    parser.add_argument("--tables", type=Path, default=TABLES, help=f"gm/ID table folder (default {TABLES})")
    parser.add_argument("--sizing", type=Path, help="sizing file to write (default blocks/BLOCK/sizing.yaml)")
    parser.set_defaults(run=run)


def run(args):
    design = blocks.design(args.block)
    path = args.sizing or Path("blocks") / args.block / "sizing.yaml"
    result = design.size(specification.read(args.block), Tables(args.tables), path)
    for line in result.summary():
        print(line)
    print(f"wrote {path}")


# tables

class Tables:
    """gm/ID lookups of one table folder, each loaded when it is first asked for."""

    def __init__(self, folder=TABLES):
        self.folder = Path(folder)
        self.lookups = {}

    def lookup(self, device, corner, temperature):
        key = (device, corner, int(temperature))
        if key not in self.lookups:
            path = self.folder / f"{gmid.table_name(device, corner, int(temperature))}.npz"
            if not path.is_file():
                raise SegoraError(f"{path}: no such gm/ID table, `segora tables` writes it")
            self.lookups[key] = gmid.Lookup([path])
        return self.lookups[key]

    def served(self, device, corner, temperature):
        """(low, high, table width) of each bin that a table of this device serves, widest table first."""
        if device not in BINS:
            raise SegoraError(f"{self.folder}: no finger-width bins are known for {device}")
        built = self.lookup(device, corner, temperature).axes["width"]
        bins = [(low, high, width) for low, high, width in BINS[device]
                if width is not None and np.any(np.abs(built - width) < 1e-9)]
        return sorted(bins, key=lambda item: -item[2])


def table_for(device, finger):
    """Table width of the bin that holds a finger width, or None."""
    for low, high, width in BINS[device]:
        if low <= finger + 1e-9 < high:
            return width
    return None


# operating points

EXTRAS = ("gm", "gds", "gmb", "cgg", "cgd")


def _extras(lookup, vgs, length, vds, width, vsb):
    totals = dict.fromkeys(EXTRAS, 0.0)
    for index, weight in lookup.points(length, vds, width, vsb):
        for name in EXTRAS:
            totals[name] += weight * float(np.interp(vgs, lookup.axes["vgs"], lookup.data[name][index]))
    gm = totals["gm"]
    return {"gds_gm": totals["gds"] / gm, "gmb_gm": totals["gmb"] / gm, "cgg_w": totals["cgg"] / width,
            "cgd_w": abs(totals["cgd"]) / width}


def _direct(lookup, length, vds, width, vsb, gm_id, vgs, id_w):
    if gm_id is None:
        gm_id = (lookup.gm_id_at_vgs(vgs, length, vds, width, vsb) if vgs is not None
                 else lookup.gm_id_at_current(id_w, length, vds, width, vsb))
    point = lookup.size(gm_id, length, vds, width, vsb)
    point["gm_id"] = gm_id
    if vgs is not None:
        point["vgs"] = vgs
    point.update(_extras(lookup, point["vgs"], length, vds, width, vsb))
    return point


def operating(lookup, length, vds, width, vsb=0.0, gm_id=None, vgs=None, id_w=None):
    """Operating point of a device of table width `width` at one of gm/ID, VGS or ID/W.

    Returns gm_id, id_w (A/um), vgs, vdsat, gm_gds, ft, gds_gm, gmb_gm, cgg_w and cgd_w (F/um)."""
    if sum(value is not None for value in (gm_id, vgs, id_w)) != 1:
        raise ValueError("give exactly one of gm_id, vgs and id_w")
    top = float(lookup.axes["vsb"][-1])
    if vsb <= top + 1e-9:
        return _direct(lookup, length, vds, width, min(vsb, top), gm_id, vgs, id_w)
    if vsb > HIGHEST_VSB_V:
        raise SegoraError(f"{lookup.source}: VSB = {vsb:g} V is beyond the {HIGHEST_VSB_V:g} V to which the "
                          f"tables at 0 and {top:g} V are carried on")
    low = _direct(lookup, length, vds, width, 0.0, gm_id, vgs, id_w)
    high = _direct(lookup, length, vds, width, top, gm_id, vgs, id_w)

    def body(value):
        return math.sqrt(SURFACE_POTENTIAL_V + value) - math.sqrt(SURFACE_POTENTIAL_V)

    weight = body(vsb) / body(top)
    point = {}
    for name in low:
        if name in ("id_w", "gm_gds", "ft"):
            point[name] = math.exp(math.log(low[name]) + weight * (math.log(high[name]) - math.log(low[name])))
        else:
            point[name] = low[name] + weight * (high[name] - low[name])
    return point


def diode(lookup, length, width, vsb=0.0, gm_id=None, id_w=None, where="diode"):
    """Operating point of a diode-connected device, where VDS equals VGS.

    Below the first VDS of the tables the current is taken as proportional to VDS, as in deep triode, which a
    native diode at VGS near 0 V reaches."""
    first = float(lookup.axes["vds"][1])
    last = float(lookup.axes["vds"][-1])
    if gm_id is not None:
        def gap(value):
            return operating(lookup, length, value, width, vsb, gm_id=gm_id)["vgs"] - value
        if gap(first) < 0:
            raise SegoraError(f"{lookup.source}: {where}: at gm/ID {gm_id:g} S/A the diode sits below VDS = "
                              f"{first:g} V, the first of the tables")
        value = brentq(gap, first, last, xtol=DIODE_TOLERANCE_V)
        point = operating(lookup, length, value, width, vsb, gm_id=gm_id)
    else:
        def gap(value):
            point = operating(lookup, length, max(value, first), width, vsb, vgs=value)
            return math.log(point["id_w"] * min(1.0, value / first)) - math.log(id_w)

        high = 1.2
        while gap(high) < 0:
            high += 0.2
            if high > last:
                raise SegoraError(f"{lookup.source}: {where}: ID/W = {id_w:g} A/um needs VGS above {last:g} V")
        low = high
        while True:
            step = max(low - 0.1, 1e-4)
            try:
                below = gap(step)
            except SegoraError:
                raise SegoraError(f"{lookup.source}: {where}: ID/W = {id_w:g} A/um lies below the weak-inversion "
                                  f"edge of the tables at VGS = {low:.3g} V") from None
            if below < 0:
                value = brentq(gap, step, low, xtol=DIODE_TOLERANCE_V)
                break
            if step <= 1e-4:
                raise SegoraError(f"{lookup.source}: {where}: no VGS = VDS above 0 V gives ID/W = {id_w:g} A/um")
            low = step
        point = operating(lookup, length, max(value, first), width, vsb, vgs=value)
        point["id_w"] *= min(1.0, value / first)
    point["vds"] = point["vgs"]
    return point


# knobs

@dataclass(frozen=True)
class Knob:
    """One device group of a block: how its devices are sized, and the bias they sit at."""
    group: str
    devices: tuple
    kind: str  # nfet, pfet or native, as the specification names them
    length: float
    rule: object  # gm/ID in S/A, a reference group name (mirror leg) or {"vgs": V} (fixed gate drive)
    current: tuple  # (ratio, IBIAS or a group name), per device
    vds: object  # V, or DIODE
    vsb: float = 0.0
    finger_limit: float = math.inf  # um
    finger_width: float | None = None  # um, where every finger must be exactly this wide

    @property
    def mirror(self):
        return self.rule if isinstance(self.rule, str) else None

    @property
    def gate(self):
        return self.rule["vgs"] if isinstance(self.rule, dict) else None

    @property
    def gm_id(self):
        return None if self.mirror or self.gate is not None else float(self.rule)

    @property
    def needs(self):
        return [name for name in (self.mirror, self.current[1]) if name and name != IBIAS]

    def record(self):
        rule = ({"mirror_of": self.mirror} if self.mirror else {"vgs_v": self.gate} if self.gate is not None
                else {"gm_id": self.gm_id})
        ratio, base = self.current
        record = {"devices": list(self.devices), "type": self.kind, "l_um": self.length, **rule,
                  "current": {"ratio": ratio, "of": base}, "vds_v": self.vds, "vsb_v": self.vsb}
        if math.isfinite(self.finger_limit):
            record["finger_limit_um"] = self.finger_limit
        if self.finger_width:
            record["finger_width_um"] = self.finger_width
        return record


def knobs(rows, where="knobs", finger_rules=None):
    """Knob objects of a plain table of rows, checked for names and rules, with the finger rules by group
    ({"most_um": largest finger} or {"exact_um": the only finger width})."""
    found, devices = {}, {}
    finger_rules = dict(finger_rules or {})
    for row in rows:
        if len(row) != 8:
            raise SegoraError(f"{where}: row {row!r} needs 8 columns")
        rule = finger_rules.pop(row[0], {})
        if set(rule) - {"most_um", "exact_um"}:
            raise SegoraError(f"{where}: group {row[0]}: finger rule {rule!r} takes most_um or exact_um")
        knob = Knob(*row, finger_limit=rule.get("most_um", math.inf), finger_width=rule.get("exact_um"))
        if knob.group in found or knob.group == IBIAS:
            raise SegoraError(f"{where}: group {knob.group} is defined twice")
        if knob.kind not in ("nfet", "pfet", "native"):
            raise SegoraError(f"{where}: group {knob.group}: type {knob.kind!r} is not nfet, pfet or native")
        if not knob.devices:
            raise SegoraError(f"{where}: group {knob.group} has no devices")
        for device in knob.devices:
            if device in devices:
                raise SegoraError(f"{where}: device {device} is in groups {devices[device]} and {knob.group}")
            devices[device] = knob.group
        if knob.gate is None and knob.mirror is None:
            if isinstance(knob.rule, bool) or not isinstance(knob.rule, (int, float)) or knob.rule <= 0:
                raise SegoraError(f"{where}: group {knob.group}: {knob.rule!r} is no gm/ID, mirror or gate drive")
        ratio, base = knob.current
        if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or ratio <= 0:
            raise SegoraError(f"{where}: group {knob.group}: current ratio {ratio!r} is not positive")
        if knob.vds != DIODE and (isinstance(knob.vds, bool) or not isinstance(knob.vds, (int, float))
                                  or knob.vds <= 0):
            raise SegoraError(f"{where}: group {knob.group}: VDS {knob.vds!r} is neither a voltage nor diode")
        if knob.vds == DIODE and knob.mirror:
            raise SegoraError(f"{where}: group {knob.group}: a mirror leg cannot be diode-connected")
        found[knob.group] = knob
    if finger_rules:
        raise SegoraError(f"{where}: finger rule for group {next(iter(finger_rules))}, which is not defined")
    for knob in found.values():
        for name in knob.needs:
            if name not in found:
                raise SegoraError(f"{where}: group {knob.group} refers to group {name}, which is not defined")
    return list(found.values())


def order(knobs_list, where="knobs"):
    """The knobs in an order in which every reference and current base comes before the groups that use it."""
    done, ordered, pending = set(), [], list(knobs_list)
    while pending:
        ready = [knob for knob in pending if all(name in done for name in knob.needs)]
        if not ready:
            raise SegoraError(f"{where}: groups {', '.join(knob.group for knob in pending)} refer to each other "
                              "in a circle")
        for knob in ready:
            done.add(knob.group)
            ordered.append(knob)
            pending.remove(knob)
    return ordered


# widths

def fingers(width, bin_low, bin_high, even=False, limit=math.inf, exact=None):
    """(nf, finger width) with the finger on the 0.01 um grid inside one bin and at most `limit`, fewest fingers
    first, or None. With `exact`, every finger is that wide and nf is the nearest count."""
    step = 2 if even else 1
    if exact is not None:
        count = max(step, step * round(width / exact / step))
        inside = bin_low - 1e-9 <= exact < bin_high - 1e-9 and exact <= limit + 1e-9
        return (count, exact) if inside and count <= MOST_FINGERS else None
    for count in range(step, MOST_FINGERS + 1, step):
        finger = round(width / count / GRID_UM) * GRID_UM
        finger = round(finger, 2)
        if bin_low - 1e-9 <= finger < bin_high - 1e-9 and finger <= limit + 1e-9:
            return count, finger
    return None


@dataclass
class Sized:
    knob: Knob
    device: str
    current: float  # A per device
    width: float  # um, total
    nf: int
    finger: float
    table: float
    vds: float
    point: dict = field(default_factory=dict)

    @property
    def vgs(self):
        return self.point["vgs"]

    @property
    def gm(self):
        return self.point["gm_id"] * self.current

    def size(self):
        words = {"w": _round(self.width), "l": self.knob.length}
        if self.nf > 1:
            words["nf"] = self.nf
        return words


def _round(value):
    return round(value, 2) if abs(value - round(value)) > 1e-9 else int(round(value))


@dataclass(frozen=True)
class Condition:
    """A process corner of the tables at one temperature and supply, with the bias current in A."""
    corner: str
    temperature: float
    vdd: float
    ibias: float
    name: str = ""

    def __str__(self):
        label = self.name or f"{self.corner}, {self.temperature:g} C"
        return f"{label}, {self.vdd:g} V, IBIAS {self.ibias * 1e6:g} uA"


def size_group(knob, sized, tables, models, condition, pairs, where):
    device = models[knob.kind]
    ratio, base = knob.current
    current = ratio * (condition.ibias if base == IBIAS else sized[base].current)
    even = any(name in pairs for name in knob.devices)
    tried = []
    for low, high, table in tables.served(device, condition.corner, condition.temperature):
        lookup = tables.lookup(device, condition.corner, condition.temperature)
        point, vds = _bias_point(knob, sized, lookup, table, where)
        width = current / point["id_w"]
        choice = fingers(width, low, high, even, knob.finger_limit, knob.finger_width)
        tried.append(f"W = {width:.3g} um by the {table:g} um table")
        if choice is None:
            continue
        count, finger = choice
        result = Sized(knob, device, current, count * finger, count, finger, table, vds)
        result.point = evaluate_point(result, lookup, sized, current)
        return result
    limit = f" of at most {knob.finger_limit:g} um" if math.isfinite(knob.finger_limit) else ""
    if knob.finger_width:
        limit = f" of exactly {knob.finger_width:g} um"
    raise SegoraError(f"{where}: group {knob.group} ({', '.join(knob.devices)}): no table can serve it, "
                      f"{'; '.join(tried) or 'no table is built'}, and no count of up to {MOST_FINGERS} "
                      f"{'even ' if even else ''}fingers puts a finger{limit} inside that table's bin")


def _bias_point(knob, sized, lookup, table, where):
    if knob.mirror:
        point = operating(lookup, knob.length, knob.vds, table, knob.vsb, vgs=sized[knob.mirror].vgs)
        return point, knob.vds
    if knob.gate is not None:
        vds = knob.gate if knob.vds == DIODE else knob.vds
        return operating(lookup, knob.length, vds, table, knob.vsb, vgs=knob.gate), vds
    if knob.vds == DIODE:
        point = diode(lookup, knob.length, table, knob.vsb, gm_id=knob.gm_id, where=f"{where}: {knob.group}")
        return point, point["vds"]
    return operating(lookup, knob.length, knob.vds, table, knob.vsb, gm_id=knob.gm_id), knob.vds


def evaluate_point(result, lookup, sized, current):
    """The point of a sized device at a current: at its own VGS for a mirror leg or a gate drive, else at the
    current density that its width gives."""
    knob = result.knob
    if knob.mirror:
        return operating(lookup, knob.length, result.vds, result.table, knob.vsb, vgs=sized[knob.mirror].vgs)
    if driven(knob):
        return operating(lookup, knob.length, result.vds, result.table, knob.vsb, vgs=knob.gate)
    density = current / result.finger / result.nf
    if knob.vds == DIODE:
        point = diode(lookup, knob.length, result.table, knob.vsb, id_w=density, where=knob.group)
        result.vds = point["vds"]
        return point
    return operating(lookup, knob.length, result.vds, result.table, knob.vsb, id_w=density)


def size_all(knobs_list, tables, models, condition, pairs=(), where="knobs"):
    """Every group sized at one condition, in the order of the table, with its widths and operating point."""
    sized = {}
    for knob in order(knobs_list, where):
        sized[knob.group] = size_group(knob, sized, tables, models, condition, set(pairs), where)
    return {knob.group: sized[knob.group] for knob in knobs_list}


def driven(knob):
    """True where a device carries what its VGS gives: mirror legs, and gate drives that are not diodes."""
    return bool(knob.mirror) or (knob.gate is not None and knob.vds != DIODE)


def at_condition(sized, tables, condition, currents=None):
    """The same sized groups at another condition: imposed currents follow their bases (or `currents`, by
    group), mirror legs and gate drives carry what their VGS gives."""
    moved = {}
    currents = currents or {}
    knobs_list = [item.knob for item in sized.values()]
    for knob in order(knobs_list):
        item = sized[knob.group]
        lookup = tables.lookup(item.device, condition.corner, condition.temperature)
        copy = Sized(knob, item.device, item.current, item.width, item.nf, item.finger, item.table, item.vds)
        if driven(knob):
            point = evaluate_point(copy, lookup, moved, None)
            copy.current = point["id_w"] * item.width
        else:
            ratio, base = knob.current
            copy.current = currents.get(knob.group) or ratio * (condition.ibias if base == IBIAS
                                                                else moved[base].current)
            point = evaluate_point(copy, lookup, moved, copy.current)
        copy.point = point
        moved[knob.group] = copy
    return {group: moved[group] for group in sized}


def device_point(item, tables, condition, current=None, vds=None, vsb=None, vgs=None):
    """A sized device at another current or VGS, VDS (DIODE for VDS = VGS) and VSB, at one condition."""
    lookup = tables.lookup(item.device, condition.corner, condition.temperature)
    vds = item.vds if vds is None else vds
    vsb = item.knob.vsb if vsb is None else vsb
    if vgs is not None:
        return operating(lookup, item.knob.length, vgs if vds == DIODE else vds, item.table, vsb, vgs=vgs)
    if vds == DIODE:
        return diode(lookup, item.knob.length, item.table, vsb, id_w=current / item.width, where=item.knob.group)
    return operating(lookup, item.knob.length, vds, item.table, vsb, id_w=current / item.width)


# sizing file

HEADER = """\
# Generated by `segora size {block}` from specs/{block}.yaml and the gm/ID tables. Do not edit it by hand:
# change the knobs in segora/blocks/{block}.py and run the command again.
"""


def layout_text(path):
    """The layout section of a sizing file exactly as written, comments included, or None."""
    path = Path(path)
    if not path.is_file():
        return None
    lines = path.read_text().splitlines(keepends=True)
    start = next((index for index, line in enumerate(lines) if line.startswith("layout:")), None)
    if start is None:
        return None
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].strip() and not lines[index][0].isspace() and not lines[index].startswith("#")),
               len(lines))
    text = "".join(lines[start:end]).rstrip("\n") + "\n"
    parsed = yaml.safe_load(text)
    if parsed.get("layout") != read_sizing(path).get("layout"):
        raise SegoraError(f"{path}: the layout section cannot be cut out of the file unchanged")
    return text


def _plain(value):
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, (float, np.floating)):
        value = float(value)
        return float(f"{value:.4g}") if value else 0.0
    if isinstance(value, np.integer):
        return int(value)
    return value


def _emit(key, value, depth, flow_below, indent=0):
    """YAML lines of one entry, in block style down to `flow_below` levels and in flow style under that."""
    pad = "  " * indent
    if isinstance(value, dict) and depth < flow_below:
        lines = [f"{pad}{key}:"]
        for name, item in value.items():
            lines += _emit(name, item, depth + 1, flow_below, indent + 1)
        return lines
    text = yaml.safe_dump(value, default_flow_style=True, sort_keys=False, width=math.inf).strip()
    if text.endswith("\n..."):
        text = text[:-4].strip()
    return [f"{pad}{key}: {text}"]


def write_sizing(path, block, groups, records, layout):
    """Write the sizing file: header, devices by section, the records (name: (data, block levels)) and the
    layout text as it was."""
    lines = [HEADER.format(block=block), f"block: {block}", "method: gm/ID", "devices:"]
    for title, items in groups:
        if title:
            lines.append(f"  # {title}")
        for name, size in items:
            words = ", ".join(f"{key}: {value}" for key, value in size.items())
            lines.append(f"  {name}: {{{words}}}")
    for key, (value, levels) in records.items():
        lines += [""] + _emit(key, _plain(value), 0, levels)
    text = "\n".join(lines) + "\n"
    if layout:
        text += "\n" + layout
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    read_sizing(path)
    return path
