# ------------------------------------------------------------------------------
# flow.py   stock OpenROAD flow of the calibration logic
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from mastic.channel import fail, report, run_folder

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
POWER_SCRIPT = ROOT / "flow" / "power.tcl"
CORES = 2
CORNERS = ("slow", "fast")
VARIABLES = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OPENROAD_EXE"] + [
    f"{corner.upper()}_{kind}" for corner in CORNERS for kind in ("LIB_FILES", "RCX_RULES")]

# Power is taken at typical, from the kit's own view and nominal extraction rules
KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
TYPICAL_LIB = KIT_ROOT / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
TYPICAL_RULES = KIT_ROOT / "libs.tech" / "openlane" / "rules.openrcx.sky130A.nom.calibre"
TYPICAL_SUPPLY = 1.8
POWER_MODES = ("asleep", "awake")

# OpenSTA prints INF for a slack when no path was timed. A slack this large
# is taken the same way.
NO_PATHS = 1e29

VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
VARIABLE_LINE = re.compile(r"^([A-Z_]+): (.*)$", re.MULTILINE)
CELL_LINE = re.compile(r"^cell (\S+)$", re.MULTILINE)
REGISTER_LINE = re.compile(r"^register (\S+)$", re.MULTILINE)
CLOCK_GATE_LINE = re.compile(r"^clock_gate (\S+)$", re.MULTILINE)
MODE_LINE = re.compile(r"^mode (\S+)$", re.MULTILINE)
ACTIVITY_LINE = re.compile(r"^clock_activity (\S+) (\S+)$", re.MULTILINE)
TOTAL_POWER_LINE = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.MULTILINE)

# The three copies of the logic's voted bits, named after their registers
VOTED_REGISTER = re.compile(r"^voted_[abc]\[\d+\]")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: cannot be read ({error.strerror})") from None


def flow_variables(text, names):
    """Values that ORFS prints for its print-NAME targets."""
    found = dict(VARIABLE_LINE.findall(text))
    values = {}
    for name in names:
        value = found.get(name, "").strip()
        if not value:
            raise FlowError(f"the flow gives no value for {name}")
        values[name] = value
    return values


def route_violations(text):
    """Violation count after the last pass of the detailed router."""
    lines = [line for line in text.splitlines() if "DRT-0199" in line]
    if not lines:
        raise FlowError("the detailed router's log gives no violation count")
    match = VIOLATIONS_LINE.search(lines[-1])
    if not match:
        raise FlowError(f"the router's last count cannot be read: {lines[-1].strip()}")
    return int(match.group(1))


def listed_violations(text):
    """Violations listed in the router's DRC report, which is empty when clean."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def worst_slacks(text):
    """Setup (max) and hold (min) slack of one corner's report, in ns."""
    slacks = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in slacks:
            raise FlowError(f"the report gives the {kind} slack twice")
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise FlowError(f"the {kind} slack '{value}' is not a number") from None
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"the report gives no {kind} slack")
        if not math.isfinite(slacks[kind]) or abs(slacks[kind]) >= NO_PATHS:
            raise FlowError(f"no {kind} path was timed")
    return slacks


def netlist_counts(text):
    """Cells, flops, flops of the voted copies and clock gates listed in one
    corner's report."""
    cells = CELL_LINE.findall(text)
    registers = REGISTER_LINE.findall(text)
    gates = CLOCK_GATE_LINE.findall(text)
    if not cells:
        raise FlowError("the report lists no cells")
    if not registers:
        raise FlowError("the report lists no registers")
    for kind, names in (("cell", cells), ("register", registers)):
        if len(set(names)) != len(names):
            raise FlowError(f"the report lists a {kind} twice")
    if not set(registers) <= set(cells):
        raise FlowError("the report lists a register that is not among its cells")
    if not set(gates) <= set(cells):
        raise FlowError("the report lists a clock gate that is not among its cells")
    voted = sum(1 for name in registers if VOTED_REGISTER.match(name))
    return {"cells": len(cells), "flops": len(registers), "voted_flops": voted,
            "clock_gates": len(gates)}


def power_modes(text, flops):
    """Total power in watts and the flops clocked, for each mode of the power report.

    Every flop must be listed once in each mode, and every one must be
    clocked awake, or the report cannot show which flops sleep."""
    parts = MODE_LINE.split(text)
    modes = {}
    for mode, body in zip(parts[1::2], parts[2::2]):
        if mode in modes:
            raise FlowError(f"the power report gives the mode {mode} twice")
        totals = TOTAL_POWER_LINE.findall(body)
        if len(totals) != 1:
            raise FlowError(f"the power report gives {len(totals)} totals for {mode}")
        activities = ACTIVITY_LINE.findall(body)
        names = [name for name, _ in activities]
        if len(set(names)) != len(names) or len(names) != flops:
            raise FlowError(f"the power report lists {len(names)} clock activities for {mode}, "
                            f"not one for each of {flops} flops")
        try:
            total = float(totals[0][3])
            clocked = sum(1 for _, density in activities if float(density) > 0)
        except ValueError:
            raise FlowError(f"the power report of {mode} holds a value that is not a number") \
                from None
        if not math.isfinite(total) or total <= 0:
            raise FlowError(f"the total power of {mode} is {total}")
        modes[mode] = {"power": total, "clocked": clocked}
    for mode in POWER_MODES:
        if mode not in modes:
            raise FlowError(f"the power report has no mode {mode}")
    if modes["awake"]["clocked"] != flops:
        raise FlowError(f"only {modes['awake']['clocked']} of {flops} flops are clocked awake")
    return modes


