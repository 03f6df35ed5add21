import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice
from .errors import SegoraError
from .ngspice import Point, Run

CORNER = "tt"
SECTION = "tt_mm"
TEMPERATURE_C = 27
SEEDS = tuple(range(1, 41))

# the offset run takes seeds of its own: with the fit's seeds its two devices draw exactly the numbers of the
# first pair of the fit deck, and the comparison would check the fit against its own samples
OFFSET_SEEDS = tuple(range(41, 81))

VDS_V = 0.6
TOLERANCE = 0.2

# the solve for dVT and dbeta divides by the difference of gm/ID at the two biases, so closer biases would
# amplify any error of the current ratios
GM_ID_RATIO = 1.5

DATA = "mismatch.dat"
RESULT = Path("gmid") / "mismatch.json"
DEFAULT_RESULT = Path("build") / RESULT
QUANTITIES = ("id", "gm")
SIDES = ("a", "b")


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    biases_v: tuple
    sizes: tuple
    offset_size: tuple
    offset_current_a: float

    @property
    def short(self):
        return self.name.removeprefix("sky130_fd_pr__")

    def parameter(self, instance, quantity):
        return f"@m.{instance}.m{self.name}[{quantity}]"


# biases are |VGS| in V and sizes (W, L) in um, and the native device has models only from 0.5 to 0.9 um in
# length; the mean gm/ID falls by a factor of 2.0 to 3.3 from the first bias to the second at every size
DEVICES = (
    Device("sky130_fd_pr__nfet_01v8_lvt", 1, (0.7, 1.1), ((1, 0.5), (2, 0.75), (3, 1), (5, 1)), (4, 0.5), 40e-6),
    Device("sky130_fd_pr__pfet_01v8_lvt", -1, (0.7, 1.1), ((1, 0.5), (2, 0.75), (3, 1), (5, 1)), (4, 0.5), 20e-6),
    Device("sky130_fd_pr__nfet_03v3_nvt", 1, (0.2, 0.6), ((1.5, 0.5), (2, 0.7), (3, 0.8), (8, 0.9)), (2.5, 0.6),
           50e-6),
)


@dataclass(frozen=True)
class Coefficients:
    device: str
    avt_mv_um: float
    abeta_pct_um: float


def add_arguments(parser):
    parser.description = ("Fit the Pelgrom coefficients of the lvt and native devices from mismatch samples at tt "
                          "and 27 C, check them against a direct offset run and write BUILD/gmid/mismatch.json.")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder (default build)")
    ngspice.add_jobs(parser)
    parser.set_defaults(run=run)


def run(args):
    models = ngspice.models_path()
    root = args.build / "run" / "mismatch"
    jobs = [pair_run(device, models) for device in DEVICES] + [offset_run(device, models) for device in DEVICES]
    folders = ngspice.run_all(jobs, root, args.jobs)
    fits = {device.name: fit_device(device, folder) for device, folder in zip(DEVICES, folders)}

    print(f"{'device':30} {'AVT mV um':>10} {'Abeta % um':>11}")
    for name, fit in fits.items():
        print(f"{name:30} {fit['avt_mv_um']:10.3f} {fit['abeta_pct_um']:11.3f}")

    misses = []
    for device, folder in zip(DEVICES, folders[len(DEVICES):]):
        fit = fits[device.name]
        measured = offset_device(device, folder)
        width, length = device.offset_size
        predicted = predicted_offset(fit["avt_mv_um"], fit["abeta_pct_um"], width * length, measured["gm_id"])
        fit["offset"] = {"w_um": width, "l_um": length, "current_ua": device.offset_current_a * 1e6,
                         "gm_id": measured["gm_id"], "seeds": list(OFFSET_SEEDS),
                         "sigma_measured_mv": measured["sigma"] * 1e3, "sigma_predicted_mv": predicted * 1e3,
                         "within_limit": abs(measured["sigma"] / predicted - 1) <= TOLERANCE}
        print(f"offset of {device.short} W={width:g} L={length:g} at {device.offset_current_a * 1e6:g} uA: "
              f"sigma {measured['sigma'] * 1e3:.3f} mV measured, {predicted * 1e3:.3f} mV predicted "
              f"({measured['sigma'] / predicted - 1:+.1%})")
        try:
            compare_offset(measured["sigma"], predicted, folder)
        except SegoraError as error:
            misses.append(str(error))

    target = args.build / RESULT
    write(target, fits)
    print(f"wrote {target}")
    if misses:
        raise SegoraError("; ".join(misses))


