import dataclasses

from ..errors import SegoraError
from .devices import FAMILIES, PAD_HALF, POLY_BELOW, WELL_MARGIN, Slot
from .local import chains, facing

TAP_HALF = 85  # half width of a tap line and of its local interconnect
RING_WELL = 265  # n-well past a ring centre line, as the kit draws it
THICK_CLEARANCE = 1000  # thick-oxide groups to thin-oxide groups, in a row as between rows
SHIFT_STEP = 100
TRACK_ABOVE_STRIP = 395  # tap strip centre to the nearest track centre
TRACK_BELOW_METAL = 270  # device metal to the nearest track centre on the diffusion side


@dataclasses.dataclass
class PlacedGroup:
    name: str
    family: object
    slots: list
    ring: bool
    left: int = 0  # outer extent, ring included
    right: int = 0
    ring_bottom: int = 0  # ring centre line below the diffusion top


@dataclasses.dataclass
class Row:
    """Devices whose diffusion tops line up at y, with gate contacts above and a tap strip on top.

    A row holds p-channel groups only, or n-channel groups, where thin and thick oxide may meet.
    A flipped row is drawn upside down about y, with its gates and tap strip below.
    """
    index: int
    groups: list
    flip: bool = False
    aligned: bool = False  # diffusion lined up on the channel side instead of the gate side
    y: int = 0
    extension: int = 0  # tap strip past the last group, where a row has no other room for a tap stub

    def at(self, height):
        """The y of a height measured from the diffusion edge towards the gates."""
        return self.y - height if self.flip else self.y + height

    @property
    def gate_channel(self):
        return self.index if self.flip else self.index + 1

    @property
    def diffusion_channel(self):
        return self.index + 1 if self.flip else self.index

    # reaches from y, upwards (up) or downwards, whichever way the row is drawn
    def metal_reach(self, up):
        if self.flip:
            return -self.metal_bottom if up else -self.metal_top
        return self.metal_top if up else self.metal_bottom

    def layer_reach(self, up):
        if self.flip:
            return -self.layer_bottom if up else -self.layer_top
        return self.layer_top if up else self.layer_bottom

    def track_reach(self, up):
        """The nearest track centre in the channel above (up) or below."""
        gate_side = self.strip + TRACK_ABOVE_STRIP
        diffusion_side = self.metal_bottom - TRACK_BELOW_METAL
        if self.flip:
            return -diffusion_side if up else -gate_side
        return gate_side if up else diffusion_side

    @property
    def slots(self):
        return [slot for group in self.groups for slot in group.slots]

    @property
    def families(self):
        return list(dict.fromkeys(group.family for group in self.groups))

    @property
    def well(self):
        return self.groups[0].family.well

    @property
    def thick(self):
        return any(family.thick for family in self.families)

    def segments(self):
        """(family, left, right) of each run of groups with one tap type, left to right."""
        runs = []
        for group in self.groups:
            if runs and runs[-1][0] is group.family:
                runs[-1][2] = group.right
            else:
                runs.append([group.family, group.left, group.right])
        runs[-1][2] = self.right
        return [tuple(run) for run in runs]

    @property
    def left(self):
        return self.groups[0].left

    @property
    def right(self):
        return self.groups[-1].right + self.extension

    # heights below are taken from the diffusion top
    @property
    def gate(self):
        return self.groups[0].family.gate_contact

    @property
    def strip(self):
        return self.gate + max(family.strip_offset for family in self.families)

    @property
    def deepest(self):
        return max(slot.finger_width for slot in self.slots)

    @property
    def metal_bottom(self):
        bottom = -self.deepest
        for group in self.groups:
            if group.ring:
                bottom = min(bottom, group.ring_bottom - PAD_HALF)
        return bottom

    @property
    def metal_top(self):
        return self.strip + PAD_HALF

    @property
    def layer_bottom(self):
        bottom = -self.deepest - POLY_BELOW
        for group in self.groups:
            if group.ring:
                bottom = min(bottom, group.ring_bottom - (RING_WELL if self.well else TAP_HALF))
        if self.well:
            bottom = min(bottom, -self.deepest - POLY_BELOW - WELL_MARGIN)
        return bottom

    @property
    def layer_top(self):
        return self.strip + TAP_HALF + (WELL_MARGIN if self.well else 0)

    @property
    def outer_left(self):
        return self.left - (WELL_MARGIN if self.well else 0)

    @property
    def outer_right(self):
        return self.right + (WELL_MARGIN if self.well else 0)


