import dataclasses
import re
from pathlib import Path

from ..errors import SegoraError

MODELS = (
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__nfet_03v3_nvt",
)
NATIVE_LENGTH = (0.5, 0.9)
LVT_MIN_LENGTH = 0.35
MIN_FINGER_WIDTH = 0.42

# geometric parameters that a renderer may add and the drawing does not need
IGNORED = {"ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"}
SUFFIXES = {"u": 1.0, "n": 1e-3}


@dataclasses.dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: int  # total, nm
    length: int  # nm
    fingers: int
    line: int

    @property
    def finger_width(self):
        return self.width // self.fingers


@dataclasses.dataclass
class Circuit:
    name: str
    ports: list
    devices: list
    path: Path

    def device(self, name):
        return self._index.get(name.lower())

    def __post_init__(self):
        self._index = {device.name.lower(): device for device in self.devices}


def read_netlist(path, block):
    path = Path(path)
    if not path.is_file():
        raise SegoraError(f"{path}: no such netlist; render the block first")
    lines = _logical_lines(path)

    circuit = None
    devices = []
    for number, text in lines:
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if circuit is not None:
                raise SegoraError(f"{path}:{number}: a second .subckt; the netlist must be flat")
            if len(words) < 3:
                raise SegoraError(f"{path}:{number}: .subckt without a name and ports")
            if words[1].lower() != block.lower():
                raise SegoraError(f"{path}:{number}: the subcircuit is {words[1]}, not {block}")
            circuit = (words[1], words[2:])
        elif head == ".ends":
            if circuit is None:
                raise SegoraError(f"{path}:{number}: .ends without .subckt")
            break
        elif head == ".end":
            continue
        elif circuit is None:
            raise SegoraError(f"{path}:{number}: '{words[0]}' outside the subcircuit")
        elif head.startswith("x"):
            devices.append(_device(path, number, words))
        else:
            raise SegoraError(f"{path}:{number}: element '{words[0]}' is not an X instance of a MOS device")
    else:
        if circuit is None:
            raise SegoraError(f"{path}: no .subckt {block}")
        raise SegoraError(f"{path}: .subckt {block} has no .ends")

    if not devices:
        raise SegoraError(f"{path}: .subckt {block} holds no device")
    seen = set()
    for device in devices:
        if device.name.lower() in seen:
            raise SegoraError(f"{path}:{device.line}: instance {device.name} appears twice")
        seen.add(device.name.lower())
    ports = circuit[1]
    if len({port.lower() for port in ports}) != len(ports):
        raise SegoraError(f"{path}: a port of {block} is listed twice")
    return Circuit(circuit[0], ports, devices, path)


def _logical_lines(path):
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = re.split(r";|\s\$\s", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise SegoraError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    return lines


def _device(path, number, words):
    where = f"{path}:{number}"
    text = " ".join(words[1:])
    text = re.sub(r"\s*=\s*", "=", text)
    fields = text.split()
    positional = [field for field in fields if "=" not in field]
    parameters = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            parameters[key.lower()] = value
    if len(positional) != 5:
        raise SegoraError(f"{where}: {words[0]} needs four nets and a model, found {' '.join(positional)}")
    *nets, model = positional
    if model.lower() not in MODELS:
        raise SegoraError(f"{where}: {words[0]} is a {model}; the layout draws only {', '.join(MODELS)}")
    model = model.lower()

    for key in parameters:
        if key not in ("w", "l", "nf", "m") and key not in IGNORED:
            raise SegoraError(f"{where}: {words[0]} has parameter {key}, which the layout cannot draw")
    if "m" in parameters and _number(where, "m", parameters["m"]) != 1:
        raise SegoraError(f"{where}: {words[0]} has m={parameters['m']}; repeat the instance instead")
    for key in ("w", "l"):
        if key not in parameters:
            raise SegoraError(f"{where}: {words[0]} has no {key}")
    width = _length(where, words[0], "w", parameters["w"])
    length = _length(where, words[0], "l", parameters["l"])
    fingers = parameters.get("nf", "1")
    if not re.fullmatch(r"\d+", fingers) or int(fingers) < 1:
        raise SegoraError(f"{where}: {words[0]} has nf={fingers}; a positive whole number is needed")
    fingers = int(fingers)

    if width % fingers or (width // fingers) % 10:
        raise SegoraError(f"{where}: {words[0]} has fingers of {width / fingers / 1000:g} um; "
                          "each finger must be a multiple of 0.01 um")
    if width // fingers < MIN_FINGER_WIDTH * 1000:
        raise SegoraError(f"{where}: {words[0]} has fingers of {width / fingers / 1000:g} um, "
                          f"below {MIN_FINGER_WIDTH} um")
    if model == "sky130_fd_pr__nfet_03v3_nvt":
        low, high = NATIVE_LENGTH
        if not low * 1000 <= length <= high * 1000:
            raise SegoraError(f"{where}: {words[0]} is a native device with l={length / 1000:g} um; "
                              f"it must lie between {low} and {high} um")
    elif length < LVT_MIN_LENGTH * 1000:
        raise SegoraError(f"{where}: {words[0]} has l={length / 1000:g} um; the drawing needs at least "
                          f"{LVT_MIN_LENGTH} um for lvt devices")
    return Device(words[0], model, *nets, width, length, fingers, number)


def _number(where, key, text):
    try:
        return float(text)
    except ValueError:
        raise SegoraError(f"{where}: {key}={text} is not a number") from None


def _length(where, name, key, text):
    match = re.fullmatch(r"(\d+\.?\d*|\.\d+)(?:(u|n)m?)?", text.lower())
    if not match:
        raise SegoraError(f"{where}: {name} has {key}={text}; a number in um is needed")
    value = float(match[1]) * SUFFIXES.get(match[2], 1.0)
    if value < 0.01:
        raise SegoraError(f"{where}: {name} has {key}={text}; lengths are read in um")
    nanometres = round(value * 1000)
    if abs(nanometres - value * 1000) > 1e-6 or nanometres % 10:
        raise SegoraError(f"{where}: {name} has {key}={text}; it must be a multiple of 0.01 um")
    return nanometres
