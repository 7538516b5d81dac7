# ------------------------------------------------------------------------------
# model_report.py          model tables at every corner (make model)
# ------------------------------------------------------------------------------

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from bazlow import characterize, model, records, spice
from bazlow.netlist import COLUMNS, CONFIGS, DEFAULT_KEEP

GENERATED = spice.ROOT / "generated"
CONTROLLER = spice.ROOT / "build" / "synth" / "controller.sp"
EXTRACTED = spice.ROOT / "build" / "extracted" / "slow_column.spice"
LEAVES = (["halfcell_%s" % config for config in CONFIGS]
          + ["bitcell_%s" % config for config in CONFIGS]
          + ["precharge", "write_driver", "sense_amp", "row_decoder", "wordline_clamp",
             "header", "keeper", "vcell_supply"])

CORNERS = ("tt", "ss", "ff", "sf", "fs")
MODES = {"fast": 1, "low": 0}
LOW_VDD = 1.35
LEAK_TEMPS = (125, 25)


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

def cell_netlist(path):
    """Leaf cells, the synthesized controller and the extracted drawn column in one file."""
    missing = [str(name) for name in (CONTROLLER, EXTRACTED) if not name.is_file()]
    if missing:
        raise FileNotFoundError("missing %s (make synth column-pex)" % ", ".join(missing))
    parts = [(spice.ROOT / "cells" / ("%s.sp" % leaf)).read_text() for leaf in LEAVES]
    parts += [CONTROLLER.read_text(), EXTRACTED.read_text()]
    path.write_text("\n".join(parts))
    return path


def setting(corner, mode, temp, folder):
    """Setting of a corner in a mode: the corner's supply in fast mode, 1.35 V in low mode."""
    entry = spice.corner(corner)
    if temp is not None:
        entry["temp"] = temp
    if mode == "low":
        entry["vdd"] = LOW_VDD
    folder = Path(folder) / ("%s_%s_%gC" % (corner, mode, entry["temp"]))
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(entry))
    cells = cell_netlist(folder / "cells.spice")
    return characterize.Setting(header=header, cells=cells, folder=folder,
                                process=entry["process"], vdd=entry["vdd"],
                                temp=entry["temp"], fast=MODES[mode])


# ------------------------------------------------------------------------------
# One setting
# ------------------------------------------------------------------------------

def uniform_delays(parameters):
    """{configuration: [read delay of each column]} on a row of that configuration alone."""
    delays = {}
    for config in CONFIGS:
        taus = model.wordline_taus(parameters, [config] * COLUMNS)
        target = model.SPLIT_SIGMAS * parameters.offset_sigma
        delays[config] = [model.time_to_split(parameters, config, tau, target) for tau in taus]
    return delays


def evaluate(job):
    corner, mode, temp, folder, temps = job
    cell_map = records.read_map(GENERATED / records.CELL_MAP)
    record = records.read_records(GENERATED / records.SLOWEST)[(mode, corner)]
    chosen = setting(corner, mode, temp, folder)
    parameters, strobes = characterize.parameters(chosen, record.row, cell_map[record.row],
                                                  temps=temps, snm_configs=CONFIGS,
                                                  with_periphery=True)
    periphery = model.periphery_leakage(parameters)
    results = model.reads(parameters, cell_map)
    recorded = model.read(parameters, cell_map, record.row, record.column)
    slowest = model.slowest(results)
    leakage = model.leakage_table(parameters, cell_map)
    retention = model.retention_table(parameters, cell_map)
    return {
        "corner": corner, "mode": mode, "vdd": chosen.vdd, "temp": chosen.temp,
        "sense_enable_ns": 1e9 * parameters.sense_enable,
        "wordline_rise_ns": 1e9 * parameters.wordline_rise,
        "wordline_fall_ns": 1e9 * parameters.wordline_fall,
        "bitline_ff": 1e15 * parameters.bitline,
        "offset_sigma_mv": 1e3 * parameters.offset_sigma,
        "read_current_ua": {config: 1e6 * parameters.read_current[config][-1][1]
                            for config in CONFIGS},
        "recorded": {"row": record.row, "column": record.column,
                     "access_ns": 1e9 * recorded.access, "split_mv": 1e3 * recorded.split,
                     "read_delay_ps": 1e12 * recorded.read_delay, "margin": recorded.margin,
                     "failure_log10": recorded.failure_log10},
        "slowest": {"row": slowest.row, "column": slowest.column,
                    "access_ns": 1e9 * slowest.access},
        "least_margin": min(result.margin for result in results),
        "array_failure_log10": model.array_failure_log10(results),
        "read_delay_ps": {config: [1e12 * value for value in values]
                          for config, values in uniform_delays(parameters).items()},
        "leakage_na": {"%g" % temp: {"hybrid": 1e9 * hybrid, "lvt": 1e9 * lvt, "ratio": ratio,
                                     "periphery": 1e9 * periphery[temp],
                                   "cells": {config: 1e9 * parameters.leakage[temp][config]
                                             for config in CONFIGS}}
                       for temp, (hybrid, lvt, ratio) in leakage.items()},
        "retention_na": {"%g" % temp: {"retention": 1e9 * current, "standby": 1e9 * standby,
                                       "ratio": ratio}
                         for temp, (current, standby, ratio) in retention.items()},
        "snm_mv": {config: {"mean": 1e3 * mean, "sigma": 1e3 * sigma,
                            "bound": 1e3 * model.snm_bound(mean, sigma)}
                   for config, (mean, sigma) in parameters.snm.items()},
        "used": sorted({config for row in cell_map for config in row}),
    }


