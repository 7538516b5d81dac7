# ------------------------------------------------------------------------------
# blocks.py          periphery write, precharge, sense and standby bench
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy

from bazlow import netlist, spice, waves
from bazlow.netlist import CONFIGS, ROWS

STANDARD_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
                  / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice")
LEAVES = (["halfcell_%s" % config for config in CONFIGS]
          + ["bitcell_%s" % config for config in CONFIGS]
          + ["precharge", "write_driver", "sense_amp"])

DRIVER = "sky130_fd_sc_hd__buf_2"
LOAD   = "sky130_fd_sc_hd__buf_1"

# Six offset sigma of the sense amplifier (3.7 mV at ss, -40 C, 1.62 V), rounded up
SPLIT = 0.025

# Bands of the written cell and of the restored bitlines, as fractions of VDD
WRITE_BAND   = 0.10
RESTORE_BAND = 0.05

# Schedule in ns. The write window is the low-mode budget, so a write slower
# than that shows up as unsettled rather than as a missing edge.
EDGE           = 0.1
MAX_STEP       = 0.05
START          = 4.0
LEAD           = 0.3
WRITE_WINDOW   = 18.0
READ_SENSE     = 0.5
READ_WINDOW    = 8.0
STEP_SETTLE    = 0.5
RESTORE_WINDOW = 10.0
STANDBY_WINDOW = 10.0

# A cell on a full wordline passes 25 mV of split within a few ps at every
# corner, so no wordline pulse can hold the split there. The sense phases
# instead step one bitline down through a small coupling capacitor driven by a
# kit buffer, with the wordlines closed, and the probe run scales it to SPLIT.
PROBE_COUPLING = 0.4e-15

# Initial cell data, the writes and cell reads as (row, bit), and the data of
# the sense steps. Row 0 is read after it is written, so the second read also
# proves the first write. Q starts at 1 and every read and sense step moves it.
STORED = {0: 0, 1: 0, 2: 1}
WRITES = [(0, 1), (2, 0)]
READS  = [(1, 0), (0, 1)]
SENSES = [0, 1]
ACTIVE = sorted(STORED)

# Budgets in ns, fast mode at 1.62 V and above, low mode below
BUDGET = {
    "fast": {"write": 4.0, "precharge": 4.0, "sense": 0.6},
    "low":  {"write": 18.0, "precharge": 18.0, "sense": 1.2},
}


def mode_of(vdd):
    return "fast" if vdd >= 1.62 - 1e-9 else "low"


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def schedule():
    """Source edges in ns for one column, and the phase windows to measure."""
    signals = ["pch_n", "wde", "d", "sae", "step_bl", "step_blb"] + ["wl%d" % row for row in ACTIVE]
    edges = {name: [] for name in signals}
    phases = []
    now = START

    # Writes
    for row, bit in WRITES:
        edges["d"].append((now, bit))
        edges["pch_n"].append((now, 1))
        edges["wl%d" % row].append((now + LEAD, 1))
        edges["wde"].append((now + 2 * LEAD, 1))
        close = now + 2 * LEAD + WRITE_WINDOW
        edges["wde"].append((close, 0))
        edges["wl%d" % row].append((close, 0))
        edges["pch_n"].append((close + LEAD, 0))
        restore = close + LEAD
        phases.append(("write", row, bit, now, close))
        phases.append(("restore_write", row, bit, restore, restore + RESTORE_WINDOW))
        now = restore + RESTORE_WINDOW

    # Cell reads, the wordline closing as SAE rises
    for row, bit in READS:
        edges["pch_n"].append((now, 1))
        edges["wl%d" % row].append((now + LEAD, 1))
        edges["wl%d" % row].append((now + LEAD + READ_SENSE, 0))
        edges["sae"].append((now + LEAD + READ_SENSE, 1))
        close = now + LEAD + READ_WINDOW
        edges["sae"].append((close, 0))
        edges["pch_n"].append((close + LEAD, 0))
        restore = close + LEAD
        phases.append(("read", row, bit, now, restore))
        phases.append(("restore_read", row, bit, restore, restore + RESTORE_WINDOW))
        now = restore + RESTORE_WINDOW

    # Sense steps, the low line stepped down with every wordline closed
    for bit in SENSES:
        step = "step_blb" if bit else "step_bl"
        edges["pch_n"].append((now, 1))
        edges[step].append((now + LEAD, 0))
        edges["sae"].append((now + LEAD + STEP_SETTLE, 1))
        close = now + LEAD + READ_WINDOW
        edges["sae"].append((close, 0))
        edges["pch_n"].append((close + LEAD, 0))
        edges[step].append((close + LEAD + 1.0, 1))
        restore = close + LEAD
        phases.append(("sense", None, bit, now, restore))
        now = restore + RESTORE_WINDOW
    return edges, phases, now + STANDBY_WINDOW


