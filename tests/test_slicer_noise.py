"""Slicer noise fit and trim bench helpers on known answers"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest
from scipy import special

from bench.blocks import slicer_noise
from bench.blocks.slicer_noise import NoiseError
from model import crossing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# load the command bench as a module
spec = importlib.util.spec_from_file_location("slicer_trim", ROOT / "bench" / "slicer_trim.py")
slicer_trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(slicer_trim)


def synthetic_decisions(offset_mv, memory_mv, sigma_mv, levels_mv, per_level, seed):
    """Decisions of an ideal slicer with Gaussian input noise and a memory of its last decision."""
    generator = np.random.default_rng(seed)
    levels = np.repeat(np.asarray(levels_mv, dtype=float), per_level)
    noise = generator.normal(0.0, sigma_mv, size=levels.size)
    decisions = np.zeros(levels.size + 1, dtype=int)
    for index, level in enumerate(levels):
        threshold = offset_mv + memory_mv * (2 * decisions[index] - 1)
        decisions[index + 1] = int(level + noise[index] > threshold)
    return levels, decisions[1:], decisions[:-1]


@pytest.mark.parametrize("offset_mv, memory_mv, sigma_mv", [
    (1.5, 0.0, 0.8), (-2.0, 0.0, 0.4), (0.4, 0.3, 0.85), (0.5, 2.5, 1.2), (-1.0, -0.5, 0.6)])
def test_fit_recovers_offset_memory_and_sigma(offset_mv, memory_mv, sigma_mv):
    print(f"fitting {offset_mv} mV offset, {memory_mv} mV memory, {sigma_mv} mV sigma")
    span = abs(memory_mv) + 3 * sigma_mv
    levels, decisions, previous = synthetic_decisions(
        offset_mv, memory_mv, sigma_mv, offset_mv + np.linspace(-span, span, 9), 400, seed=5)
    offset, memory, sigma = slicer_noise.fit_decisions(levels, decisions, previous)
    assert offset == pytest.approx(offset_mv, abs=0.1 * sigma_mv)
    assert memory == pytest.approx(memory_mv, abs=0.1 * sigma_mv)
    assert sigma == pytest.approx(sigma_mv, rel=0.1)


def test_fit_at_bench_counts_tells_a_factor_of_two_and_a_sign():
    # the model's own staircase: 8 levels of 32 decisions
    levels, decisions, previous = synthetic_decisions(
        0.6, 0.0, 1.0, 0.6 + np.linspace(-3.5, 3.5, 8), 32, seed=9)
    offset, memory, sigma = slicer_noise.fit_decisions(levels, decisions, previous)
    print(f"fit {offset:.3f} mV offset, {memory:.3f} mV memory, {sigma:.3f} mV sigma")
    assert 0.7 < sigma < 1.4
    assert offset > 0.2
    assert abs(memory) < 0.4


def test_fit_tells_memory_from_noise():
    # a slicer that alternates between 0 and 4 mV and one with a plain 2 mV offset
    levels, decisions, previous = synthetic_decisions(2.0, 2.0, 0.3, np.linspace(-1, 5, 13), 60, seed=2)
    offset, memory, sigma = slicer_noise.fit_decisions(levels, decisions, previous)
    assert (offset, memory) == (pytest.approx(2.0, abs=0.1), pytest.approx(2.0, abs=0.1))
    assert sigma < 0.5


@pytest.mark.parametrize("levels, decisions, previous", [
    ([0, 1, 2], [0, 1], [0, 0, 1]),
    ([0, 1, 2, 3], [0, 2, 1, 1], [1, 0, 2, 1]),
    ([0, 1, np.nan, 3], [0, 1, 0, 1], [1, 0, 1, 0]),
    ([0, 1, 2, 3], [0, 0, 0, 0], [0, 0, 0, 0]),
    ([0, 1, 2, 3], [1, 0, 1, 1], [0, 1, 1, 1]),
    ([0, 1, 2, 3, 4, 5], [0, 0, 1, 0, 1, 1], [0, 0, 0, 1, 0, 1]),
    ([1, 1, 1, 1], [0, 1, 0, 1], [1, 0, 1, 0]),
])
def test_fit_rejects_garbled_or_unfittable_decisions(levels, decisions, previous):
    print(f"decisions {decisions} after {previous} at {levels}")
    with pytest.raises(NoiseError):
        slicer_noise.fit_decisions(levels, decisions, previous)


def test_weighted_rms_of_white_density():
    frequency = np.logspace(3, 13, 20001)
    density = np.full(frequency.size, 10e-9)
    window = 25e-12
    expected = 10e-9 * np.sqrt(1 / (2 * window))
    assert slicer_noise.weighted_rms(frequency, density, window) == pytest.approx(expected, rel=0.02)
    assert slicer_noise.weighted_rms(frequency, density, 2 * window) == pytest.approx(
        expected / np.sqrt(2), rel=0.02)


@pytest.mark.parametrize("frequency, density, window", [
    ([1e6, 1e7], [1e-9], 1e-11),
    ([1e7, 1e6], [1e-9, 1e-9], 1e-11),
    ([1e6, 1e7], [1e-9, np.inf], 1e-11),
    ([1e6, 1e7], [1e-9, 1e-9], 0.0),
])
def test_weighted_rms_rejects_garbled_spectrum(frequency, density, window):
    with pytest.raises(NoiseError):
        slicer_noise.weighted_rms(frequency, density, window)


def test_worst_absolute_picks_the_largest_magnitude():
    name, value = slicer_trim.worst_absolute({"d0": 3.0, "e0": -7.5, "d1": 7.25, "e1": 0.0})
    assert (name, value) == ("e0", 7.5)
    name, value = slicer_trim.worst_absolute({"d0": 1.0, "e0": 2.0, "d1": -0.5, "e1": 11.0})
    assert (name, value) == ("e1", 11.0)


@pytest.mark.parametrize("figures", [{}, {"d0": float("nan"), "e0": 1.0}])
def test_worst_absolute_rejects_missing_figures(figures):
    with pytest.raises(slicer_trim.TrimError):
        slicer_trim.worst_absolute(figures)


@pytest.mark.parametrize("thr, bits", [(0, "00000000"), (1, "10000000"), (-1, "11111111"),
                                       (-128, "00000001"), (127, "11111110"), (-26, "01100111")])
def test_threshold_pins_are_twos_complement(thr, bits):
    levels = slicer_trim.threshold_levels(thr, 1.2)
    assert "".join("1" if level else "0" for level in levels) == bits


@pytest.mark.parametrize("thr", [128, -129])
def test_threshold_out_of_range_fails(thr):
    with pytest.raises(slicer_trim.TrimError):
        slicer_trim.threshold_levels(thr, 1.2)


def clocked_trace(decisions, vdd=1.2, period=1.25e-9, start=0.15e-9):
    """A clock and a q that takes each decision 300 ps after its edge."""
    t = np.arange(0, start + (len(decisions) + 1) * period, 5e-12)
    phase = ((t - start) % period) / period
    clock = np.where((t >= start) & (phase < 0.5), vdd, 0.0)
    q = np.zeros_like(t)
    for index, value in enumerate(decisions):
        q[t >= start + index * period + 0.3e-9] = vdd * value
    return t, clock, q


def test_read_decisions_follows_the_clock():
    sent = [1, 0, 0, 1, 1, 0, 1, 0]
    t, clock, q = clocked_trace(sent)
    read = slicer_noise.read_decisions(t, clock, q, 1.2, count=6, skip=2)
    assert list(read) == sent[2:]


def test_read_decisions_fails_when_the_run_is_short():
    t, clock, q = clocked_trace([1, 0, 1])
    with pytest.raises(NoiseError):
        slicer_noise.read_decisions(t, clock, q, 1.2, count=5, skip=0)


def test_read_decisions_fails_on_an_undecided_q():
    t, clock, q = clocked_trace([1, 0, 1, 1])
    q[:] = 0.6
    with pytest.raises(NoiseError):
        slicer_noise.read_decisions(t, clock, q, 1.2, count=3, skip=0)


def test_evaluation_copy_finds_the_pair_by_its_gates():
    text = (CASES / "slicer_renamed.sp").read_text()
    copy = slicer_noise.evaluation_copy(text)
    assert (copy.sense_positive, copy.sense_negative, copy.tail) == ("left", "right", "src")
    assert copy.input_device == "xa"
    assert "xa sense_p inp src vss sg13_lv_nmos" in copy.subckt.lower()
    assert "xpre sense_p ck vdd vdd sg13_lv_pmos" in copy.subckt.lower()
    assert " left " not in copy.subckt and " right " not in copy.subckt


def test_evaluation_copy_fails_without_a_slicer():
    text = (CASES / "slicer_renamed.sp").read_text().replace("slicer", "comparator")
    with pytest.raises(NoiseError):
        slicer_noise.evaluation_copy(text)


def test_evaluation_copy_fails_on_a_cut_subcircuit():
    text = (CASES / "slicer_renamed.sp").read_text()
    with pytest.raises(NoiseError):
        slicer_noise.evaluation_copy(text.split(".ends")[0])


def test_transition_zone_and_its_failures():
    levels = [-2.0, -1.0, 0.0, 1.0, 2.0, 3.0]
    assert slicer_noise.transition_zone(levels, [0, 0, 0, 1, 1, 1]) == (0.0, 1.0)
    assert slicer_noise.transition_zone(levels, [0, 1, 0, 1, 0, 1]) == (-1.0, 2.0)
    with pytest.raises(NoiseError):
        slicer_noise.transition_zone(levels, [1, 1, 1, 1, 1, 1])
    with pytest.raises(NoiseError):
        slicer_noise.transition_zone(levels, [0, 0, 0, 0, 1, 0])


class FakeTrim:
    """Four ideal noiseless slicers with known offsets and LSB."""

    def __init__(self, offsets_mv, lsb_mv=2.0):
        self.offsets = offsets_mv
        self.lsb = lsb_mv
        self.thresholds = None
        self.trials = 0

    def set_inputs(self, thresholds, levels_mv):
        self.thresholds = dict(thresholds)

    def decide(self):
        self.trials += 1
        return {name: int(-self.offsets[name] > self.thresholds[name] * self.lsb)
                for name in slicer_trim.SLICERS}


def test_lockstep_search_matches_the_loop_on_each_slicer():
    offsets = {"d0": 52.5, "e0": -17.0, "d1": 0.4, "e1": 300.0}
    fake = FakeTrim(offsets)
    results = slicer_trim.lockstep_search(fake)
    for name in slicer_trim.SLICERS:
        def count(code, name=name):
            return slicer_trim.WINDOW * int(-offsets[name] > (code - 128) * fake.lsb)
        alone = crossing.search(count, slicer_trim.WINDOW)
        assert results[name] == alone
    assert results["d0"].code - 128 == -26
    assert results["e0"].code - 128 == 9
    assert results["d1"].code - 128 == 0
    assert results["e1"].flagged and not results["d0"].flagged
    # the second crossing meets only codes that the first one measured
    assert fake.trials == 9


def test_lockstep_search_fails_when_a_trial_fails():
    class Broken(FakeTrim):
        def decide(self):
            raise slicer_trim.TrimError("no trial data")

    with pytest.raises(slicer_trim.TrimError):
        slicer_trim.lockstep_search(Broken({name: 0.0 for name in slicer_trim.SLICERS}))


def test_read_decisions_after_a_part_of_the_period():
    sent = [1, 0, 1, 1, 0]
    t, clock, q = clocked_trace(sent)
    assert list(slicer_noise.read_decisions(t, clock, q, 1.2, count=4, skip=1, after=0.5)) == sent[1:]
    with pytest.raises(NoiseError):
        slicer_noise.read_decisions(t, clock, q, 1.2, count=4, skip=1, after=1.0)


class CountingTrim:
    def __init__(self, answers):
        self.answers = answers
        self.runs = 0

    def set_inputs(self, thresholds, levels_mv):
        self.thresholds = dict(thresholds)

    def decide(self):
        self.runs += 1
        return {name: self.answers(name, self.thresholds[name]) for name in slicer_trim.SLICERS}


def test_decide_at_runs_once_for_a_repeated_point():
    trim = CountingTrim(lambda name, thr: int(thr < 3))
    taken = {}
    levels = {name: 0.0 for name in slicer_trim.SLICERS}
    first = slicer_trim.decide_at(trim, taken, {name: 0 for name in slicer_trim.SLICERS}, levels)
    again = slicer_trim.decide_at(trim, taken, {name: 0 for name in slicer_trim.SLICERS}, levels)
    assert first == again == {name: 1 for name in slicer_trim.SLICERS}
    assert trim.runs == 1
    other = slicer_trim.decide_at(trim, taken, {name: 5 for name in slicer_trim.SLICERS}, levels)
    assert other == {name: 0 for name in slicer_trim.SLICERS} and trim.runs == 2
