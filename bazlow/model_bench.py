# ------------------------------------------------------------------------------
# model_bench.py          model read access against a transistor read
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

from bazlow import characterize, model, records, sense, spice, waves
from bazlow.netlist import CONFIGS

GENERATED = spice.ROOT / "generated"
TEMPS = (125, 25)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Transistor read
# ------------------------------------------------------------------------------

def access_time(time, clock, q, bit, vdd, begin, end):
    """CLK rising to Q reaching the stored bit, both through VDD/2, in s."""
    edge = waves.first_crossing(time, clock, vdd / 2, True, begin - 0.5e-9, end)
    settled = waves.first_crossing(time, q, vdd / 2, bool(bit), edge, end)
    return settled - edge


def transistor_read(plan, env, folder):
    """One read of the plan's cell in the read-path deck, without mismatch."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    netlist_text = Path(env["netlist"]).read_text()
    buffers, buffer_text = sense.bench_cells(netlist_text, folder)
    library = [netlist_text, buffer_text]
    library += [(sense.CELLS / ("bitcell_%s.sp" % config)).read_text() for config in CONFIGS]
    text, devices = sense.build(plan, env["fast"], env["header"], env["netlist"], buffers,
                                library, reads=1, probes=["v(clk)"])
    spice.run(text, folder, "read")
    time, values = waves.load(Path(folder) / sense.WAVES, len(sense.VECTORS) + 1)
    begin, end = (1e-9 * value for value in sense.read_window(env["fast"]))
    read = sense.extract(time, values[:, :len(sense.VECTORS)], plan.bit, env["vdd"], begin, end)
    sense.check_output(read, plan.bit, env["vdd"])
    access = access_time(time, values[:, -1], values[:, len(sense.VECTORS) - 1], plan.bit,
                         env["vdd"], begin, end)
    return access, read, devices


def error_pct(predicted, measured):
    """Model error against the transistors, in % of the transistor figure."""
    if not (math.isfinite(predicted) and math.isfinite(measured)) or measured <= 0:
        raise BenchError("no error from %r against %r" % (predicted, measured))
    return 100.0 * (predicted - measured) / measured


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(generated, env):
    folder = Path(env["dir"])
    plan = sense.target(Path(generated) / "slowest.txt", Path(generated) / "cell_map.txt",
                        sense.mode_of(env["fast"]), env["corner"])
    cell_map = records.read_map(Path(generated) / records.CELL_MAP)
    setting = characterize.Setting(
        header=Path(env["header"]), cells=Path(env["netlist"]), folder=folder / "blocks",
        process=env["process"], vdd=env["vdd"], temp=env["temp"], fast=env["fast"])

    start = spice.child_seconds()
    used = sorted({config for row in cell_map for config in row})
    parameters, strobes = characterize.parameters(setting, plan.row, plan.row_configs,
                                                  temps=TEMPS, snm_configs=used)
    block_seconds = spice.child_seconds() - start
    predicted = model.read(parameters, cell_map, plan.row, plan.column)
    results = model.reads(parameters, cell_map)

    start = spice.child_seconds()
    access, read, devices = transistor_read(plan, env, folder / "read")
    read_seconds = spice.child_seconds() - start

    figures = {
        "access_error_pct": abs(error_pct(predicted.access, access)),
        "access_error_signed_pct": error_pct(predicted.access, access),
        "model_access_ns": 1e9 * predicted.access,
        "transistor_access_ns": 1e9 * access,
        "model_split_mv": 1e3 * predicted.split,
        "transistor_split_mv": 1e3 * read.split,
        "model_read_delay_ps": 1e12 * predicted.read_delay,
        "sense_enable_ns": 1e9 * parameters.sense_enable,
        "bitline_ff": 1e15 * parameters.bitline,
        "offset_sigma_mv": 1e3 * parameters.offset_sigma,
        "model_margin_sigma": predicted.margin,
        "cell_failure_log10": predicted.failure_log10,
        "array_failure_log10": model.array_failure_log10(results),
        "slowest_model_access_ns": 1e9 * model.slowest(results).access,
    }
    for config in CONFIGS:
        figures["read_current_%s_ua" % config] = 1e6 * parameters.read_current[config][-1][1]
    for temp, (hybrid, lvt, ratio) in model.leakage_table(parameters, cell_map).items():
        tag = "%dc" % temp
        figures["hybrid_%s_na" % tag] = 1e9 * hybrid
        figures["lvt_%s_na" % tag] = 1e9 * lvt
        figures["ratio_%s" % tag] = ratio
    for config, (mean, sigma) in parameters.snm.items():
        figures["snm_%s_bound_mv" % config] = 1e3 * model.snm_bound(mean, sigma)

    notes = [
        "%s mode, %s: row %d, column %d, %s storing %d" % (
            plan.mode, plan.corner, plan.row, plan.column, plan.column_configs[plan.row], plan.bit),
        "%d kit devices in the transistor read deck" % devices,
        "ngspice CPU time: blocks %.1f s, transistor read %.1f s" % (block_seconds, read_seconds),
    ]
    return notes, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bazlow.model_bench")
    parser.add_argument("--generated", type=Path, default=GENERATED,
                        help="folder of slowest.txt and cell_map.txt")
    args = parser.parse_args(argv)
    try:
        env = sense.settings(seeded=False)
        notes, figures = run(args.generated, env)
    except (BenchError, sense.BenchError, characterize.CharacterizeError, model.ModelError,
            waves.RunError, ValueError, RuntimeError, OSError) as error:
        print("model: %s" % error, file=sys.stderr)
        return 1
    for note in notes:
        print("# " + note)
    for name, value in figures.items():
        print("%s = %.5g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
