# ------------------------------------------------------------------------------
# sense.py          read-path sense margin of the slowest cell
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from bazlow import assign, netlist, offset, pattern, records, spice, timing, waves
from bazlow.netlist import COLUMNS, CONFIGS, ROWS

GENERATED = spice.ROOT / "generated"
CELLS     = spice.ROOT / "cells"
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
             / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice")

CLOCK_DRIVER = "sky130_fd_sc_hd__buf_2"
DRIVER       = "sky130_fd_sc_hd__buf_1"
LOAD         = "sky130_fd_sc_hd__buf_1"

DEVICE_LIMIT = 1100
SIGMAS       = assign.SPLIT_SIGMAS

RELEASE_NS = 2.0      # RST_N rises, well before the first CLK edge
TAIL_NS    = 2.0      # after CLK falls, so that Q is read once SAE is low again
READS      = 2        # the same cell is read again after a precharge
SLOPE_PS   = 50.0     # window before SAE for the split slope

# Time step by mode
# ngspice has no step limit that changes with time, so a source on a node of
# its own sets a breakpoint every GRID_PS through each read, from the CLK edge
# to past the end of the kick at ss. Elsewhere the step is left to the
# truncation error control at trtol=1. Against runs at a 10 ps (low mode) or
# 5 ps and 2 ps (fast mode) largest step with trtol=1, every figure stayed
# within 0.2 % at ss in both modes and within 0.8 % at ff in fast mode. A fixed
# 20 ps step in fast mode gave a split 7 % high at ff.
MAX_STEP   = "400p"
TRTOL      = 1
GRID_PS    = {1: 15, 0: 50}
WINDOW_NS  = {1: 4.0, 0: 10.4}    # through Q at ss, which the model bench times
SENSE_NS   = {1: 3.6, 0: 9.6}     # first read of this bench, past the kick
AGAIN_NS   = {1: 3.2, 0: 9.0}     # later reads, past SAE at ss

# On the controller with one delay stage to SAE, windows that ended past the
# kick (first read) and past SAE (later reads) moved no read figure by more
# than 0.04 % against windows through Q, at the five corners. The grid must
# start at the CLK edge: starting it 0.45 ns (fast) or 0.9 ns (low) later
# moved the split by up to 2.6 % and the SAE delay by up to 4.0 % at ff, and a
# 20 ps (fast) or 70 ps (low) spacing moved them by 1.0 % and 1.4 %. The
# windows now end at the same events of the longer stop chain at ss.

WAVES   = "read.data"
VECTORS = ("sae", "wordline", "cell_wordline", "bl", "blb", "q")

# The split that the 6-sigma criterion needs is printed beside the split at SAE
PRINTED = ("split_mv", "split_6sigma_mv", "second_split_mv", "kick_mv", "offset_sigma_mv",
           "margin_sigma", "sae_delay_ps", "sae_delay_6sigma_ps")

# Control pins of a column and the cell that carries them
CONTROLS = (("PCH_N", "precharge"), ("WDE", "write_driver"), ("SAE", "sense_amp"))


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Cell to read
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    mode: str
    corner: str
    row: int
    column: int
    bit: int
    column_configs: tuple
    row_configs: tuple
    drawn: bool = False   # the read column is configured as the drawn one

    def word(self):
        """Checkerboard word held by the selected row."""
        return pattern.checker(self.row)


def mode_of(fast):
    return "fast" if int(fast) else "low"


def choose(slowest_cells, cell_map, mode, corner):
    """The recorded slowest cell of this mode and corner, with its neighbours."""
    if (mode, corner) not in slowest_cells:
        raise BenchError("no slowest-cell record for %s mode at %s" % (mode, corner))
    record = slowest_cells[(mode, corner)]
    row, column = record.row, record.column
    if not (0 <= row < ROWS and 0 <= column < COLUMNS):
        raise BenchError("record %s %s points outside the array: row %d, column %d"
                         % (mode, corner, row, column))
    configs = tuple(cell_map[index][column] for index in range(ROWS))
    drawn = ("all", records.SLOW) in slowest_cells and configs == tuple(
        netlist.column_configs(cell_map, records.drawn_column(slowest_cells)))
    return Plan(
        mode=mode,
        corner=corner,
        row=row,
        column=column,
        bit=(pattern.checker(row) >> column) & 1,
        column_configs=configs,
        row_configs=tuple(cell_map[row]),
        drawn=drawn,
    )


