#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_flow.py                  Stock flow and routed timing of the logic
# ------------------------------------------------------------------------------
"""Place and route lofsartwin_logic with the stock flow, then time the result.

`logic_flow.py build` runs the flow and its DRC into build/flow, and
`logic_flow.py delay` times the routed result and writes the clock-to-control
delays that the decks include to build/flow/logic_delay.spice. With no
argument the routed result is brought up to date through `make flow`, timed in
an OpenSTA session of its own, and its figures are printed as name = number.
That run fails when the delay file differs from what the timing gives.
"""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
STAGE = os.path.join("sky130hd", "lofsartwin_logic", "base")
RESULTS = os.path.join(WORK, "results", STAGE)
REPORTS = os.path.join(WORK, "reports", STAGE)
LOGS = os.path.join(WORK, "logs", STAGE)
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "constraint.sdc")
TIMING = os.path.join(ROOT, "flow", "timing.tcl")
CPU_FILE = os.path.join(WORK, "cpu_min.txt")
DELAY_FILE = os.path.join(WORK, "logic_delay.spice")

CORES = 2
CONTROL_BUDGET = 2.5
SLOW = "ss_n40C_1v60"
SLOW_HOT = "ss_100C_1v60"
FAST = "ff_n40C_1v95"
FAST_HOT = "ff_100C_1v95"
TYPICAL = "tt_025C_1v80"
CORNERS = (TYPICAL, SLOW, SLOW_HOT, FAST, FAST_HOT)
DERATED = (SLOW, SLOW_HOT, FAST, FAST_HOT)

# The decks move every control at the latest delay, so no control may leave
# more than this ahead of it at any corner.
CONTROL_SPREAD = 0.6
CONTROLS = (["track_a", "track_b", "compare_enable_a", "compare_enable_b"]
            + [f"code_a[{bit}]" for bit in range(10)]
            + [f"code_b[{bit}]" for bit in range(10)])


class FlowError(Exception):
    pass


def flow_environment():
    """Environment of a child run: one TMPDIR, and no flags of a calling make."""
    environment = dict(os.environ, TMPDIR="/tmp")
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    if "FLOW_HOME" not in environment or "PDK_ROOT" not in environment:
        raise FlowError("FLOW_HOME and PDK_ROOT must both be set")
    return environment


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read the {what} ({error})") from error


# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------

def stock_flow(environment, target, log):
    command = ["make", "-f", os.path.join(environment["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"NUM_CORES={CORES}"]
    if target:
        command.append(target)
    log.write("$ " + " ".join(command) + "\n")
    log.flush()
    finished = subprocess.run(command, cwd=ROOT, env=environment,
                              stdout=log, stderr=subprocess.STDOUT)
    if finished.returncode != 0:
        raise FlowError(f"the stock flow failed at target '{target or 'finish'}' "
                        f"(exit {finished.returncode}), see {log.name}")


def build():
    environment = flow_environment()
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(WORK, "flow.log"), "w") as log:
        stock_flow(environment, "", log)
        stock_flow(environment, "drc", log)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not os.path.isfile(os.path.join(RESULTS, name)):
            raise FlowError(f"the stock flow finished without {name}")
    cpu = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    with open(CPU_FILE, "w") as handle:
        handle.write(f"{cpu:.2f}\n")
    print(f"stock flow and DRC: {cpu:.2f} CPU minutes")


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

def drc_violations():
    path = os.path.join(REPORTS, "6_drc.lyrdb")
    try:
        items = ElementTree.parse(path).getroot().find("items")
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"cannot read the DRC report ({error})") from error
    if items is None:
        raise FlowError(f"the DRC report {path} has no items section")
    return len(items.findall("item"))


def route_violations():
    path = os.path.join(REPORTS, "5_route_drc.rpt")
    text = read_text(path, "routing violation report")
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and count == 0:
        raise FlowError(f"{path} is not empty, yet no violation in it could be read")

    metrics = json.loads(read_text(os.path.join(LOGS, "5_2_route.json"), "routing metrics"))
    try:
        errors = int(metrics["detailedroute__route__drc_errors"])
        antenna = int(metrics["detailedroute__antenna__violating__nets"])
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"the routing metrics lack a violation count ({error})") from error
    if errors != count:
        raise FlowError(f"the router counted {errors} violations, its report holds {count}")
    return count, antenna


# ------------------------------------------------------------------------------
# Timing session
# ------------------------------------------------------------------------------

def run_timing(environment, folder):
    environment = dict(environment, FLOW_RESULTS=RESULTS, FLOW_SDC=SDC,
                       TIMING_REPORTS=folder)
    for name in os.listdir(folder):
        if name.endswith(".rpt"):
            os.remove(os.path.join(folder, name))
    log_path = os.path.join(folder, "timing.log")
    with open(log_path, "w") as log:
        finished = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", TIMING],
            cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
    text = read_text(log_path, "timing log")
    if finished.returncode != 0 or re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
        raise FlowError(f"the timing session failed (exit {finished.returncode}), see {log_path}")

    setup_check = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text,
                            re.MULTILINE | re.DOTALL)
    if setup_check is None:
        raise FlowError(f"the constraint check did not run, see {log_path}")
    if setup_check.group(1).strip():
        raise FlowError("the constraints leave problems:\n" + setup_check.group(1).rstrip())
    return [line.split()[1:] for line in text.splitlines() if line.startswith("result ")]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FlowError(f"the timing session gave '{text}' for {what}")
    return value


