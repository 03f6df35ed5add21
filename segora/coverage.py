import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from . import spec as specification
from .errors import SegoraError
from .ngspice import DONE, Run, check_log

BLOCK = "comparator"
CORNERS = ("ss_cold", "ff_hot")

STEP_V = 0.01
HALF_DIFFERENTIAL_V = 0.0005
VDS_MIN_V = 0.1
SHARE_MIN = 0.1
DELIVERY_MIN = 0.5
CASCODE_GAIN_MIN = 2.0
OVERDRIVE_V = 0.02
TABLE_VCM = (0.05, 0.2, 0.4, 0.6, 0.8, 1.0, 1.15)

JOBS = 3
SCALE = "v-sweep"
SWEEPS = {"plus": HALF_DIFFERENTIAL_V, "minus": -HALF_DIFFERENTIAL_V}


@dataclass(frozen=True)
class Pair:
    name: str
    devices: tuple
    cascodes: tuple = ()


PAIRS = (
    Pair("lvt PMOS", ("XP1", "XP2")),
    Pair("native", ("XA1", "XA2"), ("XAC1", "XAC2")),
    Pair("lvt NMOS", ("XN1", "XN2")),
)
HYSTERESIS = ("XH1", "XH2")
LOADS = ("Z1", "Z2")
PORT_NETS = {"VDD": "vdd", "VSS": "0", "INP": "inp", "INN": "inn", "IBIAS": "ibias", "OUT": "out"}


def add_arguments(parser):
    parser.description = ("Sweep the input common mode of the comparator at ss_cold and ff_hot, check that every "
                          "input pair that carries the signal has room for its VDS and that the signal reaches "
                          "the load nodes, and write the reference page.")
    parser.add_argument("block", choices=[BLOCK], help="block name (only the comparator has these input pairs)")
    parser.add_argument("--netlist", type=Path, help="rendered netlist (default build/netlist/BLOCK.spice)")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder (default build)")
    parser.add_argument("--doc", type=Path, help="page to write (default doc/BLOCK/coverage.md)")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1),
                        help=f"ngspice runs at once (default {JOBS})")
    parser.set_defaults(run=run)


def run(args):
    netlist = args.netlist or args.build / "netlist" / f"{args.block}.spice"
    doc = args.doc or Path("doc") / args.block / "coverage.md"
    runs = args.build / "run" / "coverage"
    report = measure(args.block, netlist, runs, args.jobs)
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(page(report, netlist))
    print(summary(report))
    print(f"wrote {doc}")
    if report.failures:
        raise SegoraError(f"{runs}: {len(report.failures)} coverage check(s) failed, see {doc}:\n  "
                          + "\n  ".join(report.failures))


# conditions

@dataclass(frozen=True)
class Condition:
    corner: str
    process: str
    temp: float
    vdd: float

    @property
    def name(self):
        return f"{self.corner}_{self.vdd:.2f}".replace(".", "v")

    @property
    def label(self):
        return f"{self.corner}, {self.vdd:.2f} V"


def conditions(spec):
    corners = {corner.name: corner for corner in spec.corners}
    found = []
    for name in CORNERS:
        if name not in corners:
            raise SegoraError(f"{specification.spec_path(spec.block)}: no corner named {name}")
        corner = corners[name]
        for vdd in (spec.supply.range_v[0], spec.supply.nominal_v):
            found.append(Condition(name, corner.process, corner.temp, vdd))
    return found


def grid(low, high, step=STEP_V):
    count = round((high - low) / step)
    if not math.isclose(low + count * step, high, abs_tol=1e-9):
        raise SegoraError(f"common-mode range {low} to {high} V is not a whole number of {step} V steps")
    return [round(low + index * step, 9) for index in range(count + 1)]


