"""Input-referred comparator noise estimate from .noise, plus kT/C of the DAC."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dormsar.measure import RecordError  # noqa: E402
from dormsar.model import comparator_offsets, deck_sections  # noqa: E402
from dormsar.runner import corner_env, run_deck  # noqa: E402
from dormsar.waves import falling_edges, read_table, rising_edges  # noqa: E402

BOLTZMANN = 1.380649e-23
LSB = 1.6 / 1024
COMMON_MODES = (0.4, 0.0)
RESIDUE = 78e-6
FREQUENCY_START = 1e3
FREQUENCY_STOP = 1e11

# sections of the offset deck that hold its circuit, in the deck's order
OFFSET_CIRCUIT = ("supplies", "enable held high", "bias lines", "top plates at the common mode",
                  "conversion flop stand-in", "core loaded by the register")

# A fall of the outputs' common mode by this share of the metastable level ends integration too
PEAK_DROP = 0.02


# nets of the extracted core that the decks drive or probe, as its labels name them
CORE_NETS = ("pop", "pon", "clkl", "xlatch_xp", "xlatch_xn")


def require_extracted_core(path):
    """The decks force and probe the drawn core's inner nets, so a schematic core stops the bench."""
    body, inside = [], False
    for line in Path(path).read_text(errors="replace").lower().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "core"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and not line.startswith("*"):
            body.append(words)
    if not body:
        raise RecordError(f"{path}: no subcircuit core")
    blocks = [words[0] for words in body if words[0].startswith("x")
              and [word for word in words if "=" not in word][-1] in ("preamp", "latch")]
    if blocks:
        raise RecordError(f"{path}: the core holds the schematic blocks {', '.join(blocks)}; "
                          "the noise bench needs the extracted preamplifier and latch")
    nets = {word for words in body for word in words[1:] if "=" not in word}
    missing = [net for net in CORE_NETS if net not in nets]
    if missing:
        raise RecordError(f"{path}: the extracted core has no net {', '.join(missing)}; "
                          "the layout must label them")


def run_noise_deck(env, name, body):
    deck = env["dir"] / f"{name}.sp"
    with open(deck, "w") as handle:
        handle.write(f"* dormsar noise, {name}\n")
        handle.write(f".include {env['header']}\n")
        handle.write(f".include {env['netlist']}\n")
        handle.write(body)
    return run_deck(deck).read_text(errors="replace")


def value(text, name, deck):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if not found:
        raise RecordError(f"{deck}: no value for {name}")
    number = float(found[-1])
    if not math.isfinite(number):
        raise RecordError(f"{deck}: {name} is not finite")
    return number


