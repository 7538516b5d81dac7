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

# Poly wordline, one column pitch a segment, as drawn in the bit cell: a line
# along the row, widened around its contact pad. The layout draws these
# shapes, and a segment resistor takes its squares from them.
COLUMN_PITCH_UM    = 5.00
WORDLINE_Y_UM      = (0.210, 0.360)
WORDLINE_PAD_UM    = (1.360, 0.150, 1.690, 0.420)
WORDLINE_MODEL     = "sky130_fd_pr__res_generic_po"
SEGMENT_WIRE_FF    = 0.87

# Metal bitline, 8.6 to 9.3 fF in all in the extractions of the drawn column
BITLINE_CELL_FF    = 0.4
BITLINE_FOOT_FF    = 3.0

# Control lines across the array, about 3 um of metal a column
CONTROL_COLUMN_FF  = 0.5

# VCELL rail, one column pitch of metal a cell, and the route to the supply block
VCELL_CELL_FF      = 0.5
VCELL_ROUTE_FF     = 20.0

# Keeper code in retention, KEEP3 to KEEP0
DEFAULT_KEEP       = 0b0001


# ------------------------------------------------------------------------------
# Retention keeper
# ------------------------------------------------------------------------------

def keep_bits(code=None):
    """Levels of KEEP0 to KEEP3 (1 or 0) for a code, an integer or four digits KEEP3 first."""
    code = DEFAULT_KEEP if code is None else code
    if isinstance(code, str):
        if len(code) != 4 or set(code) - {"0", "1"}:
            raise ValueError("keeper code %r is not four binary digits" % (code,))
        code = int(code, 2)
    if not 0 <= code < 16:
        raise ValueError("keeper code %r is out of range" % (code,))
    return [(code >> bit) & 1 for bit in range(4)]


def keeper_sources(code=None):
    """Ideal sources of KEEP0 to KEEP3 on nodes keep0 to keep3 at a code."""
    return ["vkeep%d keep%d 0 %s" % (bit, bit, "{vdd}" if level else "0")
            for bit, level in enumerate(keep_bits(code))]


# ------------------------------------------------------------------------------
# Cell map
# ------------------------------------------------------------------------------

def uniform_map(config):
    return [[config] * COLUMNS for _ in range(ROWS)]


# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------

# The column that holds the slowest cell is drawn, and every column with the
# same configurations is this cell.
DRAWN = "slow_column"


def inner(column, instance, net, drawn):
    """Path to a net of an instance inside a column, for probes and .ic.

    The drawn column is simulated from its flat extraction, where the net n
    of instance x becomes x_n, so its nets are reached as column.x_n.
    """
    return "%s.%s%s%s" % (column, instance, "_" if drawn else ".", net)


def stored(array, words, drawn=(), rows=ROWS, columns=COLUMNS):
    """Storage nodes of an array instance with their levels (1 or 0).

    words(row) is the word that the row holds. Yields (row, column, net,
    node, level) for q and qb of every cell.
    """
    for row in range(rows):
        word = words(row)
        for column in range(columns):
            bit = (word >> column) & 1
            for net, level in (("q", bit), ("qb", 1 - bit)):
                node = inner("%s.xcol%d" % (array, column), "xcell%d" % row, net, column in drawn)
                yield row, column, net, node, level


def wordlines(prefix="WL"):
    return " ".join("%s%d" % (prefix, row) for row in range(ROWS))


def column(name, configs, wire=True):
    """One column: 16 cells, precharge, write driver, sense amplifier.

    The drawn column has no wire estimate, because its extraction carries
    the bitline capacitance.
    """
    lines = [
        ".subckt %s %s PCH_N WDE SAE D Q VCELL VPRE VDD VSS" % (name, wordlines()),
    ]
    for row, config in enumerate(configs):
        lines.append("xcell%d BL BLB WL%d VCELL VSS bitcell_%s" % (row, row, config))
    lines += [
        "xprecharge PCH_N BL BLB VPRE precharge",
        "xwrite WDE D BL BLB VDD VSS write_driver",
        "xsense SAE BL BLB Q VDD VSS sense_amp",
    ]
    if wire:
        lines += [
            "* bitline wire estimate",
            "cbl  BL  VSS %gf" % (ROWS * BITLINE_CELL_FF + BITLINE_FOOT_FF),
            "cblb BLB VSS %gf" % (ROWS * BITLINE_CELL_FF + BITLINE_FOOT_FF),
        ]
    lines.append(".ends %s" % name)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def wordline_squares():
    """Squares of one column pitch of drawn wordline poly.

    The line runs the whole pitch at its own width, and the pad widens it
    over the pad's length.
    """
    width = WORDLINE_Y_UM[1] - WORDLINE_Y_UM[0]
    pad_length = WORDLINE_PAD_UM[2] - WORDLINE_PAD_UM[0]
    pad_width = WORDLINE_PAD_UM[3] - WORDLINE_PAD_UM[1]
    return (COLUMN_PITCH_UM - pad_length) / width + pad_length / pad_width