def initial(signal):
    return 1 if signal.startswith("step_") else 0


def pwl(name, node, edges, vdd, level=0):
    points = ["0 %g" % (level * vdd)]
    for at, new in sorted(edges):
        points.append("%.4fn %g" % (at, level * vdd))
        points.append("%.4fn %g" % (at + EDGE, new * vdd))
        level = new
    return "v%s %s 0 pwl(%s)" % (name, node, " ".join(points))


def coupled(name, config, coupling):
    """The generated column with the two bench coupling capacitors added."""
    text = netlist.column(name, [config] * ROWS)
    head, rest = text.split("\n", 1)
    body, tail = rest.rsplit(".ends", 1)
    return "\n".join([
        head + " STEP_BL STEP_BLB",
        body.rstrip(),
        "* bench coupling for the sense steps",
        "cstep_bl  STEP_BL  BL  %g" % coupling[0],
        "cstep_blb STEP_BLB BLB %g" % coupling[1],
        ".ends" + tail.rstrip(),
    ])


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def vectors(configs=CONFIGS):
    """Saved vectors as (key, expression), in wrdata order."""
    saved = []
    for index, config in enumerate(configs):
        column = "xcol%d" % index
        for row in ACTIVE:
            saved.append(("%s.wl%d" % (config, row), "v(wl%d_%d)" % (row, index)))
        for signal in ("pch_n", "wde", "sae"):
            saved.append(("%s.%s" % (config, signal), "v(%s_%d)" % (signal, index)))
        for node in ("bl", "blb", "xwrite.go_bl", "xwrite.go_blb"):
            saved.append(("%s.%s" % (config, node.split(".")[-1]), "v(%s.%s)" % (column, node)))
        saved.append(("%s.q" % config, "v(q_%d)" % index))
        for row, _ in WRITES:
            for node in ("q", "qb"):
                saved.append(("%s.cell%d.%s" % (config, row, node),
                              "v(%s.xcell%d.%s)" % (column, row, node)))
    for bit in (0, 1):
        for supply in ("sense", "write", "precharge"):
            saved.append(("standby%d.%s" % (bit, supply), "i(v%s_standby%d)" % (supply, bit)))
    return saved


