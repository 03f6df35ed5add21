import dataclasses

# lengths are whole nm on the 5 nm grid, measured from the lower left corner of a device's
# diffusion as the kit's generator (sky130::mos_device) draws it
CONTACT_TO_EDGE = 145  # diffusion contact centre to the diffusion end
GATE_TO_CONTACT = 145  # gate edge to diffusion contact centre
POLY_BELOW = 130  # poly extension past the diffusion
PAD_HALF = 115  # metal1 half height of a gate or diffusion contact pad
WELL_MARGIN = 180  # n-well around a p-channel device


@dataclasses.dataclass(frozen=True)
class Family:
    kind: str  # nmos, pmos or native
    gate_contact: int  # diffusion top to poly contact centre
    device_gap: int  # diffusion to diffusion inside a group
    group_gap: int  # outer edge to outer edge between groups
    ring_clearance: int  # diffusion to tap ring centre line
    strip_offset: int  # poly contact centre to tap strip centre line, clear of licon.9 (0.235 um to p+ implant)
    tap: tuple  # magic types of the tap: contact and diffusion
    ring_procedure: str
    bbox_offset: tuple  # cell bounding box corner, from the diffusion corner

    @property
    def well(self):
        return self.kind == "pmos"

    @property
    def thick(self):
        return self.kind == "native"


FAMILIES = {
    "sky130_fd_pr__nfet_01v8_lvt": Family(
        kind="nmos", gate_contact=275, device_gap=280, group_gap=400, ring_clearance=360, strip_offset=450,
        tap=("psc", "psd"), ring_procedure="sky130::subconn_guard_draw", bbox_offset=(0, -POLY_BELOW)),
    "sky130_fd_pr__pfet_01v8_lvt": Family(
        kind="pmos", gate_contact=320, device_gap=280, group_gap=400, ring_clearance=360, strip_offset=450,
        tap=("nsc", "nsd"), ring_procedure="sky130::nwell_draw",
        bbox_offset=(-WELL_MARGIN, -POLY_BELOW - WELL_MARGIN)),
    # a guard ring cuts the native tip implant (HVNTM) of its neighbours into pieces that must lie
    # 0.7 um apart, hence the wide gap between native groups
    "sky130_fd_pr__nfet_03v3_nvt": Family(
        kind="native", gate_contact=275, device_gap=300, group_gap=600, ring_clearance=470, strip_offset=500,
        tap=("mvpsc", "mvpsd"), ring_procedure="sky130::mvsubconn_guard_draw", bbox_offset=(0, -POLY_BELOW)),
}


@dataclasses.dataclass
class Slot:
    """One generator cell placed in a row: a netlist device, half of a matched device, or a dummy."""
    name: str
    device: str  # netlist instance, or "" for a dummy
    model: str
    finger_width: int
    length: int
    fingers: int
    drain: str
    gate: str
    source: str
    flipped: bool = False
    x: int = 0  # diffusion left edge
    top: int = 0  # diffusion edge on the gate side, from the row's line

    @property
    def foot(self):
        return self.top - self.finger_width

    @property
    def family(self):
        return FAMILIES[self.model]

    @property
    def pitch(self):
        return self.length + 2 * GATE_TO_CONTACT

    @property
    def width(self):
        return self.fingers * self.pitch + 2 * CONTACT_TO_EDGE

    @property
    def dummy(self):
        return not self.device

    def diffusion_contacts(self):
        """(x, net) of each source and drain contact column, left to right."""
        columns = []
        for index in range(self.fingers + 1):
            local = self.fingers - index if self.flipped else index
            net = self.drain if local % 2 == 0 else self.source
            columns.append((self.x + CONTACT_TO_EDGE + index * self.pitch, net))
        return columns

    def parameters(self):
        return {
            "w": _microns(self.finger_width), "l": _microns(self.length), "nf": self.fingers,
            "guard": 0, "topc": 1, "botc": 0, "full_metal": 1,
            "viasrc": 100, "viadrn": 100, "viagate": 100,
        }


def _microns(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")
