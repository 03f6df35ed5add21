import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import gmid, ngspice
from .errors import SegoraError
from .render import instance_size

TABLE = "junctions.json"
FOLDER = Path("build") / "gmid"
REVERSE_V = gmid.grid(0.0, 1.8, 0.1)
PARTS = ("area", "perimeter", "gate_edge")
UNITS = {"reverse_v": "V", "area": "fF/um^2", "perimeter": "fF/um", "gate_edge": "fF/um", "trim": "um"}
FEMTO = 1e-15

# probe instances as (w um, nf, ad um^2, pd um); each differs from the base in one thing only, and the width probe
# adds its extra width to pd as well, so that only the gate edge grows
PROBES = {
    "base": (8, 1, 20, 20),
    "area": (8, 1, 120, 20),
    "perimeter": (8, 1, 20, 120),
    "width": (16, 1, 20, 28),
    "fingers": (8, 4, 20, 20),
}

# the native device is modelled only from 0.5 to 0.9 um in length
LENGTH_UM = 0.7

# the native device still conducts microamperes at VGS = 0, so its gate is held this far below the source
OFF_GATE_V = {"sky130_fd_pr__nfet_01v8_lvt": 0.0, "sky130_fd_pr__pfet_01v8_lvt": 0.0,
              "sky130_fd_pr__nfet_03v3_nvt": 0.8}

# the separation must rebuild the base probe from its parts to this fraction
REBUILD_LIMIT = 1e-4

CHECK_CORNER = "tt"
CHECK_TEMPERATURE = 27
CHECK_REVERSE_V = 0.6
CHECK_STEP_V = 0.01
# the drain of XN1 in the comparator, with the diffusion that render gives it
EXAMPLE = {"w": 17.4, "l": 0.7, "nf": 6}
# the charging drain is mostly bottom area, so the overlap capacitance it also sees stays under 0.3 % of it
CHARGING = {"w": 1.0, "nf": 1, "ad": 200.0, "pd": 60.0}
CHARGING_A = 1e-6
CHARGING_NS = 400
CHARGING_STEP_NS = 0.1
CHARGING_LIMIT = 0.02
DIRECT_LIMIT = 1e-3


def add_arguments(parser):
    parser.description = ("Sweep the drain junction of every device, corner and temperature of the gm/ID tables "
                           "with ngspice, write its capacitance per area, perimeter and gate edge to "
                           f"BUILD/gmid/{TABLE} and check it with a charging run and a multi-finger drain.")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder (default build)")
    ngspice.add_jobs(parser)
    parser.set_defaults(run=run)


def run(args):
    path, checks = build(args.build / "gmid", args.build / "run" / "junction", args.jobs)
    print(f"wrote {path}")
    table = load(path)

    print(f"\nat {CHECK_CORNER}, {CHECK_TEMPERATURE} C, {CHECK_REVERSE_V:g} V reverse")
    print(f"{'device':30} {'area fF/um^2':>13} {'perimeter fF/um':>16} {'gate edge fF/um':>16} {'trim um':>8}")
    for device in gmid.DEVICES:
        parts = table.parts(device, CHECK_CORNER, CHECK_TEMPERATURE, CHECK_REVERSE_V)
        print(f"{device:30} {parts['area']:13.4f} {parts['perimeter']:16.4f} {parts['gate_edge']:16.4f} "
              f"{parts['trim']:8.4f}")
    print()
    failures = []
    for result in checks:
        print(result.summary())
        failures += result.failures()
    if failures:
        raise SegoraError(f"{path}: {len(failures)} check(s) failed:\n  " + "\n  ".join(failures))


# decks

def probe_size(width, fingers, area, perimeter, length):
    return f"w={width:g} l={length:g} nf={fingers} ad={area:g} as=0 pd={perimeter:g} ps=0"


def capacitance(instance, device):
    return f"@m.{instance}.m{device}[capbd]"


def sign(device):
    return 1 if gmid.DEVICES[device].polarity == "n" else -1