def models_path(spec):
    if spec.kit not in ngspice.KIT_FOLDERS:
        raise SegoraError(f"{specification.spec_path(spec.block)}: no model library known for kit {spec.kit}")
    if "PDK_ROOT" not in os.environ:
        raise SegoraError("PDK_ROOT is not set; ngspice needs the models under $PDK_ROOT")
    relative = f"{ngspice.KIT_FOLDERS[spec.kit]}/{spec.models}"
    if not (Path(os.environ["PDK_ROOT"]) / relative).is_file():
        raise SegoraError(f"$PDK_ROOT/{relative}: no such model library")
    return f"$PDK_ROOT/{relative}"


# netlist

@dataclass(frozen=True)
class Device:
    line: int
    nodes: tuple
    model: str

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def source(self):
        return self.nodes[2]

    @property
    def pmos(self):
        return "pfet" in self.model


@dataclass(frozen=True)
class Circuit:
    path: Path
    block: str
    lines: tuple
    ports: tuple
    devices: dict

    def device(self, name):
        if name not in self.devices:
            raise SegoraError(f"{self.path}: no device {name} in subcircuit {self.block}")
        return self.devices[name]

    def vector(self, name, parameter):
        device = self.device(name)
        return f"@m.xdut.{name.lower()}.m{device.model.lower()}[{parameter}]"

    def node(self, name):
        return f"v(xdut.{name.lower()})"


def read_circuit(path, block=BLOCK):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SegoraError(f"{path}: no such netlist; run segora render {block} first") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SegoraError(f"{path}: cannot read ({error})") from None

    lines = tuple(text.splitlines())
    ports, devices, inside = None, {}, False
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == block:
            ports, inside = tuple(words[2:]), True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            if len(words) < 6:
                raise SegoraError(f"{path}: line {index + 1}: device {words[0]} needs four nodes and a model")
            if words[0] in devices:
                raise SegoraError(f"{path}: line {index + 1}: device {words[0]} appears twice")
            devices[words[0]] = Device(index, tuple(words[1:5]), words[5])
    if ports is None:
        raise SegoraError(f"{path}: no subcircuit {block}")
    if unknown := [port for port in ports if port not in PORT_NETS]:
        raise SegoraError(f"{path}: subcircuit {block} has port {unknown[0]}, which the sweep cannot connect")
    circuit = Circuit(path, block, lines, ports, devices)
    check_pairs(circuit)
    return circuit


def check_pairs(circuit):
    for pair in PAIRS:
        first, second = (circuit.device(name) for name in pair.devices)
        if first.source != second.source:
            raise SegoraError(f"{circuit.path}: {pair.devices[0]} and {pair.devices[1]} do not share a source node")
        for device, cascode in zip(pair.devices, pair.cascodes):
            if circuit.device(cascode).source != circuit.device(device).drain:
                raise SegoraError(f"{circuit.path}: cascode {cascode} does not sit on the drain of {device}")
    for name in HYSTERESIS:
        circuit.device(name)


def variant(circuit, hysteresis, cascodes, name):
    """Netlist text of the block under another subcircuit name, optionally without the hysteresis current
    (gates of the steering devices at VDD) or without the native cascodes (native drains on the folding nodes)."""
    lines = list(circuit.lines)
    if not hysteresis:
        for device in HYSTERESIS:
            words = lines[circuit.device(device).line].split()
            words[2] = "VDD"
            lines[circuit.device(device).line] = " ".join(words)
    if not cascodes:
        for pair in PAIRS:
            for device, cascode in zip(pair.devices, pair.cascodes):
                words = lines[circuit.device(device).line].split()
                words[1] = circuit.device(cascode).drain
                lines[circuit.device(device).line] = " ".join(words)
                lines[circuit.device(cascode).line] = f"* {cascode} left out"
    text = "\n".join(lines) + "\n"
    pattern = re.compile(rf"^(\.subckt\s+){re.escape(circuit.block)}(\s)", re.IGNORECASE | re.MULTILINE)
    return pattern.sub(rf"\g<1>{name}\g<2>", text, count=1)


def instance(circuit, name, subcircuit, nets):
    return f"{name} " + " ".join(nets[port] for port in circuit.ports) + f" {subcircuit}"


# sweep deck