def segment(name, start, end, ground, wire=True):
    """One column pitch of poly wordline: its resistor and wire capacitance.

    The resistor is drawn at the line's width, with the length that gives
    the pitch's squares, so that the kit's sheet resistance and width bias
    apply at every corner.
    """
    width = WORDLINE_Y_UM[1] - WORDLINE_Y_UM[0]
    lines = ["xr%s %s %s %s w=%g l=%.4g" % (name, start, end, WORDLINE_MODEL, width,
                                             width * wordline_squares())]
    if wire:
        lines.append("c%s %s %s %gf" % (name, end, ground, SEGMENT_WIRE_FF))
    return lines


def array(name, column_names):
    """Sixteen columns joined by poly wordline segments, with far-end clamps and control wires."""
    data = " ".join("D%d" % column for column in range(COLUMNS))
    outputs = " ".join("Q%d" % column for column in range(COLUMNS))
    lines = [
        ".subckt %s %s WL_EN PCH_N WDE SAE %s %s VCELL VPRE VDD VSS"
        % (name, wordlines(), data, outputs),
    ]
    for row in range(ROWS):
        lines.append("* wordline %d" % row)
        previous = "WL%d" % row
        for index in range(COLUMNS):
            node = "wl%d_%d" % (row, index)
            lines += segment("wl%d_%d" % (row, index), previous, node, "VSS",
                             wire=column_names[index] != DRAWN)
            previous = node
    lines.append("* far-end clamps")
    lines.append(clamp("WL_EN", far_ends(), "VDD", "VSS"))
    lines.append("* control wire estimates")
    for signal in ("WL_EN", "PCH_N", "WDE", "SAE"):
        lines.append("c%s %s VSS %gf" % (signal.lower(), signal, COLUMNS * CONTROL_COLUMN_FF))
    lines.append("* columns")
    for index, column_name in enumerate(column_names):
        word = " ".join("wl%d_%d" % (row, index) for row in range(ROWS))
        lines.append("xcol%d %s PCH_N WDE SAE D%d Q%d VCELL VPRE VDD VSS %s"
                     % (index, word, index, index, column_name))
    lines.append(".ends %s" % name)
    return "\n".join(lines) + "\n"


def clamp(enable, lines, supply, ground, name="xclamp"):
    """Instance of the far-end clamps on the given wordline nodes, row 0 first."""
    if len(lines) != ROWS:
        raise ValueError("%d wordline nodes for %d clamps" % (len(lines), ROWS))
    return "%s %s %s %s %s wordline_clamp" % (name, enable, " ".join(lines), supply, ground)


def far_ends(prefix="wl"):
    """Wordline nodes past the last column, where the clamps sit."""
    return ["%s%d_%d" % (prefix, row, COLUMNS - 1) for row in range(ROWS)]


def selected_row_clamp(row, far_end):
    """Clamps and WL_EN wire of a bench that builds one row's wordline.

    The selected row's clamp sits on its far-end node, and the other rows'
    clamps on their lumped lines wl0 to wl15, which their drivers hold low.
    """
    lines = [far_end if index == row else "wl%d" % index for index in range(ROWS)]
    return [clamp("wl_en", lines, "vdd", "0"),
            "cwl_en wl_en 0 %gf" % (COLUMNS * CONTROL_COLUMN_FF)]


def column_names(prefix, cell_map=None, drawn=None):
    """Column subcircuit names; columns configured as the drawn one use it."""
    names = []
    for index in range(COLUMNS):
        if drawn is not None and column_configs(cell_map, index) == column_configs(cell_map, drawn):
            names.append(DRAWN)
        else:
            names.append("%s%d" % (prefix, index))
    return names


def column_configs(cell_map, index):
    return [cell_map[row][index] for row in range(ROWS)]


def columns_of(cell_map, prefix, drawn=None):
    """Subcircuits of the columns of a map that are not drawn, one per column."""
    return "".join(column(name, column_configs(cell_map, index))
                   for index, name in enumerate(column_names(prefix, cell_map, drawn))
                   if name != DRAWN)
