# ------------------------------------------------------------------------------
# spice.py          kit model headers and batch ngspice runs
# ------------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bazlow.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# The hs compatibility mode keeps one copy of each binned model card instead of
# one per instance, which cuts set-up time by about ten on the kit's models.
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"

# KLU gave the same waveforms as the default sparse solver on every deck it
# was compared on, at 1.6 to 2.4 times the speed on the whole macro.
SOLVER = ".option klu"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def corner(name, **override):
    entry = dict(corners()[name])
    entry.update(override)
    return entry


def add_corner_arguments(parser):
    parser.add_argument("--corner", required=True, choices=sorted(corners()))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--res", choices=("low", "nom", "high"))
    parser.add_argument("--cap", choices=("low", "nom", "high"))


def corner_of(arguments):
    """Corner entry of a command line, with its supply and temperature overrides."""
    override = {}
    if arguments.vdd is not None:
        override["vdd"] = arguments.vdd
    if arguments.temp is not None:
        override["temp"] = arguments.temp
    for key in ("res", "cap"):
        if getattr(arguments, key, None) is not None:
            override[key] = getattr(arguments, key)
    return corner(arguments.corner, **override)


# ------------------------------------------------------------------------------
# Model header
# ------------------------------------------------------------------------------

def header(entry, mismatch=False):
    process = entry["process"]
    res = entry.get("res", "nom")
    cap = entry.get("cap", "nom")
    rescap = "res_%s__cap_%s" % (
        {"nom": "typical"}.get(res, res), {"nom": "typical"}.get(cap, cap))
    lines = [
        ".param MC_MM_SWITCH=%d" % (1 if mismatch else 0),
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        ".include %s/continuous/parameters_fet_%s.spice" % (KIT, process),
        ".include %s/continuous/parameters_res_%s.spice" % (KIT, res),
        ".include %s/continuous/parameters_cap_%s.spice" % (KIT, cap),
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(".include %s/continuous/models_%s.spice" % (KIT, part))
    lines += [
        ".include %s/corners/%s.spice" % (KIT, process),
        ".include %s/corners/%s/specialized_cells.spice" % (KIT, process),
        ".include %s/rescap/%s.spice" % (KIT, rescap),
        ".include %s/rescap/%s__lin.spice" % (KIT, rescap),
        ".temp %g" % entry["temp"],
        ".param vdd=%g" % entry["vdd"],
    ]
    return "\n".join(lines) + "\n"


def control_tail(saved, data):
    """Control section that runs the deck's analysis and writes saved vectors to data."""
    vectors = " ".join(saved)
    return [".control", "set num_threads=1", "save %s" % vectors, "run",
            "wrdata %s %s" % (data, vectors), ".endc", ".end"]


def breakpoints(windows, spacing_ns, name="grid"):
    """Source that puts a breakpoint every spacing_ns through each (begin, end) window.

    ngspice has no step limit that changes with time, so the corners of this
    source, on a node of its own, hold the step short where it matters and
    leave it to the truncation error control elsewhere.
    """
    points, level = ["0 0"], 0
    for begin, end in windows:
        count = int(round((end - begin) / spacing_ns))
        for index in range(count + 1):
            level = 1 - level
            points.append("%.4fn %d" % (begin + index * spacing_ns, level))
    lines = ["v%s %s 0 pwl(" % (name, name)]
    for start in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[start:start + 8]))
    lines[-1] += ")"
    return lines


# ------------------------------------------------------------------------------
# Stored data
# ------------------------------------------------------------------------------

# A storage node is tied to its level by a 1 S conductance that fades out over
# the first picosecond, so that the operating point is the one an .ic would
# give. ngspice walks every circuit node for each .ic node on every operating
# point iteration, which took 80 to 460 s a run on the array decks.
HOLD_PS = 1


def hold(name, node, level):
    """Source that sets node to level at time zero and is open after HOLD_PS."""
    return "bhold_%s %s 0 i=(v(%s)-%s)*max(0,1-time/%dp)" % (name, node, node, level, HOLD_PS)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(deck, folder, name="run"):
    """Run one deck in its own folder and return the figures it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / (name + ".sp")
    title, _, body = deck.partition("\n")
    path.write_text("%s\n%s\n%s" % (title, SOLVER, body))
    log = folder / (name + ".log")
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", path.name], cwd=folder,
                               stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if code != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|failed!", text, re.M):
        raise RuntimeError("ngspice failed on %s, see %s" % (path, log))
    return figures(text)


def child_seconds():
    """CPU time of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
