#!/usr/bin/env python3
"""Draws doc/block_diagram.png, the converter's block diagram."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyArrowPatch, Rectangle  # noqa: E402

BLOCKS = {
    "sampler p": (0.5, 5.2, 1.6, 0.8),
    "sampler n": (0.5, 1.0, 1.6, 0.8),
    "cdac p": (3.0, 5.0, 1.8, 1.2),
    "cdac n": (3.0, 0.8, 1.8, 1.2),
    "preamp": (5.8, 3.0, 1.4, 1.0),
    "latch": (7.8, 3.0, 1.4, 1.0),
    "ready": (9.8, 3.6, 1.3, 0.8),
    "delay": (7.8, 1.2, 1.4, 0.9),
    "sar_logic": (9.8, 5.4, 1.8, 1.2),
    "bias": (5.8, 0.2, 1.4, 0.8),
}


def centre(name, side):
    x, y, w, h = BLOCKS[name]
    return {"left": (x, y + h / 2), "right": (x + w, y + h / 2),
            "top": (x + w / 2, y + h), "bottom": (x + w / 2, y)}[side]


def arrow(axes, start, end, label="", offset=(0, 0.12)):
    axes.add_patch(FancyArrowPatch(start, end, arrowstyle="-|>", mutation_scale=10, lw=1))
    if label:
        axes.text((start[0] + end[0]) / 2 + offset[0], (start[1] + end[1]) / 2 + offset[1],
                  label, fontsize=7, ha="center")


def route(axes, points, label="", where=0, offset=(0, 0.12)):
    """A wire through corner points, with an arrow head on its last leg."""
    xs, ys = zip(*points)
    axes.plot(xs[:-1], ys[:-1], color="black", lw=1)
    arrow(axes, points[-2], points[-1])
    if label:
        x, y = points[where]
        axes.text(x + offset[0], y + offset[1], label, fontsize=7, ha="center")


def main(path):
    figure, axes = plt.subplots(figsize=(9, 4.2))
    for name, (x, y, w, h) in BLOCKS.items():
        axes.add_patch(Rectangle((x, y), w, h, fill=False, lw=1.2))
        axes.text(x + w / 2, y + h / 2, name, ha="center", va="center", fontsize=9)
    arrow(axes, (-0.3, 5.6), centre("sampler p", "left"), "vinp")
    arrow(axes, (-0.3, 1.4), centre("sampler n", "left"), "vinn")
    arrow(axes, centre("sampler p", "right"), (3.0, 5.6), "topp")
    arrow(axes, centre("sampler n", "right"), (3.0, 1.4), "topn")
    arrow(axes, (4.8, 5.6), (5.8, 3.8), "topp", (0.1, 0.1))
    arrow(axes, (4.8, 1.4), (5.8, 3.2), "topn", (0.1, -0.25))
    arrow(axes, centre("preamp", "right"), centre("latch", "left"))
    arrow(axes, (9.2, 3.7), (9.8, 4.0), "outp, outn", (0, 0.15))
    arrow(axes, centre("ready", "top"), (10.45, 5.4), "rdy, cmp", (0.55, 0))
    route(axes, [(10.45, 3.6), (10.45, 1.45), (9.2, 1.45)], "rdy", 1, (-0.2, 0.05))
    arrow(axes, centre("delay", "top"), centre("latch", "bottom"), "clkl", (0.3, 0))
    arrow(axes, (9.8, 6.0), (4.8, 6.0), "dacp[8:0]", (0, 0.12))
    route(axes, [(11.6, 5.6), (12.3, 5.6), (12.3, -0.05), (5.3, -0.05), (5.3, 1.2), (4.8, 1.2)],
          "dacn[8:0]", 3, (0.3, 0.1))
    route(axes, [(10.7, 6.6), (10.7, 6.8), (1.3, 6.8), (1.3, 6.0)], "smp", 2, (0.4, 0.08))
    route(axes, [(11.3, 5.4), (11.3, 1.65), (9.2, 1.65)], "conv", 1, (0.3, 0.1))
    arrow(axes, centre("bias", "top"), centre("preamp", "bottom"), "vbp", (0.3, 0))
    arrow(axes, centre("bias", "right"), centre("delay", "left"), "vbn, vbp", (0, 0.1))
    arrow(axes, (12.6, 6.6), (11.6, 6.2), "clk, en", (0.4, 0.15))
    arrow(axes, centre("sar_logic", "right"), (12.8, 6.0), "dout, valid", (0.2, -0.35))
    axes.set_xlim(-0.5, 13.2)
    axes.set_ylim(-0.3, 7.1)
    axes.axis("off")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/block_diagram.png")
