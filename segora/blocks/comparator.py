import math
import tempfile
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from .. import mismatch as pelgrom
from ..errors import SegoraError
from ..layout.devices import CONTACT_TO_EDGE, FAMILIES, GATE_TO_CONTACT, POLY_BELOW
from ..layout.placement import TAP_HALF
from ..prediction import Prediction, Term
from ..junction import junction
from ..render import diffusion, read_sizing
from ..size import (DIODE, IBIAS, Condition, Sized, Tables, at_condition, device_point, knobs, layout_text,
                    size_all, table_for, write_sizing)

BLOCK = "comparator"
SIZING = Path("blocks") / BLOCK / "sizing.yaml"

# the widths are computed at the operating point of the tuned hand sizing (tt, 27 C, 1.2 V, IBIAS 5 uA, vcm 0.6 V),
# where the lvt tails sit in triode (XTP at 0.11 V, XTN at 0.07 V), so their pairs are sized at the current they
# carry there and the tails at a saturated VDS of the common modes where their pair works. Currents are per
# device; a gm/ID is the target at tt, 27 C, a group name makes a mirror leg of that group at its VGS, and
# {"vgs": V} is a fixed gate drive, for switches and inverters at their on-current
# width of each cross-coupled device over its diode's, the knob that the latch_oversized fault sets three times wider
ALPHA = 0.8

KNOBS = [
    # group             devices           type      L um  gm/ID or rule   current (ratio, of)     VDS V  VSB V
    # bias from IBIAS
    ("reference",       ("XB0",),         "nfet",   2,    12.7,           (1, IBIAS),             DIODE, 0),
    ("pb_sink",         ("XBP",),         "nfet",   2,    "reference",    (0.99, IBIAS),          0.51,  0),
    ("pb_diode",        ("XPB",),         "pfet",   2,    7.6,            (1, "pb_sink"),         DIODE, 0),
    ("vcn_source",      ("XBCN",),        "pfet",   2,    "pb_diode",     (0.515, IBIAS),         0.3,   0),
    ("vcn_diode",       ("XCN",),         "nfet",   4,    4.3,            (1, "vcn_source"),      DIODE, 0),
    ("vcp_sink",        ("XBCP",),        "nfet",   2,    "reference",    (0.455, IBIAS),         0.33,  0),
    ("vcp_diode",       ("XCP",),         "pfet",   2,    4.8,            (1, "vcp_sink"),        DIODE, 0),
    ("vca_source",      ("XBCA",),        "pfet",   2,    "pb_diode",     (0.296, IBIAS),         0.66,  0),
    # XCA sits in triode at VGS = VDS of a few mV; it is sized to drop 25 mV, the first VDS of the tables
    ("vca_diode",       ("XCA",),         "native", 0.5,  {"vgs": 0.025}, (1, "vca_source"),      DIODE, 0.53),
    ("vca_foot",        ("XCA2",),        "nfet",   1,    18.5,           (1, "vca_source"),      DIODE, 0),
    # input pairs and tails; the lvt pairs take L = 0.7 um (0.5 um in the hand sizing) to lower the offset
    ("tail_p",          ("XTP",),         "pfet",   2,    "pb_diode",     (3.9, IBIAS),           0.5,   0),
    ("pair_p",          ("XP1", "XP2"),   "pfet",   0.7,  12.7,           (1.26, IBIAS),          0.79,  0.11),
    ("tail_n",          ("XTN",),         "nfet",   2,    "reference",    (4.5, IBIAS),           0.3,   0),
    ("pair_n",          ("XN1", "XN2"),   "nfet",   0.7,  20.6,           (1.56, IBIAS),          0.83,  0.065),
    ("tail_native",     ("XTA",),         "nfet",   2,    "reference",    (3.13, IBIAS),          0.46,  0),
    ("pair_native",     ("XA1", "XA2"),   "native", 0.9,  17.4,           (0.5, "tail_native"),   0.18,  0.46),
    ("cascode_native",  ("XAC1", "XAC2"), "native", 0.5,  19.9,           (0.5, "tail_native"),   0.26,  0.64),
    # folded cascode and loads. XPF1 and XPF2 at L = 1.2 um get fingers in the 5 um table's bin: at 1 um their
    # 2.28 um fingers fell to the 1 um table, and an ngspice operating point drew 21.1 uA at a bias where that
    # table gives 27.8 uA, which cut XNC1 and XNC2 off at vcm 0.6 V
    ("fold_p",          ("XPF1", "XPF2"), "pfet",   1.2,  "pb_diode",     (5.06, IBIAS),          0.3,   0),
    ("cascode_p",       ("XPC1", "XPC2"), "pfet",   0.35, 8.15,           (1.97, IBIAS),          0.21,  0.3),
    ("fold_n",          ("XNF1", "XNF2"), "nfet",   2,    11.8,           (2.34, IBIAS),          0.305, 0),
    ("cascode_n",       ("XNC1", "XNC2"), "nfet",   0.35, 21.3,           (1.09, IBIAS),          0.38,  0.305),
    ("load",            ("XL1", "XL2"),   "nfet",   0.7,  9.3,            (0.93, IBIAS),          DIODE, 0),
    # load current regulation
    ("sense",           ("XS1", "XS2"),   "nfet",   1.4,  "load",         (0.36, "load"),         0.516, 0),
    ("sq_diode",        ("XQ1",),         "pfet",   1,    7.4,            (0.72, "load"),         DIODE, 0),
    ("cm_source",       ("XQ2",),         "pfet",   1,    "sq_diode",     (0.99, "sq_diode"),     0.6,   0),
    ("cm_sink",         ("XQR",),         "nfet",   2,    "reference",    (0.711, "load"),        0.6,   0),
    # floors and ceilings of the load nodes: replicas at a small current set the gates of the catches, which are
    # off while the load nodes swing with a small input
    ("floor_source",    ("XFB",),         "pfet",   3,    "pb_diode",     (0.1, IBIAS),           0.25,  0),
    ("floor_replica",   ("XFR",),         "nfet",   0.35, 21,             (1, "floor_source"),    DIODE, 0.45),
    ("floor_foot",      ("XFL",),         "nfet",   2,    13,             (1, "floor_source"),    DIODE, 0),
    # XF1 and XF2 both lie between Z1 and Z2, so both conduct when either load node falls to the floor, and each is
    # sized for half the current of one floor
    ("floor",           ("XF1", "XF2"),   "nfet",   0.35, "floor_replica", (1.35, "floor_replica"), 0.5,  0.45),
    ("ceiling_sink",    ("XUS",),         "nfet",   2,    "reference",    (0.1, IBIAS),           0.3,   0),
    ("ceiling_source",  ("XUB",),         "pfet",   3,    "pb_diode",     (0.2, IBIAS),           0.45,  0),
    ("ceiling_foot",    ("XUL",),         "nfet",   3,    11,             (0.5, "ceiling_source"), DIODE, 0),
    ("ceiling_replica", ("XUR",),         "pfet",   0.35, 14,             (1, "ceiling_sink"),    DIODE, 0.45),
    ("ceiling",         ("XU1", "XU2"),   "pfet",   0.35, "ceiling_replica", (0.63, "ceiling_replica"), 0.6, 0.45),
    # hysteresis current and its switches, which drop 25 mV when on; the ratio of hs_source is the first guess
    # that `size` replaces with the one that centres the predicted hysteresis in its window
    ("hs_source",       ("XHS",),         "pfet",   3,    "pb_diode",     (0.1, IBIAS),           0.47,  0),
    ("hs_switch",       ("XH1", "XH2"),   "pfet",   0.35, {"vgs": 0.725}, (1, "hs_source"),       0.025, 0.47),
    # the inverter that makes OB, the complement of OUT, for the gate of XH2, with the switching threshold of
    # XIP and XIN, so that the current is steered as OUT passes the middle
    ("hs_inverter_p",   ("XHP",),         "pfet",   0.35, {"vgs": 1.2},   (8, IBIAS),             0.6,   0),
    ("hs_inverter_n",   ("XHN",),         "nfet",   0.35, {"vgs": 1.2},   (8.8, IBIAS),            0.6,   0),
    # decision stage: the load currents mirrored into pmos diodes and a cross-coupled pair of ALPHA times their
    # width, which share each decision current as 1 to ALPHA
    ("decision_input",  ("XO1", "XO2"),   "nfet",   0.35, "load",         (2.85, "load"),         0.6,   0),
    ("decision_diode",  ("XD1", "XD2"),   "pfet",   0.35, 7,              (1 / (1 + ALPHA), "decision_input"), DIODE, 0),
    ("decision_cross",  ("XX1", "XX2"),   "pfet",   0.35, "decision_diode", (ALPHA, "decision_diode"), 0.45, 0),
    # output stage
    # XE1 and XE4 pull O1 up and down and never conduct together in a held state, so they carry twice the current
    # of XE2 and XE3 for drive without static current, in the same ratio so that O1 stays balanced
    ("output_pull",     ("XE1",),         "pfet",   0.35, "decision_diode", (1.6, "decision_diode"), 0.6,  0),
    # XEL limits the current of XE2 and XE3 while OUT is held high, where D2 carries the whole winning decision
    # current (doc/comparator/design.md, Output stage). It is a leg of the PB mirror sized for its current at about
    # the VDS it has there. At rest it takes some of the gate drive of XE2, so XE2 is sized for 1.0 of the decision
    # diode's current at the diode's VGS instead of 0.8, and XE3 and XE4 keep their sizes for 0.8
    ("output_limit",    ("XEL",),         "pfet",   2,    "pb_diode",     (2.5, IBIAS),           0.14,  0),
    ("output_source",   ("XE2",),         "pfet",   0.35, "decision_diode", (1.0, "decision_diode"), 0.6,  0),
    ("output_diode",    ("XE3",),         "nfet",   0.35, 12,             (0.8, "output_source"), DIODE, 0),
    ("output_mirror",   ("XE4",),         "nfet",   0.35, "output_diode", (2, "output_diode"),    0.6,   0),
    ("inverter_p",      ("XIP",),         "pfet",   0.35, {"vgs": 1.2},   (19, IBIAS),            0.6,   0),
    ("inverter_n",      ("XIN",),         "nfet",   0.35, {"vgs": 1.2},   (22.6, IBIAS),            0.6,   0),
]

