import math
import zipfile
import zlib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import ngspice
from .errors import SegoraError
from .render import instance_size


class Device(NamedTuple):
    polarity: str
    lengths: tuple
    widths: tuple
    modelled: tuple
    label: str
    check_vgs: float
    steps: tuple = ()
    modelled_widths: tuple = ()


# lengths, finger widths and the modelled length range in um, check bias VGS in V, lengths at which the model
# bins do not join, across which no length is interpolated, and the modelled finger-width range in um; the ranges
# are the outer lmin, lmax, wmin and wmax of the model bins in libs.tech/combined/continuous/models_fet.spice of
# the kit
DEVICES = {
    "sky130_fd_pr__nfet_01v8_lvt": Device("n", (0.35, 0.5, 0.7, 1, 2, 4), (5, 1, 0.5), (0.15, 20.2), "the lvt NMOS",
                                          0.6, (), (0.42, 1010)),
    "sky130_fd_pr__pfet_01v8_lvt": Device("p", (0.35, 0.5, 0.7, 1, 2, 4), (5, 1, 0.5), (0.35, 20.2), "the lvt PMOS",
                                          0.55, (), (0.42, 1010)),
    "sky130_fd_pr__nfet_03v3_nvt": Device("n", (0.5, 0.6, 0.7, 0.8, 0.9), (5, 0.42), (0.5, 0.9), "the native device",
                                          0.1, (0.6,), (0.42, 101)),
}
PREFIX = "sky130_fd_pr__"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 85)

STEP_V = 0.025
VGS_V = (-0.6, 1.8)
VDS_V = (0.0, 1.8)
VSB_V = (0.0, 0.3)

# table name: ngspice name of the instance parameter
# cgd is kept as ngspice gives it, dQg/dVd, which is negative
QUANTITIES = {"id": "id", "gm": "gm", "gds": "gds", "gmb": "gmbs", "cgg": "cgg", "cgd": "cgd", "vth": "vth",
              "vdsat": "vdsat"}
AXES = ("width", "length", "vsb", "vds", "vgs")
METADATA = ("device", "corner", "temperature", "models")
SWEEP = "sweep.dat"

CHECK_VDS_V = 0.6
CHECK_STEP_V = 0.005
CHECK_LIMIT = 0.02
# below these the optional quantities are not compared, and the summary names them
NEAR_ZERO = {"gmb": 1e-9, "cgg": 1e-16, "cgd": 1e-16, "vth": 0.05, "vdsat": 0.05}
UNITS = {"gmb": "S", "cgg": "F", "cgd": "F", "vth": "V", "vdsat": "V"}

PLOT_CORNER = "tt"
PLOT_TEMPERATURE = 27
PLOT_VDS_V = 0.6
# deep weak inversion reaches 1e-21 A/um and would squeeze the useful decades, so the axes stop here
PLOT_FLOORS = (1e-11, None, 1e5)


def add_arguments(parser):
    parser.description = ("Sweep every device, corner and temperature with ngspice into gm/ID tables under "
                          "BUILD/gmid, compare one point of each table with an operating-point run and plot the "
                          "tt, 27 C tables.")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder (default build)")
    ngspice.add_jobs(parser)
    parser.add_argument("--device", action="append", choices=[short(name) for name in DEVICES],
                        help="build only this device (repeatable)")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="build only this corner (repeatable)")
    parser.add_argument("--temp", action="append", type=int, choices=TEMPERATURES,
                        help="build only this temperature in C (repeatable)")
    parser.set_defaults(run=run)


def short(device):
    return device.removeprefix(PREFIX)


def table_name(device, corner, temperature):
    return f"{short(device)}_{corner}_{temperature}"


def grid(low, high, step=STEP_V):
    count = round((high - low) / step)
    return np.round(low + step * np.arange(count + 1), 9)


