"""Reference offset-loop search, rdac's rail probe included."""
import pytest

from model import crossing

WINDOW = 1016
HALF_EYE = 60


def eye(centre):
    """Ones in a window of an open eye, in codes from its centre: all ones below, none above."""
    def count(position):
        if position < centre - HALF_EYE:
            return WINDOW
        if position < centre + HALF_EYE:
            return 512
        return 0
    return count


def rdac_eye(centre, trim=128, scale=0.8):
    """Counts at rdac and at d0's threshold with rdac at a rail, scale rdac codes a threshold code."""
    count = eye(centre)
    calls = []

    def probe(rail, code):
        calls.append((rail, code))
        return count(rail + (code - trim) * scale)
    return count, probe, calls


def test_both_crossings_inside_never_probe():
    count, probe, calls = rdac_eye(140)
    found = crossing.search(count, WINDOW, probe, 128)
    assert (found.upper, found.lower, found.code, found.flagged) == (80, 200, 140, False)
    assert calls == []


@pytest.mark.parametrize("centre, flagged", [(250, False), (259, True), (300, True)])
def test_upper_rail_probe(centre, flagged):
    count, probe, calls = rdac_eye(centre)
    found = crossing.search(count, WINDOW, probe, 128)
    assert found.lower == 256
    assert found.code == min((centre - HALF_EYE + 256) >> 1, 255)
    assert found.flagged is flagged
    assert {rail for rail, _ in calls} == {255}
    assert found.steps == 36


@pytest.mark.parametrize("centre, flagged", [(4, False), (-4, True)])
def test_lower_rail_probe(centre, flagged):
    count, probe, calls = rdac_eye(centre)
    found = crossing.search(count, WINDOW, probe, 128)
    assert found.upper == 0
    assert found.flagged is flagged
    assert {rail for rail, _ in calls} == {0}


def test_probe_beyond_the_threshold_range_flags():
    # 0.2 rdac codes a threshold code: the probe's 3/16 crossing lies past d0's last code
    count, probe, _ = rdac_eye(250, scale=0.2)
    found = crossing.search(count, WINDOW, probe, 128)
    assert found.flagged


def test_trim_without_probe_keeps_one_clipped_crossing_unflagged():
    found = crossing.search(eye(259), WINDOW)
    assert (found.lower, found.flagged) == (256, False)


def test_probe_needs_a_trim():
    count, probe, _ = rdac_eye(250)
    with pytest.raises(ValueError, match="trim"):
        crossing.search(count, WINDOW, probe)
