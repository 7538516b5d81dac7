# ------------------------------------------------------------------------------
# crossings.py          block benches at the range crossings
# ------------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

from bazlow import spice

# name: (process, temperature, supply, fast mode, res and cap)
CROSSINGS = {
    "ss_cold_1v35":     ("ss", -40, 1.35, 0, None),
    "ff_hot_1v35":      ("ff", 125, 1.35, 0, None),
    "ff_cold_1v98":     ("ff", -40, 1.98, 1, None),
    "sf_cold_1v62":     ("sf", -40, 1.62, 1, None),
    "fs_cold_1v62":     ("fs", -40, 1.62, 1, None),
    "ff_high_hot_1v98":  ("ff", 125, 1.98, 1, "high"),
    "ff_high_cold_1v98": ("ff", -40, 1.98, 1, "high"),
    "ff_high_hot_1v35":  ("ff", 125, 1.35, 0, "high"),
    "ff_high_cold_1v35": ("ff", -40, 1.35, 0, "high"),
}

BENCHES = ("snm", "write", "blocks", "control", "sense")

# Cells of the sense bench's netlist, as signoff would list them
SENSE_CELLS = ["cells/halfcell_c0.sp", "cells/halfcell_c1.sp", "cells/halfcell_c2.sp",
               "cells/halfcell_c3.sp", "cells/precharge.sp", "cells/write_driver.sp",
               "cells/sense_amp.sp", "cells/row_decoder.sp", "cells/wordline_clamp.sp",
               "build/synth/controller.sp"]
SEED = 1


def corner_arguments(process, temp, vdd, rescap):
    arguments = ["--corner", process, "--vdd", "%g" % vdd, "--temp", "%g" % temp]
    if rescap:
        arguments += ["--res", rescap, "--cap", rescap]
    return arguments


def sense_environment(name, process, temp, vdd, fast, rescap, folder, column):
    """SIGNOFF_* settings for the sense bench outside signoff."""
    entry = dict(spice.corner(process), vdd=vdd, temp=temp)
    if rescap:
        entry.update(res=rescap, cap=rescap)
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(entry, mismatch=True) + ".option seed=%d\n" % SEED)
    parts = [(spice.ROOT / path).read_text() for path in SENSE_CELLS]
    parts.append(Path(column).read_text())
    netlist = folder / "netlist.spice"
    netlist.write_text("\n".join(parts))
    environment = dict(os.environ)
    environment.update({
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": process, "SIGNOFF_PROCESS": process,
        "SIGNOFF_VDD": "%g" % vdd, "SIGNOFF_TEMP": "%g" % temp, "SIGNOFF_SEED": str(SEED),
        "SIGNOFF_FAST": str(fast),
    })
    return environment


def commands(name, folder, column):
    process, temp, vdd, fast, rescap = CROSSINGS[name]
    corner = corner_arguments(process, temp, vdd, rescap)
    base = Path(folder) / name
    python = [sys.executable, "-m"]
    return {
        "snm": (python + ["bazlow.snm", "report"] + corner + ["--folder", str(base / "snm")], None),
        "write": (python + ["bazlow.snm", "write"] + corner + ["--folder", str(base / "write")], None),
        "blocks": (python + ["bazlow.blocks"] + corner + ["--folder", str(base / "blocks")], None),
        "control": (python + ["bazlow.control_timing"] + corner
                    + ["--fast", str(fast), "--folder", str(base / "control")], None),
        "sense": (python + ["bazlow.sense"],
                  sense_environment(name, process, temp, vdd, fast, rescap, base / "sense", column)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bazlow.crossings")
    parser.add_argument("crossing", choices=sorted(CROSSINGS))
    parser.add_argument("--bench", choices=BENCHES, action="append")
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--column", default="generated/slow_column.sp",
                        help="netlist of the drawn column, such as its extraction")
    args = parser.parse_args(argv)
    status = 0
    for bench, (command, environment) in commands(args.crossing, args.folder, args.column).items():
        if args.bench and bench not in args.bench:
            continue
        print("## %s %s" % (args.crossing, bench), flush=True)
        code = subprocess.call(command, cwd=spice.ROOT, env=environment)
        print("## %s %s exit %d" % (args.crossing, bench, code), flush=True)
        status = status or code
    return status


if __name__ == "__main__":
    sys.exit(main())
