import collections
import dataclasses
import itertools
import statistics

from ..errors import SegoraError
from .devices import PAD_HALF
from .local import join
from .placement import THICK_CLEARANCE

# metal2 tracks run along the channels between rows, metal1 stubs reach them from the diffusion
# contacts on one side of a row and from its gate bars and tap strip on the other, and metal3
# trunks join the tracks of a net in different channels where no piece of the net in a row does
TRACK_HALF = 140
TRACK_PITCH = 420
STUB_HALF = 160
STUB_SPACING = 2 * STUB_HALF + 140
VIA1_HALF = 130
VIA2_HALF = 140
VIA2_PAD = 185
MCON_HALF = 85
TRUNK_HALF = 165
TRUNK_PITCH = 2 * TRUNK_HALF + 300
METAL_SPACE = 140
STUB_OVERLAP = 100
PIN_LENGTH = 280

BRIDGE_OFFSET = 2 * STUB_HALF - METAL_SPACE  # most two facing stubs may miss each other by and still meet

# weights of the channel plan of a net, in nm of wire
TRACK_COST = 1000
STUB_COST = 800
TRUNK_COST = 4000  # for each row that a trunk crosses


@dataclasses.dataclass
class Stub:
    net: str
    x: int
    channel: int
    rising: bool  # enters its channel from below
    row: object
    start: int  # where it meets the device metal, from the row's diffusion edge towards its gates
    land: int = None  # tap line it ends on, measured as start, instead of a track
    tap: bool = False  # starts on the tap strip
    ring: int = None  # ring line it contacts on its way to a track, measured as start
    part: str = "whole"  # upper or lower when the net needs two tracks in this channel
    piece: object = None
    bridge: object = None  # the facing stub it meets across the channel, with no track between them

    @property
    def routed(self):
        return self.land is None

    @property
    def node(self):
        return self.net, self.part


@dataclasses.dataclass
class Trunk:
    net: str
    low: int  # channel span
    high: int
    x: int = 0


@dataclasses.dataclass
class Layout:
    rows: list
    stubs: list
    bars: list
    straps: list
    links: list
    tracks: dict  # (channel, node) -> (y, left, right), where node is (net, part)
    trunks: list
    pins: list  # (port, y, x) with x the left end of the pin
    bbox: tuple

    @property
    def area(self):
        left, bottom, right, top = self.bbox
        return (right - left) * (top - bottom) / 1e6