def drain_source(device, value):
    # a PMOS drain is taken below its grounded body, so the source is turned round and sweeps the reverse bias
    return f"vd d 0 {value:g}" if sign(device) > 0 else f"vd 0 d {value:g}"


def gate_source(device):
    return f"vg g 0 {-sign(device) * OFF_GATE_V[device] + 0:g}"


def sweep_file(index):
    return f"junction_{index}.dat"


def sweep_deck(device, corner, temperatures, models):
    lines = [f"* drain junction of {device} at {corner}", f'.lib "{models}" {corner}', drain_source(device, 0),
             gate_source(device)]
    for name, probe in PROBES.items():
        lines.append(f"x{name} d g 0 0 {device} {probe_size(*probe, LENGTH_UM)}")
    vectors = " ".join(["v(d)", *(capacitance(f"x{name}", device) for name in PROBES)])
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"save {vectors}"]
    for index, temperature in enumerate(temperatures):
        control += [f"option temp={temperature}", f"dc vd {REVERSE_V[0]:g} {REVERSE_V[-1]:g} {REVERSE_V[1]:g}",
                    f"wrdata {sweep_file(index)} {vectors}"]
    return "\n".join(lines + ngspice.control(control)) + "\n"


def check_deck(device, models):
    """The XN1 drain held at the check bias for an operating point, and a drain of large area charged by a
    constant current."""
    polarity = sign(device)
    charging = probe_size(CHARGING["w"], CHARGING["nf"], CHARGING["ad"], CHARGING["pd"], LENGTH_UM)
    early, late = (polarity * (CHECK_REVERSE_V + step * CHECK_STEP_V) for step in (-1, 1))
    # the pulse keeps the charging current off in the initial operating point, where it would find no DC path
    current = f"pulse(0 {CHARGING_A:g} 1n 1n)"
    lines = [f"* drain junction checks of {device} at {CHECK_CORNER}, {CHECK_TEMPERATURE} C",
             f'.lib "{models}" {CHECK_CORNER}', f".temp {CHECK_TEMPERATURE}",
             drain_source(device, CHECK_REVERSE_V), gate_source(device),
             f"xexample d g 0 0 {device} {instance_size(EXAMPLE)}",
             f"icharge 0 c {current}" if polarity > 0 else f"icharge c 0 {current}",
             f"xcharge c g 0 0 {device} {charging}"]
    control = ["option numdgt=7", "op", f"let direct = {capacitance('xexample', device)}", "print direct",
               f"tran {CHARGING_STEP_NS:g}n {CHARGING_NS:g}n",
               f"meas tran early when v(c)={early:g}", f"meas tran late when v(c)={late:g}",
               f"let charging = {CHARGING_A:g} * (late - early) / {2 * CHECK_STEP_V:g}", "print charging"]
    return "\n".join(lines + ngspice.control(control)) + "\n"


# table

def separate(probes):
    """Parts per unit in fF from the capbd of each probe over reverse bias, with the gate-edge trim per finger."""
    base_width, _, base_area, base_perimeter = PROBES["base"]
    area = (probes["area"] - probes["base"]) / (PROBES["area"][2] - base_area) / FEMTO
    perimeter = (probes["perimeter"] - probes["base"]) / (PROBES["perimeter"][3] - base_perimeter) / FEMTO
    gate_edge = (probes["width"] - probes["base"]) / (PROBES["width"][0] - base_width) / FEMTO

    # more fingers shorten the junction along the gate by the trim at each finger and hand that length to the
    # field sidewall, so the trim is fitted over every bias and not divided out at one
    shift = (PROBES["fingers"][1] - 1) * (gate_edge - perimeter) * FEMTO
    loss = probes["base"] - probes["fingers"]
    if not np.dot(shift, shift) > 0:
        raise SegoraError("the gate-edge and field sidewalls are equal, so the trim cannot be told from the probes")
    trim = float(np.dot(loss, shift) / np.dot(shift, shift))
    return {"area": area, "perimeter": perimeter, "gate_edge": gate_edge}, trim


