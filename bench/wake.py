#!/usr/bin/env python3
"""Wake-up from power-down: the first valid code must come from the third edge after enable."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dormsar.measure import RecordError  # noqa: E402
from dormsar.runner import corner_env, run_deck  # noqa: E402
from dormsar.topbench import PERIOD, fixture, main, write_deck  # noqa: E402
from dormsar.waves import falling_edges, read_bus, read_table, rising_edges  # noqa: E402

FIRST_EDGE = 100e-9
LSB = 1.6 / 1024
# DC input half an LSB off a code boundary of the ideal transfer curve
INPUT = 160 * LSB + LSB / 2

# Each episode: (edge index near which en rises, offset from that edge, edges that may be E1).
# en rises 2 ns before an edge, 1 ns after one, and 1 ns before one (inside the setup window).
EPISODES = [(2, -2e-9, (2,)), (12, 1e-9, (13,)), (22, -1e-9, (22, 23))]
HIGH_PERIODS = 8


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def enable_pwl(vdd_word="{vdd}"):
    points = ["0 0"]
    for index, offset, _ in EPISODES:
        rise = edge_time(index) + offset
        fall = rise + HIGH_PERIODS * PERIOD + 30e-9
        points += [f"{rise:.6g} 0", f"{rise + 0.5e-9:.6g} {vdd_word}",
                   f"{fall:.6g} {vdd_word}", f"{fall + 0.5e-9:.6g} 0"]
    return " ".join(points)


def bench():
    env = corner_env()
    sources = [f"Vinp inp_source 0 {0.4 + INPUT / 2:.6f}", f"Vinn inn_source 0 {0.4 - INPUT / 2:.6f}"]
    last_index, last_offset, _ = EPISODES[-1]
    tstop = edge_time(last_index) + (HIGH_PERIODS + 1) * PERIOD
    saves = ["clk", "en", "valid", *[f"dout{bit}" for bit in range(10)], "xdut.smp"]
    deck = write_deck(env, "wake", fixture(enable_pwl(), sources, FIRST_EDGE), tstop, saves)
    run_deck(deck)

    table = read_table(env["dir"] / "wake.txt")
    half = env["vdd"] / 2
    time = table["time"]
    edges = rising_edges(time, table["clk"], half)
    codes = read_bus(table, [f"dout{bit}" for bit in range(10)], edges - 2e-9, half)
    valid = read_bus(table, ["valid"], edges - 2e-9, half)
    if len(edges) < last_index + HIGH_PERIODS:
        raise RecordError(f"only {len(edges)} clock edges in the record")
    if len(falling_edges(time, table["xdut.smp"], half)) == 0:
        raise RecordError("the sampler never opened")

    errors = []
    for index, offset, allowed in EPISODES:
        # Codes are read one edge after their sample, so E3's code is read at E1 + 3.
        window = range(index, index + HIGH_PERIODS)
        first = next((edge for edge in window if valid[edge]), None)
        if first is None:
            raise RecordError(f"no valid code after en rose near edge {index}")
        first_valid_sample = first - 1
        if first_valid_sample - 2 not in allowed:
            raise RecordError(f"en near edge {index} ({offset * 1e9:+.0f} ns): the first valid code "
                              f"was sampled at edge {first_valid_sample}, so E1 would be "
                              f"{first_valid_sample - 2}, not one of {allowed}")
        settled_edge = first + 4
        if not all(valid[first:settled_edge + 1]):
            raise RecordError(f"valid dropped after en rose near edge {index}")
        errors.append(abs(int(codes[first]) - int(codes[settled_edge])))
        print(f"episode {index}: first code {codes[first]}, settled {codes[settled_edge]}", file=sys.stderr)

    print(f"code_error_lsb = {max(errors)}")
    print(f"settled_code = {int(codes[settled_edge])}")


if __name__ == "__main__":
    main(bench)
