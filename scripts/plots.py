#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py          datasheet figures from the model and the benches
# ------------------------------------------------------------------------------

import argparse
import glob
import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# Run as a file, the script still takes bazlow from this checkout
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bazlow import snm
from bazlow.netlist import COLUMNS, CONFIGS

CORNERS = ("tt", "ss", "ff", "sf", "fs")
MODES = ("fast", "low")
DELAY_CORNER = "ss"
LEAK_TEMPS = (125, 25)
LEAK_SERIES = (("hybrid", "hybrid array"), ("lvt", "all-lvt array"), ("periphery", "periphery"))
BENCH_FIGURES = (("hybrid_na", "hybrid"), ("lvt_na", "lvt"))
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

SIZE_INCHES = (6, 4)
DPI = 100


class InputError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def number(value, label, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError("%s is %r, not a finite number" % (label, value))
    if positive and value <= 0:
        raise InputError("%s is %g and cannot go on a log axis" % (label, value))
    return float(value)


def field(table, key, label):
    if not isinstance(table, dict) or key not in table:
        raise InputError("%s has no %s" % (label, key))
    return table[key]


def read_model(path):
    path = Path(path)
    if not path.is_file():
        raise InputError("no model file %s" % path)
    try:
        entries = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError("%s is not JSON: %s" % (path, error)) from None
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise InputError("%s is not a list of settings" % path)
    return entries


def setting(entries, corner, mode, path):
    found = [entry for entry in entries
             if entry.get("corner") == corner and entry.get("mode") == mode]
    if len(found) != 1:
        raise InputError("%s holds %d entries for %s in %s mode, not one"
                         % (path, len(found), corner, mode))
    return found[0]


def at_temp(table, temp, label):
    # Older model files write the temperature key as "125.0"
    if isinstance(table, dict):
        for key, value in table.items():
            try:
                if float(key) == temp:
                    return value
            except ValueError:
                continue
    raise InputError("%s has no entry at %g C" % (label, temp))


def read_leak_log(path):
    path = Path(path)
    if not path.is_file():
        raise InputError("no leak bench log %s" % path)
    printed = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            printed[match[1].lower()] = match[2]
    figures = {}
    for name, key in BENCH_FIGURES:
        if name not in printed:
            raise InputError("%s has no line '%s = number'" % (path, name))
        try:
            value = float(printed[name])
        except ValueError:
            raise InputError("%s prints %s = %s" % (path, name, printed[name])) from None
        figures[key] = number(value, "%s in %s" % (name, path), positive=True)
    return figures


def butterfly_samples(pattern, config):
    """(read SNM, sample folder name, curve a, curve b) of every folder matching pattern."""
    folders = sorted(Path(name) for name in glob.glob(pattern) if Path(name).is_dir())
    if not folders:
        raise InputError("no folder matches %s" % pattern)
    samples = []
    for folder in folders:
        path = folder / snm.BENCH_CURVES
        scale, columns = snm.read_columns(path)
        sweep = columns[scale]
        curve_a = (sweep, snm.column(columns, "v(a_%s)" % config, path))
        curve_b = (sweep, snm.column(columns, "v(b_%s)" % config, path))
        try:
            margin = snm.read_snm(curve_a, curve_b)
        except ValueError as error:
            raise InputError("%s: %s" % (path, error)) from None
        samples.append((margin, folder.name, curve_a, curve_b))
    return samples


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def finish(figure, title, run, tag, out):
    figure.suptitle(title, fontsize=11)
    figure.text(0.01, 0.01, "%s (%s)" % (run, tag), fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def delay_curves(entries, path):
    """{mode: (vdd, temp, {configuration: delay of each column})} at the delay corner."""
    curves = {}
    for mode in MODES:
        entry = setting(entries, DELAY_CORNER, mode, path)
        label = "%s %s entry of %s" % (DELAY_CORNER, mode, path)
        delays = field(entry, "read_delay_ps", label)
        by_config = {}
        for config in CONFIGS:
            values = field(delays, config, label + " read_delay_ps")
            if not isinstance(values, list) or len(values) != COLUMNS:
                raise InputError("%s read_delay_ps %s is not a list of %d delays"
                                 % (label, config, COLUMNS))
            by_config[config] = [number(value, "%s read delay of %s" % (label, config))
                                 for value in values]
        curves[mode] = (number(field(entry, "vdd", label), label + " vdd"),
                        number(field(entry, "temp", label), label + " temp"), by_config)
    return curves


def leakage_series(entries, path):
    """Supply of each corner, and {temperature: {series: current at each corner}}."""
    rows = [setting(entries, corner, "fast", path) for corner in CORNERS]
    labels = ["%s fast entry of %s" % (corner, path) for corner in CORNERS]
    supplies = [number(field(row, "vdd", label), label + " vdd")
                for row, label in zip(rows, labels)]
    series = {}
    for temp in LEAK_TEMPS:
        tables = [(at_temp(field(row, "leakage_na", label), temp, label + " leakage_na"),
                   "%s leakage_na at %g C" % (label, temp)) for row, label in zip(rows, labels)]
        series[temp] = {key: [number(field(table, key, label), "%s %s" % (label, key),
                                     positive=True) for table, label in tables]
                        for key, _ in LEAK_SERIES}
    return supplies, series


def read_delay(args):
    curves = delay_curves(read_model(args.model), args.model)
    figure, axes = plt.subplots(1, len(MODES), figsize=SIZE_INCHES)
    for axis, mode in zip(axes, MODES):
        vdd, temp, by_config = curves[mode]
        for config, values in by_config.items():
            axis.plot(range(COLUMNS), values, marker=".", linewidth=1, label=config)
        axis.set_title("%s mode, %.2f V, %g C" % (mode, vdd, temp), fontsize=9)
        axis.set_xlabel("column")
        axis.set_xticks(range(0, COLUMNS, 3))
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("read delay (ps)")
    axes[0].legend(fontsize=8)
    finish(figure, "Read delay by column at %s" % DELAY_CORNER, args.run, "model", args.out)


def leakage(args):
    supplies, series = leakage_series(read_model(args.model), args.model)
    bench = read_leak_log(args.leak_log) if args.leak_log else None
    ticks = ["%s\n%.2f V" % pair for pair in zip(CORNERS, supplies)]
    figure, axes = plt.subplots(1, len(LEAK_TEMPS), sharey=True, figsize=SIZE_INCHES)
    for axis, temp in zip(axes, LEAK_TEMPS):
        colours = {}
        for key, name in LEAK_SERIES:
            line, = axis.plot(range(len(CORNERS)), series[temp][key], marker="o", linewidth=1,
                              label=name)
            colours[key] = line.get_color()
        if bench and temp == 125:
            for key, value in bench.items():
                axis.plot([CORNERS.index("tt")], [value], marker="*", markersize=11,
                          linestyle="none", color=colours[key], markeredgecolor="black",
                          markeredgewidth=0.5)
            axis.plot([], [], marker="*", linestyle="none", color="white",
                      markeredgecolor="black", label="leak bench, tt (extracted)")
        axis.set_yscale("log")
        axis.set_xticks(range(len(CORNERS)), ticks, fontsize=8)
        axis.set_title("%g C" % temp, fontsize=9)
        axis.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("standby current (nA)")
    axes[0].legend(fontsize=7)
    finish(figure, "Standby current at the fast-mode supply", args.run, "model", args.out)


def butterfly(args):
    samples = butterfly_samples(args.curves, args.config)
    worst = min(samples, key=lambda sample: sample[0])
    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    for sample in samples:
        if sample is not worst:
            draw(axis, sample, "0.65", 0.6)
    draw(axis, worst, "tab:red", 1.5, "worst, %s" % worst[1])
    axis.set_aspect("equal")
    axis.set_xlabel("qb (V)")
    axis.set_ylabel("q (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.03, 1))
    title = "Read butterfly of %s, %d samples, worst read SNM %.1f mV" \
        % (args.config, len(samples), 1e3 * worst[0])
    finish(figure, title, args.run, "schematic", args.out)


def draw(axis, sample, colour, width, label=None):
    _, _, (sweep, a), (_, b) = sample
    axis.plot(sweep, a, color=colour, linewidth=width, label=label)
    axis.plot(b, sweep, color=colour, linewidth=width)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/plots.py")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action in (("read-delay", read_delay), ("leakage", leakage),
                         ("butterfly", butterfly)):
        command = commands.add_parser(name)
        command.set_defaults(action=action)
        command.add_argument("--run", required=True, help="run that made the figures")
        command.add_argument("--out", required=True, help="PNG to write")
        if name == "butterfly":
            command.add_argument("--curves", required=True,
                                 help="glob of sample folders holding %s" % snm.BENCH_CURVES)
            command.add_argument("--config", required=True, choices=CONFIGS)
        else:
            command.add_argument("--model", required=True, help="model.json of make model")
        if name == "leakage":
            command.add_argument("--leak-log", help="ngspice log of the leak bench at tt, 125 C")
    args = parser.parse_args(argv)

    try:
        args.action(args)
    except (OSError, ValueError) as error:
        print("plots: %s" % error, file=sys.stderr)
        return 1
    print("plots: wrote %s" % args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
