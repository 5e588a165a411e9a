"""Behavioural model of the converter, with the block runs that set its parameters."""

import functools
import importlib.util
from concurrent.futures import ThreadPoolExecutor
import json
import math
import os
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from .measure import RecordError
from .runner import run_deck

ROOT = Path(__file__).resolve().parent.parent
BITS = 10
LSB = 1.6 / 1024
BOLTZMANN = 1.380649e-23
SOURCE_RESISTANCE = 100.0
AC_FREQUENCY = 1e6

# Common modes as the offset deck names its figures, in mV
OFFSET_TAGS = ("400", "200", "100", "050", "000")

# The offset deck, read at the second decision instead of the first. The first decision's latch
# clock comes through conv's delay and every later one through rdy's, and their offsets differ (by
# 0.8 LSB at tt on the core drawn before the matching mends), so the model takes both. Near
# balance at ss_cold each decision can take over 12 ns, so conv stays high and the run lasts 40 ns,
# and no stop cuts the run at the first decision.
LATER_DECISION_EDITS = (
    ("stop when v(rdy) > $&stoplevel\n", ""),
    ("Vconv conv 0 pulse(0 {vdd} 0.2n 0.2n 0.2n 20n 40n)", "Vconv conv 0 pulse(0 {vdd} 0.2n 0.2n 0.2n 45n 90n)"),
    ("    tran 50p 25n\n", "    tran 50p 40n\n"),
    ("    let firstedge = vecmin(rest)\n",
     "    let rest = rest + (rest le vecmin(rest))\n    let firstedge = vecmin(rest)\n"),
    ("    if edges < 0.5\n", "    if edges < 1.5\n"),
)

NOISE_COMMON_MODES = (0.4, 0.0)
RON_LEVELS = (0.0, 0.4, 0.8)

# The sampler deck measures the off leakage with 0.8 V across the switch, and we
# scale it to the voltage across the switch as a conductance.
LEAK_VOLTAGE = 0.8

# Block runs of one draw that go at once, each ngspice on one thread. The fault and the
# sine bench run a draw alone, so this is what keeps a 20-draw model run to minutes. On a
# shared machine DORMSAR_BLOCK_WORKERS lowers it.
BLOCK_WORKERS = 4


def block_workers():
    text = os.environ.get("DORMSAR_BLOCK_WORKERS", "")
    if not text:
        return BLOCK_WORKERS
    if not text.isdigit() or int(text) < 1:
        raise RecordError(f"DORMSAR_BLOCK_WORKERS is {text!r}, not a count of runs")
    return int(text)


# The sampler's amplitude loss is read on a full-scale sine at the sine bench's frequency, with its
# crest at this instant of the sampler deck, just after smp falls.
HELD_SINE_FREQUENCY = 13 / 32 / 200e-9
HELD_SINE_CREST = 200.05e-9

# Gauss-Laguerre nodes for first-order tracking, exact for a source polynomial of degree 15
TRACKING_NODES = 8

# Droop time between decisions, the specification's 140 ns conversion over ten
# decisions. The bit loop is faster at every corner, so this bounds the droop.
DECISION_PERIOD = 14e-9