def read_sweep(folder, device, temperatures):
    if gmid.analysis_temperatures(folder) != [float(temperature) for temperature in temperatures]:
        raise SegoraError(f"{folder}: the sweeps did not run at {', '.join(map(str, temperatures))} C in turn, "
                          "see its log")
    names = ["v(d)", *(capacitance(f"x{name}", device) for name in PROBES)]
    entries = {}
    for index, temperature in enumerate(temperatures):
        columns = ngspice.read_columns(Path(folder) / sweep_file(index), names, len(REVERSE_V))
        if np.abs(sign(device) * columns["v(d)"] - REVERSE_V).max() > 1e-6:
            raise SegoraError(f"{folder}: {sweep_file(index)}: the drain voltage is not the expected sweep")
        probes = {name: columns[capacitance(f"x{name}", device)] for name in PROBES}
        parts, trim = separate(probes)
        check_parts(f"{folder} at {temperature} C", probes, parts, trim)
        # the fit scatters by up to 3e-5 um, so the trim keeps four decimals
        entries[str(temperature)] = {**{name: [float(f"{value:.7g}") for value in values]
                                        for name, values in parts.items()}, "trim": round(trim, 4) + 0.0}
    return entries


def check_parts(where, probes, parts, trim):
    for name, values in parts.items():
        if not np.all(values > 0):
            raise SegoraError(f"{where}: the {name} part is not positive at every bias, capbd is not the junction")
        if np.any(np.diff(values) > 1e-4 * values[0]):
            raise SegoraError(f"{where}: the {name} part rises with reverse bias")
    width, fingers, area, perimeter = PROBES["base"]
    edge = width - fingers * trim
    rebuilt = (parts["area"] * area + parts["perimeter"] * (perimeter - edge) + parts["gate_edge"] * edge) * FEMTO
    error = np.abs(rebuilt / probes["base"] - 1).max()
    if error > REBUILD_LIMIT:
        raise SegoraError(f"{where}: the parts rebuild the base probe only to {error:.2e}, so capbd is not linear "
                          "in area, perimeter and gate edge as separated")


def build(folder, runs, jobs=None):
    """Sweep, separate and write the table of every device, corner and temperature, then read the checks of each
    device against it."""
    models = ngspice.models_path()
    sweeps = [(device, corner) for device in gmid.DEVICES for corner in gmid.CORNERS]
    outputs = tuple(sweep_file(index) for index in range(len(gmid.TEMPERATURES)))
    jobs_to_do = [ngspice.Run(f"{gmid.short(device)}_{corner}",
                              sweep_deck(device, corner, gmid.TEMPERATURES, models), outputs=outputs)
                  for device, corner in sweeps]
    jobs_to_do += [check_run(device, models) for device in gmid.DEVICES]
    folders = ngspice.run_all(jobs_to_do, runs, jobs)

    devices = {device: {} for device in gmid.DEVICES}
    for (device, corner), run_folder in zip(sweeps, folders):
        devices[device][corner] = read_sweep(run_folder, device, gmid.TEMPERATURES)
    data = {"models": str(models), "units": UNITS, "reverse_v": [float(value) for value in REVERSE_V],
            "devices": devices}
    path = Path(folder) / TABLE
    path.parent.mkdir(parents=True, exist_ok=True)
    # one line a list of numbers
    text = re.sub(r"\[\s+([^][{}]*?)\s+\]", lambda match: "[" + re.sub(r",\s+", ", ", match.group(1)) + "]",
                  json.dumps(data, indent=1))
    path.write_text(text + "\n")
    checks = [read_check(run_folder, device, folder)
              for device, run_folder in zip(gmid.DEVICES, folders[len(sweeps):])]
    return path, checks


# lookup