def run(args):
    devices = [PREFIX + name for name in args.device] if args.device else list(DEVICES)
    corners = args.corner or list(CORNERS)
    temperatures = args.temp or list(TEMPERATURES)
    folder = args.build / "gmid"
    tables = build(devices, corners, temperatures, folder, args.build / "run" / "gmid", args.jobs)
    for path in plot([table.path for table in tables], folder):
        print(f"wrote {path}")
    failures = [line for result in tables for line in result.failures]
    if failures:
        raise SegoraError(f"{folder}: {len(failures)} table point(s) differ from the operating-point runs by more "
                          f"than {CHECK_LIMIT:.0%}:\n  " + "\n  ".join(failures))


# decks

def vector(instance, device, quantity):
    return f"@m.{instance}.m{device}[{QUANTITIES[quantity]}]"


def instances(device):
    """Instance names of a sweep deck with their width, length and VSB indices."""
    spec = DEVICES[device]
    return [(f"xw{w}l{l}b{b}", (w, l, b)) for w in range(len(spec.widths)) for l in range(len(spec.lengths))
            for b in range(len(VSB_V))]


def sources(device, vgs, vds):
    # a PMOS is swept in magnitudes, with its gate and drain sources turned round so that the swept values are the
    # negated node voltages, and its body at +VSB. BSIM4 already reports id, gm, gds, gmbs, vth and vdsat of a PMOS
    # as positive magnitudes, so nothing read back is negated
    if DEVICES[device].polarity == "n":
        return [f"vg g 0 {vgs}", f"vd d 0 {vds}"]
    return [f"vg 0 g {vgs}", f"vd 0 d {vds}"]


def sweep_deck(device, corner, temperature, models):
    spec = DEVICES[device]
    body = -1 if spec.polarity == "n" else 1
    lines = [f"* gm/ID sweep of {device} at {corner}, {temperature} C", f'.lib "{models}" {corner}',
             f".temp {temperature}", *sources(device, 0, 0)]
    lines += [f"vb{index} b{index} 0 {body * vsb + 0:g}" for index, vsb in enumerate(VSB_V)]
    names = []
    for name, (w, l, b) in instances(device):
        size = instance_size({"w": spec.widths[w], "l": spec.lengths[l], "nf": 1})
        lines.append(f"{name} d g 0 b{b} {device} {size}")
        names += [vector(name, device, quantity) for quantity in QUANTITIES]
    vectors = " ".join(["v(g)", "v(d)", *names])
    lines += ngspice.control([
        "set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"save {vectors}",
        f"dc vg {VGS_V[0]:g} {VGS_V[1]:g} {STEP_V:g} vd {VDS_V[0]:g} {VDS_V[1]:g} {STEP_V:g}",
        f"wrdata {SWEEP} {vectors}",
    ])
    return "\n".join(lines) + "\n"