# the row of stage_n_z2 and stage_n_z1 is aligned on its diffusion, so its deepest finger sets the row's height.
# XNC1 and XNC2 keep fingers of at most 3 um, as in the hand sizing, because a deeper row stretches the gate stub
# of XCN (L = 4 um) beyond 3 um and the stub becomes wide metal1, which needs 0.28 um to its neighbours (m1.3ab)
FINGER_RULES = {"cascode_n": {"most_um": 3.0}}

# the first group of each part of the netlist, with the comment that heads it in the sizing file
SECTIONS = {
    "reference": "bias from IBIAS",
    "tail_p": "input pairs and tails",
    "fold_p": "folded cascode and loads",
    "sense": "load current regulation",
    "floor_source": "floors and ceilings of the load nodes",
    "hs_source": "hysteresis current",
    "decision_input": "decision stage",
    "output_pull": "output stage",
}

PAIRS = {
    # pair: (tail, the node its drains fold into, polarity)
    "pair_p": ("tail_p", "FN", -1),
    "pair_n": ("tail_n", "FP", 1),
    "pair_native": ("tail_native", "AD", 1),
}

# the least VDS of an input device that carries the signal; a tail is counted down to 50 mV, where it still
# delivers about half its current (XTN ran at 65 mV and 68 % of its current in the hand design's operating point)
LEAST_VDS_V = 0.1
TAIL_LEAST_VDS_V = 0.05
# a pair whose solved current is below this share of its saturated tail current is counted as off
CONDUCTING_SHARE = 0.1
BUDGET_CORNERS = ("ss_cold", "ff_hot")
# the lowest common mode of the project row supply_current_large_input (signoff/comparator.toml), at which the report
# predicts it
LARGE_INPUT_VCM_V = 0.25
CURRENT_CORNER = "ff_hot"
SOLVE_TOLERANCE_V = 1e-6

# nets of the signal path whose wiring the sizer estimates from the layout plan, and the held input of the
# delay bench's large step (LARGE in blocks/comparator/benches/delay.sp.j2)
SIGNAL_NETS = ("FP1", "FP2", "FN1", "FN2", "AD1", "AD2", "Z1", "Z2", "D1", "D2", "E", "O1", "OB", "OUT")
LARGE_STEP_V = 0.1
DELAY_COMMON_MODES_V = (0.05, 0.6, 1.15)

# the layout places every device in a box of its diffusion, contacts and gaps (as segora.layout draws them),
# and the rows need about as much height again for their tap strips and metal1 and metal2 tracks, so the device
# boxes are doubled; the guard rings are added apart
PLACEMENT_FACTOR = 2.0


def models(spec):
    return {"nfet": spec.devices.nfet, "pfet": spec.devices.pfet, "native": spec.devices.native}


def corner_condition(spec, name, vdd=None, ibias_ua=None):
    corner = next((corner for corner in spec.corners if corner.name == name), None)
    if corner is None:
        raise SegoraError(f"{spec.path}: no corner named {name}")
    return Condition(corner.process, corner.temp, corner.vdd if vdd is None else vdd,
                     (spec.bias.nominal_ua if ibias_ua is None else ibias_ua) * 1e-6, name)


def sizing_condition(spec):
    return corner_condition(spec, "tt", spec.supply.nominal_v)


def layout_pairs(layout):
    groups = (layout or {}).get("groups", {}) if isinstance(layout, dict) else {}
    return {device for group in groups.values() if isinstance(group, dict) for device in group.get("pair", ())}


def _solve(update, low, high, where):
    """The voltage v between low and high at which update(v) returns v."""
    def gap(value):
        return update(value) - value

    below, above = gap(low), gap(high)
    if below * above > 0:
        raise SegoraError(f"{where}: no solution between {low:.3g} and {high:.3g} V")
    return brentq(gap, low, high, xtol=SOLVE_TOLERANCE_V)


# the circuit at one condition

@dataclass
class PairState:
    name: str
    current: float  # A per device
    tail_current: float
    saturated: float  # tail current at its own VDS from the knob table
    vgs: float
    vds: float
    vsb: float
    tail_vds: float
    point: dict
    conducting: bool

    @property
    def gm(self):
        return self.point["gm_id"] * self.current if self.conducting else 0.0

    @property
    def gds(self):
        return self.gm * self.point["gds_gm"] if self.conducting else 0.0


def latch_hysteresis(alpha, gds_gm, gm_id_in):
    """Hysteresis in V that a cross-coupled pair of alpha times its diodes' width adds; gm_id_in is the input
    transconductance over the current of one side, and gds_gm the conductance at a decision node over the
    diode's gm. The side that holds its diode on drives the other side's cross device at alpha times its
    current, so the stage trips when the two currents 2 I stand as 1 to alpha, i2 - i1 = 2 I (alpha - 1) /
    (alpha + 1), at an input of 2 (alpha - 1) / ((alpha + 1) gm_id_in), once each way. The node conductances take
    gds_gm from the loop gain alpha, and a pair too weak to latch adds none."""
    excess = alpha - 1 - gds_gm
    if excess <= 0:
        return 0.0
    return 4 * excess / ((alpha + 1) * gm_id_in)


