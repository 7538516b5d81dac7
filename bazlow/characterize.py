# ------------------------------------------------------------------------------
# characterize.py          block simulations behind the model's parameters
# ------------------------------------------------------------------------------

import re
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy

from bazlow import model, netlist, offset, pattern, sense, snm, spice, timing, waves
from bazlow.netlist import COLUMNS, CONFIGS, ROWS

DRIVER       = "sky130_fd_sc_hd__buf_1"
STRONG       = "sky130_fd_sc_hd__buf_2"
SAE_DRIVER   = "sky130_fd_sc_hd__inv_8"
KIT_NAMES    = (DRIVER, STRONG, SAE_DRIVER)

# ------------------------------------------------------------------------------
# Schedules, in ns
# ------------------------------------------------------------------------------

# Strobes: one read edge of CLK, with RST_N and CE high from the start. The
# controller's latches are open while CLK is low, so the operating point
# settles them.
EDGE_AT_NS   = 1.0
STROBE_NS    = {1: 5.0, 0: 11.0}    # after the edge, past the stop and SAE at ss
STROBE_STEP  = {1: "10p", 0: "20p"}

# Column fixture: precharge off, a current pulse sets the split, SAE fires
PRECHARGE_NS = 0.4
PULSE_AT_NS  = 0.5
SPLIT_READ   = 0.1                  # after the longest pulse, before SAE
SAE_AT_NS    = 1.6
RESOLVE_NS   = {1: 1.6, 0: 3.2}
COLUMN_STEP  = "10p"

# Current pulses. The charge is set against a nominal bitline, so the small
# split lands near 6 offset sigma and the large one near half the supply.
NOMINAL_BITLINE = 25e-15
PULSES = {"small": (15e-6, 0.07), "large": (40e-6, 0.5)}   # (A, share of VDD)

# Read current at wordline levels (shares of VDD), and access gate charge
READ_LEVELS  = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
READ_NS      = 0.1
GATE_AT_NS   = 0.2
GATE_RAMP_NS = 0.1
GATE_STOP_NS = 0.6
LINE_MV      = 1.0

# Leakage: each temperature is run at two gmin values, a decade apart. A
# figure that moves by more than GMIN_TOLERANCE between them is refused.
# Some decks find no operating point with an abstol of 1e-18, and those fall
# back to an abstol of 1e-16, a thousandth of the smallest current read, and
# then to the next decade of gmin. Each entry is (gmin pair, abstol), where
# no abstol matches each gmin.
LEAK_NS        = 2.0
GMIN           = (((1e-18, 1e-17), None), ((1e-18, 1e-17), 1e-16), ((1e-17, 1e-16), 1e-16))
GMIN_TOLERANCE = 0.01

# Mismatch decks
OFFSET_COUNT = 16
OFFSET_STEPS = 8
OFFSET_SEED  = 1301
SNM_SAMPLES  = 30


class CharacterizeError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Setting
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Setting:
    header: Path          # model lines of the corner, without mismatch
    cells: Path           # every block, the drawn column as extracted
    folder: Path
    process: str
    vdd: float
    temp: float
    fast: int
    drawn: bool = True    # slow_column is the flat extraction

    @property
    def name(self):
        return "%s_%s_%gV_%gC" % (self.process, "fast" if self.fast else "low", self.vdd, self.temp)

    def entry(self):
        return {"name": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp}


def header_text(setting, temp=None, mismatch=False):
    """Header of the setting, at another temperature or with mismatch on."""
    text = Path(setting.header).read_text()
    if not re.search(r"^\s*\.param\s+MC_MM_SWITCH\s*=", text, re.M | re.I):
        raise CharacterizeError("%s has no mismatch switch" % setting.header)
    if not re.search(r"^\s*\.temp\s", text, re.M | re.I):
        raise CharacterizeError("%s sets no temperature" % setting.header)
    text = re.sub(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*\d+",
                  ".param MC_MM_SWITCH=%d" % (1 if mismatch else 0), text, flags=re.M | re.I)
    text = re.sub(r"^\s*\.options?\s+seed\s*=.*$", "", text, flags=re.M | re.I)
    if temp is not None:
        text = re.sub(r"^\s*\.temp\s.*$", ".temp %g" % temp, text, flags=re.M | re.I)
    return text if text.endswith("\n") else text + "\n"


