# ------------------------------------------------------------------------------
# logic.py          controller logic bench and reset test in Icarus
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from bazlow.spice import child_seconds

ROOT        = Path(__file__).resolve().parent.parent
BENCHES     = ROOT / "benches" / "logic"
NETLIST     = ROOT / "build" / "synth" / "controller.v"
SPICE       = ROOT / "build" / "synth" / "controller.sp"
RUN_FOLDER  = ROOT / "build" / "logic"
KIT_VERILOG = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
               / "sky130_fd_sc_hd" / "verilog")

MODULE     = "controller"
DELAY_CELLS = ("sky130_fd_sc_hd__dlygate4sd1_1", "sky130_fd_sc_hd__clkdlybuf4s50_1")

# The kit's delay cell models have zero delay. Each stage, fine or coarse, is
# given the Liberty tt delay of the fine cell at a light load, rounded, for
# both edges, because the bench checks the order of events, not their times.
STAGE_NS = 0.2

SDF     = "stage_delay_%s.sdf"     # one a delay cell, named by its short name
INCLUDE = "stage_delays.svh"
TIMEOUT = 300    # s, for each compile and run

# Bench tops, their sources, the figure each prints and its parameters
RUNS = (
    ("controller_bench", ("controller_model.sv", "controller_bench.sv"), "failures",
     {"STAGE_NS": STAGE_NS}),
    ("controller_reset", ("controller_reset.sv",), "reset_unknowns", {}),
)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(", re.M)


def instances(text):
    """Kit cell type and name of each instance in the controller module."""
    match = re.search(r"^\s*module\s+%s\s*\((.*?)^\s*endmodule\b" % MODULE, text, re.M | re.S)
    if not match:
        raise BenchError("no module %s in the netlist" % MODULE)
    found = INSTANCE.findall(match.group(1))
    if not found:
        raise BenchError("no kit cell in module %s" % MODULE)
    return found


def delay_stages(found):
    """(cell, instance) of every delay stage."""
    stages = [(cell, name) for cell, name in found if cell in DELAY_CELLS]
    if not stages:
        raise BenchError("no %s instance in module %s" % (" or ".join(DELAY_CELLS), MODULE))
    return stages


def sdf_name(cell):
    return SDF % cell.rsplit("__", 1)[-1]


def spice_cells(text):
    """Kit cell type of each instance in the controller subcircuit."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == MODULE:
            cells = []
        elif cells is not None and keyword == ".ends":
            if not cells:
                raise BenchError("no instance in subcircuit %s" % MODULE)
            return cells
        elif cells is not None and keyword.startswith("x"):
            cells.append(words[-1])
    raise BenchError("no complete subcircuit %s in the SPICE netlist" % MODULE)


def same_cells(found, spice):
    """Raises unless both netlists hold the same kit cells, as a multiset."""
    verilog = sorted(cell for cell, _ in found)
    if verilog != sorted(spice):
        extra = sorted(set(verilog) ^ set(spice)) or ["the counts of some cells"]
        raise BenchError("the Verilog and SPICE controllers differ in %s" % ", ".join(extra))


def sdf_text(cell, stage_ns):
    """SDF of one delay cell. Icarus rejects a file whose cell types differ
    from the annotated scope's, so each cell has its own file."""
    return ("(DELAYFILE\n"
            " (SDFVERSION \"3.0\")\n"
            " (TIMESCALE 1ns)\n"
            " (CELL (CELLTYPE \"%s\") (INSTANCE)\n"
            "  (DELAY (ABSOLUTE (IOPATH A X (%g) (%g)))))\n"
            ")\n" % (cell, stage_ns, stage_ns))


def annotate_text(stages):
    """Macro that annotates every stage below a scope."""
    # The Icarus SDF reader splits an escaped instance name at its dots, so
    # each stage is annotated as a scope of its own. An escaped name ends at
    # a space.
    lines = ["`define CONTROLLER_DELAYS(scope)"]
    for cell, name in stages:
        name = name + " " if name.startswith("\\") else name
        lines.append("    $sdf_annotate(\"%s\", scope.%s);" % (sdf_name(cell), name))
    return " \\\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def figure(text, name):
    """The count printed once as 'name = N'."""
    pattern = re.compile(r"^%s\s*=\s*(.*?)\s*$" % re.escape(name), re.M)
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError("%d lines '%s = N' in the output, expected one" % (len(found), name))
    if not re.fullmatch(r"[0-9]+", found[0]):
        raise BenchError("unreadable %s: %r" % (name, found[0]))
    return int(found[0])


def summary(text):
    """The bench's own summary lines, which start with '# '."""
    return [line for line in text.splitlines() if line.startswith("# ")]


def sdf_errors(text):
    return [line for line in text.splitlines() if line.startswith(("SDF ERROR", "SDF WARNING"))]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def call(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError("%s is not on PATH" % command[0])
    except subprocess.TimeoutExpired:
        raise BenchError("%s timed out after %d s" % (command[0], TIMEOUT))
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("%s exited with %d, see %s" % (command[0], result.returncode,
                                                         folder / log))
    return result.stdout + result.stderr


def simulate(top, sources, name, parameters, netlist, folder):
    kit = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
    missing = [str(path) for path in kit + [netlist] if not path.is_file()]
    if missing:
        raise BenchError("missing " + " ".join(missing))

    # Unused kit cells are only elaborated as libraries, because one of them
    # has a specify path that Icarus rejects.
    (folder / (top + ".vvp")).unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-gspecify", "-T", "typ", "-s", top, "-I", str(folder),
               "-o", top + ".vvp"]
    command += ["-P%s.%s=%g" % (top, key, value) for key, value in parameters.items()]
    command += [str(BENCHES / source) for source in sources] + [str(netlist)]
    for path in kit:
        command += ["-l", str(path)]
    call(command, folder, top + "_compile.log")

    output = call(["vvp", "-n", top + ".vvp"], folder, top + ".log")
    errors = sdf_errors(output)
    if errors:
        raise BenchError("%s: %s" % (top, errors[0]))
    return figure(output, name), summary(output)


def run(netlist, spice, folder):
    folder.mkdir(parents=True, exist_ok=True)
    found = instances(netlist.read_text())
    same_cells(found, spice_cells(spice.read_text()))
    stages = delay_stages(found)
    for cell in sorted({cell for cell, _ in stages}):
        (folder / sdf_name(cell)).write_text(sdf_text(cell, STAGE_NS))
    (folder / INCLUDE).write_text(annotate_text(stages))

    figures = {}
    lines = []
    errors = []
    start = child_seconds()
    for top, sources, name, parameters in RUNS:
        try:
            figures[name], printed = simulate(top, sources, name, parameters, netlist, folder)
            lines += printed
        except (BenchError, OSError) as error:
            errors.append("%s: %s" % (top, error))
    return figures, lines, errors, child_seconds() - start, len(stages)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bazlow.logic")
    parser.add_argument("--netlist", type=Path, default=NETLIST,
                        help="gate-level controller netlist")
    parser.add_argument("--spice", type=Path,
                        help="SPICE netlist of the same controller, which must hold the same "
                             "cells (default $SIGNOFF_NETLIST, or build/synth/controller.sp)")
    parser.add_argument("--folder", type=Path,
                        help="run folder (default $SIGNOFF_DIR, or build/logic)")
    args = parser.parse_args(argv)
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR") or RUN_FOLDER)
    spice = args.spice or Path(os.environ.get("SIGNOFF_NETLIST") or SPICE)

    try:
        figures, lines, errors, seconds, stages = run(args.netlist.resolve(), spice,
                                                      folder.resolve())
    except (BenchError, OSError) as error:
        print("logic: %s" % error, file=sys.stderr)
        return 1
    print("# %d delay stages at %g ns, Icarus CPU time %.1f s" % (stages, STAGE_NS, seconds))
    for line in lines:
        print(line)
    for _, _, name, _ in RUNS:
        if name in figures:
            print("%s = %d" % (name, figures[name]))
    for error in errors:
        print("logic: %s" % error, file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