class Circuit:
    """The comparator at one condition: group currents with the regulation loop closed, and node voltages."""

    def __init__(self, sized, tables, condition, wiring=None):
        self.sized, self.tables, self.condition = sized, tables, condition
        self.wiring = dict(wiring or {})  # F on each net of the signal path, from the layout plan
        groups = at_condition(sized, tables, condition)
        # XQ2 carries what XQR sinks and XQ1 what both sense devices carry, which sets the load current
        load = groups["load"].current * groups["cm_sink"].current / groups["cm_source"].current
        for _ in range(2):
            currents = {"load": load, "sq_diode": 2 * groups["sense"].current}
            groups = at_condition(sized, tables, condition, currents)
            load *= groups["cm_sink"].current / groups["cm_source"].current
        self.groups = groups
        self.nodes = self._nodes()
        self._pairs = {}

    def point(self, group, **bias):
        return device_point(self.groups[group], self.tables, self.condition, **bias)

    def _nodes(self):
        groups, vdd = self.groups, self.condition.vdd
        nodes = {"CN": groups["vcn_diode"].vgs, "Z": groups["load"].vgs, "CP": vdd - groups["vcp_diode"].vgs,
                 "FOOT": groups["vca_foot"].vgs}
        cascode_n, cascode_p = groups["cascode_n"], groups["cascode_p"]

        def fn(value):
            return nodes["CN"] - self.point("cascode_n", current=cascode_n.current, vds=max(nodes["Z"] - value, 0.05),
                                            vsb=max(value, 0.0))["vgs"]

        def fp(value):
            return nodes["CP"] + self.point("cascode_p", current=cascode_p.current, vds=max(value - nodes["Z"], 0.05),
                                            vsb=max(vdd - value, 0.0))["vgs"]

        nodes["FN"] = _solve(fn, 0.0, nodes["Z"], f"{self.condition}: FN")
        nodes["FP"] = _solve(fp, nodes["Z"], vdd, f"{self.condition}: FP")
        bias = groups["vca_diode"]
        nodes["CA"] = nodes["FOOT"] + self.point("vca_diode", current=bias.current, vds=DIODE,
                                                 vsb=nodes["FOOT"])["vgs"]
        return nodes

    def drain_of_native(self, current):
        """AD, the source of the native cascode, when it carries `current`."""
        nodes = self.nodes

        def ad(value):
            return nodes["CA"] - self.point("cascode_native", current=current, vds=max(nodes["FP"] - value, 0.05),
                                            vsb=min(max(value, 0.0), 1.0))["vgs"]

        return _solve(ad, 0.0, nodes["FP"], f"{self.condition}: AD")

    def _pair_point(self, name, vcm, current):
        """VGS, VDS, VSB, tail VDS and the point of one device of a pair carrying `current` at `vcm`."""
        vdd = self.condition.vdd
        pair = self.groups[name]
        _, node, polarity = PAIRS[name]
        drain = self.drain_of_native(current) if node == "AD" else self.nodes[node]
        state = {}

        def update(vgs):
            source = vcm + vgs if polarity < 0 else vcm - vgs
            vsb = min(max(vdd - source if polarity < 0 else source, 0.0), 1.0)
            vds = source - drain if polarity < 0 else drain - source
            state.update(source=source, vsb=vsb, vds=vds)
            state["point"] = device_point(pair, self.tables, self.condition, current=current,
                                          vds=min(max(vds, 0.05), 1.75), vsb=vsb)
            return state["point"]["vgs"]

        vgs = _solve(update, -0.6, 1.5, f"{self.condition}: {name} at vcm {vcm:g} V")
        update(vgs)
        tail_vds = vdd - state["source"] if polarity < 0 else state["source"]
        return vgs, state["vds"], state["vsb"], tail_vds, state["point"]

    def tail_current(self, name, vds):
        tail = self.groups[PAIRS[name][0]]
        reference = self.groups[tail.knob.mirror]
        first = 0.025
        if vds <= 0:
            return 0.0
        point = self.point(tail.knob.group, vgs=reference.vgs, vds=max(vds, first))
        return point["id_w"] * tail.width * min(1.0, vds / first)

    def pair(self, name, vcm):
        """The pair at a common mode, with its tail current solved against the tail's own VDS."""
        key = (name, round(vcm, 6))
        if key in self._pairs:
            return self._pairs[key]
        tail = self.groups[PAIRS[name][0]]
        saturated = tail.current

        def gap(total):
            *_, tail_vds, _ = self._pair_point(name, vcm, total / 2)
            return total - self.tail_current(name, tail_vds)

        low, high = saturated * 1e-3, saturated * 1.5
        while True:
            try:
                below = gap(low)
                break
            except SegoraError:
                low *= 3
                if low > 0.3 * saturated:
                    below = None
                    break
        if below is None or below > 0:
            state = PairState(name, 0.0, 0.0, saturated, math.nan, math.nan, math.nan, math.nan, {}, False)
        else:
            total = high if gap(high) < 0 else brentq(gap, low, high, xtol=saturated * 1e-6)
            vgs, vds, vsb, tail_vds, point = self._pair_point(name, vcm, total / 2)
            if not math.isfinite(vds):
                raise SegoraError(f"{self.condition}: {name} at vcm {vcm:g} V carries {total * 1e6:.3g} uA, but its "
                                  f"VDS did not solve")
            conducting = total >= CONDUCTING_SHARE * saturated and vds > 0
            state = PairState(name, total / 2 if conducting else 0.0, total, saturated, vgs, vds, vsb, tail_vds,
                              point, conducting)
        self._pairs[key] = state
        return state

    # figures

    def settled(self, vcm, overdrive):
        """Currents of the decision stage with the input held at the overdrive: the load currents moved apart by
        the signal current, within the ceiling and the floor, and each decision current in its own diode, because
        the cross-coupled device of the winning side has its gate at the losing side, near VDD."""
        groups = self.groups
        load = groups["load"].current
        signal = min(self.folding(vcm)["gm_eff"] * overdrive / 2, load)
        ratio = groups["decision_input"].current / load
        return {"winning": ratio * (load + signal), "losing": ratio * (load - signal), "signal": signal}

    def supply(self, vcm, output, overdrive):
        """Supply current in A with the output settled high or low, and its terms. The floors take their current
        from the other load node and a ceiling that conducts takes its current from a load node, so neither draws
        from the supply. With OUT low the output mirror is counted as off, because XE2 then carries the current of
        the losing side. The decision currents are counted at rest, where the sizing sets them."""
        groups = self.groups
        terms = {
            "ibias": self.condition.ibias,
            "XPB": groups["pb_diode"].current, "XBCN": groups["vcn_source"].current,
            "XCP": groups["vcp_diode"].current, "XBCA": groups["vca_source"].current,
            "XTP": self.pair("pair_p", vcm).tail_current,
            "XPF1+XPF2": 2 * groups["fold_p"].current,
            "XQ1+XQ2": groups["sq_diode"].current + groups["cm_source"].current,
            "XFB": groups["floor_source"].current, "XUB": groups["ceiling_source"].current,
            "XHS": groups["hs_source"].current,
            "XO1+XO2": 2 * groups["decision_input"].current,
        }
        if output == "high":
            terms["XE2"] = self.output_current(self.settled(vcm, overdrive)["winning"])
        return sum(terms.values()), terms

    def output_current(self, winning):
        """Current of XE2 and XE3 with D2 holding the winning decision current: its share by width, up to the
        current of XEL at the VDS of its knob, which is about what XEL passes while OUT is held high."""
        groups = self.groups
        share = groups["output_source"].width / groups["decision_diode"].width
        return min(winning * share, groups["output_limit"].current)

    def folding(self, vcm):
        """Share of each pair's signal current that reaches the load nodes, and the conductances that set it."""
        groups = self.groups
        pair_p, pair_n, native = (self.pair(name, vcm) for name in PAIRS)

        def conductances(group):
            item = groups[group]
            gm = item.point["gm_id"] * item.current
            return gm, gm * item.point["gmb_gm"], gm * item.point["gds_gm"]

        gm_pc, gmb_pc, gds_pc = conductances("cascode_p")
        gm_nc, gmb_nc, gds_nc = conductances("cascode_n")
        gm_ac, gmb_ac, gds_ac = conductances("cascode_native")
        gm_l, _, gds_l = conductances("load")
        gds_pf = conductances("fold_p")[2]
        gds_nf = conductances("fold_n")[2]
        gds_a = native.gds
        through_ac = gm_ac + gmb_ac + gds_ac
        through_pc = gm_pc + gmb_pc + gds_pc
        through_nc = gm_nc + gmb_nc + gds_nc
        fp = gds_pf + pair_n.gds + gds_ac * gds_a / (through_ac + gds_a)
        fn = gds_nf + pair_p.gds
        out_pc = gds_pc * fp / (through_pc + fp)
        out_nc = gds_nc * fn / (through_nc + fn)
        share_fp = 1 / (1 + fp * (1 + gds_pc / (gm_l + gds_l + out_nc)) / through_pc)
        share_fn = 1 / (1 + fn * (1 + gds_nc / (gm_l + gds_l + out_pc)) / through_nc)
        share_ac = through_ac / (through_ac + gds_a)
        shares = {"pair_p": share_fn, "pair_n": share_fp, "pair_native": share_fp * share_ac}
        gm = {name: self.pair(name, vcm).gm for name in PAIRS}
        return {"gm": gm, "shares": shares, "gm_eff": sum(gm[name] * shares[name] for name in PAIRS),
                "g_fp": fp, "g_fn": fn, "g_z": gm_l + gds_l + out_pc + out_nc}

    def hysteresis(self, vcm):
        """Hysteresis in V, and its terms in uA and uS."""
        folded = self.folding(vcm)
        current = self.groups["hs_source"].current
        if folded["gm_eff"] <= 0:
            raise SegoraError(f"{self.condition}: no input pair conducts at vcm {vcm:g} V")
        groups = self.groups
        diode, cross = groups["decision_diode"], groups["decision_cross"]
        alpha = cross.width / diode.width
        gm_diode = diode.point["gm_id"] * diode.current
        gds = sum(item.point["gm_id"] * item.current * item.point["gds_gm"]
                  for item in (diode, cross, groups["decision_input"]))
        gm_id_in = folded["gm_eff"] / groups["load"].current
        latch = latch_hysteresis(alpha, gds / gm_diode, gm_id_in)
        terms = {"i_h_ua": current * 1e6, "gm_us": {name: value * 1e6 for name, value in folded["gm"].items()},
                 "shares": folded["shares"], "gm_eff_us": folded["gm_eff"] * 1e6, "g_fp_us": folded["g_fp"] * 1e6,
                 "g_fn_us": folded["g_fn"] * 1e6, "g_z_us": folded["g_z"] * 1e6, "alpha": alpha,
                 "gds_gm": gds / gm_diode, "gm_id_in": gm_id_in, "latch_mv": latch * 1e3}
        return 2 * current / folded["gm_eff"] + latch, terms

    def capacitance(self, node, swings):
        """Capacitance at a node from the tables' cgg and cgd of the devices on it, with the gate-drain part
        scaled by the swings of both ends (Miller); junctions and wiring are not counted."""
        total, parts = 0.0, {}
        for group, terminal, other in CONNECTIONS[node]:
            item = self.groups[group]
            cgg, cgd = item.point["cgg_w"] * item.width, item.point["cgd_w"] * item.width
            if terminal == "gate":
                value = cgg + (cgd * swings[other] / swings[node] if other else 0.0)
            elif terminal == "drain":
                value = cgd * (1 + swings[other] / swings[node])
            else:
                value = cgg - cgd
            parts[f"{group}.{terminal}"] = parts.get(f"{group}.{terminal}", 0.0) + value
            total += value
        return total, parts

    def drive(self, group, vgs, vds):
        item = self.groups[group]
        return self.point(group, vgs=vgs, vds=vds)["id_w"] * item.width

    def levels(self):
        """Rest voltage of each node of the signal path, which sets the reverse bias of its junctions."""
        groups, vdd = self.groups, self.condition.vdd
        found = {"FP": self.nodes["FP"], "FN": self.nodes["FN"], "Z": self.nodes["Z"],
                 "AD": self.nodes["CA"] - groups["cascode_native"].vgs, "D": vdd - groups["decision_diode"].vgs}
        found = {f"{node}{side}": level for node, level in found.items() for side in (1, 2)}
        return {**found, "E": groups["output_diode"].vgs, "O1": vdd / 2, "OUT": vdd / 2}

    def junctions(self, node):
        """Junction capacitance in F of the drains and sources on a node, from the junction table at the node's
        rest voltage; a diode's drain is on the node with its gate."""
        vdd = self.condition.vdd
        level = self.levels()[node]
        total = 0.0
        for group, terminal, other in CONNECTIONS[node]:
            if terminal == "gate" and other is not None:
                continue
            item = self.groups[group]
            shape = diffusion(item.width, item.nf)
            area, perimeter = (shape["as"], shape["ps"]) if terminal == "source" else (shape["ad"], shape["pd"])
            reverse = vdd - level if "pfet" in item.device else level
            total += junction(item.device, self.condition.corner, self.condition.temperature, area, perimeter,
                              min(max(reverse, 0.0), vdd), width_um=item.width, fingers=item.nf)
        return total

    def node_capacitance(self, node, swings):
        """Device part (the tables' cgg and cgd and the junctions) and wiring of the layout plan's estimate, in F,
        and the device part alone."""
        device = self.capacitance(node, swings)[0] + self.junctions(node)
        return device + self.wiring.get(node, 0.0), device

    def _held_cross_vds(self, vsg_win, losing):
        """VDS of the cross-coupled device of the losing side, whose gate sits at the winning decision node, while
        it carries the losing decision current alone: the losing diode is then off."""
        cross = self.groups["decision_cross"]
        vdd = self.condition.vdd

        def current(vds):
            return self.point("decision_cross", vgs=vsg_win, vds=vds)["id_w"] * cross.width

        # below the first step of the tables the device is a resistor
        first = 0.025
        if current(vdd) <= losing:
            return vdd
        if current(first) >= losing:
            return first * losing / current(first)
        return brentq(lambda vds: current(vds) - losing, first, vdd, xtol=SOLVE_TOLERANCE_V)

    def delay(self, vcm, edge, overdrive, load, held=None):
        """Propagation delay in s for the output rising or falling after the input steps from -held to +overdrive
        (the held input is the overdrive for the small step), and the terms of each stage.

        The stages follow the signal path. The folding nodes add their time constants, weighted by the share of
        gm_eff that passes each, after a folding node that the held input drove out of its range has recovered
        at the current of its cascode. The load nodes cross from the held state with the time constant C_Z / G_Z,
        or slew from the floor to the middle of the window of floor and ceiling where the held input clamped
        them. Every later node slews from its held level to the level where the next stage switches, with the
        mean of the current that it has as the node before it switches and the current that it has once the
        input has settled, because that current grows from the crossing of the stage before. The decision nodes
        regenerate after they cross where the cross-coupled pair is wide enough to latch. With OUT rising, D2
        falls, E rises and XE4 pulls O1 down; with OUT falling, D1 falls and XE1 pulls O1 up."""
        held = overdrive if held is None else held
        vdd = self.condition.vdd
        groups = self.groups
        folded = self.folding(vcm)
        gm_eff, hysteresis = folded["gm_eff"], groups["hs_source"].current
        excess = gm_eff * overdrive - hysteresis
        if excess <= 0:
            raise SegoraError(f"{self.condition}: at vcm {vcm:g} V the overdrive of {overdrive * 1e3:g} mV steers "
                              f"{gm_eff * overdrive * 1e6:.3g} uA, under the hysteresis current "
                              f"{hysteresis * 1e6:.3g} uA")
        swings = {node: 1.0 for node in CONNECTIONS}
        swings.update({None: 0.0, "quiet": 0.0, "O1": vdd, "OUT": vdd})
        terms, total = {}, 0.0

        def stage(name, capacitance, swing, current, device=None):
            nonlocal total
            if current <= 0:
                raise SegoraError(f"{self.condition}: node {name} has no current to switch it ({current:.3g} A)")
            time = capacitance * swing / current
            terms[name] = {"c_ff": capacitance * 1e15, "dv_v": swing, "i_ua": current * 1e6, "t_ns": time * 1e9}
            if device is not None:
                terms[name]["wire_ff"] = (capacitance - device) * 1e15
            total += time

        def node(name, edge_node=None):
            if edge_node is not None:
                return self.node_capacitance(edge_node, swings)
            both = [self.node_capacitance(f"{name}{side}", swings) for side in (1, 2)]
            return max(both)

        # folding nodes
        def through(group):
            item = groups[group]
            gm = item.point["gm_id"] * item.current
            return gm * (1 + item.point["gmb_gm"] + item.point["gds_gm"])

        c_fp, _ = node("FP")
        c_fn, _ = node("FN")
        c_ad, _ = node("AD")
        tau = {"FP": c_fp / through("cascode_p"), "FN": c_fn / through("cascode_n"),
               "AD": c_ad / through("cascode_native")}
        paths = {"pair_n": tau["FP"], "pair_p": tau["FN"], "pair_native": tau["AD"] + tau["FP"]}
        fold = sum(folded["gm"][name] * folded["shares"][name] * paths[name] for name in PAIRS) / gm_eff
        terms["fold"] = {"t_ns": fold * 1e9, "tau_fp_ns": tau["FP"] * 1e9, "tau_fn_ns": tau["FN"] * 1e9,
                         "tau_ad_ns": tau["AD"] * 1e9}
        total += fold

        # a folding node that the held input overdrives leaves its range and recovers first: the pairs that fold
        # into it take more than its cascode carries at rest. FN is left out, because at vcm 0.05 V, where the
        # pmos pair alone folds into it, the extracted layout of commit 5b26c89 held FN1 and FN2 within 40 mV of
        # their rest through the large step at tt
        def steered(name):
            pair = self.pair(name, vcm)
            return min(folded["gm"][name] * held, pair.tail_current) / 2 if pair.conducting else 0.0

        # held against a folding node that has left its range, a load node sits where the floor sources the nmos
        # cascode's current, and the other one where its diode takes the pmos cascode's current
        fk = groups["floor_foot"].vgs + groups["floor_replica"].vgs
        # the two floors, both between Z1 and Z2, share that current
        floor = fk - self.point("floor", current=groups["cascode_n"].current / 2, vds=vdd / 2)["vgs"]
        ceiling = self.point("load", current=groups["cascode_p"].current, vds=DIODE)["vgs"]

        # a folding node falls until the devices that fold into it leave saturation
        def bottom(name):
            pair = self.pair(name, vcm)
            if name == "pair_native":
                cascode = groups["cascode_native"]
                point = self.point("cascode_native", current=2 * cascode.current, vds=0.3, vsb=0.5)
                return self.nodes["CA"] - point["vgs"] + point["vdsat"]
            point = self.point(name, current=pair.tail_current, vds=0.3, vsb=0.1)
            return vcm - point["vgs"] + point["vdsat"]

        recovery = []
        if steered("pair_n") + steered("pair_native") > groups["cascode_p"].current:
            low = max(bottom(name) for name in ("pair_n", "pair_native") if self.pair(name, vcm).conducting)
            recovery.append(("FP", c_fp, self.nodes["FP"] - low, groups["cascode_p"].current))
        recovery = [item for item in recovery if item[2] > 0]
        for name, capacitance, swing, current in recovery:
            stage(f"{name} recovery", capacitance, swing, current)

        # load nodes
        c_z, device_z = node("Z")
        g_z = folded["g_z"]
        holding = gm_eff * held + hysteresis
        window = ceiling - floor
        if holding / g_z < window:
            time = c_z / g_z * math.log((holding + excess) / excess)
            terms["Z"] = {"c_ff": c_z * 1e15, "wire_ff": (c_z - device_z) * 1e15, "dv_v": holding / g_z / 2,
                          "i_ua": excess / 2 * 1e6, "t_ns": time * 1e9}
            total += time
        else:
            # at the floor the diode load is nearly off, so the node charges with the load current and its share of
            # the excess, and by the middle of the window with its share of the excess alone
            stage("Z", c_z, window / 2, groups["load"].current / 2 + excess / 2, device_z)

        # decision nodes
        alpha = groups["decision_cross"].width / groups["decision_diode"].width
        rest = groups["decision_input"].current
        final, before = self.settled(vcm, overdrive), self.settled(vcm, held)

        def vsg(current):
            return self.point("decision_diode", current=current, vds=DIODE)["vgs"]

        crossing = vsg(rest / (1 + alpha))
        cross_vds = self._held_cross_vds(vsg(before["winning"]), before["losing"])
        swing_d = max(crossing - cross_vds, 0.0)
        current_d = ((1 - alpha) * rest + final["winning"] - alpha * final["losing"]) / 2
        decision = "D2" if edge == "rise" else "D1"
        c_d, device_d = node(None, decision)
        stage(decision, c_d, swing_d, current_d, device_d)
        diode = groups["decision_diode"]
        gm_d = diode.point["gm_id"] * diode.current
        loop = alpha - 1 - diode.point["gds_gm"]
        if loop > 0:
            start = final["signal"] * groups["decision_input"].current / groups["load"].current / gm_d
            growth = c_d / (gm_d * loop)
            time = growth * math.log(max(swing_d / start, 1.0))
            terms["regeneration"] = {"tau_ns": growth * 1e9, "t_ns": time * 1e9}
            total += time

        # output stage: XE2 carries its share of the winning decision current into XE3, up to what XEL passes, XE4
        # sinks that times its ratio to XE3, and XE1 sources its own share; E rises to where XE3 carries its
        # current at rest
        source = groups["output_source"]
        output = self.output_current(final["winning"])
        pull = final["winning"] * groups["output_pull"].width / diode.width
        sink = output * groups["output_mirror"].width / groups["output_diode"].width
        if edge == "rise":
            leak = self.point("output_source", vgs=cross_vds, vds=vdd / 2)["id_w"] * source.width
            low = self.point("output_diode", current=max(leak, 1e-12), vds=DIODE)["vgs"]
            high = self.point("output_diode", current=groups["output_diode"].current, vds=DIODE)["vgs"]
            c_e, device_e = node(None, "E")
            stage("E", c_e, max(high - low, 0.0), output / 2, device_e)
        c_o, device_o = node(None, "O1")
        stage("O1", c_o, vdd / 2, (sink if edge == "rise" else pull) / 2, device_o)
        inverter = "inverter_p" if edge == "rise" else "inverter_n"
        c_out, device_out = node(None, "OUT")
        stage("OUT", c_out + load, vdd / 2, self.drive(inverter, vdd, vdd / 2) / 2, device_out + load)
        terms["gm_eff_us"] = gm_eff * 1e6
        terms["g_z_us"] = g_z * 1e6
        terms["i_h_ua"] = hysteresis * 1e6
        return total, terms

    def offset(self, vcm, coefficients):
        """Input-referred offset sigma in V: Pelgrom sum of the pairs, folding sources and loads."""
        folded = self.folding(vcm)
        groups = self.groups
        entries = []
        for name in PAIRS:
            state = self.pair(name, vcm)
            if state.conducting:
                entries.append((name, groups[name], state.gm, state.current, folded["shares"][name]))
        for name, share in (("fold_p", folded["shares"]["pair_n"]), ("fold_n", folded["shares"]["pair_p"]),
                            ("load", 1.0)):
            item = groups[name]
            entries.append((name, item, item.point["gm_id"] * item.current, item.current, share))
        terms, total = {}, 0.0
        for name, item, gm, current, share in entries:
            found = coefficients[item.device]
            area = item.width * item.knob.length
            sigma_vt = found.avt_mv_um * 1e-3 / math.sqrt(area)
            sigma_beta = found.abeta_pct_um * 1e-2 / math.sqrt(area)
            sigma = share * math.hypot(gm * sigma_vt, current * sigma_beta)
            terms[name] = {"sigma_i_na": sigma * 1e9, "share": share, "area_um2": area}
            total += sigma ** 2
        return math.sqrt(total) / folded["gm_eff"], terms


