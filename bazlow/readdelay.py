# ------------------------------------------------------------------------------
# readdelay.py          per-cell read delay of a whole array
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy

from bazlow import netlist, pattern, spice, waves
from bazlow.netlist import COLUMNS, ROWS

LEAVES = ["halfcell_c0", "halfcell_c1", "halfcell_c2", "halfcell_c3",
          "bitcell_c0", "bitcell_c1", "bitcell_c2", "bitcell_c3",
          "precharge", "write_driver", "sense_amp", "row_decoder", "wordline_clamp"]

# Read cycle of the delay deck, in ns: precharge, then the wordline for a
# window long enough for the slowest configuration to pass the threshold.
CYCLE = {
    "fast": {"precharge": 1.2, "window": 2.4},
    "low":  {"precharge": 2.0, "window": 4.8},
}
GAP_NS = 0.2
START_NS = 1.0

DRIVER = "sky130_fd_sc_hd__buf_2"
STRONG = "sky130_fd_sc_hd__buf_8"


def period(mode):
    return CYCLE[mode]["precharge"] + CYCLE[mode]["window"] + 2 * GAP_NS


def includes(kit_cells):
    lines = [".include %s" % (spice.ROOT / "cells" / (leaf + ".sp")) for leaf in LEAVES]
    lines.append(".include %s" % Path(kit_cells).resolve())
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Rows to read
# ------------------------------------------------------------------------------

def cover_rows(cell_map):
    """Fewest rows, greedily, that read every (column, configuration, data) once.

    A cell's delay depends on its column, configuration and stored bit; the
    row itself moves it by under 1 ps, because every wordline driver and
    bitline is alike. Reading one row of each kind keeps the deck short.
    """
    def kinds(row):
        word = pattern.checker(row)
        return {(column, cell_map[row][column], (word >> column) & 1)
                for column in range(COLUMNS)}

    missing = set().union(*(kinds(row) for row in range(ROWS)))
    chosen = []
    while missing:
        row = max(range(ROWS), key=lambda row: (len(kinds(row) & missing), -row))
        chosen.append(row)
        missing -= kinds(row)
    return sorted(chosen)


def fill(delay, cell_map, rows):
    """Give every unread cell the delay of a read cell of its kind."""
    known = {}
    for row in rows:
        word = pattern.checker(row)
        for column in range(COLUMNS):
            known[(column, cell_map[row][column], (word >> column) & 1)] = delay[row, column]
    result = numpy.array(delay)
    for row in range(ROWS):
        word = pattern.checker(row)
        for column in range(COLUMNS):
            result[row, column] = known[(column, cell_map[row][column], (word >> column) & 1)]
    return result


# ------------------------------------------------------------------------------
# Stored data
# ------------------------------------------------------------------------------

def holds(rows, columns):
    """Sources that set the checkerboard in the cells at time zero."""
    return [spice.hold("%d_%d_%s" % (row, column, net), node, "{vdd}" if level else "0")
            for row, column, net, node, level
            in netlist.stored("xarray", pattern.checker, rows=rows, columns=columns)]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(cell_map, mode, entry, kit_cells, rows, mismatch=False):
    """Reads the given rows of an array built from cell_map, one row a cycle."""
    timing = CYCLE[mode]
    length = period(mode)
    lines = [
        "Bazlow read delay of every cell, %s mode" % mode,
        spice.header(entry, mismatch),
        includes(kit_cells),
        netlist.columns_of(cell_map, "column_"),
        netlist.array("array", netlist.column_names("column_")),
        "vdd vdd 0 {vdd}",
        "xdecoder a_l0 a_l1 a_l2 a_l3 wl_en %s vdd 0 row_decoder" % netlist.wordlines("wl"),
        "xarray %s wl_en pch_n 0 0 %s %s vdd vdd vdd 0 array" % (
            netlist.wordlines("wl"),
            " ".join(["0"] * COLUMNS),
            " ".join("q%d" % column for column in range(COLUMNS))),
    ]
    for bit in range(4):
        lines.append("xdrive_a%d a%d_src 0 0 vdd vdd a_l%d %s" % (bit, bit, bit, DRIVER))
    lines.append("xdrive_wl_en wl_en_src 0 0 vdd vdd wl_en %s" % DRIVER)
    lines.append("xdrive_pch_n pch_n_src 0 0 vdd vdd pch_n %s" % STRONG)

    def step(name, edges):
        points = ["0 0"]
        for at, level in edges:
            points.append("%gn %s" % (at, points[-1].split()[1]))
            points.append("%gn %s" % (at + 0.05, level))
        body = " ".join(points)
        return "v%s %s_src 0 pwl(%s)" % (name, name, body)

    pch_edges, wl_edges = [], []
    address_edges = {bit: [] for bit in range(4)}
    for slot, row in enumerate(rows):
        begin = START_NS + slot * length
        before = rows[slot - 1] if slot else 0
        for bit in range(4):
            level = (row >> bit) & 1
            previous = (before >> bit) & 1
            if level != previous:
                address_edges[bit].append((begin, "{vdd}" if level else "0"))
        off = begin + timing["precharge"]
        pch_edges += [(off, "{vdd}"), (off + 2 * GAP_NS + timing["window"], "0")]
        wl_edges += [(off + GAP_NS, "{vdd}"), (off + GAP_NS + timing["window"], "0")]
    for bit in range(4):
        lines.append(step("a%d" % bit, address_edges[bit]))
    lines.append(step("pch_n", pch_edges))
    lines.append(step("wl_en", wl_edges))

    lines += holds(ROWS, COLUMNS)

    saved = ["v(wl%d)" % row for row in range(ROWS)]
    saved += ["v(xarray.xcol%d.bl)" % column for column in range(COLUMNS)]
    saved += ["v(xarray.xcol%d.blb)" % column for column in range(COLUMNS)]
    stop = START_NS + len(rows) * length
    lines += [
        ".tran 10p %gn 0 20p" % stop,
    ] + spice.control_tail(saved, "delay.data")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Delays
# ------------------------------------------------------------------------------

def delays(path, mode, vdd, threshold, rows):
    """delay[row][column] in seconds, wordline at VDD/2 to a split of threshold.

    Rows not read are NaN.
    """
    time, values = waves.load(path, ROWS + 2 * COLUMNS)
    wordline = values[:, :ROWS]
    bitline = values[:, ROWS:ROWS + COLUMNS]
    complement = values[:, ROWS + COLUMNS:]
    length = period(mode) * 1e-9
    result = numpy.full((ROWS, COLUMNS), numpy.nan)
    for slot, row in enumerate(rows):
        begin = START_NS * 1e-9 + slot * length
        rise = waves.first_crossing(time, wordline[:, row], vdd / 2, True, begin, begin + length)
        word = pattern.checker(row)
        for column in range(COLUMNS):
            sign = 1 if (word >> column) & 1 else -1
            split = sign * (bitline[:, column] - complement[:, column])
            reach = waves.first_crossing(time, split, threshold, True, rise, begin + length)
            result[row, column] = reach - rise
    return result


def measure(cell_map, mode, entry, threshold, kit_cells, folder, mismatch=False):
    """Delay of every cell, reading one row of each kind."""
    rows = cover_rows(cell_map)
    spice.run(deck(cell_map, mode, entry, kit_cells, rows, mismatch), folder, "delay")
    delay = delays(Path(folder) / "delay.data", mode, entry["vdd"], threshold, rows)
    return fill(delay, cell_map, rows)
