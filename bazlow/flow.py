# ------------------------------------------------------------------------------
# flow.py          controller through the stock OpenROAD flow
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from bazlow import logic, spice

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
NETLIST = ROOT / "build" / "synth" / "controller.v"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
STAGE = Path("sky130hd") / "controller" / "base"
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
SLACK = re.compile(r"^(setup|hold)_slack_ns = (\S+)\s*$")
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\(")
CELL = re.compile(r"^cell (\S+) (\S+)$")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def route_violations(text):
    """Violations after the last detailed-route iteration of a 5_2_route log."""
    counts = []
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        match = VIOLATIONS.match(line)
        if not match:
            raise FlowError("unparsed line in the route log: %r" % line)
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the route log has no violation count")
    if "Design has unrouted nets" in text:
        raise FlowError("the route log reports unrouted nets")
    return counts[-1]


def slacks(text):
    """Setup and hold slack in ns from a slack.tcl log."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(("setup_slack_ns", "hold_slack_ns")):
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowError("unparsed line in the slack log: %r" % line)
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError("slack is not a number: %r" % line) from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError("no constrained path behind %r" % line)
        if match.group(1) in found:
            raise FlowError("slack printed twice: %r" % line)
        found[match.group(1)] = value
    for check in ("setup", "hold"):
        if check not in found:
            raise FlowError("the slack log has no %s slack" % check)
    for path_type in ("max", "min"):
        if "Path Type: %s" % path_type not in text:
            raise FlowError("the slack log has no %s path" % path_type)
    return found["setup"], found["hold"]


def hand_cells(text):
    """Name and cell of every hand-instantiated cell in a synthesized netlist."""
    cells = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match and not re.fullmatch(r"_\d+_", match.group(2)):
            cells[match.group(2).lstrip("\\")] = match.group(1)
    if not cells:
        raise FlowError("the netlist has no hand-instantiated cells")
    return cells


def check_schematic(netlist_text, spice_text):
    """Raise unless the controller subcircuit holds the netlist's cells."""
    try:
        logic.same_cells(logic.instances(netlist_text), logic.spice_cells(spice_text))
    except logic.BenchError as error:
        raise FlowError(str(error)) from None


def check_kept(netlist_text, slack_text):
    """Raise unless every hand-instantiated cell is routed with its own cell."""
    routed = {}
    for line in slack_text.splitlines():
        match = CELL.match(line)
        if match:
            routed[re.sub(r"\\(.)", r"\1", match.group(1))] = match.group(2)
    missing = []
    for name, cell in hand_cells(netlist_text).items():
        if routed.get(name) != cell:
            missing.append("%s (%s, routed %s)" % (name, cell, routed.get(name)))
    if missing:
        raise FlowError("hand-instantiated cells changed: " + ", ".join(missing))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, log, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=env, cwd=ROOT)
    if result.returncode != 0:
        raise FlowError("%s failed (exit %d), see %s" % (command[0], result.returncode, log))


def environment():
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            raise FlowError("%s is not set" % name)
    return env


def flow(work, netlist):
    env = environment()
    if not netlist.is_file():
        raise FlowError("no synthesized netlist at %s (make synth)" % netlist)
    schematic = env.get("SIGNOFF_NETLIST")
    if schematic:
        check_schematic(netlist.read_text(), Path(schematic).read_text())
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Place and route
    command = ["make", "-C", env["FLOW_HOME"], "--no-print-directory",
               "DESIGN_CONFIG=%s" % (FLOW / "config.mk"),
               "WORK_HOME=%s" % work,
               "CONTROLLER_NETLIST=%s" % netlist,
               "NUM_CORES=1",
               "route"]
    start = spice.child_seconds()
    run(command, work / "flow.log", env)
    cpu = spice.child_seconds() - start

    route_log = work / "logs" / STAGE / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError("no detailed-route log at %s" % route_log)
    if not (work / "reports" / STAGE / "5_route_drc.rpt").is_file():
        raise FlowError("no detailed-route DRC report")
    violations = route_violations(route_log.read_text())

    # Slack, one corner at a time
    routed = work / "results" / STAGE / "5_route.odb"
    if not routed.is_file():
        raise FlowError("no routed database at %s" % routed)
    library = Path(env["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    setup, hold = [], []
    for corner, liberty in CORNERS.items():
        log = work / ("slack_%s.log" % corner)
        corner_env = dict(env, CORNER_LIB=str(library / liberty), ROUTED_ODB=str(routed),
                          CONTROLLER_SDC=str(FLOW / "controller.sdc"),
                          RCX_RULES=str(Path(env["FLOW_HOME"]) / "platforms" / "sky130hd"
                                        / "rcx_patterns.rules"))
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
             str(FLOW / "slack.tcl")], log, corner_env)
        text = log.read_text()
        check_kept(netlist.read_text(), text)
        corner_setup, corner_hold = slacks(text)
        setup.append(corner_setup)
        hold.append(corner_hold)
        print("%s corner: setup %.3f ns, hold %.3f ns" % (corner, corner_setup, corner_hold))

    return violations, min(setup), min(hold), cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") \
        else ROOT / "build" / "flow" / "controller"
    parser.add_argument("--work", type=Path, default=default)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    args = parser.parse_args(argv)

    try:
        violations, setup, hold, cpu = flow(args.work.resolve(), args.netlist.resolve())
    except FlowError as error:
        print("flow: %s" % error, file=sys.stderr)
        return 1
    print("flow CPU time %.1f s" % cpu)
    print("route_violations = %d" % violations)
    print("setup_slack_ns = %.4f" % setup)
    print("hold_slack_ns = %.4f" % hold)
    return 0


if __name__ == "__main__":
    sys.exit(main())
