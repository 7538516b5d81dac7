# ------------------------------------------------------------------------------
# retention.py          retention mode: VCELL, leakage, hold and wake
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from bazlow import netlist, snm, spice
from bazlow.netlist import COLUMNS, DEFAULT_KEEP, ROWS

CELLS = spice.ROOT / "cells"
CONTROLLER = spice.ROOT / "build" / "synth" / "controller.sp"
SEED = 130
SAMPLES = 30

# Array by configuration: one simulated column stands for every column of the
# same configuration, with its current mirrored into the shared supplies
ARRAY = (("c3", 13), ("c1", 3))

# Leaf cells of the decks, in include order
LEAVES = ("halfcell_c0", "halfcell_c1", "halfcell_c2", "halfcell_c3",
          "bitcell_c0", "bitcell_c1", "bitcell_c2", "bitcell_c3",
          "precharge", "write_driver", "sense_amp", "header", "keeper", "vcell_supply")

# Operating point
# A leakage-set node needs gmin and abstol far below ngspice's defaults, and a
# figure counts only where one decade of gmin moves VCELL by less than SHIFT_LIMIT.
GMINS = (1e-18, 1e-17)

# Solver settings tried in turn, (abstol, reltol, temperature step), None for
# abstol = gmin, the default reltol and a direct operating point. Below about
# -10 C no operating point converged at abstol 1e-18, even along a temperature
# sweep from 125 C. At abstol 1e-16 and reltol 1e-2 a direct one converged at
# some codes, and a sweep at others. At tt, -40 C the two gave VCELL within
# 1.4 mV of each other.
SETTINGS = ((None, None, None), (1e-16, 1e-2, None), (1e-16, 1e-2, 15.0), (1e-16, 1e-2, 5.0))
SWEEP_FROM = 125.0
SHIFT_LIMIT = 0.010
ZERO_KEEP = 0
GUARD_SIEMENS = 1e-3
GUARD_SHARE = 0.25

# Hold SNM sweep, as a share of each group's supply
SWEEP_STEP = 0.005

# Wake transient
RET_FALL_NS = 1.0
EDGE_PS = 100
WAKE_STOP_NS = 20.0
WAKE_BAND = 0.010
WAKE_STEP = "20p"


# ngspice falls back to a transient from zero when every stepping fails, and
# returns whatever point that reaches
NOT_CONVERGED = re.compile(r"source stepping failed|Transient op started", re.I)

# At these tolerances ngspice's KLU solver failed on almost every operating
# point of the retention decks and fell back to source stepping, about twenty
# times slower than the sparse solver.
SPARSE = ".option sparse"

BITLINES = (("bl_c3", "xc3.bl"), ("blb_c3", "xc3.blb"), ("bl_c1", "xc1.bl"), ("blb_c1", "xc1.blb"))

PROBES = (("v(vcell)", "vcell"), ("i(vblock)", "iblock"), ("i(vdd)", "iperi"), ("v(xc3.bl)", "bl_c3"),
          ("v(xc3.blb)", "blb_c3"), ("v(xc1.bl)", "bl_c1"), ("v(xc1.blb)", "blb_c1"))


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def code_bits(code):
    """KEEP3..KEEP0 of a code as a string of four digits, KEEP3 first."""
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= 15:
        raise ValueError("keeper code %r is not an integer from 0 to 15" % (code,))
    return format(code, "04b")


def parse_code(text):
    """A keeper code given as four binary digits (KEEP3 first) or a decimal number."""
    text = text.strip()
    if re.fullmatch(r"[01]{4}", text):
        return int(text, 2)
    if re.fullmatch(r"\d+", text) and int(text) <= 15:
        return int(text)
    raise ValueError("keeper code %r is neither four binary digits nor 0 to 15" % text)


def tag(code, gmin):
    return "k%s_g%d" % (code_bits(code), round(-math.log10(gmin)))


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


