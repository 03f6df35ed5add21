import math
import re
import sys
from dataclasses import MISSING, dataclass, field, fields, replace
from pathlib import Path

import yaml

from .errors import SegoraError

KITS = ("sky130",)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PARASITICS = ("low", "typical", "high")
DIRECTIONS = ("input", "output", "inout")


# yaml reading

class _Loader(yaml.SafeLoader):
    def construct_mapping(self, node, deep=False):
        # PyYAML keeps the last of two equal keys without a word, so a repeated
        # max or name would silently replace the first one.
        seen = set()
        for key_node, _ in node.value:
            if key_node.tag == "tag:yaml.org,2002:merge":
                continue
            key = self.construct_object(key_node, deep=True)
            try:
                repeated = key in seen
            except TypeError:
                continue
            if repeated:
                raise yaml.constructor.ConstructorError(
                    None, None, f"key {key!r} appears twice", key_node.start_mark)
            seen.add(key)
        return super().construct_mapping(node, deep)


# YAML 1.1 wants a sign in the exponent, so PyYAML reads 10.0e6 as text.
# Accept the YAML 1.2 form as well, because the specs write values that way.
_Loader.add_implicit_resolver(
    "tag:yaml.org,2002:float",
    re.compile(r"^[-+]?(?:[0-9][0-9_]*(?:\.[0-9_]*)?|\.[0-9_]+)[eE][-+]?[0-9]+$"),
    list("-+0123456789."),
)


def _yaml_problem(error):
    mark = getattr(error, "problem_mark", None)
    problem = getattr(error, "problem", None) or str(error)
    if mark is None:
        return problem
    return f"line {mark.line + 1}, column {mark.column + 1}: {problem}"


# value checks

class _Invalid(Exception):
    pass


def _fail(where, message):
    raise _Invalid(f"{where}: {message}" if where else message)


def _join(where, key):
    return f"{where}: {key}" if where else key


def _text(value, where):
    if not isinstance(value, str) or not value.strip():
        _fail(where, f"expected text, got {value!r}")
    return value


def _name(value, where):
    if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", value):
        _fail(where, f"expected a name of letters, digits and underscores, got {value!r}")
    return value


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(where, f"expected a number, got {value!r}")
    return value