def route(rows, circuit, plan):
    ports = {port.lower(): port for port in circuit.ports}
    supply, ground = ports[plan.supply.lower()], ports[plan.ground.lower()]

    def rail(row):
        return supply if row.well else ground

    bars, straps, links, pieces = [], [], [], []
    for row in rows:
        for found, made in zip((bars, straps, links, pieces), join(row, {supply, ground}, rail(row))):
            found.extend(made)

    # contacts first, because their places are fixed, then the gate bars and tap strips around them
    stubs = []
    reach = _plan(pieces)
    targets = _targets(pieces, reach)
    for piece in pieces:
        _column_stubs(piece, reach, targets, stubs)
    for row in rows:
        _dummy_stubs(row, rail(row), stubs)
    for row in rows:
        _gate_stubs(row, rail(row), [piece for piece in pieces if piece.row is row], reach, targets, bars, stubs)
    for row in rows:
        _tap_below(row, rail(row), stubs)

    _bridges(stubs, {port.lower() for port in circuit.ports})
    routed = [stub for stub in stubs if stub.routed and stub.bridge is None]
    left = min([row.outer_left for row in rows] + [stub.x - STUB_HALF for stub in routed])
    right = max([row.outer_right for row in rows] + [stub.x + STUB_HALF for stub in routed])
    channels = collections.defaultdict(set)
    for stub in routed:
        channels[stub.net].add(stub.channel)

    # a net whose stubs block each other, or another net's both ways, gets an upper track for the
    # stubs from above and a lower one for those from below, joined by its trunk
    split = set()
    critical = {net.lower(): weight for net, weight in plan.critical.items()}
    for channel in range(len(rows) + 1):
        inside = [stub for stub in routed if stub.channel == channel]
        for net in _splits(inside, critical):
            split.add(net)
            for stub in inside:
                if stub.net == net:
                    stub.part = "lower" if stub.rising else "upper"

    # top and bottom pins sit on bands above and below all channels, reached by the net's trunk
    bands = {"bottom": -1, "top": len(rows) + 1}
    pins = _pins(circuit, plan, routed, channels, bands)
    for port, side, channel in pins:
        channels[port].add(channel)
    trunks = _trunks(routed, channels, split, left, right)

    spans = collections.defaultdict(lambda: [None, None])
    for stub in routed:
        _widen(spans[stub.channel, stub.node], stub.x - STUB_HALF, stub.x + STUB_HALF)
    for port, side, channel in pins:
        if side in bands:
            spans[channel, (port, "whole")] = [None, None]
    for trunk in trunks:
        for channel, node in list(spans):
            if node[0] == trunk.net:
                _widen(spans[channel, node], trunk.x - VIA2_PAD, trunk.x + VIA2_PAD)
    ends = [_pin_end(pin, spans, trunks, bands, left, right) for pin in pins]

    order = {}
    for channel in range(-1, len(rows) + 2):
        inside = {node: span for (where, node), span in spans.items() if where == channel}
        order[channel] = _assign(channel, inside, _graph([stub for stub in routed if stub.channel == channel]), plan)

    tracks = _heights(rows, order, spans)
    pins = [(port, tracks[key][0], x) for port, key, x in ends]
    bottom = min([row.y + row.layer_reach(False) for row in rows] + [y - TRACK_HALF for y, _, _ in tracks.values()])
    top = max([row.y + row.layer_reach(True) for row in rows] + [y + TRACK_HALF for y, _, _ in tracks.values()])
    return Layout(rows, stubs, bars, straps, links, tracks, trunks, pins, (left, bottom, right, top))


def _bridges(stubs, ports):
    """Joins the two stubs of a net that meet head on in a channel with one metal1 line, when they are
    its only stubs there and no other stub comes near. Ports keep their tracks for their pins."""
    inside = collections.defaultdict(list)
    for stub in stubs:
        if stub.routed:
            inside[stub.channel].append(stub)
    for members in inside.values():
        nets = collections.defaultdict(list)
        for stub in members:
            nets[stub.net].append(stub)
        for net, pair in nets.items():
            if net.lower() in ports or len(pair) != 2 or pair[0].rising == pair[1].rising:
                continue
            low, high = sorted(stub.x for stub in pair)
            if high - low > BRIDGE_OFFSET:
                continue
            if any(low - STUB_SPACING < stub.x < high + STUB_SPACING for stub in members if stub.net != net):
                continue
            pair[0].bridge, pair[1].bridge = pair[1], pair[0]


def _reach(piece):
    """{channel: x} of the channels a piece can reach, with where it would meet each of them."""
    reach = {}
    if piece.columns:
        reach[piece.row.diffusion_channel] = round(statistics.mean(column.x for column in piece.columns))
    if piece.bars:
        reach[piece.row.gate_channel] = round(statistics.mean((bar.left + bar.right) / 2 for bar in piece.bars))
    return reach


def _plan(pieces):
    """{id(piece): channels it sends a stub to}. Each net takes the cheapest set of channels that every
    piece of it can reach, where a piece that reaches two of them joins their tracks without a trunk."""
    nets = collections.defaultdict(list)
    for piece in pieces:
        nets[piece.net].append(piece)
    plan = {}
    for net, members in nets.items():
        options = [_reach(piece) for piece in members]
        channels = sorted(set().union(*options))
        best = None
        for size in range(1, len(channels) + 1):
            for chosen in itertools.combinations(channels, size):
                if all(set(option) & set(chosen) for option in options):
                    found = _cost(options, set(chosen))
                    if best is None or found[0] < best[0]:
                        best = found
        for piece, reach in zip(members, best[1]):
            plan[id(piece)] = reach
    return plan