def columns(circuit):
    """Vectors written by the sweep, as name and ngspice expression."""
    found = [(load.lower(), circuit.node(load)) for load in LOADS]
    for pair in PAIRS:
        for name in pair.devices:
            device = circuit.device(name)
            drain, source = circuit.node(device.drain), circuit.node(device.source)
            vds = f"{source} - {drain}" if device.pmos else f"{drain} - {source}"
            found += [(f"id_{name.lower()}", circuit.vector(name, "id")),
                      (f"gm_{name.lower()}", circuit.vector(name, "gm")),
                      (f"vds_{name.lower()}", vds)]
        for name in pair.cascodes:
            device = circuit.device(name)
            found += [(f"vds_{name.lower()}", f"{circuit.node(device.drain)} - {circuit.node(device.source)}"),
                      (f"vdsat_{name.lower()}", circuit.vector(name, "vdsat"))]
    return found


def column_names():
    names = [load.lower() for load in LOADS]
    for pair in PAIRS:
        for name in pair.devices:
            names += [f"id_{name.lower()}", f"gm_{name.lower()}", f"vds_{name.lower()}"]
        for name in pair.cascodes:
            names += [f"vds_{name.lower()}", f"vdsat_{name.lower()}"]
    return names


def sweep_deck(circuit, spec, condition, vcms):
    vectors = columns(circuit)
    saves = sorted({term for _, expression in vectors for term in re.findall(r"v\([^)]*\)|@\S+\]", expression)})
    lines = [
        f"* {circuit.block} input pair coverage at {condition.name}",
        f".lib {models_path(spec)} {condition.process}",
        f".include {circuit.block}_static.spice",
        f".temp {condition.temp:g}",
        f"vsup vdd 0 {condition.vdd:g}",
        f"ibias vdd ibias {spec.bias.nominal_ua:g}u",
        f"vcm cm 0 {vcms[0]:g}",
        f"vhalf half 0 {HALF_DIFFERENTIAL_V:g}",
        "ep inp cm half 0 1",
        "en inn cm half 0 -1",
        instance(circuit, "xdut", f"{circuit.block}_static", PORT_NETS),
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "option numdgt=9",
        "save " + " ".join(saves),
    ]
    for sweep, half in SWEEPS.items():
        lines += [f"alter vhalf dc={half:g}", f"dc vcm {vcms[0]:g} {vcms[-1]:g} {STEP_V:g}"]
        lines += [f"let {name} = {expression}" for name, expression in vectors]
        lines.append(f"wrdata {sweep}.dat " + " ".join(name for name, _ in vectors))
    lines += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ngspice runs

def read_table(path, names, scale):
    """Columns of a wrdata file with a header line, checked against the expected names and sweep points."""
    folder = path.parent
    table = {name: values.tolist() for name, values in ngspice.read_columns(path, names, scale=SCALE).items()}
    if len(table[SCALE]) != len(scale):
        raise SegoraError(f"{folder}: {path.name}: {len(table[SCALE])} sweep points, expected {len(scale)}")
    for found, wanted in zip(table[SCALE], scale):
        if not math.isclose(found, wanted, abs_tol=1e-6):
            raise SegoraError(f"{folder}: {path.name}: sweep point {found:g} V where {wanted:g} V was expected")
    return table


def read_run(folder, vcms):
    folder = Path(folder)
    check_log(folder)
    return {sweep: read_table(folder / f"{sweep}.dat", column_names(), vcms) for sweep in SWEEPS}


# judgement

@dataclass(frozen=True)
class PairPoint:
    current: float
    gm: float
    vds: float
    device: str
    passes: bool
    share: float

    @property
    def carries(self):
        return self.share >= SHARE_MIN


@dataclass(frozen=True)
class Point:
    vcm: float
    gain: float
    summed_gm: float
    pairs: dict