def same_counts(counts):
    """The netlist counts, which every corner must give alike."""
    if not counts:
        raise FlowError("no corner listed the netlist")
    first = next(iter(counts.values()))
    for corner, found in counts.items():
        if found != first:
            raise FlowError(f"the netlist counts at {corner}, {found}, differ from {first}")
    return first


def worst(values):
    """Corner and value of the smallest slack."""
    if not values:
        raise FlowError("no corner was timed")
    corner = min(values, key=values.get)
    return corner, values[corner]


# ------------------------------------------------------------------------------
# Tool runs
# ------------------------------------------------------------------------------

def run_logged(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run([str(part) for part in command], stdout=stream,
                                stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    return result.returncode


def make_command(flow_home, work):
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={CORES}"]


def time_corner(folder, openroad, odb, corner, variables):
    timing_report = folder / f"timing_{corner}.rpt"
    timing_report.unlink(missing_ok=True)
    env = dict(os.environ,
               TIMING_CORNER=corner,
               TIMING_LIB=variables[f"{corner.upper()}_LIB_FILES"],
               TIMING_RULES=variables[f"{corner.upper()}_RCX_RULES"],
               TIMING_ODB=str(odb),
               TIMING_SDC=str(SDC),
               TIMING_SPEF=str(folder / f"timing_{corner}.spef"),
               TIMING_REPORT=str(timing_report))
    log = folder / f"timing_{corner}.log"
    command = [openroad, "-no_init", "-no_splash", "-threads", CORES, "-exit", TIMING_SCRIPT]
    status = run_logged(command, log, env)
    if status:
        raise FlowError(f"timing at {corner} stopped with exit {status}, see {log}")
    text = read_report(timing_report)
    return worst_slacks(text), netlist_counts(text)


def power_run(folder, openroad, odb):
    """Power report of the routed block at typical, asleep and awake."""
    power_report = folder / "power_typical.rpt"
    power_report.unlink(missing_ok=True)
    for needed in (TYPICAL_LIB, TYPICAL_RULES):
        if not needed.is_file():
            raise FlowError(f"{needed} is missing")
    env = dict(os.environ,
               POWER_LIB=str(TYPICAL_LIB),
               POWER_RULES=str(TYPICAL_RULES),
               POWER_ODB=str(odb),
               POWER_SDC=str(SDC),
               POWER_SPEF=str(folder / "power_typical.spef"),
               POWER_REPORT=str(power_report))
    log = folder / "power_typical.log"
    command = [openroad, "-no_init", "-no_splash", "-threads", CORES, "-exit", POWER_SCRIPT]
    status = run_logged(command, log, env)
    if status:
        raise FlowError(f"the power run stopped with exit {status}, see {log}")
    return read_report(power_report)


def main():
    folder = run_folder().resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)

    try:
        # Stock flow
        log = folder / "flow.log"
        status = run_logged(make_command(flow_home, work) + ["finish"], log)
        if status:
            raise FlowError(f"the flow stopped with exit {status}, see {log}")

        printed = subprocess.run(make_command(flow_home, work)
                                 + [f"print-{name}" for name in VARIABLES],
                                 capture_output=True, text=True, cwd=ROOT)
        if printed.returncode:
            raise FlowError(f"the flow's variables cannot be printed: {printed.stderr.strip()}")
        variables = flow_variables(printed.stdout, VARIABLES)

        # Routing violations
        violations = route_violations(read_report(Path(variables["LOG_DIR"]) / "5_2_route.log"))
        listed = listed_violations(read_report(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"))
        if listed != violations:
            raise FlowError(f"the router counts {violations} violations and its report "
                            f"lists {listed}")

        # Timing, one corner a session
        odb = Path(variables["RESULTS_DIR"]) / "6_final.odb"
        if not odb.is_file():
            raise FlowError(f"{odb} is missing")
        setup, hold, counts = {}, {}, {}
        for corner in CORNERS:
            slacks, counts[corner] = time_corner(folder, variables["OPENROAD_EXE"], odb, corner,
                                                 variables)
            setup[corner], hold[corner] = slacks["max"], slacks["min"]
            print(f"{corner}: setup slack {setup[corner]:.4f} ns, "
                  f"hold slack {hold[corner]:.4f} ns", file=sys.stderr)
        _, setup_slack = worst(setup)
        _, hold_slack = worst(hold)
        netlist = same_counts(counts)
        if netlist["clock_gates"] != 1:
            raise FlowError(f"the routed netlist holds {netlist['clock_gates']} clock gates, "
                            f"not one")

        # Power at typical
        modes = power_modes(power_run(folder, variables["OPENROAD_EXE"], odb), netlist["flops"])
    except FlowError as error:
        fail(str(error))

    report("setup_slack_ns", setup_slack)
    report("hold_slack_ns", hold_slack)
    report("violations", violations)
    report("cells", netlist["cells"])
    report("flops", netlist["flops"])
    report("voted_flops", netlist["voted_flops"])
    report("clock_gates", netlist["clock_gates"])
    report("free_clock_flops", modes["asleep"]["clocked"])
    report("logic_standby_ua", modes["asleep"]["power"] / TYPICAL_SUPPLY, 1e6)
    report("logic_awake_ua", modes["awake"]["power"] / TYPICAL_SUPPLY, 1e6)


if __name__ == "__main__":
    main()
