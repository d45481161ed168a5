# Block runs of the model and lane benches
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from bench.blocks import dc, pulse, slicer_noise, slicer_timing, superposition
from bench.blocks.gain import GainChoice
from bench.blocks.slice import BlockError, mean_code
from model import eye_model

# The slicer runs take two processes for part of their time, so a corner's block runs hold at
# most four at once, which lets the lane's block stage end with the slicer runs.
RUNS_AT_ONCE = 3


def run_all(jobs, follow=None):
    """Run (name, callable) jobs, at most RUNS_AT_ONCE ngspice processes at once.

    After each job ends, follow(name, results), when given, returns further jobs to run.
    """
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        futures = {pool.submit(job): name for name, job in jobs}
        results = {}
        while futures:
            done, _ = wait(futures, return_when=FIRST_COMPLETED)
            for future in done:
                name = futures.pop(future)
                if future.exception() is not None:
                    for other in futures:
                        other.cancel()
                    raise future.exception()
                results[name] = future.result()
                for later, job in (follow(name, results) if follow else ()):
                    futures[pool.submit(job)] = later
        return results


def model_tap(pulse_result, dc_result, fibre, vdd):
    """Tap code that the model's eye centre gives, from a fibre's pulse and dc runs."""
    t, shape = pulse.response(pulse_result.data["pulse.dat"], fibre)
    tap_mv = dc.tap_step(dc_result, vdd)
    instant = eye_model.eye_centre(t, shape, tap_mv)
    cursors = eye_model.cursors_at(t, shape, instant)
    return eye_model.tap_code(cursors[eye_model.PRE + 1], tap_mv)


def slicer_noise_figures(setting, folder):
    figures = slicer_noise.measure(setting, folder)
    for name in ("noise_mv", "offset_mv"):
        if name not in figures or not np.isfinite(figures[name]):
            raise BlockError(f"the slicer noise run gave no {name}")
    return figures


def slicer_timing_figures(setting, folder, loop=True):
    figures = slicer_timing.measure(setting, folder, loop)
    needed = ("aperture_ps", "sample_delay_ps", "thr_lsb_mv") + (("tap_loop_ps",) if loop else ())
    for name in needed:
        if name not in figures or not np.isfinite(figures[name]):
            raise BlockError(f"the slicer block run gave no {name}")
    return figures


def measure(setting, folder, modes, loop=True):
    """Every block figure that the model needs at this corner.

    With loop true it adds the tap loop and tapped pulse, and the superposition pulses, which
    start once a fibre's pulse and dc runs give the model's tap.
    """
    folder = Path(folder)
    vdd = setting.vdd
    feedback = superposition.feedback_devices(Path(setting.netlist).read_text())

    # Start the longest run first, and the gain choice of each fibre. The fibre's own runs
    # follow once its gain is chosen.
    choices = {fibre: GainChoice(fibre, mode) for fibre, mode in modes.items()}
    jobs = [("slicer_blocks", lambda: slicer_timing_figures(setting, folder / "slicer_blocks", loop))]
    jobs.append(("slicer_noise", lambda: slicer_noise_figures(setting, folder / "slicer_noise")))
    jobs += [choice.job(setting, folder, feedback) for choice in choices.values()]
    tapped = next(iter(modes))

    def fibre_runs(fibre):
        mode = choices[fibre].mode
        return [(f"pulse_{fibre}", lambda: pulse.run(setting, fibre, mode, folder / f"pulse_{fibre}")),
                (f"dc_{fibre}", lambda: dc.run(setting, mode, folder / f"dc_{fibre}", feedback))]

    # Once a fibre's pulse and dc runs have ended, run its superposition pulses parked at the
    # model's tap, and for the first fibre the tapped pulse at that tap. A test tap fixed in
    # codes outgrew the pulse at low light and drove the decisions after the one.
    taps = {}

    def follow(name, results):
        later = []
        if name.startswith("level_"):
            choice = choices[name.split("_")[1]]
            choice.judge(results.pop(name))
            if choice.done:
                print(choice.report(), flush=True)
                later += fibre_runs(choice.fibre)
            else:
                later.append(choice.job(setting, folder, feedback))
        for fibre in modes if loop else ():
            if fibre in taps or f"pulse_{fibre}" not in results or f"dc_{fibre}" not in results:
                continue
            mode = choices[fibre].mode
            taps[fibre] = model_tap(results[f"pulse_{fibre}"], results[f"dc_{fibre}"], fibre, vdd)
            if fibre == tapped:
                later.append((f"pulse_{fibre}_tap", lambda fibre=fibre, mode=mode: pulse.run(
                    setting, fibre, mode, folder / f"pulse_{fibre}_tap", pulse.pulse_tap(taps[fibre]))))
            for case in superposition.CASES:
                for height in ("full", "quarter"):
                    later.append((f"superposition_{fibre}_{case}_{height}",
                                  lambda fibre=fibre, mode=mode, case=case, height=height: superposition.run_pulse(
                                      setting, fibre, mode, case, height, folder / f"superposition_{fibre}",
                                      taps[fibre], feedback)))
        return later

    results = run_all(jobs, follow)

    # Keep the DC tap step of each fibre's gain code for the model. The step at
    # the sampling instant from the pulse runs is reported beside it, because
    # the model gave a worse lane agreement at two corners when it used that one.
    sample_delay = results["slicer_blocks"]["sample_delay_ps"] * 1e-12
    figures = {"slicer_noise": results["slicer_noise"], "slicer_blocks": results["slicer_blocks"]}
    if loop:
        code = pulse.pulse_tap(taps[tapped])
        figures["tap_pulse_mv"], ones = pulse.tap_in_lane(results[f"pulse_{tapped}"].data["pulse.dat"],
                                                          results[f"pulse_{tapped}_tap"].data["pulse.dat"], tapped,
                                                          sample_delay, code, vdd)
        print(f"tapped pulse: {tapped} fibre at tap {code}, ones decided at bits"
              f" {', '.join(f'{bit:+d}' for bit in ones)} from the main cursor", flush=True)
    for fibre in modes:
        mode = choices[fibre].mode
        run = results[f"dc_{fibre}"]
        t, shape = pulse.response(results[f"pulse_{fibre}"].data["pulse.dat"], fibre)
        light, level = dc.static_curve(run)
        if np.interp(1.0, light, level) - np.interp(0.0, light, level) < np.max(shape):
            raise BlockError(f"the {fibre} fibre's static curve rises by less than one bit's pulse")
        figures[fibre] = dict(dc.figures(run, mode), t=t, pulse_mv=shape, tap_mv=dc.tap_step(run, vdd),
                              frontend_noise_mv=dc.noise_figure(run.data), curve_light=light, curve_mv=level,
                              curve_rdac=mean_code(mode["pp_ua"]), m2_curve_ua=dc.feedback_current(run, len(feedback)),
                              mode=mode, gain_steps=choices[fibre].steps)
        if loop:
            figures[fibre]["superposition_tap"] = taps[fibre]
            figures[fibre]["superposition_pulses"] = {
                (case, height): results[f"superposition_{fibre}_{case}_{height}"]
                for case in superposition.CASES for height in ("full", "quarter")}
    return figures