# the hysteresis switches move their gates only after the load nodes have settled, and the floors and ceilings
# are off while the input is small, so they add no Miller capacitance to the transition
CONNECTIONS = {
    # node: (group, terminal on the node, the device's other node that moves); None for a diode
    "FP1": [("pair_n", "drain", "quiet"), ("cascode_native", "drain", "quiet"), ("fold_p", "drain", "quiet"),
            ("cascode_p", "source", None)],
    "FP2": [("pair_n", "drain", "quiet"), ("cascode_native", "drain", "quiet"), ("fold_p", "drain", "quiet"),
            ("cascode_p", "source", None)],
    "FN1": [("pair_p", "drain", "quiet"), ("fold_n", "drain", "quiet"), ("cascode_n", "source", None)],
    "FN2": [("pair_p", "drain", "quiet"), ("fold_n", "drain", "quiet"), ("cascode_n", "source", None)],
    "AD1": [("pair_native", "drain", "quiet"), ("cascode_native", "source", None)],
    "AD2": [("pair_native", "drain", "quiet"), ("cascode_native", "source", None)],
    "Z1": [("load", "gate", None), ("sense", "gate", "quiet"), ("decision_input", "gate", "D1"),
           ("cascode_p", "drain", "quiet"), ("cascode_n", "drain", "quiet"), ("hs_switch", "drain", "quiet"),
           ("floor", "source", None), ("ceiling", "source", None)],
    "Z2": [("load", "gate", None), ("sense", "gate", "quiet"), ("decision_input", "gate", "D2"),
           ("cascode_p", "drain", "quiet"), ("cascode_n", "drain", "quiet"), ("hs_switch", "drain", "quiet"),
           ("floor", "source", None), ("ceiling", "source", None)],
    "D1": [("decision_diode", "gate", None), ("decision_cross", "drain", "D2"), ("decision_cross", "gate", "D2"),
           ("decision_input", "drain", "Z1"), ("output_pull", "gate", "O1")],
    "D2": [("decision_diode", "gate", None), ("decision_cross", "drain", "D1"), ("decision_cross", "gate", "D1"),
           ("decision_input", "drain", "Z2"), ("output_source", "gate", "quiet")],
    "E": [("output_diode", "gate", None), ("output_mirror", "gate", "O1"), ("output_source", "drain", "quiet")],
    "O1": [("inverter_p", "gate", "OUT"), ("inverter_n", "gate", "OUT"),
           ("output_pull", "drain", "D1"), ("output_mirror", "drain", "E")],
    "OUT": [("hs_switch", "gate", "quiet"), ("hs_inverter_p", "gate", "quiet"), ("hs_inverter_n", "gate", "quiet"),
            ("inverter_p", "drain", "O1"), ("inverter_n", "drain", "O1")],
}


