import dataclasses
from pathlib import Path

import yaml

from ..errors import SegoraError

KEYS = {"rails", "rows", "groups", "pins", "critical"}
ROW_KEYS = {"groups", "flip", "align"}
ALIGNMENTS = ("gates", "diffusion")
CRITICAL_WEIGHT = 10
SIDES = ("left", "right", "top", "bottom")


@dataclasses.dataclass
class Group:
    name: str
    devices: list  # instance names as written
    pair: bool


@dataclasses.dataclass
class Plan:
    rows: list  # of lists of Group, bottom row first
    supply: str
    ground: str
    pins: dict  # port name -> side
    path: Path
    flipped: set = dataclasses.field(default_factory=set)  # indices of rows drawn upside down
    critical: dict = dataclasses.field(default_factory=dict)  # net -> weight of its span when rows are placed
    aligned: set = dataclasses.field(default_factory=set)  # indices of rows lined up on their diffusion side


def read_plan(path):
    """The layout section of a sizing file.

    rows lists the rows from the top, each a list of group names placed from left to right, or
    {groups: [...], flip: true} for a row drawn upside down, with its gates below and its diffusion
    contacts facing the channel above. Devices line up on their gate side, or with align: diffusion
    on the side of their diffusion contacts, so that short devices reach the channel there as
    directly as long ones. A row holds p-channel groups only, or n-channel groups, where
    native groups may sit beside lvt ones. groups maps each name to a list of devices, or to
    {pair: [A, B]} for a matched pair, which is drawn as an ABBA row between two dummies inside its
    own guard ring. pins maps left, right, top and bottom to ports, rails may rename the supply and
    ground (VDD and VSS), and critical lists the nets whose span weighs most when the rows are slid
    sideways, ten times an ordinary net, or maps each to its own weight.
    """
    path = Path(path)
    if not path.is_file():
        raise SegoraError(f"{path}: no such sizing file")
    try:
        document = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise SegoraError(f"{path}: not valid YAML ({error})".replace("\n", " ")) from None
    if not isinstance(document, dict) or "layout" not in document:
        raise SegoraError(f"{path}: no 'layout' section")
    section = document["layout"]
    where = f"{path}: layout"
    if not isinstance(section, dict):
        raise SegoraError(f"{where} must be a mapping with rows, groups and pins")
    unknown = set(section) - KEYS
    if unknown:
        raise SegoraError(f"{where} has unknown key(s) {', '.join(sorted(map(str, unknown)))}")
    for key in ("rows", "groups", "pins"):
        if key not in section:
            raise SegoraError(f"{where} has no '{key}'")

    rails = section.get("rails") or {}
    if not isinstance(rails, dict) or set(rails) - {"supply", "ground"}:
        raise SegoraError(f"{where}.rails must map 'supply' and 'ground' to net names")
    supply = _name(f"{where}.rails.supply", rails.get("supply", "VDD"))
    ground = _name(f"{where}.rails.ground", rails.get("ground", "VSS"))

    groups = _groups(where, section["groups"])
    rows, flipped, aligned = _rows(where, section["rows"], groups)
    pins = _pins(where, section["pins"])
    critical = _critical(f"{where}.critical", section.get("critical", []))
    return Plan(rows, supply, ground, pins, path, flipped, critical, aligned)


def _name(where, value):
    if not isinstance(value, str) or not value.strip() or len(value.split()) != 1:
        raise SegoraError(f"{where} must be a single name, found {value!r}")
    return value


def _names(where, value):
    if not isinstance(value, list) or not value:
        raise SegoraError(f"{where} must be a non-empty list of names")
    return [_name(where, item) for item in value]


def _critical(where, section):
    if isinstance(section, dict):
        weights = {}
        for net, weight in section.items():
            if not isinstance(weight, (int, float)) or isinstance(weight, bool) or weight <= 0:
                raise SegoraError(f"{where}.{net} must be a positive weight, found {weight!r}")
            weights[_name(where, net)] = weight
        return weights
    if section == []:
        return {}
    return {net: CRITICAL_WEIGHT for net in _names(where, section)}