def kit_cells(setting):
    """Kit cells that the cell netlist lacks, written into the setting's folder."""
    text = Path(setting.cells).read_text()
    path, _ = sense.bench_cells(text, setting.folder, KIT_NAMES)
    return [".include %s" % path] if path else []


def include_lines(setting):
    return [".include %s" % Path(setting.header).resolve(),
            ".include %s" % Path(setting.cells).resolve()] + kit_cells(setting)


def crossing(time, signal, level, rising, after=0.0, before=None):
    before = time[-1] if before is None else before
    return waves.first_crossing(time, signal, level, rising, after, before)


# ------------------------------------------------------------------------------
# Strobes: controller, decoder and the selected row
# ------------------------------------------------------------------------------

def strobes_deck(setting, row, row_configs):
    fast = setting.fast
    high = "{vdd}"
    half = timing.period(fast) / 2
    word = pattern.checker(row)
    tie = lambda level: "rst_n" if level else "tie_low"
    lines = ["Bazlow model strobes, %s mode, row %d" % ("fast" if fast else "low", row)]
    lines += include_lines(setting)
    lines += [
        "",
        "* supplies",
        "vmacro vdd       0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "vline  bitline   0 {vdd}",
        "",
        "* inputs through kit buffers, CE and the address held by RST_N's",
        sense.steps("clk", "0", [(EDGE_AT_NS, high), (EDGE_AT_NS + half, "0")]),
        "vrst_n rst_n_src 0 {vdd}",
        "vlow low_src 0 0",
        "xdrive_clk   clk_src   0 0 vdd_bench vdd_bench clk     %s" % STRONG,
        "xdrive_rst_n rst_n_src 0 0 vdd_bench vdd_bench rst_n   %s" % DRIVER,
        "xdrive_low   low_src   0 0 vdd_bench vdd_bench tie_low %s" % DRIVER,
        "",
        "xcontrol clk rst_n rst_n tie_low %s %s %s %s %s pch_n wl_en wde sae tie_low sleep vdd 0 controller" % (
            tie(fast), " ".join(tie((row >> bit) & 1) for bit in range(4)),
            " ".join(["tie_low"] * 16),
            " ".join("a_l%d" % bit for bit in range(4)),
            " ".join("d_l%d" % bit for bit in range(16))),
        "xdecoder a_l0 a_l1 a_l2 a_l3 wl_en %s vdd 0 row_decoder" % netlist.wordlines("wl"),
        "",
        "* selected row, its cells on precharged bitlines",
    ]
    previous = "wl%d" % row
    for column in range(COLUMNS):
        node = "ws%d" % column
        lines += netlist.segment("seg%d" % column, previous, node, "0")
        lines.append("xrow%d bitline bitline %s vdd 0 bitcell_%s" % (column, node, row_configs[column]))
        bit = (word >> column) & 1
        lines.append(spice.hold("row%d_q" % column, "xrow%d.q" % column, high if bit else "0"))
        lines.append(spice.hold("row%d_qb" % column, "xrow%d.qb" % column, "0" if bit else high))
        previous = node
    lines += netlist.selected_row_clamp(row, "ws%d" % (COLUMNS - 1))
    lines += ["", "* wire of the other wordlines"]
    for index in range(ROWS):
        if index != row:
            lines.append("cwl%d wl%d 0 %gf" % (index, index, COLUMNS * netlist.SEGMENT_WIRE_FF))
    lines += ["", "* control wires and the gates of sixteen columns"]
    for pin, cell in sense.CONTROLS:
        lines.append("c%s %s 0 %gf" % (pin.lower(), pin.lower(), COLUMNS * netlist.CONTROL_COLUMN_FF))
        lines += sense.gate_loads((sense.CELLS / (cell + ".sp")).read_text(), pin, COLUMNS,
                                  "gate_%s_" % pin.lower())
    saved = ["v(clk)", "v(sae)", "v(wl%d)" % row] + ["v(ws%d)" % column for column in range(COLUMNS)]
    lines += ["", ".tran 5p %gn 0 %s" % (EDGE_AT_NS + STROBE_NS[fast], STROBE_STEP[fast])]
    lines += spice.control_tail(saved, "strobes.data")
    return "\n".join(lines) + "\n", len(saved)