# budgets

def window(circuit, name):
    """Common-mode span in which a pair at half its saturated tail current keeps its tail at TAIL_LEAST_VDS_V and
    its own VDS at LEAST_VDS_V or more, with the numbers at both ends."""
    vdd = circuit.condition.vdd
    pair, tail = circuit.groups[name], circuit.groups[PAIRS[name][0]]
    _, node, polarity = PAIRS[name]
    current = tail.current / 2
    tail_vds = TAIL_LEAST_VDS_V
    drain = circuit.drain_of_native(current) if node == "AD" else circuit.nodes[node]

    def gate(source, vds):
        vsb = vdd - source if polarity < 0 else source
        point = device_point(pair, circuit.tables, circuit.condition, current=current, vds=max(vds, 0.05),
                             vsb=min(max(vsb, 0.0), 1.0))
        return source - point["vgs"] if polarity < 0 else source + point["vgs"], point["vgs"]

    if polarity < 0:
        low, vgs_low = gate(drain + LEAST_VDS_V, LEAST_VDS_V)
        source = vdd - tail_vds
        high, vgs_high = gate(source, source - drain)
        fold_vds = drain
    else:
        low, vgs_low = gate(tail_vds, drain - tail_vds)
        high, vgs_high = gate(drain - LEAST_VDS_V, LEAST_VDS_V)
        fold_vds = vdd - circuit.nodes["FP"]
    record = {"vgs_v": [vgs_low, vgs_high], "tail_vds_v": tail_vds, "fold_vds_v": fold_vds, "window_v": [low, high]}
    if node == "AD":
        record["cascode_vds_v"] = circuit.nodes["FP"] - drain
    return record


def common_modes(spec, vdd):
    """The lowest and highest input common mode at a supply."""
    low, high = spec.stimulus.common_mode_range_v
    # the range is written for the nominal supply; at another supply its top keeps its distance from VDD
    return low, round(high - spec.supply.nominal_v + vdd, 6)


def gaps(windows, low, high):
    """Parts of [low, high] that no window covers, as [start, end] pairs."""
    found, reached = [], low
    for start, end in sorted(windows):
        if start > reached:
            found.append([reached, min(start, high)])
        reached = max(reached, end)
        if reached >= high:
            break
    if reached < high:
        found.append([reached, high])
    return [gap for gap in found if gap[1] > gap[0]]


def vgs_budget(sized, tables, spec, circuits):
    record, problems = {}, []
    for corner in BUDGET_CORNERS:
        for vdd in (spec.supply.range_v[0], spec.supply.nominal_v):
            condition = corner_condition(spec, corner, vdd)
            circuit = circuits(condition)
            windows = {name: window(circuit, name) for name in PAIRS}
            uncovered = gaps([item["window_v"] for item in windows.values()], *common_modes(spec, vdd))
            record[f"{corner}_{vdd:g}v"] = {**windows, "uncovered_v": uncovered}
            if uncovered:
                spans = ", ".join(f"{name} {item['window_v'][0]:.3f} to {item['window_v'][1]:.3f} V"
                                  for name, item in windows.items())
                problems.append(f"VGS budget at {condition}: no pair carries the signal from "
                                f"{', '.join(f'{start:.3f} to {end:.3f} V' for start, end in uncovered)} "
                                f"(windows: {spans})")
    return record, problems


def vds_budget(sized, tables, spec, circuits):
    record, problems = {}, []
    conditions = [corner_condition(spec, corner.name) for corner in spec.corners]
    conditions += [corner_condition(spec, corner, spec.supply.range_v[0]) for corner in BUDGET_CORNERS]
    for condition in conditions:
        circuit = circuits(condition)
        entry = {}
        for vcm in common_modes(spec, condition.vdd):
            found = {}
            for name in PAIRS:
                state = circuit.pair(name, vcm)
                found[name] = state.vds if state.conducting else "off"
                if state.conducting and not math.isfinite(state.vds):
                    problems.append(f"VDS budget at {condition}, vcm {vcm:g} V: {name} conducts with no VDS solved")
                elif state.conducting and state.vds < LEAST_VDS_V:
                    problems.append(f"VDS budget at {condition}, vcm {vcm:g} V: {name} conducts with VDS "
                                    f"{state.vds:.3f} V, under {LEAST_VDS_V:g} V")
            if all(value == "off" for value in found.values()):
                problems.append(f"VDS budget at {condition}, vcm {vcm:g} V: no input pair conducts")
            entry[f"vcm_{vcm:g}"] = found
        record[f"{condition.name}_{condition.vdd:g}v"] = entry
    return record, problems


def supply_limit(spec):
    limits = [limit.max for limit in spec.limits if limit.figure in ("supply.idd_high_ua", "supply.idd_low_ua")
              and limit.max is not None and not limit.stretch]
    if not limits:
        raise SegoraError(f"{spec.path}: no supply-current limit to hold the current budget to")
    return min(limits) * 1e-6


def largest_input(spec):
    """The largest differential input in V that the common-mode range allows, one input at each end: it steers the
    whole load current to one side."""
    low, high = spec.stimulus.common_mode_range_v
    return high - low


