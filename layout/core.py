"""The dormsar core: comparator above, bit loop below, joined on met3 (up and down) and met4 (across).

The comparator's outputs and latch clock leave at its bottom edge and drop on met3 straight
onto the loop's own tracks. The loop sits with its clkl column under the comparator's, so
clkl needs no jog, and the outputs jog across on met4 in the gap. The supplies drop on met3
columns at the comparator's left end.
"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices  # noqa: E402
from comparator import draw_comparator  # noqa: E402
from loop import draw_loop  # noqa: E402

GAP = 3.0            # comparator's edge to the loop's, room for two met4 tracks
SIGNAL = 0.4         # met3 and met4 signal width
SUPPLY = 1.0         # met3 supply width, a few hundred uA at most
RAIL = 0.49          # height of the loop's met1 rails
TRACK_PITCH = 1.0    # met4 tracks in the gap, 0.49 um via pads 0.51 um apart

# comparator to loop, through the gap: (net, met4 track from the top of the gap, for a net that jogs)
THROUGH_GAP = [("outn", 0), ("outp", 2), ("clkl", 1)]
OUTPUTS = ("outp", "outn")
CLEAR_CLKL = 1.0     # an output's met4 ends this far past the clkl drop it crosses

# ports: (net, block)
PORTS = [("inp", "comparator"), ("inn", "comparator"), ("vbp", "comparator"),
         ("conv", "loop"), ("en", "loop"), ("vbn", "loop"), ("cmp", "loop"), ("rdy", "loop")]

# inner nets that the benches probe, labelled with the flat names that extraction gives them
PROBES = {"pop": "pop", "pon": "pon", "tail": "xpreamp_tail", "clkl": "clkl",
          "xp": "xlatch_xp", "xn": "xlatch_xn", "dp": "xlatch_dp", "dn": "xlatch_dn"}


def centre(box):
    return box.center().x, box.center().y


def moved(pins, x, y):
    return {net: box.moved(db.DVector(x, y)) for net, box in pins.items()}


def rail_layer(cell, net, x, y):
    """The metal of a block's supply rail that wholly covers a via pad at (x, y)."""
    pad = db.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    for name in ("met2", "met1"):
        layer = cell.layout().layer(*devices.LAYERS[name])
        region = db.Region(cell.begin_shapes_rec(layer)).merged()
        probe = db.Region(pad.to_itype(cell.layout().dbu))
        if (probe - region).is_empty():
            return name
    raise ValueError(f"no {net} rail under ({x:.2f}, {y:.2f})")


def draw_core(layout, labels=True):
    top = layout.create_cell("core")
    drops = {net: SIGNAL for net, _ in THROUGH_GAP}
    drops.update({"vdd": SUPPLY, "vss": SUPPLY})
    comparator, comparator_pins = draw_comparator(layout, drops=drops)
    loop, loop_pins = draw_loop(layout)

    # comparator where it was drawn, loop under it with the two clkl pins lined up
    upper = comparator.dbbox()
    lower = loop.dbbox()
    loop_x = centre(comparator_pins["clkl"])[0] - centre(loop_pins["clkl"])[0]
    loop_y = upper.bottom - GAP - lower.top
    top.insert(db.DCellInstArray(comparator.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(loop.cell_index(), db.DTrans(loop_x, loop_y)))
    pins = {"comparator": dict(comparator_pins), "loop": moved(loop_pins, loop_x, loop_y)}

    # outputs and latch clock: met3 down from the comparator, met4 across the gap, met3 down to the loop.
    # The loop takes both outputs at its right end, so outn crosses the gap and the clkl drop while
    # outp barely jogs. outp's met4 runs back past the clkl drop and on beyond the loop's pin, up to
    # the loop's edge, until it is as long as outn's, so both outputs carry the same wire and cross
    # clkl once.
    clkl_x = centre(pins["comparator"]["clkl"])[0]
    spans = {net: sorted((centre(pins["comparator"][net])[0], centre(pins["loop"][net])[0])) for net in OUTPUTS}
    length = max(right - left for left, right in spans.values())
    edge = lower.right + loop_x - SIGNAL
    for net, (left, right) in spans.items():
        if not left < clkl_x < right:
            left = min(left, clkl_x - CLEAR_CLKL)
            right = min(edge, max(right, left + length))
            spans[net] = [min(left, right - length), right]
    for net, track in THROUGH_GAP:
        x1, y1 = centre(pins["comparator"][net])
        x2, y2 = centre(pins["loop"][net])
        devices.via_stack(top, x1, y1, "met2", "met3")
        if abs(x1 - x2) < 1e-3:
            devices.wire(top, "met3", [(x1, y1), (x2, y2)], SIGNAL)
            devices.via_stack(top, x2, y2, "met2", "met3")
            continue
        y = upper.bottom - TRACK_PITCH * (track + 0.6)
        devices.wire(top, "met3", [(x1, y1), (x1, y)], SIGNAL)
        devices.via_stack(top, x1, y, "met3", "met4")
        left, right = spans[net] if net in OUTPUTS else sorted((x1, x2))
        devices.wire(top, "met4", [(left, y), (right, y)], SIGNAL)
        devices.via_stack(top, x2, y, "met3", "met4")
        devices.wire(top, "met3", [(x2, y), (x2, y2)], SIGNAL)
        devices.via_stack(top, x2, y2, "met2", "met3")

    # supplies: a met3 column each from the comparator's rail down to the loop's
    supply_x, supply_y = {}, {}
    for net in ("vdd", "vss"):
        x, y1 = centre(pins["comparator"][net])
        supply_x[net] = x
        _, y2 = centre(pins["loop"][net])

        # a comparator wider than the loop gets its column on a met1 stretch of the loop's rail
        rail_left = lower.left + loop_x
        if x - SUPPLY / 2 < rail_left:
            devices.rect(top, "met1", x - SUPPLY / 2, y2 - RAIL / 2, rail_left + RAIL, y2 + RAIL / 2)
        for y in (y1, y2):
            devices.via_stack(top, x, y, rail_layer(top, net, x, y), "met3")
        devices.wire(top, "met3", [(x, y1), (x, y2)], SUPPLY)
        supply_y[net] = (y1, y2)

    if labels:
        for net, block in PORTS:
            box = pins[block][net]
            devices.rect(top, "met2", box.left, box.bottom, box.right, box.top)
            devices.label(top, "met2", net, *centre(box))
        for net, (y1, y2) in supply_y.items():
            devices.label(top, "met3", net, supply_x[net], (y1 + y2) / 2)
        for pin, name in PROBES.items():
            box = pins["comparator"][pin]
            devices.rect(top, "met2", box.left, box.bottom, box.right, box.top)
            devices.label(top, "met2", name, *centre(box))
    return top


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: core.py OUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    core = draw_core(layout)
    core.write(sys.argv[1])
    box = core.dbbox()
    print(f"{sys.argv[1]}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
