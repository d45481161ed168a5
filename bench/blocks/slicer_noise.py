# Slicer decision noise
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, special

from bench import spice
from bench.blocks.slice import run_file
from model import measure as traces

ROOT = Path(__file__).resolve().parents[2]
SUMMER_DECK = "bench/slicer_summer.sp"
INTEGRATION_DECK = "bench/slicer_integration.sp"
FROZEN_DECK = "bench/slicer_frozen.sp"
STAIRCASE_DECK = "bench/slicer_staircase.sp"
EXAMPLE_CORNER = "bench/corners/typical.inc"

CLOCK_PERIOD = 1.25e-9
CLOCK_EDGE = 50e-12
CLOCK_START = 100e-12
SOURCE_C = "10f"
NOISE_SEED = 11
SETTLE_CYCLES = 3
COARSE_STEP_MV = 1.0
COARSE_SPAN_MV = 20.0
FINE_LEVELS = 8
FINE_DECISIONS = 32
SPAN_SIGMAS = 2.5
SLICER_PORTS = ["inp", "inn"] + [f"thr{bit}" for bit in range(8)] + ["ck", "q", "qb", "vdd", "vss"]

# Figures of the typical corner behind the example run files
EXAMPLE_SOURCE = (0.8897536, 1180.539)
EXAMPLE_PRECHARGE = 0.7711957294581872
EXAMPLE_SIGMA = 1.0816648011483994e-3
EXAMPLE_ZONE_MV = (-1.0, 0.0)


class NoiseError(RuntimeError):
    pass


@dataclass
class Evaluation:
    sense_positive: str
    sense_negative: str
    tail: str
    input_device: str
    subckt: str


# Netlist reading

def subckt_lines(netlist_text, name):
    """Lines of one subcircuit, continuations joined and comments dropped."""
    joined = []
    for raw in netlist_text.splitlines():
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    start = None
    for index, line in enumerate(joined):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            start = index
        elif start is not None and words[0].lower() == ".ends":
            return joined[start:index + 1]
    raise NoiseError(f"no complete subcircuit {name} in the netlist")


def instance_nodes(line):
    """Split an X line into name, nodes, model and parameters."""
    words = line.split()
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3:
        raise NoiseError(f"unreadable instance line: {line}")
    return words[0], plain[1:-1], plain[-1], words[len(plain):]


def evaluation_copy(netlist_text):
    """The slicer with its two integrating nodes brought out as ports.

    The input pair is found by its gates on inp and inn, so the copy follows
    the slicer whatever its inner nets are called.
    """
    lines = subckt_lines(netlist_text, "slicer")
    header = lines[0].split()
    if [word.lower() for word in header[2:]] != SLICER_PORTS:
        raise NoiseError(f"slicer ports are {' '.join(header[2:])}, not {' '.join(SLICER_PORTS)}")

    # find the input pair by its gates
    pairs = {}
    for line in lines[1:-1]:
        if not line.lower().startswith("x"):
            continue
        name, nodes, model, _ = instance_nodes(line)
        if "mos" in model.lower() and len(nodes) == 4 and nodes[1].lower() in ("inp", "inn"):
            pairs.setdefault(nodes[1].lower(), []).append((nodes[0], nodes[2], name))
    if set(pairs) != {"inp", "inn"}:
        raise NoiseError("no MOS device has its gate on inp and another on inn")
    drains_p = {drain for drain, _, _ in pairs["inp"]}
    drains_n = {drain for drain, _, _ in pairs["inn"]}
    sources = {source for _, source, _ in pairs["inp"] + pairs["inn"]}
    if len(drains_p) != 1 or len(drains_n) != 1 or len(sources) != 1 or drains_p == drains_n:
        raise NoiseError("the input pair does not share one tail and two drains")
    positive, negative, tail = drains_p.pop(), drains_n.pop(), sources.pop()

    # rename the drains to new ports
    renames = {positive.lower(): "sense_p", negative.lower(): "sense_n"}
    body = []
    for line in lines[1:-1]:
        words = line.split()
        if words[0].lower().startswith("x"):
            name, nodes, model, parameters = instance_nodes(line)
            nodes = [renames.get(node.lower(), node) for node in nodes]
            body.append(" ".join([name] + nodes + [model] + parameters))
        else:
            body.append(line)
    text = "\n".join([".subckt slicer_eval " + " ".join(SLICER_PORTS + ["sense_p", "sense_n"])]
                     + body + [".ends slicer_eval"])
    return Evaluation(sense_positive=positive, sense_negative=negative, tail=tail,
                      input_device=pairs["inp"][0][2].lower(), subckt=text)


