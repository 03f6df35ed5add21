import difflib
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import spec as specification
from .blocks import comparator
from .errors import SegoraError
from .size import TABLES, Tables

BLOCK = "comparator"
SCHEMATIC = Path("netlist") / f"{BLOCK}.spice"
EXTRACTED = Path("build") / "signoff" / BLOCK / "netlists" / f"{BLOCK}.spice"
CORNER = "tt"

# signal nets of the decision path, from the folding nodes to the output
NETS = ("FP1", "FP2", "FN1", "FN2", "AD1", "AD2", "Z1", "Z2", "D1", "D2", "E", "O1", "OB", "OUT")

TOLERANCE = 0.3
FEMTO = 1e-15
PAGE = Path("doc") / BLOCK / "delay.md"
BEGIN = "<!-- table written by segora parasitics comparator; do not edit by hand -->"
END = "<!-- end of the table of segora parasitics comparator -->"
# the nets whose estimate is held within the tolerance of the extraction, the busiest of the decision path
CHECKED = ("Z1", "Z2", "D1", "D2")
WIDTH_TOLERANCE_UM = 1e-6


def add_arguments(parser):
    parser.description = ("Set the wiring capacitance of each net of the extracted layout beside the device "
                          "capacitance of the same net from the gm/ID and junction tables and beside the wiring that "
                          "the sizer estimated from the layout plan, and write the table into its section of "
                          f"{PAGE}. The estimate of the nets {', '.join(CHECKED)} must lie within "
                          f"{TOLERANCE:.0%} of the extraction.")
    parser.add_argument("block", choices=[BLOCK], help="block name (only the comparator has a device model here)")
    parser.add_argument("--net", action="append", metavar="NAME",
                        help=f"net to list, may be repeated (default {' '.join(NETS)})")
    parser.add_argument("--netlist", type=Path, default=EXTRACTED,
                        help=f"extracted netlist (default {EXTRACTED})")
    parser.add_argument("--page", type=Path, default=PAGE, help=f"page that holds the table (default {PAGE})")
    parser.add_argument("--check", action="store_true",
                        help="compare the table with the one on the page instead of writing it")
    parser.set_defaults(run=run)


def run(args):
    nets = args.net or NETS
    estimates = comparator.read_wiring(comparator.SIZING)
    rows = parasitics(args.netlist, SCHEMATIC, nets, specification.read(BLOCK), Tables(TABLES))
    text = table(rows, args.netlist, SCHEMATIC, estimates)
    print(text, end="")
    settled = settle_section(args.page, text, args.check)
    for net in CHECKED:
        if any(net.lower() == row.net.lower() for row in rows):
            compare(estimates, {row.net: row.wiring for row in rows}, net)
    if not settled:
        return 1


def settle_section(path, text, check):
    """Put the table between its markers on the page, or with check compare it with the table there."""
    path = Path(path)
    if not path.is_file():
        raise SegoraError(f"{path}: no such page")
    page = path.read_text()
    if page.count(BEGIN) != 1 or page.count(END) != 1 or page.index(BEGIN) > page.index(END):
        raise SegoraError(f"{path}: needs one line '{BEGIN}' and, after it, one line '{END}'")
    head, rest = page.split(BEGIN, 1)
    body, tail = rest.split(END, 1)
    built = f"{BEGIN}\n{text}{END}"
    if check:
        if body == f"\n{text}":
            print(f"{path}: the table is the same as the one built from this sign-off")
            return True
        sys.stdout.writelines(differences_of(path, f"{BEGIN}{body}{END}", built))
        print(f"{path}: the table differs from the one built from this sign-off")
        return False
    path.write_text(head + built + tail)
    print(f"wrote the table into {path}")
    return True


def differences_of(path, committed, built):
    return [line if line.endswith("\n") else line + "\n" for line in difflib.unified_diff(
        committed.splitlines(keepends=True), built.splitlines(keepends=True), fromfile=f"{path} (committed)",
        tofile=f"{path} (built from this sign-off)")]


# netlists

@dataclass
class Netlist:
    path: Path
    ports: tuple
    devices: dict = field(default_factory=dict)  # name: ((drain, gate, source, bulk), model, parameters)
    capacitors: list = field(default_factory=list)  # (name, net, net, F)

    def nets(self):
        names = set(self.ports)
        for terminals, _, _ in self.devices.values():
            names.update(terminals)
        for _, first, second, _ in self.capacitors:
            names.update((first, second))
        return names


