"""Decks of the whole converter for the command benches (sine, wake)."""

import sys
from pathlib import Path

from .measure import RecordError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 200e-9
OUTPUTS = [f"dout{bit}" for bit in range(10)] + ["valid"]


def logic_files(corner, view="cosim"):
    """The built logic view and its bridge delays, which must exist before a run."""
    files = [ROOT / "build/logic/timing" / f"{corner}.spice", ROOT / f"build/logic/sar_{view}.spice"]
    for path in files:
        if not path.is_file():
            raise RecordError(f"{path.relative_to(ROOT)} is missing: run make first")
    return files


def fixture(enable_pwl, input_lines, clock_delay=100e-9):
    """Bench sources: supplies, vref through 10 ohm, the ibias mirror, clock and enable through 50 ohm."""
    outputs = " ".join(OUTPUTS)
    lines = [
        "* supplies and reference",
        "Vvdda vdda 0 {vdd}",
        "Vvddd vddd 0 {vdd}",
        "Vref vref_source 0 {vref}",
        "Rref vref_source vref 10",
        "",
        "* bias current from a PMOS mirror on vdda",
        "Iref mirror 0 {iref}",
        "XMmirror mirror mirror vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "XMfeed ibias_feed mirror vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Vibias ibias_feed ibias 0",
        "",
        "* clock and enable",
        f"Vclk clk_source 0 pulse(0 {{vdd}} {clock_delay:.4g} 0.5n 0.5n {PERIOD / 2 - 0.5e-9:.4g} {PERIOD:.4g})",
        "Rclk clk_source clk 50",
        f"Ven en_source 0 pwl({enable_pwl})",
        "Ren en_source en 50",
        "",
        "* input through 100 ohm per side",
        *input_lines,
        "Rinp inp_source vinp 100",
        "Rinn inn_source vinn 100",
        "",
        "* converter and output loads",
        f"Xdut vinp vinn vref ibias clk en {outputs} vdda vddd 0 dormsar",
    ]
    lines += [f"Cload_{name} {name} 0 10f" for name in OUTPUTS]
    return lines


def write_deck(env, name, body, tstop, saves, view="cosim"):
    """Write a deck that runs a transient and dumps the saved nodes to NAME.txt."""
    timing, logic = logic_files(env["corner"], view)
    columns = " ".join(saves)
    text = [
        f"* dormsar {name} at {env['corner']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'circuit/dormsar.sp'}",
        f".include {timing}",
        f".include {logic}",
        "",
        *body,
        "",
        f".save {columns}",
        f".tran 0.1n {tstop:.6g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "run",
        f"wrdata {name}.txt {columns}",
        ".endc",
        ".end",
    ]
    deck = env["dir"] / f"{name}.sp"
    deck.write_text("\n".join(text) + "\n")
    return deck


def main(bench):
    """Run a bench function; any record error is printed and exits non-zero."""
    try:
        bench()
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
