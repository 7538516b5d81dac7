# ------------------------------------------------------------------------------
# macro_deck.py          writes the macro testbench deck
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from bazlow import netlist, pattern, records, spice, timing
from bazlow.netlist import COLUMNS

LEAVES = ["bitcell_c0", "bitcell_c1", "bitcell_c2", "bitcell_c3",
          "halfcell_c0", "halfcell_c1", "halfcell_c2", "halfcell_c3",
          "precharge", "write_driver", "sense_amp", "row_decoder", "wordline_clamp"]

# Array supply of the macro top, which the leakage bench does without
SUPPLY_LEAVES = ["header", "keeper", "vcell_supply"]

# Complement node of the sense amplifier's output latch
LATCH_COMPLEMENT = "qb"

# Device bypass skips the evaluation of devices whose terminals have not moved.
# On 24 cycles at tt it ran 20 % faster and moved access by 0.2 % and power by
# 0.01 %.
BYPASS = ".option bypass=1"

# Step control, from 25-cycle runs at ss. With the trapezoidal rule and its
# default truncation tolerance, access came out 11.8 % (fast, 1 ns largest
# step) and 6.5 % (low, 0.2 ns) above runs with 0.02 and 0.05 ns steps. Gear
# reads 2.8 % and 4.2 % above them, and power within 0.7 %, for 1.3 times the
# CPU time in fast mode and 0.6 times in low mode. Its step follows the
# truncation error, so the largest step only bounds the quiet stretches.
METHOD = ".option method=gear"
MAX_STEP_NS = {1: 1.0, 0: 4.0}

DRIVER = "sky130_fd_sc_hd__buf_2"
LOAD = "sky130_fd_sc_hd__buf_1"

INPUTS = (["clk", "rst_n", "ce", "we", "fast", "ret"]
          + ["a%d" % bit for bit in range(4)] + ["d%d" % bit for bit in range(16)])

# Periods for which RET is high. The clock is stopped low from the last write
# of the checkerboard to one period after RET falls, and nothing else switches.
RETENTION_PERIODS = 3


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def levels(cycles):
    """Per input, its level (0 or 1) in each cycle."""
    table = {name: [] for name in INPUTS if name not in ("clk", "fast", "ret")}
    for cycle in cycles:
        active = cycle.kind in ("read", "write")
        table["rst_n"].append(0 if cycle.kind == "reset" else 1)
        table["ce"].append(1 if active else 0)
        table["we"].append(1 if cycle.kind == "write" else 0)
        for bit in range(4):
            table["a%d" % bit].append((cycle.address >> bit) & 1)
        for bit in range(16):
            data = cycle.data if cycle.kind == "write" else 0
            table["d%d" % bit].append((data >> bit) & 1)
    return table


def time(expression):
    return "{%s}" % expression


def rise(index, resume):
    """Rising edge of CLK that starts cycle index, with retention before cycle resume."""
    return "start+%d*period%s" % (index, "+retain" if index >= resume else "")


def pwl(name, values, resume):
    """A PWL source that holds each cycle's level from its change time."""
    points = ["0 %s" % ("{vdd}" if values[0] else "0")]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        at = rise(index - 1, resume) + "+hold"
        old = "{vdd}" if values[index - 1] else "0"
        new = "{vdd}" if values[index] else "0"
        points.append("%s %s" % (time(at), old))
        points.append("%s %s" % (time(at + "+edge"), new))
    return _source(name, points)


def clock(count, resume):
    points = ["0 0"]
    for index in range(count):
        edge = rise(index, resume)
        points.append("%s 0" % time(edge))
        points.append("%s {vdd}" % time(edge + "+edge"))
        points.append("%s {vdd}" % time(edge + "+period/2"))
        points.append("%s 0" % time(edge + "+period/2+edge"))
    return _source("clk", points)


def retention(resume):
    """RET high for RETENTION_PERIODS from where cycle resume would have started.

    CLK has then been low for half a period, so the RET latch is open, and
    the first edge after RET falls comes one period later.
    """
    enter = "start+%d*period" % resume
    leave = "start+%d*period" % (resume + RETENTION_PERIODS)
    points = ["0 0", "%s 0" % time(enter), "%s {vdd}" % time(enter + "+edge"),
              "%s {vdd}" % time(leave), "%s 0" % time(leave + "+edge")]
    return _source("ret", points)