def place(plan, circuit):
    nets = {port.lower(): port for port in circuit.ports}
    for role, rail in (("supply", plan.supply), ("ground", plan.ground)):
        if rail.lower() not in nets:
            raise SegoraError(f"{plan.path}: the {role} rail {rail} is not a port of {circuit.name}")
    supply, ground = nets[plan.supply.lower()], nets[plan.ground.lower()]

    placed = {}
    for groups in plan.rows:
        for group in groups:
            for name in group.devices:
                device = circuit.device(name)
                if device is None:
                    raise SegoraError(f"{plan.path}: group {group.name} names {name}, "
                                      f"which is not in {circuit.path}")
                if device.name in placed:
                    raise SegoraError(f"{plan.path}: {device.name} is placed twice "
                                      f"(groups {placed[device.name]} and {group.name})")
                placed[device.name] = group.name
    missing = [device.name for device in circuit.devices if device.name not in placed]
    if missing:
        raise SegoraError(f"{plan.path}: {', '.join(missing)} from {circuit.path} sit in no group")

    for device in circuit.devices:
        rail = supply if FAMILIES[device.model].kind == "pmos" else ground
        if device.body != rail:
            raise SegoraError(f"{circuit.path}:{device.line}: {device.name} has its body on {device.body}; "
                              f"the layout ties every {FAMILIES[device.model].kind} body to {rail}")

    rows = []
    for index, groups in enumerate(plan.rows):
        for group in groups:
            models = {circuit.device(name).model for name in group.devices}
            if len(models) != 1:
                raise SegoraError(f"{plan.path}: group {group.name} mixes {' and '.join(sorted(models))}; "
                                  "each group holds one device type")
        families = {FAMILIES[circuit.device(group.devices[0]).model] for group in groups}
        wells = {family.well for family in families}
        if len(wells) != 1 or len({family.gate_contact for family in families}) != 1:
            names = ", ".join(group.name for group in groups)
            kinds = " and ".join(sorted({family.kind for family in families}))
            raise SegoraError(f"{plan.path}: the row of {names} mixes {kinds} devices; "
                              "a row holds pmos only, or nmos and native")
        rail = supply if wells.pop() else ground
        row = Row(index, [_group(plan, circuit, group, rail) for group in groups], index in plan.flipped,
                  index in plan.aligned)
        _arrange(row)
        _orient(row, {supply, ground})
        rows.append(row)
    _shift(rows, plan, {supply, ground})
    return rows


def _group(plan, circuit, group, rail):
    devices = [circuit.device(name) for name in group.devices]
    family = FAMILIES[devices[0].model]
    if not group.pair:
        return PlacedGroup(group.name, family, [_slot(device, device.name, device.fingers, device.finger_width)
                                                for device in devices], False)

    first, second = devices
    for attribute in ("model", "width", "length", "fingers", "body"):
        if getattr(first, attribute) != getattr(second, attribute):
            raise SegoraError(f"{plan.path}: the pair {group.name} joins {first.name} and {second.name}, "
                              f"whose {attribute} differ")
    if first.fingers % 2 == 0:
        fingers, finger_width = first.fingers // 2, first.finger_width
    else:
        fingers, finger_width = first.fingers, first.width // (2 * first.fingers)
        if first.width % (2 * first.fingers) or finger_width % 10 or finger_width < 420:
            raise SegoraError(f"{plan.path}: the pair {group.name} cannot split {first.name} "
                              f"(w={first.width / 1000:g}, nf={first.fingers}) into two units; "
                              "give it an even nf or a width that halves into fingers of at least 0.42 um")

    def dummy(side):
        return Slot(f"{group.name}_dummy_{side}", "", first.model, finger_width, first.length, 1, rail, rail, rail)

    slots = [
        dummy("left"),
        _slot(first, f"{first.name}_a", fingers, finger_width),
        _slot(second, f"{second.name}_a", fingers, finger_width),
        _slot(second, f"{second.name}_b", fingers, finger_width, flipped=True),
        _slot(first, f"{first.name}_b", fingers, finger_width, flipped=True),
        dummy("right"),
    ]
    return PlacedGroup(group.name, family, slots, True)


def _slot(device, name, fingers, finger_width, flipped=False):
    return Slot(name, device.name, device.model, finger_width, device.length, fingers,
                device.drain, device.gate, device.source, flipped)


