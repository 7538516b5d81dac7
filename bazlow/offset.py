# ------------------------------------------------------------------------------
# offset.py          sense-amplifier input offset by Monte Carlo
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import statistics
import sys
from pathlib import Path

from bazlow import spice

CELL = spice.ROOT / "cells" / "sense_amp.sp"
STANDARD_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
                  / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice")

COUNT    = 32         # instances, each its own mismatch draw
SEED     = 1301
SPAN     = 0.064      # V, search range is -SPAN to +SPAN
STEPS    = 10         # bisection steps over the whole range
BITLINE  = 30e-15     # F, bitline estimate on each input
SOURCE   = 1e6        # ohm, keeps the inputs floating through one decision
SAE_AT   = 0.2e-9     # s, sense enable edge at the buffer input
SAMPLE   = 2.9e-9     # s, Q read just before the end of each run
STOP     = 3.0e-9
MAX_STEP = 20e-12     # s, moved the sigma by 0.2 % from a 10 ps step

# With the output latch holding 1, each instance is searched only from 4 mV
# below to 12 mV above its threshold with the latch holding 0, because the
# shift between the two was 0.25 to 7.4 mV at ss and ff. The window spans 2**7
# intervals of the full search, so its levels fall on the same grid.
WINDOW   = (-0.004, 0.012)