def current_budget(sized, tables, spec, circuits):
    """Supply current in both output states at tt (nominal IBIAS) and at ff_hot with the highest IBIAS and supply,
    at the lowest common mode, where the PMOS tail runs saturated, with the input held at the overdrive and at the
    largest difference that the common-mode range allows, which steers the whole load current to one side."""
    limit = supply_limit(spec)
    record, problems = {"limit_ua": limit * 1e6}, []
    cases = [corner_condition(spec, "tt"),
             corner_condition(spec, CURRENT_CORNER, spec.supply.range_v[1], spec.bias.range_ua[1])]
    inputs = {"": spec.stimulus.overdrive_mv * 1e-3, "_large_input": largest_input(spec)}
    for condition in cases:
        circuit = circuits(condition)
        vcm = common_modes(spec, condition.vdd)[0]
        entry = {"ibias_ua": condition.ibias * 1e6, "vdd_v": condition.vdd, "vcm_v": vcm}
        for suffix, overdrive in inputs.items():
            for output in ("high", "low"):
                total, terms = circuit.supply(vcm, output, overdrive)
                entry[output + suffix] = {"total_ua": total * 1e6,
                                          **{key: value * 1e6 for key, value in terms.items()}}
                if total > limit:
                    problems.append(f"current budget at {condition}, output {output}, input {overdrive * 1e3:g} mV: "
                                    f"{total * 1e6:.1f} uA is over the {limit * 1e6:g} uA limit")
        record[condition.name] = entry
    return record, problems


# V_H = 2 I_H / gm_eff is proportional to the hysteresis current I_H, while gm_eff, with the node conductances
# counted, moves with the corner and the common mode by a factor of about 4. The sizer therefore sets I_H so that
# the geometric mean of the least and greatest predicted V_H, over the eight corners at nominal supply and these
# common modes, lies at the geometric centre of the specification's window. They are the common modes of the
# locked rows (0.05, 0.6 and 1.15 V) and of the sweep rows between them.
HYSTERESIS_GROUP = "hs_source"
HYSTERESIS_COMMON_MODES_V = (0.05, 0.2, 0.4, 0.6, 0.8, 1.0, 1.15)


def hysteresis_window(spec):
    """The binding hysteresis window of the specification, in V."""
    limit = _figure(spec, "hyst.hyst_mv")
    if limit is None or not limit.min or not limit.max or limit.min >= limit.max:
        raise SegoraError(f"{spec.path}: no binding hysteresis row with a lower and an upper limit to centre on")
    return limit.min * 1e-3, limit.max * 1e-3


def hysteresis_range(values):
    """The least and the greatest of {(corner, vcm): V_H}, each as (key, value); the first key on a tie."""
    least = binding(values, float, largest=False)
    greatest = binding(values, float)
    return (least, values[least]), (greatest, values[greatest])


def centred_ratio(ratio, least, greatest, window):
    """The current ratio of I_H that moves sqrt(least greatest) to sqrt(low high), to three significant digits;
    V_H is proportional to I_H, so one step gives it."""
    low, high = window
    if least <= 0 or greatest < least:
        raise SegoraError(f"hysteresis range {least * 1e3:g} to {greatest * 1e3:g} mV cannot be centred")
    return float(f"{ratio * math.sqrt(low * high / (least * greatest)):.3g}")


def hysteresis_values(spec, circuits):
    """{(corner, vcm): (V_H, terms)} over the corners at nominal supply and the common modes of the centring."""
    values = {}
    for corner in spec.corners:
        circuit = circuits(corner_condition(spec, corner.name))
        for vcm in HYSTERESIS_COMMON_MODES_V:
            values[corner.name, vcm] = circuit.hysteresis(vcm)
    return values


def hysteresis_span(spec, circuits):
    """The least and the greatest predicted hysteresis, each as ((corner, vcm), V_H)."""
    return hysteresis_range({key: value[0] for key, value in hysteresis_values(spec, circuits).items()})


def hysteresis_budget(sized, tables, spec, circuits):
    """The predicted hysteresis over the corners and common modes, held to the specification's window."""
    low, high = hysteresis_window(spec)
    low_vcm, high_vcm = common_modes(spec, spec.supply.nominal_v)
    if (HYSTERESIS_COMMON_MODES_V[0], HYSTERESIS_COMMON_MODES_V[-1]) != (low_vcm, high_vcm):
        raise SegoraError(f"{spec.path}: the common-mode range {low_vcm:g} to {high_vcm:g} V is not the one the "
                          f"hysteresis current is centred over")
    (least_at, least), (greatest_at, greatest) = hysteresis_span(spec, circuits)
    knob = sized[HYSTERESIS_GROUP].knob
    record = {"window_mv": [low * 1e3, high * 1e3], "centre_mv": math.sqrt(low * high) * 1e3,
              "current": {"ratio": knob.current[0], "of": knob.current[1]},
              "common_modes_v": list(HYSTERESIS_COMMON_MODES_V),
              "least": {"mv": least * 1e3, "corner": least_at[0], "vcm_v": least_at[1]},
              "greatest": {"mv": greatest * 1e3, "corner": greatest_at[0], "vcm_v": greatest_at[1]}}
    problems = []
    if least < low:
        problems.append(f"hysteresis budget: {least * 1e3:.4g} mV at {least_at[0]}, vcm {least_at[1]:g} V is under "
                        f"the {low * 1e3:g} mV limit")
    if greatest > high:
        problems.append(f"hysteresis budget: {greatest * 1e3:.4g} mV at {greatest_at[0]}, vcm {greatest_at[1]:g} V "
                        f"is over the {high * 1e3:g} mV limit")
    return record, problems


def with_hysteresis_ratio(rows, ratio):
    """The knob rows with the current ratio of the hysteresis source replaced."""
    found, changed = False, []
    for row in rows:
        if row[0] == HYSTERESIS_GROUP:
            found = True
            row = (*row[:5], (ratio, row[5][1]), *row[6:])
        changed.append(row)
    if not found:
        raise SegoraError(f"the knob table has no group {HYSTERESIS_GROUP} to set the hysteresis current with")
    return changed


def budgets(sized, tables, spec):
    cache = {}

    def circuits(condition):
        if condition not in cache:
            cache[condition] = Circuit(sized, tables, condition)
        return cache[condition]

    record, problems = {}, []
    for name, check in (("vgs", vgs_budget), ("vds", vds_budget), ("current", current_budget),
                        ("hysteresis", hysteresis_budget)):
        found, missed = check(sized, tables, spec, circuits)
        record[name] = found
        problems += missed
    return record, problems


# sizing

@dataclass
class Result:
    sized: dict
    budget: dict
    path: Path

    def summary(self):
        lines = [f"{'group':22} {'devices':12} {'L':>5} {'W':>7} {'nf':>3} {'I uA':>8} {'gm/ID':>6} {'VGS':>6}"]
        for group, item in self.sized.items():
            lines.append(f"{group:22} {','.join(item.knob.devices):12} {item.knob.length:5g} {item.width:7.2f} "
                         f"{item.nf:3d} {item.current * 1e6:8.3f} {item.point['gm_id']:6.2f} {item.vgs:6.3f}")
        for name, entry in self.budget["current"].items():
            if isinstance(entry, dict):
                lines.append(f"current budget at {name}: {entry['high']['total_ua']:.1f} uA high, "
                             f"{entry['low']['total_ua']:.1f} uA low (limit {self.budget['current']['limit_ua']:g} uA)")
        hysteresis = self.budget["hysteresis"]
        least, greatest = hysteresis["least"], hysteresis["greatest"]
        lines.append(f"hysteresis current {hysteresis['current']['ratio']:g} x {hysteresis['current']['of']}: "
                     f"{least['mv']:.2f} mV ({least['corner']}, vcm {least['vcm_v']:g} V) to {greatest['mv']:.2f} mV "
                     f"({greatest['corner']}, vcm {greatest['vcm_v']:g} V), window {hysteresis['window_mv'][0]:g} "
                     f"to {hysteresis['window_mv'][1]:g} mV")
        delay = self.budget.get("delay")
        if delay:
            for key, entry in delay.items():
                if isinstance(entry, dict):
                    lines.append(f"predicted delay, {key.replace('_', ', ')}: {entry['ns']:.2f} ns ({entry['corner']}, "
                                 f"vcm {entry['vcm_v']:g} V), limit {delay['limit_ns']:g} ns")
        return lines


def knob_table(rows=None, finger_rules=None):
    return knobs(KNOBS if rows is None else rows, "segora/blocks/comparator.py: KNOBS",
                 FINGER_RULES if finger_rules is None else finger_rules)