def _cost(options, chosen):
    """(cost, channels of each piece) of serving a net from the chosen channels."""
    assignment = [[] for _ in options]
    places = collections.defaultdict(list)

    def spread(channel):
        return max(places[channel]) - min(places[channel]) if places[channel] else -TRACK_COST

    flexible = []
    for index, option in enumerate(options):
        usable = sorted(channel for channel in option if channel in chosen)
        if len(usable) == 1:
            assignment[index].append(usable[0])
            places[usable[0]].append(option[usable[0]])
        else:
            flexible.append(index)
    for index in flexible:
        option = options[index]

        def growth(channel):
            before = spread(channel)
            places[channel].append(option[channel])
            after = spread(channel)
            places[channel].pop()
            return after - before, channel

        channel = min((channel for channel in option if channel in chosen), key=growth)
        assignment[index].append(channel)
        places[channel].append(option[channel])

    # join channels through pieces that reach two of them, unless a trunk is needed anyway
    group = {channel: channel for channel in chosen}

    def find(channel):
        while group[channel] != channel:
            channel = group[channel]
        return channel

    through = []
    for index, option in enumerate(options):
        usable = [channel for channel in option if channel in chosen]
        if len(usable) == 2 and find(usable[0]) != find(usable[1]):
            group[find(usable[0])] = find(usable[1])
            other = next(channel for channel in usable if channel not in assignment[index])
            through.append((index, other))
    trunk = len({find(channel) for channel in chosen}) > 1
    if not trunk:
        for index, other in through:
            assignment[index].append(other)
            places[other].append(options[index][other])
    cost = sum(spread(channel) + TRACK_COST for channel in chosen)
    cost += STUB_COST * sum(len(channels) for channels in assignment)
    if trunk:
        cost += TRUNK_COST * (max(chosen) - min(chosen))
    return cost, assignment


def _targets(pieces, reach):
    """{(net, channel): where the pieces of the net meet the channel, as a median}."""
    places = collections.defaultdict(list)
    for piece in pieces:
        for channel in reach[id(piece)]:
            places[piece.net, channel].append(_reach(piece)[channel])
    return {key: statistics.median(values) for key, values in places.items()}


def _column_stubs(piece, reach, targets, stubs):
    """A stub from the contact of the piece nearest the rest of its net, into the diffusion channel."""
    row = piece.row
    if row.diffusion_channel not in reach[id(piece)]:
        return
    target = targets[piece.net, row.diffusion_channel]
    column = min(piece.columns, key=lambda column: (abs(column.x - target), column.x))
    stubs.append(Stub(piece.net, column.x, row.diffusion_channel, row.flip, row,
                      column.slot.foot + STUB_OVERLAP, piece=piece))


def _dummy_stubs(row, rail, stubs):
    """A dummy's rail contacts end on its guard ring."""
    for group in row.groups:
        for slot in group.slots:
            if slot.dummy:
                for x, net in slot.diffusion_contacts():
                    if net == rail:
                        stubs.append(Stub(net, x, row.diffusion_channel, row.flip, row,
                                          slot.foot + STUB_OVERLAP, group.ring_bottom))