@dataclass
class Coverage:
    condition: str
    points: list
    reference: Point
    failures: list

    def floor(self, point):
        return DELIVERY_MIN * self.reference.gain * point.summed_gm / self.reference.summed_gm

    def least_vds(self):
        """Least VDS of a pair where it carries the signal: value, pair, device and common mode."""
        found = None
        for point in self.points:
            for name, pair in point.pairs.items():
                if pair.carries and (found is None or pair.vds < found[0]):
                    found = (pair.vds, name, pair.device, point.vcm)
        return found

    def least_gain_margin(self):
        """Point where the gain is lowest against its floor, as the ratio and the point."""
        if self.reference.gain <= 0 or self.reference.summed_gm <= 0:
            return None
        found = None
        for point in self.points:
            ratio = point.gain / self.floor(point)
            if found is None or ratio < found[0]:
                found = (ratio, point)
        return found

    def ranges(self, name):
        return self.spans(lambda point: point.pairs[name].carries)

    def spans(self, holds):
        spans, start, last = [], None, None
        for point in self.points:
            if holds(point):
                start = point.vcm if start is None else start
                last = point.vcm
            elif start is not None:
                spans.append((start, last))
                start = None
        if start is not None:
            spans.append((start, last))
        return spans

    def point(self, vcm):
        for point in self.points:
            if math.isclose(point.vcm, vcm, abs_tol=1e-6):
                return point
        raise SegoraError(f"{self.condition}: no sweep point at {vcm:g} V")


def judge(condition, sweeps, reference_vcm):
    plus, minus = sweeps["plus"], sweeps["minus"]
    points = []
    for index, vcm in enumerate(plus[SCALE]):
        def both(column):
            return plus[column][index], minus[column][index]

        measured = {}
        for pair in PAIRS:
            vds, device = min((value, name) for name in pair.devices for value in both(f"vds_{name.lower()}"))
            gm = sum(sum(both(f"gm_{name.lower()}")) for name in pair.devices) / 4
            current = sum(abs(value) for name in pair.devices for value in both(f"id_{name.lower()}")) / 4
            passes = all(vds_cascode >= vdsat for name in pair.cascodes
                         for vds_cascode, vdsat in zip(both(f"vds_{name.lower()}"), both(f"vdsat_{name.lower()}")))
            measured[pair.name] = (current, gm, vds, device, passes)

        counted = sum(gm for _, gm, _, _, passes in measured.values() if passes)
        pairs = {}
        for name, (current, gm, vds, device, passes) in measured.items():
            share = gm / counted if passes and counted > 0 else 0.0
            pairs[name] = PairPoint(current, gm, vds, device, passes, share)
        differential = [sweep["z2"][index] - sweep["z1"][index] for sweep in (plus, minus)]
        gain = (differential[0] - differential[1]) / (4 * HALF_DIFFERENTIAL_V)
        summed = sum(gm for _, gm, _, _, _ in measured.values())
        points.append(Point(vcm, gain, summed, pairs))

    reference = next((point for point in points if math.isclose(point.vcm, reference_vcm, abs_tol=1e-6)), None)
    if reference is None:
        raise SegoraError(f"{condition}: the sweep has no point at the reference common mode {reference_vcm:g} V")
    coverage = Coverage(condition, points, reference, [])
    if reference.gain <= 0 or reference.summed_gm <= 0:
        coverage.failures.append(f"{condition}: no differential gain to {LOADS[0]}/{LOADS[1]} at the reference "
                                 f"common mode {reference_vcm:g} V (gain {reference.gain:.3g})")
        return coverage

    for pair in PAIRS:
        short = [(point.pairs[pair.name].vds, point) for point in points
                 if point.pairs[pair.name].carries and point.pairs[pair.name].vds < VDS_MIN_V]
        if short:
            vds, point = min(short, key=lambda item: item[0])
            coverage.failures.append(
                f"{condition}: the {pair.name} pair carries the signal with VDS below {VDS_MIN_V:g} V at "
                f"{len(short)} point(s) between {short[0][1].vcm:.2f} and {short[-1][1].vcm:.2f} V, least "
                f"{vds:.3f} V on {point.pairs[pair.name].device} at {point.vcm:.2f} V")

    low = [point for point in points if point.gain < coverage.floor(point)]
    if low:
        ratio, point = coverage.least_gain_margin()
        coverage.failures.append(
            f"{condition}: gain to {LOADS[1]}-{LOADS[0]} below its floor at {len(low)} point(s) between "
            f"{low[0].vcm:.2f} and {low[-1].vcm:.2f} V, least {point.gain:.3f} against a floor of "
            f"{coverage.floor(point):.3f} at {point.vcm:.2f} V")
    return coverage