def deck(entry, coupling, name="blocks", configs=CONFIGS):
    """One column per configuration, then two standby fixtures, one per data value.

    coupling[k] holds the BL and BLB step capacitors of column k, in F.
    """
    vdd = float(entry["vdd"])
    edges, _, stop = schedule()
    lines = [
        "Bazlow periphery blocks, %s, %g C, %g V" % (entry["process"], entry["temp"], vdd),
        spice.header(entry),
        ".include %s" % STANDARD_CELLS,
    ]
    lines += [".include %s" % (spice.ROOT / "cells" / (leaf + ".sp")) for leaf in LEAVES]
    lines += [
        "",
        "vdd   vdd   0 %g" % vdd,
        "vcell vcell 0 %g" % vdd,
        "vpre  vpre  0 %g" % vdd,
        "vdrv  vdrv  0 %g" % vdd,
    ]

    # Columns
    for index, config in enumerate(configs):
        lines.append("* column %d, all %s" % (index, config))
        lines.append(coupled("column_%s" % config, config, coupling[index]))
        for signal, signal_edges in sorted(edges.items()):
            source = "%s_%d_src" % (signal, index)
            lines.append(pwl("%s_%d" % (signal, index), source, signal_edges, vdd,
                             initial(signal)))
            lines.append("xdrive_%s_%d %s 0 0 vdrv vdrv %s_%d %s"
                         % (signal, index, source, signal, index, DRIVER))
        word = " ".join("wl%d_%d" % (row, index) if row in ACTIVE else "0" for row in range(ROWS))
        lines.append("xcol%d %s pch_n_%d wde_%d sae_%d d_%d q_%d vcell vpre vdd 0 "
                     "step_bl_%d step_blb_%d column_%s"
                     % (index, word, index, index, index, index, index, index, index, config))
        lines.append("xload%d q_%d 0 0 vdrv vdrv load%d %s" % (index, index, index, LOAD))
        for row in range(ROWS):
            bit = STORED.get(row, row % 2)
            cell = "xcol%d.xcell%d" % (index, row)
            lines.append(".ic v(%s.q)=%g v(%s.qb)=%g" % (cell, bit * vdd, cell, (1 - bit) * vdd))
        lines.append(".ic v(q_%d)=%g v(xcol%d.xsense.qb)=0 v(xcol%d.bl)=%g v(xcol%d.blb)=%g"
                     % (index, vdd, index, index, vdd, index, vdd))

    # Standby fixtures
    # Each block sits on its own supply with the bitlines held by a real
    # precharge, WDE and SAE low, and D and Q at one data value.
    for bit in (0, 1):
        fixture = "standby%d" % bit
        lines += [
            "* standby, D and Q at %d" % bit,
            "vsense_%s     sense_%s     0 %g" % (fixture, fixture, vdd),
            "vwrite_%s     write_%s     0 %g" % (fixture, fixture, vdd),
            "vprecharge_%s precharge_%s 0 %g" % (fixture, fixture, vdd),
            "vlevel_%s     level_%s     0 %g" % (fixture, fixture, bit * vdd),
            "xdrive_low_%s 0 0 0 vdrv vdrv low_%s %s" % (fixture, fixture, DRIVER),
            "xdrive_d_%s level_%s 0 0 vdrv vdrv d_%s %s" % (fixture, fixture, fixture, DRIVER),
            "xprecharge_%s low_%s bl_%s blb_%s precharge_%s precharge"
            % (fixture, fixture, fixture, fixture, fixture),
            "xwrite_%s low_%s d_%s bl_%s blb_%s write_%s 0 write_driver"
            % (fixture, fixture, fixture, fixture, fixture, fixture),
            "xsense_%s low_%s bl_%s blb_%s q_%s sense_%s 0 sense_amp"
            % (fixture, fixture, fixture, fixture, fixture, fixture),
            "xload_%s q_%s 0 0 vdrv vdrv load_%s %s" % (fixture, fixture, fixture, LOAD),
            "cbl_%s  bl_%s  0 %gf" % (fixture, fixture, ROWS * netlist.BITLINE_CELL_FF
                                      + netlist.BITLINE_FOOT_FF),
            "cblb_%s blb_%s 0 %gf" % (fixture, fixture, ROWS * netlist.BITLINE_CELL_FF
                                      + netlist.BITLINE_FOOT_FF),
            ".ic v(q_%s)=%g v(xsense_%s.qb)=%g" % (fixture, bit * vdd, fixture, (1 - bit) * vdd),
        ]

    saved = [expression for _, expression in vectors(configs)]
    lines += [
        "",
        ".tran 10p %gn 0 %gn" % (stop, MAX_STEP),
    ] + spice.control_tail(saved, name + ".data")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def settled(time, signal, target, band, after, before):
    """Time from which signal stays within band of target up to before."""
    window = (time > after) & (time < before)
    if numpy.count_nonzero(window) < 2:
        raise waves.RunError("no samples between %.4g and %.4g s" % (after, before))
    error = numpy.abs(signal - target) - band
    if error[window][-1] > 0:
        raise waves.RunError("signal is %.4g V from %.4g V at %.4g s, outside %.4g V"
                             % (error[window][-1] + band, target, time[window][-1], band))
    when, sense = waves.crossings(time, error, 0.0)
    entered = when[(when > after) & (when < before) & (sense < 0)]
    return entered[-1] if len(entered) else after