def check_bias(device):
    spec = DEVICES[device]
    return spec.widths[0], spec.lengths[len(spec.lengths) // 2], spec.check_vgs, CHECK_VDS_V


STEPS = {"gate_up": (1, 0), "gate_down": (-1, 0), "drain_up": (0, 1), "drain_down": (0, -1)}


def check_deck(device, corner, temperatures, models):
    """One instance at the check bias, with op at each temperature and at small steps of VGS and VDS."""
    width, length, vgs, vds = check_bias(device)
    size = instance_size({"w": width, "l": length, "nf": 1})
    lines = [f"* operating point of {device} at {corner} for the gm/ID table check", f'.lib "{models}" {corner}',
             *sources(device, vgs, vds), f"xm d g 0 0 {device} {size}"]
    control = ["set numdgt=7"]
    for index, temperature in enumerate(temperatures):
        control += [f"option temp={temperature}", "op"]
        names = []
        for quantity in QUANTITIES:
            control.append(f"let {quantity}_{index} = {vector('xm', device, quantity)}")
            names.append(f"{quantity}_{index}")
        control += [f"let source_{index} = -i(vd)", f"print {' '.join(names)} source_{index}"]
        for step, (gate, drain) in STEPS.items():
            control += [f"alter vg dc = {vgs + gate * CHECK_STEP_V:.6g}",
                        f"alter vd dc = {vds + drain * CHECK_STEP_V:.6g}",
                        "op", f"let {step}_{index} = -i(vd)", f"print {step}_{index}"]
        control += [f"alter vg dc = {vgs:.6g}", f"alter vd dc = {vds:.6g}"]
    return "\n".join(lines + ngspice.control(control)) + "\n"


def check_names(temperatures):
    return [f"{name}_{index}" for index in range(len(temperatures))
            for name in [*QUANTITIES, "source", *STEPS]]


# reading runs

def analysis_temperatures(folder):
    """Temperatures of the analyses in the order ngspice ran them, from its log."""
    found = []
    for line in (Path(folder) / ngspice.LOG).read_text(errors="replace").splitlines():
        if line.startswith("Doing analysis at TEMP = "):
            found.append(float(line.split("=")[1].split()[0]))
    return found


def read_sweep(folder, device, temperature):
    spec = DEVICES[device]
    axes = {"width": np.array(spec.widths, float), "length": np.array(spec.lengths, float),
            "vsb": np.array(VSB_V), "vds": grid(*VDS_V), "vgs": grid(*VGS_V)}
    if analysis_temperatures(folder) != [temperature]:
        raise SegoraError(f"{folder}: ngspice did not run one analysis at {temperature} C")
    names = ["v(g)", "v(d)"] + [vector(name, device, quantity) for name, _ in instances(device)
                                for quantity in QUANTITIES]
    points = (len(axes["vds"]), len(axes["vgs"]))
    columns = ngspice.read_columns(Path(folder) / SWEEP, names, math.prod(points))
    sign = 1 if spec.polarity == "n" else -1
    gate = sign * columns["v(g)"].reshape(points)
    drain = sign * columns["v(d)"].reshape(points)
    if (np.abs(gate - axes["vgs"][None, :]).max() > 1e-6 or np.abs(drain - axes["vds"][:, None]).max() > 1e-6):
        raise SegoraError(f"{folder}: {SWEEP}: the gate and drain voltages are not the expected sweep")
    shape = tuple(len(axes[name]) for name in AXES)
    data = {quantity: np.empty(shape) for quantity in QUANTITIES}
    for name, index in instances(device):
        for quantity in QUANTITIES:
            data[quantity][index] = columns[vector(name, device, quantity)].reshape(points)
    return axes, data


def write_table(path, device, corner, temperature, models, axes, data):
    metadata = {"device": np.array(device), "corner": np.array(corner), "temperature": np.array(float(temperature)),
                "models": np.array(str(models))}
    # single precision holds 7 of the 8 digits that ngspice prints, far more than a lookup needs, at half the size
    quantities = {quantity: values.astype(np.float32) for quantity, values in data.items()}
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, **quantities, **axes, **metadata)
    return path


# build and check

@dataclass
class Built:
    path: Path
    summary: str
    failures: list


def build(devices, corners, temperatures, folder, runs, jobs=None):
    """Sweep, write and check every table of the given devices, corners and temperatures."""
    models = ngspice.models_path()
    sweeps = [(device, corner, temperature) for device in devices for corner in corners for temperature in temperatures]
    checks = [(device, corner) for device in devices for corner in corners]
    runs_to_do = [ngspice.Run(table_name(*sweep), sweep_deck(*sweep, models), outputs=(SWEEP,)) for sweep in sweeps]
    runs_to_do += [ngspice.Run(f"check_{short(device)}_{corner}", check_deck(device, corner, temperatures, models))
                   for device, corner in checks]
    folders = ngspice.run_all(runs_to_do, runs, jobs)

    # parsing a sweep takes about a second, so the tables are written in parallel as well
    workers = min(jobs or ngspice.cores(), ngspice.cores(), len(sweeps))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(convert, run_folder, *sweep, models, folder / f"{table_name(*sweep)}.npz")
                   for run_folder, sweep in zip(folders, sweeps)]
        points = [future.result() for future in futures]

    operating = {check: read_check(run_folder, check[0], temperatures)
                 for run_folder, check in zip(folders[len(sweeps):], checks)}
    built = []
    for (device, corner, temperature), point in zip(sweeps, points):
        path = folder / f"{table_name(device, corner, temperature)}.npz"
        result = operating[device, corner][temperatures.index(temperature)]
        built.append(report(path, device, point, result))
        print(built[-1].summary)
    return built


