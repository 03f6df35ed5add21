import dataclasses
import math
import os
from pathlib import Path

import numpy

from ..errors import SegoraError
from .devices import GATE_TO_CONTACT, POLY_BELOW
from .local import COLUMN_HALF
from .netlist import read_netlist
from .placement import TAP_HALF, place
from .plan import read_plan
from .routing import route
from .writer import TAP_CONTACT_INSET, shapes, strip_contacts

ATTOFARAD = 1e-18
EMPTY, SHAPE, HIDDEN = 0, 1, 2  # cells of the grid that measures a union

# magic types and plane of each layer with capacitance to substrate of its own
LAYERS = {
    "poly": ("*poly", "active"),
    "li": ("allli", "locali"),
    "metal1": ("allm1", "metal1"),
    "metal2": ("allm2", "metal2"),
    "metal3": ("allm3", "metal3"),
}

# planes of the conductors that the estimate draws. The channel is part of its gate's node, and the taps'
# diffusion is left out because their own local interconnect covers it.
PLANES = {
    "nwell": "well",
    "diffusion": "active",
    "channel": "active",
    "poly": "active",
    "li": "locali",
    "metal1": "metal1",
    "metal2": "metal2",
    "metal3": "metal3",
}

# kinds of conductor that magic's type names stand for
TYPES = {
    "nwell": ("nwell",),
    "pwell": (),
    "allactivenonfet": ("diffusion",),
    "allactive": ("diffusion", "channel"),
    "allfets": ("channel",),
    "*poly": ("poly",),
    "allpolynonfet": ("poly",),
    "allpolynonres": ("poly", "channel"),
    "allpoly": ("poly", "channel"),
    "allli": ("li",),
    "allm1": ("metal1",),
    "allm2": ("metal2",),
    "allm3": ("metal3",),
}

# in magic's fringe model (extract/ExtTech.c and ExtCouple.c) the share of an edge's fringe that lands
# within d um of the edge is 0.6366 atan(0.02 C d), where C is the area capacitance in aF/um2 between the
# edge's layer and the layer it lands on, or the substrate
FRINGE_SHARE = 0.6366
FRINGE_REACH = 0.02

# layers that each painted type lies on; a via or contact carries the pads of both its layers
PAINTED = {
    "m1": ("metal1",),
    "m2": ("metal2",),
    "m3": ("metal3",),
    "mcon": ("li", "metal1"),
    "via1": ("metal1", "metal2"),
    "via2": ("metal2", "metal3"),
}

# device cell geometry, in nm, as the kit's generator draws it with the parameters of Slot
CONTACT = 170  # licon and mcon
DIFFUSION_SURROUND = 60  # diffusion past its contacts, along the finger
POLY_SURROUND = 80  # poly pad past the gate contact
LI_PAST_CONTACT = 80  # local interconnect past a contact, at its two ends only
METAL_PAST_MCON = 60  # metal1 past an mcon row, at its two ends


@dataclasses.dataclass
class Wiring:
    """Wiring capacitance of one net.

    cells and route hold the capacitance to substrate by layer as magic finds it without coupling, cells
    for the metal and poly that the device cells draw and route for what the route adds to it. shielded
    is the part of that which lands on other conductors instead, and neighbours the coupling to each
    other net, rails and wells included.
    """
    net: str
    route: dict
    cells: dict
    shielded: float = 0.0
    neighbours: dict = dataclasses.field(default_factory=dict)

    @property
    def substrate(self):
        return sum(self.route.values()) + sum(self.cells.values()) - self.shielded

    @property
    def coupling(self):
        return sum(self.neighbours.values())

    @property
    def total(self):
        return self.substrate + self.coupling


@dataclasses.dataclass(frozen=True)
class Technology:
    """Parasitic capacitance figures of the default extraction style.

    substrate holds (area aF/um2, perimeter aF/um) and sidewall (aF, offset um) by layer, overlap the aF/um2
    of an upper kind over a lower one, fringe the (kinds, aF/um) that the edges of a layer couple to on
    other planes, order the height of each plane and halo the reach of coupling along a plane in um.
    lines holds the line number of each layer's defaultareacap and defaultperimeter.
    """
    substrate: dict
    sidewall: dict
    overlap: dict
    fringe: dict
    order: dict
    halo: float
    lines: dict

    def overlap_between(self, first, second):
        return self.overlap.get((first, second), self.overlap.get((second, first), 0.0))

    def cut_figures(self, lower, upper):
        """Layers whose area and perimeter figures a contact between two kinds takes in magic: a contact
        belongs to the types of both its layers, so the later line of the two sets its figures."""
        layers = [kind for kind in (lower, upper) if kind in LAYERS]
        return tuple(max(layers, key=lambda layer: self.lines.get((keyword, layer), 0))
                     for keyword in ("defaultareacap", "defaultperimeter"))