def size(spec, tables, path=SIZING, rows=None):
    """Size the comparator from the knobs, check its budgets and write the sizing file, keeping its layout plan."""
    path = Path(path)
    present = read_sizing(path)
    layout = layout_text(path)
    if layout is None:
        raise SegoraError(f"{path}: no layout section to carry over")
    rows = KNOBS if rows is None else rows
    table = knob_table(rows)
    devices = [device for knob in table for device in knob.devices]
    if missing := [name for name in present["devices"] if name not in devices]:
        raise SegoraError(f"{path}: device {missing[0]} has no group in the knob table")
    if extra := [name for name in devices if name not in present["devices"]]:
        raise SegoraError(f"{path}: the knob table sizes {extra[0]}, which the sizing file does not hold")
    pairs = layout_pairs(present.get("layout"))
    where = "segora/blocks/comparator.py: KNOBS"
    sized = size_all(table, tables, models(spec), sizing_condition(spec), pairs, where)
    # the hysteresis current of the table is a first guess; one step centres the predicted range in the window
    (_, least), (_, greatest) = hysteresis_span(spec, lambda condition: Circuit(sized, tables, condition))
    ratio = centred_ratio(sized[HYSTERESIS_GROUP].knob.current[0], least, greatest, hysteresis_window(spec))
    table = knob_table(with_hysteresis_ratio(rows, ratio))
    sized = size_all(table, tables, models(spec), sizing_condition(spec), pairs, where)
    budget, problems = budgets(sized, tables, spec)
    if problems:
        raise SegoraError(f"{path} was not written, {len(problems)} budget(s) missed:\n  " + "\n  ".join(problems))
    groups = [(SECTIONS.get(group), [(name, item.size()) for name in item.knob.devices])
              for group, item in sized.items()]
    records = {"budget": (budget, 3), "knobs": ({knob.group: knob.record() for knob in table}, 1)}
    write_sizing(path, BLOCK, groups, records, layout)

    # the wiring of the plan with these widths, and the delay that it gives
    with tempfile.TemporaryDirectory() as folder:
        found = wiring_estimate(path, Path(folder))
    conditions = [corner_condition(spec, corner.name) for corner in spec.corners]
    budget["delay"] = delay_budget(spec, [Circuit(sized, tables, condition, found) for condition in conditions])
    records = {"budget": (budget, 3), "wiring_ff": ({net: round(value * 1e15, 3) for net, value in found.items()}, 1),
               "knobs": ({knob.group: knob.record() for knob in table}, 1)}
    write_sizing(path, BLOCK, groups, records, layout)
    return Result(sized, budget, path)


def wiring_estimate(path, build):
    """Wiring capacitance in F of each net of the signal path, estimated from the layout plan of the sizing file
    with the netlist rendered from it into build."""
    from ..layout.wiring import estimate
    from ..render import render
    render(BLOCK, build=build, sizing_path=path)
    nets = estimate(BLOCK, path, build / "netlist" / f"{BLOCK}.spice")
    lowered = {net.lower(): value for net, value in nets.items()}
    missing = [net for net in SIGNAL_NETS if net.lower() not in lowered]
    if missing:
        raise SegoraError(f"{path}: the wiring estimate has no net {missing[0]}")
    return {net: lowered[net.lower()].total for net in SIGNAL_NETS}


def read_wiring(path):
    """The wiring estimate of the sizing file, in F on each net of the signal path."""
    section = read_sizing(path).get("wiring_ff")
    if not isinstance(section, dict):
        raise SegoraError(f"{path}: no wiring_ff section; run segora size {BLOCK}")
    found = {}
    for net in SIGNAL_NETS:
        value = section.get(net)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SegoraError(f"{path}: wiring of {net} must be a positive number of fF, found {value!r}")
        found[net] = value * 1e-15
    return found


def delay_budget(spec, circuits):
    """The greatest predicted delay of each edge and step over the circuits of the corners and the common modes.
    The design may miss it: the sizer records it beside the limit and goes on."""
    overdrive = spec.stimulus.overdrive_mv * 1e-3
    load = spec.load.capacitance_ff * 1e-15
    limit = _figure(spec, "delay.tpd_rise_ns")
    if limit is None or limit.max is None:
        raise SegoraError(f"{spec.path}: no binding row with a greatest delay.tpd_rise_ns")
    record = {"limit_ns": limit.max}
    for step, held in (("step", overdrive), ("large", LARGE_STEP_V)):
        for edge in ("rise", "fall"):
            worst = None
            for circuit in circuits:
                for vcm in DELAY_COMMON_MODES_V:
                    value = circuit.delay(vcm, edge, overdrive, load, held)[0]
                    if worst is None or value > worst[0]:
                        worst = (value, circuit.condition.name, vcm)
            record[f"{edge}_{step}"] = {"ns": round(float(worst[0]) * 1e9, 3), "corner": worst[1],
                                        "vcm_v": worst[2]}
    return record


def read_sized(path, tables, spec, rows=None):
    """The groups of a sizing file, with the knob table's biases and the file's widths, at the sizing condition."""
    path = Path(path)
    data = read_sizing(path)
    table = knob_table(rows)
    condition = sizing_condition(spec)
    roles = models(spec)
    sized = {}
    for knob in table:
        sizes = []
        for name in knob.devices:
            if name not in data["devices"]:
                raise SegoraError(f"{path}: no size for {name} of group {knob.group}")
            sizes.append(data["devices"][name])
        first = sizes[0]
        if any(size != first for size in sizes[1:]):
            raise SegoraError(f"{path}: the devices of group {knob.group} differ in size")
        if abs(first["l"] - knob.length) > 1e-9:
            raise SegoraError(f"{path}: {knob.devices[0]} has L = {first['l']:g} um, the knob table {knob.length:g}")
        count = int(first.get("nf", 1))
        finger = first["w"] / count
        device = roles[knob.kind]
        table_width = table_for(device, finger)
        if table_width is None:
            raise SegoraError(f"{path}: {knob.devices[0]} has fingers of {finger:g} um, in a bin that no table serves")
        vds = knob.vds if knob.vds != DIODE else 0.5
        sized[knob.group] = Sized(knob, device, 0.0, first["w"], count, finger, table_width, vds)
    grouped = at_condition(sized, tables, condition)
    return {group: grouped[group] for group in sized}


# predictions

def binding(values, measure, largest=True):
    """The key whose value has the largest (or smallest) measure; the first such key on a tie."""
    chosen = None
    for key, value in values.items():
        score = measure(value)
        if chosen is None or (score > chosen[1] if largest else score < chosen[1]):
            chosen = (key, score)
    if chosen is None:
        raise SegoraError("no corner to choose from")
    return chosen[0]


def _figure(spec, figure):
    for limit in spec.limits:
        if limit.figure == figure and not limit.stretch:
            return limit
    return None


def area(sized, layout):
    """Device boxes of the drawing times the placement factor, plus the guard rings of the pairs."""
    paired = {}
    for name, group in (layout or {}).get("groups", {}).items():
        if isinstance(group, dict):
            paired[name] = group["pair"]
    in_pair = {device for devices in paired.values() for device in devices}
    boxes, rings = 0.0, 0.0

    def box(item, fingers, finger):
        family = FAMILIES[item.device]
        wide = fingers * (item.knob.length + 2 * GATE_TO_CONTACT / 1000) + 2 * CONTACT_TO_EDGE / 1000
        high = finger + (family.gate_contact + POLY_BELOW) / 1000
        return wide, high, family

    by_device = {name: item for item in sized.values() for name in item.knob.devices}
    for name, item in by_device.items():
        if name in in_pair:
            continue
        wide, high, family = box(item, item.nf, item.finger)
        boxes += (wide + family.device_gap / 1000) * (high + family.device_gap / 1000)
    for group, devices in paired.items():
        item = by_device[devices[0]]
        units = item.nf // 2 if item.nf % 2 == 0 else item.nf
        finger = item.finger if item.nf % 2 == 0 else item.finger / 2
        unit, high, family = box(item, units, finger)
        dummy, _, _ = box(item, 1, finger)
        gap = family.device_gap / 1000
        wide = 4 * unit + 2 * dummy + 5 * gap
        boxes += (wide + gap) * (high + gap)
        clearance = family.ring_clearance / 1000
        band = 2 * TAP_HALF / 1000
        rings += (wide + 2 * clearance + band) * (high + 2 * clearance + band) - wide * high
    return PLACEMENT_FACTOR * boxes + rings, {"device_boxes_um2": boxes, "placement_factor": PLACEMENT_FACTOR,
                                              "guard_rings_um2": rings, "rings": len(paired)}


def _at(condition, vcm):
    return {"vdd": condition.vdd, "vcm": vcm}