# decks

def collect(points, seeds):
    """Control lines that run one op per point of every sample and write every expression, one row a sample,
    to DATA.

    points holds a (setup lines, names) pair for each point, and names maps a vector name to the expression
    read after that point's op. The values gather in vectors of the const plot, which outlive the plot of each
    op, and are copied to a plot of their own with the seed as its scale because wrdata cannot take the const
    plot's scale.
    """
    count = len(seeds)
    names = [name for _, point_names in points for name in point_names]
    lines = ["set wr_vecnames", "set wr_singlescale", "option numdgt=12", f"let seed_all = vector({count})"]
    lines += [f"let {name}_all = vector({count})" for name in names]
    for index, seed in enumerate(seeds):
        sample = []
        for setup, point_names in points:
            analysis = ["op"] + [f"let {name}_all[{index}] = {expression}"
                                 for name, expression in point_names.items()]
            sample.append(Point(list(setup), analysis))
        sample[0].analysis.insert(1, f"let seed_all[{index}] = {seed}")
        lines += ngspice.sample_points(seed, sample)
    lines += ["setplot new", "let sample = const.seed_all"]
    lines += [f"let {name} = const.{name}_all" for name in names]
    lines += ["setscale sample", f"wrdata {DATA} " + " ".join(names)]
    return lines


def pair_name(quantity, index, side, bias):
    return f"{quantity}_x{index}{side}_{bias}"


def pair_names(device, bias):
    return {pair_name(quantity, index, side, bias): device.parameter(f"x{index}{side}", quantity)
            for index in range(len(device.sizes)) for side in SIDES for quantity in QUANTITIES}


def pair_run(device, models, seeds=SEEDS):
    sign = device.polarity
    lines = [f"* mismatch pairs of {device.name} at {CORNER}, {TEMPERATURE_C} C",
             f".lib {models} {SECTION}", f".temp {TEMPERATURE_C}",
             f".param vgate={sign * device.biases_v[0]:g}", "vg g 0 {vgate}", f"vd d 0 {sign * VDS_V:g}"]
    for index, (width, length) in enumerate(device.sizes):
        lines += [f"x{index}{side} d g 0 0 {device.name} w={width:g} l={length:g}" for side in SIDES]

    # alter of vg would be undone by the reset that draws the sample again, alterparam is not
    points = [([f"alterparam vgate={sign * vgs:g}"], pair_names(device, bias))
              for bias, vgs in enumerate(device.biases_v)]
    lines += ngspice.control(collect(points, seeds))
    return Run(device.short, "\n".join(lines) + "\n", outputs=(DATA,))


def offset_names(device):
    names = {"offset": f"{device.polarity} * (v(d1) - v(d2))"}
    names.update({f"gm_x{side}": device.parameter(f"x{side}", "gm") for side in (1, 2)})
    return names


def offset_run(device, models, seeds=OFFSET_SEEDS):
    width, length = device.offset_size
    current = f"{device.offset_current_a:g}"
    # the sources push the current into the nmos drains and pull it out of the pmos drains
    sources = ("0", "d{side}") if device.polarity > 0 else ("d{side}", "0")
    lines = [f"* offset of a diode-connected pair of {device.name} at {CORNER}, {TEMPERATURE_C} C",
             f".lib {models} {SECTION}", f".temp {TEMPERATURE_C}"]
    for side in (1, 2):
        plus, minus = (node.format(side=side) for node in sources)
        lines.append(f"i{side} {plus} {minus} {current}")
    lines += [f"x{side} d{side} d{side} 0 0 {device.name} w={width:g} l={length:g}" for side in (1, 2)]
    lines += ngspice.control(collect([([], offset_names(device))], seeds))
    return Run(f"{device.short}_offset", "\n".join(lines) + "\n", outputs=(DATA,))