def read_columns(path, count):
    if not os.path.exists(path):
        raise RecordError(f"missing data file {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < count:
        raise RecordError(f"{path}: too few points or columns")
    if not np.all(np.isfinite(data[:, :count])):
        raise RecordError(f"{path}: values not finite")
    return data


def bias(vdd):
    return f"""
Vdd vdd 0 {vdd}
Ibp vbp 0 {{iref}}
XMbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibn vdd vbn {{iref}}
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ccmp cmp 0 10f
Crdy rdy 0 10f
"""


def sweep():
    return f"dec 50 {FREQUENCY_START:g} {FREQUENCY_STOP:g}"


def preamp_deck(vdd, common_mode, tag):
    # The latch stays in reset (conv low), as it is while the preamp settles.
    return bias(vdd) + f"""
.option sparse
Ven en 0 {vdd}
Vconv conv 0 0
Vcm cm 0 {common_mode}
Vip inp cm dc 0 ac 1
Vin inn cm dc 0
Xcore inp inn conv en vbp vbn cmp rdy vdd 0 core

.control
set wr_singlescale
set wr_vecnames
op
let pop = v(xcore.pop)
let pon = v(xcore.pon)
echo "pop = $&pop"
echo "pon = $&pon"
ac {sweep()}
let gain = vm(xcore.pop, xcore.pon)
wrdata {tag}_gain.txt gain
noise v(xcore.pop, xcore.pon) vip {sweep()} 1
setplot noise1
wrdata {tag}_spectrum.txt onoise_spectrum inoise_spectrum
setplot noise2
print all
.endc
.end
"""


def metastable_deck(vdd, pop, pon):
    # xp and xn shorted in evaluation give the latch's metastable level.
    return bias(vdd) + f"""
Ven en 0 {vdd}
Vconv conv 0 {vdd}
Vip inp 0 0.4
Vin inn 0 0.4
Xcore inp inn conv en vbp vbn cmp rdy vdd 0 core
Vlp xcore.pop 0 {pop}
Vln xcore.pon 0 {pon}
Vbal xcore.xlatch_xp xcore.xlatch_xn 0

.control
op
let meta = v(xcore.xlatch_xp)
let clock = v(xcore.clkl)
echo "meta = $&meta"
echo "clock = $&clock"
.endc
.end
"""


def latch_deck(vdd, pop, pon, level, tag):
    # The latch is held in evaluation (conv high) with xp and xn forced to the
    # middle of their rise during integration, so the input pair is saturated
    # as it is while it charges them. The preamp outputs are forced too, so
    # only the latch's own noise reaches the output, the difference of the
    # currents that the two forcing sources absorb.
    return bias(vdd) + f"""
.option sparse
Ven en 0 {vdd}
Vconv conv 0 {vdd}
Vip inp 0 0.4
Vin inn 0 0.4
Xcore inp inn conv en vbp vbn cmp rdy vdd 0 core
Vlp xcore.pop 0 dc {pop} ac 1
Vln xcore.pon 0 dc {pon}
Vxp xcore.xlatch_xp 0 {level}
Vxn xcore.xlatch_xn 0 {level}
Hxp currentp 0 Vxp 1
Hxn currentn 0 Vxn 1

.control
set wr_singlescale
set wr_vecnames
op
let clock = v(xcore.clkl)
echo "clock = $&clock"
noise v(currentp, currentn) vlp {sweep()}
setplot noise1
wrdata {tag}_spectrum.txt onoise_spectrum inoise_spectrum
.endc
.end
"""


def window_deck(common_mode, offset, tag):
    # The offset deck's own circuit, in its own order: a mismatch draw is dealt to the devices in
    # the order a deck lists them, so only there is the offset it measured this core's. The input
    # sits a residue above that offset, and the latch decides from near balance, as it does when
    # noise matters.
    lines = deck_sections("offset.sp", OFFSET_CIRCUIT)
    return "\n".join(lines) + f"""

.control
set wr_singlescale
set wr_vecnames
save v(xcore.clkl) v(xcore.xlatch_xp) v(xcore.xlatch_xn)
alter vcm dc = {common_mode:.9g}
alter vdp dc = {offset / 2 + RESIDUE:.9g}
alter vdn dc = {offset / 2 + RESIDUE:.9g}
tran 5p 20n
let clock = v(xcore.clkl)
let xp = v(xcore.xlatch_xp)
let xn = v(xcore.xlatch_xn)
wrdata {tag}.txt clock xp xn
.endc
.end
"""


def integration_window(time, clock, xp, xn, meta):
    """Integration time of the latch's first decision, from clkl rising.

    Integration ends when the outputs' common mode reaches the metastable level, where the
    cross-coupled pair takes over. It mostly turns back a little short of that level as one side
    regenerates, and reaches it only once the winning side nears vdd, so the first turn ends
    integration as well. Only the first decision, up to clkl's first fall, is searched.
    """
    time, clock, xp, xn = (np.asarray(column, float) for column in (time, clock, xp, xn))
    if time.size < 10 or not time.size == clock.size == xp.size == xn.size:
        raise RecordError("latch waveforms too short or of unequal length")
    if not meta > 0:
        raise RecordError(f"metastable level of {meta:g} V")
    half = (np.max(clock) + np.min(clock)) / 2
    rises = rising_edges(time, clock, half)
    if rises.size == 0:
        raise RecordError("clkl never rises")
    start = rises[0]
    falls = falling_edges(time, clock, half)
    falls = falls[falls > start]
    if falls.size == 0:
        raise RecordError("the first decision does not end within the run")
    inside = (time >= start) & (time <= falls[0])
    when = time[inside]
    common = (xp[inside] + xn[inside]) / 2

    # the kick of clkl's own edge is left behind first
    risen = np.nonzero(common > meta / 2)[0]
    if risen.size == 0:
        raise RecordError("the outputs' common mode never rises in the first decision")
    when, common = when[risen[0]:], common[risen[0]:]
    ends = []
    crossing = rising_edges(when, common, meta)
    if crossing.size:
        ends.append(crossing[0])
    highest = np.maximum.accumulate(common)
    dropped = np.nonzero(common < highest - PEAK_DROP * meta)[0]
    if dropped.size:
        ends.append(when[np.argmax(common[:dropped[0]])])
    if not ends:
        raise RecordError("the outputs' common mode neither reaches the metastable level nor turns back "
                          "in the first decision")
    return min(ends) - start


def cdac_deck(vdd):
    # All controls low put every bottom plate on vref, as in tracking.
    return f"""
Vref vref 0 {{vref}}
Vtop top 0 dc 0.4 ac 1
Xdac top 0 0 0 0 0 0 0 0 0 vref 0 cdac

.control
ac lin 1 1e6 1e6
let capacitance = abs(imag(i(vtop)))/(2*pi*1e6)
echo "capacitance = $&capacitance"
.endc
.end
"""


def boxcar(frequency, window):
    # Power response of an integrator over the window, unity at DC.
    return np.sinc(frequency * window) ** 2


def integrate(frequency, density):
    return float(np.sum(np.diff(frequency) * (density[1:] + density[:-1]) / 2))


def resistor_share(text, deck):
    totals = dict((name, float(number)) for name, number in
                  re.findall(r"^(onoise\S*) = (\S+)\s*$", text, re.M))
    if "onoise_total" not in totals or totals["onoise_total"] <= 0:
        raise RecordError(f"{deck}: no onoise_total")
    resistors = sum(number ** 2 for name, number in totals.items()
                    if name.startswith("onoise_total_r.") and name.endswith("_thermal"))
    return resistors / totals["onoise_total"] ** 2


def comparator_noise(env, common_mode, offset):
    vdd = env["vdd"]
    directory = env["dir"]
    tag = f"cm{int(round(common_mode * 1000)):03d}"

    # preamp at balance
    deck = f"preamp_{tag}"
    text = run_noise_deck(env, deck, preamp_deck(vdd, common_mode, deck))
    pop = value(text, "pop", deck)
    pon = value(text, "pon", deck)
    share = resistor_share(text, deck)
    if share < 0.01:
        raise RecordError(f"{deck}: the load resistors give {share:.2%} of the noise, "
                         "so the poly resistor model looks silent")
    gain_data = read_columns(os.path.join(directory, deck + "_gain.txt"), 2)
    gain = gain_data[0, 1]
    spectrum = read_columns(os.path.join(directory, deck + "_spectrum.txt"), 3)
    frequency = spectrum[:, 0]
    preamp_density = spectrum[:, 1] ** 2 / gain ** 2

    # latch in evaluation at balance
    deck = f"meta_{tag}"
    text = run_noise_deck(env, deck, metastable_deck(vdd, pop, pon))
    meta = value(text, "meta", deck)
    clock = value(text, "clock", deck)
    if clock < 0.9 * vdd:
        raise RecordError(f"{deck}: clkl at {clock:.3f} V, the latch is not evaluating")
    deck = f"latch_{tag}"
    text = run_noise_deck(env, deck, latch_deck(vdd, pop, pon, meta / 2, deck))
    clock = value(text, "clock", deck)
    if clock < 0.9 * vdd:
        raise RecordError(f"{deck}: clkl at {clock:.3f} V, the latch is not evaluating")
    latch_spectrum = read_columns(os.path.join(directory, deck + "_spectrum.txt"), 3)
    if latch_spectrum.shape[0] != frequency.size or not np.allclose(latch_spectrum[:, 0], frequency):
        raise RecordError(f"{deck}: frequency grid differs from the preamp's")
    latch_density = latch_spectrum[:, 2] ** 2 / gain ** 2

    # integration window
    deck = f"window_{tag}"
    run_noise_deck(env, deck, window_deck(common_mode, offset, deck))
    table = read_table(os.path.join(directory, deck + ".txt"))
    missing = [name for name in ("time", "clock", "xp", "xn") if name not in table]
    if missing:
        raise RecordError(f"{deck}: no column {', '.join(missing)}")
    try:
        window = integration_window(table["time"], table["clock"], table["xp"], table["xn"], meta)
    except RecordError as error:
        raise RecordError(f"{deck}: {error}") from None
    if not 10e-12 < window < 5e-9:
        raise RecordError(f"{deck}: integration window of {window * 1e9:.3f} ns is implausible")

    weight = boxcar(frequency, window)
    return {
        "common_mode": common_mode,
        "gain": gain,
        "window": window,
        "resistor_share": share,
        "preamp": integrate(frequency, preamp_density * weight),
        "latch": integrate(frequency, latch_density * weight),
    }


def sampling_capacitance(env):
    netlist = open(env["netlist"]).read().lower()
    if "cap_mim_m3_1" not in netlist:
        raise RecordError("the cdac netlist has no cap_mim_m3_1")
    text = run_noise_deck(env, "cdac", cdac_deck(env["vdd"]))
    capacitance = value(text, "capacitance", "cdac")
    if not 1e-12 < capacitance < 100e-12:
        raise RecordError(f"cdac: {capacitance * 1e12:.3f} pF is implausible")
    return capacitance


def main():
    env = corner_env()
    require_extracted_core(env["netlist"])
    kelvin = env["temp"] + 273.15

    # offset first, for the window's balance
    offset_modes, offsets = comparator_offsets(env)
    order = np.argsort(offset_modes)
    cases = [comparator_noise(env, common_mode, float(np.interp(common_mode, np.array(offset_modes)[order],
                                                                np.array(offsets)[order])))
             for common_mode in COMMON_MODES]
    worst = max(cases, key=lambda case: case["preamp"] + case["latch"])

    capacitance = sampling_capacitance(env)
    ktc = 2 * BOLTZMANN * kelvin / capacitance

    total = worst["preamp"] + worst["latch"] + ktc
    figures = {
        "total_lsb": math.sqrt(total) / LSB,
        "preamp_lsb": math.sqrt(worst["preamp"]) / LSB,
        "latch_lsb": math.sqrt(worst["latch"]) / LSB,
        "ktc_lsb": math.sqrt(ktc) / LSB,
        "cs_pf": capacitance * 1e12,
        "worst_cm_v": worst["common_mode"],
        "preamp_gain": worst["gain"],
        "window_ns": worst["window"] * 1e9,
        "resistor_share": worst["resistor_share"],
    }
    for name, number in figures.items():
        if not math.isfinite(number):
            raise RecordError(f"{name} is not finite")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
