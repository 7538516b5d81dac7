# ------------------------------------------------------------------------------
# control_timing.py          controller strobe timing on real loads
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

import numpy

from bazlow import netlist, records, sense, spice, timing, waves
from bazlow.netlist import COLUMNS, ROWS

CONTROLLER = spice.ROOT / "build" / "synth" / "controller.sp"
DECODER = spice.ROOT / "cells" / "row_decoder.sp"
CLAMP = spice.ROOT / "cells" / "wordline_clamp.sp"
CELL_MAP = spice.ROOT / "generated" / "cell_map.txt"

DRIVER = "sky130_fd_sc_hd__buf_2"
WAVES = "control.data"

INPUTS = (["clk", "rst_n", "ce", "we", "fast", "ret"]
          + ["a%d" % bit for bit in range(4)] + ["d%d" % bit for bit in range(16)])

# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------

# Access device of each configuration, and the width of the two access gates
# of one cell, lumped on its wordline segment node.
ACCESS = {"c0": "nfet_01v8_lvt", "c1": "nfet_01v8_lvt",
          "c2": "nfet_01v8", "c3": "nfet_01v8"}
ACCESS_WIDTH_UM = 2 * 0.42

CONTROL_WIRE_FF = COLUMNS * netlist.CONTROL_COLUMN_FF

# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

# Two reset cycles hold RST_N low across the whole of cycle 0. Cycle 3 writes
# word 3, and the inputs of cycle 4 (word 12, inverted data) arrive one hold
# time after its rising edge, while CLK is still high.
READ_WORD = 5
WRITE_WORD = 3
NEXT_WORD = 12
DATA = 0x5A3C
MASK = 0xFFFF

CYCLES = [
    ("reset", READ_WORD, 0),
    ("reset", READ_WORD, 0),
    ("read",  READ_WORD, 0),
    ("write", WRITE_WORD, DATA),
    ("write", NEXT_WORD, DATA ^ MASK),
]
RESET, READ, WRITE, NEXT = 0, 2, 3, 4

LOW = 0.1    # fraction of VDD taken as off
HIGH = 0.9   # fraction of VDD taken as still at the rail

# Least time from the wordline at the decoder to sae, as a multiple of the
# slowest cell's read delay that make assign records for the mode and corner
SENSE_LEAD = 1.5

# Latest time after sae at which every point of a read wordline must be below
# LOW, so that the bitlines float while the sense amplifier kicks them
FAR_CLOSE_NS = 0.1
SLOWEST = spice.ROOT / "generated" / "slowest.txt"


def sense_lead_ns(fast, corner, path=SLOWEST):
    mode = "fast" if fast else "low"
    slowest_cells = records.read_records(path)
    if (mode, corner) not in slowest_cells:
        raise ValueError("%s has no record for %s mode at %s" % (path, mode, corner))
    return SENSE_LEAD * slowest_cells[(mode, corner)].delay_ps / 1e3


def levels():
    table = {name: [] for name in INPUTS if name not in ("clk", "fast")}
    for kind, address, data in CYCLES:
        table["rst_n"].append(0 if kind == "reset" else 1)
        table["ce"].append(1)
        table["ret"].append(0)
        table["we"].append(1 if kind == "write" else 0)
        for bit in range(4):
            table["a%d" % bit].append((address >> bit) & 1)
        for bit in range(16):
            table["d%d" % bit].append((data >> bit) & 1)
    return table


def stop(fast):
    return timing.stop(fast, len(CYCLES))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def junctions(width):
    return "ad=%.4g as=%.4g pd=%.4g ps=%.4g" % (
        0.29 * width, 0.29 * width, 2 * width + 0.58, 2 * width + 0.58)


def source(name, points):
    body = " ".join("%.4fn %s" % (at, level) for at, level in points)
    return "v%s %s_src 0 pwl(%s)" % (name, name, body)


def stimulus(fast):
    edge = timing.EDGE_NS
    high = timing.period(fast) / 2
    clock = [(0, "0")]
    for index in range(len(CYCLES) + 1):
        at = timing.rise(fast, index)
        clock += [(at, "0"), (at + edge, "{vdd}"),
                  (at + high, "{vdd}"), (at + high + edge, "0")]
    lines = [source("clk", clock), "vfast fast_src 0 %s" % ("{vdd}" if fast else "0")]
    for name, values in levels().items():
        level = lambda value: "{vdd}" if value else "0"
        points = [(0, level(values[0]))]
        for index in range(1, len(values)):
            if values[index] != values[index - 1]:
                at = timing.change(fast, index)
                points += [(at, level(values[index - 1])), (at + edge, level(values[index]))]
        lines.append(source(name, points))
    return lines


