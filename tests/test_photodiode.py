# Photodiode source and PRBS7 tests
from pathlib import Path

import numpy as np
import pytest

from bench import spice
from model import channel, prbs

ROOT = Path(__file__).resolve().parent.parent

UI = channel.UI
PP = 200e-6
RUN_BITS = 16
SETTLE_BITS = 16


def photodiode_deck(bits, measures):
    times, values = prbs.pwl(bits, UI)
    lines = "\n".join(measures)
    return f"""photodiode through the long fibre
.include {ROOT / "bench" / "channel_long.sp"}
.include {ROOT / "bench" / "photodiode.sp"}
{spice.pwl_source("vbits", "bits", "0", times, values)}
xchannel bits x channel_long
xpd x pd bias photodiode pp={PP}
vbias bias 0 1.2
vsense pd 0 0.4
.control
tran 2p {len(bits) * UI:.6e} 0 5p
{lines}
.endc
.end
"""


# Photodiode levels

def test_long_runs_settle_at_levels(tmp_path):
    bits = [0] * RUN_BITS + [1] * RUN_BITS + [0] * RUN_BITS

    # Sample late in each run, after the channel delay and its settling
    sample = channel.FIBRE_DELAY + 5e-9
    measures = [
        f"meas tran low_first find i(vsense) at={sample:.6e}",
        f"meas tran high find i(vsense) at={RUN_BITS * UI + sample:.6e}",
        f"meas tran low_last find i(vsense) at={2 * RUN_BITS * UI + sample:.6e}",
    ]
    result = spice.run(photodiode_deck(bits, measures), tmp_path)
    high = result.measure("high")
    lows = [result.measure("low_first"), result.measure("low_last")]
    print(f"ones {high * 1e6:.2f} uA, zeros {lows[0] * 1e6:.2f} and {lows[1] * 1e6:.2f} uA")

    assert high == pytest.approx(4 * PP / 3, rel=0.01)
    for low in lows:
        assert low == pytest.approx(PP / 3, rel=0.01)


def test_prbs7_mean_current(tmp_path):
    periods = 2
    bits = prbs.prbs7(SETTLE_BITS + periods * prbs.PERIOD + SETTLE_BITS)
    start = SETTLE_BITS * UI + channel.FIBRE_DELAY
    stop = start + periods * prbs.PERIOD * UI
    measures = [f"meas tran mean avg i(vsense) from={start:.6e} to={stop:.6e}"]
    result = spice.run(photodiode_deck(bits, measures), tmp_path)
    mean = result.measure("mean")
    print(f"mean over {periods} PRBS7 periods {mean * 1e6:.2f} uA")

    assert mean == pytest.approx(5 * PP / 6, rel=0.01)

    # 64 ones in 127 bits put the exact mean slightly above 5pp/6
    assert mean == pytest.approx(PP * (1 / 3 + 64 / 127), rel=0.002)


def test_measure_missing_fails(tmp_path):
    result = spice.run(photodiode_deck([0, 1, 0], []), tmp_path)
    with pytest.raises(spice.SpiceError):
        result.measure("mean")


# PRBS7 generator

def test_prbs7_period_and_weight():
    bits = prbs.prbs7(3 * prbs.PERIOD)
    assert bits.dtype == np.uint8
    assert set(np.unique(bits)) == {0, 1}
    assert np.array_equal(bits[: prbs.PERIOD], bits[prbs.PERIOD: 2 * prbs.PERIOD])
    assert int(bits[: prbs.PERIOD].sum()) == 64
    for shift in range(1, prbs.PERIOD):
        assert not np.array_equal(bits[shift: shift + prbs.PERIOD], bits[: prbs.PERIOD])


def test_prbs7_first_bits():
    # Worked by hand from b[n] = b[n-7] ^ b[n-6] with seven ones before the start
    expected = "000000100000110000101000111100100"
    first = "".join(str(bit) for bit in prbs.prbs7(len(expected)))
    assert first == expected


def test_prbs7_seed_shifts_sequence():
    reference = prbs.prbs7(2 * prbs.PERIOD)
    other = prbs.prbs7(prbs.PERIOD, seed=0x01)
    assert not np.array_equal(other, reference[: prbs.PERIOD])
    assert any(np.array_equal(other, reference[shift: shift + prbs.PERIOD]) for shift in range(prbs.PERIOD))


@pytest.mark.parametrize("arguments", [(-1,), (2.5,), ("16",), (16, 0), (16, 0x80), (16, -3), (16, "7f")])
def test_prbs7_garbled_arguments_fail(arguments):
    with pytest.raises((TypeError, ValueError)):
        prbs.prbs7(*arguments)


# NRZ waveform

def test_pwl_edges_centred_on_boundaries():
    times, values = prbs.pwl([0, 1, 1, 0], UI, rise=40e-12, v0=0.2, v1=0.9, delay=1e-9)
    expected_times = [0, 1e-9 + UI - 20e-12, 1e-9 + UI + 20e-12,
                      1e-9 + 3 * UI - 20e-12, 1e-9 + 3 * UI + 20e-12, 1e-9 + 4 * UI]
    assert np.allclose(times, expected_times, rtol=0, atol=1e-16)
    assert np.allclose(values, [0.2, 0.2, 0.9, 0.9, 0.2, 0.2])
    assert np.all(np.diff(times) > 0)


@pytest.mark.parametrize("bits, rise", [([0, 2, 1], 40e-12), ([], 40e-12), ([0, 1], 0.0), ([0, 1], UI)])
def test_pwl_garbled_input_fails(bits, rise):
    with pytest.raises(ValueError):
        prbs.pwl(bits, UI, rise=rise)