# native cascode check at the top of the common-mode range

CASE_VARIANTS = {"cascoded": True, "bare": False}


def case_deck(circuit, spec, condition, vcm):
    lines = [
        f"* {circuit.block} with and without the native cascodes at {condition.name}, vcm {vcm:g} V",
        f".lib {models_path(spec)} {condition.process}",
        f".temp {condition.temp:g}",
        f"vsup vdd 0 {condition.vdd:g}",
        f"vcm cm 0 {vcm:g}",
        f"vhalf half 0 {HALF_DIFFERENTIAL_V:g}",
        "ep inp cm half 0 1",
        "en inn cm half 0 -1",
        f"vstep tinp 0 pwl(0 {vcm - OVERDRIVE_V:g} 20n {vcm - OVERDRIVE_V:g} 20.01n {vcm + OVERDRIVE_V:g} "
        f"60n {vcm + OVERDRIVE_V:g} 60.01n {vcm - OVERDRIVE_V:g})",
        f"vref tinn 0 {vcm:g}",
    ]
    for name in CASE_VARIANTS:
        lines += [f".include {circuit.block}_{name}.spice", f".include {circuit.block}_{name}_static.spice"]
        static = dict(PORT_NETS, IBIAS=f"ibias_{name}_static", OUT=f"out_{name}_static")
        lines += [f"ib{name}s vdd {static['IBIAS']} {spec.bias.nominal_ua:g}u",
                  instance(circuit, f"x{name}_static", f"{circuit.block}_{name}_static", static)]
        timed = dict(PORT_NETS, INP="tinp", INN="tinn", IBIAS=f"ibias_{name}", OUT=f"out_{name}")
        lines += [f"ib{name} vdd ibias_{name} {spec.bias.nominal_ua:g}u",
                  instance(circuit, f"x{name}", f"{circuit.block}_{name}", timed),
                  f"c{name} out_{name} 0 {spec.load.capacitance_ff:g}f"]
    names = []
    lines += ["", ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", "option numdgt=9",
              f"dc vhalf {-HALF_DIFFERENTIAL_V:g} {HALF_DIFFERENTIAL_V:g} {2 * HALF_DIFFERENTIAL_V:g}"]
    for name in CASE_VARIANTS:
        lines.append(f"let dz_{name} = v(x{name}_static.{LOADS[1].lower()}) - v(x{name}_static.{LOADS[0].lower()})")
        names.append(f"dz_{name}")
    lines.append("wrdata case.dat " + " ".join(names))
    lines.append("tran 20p 100n")
    lines.append("wrdata case_tran.dat v(tinp) " + " ".join(f"v(out_{name})" for name in CASE_VARIANTS))
    lines += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class CaseTwo:
    condition: str
    vcm: float
    gains: dict
    delays: dict

    @property
    def ratio(self):
        return self.gains["cascoded"] / self.gains["bare"] if self.gains["bare"] > 0 else math.inf


