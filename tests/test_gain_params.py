"""Summer gain codes in the model parameters"""

import pytest

from tb.train import gain_code, load_params

SECTION = """pp_ua = 200
ctle = 5
{gain}tap_start = 18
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


def write(tmp_path, long_gain="gain = 2\n", short_gain="gain = 0\n"):
    path = tmp_path / "typical.toml"
    path.write_text('corner = "typical"\n\n[long]\n' + SECTION.format(gain=long_gain)
                    + "\n[short]\n" + SECTION.format(gain=short_gain))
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