def vectors():
    """Saved node names, in wrdata order."""
    names = ["clk", "pch_n", "wl_en", "wde", "sae"]
    names += ["a_l%d" % bit for bit in range(4)]
    names += ["d_l%d" % bit for bit in range(16)]
    names += ["wl%d" % row for row in range(ROWS)]
    names += ["wl%d_%d" % (row, COLUMNS - 1) for row in range(ROWS)]
    names += ["wl%d_%d" % (READ_WORD, column) for column in range(COLUMNS - 1)]
    return names


def deck(entry, fast, controller=CONTROLLER, cell_map=None):
    controller = Path(controller).resolve()
    if cell_map is None:
        cell_map = records.read_map(CELL_MAP)
    buses = " ".join(["a%d" % bit for bit in range(4)] + ["d%d" % bit for bit in range(16)])
    latched = " ".join(["a_l%d" % bit for bit in range(4)] + ["d_l%d" % bit for bit in range(16)])
    lines = [
        "Bazlow controller timing, %s mode" % ("fast" if fast else "low"),
        spice.header(entry),
        ".include %s" % controller,
        ".include %s" % DECODER,
        ".include %s" % CLAMP,
        "",
        "vdd   vdd       0 {vdd}",
        "vdrv  vdd_bench 0 {vdd}",
        "xcontrol clk rst_n ce we fast %s %s pch_n wl_en wde sae ret sleep vdd 0 controller"
        % (buses, latched),
        "xdecoder a_l0 a_l1 a_l2 a_l3 wl_en %s vdd 0 row_decoder" % netlist.wordlines("wl"),
    ]

    # Wordlines
    for row in range(ROWS):
        previous = "wl%d" % row
        for column in range(COLUMNS):
            node = "wl%d_%d" % (row, column)
            model = ACCESS[cell_map[row][column]]
            lines += netlist.segment("wl%d_%d" % (row, column), previous, node, "0")
            lines += [
                "xacc%d_%d 0 %s 0 0 sky130_fd_pr__%s w=%g l=0.15 %s"
                % (row, column, node, model, ACCESS_WIDTH_UM, junctions(ACCESS_WIDTH_UM)),
            ]
            previous = node

    lines.append(netlist.clamp("wl_en", netlist.far_ends(), "vdd", "0"))

    # Column loads
    for signal in ("wl_en", "pch_n", "wde", "sae"):
        lines.append("c%s %s 0 %gf" % (signal, signal, CONTROL_WIRE_FF))
    lines += column_loads()

    # Inputs
    for name in INPUTS:
        lines.append("xdrive_%s %s_src 0 0 vdd_bench vdd_bench %s %s" % (name, name, name, DRIVER))
    lines += stimulus(fast)

    saved = ["v(%s)" % name for name in vectors()]
    lines += [
        "",
        ".tran 5p %gn 0 %gp" % (stop(fast), 20 if fast else 40),
    ] + spice.control_tail(saved, WAVES)
    return "\n".join(lines) + "\n"


def column_loads():
    """Gates of the sixteen columns on PCH_N, WDE, SAE and each D_L, from the cells."""
    lines = []
    for pin, cell in sense.CONTROLS:
        text = (sense.CELLS / (cell + ".sp")).read_text()
        lines += sense.gate_loads(text, pin, COLUMNS, "l%s_" % pin.lower())
    driver = (sense.CELLS / "write_driver.sp").read_text()
    for column in range(COLUMNS):
        lines += sense.gate_loads(driver, "D", 1, "ld%d_" % column, node="d_l%d" % column)
    return lines


def device_count(controller=CONTROLLER):
    """Kit MOSFETs and wordline strap resistors in the deck."""
    text = Path(controller).read_text()
    match = re.search(r"^\* *\d+ cells, (\d+) transistors", text, re.M)
    if not match:
        raise ValueError("%s states no transistor count" % controller)
    decoder = sum(1 for path in (DECODER, CLAMP) for line in path.read_text().splitlines()
                  if line.startswith("X"))
    loads = ROWS * COLUMNS + len(column_loads())
    drivers = 6 * len(INPUTS)
    return int(match.group(1)) + decoder + loads + drivers, ROWS * COLUMNS


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------