def convert(run_folder, device, corner, temperature, models, path):
    """Write the table of one sweep and return its values at the check bias, as read back from the file."""
    axes, data = read_sweep(run_folder, device, temperature)
    write_table(path, device, corner, temperature, models, axes, data)
    table = load(path)
    return table_point(table.axes, table.data, device)


def table_point(axes, data, device):
    index = tuple(nearest(axes[name], value, name) for name, value in zip(AXES, check_point_axes(device)))
    return {quantity: float(data[quantity][index]) for quantity in QUANTITIES}


def check_point_axes(device):
    width, length, vgs, vds = check_bias(device)
    return width, length, VSB_V[0], vds, vgs


def nearest(axis, value, name):
    index = int(np.argmin(np.abs(axis - value)))
    if abs(axis[index] - value) > 1e-9:
        raise SegoraError(f"{name} = {value:g} is not a point of the table")
    return index


def read_check(folder, device, temperatures):
    """Operating point at each temperature, with ID, gm and gds also taken from the drain source current."""
    analyses = len(STEPS) + 1
    expected = [temperature for temperature in temperatures for _ in range(analyses)]
    if analysis_temperatures(folder) != [float(temperature) for temperature in expected]:
        raise SegoraError(f"{folder}: the operating points did not run at {', '.join(map(str, temperatures))} C "
                          "in turn, see its log")
    figures = ngspice.read_figures(folder, check_names(temperatures))
    results = []
    for index in range(len(temperatures)):
        value = {name: figures[f"{name}_{index}"] for name in [*QUANTITIES, "source", *STEPS]}
        result = {quantity: value[quantity] for quantity in QUANTITIES}
        result["id_source"] = value["source"]
        result["gm_step"] = (value["gate_up"] - value["gate_down"]) / (2 * CHECK_STEP_V)
        result["gds_step"] = (value["drain_up"] - value["drain_down"]) / (2 * CHECK_STEP_V)
        results.append(result)
    thresholds = [result["vth"] for result in results]
    if len(thresholds) > 1 and np.ptp(thresholds) < 1e-3:
        raise SegoraError(f"{folder}: the threshold is the same at {', '.join(map(str, temperatures))} C, "
                          "the temperature option had no effect")
    return results


# operating-point name: table quantity
COMPARED = {**{quantity: quantity for quantity in QUANTITIES}, "id_source": "id", "gm_step": "gm",
            "gds_step": "gds"}


def near_zero(operating):
    """Names whose operating-point value is under the cut-off of its quantity, each with a note for the summary."""
    notes = {}
    for name, quantity in COMPARED.items():
        reference = operating.get(name, math.nan)
        if quantity in NEAR_ZERO and abs(reference) < NEAR_ZERO[quantity]:
            unit = UNITS[quantity]
            magnitude = " in magnitude" if reference < 0 else ""
            notes[name] = (f"{name} (operating point {reference:.3g} {unit}, under {NEAR_ZERO[quantity]:g} {unit}"
                           f"{magnitude})")
    return notes


def differences(table, operating):
    """Relative difference of the table from the operating point, for each compared name."""
    skipped = near_zero(operating)
    found = {}
    for name, quantity in COMPARED.items():
        if name in skipped:
            continue
        # a missing value is taken as nan, so that it fails the comparison
        reference = operating.get(name, math.nan)
        found[name] = (table[quantity] - reference) / abs(reference) if reference else math.inf
    return found


