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
SAE_AT   = 0.05e-9    # s, sense enable edge at the buffer input
STOP     = 2.75e-9    # s, Q read here where a run has not settled
MAX_STEP = 20e-12     # s, moved the sigma by 0.2 % from a 10 ps step
HOLD_PS  = 1          # ps, output latch held through the operating point
SETTLED  = 0.8        # of VDD, latch and output splits that end a run

# A run ends once every instance has settled, and the latch is held by
# sources in place of .ic. Against the full runs this moved 29 of the 1,280
# thresholds of the sense bench's 20 runs by one grid step, and no sigma by
# more than 0.010 mV.

# At ss, 1.35 V some outputs are still near VDD/2 when Q is read, so the read
# stays 2.7 ns after the sense enable edge. The edge alone 0.15 ns earlier
# moved 24 of the 64 thresholds of sample 1 there by a grid step. A 40 ps
# largest step moved the sigma of sample 1 at ss, fast mode, by 2.8 %.

# With the output latch holding 1, each instance is searched only from 4 mV
# below to 12 mV above its threshold with the latch holding 0, because the
# shift between the two was 0.25 to 7.4 mV over the five corners, and within
# 1 mV among the instances of one run. The window spans 2**7 intervals of the
# full search, so its levels fall on the same grid.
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


def settled(count, vdd):
    """Source of node settled, the count of instances whose decision is complete.

    An instance counts once its latch split times its output split exceeds
    (SETTLED * VDD)**2, which also needs Q on the side that the latch gives.
    """
    # One source per instance and a sum of steps: a single expression over
    # every instance made each iteration three times as long (ff, fast mode,
    # sample 1).
    lines = ["bsettle%d settle%d 0 v=(v(xsa%d.rn)-v(xsa%d.sn))*(v(q%d)-v(xsa%d.qb))"
             % (i, i, i, i, i, i) for i in range(count)]
    steps = ["u(v(settle%d)-%g)" % (i, (SETTLED * vdd) ** 2) for i in range(count)]
    lines.append("bsettled settled 0 v=" + steps[0])
    lines += ["+ +" + step for step in steps[1:]]
    return lines


def bisection(count, steps, vdd, prefix):
    """Control lines of one bisection by alter, from the low and high vectors."""
    lines = []
    for k in range(steps):
        for i in range(count):
            lines += [
                "let mid%d = (low%d + high%d)/2" % (i, i, i),
                "let up%d = mid%d/2" % (i, i),
                "let down%d = -mid%d/2" % (i, i),
                "alter vp%d dc = $&up%d" % (i, i),
                "alter vn%d dc = $&down%d" % (i, i),
                'echo "%slevel_%d_%d = $&mid%d"' % (prefix, i, k, i),
            ]

        lines += [
            "tran 10p %g 0 %g" % (STOP, MAX_STEP),
            "let last = length(time) - 1",
        ]
        for i in range(count):
            name = "%sq_%d_%d" % (prefix, i, k)
            lines += [
                "let %s = v(q%d)[last]" % (name, i),
                'echo "%s = $&%s"' % (name, name),
                "let bit%d = %s gt %g" % (i, name, vdd / 2),
                "let high%d = bit%d*mid%d + (1 - bit%d)*high%d" % (i, i, i, i, i),
                "let low%d = bit%d*low%d + (1 - bit%d)*mid%d" % (i, i, i, i, i),
            ]
    return lines