# samples

def read_samples(folder, names, seeds):
    folder = Path(folder)
    columns = ngspice.read_columns(folder / DATA, list(names), points=len(seeds))
    if not np.array_equal(columns["sample"], np.array(seeds, dtype=float)):
        raise SegoraError(f"{folder}: {DATA}: the samples are not the seeds {seeds[0]} to {seeds[-1]}")
    return columns


def current_ratio(id_a, id_b, gm_a, gm_b):
    """(ID_a - ID_b) / mean ID and the mean gm/ID of one pair at one bias, sample by sample."""
    id_a, id_b, gm_a, gm_b = (np.abs(np.asarray(values, dtype=float)) for values in (id_a, id_b, gm_a, gm_b))
    current = (id_a + id_b) / 2
    return (id_a - id_b) / current, (gm_a + gm_b) / 2 / current


def solve(first, second, where="solve"):
    """dVT and dbeta/beta of every sample from the (ratio, gm/ID) pairs at two biases."""
    # a minus b: a higher threshold lowers the current, so a pure threshold step gives
    # r = -(gm/ID) dVT and a pure beta step r = dbeta/beta
    (ratio_1, gm_id_1), (ratio_2, gm_id_2) = ((np.asarray(ratio, dtype=float), np.asarray(gm_id, dtype=float))
                                              for ratio, gm_id in (first, second))
    if not (np.all(gm_id_1 > 0) and np.all(gm_id_2 > 0)):
        raise SegoraError(f"{where}: gm/ID is not positive in a sample")
    spacing = float(np.min(np.maximum(gm_id_1, gm_id_2) / np.minimum(gm_id_1, gm_id_2)))
    if spacing < GM_ID_RATIO:
        raise SegoraError(f"{where}: gm/ID differs by a factor of only {spacing:.4f} between the two biases, "
                          f"the solve for dVT and dbeta needs {GM_ID_RATIO:g} or more")
    dvt = (ratio_1 - ratio_2) / (gm_id_2 - gm_id_1)
    dbeta = (gm_id_2 * ratio_1 - gm_id_1 * ratio_2) / (gm_id_2 - gm_id_1)
    return dvt, dbeta


def spread(first, second, where="fit"):
    """Standard deviations of dVT and dbeta/beta over the samples of one pair, and the mean gm/ID at each bias.

    first and second hold (ID_a, ID_b, gm_a, gm_b) at the two biases.
    """
    points = [current_ratio(*values) for values in (first, second)]
    dvt, dbeta = solve(*points, where)
    return (float(np.std(dvt, ddof=1)), float(np.std(dbeta, ddof=1)),
            [float(np.mean(gm_id)) for _, gm_id in points])