def _source(name, points):
    lines = ["v%s %s_src 0 pwl(" % (name, name)]
    for start in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[start:start + 6]))
    lines.append("+ )")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck():
    cycles = pattern.sequence()
    count = len(cycles)
    resume = pattern.resume(cycles)
    table = levels(cycles)
    keep = netlist.keep_bits()
    quoted = lambda values: "{fast > 0.5 ? %gn : %gn}" % (values[1], values[0])
    lines = [
        "Bazlow macro testbench, checkerboard march with retention",
        "* Generated by bazlow/macro_deck.py (make benches). Do not edit.",
        "",
    ]
    lines += [".include cells/%s.sp" % leaf for leaf in LEAVES + SUPPLY_LEAVES]
    lines += [
        ".include build/synth/controller.sp",
        ".include generated/slow_column.sp",
        ".include generated/columns.sp",
        ".include generated/array.sp",
        ".include netlist/bazlow.sp",
        "",
        "* --------------------------------------------------------------------",
        "* Timing",
        "* --------------------------------------------------------------------",
        ".param period = %s" % quoted(timing.PERIOD_NS),
        ".param hold   = %s" % quoted(timing.HOLD_NS),
        ".param start  = %gn" % timing.START_NS,
        ".param edge   = %gn" % timing.EDGE_NS,
        ".param retain = {%d*period}" % (RETENTION_PERIODS + 1),
        ".param tstop  = {start+%d*period+retain+1n}" % count,
        ".param step   = %s" % quoted(MAX_STEP_NS),
        "",
        "* --------------------------------------------------------------------",
        "* Supplies",
        "* --------------------------------------------------------------------",
        "vmacro vdd_macro 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "",
        "* keeper code KEEP[3:0] = %s, static" % format(netlist.DEFAULT_KEEP, "04b"),
    ] + ["vkeep%d keep%d 0 %s" % (bit, bit, "{vdd}" if keep[bit] else "0") for bit in range(4)] + [
        "",
        "* --------------------------------------------------------------------",
        "* Macro",
        "* --------------------------------------------------------------------",
        "xmacro clk rst_n ce we fast ret %s %s %s %s vdd_macro 0 bazlow" % (
            " ".join("a%d" % bit for bit in range(4)),
            " ".join("keep%d" % bit for bit in range(4)),
            " ".join("d%d" % bit for bit in range(16)),
            " ".join("q%d" % bit for bit in range(16))),
        "",
        "* input drivers and output loads",
    ]
    for name in INPUTS:
        lines.append("xdrive_%s %s_src 0 0 vdd_bench vdd_bench %s %s" % (name, name, name, DRIVER))
    for bit in range(16):
        lines.append("xload_q%d q%d 0 0 vdd_bench vdd_bench load_q%d %s" % (bit, bit, bit, LOAD))
    lines += [
        "",
        "* --------------------------------------------------------------------",
        "* Stimulus",
        "* --------------------------------------------------------------------",
        clock(count, resume),
        "vfast fast_src 0 {fast*vdd}",
        retention(resume),
    ]
    for name in INPUTS:
        if name in table:
            lines.append(pwl(name, table[name], resume))
    lines += ["", "* --------------------------------------------------------------------",
              "* Initial state", "* --------------------------------------------------------------------",
              "* Cells hold the inverse checkerboard, so that the first pass flips each",
              "* of them, and the output latches hold the inverse of the first read.",
              "* VCELL starts at VDD, as the header holds it, so that the cells keep",
              "* their levels while the controller settles.",
              ".ic v(xmacro.vcell)={vdd}"]
    drawn = records.drawn_columns()
    inverse = lambda row: pattern.checker(row) ^ pattern.MASK
    for row, column, net, node, level in netlist.stored("xmacro.xarray", inverse, drawn):
        lines.append(".ic v(%s)=%s" % (node, "{vdd}" if level else "0"))
    start = pattern.reset_q()
    for column in range(COLUMNS):
        bit = (start >> column) & 1
        latch = netlist.inner("xmacro.xarray.xcol%d" % column, "xsense", LATCH_COMPLEMENT,
                              column in drawn)
        lines.append(".ic v(q%d)=%s v(%s)=%s" % (
            column, "{vdd}" if bit else "0", latch, "0" if bit else "{vdd}"))
    saved = (["v(clk)"] + ["v(q%d)" % bit for bit in range(16)] + ["i(vmacro)"]
             + ["v(xmacro.sleep)", "v(xmacro.vcell)"])
    lines += [
        "",
        spice.SOLVER,
        BYPASS,
        METHOD,
        "* The cells and latches start from .ic. The run settles for 5 ns and two",
        "* reset cycles, so no operating point is solved, which took 70 to 100 s",
        "* with this many .ic nodes.",
        ".tran 100p {tstop} 0 {step} uic",
        "",
    ] + spice.control_tail(saved, "macro.data")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(sys.argv[1] if len(sys.argv) > 1 else "benches/macro.sp").write_text(deck())
