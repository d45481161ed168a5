# Offset-loop crossing search
from dataclasses import dataclass

TARGETS = (13, 3)
SIXTEENTHS = 16
RAIL = 255


@dataclass
class Search:
    code: int
    flagged: bool
    upper: int
    lower: int
    steps: int


def crossing(count, window, target):
    """Code at which the ones count falls through target/16 of the window.

    count(code) returns the ones counted in `window` decisions at that code,
    and must fall as the code rises. The answer is the first code whose count
    is no longer above the target: 0 when code 0 is already below it (at or
    beyond the lower rail), 256 when code 255 is still above it (beyond the
    upper rail). Returns (crossing, measurements).
    """
    def above(code):
        ones = count(code)
        if not 0 <= ones <= window:
            raise ValueError(f"count {ones} at code {code} lies outside 0 to {window}")
        return SIXTEENTHS * ones > target * window

    if not above(0):
        return 0, 1

    # successive approximation of the last code still above the target
    code = 0
    for bit in range(7, -1, -1):
        trial = code | 1 << bit
        if above(trial):
            code = trial
    return code + 1, 9


def search(count, window, probe=None, trim=None):
    """Midpoint of the 13/16 and 3/16 crossings, as the offset loop keeps it.

    A crossing beyond a rail is taken at the rail. The target is flagged when
    both crossings lie beyond a rail, because the DAC then cannot reach the
    transition at all.

    For rdac, probe(rail, code) returns the ones counted at d0 with rdac held at
    code `rail` and d0's threshold DAC at `code`, and trim is d0's trimmed code.
    With one crossing beyond a rail, the same search runs on the probe with rdac
    at that rail, and rdac is flagged when the midpoint of d0's crossings lies
    beyond trim on the rail's side, or when one of them lies beyond a rail of
    d0's DAC. Without a probe the target is judged as a slicer trim.
    """
    if window <= 0:
        raise ValueError("the window must hold at least one decision")
    upper, first = crossing(count, window, TARGETS[0])
    lower, second = crossing(count, window, TARGETS[1])
    outside = (0, RAIL + 1)
    flagged = upper in outside and lower in outside
    code = min((upper + lower) >> 1, RAIL)
    steps = first + second
    if probe is not None and not flagged and (upper in outside or lower in outside):
        if trim is None:
            raise ValueError("a probe needs d0's trimmed code")
        high = lower == RAIL + 1
        rail = RAIL if high else 0
        found = search(lambda trial: probe(rail, trial), window)
        clipped = found.upper in outside or found.lower in outside
        beyond = found.code > trim if high else found.code < trim
        flagged = clipped or beyond
        steps += found.steps
    return Search(code=code, flagged=flagged, upper=upper, lower=lower, steps=steps)