def strobes(setting, row, row_configs):
    """Times from CLK at the controller pin, in s, and the wordline at each column."""
    folder = Path(setting.folder) / "strobes"
    text, count = strobes_deck(setting, row, row_configs)
    spice.run(text, folder, "strobes")
    time, values = waves.load(folder / "strobes.data", count)
    half = setting.vdd / 2
    begin = EDGE_AT_NS * 1e-9
    clock = crossing(time, values[:, 0], half, True, begin - 0.5e-9)
    wordline = values[:, 2]
    rise = crossing(time, wordline, half, True, clock)
    fall = crossing(time, wordline, half, False, rise)
    low, high = 0.1 * setting.vdd, 0.9 * setting.vdd
    found = {
        "wordline_rise": rise - clock,
        "wordline_fall": fall - clock,
        "rise_slew": (crossing(time, wordline, high, True, clock)
                      - crossing(time, wordline, low, True, clock)),
        "fall_slew": (crossing(time, wordline, low, False, rise)
                      - crossing(time, wordline, high, False, rise)),
        "sense_enable": crossing(time, values[:, 1], half, True, clock) - clock,
        "columns": [crossing(time, values[:, 3 + column], half, True, clock) - clock
                    for column in range(COLUMNS)],
    }
    return found


# ------------------------------------------------------------------------------
# Column fixture: read current, gate charge, line, bitline and resolution
# ------------------------------------------------------------------------------

def pulse(name, node, current, start, width):
    edge = 0.01
    return "i%s %s 0 pwl(0 0 %gn 0 %gn %g %gn %g %gn 0)" % (
        name, node, start, start + edge, current, start + width, current, start + width + edge)


def pulse_width_ns(setting, size):
    current, share = PULSES[size]
    return share * setting.vdd * NOMINAL_BITLINE / current * 1e9


def fixtures():
    """Column instances: (name, Q edge, split size)."""
    return [("col%d%s" % (bit, size[0]), bit, size) for bit in (0, 1) for size in PULSES]


