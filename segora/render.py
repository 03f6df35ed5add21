import math
from pathlib import Path

import jinja2
import yaml

from . import spec as specification
from .errors import SegoraError

SIZE_KEYS = {"w", "l", "nf"}
SIZING_KEYS = {"block", "method", "devices", "layout", "budget", "knobs", "wiring_ff"}

# drain and source extensions of a sky130 finger, as the kit's schematic symbols count them
DIFFUSION_UM = 0.29


def add_arguments(parser):
    parser.description = "Render the netlist and benches of a block from its sizing into build/."
    parser.add_argument("block", help="block name, as in blocks/BLOCK and specs/BLOCK.yaml")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder (default build)")
    parser.add_argument("--sizing", type=Path, help="sizing file (default blocks/BLOCK/sizing.yaml)")
    parser.set_defaults(run=run)


def run(args):
    for path in render(args.block, args.build, args.sizing):
        print(f"wrote {path}")


def read_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise SegoraError(f"{path}: no such sizing file")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise SegoraError(f"{path}: not valid YAML ({str(error).splitlines()[0]})") from None
    if not isinstance(data, dict) or not isinstance(data.get("devices"), dict) or not data["devices"]:
        raise SegoraError(f"{path}: needs a 'devices' mapping of device names to sizes")
    if unknown := sorted(set(data) - SIZING_KEYS):
        raise SegoraError(f"{path}: unknown key {unknown[0]!r}")
    for name, size in data["devices"].items():
        if not isinstance(size, dict) or not {"w", "l"} <= set(size) or set(size) - SIZE_KEYS:
            raise SegoraError(f"{path}: device {name} takes w, l and optionally nf, and nothing else")
        for key, value in size.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise SegoraError(f"{path}: device {name}: {key} = {value!r} is not a positive number")
        if int(size.get("nf", 1)) != size.get("nf", 1):
            raise SegoraError(f"{path}: device {name}: nf must be a whole number")
    return data


def _number(value):
    return f"{value:.6g}"


def diffusion(width, fingers):
    """Drain and source areas (um2) and perimeters (um) that the layout gives a device of width W in nf fingers."""
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, fingers // 2 + 1
    return {"ad": drains * finger * DIFFUSION_UM, "as": sources * finger * DIFFUSION_UM,
            "pd": 2 * drains * (finger + DIFFUSION_UM), "ps": 2 * sources * (finger + DIFFUSION_UM)}


def instance_size(size):
    """w, l and nf of one device, with the diffusion areas and perimeters that the layout will have."""
    width, length, fingers = size["w"], size["l"], int(size.get("nf", 1))
    words = {"w": width, "l": length, "nf": fingers, **diffusion(width, fingers),
             "nrd": DIFFUSION_UM / width, "nrs": DIFFUSION_UM / width}
    return " ".join(f"{key}={_number(value)}" for key, value in words.items())


def environment(folder):
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(block, build=Path("build"), sizing_path=None):
    folder = Path("blocks") / block
    spec = specification.read(block)
    sizing_path = sizing_path or folder / "sizing.yaml"
    sizing = read_sizing(sizing_path)
    used = set()

    def size(name):
        if name not in sizing["devices"]:
            raise SegoraError(f"{sizing_path}: no size for device {name}")
        used.add(name)
        return instance_size(sizing["devices"][name])

    context = {
        "block": block, "spec": spec, "sizing": sizing, "method": sizing.get("method", "unstated"), "size": size,
        "nfet": spec.devices.nfet, "pfet": spec.devices.pfet, "native": spec.devices.native,
    }
    templates = environment(folder)
    written = []
    try:
        netlist = templates.get_template(f"{block}.spice.j2").render(context)
    except jinja2.TemplateNotFound:
        raise SegoraError(f"{folder}/{block}.spice.j2: no such netlist template") from None
    except jinja2.UndefinedError as error:
        raise SegoraError(f"{folder}/{block}.spice.j2: {error}") from None
    if unused := sorted(set(sizing["devices"]) - used):
        raise SegoraError(f"{sizing_path}: device {unused[0]} is sized but not in the netlist")
    target = build / "netlist" / f"{block}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(netlist)
    written.append(target)

    for template in sorted((folder / "benches").glob("*.sp.j2")):
        try:
            text = templates.get_template(f"benches/{template.name}").render(context)
        except jinja2.UndefinedError as error:
            raise SegoraError(f"{template}: {error}") from None
        target = build / "benches" / block / template.name.removesuffix(".j2")
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        written.append(target)
    return written