@dataclass
class Table:
    path: Path
    models: str
    reverse_v: np.ndarray
    devices: dict

    def entry(self, device, corner, temperature):
        if device not in self.devices:
            raise SegoraError(f"{self.path}: no device {device}, the table holds {', '.join(self.devices)}")
        corners = self.devices[device]
        if corner not in corners:
            raise SegoraError(f"{self.path}: {device} has no corner {corner}, the table holds {', '.join(corners)}")
        temperatures = corners[corner]
        found = [key for key in temperatures if isinstance(temperature, (int, float))
                 and abs(key - temperature) <= 1e-9]
        if not found:
            listed = ", ".join(f"{key:g}" for key in temperatures)
            raise SegoraError(f"{self.path}: {device} at {corner} has no table at {temperature} C, only at "
                              f"{listed} C")
        return temperatures[found[0]]

    def parts(self, device, corner, temperature, reverse_v):
        """Parts per unit in fF at one reverse bias, linear between the table biases, and the trim in um."""
        entry = self.entry(device, corner, temperature)
        low, high = self.reverse_v[0], self.reverse_v[-1]
        if not (isinstance(reverse_v, (int, float)) and low - 1e-9 <= reverse_v <= high + 1e-9):
            raise SegoraError(f"{self.path}: a reverse bias of {reverse_v} V is outside the table, {low:g} to "
                              f"{high:g} V")
        found = {name: float(np.interp(reverse_v, self.reverse_v, entry[name])) for name in PARTS}
        found["trim"] = entry["trim"]
        return found


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SegoraError(f"{path}: no junction table, segora junctions writes it")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SegoraError(f"{path}: not a readable JSON file ({error})") from None
    if not isinstance(data, dict) or set(data) != {"models", "units", "reverse_v", "devices"}:
        raise SegoraError(f"{path}: not a junction table, it needs exactly models, units, reverse_v and devices")
    if data["units"] != UNITS:
        raise SegoraError(f"{path}: units {data['units']} differ from {UNITS}")
    reverse_v = numbers(path, "reverse_v", data["reverse_v"])
    if len(reverse_v) < 2 or np.any(np.diff(reverse_v) <= 0):
        raise SegoraError(f"{path}: reverse_v must rise through at least two biases")
    if not isinstance(data["devices"], dict) or not data["devices"]:
        raise SegoraError(f"{path}: devices must map device names to corners")
    devices = {}
    for device, corners in data["devices"].items():
        if not isinstance(corners, dict) or not corners:
            raise SegoraError(f"{path}: {device} must map corners to temperatures")
        devices[device] = {}
        for corner, temperatures in corners.items():
            if not isinstance(temperatures, dict) or not temperatures:
                raise SegoraError(f"{path}: {device}/{corner} must map temperatures to tables")
            devices[device][corner] = {}
            for temperature, entry in temperatures.items():
                where = f"{device}/{corner}/{temperature}"
                try:
                    key = float(temperature)
                except ValueError:
                    raise SegoraError(f"{path}: {where}: the temperature is not a number") from None
                if not isinstance(entry, dict) or set(entry) != {*PARTS, "trim"}:
                    raise SegoraError(f"{path}: {where} needs exactly {', '.join(PARTS)} and trim")
                parts = {}
                for name in PARTS:
                    values = numbers(path, f"{where}/{name}", entry[name])
                    if len(values) != len(reverse_v) or np.any(values < 0):
                        raise SegoraError(f"{path}: {where}/{name} needs {len(reverse_v)} values of zero or more, "
                                          "one a bias")
                    parts[name] = values
                trim = entry["trim"]
                if isinstance(trim, bool) or not isinstance(trim, (int, float)) or not math.isfinite(trim):
                    raise SegoraError(f"{path}: {where}/trim is not a number")
                devices[device][corner][key] = {**parts, "trim": float(trim)}
    return Table(path, str(data["models"]), reverse_v, devices)


def numbers(path, where, values):
    if (not isinstance(values, list) or not values
            or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values)):
        raise SegoraError(f"{path}: {where} is not a list of numbers")
    array = np.array(values, float)
    if not np.all(np.isfinite(array)):
        raise SegoraError(f"{path}: {where} holds values that are not finite")
    return array