def column_deck(setting):
    fast = setting.fast
    high = "{vdd}"
    lines = ["Bazlow model column fixture, %s mode" % ("fast" if fast else "low")]
    lines += include_lines(setting)
    lines += [
        "",
        "vdd   vdd       0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "vgbl  gate_bl   0 {vdd}",
    ]

    # Read current, bitlines at VDD, q = 1, so BLB discharges
    lines += ["", "* read current of each configuration at each wordline level"]
    for level, share in enumerate(READ_LEVELS):
        lines.append("vword%d word%d 0 {%g*vdd}" % (level, level, share))
    for config in CONFIGS:
        lines.append("vrbl_%s rbl_%s 0 {vdd}" % (config, config))
        for level in range(len(READ_LEVELS)):
            name = "%s_%d" % (config, level)
            lines += [
                "vrblb_%s rblb_%s 0 {vdd}" % (name, name),
                "xread_%s rbl_%s rblb_%s word%d vdd 0 bitcell_%s" % (name, config, name, level, config),
                spice.hold("read_%s_q" % name, "xread_%s.q" % name, high),
                spice.hold("read_%s_qb" % name, "xread_%s.qb" % name, "0"),
            ]

    # Gate charge of a cell on a rising wordline, bitlines precharged
    lines += ["", "* access gate charge of each configuration"]
    for config in CONFIGS:
        lines += [
            "vwlg_%s wlg_%s 0 pwl(0 0 %gn 0 %gn {vdd})" % (
                config, config, GATE_AT_NS, GATE_AT_NS + GATE_RAMP_NS),
            "xgate_%s gate_bl gate_bl wlg_%s vdd 0 bitcell_%s" % (config, config, config),
            spice.hold("gate_%s_q" % config, "xgate_%s.q" % config, high),
            spice.hold("gate_%s_qb" % config, "xgate_%s.qb" % config, "0"),
        ]

    # Wordline segments in series
    lines += ["", "* wordline resistance, %d segments" % COLUMNS, "vsegment line0 0 %gm" % LINE_MV]
    for index in range(COLUMNS):
        lines += netlist.segment("line%d" % index, "line%d" % index,
                                 "line%d" % (index + 1) if index < COLUMNS - 1 else "0", "0",
                                 wire=False)

    # Columns with forced splits
    lines += [
        "",
        "* drawn column fixtures, precharged, then a current pulse and SAE",
        sense.steps("pch", "0", [(PRECHARGE_NS, high)]),
        sense.steps("sae", high, [(SAE_AT_NS, "0")]),
        "xdrive_pch pch_src 0 0 vdd_bench vdd_bench pch_n %s" % STRONG,
        "xdrive_sae sae_src 0 0 vdd_bench vdd_bench sae_n %s" % DRIVER,
        "xsae_drive sae_n   0 0 vdd       vdd       sae   %s" % SAE_DRIVER,
        "csae sae 0 %gf" % (COLUMNS * netlist.CONTROL_COLUMN_FF),
    ]
    lines += sense.gate_loads((sense.CELLS / "sense_amp.sp").read_text(), "SAE",
                              COLUMNS - len(fixtures()), "gate_sae_")
    grounded = " ".join(["0"] * ROWS)
    for name, bit, size in fixtures():
        current, _ = PULSES[size]
        line = "blb" if bit else "bl"
        lines += [
            "x%s %s pch_n 0 sae 0 q_%s vdd vdd vdd 0 %s" % (name, grounded, name, netlist.DRAWN),
            "xload_%s q_%s 0 0 vdd_bench vdd_bench qload_%s %s" % (name, name, name, DRIVER),
            pulse(name, "x%s.%s" % (name, line), current, PULSE_AT_NS, pulse_width_ns(setting, size)),
            spice.hold("%s_out" % name, "q_%s" % name, "0" if bit else high),
            spice.hold("%s_outb" % name, netlist.inner("x" + name, "xsense", "qb", setting.drawn),
                       high if bit else "0"),
        ]
        for row in range(ROWS):
            node = lambda net: netlist.inner("x" + name, "xcell%d" % row, net, setting.drawn)
            lines.append(spice.hold("%s_%d_q" % (name, row), node("q"), "0" if bit else high))
            lines.append(spice.hold("%s_%d_qb" % (name, row), node("qb"), high if bit else "0"))

    saved = ["v(sae)"]
    for name, _, _ in fixtures():
        saved += ["v(x%s.bl)" % name, "v(x%s.blb)" % name, "v(q_%s)" % name]
    saved += ["i(vrblb_%s_%d)" % (config, level)
              for config in CONFIGS for level in range(len(READ_LEVELS))]
    saved += ["i(vwlg_%s)" % config for config in CONFIGS]
    saved += ["i(vsegment)"]
    stop = SAE_AT_NS + RESOLVE_NS[fast]
    lines += ["", ".tran 1p %gn 0 %s" % (stop, COLUMN_STEP)]
    lines += spice.control_tail(saved, "column.data")
    return "\n".join(lines) + "\n", len(saved)


def integrate(time, values, begin, end):
    inside = (time >= begin) & (time <= end)
    if numpy.count_nonzero(inside) < 3:
        raise CharacterizeError("too few samples between %.4g and %.4g s" % (begin, end))
    return float(numpy.trapezoid(values[inside], time[inside]))