def read_results(lines):
    slack = {}
    control = {}
    track = {}
    budget = None
    electrical = None
    for fields in lines:
        kind = fields[0]
        if kind == "unconstrained":
            raise FlowError(f"output {fields[1]} has no timed path at {fields[2]}")
        if kind == "no_fanout_limit":
            raise FlowError("the constraints set no maximum fanout, so fanout cannot be checked")
        if kind == "slack" and len(fields) == 4:
            slack[fields[1], fields[2]] = number(fields[3], f"{fields[2]} slack at {fields[1]}")
        elif kind == "control" and len(fields) == 5:
            control[fields[1], fields[2], fields[3]] = number(fields[4], f"{fields[2]} at {fields[1]}")
        elif kind == "track" and len(fields) >= 6:
            track[fields[1], fields[2], fields[3]] = (
                number(fields[4], f"{fields[2]} at {fields[1]}"), tuple(fields[5:]))
        elif kind == "control_budget" and len(fields) == 2:
            budget = number(fields[1], "the control budget")
        elif kind == "electrical" and len(fields) == 4:
            electrical = {check: int(number(text, f"the {check} violations"))
                          for check, text in zip(("slew", "capacitance", "fanout"), fields[1:])}
        elif kind != "period":
            raise FlowError(f"cannot read the timing result '{' '.join(fields)}'")

    for corner in DERATED:
        for check in ("setup", "hold"):
            if (corner, check) not in slack:
                raise FlowError(f"no {check} slack at {corner}")
    for corner in CORNERS:
        for port in CONTROLS:
            for delay in ("max", "min"):
                if (corner, port, delay) not in control:
                    raise FlowError(f"no {delay} delay to {port} at {corner}")
            for edge in ("rise", "fall"):
                if (corner, port, edge) not in track and port.startswith("track_"):
                    raise FlowError(f"no {edge} edge of {port} at {corner}")
    if budget is None:
        raise FlowError("the required time of the controls was not reported")
    if electrical is None:
        raise FlowError("the slew, capacitance and fanout checks were not reported")
    return slack, control, track, budget, electrical


def matched_track_cells(track):
    for corner in CORNERS:
        for edge in ("rise", "fall"):
            cells_a = track[corner, "track_a", edge][1]
            cells_b = track[corner, "track_b", edge][1]
            if cells_a != cells_b:
                raise FlowError(
                    f"the track outputs leave unmatched cells at {corner} ({edge}): "
                    f"track_a through {' > '.join(cells_a)}, "
                    f"track_b through {' > '.join(cells_b)}")
    return cells_a


# ------------------------------------------------------------------------------
# Delay file for the decks
# ------------------------------------------------------------------------------

def latest_delays(control):
    return {corner: max(control[corner, port, "max"] for port in CONTROLS) for corner in CORNERS}