def _count(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        _fail(where, f"expected a whole number above zero, got {value!r}")
    return value


def _flag(value, where):
    if not isinstance(value, bool):
        _fail(where, f"expected true or false, got {value!r}")
    return value


def _choice(*options):
    def check(value, where):
        if not isinstance(value, str) or value not in options:
            _fail(where, f"expected one of {', '.join(options)}, got {value!r}")
        return value
    return check


def _span(value, where):
    if not isinstance(value, list) or len(value) != 2:
        _fail(where, f"expected [low, high], got {value!r}")
    low = _number(value[0], where)
    high = _number(value[1], where)
    if low > high:
        _fail(where, f"low end {low} is above high end {high}")
    return (low, high)


def _names(value, where):
    if not isinstance(value, list) or not value:
        _fail(where, f"expected a list of names, got {value!r}")
    return tuple(_name(item, where) for item in value)


def _conditions(value, where):
    if not isinstance(value, dict) or not value:
        _fail(where, f"expected a mapping of conditions, got {value!r}")
    result = {}
    for key, setting in value.items():
        _name(key, where)
        if isinstance(setting, list):
            if not setting:
                _fail(_join(where, key), "expected at least one value")
            result[key] = tuple(_number(item, _join(where, key)) for item in setting)
        else:
            result[key] = _number(setting, _join(where, key))
    return result


def _key(check, **options):
    return field(metadata={"check": check}, **options)


def _build(cls, data, where):
    if not isinstance(data, dict):
        _fail(where, f"expected a mapping, got {data!r}")
    checked = {item.name: item for item in fields(cls) if "check" in item.metadata}
    for key in data:
        if key not in checked:
            _fail(where, f"unknown key {key!r}")

    values = {}
    for name, item in checked.items():
        if name in data:
            values[name] = item.metadata["check"](data[name], _join(where, name))
        elif item.default is MISSING:
            _fail(where, f"missing key {name!r}")
    if "keys" in {item.name for item in fields(cls)}:
        values["keys"] = tuple(data)
    return cls(**values)


def _section(cls):
    def check(value, where):
        return _build(cls, value, where)
    return check


def _rows(cls, extra=None):
    def check(value, where):
        if not isinstance(value, list) or not value:
            _fail(where, f"expected a list of entries, got {value!r}")
        rows = []
        labels = {}
        for index, data in enumerate(value):
            label = f"{where}[{index}]"
            if isinstance(data, dict) and isinstance(data.get("name"), str):
                label += f" ({data['name']})"
            row = _build(cls, data, label)
            if row.name in labels:
                _fail(label, f"name {row.name!r} is already used by {labels[row.name]}")
            labels[row.name] = label
            if extra:
                extra(row, label)
            rows.append(row)
        return tuple(rows)
    return check


def _plain(value):
    if isinstance(value, tuple):
        return [_plain(item) for item in value]
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    return value


# sections

@dataclass(frozen=True, kw_only=True)
class Devices:
    nfet: str = _key(_text)
    pfet: str = _key(_text)
    native: str = _key(_text)
    min_length_um: float = _key(_number)


@dataclass(frozen=True, kw_only=True)
class Port:
    name: str = _key(_name)
    direction: str = _key(_choice(*DIRECTIONS))
    about: str = _key(_text)


@dataclass(frozen=True, kw_only=True)
class Supply:
    nominal_v: float = _key(_number)
    range_v: tuple[float, float] = _key(_span)


@dataclass(frozen=True, kw_only=True)
class Temperature:
    nominal_c: float = _key(_number)
    range_c: tuple[float, float] = _key(_span)


@dataclass(frozen=True, kw_only=True)
class Bias:
    nominal_ua: float = _key(_number)
    range_ua: tuple[float, float] = _key(_span)


@dataclass(frozen=True, kw_only=True)
class Load:
    capacitance_ff: float | None = _key(_number, default=None)
    capacitance_pf: float | None = _key(_number, default=None)
    resistance_ohm: float | None = _key(_number, default=None)


@dataclass(frozen=True, kw_only=True)
class Stimulus:
    overdrive_mv: float = _key(_number)
    common_mode_v: float = _key(_number)
    common_mode_range_v: tuple[float, float] = _key(_span)
    offset_limit_mv: float = _key(_number)
    mismatch_samples: int = _key(_count)


@dataclass(frozen=True, kw_only=True)
class Amplitude:
    lowest: float = _key(_number)
    nominal: float = _key(_number)
    highest: float = _key(_number)


@dataclass(frozen=True, kw_only=True)
class Input:
    frequency_hz: float = _key(_number)
    amplitude_v: Amplitude = _key(_section(Amplitude))
    source_resistance_ohm: float = _key(_number)
    floating: bool = _key(_flag)


@dataclass(frozen=True, kw_only=True)
class Startup:
    window_us: float = _key(_number)
    mismatch_samples: int = _key(_count)


# corner and limit rows

class _Row:
    def table(self):
        """Plain data of the row, keys in the order the YAML gave them."""
        keys = self.keys or [item.name for item in fields(self)
                             if "check" in item.metadata and getattr(self, item.name) is not None]
        return {key: _plain(getattr(self, key)) for key in keys}


@dataclass(frozen=True, kw_only=True)
class Corner(_Row):
    name: str = _key(_name)
    process: str = _key(_choice(*PROCESSES))
    vdd: float = _key(_number)
    temp: float = _key(_number)
    res: str | None = _key(_choice(*PARASITICS), default=None)
    cap: str | None = _key(_choice(*PARASITICS), default=None)
    keys: tuple[str, ...] = field(default=(), compare=False, repr=False)


@dataclass(frozen=True, kw_only=True)
class Limit(_Row):
    name: str = _key(_name)
    figure: str = _key(_text)
    min: float | None = _key(_number, default=None)
    max: float | None = _key(_number, default=None)
    unit: str = _key(_text)
    about: str | None = _key(_text, default=None)
    at: dict | None = _key(_conditions, default=None)
    statistic: str | None = _key(_text, default=None)
    samples: int | None = _key(_count, default=None)
    corners: tuple[str, ...] | None = _key(_names, default=None)
    reason: str | None = _key(_text, default=None)
    stretch: bool = _key(_flag, default=False)
    keys: tuple[str, ...] = field(default=(), compare=False, repr=False)


def _check_limit(limit, where):
    if limit.min is None and limit.max is None:
        _fail(where, "needs min or max")
    if limit.min is not None and limit.max is not None and limit.min > limit.max:
        _fail(where, f"min {limit.min} is above max {limit.max}")


@dataclass(frozen=True, kw_only=True)
class Spec:
    block: str = _key(_name)
    cell: str = _key(_name)
    kit: str = _key(_choice(*KITS))
    models: str = _key(_text)
    devices: Devices = _key(_section(Devices))
    ports: tuple[Port, ...] = _key(_rows(Port))
    supply: Supply | None = _key(_section(Supply), default=None)
    temperature: Temperature = _key(_section(Temperature))
    bias: Bias | None = _key(_section(Bias), default=None)
    load: Load = _key(_section(Load))
    stimulus: Stimulus | None = _key(_section(Stimulus), default=None)
    input: Input | None = _key(_section(Input), default=None)
    startup: Startup | None = _key(_section(Startup), default=None)
    corners: tuple[Corner, ...] = _key(_rows(Corner))
    limits: tuple[Limit, ...] = _key(_rows(Limit, _check_limit))
    path: Path | None = field(default=None, compare=False)


# loading

def spec_path(block):
    """Path of a block's specification, given a block name or a path to a YAML file."""
    if block.endswith((".yaml", ".yml")) or "/" in block:
        return Path(block)
    return Path("specs") / f"{block}.yaml"


def load(path):
    """Read and check one specification file, raising SegoraError on any fault."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SegoraError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SegoraError(f"{path}: cannot read ({error})") from None

    try:
        data = yaml.load(text, Loader=_Loader)
    except yaml.YAMLError as error:
        raise SegoraError(f"{path}: not valid YAML ({_yaml_problem(error)})") from None

    try:
        if not isinstance(data, dict):
            _fail("", f"expected a mapping of sections, got {type(data).__name__}")
        spec = _build(Spec, data, "")
        corners = {corner.name for corner in spec.corners}
        for index, limit in enumerate(spec.limits):
            for name in limit.corners or ():
                if name not in corners:
                    _fail(f"limits[{index}] ({limit.name}): corners", f"no corner named {name!r}")
    except _Invalid as error:
        raise SegoraError(f"{path}: {error}") from None
    return replace(spec, path=path)


def read(block):
    return load(spec_path(block))


# limits toml

_ESCAPES = {'"': '\\"', "\\": "\\\\", "\b": "\\b", "\t": "\\t", "\n": "\\n", "\f": "\\f", "\r": "\\r"}


def _toml_string(text):
    characters = []
    for character in text:
        if character in _ESCAPES:
            characters.append(_ESCAPES[character])
        elif ord(character) < 0x20 or ord(character) == 0x7F:
            characters.append(f"\\u{ord(character):04X}")
        else:
            characters.append(character)
    return '"' + "".join(characters) + '"'


def _toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else _toml_string(key)


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return _toml_string(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        items = (f"{_toml_key(key)} = {_toml_value(item)}" for key, item in value.items())
        return "{" + ", ".join(items) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def limits_toml(spec):
    """Signoff limits of a spec as TOML text: the corners, then one [[spec]] table per limit."""
    lines = [f"kind = {_toml_string('analog')}", f"kit = {_toml_string(spec.kit)}"]
    for header, rows in (("corner", spec.corners), ("spec", spec.limits)):
        for row in rows:
            lines += ["", f"[[{header}]]"]
            lines += [f"{_toml_key(key)} = {_toml_value(value)}" for key, value in row.table().items()]
    return "\n".join(lines) + "\n"


# command

def summary(spec):
    stretch = sum(limit.stretch for limit in spec.limits)
    return (f"{spec.path}: block {spec.block}, {len(spec.ports)} ports, "
            f"{len(spec.corners)} corners, {len(spec.limits)} limits ({stretch} stretch)")


def add_arguments(parser):
    parser.description = "Check a block specification and write its signoff limits."
    parser.add_argument("block", metavar="BLOCK",
                        help="block name, read from specs/BLOCK.yaml, or a path to a YAML file")
    parser.add_argument("--limits", metavar="OUT",
                        help="write the limits TOML to OUT, or to stdout for -")
    parser.set_defaults(run=run)


def run(args):
    spec = read(args.block)
    if args.limits is None:
        print(summary(spec))
        return 0

    text = limits_toml(spec)
    if args.limits == "-":
        sys.stdout.write(text)
        print(summary(spec), file=sys.stderr)
        return 0
    try:
        Path(args.limits).write_text(text, encoding="utf-8", newline="\n")
    except OSError as error:
        raise SegoraError(f"{args.limits}: cannot write ({error.strerror})") from None
    print(f"{summary(spec)}, limits written to {args.limits}")
    return 0
