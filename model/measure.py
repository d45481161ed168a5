"""Lane measurements"""

import numpy as np


def trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("a trace needs matching time and value arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("a trace holds a value that is not a finite number")
    if np.any(np.diff(t) <= 0):
        raise ValueError("trace time does not increase")
    return t, v


def crossings(t, v, level, edge):
    """Times at which v crosses level, rising or falling, by linear interpolation."""
    t, v = trace(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(t, v, times):
    """Values of v at the given times."""
    t, v = trace(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError("a sampling time lies outside the trace")
    return np.interp(times, t, v)


def read_words(t, clock, data, level):
    """Bits of a parallel word read at every falling clock edge, q0 first in each word."""
    if len(data) == 0:
        raise ValueError("no data lines were given")
    edges = crossings(t, clock, level, "fall")
    if edges.size == 0:
        raise ValueError("the word clock never falls")
    columns = [sample(t, line, edges) > level for line in data]
    return np.stack(columns, axis=1).astype(np.uint8).reshape(-1)


def compare(sent, received, settle, least):
    """Best alignment of received bits on sent bits, and its error count.

    Received bit j is taken as sent bit j + shift. Only sent bits from index
    settle on are compared, and only shifts that compare at least `least` bits
    are tried. Returns (errors, bits, shift).
    """
    sent = np.asarray(sent)
    received = np.asarray(received)
    if sent.ndim != 1 or received.ndim != 1 or sent.size == 0 or received.size == 0:
        raise ValueError("sent and received must be non-empty bit vectors")
    if not (np.isin(sent, (0, 1)).all() and np.isin(received, (0, 1)).all()):
        raise ValueError("a bit vector holds a value other than 0 or 1")
    best = None
    for shift in range(settle - received.size + 1, sent.size):
        first = max(0, settle - shift)
        last = min(received.size, sent.size - shift)
        count = last - first
        if count < least:
            continue
        errors = int(np.count_nonzero(received[first:last] != sent[first + shift:last + shift]))
        if best is None or (errors, -count) < (best[0], -best[1]):
            best = (errors, count, shift)
    if best is None:
        raise ValueError(f"no alignment compares {least} bits after the first {settle}")
    return best


def energy_per_bit(t, current, vdd, start, stop, ui):
    """Supply energy per bit in joules over [start, stop], current drawn from vdd."""
    t, current = trace(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError("the energy window lies outside the trace")
    if vdd <= 0 or ui <= 0:
        raise ValueError("vdd and ui must be positive")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside],
                             [np.interp(stop, t, current)]))
    charge = np.trapezoid(values, times)
    if charge <= 0:
        raise ValueError("the supply delivered no charge; check the current's sign")
    return vdd * charge / ((stop - start) / ui)


def align(values, bits, lags):
    """Lag that best lines sampled values up with bits: value k belongs to bit k + lag."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    best = None
    for lag in lags:
        first = max(0, -lag)
        last = min(values.size, bits.size - lag)
        if last - first < 2:
            continue
        sign = 2.0 * bits[first + lag:last + lag] - 1.0
        score = float(np.mean(values[first:last] * sign) - np.mean(values[first:last]) * np.mean(sign))
        if best is None or score > best[0]:
            best = (score, lag)
    if best is None:
        raise ValueError("no lag overlaps the bits")
    return best[1]


def inner_eye(values, bits):
    """Inner eye height: lowest one less highest zero."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    if values.shape != bits.shape:
        raise ValueError("values and bits differ in length")
    ones = values[bits == 1]
    zeros = values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("an eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


def worst(figures):
    """Name and value of the smallest figure."""
    if not figures:
        raise ValueError("no figures to choose from")
    name = min(figures, key=lambda key: figures[key])
    return name, figures[name]


def post_by_current_bit(values, bits, index, pre=2, post=6):
    """Main cursor and the first post-cursor for each current bit, fitted on sampled values.

    Value k belongs to bit index[k]. Each value is fitted as a constant plus a cursor for every
    bit from pre before to post after, with the bits as 0 and 1; the post-cursor is then fitted
    again on the values whose own bit is 1, and on those whose own bit is 0.
    """
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    index = np.asarray(index)
    if values.shape != index.shape:
        raise ValueError("values and indices differ in length")
    keep = (index - post >= 0) & (index + pre < bits.size)
    values, index = values[keep], index[keep]
    if not np.all(np.isfinite(values)):
        raise ValueError("a sampled value is not a finite number")
    offsets = np.arange(-pre, post + 1)
    matrix = bits[index[:, None] - offsets[None, :]].astype(float)
    current = matrix[:, pre]

    def fit(rows, columns):
        design = np.column_stack((np.ones(int(rows.sum())), matrix[rows][:, columns]))
        if design.shape[0] < 2 * design.shape[1]:
            raise ValueError(f"{design.shape[0]} values are too few for {design.shape[1]} terms")
        solution, _, rank, _ = np.linalg.lstsq(design, values[rows], rcond=None)
        if rank < design.shape[1]:
            raise ValueError("the bits do not tell the cursors apart")
        return solution[1:]

    every = np.ones(values.size, dtype=bool)
    main = fit(every, np.arange(offsets.size))[pre]
    others = np.delete(np.arange(offsets.size), pre)
    first_post = list(others).index(pre + 1)
    result = {"main_mv": float(main)}
    for name, bit in (("one", 1.0), ("zero", 0.0)):
        result[f"post_{name}_mv"] = float(fit(current == bit, others)[first_post])
    return result
