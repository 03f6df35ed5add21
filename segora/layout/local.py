import dataclasses

from .devices import GATE_TO_CONTACT, PAD_HALF

# the generator stops a gate contact's metal1 20 nm short of the gate edges, and a link keeps
# the 0.14 um metal1 spacing to that pad, so it covers only the outer part of its contact column
PAD_INSET = 20
COLUMN_HALF = 115
LINK_OVERLAP = 25  # link edge past the contact column centre, towards the own gate
TRIM = GATE_TO_CONTACT + PAD_INSET  # contact column centre to the nearest pad edge
SHORTEST_BAR = 330  # room for one stub on a bar


@dataclasses.dataclass
class Column:
    slot: object
    x: int
    net: str


@dataclasses.dataclass
class Bar:
    """Metal1 over the gate contacts of neighbouring slots on one net, stepped where their heights differ.

    Each segment (left, right, height) is drawn from its own gate contact up to the highest one, and
    the bar runs whole at that height only, which clears every contact column of its slots.
    """
    net: str
    left: int
    right: int
    row: object
    segments: list

    @property
    def top(self):
        return max(height for _, _, height in self.segments)


@dataclasses.dataclass
class Strap:
    """Metal1 between facing diffusion contacts of neighbouring devices, at the foot of the shorter one."""
    row: object
    left: int
    right: int
    bottom: int  # from the row's diffusion edge on the gate side


@dataclasses.dataclass
class Link:
    """Metal1 from a contact column to a gate bar of the same net, in the row."""
    row: object
    net: str
    left: int
    right: int
    low: int  # heights, from the row's line towards the gates
    high: int


@dataclasses.dataclass
class Piece:
    """Contact columns and gate bars of one net that the row joins by itself."""
    net: str
    row: object
    columns: list
    bars: list


def chains(row):
    """Runs of neighbouring slots that can be joined in metal1: a group, or groups of one family
    with no guard ring between them."""
    runs = []
    for index, group in enumerate(row.groups):
        previous = row.groups[index - 1] if index else None
        if previous and previous.family is group.family and not previous.ring and not group.ring:
            runs[-1].extend(group.slots)
        else:
            runs.append(list(group.slots))
    return runs


def facing(left, right, rails):
    """Worth of the contacts where two neighbouring slots meet: a strap, a link, or nothing."""
    left_net, right_net = left.diffusion_contacts()[-1][1], right.diffusion_contacts()[0][1]
    worth = 0
    if left_net == right_net and not left.dummy and not right.dummy:
        worth += 1 if left_net in rails else 2
    if left.gate != right.gate:
        if left_net == right.gate and left_net not in rails and not right.dummy:
            worth += 2
        elif right_net == left.gate and right_net not in rails and not left.dummy:
            worth += 2
    return worth


def join(row, rails, rail):
    """Bars, straps and links of a row, and the pieces of each net they make.

    Dummy contacts on the rail are left out, because they end on their guard ring.
    """
    bars, straps, links, pieces = [], [], [], []
    for run in chains(row):
        _join_run(row, run, rails, rail, bars, straps, links, pieces)
    return bars, straps, links, pieces


def _join_run(row, run, rails, rail, bars, straps, links, pieces):
    columns = [[Column(slot, x, net) for x, net in slot.diffusion_contacts()] for slot in run]
    extents = [[slot.x, slot.x + slot.width] for slot in run]
    parent = {}

    def find(item):
        parent.setdefault(id(item), item)
        while parent[id(item)] is not item:
            item = parent[id(item)]
        return item

    def union(first, second):
        parent[id(find(first))] = find(second)

    # straps, and links from a contact to the next slot's gate
    gate_links = []
    for index in range(len(run) - 1):
        left, right = run[index], run[index + 1]
        before, after = columns[index][-1], columns[index + 1][0]
        if before.net == after.net and not left.dummy and not right.dummy:
            straps.append(Strap(row, before.x, after.x, max(left.foot, right.foot)))
            union(before, after)
        if left.gate == right.gate:
            continue
        if before.net == right.gate and before.net not in rails and not right.dummy:
            trimmed = before.x - TRIM
            if trimmed - extents[index][0] >= SHORTEST_BAR:
                extents[index][1] = trimmed
                extents[index + 1][0] = before.x - LINK_OVERLAP
                links.append(Link(row, before.net, before.x - LINK_OVERLAP, before.x + COLUMN_HALF,
                                  *_link_heights(left, right)))
                gate_links.append((before, index + 1))
        elif after.net == left.gate and after.net not in rails and not left.dummy:
            trimmed = after.x + TRIM
            if extents[index + 1][1] - trimmed >= SHORTEST_BAR:
                extents[index + 1][0] = trimmed
                extents[index][1] = after.x + LINK_OVERLAP
                links.append(Link(row, after.net, after.x - COLUMN_HALF, after.x + LINK_OVERLAP,
                                  *_link_heights(right, left)))
                gate_links.append((after, index))

    # bars, one for each run of slots on one gate net
    slot_bar = []
    for index, slot in enumerate(run):
        segment = (*extents[index], slot.top + row.gate)
        if index and run[index - 1].gate == slot.gate:
            slot_bar[-1].right = extents[index][1]
            slot_bar[-1].segments.append(segment)
            slot_bar.append(slot_bar[-1])
        else:
            slot_bar.append(Bar(slot.gate, extents[index][0], extents[index][1], row, [segment]))
            bars.append(slot_bar[-1])
    for column, index in gate_links:
        union(column, slot_bar[index])

    # diode links
    for index, slot in enumerate(run):
        for column in columns[index]:
            if column.net == slot.gate and column.net not in rails and not slot.dummy:
                links.append(Link(row, column.net, column.x - COLUMN_HALF, column.x + COLUMN_HALF,
                                  *_link_heights(slot, slot)))
                union(column, slot_bar[index])

    found = {}
    for index, slot in enumerate(run):
        for column in columns[index]:
            if slot.dummy and column.net == rail:
                continue
            found.setdefault(id(find(column)), Piece(column.net, row, [], [])).columns.append(column)
        bar = slot_bar[index]
        if bar.net != rail and (not index or slot_bar[index - 1] is not bar):
            found.setdefault(id(find(bar)), Piece(bar.net, row, [], [])).bars.append(bar)
    pieces.extend(found.values())


def _link_heights(source, target):
    """Heights a link spans, from inside the contact column of source to the gate contact of target."""
    ends = (source.top - PAD_HALF, target.top + target.family.gate_contact)
    return min(ends), max(ends)
