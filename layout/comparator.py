"""Comparator of the dormsar core: the StrongARM latch with the preamplifier stacked on it."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import ROOT, generate, label, place, read_subckt, rect, shapes_of, via_stack, wire  # noqa: E402

# Every dummy of the input pair has its gate on this net.
DUMMY_GATE = "vdd"

# layout choices (sizes come from the circuit files)
PAIR_FINGERS = 2        # fingers in each half of an input transistor
RES_SEGMENTS = 8        # series segments in each load resistor

# Columns of the first load's segments, first to last; the second load takes the mirror
# columns, so the array reads B A A B B A A B A B B A A B B A, interdigitated in pairs with
# both centroids on the axis. Neighbouring heads of the two loads couple about 0.3 fF, which
# the differential signal sees in full, so the loads meet in pairs rather than at every
# column, and where they meet, one load's first segments face the other's last ones. The
# first head sits just outside the input tracks, so its riser to the latch crosses neither.
LOAD_COLUMNS = [2, 1, 5, 6, 11, 12, 15, 8]

# routing geometry, um
STUB = 0.23             # met1 from a terminal to its track
TRACK = 0.32            # met2 track
PAD = 0.32              # via pad on met1 and met2
SLOT_SPACE = 0.2
CHANNEL_EDGE = 0.4      # row outline to the first track
DEVICE_GAP = 0.6
SPINE_PITCH = 0.5
SPINE_CLEAR = 1.0       # outermost device to the first spine
RAIL_OVERHANG = 0.3     # tap rails reach past the outermost device
WELL_MARGIN = 0.6
TAP_SPACE = 0.3         # p diffusion to an n-tap strip
TAP_WIDTH = 0.41
MET_SPACE = 0.14
STRAP = 0.34            # met3 strap, encloses a via2 cut on every side
STRAP_SPACE = 0.3
VIA2_PAD = 0.37         # met2 under a via2 cut
STRAP_COST = 1.0        # a um of strap loads a net about as much as a um of track
STRAP_FRINGE = 0.7      # device met1 under a strap's edge, um of track per um of run

# nets that mirror each other across the axis
PAIRS = [("pop", "pon"), ("xn", "xp"), ("dn", "dp"), ("xnb", "xpb"), ("outn", "outp")]

# Supplies are joined by met1 spines beyond the rails at both edges; every other net by straps.
SUPPLIES = ["vss", "vdd"]

# signal nets in the order they choose their straps, the others follow
STRAP_ORDER = ["clkb", "xn", "dn", "pop", "xnb", "outn"]


def port_map(instance, subckt_file, subckt):
    """Core nets of one instance in circuit/core.sp, keyed by the subcircuit's own port names."""
    ports = None
    for line in (ROOT / subckt_file).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            ports = words[2:]
    for line in (ROOT / "circuit/core.sp").read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0] == instance:
            return dict(zip(ports, words[1:-1]))
    raise ValueError(f"no {instance} in circuit/core.sp")


def key(spec):
    return spec[0], tuple(sorted(spec[1].items()))


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def partner(net):
    for first, second in PAIRS:
        if net == first:
            return second
        if net == second:
            return first
    return None


class Device:
    def __init__(self, name, model, w, l, nf, nets, gate, mirror=False, align=None, dummy=False):
        # A dummy has every terminal on one supply, which LVS drops as a shorted device. Its gate
        # contact is drawn on the drain side, so it is tied in its drain channel with the stripes.
        self.name, self.model, self.w, self.l, self.nf = name, model, w, l, nf
        self.nets, self.gate, self.mirror, self.align = nets, gate, mirror, align
        self.dummy = dummy
        self.at = None          # gate x of a left-hand device placed by position
        self.instance = None

    def spec(self, gate_side):
        up = (gate_side == "up") != self.dummy
        return self.model, {"w": round(self.w / self.nf, 3), "l": self.l, "nf": self.nf, "guard": 0,
                            "topc": int(up), "botc": int(not up)}


def dummies(device, supply):
    """A tied dummy of device's size for each end of a row, as a mirrored pair."""
    return [tuple(Device(f"{device.name}_dummy", device.model, device.w / device.nf, device.l, 1,
                         [supply, supply], supply, mirror=mirror, dummy=True) for mirror in (False, True))]


def check_fingers(name, size, count):
    """The circuit file states each device as its drawn fingers; fail where the drawing differs."""
    if int(size["m"]) != count or abs(size["w"] / count - size["finger"]) > 1e-6:
        raise ValueError(f"{name} is drawn as {count} fingers of W={size['w'] / count:g}, but its circuit "
                         f"file states m={size['m']:g} of W={size['finger']:g}")


def stripes_of(source, drain, fingers):
    """Source and drain nets of a multi-finger device, left to right, sources outside."""
    return [(source, drain)[index % 2] for index in range(fingers + 1)]


class Row:
    def __init__(self, name, gate_side, center=(), pairs=(), resistors=None, gap=DEVICE_GAP, bars=False,
                 joined=False, axis=None):
        # bars joins the gate contacts of a multi-finger device on met1, so one stub serves them
        # all; joined carries the bar of the pair next to the axis across it, so that pair's
        # gate needs no track at all and gets its pin on the bar. axis is the gap between the two
        # devices next to the axis, three gaps unless given, which leaves the latch room for clkl.
        self.name, self.gate_side = name, gate_side
        self.center, self.pairs, self.resistors = list(center), list(pairs), resistors
        self.gap, self.bars, self.joined = gap, bars, joined
        self.axis = 3 * gap if axis is None else axis

    def devices(self):
        return self.center + [device for pair in self.pairs for device in pair]


class Resistors:
    """Two interdigitated series chains, A on the columns of LOAD_COLUMNS and B on their mirror
    images. Both start at the bottom heads."""

    def __init__(self, model, w, length, chains):
        self.model, self.w, self.length, self.chains = model, w, length, chains
        last = 2 * RES_SEGMENTS - 1
        if len(LOAD_COLUMNS) != RES_SEGMENTS or sorted(set(LOAD_COLUMNS) | {last - c for c in LOAD_COLUMNS}) \
                != list(range(2 * RES_SEGMENTS)):
            raise ValueError("LOAD_COLUMNS must name one column of each mirror pair of the array")

    def spec(self):
        segment = round(self.length / RES_SEGMENTS, 3)
        return self.model, {"w": self.w, "l": segment, "nx": 2 * RES_SEGMENTS, "guard": 1}

    def columns(self, chain):
        last = 2 * RES_SEGMENTS - 1
        return LOAD_COLUMNS if chain == 0 else [last - column for column in LOAD_COLUMNS]

    def node(self, chain, index):
        start, end = self.chains[chain]
        return start if index == 0 else end if index == RES_SEGMENTS else f"{start}_r{index}"

    def side(self, index):
        """Heads that node index sits on; segment i enters at the bottom when i is even."""
        return "bottom" if index % 2 == 0 else "top"

    def jumpers(self, side):
        """Jumpers of both chains on one side as (slots, crossed). Each jumper shares its slot with
        its mirror image in the other chain, so both loads see the same neighbours. A jumper that
        overlaps its mirror image crosses the axis, and the two take a slot each and change slots
        at the axis, as crossed names them (the first net's left half on the first net's slot)."""
        last = 2 * RES_SEGMENTS - 1
        units, crossed = [], []
        for index in range(1, RES_SEGMENTS):
            if self.side(index) != side:
                continue
            first = sorted(self.columns(0)[index - 1:index + 1])
            mirror = [last - first[1], last - first[0]]
            nets = (self.node(0, index), self.node(1, index))
            if first[1] < mirror[0] or mirror[1] < first[0]:
                units.append(([first, mirror], list(nets)))
            else:
                crossed.append((first, nets))
        if len(crossed) > 1:
            raise ValueError(f"more than one pair of {side} jumpers crosses the axis")
        if crossed:
            # first net: its left part and the second's right part on one slot, the rest on another
            (low, high), nets = crossed[0]
            units.append(([[low, last - low]], [nets[0]]))
            units.append(([[last - high, high]], [nets[1]]))

        slots = []
        for spans, nets in sorted(units, key=lambda unit: min(span[0] for span in unit[0])):
            for slot in slots:
                if all(span[1] < other[0] or other[1] < span[0] for span in spans for other in slot[0]):
                    slot[0].extend(spans)
                    slot[1].extend(nets)
                    break
            else:
                slots.append((list(spans), list(nets)))
        return [nets for _, nets in slots], (crossed[0][1] if crossed else ())


