# ------------------------------------------------------------------------------
# snm.py          cell read SNM and write margin
# ------------------------------------------------------------------------------

import argparse
import bisect
import math
import os
import statistics
import sys
from collections import namedtuple
from pathlib import Path

from bazlow import spice
from bazlow.netlist import CONFIGS
from bazlow.records import read_map as read_cell_map

CELLS = spice.ROOT / "cells"
CELL_MAP = spice.ROOT / "generated" / "cell_map.txt"
SAMPLES = 30
SEED = 130

# Sweep steps and the bitline ramp of the write deck
READ_STEP = 0.002
WRITE_FLOOR = -0.3
WRITE_HOLD_NS = 5
WRITE_RAMP_NS = 200
WRITE_STEP_NS = 0.2

# Curve files of the sign-off bench
BENCH_CURVES = "snm_curves.txt"

MIN_POINTS = 10
ROOT2 = math.sqrt(2.0)

Spread = namedtuple("Spread", "mean sigma minus_3sigma values")


class ButterflyError(ValueError):
    pass


class NotWritten(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def numbers(values, label):
    if values is None or isinstance(values, (str, bytes)):
        raise ValueError("%s is not a sequence of numbers" % label)
    try:
        items = list(values)
    except TypeError:
        raise ValueError("%s is not a sequence of numbers" % label) from None
    result = []
    for item in items:
        if isinstance(item, (str, bytes, bool)) or item is None:
            raise ValueError("%s holds a non-numeric value %r" % (label, item))
        try:
            number = float(item)
        except (TypeError, ValueError):
            raise ValueError("%s holds a non-numeric value %r" % (label, item)) from None
        if not math.isfinite(number):
            raise ValueError("%s holds %r" % (label, number))
        result.append(number)
    if len(result) < MIN_POINTS:
        raise ValueError("%s has %d points, at least %d are needed"
                         % (label, len(result), MIN_POINTS))
    return result


def transfer_curve(curve, label):
    try:
        inputs, outputs = curve
    except (TypeError, ValueError):
        raise ValueError("%s must be a pair (input, output)" % label) from None
    inputs = numbers(inputs, label + " input")
    outputs = numbers(outputs, label + " output")
    if len(inputs) != len(outputs):
        raise ValueError("%s has %d inputs and %d outputs" % (label, len(inputs), len(outputs)))

    steps = [after - before for before, after in zip(inputs, inputs[1:])]
    if min(steps) <= 0:
        raise ValueError("%s input is not a rising sweep" % label)
    span = inputs[-1] - inputs[0]

    # A rise steeper than half the input step would fold the curve back on the
    # 45 degree axes, so it is taken as garbage rather than simulator noise.
    for step, before, after in zip(steps, outputs, outputs[1:]):
        if after - before > 0.5 * step:
            raise ValueError("%s output rises with its input, not an inverter" % label)
    if outputs[0] - outputs[-1] < 0.5 * span:
        raise ValueError("%s output swings less than half the sweep" % label)

    # A half cell has a gain below 1 at both rails and above 1 at its trip
    # point. A curve passed with its axes exchanged has it the other way round.
    edge = 0.05 * span
    if end_gain(inputs, outputs, inputs[0], inputs[0] + edge) >= 1 or \
            end_gain(inputs, outputs, inputs[-1] - edge, inputs[-1]) >= 1:
        raise ButterflyError("%s has a gain above 1 at a rail, are its axes exchanged?" % label)
    peak = max((before - after) / step
               for step, before, after in zip(steps, outputs, outputs[1:]))
    if peak <= 1:
        raise ButterflyError("%s never reaches a gain of 1" % label)
    return inputs, outputs


def end_gain(inputs, outputs, low, high):
    return (interpolate(inputs, outputs, low) - interpolate(inputs, outputs, high)) / (high - low)


def interpolate(xs, ys, x):
    index = bisect.bisect_left(xs, x)
    if index <= 0:
        return ys[0]
    if index >= len(xs):
        return ys[-1]
    x0, x1 = xs[index - 1], xs[index]
    y0, y1 = ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


# ------------------------------------------------------------------------------
# Butterfly read SNM
# ------------------------------------------------------------------------------

def butterfly_lobes(curve_a, curve_b):
    """Return the SNM of both lobes in volts, q low first, then q high.

    curve_a and curve_b are (input, output) pairs from a DC sweep of the two
    half cells of one bit cell under read, input rising from 0 to VDD. curve_a
    is the left half (input qb, output q), curve_b the right half (input q,
    output qb). The sweeps need not share their points.

    A cell that the read flips has one lobe only. The lost lobe then gets the
    negative of the narrowest gap between the curves on its side, so that a
    read-unstable cell gives a figure below zero rather than no figure.
    """
    in_a, out_a = transfer_curve(curve_a, "curve_a")
    in_b, out_b = transfer_curve(curve_b, "curve_b")

    # Butterfly plane x = q, y = qb, turned by 45 degrees. The left half is
    # mirrored. The diagonal of an axis-aligned square then lies along v.
    u_a = [(out - vin) / ROOT2 for vin, out in zip(in_a, out_a)][::-1]
    v_a = [(out + vin) / ROOT2 for vin, out in zip(in_a, out_a)][::-1]
    u_b = [(vin - out) / ROOT2 for vin, out in zip(in_b, out_b)]
    v_b = [(vin + out) / ROOT2 for vin, out in zip(in_b, out_b)]

    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if high <= low:
        raise ButterflyError("the two curves do not overlap")

    # Both curves are piecewise linear, so the widest gap lies at a vertex.
    grid = sorted(set(u for u in u_a + u_b if low <= u <= high))
    gap = [interpolate(u_a, v_a, u) - interpolate(u_b, v_b, u) for u in grid]
    tolerance = 1e-6 * (in_a[-1] - in_a[0])
    lobes = [run for run in gap_runs(gap, tolerance) if not run.tail]
    if not lobes:
        raise ButterflyError("the curves form no lobe")

    # The right half bounds the q low lobe from outside, the left half the q
    # high lobe. A weak cell may hold further small eyes between the two.
    first, last = lobes[0], lobes[-1]
    if len(lobes) == 1:
        if first.sign < 0:
            return -first.extreme / ROOT2, max(gap[first.peak:first.end]) / ROOT2
        return -min(gap[first.begin:first.peak + 1]) / ROOT2, first.extreme / ROOT2
    if first.sign > 0 or last.sign < 0:
        raise ButterflyError("the curves form no butterfly, a curve is mirrored")
    return -first.extreme / ROOT2, last.extreme / ROOT2


Run = namedtuple("Run", "sign begin end peak extreme tail")


def gap_runs(gap, tolerance):
    """Stretches of one sign of the gap between the two curves, in order.

    Near the metastable point the curves of a cold cell run almost together
    and may cross three times within a millivolt, so the sign changes only
    once the gap passes a tenth of the smaller extreme the other way. A first
    or last stretch whose gap is widest at the end of the grid is a tail, where
    the curves part beyond a stable point.
    """
    extremes = [abs(value) for value in (min(gap), max(gap)) if abs(value) > tolerance]
    if not extremes:
        return []
    band = max(tolerance, 0.1 * min(extremes))

    edges = []
    sign, begin = 0, 0
    for index, value in enumerate(gap):
        if sign == 0:
            if abs(value) > band:
                sign = 1 if value > 0 else -1
        elif sign * value < -band:
            edges.append((sign, begin, index))
            sign, begin = -sign, index
    edges.append((sign, begin, len(gap)))

    runs = []
    for number, (sign, begin, end) in enumerate(edges):
        part = [sign * value for value in gap[begin:end]]
        widest = max(range(len(part)), key=part.__getitem__)
        tail = len(edges) > 1 and (number == 0 and widest == 0 or
                                   number == len(edges) - 1 and widest == len(part) - 1)
        runs.append(Run(sign, begin, end, begin + widest, sign * part[widest], tail))
    return runs


def read_snm(curve_a, curve_b):
    """Butterfly read SNM in volts: the side of the largest square in the smaller lobe."""
    return min(butterfly_lobes(curve_a, curve_b))


# ------------------------------------------------------------------------------
# Write margin
# ------------------------------------------------------------------------------

def write_margin(bitline, q, qb):
    """Write margin in volts: the BL voltage at which q falls through qb while BL
    ramps slowly down from VDD, with WL and BLB at VDD and the cell holding q = 1.

    The three sequences are samples of one transient at the same time points.
    """
    bitline = numbers(bitline, "bitline")
    q = numbers(q, "q")
    qb = numbers(qb, "qb")
    if not len(bitline) == len(q) == len(qb):
        raise ValueError("bitline, q and qb differ in length")

    drop = bitline[0] - bitline[-1]
    if drop <= 0:
        raise ValueError("bitline does not fall")
    for before, after in zip(bitline, bitline[1:]):
        if after - before > 1e-3 * drop:
            raise ValueError("bitline rises during the ramp")
    if q[0] - qb[0] < 0.5 * drop:
        raise ValueError("the cell does not start holding q = 1")

    split = [high - low for high, low in zip(q, qb)]
    for index in range(1, len(split)):
        if split[index] <= 0:
            before, after = split[index - 1], split[index]
            fraction = before / (before - after)
            return bitline[index - 1] + fraction * (bitline[index] - bitline[index - 1])
    raise NotWritten("the cell is not written down to BL = %.3f V" % bitline[-1])


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def spread(values):
    """Mean, sample sigma and mean minus 3 sigma."""
    values = list(values)
    if len(values) < 2:
        raise ValueError("a spread needs at least two samples")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return Spread(mean, sigma, mean - 3 * sigma, values)


# ------------------------------------------------------------------------------
# Monte Carlo decks
# ------------------------------------------------------------------------------

def check_config(config):
    if config not in CONFIGS:
        raise ValueError("unknown configuration %r" % config)


def supplied(entry, vdd):
    entry = dict(entry)
    if vdd is not None:
        entry["vdd"] = vdd
    return entry


def read_deck(config, entry, vdd=None, samples=SAMPLES, seed=SEED, cells=CELLS, models=None):
    """Deck of `samples` cells, each as two open half cells on one input sweep.

    models replaces the kit header, and must switch mismatch on and set no seed.
    """
    check_config(config)
    entry = supplied(entry, vdd)
    lines = [
        "* read SNM of %s, %d cells, %s" % (config, samples, entry["name"]),
        models or spice.header(entry, mismatch=True),
        ".option seed=%d" % seed,
        ".include %s/halfcell_%s.sp" % (cells, config),
        "",
        "vdd vdd 0 {vdd}",
        "vin in 0 0",
    ]

    # Each half cell is its own mismatch draw
    for index in range(samples):
        lines.append("xa%d in a%d vdd vdd vdd 0 halfcell_%s" % (index, index, config))
        lines.append("xb%d in b%d vdd vdd vdd 0 halfcell_%s" % (index, index, config))

    nodes = " ".join("v(a%d) v(b%d)" % (index, index) for index in range(samples))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + nodes.replace("v(", "").replace(")", ""),
        "dc vin 0 %g %g" % (entry["vdd"], READ_STEP),
        "wrdata read_snm.txt " + nodes,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_deck(config, entry, vdd=None, samples=SAMPLES, seed=SEED, cells=CELLS):
    """Deck of `samples` cells written from q = 1 by one slow bitline ramp."""
    check_config(config)
    entry = supplied(entry, vdd)
    supply = entry["vdd"]
    stop = WRITE_HOLD_NS + WRITE_RAMP_NS
    lines = [
        "* write margin of %s, %d cells, %s" % (config, samples, entry["name"]),
        spice.header(entry, mismatch=True),
        ".option seed=%d" % seed,
        ".include %s/halfcell_%s.sp" % (cells, config),
        ".include %s/bitcell_%s.sp" % (cells, config),
        "",
        "vdd vdd 0 {vdd}",
        "vbl bl 0 pwl(0 %g %gn %g %gn %g)" % (supply, WRITE_HOLD_NS, supply, stop, WRITE_FLOOR),
    ]

    # BL ramps, WL and BLB stay at VDD
    for index in range(samples):
        lines.append("x%d bl vdd vdd vdd 0 bitcell_%s" % (index, config))
    for index in range(samples):
        lines.append(".ic v(x%d.q)=%g v(x%d.qb)=0" % (index, supply, index))

    nodes = " ".join("v(x%d.q) v(x%d.qb)" % (index, index) for index in range(samples))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save bl " + nodes.replace("v(", "").replace(")", ""),
        "tran %gn %gn 0 %gn" % (WRITE_STEP_NS, stop, WRITE_STEP_NS),
        "wrdata write_margin.txt v(bl) " + nodes,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_columns(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError("no curve file %s" % path)
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise ValueError("%s holds no data" % path)
    names = rows[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise ValueError("%s repeats a column name" % path)
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise ValueError("%s line %d has %d values, not %d" % (path, number, len(row), len(names)))
        for name, text in zip(names, row):
            try:
                columns[name].append(float(text))
            except ValueError:
                raise ValueError("%s line %d holds %r" % (path, number, text)) from None
    return names[0], columns


def column(columns, name, path):
    if name not in columns:
        raise ValueError("%s has no column %s" % (path, name))
    return columns[name]


def run_read_deck(config, entry, vdd, folder, samples=SAMPLES, seed=SEED, cells=CELLS,
                  models=None):
    folder = Path(folder)
    path = folder / "read_snm.txt"
    path.unlink(missing_ok=True)
    spice.run(read_deck(config, entry, vdd, samples, seed, cells, models), folder, "read_snm")
    scale, columns = read_columns(path)
    sweep = columns[scale]
    values = []
    for index in range(samples):
        curve_a = (sweep, column(columns, "v(a%d)" % index, path))
        curve_b = (sweep, column(columns, "v(b%d)" % index, path))
        try:
            values.append(read_snm(curve_a, curve_b))
        except ValueError as error:
            raise ValueError("%s sample %d in %s: %s" % (config, index, folder, error)) from None
    return spread(values)


def run_write_deck(config, entry, vdd, folder, samples=SAMPLES, seed=SEED, cells=CELLS):
    """Spread of the write margin. A cell left unwritten makes mean minus 3 sigma -inf."""
    folder = Path(folder)
    path = folder / "write_margin.txt"
    path.unlink(missing_ok=True)
    spice.run(write_deck(config, entry, vdd, samples, seed, cells), folder, "write_margin")
    scale, columns = read_columns(path)
    bitline = column(columns, "v(bl)", path)
    values = []
    unwritten = 0
    for index in range(samples):
        q = column(columns, "v(x%d.q)" % index, path)
        qb = column(columns, "v(x%d.qb)" % index, path)
        try:
            values.append(write_margin(bitline, q, qb))
        except NotWritten:
            unwritten += 1
        except ValueError as error:
            raise ValueError("%s sample %d in %s: %s" % (config, index, folder, error)) from None
    if unwritten:
        return Spread(math.nan, math.nan, -math.inf, values)
    return spread(values)


# ------------------------------------------------------------------------------
# Cell map
# ------------------------------------------------------------------------------

def configs_used(rows):
    return sorted({name for row in rows for name in row})


# ------------------------------------------------------------------------------
# Sign-off bench post script
# ------------------------------------------------------------------------------

def bench_snm(folder):
    path = Path(folder) / BENCH_CURVES
    scale, columns = read_columns(path)
    sweep = columns[scale]
    result = {}
    for config in CONFIGS:
        curve_a = (sweep, column(columns, "v(a_%s)" % config, path))
        curve_b = (sweep, column(columns, "v(b_%s)" % config, path))
        result[config] = read_snm(curve_a, curve_b)
    return result


def post(folder, cell_map):
    used = configs_used(read_cell_map(cell_map))
    snm = bench_snm(folder)
    for config in CONFIGS:
        print("read_snm_%s_mv = %.2f" % (config, 1e3 * snm[config]))
    print("read_snm_mv = %.2f" % (1e3 * min(snm[config] for config in used)))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def entries(arguments):
    override = {}
    if arguments.temp is not None:
        override["temp"] = arguments.temp
    supplies = arguments.vdd or [None]
    for vdd in supplies:
        entry = spice.corner(arguments.corner, **override)
        if vdd is not None:
            entry["vdd"] = vdd
        yield entry


def tag(entry):
    return "%s_%gV_%gC" % (entry["name"], entry["vdd"], entry["temp"])


def report(arguments):
    configs = [arguments.config] if arguments.config else list(CONFIGS)
    print("%-8s %-7s %-8s %-18s %-18s %-18s" % ("config", "vdd_v", "temp_c", "read_snm_mean_mv",
                                                 "read_snm_sigma_mv", "read_snm_3sigma_mv"))
    for entry in entries(arguments):
        for config in configs:
            folder = Path(arguments.folder) / ("read_%s_%s" % (config, tag(entry)))
            result = run_read_deck(config, entry, None, folder, arguments.samples)
            print("%-8s %-7.2f %-8g %-18.1f %-18.1f %-18.1f"
                  % (config, entry["vdd"], entry["temp"], 1e3 * result.mean, 1e3 * result.sigma,
                     1e3 * result.minus_3sigma))


def write(arguments):
    configs = [arguments.config] if arguments.config else list(CONFIGS)
    print("%-8s %-7s %-8s %-15s %-16s %-17s %-10s" % ("config", "vdd_v", "temp_c", "write_mean_mv",
                                                       "write_sigma_mv", "write_3sigma_mv", "unwritten"))
    for entry in entries(arguments):
        for config in configs:
            folder = Path(arguments.folder) / ("write_%s_%s" % (config, tag(entry)))
            result = run_write_deck(config, entry, None, folder, arguments.samples)
            print("%-8s %-7.2f %-8g %-15.1f %-16.1f %-17.1f %-10d"
                  % (config, entry["vdd"], entry["temp"], 1e3 * result.mean, 1e3 * result.sigma,
                     1e3 * result.minus_3sigma, arguments.samples - len(result.values)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bazlow.snm")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("report", "write"):
        command = commands.add_parser(name)
        command.add_argument("--corner", required=True, choices=sorted(spice.corners()))
        command.add_argument("--vdd", type=float, action="append")
        command.add_argument("--temp", type=float)
        command.add_argument("--config", choices=CONFIGS)
        command.add_argument("--samples", type=int, default=SAMPLES)
        command.add_argument("--folder", required=True)
    command = commands.add_parser("post")
    command.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    command.add_argument("--map", default=str(CELL_MAP))
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "report":
            report(arguments)
        elif arguments.command == "write":
            write(arguments)
        else:
            if not arguments.folder:
                raise ValueError("SIGNOFF_DIR is not set and no --folder was given")
            post(arguments.folder, arguments.map)
    except (OSError, ValueError, RuntimeError) as error:
        print("snm: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