def target(slowest, cell_map, mode, corner):
    """Plan from the assignment's record and map, which must agree on the cell."""
    slowest_cells = records.read_records(slowest)
    plan = choose(slowest_cells, records.read_map(cell_map), mode, corner)
    stated = slowest_cells[(mode, corner)].config
    if stated != plan.column_configs[plan.row]:
        raise BenchError("%s gives %s for row %d column %d, the cell map %s"
                         % (slowest, stated, plan.row, plan.column,
                            plan.column_configs[plan.row]))
    return plan


# ------------------------------------------------------------------------------
# Netlist helpers
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: [instance lines]} of every subcircuit in a netlist text."""
    found, current = {}, None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1]
            found[current] = []
        elif word == ".ends":
            current = None
        elif current is not None:
            found[current].append(line)
    return found


def instance_of(line):
    """Subcircuit or device that an x line instantiates."""
    names = [token for token in line.split()[1:] if "=" not in token]
    return names[-1] if names else None


def count_devices(lines, library):
    """Kit device instances below the given x lines, expanded through library."""
    memo = {}

    def expand(name, trail):
        if name.startswith("sky130_fd_pr__"):
            return 1
        if name not in library:
            raise BenchError("subcircuit %s is not defined" % name)
        if name in trail:
            raise BenchError("subcircuit %s instantiates itself" % name)
        if name not in memo:
            memo[name] = sum(expand(instance_of(line), trail | {name})
                             for line in library[name] if line[0] in "xX")
        return memo[name]

    return sum(expand(instance_of(line), frozenset())
               for line in lines if line and line[0] in "xX")


def subcircuit_text(text, name):
    match = re.search(r"^\.subckt\s+%s\s.*?^\.ends\b[^\n]*\n?" % re.escape(name),
                      text, re.M | re.S | re.I)
    if not match:
        raise BenchError("no subcircuit %s" % name)
    return match.group(0)


def parameters(tokens):
    values = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            values[key.lower()] = float(value)
    return values


def gate_loads(cell_text, pin, copies, prefix, node=None):
    """Lumped gate load of a number of cells, one device per model and length.

    Drain and source go to the device's own rail, close to where the drains of
    the real devices sit while the line switches. The load hangs on node, by
    default the pin's own name.
    """
    body = next(iter(subcircuits(cell_text).values()))
    groups = {}
    for line in body:
        tokens = line.split()
        if len(tokens) < 6 or tokens[2] != pin:
            continue
        values = parameters(tokens[6:])
        key = (tokens[5], values["l"])
        group = groups.setdefault(key, {"w": 0.0, "ad": 0.0, "as": 0.0,
                                        "pd": 0.0, "ps": 0.0, "nf": 0})
        for name in ("w", "ad", "as", "pd", "ps"):
            group[name] += copies * values[name]
        group["nf"] += copies
    if not groups:
        raise BenchError("no device is gated by %s" % pin)
    lines = []
    for index, ((model, length), group) in enumerate(sorted(groups.items())):
        rail = "vdd" if "pfet" in model else "0"
        lines.append(
            "x%s%d %s %s %s %s %s w=%.4g l=%g nf=%d ad=%.4g as=%.4g pd=%.4g ps=%.4g"
            % (prefix, index, rail, node or pin.lower(), rail, rail, model, group["w"], length,
               group["nf"], group["ad"], group["as"], group["pd"], group["ps"]))
    return lines


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def steps(name, start, edges):
    """PWL source from a start level through (time ns, level) edges."""
    points = ["0 %s" % start]
    level = start
    for at, new in edges:
        points.append("%gn %s" % (at, level))
        points.append("%gn %s" % (at + timing.EDGE_NS, new))
        level = new
    return "v%s %s_src 0 pwl(%s)" % (name, name, " ".join(points))


def read_window(fast, cycle=1):
    """CLK high phase of a read cycle, in ns."""
    begin = timing.rise(fast, cycle)
    return begin, begin + timing.period(fast) / 2


def stop_ns(fast, reads=READS):
    return read_window(fast, reads)[1] + TAIL_NS


def grid(fast, reads=READS, first_ns=None):
    """Breakpoint source: one corner every GRID_PS through the start of each read.

    The first read's window is first_ns long, by default WINDOW_NS.
    """
    fast = int(fast)
    spacing = GRID_PS[fast] * 1e-3
    windows = []
    for cycle in range(1, 1 + reads):
        length = (first_ns or WINDOW_NS[fast]) if cycle == 1 else AGAIN_NS[fast]
        begin = timing.rise(fast, cycle)
        windows.append((begin, begin + int(round(length / spacing)) * spacing))
    return spice.breakpoints(windows, spacing)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(plan, fast, header, cells, buffers, devices=None, reads=READS, probes=(),
         first_ns=None):
    """Read-path deck: one idle cycle with CLK running, then reads of one cell.

    A read that flips its cell after the sense amplifier has latched shows up
    as a wrong Q at the end of the second read. Probes are saved after the
    vectors of VECTORS. first_ns is the length of the first read's grid.
    """
    fast = int(fast)
    row, column = plan.row, plan.column
    word = plan.word()
    half = timing.period(fast) / 2
    column_name = netlist.DRAWN if plan.drawn else "read_column"

    lines = [
        "Bazlow sense margin, %s mode, %s, row %d column %d"
        % (plan.mode, plan.corner, row, column),
        "* Cell %s storing %d. Other cells of its column store %d. The selected row"
        % (plan.column_configs[row], plan.bit, 1 - plan.bit),
        "* holds its checkerboard word. The split is taken as SAE at the controller",
        "* output, which is also the sense amplifier input, rises through VDD/2.",
    ]
    if devices is not None:
        lines.append("* %d kit devices" % devices)
    lines += [
        "",
        ".include %s" % header,
        ".include %s" % cells,
    ]
    lines += [".include %s" % (CELLS / ("bitcell_%s.sp" % config)) for config in CONFIGS]
    if buffers:
        lines.append(".include %s" % buffers)
    if not plan.drawn:
        lines += ["", netlist.column(column_name, list(plan.column_configs))]

    # Supplies and inputs
    high = "{vdd}"
    lines += [
        "* supplies",
        "vmacro vdd       0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "",
        "* inputs through kit buffers",
    ]
    clock = []
    for cycle in range(1 + reads):
        begin = timing.rise(fast, cycle)
        clock += [(begin, high), (begin + half, "0")]
    lines += [
        steps("clk", "0", clock),
        steps("rst_n", "0", [(RELEASE_NS, high)]),
        steps("ce", "0", [(timing.change(fast, 1), high)]),
        "vlow low_src 0 0",
        "* The inputs held high share the RST_N buffer, which rises before the",
        "* first edge, to keep the deck inside its device budget.",
        "xdrive_clk   clk_src   0 0 vdd_bench vdd_bench clk     %s" % CLOCK_DRIVER,
        "xdrive_rst_n rst_n_src 0 0 vdd_bench vdd_bench rst_n   %s" % DRIVER,
        "xdrive_ce    ce_src    0 0 vdd_bench vdd_bench ce      %s" % DRIVER,
        "xdrive_low   low_src   0 0 vdd_bench vdd_bench tie_low %s" % DRIVER,
    ]

    # Controller and decoder
    tie = lambda level: "rst_n" if level else "tie_low"
    address = " ".join(tie((row >> bit) & 1) for bit in range(4))
    lines += [
        "",
        "* controller, address and mode held, WE and D low",
        "xcontrol clk rst_n ce tie_low %s %s %s %s %s pch_n wl_en wde sae tie_low sleep vdd 0 controller" % (
            tie(fast), address, " ".join(["tie_low"] * 16),
            " ".join("a_l%d" % bit for bit in range(4)),
            " ".join("d_l%d" % bit for bit in range(16))),
        "xdecoder a_l0 a_l1 a_l2 a_l3 wl_en %s vdd 0 row_decoder" % netlist.wordlines("wl"),
    ]

    # Selected row
    lines += ["", "* selected row, poly wordline and its sixteen cells"]
    previous = "wl%d" % row
    for index in range(COLUMNS):
        node = "ws%d" % index
        lines += netlist.segment("seg%d" % index, previous, node, "0")
        previous = node
    bitline = ROWS * netlist.BITLINE_CELL_FF + netlist.BITLINE_FOOT_FF
    for index in range(COLUMNS):
        if index == column:
            continue
        lines += [
            "xrow%d bl%d blb%d ws%d vdd 0 bitcell_%s" % (
                index, index, index, index, plan.row_configs[index]),
            "cbl%d  bl%d  0 %gf" % (index, index, bitline),
            "cblb%d blb%d 0 %gf" % (index, index, bitline),
        ]

    lines += netlist.selected_row_clamp(row, "ws%d" % (COLUMNS - 1))

    # Other wordlines stay low, so only their wire is kept
    lines += ["", "* wire of the unselected wordlines"]
    for index in range(ROWS):
        if index != row:
            lines.append("cwl%d wl%d 0 %gf" % (index, index, COLUMNS * netlist.SEGMENT_WIRE_FF))

    # Read column
    pins = ["ws%d" % column if index == row else "wl%d" % index for index in range(ROWS)]
    lines += [
        "",
        "* column of the read cell",
        "xcolumn %s pch_n wde sae d_l%d q vdd vdd vdd 0 %s" % (" ".join(pins), column, column_name),
        "xload_q q 0 0 vdd_bench vdd_bench q_load %s" % LOAD,
        "",
        "* control wires and the gates of the other fifteen columns",
    ]
    for pin, cell in CONTROLS:
        lines.append("c%s %s 0 %gf" % (pin.lower(), pin.lower(), COLUMNS * netlist.CONTROL_COLUMN_FF))
    for pin, cell in CONTROLS:
        lines += gate_loads((CELLS / (cell + ".sp")).read_text(), pin, COLUMNS - 1,
                            "gate_%s_" % pin.lower())

    # Initial state
    # Held by fading sources, because the 94 .ic nodes took 3.8 s of
    # operating point in a 22.5 s run (ss, fast mode, sample 1). The holds left
    # every figure unchanged within 0.001 % at ss and ff.
    lines += [
        "",
        "* initial state, output latch holding the inverse of the stored bit",
        "* The controller's latches are transparent while CLK is low and need none.",
    ]
    level = lambda bit: high if bit else "0"
    for index in range(ROWS):
        bit = plan.bit if index == row else 1 - plan.bit
        node = lambda net: netlist.inner("xcolumn", "xcell%d" % index, net, plan.drawn)
        lines += [spice.hold("cell%d_q" % index, node("q"), level(bit)),
                  spice.hold("cell%d_qb" % index, node("qb"), level(1 - bit))]
    for index in range(COLUMNS):
        if index == column:
            continue
        bit = (word >> index) & 1
        cell = "xrow%d" % index
        lines += [spice.hold("row%d_q" % index, cell + ".q", level(bit)),
                  spice.hold("row%d_qb" % index, cell + ".qb", level(1 - bit)),
                  spice.hold("row%d_bl" % index, "bl%d" % index, high),
                  spice.hold("row%d_blb" % index, "blb%d" % index, high)]
    lines += [spice.hold("out_q", "q", level(1 - plan.bit)),
              spice.hold("out_qb", netlist.inner("xcolumn", "xsense", "qb", plan.drawn),
                         level(plan.bit))]

    saved = ["v(sae)", "v(wl%d)" % row, "v(ws%d)" % column,
             "v(xcolumn.bl)", "v(xcolumn.blb)", "v(q)"] + list(probes)
    lines += ["", "* breakpoints through each read"] + grid(fast, reads, first_ns)
    lines += [
        "",
        ".option trtol=%g" % TRTOL,
        ".tran 5p %gn 0 %s" % (stop_ns(fast, reads), MAX_STEP),
    ] + spice.control_tail(saved, WAVES)
    return "\n".join(lines) + "\n"


def build(plan, fast, header, cells, buffers, library_text, reads=READS, probes=(),
          first_ns=None):
    """Deck with its device count, refused above the read-path budget."""
    text = deck(plan, fast, header, cells, buffers, reads=reads, probes=probes,
                first_ns=first_ns)
    library = {}
    for part in library_text + [text]:
        library.update(subcircuits(part))
    depth, lines = 0, []
    for line in logical_lines(text.split(".control")[0])[1:]:
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0:
            lines.append(line)
    devices = count_devices(lines, library)
    if devices > DEVICE_LIMIT:
        raise BenchError("read-path deck has %d kit devices, more than %d"
                         % (devices, DEVICE_LIMIT))
    return deck(plan, fast, header, cells, buffers, devices, reads, probes, first_ns), devices


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Read:
    split: float          # V, positive for a correct read
    sense_at: float       # s, SAE rising through VDD/2
    open_at: float        # s, wordline at the decoder rising through VDD/2
    q: float              # V, output at the end of the run
    kick: float           # V, fall of the high bitline from SAE to the end of the window
    time: numpy.ndarray
    trace: numpy.ndarray  # signed split against time

    def time_to(self, split):
        """Time from the wordline to a given split, extrapolated past SAE.

        The wordline closes as SAE rises, so beyond SAE the split is carried
        on at its slope over the last SLOPE_PS before SAE.
        """
        window = (self.time > self.open_at) & (self.time <= self.sense_at)
        reached = numpy.nonzero(window & (self.trace >= split))[0]
        if reached.size:
            return crossing(self.time, self.trace, reached[0], split) - self.open_at
        earlier = self.sense_at - SLOPE_PS * 1e-12
        slope = (self.split - numpy.interp(earlier, self.time, self.trace)) / (SLOPE_PS * 1e-12)
        if not slope > 0:
            raise BenchError("the split does not grow before SAE")
        return self.sense_at + (split - self.split) / slope - self.open_at


def crossing(time, values, index, level):
    """Time at which values rises through level between samples index - 1 and index.

    The split grows faster than linearly after the wordline opens, and the
    samples can be 10 ps apart against a 6 sigma time of about 15 ps at ff, so
    a cubic through the four nearest samples is solved in place of a line.
    """
    first = min(max(index - 2, 0), len(time) - 4)
    interval = time[index] - time[index - 1]
    times = (time[first:first + 4] - time[index - 1]) / interval
    polynomial = numpy.polyfit(times, values[first:first + 4] - level, 3)
    low, high = 0.0, 1.0
    for _ in range(50):
        middle = (low + high) / 2
        if numpy.polyval(polynomial, middle) < 0:
            low = middle
        else:
            high = middle
    return time[index - 1] + interval * (low + high) / 2


def extract(time, values, bit, vdd, begin, end):
    """Signed split at SAE rising through VDD/2 inside (begin, end), in V."""
    if values.shape[1] != len(VECTORS):
        raise BenchError("expected %d vectors, found %d" % (len(VECTORS), values.shape[1]))
    if not numpy.all(numpy.isfinite(values)):
        raise BenchError("waveforms hold values that are not numbers")
    sae, wordline, _, bl, blb, q = values.T
    sense = waves.first_crossing(time, sae, vdd / 2, True, begin, end)
    opened = waves.first_crossing(time, wordline, vdd / 2, True, begin, sense)
    trace = (bl - blb) if bit else (blb - bl)
    split = float(numpy.interp(sense, time, trace))
    high = bl if bit else blb
    after = (time >= sense) & (time <= end)
    if not numpy.any(after):
        raise BenchError("no sample of the high bitline follows SAE")
    kick = float(numpy.interp(sense, time, high) - numpy.min(high[after]))
    return Read(split=split, sense_at=sense, open_at=opened, q=float(q[-1]),
                kick=kick, time=time, trace=trace)


def check_output(read, bit, vdd):
    """Q must end at the stored value, from a latch that held its inverse."""
    low, high = 0.2 * vdd, 0.8 * vdd
    if bit and read.q < high:
        raise BenchError("Q ends at %.3f V, the cell stores 1" % read.q)
    if not bit and read.q > low:
        raise BenchError("Q ends at %.3f V, the cell stores 0" % read.q)


def margin(split_mv, sigma_mv):
    if not (math.isfinite(split_mv) and math.isfinite(sigma_mv)) or sigma_mv <= 0:
        raise BenchError("no margin from split %r mV and sigma %r mV" % (split_mv, sigma_mv))
    return split_mv / sigma_mv


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def settings(seeded=True):
    """Run settings from signoff's environment; a run without mismatch has no seed."""
    names = ("HEADER", "NETLIST", "DIR", "CORNER", "PROCESS", "VDD", "TEMP", "FAST")
    names += ("SEED",) if seeded else ()
    missing = [name for name in names if not os.environ.get("SIGNOFF_" + name)]
    if missing:
        raise BenchError("not set: " + " ".join("SIGNOFF_" + name for name in missing))
    found = {name.lower(): os.environ["SIGNOFF_" + name] for name in names}
    try:
        found["vdd"] = float(found["vdd"])
        found["temp"] = float(found["temp"])
        if seeded:
            found["seed"] = int(found["seed"])
        found["fast"] = 1 if float(found["fast"]) > 0.5 else 0
    except ValueError as error:
        raise BenchError("unreadable setting: %s" % error)
    return found