def _groups(where, section):
    if not isinstance(section, dict) or not section:
        raise SegoraError(f"{where}.groups must map group names to device lists")
    groups = {}
    for name, body in section.items():
        here = f"{where}.groups.{name}"
        if isinstance(body, dict):
            if set(body) != {"pair"}:
                raise SegoraError(f"{here} must be a list of devices or {{pair: [A, B]}}")
            devices = _names(f"{here}.pair", body["pair"])
            if len(devices) != 2:
                raise SegoraError(f"{here}.pair must name exactly two devices")
            groups[str(name)] = Group(str(name), devices, True)
        else:
            groups[str(name)] = Group(str(name), _names(here, body), False)
    return groups


def _rows(where, section, groups):
    if not isinstance(section, list) or not section:
        raise SegoraError(f"{where}.rows must be a list of rows, each a list of group names")
    rows = []
    flipped, aligned = set(), set()
    used = set()
    for index, row in enumerate(section, 1):
        here = f"{where}.rows[{index}]"
        if isinstance(row, dict):
            unknown = set(row) - ROW_KEYS
            if unknown or "groups" not in row:
                raise SegoraError(f"{here} must be a list of group names or {{groups: [...], flip: true}}")
            if not isinstance(row.get("flip", False), bool):
                raise SegoraError(f"{here}.flip must be true or false")
            if row.get("align", "gates") not in ALIGNMENTS:
                raise SegoraError(f"{here}.align must be {' or '.join(ALIGNMENTS)}")
            if row.get("flip", False):
                flipped.add(len(section) - index)
            if row.get("align") == "diffusion":
                aligned.add(len(section) - index)
            row = row["groups"]
        names = _names(here, row)
        for name in names:
            if name not in groups:
                raise SegoraError(f"{where}.rows[{index}] names group {name}, which groups does not define")
            if name in used:
                raise SegoraError(f"{where}.rows places group {name} twice")
            used.add(name)
        rows.append([groups[name] for name in names])
    unused = set(groups) - used
    if unused:
        raise SegoraError(f"{where}.groups {', '.join(sorted(unused))} sit in no row")
    # rows are written top row first
    return rows[::-1], flipped, aligned


def _pins(where, section):
    if not isinstance(section, dict) or not section:
        raise SegoraError(f"{where}.pins must map sides ({', '.join(SIDES)}) to port lists")
    pins = {}
    for side, ports in section.items():
        if side not in SIDES:
            raise SegoraError(f"{where}.pins has side {side}; use {', '.join(SIDES)}")
        for port in _names(f"{where}.pins.{side}", ports):
            if port.lower() in {name.lower() for name in pins}:
                raise SegoraError(f"{where}.pins lists port {port} twice")
            pins[port] = side
    return pins


def row_span(plan, circuit, net):
    """Indices of the rows, bottom row first, that hold a device with a drain, gate or source on the net."""
    rows = {device: index for index, row in enumerate(plan.rows) for group in row for device in group.devices}
    found = set()
    touching = [device for device in circuit.devices
                if net.lower() in (device.drain.lower(), device.gate.lower(), device.source.lower())]
    if not touching:
        raise SegoraError(f"{circuit.path}: no device has a drain, gate or source on {net}")
    for device in touching:
        if device.name not in rows:
            raise SegoraError(f"{plan.path}: {device.name} sits in no row")
        found.add(rows[device.name])
    return sorted(found)


def spread_nodes(plan, circuit, nets, most=2):
    """The nets whose devices lie in more than `most` rows, or in rows that are not neighbours, with their rows."""
    found = {}
    for net in nets:
        span = row_span(plan, circuit, net)
        if len(span) > most or span[-1] - span[0] >= most:
            found[net] = span
    return found
