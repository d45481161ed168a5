# Slice dc deck figures
import numpy as np
import pytest

from bench import spice
from bench.blocks import dc
from bench.blocks.slice import BlockError, code_pins

VDD = 1.2


class Logged:
    """Stands for an ngspice result: named values as its log printed them."""

    def __init__(self, values):
        self.values = values
        self.folder = "test"

    def measure(self, name):
        if name not in self.values:
            raise spice.SpiceError(f"measure {name} missing")
        return self.values[name]


def sweep_log(gain=3.0, lsb=2.4, zero=100.0, codes=(35, 43), light=dc.LIGHT_STEP_UA):
    """Slicer input in V at each code and with extra light, from a linear front end."""
    def slicer(code, extra=0.0):
        return gain * (zero - code * lsb + extra) * 1e-3
    values = {}
    for index, code in enumerate(codes):
        values[f"code{index}"] = code
        values[f"sweep{index}"] = slicer(code)
        values[f"other{index}"] = slicer(code)
    values["lit"] = slicer(codes[-1], light)
    return values


def test_dc_figures_recover_gain_lsb_and_zero():
    figures = dc.figures(Logged(sweep_log()), {"pp_ua": 200.0})
    assert figures["gain_mv_per_ua"] == pytest.approx(3.0)
    assert figures["lsb_ua"] == pytest.approx(2.4)
    assert figures["zero_ua"] == pytest.approx(100.0)


def test_dc_figures_other_values():
    figures = dc.figures(Logged(sweep_log(gain=1.5, lsb=2.0, zero=140.0, codes=(66, 74))), {"pp_ua": 400.0})
    assert figures["gain_mv_per_ua"] == pytest.approx(1.5)
    assert figures["lsb_ua"] == pytest.approx(2.0)
    assert figures["zero_ua"] == pytest.approx(140.0)


def test_dc_figures_reject_wrong_polarity():
    with pytest.raises(BlockError):
        dc.figures(Logged(sweep_log(gain=-3.0)), {"pp_ua": 200.0})
    with pytest.raises(BlockError):
        dc.figures(Logged(sweep_log(lsb=-2.4)), {"pp_ua": 200.0})


def test_dc_figures_fail_on_a_missing_value():
    values = sweep_log()
    del values["lit"]
    with pytest.raises(spice.SpiceError):
        dc.figures(Logged(values), {"pp_ua": 200.0})


def tap_log(step_even=1.0, step_odd=1.0, steer_even=VDD, steer_odd=VDD):
    """Averages of both halves without and with the tap, its sign bit set."""
    sign_even = 1 if steer_even > VDD / 2 else -1
    sign_odd = 1 if steer_odd > VDD / 2 else -1
    values = {"evenoff": 0.030, "oddoff": 0.031}
    values["evenon"] = values["evenoff"] + sign_even * step_even * dc.TAP_CODE * 1e-3
    values["oddon"] = values["oddoff"] + sign_odd * step_odd * dc.TAP_CODE * 1e-3
    for state in ("off", "on"):
        values.update({f"steereven{state}": steer_even, f"steerodd{state}": steer_odd})
    return values


def test_tap_step_per_code_per_side():
    assert dc.tap_step(Logged(tap_log()), VDD) == pytest.approx(1.0)
    assert dc.tap_step(Logged(tap_log(2.0, 2.0, 0.0, VDD)), VDD) == pytest.approx(2.0)


def test_tap_step_fails_on_sign_metastability_or_mismatch():
    values = tap_log()
    values["evenon"], values["oddon"] = values["evenoff"] - 0.02, values["oddoff"] - 0.02
    with pytest.raises(BlockError):
        dc.tap_step(Logged(values), VDD)
    with pytest.raises(BlockError):
        dc.tap_step(Logged(tap_log(steer_even=0.6)), VDD)
    values = tap_log()
    values["steeroddon"] = 0.0
    with pytest.raises(BlockError):
        dc.tap_step(Logged(values), VDD)
    with pytest.raises(BlockError):
        dc.tap_step(Logged(tap_log(1.0, 1.3)), VDD)
    with pytest.raises(BlockError):
        dc.tap_step(Logged(tap_log(1.3, 1.0)), VDD)


def test_noise_figure_integrates_to_the_stop_frequency():
    f = np.logspace(6, np.log10(dc.NOISE_DECK_STOP), 200)
    data = {"noise.dat": {"frequency": f, "onoise_spectrum": np.full_like(f, 1e-9)}}
    rms = dc.noise_figure(data)
    assert rms == pytest.approx(1e-9 * np.sqrt(dc.NOISE_STOP - f[0]) * 1e3, rel=1e-6)


def test_noise_figure_fails_on_a_garbled_record():
    f = np.logspace(6, 10.3, 50)
    with pytest.raises(BlockError):
        dc.noise_figure({"noise.dat": {"frequency": f}})
    with pytest.raises(ValueError):
        dc.noise_figure({"noise.dat": {"frequency": f, "onoise_spectrum": np.full_like(f, np.nan)}})


def test_dc_pins_put_rdac_and_tap_on_sources():
    codes = {"rdac": 79, "ctle": 9, "gain": 2, "divide": 0, "load": 3, "tap": 0, "thr_d0": 0, "thr_e0": 0, "thr_d1": 0,
             "thr_e1": 0}
    pins = dc.dc_pins(codes)
    assert pins[:8] == [f"rb{bit}" for bit in range(8)]
    assert pins[8:12] == ["vdd", "vss", "vss", "vdd"]
    assert pins[12:18] == [f"tb{bit}" for bit in range(6)]
    assert pins[18] == "vdd"
    assert len(pins) == len(code_pins(codes))


def run_params(text):
    return dict(line.split()[1].split("=", 1) for line in text.splitlines() if line.startswith(".param "))


def test_run_file_holds_the_codes_either_side_of_the_floor():
    mode = {"pp_ua": 400.0, "ctle": 0, "gain": 2, "divide": 2, "load": 2}
    params = run_params(dc.run_text(mode, ["x2", "x3"], "test"))
    assert params["rdac_first"] == "62" and params["rdac_last"] == "70" and params["rdac_mean"] == "146"
    assert params["light_step"] == "0.05" and params["pp"] == "400u"
    assert float(params["noise_stop"]) == dc.NOISE_DECK_STOP


def test_run_file_lists_m2_fingers_and_an_empty_list_when_none():
    mode = dict(dc.EXAMPLE_MODE)
    assert "\nset feedback = ( x2 x3 x23 )\n" in dc.run_text(mode, ["x2", "x3", "x23"], "test")
    assert "\nset feedback = (  )\n" in dc.run_text(mode, [], "test")


def test_run_file_refuses_a_light_step_that_six_digits_would_round():
    mode = dict(dc.EXAMPLE_MODE, pp_ua=300.0)
    with pytest.raises(BlockError, match="light_step"):
        dc.run_text(mode, ["x2"], "test")