def write_time(time, wde, q, qb, bit, vdd, after, before):
    """WDE at VDD/2 to the cell nodes crossing, and to both settled, in s."""
    start = waves.first_crossing(time, wde, vdd / 2, True, after, before)
    sign = 1 if bit else -1
    cross = waves.first_crossing(time, sign * (q - qb), 0.0, True, start, before)
    band = WRITE_BAND * vdd
    settle = max(settled(time, q, bit * vdd, band, start, before),
                 settled(time, qb, (1 - bit) * vdd, band, start, before))
    return cross - start, settle - start


def restore_time(time, pch_n, bl, blb, vdd, after, before):
    """PCH_N falling at VDD/2 to both bitlines within the band of VDD, in s."""
    start = waves.first_crossing(time, pch_n, vdd / 2, False, after, before)
    band = RESTORE_BAND * vdd
    return max(settled(time, bl, vdd, band, start, before),
               settled(time, blb, vdd, band, start, before)) - start


def split(time, bl, blb, bit, when):
    """Bitline split in the direction of the stored bit, in V."""
    sign = 1 if bit else -1
    return float(numpy.interp(when, time, sign * (bl - blb)))


def sense_time(time, sae, q, bl, blb, bit, vdd, after, before):
    """SAE at VDD/2 to Q at VDD/2 toward the bit, in s, and the split at SAE in V."""
    start = waves.first_crossing(time, sae, vdd / 2, True, after, before)
    end = waves.first_crossing(time, q, vdd / 2, bool(bit), start, before)
    return end - start, split(time, bl, blb, bit, start)


def off_gate(time, wde, gates, vdd, windows):
    """Highest bitline pull-down gate voltage while WDE is below 10 % of VDD."""
    highest = None
    for after, before in windows:
        chosen = (time > after) & (time < before) & (wde < 0.1 * vdd)
        if not numpy.any(chosen):
            raise waves.RunError("WDE is never low between %.4g and %.4g s" % (after, before))
        value = max(float(numpy.max(gate[chosen])) for gate in gates)
        highest = value if highest is None else max(highest, value)
    if highest is None:
        raise waves.RunError("no window to check the write driver in")
    return highest


def standby(time, current, after, before):
    """Mean supply current drawn from a source between after and before, in A."""
    chosen = (time >= after) & (time <= before)
    if numpy.count_nonzero(chosen) < 2:
        raise waves.RunError("no samples between %.4g and %.4g s" % (after, before))
    span = time[chosen][-1] - time[chosen][0]
    if span < 0.5 * (before - after):
        raise waves.RunError("samples cover %.4g of %.4g s" % (span, before - after))
    return -float(numpy.trapezoid(current[chosen], time[chosen])) / span


def worst(values):
    """Largest value and its key, from a dict of figures."""
    if not values:
        raise ValueError("no figures to choose from")
    key = max(values, key=lambda key: values[key])
    return values[key], key


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def load(path, configs=CONFIGS):
    keys = [key for key, _ in vectors(configs)]
    time, table = waves.load(path, len(keys))
    return time, {key: table[:, index] for index, key in enumerate(keys)}


def couplings(path, vdd, coupling, configs=CONFIGS):
    """Step capacitors for a second run, scaled from the probe's split to SPLIT."""
    time, wave = load(path, configs)
    _, phases, _ = schedule()
    result = []
    for index, config in enumerate(configs):
        scaled = list(coupling[index])
        for kind, _, bit, after, before in phases:
            if kind != "sense":
                continue
            fired = waves.first_crossing(time, wave["%s.sae" % config], vdd / 2, True,
                                         after * 1e-9, before * 1e-9)
            level = split(time, wave["%s.bl" % config], wave["%s.blb" % config], bit, fired)
            if not 0.1 * SPLIT < level < 20 * SPLIT:
                raise waves.RunError("probe split of %.4g V in column %s is out of range"
                                     % (level, config))
            scaled[1 if bit else 0] *= SPLIT / level
        result.append(tuple(scaled))
    return result


