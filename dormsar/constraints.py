"""Core figures in the logic's constraints, and the bit loop's margin against them."""

import math
import re
from pathlib import Path

from .measure import RecordError

ROOT = Path(__file__).resolve().parent.parent
SDC = ROOT / "flow/constraint.sdc"

# Fields of each core_figures entry, in ns
CORE_FIELDS = ("conv_after_rdy", "rdy_after_conv", "cmp_after_conv", "dac_time")
SCALARS = ("rdy_cycle", "first_rdy")

# Liberty corners whose core figures each analog corner's bitloop run stands for
LIBERTY_CORNERS = {
    "ss_cold": ("ss_n40C_1v60",),
    "ss_hot": ("ss_100C_1v60",),
    "ff_hot": ("ff_100C_1v95", "ff_n40C_1v95"),
}

# Share of the window that the DAC step and the preamplifier's recovery take, the dacstep
# deck's decision instant after the bit line's edge
DAC_SETTLING_NS = 4.6

# bitloop deck figures the margins use
DECK_FIGURES = ("rdy_fall_ns", "cmp_fall_ns", "window_ns", "cycle_min_ns", "first_ns", "first_big_ns")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise RecordError(f"{what}: {text!r} is not a positive time")
    return value


def read_constraints(text):
    """Core figures by Liberty corner, rdy_cycle and first_rdy from the SDC's text."""
    blocks = re.findall(r"^set core_figures \{\n(.*?)^\}", text, re.M | re.S)
    if len(blocks) != 1:
        raise RecordError(f"constraints: {len(blocks)} core_figures blocks, one expected")
    core = {}
    for line in blocks[0].splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s+\{([^{}]*)\}\s*", line)
        if not match:
            raise RecordError(f"constraints: core_figures line {line.strip()!r} is not CORNER {{figures}}")
        corner, words = match.group(1), match.group(2).split()
        if len(words) != len(CORE_FIELDS):
            raise RecordError(f"constraints: {corner} has {len(words)} core figures, "
                              f"{len(CORE_FIELDS)} expected")
        if corner in core:
            raise RecordError(f"constraints: {corner} is listed twice")
        core[corner] = {name: _number(word, f"constraints, {corner} {name}")
                        for name, word in zip(CORE_FIELDS, words)}
    if not core:
        raise RecordError("constraints: core_figures is empty")

    result = {"core": core}
    for name in SCALARS:
        found = re.findall(rf"^set {name} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise RecordError(f"constraints: {len(found)} settings of {name}, one expected")
        result[name] = _number(found[0], f"constraints, {name}")
    return result


def read_deck_figures(text, names=DECK_FIGURES):
    """The named figures from a deck's log, the last value printed under each name."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if not found:
            raise RecordError(f"bitloop log: no value for {name}")
        try:
            figures[name] = float(found[-1])
        except ValueError:
            raise RecordError(f"bitloop log: {name} is {found[-1]!r}, not a number") from None
        if not math.isfinite(figures[name]):
            raise RecordError(f"bitloop log: {name} is not finite")
    return figures


def margins(figures, constraints, corner):
    """Margin in ns of each core figure over what the constraints assume, at one analog corner.

    The falls after conv are hold figures, so the deck's must come no sooner than the SDC's; the
    window, the cycle and the first decision must be no shorter. Where a run stands for several
    Liberty corners, the tightest entry counts.
    """
    if corner not in LIBERTY_CORNERS:
        raise RecordError(f"no Liberty corner of the flow stands for {corner}")
    entries = []
    for liberty in LIBERTY_CORNERS[corner]:
        if liberty not in constraints["core"]:
            raise RecordError(f"constraints: no core figures for {liberty}")
        entries.append(constraints["core"][liberty])
    for name in ("rdy_fall_ns", "cmp_fall_ns"):
        if figures[name] <= 0:
            raise RecordError(f"bitloop log: {name} is {figures[name]:g}, so no fall was seen")

    def tightest(field):
        return max(entry[field] for entry in entries)

    return {
        "rdy_fall": figures["rdy_fall_ns"] - tightest("rdy_after_conv"),
        "cmp_fall": figures["cmp_fall_ns"] - tightest("cmp_after_conv"),
        "dac_window": figures["window_ns"] - DAC_SETTLING_NS - tightest("dac_time"),
        "cycle": figures["cycle_min_ns"] - constraints["rdy_cycle"],
        "first_rdy": min(figures["first_ns"], figures["first_big_ns"]) - constraints["first_rdy"],
    }