@dataclass
class Parameters:
    """Converter parameters in SI units. Bit lists run from bit 0 of the array up."""

    vref: float
    temperature: float
    weights_p: list
    weights_n: list
    dummy_p: float
    dummy_n: float
    total_p: float
    total_n: float
    offset_common_modes: list
    offsets: list
    later_offsets: list
    noise_common_modes: list
    noise_sigmas: list
    settle_fraction: float
    ron_levels: list
    ron: list
    leak: float
    aperture: float
    held_gain: float

    @property
    def alpha_p(self):
        return (sum(self.weights_p) + self.dummy_p) / self.total_p

    @property
    def alpha_n(self):
        return (sum(self.weights_n) + self.dummy_n) / self.total_n

    @property
    def alpha(self):
        return min(self.alpha_p, self.alpha_n)

    def offset_at(self, common_mode):
        """Offset of the first decision, whose latch clock follows conv."""
        return float(np.interp(common_mode, *_ascending(self.offset_common_modes, self.offsets)))

    def later_offset_at(self, common_mode):
        """Offset of the second and later decisions, whose latch clock follows rdy."""
        return float(np.interp(common_mode, *_ascending(self.offset_common_modes, self.later_offsets)))

    def noise_at(self, common_mode):
        return float(np.interp(common_mode, *_ascending(self.noise_common_modes, self.noise_sigmas)))

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise RecordError("parameters are not a table of names")
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in data]
        unknown = [name for name in data if name not in names]
        if missing or unknown:
            raise RecordError(f"parameters: missing {missing}, unknown {unknown}")
        lengths = {"weights_p": BITS - 1, "weights_n": BITS - 1, "ron": len(RON_LEVELS),
                   "ron_levels": len(RON_LEVELS)}
        values = {}
        for name in names:
            entry = data[name]
            if isinstance(entry, list):
                if not entry or not all(_is_number(item) for item in entry):
                    raise RecordError(f"parameters: {name} is not a list of numbers")
                entry = [float(item) for item in entry]
                if name in lengths and len(entry) != lengths[name]:
                    raise RecordError(f"parameters: {name} has {len(entry)} entries, "
                                      f"{lengths[name]} expected")
            elif not _is_number(entry):
                raise RecordError(f"parameters: {name} is not a number")
            values[name] = entry
        parameters = cls(**values)
        parameters.check()
        return parameters

    def check(self):
        if not len(self.offsets) == len(self.later_offsets) == len(self.offset_common_modes):
            raise RecordError("parameters: offsets and their common modes differ in length")
        if len(self.noise_sigmas) != len(self.noise_common_modes):
            raise RecordError("parameters: noise sigmas and their common modes differ in length")
        for side, weights, dummy, total in (("p", self.weights_p, self.dummy_p, self.total_p),
                                            ("n", self.weights_n, self.dummy_n, self.total_n)):
            if min(weights) <= 0 or dummy <= 0:
                raise RecordError(f"parameters: a capacitor of side {side} is not positive")
            if total < (sum(weights) + dummy) * (1 - 1e-9):
                raise RecordError(f"parameters: the top plate of side {side} is smaller than its array")
        if self.vref <= 0 or self.temperature <= 0 or min(self.ron) < 0 or min(self.noise_sigmas) < 0:
            raise RecordError("parameters: vref, temperature, on resistance or noise out of range")
        if abs(self.aperture) > 5e-9:
            raise RecordError(f"parameters: aperture of {self.aperture * 1e9:.3f} ns is implausible")
        if abs(self.held_gain) > 0.01:
            raise RecordError(f"parameters: held gain of {self.held_gain:.3%} is implausible")


def _is_number(entry):
    return isinstance(entry, (int, float)) and not isinstance(entry, bool) and math.isfinite(entry)


def _ascending(levels, values):
    order = np.argsort(levels)
    return np.asarray(levels, float)[order], np.asarray(values, float)[order]


def write_parameters(parameters, path):
    Path(path).write_text(json.dumps(asdict(parameters), indent=1) + "\n")