def _gate_stubs(row, rail, pieces, reach, targets, bars, stubs):
    """Stubs from the gate bars and the tap strip into the gate channel; rail gates end on the strip."""
    channel = row.gate_channel
    facing = [stub for stub in stubs if stub.channel == channel and stub.routed and stub.rising == row.flip]
    rising = []
    for bar in bars:
        if bar.row is row and bar.net == rail:
            rising.append(Stub(bar.net, (bar.left + bar.right) // 2, channel, not row.flip, row, bar.top,
                               row.strip))
    for piece in pieces:
        if channel not in reach[id(piece)]:
            continue
        target = targets[piece.net, channel]
        bar = min(piece.bars, key=lambda bar: (max(bar.left - target, target - bar.right, 0), bar.left))
        preferred = round(min(max(target, bar.left + STUB_HALF), bar.right - STUB_HALF))
        x = _place(bar.left + STUB_HALF, bar.right - STUB_HALF, preferred, [],
                   [stub.x for stub in facing], [stub.x for stub in facing if stub.net == piece.net])
        if x is None:
            raise SegoraError(f"no room for a stub on the gate bar of {piece.net} in row {row.index + 1} "
                              "from the bottom")
        rising.append(Stub(piece.net, x, channel, not row.flip, row, bar.top, piece=piece))

    # one tap stub over each group where there is room, else one anywhere on the strip, else one
    # on a piece of strip added past the last group
    def tap(low, high):
        x = _place(low + STUB_HALF, high - STUB_HALF, (low + high) // 2, [stub.x for stub in rising],
                   [stub.x for stub in facing], [stub.x for stub in facing if stub.net == rail])
        if x is not None:
            rising.append(Stub(rail, x, channel, not row.flip, row, row.strip - PAD_HALF, tap=True))
        return x is not None

    placed = [tap(group.left, group.right) for group in row.groups]
    if not any(placed) and not tap(row.left, row.right):
        row.extension = STUB_SPACING
        if not tap(row.right - 2 * STUB_HALF, row.right):
            raise SegoraError(f"no room for a tap stub in row {row.index + 1} from the bottom")
    stubs.extend(rising)


def _tap_below(row, rail, stubs):
    """Ties the strip to the rail through a pair's ring and a dummy's stub into the diffusion channel,
    when the rail has a track there and the gate channel would hold a rail track for the tap stubs alone."""
    gate = [stub for stub in stubs if stub.channel == row.gate_channel and stub.routed and stub.net == rail]
    diffusion = [stub for stub in stubs if stub.channel == row.diffusion_channel and stub.routed
                 and stub.net == rail]
    dummies = [stub for stub in stubs if stub.row is row and stub.rising == row.flip and not stub.routed]
    if not diffusion or not dummies or any(stub.row is not row for stub in gate):
        return
    crossing = [stub.x for stub in stubs if stub.channel == row.diffusion_channel and stub.rising != row.flip
                and stub.net != rail]
    dummy = min(dummies, key=lambda stub: (sum(1 for x in crossing if abs(stub.x - x) < STUB_SPACING),
                                           min(abs(stub.x - other.x) for other in diffusion)))
    dummy.ring, dummy.land = dummy.land, None
    stubs[:] = [stub for stub in stubs if not (stub.row is row and stub.tap)]
    row.extension = 0


def _place(low, high, preferred, hard, soft, joins=()):
    """The grid point in [low, high] clear of the hard obstacles and of as many soft ones as possible,
    then nearest preferred, or None. A point in joins merges with the stub there."""
    def hits(point, centres, merging=()):
        return sum(1 for centre in centres if abs(point - centre) < STUB_SPACING
                   and not (point == centre and point in merging))

    candidates = {preferred, low, high, *joins}
    for centre in [*hard, *soft]:
        candidates |= {centre - STUB_SPACING, centre + STUB_SPACING}
    best = None
    for point in candidates:
        point = min(max(point, low), high)
        point += -point % 5 if point - point % 5 < low else -(point % 5)
        if not low <= point <= high or hits(point, hard):
            continue
        score = (hits(point, soft, joins), abs(point - preferred))
        if best is None or score < best[0]:
            best = (score, point)
    return None if best is None else best[1]


def _pins(circuit, plan, routed, channels, bands):
    """Each side port goes on the channel where its net already reaches furthest to its side."""
    ports = {port.lower() for port in circuit.ports}
    unknown = {name for name in plan.pins if name.lower() not in ports}
    if unknown:
        raise SegoraError(f"{plan.path}: layout.pins names {', '.join(sorted(unknown))}, "
                          f"not ports of {circuit.name}")
    pins = []
    for port in circuit.ports:
        side = next((value for key, value in plan.pins.items() if key.lower() == port.lower()), None)
        if side is None:
            raise SegoraError(f"{plan.path}: port {port} has no side under layout.pins")
        if port not in channels:
            raise SegoraError(f"{circuit.path}: port {port} connects to no device terminal")
        if side in bands:
            pins.append([port, side, bands[side]])
            continue
        reach = {channel: [stub.x for stub in routed if stub.net == port and stub.channel == channel]
                 for channel in channels[port]}
        channel = min(reach, key=lambda c: (min(reach[c]) if side == "left" else -max(reach[c]), c))
        pins.append([port, side, channel])
    return pins


