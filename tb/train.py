#!/usr/bin/env python3
# Train the logic on the bit-level model
import argparse
import atexit
import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.bitlevel import FIBRES, load  # noqa: E402

# Codes of each channel mode that MODE applies, with their ranges
MODE_CODES = {"gain": (0, 3), "divide": (0, 3), "load": (0, 3)}

RTL = ("reset_sync", "word_align", "prbs7_check", "offset_cal", "dfe_lms", "seq", "regs", "sumlux_logic")
TOP = "sumlux_logic"

_build = {}


class SimulationError(RuntimeError):
    pass


def simulator():
    """Compile the RTL once per process into a folder of its own."""
    from cocotb_tools.runner import get_runner

    if "runner" not in _build:
        folder = Path(tempfile.mkdtemp(prefix="sumlux_logic_", dir=os.environ.get("SUMLUX_SIM_DIR")))
        atexit.register(shutil.rmtree, folder, ignore_errors=True)
        runner = get_runner("icarus")
        try:
            runner.build(
                sources=[ROOT / "rtl" / f"{name}.sv" for name in RTL],
                hdl_toplevel=TOP,
                build_dir=folder,
                timescale=("1ns", "1ps"),
                always=True,
                log_file=folder / "build.log",
            )
        except Exception as failure:
            log = folder / "build.log"
            detail = log.read_text() if log.is_file() else ""
            raise SimulationError(f"the RTL did not compile: {failure}\n{detail}") from failure
        _build.update(runner=runner, folder=folder)
    return _build["runner"], _build["folder"]


def mode_code(section, key, where):
    """One code of a fibre's section that MODE applies, or raise ValueError."""
    if key not in section:
        raise ValueError(f"{where} has no {key}")
    value = section[key]
    low, high = MODE_CODES[key]
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise ValueError(f"{where}.{key} must be an integer from {low} to {high}, not {value!r}")
    return value


def gain_code(section, where):
    """The summer gain code of one fibre's section, or raise ValueError."""
    return mode_code(section, "gain", where)


def check_mode_codes(section, where):
    """Raise ValueError unless the section holds the summer gain, TIA divider and load codes."""
    for key in MODE_CODES:
        mode_code(section, key, where)


def load_params(path):
    """Read model/params/<corner>.toml, each fibre's gain, divide and load codes included."""
    params = load(path)
    for fibre in FIBRES:
        check_mode_codes(params[fibre], f"{path} [{fibre}]")
    return params


def plain(value):
    """Turn numpy scalars and arrays in the parameters into JSON values."""
    if hasattr(value, "tolist"):
        return value.tolist()
    raise TypeError(f"cannot pass {value!r} to the simulation")


def simulate(testcase, case):
    """Run one cocotb test on the RTL and return what it wrote."""
    runner, folder = simulator()
    work = Path(tempfile.mkdtemp(prefix=f"{testcase}_", dir=folder))
    case_file = work / "case.json"
    result_file = work / "result.json"
    case_file.write_text(json.dumps(case, default=plain))
    environment = {
        "SUMLUX_CASE": str(case_file),
        "SUMLUX_RESULT": str(result_file),
        "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])),
        "COCOTB_LOG_LEVEL": "WARNING",
        "GPI_LOG_LEVEL": "WARNING",
    }
    try:
        runner.test(
            test_module="tb.bench",
            hdl_toplevel=TOP,
            testcase=testcase,
            build_dir=folder,
            test_dir=work,
            extra_env=environment,
            results_xml=str(work / "results.xml"),
        )
    except Exception as failure:
        raise SimulationError(f"{testcase} did not run: {failure}") from failure
    if not result_file.is_file():
        raise SimulationError(f"{testcase} wrote no result")
    return json.loads(result_file.read_text())


def train(params, fibre, seed=1, **case):
    """Run the logic from reset to READY or FAULT around the model and return its codes."""
    if fibre not in FIBRES:
        raise ValueError(f"fibre must be one of {FIBRES}, not {fibre!r}")
    for name in FIBRES:
        if name not in params:
            raise ValueError(f"the parameters have no [{name}] table")
        check_mode_codes(params[name], f"[{name}]")
    final = case.get("switch_to") or fibre
    if final not in FIBRES:
        raise ValueError(f"switch_to must be one of {FIBRES}, not {final!r}")
    section = params[final]
    case.setdefault("label", f"{fibre} fibre at {params.get('corner', 'an unnamed corner')}")
    result = simulate("train_case", dict(case, params=params, fibre=fibre, seed=seed))
    if not result["finished"]:
        raise SimulationError(f"the logic reached neither READY nor FAULT in {result['cycles']} cycles")
    result.update(
        fibre=final,
        pp_ua=section["pp_ua"],
        clock_phase_ps=section["phase_ps"],
        corner=params.get("corner", ""),
    )
    return result


def reset_unknowns():
    return simulate("reset_outputs", {})["reset_unknowns"]


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def codes_toml(result):
    """Lane codes first, then the record of the run."""
    lines = [f"# Codes found by the logic on the bit-level model at {result['corner']}"]
    keys = ("fibre", "pp_ua", "rdac", "ctle", "gain", "divide", "load", "tap", "thr_d0", "thr_e0", "thr_d1",
            "thr_e1", "dlev", "clock_phase_ps", "state", "fault_step", "fault_reason", "prbs_errors")
    lines += [f"{key} = {toml_value(result[key])}" for key in keys]
    lines.append("")
    lines.append("[flags]")
    lines += [f"{name} = {toml_value(value)}" for name, value in result["flags"].items()]
    lines.append("")
    lines.append("[clipped]")
    lines += [f"{name} = {toml_value(value)}" for name, value in result["clipped"].items()]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Train the logic on the bit-level model and write the codes")
    parser.add_argument("--params", required=True, help="model/params/<corner>.toml")
    parser.add_argument("--fibre", required=True, choices=FIBRES)
    parser.add_argument("--offset-ua", type=float, default=0.0)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    try:
        params = load_params(args.params)
    except (OSError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 2
    print(f"training {args.fibre} fibre at {params['corner']} from {args.params}", flush=True)
    try:
        result = train(params, args.fibre, seed=args.seed, offset_ua=args.offset_ua)
    except SimulationError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 2

    Path(args.out).write_text(codes_toml(result))
    print(f"{result['state']} after {result['cycles']} cycles: rdac {result['rdac']}, ctle {result['ctle']}, "
          f"gain {result['gain']}, divide {result['divide']}, load {result['load']}, tap {result['tap']}, "
          f"dlev {result['dlev']}, thresholds {result['thr_d0']} {result['thr_e0']} {result['thr_d1']} {result['thr_e1']}, "
          f"PRBS errors {result['prbs_errors']}", flush=True)
    print(f"codes written to {args.out}", flush=True)
    if result["state"] != "READY":
        print(f"error: FAULT at {result['fault_step']} ({result['fault_reason']})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