def pelgrom(areas, sigmas, where="fit"):
    """A of sigma = A / sqrt(W L), by least squares of sigma^2 on 1/(W L) through the origin."""
    areas = np.asarray(areas, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if areas.shape != sigmas.shape or areas.ndim != 1 or not len(areas):
        raise SegoraError(f"{where}: needs one sigma for each area")
    if not (np.all(np.isfinite(areas)) and np.all(areas > 0) and np.all(np.isfinite(sigmas))
            and np.all(sigmas >= 0)):
        raise SegoraError(f"{where}: areas must be positive and sigmas finite and not negative")
    inverse = 1 / areas
    return math.sqrt(np.sum(inverse * sigmas ** 2) / np.sum(inverse ** 2))


def fit_device(device, folder, seeds=SEEDS):
    names = {name: expression for bias in range(len(device.biases_v))
             for name, expression in pair_names(device, bias).items()}
    columns = read_samples(folder, names, seeds)
    for name in names:
        if not np.all(np.abs(columns[name]) > 0):
            raise SegoraError(f"{folder}: {DATA}: {name} is zero in a sample, the device does not conduct")

    sizes = []
    for index, (width, length) in enumerate(device.sizes):
        first, second = ([columns[pair_name(quantity, index, side, bias)] for quantity in QUANTITIES for side in SIDES]
                         for bias in range(2))
        sigma_vt, sigma_beta, gm_id = spread(first, second, f"{folder}: {DATA}: x{index}")
        sizes.append({"w_um": width, "l_um": length, "area_um2": width * length, "gm_id": gm_id,
                      "sigma_dvt_mv": sigma_vt * 1e3, "sigma_dbeta_pct": sigma_beta * 100})

    areas = [size["area_um2"] for size in sizes]
    return {
        "avt_mv_um": pelgrom(areas, [size["sigma_dvt_mv"] for size in sizes], folder),
        "abeta_pct_um": pelgrom(areas, [size["sigma_dbeta_pct"] for size in sizes], folder),
        "vgs_v": list(device.biases_v), "vds_v": VDS_V, "samples": len(seeds), "sizes": sizes,
    }


# offset check

def offset_device(device, folder, seeds=OFFSET_SEEDS):
    columns = read_samples(folder, offset_names(device), seeds)
    gm = (columns["gm_x1"] + columns["gm_x2"]) / 2
    if not np.all(gm > 0):
        raise SegoraError(f"{folder}: {DATA}: gm is not positive in a sample")
    return {"sigma": float(np.std(columns["offset"], ddof=1)),
            "gm_id": float(np.mean(gm) / device.offset_current_a)}


def predicted_offset(avt_mv_um, abeta_pct_um, area_um2, gm_id):
    """Input-referred offset sigma of a pair in volts."""
    sigma_vt = avt_mv_um * 1e-3 / math.sqrt(area_um2)
    sigma_beta = abeta_pct_um * 1e-2 / math.sqrt(area_um2)
    return math.hypot(sigma_vt, sigma_beta / gm_id)


def compare_offset(measured, predicted, where):
    if not (math.isfinite(predicted) and predicted > 0 and math.isfinite(measured)):
        raise SegoraError(f"{where}: offset sigma {measured!r} V cannot be compared with {predicted!r} V")
    deviation = measured / predicted - 1
    if abs(deviation) > TOLERANCE:
        raise SegoraError(f"{where}: offset sigma {measured * 1e3:.3f} mV is {deviation:+.1%} off the "
                          f"Pelgrom prediction {predicted * 1e3:.3f} mV (limit {TOLERANCE:.0%})")
    return deviation


# result file

def write(path, fits):
    data = {"corner": CORNER, "section": SECTION, "temperature_c": TEMPERATURE_C, "seeds": list(SEEDS),
            "devices": fits}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=2) + "\n")


def coefficients(device, path=DEFAULT_RESULT):
    """AVT and Abeta of one device type from the file that segora mismatch writes."""
    path = Path(path)
    if not path.is_file():
        raise SegoraError(f"{path}: no such file, segora mismatch writes it")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SegoraError(f"{path}: not valid JSON ({error})") from None
    devices = data.get("devices") if isinstance(data, dict) else None
    if not isinstance(devices, dict):
        raise SegoraError(f"{path}: needs a 'devices' mapping")
    if device not in devices:
        raise SegoraError(f"{path}: no mismatch coefficients for {device}")
    entry = devices[device]
    values = {}
    for key in ("avt_mv_um", "abeta_pct_um"):
        value = entry.get(key) if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SegoraError(f"{path}: {device}: {key} = {value!r} is not a number of zero or more")
        values[key] = float(value)
    if values["avt_mv_um"] == 0:
        raise SegoraError(f"{path}: {device}: avt_mv_um is zero")
    return Coefficients(device, **values)