def defined(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def library(netlist_path, names=LEAVES, cells=CELLS):
    """Include lines: the given netlist, then the schematic of every cell it lacks."""
    lines = []
    found = set()
    if netlist_path:
        lines.append(".include %s" % Path(netlist_path).resolve())
        found = defined(Path(netlist_path).read_text())
    for name in names:
        if name.lower() in found:
            continue
        path = CONTROLLER if name == "controller" else cells / ("%s.sp" % name)
        if not path.is_file():
            raise BenchError("no netlist of %s: %s" % (name, path))
        lines.append(".include %s" % path.resolve())
    return lines


# ------------------------------------------------------------------------------
# Array in retention
# ------------------------------------------------------------------------------

def stored_bit(row, column):
    return (row + column) % 2


def column_of(config):
    """Index of the first array column that a configuration's column stands for."""
    start = 0
    for name, count in ARRAY:
        if name == config:
            return start
        start += count
    raise ValueError("no %s column in the array" % config)


def column_name(config):
    return "ret_column_%s" % config


def columns():
    """Column subcircuits, one per configuration, with their wire estimates."""
    return "".join(netlist.column(column_name(config), [config] * ROWS) for config, _ in ARRAY)


def array_lines(vcell="vcell", vdd="vdd"):
    """One column per configuration, its VCELL and VDD currents mirrored into the supplies.

    Each column draws its own current through a meter, and a CCCS draws the
    other columns' share, static and capacitive, from the same node.
    """
    grounded = " ".join(["0"] * ROWS)
    lines = []
    for config, count in ARRAY:
        lines += [
            "* %d columns of %s" % (count, config),
            "vcell_%s %s cell_%s 0" % (config, vcell, config),
            "fcell_%s %s 0 vcell_%s %d" % (config, vcell, config, count - 1),
            "vperi_%s %s peri_%s 0" % (config, vdd, config),
            "fperi_%s %s 0 vperi_%s %d" % (config, vdd, config, count - 1),
            "x%s %s pch_n wde sae d q_%s cell_%s cell_%s peri_%s 0 %s"
            % (config, grounded, config, config, config, config, column_name(config)),
        ]
    lines += [
        "* VCELL wire estimate",
        "cvcell %s 0 %gf" % (vcell, netlist.VCELL_CELL_FF * ROWS * COLUMNS + netlist.VCELL_ROUTE_FF),
        "* column controls idle: precharge on, write drivers and sense amplifiers off",
        "vpch_n pch_n 0 0",
        "vwde   wde   0 0",
        "vsae   sae   0 0",
        "vd     d     0 0",
    ]
    return lines


def storage_nodes():
    """(node, level) of every node whose state must be kept, level 1 (high) or 0."""
    nodes = []
    for config, _ in ARRAY:
        column = column_of(config)
        for row in range(ROWS):
            bit = stored_bit(row, column)
            nodes.append(("x%s.xcell%d.q" % (config, row), bit))
            nodes.append(("x%s.xcell%d.qb" % (config, row), 1 - bit))
    return nodes


def guards(nodes, supply="v(vcell)", name="guard"):
    """Guard sources that keep each node on its side of a quarter of its supply.

    A guard conducts only while its node is more than a quarter of the supply
    away from its rail, so at the held state it carries no current and the
    operating point is the free one. Without guards the solver settled on the
    metastable state of the cells, whose crowbar current sets a false VCELL.
    """
    lines = []
    for index, (node, level) in enumerate(nodes):
        if level:
            current = "%g*min(0,v(%s)-%g*%s)" % (GUARD_SIEMENS, node, 1 - GUARD_SHARE, supply)
        else:
            current = "%g*max(0,v(%s)-%g*%s)" % (GUARD_SIEMENS, node, GUARD_SHARE, supply)
        lines.append("b%s%d %s 0 i=%s" % (name, index, node, current))
    return lines


def guard_terms():
    """Distance of each guarded node from its guard's threshold, as ngspice expressions.

    Every term is positive while no guard conducts.
    """
    terms = []
    for node, level in storage_nodes():
        if level:
            terms.append("v(%s)-%g*v(vcell)" % (node, 1 - GUARD_SHARE))
        else:
            terms.append("%g*v(vcell)-v(%s)" % (GUARD_SHARE, node))
    for node, _ in latch_nodes():
        terms.append("%g*v(vdd)-v(%s)" % (GUARD_SHARE, node))
    return terms


def guard_margin(label, swept=False):
    lines = []
    for index, term in enumerate(guard_terms()):
        lines += last_value(term, swept) + ['echo "%s_guard%d = $&value"' % (label, index)]
    return lines


def last_value(expression, swept):
    """Control lines that leave an operating point's value, or a sweep's last, in value."""
    lines = ["let value = %s" % expression]
    if swept:
        lines.append("let value = value[length(value)-1]")
    return lines


TEMPERATURE = re.compile(r"^\.temp\s+(\S+)", re.I | re.M)


def temperature_sweep(step, start=SWEEP_FROM):
    """Placeholder of a temperature sweep to the deck's own .temp, filled in by sweeps()."""
    return "{from %g step %g}" % (start, step)


def sweeps(deck, temp):
    """Deck with each temperature sweep set to end at temp in equal steps."""
    def fill(match):
        start, largest = float(match.group(1)), float(match.group(2))
        count = max(1, math.ceil(abs(temp - start) / largest))
        return "%g %g %g" % (start, temp, (temp - start) / count)
    return re.sub(r"\{from (\S+) step (\S+)\}", fill, deck)


def latch_nodes():
    return [("q_%s" % config, 0) for config, _ in ARRAY]


def supply_lines(code, sleep):
    return [
        "vdd    vdd    0 {vdd}",
        "vblock block  0 {vdd}",
        "vsleep sleep  0 %s" % ("{vdd}" if sleep else "0"),
    ] + netlist.keeper_sources(code_bits(code)) + [
        "xsupply sleep keep0 keep1 keep2 keep3 vcell block 0 vcell_supply",
    ]


# ------------------------------------------------------------------------------
# Operating point deck
# ------------------------------------------------------------------------------

def op_runs(codes, standby, gmins=GMINS):
    """(code, gmin, header off) of every operating point, the standby point last."""
    runs = [(code, gmin, True) for code in codes for gmin in gmins]
    if standby:
        runs.append((codes[0], gmins[0], False))
    return runs


def op_deck(models, includes, vdd, runs, setting=SETTINGS[0]):
    """Operating points of the array in retention, or in standby with the header on.

    setting is (abstol, reltol, step), None for abstol = gmin, the default
    reltol and a direct operating point. With a step, each point is the last
    of a DC sweep of the temperature from SWEEP_FROM, so that every step
    starts from the one before.
    """
    abstol, reltol, step = setting
    lines = [
        "Bazlow retention operating points",
        models,
        SPARSE,
    ] + includes + [columns()] + supply_lines(runs[0][0], True) + array_lines() + [
        "",
        "* stored data and output latches",
    ] + guards(storage_nodes()) + guards(latch_nodes(), "v(vdd)", "latch")

    lines += ["", ".control", "set num_threads=1"]
    for code, gmin, sleep in runs:
        option = "option gmin=%g abstol=%g" % (gmin, gmin if abstol is None else abstol)
        lines.append(option + ("" if reltol is None else " reltol=%g" % reltol))
        lines += ["alter vkeep%d dc=%g" % (bit, vdd if level else 0)
                  for bit, level in enumerate(netlist.keep_bits(code_bits(code)))]
        lines.append("alter vsleep dc=%g" % (vdd if sleep else 0))
        lines.append("op" if step is None else "dc temp %s" % temperature_sweep(step))
        label = tag(code, gmin) if sleep else "standby"
        lines += guard_margin(label, step is not None)
        for probe, name in PROBES:
            lines += last_value(probe, step is not None)
            lines.append('echo "%s_%s = $&value"' % (label, name))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def op_values(found, codes, gmins=GMINS, standby=True):
    """Per run label, the operating point figures of op_deck's echo lines."""
    labels = [tag(code, gmin) for code in codes for gmin in gmins]
    if standby:
        labels.append("standby")
    result = {}
    for label in labels:
        entry = {}
        for _, name in PROBES:
            key = "%s_%s" % (label, name)
            if key not in found or not math.isfinite(found[key]):
                raise BenchError("the operating point deck gave no %s" % key)
            entry[name] = found[key]
        entry["guard_margin"] = least_margin(found, label)
        entry["iblock"] = -entry["iblock"]
        entry["iperi"] = -entry["iperi"]
        result[label] = entry
    return result


def least_margin(found, label, count=None):
    """Least guard margin of a run; a missing term counts as a conducting guard."""
    count = len(guard_terms()) if count is None else count
    margins = [found.get("%s_guard%d" % (label, index), -math.inf) for index in range(count)]
    return min(margins)


def gmin_shift(points, code, gmins=GMINS):
    """VCELL moved by one decade of gmin, in volts."""
    low, high = (points[tag(code, gmin)]["vcell"] for gmin in gmins)
    return abs(high - low)


def leakage_ratio(retention, standby):
    if not standby > 0:
        raise BenchError("standby current %r is not positive" % standby)
    return retention / standby


# ------------------------------------------------------------------------------
# Hold SNM deck
# ------------------------------------------------------------------------------

def snm_groups(points, codes):
    """(name, config, supply, bitline level) for each configuration and code."""
    groups = []
    for code in codes:
        point = points[tag(code, GMINS[0])]
        for config, _ in ARRAY:
            bitline = 0.5 * (point["bl_" + config] + point["blb_" + config])
            groups.append(("%s_k%s" % (config, code_bits(code)), config, point["vcell"], bitline))
    return groups


def snm_deck(models, includes, groups, samples=SAMPLES, seed=SEED):
    """Open half cells of every group on one shared sweep of a share of its supply."""
    lines = [
        "Bazlow retention hold SNM, %d cells a group" % samples,
        models,
        ".option seed=%d" % seed,
    ] + includes + [
        "vshare share 0 0",
    ]
    saved = []
    for name, config, supply, bitline in groups:
        lines += [
            "* %s" % name,
            "vsup_%s sup_%s 0 %.6f" % (name, name, supply),
            "vbl_%s bl_%s 0 %.6f" % (name, name, bitline),
            "ein_%s in_%s 0 vol='v(share)*%.6f'" % (name, name, supply),
        ]
        for index in range(samples):
            for side in ("a", "b"):
                node = "%s_%s_%d" % (side, name, index)
                lines.append("x%s in_%s %s bl_%s 0 sup_%s 0 halfcell_%s"
                             % (node, name, node, name, name, config))
                saved.append(node)
    vectors = " ".join("v(%s)" % node for node in saved)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save share " + " ".join(saved),
        "dc vshare 0 1 %g" % SWEEP_STEP,
        "wrdata hold_snm.txt v(share) " + vectors,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def hold_snm(path, groups, samples=SAMPLES):
    """{group: Spread} of hold SNM in volts from the sweep file."""
    scale, data = snm.read_columns(path)
    share = snm.column(data, "v(share)", path)
    result = {}
    for name, _, supply, _ in groups:
        sweep = [supply * value for value in share]
        values = []
        for index in range(samples):
            curve_a = (sweep, snm.column(data, "v(a_%s_%d)" % (name, index), path))
            curve_b = (sweep, snm.column(data, "v(b_%s_%d)" % (name, index), path))
            # A half cell that no longer swings, or curves that form no eye,
            # hold nothing, so the sample counts as zero margin
            try:
                values.append(snm.read_snm(curve_a, curve_b))
            except ValueError:
                values.append(0.0)
        result[name] = snm.spread(values)
    return result


# ------------------------------------------------------------------------------
# Wake deck
# ------------------------------------------------------------------------------

def wake_deck(models, includes, vdd, code, point):
    """RET falls through the controller's latch and SLEEP buffer, from the retention point.

    VCELL, the stored data and the bitlines start at the retention operating
    point through holds that open after the first picosecond.
    """
    inputs = ["clk", "rst_n", "ce", "we", "fast"] + ["a%d" % bit for bit in range(4)] \
        + ["d%d" % bit for bit in range(16)]
    high = ("rst_n", "fast")
    latched = ["a_l%d" % bit for bit in range(4)] + ["d_l%d" % bit for bit in range(16)]
    fall = RET_FALL_NS
    lines = [
        "Bazlow wake from retention",
        models,
    ] + includes + [columns()] + supply_lines(code, True)[:2] + netlist.keeper_sources(code_bits(code)) + [
        "xsupply sleep keep0 keep1 keep2 keep3 vcell block 0 vcell_supply",
    ] + array_lines() + [
        "",
        "* controller on its own supply, clock stopped low",
        "vlogic logic 0 {vdd}",
        "vret ret 0 pwl(0 {vdd} %gn {vdd} %gn 0)" % (fall, fall + EDGE_PS * 1e-3),
    ]
    for name in inputs:
        lines.append("v%s %s 0 %s" % (name, name, "{vdd}" if name in high else "0"))
    lines.append("xcontrol %s %s pch_n_logic wl_en wde_logic sae_logic ret sleep logic 0 controller"
                 % (" ".join(inputs), " ".join(latched)))

    lines += ["", "* retention point"]
    for name, node in BITLINES:
        lines.append(spice.hold(name, node, "%.6f" % point[name]))
    lines.append(spice.hold("vcell", "vcell", "%.6f" % point["vcell"]))
    for index, (node, level) in enumerate(storage_nodes()):
        lines.append(spice.hold("cell%d" % index, node, "%.6f" % point["vcell"] if level else "0"))
    for index, (node, _) in enumerate(latch_nodes()):
        lines.append(spice.hold("latch%d" % index, node, "0"))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "tran %s %gn" % (WAKE_STEP, WAKE_STOP_NS),
        "meas tran ret_fall when v(ret)=%g fall=1" % (0.5 * vdd),
        "meas tran vcell_back when v(vcell)=%g rise=1" % (vdd - WAKE_BAND),
        "let wake = (vcell_back - ret_fall)*1e9",
        'echo "wake_ns = $&wake"',
        "let start = v(vcell)[0]",
        'echo "wake_start = $&start"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------



# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(deck, folder, name):
    """Run a deck as spice.run does, with ngspice's notes kept out of its figures.

    The notes go to stderr, unbuffered, and split the echo lines of the
    control section where both streams share one file.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / (name + ".sp")).write_text(deck)
    log = folder / (name + ".log")
    notes = folder / (name + ".notes")
    with open(log, "w") as out, open(notes, "w") as err:
        code = subprocess.call(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=out, stderr=err)
    text = log.read_text() + notes.read_text()
    if code != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|failed!", text, re.M):
        raise BenchError("ngspice failed on %s, see %s and %s" % (folder / (name + ".sp"), log, notes))
    if NOT_CONVERGED.search(text):
        raise BenchError("an operating point of %s did not converge, see %s"
                         % (folder / (name + ".sp"), notes))
    return spice.figures(log.read_text())


def models_of(entry, header_path=None, mismatch=False):
    """Model lines: signoff's header where given, else the kit header of the corner."""
    if header_path and not mismatch:
        return ".include %s" % Path(header_path).resolve()
    return spice.header(entry, mismatch=mismatch)


def settle(entry, folder, includes, codes, standby, header_path=None):
    """Operating points, and the loosest setting that any of them needed.

    All points are first run together at the strict setting. Where that deck
    fails, each point goes on alone through the looser settings.
    """
    models = models_of(entry, header_path)
    runs = op_runs(codes, standby)
    try:
        found = run(op_deck(models, includes, entry["vdd"], runs), folder, "op")
        return op_values(found, codes, standby=standby), SETTINGS[0]
    except BenchError as error:
        problems = [str(error)]

    found, used = {}, SETTINGS[0]
    for code, gmin, sleep in runs:
        label = tag(code, gmin) if sleep else "standby"
        for level, setting in enumerate(SETTINGS[1:], start=1):
            deck = sweeps(op_deck(models, includes, entry["vdd"], [(code, gmin, sleep)], setting),
                          entry["temp"])
            try:
                found.update(run(deck, folder, "%s_%d" % (label, level)))
            except BenchError as error:
                problems.append(str(error))
                continue
            used = max(used, setting, key=SETTINGS.index)
            break
        else:
            raise BenchError("no operating point converged: " + "; ".join(problems))
    return op_values(found, codes, standby=standby), used


def setting_text(setting):
    abstol, reltol, step = setting
    text = "abstol %s, reltol %s" % ("= gmin" if abstol is None else "%g" % abstol,
                                     "default" if reltol is None else "%g" % reltol)
    if step is not None:
        text += ", along a temperature sweep from %g C in steps of %g C or less" % (SWEEP_FROM, step)
    return text


def measure(entry, folder, includes, header_path=None, code=DEFAULT_KEEP, seed=SEED):
    """Every figure of the bench at one corner and temperature."""
    folder = Path(folder)
    codes = [code] if code == ZERO_KEEP else [code, ZERO_KEEP]
    points, tolerances = settle(entry, folder / "op", includes, codes, True, header_path)
    result = {"points": points, "codes": codes, "tolerances": tolerances}

    # VCELL and its gmin decade
    result["vcell"] = {c: points[tag(c, GMINS[0])]["vcell"] for c in codes}
    result["shift"] = {c: gmin_shift(points, c) for c in codes}
    result["margin"] = min(points[tag(c, gmin)]["guard_margin"] for c in codes for gmin in GMINS)
    result["held"] = min(points[tag(code, gmin)]["guard_margin"] for gmin in GMINS) > 0

    # leakage
    retention = points[tag(code, GMINS[0])]
    result["retention"] = retention["iblock"]
    result["standby"] = points["standby"]["iblock"]
    result["periphery"] = retention["iperi"]
    result["ratio"] = leakage_ratio(retention["iblock"], points["standby"]["iblock"])

    # hold margin
    groups = snm_groups(points, codes)
    deck = snm_deck(models_of(entry, mismatch=True), includes, groups, seed=seed)
    run(deck, folder / "hold", "hold")
    result["hold"] = hold_snm(folder / "hold" / "hold_snm.txt", groups)

    # wake
    deck = wake_deck(models_of(entry, header_path), includes, entry["vdd"], code, retention)
    found = run(deck, folder / "wake", "wake")
    if "wake_ns" not in found or not math.isfinite(found["wake_ns"]):
        raise BenchError("VCELL did not come within %g mV of VDD in %g ns after RET fell"
                         % (1e3 * WAKE_BAND, WAKE_STOP_NS - RET_FALL_NS))
    result["wake"] = found["wake_ns"]
    return result


def report_lines(result):
    """Figure lines of the bench, in its units."""
    code = result["codes"][0]
    lines = []
    for name, value in (("vcell_mv", result["vcell"][code]),
                        ("vcell_zero_mv", result["vcell"][ZERO_KEEP]),
                        ("vcell_shift_mv", max(result["shift"].values())),
                        ("guard_margin_mv", result["margin"])):
        lines.append("%s = %.2f" % (name, 1e3 * value))
    # Where a guard conducts at the default code, the cells do not hold by
    # themselves and the guards carry part of the current, so the leakage
    # figures are left out and their rows fail as not measured
    if result.get("held", True):
        lines += [
            "retention_na = %.4g" % (1e9 * result["retention"]),
            "leakage_ratio = %.4f" % result["ratio"],
        ]
    else:
        lines.append("# guards conduct at the default code, no retention current")
    lines += [
        "standby_na = %.4g" % (1e9 * result["standby"]),
        "periphery_na = %.4g" % (1e9 * result["periphery"]),
    ]
    for name, spread in sorted(result["hold"].items()):
        label = name.replace("_k%s" % code_bits(code), "").replace("_k%s" % code_bits(ZERO_KEEP), "_zero")
        lines.append("hold_%s_mv = %.2f" % (label, 1e3 * spread.minus_3sigma))
    lines.append("hold_mv = %.2f" % (1e3 * least_hold(result["hold"])))
    lines.append("wake_ns = %.4g" % result["wake"])
    return lines


def least_hold(spreads):
    if not spreads:
        raise BenchError("no hold margins")
    return min(spread.minus_3sigma for spread in spreads.values())


def check_shift(result):
    """Error text where a gmin decade moves VCELL by SHIFT_LIMIT or more, else None."""
    worst = max(result["shift"].values())
    if worst >= SHIFT_LIMIT:
        return ("VCELL moves by %.1f mV over a decade of gmin, %.0f mV at most, so the "
                "operating point is set by the solver" % (1e3 * worst, 1e3 * SHIFT_LIMIT))
    return None


# ------------------------------------------------------------------------------
# Code table and supply check
# ------------------------------------------------------------------------------

def code_table(entry, folder, includes):
    codes = list(range(16))
    points, _ = settle(entry, folder, includes, codes, True)
    standby = points["standby"]["iblock"]
    lines = ["%-6s %-9s %-12s %-7s %-9s" % ("code", "vcell_mv", "current_na", "ratio", "shift_mv")]
    for code in codes:
        point = points[tag(code, GMINS[0])]
        lines.append("%-6s %-9.1f %-12.3f %-7.3f %-9.2f"
                     % (code_bits(code), 1e3 * point["vcell"], 1e9 * point["iblock"],
                        leakage_ratio(point["iblock"], standby), 1e3 * gmin_shift(points, code)))
    lines.append("standby %.3f nA" % (1e9 * standby))
    return lines


def supply_check(entry, folder, includes, header_path=None, code=DEFAULT_KEEP):
    points, _ = settle(entry, folder, includes, [code], False, header_path)
    return points[tag(code, GMINS[0])]["vcell"], gmin_shift(points, code)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def settings():
    """Corner, temperature, files and seed from signoff's environment."""
    names = ("HEADER", "NETLIST", "DIR", "PROCESS", "VDD", "TEMP")
    missing = [name for name in names if not os.environ.get("SIGNOFF_" + name)]
    if missing:
        raise BenchError("not set: " + " ".join("SIGNOFF_" + name for name in missing))
    found = {name.lower(): os.environ["SIGNOFF_" + name] for name in names}
    try:
        entry = {"name": os.environ.get("SIGNOFF_CORNER", found["process"]),
                 "process": found["process"], "vdd": float(found["vdd"]),
                 "temp": float(found["temp"])}
        seed = int(os.environ.get("SIGNOFF_SEED") or SEED)
    except ValueError as error:
        raise BenchError("unreadable setting: %s" % error)
    return entry, found, seed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bazlow.retention")
    parser.add_argument("mode", nargs="?", choices=("bench", "supply", "table"), default="bench")
    parser.add_argument("--corner", choices=sorted(spice.corners()),
                        help="run outside signoff at this corner (table: tt)")
    parser.add_argument("--temp", type=float, default=125.0)
    parser.add_argument("--code", type=parse_code, default=DEFAULT_KEEP,
                        help="keeper code, KEEP3 first (default %s)" % code_bits(DEFAULT_KEEP))
    parser.add_argument("--folder", type=Path, default=spice.ROOT / "build" / "retention")
    args = parser.parse_args(argv)

    try:
        if args.corner or args.mode == "table":
            entry = spice.corner(args.corner or "tt", temp=args.temp)
            header_path, netlist_path, seed = None, None, SEED
            folder = args.folder / ("%s_%gC" % (entry["name"], entry["temp"]))
        else:
            entry, found, seed = settings()
            header_path, netlist_path = found["header"], found["netlist"]
            folder = Path(found["dir"])
        start = spice.child_seconds()

        if args.mode == "table":
            for line in code_table(entry, folder / "table", library(netlist_path)):
                print(line)
            return 0

        if args.mode == "supply":
            vcell, shift = supply_check(entry, folder / "supply", library(netlist_path), header_path,
                                        args.code)
            print("vcell_mv = %.2f" % (1e3 * vcell))
            print("vcell_shift_mv = %.2f" % (1e3 * shift))
            if shift >= SHIFT_LIMIT:
                print("retention: VCELL moves by %.1f mV over a decade of gmin" % (1e3 * shift),
                      file=sys.stderr)
                return 1
            return 0

        includes = library(netlist_path, LEAVES + ("controller",))
        result = measure(entry, folder, includes, header_path, code=args.code, seed=seed)
        print("# keeper code %s, %s, %g V, %g C" % (code_bits(args.code), entry["name"],
                                                   entry["vdd"], entry["temp"]))
        print("# operating points at %s, the loosest setting used" % setting_text(result["tolerances"]))
        print("# ngspice CPU time %.1f s" % (spice.child_seconds() - start))
        for line in report_lines(result):
            print(line)
        problem = check_shift(result)
        if problem:
            print("retention: %s" % problem, file=sys.stderr)
            return 1
    except (BenchError, ValueError, RuntimeError, OSError) as error:
        print("retention: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