def predictions(sizing_path=SIZING, tables=None, mismatch=pelgrom.DEFAULT_RESULT, spec=None):
    """Hand predictions of the sizing file's figures at tt, 1.2 V, vcm 0.6 V and at the corner that binds."""
    from .. import spec as specification
    spec = spec or specification.read(BLOCK)
    tables = tables if isinstance(tables, Tables) else Tables(tables or Path("build") / "gmid")
    roles = models(spec)
    coefficients = {device: pelgrom.coefficients(device, mismatch) for device in roles.values()}
    sized = read_sized(sizing_path, tables, spec)
    layout = read_sizing(sizing_path).get("layout")
    wiring = read_wiring(sizing_path)
    vcm = spec.stimulus.common_mode_v
    overdrive = spec.stimulus.overdrive_mv * 1e-3
    load = spec.load.capacitance_ff * 1e-15
    conditions = [corner_condition(spec, corner.name) for corner in spec.corners]
    circuits = {condition.name: Circuit(sized, tables, condition, wiring) for condition in conditions}
    found = []

    def add(name, figure, value, unit, condition, equation, terms, at=None):
        found.append(Prediction(name, figure, value, unit, condition.name, at or _at(condition, vcm), equation,
                                terms))

    def each(compute):
        return {name: compute(circuit) for name, circuit in circuits.items()}

    # supply
    equation = ("I_DD = IBIAS + I_XPB + I_XBCN + I_XCP + I_XBCA + I_XTP + 2 I_XPF + I_XQ1 + I_XQ2 + I_XFB + I_XUB "
                "+ I_XHS + 2 I_XO1{high}, every mirrored branch from the tables at its own VDS, XTP solved against "
                "its pair at vcm")
    for output, name, figure in (("high", "supply_current_high", "supply.idd_high_ua"),
                                 ("low", "supply_current_low", "supply.idd_low_ua")):
        values = each(lambda circuit: circuit.supply(vcm, output, overdrive))
        worst = binding(values, lambda value: value[0])
        text = equation.format(high=" + I_XE2 (XE2 carries its share of the winning decision current with OUT "
                               "high, up to the current of XEL, and is off with OUT low)" if output == "high" else "")
        for corner in dict.fromkeys(("tt", worst)):
            total, terms = values[corner]
            add(name, figure, total * 1e6, "uA", circuits[corner].condition, text, _supply_terms(terms))

    # supply with the input held at the width of the common-mode range, OUT high, at the lowest common mode of the
    # row supply_current_large_input, where the pmos tail runs saturated
    values = each(lambda circuit: circuit.supply(LARGE_INPUT_VCM_V, "high", largest_input(spec)))
    worst = binding(values, lambda value: value[0])
    text = equation.format(high=" + I_XE2, with the whole load current steered to one side (I_win = 2 I_O), so that "
                           "XE2 carries the current of XEL; the floors take their current from the other load node")
    for corner in dict.fromkeys(("tt", worst)):
        total, terms = values[corner]
        add("supply_current_large_input", "supply_large.idd_large_ua", total * 1e6, "uA",
            circuits[corner].condition, text, _supply_terms(terms), _at(circuits[corner].condition,
                                                                         LARGE_INPUT_VCM_V))

    # hysteresis
    values = each(lambda circuit: circuit.hysteresis(vcm))
    limit = _figure(spec, "hyst.hyst_mv")

    def margin(value):
        volts = value[0] * 1e3
        return min(volts / limit.min if limit.min else math.inf, limit.max / volts if limit.max else math.inf)

    worst = binding(values, margin, largest=False)
    # and the least and the greatest over the corners and common modes that the hysteresis current is centred on
    grid = hysteresis_values(spec, lambda condition: circuits[condition.name])
    (least, _), (greatest, _) = hysteresis_range({key: value[0] for key, value in grid.items()})
    for corner, common in dict.fromkeys((("tt", vcm), (worst, vcm), least, greatest)):
        value, terms = grid[corner, common] if (corner, common) in grid else circuits[corner].hysteresis(common)
        add("hysteresis", "hyst.hyst_mv", value * 1e3, "mV", circuits[corner].condition,
            "V_H = 2 I_H / gm_eff + V_X, gm_eff = sum of gm f over the conducting pairs, f the share of a pair's "
            "signal current that passes its folding node (f = 1 / (1 + g_fold (1 + gds_c / G_Z') / (gm + gmb + "
            "gds)_c), and for the native pair also its own cascode); the conductance G_Z at the load nodes divides "
            "I_H and the signal current alike, so it cancels. V_X = 4 (alpha - 1 - gds/gm_D) / ((alpha + 1) "
            "gm_eff / I_L) is the term of the cross-coupled pair, zero where alpha does not exceed "
            "1 + gds/gm_D. The sizer sets I_H so that the least and the greatest V_H over the corners and common "
            "modes lie evenly, by ratio, about the centre of the window",
            _hysteresis_terms(terms), _at(circuits[corner].condition, common))

    # delay
    equation = ("t = sum over the stages of C dV / I, each node's C the tables' cgg and cgd (Miller by the swings) "
                "of its devices plus the wiring that the sizer estimated from the layout plan (junctions not "
                "counted): the folding nodes add their time constants C_F / (gm + gmb + gds) of the cascode, "
                "weighted by the share of gm_eff through each; a folding node that the held input drove out of its "
                "range first recovers at its cascode's current; the load nodes cross in C_Z / G_Z ln((I_held + "
                "I_ex) / I_ex), I_held = gm_eff V_held + I_H and I_ex = gm_eff V_od - I_H, or, where the held input "
                "clamped them, slew from the floor to the middle of the window of floor and ceiling at I_L / 2 + "
                "I_ex / 2, the mean of what a node with its diode off and one with its diode at rest take; D "
                "slews from the held level of the losing side, where the cross-coupled device alone carries its "
                "decision current, to the level where both sides carry the same, at the mean of (1 - alpha) I_O "
                "and I_win - alpha I_lose; E (rising only), O1 and OUT slew to their switching levels at half the "
                "current that they have once the stage before has switched, because that current grows from zero "
                "as it switches; a decision stage whose cross-coupled pair latches (alpha > 1 + gds/gm) adds "
                "C_D / (gm_D (alpha - 1 - gds/gm)) ln(dV_D / v_0); here alpha is {alpha:.2g}")
    steps = (("rise", "delay_rise", "delay.tpd_rise_ns", overdrive),
             ("fall", "delay_fall", "delay.tpd_fall_ns", overdrive),
             ("rise", "delay_rise_large", "delay.tpd_rise_large_ns", LARGE_STEP_V),
             ("fall", "delay_fall_large", "delay.tpd_fall_large_ns", LARGE_STEP_V))
    for edge, name, figure, held in steps:
        values = each(lambda circuit: circuit.delay(vcm, edge, overdrive, load, held))
        worst = binding(values, lambda value: value[0])
        for corner in dict.fromkeys(("tt", worst)):
            value, terms = values[corner]
            alpha = circuits[corner].groups["decision_cross"].width / circuits[corner].groups["decision_diode"].width
            add(name, figure, value * 1e9, "ns", circuits[corner].condition, equation.format(alpha=alpha),
                _delay_terms(terms))

    # offset
    offset_limit = next((limit for limit in spec.limits if limit.figure == "offset.vos_within_limit"), None)
    cases = [(circuits["tt"], vcm)]
    if offset_limit is not None and offset_limit.corners:
        condition = corner_condition(spec, offset_limit.corners[0], offset_limit.at.get("vdd"))
        cases.append((Circuit(sized, tables, condition), offset_limit.at.get("vcm", vcm)))
    for circuit, common in cases:
        value, terms = circuit.offset(common, coefficients)
        add("offset_sigma", "offset.vos_mv", value * 1e3, "mV", circuit.condition,
            "sigma_VOS = sqrt(sum of (f sigma_dI)^2) / gm_eff, sigma_dI = sqrt((gm AVT / sqrt(WL))^2 + "
            "(I Abeta / sqrt(WL))^2) for the input pairs, the folding sources and the loads, with AVT and Abeta "
            "at tt, 27 C", _offset_terms(terms), _at(circuit.condition, common))

    # area
    value, terms = area(sized, layout)
    add("area", f"{BLOCK}.area_um2", value, "um2", circuits["tt"].condition,
        f"A = {PLACEMENT_FACTOR:g} x the device boxes (diffusion, contacts and gaps as drawn) + the guard rings "
        "of the pairs", _area_terms(terms), {})
    return found


# terms of the report, each in its unit

def _term(name, value, unit=""):
    return Term(name, float(value), unit)


def _supply_terms(terms):
    return tuple(_term("IBIAS" if name == "ibias" else name, value * 1e6, "uA") for name, value in terms.items())


def _hysteresis_terms(terms):
    found = [_term("I_H", terms["i_h_ua"], "uA")]
    found += [_term(f"gm, {name}", value, "uS") for name, value in terms["gm_us"].items()]
    found += [_term(f"f, {name}", value) for name, value in terms["shares"].items()]
    found += [_term("gm_eff", terms["gm_eff_us"], "uS"), _term("g_fold, FP", terms["g_fp_us"], "uS"),
              _term("g_fold, FN", terms["g_fn_us"], "uS"), _term("G_Z", terms["g_z_us"], "uS"),
              _term("alpha", terms["alpha"]), _term("gds/gm_D", terms["gds_gm"]),
              _term("gm/ID at the decision stage", terms["gm_id_in"], "1/V"), _term("V_X", terms["latch_mv"], "mV")]
    return tuple(found)


def _delay_terms(terms):
    found = []
    for node, step in terms.items():
        if not isinstance(step, dict):
            continue
        if node == "fold":
            found += [_term("tau, FP", step["tau_fp_ns"], "ns"), _term("tau, FN", step["tau_fn_ns"], "ns"),
                      _term("tau, AD", step["tau_ad_ns"], "ns"), _term("t, folding nodes", step["t_ns"], "ns")]
        elif node == "regeneration":
            found += [_term("tau, regeneration", step["tau_ns"], "ns"), _term("t, regeneration", step["t_ns"], "ns")]
        else:
            found += [_term(f"C, {node}", step["c_ff"], "fF")]
            if "wire_ff" in step:
                found += [_term(f"wiring, {node}", step["wire_ff"], "fF")]
            found += [_term(f"dV, {node}", step["dv_v"], "V"), _term(f"I, {node}", step["i_ua"], "uA"),
                      _term(f"t, {node}", step["t_ns"], "ns")]
    found += [_term("gm_eff", terms["gm_eff_us"], "uS"), _term("G_Z", terms["g_z_us"], "uS"),
              _term("I_H", terms["i_h_ua"], "uA")]
    return tuple(found)


def _offset_terms(terms):
    found = []
    for name, part in terms.items():
        found += [_term(f"sigma_dI, {name}", part["sigma_i_na"], "nA"), _term(f"f, {name}", part["share"]),
                  _term(f"WL, {name}", part["area_um2"], "um2")]
    return tuple(found)


def _area_terms(terms):
    return (_term("device boxes", terms["device_boxes_um2"], "um2"),
            _term("placement factor", terms["placement_factor"]),
            _term("guard rings", terms["guard_rings_um2"], "um2"), _term("rings", terms["rings"]))
