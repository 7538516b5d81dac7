# ------------------------------------------------------------------------------
# netlist.py          cell map, column and array netlists
# ------------------------------------------------------------------------------

from pathlib import Path

ROWS = 16
COLUMNS = 16
CONFIGS = ("c0", "c1", "c2", "c3")

# ------------------------------------------------------------------------------
# Wire estimates
# ------------------------------------------------------------------------------

# Poly wordline, one column pitch a segment, no metal strap. The kit's generic
# poly resistor gives about 820 ohm at tt for this size.
SEGMENT_WIDTH_UM   = 0.22
SEGMENT_LENGTH_UM  = 2.6
SEGMENT_WIRE_FF    = 1.0

# Metal bitline, about 2.2 um a cell and 20 um through the periphery
BITLINE_CELL_FF    = 0.6
BITLINE_FOOT_FF    = 3.0

# Control lines across the array, about 3 um of metal a column
CONTROL_COLUMN_FF  = 0.5


# ------------------------------------------------------------------------------
# Cell map
# ------------------------------------------------------------------------------

def read_map(path):
    """Return map[row][column] as configuration names, failing on any fault."""
    text = Path(path).read_text()
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != COLUMNS + 1 or not fields[0].isdigit():
            raise ValueError("%s:%d: expected a row number and %d configurations"
                             % (path, number, COLUMNS))
        row = int(fields[0])
        if row != len(rows) or row >= ROWS:
            raise ValueError("%s:%d: row %d out of order or out of range" % (path, number, row))
        if any(name not in CONFIGS for name in fields[1:]):
            raise ValueError("%s:%d: unknown configuration" % (path, number))
        rows[row] = fields[1:]
    if sorted(rows) != list(range(ROWS)):
        raise ValueError("%s: expected rows 0 to %d" % (path, ROWS - 1))
    return [rows[row] for row in range(ROWS)]


def format_map(cell_map, banner):
    lines = list(banner)
    lines.append("# row " + " ".join("%3d" % column for column in range(COLUMNS)))
    for row, names in enumerate(cell_map):
        lines.append("%5d " % row + " ".join("%3s" % name for name in names))
    return "\n".join(lines) + "\n"


def uniform_map(config):
    return [[config] * COLUMNS for _ in range(ROWS)]


# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------

def wordlines(prefix="WL"):
    return " ".join("%s%d" % (prefix, row) for row in range(ROWS))


def column(name, configs):
    """One column: 16 cells, precharge, write driver, sense amplifier."""
    lines = [
        ".subckt %s %s PCH_N WDE SAE D Q VCELL VPRE VDD VSS" % (name, wordlines()),
    ]
    for row, config in enumerate(configs):
        lines.append("xcell%d BL BLB WL%d VCELL VSS bitcell_%s" % (row, row, config))
    lines += [
        "xprecharge PCH_N BL BLB VPRE precharge",
        "xwrite WDE D BL BLB VDD VSS write_driver",
        "xsense SAE BL BLB Q VDD VSS sense_amp",
        "* bitline wire estimate",
        "cbl  BL  VSS %gf" % (ROWS * BITLINE_CELL_FF + BITLINE_FOOT_FF),
        "cblb BLB VSS %gf" % (ROWS * BITLINE_CELL_FF + BITLINE_FOOT_FF),
        ".ends %s" % name,
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def array(name, column_names):
    """Sixteen columns joined by poly wordline segments and control wires."""
    data = " ".join("D%d" % column for column in range(COLUMNS))
    outputs = " ".join("Q%d" % column for column in range(COLUMNS))
    lines = [
        ".subckt %s %s PCH_N WDE SAE %s %s VCELL VPRE VDD VSS"
        % (name, wordlines(), data, outputs),
    ]
    for row in range(ROWS):
        lines.append("* wordline %d" % row)
        previous = "WL%d" % row
        for index in range(COLUMNS):
            node = "wl%d_%d" % (row, index)
            lines.append("xrwl%d_%d %s %s sky130_fd_pr__res_generic_po w=%g l=%g"
                         % (row, index, previous, node, SEGMENT_WIDTH_UM, SEGMENT_LENGTH_UM))
            lines.append("cwl%d_%d %s VSS %gf" % (row, index, node, SEGMENT_WIRE_FF))
            previous = node
    lines.append("* control wire estimates")
    for signal in ("PCH_N", "WDE", "SAE"):
        lines.append("c%s %s VSS %gf" % (signal.lower(), signal, COLUMNS * CONTROL_COLUMN_FF))
    lines.append("* columns")
    for index, column_name in enumerate(column_names):
        word = " ".join("wl%d_%d" % (row, index) for row in range(ROWS))
        lines.append("xcol%d %s PCH_N WDE SAE D%d Q%d VCELL VPRE VDD VSS %s"
                     % (index, word, index, index, column_name))
    lines.append(".ends %s" % name)
    return "\n".join(lines) + "\n"


def column_names(prefix):
    return ["%s%d" % (prefix, index) for index in range(COLUMNS)]


def columns_of(cell_map, prefix):
    """Subcircuits of every column of a map, one per column."""
    return "".join(column(name, [cell_map[row][index] for row in range(ROWS)])
                   for index, name in enumerate(column_names(prefix)))