def _pin_end(pin, spans, trunks, bands, left, right):
    """(port, track key, left end of the pin); a side pin stretches its track to the cell edge."""
    port, side, channel = pin
    if side in bands:
        x = next(trunk.x for trunk in trunks if trunk.net == port)
        return port, (channel, (port, "whole")), x - PIN_LENGTH // 2
    nodes = [node for where, node in spans if where == channel and node[0] == port]
    edge = left if side == "left" else right
    node = min(nodes, key=lambda node: abs(spans[channel, node][0 if side == "left" else 1] - edge))
    _widen(spans[channel, node], edge, edge)
    return port, (channel, node), left if side == "left" else right - PIN_LENGTH


def _widen(span, low, high):
    span[0] = low if span[0] is None else min(span[0], low)
    span[1] = high if span[1] is None else max(span[1], high)


def _trunks(routed, channels, split, left, right):
    group = {}

    def find(key):
        group.setdefault(key, key)
        while group[key] != key:
            key = group[key]
        return key

    through = collections.defaultdict(set)
    for stub in routed:
        if stub.piece is not None:
            through[id(stub.piece)].add((stub.net, stub.channel))
    for ends in through.values():
        first, *rest = sorted(ends)
        for other in rest:
            group[find(other)] = find(first)

    trunks = []
    for net, where in sorted(channels.items()):
        if len({find((net, channel)) for channel in where}) > 1 or net in split:
            trunk = Trunk(net, min(where), max(where))
            trunk.x = _trunk_place([stub for stub in routed if stub.net == net])
            trunks.append(trunk)
    placed = []
    for trunk in sorted(trunks, key=lambda trunk: trunk.x):
        crossing = [other.x for other in placed if other.low <= trunk.high and trunk.low <= other.high]
        x = _clear(left + TRUNK_HALF, right - TRUNK_HALF, trunk.x, crossing, TRUNK_PITCH)
        if x is None:
            raise SegoraError(f"no room for the metal3 trunk of {trunk.net}; the cell is too narrow for its trunks")
        trunk.x = x
        placed.append(trunk)
    return trunks


def _trunk_place(stubs):
    """Where a trunk lengthens the tracks of its net least, nearest the median of the stubs on a tie."""
    ends = collections.defaultdict(list)
    for stub in stubs:
        ends[stub.channel, stub.part].append(stub.x)
    median = statistics.median(stub.x for stub in stubs)

    def stretch(x):
        return sum(max(0, min(xs) - x) + max(0, x - max(xs)) for xs in ends.values()), abs(x - median)

    return round(min((x for xs in ends.values() for x in xs), key=stretch))


def _clear(low, high, preferred, centres, distance):
    """The grid point in [low, high] nearest preferred at least distance from every centre, or None."""
    candidates = [preferred, low, high] + [centre + side * distance for centre in centres for side in (-1, 1)]
    best = None
    for point in candidates:
        point = min(max(point, low), high)
        point += 5 - point % 5 if point % 5 else 0
        if point <= high and all(abs(point - centre) >= distance for centre in centres):
            if best is None or abs(point - preferred) < abs(best - preferred):
                best = point
    return best


def _graph(stubs):
    """For each node, the nodes whose tracks must lie above its track."""
    above = collections.defaultdict(set)
    for hanging in (stub for stub in stubs if not stub.rising):
        for rising in (stub for stub in stubs if stub.rising):
            gap = abs(hanging.x - rising.x)
            if gap < STUB_SPACING and (hanging.net != rising.net or gap >= 2 * STUB_HALF):
                above[rising.node].add(hanging.node)
    return above


