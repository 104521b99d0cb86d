#!/usr/bin/env python3
# ==============================================================================
# flow.py  controller through ORFS and corner timing
# ==============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT           = Path(__file__).resolve().parent.parent
CONFIG         = ROOT / "flow" / "config.mk"
SDC            = ROOT / "flow" / "controller.sdc"
DESIGN         = "controller"
PLATFORM       = "ihp-sg13g2"
VARIANT        = "base"
FLOW_TIMEOUT   = 3600
TIMING_TIMEOUT = 600

LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# One corner's Liberty alone, so that clock latencies and the port budgets
# counted from them belong to that corner. The SPEF is read again after the
# SDC because a load set later is timed wrongly until then.
TIMING_TCL = """\
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)

set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

report_parasitic_annotation
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3

foreach {name side} {setup max hold min} {
    set slack [sta::worst_slack_cmd $side]
    if {abs($slack) > 1.0} { error "no constrained $name path" }
    puts [format "corner %s_slack_ns %.4f" $name [sta::time_sta_ui $slack]]
}
"""


class FlowError(Exception):
    pass


def note(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def run(command, log, timeout, **options):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout, **options)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran past {timeout} s, see {log}")
    if result.returncode != 0:
        raise FlowError(f"{command[0]} ended with {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def last_match(pattern, text, source):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no line matching '{pattern}' in {source}")
    return found[-1]


# ------------------------------------------------------------------ run folder
def run_folder(flow_home):
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = base.resolve() / "flow"
    if ROOT in work.parents and (ROOT / "build") not in work.parents:
        raise FlowError(f"run folder {work} lies in the source tree outside build/")
    if flow_home.resolve() in work.parents:
        raise FlowError(f"run folder {work} lies in FLOW_HOME")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    return work


# ------------------------------------------------------------------ ORFS
def run_orfs(work, flow_home):
    # The flow writes scratch files such as the extractor's totCap into its
    # working folder, so make runs in the run folder rather than in FLOW_HOME.
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}"]
    run(command, work / "orfs.log", FLOW_TIMEOUT, cwd=work)


def stage_folders(work):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return work / "logs" / tail, work / "reports" / tail, work / "results" / tail


# ------------------------------------------------------------------ violations
def violations(work):
    logs, reports, _ = stage_folders(work)
    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"missing {route_log}")
    text = route_log.read_text(errors="replace")
    for report in ("5_route_drc.rpt", "drt_antennas.log", "5_route_unrouted.rpt"):
        if not (reports / report).is_file():
            raise FlowError(f"missing {reports / report}")

    # Each detailed routing pass ends on its own count, and each antenna
    # check on its own line: the last of each is the final state.
    drc = int(last_match(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", text, route_log))
    antenna = int(last_match(r"\[INFO ANT-0002\] Found (\d+) net violations", text, route_log))
    unrouted = int(last_match(r"^Unrouted nets: (\d+)$", text, route_log))
    return {"drc_count": drc, "antenna_count": antenna, "unrouted_nets": unrouted}


# ------------------------------------------------------------------ area
def area(work):
    logs, _, _ = stage_folders(work)
    report = logs / "6_report.json"
    if not report.is_file():
        raise FlowError(f"missing {report}")
    metrics = json.loads(report.read_text())
    names = {
        "die_area_um2":  "finish__design__die__area",
        "core_area_um2": "finish__design__core__area",
        "cell_area_um2": "finish__design__instance__area__stdcell",
        "cell_count":    "finish__design__instance__count__stdcell",
    }
    figures = {}
    for figure, metric in names.items():
        value = metrics.get(metric)
        if not isinstance(value, (int, float)):
            raise FlowError(f"no {metric} in {report}")
        figures[figure] = value
    return figures


# ------------------------------------------------------------------ corner timing
def corner_timing(work, corner, liberty):
    _, _, results = stage_folders(work)
    environment = dict(os.environ,
                       CORNER_LIBERTY=str(liberty),
                       FINAL_ODB=str(results / "6_final.odb"),
                       FINAL_SPEF=str(results / "6_final.spef"),
                       CONTROLLER_SDC=str(SDC))
    for name in ("CORNER_LIBERTY", "FINAL_ODB", "FINAL_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"missing {environment[name]}")

    script = work / f"timing_{corner}.tcl"
    script.write_text(TIMING_TCL)
    log = work / f"timing_{corner}.log"
    text = run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)],
               log, TIMING_TIMEOUT, cwd=work, env=environment)

    figures = {}
    for name in ("setup", "hold"):
        value = float(last_match(rf"^corner {name}_slack_ns (\S+)$", text, log))
        if not math.isfinite(value):
            raise FlowError(f"{name} slack at {corner} is not a number in {log}")
        figures[name] = value
    return figures


# ------------------------------------------------------------------ main
def main():
    start = time.monotonic()
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    work = run_folder(flow_home)
    note(f"ORFS in {work}")
    run_orfs(work, flow_home)

    figures = violations(work)
    figures["violations"] = figures["drc_count"] + figures["antenna_count"] + figures["unrouted_nets"]

    slack = {}
    for corner, liberty in CORNERS.items():
        note(f"timing at {corner}")
        slack[corner] = corner_timing(work, corner, liberty)
    figures["setup_slack_ns"] = min(times["setup"] for times in slack.values())
    figures["hold_slack_ns"] = min(times["hold"] for times in slack.values())
    for corner, times in slack.items():
        figures[f"setup_slack_{corner}_ns"] = times["setup"]
        figures[f"hold_slack_{corner}_ns"] = times["hold"]
    figures.update(area(work))

    order = ("violations", "drc_count", "antenna_count", "unrouted_nets",
             "setup_slack_ns", "hold_slack_ns",
             "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
             "die_area_um2", "core_area_um2", "cell_area_um2", "cell_count")
    for name in order:
        value = figures[name]
        if name.endswith("_ns"):
            print(f"{name} = {value:.4f}")
        elif name.endswith("_um2"):
            print(f"{name} = {value:.1f}")
        else:
            print(f"{name} = {value}")
    note(f"done in {(time.monotonic() - start) / 60:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