def check_probes(deck, names):
    """Fail when a deck does not name every inner net or device of the slicer that it needs."""
    text = (ROOT / deck).read_text().lower()
    missing = [name for name in names if not re.search(re.escape(name.lower()) + r"\b", text)]
    if missing:
        raise NoiseError(f"{deck} does not name {', '.join(missing)}, which the netlist's slicer holds")


# Shared deck parts

def seed_line(header):
    """A fixed noise seed, unless the header already fixes one for its mismatch."""
    text = Path(header).read_text().lower()
    return "" if re.search(r"\bseed\s*=", text) else f".option seed={NOISE_SEED}"


def summer_output(setting, folder):
    """Summer output common mode and resistance with zero asserted and the tap off, as during a trim."""
    result = spice.run_deck(SUMMER_DECK, setting, Path(folder) / "summer")
    common_mode = result.measure("summer_cm")
    resistance = result.measure("summer_r")
    if not 0.2 * setting.vdd < common_mode < setting.vdd:
        raise NoiseError(f"summer common mode {common_mode:.3f} V lies outside the slicer's input range")
    if not 100 < resistance < 100e3:
        raise NoiseError(f"summer output resistance {resistance:.0f} ohm is not a loaded summer")
    return common_mode, resistance


def clock_lines(vdd, loads=True):
    """Complementary 800 MHz bench clocks through 50 ohm into clkbuf."""
    rise = CLOCK_EDGE
    width = CLOCK_PERIOD / 2 - rise
    text = f"""Vck0 c0 0 pulse(0 {vdd} {CLOCK_START} {rise} {rise} {width} {CLOCK_PERIOD})
Vck180 c180 0 pulse({vdd} 0 {CLOCK_START} {rise} {rise} {width} {CLOCK_PERIOD})
Rck0 c0 ck0 50
Rck180 c180 ck180 50
Xclock ck0 ck180 cke cko ckd vdd 0 clkbuf
"""
    if loads:
        text += """* second slicer clock, two deserialiser clock inputs and wire
XLe cke 0 cparasitic c=39f
XLo cko 0 cparasitic c=56f
XLd ckd 0 cparasitic c=10f
"""
    return text


# Noise size from the slicer in evaluation

def integration_text(vcm, title="Slicer integration run"):
    return run_file(title, [("vcm", vcm)], control=False)


def integration_run(setting, vcm, folder, evaluation):
    """Slicer clock and the common mode of the integrating drains over three decisions."""
    check_probes(INTEGRATION_DECK, [f"xslicer.{evaluation.sense_positive}", f"xslicer.{evaluation.sense_negative}"])
    result = spice.run_deck(INTEGRATION_DECK, setting, Path(folder) / "integration", integration_text(vcm),
                            outputs=("integration.dat",))
    data = spice.distinct_times(result.data["integration.dat"], ("clock", "drains"))
    t, clock, drains = data["time"], data["clock"], data["drains"]
    edges = traces.crossings(t, clock, setting.vdd / 2, "rise")
    if edges.size < 2:
        raise NoiseError("the slicer clock rose fewer than two times")
    return t, drains, float(edges[1])


def integration_time(t, drains, edge, threshold):
    """Time from the slicer clock edge until the latch pair starts to conduct.

    The drains of the input pair fall from their precharge level as they
    integrate, and the cross-coupled NMOS conduct fully about one threshold
    lower. The input pair's threshold in evaluation stands in for theirs.
    """
    start = float(np.interp(edge, t, drains))
    falls = traces.crossings(t, drains, start - threshold, "fall")
    falls = falls[falls > edge]
    if falls.size == 0 or not 0 < falls[0] - edge < CLOCK_PERIOD / 2:
        raise NoiseError("the integrating drains did not fall by one threshold within the half period")
    return float(falls[0] - edge)