def _lines(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SegoraError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SegoraError(f"{path}: cannot read ({error})") from None

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise SegoraError(f"{path}:{number}: continuation line with no line before it")
            lines[-1][1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append([number, line])
    return lines


def _device(words, where):
    positional = [word for word in words if "=" not in word]
    parameters = words[len(positional):]
    if len(positional) != 6 or positional != words[:6]:
        raise SegoraError(f"{where}: expected a device with drain, gate, source, bulk and model, then key=value")
    values = {}
    for word in parameters:
        key, _, value = word.partition("=")
        if not key or not value:
            raise SegoraError(f"{where}: parameter {word!r} is not key=value")
        values[key.lower()] = value
    return tuple(positional[1:5]), positional[5], values


def _capacitor(words, where):
    if len(words) != 4:
        raise SegoraError(f"{where}: expected a capacitor as name, net, net and a value in farads")
    name, first, second, text = words
    try:
        value = float(text)
    except ValueError:
        raise SegoraError(f"{where}: capacitor {name} has the value {text!r}, not a number in farads") from None
    if not math.isfinite(value) or value < 0:
        raise SegoraError(f"{where}: capacitor {name} has the value {text}, not a finite capacitance")
    if first == second:
        raise SegoraError(f"{where}: capacitor {name} has {first} on both sides")
    return name, first, second, value


def read_netlist(path, subckt=BLOCK):
    """The devices and capacitors of one subcircuit of a flat SPICE netlist, as Magic's ext2spice writes it."""
    path = Path(path)
    found, inside = None, None
    for number, line in _lines(path):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2 or inside is not None:
                raise SegoraError(f"{where}: .subckt without a name, or inside another .subckt")
            inside = words[1]
            if inside.lower() == subckt.lower():
                if found is not None:
                    raise SegoraError(f"{where}: a second .subckt {subckt}")
                found = Netlist(path, tuple(words[2:]))
        elif head == ".ends":
            if inside is None or (len(words) > 1 and words[1].lower() != inside.lower()):
                raise SegoraError(f"{where}: {line.strip()} closes no open .subckt")
            inside = None
        elif head == ".end":
            break
        elif head.startswith(("x", "c")):
            current = found if inside is not None and inside.lower() == subckt.lower() else None
            if head.startswith("x"):
                terminals, model, values = _device(words, where)
                if current is not None:
                    if words[0] in current.devices:
                        raise SegoraError(f"{where}: a second device {words[0]}")
                    current.devices[words[0]] = (terminals, model, values)
            else:
                capacitor = _capacitor(words, where)
                if current is not None:
                    current.capacitors.append(capacitor)
        else:
            raise SegoraError(f"{where}: cannot read {line.strip()!r}")

    if inside is not None:
        raise SegoraError(f"{path}: .subckt {inside} has no .ends")
    if found is None:
        raise SegoraError(f"{path}: no .subckt {subckt}")
    if not found.devices and not found.capacitors:
        raise SegoraError(f"{path}: .subckt {subckt} holds no device and no capacitor")
    return found


def find(names, net, where):
    """The one name among `names` that equals `net` in any case."""
    matches = sorted(name for name in names if name.lower() == net.lower())
    if not matches:
        raise SegoraError(f"{where}: no net {net}")
    if len(matches) > 1:
        raise SegoraError(f"{where}: nets {' and '.join(matches)} differ only in case")
    return matches[0]


# capacitances

def wiring(netlist):
    """Wiring capacitance in F of every net, the sum of the capacitors with the net on either side."""
    if not netlist.capacitors:
        raise SegoraError(f"{netlist.path}: no capacitors, so the extraction gives no wiring capacitance")
    totals = dict.fromkeys(netlist.nets(), 0.0)
    for _, first, second, value in netlist.capacitors:
        totals[first] += value
        totals[second] += value
    return totals


def typical(spec, tables, sizing=comparator.SIZING):
    """The comparator of the sizing file at tt."""
    return comparator.Circuit(comparator.read_sized(sizing, tables, spec), tables,
                              comparator.corner_condition(spec, CORNER))


def sized_devices(circuit):
    """The sized group of every device of the comparator, at its operating point in the circuit."""
    return {device: circuit.groups[group] for group, devices, *_ in comparator.KNOBS for device in devices}


def check_widths(schematic, devices):
    for name, (_, _, values) in schematic.devices.items():
        if name not in devices:
            raise SegoraError(f"{schematic.path}: {name} belongs to no group of the knob table")
        try:
            width = float(values["w"])
        except (KeyError, ValueError):
            raise SegoraError(f"{schematic.path}: {name} has no width w in um") from None
        if abs(width - devices[name].width) > WIDTH_TOLERANCE_UM:
            raise SegoraError(f"{schematic.path}: {name} has w={width:g}, the sizing {devices[name].width:g} um, "
                              f"so the schematic must be rendered again")


def device_capacitance(schematic, devices, net):
    """Capacitance in F that the devices of the schematic put on a net, from the tables' cgg and cgd."""
    name = find(schematic.nets(), net, schematic.path)
    total = 0.0
    for device, ((drain, gate, source, _), _, _) in schematic.devices.items():
        if name not in (drain, gate, source):
            continue
        if device not in devices:
            raise SegoraError(f"{schematic.path}: {device} belongs to no group of the knob table")
        item = devices[device]
        cgg = item.point["cgg_w"] * item.width
        cgd = abs(item.point["cgd_w"]) * item.width
        if gate == name:
            total += cgg
        if drain == name:
            total += cgd
        # the source takes the rest of the gate capacitance, which also holds the gate-bulk part
        if source == name:
            total += cgg - cgd
    return total


@dataclass(frozen=True)
class Row:
    net: str
    wiring: float  # F
    devices: float  # F
    junctions: float = None  # F, where the delay prediction knows the net


def parasitics(extracted_path, schematic_path, nets, spec, tables, sizing=comparator.SIZING):
    extracted = read_netlist(extracted_path)
    totals = wiring(extracted)
    schematic = read_netlist(schematic_path)
    for net in nets:
        find(totals, net, extracted.path)
        find(schematic.nets(), net, schematic.path)

    circuit = typical(spec, tables, sizing)
    devices = sized_devices(circuit)
    check_widths(schematic, devices)
    known = {node.lower(): node for node in comparator.CONNECTIONS}
    rows = []
    for net in nets:
        name = find(schematic.nets(), net, schematic.path)
        junctions = circuit.junctions(known[name.lower()]) if name.lower() in known else None
        rows.append(Row(name, totals[find(totals, net, extracted.path)], device_capacitance(schematic, devices, net),
                        junctions))
    return rows


# table

def _figure(values, net, what):
    names = [name for name in values or {} if name.lower() == net.lower()]
    if len(names) != 1:
        raise SegoraError(f"{net}: {'no' if not names else 'more than one'} {what} of its wiring capacitance")
    value = values[names[0]]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SegoraError(f"{net}: the {what} of its wiring capacitance is {value!r}, not a positive figure")
    return value


def compare(estimates, extracted, net, tolerance=TOLERANCE):
    """Estimated over extracted wiring capacitance of a net, if it lies within the tolerance of 1."""
    estimate = _figure(estimates, net, "estimate")
    actual = _figure(extracted, net, "extraction")
    ratio = estimate / actual
    if abs(ratio - 1) > tolerance:
        raise SegoraError(f"{net}: the estimate of {estimate / FEMTO:.2f} fF is {ratio:.2f} times the extracted "
                          f"{actual / FEMTO:.2f} fF, outside {tolerance:.0%}")
    return ratio


def table(rows, extracted_path, schematic_path, estimates=None):
    """Markdown table of the rows, with an estimate column and its ratio to the extraction if estimates are given."""
    header = ["net", "wiring (fF)", "devices (fF)", "junctions (fF)", "wiring / devices"]
    if estimates is not None:
        header += ["estimate (fF)", "estimate / wiring"]

    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    for row in rows:
        devices = row.devices + (row.junctions or 0.0)
        cells = [row.net, f"{row.wiring / FEMTO:.2f}", f"{row.devices / FEMTO:.2f}",
                 "-" if row.junctions is None else f"{row.junctions / FEMTO:.2f}",
                 f"{row.wiring / devices:.2f}" if devices > 0 else "-"]
        if estimates is not None:
            estimate = _figure(estimates, row.net, "estimate")
            cells += [f"{estimate / FEMTO:.2f}", f"{estimate / row.wiring:.2f}"]
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["", f"Wiring capacitance is summed from the capacitors of {extracted_path}, each counted for both of "
                  f"its nets. Device capacitance is cgg and cgd of the gm/ID tables at {CORNER} for the devices of "
                  f"{schematic_path}, and junction capacitance that of their drains and sources on the net from the "
                  f"junction table at the net's rest voltage, where the delay prediction knows the net. The estimate "
                  f"is the wiring that `segora size {BLOCK}` estimated from the layout plan, and the nets "
                  f"{', '.join(CHECKED)} must lie within {TOLERANCE:.0%} of the extraction."]
    return "\n".join(lines) + "\n"
