import os
import shutil
import subprocess
from pathlib import Path

from ..errors import SegoraError
from .netlist import read_netlist
from .placement import place
from .plan import read_plan
from .routing import route
from .writer import write_script

MAGIC_MINUTES = 10


def add_arguments(parser):
    parser.description = "Write the Magic script that draws a block, and optionally run it."
    parser.add_argument("block", help="block name, as in blocks/BLOCK/sizing.yaml")
    parser.add_argument("--sizing", type=Path, help="sizing file with the layout section "
                        "(default blocks/BLOCK/sizing.yaml)")
    parser.add_argument("--netlist", type=Path, help="flat netlist (default build/netlist/BLOCK.spice)")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder (default build)")
    parser.add_argument("--run", dest="draw", action="store_true",
                        help="run Magic on the script, writing BUILD/layout/BLOCK.mag and BUILD/gds/BLOCK.gds")
    parser.set_defaults(run=run)


def run(args):
    sizing = args.sizing or Path("blocks") / args.block / "sizing.yaml"
    netlist = args.netlist or args.build / "netlist" / f"{args.block}.spice"
    script = generate(args.block, sizing, netlist, args.build)
    print(f"wrote {script}")
    if args.draw:
        gds = draw(args.block, script)
        print(f"wrote {gds}")


def generate(block, sizing, netlist, build):
    plan = read_plan(sizing)
    circuit = read_netlist(netlist, block)
    rows = place(plan, circuit)
    layout = route(rows, circuit, plan)
    script = Path(build) / "layout" / f"{block}.tcl"
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text(write_script(layout, block, [sizing, netlist]))
    left, bottom, right, top = layout.bbox
    print(f"{block}: {sum(len(row.slots) for row in rows)} generator cells in {len(rows)} rows, "
          f"{(right - left) / 1000:.2f} x {(top - bottom) / 1000:.2f} um = {layout.area:.1f} um2")
    return script


def draw(block, script):
    if shutil.which("magic") is None:
        raise SegoraError("magic is not on PATH; it is needed to draw the layout")
    if "PDK_ROOT" not in os.environ:
        raise SegoraError("PDK_ROOT is not set; magic needs $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise SegoraError(f"{rcfile}: no such file; check PDK_ROOT")

    folder = script.parent.resolve()
    mag = folder / f"{block}.mag"
    gds = folder.parent / "gds" / f"{block}.gds"
    log = folder / f"{block}.magic.log"
    for stale in (mag, gds):
        stale.unlink(missing_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=MAGIC_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SegoraError(f"{script}: magic did not finish in {MAGIC_MINUTES} minutes") from None
    log.write_text(result.stdout)
    problems = [line for line in result.stdout.splitlines()
                if line.startswith(("segora layout:", "Error", "Unrecognized")) or "invalid command" in line]
    if result.returncode or problems or not mag.is_file() or not gds.is_file():
        detail = problems[0] if problems else f"exit status {result.returncode}"
        raise SegoraError(f"{script}: magic failed ({detail}); see {log}")
    return gds