SEED_LINE   = re.compile(r"^\s*\.options?\b.*\bseed\s*=", re.M | re.I)
SUPPLY_LINE = re.compile(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", re.M | re.I)


class OutsideWindow(ValueError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def models(entry, seed, header=None):
    """Model lines with mismatch, from the kit or from a given header text.

    A given header keeps its own seed. The seed argument is added only where
    the header sets none, so that the draws follow the run that supplied it.
    """
    if header is None:
        return spice.header(entry, mismatch=True) + ".option seed=%d\n" % seed
    if not re.search(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*1\b", header, re.M | re.I):
        raise ValueError("the header does not switch mismatch on")
    supply = SUPPLY_LINE.search(header)
    if supply and abs(float(supply.group(1)) - float(entry["vdd"])) > 1e-6:
        raise ValueError("the header sets vdd = %s, the corner %g V"
                         % (supply.group(1), float(entry["vdd"])))
    text = header if header.endswith("\n") else header + "\n"
    if not SEED_LINE.search(text):
        text += ".option seed=%d\n" % seed
    return text


def search_windows(windows, span, count):
    """Each instance's search window, the whole range where none is given."""
    windows = windows or [(-span, span)] * count
    if len(windows) != count:
        raise ValueError("%d search windows for %d instances" % (len(windows), count))
    return windows


def deck(entry, count=COUNT, seed=SEED, span=SPAN, steps=STEPS, prior=0, header=None,
         cell=CELL, windows=None):
    """Offset deck: a bisection per instance by alter, inside its own window."""
    if count < 2:
        raise ValueError("at least two instances are needed for a sigma")
    windows = search_windows(windows, span, count)
    vdd = float(entry["vdd"])
    lines = [
        "* sense amplifier offset, %s, %g C, %g V, %d instances"
        % (entry["process"], entry["temp"], vdd, count),
        models(entry, seed, header),
        ".include %s" % STANDARD_CELLS,
        ".include %s" % cell,
        "",
        "vdd  vdd  0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "vcm  cm   0 {vdd}",
        "vsae sae_in 0 pwl(0 0 %g 0 %g {vdd})" % (SAE_AT, SAE_AT + 50e-12),
        "xsae sae_in 0 0 vdrv vdrv sae sky130_fd_sc_hd__buf_8",
    ]

    # Instances
    # Each input is a bitline capacitance fed from its level source through a
    # large resistor, so the line floats and takes its own kickback.
    for i in range(count):
        lines += [
            "vp%d sp%d cm dc 0" % (i, i),
            "vn%d sn%d cm dc 0" % (i, i),
            "rp%d sp%d bl%d %g" % (i, i, i, SOURCE),
            "rn%d sn%d blb%d %g" % (i, i, i, SOURCE),
            "cp%d bl%d 0 %g" % (i, i, BITLINE),
            "cn%d blb%d 0 %g" % (i, i, BITLINE),
            "xsa%d sae bl%d blb%d q%d vdd 0 sense_amp" % (i, i, i, i),
            "xld%d q%d 0 0 vdrv vdrv ld%d sky130_fd_sc_hd__buf_1" % (i, i, i),
            ".ic v(q%d)=%g v(xsa%d.qb)=%g" % (i, vdd * prior, i, vdd * (1 - prior)),
        ]

    # Search state
    # Every vector is created before the first run, so that it lives in the
    # constant plot and keeps its value from one transient to the next.
    control = [".control", "set num_threads=1",
               "save sae " + " ".join("q%d" % i for i in range(count))]
    for i, (low, high) in enumerate(windows):
        control.append("let low%d = %g" % (i, low))
        control.append("let high%d = %g" % (i, high))
        control.append("let mid%d = 0" % i)
        control.append("let up%d = 0" % i)
        control.append("let down%d = 0" % i)
        control.append("let bit%d = 0" % i)

    # Bisection
    # No end checks are run. An instance whose search ends against an edge of
    # its window is refused when the record is replayed.
    for k in range(steps):
        for i in range(count):
            control += [
                "let mid%d = (low%d + high%d)/2" % (i, i, i),
                "let up%d = mid%d/2" % (i, i),
                "let down%d = -mid%d/2" % (i, i),
                "alter vp%d dc = $&up%d" % (i, i),
                "alter vn%d dc = $&down%d" % (i, i),
                'echo "level_%d_%d = $&mid%d"' % (i, k, i),
            ]
        control.append("tran 10p %g 0 %g" % (STOP, MAX_STEP))
        for i in range(count):
            control += [
                "meas tran q_%d_%d find v(q%d) at=%g" % (i, k, i, SAMPLE),
                "let bit%d = q_%d_%d gt %g" % (i, i, k, vdd / 2),
                "let high%d = bit%d*mid%d + (1 - bit%d)*high%d" % (i, i, i, i, i),
                "let low%d = bit%d*low%d + (1 - bit%d)*mid%d" % (i, i, i, i, i),
            ]
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def decision(record, instance, step, vdd):
    key = "q_%d_%d" % (instance, step)
    if key not in record:
        raise ValueError("record has no %s" % key)
    value = record[key]
    if not math.isfinite(value) or value < -0.2 * vdd or value > 1.2 * vdd:
        raise ValueError("%s = %r is not a logic level at %g V" % (key, value, vdd))
    return 1 if value > vdd / 2 else 0


def thresholds(record, vdd, count=COUNT, span=SPAN, steps=STEPS, windows=None):
    """Each instance's offset in V, replayed from the decisions the deck printed.

    A search that never turned at one edge of its window leaves the threshold
    possibly outside the window, and raises OutsideWindow. An inverted output
    always ends so.
    """
    windows = search_windows(windows, span, count)
    offsets = []
    for i, (low, high) in enumerate(windows):
        for k in range(steps):
            middle = (low + high) / 2
            key = "level_%d_%d" % (i, k)
            if key not in record:
                raise ValueError("record has no %s" % key)
            if not abs(record[key] - middle) <= 1e-6 + 1e-5 * abs(middle):
                raise ValueError("%s = %r, the search expected %r"
                                 % (key, record[key], middle))
            if decision(record, i, k, vdd):
                high = middle
            else:
                low = middle
        first, last = windows[i]
        if low == first or high == last:
            raise OutsideWindow("instance %d does not flip inside %.4g to %.4g mV, or its "
                                "output is inverted" % (i, first * 1e3, last * 1e3))
        offsets.append((low + high) / 2)
    return offsets


def summary(offsets):
    """Mean and sample sigma, both in mV."""
    if len(offsets) < 2:
        raise ValueError("at least two offsets are needed for a sigma")
    values = [1e3 * value for value in offsets]
    return statistics.fmean(values), statistics.stdev(values)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def search(entry, folder, name, prior, windows, steps, count, seed, header, cell):
    text = deck(entry, count=count, seed=seed, steps=steps, prior=prior, header=header,
                cell=cell, windows=windows)
    record = spice.run(text, folder, name=name)
    return thresholds(record, float(entry["vdd"]), count=count, steps=steps, windows=windows)


def shifted_windows(offsets, span=SPAN, steps=STEPS, window=WINDOW):
    """Windows of the second search, on the grid of the first and inside the range."""
    resolution = 2 * span / 2 ** steps
    below, above = window
    windows = []
    for value in offsets:
        # lower edge of the interval the first search ended in
        edge = -span + math.floor((value + span) / resolution) * resolution
        low = min(max(edge + below, -span), span - (above - below))
        windows.append((low, low + above - below))
    return windows


def window_steps(window=WINDOW, span=SPAN, steps=STEPS):
    ratio = (window[1] - window[0]) / (2 * span / 2 ** steps)
    found = round(math.log2(ratio))
    if found < 1 or abs(2 ** found - ratio) > 1e-6 * ratio:
        raise ValueError("the second search window is not a power of two of the grid")
    return found


def measure_detail(entry, folder, count=COUNT, seed=SEED, header=None, cell=CELL):
    """Offsets in mV with the output latch holding 0 and then 1 before each decision.

    Both decks carry the same seed and the same netlist, so every instance keeps
    its mismatch draw and only its latch history changes. The second search
    runs inside a window about the first threshold, and over the whole range
    again where any instance ends against an edge of its window.
    """
    first = search(entry, folder, "offset_prior0", 0, None, STEPS, count, seed, header, cell)
    try:
        second = search(entry, folder, "offset_prior1", 1, shifted_windows(first),
                        window_steps(), count, seed, header, cell)
    except OutsideWindow:
        second = search(entry, folder, "offset_prior1_full", 1, None, STEPS, count, seed,
                        header, cell)
    offsets = [500 * (low + high) for low, high in zip(first, second)]
    steps = [1e3 * (high - low) for low, high in zip(first, second)]
    mean, sigma = summary([value / 1e3 for value in offsets])
    return {
        "mean_mv": mean,
        "sigma_mv": sigma,
        "hysteresis_mv": statistics.fmean(steps),
        "worst_mv": max(offsets, key=abs),
        "offsets_mv": offsets,
    }


def measure(entry, folder, count=COUNT, seed=SEED, header=None, cell=CELL):
    """Run the offset decks in folder and return the mean and sigma in mV."""
    result = measure_detail(entry, folder, count=count, seed=seed, header=header, cell=cell)
    return result["mean_mv"], result["sigma_mv"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bazlow.offset")
    spice.add_corner_arguments(parser)
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--header", type=Path,
                        help="model lines to use in place of the kit header")
    args = parser.parse_args(argv)
    if args.count < COUNT:
        parser.error("--count must be at least %d" % COUNT)

    entry = spice.corner_of(args)
    header = args.header.read_text() if args.header else None
    result = measure_detail(entry, args.folder, count=args.count, seed=args.seed,
                            header=header)
    print("offset_sigma_mv = %.3f" % result["sigma_mv"])
    print("offset_mean_mv = %.3f" % result["mean_mv"])
    print("offset_hysteresis_mv = %.3f" % result["hysteresis_mv"])
    print("offset_worst_mv = %.3f" % result["worst_mv"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