def read_case(folder, vcm, vdd):
    """Gains of both copies, and their delays; a copy that never switches has a delay of None."""
    folder = Path(folder)
    check_log(folder)
    names = [f"dz_{name}" for name in CASE_VARIANTS]
    table = read_table(folder / "case.dat", names, [-HALF_DIFFERENTIAL_V, HALF_DIFFERENTIAL_V])
    gains = {name: (table[f"dz_{name}"][1] - table[f"dz_{name}"][0]) / (4 * HALF_DIFFERENTIAL_V)
             for name in CASE_VARIANTS}
    waves = read_waves(folder / "case_tran.dat", ["v(tinp)", *(f"v(out_{name})" for name in CASE_VARIANTS)])
    delays = {}
    for name in CASE_VARIANTS:
        for edge, sign in (("rise", 1), ("fall", -1)):
            start = crossing(waves["time"], waves["v(tinp)"], vcm, sign)
            if start is None:
                raise SegoraError(f"{folder}: case_tran.dat: the input step has no {edge} edge")
            end = crossing(waves["time"], waves[f"v(out_{name})"], vdd / 2, sign, after=start)
            delays[f"{edge}_{name}"] = None if end is None else end - start
    if None in (delays["rise_cascoded"], delays["fall_cascoded"]):
        raise SegoraError(f"{folder}: case_tran.dat: the comparator with its native cascodes does not switch")
    return gains, delays


def read_waves(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames: time first, then names."""
    table = ngspice.read_columns(path, names, scale="time")
    if len(table["time"]) < 2:
        raise SegoraError(f"{path.parent}: {path.name}: no waveform")
    return {name: values.tolist() for name, values in table.items()}


def crossing(times, values, level, sign, after=0.0):
    """Time of the first crossing of level in the direction of sign after a time, interpolated, or None."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        below, above = sign * (values[index - 1] - level), sign * (values[index] - level)
        if below < 0 <= above:
            fraction = -below / (above - below)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    return None


def judge_case(condition, vcm, gains, delays):
    case = CaseTwo(condition, vcm, gains, delays)
    failures = []
    if case.gains["cascoded"] < CASCODE_GAIN_MIN * case.gains["bare"] or case.gains["cascoded"] <= 0:
        failures.append(f"{condition}: at vcm {vcm:g} V the native cascodes give a gain of "
                        f"{case.gains['cascoded']:.3f} against {case.gains['bare']:.3f} without them, "
                        f"less than {CASCODE_GAIN_MIN:g} times")
    return case, failures


# whole run

@dataclass
class Report:
    block: str
    coverages: list
    case: CaseTwo
    case_floor: float
    failures: list


def measure(block, netlist, runs, jobs=JOBS):
    spec = specification.read(block)
    circuit = read_circuit(netlist, block)
    found = conditions(spec)
    vcms = grid(*spec.stimulus.common_mode_range_v)
    reference = spec.stimulus.common_mode_v
    static = variant(circuit, hysteresis=False, cascodes=True, name=f"{block}_static")
    case_condition = next(condition for condition in found
                          if condition.corner == "ff_hot" and condition.vdd == spec.supply.nominal_v)
    case_vcm = vcms[-1]
    case_files = {}
    for name, cascodes in CASE_VARIANTS.items():
        case_files[f"{block}_{name}.spice"] = variant(circuit, True, cascodes, f"{block}_{name}")
        case_files[f"{block}_{name}_static.spice"] = variant(circuit, False, cascodes, f"{block}_{name}_static")

    def sweep(condition):
        folder = Path(runs) / condition.name
        ngspice.run(Run(condition.name, sweep_deck(circuit, spec, condition, vcms), {f"{block}_static.spice": static},
                        tuple(f"{sweep}.dat" for sweep in SWEEPS)), runs)
        return judge(condition.label, read_run(folder, vcms), reference)

    def case():
        folder = Path(runs) / "native_cascodes"
        ngspice.run(Run(folder.name, case_deck(circuit, spec, case_condition, case_vcm), case_files,
                        ("case.dat", "case_tran.dat")), runs)
        return judge_case(case_condition.label, case_vcm, *read_case(folder, case_vcm, case_condition.vdd))

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, JOBS))) as pool:
        sweeps = [pool.submit(sweep, condition) for condition in found]
        pending_case = pool.submit(case)
        coverages = [job.result() for job in sweeps]
        case_two, case_failures = pending_case.result()

    # floor that the sweep applies where the copy without cascodes was measured
    matching = coverages[found.index(case_condition)]
    case_floor = matching.floor(matching.point(case_vcm)) if matching.least_gain_margin() else None
    failures = [failure for coverage in coverages for failure in coverage.failures] + case_failures
    return Report(block, coverages, case_two, case_floor, failures)


