"""Summer gain codes in the model parameters"""

import pytest

from tb.train import gain_code, load_params, mode_code

SECTION = """pp_ua = 200
ctle = 5
{gain}{front_end}tap_start = 18
dlev_start = 58
cursors_mv = [0.7, 43.4, 249.8, 78.6, -13.0]
main = 2
gain_mv_per_ua = 3.3
zero_ua = 100.0
lsb_ua = 2.5
tap_mv = 2.4
thr_mv = 1.9
frontend_noise_mv = 2.7
slicer_noise_mv = 1.0
slicer_offset_mv = 0.0
phase_ps = 600.0
"""


LONG_FRONT_END = "divide = 0\nload = 3\n"
SHORT_FRONT_END = "divide = 1\nload = 2\n"


def write(tmp_path, long_gain="gain = 2\n", short_gain="gain = 0\n", long_front_end=LONG_FRONT_END,
          short_front_end=SHORT_FRONT_END):
    path = tmp_path / "typical.toml"
    path.write_text('corner = "typical"\n\n[long]\n' + SECTION.format(gain=long_gain, front_end=long_front_end)
                    + "\n[short]\n" + SECTION.format(gain=short_gain, front_end=short_front_end))
    return path


def test_each_fibre_keeps_its_gain(tmp_path):
    params = load_params(write(tmp_path))
    assert params["long"]["gain"] == 2
    assert params["short"]["gain"] == 0


def test_missing_gain_is_an_error(tmp_path):
    with pytest.raises(ValueError, match=r"\[short\] has no gain"):
        load_params(write(tmp_path, short_gain=""))


@pytest.mark.parametrize("text", ["gain = 4\n", "gain = -1\n", "gain = 1.0\n", "gain = true\n", 'gain = "2"\n'])
def test_gain_outside_the_code_range_is_an_error(tmp_path, text):
    with pytest.raises(ValueError, match=r"gain (must be an integer|-?\d+ lies outside 0 to 3)"):
        load_params(write(tmp_path, long_gain=text))


def test_sections_without_gain_cannot_train():
    with pytest.raises(ValueError, match="has no gain"):
        gain_code({"ctle": 5}, "[long]")


def test_each_fibre_keeps_its_divide_and_load(tmp_path):
    params = load_params(write(tmp_path))
    assert (params["long"]["divide"], params["long"]["load"]) == (0, 3)
    assert (params["short"]["divide"], params["short"]["load"]) == (1, 2)


@pytest.mark.parametrize("key", ["divide", "load"])
def test_missing_front_end_code_is_an_error(tmp_path, key):
    kept = "".join(line + "\n" for line in SHORT_FRONT_END.splitlines() if not line.startswith(key))
    with pytest.raises(ValueError, match=rf"\[short\] has no {key}"):
        load_params(write(tmp_path, short_front_end=kept))


@pytest.mark.parametrize("text", ["divide = 4\nload = 3\n", "divide = -1\nload = 3\n", "divide = 0\nload = 4\n",
                                  "divide = 0\nload = 1.0\n", "divide = true\nload = 3\n", 'divide = 0\nload = "3"\n'])
def test_front_end_code_outside_its_range_is_an_error(tmp_path, text):
    with pytest.raises(ValueError, match=r"\.(divide|load) must be an integer from 0 to 3"):
        load_params(write(tmp_path, long_front_end=text))


def test_sections_without_load_cannot_train():
    with pytest.raises(ValueError, match="has no load"):
        mode_code({"ctle": 5, "gain": 2, "divide": 0}, "load", "[long]")