def deck(entry, count=COUNT, seed=SEED, span=SPAN, steps=STEPS, prior=0, header=None,
         cell=CELL, windows=None, window=None):
    """Offset deck: a bisection per instance by alter, inside its own window.

    With a window, a second bisection follows with the output latch holding
    the other state, in that window about the grid interval where each first
    search ended. Its records carry the prefix "second_".
    """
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
        "vprior prior 0 dc %g" % (vdd * prior),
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
        ]

    # Output latch state
    # Q and QB are held to the level of node prior through the operating point
    # and let go within HOLD_PS, so that altering vprior sets the state of
    # every instance for the next run. An .ic cannot be altered between runs.
    for i in range(count):
        lines += [
            "bhold_q%d q%d 0 i=(v(q%d)-v(prior))*max(0,1-time/%dp)" % (i, i, i, HOLD_PS),
            "bhold_qb%d xsa%d.qb 0 i=(v(xsa%d.qb)-v(vdd)+v(prior))*max(0,1-time/%dp)"
            % (i, i, i, HOLD_PS),
        ]
    lines += settled(count, vdd)

    # Search state
    # Every vector is created before the first run, so that it lives in the
    # constant plot and keeps its value from one transient to the next. A run
    # stops once every instance has settled, and Q is read at its last point.
    control = [".control", "set num_threads=1",
               "save settled " + " ".join("q%d" % i for i in range(count)),
               "stop when v(settled) > %g" % (count - 0.5)]
    for i, (low, high) in enumerate(windows):
        control.append("let low%d = %g" % (i, low))
        control.append("let high%d = %g" % (i, high))
        control.append("let mid%d = 0" % i)
        control.append("let up%d = 0" % i)
        control.append("let down%d = 0" % i)
        control.append("let bit%d = 0" % i)
        control.append("let edge%d = 0" % i)

    # Bisection
    # No end checks are run. An instance whose search ends against an edge of
    # its window is refused when the record is replayed.
    control += bisection(count, steps, vdd, "")

    # Second bisection, other latch state
    # The windows are those of shifted_windows, worked out in the deck.
    if window is not None:
        below, above = window
        resolution = 2 * span / 2 ** steps
        control.append("alter vprior dc = %g" % (vdd * (1 - prior)))
        for i in range(count):
            control += [
                "let edge%d = %g + floor(((low%d + high%d)/2 + %g)/%g)*%g"
                % (i, -span, i, i, span, resolution, resolution),
                "let low%d = edge%d + %g" % (i, i, below),
                "let low%d = low%d + (low%d lt %g)*(%g - low%d)" % (i, i, i, -span, -span, i),
                "let low%d = low%d + (low%d gt %g)*(%g - low%d)"
                % (i, i, i, span - (above - below), span - (above - below), i),
                "let high%d = low%d + %g" % (i, i, above - below),
            ]
        control += bisection(count, window_steps(window, span, steps), vdd, "second_")
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def decision(record, instance, step, vdd, prefix=""):
    key = "%sq_%d_%d" % (prefix, instance, step)
    if key not in record:
        raise ValueError("record has no %s" % key)
    value = record[key]
    if not math.isfinite(value) or value < -0.2 * vdd or value > 1.2 * vdd:
        raise ValueError("%s = %r is not a logic level at %g V" % (key, value, vdd))
    return 1 if value > vdd / 2 else 0


def thresholds(record, vdd, count=COUNT, span=SPAN, steps=STEPS, windows=None, prefix=""):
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
            key = "%slevel_%d_%d" % (prefix, i, k)
            if key not in record:
                raise ValueError("record has no %s" % key)
            if not abs(record[key] - middle) <= 1e-6 + 1e-5 * abs(middle):
                raise ValueError("%s = %r, the search expected %r"
                                 % (key, record[key], middle))
            if decision(record, i, k, vdd, prefix):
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

    Both searches run in one deck, so every instance keeps its mismatch draw
    and only its latch state changes. The second search runs inside a window
    about the first threshold. Where any instance ends against an edge of its
    window, it is run again over the whole range in a deck of the same seed
    and netlist.
    """
    text = deck(entry, count=count, seed=seed, header=header, cell=cell, window=WINDOW)
    record = spice.run(text, folder, name="offset")
    vdd = float(entry["vdd"])
    first = thresholds(record, vdd, count=count)
    try:
        second = thresholds(record, vdd, count=count, steps=window_steps(),
                            windows=shifted_windows(first), prefix="second_")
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
        "first_mv": [1e3 * value for value in first],
        "second_mv": [1e3 * value for value in second],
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