def delay_text(latest):
    """Text of build/flow/logic_delay.spice from the latest delay of each corner."""
    rows = [
        (TYPICAL, "1.75 V to 1.85 V"),
        (FAST_HOT, "above 1.85 V, 0 C and above"),
        (FAST, "above 1.85 V, below 0 C"),
        (SLOW, f"below 1.75 V, as the {CONTROL_BUDGET:.1f} ns bound"),
        (SLOW_HOT, f"below 1.75 V, as the {CONTROL_BUDGET:.1f} ns bound"),
    ]
    lines = [
        "* Generated by flow/logic_flow.py from the routed timing. Do not edit.",
        "*" + "-" * 79,
        "* logic_delay.spice                   Routed clock-to-control at each corner",
        "*" + "-" * 79,
        "* Latest falling-edge-to-control delay of the routed logic, without derate.",
        f"* The slow corner takes the {CONTROL_BUDGET:.1f} ns bound of the constraints instead of",
        "* its routed figure, since only the bound is guaranteed. The corner is told",
        "* by its supply, and a fast one by its temperature as well.",
        "*",
        "*   Liberty corner    Routed      Taken at",
    ]
    lines += [f"*   {corner:<16}  {latest[corner]:.3f} ns    {use}" for corner, use in rows]
    lines += [
        "",
        f".param tco_typical = {latest[TYPICAL]:.3f}n",
        f".param tco_fast    = {latest[FAST_HOT]:.3f}n",
        f".param tco_slow    = {CONTROL_BUDGET:.3f}n",
        ".param tco         = {vdd < 1.75 ? tco_slow : (vdd > 1.85 ? tco_fast : tco_typical)}",
        "",
        "* cold fast corner",
        "* .param cannot see the temperature, so a run below 0 C sets the cold figure",
        "* here and rebuilds the circuit. alterparam takes a number, not an expression.",
        ".control",
        "if $temp < 0",
        f"  alterparam tco_fast = {latest[FAST]:.3f}e-9",
        "  reset",
        "end",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def timing_folder():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(WORK, "timing")
    os.makedirs(folder, exist_ok=True)
    return folder


def delay():
    environment = flow_environment()
    if not os.path.isfile(os.path.join(WORK, "flow.stamp")):
        raise FlowError("the routed result is missing; run make flow")
    _, control, _, budget, _ = read_results(run_timing(environment, timing_folder()))
    if abs(budget - CONTROL_BUDGET) > 1e-4:
        raise FlowError(f"the controls are required {budget:.4f} ns after the falling "
                        f"edge, not {CONTROL_BUDGET} ns")
    with open(DELAY_FILE, "w") as handle:
        handle.write(delay_text(latest_delays(control)))
    print(f"logic delays written to {DELAY_FILE}")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def report():
    environment = flow_environment()
    finished = subprocess.run(["make", "--no-print-directory", "flow"], cwd=ROOT,
                              env=environment, stdout=sys.stderr, stderr=subprocess.STDOUT)
    if finished.returncode != 0:
        raise FlowError("make flow failed")

    slack, control, track, budget, electrical = read_results(run_timing(environment, timing_folder()))

    # violations
    drc = drc_violations()
    route, antenna = route_violations()
    print(f"drc_violations = {drc}")
    print(f"route_violations = {route}")
    print(f"antenna_violations = {antenna}")
    for check, count in electrical.items():
        print(f"{check}_violations = {count}")
    print(f"electrical_violations = {sum(electrical.values())}")
    print(f"violations = {drc + route + antenna + sum(electrical.values())}")

    # derated slack
    if abs(budget - CONTROL_BUDGET) > 1e-4:
        raise FlowError(f"the controls are required {budget:.4f} ns after the falling "
                        f"edge, not {CONTROL_BUDGET} ns")
    print(f"control_budget_ns = {budget:.3f}")
    for corner in DERATED:
        print(f"setup_{corner.lower()}_ns = {slack[corner, 'setup']:.3f}")
        print(f"hold_{corner.lower()}_ns = {slack[corner, 'hold']:.3f}")
    # The converter runs from -40 C to 125 C, so each process takes its worse
    # temperature.
    worst = {corner: min(slack[corner, "setup"], slack[corner, "hold"]) for corner in DERATED}
    for name, corner in (("slow_cold", SLOW), ("slow_hot", SLOW_HOT), ("fast_cold", FAST), ("fast_hot", FAST_HOT)):
        print(f"slack_{name}_ns = {worst[corner]:.3f}")
    print(f"slack_slow_ns = {min(worst[SLOW], worst[SLOW_HOT]):.3f}")
    print(f"slack_fast_ns = {min(worst[FAST], worst[FAST_HOT]):.3f}")

    # falling edge to the controls, no derate
    widest = 0.0
    for corner in CORNERS:
        earliest = min(control[corner, port, "min"] for port in CONTROLS)
        latest = max(control[corner, port, "max"] for port in CONTROLS)
        print(f"control_min_{corner.lower()}_ns = {earliest:.3f}")
        print(f"control_max_{corner.lower()}_ns = {latest:.3f}")
        print(f"control_spread_{corner.lower()}_ns = {latest - earliest:.3f}")
        widest = max(widest, latest - earliest)
    print(f"control_spread_ns = {widest:.3f}")
    if widest > CONTROL_SPREAD:
        raise FlowError(f"the controls leave {widest:.3f} ns apart, more than {CONTROL_SPREAD} ns")

    # track edges, no derate
    cells = matched_track_cells(track)
    print(f"track_a and track_b both leave {' then '.join(cells)}")
    # The falling edge of track is the sampling instant.
    worst = 0.0
    sampling = 0.0
    for corner in CORNERS:
        skew = {edge: abs(track[corner, "track_a", edge][0] - track[corner, "track_b", edge][0])
                for edge in ("rise", "fall")}
        worst = max(worst, *skew.values())
        sampling = max(sampling, skew["fall"])
        print(f"track_skew_{corner.lower()}_ps = {max(skew.values()) * 1e3:.1f}")
    print(f"track_skew_ps = {worst * 1e3:.1f}")
    print(f"track_fall_skew_ps = {sampling * 1e3:.1f}")

    cpu = read_text(CPU_FILE, "CPU time of the flow").strip()
    print(f"flow_cpu_min = {number(cpu, 'the CPU time of the flow'):.2f}")

    # delay file of the decks
    written = read_text(DELAY_FILE, "delay file of the decks (run make delay)")
    if written != delay_text(latest_delays(control)):
        raise FlowError(f"{DELAY_FILE} differs from the routed timing; remove it and run make delay")
    for corner, value in latest_delays(control).items():
        print(f"tco_{corner.lower()}_ns = {value:.3f}")

    print()
    print(read_text(os.path.join(timing_folder(), f"control_{SLOW}.rpt"), "control report").rstrip())


def main():
    try:
        if sys.argv[1:] == ["build"]:
            build()
        elif sys.argv[1:] == ["delay"]:
            delay()
        elif not sys.argv[1:]:
            report()
        else:
            raise FlowError("usage: logic_flow.py [build | delay]")
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