class Channel:
    def __init__(self, name, slots, taps=None, joined=(), bridges=(), matched=(), crossed=(),
                 cross_layer="met1"):
        # A slot is ("rail", net, "n" or "p"), a list of nets that share it side by side, or a
        # number, which is extra space between its neighbours. taps puts a tap strip of the
        # given kind under a supply's track wherever no stub crosses it. A supply in joined runs
        # across the whole block on its lowest slot and so joins the spines of both sides. A net
        # in bridges keeps a short track on each side of the axis, and met4 joins the two over
        # the load resistors.
        # Every track of a net in matched spans the union of that net's tracks in the channel.
        # crossed names two nets that change tracks at the axis: the first runs on its own slot
        # left of the axis and on the second's right of it, so each sees both slots' neighbours
        # over equal lengths.
        self.name = name
        self.slots = [slot if isinstance(slot, (tuple, int, float)) else list(slot) for slot in slots]
        self.taps = taps or {}
        self.joined = set(joined)
        self.bridges = set(bridges)
        self.matched = set(matched)
        self.crossed = tuple(crossed)
        self.cross_layer = cross_layer
        self.y = None

    @staticmethod
    def nets(slot):
        if isinstance(slot, tuple):
            return [slot[1]]
        return slot if isinstance(slot, list) else []

    def slots_of(self, net):
        return [index for index, slot in enumerate(self.slots) if net in self.nets(slot)]

    def slot_of(self, net, direction=1):
        """The slot a stub lands on: the lowest of a net's slots from below, the highest from above."""
        found = self.slots_of(net)
        if not found:
            raise KeyError(f"{net} has no track in channel {self.name}")
        return found[0] if direction > 0 else found[-1]

    def add(self, net):
        """A net the plan left out gets a slot of its own, next to a rail at the bottom."""
        if not self.slots_of(net):
            self.slots.insert(1 if self.slots and isinstance(self.slots[0], tuple) else 0, [net])

    def width(self, slot):
        if isinstance(slot, (int, float)):
            return slot
        return TRACK

    def spaces(self):
        return sum(1 for slot in self.slots if not isinstance(slot, (int, float))) - 1

    def height(self):
        return 2 * CHANNEL_EDGE + sum(map(self.width, self.slots)) + SLOT_SPACE * self.spaces()

    def slot_y(self, index):
        y = self.y + CHANNEL_EDGE
        for slot in self.slots[:index]:
            y += self.width(slot) + (0 if isinstance(slot, (int, float)) else SLOT_SPACE)
        return y + self.width(self.slots[index]) / 2

    def track_y(self, net, direction=1):
        return self.slot_y(self.slot_of(net, direction))