def column(setting):
    folder = Path(setting.folder) / "column"
    text, count = column_deck(setting)
    spice.run(text, folder, "column")
    time, values = waves.load(folder / "column.data", count)
    vdd = setting.vdd
    sae = values[:, 0]
    sensed = crossing(time, sae, vdd / 2, True, SAE_AT_NS * 1e-9)
    found = {"read_current": {}, "access_gate": {}, "resolution": {}, "splits": {}}

    # Resolution and bitline
    points, bitlines = {}, []
    for index, (name, bit, size) in enumerate(fixtures()):
        bl, blb, q = (values[:, 1 + 3 * index + part] for part in range(3))
        trace = (bl - blb) if bit else (blb - bl)
        at_sense = float(numpy.interp(sensed, time, trace))
        if not at_sense > 0:
            raise CharacterizeError("fixture %s holds no split at SAE" % name)
        resolved = crossing(time, q, vdd / 2, bool(bit), sensed)
        points[(bit, size)] = (at_sense, resolved - sensed)
        if size == "large":
            width = pulse_width_ns(setting, size)
            read_at = (PULSE_AT_NS + width + SPLIT_READ) * 1e-9
            current, _ = PULSES[size]
            swing = float(numpy.interp(read_at, time, trace))
            bitlines.append(current * width * 1e-9 / swing)
    for bit in (0, 1):
        small, large = points[(bit, "small")], points[(bit, "large")]
        found["resolution"][bit] = model.Resolution(small[0], small[1], large[0], large[1])
    found["bitline"] = statistics.fmean(bitlines)

    # Read current and gate charge
    base = 1 + 3 * len(fixtures())
    end = READ_NS * 1e-9
    levels = len(READ_LEVELS)
    for index, config in enumerate(CONFIGS):
        found["read_current"][config] = tuple(
            (share * vdd, -float(numpy.interp(end, time, values[:, base + index * levels + level])))
            for level, share in enumerate(READ_LEVELS))
    base += levels * len(CONFIGS)
    for index, config in enumerate(CONFIGS):
        charge = -integrate(time, values[:, base + index],
                            (GATE_AT_NS - 0.05) * 1e-9, GATE_STOP_NS * 1e-9)
        found["access_gate"][config] = charge / vdd

    current = abs(float(numpy.interp(end, time, values[:, base + len(CONFIGS)])))
    if not current > 0:
        raise CharacterizeError("no current through the wordline segments")
    found["segment_resistance"] = LINE_MV * 1e-3 / current / COLUMNS
    return found


# ------------------------------------------------------------------------------
# Standby leakage of single cells
# ------------------------------------------------------------------------------

def gmin_options(gmins, abstol):
    return ["option gmin=%g abstol=%g" % (gmin, gmin if abstol is None else abstol)
            for gmin in gmins]


def low_gmin_run(make_deck, folder, name):
    """Record of a leakage deck at the lowest gmin pair that converges, and that pair.

    make_deck takes the two option lines, one for each run of the pair.
    """
    for gmins, abstol in GMIN:
        try:
            return spice.run(make_deck(gmin_options(gmins, abstol)), folder, name), gmins
        except RuntimeError:
            continue
    raise CharacterizeError("%s found no operating point at any gmin of %s" % (folder, GMIN))


def settled(record, key, gmins, what):
    """Figure key of a leakage record that moves by less than GMIN_TOLERANCE over a decade
    of gmin, from the deck's two runs, printed as key_0 and key_1."""
    try:
        value, other = (record["%s_%d" % (key, index)] for index in range(2))
    except KeyError:
        raise CharacterizeError("%s: the deck printed no figure %s" % (what, key)) from None
    if not (value > 0 and abs(other - value) <= GMIN_TOLERANCE * value):
        raise CharacterizeError("%s: %.4g A at gmin %g and %.4g A at %g, not within %g %%"
                                % (what, value, gmins[0], other, gmins[1], 100 * GMIN_TOLERANCE))
    return value


def leakage_deck(setting, temp, options):
    lines = ["Bazlow model cell leakage, %g C" % temp, header_text(setting, temp=temp),
             ".include %s" % Path(setting.cells).resolve(), ""]
    for config in CONFIGS:
        lines += [
            "vcell_%s cell_%s 0 {vdd}" % (config, config),
            "vbl_%s   bl_%s   0 {vdd}" % (config, config),
            "vblb_%s  blb_%s  0 {vdd}" % (config, config),
            "xsingle_%s bl_%s blb_%s 0 cell_%s 0 bitcell_%s" % ((config,) * 5),
            spice.hold("single_%s_q" % config, "xsingle_%s.q" % config, "{vdd}"),
            spice.hold("single_%s_qb" % config, "xsingle_%s.qb" % config, "0"),
        ]
    control = [".control", "set num_threads=1"]
    for index, option in enumerate(options):
        control += [option, "tran 10p %gn" % LEAK_NS]
        for config in CONFIGS:
            for source in ("vcell", "vbl", "vblb"):
                control.append("meas tran %s_%s avg i(%s_%s) from=%gn to=%gn"
                               % (source, config, source, config, LEAK_NS / 2, LEAK_NS))
            control.append("let cell = -(vcell_%s + vbl_%s + vblb_%s)"
                           % (config, config, config))
            control.append('echo "leak_%s_%d = $&cell"' % (config, index))
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def leakage(setting, temps):
    """{temperature: {configuration: A}}, each through two gmin values."""
    table = {}
    for temp in temps:
        folder = Path(setting.folder) / ("leak_%gC" % temp)
        record, gmins = low_gmin_run(lambda options: leakage_deck(setting, temp, options),
                                     folder, "leak")
        table[temp] = {config: settled(record, "leak_%s" % config, gmins,
                                       "%s at %g C" % (config, temp))
                       for config in CONFIGS}
    return table


