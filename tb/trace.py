# Training trace
import numbers

STATES = ("RESET", "SETTLE", "MODE", "CAL_SLICER", "CAL_REPLICA", "ADAPT", "RECENTRE", "READAPT", "CHECK",
          "READY", "FAULT")
COLUMNS = ("cycle", "state", "rdac", "tap", "dlev", "d0", "d1", "e0", "e1", "ones_d0")
CODE_RANGES = {
    "state": (0, len(STATES) - 1), "rdac": (0, 255), "tap": (-63, 63), "dlev": (0, 127),
    "d0": (0, 255), "d1": (0, 255), "e0": (0, 255), "e1": (0, 255),
}


def d0_ones(word):
    """Ones that d0 decided in one 16-bit data word (the even bits)."""
    if isinstance(word, bool) or not isinstance(word, numbers.Integral):
        raise ValueError(f"a data word must be an integer, not {word!r}")
    if not 0 <= word <= 0xFFFF:
        raise ValueError(f"data word {word} lies outside 16 bits")
    return bin(word & 0x5555).count("1")


class TrainingTrace:
    """One row of codes every step cycles, with the ones fraction at d0 over those cycles."""

    def __init__(self, step):
        if isinstance(step, bool) or not isinstance(step, numbers.Integral) or step < 1:
            raise ValueError(f"the trace step must be a positive integer, not {step!r}")
        self.step = int(step)
        self.rows = []
        self.ones = 0
        self.cycles = 0

    def add(self, cycle, codes, word):
        """Count one cycle's word, and keep a row at the end of each step."""
        self.ones += d0_ones(word)
        self.cycles += 1
        if self.cycles == self.step:
            self.keep(cycle, codes)

    def finish(self, cycle, codes):
        """Keep the last codes, over whatever part of a step is left."""
        if self.cycles or not self.rows or self.rows[-1][0] != cycle:
            self.keep(cycle, codes)

    def keep(self, cycle, codes):
        fraction = self.ones / (8 * self.cycles) if self.cycles else None
        self.rows.append([int(cycle)] + [int(codes[name]) for name in COLUMNS[1:-1]] + [fraction])
        self.ones = 0
        self.cycles = 0

    def record(self):
        return {"step": self.step, "columns": list(COLUMNS), "rows": self.rows}


def check(record):
    """Return the rows of a trace record as a dict of columns, or raise ValueError."""
    if not isinstance(record, dict):
        raise ValueError("a trace must be a table")
    if record.get("columns") != list(COLUMNS):
        raise ValueError(f"trace columns {record.get('columns')!r}, expected {list(COLUMNS)}")
    rows = record.get("rows")
    if not isinstance(rows, list) or not rows:
        raise ValueError("the trace has no rows")
    columns = {name: [] for name in COLUMNS}
    previous = None
    for number, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != len(COLUMNS):
            raise ValueError(f"trace row {number} is not a row of {len(COLUMNS)} values")
        values = dict(zip(COLUMNS, row))
        for name, value in values.items():
            if name == "ones_d0" and value is None:
                continue
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise ValueError(f"trace row {number} holds {value!r} for {name}")
        if previous is not None and values["cycle"] <= previous:
            raise ValueError(f"trace row {number} does not follow cycle {previous}")
        previous = values["cycle"]
        for name, (low, high) in CODE_RANGES.items():
            if values[name] != int(values[name]) or not low <= values[name] <= high:
                raise ValueError(f"trace row {number} has {name} {values[name]} outside {low} to {high}")
        fraction = values["ones_d0"]
        if fraction is not None and not 0.0 <= fraction <= 1.0:
            raise ValueError(f"trace row {number} has a ones fraction of {fraction}")
        for name, value in values.items():
            columns[name].append(value)
    return columns

