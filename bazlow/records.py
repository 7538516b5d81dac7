# ------------------------------------------------------------------------------
# records.py          cell map, slowest cell and drawn column records
# ------------------------------------------------------------------------------

from collections import namedtuple
from pathlib import Path

from bazlow import netlist
from bazlow.netlist import COLUMNS, CONFIGS, ROWS

GENERATED = Path(__file__).resolve().parent.parent / "generated"
CELL_MAP = "cell_map.txt"
SLOWEST = "slowest.txt"

# Corner of the overall slowest cell, which sets the drawn column
SLOW = "ss"

Record = namedtuple("Record", "row column config delay_ps")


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


# ------------------------------------------------------------------------------
# Slowest cells
# ------------------------------------------------------------------------------

def format_records(cell_map, records, overall, banner):
    """slowest.txt: the slowest cell by mode and corner in seconds, then overall."""
    lines = list(banner)
    lines.append("# mode corner row column configuration delay_ps")
    for (mode, corner), (row, column, delay) in sorted(records.items()):
        lines.append("%-4s %-6s %2d %2d %s %6.0f" % (
            mode, corner, row, column, cell_map[row][column], delay * 1e12))
    row, column = overall
    lines.append("all  %-6s %2d %2d %s %6s" % (SLOW, row, column, cell_map[row][column], "-"))
    return "\n".join(lines) + "\n"


def read_records(path):
    """Records of slowest.txt as {(mode, corner): Record}; the overall one has no delay."""
    records = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 6 or fields[4] not in CONFIGS:
            raise ValueError("%s: unreadable line %r" % (path, line))
        delay = None if fields[5] == "-" else float(fields[5])
        records[(fields[0], fields[1])] = Record(int(fields[2]), int(fields[3]), fields[4], delay)
    if ("all", SLOW) not in records:
        raise ValueError("%s: no overall record" % path)
    return records


# ------------------------------------------------------------------------------
# Drawn column
# ------------------------------------------------------------------------------

def drawn_column(records):
    """Index of the drawn column: the one that holds the overall slowest cell."""
    return records[("all", SLOW)].column


def drawn_configs(generated=GENERATED):
    """Configurations of the drawn column, row 0 first."""
    cell_map = read_map(Path(generated) / CELL_MAP)
    return netlist.column_configs(cell_map, drawn_column(read_records(Path(generated) / SLOWEST)))


def drawn_columns(generated=GENERATED):
    """Array columns that are instances of the drawn column."""
    cell_map = read_map(Path(generated) / CELL_MAP)
    drawn = drawn_column(read_records(Path(generated) / SLOWEST))
    names = netlist.column_names("column_", cell_map, drawn)
    return {index for index, name in enumerate(names) if name == netlist.DRAWN}
