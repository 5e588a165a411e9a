"""Bit loop of the core: ready detector, bit-loop delay and the enable gate, drawn for klayout.db."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import ROOT, generate, label, place, read_subckt, rect, shapes_of, via_stack  # noqa: E402

NAME = "loop"
SUPPLIES = ("vdd", "vss")
GENERATED = ROOT / "build/layout/devices"

# channel and columns, in um
PITCH = 0.5          # met2 track pitch, leaves room for a 0.5 um pin box between two wires
TRACK = 0.2          # met2 track width
COLUMN = 0.23        # met1 column width, as wide as the generated drain and source strips
PAD = 0.32           # via pad on met1 and met2
REACH = 0.46         # columns closer than this in x share no y
GATE_OFFSET = 0.47   # an outer gate column sits this far beyond its strip
CLEAR = 0.30         # channel edge to the nearest device metal
TAP_GAP = 0.30       # device diffusion to a tap strip, leaves both implants apart
TAP = 0.41           # tap strip height

# half of each layer's spacing, kept around a device so neighbours may abut
HALO = {"diff": 0.135, "poly": 0.105, "npc": 0.135, "li": 0.085, "met1": 0.07}

# pin side of the channel
LEFT_PINS = ("conv", "en")
RIGHT_PINS = ("vbn", "rdy", "cmp")

# The comparator's nets come down on met3 onto their own tracks, at the column of these devices.
ABOVE_PINS = {"clkl": "XMckp", "outn": "XMxp2", "outp": "XMxp3"}
LANDING = 0.37       # met2 under a via2 cut, clear of a neighbouring track's via pad at any x


# devices

def read_blocks():
    enable = {name: device for name, device in read_subckt("circuit/core.sp", "core").items()
              if device[0].startswith("sky130_fd_pr")}
    ready = read_subckt("circuit/ready.sp", "ready")
    delay = read_subckt("circuit/delay.sp", "delay")

    # ready and delay ports as Xready and Xdelay connect them in core.sp
    conven = {"conv": "conven"}
    return enable, ready, {name: (model, [conven.get(node, node) for node in nodes], params)
                           for name, (model, nodes, params) in delay.items()}


class Device:
    """One transistor with its gate at (x, y): strips, gate column and the room it needs."""

    def __init__(self, name, model, nodes, params, flip=False):
        self.name = name
        self.model = model
        self.pmos = "pfet" in model
        drain, self.gate, source, _ = nodes
        self.nets = (drain, source) if flip else (source, drain)
        if params["m"] != 1:
            raise ValueError(f"{name} states m={params['m']:g}, and the loop draws every device as one finger")
        self.params = {"w": params["w"], "l": params["l"], "nf": 1, "guard": 0, "viagate": 0,
                       "topc": 0 if self.pmos else 1, "botc": 1 if self.pmos else 0}
        self.flip = flip
        self.x = self.y = 0.0

    def measure(self, path):
        scratch = db.Layout()
        top = scratch.create_cell("measure")
        instance = place(scratch, path, top)
        self.path = path
        diff = shapes_of(instance, "diff")[0]
        self.strips = sorted(shapes_of(instance, "met1"), key=lambda box: box.left)
        pad = [box for box in shapes_of(instance, "li") if not box.overlaps(diff)][0]
        self.origin = (-pad.center().x, -pad.center().y)
        shift = db.DTrans(*self.origin)
        self.pad = pad.transformed(shift)
        self.diff = diff.transformed(shift)
        self.strips = [box.transformed(shift) for box in self.strips]
        self.shapes = {layer: [box.transformed(shift) for box in shapes_of(instance, layer)]
                       for layer in ("diff", "poly", "npc", "li", "met1", "nsdm", "psdm", "nwell")}

        # gate column on a supply strip, or outside the device when both strips carry signals
        left, right = (strip.center().x for strip in self.strips)
        if self.nets[0] in SUPPLIES:
            self.gate_x = left
        elif self.nets[1] in SUPPLIES:
            self.gate_x = right
        elif self.flip:
            self.gate_x = right + GATE_OFFSET
        else:
            self.gate_x = left - GATE_OFFSET
        self.jog = db.DBox(min(self.gate_x - 0.085, self.pad.left), self.pad.bottom,
                           max(self.gate_x + 0.085, self.pad.right), self.pad.top)

        edges = [(box.left - HALO[layer], box.right + HALO[layer])
                 for layer in HALO for box in self.shapes[layer]]
        edges += [(self.jog.left - HALO["li"], self.jog.right + HALO["li"])]
        edges += [(x - PAD / 2 - HALO["met1"], x + PAD / 2 + HALO["met1"]) for x, _ in self.columns(local=True)]
        self.left = -min(edge[0] for edge in edges)
        self.right = max(edge[1] for edge in edges)

    def columns(self, local=False):
        """(x, net) of every terminal that needs the channel."""
        x = 0.0 if local else self.x
        found = [(x + self.gate_x, self.gate)]
        for strip, net in zip(self.strips, self.nets):
            if net not in SUPPLIES:
                found.append((x + strip.center().x, net))
        return found

    def box(self, layer):
        return [box.moved(self.x, self.y) for box in self.shapes[layer]]


# rows, left to right: enable gate, delay, ready detector
GROUPS = [
    ("XMe2p XMe1p", "XMe2n XMe1n"),
    ("XMe3p", "XMe3n"),
    ("XMcvp", "XMcvn XMcvm XCcv"),
    ("XMcdp", "XMcdn"),
    ("XMg1p XMg2p XMg3p", "XMg3n XMg2n XMg1n"),
    ("XMckp", "XMckn"),
    ("XMrbp", "XMrbn"),
    ("XMrdp", "XMrdn"),
    ("XMrvp", "XMrvn XMrvm XCrd"),
    ("XMrp", "XMrn"),
    ("XMyp", "XMyn XMys"),
    ("XMxp1 XMxp4 XMxp2 XMxp3", "XMxn3 XMxn4 XMxn2 XMxn1"),
    ("XMi1p", "XMi1n"),
    ("XMc1p", "XMc1n"),
    ("XMc2p", "XMc2n"),
]
FLIPPED = set()


def make_devices(folder):
    devices = {}
    for block in read_blocks():
        for name, (model, nodes, params) in block.items():
            devices[name] = Device(name, model, nodes, params, flip=name in FLIPPED)
    paths = generate({name: (device.model, device.params) for name, device in devices.items()}, folder)
    for name, device in devices.items():
        device.measure(paths[name])
    return devices


def arrange(devices):
    """x of every gate; each group's PMOS and NMOS start at the same left edge."""
    waiting = dict(devices)
    rows = {True: [], False: []}
    cursor = 0.0
    for pmos, nmos in GROUPS:
        end = cursor
        for names, row in ((pmos, True), (nmos, False)):
            x = cursor
            for name in names.split():
                device = waiting.pop(name)
                if device.pmos != row:
                    raise ValueError(f"{name} is in the wrong row")
                device.x = x + device.left
                x = device.x + device.right
                rows[row].append(device)
            end = max(end, x)
        cursor = end
    if waiting:
        raise ValueError(f"devices not in any group: {', '.join(waiting)}")
    return rows[True], rows[False], cursor