def estimate(block, sizing, netlist, tech=None):
    """{net: Wiring} of the routed plan of a block, every net but the rails.

    tech is the Magic technology file, by default the one under $PDK_ROOT.
    """
    technology = read_tech(tech)
    plan = read_plan(sizing)
    circuit = read_netlist(netlist, block)
    layout = route(place(plan, circuit), circuit, plan)
    ports = {port.lower(): port for port in circuit.ports}
    return wiring(layout, technology, ports[plan.supply.lower()], ports[plan.ground.lower()])


def wiring(layout, technology, supply=None, ground=None):
    """{net: Wiring} of a routed layout, from the figures of read_tech.

    The rails are left out, because most of their metal is the kit's rings and the strips over
    their own taps, which the route does not draw.
    """
    rails = {supply, ground} - {None}
    routed, cells, gates = {}, {}, {}
    for net, kind, *rectangle in shapes(layout):
        for layer in PAINTED[kind]:
            routed.setdefault((net, layer), []).append(rectangle)
    for net, layer, rectangle in device_shapes(layout):
        cells.setdefault((net, layer), []).append(rectangle)
    for net, rectangle in channels(layout):
        gates.setdefault(net, []).append(rectangle)

    found = {}
    for net, layer in sorted(set(routed) | set(cells)):
        if net in rails:
            continue

        # magic puts no fringe on the edge where the poly meets its channel, so the channel hides it
        hidden = gates.get(net, []) if layer == "poly" else []
        own = cells.get((net, layer), [])
        both = own + routed.get((net, layer), [])
        entry = found.setdefault(net, Wiring(net, {}, {}))
        entry.cells[layer] = _capacitance(own, hidden, technology.substrate[layer])
        entry.route[layer] = _capacitance(both, hidden, technology.substrate[layer]) - entry.cells[layer]

    shielded, pairs = couple(conductors(layout, supply, ground), technology, contacts(layout))
    for (net, _), value in shielded.items():
        if net in found:
            found[net].shielded += value
    for (first, second), value in pairs.items():
        for net, other in ((first, second), (second, first)):
            if net in found:
                found[net].neighbours[other] = found[net].neighbours.get(other, 0.0) + value
    return found


def conductors(layout, supply=None, ground=None):
    """(kind, net, (left, bottom, right, top)) of everything the layout draws that carries a node: the
    route, the device cells with their diffusion and channels, the tap strips, rings and n-wells."""
    for net, kind, *rectangle in shapes(layout):
        for layer in PAINTED[kind]:
            yield layer, net, tuple(rectangle)
    for net, layer, rectangle in device_shapes(layout):
        yield layer, net, rectangle
    for net, rectangle in channels(layout):
        yield "channel", net, rectangle

    for row in layout.rows:
        rail = supply if row.well else ground
        if rail is None:
            raise SegoraError(f"row {row.index + 1} from the bottom needs the name of its "
                              f"{'supply' if row.well else 'ground'} rail for its taps")
        for slot in row.slots:
            middle = slot.top - slot.finger_width / 2
            for x, net in slot.diffusion_contacts():
                yield "diffusion", net, _place(row, x, GATE_TO_CONTACT, middle, slot.finger_width / 2)

        # the kit's rings and the tap strip are local interconnect over their own diffusion and contacts
        strip = row.at(row.strip)
        yield "li", rail, (row.left, strip - TAP_HALF, row.right, strip + TAP_HALF)
        for rectangle in _rings(row):
            yield "li", rail, rectangle
        if row.well:
            yield "nwell", rail, (row.outer_left, row.y + row.layer_reach(False), row.outer_right,
                                  row.y + row.layer_reach(True))


