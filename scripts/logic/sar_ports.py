"""Port order of the sar_logic subcircuit, shared by both SPICE writers."""

INPUTS = ["clk", "en", "rdy", "cmp"]
OUTPUTS = (["smp", "conv"]
           + [f"dacp{k}" for k in range(9)]
           + [f"dacn{k}" for k in range(9)]
           + [f"dout{k}" for k in range(10)]
           + ["valid"])
SUPPLIES = ["vdd", "vss"]
PORTS = INPUTS + OUTPUTS + SUPPLIES


def subckt_line():
    return ".subckt sar_logic " + " ".join(PORTS)


def wrap(words, first, width=100):
    """Lines of words, continued SPICE-style with '+'."""
    lines = [first]
    for word in words:
        if len(lines[-1]) + len(word) + 1 > width:
            lines.append("+")
        lines[-1] += " " + word
    return lines