def frozen_text(vcm, precharge, title="Slicer frozen run"):
    return run_file(title, [("vcm", vcm), ("precharge", f"{precharge:.6f}")], control=False)


def frozen_run(setting, vcm, folder, evaluation, precharge):
    """Threshold, pair current and input-referred density of the slicer frozen at the start of evaluation.

    The current into each held drain is read by a zero-volt source, and their
    difference is the output of the noise run.
    """
    check_probes(FROZEN_DECK, [f"xslicer.{evaluation.sense_positive}", f"xslicer.{evaluation.sense_negative}",
                               f"xslicer.{evaluation.input_device}"])
    result = spice.run_deck(FROZEN_DECK, setting, Path(folder) / "frozen", frozen_text(vcm, precharge),
                            outputs=("density.dat",))
    threshold = result.measure("threshold")
    current = result.measure("pair_current")
    if not 0.1 < threshold < setting.vdd / 2 or not current > 0:
        raise NoiseError(f"the frozen slicer has a threshold of {threshold:.3f} V and "
                         f"{current * 1e6:.1f} uA in its pair, not a bias in evaluation")
    data = result.data["density.dat"]
    return threshold, current, np.real(data["frequency"]), np.abs(data["density"])


def input_noise_sigma(setting, vcm, folder, evaluation=None):
    """Input-referred rms decision noise of the slicer, in volts.

    The .noise run gives the input-referred density of every slicer device
    with the clock high and both integrating drains held at the level they
    have at the clock edge, which is the bias at the start of evaluation. The slicer integrates for a time T before
    the latch pair conducts, and integrating over T weights the density by
    sinc^2(pi f T), a noise bandwidth of 1/(2T) for white noise. Noise after
    the latch pair conducts is divided by the regeneration gain and left out.
    """
    if evaluation is None:
        evaluation = evaluation_copy(Path(setting.netlist).read_text())
    t, drains, edge = integration_run(setting, vcm, folder, evaluation)
    precharge = float(np.interp(edge, t, drains))
    threshold, current, frequency, density = frozen_run(setting, vcm, folder, evaluation, precharge)
    window = integration_time(t, drains, edge, threshold)
    sigma = weighted_rms(frequency, density, window)
    return sigma, {"integration_ps": window * 1e12, "threshold_v": threshold, "precharge_v": precharge,
                   "pair_current_ua": current * 1e6,
                   "density_nv": float(np.interp(1e9, frequency, density)) * 1e9}