def contacts(layout):
    """(lower kind, upper kind, (left, bottom, right, top)) of every contact: those of the route, of the
    device cells and of the tap strips and rings."""
    for _, kind, *rectangle in shapes(layout):
        if len(PAINTED[kind]) == 2:
            yield (*PAINTED[kind], tuple(rectangle))
    for row in layout.rows:
        for slot in row.slots:
            middle = slot.top - slot.finger_width / 2
            contact = max(slot.finger_width - 2 * DIFFUSION_SURROUND, CONTACT)
            for x, _ in slot.diffusion_contacts():
                rectangle = _place(row, x, CONTACT / 2, middle, contact / 2)
                yield "diffusion", "li", rectangle
                yield "li", "metal1", rectangle
            gate = slot.top + slot.family.gate_contact
            pad = max(slot.length - 2 * POLY_SURROUND, CONTACT)
            for x, _ in slot.diffusion_contacts()[:-1]:
                rectangle = _place(row, x + GATE_TO_CONTACT + slot.length / 2, pad / 2, gate, CONTACT / 2)
                yield "poly", "li", rectangle
                yield "li", "metal1", rectangle

        strip = row.at(row.strip)
        for _, left, right in row.segments():
            for start, end in strip_contacts(row, left, right):
                yield "diffusion", "li", (start, strip - TAP_HALF, end, strip + TAP_HALF)
        for left, bottom, right, top in _rings(row):
            if right - left > top - bottom:
                left, right = left + TAP_CONTACT_INSET, right - TAP_CONTACT_INSET
            else:
                bottom, top = bottom + TAP_CONTACT_INSET, top - TAP_CONTACT_INSET
            if right > left and top > bottom:
                yield "diffusion", "li", (left, bottom, right, top)


def _rings(row):
    """Local interconnect of the four sides of each of the kit's guard rings in a row, centred on the
    ring's line."""
    strip = row.at(row.strip)
    for group in row.groups:
        if not group.ring:
            continue
        low, high = sorted((row.at(group.ring_bottom), strip))
        left, right = group.left + TAP_HALF, group.right - TAP_HALF
        for side in ((left, low, left, high), (right, low, right, high), (left, low, right, low),
                     (left, high, right, high)):
            yield side[0] - TAP_HALF, side[1] - TAP_HALF, side[2] + TAP_HALF, side[3] + TAP_HALF


def device_shapes(layout):
    """(net, layer, (left, bottom, right, top)) of the metal and poly in each device cell.

    Each contact column carries local interconnect and metal1 along its finger, and each finger
    a poly gate run out to its gate contact, with the contact's poly pad, local interconnect and
    metal1.
    """
    for row in layout.rows:
        for slot in row.slots:
            width = slot.finger_width
            middle = slot.top - width / 2
            contact = max(width - 2 * DIFFUSION_SURROUND, CONTACT)
            for x, net in slot.diffusion_contacts():
                yield net, "li", _place(row, x, CONTACT / 2, middle, contact / 2 + LI_PAST_CONTACT)
                yield net, "metal1", _place(row, x, COLUMN_HALF, middle, contact / 2 + METAL_PAST_MCON)

            gate = slot.top + slot.family.gate_contact
            pad = max(slot.length - 2 * POLY_SURROUND, CONTACT)
            for x, _ in slot.diffusion_contacts()[:-1]:
                centre = x + GATE_TO_CONTACT + slot.length / 2
                yield slot.gate, "poly", _place(row, centre, slot.length / 2, (slot.top + gate) / 2,
                                                (gate - slot.top) / 2)
                yield slot.gate, "poly", _place(row, centre, slot.length / 2, slot.foot - POLY_BELOW / 2,
                                                POLY_BELOW / 2)
                yield slot.gate, "poly", _place(row, centre, pad / 2 + POLY_SURROUND, gate,
                                                CONTACT / 2 + POLY_SURROUND)
                yield slot.gate, "li", _place(row, centre, pad / 2 + LI_PAST_CONTACT, gate, CONTACT / 2)
                yield slot.gate, "metal1", _place(row, centre, pad / 2 + METAL_PAST_MCON, gate, COLUMN_HALF)


def channels(layout):
    """(gate net, (left, bottom, right, top)) of the channel under each finger's gate."""
    for row in layout.rows:
        for slot in row.slots:
            for x, _ in slot.diffusion_contacts()[:-1]:
                centre = x + GATE_TO_CONTACT + slot.length / 2
                yield slot.gate, _place(row, centre, slot.length / 2, slot.top - slot.finger_width / 2,
                                        slot.finger_width / 2)


def couple(items, technology, cuts=()):
    """Coupling of conductors as magic extracts it, from (kind, net, (left, bottom, right, top)) in nm and
    the contacts among them as (lower kind, upper kind, rectangle).

    Returns ({(net, layer): F}, {(net, net): F}): the capacitance to substrate of each net's layer that
    other conductors take over, and the coupling between two nets, with each capacitor under one key.
    """
    items = [(kind, net, _whole(rectangle)) for kind, net, rectangle in items]
    items = [item for item in items if item[2][2] > item[2][0] and item[2][3] > item[2][1]]
    if not items:
        return {}, {}
    scene = _Scene(items, technology, [(lower, upper, _whole(rectangle)) for lower, upper, rectangle in cuts])
    scene.overlaps()
    for plane, kind in scene.edged.items():
        for view in range(4):
            scene.edges(plane, kind, view)
    return scene.results()