# channel

def assign_tracks(top, bottom, spans):
    """Track of each net, counted up from the NMOS row, by left edge first.

    A PMOS column and an NMOS column of different nets that come within REACH
    of each other must not share any height, so the PMOS net goes higher.
    """
    lower = {net: set() for net in spans}
    for x_top, net_top in top:
        for x_bottom, net_bottom in bottom:
            if net_top != net_bottom and abs(x_top - x_bottom) < REACH:
                lower[net_top].add(net_bottom)
    tracks, done, level = {}, set(), 0
    while len(done) < len(spans):
        free = sorted((net for net in spans if net not in done and lower[net] <= done),
                      key=lambda net: spans[net][0])
        if not free:
            raise ValueError("the columns ask for a cycle of nets above each other")
        end, placed = -float("inf"), []
        for net in free:
            if spans[net][0] >= end + PAD + 0.3:
                tracks[net] = level
                end = spans[net][1]
                placed.append(net)
        done.update(placed)
        level += 1
    return tracks, level


# drawing

def draw_loop(layout, labels=False, folder=GENERATED):
    cell = layout.create_cell(NAME)
    devices = make_devices(folder)
    prows, nrows, width = arrange(devices)

    top = [column for device in prows for column in device.columns()]
    bottom = [column for device in nrows for column in device.columns()]
    spans = {}
    for x, net in top + bottom:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in LEFT_PINS:
        spans[net] = (-float("inf"), spans[net][1])
    for net in RIGHT_PINS:
        spans[net] = (spans.get(net, (width, width))[0], float("inf"))
    tracks, count = assign_tracks(top, bottom, spans)

    # heights: NMOS gates at 0, channel, PMOS gates
    for device in nrows:
        device.y = 0.0
    first = max(device.pad.top for device in nrows) + 0.03 + CLEAR
    last = first + (count - 1) * PITCH
    gates = last + CLEAR - min(device.pad.bottom - 0.03 for device in prows)
    for device in prows:
        device.y = gates
    height = {net: first + track * PITCH for net, track in tracks.items()}

    # pins at both ends, staggered so each box sits clear of the wire above it
    pins, ends = {}, {}
    for names, sign, origin in ((LEFT_PINS, -1, 0.0), (RIGHT_PINS, 1, width)):
        for index, net in enumerate(sorted(names, key=lambda net: tracks[net])):
            x = origin + sign * (0.6 + 0.8 * index)
            y = height[net]
            pins[net] = db.DBox(x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            ends[net] = x
    left = min(box.left for box in pins.values()) - 0.4
    right = max(box.right for box in pins.values()) + 0.4
    for net, name in ABOVE_PINS.items():
        x = next(x for x, column in devices[name].columns() if column == net)
        y = height[net]
        pins[net] = db.DBox(x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)

    for device in prows + nrows:
        place(layout, device.path, cell, device.x + device.origin[0], device.y + device.origin[1])
        draw_terminals(cell, device, height)

    # channel tracks
    for net, y in height.items():
        xs = sorted({x for x, name in top + bottom if name == net} | ({ends[net]} if net in ends else set()))
        if len(xs) > 1:
            rect(cell, "met2", xs[0], y - TRACK / 2, xs[-1], y + TRACK / 2)
        for a, b in zip(xs, xs[1:]):
            if b - a < REACH + 0.2:
                for layer in ("met1", "met2"):
                    rect(cell, layer, a, y - PAD / 2, b, y + PAD / 2)

    vss = draw_supply(cell, nrows, left, right, below=True)
    vdd = draw_supply(cell, prows, left, right, below=False)
    for net, y in (("vss", vss), ("vdd", vdd)):
        x = right - 0.6
        via_stack(cell, x, y, "met1", "met2")
        pins[net] = db.DBox(x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    for net, box in pins.items():
        rect(cell, "met2", box.left, box.bottom, box.right, box.top)
        if labels:
            label(cell, "met2", net, box.center().x, box.center().y)
    return cell, pins


def draw_terminals(cell, device, height):
    """Gate jog and column, signal strips down or up to their tracks, supply strips kept for the rails."""
    x, y = device.x, device.y
    toward = -1 if device.pmos else 1
    jog = device.jog.moved(x, y)
    rect(cell, "li", jog.left, jog.bottom, jog.right, jog.top)
    gate_x, gate_y = x + device.gate_x, y + device.pad.center().y
    rect(cell, "mcon", gate_x - 0.085, gate_y - 0.085, gate_x + 0.085, gate_y + 0.085)
    rect(cell, "met1", gate_x - 0.145, gate_y - 0.115, gate_x + 0.145, gate_y + 0.115)
    column(cell, gate_x, gate_y, height[device.gate], device.gate)

    for strip, net in zip(device.strips, device.nets):
        if net in SUPPLIES:
            continue
        strip = strip.moved(x, y)
        start = strip.bottom if toward < 0 else strip.top
        column(cell, strip.center().x, start - toward * 0.1, height[net], net)


VIAS = {}


def column(cell, x, start, end, net):
    """A met1 column to its track; a via only where no via of the track sits within reach,
    since the channel joins close columns on met1 and two close vias would merge."""
    rect(cell, "met1", x - COLUMN / 2, start, x + COLUMN / 2, end)
    placed = VIAS.setdefault((id(cell), net, round(end, 3)), [])
    if all(abs(x - other) >= REACH + 0.2 for other in placed):
        via_stack(cell, x, end, "met1", "met2")
        placed.append(x)


def draw_supply(cell, row, left, right, below):
    """Tap strip under a met1 rail, the row's implant and well, and every supply strip joined to the rail."""
    pmos = not below
    if below:
        edge = min(box.bottom for device in row for box in device.box("diff"))
        tap = db.DBox(left + 0.2, edge - TAP_GAP - TAP, right - 0.2, edge - TAP_GAP)
    else:
        edge = max(box.top for device in row for box in device.box("diff"))
        tap = db.DBox(left + 0.2, edge + TAP_GAP, right - 0.2, edge + TAP_GAP + TAP)
    middle = tap.center().y
    rect(cell, "met1", left, tap.bottom - 0.04, right, tap.top + 0.04)
    rect(cell, "tap", tap.left, tap.bottom, tap.right, tap.top)
    tap_implant = "nsdm" if pmos else "psdm"
    rect(cell, tap_implant, tap.left - 0.125, tap.bottom - 0.125, tap.right + 0.125, tap.top + 0.125)

    count = int((tap.width() - 0.24 - 0.17) / 0.5) + 1
    start = tap.left + 0.12
    for index in range(count):
        x = start + index * 0.5
        rect(cell, "licon", x, middle - 0.085, x + 0.17, middle + 0.085)
        if index < count - 1:
            rect(cell, "mcon", x + 0.25, middle - 0.085, x + 0.42, middle + 0.085)
    rect(cell, "li", start - 0.08, middle - 0.1, start + (count - 1) * 0.5 + 0.25, middle + 0.1)

    # one implant over the whole row, so neighbours' implants leave no narrow gaps
    implant = "psdm" if pmos else "nsdm"
    boxes = [box for device in row for box in device.box(implant)]
    rect(cell, implant, min(box.left for box in boxes), min(box.bottom for box in boxes),
         max(box.right for box in boxes), max(box.top for box in boxes))
    if pmos:
        bottom = min(box.bottom for device in row for box in device.box("nwell"))
        rect(cell, "nwell", left, bottom, right, tap.top + 0.18)

    net = "vdd" if pmos else "vss"
    for device in row:
        for strip, name in zip(device.strips, device.nets):
            if name == net:
                strip = strip.moved(device.x, device.y)
                rect(cell, "met1", strip.left, middle, strip.right, strip.top if below else strip.bottom)
    return middle


# standalone check

def write_schematic(path):
    """The loop as core.sp wires it, with ready and delay copied in."""
    enable = read_blocks()[0]
    lines = [f"* {NAME}, bit loop of the core", "",
             f".subckt {NAME} outp outn conv en vbn cmp rdy clkl vdd vss"]
    for raw in (ROOT / "circuit/core.sp").read_text().splitlines():
        words = raw.split()
        if words and (words[0] in enable or words[0] in ("Xready", "Xdelay")):
            lines.append(raw)
    lines += [f".ends {NAME}", ""]
    for name in ("ready", "delay"):
        lines += (ROOT / f"circuit/{name}.sp").read_text().splitlines() + [""]
    Path(path).write_text("\n".join(lines))


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/scratch/loop/loop.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell, pins = draw_loop(layout, labels=True)
    layout.write(str(target))
    write_schematic(target.with_suffix(".sp"))
    box = cell.dbbox()
    print(f"{target}: {box.width():.2f} x {box.height():.2f} um")
