#!/usr/bin/env python3
"""Slicer trim over one mismatch sample"""

import argparse
import os
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import spice  # noqa: E402
from bench.blocks import slicer_noise  # noqa: E402
from model import crossing  # noqa: E402

SLICERS = ("d0", "e0", "d1", "e1")
CLOCKS = {"d0": "cke", "e0": "cke", "d1": "cko", "e1": "cko"}
# the offset loop counts ones in a window of 16 decisions
WINDOW = 16
# A trial reads the second decision of a transient that starts from the operating point. The
# third moved the offsets of sample 10 by 0.75 mV at most, at 1.3 times the cost.
TRIAL_CYCLES = 2
# Bisection span and steps after trim, 0.13 mV resolution; a residual beyond 32 mV ends the
# run as failed. The offset before trim is not bisected, because the trim code gives it in
# threshold steps and it cost a third of the bench's transients.
RESIDUAL_SPAN_MV = 32.0
RESIDUAL_STEPS = 8
DONE = "slicer_trim_step_done"
TIME_STEP = "50p"


class TrimError(RuntimeError):
    pass


def threshold_levels(thr, vdd):
    """Pin levels of a two's complement threshold, thr0 first."""
    if not -128 <= thr <= 127:
        raise TrimError(f"threshold {thr} does not fit 8 signed bits")
    return [vdd if (thr & 0xFF) >> bit & 1 else 0.0 for bit in range(8)]


def trim_deck(header, netlist, vdd, vcm, resistance):
    """Four slicers on one clkbuf, each on its own copy of the summer's output impedance."""
    lines = [f"""* Slicer trim
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
{slicer_noise.clock_lines(vdd, loads=False)}
* two deserialiser clock inputs and wire on each slicer clock
XLe cke 0 cparasitic c=22f
XLo cko 0 cparasitic c=22f
XLd ckd 0 cparasitic c=10f
Vcm cm 0 {vcm}
"""]
    for name in SLICERS:
        thr = " ".join(f"thr{bit}_{name}" for bit in range(8))
        # the summer drives each slicer differentially about its common mode
        lines.append(f"""* slicer {name}
Vp_{name} sp_{name} cm dc 0
Vn_{name} cm sn_{name} dc 0
Rp_{name} sp_{name} inp_{name} {resistance:.1f}
Rn_{name} sn_{name} inn_{name} {resistance:.1f}
XCp_{name} inp_{name} 0 cparasitic c={slicer_noise.SOURCE_C}
XCn_{name} inn_{name} 0 cparasitic c={slicer_noise.SOURCE_C}
Xs_{name} inp_{name} inn_{name} {thr} {CLOCKS[name]} q_{name} qb_{name} vdd 0 slicer
XLq_{name} q_{name} 0 cparasitic c=8f
XLqb_{name} qb_{name} 0 cparasitic c=8f""")
        lines += [f"Vt{bit}_{name} thr{bit}_{name} 0 dc 0" for bit in range(8)]
    # At the default tolerances a decision moved by up to 1.2 mV against reltol = 1e-4. A tighter
    # truncation-error bound kept it within 0.35 mV in 0.7 of the time (sample 10 at typical).
    # The plain Newton attempt at the operating point failed on all 500 trials of the 20 samples
    # before gmin stepping solved it. Skipping it (noopiter) left the operating point of sample 10
    # the same to 1e-15 A, while other stepping put some latches in their other state.
    lines.append(".options reltol=1e-3 trtol=2 noopiter noinit")
    lines.append(".end\n")
    return "\n".join(lines)