def check_failures(table, operating, where, limit=CHECK_LIMIT):
    failures = []
    for name, difference in differences(table, operating).items():
        if abs(difference) <= limit:
            continue
        value = table[COMPARED[name]]
        if name not in operating:
            failures.append(f"{where}: {name} table {value:.6g}, no operating-point value to compare it with")
        elif not math.isfinite(operating[name]):
            failures.append(f"{where}: {name} table {value:.6g}, operating point {operating[name]}, which cannot "
                            "be compared")
        else:
            failures.append(f"{where}: {name} table {value:.6g}, operating point {operating[name]:.6g} "
                            f"({difference:+.2%})")
    return failures


def report(path, device, point, operating):
    found = differences(point, operating)
    worst = max(found, key=lambda name: math.inf if math.isnan(found[name]) else abs(found[name]))
    width, length, vgs, vds = check_bias(device)
    summary = (f"{path.name}: {path.stat().st_size / 1e6:.1f} MB, at W {width:g} um, L {length:g} um, "
               f"VGS {vgs:g} V, VDS {vds:g} V: gm/ID {point['gm'] / point['id']:.1f} S/A, "
               f"worst {worst} {found[worst]:+.3%} of {len(found)} compared")
    if skipped := near_zero(operating):
        summary += f", not compared: {', '.join(skipped.values())}"
    where = f"{path.name} at W {width:g} um, L {length:g} um, VGS {vgs:g} V, VDS {vds:g} V"
    return Built(path, summary, check_failures(point, operating, where))


# tables

@dataclass
class Table:
    path: Path
    device: str
    corner: str
    temperature: float
    models: str
    axes: dict
    data: dict


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SegoraError(f"{path}: no such table file")
    try:
        with np.load(path, allow_pickle=False) as archive:
            names = set(archive.files)
            if missing := [name for name in [*QUANTITIES, *AXES, *METADATA] if name not in names]:
                raise SegoraError(f"{path}: not a gm/ID table, it has no array {missing[0]!r}")
            contents = {name: archive[name] for name in [*QUANTITIES, *AXES, *METADATA]}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise SegoraError(f"{path}: not a readable table file ({error})") from None

    axes = {}
    for name in AXES:
        axis = contents[name]
        if axis.ndim != 1 or not len(axis) or axis.dtype.kind != "f" or not np.all(np.isfinite(axis)):
            raise SegoraError(f"{path}: axis {name} is not a list of numbers")
        if len(np.unique(axis)) != len(axis):
            raise SegoraError(f"{path}: axis {name} holds a value twice")
        axes[name] = axis.astype(float)
    shape = tuple(len(axes[name]) for name in AXES)
    data = {}
    for quantity in QUANTITIES:
        array = contents[quantity]
        if array.shape != shape or array.dtype.kind != "f":
            raise SegoraError(f"{path}: {quantity} has shape {array.shape}, the axes make {shape}")
        if not np.all(np.isfinite(array)):
            raise SegoraError(f"{path}: {quantity} holds values that are not finite")
        data[quantity] = array.astype(float)
    metadata = {}
    for name in METADATA:
        value = contents[name]
        kind = "f" if name == "temperature" else "U"
        if value.ndim != 0 or value.dtype.kind != kind:
            raise SegoraError(f"{path}: {name} is not a single {'number' if kind == 'f' else 'name'}")
        metadata[name] = value.item()
    if metadata["device"] not in DEVICES:
        raise SegoraError(f"{path}: device {metadata['device']!r} has no entry in the device table")
    return Table(path, metadata["device"], metadata["corner"], metadata["temperature"], metadata["models"], axes, data)


@dataclass
class Branch:
    """One curve over VGS from its gm/ID peak towards strong inversion, where gm/ID falls."""
    vgs: np.ndarray
    gm_id: np.ndarray
    id_w: np.ndarray
    gm_gds: np.ndarray
    ft: np.ndarray
    vdsat: np.ndarray