# reference page

def summary(report):
    lines = []
    for coverage in report.coverages:
        least = coverage.least_vds()
        margin = coverage.least_gain_margin()
        vds = f"least VDS {least[0]:.3f} V on {least[2]} at vcm {least[3]:.2f} V" if least else "no pair carries"
        gain = (f"least gain {margin[1].gain:.2f} at vcm {margin[1].vcm:.2f} V ({margin[0]:.2f} times its floor)"
                if margin else "no gain at the reference common mode")
        lines.append(f"{coverage.condition}: {vds}, {gain}")
    case = report.case
    lines.append(f"{case.condition}, vcm {case.vcm:g} V: gain {case.gains['cascoded']:.2f} with the native "
                 f"cascodes, {case.gains['bare']:.2f} without")
    return "\n".join(lines)


def _spans(spans):
    if not spans:
        return "nowhere"
    return ", ".join(f"{low:.2f} to {high:.2f}" for low, high in spans)


def _nanoseconds(seconds):
    return "no switching in 100 ns" if seconds is None else f"{seconds * 1e9:.2f}"


def page(report, netlist):
    first, second = LOADS
    coverages = report.coverages
    reference = coverages[0].reference.vcm
    lines = [
        f"# Input common-mode coverage of the {report.block}",
        "",
        f"The input stage of the {report.block} contains three differential pairs, each with its own tail: an "
        "lvt PMOS pair (XP1/XP2) for the bottom of the common-mode range, a native pair (XA1/XA2) for mid-rail "
        "and an lvt NMOS pair (XN1/XN2) for the top. The native pair reaches the top folding nodes through the "
        "native cascodes XAC1/XAC2. The folded cascode sums the pair currents into the load nodes "
        f"{first} and {second}. Two lvt pairs alone leave a gap at mid-rail at ss and -40 C, which the native "
        "pair fills.",
        "",
        "## Checks",
        "",
        f"The input common mode is swept from {coverages[0].points[0].vcm:.2f} to "
        f"{coverages[0].points[-1].vcm:.2f} V in {STEP_V * 1000:g} mV steps at ss_cold and ff_hot, each at the "
        f"low and the nominal supply. Every sweep is run twice, with INP {2 * HALF_DIFFERENTIAL_V * 1000:g} mV "
        "above INN and then the same amount below it, on a copy of the netlist with the hysteresis current "
        "switched off (gates of XH1 and XH2 at VDD). The figures are taken from the operating points of these "
        "sweeps.",
        "",
        "| figure | definition |",
        "| --- | --- |",
        "| pair gm | mean gm of the two devices of the pair in both sweeps |",
        "| pair VDS | least VDS of the two devices in both sweeps (VSD for the PMOS pair) |",
        "| counted gm | pair gm, or zero for the native pair unless both native cascodes have a VDS of at least "
        "their VDSAT in both sweeps |",
        "| share | counted gm of the pair divided by the sum of the counted gm of the three pairs |",
        "| summed gm | sum of the pair gm of the three pairs, whatever the state of the cascodes |",
        f"| gain | change of V({second})-V({first}) divided by the change of V(INP)-V(INN) between the two "
        "sweeps |",
        "",
        f"A pair carries the signal where its share is at least {SHARE_MIN:.0%}. Wherever a pair carries the "
        f"signal, its VDS must be at least {VDS_MIN_V:g} V.",
        "",
        "The load currents are held constant, so the gain follows the summed gm and drops wherever fewer "
        "pairs conduct. A signal that the pairs produce but that does not reach the loads shows instead as a "
        "drop of the gain per unit of summed gm. The gain must therefore be at least "
        f"{DELIVERY_MIN:g} times the summed gm at the same point multiplied by the gain per unit of summed gm "
        f"at vcm {reference:g} V of the same condition.",
        "",
        "## Pairs that carry the signal",
        "",
        "Common-mode ranges in volts. The last column gives the range where the native cascodes are "
        "saturated, outside which the native pair is not counted.",
        "",
        "| condition | " + " | ".join(pair.name for pair in PAIRS) + " | native cascodes saturated |",
        "| --- |" + " --- |" * (len(PAIRS) + 1),
    ]
    cascoded = [pair.name for pair in PAIRS if pair.cascodes]
    for coverage in coverages:
        saturated = coverage.spans(lambda point: all(point.pairs[name].passes for name in cascoded))
        lines.append(f"| {coverage.condition} | "
                     + " | ".join(_spans(coverage.ranges(pair.name)) for pair in PAIRS)
                     + f" | {_spans(saturated)} |")

    lines += [
        "",
        "## Least VDS",
        "",
        "Least VDS of any pair over the points where that pair carries the signal.",
        "",
        "| condition | VDS (V) | device | vcm (V) | share | drain current (uA) |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for coverage in coverages:
        least = coverage.least_vds()
        if least is None:
            lines.append(f"| {coverage.condition} | none | | | | |")
            continue
        vds, name, device, vcm = least
        pair = coverage.point(vcm).pairs[name]
        lines.append(f"| {coverage.condition} | {vds:.3f} | {device} ({name}) | {vcm:.2f} | {pair.share:.0%} | "
                     f"{pair.current * 1e6:.2f} |")

    lines += [
        "",
        f"## Gain to {first} and {second}",
        "",
        "| condition | " + " | ".join(f"{vcm:g} V" for vcm in TABLE_VCM) + " | least against its floor |",
        "| --- |" + " --- |" * (len(TABLE_VCM) + 1),
    ]
    for coverage in coverages:
        margin = coverage.least_gain_margin()
        lines.append(f"| {coverage.condition} | "
                     + " | ".join(f"{coverage.point(vcm).gain:.2f}" for vcm in TABLE_VCM)
                     + (f" | {margin[0]:.2f} times, at {margin[1].vcm:.2f} V |" if margin else " | no floor |"))

    case = report.case
    lines += [
        "",
        "## Native cascodes",
        "",
        "At high common mode the native pair is in deep triode. Without the cascodes its two devices would join "
        "the top folding nodes through their common source and shunt most of the signal of the lvt NMOS pair "
        "before it reaches the loads. The comparator is compared with a copy that has the native drains "
        f"straight on the folding nodes, at {case.condition} and vcm {case.vcm:g} V. The gain is measured as "
        "above. The delay is measured with the hysteresis on, from a step of INP between "
        f"{OVERDRIVE_V * 1000:g} mV below and {OVERDRIVE_V * 1000:g} mV above INN to the output crossing half "
        "the supply, into the load of the delay bench.",
        "",
        "| netlist | gain | rising delay (ns) | falling delay (ns) |",
        "| --- | --- | --- | --- |",
    ]
    for name, title in (("cascoded", "with native cascodes"), ("bare", "without native cascodes")):
        lines.append(f"| {title} | {case.gains[name]:.2f} | {_nanoseconds(case.delays[f'rise_{name}'])} | "
                     f"{_nanoseconds(case.delays[f'fall_{name}'])} |")
    lines += [
        "",
        f"The cascodes must keep at least {CASCODE_GAIN_MIN:g} times the gain of the copy without them, "
        f"and keep {case.ratio:.2f} times."
        + (f" The gain floor of the sweep at this point is {report.case_floor:.2f}."
           if report.case_floor is not None else ""),
        "",
    ]

    if report.failures:
        lines += ["## Failing checks", ""] + [f"- {failure}" for failure in report.failures] + [""]
    else:
        lines += ["Every check holds.", ""]

    lines += [
        "## Generation",
        "",
        f"This page is generated by `segora coverage {report.block}` from {netlist}, which "
        f"`segora render {report.block}` writes. The ngspice runs are kept in build/run/coverage/, one folder "
        "for each condition and native_cascodes for the comparison of the cascodes.",
        "",
    ]
    return "\n".join(lines)