def weighted_rms(frequency, density, window):
    """rms of a density in V/sqrt(Hz) seen by an integration over window seconds."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("a noise spectrum needs matching frequency and density arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("the noise spectrum holds a value that is not a finite number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(density < 0):
        raise NoiseError("the noise spectrum is not a density on rising frequencies")
    if not window > 0:
        raise NoiseError("the integration window must be positive")
    weight = np.sinc(frequency * window) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, frequency)))


# Decision transient

def staircase_text(header, source, levels, sigma, per_level, title="Slicer staircase run"):
    """Run file of the slicer on a staircase of differential input, one level every per_level decisions.

    The noise source and the staircase change at mid-precharge, so each
    decision sees one noise draw and one level through its whole evaluation.
    """
    vcm, resistance = source
    cycles = SETTLE_CYCLES + len(levels) * per_level
    change = CLOCK_START + 0.75 * CLOCK_PERIOD
    points = ["0 0"]
    for index, level in enumerate(levels):
        at = change + (SETTLE_CYCLES - 1 + index * per_level) * CLOCK_PERIOD
        points.append(f"{at:.6e} {points[-1].split()[1]}")
        points.append(f"{at + 10e-12:.6e} {level:.6e}")
    rows = [" ".join(points[start:start + 6]) for start in range(0, len(points), 6)]
    staircase = "Vstep step cm pwl(\n+ " + "\n+ ".join(rows) + " )"
    noise = (f"Vnoise noisy step dc 0 trrandom(2 {CLOCK_PERIOD} {change} {sigma:.6e} 0)"
             if sigma > 0 else "Vnoise noisy step 0")
    stop = CLOCK_START + cycles * CLOCK_PERIOD
    seed = seed_line(header)
    params = [("vcm", vcm), ("source_ohm", f"{resistance:.1f}"), ("stop", f"{stop:.6e}")]
    return run_file(title, params, ([seed] if seed else []) + [staircase, noise], control=False)


def read_decisions(t, clock, q, vdd, count, skip, after=0.8):
    """Decisions on q, each read after periods past its slicer clock edge, after skip edges.

    The default reads q shortly before the next edge.
    """
    t = np.asarray(t, dtype=float)
    keep = np.concatenate((np.diff(t) > 0, [True]))
    t, clock, q = t[keep], np.asarray(clock, dtype=float)[keep], np.asarray(q, dtype=float)[keep]
    above = clock >= vdd / 2
    edges = t[1:][~above[:-1] & above[1:]]
    if not 0 < after < 1:
        raise NoiseError(f"a decision read {after} periods after its edge is not inside its own period")
    times = edges[skip:skip + count] + after * CLOCK_PERIOD
    if times.size < count or times[-1] > t[-1]:
        raise NoiseError(f"the run holds {times.size} of {count} decisions")
    values = np.interp(times, t, q)
    if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
        raise NoiseError("q sits between the rails when a decision is read")
    return (values > vdd / 2).astype(int)


def run_staircase(setting, source, levels, sigma, per_level, folder, name):
    """Decisions on the staircase, each with the decision before it."""
    text = staircase_text(setting.header, source, levels, sigma, per_level)
    result = spice.run_deck(STAIRCASE_DECK, setting, Path(folder) / name, text, outputs=("decisions.dat",))
    data = result.data["decisions.dat"]

    # read one decision more, the one before the first level
    decisions = read_decisions(np.real(data["time"]), np.real(data["clock"]),
                               np.real(data["decision"]), setting.vdd, len(levels) * per_level + 1,
                               SETTLE_CYCLES - 1)
    return decisions[1:], decisions[:-1]


# Fit of decision probability

def fit_decisions(levels_mv, decisions, previous):
    """Gaussian CDF of decision probability, fitted by maximum likelihood.

    Each decision is one at level x with probability
    Phi((x - offset - memory * (2 * previous - 1)) / sigma), so a slicer that
    remembers its last decision gets a threshold of its own after a zero and
    after a one. Returns (offset, memory, sigma) in the unit of the levels,
    and raises when the decisions cannot pin them or the fit fails.
    """
    x = np.asarray(levels_mv, dtype=float)
    d = np.asarray(decisions, dtype=float)
    last = np.asarray(previous, dtype=float)
    if x.ndim != 1 or x.shape != d.shape or x.shape != last.shape or x.size < 3:
        raise NoiseError("levels, decisions and previous decisions must be three equal vectors of three or more")
    if not np.all(np.isfinite(x)):
        raise NoiseError("a level is not a finite number")
    if not (np.isin(d, (0, 1)).all() and np.isin(last, (0, 1)).all()):
        raise NoiseError("a decision is neither 0 nor 1")
    for state in (0, 1):
        group = d[last == state]
        if group.size and (group.min() == group.max()):
            raise NoiseError(f"every decision after a {state} is {int(group[0])}, so its threshold cannot be fitted")
    if last.min() == last.max():
        raise NoiseError("every decision follows the same previous decision")
    sign = 2 * last - 1
    span = x.max() - x.min()
    if span <= 0:
        raise NoiseError("the levels do not spread")

    def cost(parameters):
        offset, memory, log_sigma = parameters
        z = (x - offset - memory * sign) / np.exp(log_sigma)
        return -np.sum(d * special.log_ndtr(z) + (1 - d) * special.log_ndtr(-z))

    start = [float(np.mean(x)), 0.0, np.log(span / 4)]
    result = optimize.minimize(cost, start, method="Nelder-Mead",
                               options={"xatol": 1e-6, "fatol": 1e-9, "maxiter": 8000})
    offset, memory, sigma = float(result.x[0]), float(result.x[1]), float(np.exp(result.x[2]))
    if not result.success or not np.all(np.isfinite([offset, memory, sigma])):
        raise NoiseError(f"the Gaussian fit did not converge: {result.message}")
    inside = x.min() <= offset - abs(memory) and offset + abs(memory) <= x.max()
    step = np.diff(np.unique(x)).min()
    if sigma < 0.1 * step:
        raise NoiseError(f"sigma fitted to {sigma:.2g}, far below the level step, so the decisions held no spread")
    if not inside or not sigma < span:
        raise NoiseError(f"the fit put the thresholds at {offset - memory:.3f} and {offset + memory:.3f} "
                         f"and sigma at {sigma:.3f}, outside the levels")
    return offset, memory, sigma


def transition_zone(levels_mv, decisions):
    """Lowest level that gave a one and highest that gave a zero, on a noiseless rising staircase.

    The two differ when the slicer remembers its last decision.
    """
    decisions = np.asarray(decisions)
    if decisions.size != len(levels_mv) or decisions[0] != 0 or decisions[-1] != 1:
        raise NoiseError("the noiseless staircase does not go from zero to one inside its span")
    first_one = int(np.argmax(decisions == 1))
    last_zero = int(decisions.size - 1 - np.argmax(decisions[::-1] == 0))
    return min(levels_mv[first_one], levels_mv[last_zero]), max(levels_mv[first_one], levels_mv[last_zero])


def coarse_levels():
    count = int(round(2 * COARSE_SPAN_MV / COARSE_STEP_MV)) + 1
    return np.linspace(-COARSE_SPAN_MV, COARSE_SPAN_MV, count)


def fine_levels(zone, sigma):
    low, high = zone
    margin = SPAN_SIGMAS * sigma * 1e3 + COARSE_STEP_MV
    return np.linspace(low - margin, high + margin, FINE_LEVELS)


def measure(setting, folder):
    """Decision noise and systematic offset of a slicer at the setting's corner."""
    folder = Path(folder)
    netlist_text = Path(setting.netlist).read_text()
    evaluation = evaluation_copy(netlist_text)
    print("slicer noise: summer output", flush=True)
    source = summer_output(setting, folder)
    vcm = source[0]

    # size the noise source
    print("slicer noise: .noise in evaluation", flush=True)
    sigma, sizing = input_noise_sigma(setting, vcm, folder, evaluation)

    # find the transition on a noiseless staircase
    print("slicer noise: noiseless staircase", flush=True)
    coarse = coarse_levels()
    decisions, _ = run_staircase(setting, source, coarse * 1e-3, 0.0, 1, folder, "coarse")
    zone = transition_zone(coarse, decisions)

    # count noisy decisions across it
    print(f"slicer noise: {FINE_LEVELS * FINE_DECISIONS} decisions at {sigma * 1e3:.3f} mV rms", flush=True)
    levels = fine_levels(zone, sigma)
    decisions, previous = run_staircase(setting, source, levels * 1e-3, sigma, FINE_DECISIONS, folder, "fine")
    offset, memory, spread = fit_decisions(np.repeat(levels, FINE_DECISIONS), decisions, previous)
    print(f"slicer noise: thresholds {offset - memory:.3f} mV after a zero, "
          f"{offset + memory:.3f} mV after a one", flush=True)
    return {
        "noise_mv": spread,
        "offset_mv": offset,
        "memory_mv": memory,
        "injected_mv": sigma * 1e3,
        "common_mode_v": vcm,
        "source_ohm": source[1],
        "decisions": FINE_LEVELS * FINE_DECISIONS,
        **sizing,
    }


def example():
    """Run files of the slicer noise decks at the typical corner's figures."""
    title = "{} at typical, written by bench.blocks.slicer_noise.example()"
    vcm = EXAMPLE_SOURCE[0]
    levels = fine_levels(EXAMPLE_ZONE_MV, EXAMPLE_SIGMA) * 1e-3
    return {
        "bench/runs/slicer_integration.inc": integration_text(vcm, title.format("Slicer integration run")),
        "bench/runs/slicer_frozen.inc": frozen_text(vcm, EXAMPLE_PRECHARGE, title.format("Slicer frozen run")),
        "bench/runs/slicer_staircase.inc": staircase_text(
            ROOT / EXAMPLE_CORNER, EXAMPLE_SOURCE, levels, EXAMPLE_SIGMA, FINE_DECISIONS,
            title.format("Noisy slicer staircase run")),
    }