def periphery_deck(setting, temp, options, part):
    """Standby deck of the controller and decoder (logic) or of one column's periphery.

    The two are apart so that the column's few picoamperes at 25 C take the
    lowest gmin that their own deck converges at, whatever the logic needs.
    """
    lines = ["Bazlow model %s standby, %g C" % (part, temp), header_text(setting, temp=temp),
             ".include %s" % Path(setting.cells).resolve()] + kit_cells(setting)
    lines += ["", "vsupply supply 0 {vdd}", "vbench  vdd_bench 0 {vdd}"]
    if part == "logic":
        levels = {"clk": "0", "rst_n": "{vdd}", "ce": "0", "we": "0", "fast": "{vdd}"}
        inputs = ["clk", "rst_n", "ce", "we", "fast", "ret"] + ["a%d" % bit for bit in range(4)] \
            + ["d%d" % bit for bit in range(16)]
        lines += [
            "xcontrol clk rst_n ce we fast %s %s" % (
                " ".join("a%d" % bit for bit in range(4)),
                " ".join("d%d" % bit for bit in range(16))),
            "+ %s %s pch_n wl_en wde sae ret sleep supply 0 controller" % (
                " ".join("a_l%d" % bit for bit in range(4)),
                " ".join("d_l%d" % bit for bit in range(16))),
            "xdecoder a_l0 a_l1 a_l2 a_l3 wl_en %s supply 0 row_decoder" % netlist.wordlines("wl"),
        ]
    elif part == "column":
        # Standby levels of the controller's outputs: precharge on, WDE, SAE and D low
        levels = {"pch_n": "0", "wde": "0", "sae": "0", "d": "0"}
        inputs = list(levels)
        lines += [
            "vpre vpre 0 {vdd}",
            "xprecharge pch_n bl blb vpre precharge",
            "xwrite wde d bl blb supply 0 write_driver",
            "xsense sae bl blb q supply 0 sense_amp",
            "xload_q q 0 0 vdd_bench vdd_bench q_load %s" % DRIVER,
            spice.hold("q", "q", "0"),
            spice.hold("qb", "xsense.qb", "{vdd}"),
        ]
    else:
        raise CharacterizeError("no periphery part %r" % part)
    for name in inputs:
        lines.append("v%s %s_src 0 %s" % (name, name, levels.get(name, "0")))
        lines.append("xdrive_%s %s_src 0 0 vdd_bench vdd_bench %s %s" % (name, name, name, STRONG))
    control = [".control", "set num_threads=1"]
    for index, option in enumerate(options):
        control += [
            option,
            "tran 10p %gn" % LEAK_NS,
            "meas tran supply_avg avg i(vsupply) from=%gn to=%gn" % (LEAK_NS / 2, LEAK_NS),
            "let supply_a = -supply_avg",
            'echo "%s_%d = $&supply_a"' % (part, index),
        ]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def periphery(setting, temps):
    """{temperature: (controller and decoder A, one column's periphery A)}."""
    table = {}
    for temp in temps:
        found = []
        for part in ("logic", "column"):
            folder = Path(setting.folder) / ("%s_%gC" % (part, temp))
            record, gmins = low_gmin_run(
                lambda options: periphery_deck(setting, temp, options, part), folder, part)
            found.append(settled(record, part, gmins, "%s at %g C" % (part, temp)))
        table[temp] = tuple(found)
    return table