def junction(device, corner, temperature, area_um2, perimeter_um, reverse_v, folder=FOLDER, *, width_um, fingers):
    """Junction capacitance in F of a drain or source, as BSIM4 takes it from ad, pd, w and nf of the instance.

    The kit's models set permod = 1, so pd includes the gate edge. BSIM4 takes the gate edge (each finger's width,
    shortened by the trim) out of pd at the gate-edge sidewall capacitance and the rest of pd at the field
    sidewall capacitance, which it sets to zero where pd is the shorter.
    """
    for name, value in (("area", area_um2), ("perimeter", perimeter_um), ("width", width_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SegoraError(f"a junction {name} of {value!r} is not a number of zero or more")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SegoraError(f"a device of {fingers!r} fingers: nf must be a whole number of one or more")
    table = load(Path(folder) / TABLE)
    parts = table.parts(device, corner, temperature, reverse_v)
    edge = width_um - fingers * parts["trim"]
    if edge <= 0:
        raise SegoraError(f"{table.path}: W = {width_um:g} um in {fingers} fingers leaves no junction along the gate")
    field = max(perimeter_um - edge, 0.0)
    return (parts["area"] * area_um2 + parts["perimeter"] * field + parts["gate_edge"] * edge) * FEMTO


# checks

@dataclass
class Check:
    device: str
    folder: Path
    direct: float
    direct_table: float
    charging: float
    charging_table: float

    def differences(self):
        return self.direct / self.direct_table - 1, self.charging / self.charging_table - 1

    def summary(self):
        direct, charging = self.differences()
        size = ", ".join(f"{key} {value:g}" for key, value in EXAMPLE.items())
        return (f"{gmid.short(self.device)}: drain of {size} takes {self.direct_table / FEMTO:.3f} fF from the "
                f"table and {self.direct / FEMTO:.3f} fF from its operating point ({direct:+.3%}); the charging run "
                f"finds {self.charging / FEMTO:.2f} fF against {self.charging_table / FEMTO:.2f} fF ({charging:+.2%})")

    def failures(self):
        direct, charging = self.differences()
        found = []
        if abs(direct) > DIRECT_LIMIT:
            found.append(f"{gmid.short(self.device)}: the XN1 drain differs from its operating point by "
                         f"{direct:+.3%}, more than {DIRECT_LIMIT:.1%}, see {self.folder}")
        if abs(charging) > CHARGING_LIMIT:
            found.append(f"{gmid.short(self.device)}: the charging run differs from the table by {charging:+.2%}, "
                         f"more than {CHARGING_LIMIT:.0%}, see {self.folder}")
        return found


def check_run(device, models):
    return ngspice.Run(f"check_{gmid.short(device)}", check_deck(device, models))


def read_check(run_folder, device, folder=FOLDER):
    if gmid.analysis_temperatures(run_folder) != [float(CHECK_TEMPERATURE)] * 2:
        raise SegoraError(f"{run_folder}: the checks did not run at {CHECK_TEMPERATURE} C, see its log")
    figures = ngspice.read_figures(run_folder, ["direct", "charging"])
    sizes = dict(word.split("=") for word in instance_size(EXAMPLE).split())
    lookup = {"device": device, "corner": CHECK_CORNER, "temperature": CHECK_TEMPERATURE,
              "reverse_v": CHECK_REVERSE_V, "folder": folder}
    direct_table = junction(**lookup, area_um2=float(sizes["ad"]), perimeter_um=float(sizes["pd"]),
                            width_um=EXAMPLE["w"], fingers=EXAMPLE["nf"])
    charging_table = junction(**lookup, area_um2=CHARGING["ad"], perimeter_um=CHARGING["pd"],
                              width_um=CHARGING["w"], fingers=CHARGING["nf"])
    return Check(device, Path(run_folder), figures["direct"], direct_table, figures["charging"], charging_table)


def check(device, folder=FOLDER, runs=Path("build") / "run" / "junction"):
    """The checks of one device against the table in folder, in one ngspice run."""
    load(Path(folder) / TABLE)
    run_folder = ngspice.run(check_run(device, ngspice.models_path()), runs)
    return read_check(run_folder, device, folder)