def run(jobs, workers):
    if workers > 1:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            return list(pool.map(evaluate, jobs))
    return [evaluate(job) for job in jobs]


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def rule(widths):
    return "  ".join("=" * width for width in widths)


def table(title, heads, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(heads, *rows)]
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths))
    return [title, "", rule(widths), line(heads), rule(widths)] + [line(row) for row in rows] \
        + [rule(widths), ""]


def access_table(results):
    rows = []
    for item in results:
        recorded, slowest = item["recorded"], item["slowest"]
        rows.append([
            item["corner"], item["mode"], "%.2f" % item["vdd"], "%g" % item["temp"],
            "%.3f" % item["sense_enable_ns"], "%.3f" % recorded["access_ns"],
            "%.3f (%d, %d)" % (slowest["access_ns"], slowest["row"], slowest["column"]),
            "%.0f" % recorded["split_mv"], "%.1f" % recorded["read_delay_ps"],
            "%.1f" % item["offset_sigma_mv"], "%.1f" % item["least_margin"],
            "%.0f" % item["array_failure_log10"],
        ])
    heads = ["Corner", "Mode", "VDD", "Temp", "SAE (ns)", "Access (ns)",
             "Slowest (ns, row, col)", "Split (mV)", "Delay (ps)", "Sigma (mV)",
             "Least margin", "log10 P array"]
    return table("Read access of the recorded cell and the model's slowest cell", heads, rows)


def leakage_rows(results):
    rows = []
    for item in results:
        for temp, entry in sorted(item["leakage_na"].items(), key=lambda pair: -float(pair[0])):
            rows.append([item["corner"], "%.2f" % item["vdd"], temp,
                         "%.3f" % entry["hybrid"], "%.3f" % entry["lvt"], "%.3f" % entry["ratio"],
                         "%.3f" % entry["periphery"]]
                        + ["%.4f" % entry["cells"][config] for config in CONFIGS])
    heads = ["Corner", "VDD", "Temp", "Hybrid (nA)", "All-lvt (nA)", "Ratio", "Periphery (nA)"] \
        + ["%s (nA)" % config for config in CONFIGS]
    return table("Standby current: arrays with their precharged bitlines, and the periphery",
                 heads, rows)


def retention_rows(results):
    rows = []
    for item in results:
        for temp, entry in sorted(item["retention_na"].items(), key=lambda pair: -float(pair[0])):
            rows.append([item["corner"], item["mode"], "%.2f" % item["vdd"], temp,
                         "%.3f" % entry["retention"], "%.3f" % entry["standby"],
                         "%.3f" % entry["ratio"]])
    heads = ["Corner", "Mode", "VDD", "Temp", "Retention (nA)", "Standby (nA)", "Ratio"]
    return table("Array current in retention at keeper code %s, the keeper's current"
                 % format(DEFAULT_KEEP, "04b"), heads, rows)


def snm_rows(results):
    rows = []
    for item in results:
        for config in CONFIGS:
            entry = item["snm_mv"][config]
            rows.append([item["corner"], item["mode"], "%.2f" % item["vdd"], "%g" % item["temp"],
                         config + (" (used)" if config in item["used"] else ""),
                         "%.1f" % entry["mean"], "%.1f" % entry["sigma"], "%.1f" % entry["bound"]])
    heads = ["Corner", "Mode", "VDD", "Temp", "Configuration", "Mean (mV)", "Sigma (mV)",
             "Mean - 3 sigma (mV)"]
    return table("Read SNM of 30 mismatch samples", heads, rows)


def delay_rows(results):
    rows = []
    for item in results:
        for config in CONFIGS:
            values = item["read_delay_ps"][config]
            rows.append([item["corner"], item["mode"], config, "%.1f" % values[0],
                         "%.1f" % values[COLUMNS // 2], "%.1f" % values[-1]])
    heads = ["Corner", "Mode", "Configuration", "Column 0 (ps)", "Column 8 (ps)", "Column 15 (ps)"]
    return table("Read delay, wordline at the driver to a 6 sigma split, on a row of one "
                 "configuration", heads, rows)


def report(results, title):
    lines = [title, ""]
    lines += access_table(results) + delay_rows(results) + leakage_rows(results) + retention_rows(results) \
        + snm_rows(results)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bazlow.model_report")
    parser.add_argument("--mode", choices=sorted(MODES),
                        help="one mode; both where none is given")
    parser.add_argument("--temp", type=float,
                        help="one temperature for every corner; each corner's own where none is given")
    parser.add_argument("--folder", type=Path, default=spice.ROOT / "build" / "model")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    modes = [args.mode] if args.mode else list(MODES)
    temps = (args.temp,) if args.temp is not None else LEAK_TEMPS
    jobs = [(corner, mode, args.temp, str(args.folder), temps)
            for mode in modes for corner in CORNERS]
    try:
        results = run(jobs, args.jobs)
    except (characterize.CharacterizeError, model.ModelError, ValueError, RuntimeError,
            OSError) as error:
        print("model: %s" % error, file=sys.stderr)
        return 1
    if args.mode and args.temp is not None:
        title = "Bazlow model, %s mode at %g C" % (args.mode, args.temp)
        name = "report_%s_%gC" % (args.mode, args.temp)
    else:
        title = "Bazlow model, both modes at each corner's temperature"
        name = "model"
    text = report(results, title)
    args.folder.mkdir(parents=True, exist_ok=True)
    (args.folder / (name + ".txt")).write_text(text + "\n")
    (args.folder / (name + ".json")).write_text(json.dumps(results, indent=1) + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