class _Scene:
    """Every plane painted on one grid of the conductors' coordinates, in codes of (kind, net)."""

    def __init__(self, items, technology, cuts):
        self.technology = technology
        self.planes = sorted(set(PLANES.values()), key=technology.order.__getitem__)
        self.kinds = list(PLANES)
        self.nets = sorted({net for _, net, _ in items})

        # an empty margin all round, wider than the halo
        rectangles = [rectangle for _, _, rectangle in items + cuts]
        margin = 2 * technology.halo * 1000 + 1
        for axis in (0, 1):
            values = sorted({value for rectangle in rectangles for value in rectangle[axis::2]})
            values = numpy.array([values[0] - margin] + values + [values[-1] + margin], dtype=float)
            setattr(self, "xs" if axis == 0 else "ys", values)
        column = {int(x): index for index, x in enumerate(self.xs)}
        line = {int(y): index for index, y in enumerate(self.ys)}
        shape = (len(self.ys) - 1, len(self.xs) - 1)
        self.grids = {plane: numpy.zeros(shape, dtype=numpy.int32) for plane in self.planes}

        codes = {}
        for kind, net, (left, bottom, right, top) in items:
            code = codes.setdefault((kind, net), len(codes) + 1)
            window = self.grids[PLANES[kind]][line[bottom]:line[top], column[left]:column[right]]
            clash = window[(window != 0) & (window != code)]
            if clash.size:
                other = next(key for key, value in codes.items() if value == clash[0])
                raise SegoraError(f"the {kind} of {net} overlaps the {other[0]} of {other[1]} "
                                  f"at ({left / 1000:.3f}, {bottom / 1000:.3f}) um")
            window[...] = code
        net_index = {net: index for index, net in enumerate(self.nets)}
        self.code_kind = numpy.full(len(codes) + 1, -1)
        self.code_net = numpy.full(len(codes) + 1, -1)
        for (kind, net), code in codes.items():
            self.code_kind[code] = self.kinds.index(kind)
            self.code_net[code] = net_index[net]

        self.edged = {}
        for plane in self.planes:
            layers = [kind for kind in LAYERS if PLANES[kind] == plane]
            if layers:
                self.edged[plane] = self.kinds.index(layers[0])

        # where an edge runs along a contact, magic takes the contact's own figures for the fringe that a
        # neighbour or a shield blocks, not those of the layer (see Technology.cut_figures)
        self.figures = {plane: numpy.full(shape, self.edged[plane], dtype=numpy.int8) for plane in self.edged}
        self.perimeters = {plane: grid.copy() for plane, grid in self.figures.items()}
        self.cut = {plane: numpy.zeros(shape, dtype=bool) for plane in self.edged}
        for lower, upper, (left, bottom, right, top) in cuts:
            area, perimeter = technology.cut_figures(lower, upper)
            window = (slice(line[bottom], line[top]), slice(column[left], column[right]))
            for kind in (lower, upper):
                if PLANES[kind] in self.figures:
                    self.figures[PLANES[kind]][window] = self.kinds.index(area)
                    self.perimeters[PLANES[kind]][window] = self.kinds.index(perimeter)
                    self.cut[PLANES[kind]][window] = True

        count = len(self.kinds)
        self.area = numpy.zeros(count)
        self.perimeter = numpy.zeros(count)
        self.sidewall = numpy.zeros(count)
        self.offset = numpy.zeros(count)
        for layer, (area, perimeter) in technology.substrate.items():
            self.area[self.kinds.index(layer)] = area
            self.perimeter[self.kinds.index(layer)] = perimeter
        for layer, (value, offset) in technology.sidewall.items():
            self.sidewall[self.kinds.index(layer)] = value
            self.offset[self.kinds.index(layer)] = offset * 1000

        # figures between kinds, with the count and sum of the fringe rules from a layer onto each kind
        self.overlap = numpy.zeros((count, count))
        self.rules = numpy.zeros((count, count))
        self.fringe = numpy.zeros((count, count))
        for first in range(count):
            for second in range(count):
                self.overlap[first, second] = technology.overlap.get((self.kinds[first], self.kinds[second]), 0.0)
        for layer, rules in technology.fringe.items():
            for targets, value in rules:
                for target in targets:
                    self.rules[self.kinds.index(layer), self.kinds.index(target)] += 1
                    self.fringe[self.kinds.index(layer), self.kinds.index(target)] += value

        # reach of the fringe per nm, between two kinds and from a kind to the substrate
        self.reach = numpy.zeros((count, count))
        for first in range(count):
            for second in range(count):
                between = technology.overlap_between(self.kinds[first], self.kinds[second])
                self.reach[first, second] = FRINGE_REACH * between / 1000
        self.substrate_reach = FRINGE_REACH * self.area / 1000

        self.present = {plane: sorted({self.kinds.index(kind) for kind, _, _ in items if PLANES[kind] == plane})
                        for plane in self.planes}
        self.shielded = numpy.zeros(len(self.nets) * count)
        self.pairs = numpy.zeros(len(self.nets) * len(self.nets))

    def overlaps(self):
        """Area coupling: each point of a layer couples to the nearest conductor below it, whose node takes
        the point's capacitance to substrate."""
        area = numpy.diff(self.ys)[:, None] * numpy.diff(self.xs)[None, :] * 1e-6
        below = numpy.zeros_like(self.grids[self.planes[0]])
        count = len(self.kinds)
        for plane in self.planes:
            upper = self.grids[plane]
            if plane in self.edged:
                inside = (upper != 0) & (below != 0)
                codes, lower, sizes = upper[inside], below[inside], area[inside]
                kind, other = self.code_kind[codes], self.code_kind[lower]
                net, beneath = self.code_net[codes], self.code_net[lower]
                numpy.add.at(self.shielded, net * count + kind, self.area[kind] * sizes)
                apart = net != beneath
                numpy.add.at(self.pairs, net[apart] * len(self.nets) + beneath[apart],
                             self.overlap[kind[apart], other[apart]] * sizes[apart])
            below = numpy.where(upper != 0, upper, below)

    def _view(self, grid, view):
        if view == 0:
            return grid
        if view == 1:
            return grid[:, ::-1]
        if view == 2:
            return grid.T
        return grid.T[:, ::-1]

    def _axes(self, view):
        """Coordinates across and along the edges of a view, which faces +x."""
        if view == 0:
            return self.xs, self.ys
        if view == 1:
            return -self.xs[::-1], self.ys
        if view == 2:
            return self.ys, self.xs
        return -self.ys[::-1], self.xs

    def edges(self, plane, kind, view):
        """Sidewall and fringe coupling of the edges of a plane's layer that face +x in a view."""
        technology = self.technology
        halo = technology.halo * 1000
        across, along = self._axes(view)
        grids = {name: self._view(grid, view) for name, grid in self.grids.items()}
        own = grids[plane]
        layer = self.code_kind[own] == kind
        columns, rows = numpy.nonzero((layer[:, :-1] & (own[:, 1:] == 0)).T)
        if not rows.size:
            return
        size = own.shape[1]

        # nearest conductor of the same layer beyond each edge, within the halo
        index = numpy.where(layer, numpy.arange(size)[None, :], size)
        following = numpy.minimum.accumulate(index[:, ::-1], axis=1)[:, ::-1]
        ahead = following[rows, columns + 1]
        near = numpy.minimum(ahead, size - 1)
        start = across[columns + 1]
        distance = numpy.where(ahead < size, across[near] - start, numpy.inf)
        found = distance < halo
        limit = numpy.where(found, across[near], start + halo)
        last = numpy.searchsorted(across, limit, side="left") - 1
        figure = self._view(self.figures[plane], view)[rows, columns]
        perimeter = self._view(self.perimeters[plane], view)[rows, columns]
        cut = self._view(self.cut[plane], view)[rows, columns]

        # edges in neighbouring rows with the same surroundings out to their limit count as one
        changed = numpy.zeros(own.shape, dtype=bool)
        for grid in grids.values():
            changed[1:] |= grid[1:] != grid[:-1]
        changes = numpy.cumsum(changed, axis=1)
        same = numpy.zeros(rows.size, dtype=bool)
        same[1:] = ((columns[1:] == columns[:-1]) & (rows[1:] == rows[:-1] + 1) & (ahead[1:] == ahead[:-1])
                    & (figure[1:] == figure[:-1]) & (perimeter[1:] == perimeter[:-1]) & (cut[1:] == cut[:-1])
                    & (own[rows[1:], columns[1:]] == own[rows[:-1], columns[:-1]])
                    & (own[rows[1:], near[1:]] == own[rows[:-1], near[:-1]])
                    & (changes[rows[1:], last[1:]] == changes[rows[1:], columns[1:]]))
        length = numpy.bincount(numpy.cumsum(~same) - 1, weights=along[rows + 1] - along[rows])
        first = numpy.nonzero(~same)[0]
        rows, columns, ahead, near, start, distance, found, limit, last, figure, perimeter, cut = (
            values[first] for values in (rows, columns, ahead, near, start, distance, found, limit, last, figure,
                                         perimeter, cut))
        net = self.code_net[own[rows, columns]]
        count = len(self.kinds)
        nets = len(self.nets)

        # a neighbour takes the fringe to substrate beyond it
        share = FRINGE_SHARE * numpy.arctan(self.substrate_reach[figure] * numpy.where(found, distance, 0))
        numpy.add.at(self.shielded, net[found] * count + kind,
                     self.perimeter[perimeter[found]] * (1 - share[found]) * length[found] * 1e-3)

        # sidewall, half from each of the two facing edges
        facing = found & (own[rows, numpy.maximum(near - 1, 0)] == 0)
        other = self.code_net[own[rows, near]]
        sidewall = facing & (other != net)
        numpy.add.at(self.pairs, net[sidewall] * nets + other[sidewall],
                     0.5 * self.sidewall[kind] * length[sidewall]
                     / (distance[sidewall] + self.offset[kind]))

        # fringe onto the conductors of other planes between the edge and its neighbour
        spans = numpy.maximum(last - columns, 0)
        targets = [name for name in self.planes if name != plane and self.rules[kind][self.present[name]].any()]
        height = technology.order[plane]
        for chunk in _chunks(spans, 2_000_000):
            piece = numpy.repeat(chunk, spans[chunk])
            offsets = numpy.arange(piece.size) - numpy.repeat(numpy.cumsum(spans[chunk]) - spans[chunk], spans[chunk])
            cell = columns[piece] + 1 + offsets
            row = rows[piece]
            low = across[cell] - start[piece]
            high = numpy.minimum(across[cell + 1], limit[piece]) - start[piece]
            for target in targets:
                codes = grids[target][row, cell]
                kinds = self.code_kind[codes]
                hit = (codes != 0) & (self.rules[kind][numpy.maximum(kinds, 0)] > 0)
                if not hit.any():
                    continue
                between = [name for name in self.planes
                           if min(height, technology.order[target]) < technology.order[name]
                           < max(height, technology.order[target])]
                shield = numpy.zeros(hit.sum(), dtype=bool)
                for name in between:
                    shield |= grids[name][row[hit], cell[hit]] != 0
                kinds = kinds[hit]
                edge = piece[hit]
                owner = net[edge]
                beyond = self.code_net[codes[hit]]
                size_along = length[edge] * 1e-3
                reach = self.reach[kind, kinds]
                coupled = FRINGE_SHARE * (numpy.arctan(reach * high[hit]) - numpy.arctan(reach * low[hit]))
                apart = owner != beyond

                # magic reads the shield's share off the contact's own figures where the edge is a contact's,
                # and it has none between a contact and another layer, so nothing shields that edge
                keep = apart & (~shield | cut[edge])
                numpy.add.at(self.pairs, owner[keep] * nets + beyond[keep],
                             self.fringe[kind, kinds[keep]] * coupled[keep] * size_along[keep])
                if technology.order[target] < height:
                    # the fringe to substrate comes off the edge for every conductor it lands on, and the
                    # shielded part goes back once for each rule, only between different nets
                    grounded = self._share(self.substrate_reach[kind], low[hit], high[hit])
                    returned = self._share(self.substrate_reach[figure[edge]], low[hit], high[hit])
                    returned *= apart * self.rules[kind, kinds] * shield
                    numpy.add.at(self.shielded, owner * count + kind,
                                 self.perimeter[kind] * (grounded - returned) * size_along)

    def _share(self, reach, low, high):
        return FRINGE_SHARE * (numpy.arctan(reach * high) - numpy.arctan(reach * low))

    def results(self):
        count = len(self.kinds)
        nets = len(self.nets)
        shielded = {}
        for key in numpy.nonzero(self.shielded)[0]:
            shielded[self.nets[key // count], self.kinds[key % count]] = float(self.shielded[key]) * ATTOFARAD
        pairs = {}
        for key in numpy.nonzero(self.pairs)[0]:
            first, second = sorted((self.nets[key // nets], self.nets[key % nets]))
            pairs[first, second] = pairs.get((first, second), 0.0) + float(self.pairs[key]) * ATTOFARAD
        return shielded, pairs


def _whole(rectangle):
    return tuple(int(round(value)) for value in rectangle)


def _chunks(spans, size):
    """Index arrays of consecutive edges whose spans add up to about size cells each."""
    group = numpy.cumsum(spans) // size
    for value in numpy.unique(group):
        yield numpy.nonzero(group == value)[0]


def read_tech(path=None):
    """Technology of the default style of the extract section of a Magic technology file (by default
    $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech)."""
    path = _tech_path(path)
    layer_keys = {(types, plane): layer for layer, (types, plane) in LAYERS.items()}
    planes = set(PLANES.values())
    numbers, lines = {}, {}
    overlap, fringe, order = {}, {}, {}
    halo = None
    seen = set()
    units = False
    for number, words, line in _default_style(path):
        keyword = words[0]
        if words[:2] == ["units", "microns"]:
            units = True
        elif keyword == "sidehalo":
            value = _number(words, 2, line, path, number, "sidehalo UM")
            if halo is not None:
                raise SegoraError(f"{path}:{number}: a second sidehalo line in the default extraction style")
            halo = value
        elif keyword == "planeorder" and len(words) > 1 and words[1] in planes:
            if len(words) != 3 or not words[2].isdigit():
                raise SegoraError(f"{path}:{number}: expected 'planeorder {words[1]} INDEX', found '{line.strip()}'")
            if words[1] in order:
                raise SegoraError(f"{path}:{number}: a second planeorder line for {words[1]}")
            order[words[1]] = int(words[2])
        elif keyword in ("defaultareacap", "defaultperimeter", "defaultsidewall") and tuple(words[1:3]) in layer_keys:
            key = tuple(words[:3])
            if key in seen:
                raise SegoraError(f"{path}:{number}: a second '{' '.join(key)}' line in the default "
                                  "extraction style")
            seen.add(key)
            layer = layer_keys[tuple(words[1:3])]
            if keyword == "defaultsidewall":
                values = [float(word) if _finite(word) else math.nan for word in words[3:]]
                if len(values) not in (1, 2) or not values[0] > 0 or not min(values[1:], default=0) >= 0:
                    raise SegoraError(f"{path}:{number}: expected '{' '.join(key)} VALUE [OFFSET]' with a positive "
                                      f"value and an offset of at least 0, found '{line.strip()}'")
                numbers[keyword, layer] = (values[0], values[1] if len(values) == 2 else 0.0)
            else:
                numbers[keyword, layer] = _number(words, 4, line, path, number, f"{' '.join(key)} VALUE")
                lines[keyword, layer] = number
        elif keyword in ("defaultoverlap", "defaultsideoverlap") and len(words) > 2 and words[2] in planes:
            if len(words) != 6:
                raise SegoraError(f"{path}:{number}: expected '{keyword} TYPES PLANE TYPES PLANE VALUE', "
                                  f"found '{line.strip()}'")
            if words[4] not in planes:
                continue
            key = tuple(words[:5])
            if key in seen:
                raise SegoraError(f"{path}:{number}: a second '{' '.join(key)}' line in the default "
                                  "extraction style")
            seen.add(key)
            value = _number(words, 6, line, path, number, f"{' '.join(key)} VALUE")
            inside = _kinds(words[1], words[2], path, number)
            outside = _kinds(words[3], words[4], path, number)
            if keyword == "defaultoverlap":
                for upper in inside:
                    for lower in outside:
                        overlap.setdefault((upper, lower), value)
            else:
                for layer in inside:
                    if layer in LAYERS:
                        fringe.setdefault(layer, []).append((frozenset(outside), value))

    if not units:
        raise SegoraError(f"{path}: the extraction style does not say 'units microns', so its capacitances "
                          "are not per um")
    missing = [f"{keyword} {' '.join(LAYERS[layer])}" for keyword in ("defaultareacap", "defaultperimeter")
               for layer in LAYERS if (keyword, layer) not in numbers]
    if missing:
        raise SegoraError(f"{path}: the extraction style has no {', '.join(missing)} line")
    missing = [f"defaultsidewall {' '.join(LAYERS[layer])}" for layer in LAYERS
               if ("defaultsidewall", layer) not in numbers]
    if missing:
        raise SegoraError(f"{path}: the extraction style has no {', '.join(missing)} line")
    if halo is None:
        raise SegoraError(f"{path}: the extraction style has no sidehalo line")
    if set(order) != planes:
        raise SegoraError(f"{path}: the extraction style has no planeorder line for "
                          f"{', '.join(sorted(planes - set(order)))}")
    for layer in LAYERS:
        for other in PLANES:
            below = order[PLANES[other]] < order[PLANES[layer]]
            above = order[PLANES[other]] > order[PLANES[layer]] and other in LAYERS
            if below and (layer, other) not in overlap:
                raise SegoraError(f"{path}: the extraction style has no defaultoverlap line for {layer} "
                                  f"over {other}")
            if (below or above) and not any(other in targets for targets, _ in fringe.get(layer, [])):
                raise SegoraError(f"{path}: the extraction style has no defaultsideoverlap line from the "
                                  f"edges of {layer} to {other}")

    substrate = {layer: (numbers["defaultareacap", layer], numbers["defaultperimeter", layer]) for layer in LAYERS}
    sidewall = {layer: numbers["defaultsidewall", layer] for layer in LAYERS}
    return Technology(substrate, sidewall, overlap, fringe, order, halo, lines)


def _tech_path(path):
    if path is None:
        if "PDK_ROOT" not in os.environ:
            raise SegoraError("PDK_ROOT is not set; the wiring estimate reads "
                              "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech")
        path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    path = Path(path)
    if not path.is_file():
        raise SegoraError(f"{path}: no such Magic technology file")
    return path


def _default_style(path):
    """(line number, words, line) of each line of the first style of the extract section, in its first
    variant, which is the one extraction uses by default."""
    found = []
    section = style = False
    active = default = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if not section:
            section = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words[0] == "style":
            if style:
                break
            style = True
            if len(words) > 3 and words[2] == "variants":
                default = words[3].split(",")[0]
            continue
        if words[0] == "variants":
            active = None if words[1:] == ["*"] else set("".join(words[1:]).split(","))
            continue
        if active is not None and default is not None and default not in active:
            continue
        found.append((number, words, line))
    if not section:
        raise SegoraError(f"{path}: no extract section")
    return found


def _kinds(types, plane, path, number):
    """Kinds of conductor that a comma list of magic types stands for on a plane."""
    kinds = set()
    for name in types.split(","):
        if name not in TYPES:
            raise SegoraError(f"{path}:{number}: the wiring estimate does not know which of its layers "
                              f"the magic type {name} is")
        kinds.update(kind for kind in TYPES[name] if PLANES[kind] == plane)
    return kinds


def _finite(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def _number(words, count, line, path, number, form):
    """The positive value that ends a line of count words."""
    value = float(words[-1]) if len(words) == count and _finite(words[-1]) else math.nan
    if not value > 0:
        raise SegoraError(f"{path}:{number}: expected '{form}' with a positive value, found '{line.strip()}'")
    return value


def _place(row, x, half_width, height, half_height):
    """Rectangle of a shape centred at x and at a height measured as the row measures it."""
    low, high = sorted((row.at(height - half_height), row.at(height + half_height)))
    return x - half_width, low, x + half_width, high


def _capacitance(rectangles, hidden, figure):
    area, perimeter = measure(rectangles, hidden)
    per_area, per_length = figure
    return (area * 1e-6 * per_area + perimeter * 1e-3 * per_length) * ATTOFARAD


def measure(rectangles, hidden=()):
    """(area nm2, perimeter nm) of the union of rectangles given in nm.

    Edges along a hidden rectangle do not count to the perimeter, nor does its area.
    """
    rectangles = [rectangle for rectangle in rectangles if rectangle[2] > rectangle[0] and rectangle[3] > rectangle[1]]
    if not rectangles:
        return 0.0, 0.0
    hidden = [rectangle for rectangle in hidden if rectangle[2] > rectangle[0] and rectangle[3] > rectangle[1]]
    everything = rectangles + hidden
    xs = sorted({x for left, _, right, _ in everything for x in (left, right)})
    ys = sorted({y for _, bottom, _, top in everything for y in (bottom, top)})
    column = {x: index for index, x in enumerate(xs)}
    line = {y: index for index, y in enumerate(ys)}

    # a margin of empty cells all round, so that every outer edge has an empty side
    grid = numpy.full((len(ys) + 1, len(xs) + 1), EMPTY)
    for kind, group in ((HIDDEN, hidden), (SHAPE, rectangles)):
        for left, bottom, right, top in group:
            grid[line[bottom] + 1:line[top] + 1, column[left] + 1:column[right] + 1] = kind

    widths = numpy.diff(xs)
    heights = numpy.diff(ys)
    inside = grid[1:-1, 1:-1] == SHAPE
    area = float((inside * heights[:, None] * widths[None, :]).sum())
    across = _bare(grid[1:, 1:-1], grid[:-1, 1:-1])
    along = _bare(grid[1:-1, 1:], grid[1:-1, :-1])
    perimeter = float((across * widths[None, :]).sum() + (along * heights[:, None]).sum())
    return area, perimeter


def _bare(first, second):
    return ((first == SHAPE) & (second == EMPTY)) | ((first == EMPTY) & (second == SHAPE))