def peak(time, signal, after, before):
    chosen = (time >= after) & (time <= before)
    if not numpy.any(chosen):
        raise waves.RunError("no samples between %.4g and %.4g s" % (after, before))
    return float(numpy.max(signal[chosen]))


def settled_below(time, signal, level, after, before):
    """Time after which signal stays below level up to before; after if never above."""
    chosen = numpy.nonzero((time >= after) & (time <= before))[0]
    if len(chosen) == 0:
        raise waves.RunError("no samples between %.4g and %.4g s" % (after, before))
    above = chosen[signal[chosen] > level]
    if len(above) == 0:
        return after
    last = above[-1]
    if last == chosen[-1]:
        return math.inf
    fraction = (signal[last] - level) / (signal[last] - signal[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def departure(time, signal, vdd, after, before):
    """First time signal leaves the rail it holds at after, or None."""
    start = float(numpy.interp(after, time, signal))
    rising = start < vdd / 2
    level = LOW * vdd if rising else HIGH * vdd
    try:
        return waves.first_crossing(time, signal, level, rising, after, before)
    except waves.RunError:
        return None


def first_rise(time, signals, level, after, before):
    """Earliest rising crossing of level by any of signals, or None."""
    found = []
    for signal in signals:
        when, sense = waves.crossings(time, signal, level)
        chosen = when[(when > after) & (when < before) & (sense == 1)]
        if len(chosen):
            found.append(float(chosen[0]))
    return min(found) if found else None


def bits(record, prefix, count, at, vdd):
    value = 0
    for bit in range(count):
        level = float(numpy.interp(at, record["time"], record["%s%d" % (prefix, bit)]))
        if LOW * vdd < level < HIGH * vdd:
            raise waves.RunError("%s%d is at %.3f V, not a logic level" % (prefix, bit, level))
        value |= (level > vdd / 2) << bit
    return value


def load(path):
    names = vectors()
    time, values = waves.load(path, len(names))
    record = {"time": time}
    for index, name in enumerate(names):
        record[name] = values[:, index]
    return record


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(record, fast, vdd, lead_ns):
    """Figures in ns and V, and a list of the checks that failed."""
    missing = [name for name in ["time"] + vectors() if name not in record]
    if missing:
        raise waves.RunError("record lacks %s" % ", ".join(missing))
    time = record["time"]
    ns = 1e-9
    period = timing.period(fast) * ns
    half = period / 2
    low = LOW * vdd
    wordlines = ["wl%d" % row for row in range(ROWS)]
    far = ["wl%d_%d" % (row, COLUMNS - 1) for row in range(ROWS)]
    crossing = lambda name, rising, after, before, level=vdd / 2: waves.first_crossing(
        time, record[name], level, rising, after, before)

    # Clock edges at the controller pin
    rises, falls = [], []
    for index in range(len(CYCLES) + 1):
        start = timing.rise(fast, index) * ns
        rises.append(crossing("clk", True, start, start + half))
        if index < len(CYCLES):
            falls.append(crossing("clk", False, start + half, start + period))

    figures = {}
    failures = []

    def check(name, value, low_limit=None, high_limit=None):
        figures[name] = value
        if math.isnan(value) or (low_limit is not None and value < low_limit) \
                or (high_limit is not None and value > high_limit):
            failures.append("%s = %.4g outside [%s, %s]" % (name, value, low_limit, high_limit))

    # Read path
    begin, end = rises[READ], rises[READ + 1]
    row = "wl%d" % READ_WORD
    wl_en = crossing("wl_en", True, begin, end)
    wordline = crossing(row, True, begin, end)
    far_end = crossing("wl%d_%d" % (READ_WORD, COLUMNS - 1), True, begin, end)
    sae = crossing("sae", True, begin, end)
    close = crossing(row, False, wordline, end)
    figures["clk_to_wl_en_ns"] = (wl_en - begin) / ns
    figures["clk_to_wordline_ns"] = (wordline - begin) / ns
    figures["clk_to_far_ns"] = (far_end - begin) / ns
    figures["clk_to_sae_ns"] = (sae - begin) / ns
    check("wordline_to_sae_ns", (sae - wordline) / ns, low_limit=lead_ns)
    figures["sae_to_close_ns"] = (close - sae) / ns
    # The clamp closes the far end with the driver, so the last point of the
    # line to fall lies between them.
    closes = [settled_below(time, record["wl%d_%d" % (READ_WORD, column)], low, sae, end)
              for column in range(COLUMNS)]
    last = max(range(COLUMNS), key=lambda column: closes[column])
    check("sae_to_far_low_ns", (closes[last] - sae) / ns, high_limit=FAR_CLOSE_NS)
    figures["last_low_column"] = float(last)
    figures["sae_width_ns"] = (crossing("sae", False, sae, end) - sae) / ns

    # Precharge off before any wordline
    leads = []
    for index in (READ, WRITE, NEXT):
        begin, end = rises[index], falls[index]
        released = crossing("pch_n", True, begin, end)
        first = first_rise(time, [record[name] for name in wordlines], low, begin, end + half)
        if first is None:
            raise waves.RunError("no wordline rises in cycle %d" % index)
        leads.append(first - released)
    check("precharge_lead_ns", min(leads) / ns, low_limit=0.1)

    # Write of word 3 with the next inputs arriving while CLK is high
    begin, end = rises[WRITE], rises[WRITE + 1]
    wde = crossing("wde", True, begin, end)
    figures["clk_to_wde_ns"] = (wde - begin) / ns
    middle = (wde + falls[WRITE]) / 2
    latch_errors = bin(bits(record, "d_l", 16, middle, vdd) ^ DATA).count("1")
    latch_errors += bin(bits(record, "a_l", 4, middle, vdd) ^ WRITE_WORD).count("1")
    check("latch_errors", float(latch_errors), high_limit=0)
    wde_off = settled_below(time, record["wde"], low, begin, end)
    wordline_off = max(settled_below(time, record[name], low, begin, end)
                       for name in wordlines + far)
    for prefix, count in (("d_l", 16), ("a_l", 4)):
        moves = [departure(time, record["%s%d" % (prefix, bit)], vdd, begin, end)
                 for bit in range(count)]
        label = "data" if prefix == "d_l" else "address"
        if any(move is None for move in moves):
            failures.append("%s latch outputs unchanged before the next edge" % label)
            release = math.nan
        else:
            release = min(moves)
        check("%s_after_wde_ns" % label, (release - wde_off) / ns, low_limit=0)
        check("%s_after_wordline_ns" % label, (release - wordline_off) / ns, low_limit=0)
    selected = {"wl%d" % WRITE_WORD, "wl%d_%d" % (WRITE_WORD, COLUMNS - 1)}
    check("next_wordline_peak_v",
          max(peak(time, record[name], begin, end)
              for name in ("wl%d" % NEXT_WORD, "wl%d_%d" % (NEXT_WORD, COLUMNS - 1))),
          high_limit=low)
    check("unselected_peak_v",
          max(peak(time, record[name], begin, end)
              for name in wordlines + far if name not in selected),
          high_limit=low)

    # Reset holds precharge on and every wordline low for a whole cycle
    begin, end = rises[RESET], rises[RESET + 1]
    check("reset_pch_n_peak_v", peak(time, record["pch_n"], begin, end), high_limit=low)
    check("reset_wordline_peak_v",
          max(peak(time, record[name], begin, end) for name in wordlines + far),
          high_limit=low)
    check("reset_strobe_peak_v",
          max(peak(time, record[name], begin, end) for name in ("wl_en", "wde", "sae")),
          high_limit=low)
    return figures, failures


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(entry, fast, folder, controller=CONTROLLER):
    start = spice.child_seconds()
    spice.run(deck(entry, fast, controller), folder, "control")
    cpu = spice.child_seconds() - start
    record = load(Path(folder) / WAVES)
    lead = sense_lead_ns(fast, entry["name"])
    figures, failures = measure(record, fast, float(entry["vdd"]), lead)
    figures["cpu_s"] = cpu
    figures["mosfets"], figures["resistors"] = map(float, device_count(controller))
    figures["violations"] = float(len(failures))
    return figures, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bazlow.control_timing")
    spice.add_corner_arguments(parser)
    parser.add_argument("--fast", type=int, choices=(0, 1), required=True)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--controller", default=str(CONTROLLER))
    args = parser.parse_args(argv)

    entry = spice.corner_of(args)
    try:
        figures, failures = run(entry, args.fast, args.folder, args.controller)
    except (waves.RunError, RuntimeError, ValueError) as error:
        print("control_timing: %s" % error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %.4g" % (name, value))
    for failure in failures:
        print("violation: %s" % failure)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
