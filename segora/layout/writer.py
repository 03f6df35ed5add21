from ..errors import SegoraError
from .devices import PAD_HALF
from .placement import TAP_HALF
from .routing import (MCON_HALF, PIN_LENGTH, STUB_HALF, TRACK_HALF, TRUNK_HALF, VIA1_HALF, VIA2_HALF)

TAP_CONTACT_INSET = 300  # as the kit's ring procedures inset their contacts


def write_script(layout, block, sources):
    lines = [
        f"# {block}: drawn by segora layout from {' and '.join(str(source) for source in sources)}",
        "",
        'if {[info commands sky130::sky130_fd_pr__nfet_01v8_lvt_draw] eq ""} {',
        '    puts stderr "segora layout: the sky130A device generators are not loaded; use the kit\'s magicrc"',
        "    quit -noprompt",
        "}",
        "set here [file dirname [file normalize [info script]]]",
        "drc off",
        "tech unlock *",
        f"cellname create {block}_draft",
        f"load {block}_draft",
        "",
        "proc rect {layer left bottom right top} {",
        '    box values ${left}um ${bottom}um ${right}um ${top}um',
        "    paint $layer",
        "}",
        "",
        "proc device {cell name left bottom flip} {",
        '    box values ${left}um ${bottom}um ${left}um ${bottom}um',
        "    if {$flip} {getcell $cell h} else {getcell $cell}",
        "    identify $name",
        "}",
        "",
        "# an upside-down device hangs from the top of its bounding box",
        "proc device_down {cell name left top flip} {",
        '    box values ${left}um ${top}um ${left}um ${top}um',
        "    if {$flip} {getcell $cell 180} else {getcell $cell v}",
        "    move s [box height]",
        "    identify $name",
        "}",
        "",
    ]

    # generator cells, one for each size
    cells = {}
    lines.append("# devices")
    for row in layout.rows:
        for slot in row.slots:
            parameters = " ".join(f"{key} {value}" for key, value in slot.parameters().items())
            key = (slot.model, parameters)
            if key not in cells:
                cells[key] = len(cells)
                lines.append(f"set cell({cells[key]}) [magic::gencell_makecell sky130::{slot.model} {parameters}]")
    for row in layout.rows:
        for slot in row.slots:
            cell = cells[slot.model, " ".join(f"{key} {value}" for key, value in slot.parameters().items())]
            dx, dy = slot.family.bbox_offset
            edge = row.at(slot.foot + dy)
            procedure = "device_down" if row.flip else "device"
            lines.append(f"{procedure} $cell({cell}) {{{slot.name}}} {_um(slot.x + dx)} {_um(edge)} "
                         f"{int(slot.flipped)}")

    lines += ["", "# wells, tap strips and guard rings"]
    for row in layout.rows:
        strip = row.at(row.strip)
        if row.well:
            lines.append(_rect("nwell", row.outer_left, row.y + row.layer_reach(False),
                               row.outer_right, row.y + row.layer_reach(True)))
        lines.append(_rect("li", row.left, strip - TAP_HALF, row.right, strip + TAP_HALF))

        # the strip's diffusion is cut where thin and thick oxide meet, with the local interconnect running on
        for family, left, right in row.segments():
            contact, diffusion = family.tap
            for start, end in strip_contacts(row, left, right):
                lines.append(_rect(contact, start, strip - TAP_HALF, end, strip + TAP_HALF))
            lines.append(_rect(diffusion, left, strip - TAP_HALF, right, strip + TAP_HALF))
        for group in row.groups:
            if group.ring:
                low, high = sorted((row.at(group.ring_bottom), strip))
                lines.append(f"box values {_um(group.left + TAP_HALF)}um {_um(low)}um "
                             f"{_um(group.right - TAP_HALF)}um {_um(high)}um")
                lines.append(group.family.ring_procedure)

    lines += ["", "# wiring"]
    lines += [_rect(*shape[1:]) for shape in shapes(layout)]

    # write a flat copy, because magic's hierarchical GDS output disagrees with itself on HVI
    # where the native devices meet their guard ring
    lines += ["", "select clear", f"flatten -nolabels {block}", f"load {block}"]

    lines += ["", "# pins, in the order of the subcircuit"]
    for port, y, x in layout.pins:
        lines.append(f"box values {_um(x)}um {_um(y - TRACK_HALF)}um {_um(x + PIN_LENGTH)}um {_um(y + TRACK_HALF)}um")
        lines.append(f"label {{{port}}} c metal2")
        lines.append("port make")

    lines += [
        "",
        "select clear",
        "file mkdir [file join $here .. gds]",
        f"gds write [file join $here .. gds {block}.gds]",
        "for {set entry 1} {$entry <= [feedback count]} {incr entry} {",
        "    feedback find $entry",
        '    puts stderr "segora layout: magic feedback at [box values]: [feedback why]"',
        "}",
        "cd $here",
        f"save {block}",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


def shapes(layout):
    """(net, layer, left, bottom, right, top) of every wire, via and contact the route adds, in the order
    they are painted. Contacts go last, so that no metal is painted over them."""
    metal1, metal2, metal3, contacts = [], [], [], []
    for bar in layout.bars:
        row = bar.row
        for left, right, height in bar.segments:
            low, high = _span(row.at(height - PAD_HALF), row.at(bar.top + PAD_HALF))
            metal1.append((bar.net, "m1", left, low, right, high))
        low, high = _span(row.at(bar.top - PAD_HALF), row.at(bar.top + PAD_HALF))
        metal1.append((bar.net, "m1", bar.left, low, bar.right, high))

    for strap in layout.straps:
        row = strap.row
        low, high = _span(row.at(strap.bottom), row.at(strap.bottom + 2 * PAD_HALF))
        metal1.append((_strap_net(strap), "m1", strap.left - PAD_HALF, low, strap.right + PAD_HALF, high))

    for link in layout.links:
        row = link.row
        low, high = _span(row.at(link.low), row.at(link.high))
        metal1.append((link.net, "m1", link.left, low, link.right, high))

    for stub in layout.stubs:
        row = stub.row
        net = stub.net
        start = row.at(stub.start)
        if stub.bridge is not None:
            if stub.rising:
                other = stub.bridge.row.at(stub.bridge.start)
                left, right = sorted((stub.x, stub.bridge.x))
                metal1.append((net, "m1", left - STUB_HALF, start, right + STUB_HALF, other))
            continue
        if stub.land is not None:
            land = row.at(stub.land)
            ends = (start, land + (PAD_HALF if land > start else -PAD_HALF))
            contacts.append((net, "mcon", *_square(stub.x, land, MCON_HALF)))
        else:
            y = layout.tracks[stub.channel, stub.node][0]
            ends = (start, y + VIA1_HALF) if stub.rising else (start, y - VIA1_HALF)
            contacts.append((net, "via1", *_square(stub.x, y, VIA1_HALF)))
            if stub.tap:
                contacts.append((net, "mcon", *_square(stub.x, row.at(row.strip), MCON_HALF)))
            if stub.ring is not None:
                contacts.append((net, "mcon", *_square(stub.x, row.at(stub.ring), MCON_HALF)))
        metal1.append((net, "m1", stub.x - STUB_HALF, min(ends), stub.x + STUB_HALF, max(ends)))

    for (channel, (net, part)), (y, left, right) in sorted(layout.tracks.items()):
        metal2.append((net, "m2", left, y - TRACK_HALF, right, y + TRACK_HALF))

    for trunk in layout.trunks:
        heights = sorted(y for (channel, (net, part)), (y, _, _) in layout.tracks.items() if net == trunk.net)
        metal3.append((trunk.net, "m3", trunk.x - TRUNK_HALF, heights[0] - TRUNK_HALF,
                       trunk.x + TRUNK_HALF, heights[-1] + TRUNK_HALF))
        for y in heights:
            contacts.append((trunk.net, "via2", *_square(trunk.x, y, VIA2_HALF)))

    yield from metal1 + metal2 + metal3 + contacts


def strip_contacts(row, left, right):
    """(start, end) of the contacts of a row's tap strip from left to right, which stop short of each ring
    side as the ring's own corners do."""
    sides = [x for group in row.groups if group.ring for x in (group.left + TAP_HALF, group.right - TAP_HALF)]
    return _gaps(left + TAP_CONTACT_INSET, right - TAP_CONTACT_INSET, sides, TAP_CONTACT_INSET)


def _strap_net(strap):
    """The net of the two contact columns a strap joins, which the strap itself does not record."""
    nets = {x: net for slot in strap.row.slots for x, net in slot.diffusion_contacts()}
    ends = {nets.get(strap.left), nets.get(strap.right)}
    if len(ends) != 1 or None in ends:
        raise SegoraError(f"the metal1 strap from {_um(strap.left)} to {_um(strap.right)} um in row "
                          f"{strap.row.index + 1} from the bottom does not join two contacts of one net")
    return ends.pop()


def _span(first, second):
    return min(first, second), max(first, second)


def _gaps(start, end, cuts, margin):
    """The parts of [start, end] farther than margin from every cut, each long enough for a contact."""
    pieces = []
    for cut in sorted(cuts):
        if cut - margin > start:
            pieces.append((start, min(end, cut - margin)))
        start = max(start, cut + margin)
    pieces.append((start, end))
    return [(low, high) for low, high in pieces if high - low >= 2 * TAP_HALF]


def _square(x, y, half):
    return x - half, y - half, x + half, y + half


def _um(value):
    return f"{value / 1000:.3f}"


def _rect(layer, left, bottom, right, top):
    return f"rect {layer} {_um(left)} {_um(bottom)} {_um(right)} {_um(top)}"