class Session:
    """One ngspice process that keeps the circuit, and with it the mismatch, across trials."""

    def __init__(self, deck_text, folder):
        executable = shutil.which("ngspice")
        if executable is None:
            raise TrimError("ngspice not found on PATH")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spice.spiceinit_text())
        (self.folder / "deck.sp").write_text(deck_text)
        self.log = open(self.folder / "ngspice.log", "w")
        environment = dict(os.environ, PDK="ihp-sg13g2")
        self.process = subprocess.Popen([executable, "-p", "deck.sp"], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set noaskquit")

    def command(self, text):
        """Send commands and return their output, raising on any ngspice error."""
        self.process.stdin.write(text + f"\necho {DONE}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise TrimError(f"ngspice ended during: {text.splitlines()[0]}; see {self.log.name}")
            self.log.write(line)
            if line.strip() == DONE:
                break
            output.append(line)
        self.log.flush()
        errors = [line.strip() for line in output
                  if spice.ERROR_LINE.match(line) or "simulation(s) aborted" in line
                  or "timestep too small" in line.lower()]
        if errors:
            raise TrimError(f"ngspice: {' | '.join(errors[:3])}; see {self.log.name}")
        return output

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()


class Trim:
    def __init__(self, session, vdd, latch):
        self.session = session
        self.vdd = vdd
        self.latch = latch
        self.trials = 0
        self.completed = 0

    def set_inputs(self, thresholds, levels_mv):
        commands = []
        for name in SLICERS:
            for bit, level in enumerate(threshold_levels(thresholds[name], self.vdd)):
                commands.append(f"alter vt{bit}_{name} dc = {level}")
            half = levels_mv[name] * 0.5e-3
            commands.append(f"alter vp_{name} dc = {half:.6e}")
            commands.append(f"alter vn_{name} dc = {half:.6e}")
        self.session.command("\n".join(commands))

    def record(self, names):
        data_file = self.session.folder / "trial.dat"
        data_file.unlink(missing_ok=True)
        self.session.command(f"wrdata trial.dat {' '.join(names)}")
        if not data_file.is_file():
            raise TrimError("ngspice wrote no trial data")
        data = spice.read_wrdata(data_file)
        return np.real(data["time"]), {name: np.real(data[name]) for name in names}

    def read(self, t, data, name, after):
        decisions = slicer_noise.read_decisions(
            t, data[f"v({CLOCKS[name]})"], data[f"v(q_{name})"], self.vdd, 1, TRIAL_CYCLES - 1, after)
        return int(decisions[0])

    def settled(self, data, name):
        """The last decision of a slicer still in evaluation at the end of the record, if it is final.

        A latch that has split fully cannot turn back, and q then holds its side.
        """
        positive, negative = (data[f"v(xs_{name}.{node})"][-1] for node in self.latch)
        q = data[f"v(q_{name})"][-1]
        if abs(positive - negative) < 0.8 * self.vdd or 0.2 * self.vdd < q < 0.8 * self.vdd:
            return None
        decision = int(q > self.vdd / 2)
        return decision if decision == int(positive < negative) else None

    def decide(self):
        """Run one transient from the operating point and return each slicer's second decision."""
        # The run is the one that the odd half needs to read its second decision 0.8 period
        # after its edge. It pauses where the bench clock starts its next rising edge and ends
        # there when each odd latch has already split fully, which leaves it the same run.
        stop = slicer_noise.CLOCK_START + (TRIAL_CYCLES + 0.5) * slicer_noise.CLOCK_PERIOD
        pause = slicer_noise.CLOCK_START + TRIAL_CYCLES * slicer_noise.CLOCK_PERIOD - 10e-12
        odd = [name for name in SLICERS if CLOCKS[name] == "cko"]
        names = (["v(cke)", "v(cko)"] + [f"v(q_{name})" for name in SLICERS]
                 + [f"v(xs_{name}.{node})" for name in odd for node in self.latch])
        self.session.command(f"destroy all\ndelete all\nstop when time > {pause:.6e}\n"
                             f"save {' '.join(names)}\ntran {TIME_STEP} {stop:.6e}")
        self.trials += 1
        t, data = self.record(names)
        result = {name: self.read(t, data, name, 0.8) for name in SLICERS if name not in odd}
        early = {name: self.settled(data, name) for name in odd}
        if all(decision is not None for decision in early.values()):
            result.update(early)
            return result

        # finish the run where a latch is still deciding
        self.completed += 1
        self.session.command("delete all\nresume")
        t, data = self.record(names)
        if t[-1] < stop * (1 - 1e-6):
            raise TrimError(f"the trial ended at {t[-1] * 1e9:.3f} ns, short of {stop * 1e9:.3f} ns")
        return {name: self.read(t, data, name, 0.8) for name in SLICERS}


def latch_nodes(netlist_text):
    """Drains of the slicer's cross-coupled NMOS pair, the node on the inp side first."""
    evaluation = slicer_noise.evaluation_copy(netlist_text)
    sense = (evaluation.sense_positive.lower(), evaluation.sense_negative.lower())

    # collect NMOS whose sources sit on the integrating nodes
    candidates = {node: [] for node in sense}
    for line in slicer_noise.subckt_lines(netlist_text, "slicer")[1:-1]:
        if not line.lower().startswith("x"):
            continue
        _, nodes, model, _ = slicer_noise.instance_nodes(line)
        if "nmos" in model.lower() and len(nodes) == 4 and nodes[2].lower() in candidates:
            candidates[nodes[2].lower()].append((nodes[0].lower(), nodes[1].lower()))

    # keep the pair whose gates sit on each other's drains
    pairs = [(positive, negative) for positive, gate_p in candidates[sense[0]]
             for negative, gate_n in candidates[sense[1]] if gate_p == negative and gate_n == positive]
    if len(pairs) != 1:
        raise TrimError("the slicer has no single cross-coupled pair on its integrating nodes")
    return pairs[0]


def decide_at(trim, taken, thresholds, levels_mv):
    """Each slicer's decision at its threshold and input, running a transient only for a new one.

    A slicer keeps the first decision taken at a threshold and input, as the loop keeps a count.
    """
    keys = {name: (name, thresholds[name], round(float(levels_mv[name]), 9)) for name in SLICERS}
    if any(key not in taken for key in keys.values()):
        trim.set_inputs(thresholds, levels_mv)
        decisions = trim.decide()
        for name, key in keys.items():
            taken.setdefault(key, decisions[name])
    return {name: taken[key] for name, key in keys.items()}


def lockstep_search(trim, taken=None):
    """The offset loop's search on every slicer, one transient serving all four trials.

    The decisions carry no noise, so the window's 16 decisions at one code are one decision
    counted 16 times, and a code met again in the second crossing's search keeps its count.
    """
    # Run each search in a thread of its own, because crossing.search asks for one count at a
    # time. The main loop waits until every unfinished search has asked, then runs one transient.
    taken = {} if taken is None else taken
    requests = {}
    answers = {}
    results = {}
    known = {name: {} for name in SLICERS}
    condition = threading.Condition()

    def worker(name):
        def count(code):
            if code in known[name]:
                return known[name][code]
            with condition:
                requests[name] = code
                condition.notify_all()
                condition.wait_for(lambda: name in answers)
                ones = answers.pop(name)
            if isinstance(ones, Exception):
                raise ones
            known[name][code] = ones
            return ones
        try:
            outcome = crossing.search(count, WINDOW)
        except Exception as error:  # handed to the main thread
            outcome = error
        with condition:
            results[name] = outcome
            condition.notify_all()

    threads = [threading.Thread(target=worker, args=(name,), daemon=True) for name in SLICERS]
    for thread in threads:
        thread.start()
    # serve the searches
    codes = {name: 128 for name in SLICERS}
    while True:
        with condition:
            condition.wait_for(lambda: all(name in requests or name in results for name in SLICERS))
            if len(results) == len(SLICERS):
                break
            pending = dict(requests)
            requests.clear()
        codes.update(pending)
        try:
            decisions = decide_at(trim, taken, {name: codes[name] - 128 for name in SLICERS},
                                  {name: 0.0 for name in SLICERS})
            counts = {name: WINDOW * decisions[name] for name in pending}
        except Exception as error:
            counts = {name: error for name in pending}
        with condition:
            answers.update(counts)
            condition.notify_all()
        if any(isinstance(value, Exception) for value in counts.values()):
            break
    for thread in threads:
        thread.join(timeout=10)
    for name in SLICERS:
        outcome = results.get(name)
        if outcome is None or isinstance(outcome, Exception):
            raise TrimError(f"search on slicer {name} failed: {outcome}")
    return results


def input_offsets(trim, thresholds, span_mv, steps, taken=None):
    """Differential input at which each slicer's decision turns, by bisection."""
    taken = {} if taken is None else taken
    low = {name: -span_mv for name in SLICERS}
    high = {name: span_mv for name in SLICERS}
    for _ in range(steps):
        middle = {name: (low[name] + high[name]) / 2 for name in SLICERS}
        decisions = decide_at(trim, taken, thresholds, middle)
        for name in SLICERS:
            if decisions[name]:
                high[name] = middle[name]
            else:
                low[name] = middle[name]
    offsets = {}
    for name in SLICERS:
        offsets[name] = (low[name] + high[name]) / 2
        if abs(offsets[name]) > span_mv * (1 - 2.0 ** (1 - steps)):
            raise TrimError(f"slicer {name} turns beyond the {span_mv:.0f} mV search span")
    return offsets


def worst_absolute(figures):
    """Name and absolute value of the figure farthest from zero."""
    if not figures:
        raise TrimError("no figures to choose from")
    values = {name: float(value) for name, value in figures.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise TrimError("a figure is not a finite number")
    name = max(values, key=lambda key: abs(values[key]))
    return name, abs(values[name])


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"slicer_trim: {name} is not set; run the bench through signoff")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    seed = os.environ.get("SIGNOFF_SEED", "none")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SystemExit(f"slicer_trim: {path} not found")

    try:
        print(f"slicer_trim: sample {seed}, summer output", flush=True)
        vcm, resistance = slicer_noise.summer_output(spice.Setting(header, netlist, vdd), folder)
        print(f"slicer_trim: {vcm:.3f} V common mode, {resistance:.0f} ohm", flush=True)

        session = Session(trim_deck(header, netlist, vdd, vcm, resistance), folder / "trim")
        try:
            trim = Trim(session, vdd, latch_nodes(Path(netlist).read_text()))

            # run the offset loop's search
            print(f"slicer_trim: crossing search, a window of {WINDOW} decisions a trial", flush=True)
            taken = {}
            searches = lockstep_search(trim, taken)
            trimmed = {name: searches[name].code - 128 for name in SLICERS}

            # find the input offsets at the trimmed codes
            print("slicer_trim: offset at the trimmed codes", flush=True)
            residual = input_offsets(trim, trimmed, RESIDUAL_SPAN_MV, RESIDUAL_STEPS, taken)
        finally:
            session.close()
    except (TrimError, slicer_noise.NoiseError, spice.SpiceError) as error:
        print(f"slicer_trim: {error}", flush=True)
        return 1

    for name in SLICERS:
        search = searches[name]
        flag = " flagged" if search.flagged else ""
        print(f"slicer {name}: code {search.code} (thr {trimmed[name]}), crossings {search.upper} "
              f"and {search.lower}{flag}, {residual[name]:.2f} mV trimmed")
    print(f"slicer_trim: {trim.trials} transients, {trim.completed} of them run to the end")
    worst_residual, residual_mv = worst_absolute(residual)
    worst_code = max(SLICERS, key=lambda name: abs(trimmed[name]))
    print(f"slicer_trim: worst residual on {worst_residual}, largest trim on {worst_code}")
    print(f"common_mode_v = {vcm:.4f}")
    print(f"source_ohm = {resistance:.0f}")
    print(f"flagged = {sum(searches[name].flagged for name in SLICERS)}")
    print(f"largest_trim_codes = {abs(trimmed[worst_code])}")
    print(f"residual_mv = {residual_mv:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
