#!/usr/bin/env python3
"""Sumlux logic through the stock OpenROAD flow"""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flow import reports  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# Wire spread of Metal1 to Metal5 (min, target, max) in the SG13G2 Process
# Specification, Rev. 1.2: sheet resistance in mOhm/sq (Section 2.13) and
# area capacitance in aF/um2 (Section 2.17)
SHEET_RESISTANCE = {
    "Metal1": (85, 110, 135),
    "Metal2": (73, 88, 103),
    "Metal3": (73, 88, 103),
    "Metal4": (73, 88, 103),
    "Metal5": (73, 88, 103),
}
AREA_CAPACITANCE = {
    "Metal1 to Activ": (49, 59, 69),
    "Metal1 to substrate": (31, 37, 43),
    "Metal1 to Metal2": (54, 68, 82),
    "Metal2 to Metal3": (54, 68, 82),
    "Metal3 to Metal4": (54, 68, 82),
    "Metal4 to Metal5": (54, 68, 82),
}


def spread(table):
    """Lowest and highest ratio to the target over the table"""
    return (min(low / target for low, target, _ in table.values()),
            max(high / target for _, target, high in table.values()))


# Wire R and C factors on the flow's extraction, max RC at slow and min RC at fast
# The platform's RCX rules are the kit's nominal deck, with the metals at the
# target sheet resistance. Each corner takes the widest ratio to the target
# over the layers (135/110 and 82/68 at slow, 85/110 and 54/68 at fast). The
# specification gives no spread of the coupling capacitance, so the area
# figures scale it too. Via cuts come from the tech LEF at 20 ohm, the maximum
# of Section 2.14, and are scaled with the wires, so fast keeps them near
# 15 ohm against a minimum of 5 ohm.
WIRE_RC = {
    "slow": (spread(SHEET_RESISTANCE)[1], spread(AREA_CAPACITANCE)[1]),
    "fast": (spread(SHEET_RESISTANCE)[0], spread(AREA_CAPACITANCE)[0]),
}
FIGURES = ("period_ns", "derate_pct", "setup_slack_slow_ns", "hold_slack_slow_ns",
           "setup_slack_fast_ns", "hold_slack_fast_ns", "violations")


def fail(message):
    print(f"flow: FAIL {message}", flush=True)
    sys.exit(1)


def run_logged(command, log, env, cwd):
    with open(log, "w") as out:
        return subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                              env=env, cwd=cwd).returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default_work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") \
        else ROOT / "build" / "flow"
    parser.add_argument("--work", type=Path, default=default_work)
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    args = parser.parse_args()

    # Check the tools
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not hold the flow's Makefile")
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            fail(f"{tool} not on PATH")
    work = args.work.resolve()
    if (work == ROOT or ROOT in work.parents) and (ROOT / "build") not in work.parents:
        fail(f"{work} lies in the repository outside build/")
    if work in ROOT.parents or work == Path(flow_home).resolve() \
            or Path(flow_home).resolve() in work.parents:
        fail(f"{work} would hold the repository or the flow's own files")

    # Start from an empty work folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Copy the sources, so that edits during the run cannot reach it
    sources = work / "sources"
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        fail("no rtl/*.sv")
    (sources / "rtl").mkdir(parents=True)
    (sources / "flow").mkdir()
    for path in rtl:
        shutil.copy2(path, sources / "rtl")
    sdc = sources / "flow" / "sumlux_logic.sdc"
    shutil.copy2(FLOW / "sumlux_logic.sdc", sdc)
    print(f"flow: {len(rtl)} RTL files and the SDC copied to {sources}", flush=True)
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(args.cores), WORK_HOME=str(work),
               SUMLUX_SOURCES=str(sources))
    make = ["make", "-f", str(Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={FLOW / 'config.mk'}"]

    # Run the stages in turn
    started = time.monotonic()
    for stage in STAGES:
        print(f"flow: {stage}", flush=True)
        stage_start = time.monotonic()
        log = work / f"make_{stage}.log"
        if run_logged(make + [stage], log, env, work) != 0:
            tail = log.read_text(errors="replace").splitlines()[-20:]
            print("\n".join(tail))
            fail(f"stage {stage} failed, see {log}")
        print(f"flow: {stage} done in {time.monotonic() - stage_start:.0f} s", flush=True)

    # Time the routed database at each corner
    base = work / "results" / "ihp-sg13g2" / "sumlux_logic" / "base"
    route_logs = work / "logs" / "ihp-sg13g2" / "sumlux_logic" / "base"
    route_reports = work / "reports" / "ihp-sg13g2" / "sumlux_logic" / "base"
    for needed in (base / "6_final.odb", base / "6_final.spef"):
        if not needed.is_file():
            fail(f"{needed} missing")
    sta = {}
    try:
        nominal = reports.read_text(base / "6_final.spef")
        for corner, liberty in LIBERTY.items():
            resistance, capacitance = WIRE_RC[corner]
            spef = work / f"sta_{corner}.spef"
            scaled, nets = reports.scale_spef(nominal, resistance, capacitance)
            spef.write_text(scaled)
            print(f"flow: timing at {corner}, wire R x{resistance:.3f} and C x{capacitance:.3f} "
                  f"on {nets} nets", flush=True)
            sta_env = dict(env,
                           SUMLUX_CORNER=corner,
                           SUMLUX_LIB=str(Path(flow_home) / "platforms" / "ihp-sg13g2" / "lib" / liberty),
                           SUMLUX_ODB=str(base / "6_final.odb"),
                           SUMLUX_SPEF=str(spef),
                           SUMLUX_SDC=str(sdc))
            log = work / f"sta_{corner}.log"
            status = run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")],
                                log, sta_env, work)
            if status != 0:
                fail(f"timing at {corner} failed, see {log}")
            sta[corner] = reports.sta_figures(reports.read_text(log), corner)

        # Count what routing left
        print("flow: reading route reports", flush=True)
        route_log = reports.read_text(route_logs / "5_2_route.log")
        drc = reports.route_violations(route_log, reports.read_text(route_reports / "5_route_drc.rpt"))
        antenna = reports.antenna_violations(route_log)
        figures = reports.flow_figures(sta, drc, antenna)
    except reports.ReportError as error:
        fail(str(error))

    print(f"flow: {drc} DRC, {antenna} antenna, "
          f"{int(max(sta['slow']['unrouted_nets'], sta['fast']['unrouted_nets']))} unrouted, "
          f"{time.monotonic() - started:.0f} s in all", flush=True)
    for name in FIGURES:
        print(f"{name} = {figures[name]:g}")


if __name__ == "__main__":
    main()