# ------------------------------------------------------------------------------
# Retention keeper
# ------------------------------------------------------------------------------

# VCELL held near its retention level at tt, 125 C; the keeper's current is
# flat there, so the level is not critical
RETENTION_VCELL = 0.3


def keeper_deck(setting, temp, options, code=netlist.DEFAULT_KEEP):
    lines = ["Bazlow model keeper current, %g C" % temp, header_text(setting, temp=temp),
             ".include %s" % Path(setting.cells).resolve(), "",
             "vdd    vdd    0 {vdd}",
             "vsleep sleep  0 {vdd}",
             "vcell  vcell  0 %g" % RETENTION_VCELL]
    lines += netlist.keeper_sources(code)
    lines.append("xsupply sleep keep0 keep1 keep2 keep3 vcell vdd 0 vcell_supply")
    control = [".control", "set num_threads=1"]
    for index, option in enumerate(options):
        control += [option, "op", "let supply = -i(vdd)", 'echo "keeper_%d = $&supply"' % index]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def keeper(setting, temps):
    """{temperature: A} of the array supply block in retention at the default code."""
    table = {}
    for temp in temps:
        folder = Path(setting.folder) / ("keeper_%gC" % temp)
        record, gmins = low_gmin_run(lambda options: keeper_deck(setting, temp, options),
                                     folder, "keeper")
        table[temp] = settled(record, "keeper", gmins, "keeper at %g C" % temp)
    return table


# ------------------------------------------------------------------------------
# Mismatch: sense amplifier offset and read SNM
# ------------------------------------------------------------------------------

def cell_file(setting, name):
    """One subcircuit of the cell netlist in a file of its own."""
    path = Path(setting.folder) / "cells" / ("%s.sp" % name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sense.subcircuit_text(Path(setting.cells).read_text(), name))
    return path.resolve()


def offset_sigma(setting):
    """Offset sigma in V, one search with the output latch holding 0."""
    entry = setting.entry()
    found = offset.search(entry, Path(setting.folder) / "offset", "offset", 0, None,
                          OFFSET_STEPS, OFFSET_COUNT, OFFSET_SEED,
                          header_text(setting, mismatch=True), cell_file(setting, "sense_amp"))
    return statistics.stdev(found)


def snm_spread(setting, configs):
    """{configuration: (mean, sigma)} of read SNM in V."""
    for config in configs:
        cell_file(setting, "halfcell_%s" % config)
    table = {}
    for config in configs:
        spread = snm.run_read_deck(config, setting.entry(), None,
                                   Path(setting.folder) / ("snm_%s" % config),
                                   samples=SNM_SAMPLES, cells=Path(setting.folder).resolve() / "cells",
                                   models=header_text(setting, mismatch=True))
        table[config] = (spread.mean, spread.sigma)
    return table


# ------------------------------------------------------------------------------
# All blocks
# ------------------------------------------------------------------------------

def parameters(setting, row, row_configs, temps=(125, 25), snm_configs=CONFIGS,
               with_periphery=False):
    """Model parameters of one setting; the strobes are taken on the given row."""
    Path(setting.folder).mkdir(parents=True, exist_ok=True)
    timing_found = strobes(setting, row, row_configs)
    fixture = column(setting)
    result = model.Parameters(
        vdd=setting.vdd,
        wordline_rise=timing_found["wordline_rise"],
        wordline_fall=timing_found["wordline_fall"],
        rise_slew=timing_found["rise_slew"],
        fall_slew=timing_found["fall_slew"],
        sense_enable=timing_found["sense_enable"],
        segment_resistance=fixture["segment_resistance"],
        segment_wire=netlist.SEGMENT_WIRE_FF * 1e-15,
        access_gate=fixture["access_gate"],
        read_current=fixture["read_current"],
        bitline=fixture["bitline"],
        resolution=fixture["resolution"],
        offset_sigma=offset_sigma(setting),
        leakage=leakage(setting, temps) if temps else None,
        snm=snm_spread(setting, snm_configs) if snm_configs else None,
        periphery=periphery(setting, temps) if with_periphery and temps else None,
        keeper=keeper(setting, temps) if with_periphery and temps else None,
    )
    return result, timing_found