def branch(width, id, gm, gds, cgg, vdsat, vgs):
    # the branch is followed down from the highest VGS, because in weak inversion gm/ID is flat to within the
    # printed digits and a search for its peak from below stops at the first wobble
    def usable(index):
        return id[index] > 0 and gm[index] > 0 and gds[index] > 0 and cgg[index] > 0

    stop = len(vgs)
    if not usable(stop - 1):
        return None
    start = stop - 1
    while (start > 0 and usable(start - 1) and id[start - 1] < id[start]
           and gm[start - 1] / id[start - 1] > gm[start] / id[start]):
        start -= 1
    if stop - start < 2:
        return None
    part = slice(start, stop)
    return Branch(vgs[part], gm[part] / id[part], id[part] / width, gm[part] / gds[part],
                  gm[part] / (2 * math.pi * cgg[part]), vdsat[part])


RESULTS = ("id_w", "gm_gds", "ft", "vgs", "vdsat")
# these scale roughly as a power of L, so they are interpolated as logarithms against log L
LOGARITHMIC = ("id_w", "gm_gds", "ft")


class Lookup:
    """gm/ID lookup in one or more tables of one device, corner and temperature, in any order."""

    def __init__(self, tables):
        tables = [table if isinstance(table, Table) else load(table) for table in tables]
        if not tables:
            raise SegoraError("a gm/ID lookup needs at least one table")
        first = tables[0]
        self.source = str(first.path) if len(tables) == 1 else f"{first.path} and {len(tables) - 1} more table(s)"
        for table in tables[1:]:
            for name in ("device", "corner", "temperature"):
                if getattr(table, name) != getattr(first, name):
                    raise SegoraError(f"{table.path}: {name} {getattr(table, name)} differs from "
                                      f"{getattr(first, name)} in {first.path}")
            if not np.array_equal(table.axes["vgs"], first.axes["vgs"]):
                raise SegoraError(f"{table.path}: the VGS axis differs from the one in {first.path}")
        self.device, self.corner, self.temperature = first.device, first.corner, first.temperature

        # every curve by its width, length, VSB and VDS, whichever table holds it
        curves = {}
        for table in tables:
            for index in np.ndindex(*(len(table.axes[name]) for name in AXES[:-1])):
                key = tuple(round(float(table.axes[name][position]), 9) for name, position in zip(AXES, index))
                if key in curves:
                    raise SegoraError(f"{table.path}: the curve at {self._bias(*key)} is also in {curves[key][0].path}")
                curves[key] = (table, index)
        self.axes = {name: np.array(sorted({key[number] for key in curves})) for number, name in enumerate(AXES[:-1])}
        self.axes["vgs"] = first.axes["vgs"]
        shape = tuple(len(self.axes[name]) for name in AXES)
        if len(curves) != math.prod(shape[:-1]):
            for key in np.ndindex(*shape[:-1]):
                values = tuple(self.axes[name][position] for name, position in zip(AXES, key))
                if values not in curves:
                    raise SegoraError(f"{self.source}: no curve at {self._bias(*values)}, the tables do not make a "
                                      "full grid")
        positions = {name: {value: index for index, value in enumerate(self.axes[name])} for name in AXES[:-1]}
        self.data = {quantity: np.empty(shape) for quantity in QUANTITIES}
        for key, (table, index) in curves.items():
            target = tuple(positions[name][value] for name, value in zip(AXES, key))
            for quantity in QUANTITIES:
                self.data[quantity][target] = table.data[quantity][index]
        self.branches = {}
        self.interpolants = {}

    @staticmethod
    def _bias(width, length, vsb, vds):
        return f"W = {width:g} um, L = {length:g} um, VSB = {vsb:g} V, VDS = {vds:g} V"

    def _neighbours(self, name, value, logarithmic=False):
        axis = self.axes[name]
        exact = np.flatnonzero(np.abs(axis - value) <= 1e-9)
        if len(exact):
            return [(int(exact[0]), 1.0)]
        if not axis[0] < value < axis[-1]:
            return None
        upper = int(np.searchsorted(axis, value))
        low, high = axis[upper - 1], axis[upper]
        if logarithmic:
            low, high, value = math.log(low), math.log(high), math.log(value)
        position = (value - low) / (high - low)
        return [(upper - 1, 1 - position), (upper, position)]

    def points(self, length, vds, width, vsb):
        """Curves around a bias, each with its weight."""
        spec = DEVICES[self.device]
        shortest, longest = spec.modelled
        if not shortest <= length <= longest:
            raise SegoraError(f"{self.source}: L = {length:g} um: {spec.label} is modelled only from {shortest:g} "
                              f"to {longest:g} um")
        narrowest, widest = spec.modelled_widths
        if not narrowest <= width <= widest:
            raise SegoraError(f"{self.source}: W = {width:g} um: {spec.label} is modelled only from {narrowest:g} "
                              f"to {widest:g} um in finger width")
        widths = self._neighbours("width", width)
        if widths is None or len(widths) != 1:
            listed = ", ".join(f"{value:g}" for value in self.axes["width"])
            raise SegoraError(f"{self.source}: W = {width:g} um: a width is looked up only in the table of its own "
                              f"finger width, and the tables hold {listed} um")
        found = [widths]
        for name, value, unit, label in (("length", length, "um", "L"), ("vsb", vsb, "V", "VSB"),
                                         ("vds", vds, "V", "VDS")):
            neighbours = self._neighbours(name, value, logarithmic=name == "length")
            if neighbours is None:
                axis = self.axes[name]
                raise SegoraError(f"{self.source}: {label} = {value:g} {unit} is outside the tables, "
                                  f"{axis[0]:g} to {axis[-1]:g} {unit}")
            if name == "length" and len(neighbours) == 2:
                low, high = (float(self.axes["length"][position]) for position, _ in neighbours)
                if step := next((step for step in spec.steps if low < step <= high), None):
                    raise SegoraError(f"{self.source}: L = {length:g} um: {spec.label} has a step in its model at "
                                      f"{step:g} um, so no length is interpolated between the tables at {low:g} "
                                      f"and {high:g} um")
            found.append(neighbours)
        points = []
        for index in np.ndindex(*(len(neighbours) for neighbours in found)):
            chosen = [neighbours[position] for neighbours, position in zip(found, index)]
            points.append((tuple(position for position, _ in chosen), math.prod(weight for _, weight in chosen)))
        return points

    def branch(self, index):
        if index not in self.branches:
            width = self.axes["width"][index[0]]
            curves = [self.data[quantity][index] for quantity in ("id", "gm", "gds", "cgg", "vdsat")]
            self.branches[index] = branch(width, *curves, self.axes["vgs"])
        if self.branches[index] is None:
            values = [self.axes[name][position] for name, position in zip(AXES, index)]
            raise SegoraError(f"{self.source}: no current at {self._bias(*values)}, so no gm/ID there")
        return self.branches[index]

    def interpolant(self, index):
        """Interpolants of one curve, built once, because a sizer asks for the same curves many times."""
        if index not in self.interpolants:
            item = self.branch(index)
            # gm/ID falls along a branch and PCHIP needs a rising abscissa
            down = item.gm_id[::-1]
            self.interpolants[index] = {
                "size": {name: PchipInterpolator(down, (np.log(getattr(item, name)) if name in LOGARITHMIC
                                                        else getattr(item, name))[::-1]) for name in RESULTS},
                "vgs": PchipInterpolator(item.vgs, item.gm_id),
                "current": PchipInterpolator(np.log(item.id_w), item.gm_id),
            }
        return self.interpolants[index]

    def size(self, gm_id, length, vds, width, vsb=0.0):
        """ID/W (A/um), gm/gds, fT (Hz), VGS and vdsat (V) at a gm/ID (S/A)."""
        points = self.points(length, vds, width, vsb)
        branches = [(self.branch(index), weight) for index, weight in points]
        self._refuse(branches, lambda item: item.gm_id, gm_id, f"gm/ID = {gm_id:g} S/A", "S/A",
                     length, vds, width, vsb)
        result = dict.fromkeys(RESULTS, 0.0)
        for index, weight in points:
            curves = self.interpolant(index)["size"]
            for name in RESULTS:
                result[name] += weight * float(curves[name](gm_id))
        for name in LOGARITHMIC:
            result[name] = math.exp(result[name])
        return result

    def gm_id_at_vgs(self, vgs, length, vds, width, vsb=0.0):
        points = self.points(length, vds, width, vsb)
        branches = [(self.branch(index), weight) for index, weight in points]
        self._refuse(branches, lambda item: item.vgs, vgs, f"VGS = {vgs:g} V", "V", length, vds, width, vsb)
        return sum(weight * float(self.interpolant(index)["vgs"](vgs)) for index, weight in points)

    def gm_id_at_current(self, id_w, length, vds, width, vsb=0.0):
        """gm/ID (S/A) at a current density ID/W (A/um)."""
        points = self.points(length, vds, width, vsb)
        branches = [(self.branch(index), weight) for index, weight in points]
        self._refuse(branches, lambda item: item.id_w, id_w, f"ID/W = {id_w:g} A/um", "A/um",
                     length, vds, width, vsb)
        return sum(weight * float(self.interpolant(index)["current"](math.log(id_w))) for index, weight in points)

    def _refuse(self, branches, values, value, asked, unit, length, vds, width, vsb):
        low = max(float(np.min(values(item))) for item, _ in branches)
        high = min(float(np.max(values(item))) for item, _ in branches)
        if not low <= value <= high:
            raise SegoraError(f"{self.source}: {asked} is outside the range reached on the branch above the gm/ID "
                              f"peak at {self._bias(width, length, vsb, vds)}, {low:.4g} to {high:.4g} {unit}")