def _splits(stubs, critical=None):
    """Nets to split so that no chain of stubs from above over stubs from below closes on itself.

    The net of least weight on the chain is split first, critical nets last.
    """
    critical = critical or {}
    split = set()
    while True:
        for stub in stubs:
            stub.part = ("lower" if stub.rising else "upper") if stub.net in split else "whole"
        cycle = _cycle(_graph(stubs))
        if not cycle:
            return split
        whole = [net for net, part in cycle if part == "whole"]
        split.add(min(whole, key=lambda net: critical.get(net.lower(), 0)))


def _cycle(above):
    state = {}

    def visit(node, path):
        state[node] = "open"
        path.append(node)
        for other in sorted(above.get(node, ())):
            if state.get(other) == "open":
                return path[path.index(other):]
            if other not in state:
                found = visit(other, path)
                if found:
                    return found
        state[node] = "done"
        path.pop()
        return None

    for node in sorted(above):
        if node not in state:
            found = visit(node, [])
            if found:
                return found
    return None


def _assign(channel, spans, above, plan):
    """Tracks from the top, a node only once every node it must lie under has a track.

    Each track takes the ready nodes by the left-edge rule, or first those with the longest chain of
    nodes still to go under them; whichever rule needs fewer tracks is kept.
    """
    below = collections.defaultdict(set)
    for node, higher in above.items():
        for other in higher:
            below[other].add(node)
    chains = {}

    def chain(node):
        if node not in chains:
            chains[node] = 1 + max((chain(other) for other in below[node]), default=0)
        return chains[node]

    # the left-edge pass goes first, because it reports a cycle, which chain() would not survive
    by_edge = _fill(channel, spans, above, plan, lambda node: (spans[node][0], node))
    by_chain = _fill(channel, spans, above, plan, lambda node: (-chain(node), spans[node][0], node))
    return min(by_edge, by_chain, key=lambda order: max(order.values(), default=-1))


def _fill(channel, spans, above, plan, priority):
    left = set(spans)
    order = {}
    track = 0
    while left:
        ready = sorted((node for node in left if not above.get(node, set()) & left), key=priority)
        if not ready:
            raise SegoraError(f"{plan.path}: the stubs of {', '.join(sorted(net for net, _ in left))} block each "
                              f"other in channel {channel}; move or reorder the groups around it")
        taken = []
        for node in ready:
            low, high = spans[node]
            if all(low >= end + METAL_SPACE or high + METAL_SPACE <= start for start, end in taken):
                taken.append((low, high))
                order[node] = track
                left.discard(node)
        track += 1
    return order


def _heights(rows, order, spans):
    """Places the rows from the bottom, each as low as its channel and spacings allow, and the tracks."""
    def count(channel):
        return max(order[channel].values(), default=-1) + 1

    lowest = {}
    rows[0].y = 0
    lowest[0] = rows[0].track_reach(False) - TRACK_PITCH * (count(0) - 1)
    for below, above in zip(rows, rows[1:]):
        channel = above.index
        lowest[channel] = below.y + below.track_reach(True)
        floor = [below.y + below.layer_reach(True) + _clearance(below, above) - above.layer_reach(False),
                 below.y + below.metal_reach(True) + METAL_SPACE - above.metal_reach(False)]
        if count(channel):
            highest = lowest[channel] + TRACK_PITCH * (count(channel) - 1)
            floor.append(highest - above.track_reach(False))
        above.y = max(floor)
        above.y += -above.y % 5
    top = rows[-1]
    lowest[len(rows)] = top.y + top.track_reach(True)
    lowest[len(rows) + 1] = lowest[len(rows)] + TRACK_PITCH * count(len(rows))
    lowest[-1] = lowest[0] - TRACK_PITCH

    tracks = {}
    for channel, nodes in order.items():
        for node, track in nodes.items():
            y = lowest[channel] + TRACK_PITCH * (count(channel) - 1 - track)
            tracks[channel, node] = (y, *spans[channel, node])
    return tracks


def _clearance(below, above):
    """Layer clearance between neighbouring rows: thick oxide keeps 1 um, separate n-wells 1.27 um (nwell.2a)."""
    if below.thick or above.thick:
        return THICK_CLEARANCE
    if below.well and above.well:
        return 1270
    return 400
