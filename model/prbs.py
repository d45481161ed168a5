# PRBS7 and NRZ waveforms
import numbers

import numpy as np

PERIOD = 127
EDGE = 40e-12


def prbs7(n_bits, seed=0x7F):
    """Return n_bits of PRBS7 (x^7 + x^6 + 1) as a uint8 array of 0 and 1.

    Bit k of the seed is the bit sent k + 1 places before the first output,
    so each output is b[n] = b[n - 7] ^ b[n - 6].
    """
    if not isinstance(n_bits, numbers.Integral) or isinstance(n_bits, bool):
        raise TypeError(f"n_bits must be an integer, not {n_bits!r}")
    if n_bits < 0:
        raise ValueError(f"n_bits must not be negative, got {n_bits}")
    if not isinstance(seed, numbers.Integral) or isinstance(seed, bool):
        raise TypeError(f"seed must be an integer, not {seed!r}")
    if not 0 < seed <= 0x7F:
        raise ValueError(f"seed must be a nonzero 7-bit value, got {seed:#x}")

    state = int(seed)
    bits = np.empty(n_bits, dtype=np.uint8)
    for index in range(n_bits):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def pwl(bits, ui, rise=EDGE, v0=0.0, v1=1.0, delay=0.0):
    """Return PWL (time, value) arrays for NRZ bits with linear 0-100% edges of rise.

    Bit k is centred on delay + (k + 0.5) * ui, and every edge is centred on a
    bit boundary, so a lone one has its 50% points exactly one UI apart.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must hold only 0 and 1")
    if not 0 < rise < ui:
        raise ValueError(f"rise {rise} must lie between 0 and the UI {ui}")
    if delay < 0:
        raise ValueError(f"delay must not be negative, got {delay}")

    levels = np.where(bits == 1, v1, v0)
    times = [0.0]
    values = [levels[0]]
    for index in range(1, bits.size):
        if levels[index] != levels[index - 1]:
            boundary = delay + index * ui
            times += [boundary - rise / 2, boundary + rise / 2]
            values += [levels[index - 1], levels[index]]
    times.append(delay + bits.size * ui)
    values.append(levels[-1])
    return np.array(times), np.array(values, dtype=float)
