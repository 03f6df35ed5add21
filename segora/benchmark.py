import resource
from pathlib import Path

import numpy as np

from . import gmid, ngspice
from .errors import SegoraError
from .ngspice import Run

DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
CORNER = "tt"
WIDTH_UM = 5
LENGTH_UM = 0.5
VGS_V = tuple(np.round(np.arange(0.5, 0.875, 0.05), 3))
VDS_V = (0.3, 0.6)

CURRENT = f"@m.xm.m{DEVICE}[id]"

# the two methods must agree on every point, or one of them measured something else
AGREEMENT = 1e-3


def add_arguments(parser):
    parser.description = ("Compare the CPU time of a gm/ID table run with that of one ngspice process for each "
                          "point, measured on a small grid of one device.")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder (default build)")
    parser.set_defaults(run=run)


def run(args):
    result = measure(args.build / "run" / "benchmark")
    for line in summary(result):
        print(line)


def header(title):
    return [f"* {title}", f".lib {ngspice.models_path()} {CORNER}", ".temp 27",
            "vg g 0 0", "vd d 0 0",
            f"xm d g 0 0 {DEVICE} w={WIDTH_UM} l={LENGTH_UM} nf=1"]


def sweep_run():
    step = VGS_V[1] - VGS_V[0]
    lines = header("one process for the whole grid") + ngspice.control([
        f"save {CURRENT}",
        f"dc vg {VGS_V[0]} {VGS_V[-1]} {step:.3f} vd {VDS_V[0]} {VDS_V[-1]} {VDS_V[-1] - VDS_V[0]:.3f}",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        f"wrdata sweep.dat {CURRENT}",
    ])
    return Run("sweep", "\n".join(lines) + "\n", outputs=("sweep.dat",))


def point_run(index, vgs, vds):
    lines = header(f"one process for vgs {vgs} V, vds {vds} V") + ngspice.control([
        f"alter vg dc={vgs}", f"alter vd dc={vds}", "op", f"let current = {CURRENT}", "print current",
    ])
    return Run(f"point{index:02d}", "\n".join(lines) + "\n")


def timed(job, root):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = ngspice.run(job, root)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return folder, seconds


def table_run():
    return Run("table", gmid.sweep_deck(DEVICE, CORNER, 27, ngspice.models_path()), outputs=(gmid.SWEEP,))


def table_points():
    """Device operating points in one table run: every instance at every point of the nested sweep."""
    return len(gmid.instances(DEVICE)) * len(gmid.grid(*gmid.VGS_V)) * len(gmid.grid(*gmid.VDS_V))


def agree(folder, current, swept):
    """A point run's current against the sweep's at the same bias, within AGREEMENT."""
    if not (abs(swept) > 0 and abs(current - swept) <= AGREEMENT * abs(swept)):
        raise SegoraError(f"{folder}: {current:.6g} A where the sweep gave {swept:.6g} A")


def measure(root):
    # one run at a time, so that the children's CPU time belongs to the run just waited for
    _, table_seconds = timed(table_run(), root)
    folder, sweep_seconds = timed(sweep_run(), root)
    table = ngspice.read_columns(folder / "sweep.dat", [CURRENT], points=len(VGS_V) * len(VDS_V))
    swept = table[CURRENT].reshape(len(VDS_V), len(VGS_V))

    point_seconds = 0.0
    for index, (column, row) in enumerate((column, row) for row in range(len(VDS_V))
                                          for column in range(len(VGS_V))):
        folder, seconds = timed(point_run(index, VGS_V[column], VDS_V[row]), root)
        point_seconds += seconds
        agree(folder, ngspice.read_figures(folder, ["current"])["current"], swept[row, column])
    return {"points": len(VGS_V) * len(VDS_V), "sweep_seconds": sweep_seconds, "point_seconds": point_seconds,
            "table_points": table_points(), "table_seconds": table_seconds}


def summary(result):
    points = result["points"]
    per_point = result["point_seconds"] / points
    per_table_point = result["table_seconds"] / result["table_points"]
    return [f"table run of {DEVICE} at {CORNER}, 27 C: {result['table_points']} operating points in "
            f"{result['table_seconds']:.2f} s of CPU ({per_table_point * 1e6:.0f} us a point)",
            f"small grid, W {WIDTH_UM} um, L {LENGTH_UM} um, {points} points: one process for the grid "
            f"{result['sweep_seconds']:.2f} s, one process for each point {result['point_seconds']:.2f} s of CPU "
            f"({per_point:.2f} s a point, ratio {result['point_seconds'] / result['sweep_seconds']:.1f})",
            f"CPU time a point, one process a point against the table run: ratio {per_point / per_table_point:.0f}"]