def read_parameters(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise RecordError(f"no parameters file: {error}") from None
    except ValueError as error:
        raise RecordError(f"{path}: not JSON: {error}") from None
    return Parameters.from_dict(data)


class Converter:
    """Sampler, two top-plate arrays with monotonic switching, and the comparator.

    noise=False leaves out kT/C and the comparator's noise; seed fixes both.
    """

    def __init__(self, parameters, noise=True, seed=0):
        self.parameters = parameters
        self.noise = noise
        self.random = np.random.default_rng(seed)
        self.offset_curve = _ascending(parameters.offset_common_modes, parameters.offsets)
        self.later_offset_curve = _ascending(parameters.offset_common_modes, parameters.later_offsets)
        self.noise_curve = _ascending(parameters.noise_common_modes, parameters.noise_sigmas)
        self.ron_curve = _ascending(parameters.ron_levels, parameters.ron)

    def tau(self, level, total):
        return (SOURCE_RESISTANCE + np.interp(level, *self.ron_curve)) * total

    def track(self, source, times, total):
        """First-order tracking up to the instant the switch opens, an aperture after times.

        The top plate is the source weighted by exp(-u/tau) over the time u before that instant,
        which a ramp sees as a delay of tau and a sine also as a small loss of amplitude. The
        time constant follows the switch's on resistance at the input's level.
        """
        opens = times + self.parameters.aperture
        tau = self.tau(source(opens), total)
        nodes, weights = np.polynomial.laguerre.laggauss(TRACKING_NODES)
        return sum(weight * source(opens - tau * node) for node, weight in zip(nodes, weights))

    def sample(self, source_p, source_n, times):
        """Top plates at the sampling instants (smp falling), from each side's source as a function of time."""
        parameters = self.parameters
        times = np.asarray(times, float)
        top_p = self.track(source_p, times, parameters.total_p)
        top_n = self.track(source_n, times, parameters.total_n)
        middle = (top_p + top_n) / 2
        top_p = middle + (top_p - middle) * (1 + parameters.held_gain)
        top_n = middle + (top_n - middle) * (1 + parameters.held_gain)
        if self.noise:
            kelvin = parameters.temperature
            top_p = top_p + self.random.normal(0, math.sqrt(BOLTZMANN * kelvin / parameters.total_p),
                                               times.size)
            top_n = top_n + self.random.normal(0, math.sqrt(BOLTZMANN * kelvin / parameters.total_n),
                                               times.size)
        return top_p, top_n

    def convert(self, top_p, top_n):
        """Codes, offset-binary, from the held top-plate voltages."""
        parameters = self.parameters
        top_p = np.array(top_p, float)
        top_n = np.array(top_n, float)
        held_p, held_n = top_p.copy(), top_n.copy()
        lag_p = np.zeros_like(top_p)
        lag_n = np.zeros_like(top_n)
        conductance = parameters.leak / LEAK_VOLTAGE
        codes = np.zeros(top_p.shape, dtype=int)

        for bit in range(BITS - 1, -1, -1):
            # droop through the off switches, with the source still at its held level
            top_p += conductance * (held_p - top_p) * DECISION_PERIOD / parameters.total_p
            top_n += conductance * (held_n - top_n) * DECISION_PERIOD / parameters.total_n

            # decision against the offset at its own common mode, the first decision's own or the later one
            seen_p = top_p + lag_p
            seen_n = top_n + lag_n
            common = (seen_p + seen_n) / 2
            curve = self.offset_curve if bit == BITS - 1 else self.later_offset_curve
            threshold = np.interp(common, *curve)
            if self.noise:
                threshold = threshold + self.random.standard_normal(common.shape) * np.interp(
                    common, *self.noise_curve)
            decision = seen_p - seen_n > threshold
            codes |= decision.astype(int) << bit
            if bit == 0:
                break

            # the higher side's next bottom plate falls from vref to ground
            step_p = parameters.vref * parameters.weights_p[bit - 1] / parameters.total_p * decision
            step_n = parameters.vref * parameters.weights_n[bit - 1] / parameters.total_n * ~decision
            top_p -= step_p
            top_n -= step_n
            lag_p = parameters.settle_fraction * step_p
            lag_n = parameters.settle_fraction * step_n
        return codes


# Block runs

@functools.cache
def noise_bench():
    path = ROOT / "bench/noise.py"
    spec = importlib.util.spec_from_file_location("noise_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def reference_voltage():
    text = os.environ.get("SIGNOFF_VREF", "")
    try:
        return float(text)
    except ValueError:
        raise RecordError(f"SIGNOFF_VREF is {text!r}, not a voltage") from None


def draw_seed():
    """Seed of the model's own noise: the mismatch draw's number, 0 for the nominal run."""
    text = os.environ.get("SIGNOFF_SEED", "")
    if not text:
        return 0
    if not text.isdigit():
        raise RecordError(f"SIGNOFF_SEED is {text!r}, not a draw number")
    return int(text)


def deck_body(name):
    """A bench deck's text without its title line."""
    return (ROOT / "bench" / name).read_text().split("\n", 1)[1]


def deck_sections(name, titles):
    """Lines of a bench deck under each comment header that starts with a title, to a blank line."""
    blocks = []
    current = None
    for line in (ROOT / "bench" / name).read_text().splitlines():
        if not line.strip():
            current = None
        elif line.startswith("* ") and current is None:
            current = []
            blocks.append((line[2:], current))
        if current is not None:
            current.append(line)
    lines = []
    for title in titles:
        found = [block for heading, block in blocks if heading.startswith(title)]
        if len(found) != 1:
            raise RecordError(f"bench/{name}: {len(found)} sections titled '{title}', one expected")
        lines += found[0]
    return lines


def write_block_deck(env, name, lines):
    deck = env["dir"] / f"{name}.sp"
    deck.write_text("\n".join([f"* dormsar model, {name} at {env['corner']}",
                               f".include {env['header']}", f".include {env['netlist']}",
                               *lines, ""]))
    return deck


def figure(text, name, deck):
    return noise_bench().value(text, name, deck)


def top_plate_capacitances(env):
    """Bit, dummy and whole top-plate capacitance of each side from AC runs at 0.4 V.

    The arrays hang on the top plates with the sampler off and the core biased, as in the
    alpha bench, and each bottom plate is driven in turn while the top plates are held.
    """
    wires = [line.split() for line in (ROOT / "circuit/dormsar.sp").read_text().splitlines()
             if line.split()[:1] in (["Cw_topp"], ["Cw_topn"])]
    if len(wires) != 2:
        raise RecordError("circuit/dormsar.sp: no Cw_topp and Cw_topn wire estimates")
    lines = deck_sections("offset.sp", ["supplies", "enable held high", "bias lines"])
    lines += [
        "* arrays, samplers off and core on the top plates",
        "Vconv conv 0 0",
        "Vsmp smp 0 0",
        "Vin in_source 0 0.4",
        "Rinp in_source vinp 100",
        "Rinn in_source vinn 100",
        "Xsamplep vinp topp smp vdd 0 sampler",
        "Xsamplen vinn topn smp vdd 0 sampler",
        "Xcdacp topp 0 0 0 0 0 0 0 0 0 vref 0 cdac",
        "Xcdacn topn 0 0 0 0 0 0 0 0 0 vref 0 cdac",
        "Xcore topp topn conv en vbp vbn cmp rdy vddc 0 core",
        *[f"{words[0]} {words[1]} 0 {words[3]}" for words in wires],
        "",
        "* held top plates, reference and bottom plates",
        "Vtopp topp 0 dc 0.4 ac 0",
        "Vtopn topn 0 dc 0.4 ac 0",
        "Vref vref 0 dc {vref} ac 0",
    ]
    for bit in range(BITS - 1):
        lines += [f"Vbp{bit} xcdacp.b{bit} 0 dc {{vref}} ac 0",
                  f"Vbn{bit} xcdacn.b{bit} 0 dc {{vref}} ac 0"]

    def excite(sources, readings):
        block = [f"alter @{source}[acmag] = 1" for source in sources]
        block.append(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
        for name, held in readings:
            block += [f"let c = abs(imag(i({held})))/(2*pi*{AC_FREQUENCY:g})", f'echo "{name} = $&c"']
        return block + [f"alter @{source}[acmag] = 0" for source in sources]

    control = [".control"]
    control += excite(["vtopp"], [("total_p", "vtopp")])
    control += excite(["vtopn"], [("total_n", "vtopn")])
    control += excite(["vref"], [("dummy_p", "vtopp"), ("dummy_n", "vtopn")])
    for bit in range(BITS - 1):
        control += excite([f"vbp{bit}", f"vbn{bit}"],
                          [(f"weight_p{bit}", "vtopp"), (f"weight_n{bit}", "vtopn")])
    deck = write_block_deck(env, "model_capacitance", lines + control + [".endc", ".end"])
    text = run_deck(deck).read_text(errors="replace")
    found = {name: figure(text, name, deck.name)
             for name in ("total_p", "total_n", "dummy_p", "dummy_n")}
    for side in "pn":
        found[f"weights_{side}"] = [figure(text, f"weight_{side}{bit}", deck.name)
                                    for bit in range(BITS - 1)]
    return found


def comparator_offsets(env, later=False):
    """Input-referred offset at each decision's common mode, by the offset bench's bisection.

    later=True reads the second decision of each run, which stands for every decision after the first.
    """
    body = deck_body("offset.sp")
    name = "model_offset"
    if later:
        name = "model_offset_later"
        for old, new in LATER_DECISION_EDITS:
            if body.count(old) != 1:
                raise RecordError(f"bench/offset.sp: {old.strip()!r} is not there once, so the "
                                  "later decisions' offset can't be read")
            body = body.replace(old, new)
    deck = write_block_deck(env, name, [body])
    return read_offsets(run_deck(deck).read_text(errors="replace"), deck.name)


def read_offsets(text, deck):
    """Common modes and offsets in volts from the offset deck's log."""
    stops = [line for line in text.splitlines() if line.startswith("offset: ")]
    if stops:
        raise RecordError(f"{deck}: {stops[0]}")
    offsets = [figure(text, f"offset_cm{tag}_mv", deck) * 1e-3 for tag in OFFSET_TAGS]
    return [int(tag) / 1000 for tag in OFFSET_TAGS], offsets


def settle_fraction(env):
    """Share of the MSB step still left on the top plate at the dacstep deck's decision instant.

    That instant is 4.6 ns after the bit line's edge, the bit loop's budget for the step. The
    bit-loop deck measures 7.6 ns (tt) to 9.1 ns (ss_cold) from rdy to the next clkl, which less
    about 1 ns of logic still leaves more time than that, so we get an upper bound. Running the
    bit-loop deck for every draw would cost more than the rest of the model.
    """
    body = deck_body("dacstep.sp")
    if body.count("\n.endc\n") != 1:
        raise RecordError("bench/dacstep.sp: no single .endc line")
    extra = 'let fraction = (vdec - vfinal)/(vtop0 - vfinal)\necho "settle_fraction = $&fraction"\n'
    deck = write_block_deck(env, "model_dacstep", [body.replace("\n.endc\n", "\n" + extra + ".endc\n")])
    return figure(run_deck(deck).read_text(errors="replace"), "settle_fraction", deck.name)


def sampler_switch(env):
    """On resistance at 0, 0.4 and 0.8 V, the larger off leakage and the held delay.

    The first two follow the sampler deck's method over its first tracking phase only, so the
    leakage is read there rather than at the end of the deck's long run. The switches it is read on
    are held off from the start.

    The held delay is the time from smp's fall to the instant of the source that the top plates
    hold, taken from two arrays whose inputs ramp through 0.4 V in opposite directions as smp
    falls. A common pedestal cancels in their difference, and so does any part of the switch's
    delay that follows the input's level. Their smp falls as the logic drives it in the top-level
    benches, over the bridges' ramp at this corner, because the deck's slower edge moves the
    held instant by about 0.1 ns.

    A third pair samples a full-scale sine at its crest. What it holds, against first-order
    tracking, is the sampler's amplitude loss (about 0.05% at ss_cold, a quarter LSB at the crests).
    """
    timing = ROOT / "build/logic/timing" / f"{env['corner']}.spice"
    if not timing.is_file():
        raise RecordError(f"{timing.relative_to(ROOT)} is missing: run make first")
    lines = [f".include {timing}"]
    lines += deck_sections("sampler.sp", ["supplies and reference", "sampling clock",
                                          "on resistance at 0", "off leakage, both"])
    lines += [
        "* opposite ramps through 0.4 V, 6 mV/ns, onto the arrays",
        "Vsmpramp smpramp 0 pulse(0 {vdd} 100n {ramp_logic} {ramp_logic} 99.9n 200n)",
        "Vrampp rampp 0 pwl(0 0.1 150n 0.1 250n 0.7)",
        "Vrampn rampn 0 pwl(0 0.7 150n 0.7 250n 0.1)",
        f"Rrampp rampp rampinp {SOURCE_RESISTANCE:g}",
        f"Rrampn rampn rampinn {SOURCE_RESISTANCE:g}",
        "Xrampp rampinp ramptopp smpramp vdd 0 sampler",
        "Xrampn rampinn ramptopn smpramp vdd 0 sampler",
        "Xrampdp ramptopp 0 0 0 0 0 0 0 0 0 vref 0 cdac",
        "Xrampdn ramptopn 0 0 0 0 0 0 0 0 0 vref 0 cdac",
        "",
        "* full-scale sine with its crest as smp falls, onto the arrays",
        f"Vcrestp crestp 0 sin(0.4 0.4 {HELD_SINE_FREQUENCY:.9g} 0 0 {crest_phase_deg():.6f})",
        f"Vcrestn crestn 0 sin(0.4 -0.4 {HELD_SINE_FREQUENCY:.9g} 0 0 {crest_phase_deg():.6f})",
        f"Rcrestp crestp crestinp {SOURCE_RESISTANCE:g}",
        f"Rcrestn crestn crestinn {SOURCE_RESISTANCE:g}",
        "Xcrestp crestinp cresttopp smpramp vdd 0 sampler",
        "Xcrestn crestinn cresttopn smpramp vdd 0 sampler",
        "Xcrestdp cresttopp 0 0 0 0 0 0 0 0 0 vref 0 cdac",
        "Xcrestdn cresttopn 0 0 0 0 0 0 0 0 0 vref 0 cdac",
        "",
    ]
    lines += [".options method=gear", ".control", "tran 0.2n 215n"]
    lines += deck_sections("sampler.sp", ["on resistance at the end"])
    lines += [
        "meas tran leak_high find i(vl8out) at=195n > /dev/null",
        "meas tran leak_low find i(vl0out) at=195n > /dev/null",
        "let half = v(vdd)[0]/2",
        "meas tran opens when v(smpramp)=$&half fall=1 > /dev/null",
        "let before = opens - 1n",
        "let after = opens + 1n",
        "let held = opens + 10n",
        "let source = v(rampp) - v(rampn)",
        "let top = v(ramptopp) - v(ramptopn)",
        "meas tran source_before find source at=$&before > /dev/null",
        "meas tran source_after find source at=$&after > /dev/null",
        "meas tran source_now find source at=$&opens > /dev/null",
        "meas tran top_held find top at=$&held > /dev/null",
        "let slope = (source_after - source_before)/2n",
        "let delay = (top_held - source_now)/slope",
        "let crest = v(cresttopp) - v(cresttopn)",
        "meas tran crest_held find crest at=$&held > /dev/null",
        'echo "ron_lo_ohm = $&ron0"',
        'echo "ron_ohm = $&ron4"',
        'echo "ron_hi_ohm = $&ron8"',
        'echo "leak_high_a = $&leak_high"',
        'echo "leak_low_a = $&leak_low"',
        'echo "held_delay_s = $&delay"',
        'echo "opens_s = $&opens"',
        'echo "crest_held_v = $&crest_held"',
        ".endc",
        ".end",
    ]
    deck = write_block_deck(env, "model_sampler", lines)
    text = run_deck(deck).read_text(errors="replace")
    ron = [figure(text, name, deck.name) for name in ("ron_lo_ohm", "ron_ohm", "ron_hi_ohm")]
    leak = max(abs(figure(text, name, deck.name)) for name in ("leak_high_a", "leak_low_a"))
    crest = {name: figure(text, name, deck.name) for name in ("opens_s", "crest_held_v")}
    return ron, leak, figure(text, "held_delay_s", deck.name), crest


def crest_phase_deg():
    return (90 - 360 * HELD_SINE_FREQUENCY * HELD_SINE_CREST) % 360


def held_gain(parameters, opens, held):
    """Amplitude loss of the sampler: what the crest pair held against the model's own tracking."""
    phase = math.radians(crest_phase_deg())

    def source(sign):
        return lambda time: 0.4 + sign * 0.4 * np.sin(2 * math.pi * HELD_SINE_FREQUENCY * time + phase)

    top_p, top_n = Converter(parameters, noise=False).sample(source(1), source(-1), np.array([opens]))
    return held / float(top_p[0] - top_n[0]) - 1


def measure_parameters(env):
    """All block runs at the corner and draw of env; the result is also written to parameters.json."""
    noise = noise_bench()
    noise.require_extracted_core(env["netlist"])
    # The runs are independent and each writes its own files, so they go side by side; the
    # slowest ones start first, and an error in any of them stops the bench.
    with ThreadPoolExecutor(max_workers=block_workers()) as pool:
        offset_run = pool.submit(comparator_offsets, env)
        later_run = pool.submit(comparator_offsets, env, later=True)

        # The noise runs wait for the first decision's offset, which their window deck takes
        # as its balance. It is queued first, so even one worker can't deadlock on it.
        def comparator_noise(level):
            modes, values = offset_run.result()
            return noise.comparator_noise(env, level, float(np.interp(level, *_ascending(modes, values))))

        noise_runs = [pool.submit(comparator_noise, level) for level in NOISE_COMMON_MODES]
        capacitance_run = pool.submit(top_plate_capacitances, env)
        switch_run = pool.submit(sampler_switch, env)
        settle_run = pool.submit(settle_fraction, env)
        later_common_modes, later_offsets = later_run.result()
        common_modes, offsets = offset_run.result()
        comparator = [run.result() for run in noise_runs]
        capacitances = capacitance_run.result()
        ron, leak, held_delay, crest = switch_run.result()
        settled = settle_run.result()
    if later_common_modes != common_modes:
        raise RecordError("the two offset runs have different common modes")

    # The held delay less the tracking lag at 0.4 V is the aperture. The ramp deck's top plates lack
    # the core and the wiring, about 0.1% of the array, which is a few ps of lag.
    lag = (SOURCE_RESISTANCE + float(np.interp(0.4, RON_LEVELS, ron))) * (
        capacitances["total_p"] + capacitances["total_n"]) / 2
    parameters = Parameters(
        vref=reference_voltage(),
        temperature=env["temp"] + 273.15,
        offset_common_modes=common_modes,
        offsets=offsets,
        later_offsets=later_offsets,
        noise_common_modes=list(NOISE_COMMON_MODES),
        noise_sigmas=[math.sqrt(case["preamp"] + case["latch"]) for case in comparator],
        settle_fraction=settled,
        ron_levels=list(RON_LEVELS),
        ron=ron,
        leak=leak,
        aperture=held_delay + lag,
        held_gain=0.0,
        **capacitances,
    )
    parameters.held_gain = held_gain(parameters, crest["opens_s"], crest["crest_held_v"])
    parameters.check()
    write_parameters(parameters, env["dir"] / "parameters.json")
    return parameters
