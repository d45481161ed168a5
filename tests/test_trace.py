"""Training trace"""

import pytest

from tb.trace import COLUMNS, TrainingTrace, check, d0_ones

CODES = {"state": 3, "rdac": 75, "tap": -4, "dlev": 52, "d0": 128, "d1": 127, "e0": 129, "e1": 128}


def record(rows):
    return {"step": 4, "columns": list(COLUMNS), "rows": rows}


def test_d0_counts_even_bits():
    assert d0_ones(0x5555) == 8
    assert d0_ones(0xAAAA) == 0
    assert d0_ones(0xFFFF) == 8
    assert d0_ones(0x0003) == 1


@pytest.mark.parametrize("word", [-1, 0x10000, 1.5, True, "21845", None])
def test_d0_rejects_garbled_words(word):
    with pytest.raises(ValueError):
        d0_ones(word)


def test_rows_every_step_with_ones_fraction():
    trace = TrainingTrace(4)
    for cycle in range(1, 5):
        trace.add(cycle, CODES, 0x5555)
    for cycle in range(5, 9):
        trace.add(cycle, CODES, 0x0001)
    trace.add(9, dict(CODES, state=9), 0x0000)
    trace.add(10, dict(CODES, state=9), 0x5555)
    trace.finish(10, dict(CODES, state=9))
    rows = trace.record()["rows"]
    assert [row[0] for row in rows] == [4, 8, 10]
    assert [row[-1] for row in rows] == [1.0, 4 / 32, 0.5]
    assert rows[0][1:-1] == [3, 75, -4, 52, 128, 127, 129, 128]
    assert rows[-1][1] == 9


def test_finish_keeps_no_duplicate_row():
    trace = TrainingTrace(2)
    trace.add(1, CODES, 0x5555)
    trace.add(2, CODES, 0x5555)
    trace.finish(2, CODES)
    assert len(trace.record()["rows"]) == 1


def test_check_returns_columns():
    rows = [[4, 3, 0, 0, 0, 128, 128, 128, 128, None], [8, 9, 75, 18, 52, 128, 128, 129, 127, 0.5]]
    columns = check(record(rows))
    assert columns["rdac"] == [0, 75]
    assert columns["ones_d0"] == [None, 0.5]


@pytest.mark.parametrize("rows", [
    [],
    [[4, 3, 0, 0, 0, 128, 128, 128]],
    [[4, 3, 300, 0, 0, 128, 128, 128, 128, 0.5]],
    [[4, 3, 0, 0, 0, 128, 128, 128, 128, 1.5]],
    [[4, 3, 0, "x", 0, 128, 128, 128, 128, 0.5]],
    [[4, 12, 0, 0, 0, 128, 128, 128, 128, 0.5]],
    [[8, 3, 0, 0, 0, 128, 128, 128, 128, 0.5], [8, 3, 0, 0, 0, 128, 128, 128, 128, 0.5]],
    [[4, 3, 0.5, 0, 0, 128, 128, 128, 128, 0.5]],
])
def test_check_rejects_garbled_rows(rows):
    with pytest.raises(ValueError):
        check(record(rows))


@pytest.mark.parametrize("garbled", [None, [], {"columns": ["cycle"], "rows": [[1]]}])
def test_check_rejects_garbled_records(garbled):
    with pytest.raises(ValueError):
        check(garbled)


def test_step_must_be_positive():
    with pytest.raises(ValueError):
        TrainingTrace(0)