def bench_cells(netlist_text, folder, names=(CLOCK_DRIVER, DRIVER, LOAD)):
    """Kit cells that the cell netlist lacks, written beside the deck."""
    names = sorted(set(names))
    missing = [name for name in names if name not in subcircuits(netlist_text)]
    if not missing:
        return None, ""
    kit = KIT_CELLS.read_text()
    text = "".join(subcircuit_text(kit, name) for name in missing)
    path = Path(folder) / "bench_cells.spice"
    path.write_text(text)
    return path, text


def run(generated, env):
    folder = Path(env["dir"])
    plan = target(Path(generated) / "slowest.txt", Path(generated) / "cell_map.txt",
                  mode_of(env["fast"]), env["corner"])

    header_text = Path(env["header"]).read_text()
    netlist_text = Path(env["netlist"]).read_text()
    buffers, buffer_text = bench_cells(netlist_text, folder)
    library = [netlist_text, buffer_text]
    library += [(CELLS / ("bitcell_%s.sp" % config)).read_text() for config in CONFIGS]
    text, devices = build(plan, env["fast"], env["header"], env["netlist"], buffers, library,
                          first_ns=SENSE_NS[env["fast"]])
    start = spice.child_seconds()
    spice.run(text, folder, "read")
    read_seconds = spice.child_seconds() - start

    time, values = waves.load(folder / WAVES, len(VECTORS))
    begin, end = (1e-9 * value for value in read_window(env["fast"]))
    read = extract(time, values, plan.bit, env["vdd"], begin, end)
    begin, end = (1e-9 * value for value in read_window(env["fast"], READS))
    again = extract(time, values, plan.bit, env["vdd"], begin, end)
    check_output(again, plan.bit, env["vdd"])

    # Offset of the sense amplifier in the given netlist, with this run's draw
    amplifier = folder / "sense_amp.spice"
    amplifier.write_text(subcircuit_text(netlist_text, "sense_amp"))
    entry = {"process": env["process"], "vdd": env["vdd"], "temp": env["temp"]}
    start = spice.child_seconds()
    _, sigma = offset.measure(entry, folder / "offset", seed=env["seed"], header=header_text,
                              cell=amplifier.resolve())
    offset_seconds = spice.child_seconds() - start
    notes = [
        "%s mode, %s: row %d, column %d, %s storing %d" % (
            plan.mode, plan.corner, plan.row, plan.column, plan.column_configs[plan.row], plan.bit),
        "%d kit devices in the read deck" % devices,
        "ngspice CPU time: read deck %.1f s, offset decks %.1f s" % (read_seconds, offset_seconds),
    ]
    return notes, figures(read, again, sigma)


def figures(read, again, sigma):
    """Bench figures from the two reads and the offset sigma in mV."""
    split_mv = 1e3 * read.split
    return {
        "split_mv": split_mv,
        "split_6sigma_mv": SIGMAS * sigma,
        "offset_sigma_mv": sigma,
        "margin_sigma": margin(split_mv, sigma),
        "second_split_mv": 1e3 * again.split,
        "kick_mv": 1e3 * read.kick,
        "sae_delay_ps": 1e12 * (read.sense_at - read.open_at),
        "sae_delay_6sigma_ps": 1e12 * read.time_to(SIGMAS * sigma * 1e-3),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bazlow.sense")
    parser.add_argument("--generated", type=Path, default=GENERATED,
                        help="folder of slowest.txt and cell_map.txt")
    args = parser.parse_args(argv)
    try:
        env = settings()
        notes, found = run(args.generated, env)
    except (BenchError, waves.RunError, ValueError, RuntimeError, OSError) as error:
        print("sense: %s" % error, file=sys.stderr)
        return 1
    for note in notes:
        print("# " + note)
    for name in PRINTED:
        print("%s = %.4g" % (name, found[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