def measure(path, vdd, configs=CONFIGS):
    """Figures of one run, times in ns, splits in mV and currents in nA."""
    time, wave = load(path, configs)
    _, phases, stop = schedule()
    writes, settles, restores_write, restores_read = {}, {}, {}, {}
    reads, read_splits, senses, sense_splits, gates = {}, [], {}, [], []
    for config in configs:
        series = {key.split(".", 1)[1]: value for key, value in wave.items()
                  if key.startswith(config + ".")}
        quiet = []
        for kind, row, bit, after, before in phases:
            after, before = after * 1e-9, before * 1e-9
            label = "%s_%s_%d" % (config, row, bit)
            if kind == "write":
                cross, settle = write_time(time, series["wde"], series["cell%d.q" % row],
                                           series["cell%d.qb" % row], bit, vdd, after, before)
                writes[label] = cross
                settles[label] = settle
                continue
            if kind.startswith("restore"):
                target = restores_write if kind == "restore_write" else restores_read
                target[label] = restore_time(time, series["pch_n"], series["bl"],
                                             series["blb"], vdd, after, before)
                continue
            delay, level = sense_time(time, series["sae"], series["q"], series["bl"],
                                      series["blb"], bit, vdd, after, before)
            if kind == "read":
                reads[label] = delay
                read_splits.append(level)
            else:
                senses[label] = delay
                sense_splits.append(level)
            quiet.append((after, before))
        gates.append(off_gate(time, series["wde"], [series["go_bl"], series["go_blb"]],
                              vdd, quiet))

    found = {}
    for config in configs:
        found["write_%s_ns" % config] = 1e9 * worst(
            {key: value for key, value in writes.items() if key.startswith(config + "_")})[0]
    found["write_ns"] = 1e9 * worst(writes)[0]
    found["write_settle_ns"] = 1e9 * worst(settles)[0]
    found["precharge_write_ns"] = 1e9 * worst(restores_write)[0]
    found["precharge_read_ns"] = 1e9 * worst(restores_read)[0]
    found["read_sense_ns"] = 1e9 * worst(reads)[0]
    found["read_split_min_mv"] = 1e3 * min(read_splits)
    for bit in (0, 1):
        found["sense_%d_ns" % bit] = 1e9 * worst(
            {key: value for key, value in senses.items() if key.endswith("_%d" % bit)})[0]
    found["sense_ns"] = 1e9 * worst(senses)[0]
    found["sense_split_min_mv"] = 1e3 * min(sense_splits)
    found["sense_split_max_mv"] = 1e3 * max(sense_splits)
    found["write_off_gate_mv"] = 1e3 * max(gates)

    after, before = (stop - STANDBY_WINDOW) * 1e-9, stop * 1e-9
    for supply, figure in (("sense", "sense_amp"), ("write", "write_driver"),
                           ("precharge", "bitline")):
        found["%s_standby_na" % figure] = 1e9 * max(
            standby(time, wave["standby%d.%s" % (bit, supply)], after, before) for bit in (0, 1))
    return found


def verdicts(found, vdd):
    """Budget checks of one run, 1 for a pass and 0 for a miss."""
    budget = BUDGET[mode_of(vdd)]
    return {
        "write_pass": int(found["write_settle_ns"] <= budget["write"]),
        "precharge_pass": int(max(found["precharge_write_ns"], found["precharge_read_ns"])
                              <= budget["precharge"]),
        "sense_pass": int(found["sense_ns"] <= budget["sense"]),
    }


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(entry, folder):
    """Probe run to size the sense steps, then the measured run."""
    vdd = float(entry["vdd"])
    probe = [(PROBE_COUPLING, PROBE_COUPLING) for _ in CONFIGS]
    spice.run(deck(entry, probe, "probe"), folder, "probe")
    coupling = couplings(Path(folder) / "probe.data", vdd, probe)
    spice.run(deck(entry, coupling, "blocks"), folder, "blocks")
    found = measure(Path(folder) / "blocks.data", vdd)
    found.update(verdicts(found, vdd))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bazlow.blocks")
    spice.add_corner_arguments(parser)
    parser.add_argument("--folder", required=True)
    args = parser.parse_args(argv)

    entry = spice.corner_of(args)
    for name, value in run(entry, args.folder).items():
        print("%s = %.4g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