# plots

def plot(paths, folder):
    """ID/W, gm/gds and fT against gm/ID for every length of each tt, 27 C table among the paths."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    written = []
    for path in paths:
        lookup = Lookup([path])
        if (lookup.corner, lookup.temperature) != (PLOT_CORNER, PLOT_TEMPERATURE):
            continue
        width = DEVICES[lookup.device].widths[0]
        figure, panels = pyplot.subplots(1, 3, figsize=(15, 4.8), constrained_layout=True)
        for length_index, length in enumerate(lookup.axes["length"]):
            index = (nearest(lookup.axes["width"], width, "width"), length_index,
                     nearest(lookup.axes["vsb"], 0.0, "vsb"), nearest(lookup.axes["vds"], PLOT_VDS_V, "vds"))
            curve = lookup.branch(index)
            for panel, values in zip(panels, (curve.id_w, curve.gm_gds, curve.ft)):
                panel.plot(curve.gm_id, values, label=f"L = {length:g} um")
        for panel, label, floor in zip(panels, ("ID/W (A/um)", "gm/gds", "fT (Hz)"), PLOT_FLOORS):
            panel.set_xlabel("gm/ID (S/A)")
            panel.set_ylabel(label)
            panel.set_yscale("log")
            panel.set_ylim(bottom=floor)
            panel.grid(True, which="both", alpha=0.3)
        panels[0].legend()
        figure.suptitle(f"{lookup.device}, {lookup.corner}, {lookup.temperature:g} C, VDS = {PLOT_VDS_V:g} V, "
                        f"VSB = 0 V, W = {width:g} um")
        target = folder / "plots" / f"{short(lookup.device)}_{lookup.corner}_{lookup.temperature:g}.png"
        target.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(target, dpi=100)
        pyplot.close(figure)
        written.append(target)
    return written