class Block:
    """Rows of devices between channels of horizontal met2 tracks, tied by met3 straps over the rows."""

    def __init__(self, layout, cell, folder):
        self.layout, self.cell, self.folder = layout, cell, Path(folder)
        self.stack = []         # rows and channels, bottom to top
        self.stubs = []         # (channel, x, terminal edge, direction, net)
        self.risers = []        # (net, x, y) of a resistor head that goes straight up to met3
        self.row_pins = {}      # net -> met2 pin box that a row draws itself
        self.placed = {}        # (row name, device name, mirrored) -> Device, the outermost of its units
        self.metal = {"met1": [], "met2": [], "met3": []}   # (box, net) of the routing, for the short check
        self.device_metal = []  # (box, net) of the devices' own met1, which straps keep off
        self.rails = []         # (x1, x2, y) of every tap strip under a track
        self.crossed_pins = {}  # net -> pin box of a crossed pair
        self.dummy_blocks = []  # (channel, x1, x2, device edge, direction, supply) of every dummy

    def neighbours(self, row):
        index = self.stack.index(row)
        below = self.stack[index - 1] if index > 0 else None
        above = self.stack[index + 1] if index + 1 < len(self.stack) else None
        return (above, below) if row.gate_side == "up" else (below, above)

    def rows(self):
        return [item for item in self.stack if isinstance(item, Row)]

    def channels(self):
        return [item for item in self.stack if isinstance(item, Channel)]

    def channel(self, name):
        return next(channel for channel in self.channels() if channel.name == name)

    def box(self, layer, x1, y1, x2, y2, net):
        rect(self.cell, layer, x1, y1, x2, y2)
        self.metal[layer].append((db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)), net))

    def via(self, x, y, net):
        via_stack(self.cell, x, y, "met1", "met2")
        for layer in ("met1", "met2"):
            self.metal[layer].append((db.DBox(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2), net))

    # placement
    def build(self):
        specs = {}
        for row in self.rows():
            if row.resistors:
                specs[key(row.resistors.spec())] = row.resistors.spec()
                continue
            gate_channel, drain_channel = self.neighbours(row)
            for device in row.devices():
                specs[key(device.spec(row.gate_side))] = device.spec(row.gate_side)
                for net in device.nets:
                    drain_channel.add(net)
                if not (row.joined and device in row.pairs[0]) and not device.dummy:
                    gate_channel.add(device.gate)
        names = {spec: str(index) for index, spec in enumerate(specs)}
        paths = generate({names[spec]: specs[spec] for spec in specs}, self.folder)
        self.paths = {spec: paths[names[spec]] for spec in specs}

        y = 0.0
        for item in self.stack:
            if isinstance(item, Channel):
                item.y = y
                y += item.height()
            elif item.resistors:
                y = self.place_resistors(item, y)
            else:
                y = self.place_row(item, y)
        extent = self.cell.dbbox()
        self.x_min, self.x_max = extent.left, extent.right

    def place_row(self, row, y):
        gate_channel, drain_channel = self.neighbours(row)
        instances = []

        def put(device, center_x=None, gate_x=None):
            instance = place(self.layout, self.paths[key(device.spec(row.gate_side))], self.cell,
                             mirror=device.mirror, rotation=180 if device.mirror else 0)
            box = instance.dbbox()
            if gate_x is not None:
                center_x = box.center().x + gate_x - self.gates(instance)[0][0]
            instance.transform(db.DTrans(center_x - box.center().x, y - box.bottom))
            device.instance = instance
            instances.append(instance)
            self.placed[(row.name, device.name, device.mirror)] = device
            return instance.dbbox()

        # from the axis outwards, each right-hand device mirrors its left-hand partner
        edge = row.gap - row.axis / 2
        for device in row.center:
            edge = min(edge, put(device, center_x=0.0).left)
        for left, right in row.pairs:
            if left.at is not None:
                box = put(left, gate_x=left.at)
                limit = -row.gap / 2 if left is row.pairs[0][0] and not row.center else edge - row.gap
                if box.right > limit + 1e-6:
                    raise ValueError(f"{left.name}, placed at {left.at:g}, overlaps its neighbour")
            elif left.align:
                aligned = next(device for (_, name, mirror), device in self.placed.items()
                               if name == left.align and not mirror)
                box = put(left, gate_x=self.gates(aligned.instance)[0][0])
                if box.right > edge - row.gap + 1e-6:
                    raise ValueError(f"{left.name}, aligned with {left.align}, overlaps its neighbour")
            else:
                box = put(left, center_x=0.0)
                instances[-1].transform(db.DTrans(edge - row.gap - box.right, 0))
                box = instances[-1].dbbox()
            put(right, center_x=-box.center().x)
            edge = box.left

        # align the row on its gate side, which keeps the gate stubs short
        height = max(device.instance.dbbox().height() for device in row.devices() if not device.dummy)
        if row.gate_side == "up":
            for instance in instances:
                instance.transform(db.DTrans(0, height - instance.dbbox().height()))

        # a dummy's diffusion lines up with its neighbour's
        for index, (left, right) in enumerate(row.pairs):
            if left.dummy and index:
                neighbour = shapes_of(row.pairs[index - 1][0].instance, "diff")[0]
                shift = neighbour.top - shapes_of(left.instance, "diff")[0].top
                for device in (left, right):
                    device.instance.transform(db.DTrans(0, shift))

        for device in row.devices():
            if device.dummy:
                # one met1 block joins the gate and both stripes and runs to the supply's track
                terminals = self.stripes(device.instance, row.gate_side) + self.gates(device.instance)
                xs = [x for x, _, _ in terminals]
                side = terminals[0][2]
                edges = [edge_y for _, edge_y, _ in terminals[:2]]
                edge_y = max(edges) if side < 0 else min(edges)
                self.dummy_blocks.append((drain_channel, min(xs) - STUB / 2, max(xs) + STUB / 2, edge_y, side,
                                          device.gate))
                self.stubs.append((drain_channel, snap((min(xs) + max(xs)) / 2), edge_y, side, device.gate))
                continue
            nets = device.nets[::-1] if device.mirror else device.nets
            for (x, edge_y, side), net in zip(self.stripes(device.instance, row.gate_side), nets):
                self.stubs.append((drain_channel, x, edge_y, side, net))
            diff = shapes_of(device.instance, "diff")[0]
            boxes = sorted((box for box in shapes_of(device.instance, "met1")
                            if box.bottom >= diff.bottom - 0.05 and box.top <= diff.top + 0.05),
                           key=lambda box: box.center().x)
            self.device_metal += list(zip(boxes, nets))
            self.device_metal += [(pad, device.gate) for pad in self.gate_pads(device.instance)]
            gates = self.gates(device.instance)
            if row.bars and len(gates) > 1:
                pads = self.gate_pads(device.instance)
                bar = db.DBox(pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
                self.box("met1", bar.left, bar.bottom, bar.right, bar.top, device.gate)
                gates = [min(gates, key=lambda gate: abs(gate[0]))]
            if row.joined and device in row.pairs[0]:
                continue
            for x, edge_y, side in gates:
                self.stubs.append((gate_channel, x, edge_y, side, device.gate))

        # the bar across the axis, with a via and pin box on it
        if row.joined:
            left, right = row.pairs[0]
            pads = self.gate_pads(left.instance) + self.gate_pads(right.instance)
            inner = sorted(pads, key=lambda pad: abs(pad.center().x))[:2]
            x1, x2 = min(pad.right for pad in inner), max(pad.left for pad in inner)
            bottom, top = inner[0].bottom, inner[0].top
            self.box("met1", x1, bottom, x2, top, left.gate)
            y_pin = snap((bottom + top) / 2)
            self.via(0.0, y_pin, left.gate)
            self.box("met2", -PAD / 2, y_pin - PAD / 2, PAD / 2, y_pin + PAD / 2, left.gate)
            self.row_pins[left.gate] = db.DBox(-PAD / 2, y_pin - PAD / 2, PAD / 2, y_pin + PAD / 2)
        return y + height

    @staticmethod
    def gate_pads(instance):
        diff = shapes_of(instance, "diff")[0]
        return sorted((box for box in shapes_of(instance, "met1") if box.bottom >= diff.top or box.top <= diff.bottom),
                      key=lambda box: box.center().x)

    @staticmethod
    def gates(instance):
        """Gate contacts, left to right, as (x, outer edge, direction to their channel)."""
        diff = shapes_of(instance, "diff")[0]
        return [(box.center().x, box.top, 1) if box.bottom >= diff.top else (box.center().x, box.bottom, -1)
                for box in Block.gate_pads(instance)]

    @staticmethod
    def stripes(instance, gate_side):
        """Source and drain contacts, left to right, as (x, edge toward their channel, direction)."""
        diff = shapes_of(instance, "diff")[0]
        boxes = sorted((box for box in shapes_of(instance, "met1")
                        if box.bottom >= diff.bottom - 0.05 and box.top <= diff.top + 0.05),
                       key=lambda box: box.center().x)
        if gate_side == "up":
            return [(box.center().x, box.bottom, -1) for box in boxes]
        return [(box.center().x, box.top, 1) for box in boxes]

    def place_resistors(self, row, y):
        resistors = row.resistors
        index = self.stack.index(row)
        below, above = self.stack[index - 1], self.stack[index + 1]
        instance = place(self.layout, self.paths[key(resistors.spec())], self.cell)
        box = instance.dbbox()
        instance.transform(db.DTrans(-box.center().x, y - box.bottom))
        row.instance = instance
        middle = instance.dbbox().center().y
        heads = shapes_of(instance, "met1")
        tops = sorted((head for head in heads if head.center().y > middle), key=lambda head: head.center().x)
        bottoms = sorted((head for head in heads if head.center().y < middle), key=lambda head: head.center().x)

        ring = db.DBox()
        for tap in shapes_of(instance, "tap"):
            ring += tap

        # The first node of each chain rises on met3 from its head, the last drops to a vss track
        # below, and the jumpers go to the channels.
        for chain in (0, 1):
            for index, column in enumerate(resistors.columns(chain)):
                for node in (index, index + 1):
                    net = resistors.node(chain, node)
                    if resistors.side(node) == "top":
                        head = tops[column]
                        self.stubs.append((above, head.center().x, head.top, 1, net))
                        continue
                    head = bottoms[column]
                    if node == 0:
                        self.risers.append((net, snap(head.center().x), snap(head.bottom + 0.25)))
                    else:
                        self.stubs.append((below, head.center().x, head.bottom, -1, net))

        # The guard ring's sides are strapped in met1 and joined to the vss tracks above and below.
        # Its local interconnect alone is about 1.7 kohm corner to corner.
        for x in (ring.left + 0.085, ring.right - 0.085):
            self.box("met1", x - STUB / 2, ring.bottom, x + STUB / 2, ring.top, "vss")
            count = int((ring.height() - 0.17) / 0.36)
            start = snap(ring.center().y - (count - 1) / 2 * 0.36)
            for step in range(count):
                y_cut = start + step * 0.36
                rect(self.cell, "mcon", x - 0.085, y_cut - 0.085, x + 0.085, y_cut + 0.085)
            self.stubs.append((above, x, ring.top, 1, "vss"))
            self.stubs.append((below, x, ring.bottom, -1, "vss"))
        return y + instance.dbbox().height()

    # routing
    def route(self, pins, keep_out=()):
        """Stubs, tracks, straps, rails and spines. pins maps a net to (channel, x) of its pin box,
        and keep_out lists (box, net) of met3 that the core draws over the block."""
        self.metal["met3"] += list(keep_out)

        ends = {}
        for channel, x1, x2, edge, side, net in self.dummy_blocks:
            self.box("met1", x1, edge - 0.1 * side, x2, channel.slot_y(channel.slot_of(net, side)), net)
        for channel in self.channels():
            if channel.crossed:
                self.cross(channel, pins)
        for channel, x, edge, side, net in self.stubs:
            if net in channel.crossed:
                continue
            index = channel.slot_of(net, side)
            self.box("met1", x - STUB / 2, edge - 0.1 * side, x + STUB / 2, channel.slot_y(index), net)
            if not isinstance(channel.slots[index], tuple):
                ends.setdefault((channel.name, index, net), set()).add(round(x, 4))

        spans, bridged = {}, {}
        for (name, index, net), xs in ends.items():
            if net in self.channel(name).bridges:
                xs = set(xs) | ({pins[net][1]} if net in pins and pins[net][0].name == name else set())
                bridged[(name, index, net)] = [[min(side), max(side)] for side in
                                               ([x for x in xs if x < 0], [x for x in xs if x >= 0])]
            elif net not in SUPPLIES:
                spans[(name, index, net)] = [min(xs), max(xs)]
        for net, (channel, x) in pins.items():
            if net in SUPPLIES or net in channel.bridges or net in channel.crossed:
                continue
            found = (channel.name, channel.slot_of(net), net)
            left, right = spans.get(found, [x, x])
            spans[found] = [min(left, x), max(right, x)]
        self.mirror_spans(spans)
        for channel in self.channels():
            for net in channel.matched:
                keys = [key for key in spans if key[0] == channel.name and key[2] == net]
                union = [min(spans[key][0] for key in keys), max(spans[key][1] for key in keys)]
                for key in keys:
                    spans[key] = list(union)

        # Bridged nets join the inner ends of their two tracks on met4, which crosses over the
        # middle of the loads, where it passes no signal but the loads' own bodies.
        loads = [row.instance.dbbox() for row in self.rows() if row.resistors]
        for (name, index, net), pieces in bridged.items():
            y = self.channel(name).slot_y(index)
            (_, x1), (x2, _) = pieces
            for x in (x1, x2):
                via_stack(self.cell, x, y, "met2", "met4")
                self.metal["met3"].append((db.DBox(x - 0.245, y - 0.245, x + 0.245, y + 0.245), net))
            over = snap(loads[0].center().y) if loads else y
            wire(self.cell, "met4", [(x1, y), (x1, over), (x2, over), (x2, y)], 0.4)
            for number, piece in enumerate(pieces):
                spans[(name, index, f"{net}#{number}")] = piece

        for net, x, y in self.risers:
            via_stack(self.cell, x, y, "met1", "met3")
            for layer, size in (("met1", PAD), ("met2", PAD), ("met3", 0.49)):
                self.metal[layer].append((db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2), net))
        straps = self.plan_straps(spans, pins)
        self.mirror_spans(spans)

        # supplies: each track runs out to the spine on its own side, rails to both
        spines = {net: (self.x_min - SPINE_CLEAR - SPINE_PITCH * index,
                        self.x_max + SPINE_CLEAR + SPINE_PITCH * index) for index, net in enumerate(SUPPLIES)}
        supply_ys = {net: set() for net in SUPPLIES}
        for channel in self.channels():
            for index, slot in enumerate(channel.slots):
                for net in channel.nets(slot):
                    if net not in SUPPLIES:
                        continue
                    left_spine, right_spine = spines[net]
                    y = channel.slot_y(index)
                    if isinstance(slot, tuple) or net in channel.joined and index == channel.slot_of(net):
                        pieces = [(left_spine, right_spine)]
                    else:
                        xs = sorted(ends.get((channel.name, index, net), ()))
                        pieces = [(left_spine, max(x for x in xs if x < 0))] if any(x < 0 for x in xs) else []
                        if any(x >= 0 for x in xs):
                            pieces.append((min(x for x in xs if x >= 0), right_spine))
                    for number, piece in enumerate(pieces):
                        spans[(channel.name, index, f"{net}#{number}")] = [piece[0] - PAD / 2, piece[1] + PAD / 2]
                    if pieces:
                        supply_ys[net].add(y)
                    if net in channel.taps:
                        for x1, x2 in self.tap_room(channel, index, net, pieces):
                            self.rail(x1, x2, y, channel.taps[net], net, ends.get((channel.name, index, net), ()))

        self.pin_boxes = dict(self.row_pins)
        self.pin_boxes.update(self.crossed_pins)
        for channel in self.channels():
            for index, slot in enumerate(channel.slots):
                if isinstance(slot, (int, float)):
                    continue
                y = channel.slot_y(index)
                ranges, drawn = [], set()
                for name in [key[2] for key in spans if key[0] == channel.name and key[1] == index]:
                    net = name.split("#")[0]
                    left, right = spans[(channel.name, index, name)]
                    if net not in SUPPLIES:
                        left, right = left - PAD / 2, right + PAD / 2
                    ranges.append((left, right, net))
                    self.box("met2", left, y - TRACK / 2, right, y + TRACK / 2, net)
                    if net in drawn:
                        continue
                    drawn.add(net)
                    for x in self.join_pads(sorted(ends.get((channel.name, index, net), ())), y, net):
                        self.via(x, y, net)
                    if net in pins and pins[net][0] is channel and index == channel.slot_of(net):
                        x = pins[net][1]
                        self.pin_boxes[net] = db.DBox(x - PAD / 2, y - TRACK / 2, x + PAD / 2, y + TRACK / 2)
                        self.box("met2", x - PAD / 2, y - TRACK / 2, x + PAD / 2, y + TRACK / 2, net)
                if isinstance(slot, tuple):
                    self.rail(self.x_min - RAIL_OVERHANG, self.x_max + RAIL_OVERHANG, y, slot[2], slot[1])
                ranges.sort()
                for (_, right, first), (left, _, second) in zip(ranges, ranges[1:]):
                    if first != second and left - right < 2 * MET_SPACE:
                        raise ValueError(f"tracks that share a slot in {channel.name} overlap: {slot}")

        for net, (x, y1, y2, lands) in straps:
            self.box("met3", x - STRAP / 2, y1 - STRAP / 2, x + STRAP / 2, y2 + STRAP / 2, net)
            for y in lands:
                rect(self.cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                self.box("met2", x - VIA2_PAD / 2, y - VIA2_PAD / 2, x + VIA2_PAD / 2, y + VIA2_PAD / 2, net)

        for net, xs in spines.items():
            ys = sorted(supply_ys[net])
            if len(ys) < 2:
                continue
            for x in xs:
                self.box("met1", x - STUB / 2, ys[0], x + STUB / 2, ys[-1], net)
                for y in ys:
                    self.via(x, y, net)
        self.check()

    def cross(self, channel, pins, gap=0.5):
        """Tracks, stubs, riser straps and pins of a channel's crossed pair. The first net changes
        slots on met2 at the axis, and the second passes it on the channel's cross layer between
        the slots, with its tracks ending gap short of the axis."""
        first, second = channel.crossed
        low, high = channel.track_y(first), channel.track_y(second)

        def landing(net, x):
            return low if (x < 0) == (net == first) else high

        reach, landed = {low: [0.0], high: [0.0]}, {}
        for stub_channel, x, edge, side, net in self.stubs:
            if stub_channel is channel and net in channel.crossed:
                y = landing(net, x)
                self.box("met1", x - STUB / 2, edge - 0.1 * side, x + STUB / 2, y, net)
                landed.setdefault((net, y), []).append(x)
                reach[y].append(abs(x))
        for (net, y), xs in landed.items():
            for x in self.join_pads(sorted(xs), y, net):
                self.via(x, y, net)

        # risers from above come down on met3 to the track on their own side
        for net, x, y in self.risers:
            if net not in channel.crossed:
                continue
            y_track = landing(net, x)
            self.box("met3", x - STRAP / 2, y_track - STRAP / 2, x + STRAP / 2, y + STRAP / 2, net)
            rect(self.cell, "via2", x - 0.1, y_track - 0.1, x + 0.1, y_track + 0.1)
            self.box("met2", x - VIA2_PAD / 2, y_track - VIA2_PAD / 2, x + VIA2_PAD / 2, y_track + VIA2_PAD / 2, net)
            reach[y_track].append(abs(x))

        # each slot's two tracks reach equally far from the axis
        extent = {y: max(found) + PAD / 2 for y, found in reach.items()}

        # first: both tracks and the jog on met2
        self.box("met2", -extent[low], low - TRACK / 2, TRACK / 2, low + TRACK / 2, first)
        self.box("met2", -TRACK / 2, low - TRACK / 2, TRACK / 2, high + TRACK / 2, first)
        self.box("met2", -TRACK / 2, high - TRACK / 2, extent[high], high + TRACK / 2, first)

        # second: tracks that stop short of the axis, and a met1 jumper between them
        middle = snap((low + high) / 2)
        self.box("met2", -extent[high], high - TRACK / 2, -gap + PAD / 2, high + TRACK / 2, second)
        self.box("met2", gap - PAD / 2, low - TRACK / 2, extent[low], low + TRACK / 2, second)
        layer = channel.cross_layer
        width = STUB if layer == "met1" else 0.49
        for x, y in ((-gap, high), (gap, low)):
            if layer == "met1":
                self.via(x, y, second)
            else:
                via_stack(self.cell, x, y, "met2", "met3")
                self.box("met2", x - VIA2_PAD / 2, y - VIA2_PAD / 2, x + VIA2_PAD / 2, y + VIA2_PAD / 2, second)
                self.box("met3", x - 0.245, y - 0.245, x + 0.245, y + 0.245, second)
        for x1, y1, x2, y2 in ((-gap, high, -gap, middle), (-gap, middle, gap, middle), (gap, middle, gap, low)):
            self.box(layer, min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2,
                     max(y1, y2) + width / 2, second)

        for net in channel.crossed:
            if net in pins and pins[net][0] is channel:
                x = pins[net][1]
                y = landing(net, x)
                self.crossed_pins[net] = db.DBox(x - PAD / 2, y - TRACK / 2, x + PAD / 2, y + TRACK / 2)

    def tap_room(self, channel, index, net, pieces, clear=0.3, shortest=1.0):
        """Stretches of a supply track's pieces that no stub of another net crosses, where a tap
        strip and its met1 fit; within the devices' extent, since past it the spines pass."""
        blocked = []
        for stub_channel, x, _, side, other in self.stubs:
            if stub_channel is not channel or other == net:
                continue
            landing = channel.slot_of(other, side)
            if (side > 0 and landing > index) or (side < 0 and landing < index) or landing == index:
                blocked.append((x - clear - STUB / 2, x + clear + STUB / 2))
        room = []
        for left, right in pieces:
            left, right = max(left, self.x_min - RAIL_OVERHANG), min(right, self.x_max + RAIL_OVERHANG)
            cuts = sorted(interval for interval in blocked if interval[1] > left and interval[0] < right)
            start = left
            for low, high in cuts + [(right, right)]:
                if low - start >= shortest:
                    room.append((snap(start), snap(low)))
                start = max(start, high)
        return room

    def mirror_spans(self, spans):
        """Each track of a mirrored pair grows to cover its partner's mirror image, unless the two share a slot."""
        for (name, index, net), span in spans.items():
            other = partner(net)
            if other is None:
                continue
            channel = self.channel(name)
            if other in channel.nets(channel.slots[index]):
                continue
            for slot in channel.slots_of(other):
                left, right = spans.get((name, slot, other), (-span[1], -span[0]))
                span[:] = [min(span[0], -right), max(span[1], -left)]

    def plan_straps(self, spans, pins=None):
        """Met3 straps that join each signal net's tracks and risers: one strap through all of
        them, or one for each edge of a spanning tree that weighs the track a strap adds against
        its length, whichever costs less. Tracks grow in spans to reach their straps; returns
        [(net, (x, bottom, top, ys of its via2 cuts))]."""
        nodes = {}
        for (name, index, net), span in spans.items():
            if net not in SUPPLIES and "#" not in net:
                nodes.setdefault(net, []).append({"at": name, "y": self.channel(name).slot_y(index), "span": span,
                                                  "fixed": False})
        crossed = {net for channel in self.channels() for net in channel.crossed}
        for net, x, y in self.risers:
            if net not in crossed:
                nodes.setdefault(net, []).append({"at": "riser", "y": y, "span": [x, x], "fixed": True})

        order = [net for net in STRAP_ORDER if net in nodes]
        order += sorted(net for net in nodes if net not in order and partner(net) not in order)
        pins = pins or {}
        straps = []
        for net in order:
            nets = [net] + ([partner(net)] if partner(net) in nodes else [])
            if len(nodes[net]) < 2:
                continue

            # A net that is its own mirror image gets its straps on the axis or in mirrored
            # pairs, so it couples equally into both halves of the latch.
            if len(nets) == 1 and all(self.mirror_node(nodes[net], node, -1) for node in nodes[net]):
                nets = [net, net]
            # one strap through every node, or one for each edge of the spanning tree
            options = [[list(edge) for edge in self.tree(nodes[net])]]
            if sum(node["fixed"] for node in nodes[net]) <= 1:
                options.append([nodes[net]])
            trials = [trial for trial in (self.trial(net, nets, nodes, groups, pins, straps) for groups in options)
                      if trial]
            if not trials:
                raise ValueError(f"no room for the straps of {net}")
            for name, x, group in min(trials, key=lambda trial: trial[0])[1]:
                ys = sorted(node["y"] for node in group)
                straps.append((name, (x, ys[0], ys[-1], [node["y"] for node in group if not node["fixed"]])))
                self.metal["met3"].append((self.strap_box(x, ys[0], ys[-1]), name))
                for node in group:
                    node["span"][:] = [min(node["span"][0], x), max(node["span"][1], x)]
        return straps

    @staticmethod
    def tree(nodes):
        """Edges of the cheapest spanning tree over a net's nodes (Prim)."""

        def cost(first, second):
            gap = max(0.0, first["span"][0] - second["span"][1], second["span"][0] - first["span"][1])
            return gap + STRAP_COST * abs(first["y"] - second["y"])

        joined, edges = [nodes[0]], []
        while len(joined) < len(nodes):
            first, second = min(((inside, outside) for inside in joined for outside in nodes
                                 if not any(outside is node for node in joined)), key=lambda pair: cost(*pair))
            joined.append(second)
            edges.append((first, second))
        return edges

    def trial(self, net, nets, nodes, groups, pins, straps):
        """Place one strap for each group of nodes in turn, on copies of their spans; returns
        (cost in um of track, [(net, x, nodes)]) or None where a strap finds no room."""
        spans = {id(node): list(node["span"]) for name in nets for node in nodes[name]}
        placed, cost, boxes = [], 0.0, []
        for group in groups:
            ys = sorted(node["y"] for node in group)
            fixed = [node for node in group if node["fixed"]]
            if fixed:
                xs = [fixed[0]["span"][0]]
            else:
                # a strap the net already has, or a pin near the spans, so a via the core puts
                # on the pin shares the strap's cut; then every x, cheapest first
                low = min(spans[id(node)][0] for node in group)
                high = max(spans[id(node)][1] for node in group)
                own = [strap[0] for name, strap in straps if name == net]
                own += [at for name, at, _ in placed if name == net]
                reach = ([(pins[net][1], 0.3)] if net in pins else []) + [(at, 1e-6) for at in own]
                near = [x for x, slack in reach
                        if all(spans[id(node)][0] - slack <= x <= spans[id(node)][1] + slack for node in group)]
                grid = [snap(low - 3.0 + 0.05 * index) for index in range(int((high - low + 6.0) / 0.05) + 1)]

                def price(x):
                    cost_here = self.extension(group, spans, x) + self.coupling(net, x, ys[0], ys[-1])
                    return cost_here, abs(x - (low + high) / 2)

                xs = near + sorted(grid, key=price)
            for x in xs:
                pieces = []
                for sign, name in zip((1, -1), nets):
                    group_here = [self.mirror_node(nodes[name], node, sign) for node in group]
                    if None in group_here:
                        raise ValueError(f"{name} does not mirror {net}, so their straps cannot either")
                    pieces.append((name, sign * x, group_here))
                if len(pieces) == 2 and pieces[0][0] == pieces[1][0] and abs(x) < 1e-6:
                    pieces = pieces[:1]
                apart = len(pieces) < 2 or abs(2 * x) >= STRAP + STRAP_SPACE
                if apart and all(self.strap_free(name, x_piece, group_here, boxes)
                                 for name, x_piece, group_here in pieces):
                    break
            else:
                return None
            cost += self.extension(group, spans, x) + self.coupling(net, x, ys[0], ys[-1]) \
                + STRAP_COST * (ys[-1] - ys[0])
            for name, x_piece, group_here in pieces:
                placed.append((name, x_piece, group_here))
                boxes.append((self.strap_box(x_piece, ys[0], ys[-1]), name))
                for node in group_here:
                    span = spans[id(node)]
                    span[:] = [min(span[0], x_piece), max(span[1], x_piece)]
        return cost, placed

    @staticmethod
    def extension(group, spans, x):
        return sum(max(0.0, spans[id(node)][0] - x, x - spans[id(node)][1]) for node in group)

    def coupling(self, net, x, y1, y2):
        """Estimated coupling of a strap at x from y1 to y2 to other nets' device metal, in um of track."""
        total = 0.0
        for box, other in self.device_metal:
            run = min(y2, box.top) - max(y1, box.bottom)
            if other != net and run > 0 and box.right > x - STRAP / 2 - 0.2 and box.left < x + STRAP / 2 + 0.2:
                total += run * STRAP_FRINGE
        return total

    @staticmethod
    def mirror_node(nodes, node, sign):
        if sign > 0:
            return node
        for other in nodes:
            if other["at"] == node["at"] and abs(other["span"][0] + node["span"][1]) < 1e-3 \
                    and abs(other["span"][1] + node["span"][0]) < 1e-3:
                return other
        return None

    @staticmethod
    def strap_box(x, y1, y2):
        return db.DBox(x - STRAP / 2, min(y1, y2) - STRAP / 2, x + STRAP / 2, max(y1, y2) + STRAP / 2)

    def strap_free(self, net, x, group, more=()):
        """No other net's met3 within the space, and none of the net's own that would leave a notch."""
        ys = [node["y"] for node in group]
        box = self.strap_box(x, min(ys), max(ys)).enlarged(STRAP_SPACE - 1e-4, STRAP_SPACE - 1e-4)
        for placed, other in self.metal["met3"] + list(more):
            if box.overlaps(placed) and (other != net or abs(placed.center().x - x) > 1e-3
                                         and abs(placed.width() - STRAP) < 1e-3):
                return False
        return True

    def join_pads(self, xs, y, net):
        """Stubs of one net that land close together share a met1 bar, so their pads leave no
        notch, and only those far enough apart get a via of their own; returns the vias' x."""
        kept = []
        for index, x in enumerate(xs):
            if index and x - xs[index - 1] < PAD + MET_SPACE:
                self.box("met1", xs[index - 1], y - PAD / 2, x, y + PAD / 2, net)
            if not kept or x - kept[-1] >= PAD:
                kept.append(x)
        return kept

    def rail(self, x1, x2, y, kind, net, vias=()):
        """A tap strip under a track, tying the well (kind n) or the substrate (kind p); its via
        cuts keep clear of the vias that stubs already put on the track."""
        self.rails.append((x1, x2, y))
        rect(self.cell, "tap", x1, y - 0.205, x2, y + 0.205)
        rect(self.cell, "nsdm" if kind == "n" else "psdm", x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
        rect(self.cell, "li", x1 + 0.04, y - 0.125, x2 - 0.04, y + 0.125)
        self.box("met1", x1 + 0.04, y - PAD / 2, x2 - 0.04, y + PAD / 2, net)
        for cut, pitch in (("licon", 0.34), ("mcon", 0.36)):
            count = int((x2 - x1 - 0.24) / pitch)
            start = snap((x1 + x2) / 2 - (count - 1) / 2 * pitch)
            for index in range(count):
                x = start + index * pitch
                rect(self.cell, cut, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        count = int((x2 - x1 - 0.4) / 0.5)
        start = snap((x1 + x2) / 2 - (count - 1) / 2 * 0.5)
        for index in range(count):
            x = start + index * 0.5
            if all(abs(x - other) >= PAD + MET_SPACE for other in vias):
                rect(self.cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def check(self):
        """Routing of two nets that touches or comes closer than the metal space stops the build."""
        dbu = self.layout.dbu
        for layer, shapes in self.metal.items():
            space = int(round((STRAP_SPACE if layer == "met3" else MET_SPACE) / dbu))
            regions = {}
            for box, net in shapes:
                regions.setdefault(net, db.Region()).insert(box.to_itype(dbu))
            nets = sorted(regions)
            for index, first in enumerate(nets):
                for second in nets[index + 1:]:
                    close = regions[first].separation_check(regions[second], space)
                    touch = regions[first] & regions[second]
                    if not close.is_empty() or not touch.is_empty():
                        where = (touch.bbox() if not touch.is_empty() else close.bbox()).center()
                        raise ValueError(f"{layer} of {first} and {second} touch or are too close "
                                         f"at {where.x * dbu:.2f}, {where.y * dbu:.2f}")


def draw_latch(block):
    """The latch's rows and channels, bottom to top, mirror-symmetric about x = 0; returns its two
    pmos rows."""
    devices = read_subckt("circuit/latch.sp", "latch")
    nets = port_map("Xlatch", "circuit/latch.sp", "latch")
    nets["tail"] = "latch_tail"

    # Magic alternates the gate contacts of short multi-finger devices between top and
    # bottom, so the latch uses single-finger units, with the devices on the axis in halves.
    def transistor(name, mirror=False, align=None, share=1):
        model, nodes, size = devices[name]
        check_fingers(name, size, share)
        drain, gate, source, _ = [nets.get(node, node) for node in nodes]
        return Device(name, model, size["w"] / share, size["l"], 1, [source, drain], gate, mirror, align)

    def pairs(left, right, units=1, align=None):
        return [(transistor(left, align=align if unit == 0 else None, share=units),
                 transistor(right, mirror=True, share=units)) for unit in range(units)]

    def halves(name, align=None):
        return [(transistor(name, align=align, share=2), transistor(name, mirror=True, share=2))]

    # The clock inverter sits on the axis. Every pmos of the lower row has its gate over the
    # nmos gate of the same net, so the gate stubs from both rows meet on one track and the
    # cross-coupled pmos and the tail switch reach their nets in the gate channel. The nmos
    # stand further apart than usual, because the pmos over them are wider.
    nmos = Row("nmos", "up", gap=0.8,
               pairs=halves("XMckn") + pairs("XMrdn", "XMrdp") + pairs("XMcnn", "XMcnp")
               + pairs("XMrxn", "XMrxp") + pairs("XMbnn", "XMbpn") + pairs("XMonn", "XMopn"))
    lower = Row("pmos_lower", "down",
                pairs=halves("XMckp", align="XMckn") + halves("XMtail", align="XMrdn")
                + pairs("XMcpn", "XMcpp", units=2, align="XMcnn") + pairs("XMbnp", "XMbpp", align="XMbnn")
                + pairs("XMonp", "XMopp", align="XMonn"))
    inputs = Row("pmos_inputs", "up", pairs=pairs("XMinp", "XMinn", units=2))

    # tied dummies at both ends of every row, each the size of its neighbour
    for row, supply in ((nmos, "vss"), (lower, "vdd"), (inputs, "vdd")):
        row.pairs += dummies(row.pairs[-1][0], supply)

    block.stack += [
        Channel("latch_drains_n", [("rail", "vss", "p"), ["outn", "outp"], ["xnb", "xpb"], ["dn", "dp"],
                                   ["clkb"], ["xn", "xp"]]),
        nmos,
        # xn, xp and clkb all cross the axis here, so clkl and the buffers' xnb and xpb run between
        # xp and xn cross the axis on tracks of their own, one above the other. Every fF that
        # one carries over the other moves the input offset by about 17 mV, so both gate
        # tracks sit the same distance from a clkb track, and the two clkb tracks match.
        Channel("latch_gates", [["xnb", "xpb"], ["clkb"], 0.3, ["xp"], 0.3, ["clkl"], 0.3, ["xn"], 0.3, ["clkb"]],
                matched=["clkb"]),
        lower,
        # The top vdd track serves only the pair's dummies at the row's ends.
        Channel("latch_drains_p", [["outn", "outp"], ["xnb", "xpb"], ["vdd"], ["clkb"], ["xn", "xp"],
                                   ["latch_tail"], ["dn", "dp"], ["vdd"]], taps={"vdd": "n"}, joined=["vdd"]),
        inputs,
    ]
    return lower, inputs


def apart(slots, space=0.4):
    """Slots with extra space between each two, for jumpers of the two loads that overlap."""
    spaced = []
    for slot in slots:
        spaced += ([space] if spaced else []) + [slot]
    return spaced


def draw_preamp(block):
    """The preamplifier's rows and channels, bottom to top, added to the block's stack over the latch."""
    devices = read_subckt("circuit/preamp.sp", "preamp")
    nets = port_map("Xpreamp", "circuit/preamp.sp", "preamp")

    def nodes(name):
        return [nets.get(node, node) for node in devices[name][1]]

    def transistor(name, stripes, fingers, share=1):
        model, _, size = devices[name]
        check_fingers(name, size, fingers * share)
        return Device(name, model, size["w"] / share, size["l"], fingers, stripes, nodes(name)[1])

    # tail, in two halves at the ends of the pair's row
    tail_drain, tail_gate, tail_source, _ = nodes("XMtail")
    fingers = int(devices["XMtail"][2]["m"])
    if fingers % 4:
        raise ValueError("the preamp tail needs a count of fingers divisible by four, so each half has its "
                         "sources outside")
    tail = transistor("XMtail", stripes_of(tail_source, tail_drain, fingers // 2), fingers // 2, share=2)

    # input pair as D A B B A D, each half of a transistor in fingers with the sources outside
    plus_drain, plus_gate, plus_source, _ = nodes("XMinp")
    minus_drain, minus_gate, minus_source, _ = nodes("XMinn")
    plus = transistor("XMinp", stripes_of(plus_source, plus_drain, PAIR_FINGERS), PAIR_FINGERS, share=2)
    minus = transistor("XMinn", stripes_of(minus_source, minus_drain, PAIR_FINGERS), PAIR_FINGERS, share=2)
    dummy = Device("dummy", plus.model, plus.w, plus.l, plus.nf, ["vdd"] * (plus.nf + 1), DUMMY_GATE)
    pair = Row("pair", "up", bars=True, joined=True, gap=0.3,
               pairs=[(device, Device(device.name, device.model, device.w, device.l, device.nf, device.nets,
                                      device.gate, mirror=True)) for device in (minus, plus, dummy, tail)])
    pair.axis = pair.gap

    # loads, each a chain of RES_SEGMENTS equal segments XRp1... and XRn1...
    model, _, size = devices["XRp1"]
    ends = []
    for side in "pn":
        chain = [devices.get(f"XR{side}{index}") for index in range(1, RES_SEGMENTS + 1)]
        if any(segment is None or segment[0] != model or segment[2] != size for segment in chain) \
                or f"XR{side}{RES_SEGMENTS + 1}" in devices:
            raise ValueError(f"the loads must be {RES_SEGMENTS} equal segments a side, XR{side}1 to "
                             f"XR{side}{RES_SEGMENTS}, to be interdigitated")
        for first, second in zip(chain, chain[1:]):
            if first[1][1] != second[1][0]:
                raise ValueError(f"the segments of XR{side} are not one series chain")
        ends.append((nets.get(chain[0][1][0], chain[0][1][0]), nets.get(chain[-1][1][1], chain[-1][1][1])))
    (plus_load, plus_end), (minus_load, minus_end) = ends
    if plus_end != "vss" or minus_end != "vss":
        raise ValueError("the loads must end on vss, where their chains and the guard ring are tied")
    resistors = Resistors(f"{model}_{size['w']:.2f}".replace(".", "p"), size["w"], size["l"] * RES_SEGMENTS,
                          [(plus_load, plus_end), (minus_load, minus_end)])

    # The inner pair's gates are joined across the axis in the row, so only inp crosses here,
    # in the slot nearest the pair, which it shares with the tail's vbp far apart in x.
    gates = [[plus_gate, tail_gate], 0.4, ["vdd"], 1.0]
    if DUMMY_GATE not in ("vdd", plus_gate, minus_gate):
        gates.insert(0, [DUMMY_GATE])

    # Jumpers that cross the axis pass the loads' chain ends on met3.
    bottom, bottom_crossed = resistors.jumpers("bottom")
    top, top_crossed = resistors.jumpers("top")

    block.stack += [
        # latch inputs from below, the pair's drains and sources from above
        # The preamplifier's outputs cross at the axis, so each runs half its length next to the
        # latch's pair and half a slot higher, and both see the latch alike.
        Channel("inputs", [[minus_drain], 1.0, [plus_drain], [tail_source], [tail_drain]],
                crossed=[minus_drain, plus_drain]),
        pair,
        Channel("pair_gates", gates, taps={"vdd": "n"}, bridges=[tail_gate]),
        Channel("load_bottom", [["vss"]] + apart(bottom), crossed=bottom_crossed, cross_layer="met3"),
        Row("loads", "up", resistors=resistors),
        Channel("load_top", apart(top) + [[plus_end]], crossed=top_crossed, cross_layer="met3"),
    ]
    return pair


def well_tap(cell, box, li):
    """An n-tap strip with contacts along it and local interconnect li, but no metal, so stubs may cross it."""
    rect(cell, "tap", box.left, box.bottom, box.right, box.top)
    rect(cell, "nsdm", box.left - 0.125, box.bottom - 0.125, box.right + 0.125, box.top + 0.125)
    rect(cell, "li", li.left, li.bottom, li.right, li.top)
    along = box.width() >= box.height()
    length = box.width() if along else box.height()
    middle = box.center().y if along else box.center().x
    start_at = box.left if along else box.bottom
    count = int((length - 0.24 - 0.17) / 0.34) + 1
    first = snap(start_at + (length - (count - 1) * 0.34) / 2)
    for index in range(count):
        u, v = first + index * 0.34, middle
        x, y = (u, v) if along else (v, u)
        rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


# channel of each pin
PIN_CHANNELS = {
    "inp": "pair_gates", "vbp": "pair_gates", "tail": "inputs", "pop": "inputs",
    "pon": "inputs", "clkl": "latch_gates", "outn": "latch_drains_n", "outp": "latch_drains_n",
    "xn": "latch_drains_n", "xp": "latch_drains_n", "dn": "latch_drains_n", "dp": "latch_drains_n",
}


def drain_columns(row, folder):
    """x of the drain stripe of each left-hand device of a row, in order from the axis, as place_row
    will put them; each device must have its drain in its middle."""
    specs = {str(index): left.spec(row.gate_side) for index, (left, _) in enumerate(row.pairs)}
    paths = generate(specs, folder)
    columns, edge = [], -row.axis / 2
    for index in range(len(row.pairs)):
        scratch = db.Layout()
        instance = place(scratch, paths[str(index)], scratch.create_cell("measure"))
        box = instance.dbbox()
        stripes = Block.stripes(instance, row.gate_side)
        columns.append(edge - box.right + stripes[len(stripes) // 2][0])
        edge -= box.width() + row.gap
    return columns


def draw_comparator(layout, labels=False, folder=None, drops=None):
    """The comparator cell and its pins (net -> met2 DBox in the cell's coordinates). drops maps a
    net to the width of the met3 that the core runs from its pin straight down past the block's
    bottom, and the routing keeps clear of it; vdd and vss in drops get pins on their rails at
    the block's left end for that purpose."""
    drops = drops or {}
    cell = layout.create_cell("comparator")
    block = Block(layout, cell, folder or ROOT / "build/layout/devices")
    lower, inputs = draw_latch(block)
    pair = draw_preamp(block)
    channels = {channel.name: channel for channel in block.channels()}

    # The latch's pair units sit under the preamp's drains, so the one stub of each side that
    # crosses both of the outputs' tracks runs on in line with a latch gate of its own net.
    for (left, _), x in zip(inputs.pairs, drain_columns(pair, block.folder)):
        left.at = x
    block.build()

    def device(row, name, mirror=False):
        return block.placed[(row, name, mirror)].instance

    def gate_x(instance, index=0):
        return Block.gates(instance)[index][0]

    def drain_x(instance):
        return Block.stripes(instance, "up")[1][0]

    # pins on their tracks, each right-hand one the mirror of its left-hand partner
    places = {
        "inp": gate_x(device("pair", "XMinp"), -1),
        "vbp": gate_x(device("pair", "XMtail", True), 0), "tail": 0.0, "clkl": 0.0,
        "pop": gate_x(device("pmos_inputs", "XMinp")), "outn": drain_x(device("nmos", "XMonn")),
        "xn": drain_x(device("nmos", "XMrxn")), "dn": drain_x(device("nmos", "XMrdn")),
    }
    for left, right in (("pop", "pon"), ("outn", "outp"), ("xn", "xp"), ("dn", "dp")):
        places[right] = -places[left]
    pins = {net: (channels[PIN_CHANNELS[net]], x) for net, x in places.items()}

    # supply pins at the left end, vdd on its spine and vss between the spines and the devices
    keep_out = []
    supply_pins = {}
    columns = {"vss": ("latch_drains_n", snap(block.x_min - 0.1)),
               "vdd": ("latch_drains_p", snap(block.x_min - SPINE_CLEAR - SPINE_PITCH * SUPPLIES.index("vdd")))}
    for net, (name, x) in columns.items():
        if net in drops:
            y = channels[name].track_y(net)
            supply_pins[net] = db.DBox(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    for net, width in drops.items():
        if net in supply_pins:
            x, y = supply_pins[net].center().x, supply_pins[net].center().y
        else:
            x, y = pins[net][1], pins[net][0].track_y(net)
        half = max(width, 0.49) / 2
        keep_out.append((db.DBox(x - half, -1.0, x + half, y + half), net))
    # The pair well's tap ring has the pair_gates vdd rail for its top side, so vdd runs on that
    # track at least as far in as the ring's sides, whatever the dummies' gates are tied to.
    diffs = [shapes_of(item.instance, "diff")[0] for item in pair.devices()]
    inner = db.DBox(min(box.left for box in diffs) - TAP_SPACE, min(box.bottom for box in diffs) - TAP_SPACE,
                    max(box.right for box in diffs) + TAP_SPACE, channels["pair_gates"].track_y("vdd"))
    for x in (inner.left - TAP_WIDTH / 2, inner.right + TAP_WIDTH / 2):
        block.stubs.append((channels["pair_gates"], snap(x), inner.top, 1, "vdd"))
    block.route(pins, keep_out)

    # The latch's pmos rows share one n-well. The preamplifier's pair sits in a well of its own,
    # away from the latch's switching nodes, with an n-tap ring of local interconnect under the
    # stubs and the vdd rail of its gate channel as the ring's top side.
    x1 = block.x_min - RAIL_OVERHANG - WELL_MARGIN
    x2 = block.x_max + RAIL_OVERHANG + WELL_MARGIN
    latch_rows = [row for row in block.rows() if row.name.startswith("pmos")]
    rect(cell, "nwell", x1, min(item.instance.dbbox().bottom for item in lower.devices()),
         x2, max(item.instance.dbbox().top for row in latch_rows for item in row.devices()))

    top = inner.top
    # the sides' li runs on into the rail's li, which is 0.25 um wide
    bottom_y, left_x, right_x = inner.bottom - TAP_WIDTH / 2, inner.left - TAP_WIDTH / 2, inner.right + TAP_WIDTH / 2
    well_tap(cell, db.DBox(inner.left, inner.bottom - TAP_WIDTH, inner.right, inner.bottom),
             db.DBox(left_x, bottom_y - 0.085, right_x, bottom_y + 0.085))
    for x in (left_x, right_x):
        well_tap(cell, db.DBox(x - TAP_WIDTH / 2, inner.bottom, x + TAP_WIDTH / 2, top - TAP_WIDTH / 2),
                 db.DBox(x - 0.085, bottom_y - 0.085, x + 0.085, top + 0.125))
        rect(cell, "tap", x - TAP_WIDTH / 2, inner.bottom - TAP_WIDTH, x + TAP_WIDTH / 2, inner.bottom)
        rect(cell, "nsdm", x - TAP_WIDTH / 2 - 0.125, inner.bottom - TAP_WIDTH - 0.125, x + TAP_WIDTH / 2 + 0.125,
             inner.bottom + 0.125)

    # the top side is the rail where it has room, and tap without metal between its pieces
    pieces = sorted((x1, x2) for x1, x2, y in block.rails if abs(y - top) < 1e-3)
    for (_, gap_left), (gap_right, _) in zip(pieces, pieces[1:]):
        well_tap(cell, db.DBox(gap_left, top - TAP_WIDTH / 2, gap_right, top + TAP_WIDTH / 2),
                 db.DBox(gap_left - 0.04, top - 0.085, gap_right + 0.04, top + 0.085))
    rect(cell, "nwell", min([inner.left - TAP_WIDTH] + [piece[0] for piece in pieces]) - 0.18,
         inner.bottom - TAP_WIDTH - 0.18, max([inner.right + TAP_WIDTH] + [piece[1] for piece in pieces]) + 0.18,
         max(top, max(item.instance.dbbox().top for item in pair.devices())) + WELL_MARGIN)

    if labels:
        for net, box in block.pin_boxes.items():
            label(cell, "met2", net, box.center().x, box.center().y)
    pins = dict(block.pin_boxes)
    pins.update(supply_pins)
    return cell, pins


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/layout/comparator.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell, pins = draw_comparator(layout, labels=True, folder=target.parent / "devices")
    cell.write(str(target))
    box = cell.dbbox()
    print(f"{target}: {box.width():.2f} x {box.height():.2f} um")
    for net, pin in sorted(pins.items()):
        print(f"  {net:5s} {pin.center().x:8.3f} {pin.center().y:8.3f}")