def _arrange(row):
    if row.aligned:
        for slot in row.slots:
            slot.top = slot.finger_width - row.deepest
    cursor = 0
    for index, group in enumerate(row.groups):
        family = group.family
        if index:
            previous = row.groups[index - 1].family
            if family.thick != previous.thick:
                cursor += THICK_CLEARANCE
            else:
                cursor += max(family.group_gap, previous.group_gap)
        margin = family.ring_clearance + TAP_HALF if group.ring else 0
        group.left = cursor
        cursor += margin
        for slot in group.slots:
            slot.x = cursor
            cursor += slot.width + family.device_gap
        cursor += margin - family.device_gap
        group.right = cursor
        if group.ring:
            group.ring_bottom = min(slot.foot for slot in group.slots) - family.ring_clearance


def _orient(row, rails):
    """Turns the devices outside pairs so that neighbours meet on shared contacts and links where they can.

    Each run is solved exactly over both ways of every device, keeping a device as drawn on a tie.
    """
    paired = {id(slot) for group in row.groups if group.ring for slot in group.slots}
    for run in chains(row):
        if any(id(slot) in paired for slot in run):
            continue
        best = {}
        for index, slot in enumerate(run):
            scores = {}
            for choice in (False, True):
                if not index:
                    scores[choice] = (-int(choice), [choice])
                    continue
                options = []
                for previous, (score, path) in best.items():
                    run[index - 1].flipped, slot.flipped = previous, choice
                    options.append((score + 10 * facing(run[index - 1], slot, rails) - int(choice), path + [choice]))
                scores[choice] = max(options, key=lambda option: option[0])
            best = scores
        path = max(best.values(), key=lambda option: option[0])[1]
        for slot, choice in zip(run, path):
            slot.flipped = choice


def spread(rows, plan, rails):
    """Sum over the nets of the width their terminals span, critical nets weighed heavier and rails not at all.

    Side pins count as terminals at the cell's edge.
    """
    return _spread(_reaches(rows, plan, rails), [0] * len(rows))


def _reaches(rows, plan, rails):
    """{net: (weight, [(row index or None for the cell edge, low, high)])}

    A critical net with contacts is measured on its contacts alone, so that its contacts in facing
    rows come to lie over each other.
    """
    width = max(row.right for row in rows)
    critical = {net.lower(): weight for net, weight in plan.critical.items()}
    contacted = {net for row in rows for slot in row.slots for _, net in slot.diffusion_contacts()}
    found = {}
    for index, row in enumerate(rows):
        for slot in row.slots:
            terminals = slot.diffusion_contacts()
            if slot.gate.lower() not in critical or slot.gate not in contacted:
                terminals.append((slot.x + slot.width // 2, slot.gate))
            for x, net in terminals:
                if net in rails:
                    continue
                weight = critical.get(net.lower(), 1)
                ends = found.setdefault(net, (weight, {}))[1]
                low, high = ends.get(index, (x, x))
                ends[index] = (min(low, x), max(high, x))
    for port, side in plan.pins.items():
        net = next((net for net in found if net.lower() == port.lower()), None)
        if net and side in ("left", "right"):
            edge = 0 if side == "left" else width
            found[net][1][None] = (edge, edge)
    return {net: (weight, list(ends.items())) for net, (weight, ends) in found.items()}


def _spread(reaches, offsets):
    total = 0
    for weight, ends in reaches.values():
        lows = [low + (offsets[index] if index is not None else 0) for index, (low, high) in ends]
        highs = [high + (offsets[index] if index is not None else 0) for index, (low, high) in ends]
        total += weight * (max(highs) - min(lows))
    return total


def _shift(rows, plan, rails):
    """Slides rows, alone or with their neighbours, sideways within the widest row to where the nets span least."""
    width = max(row.right for row in rows)
    reaches = _reaches(rows, plan, rails)
    offsets = [0] * len(rows)
    for _ in range(3):
        for first in range(len(rows)):
            for last in range(first, len(rows)):
                block = range(first, last + 1)
                low = -min(offsets[index] for index in block)
                high = min(width - rows[index].right - offsets[index] for index in block)
                best = (_spread(reaches, offsets), 0)
                for delta in range(low, high + 1, SHIFT_STEP):
                    trial = [offset + delta if index in block else offset for index, offset in enumerate(offsets)]
                    best = min(best, (_spread(reaches, trial), delta), key=lambda item: (item[0], abs(item[1])))
                for index in block:
                    offsets[index] += best[1]
    for row, offset in zip(rows, offsets):
        for group in row.groups:
            group.left += offset
            group.right += offset
            for slot in group.slots:
                slot.x += offset
