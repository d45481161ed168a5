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


def search(count, window):
    """Midpoint of the 13/16 and 3/16 crossings, as the offset loop keeps it.

    A crossing beyond a rail is taken at the rail. The target is flagged when
    both crossings lie beyond a rail, because the DAC then cannot reach the
    transition at all.
    """
    if window <= 0:
        raise ValueError("the window must hold at least one decision")
    upper, first = crossing(count, window, TARGETS[0])
    lower, second = crossing(count, window, TARGETS[1])
    outside = (0, RAIL + 1)
    flagged = upper in outside and lower in outside
    code = min((upper + lower) >> 1, RAIL)
    return Search(code=code, flagged=flagged, upper=upper, lower=lower, steps=first + second)
