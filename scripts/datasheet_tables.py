#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_tables.py          sign-off results table for the datasheet
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from collections import namedtuple
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")
HEADER = ["row", "where", "value", "unit", "netlist"]
HEADS = ["Row", "Description", "Limit"] + list(CORNERS) + ["Netlist"]

# Netlist of each bench. signoff calls a configuration of kind models
# "configured" whatever its benches simulate, so the tag follows the bench.
TAGS = {
    "macro":  "extracted",
    "sense":  "extracted",
    "leak":   "extracted",
    "column": "extracted",
    "model":  "model against extracted",
    "snm":    "schematic",
    "logic":  "gate level",
    "flow":   "routed",
    "retention": "schematic",
    "supply": "extracted",
}
DESCRIPTION = HEADS.index("Description")
WRAP = 40

Spec = namedtuple("Spec", "name about minimum maximum unit stretch corners bench")
Value = namedtuple("Value", "row corner value unit netlist")


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_limits(paths):
    specs = {}
    known_corners, known_typical = [], []
    for path in map(Path, paths):
        if not path.is_file():
            raise TableError("no limits file %s" % path)
        try:
            limits = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise TableError("%s: %s" % (path, error)) from None
        corners = [corner.get("name") for corner in limits.get("corner", [])]
        typical = [corner.get("name") for corner in limits.get("corner", [])
                   if corner.get("process") == "tt"][:1]
        # A configuration that adds rows to an included limits file takes its corners
        if not corners:
            corners, typical = known_corners, known_typical
        known_corners, known_typical = corners, typical
        for entry in limits.get("spec", []):
            name = entry.get("name")
            if not name:
                raise TableError("%s holds a [[spec]] entry with no name" % path)
            if name in specs:
                raise TableError("%s names spec row %s a second time" % (path, name))
            for key in ("min", "max"):
                bar = entry.get(key, 0)
                if isinstance(bar, bool) or not isinstance(bar, (int, float)):
                    raise TableError("%s gives row %s %s = %r" % (path, name, key, bar))
            # Sampled rows with no corners of their own run at the typical corner alone
            covered = entry.get("corners") or (typical if entry.get("samples") else corners)
            bench = str(entry.get("figure", "")).split(".")[0]
            if bench not in TAGS:
                raise TableError("%s gives row %s the figure %r of no known bench"
                                 % (path, name, entry.get("figure")))
            specs[name] = Spec(name, entry.get("about", ""), entry.get("min"), entry.get("max"),
                               entry.get("unit", ""), entry.get("stretch", False), covered, bench)
    return specs


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError("no values file %s" % path)
    values = []
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != HEADER:
            raise TableError("%s does not begin with the header %s" % (path, ",".join(HEADER)))
        for fields in reader:
            if not fields:
                continue
            where = "%s line %d" % (path, reader.line_num)
            if len(fields) != len(HEADER):
                raise TableError("%s has %d fields, not %d" % (where, len(fields), len(HEADER)))
            row, place, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise TableError("%s holds the value %r" % (where, text)) from None
            if not math.isfinite(value):
                raise TableError("%s holds the value %r" % (where, text))
            corner = place.split(" ", 1)[0].rstrip(",")
            if corner not in CORNERS:
                raise TableError("%s names none of the corners %s in %r"
                                 % (where, " ".join(CORNERS), place))
            values.append(Value(row, corner, value, unit, netlist))
    return values


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def margin(spec, value):
    bars = [value - spec.minimum] if spec.minimum is not None else []
    bars += [spec.maximum - value] if spec.maximum is not None else []
    return min(bars, default=0)


def figure(value):
    return "%.5g" % value


def limit(spec):
    words = []
    if spec.minimum is not None:
        words.append("at least %s" % figure(spec.minimum))
    if spec.maximum is not None:
        words.append("at most %s" % figure(spec.maximum))
    text = (", ".join(words) or "no limit") + (" %s" % spec.unit if spec.unit else "")
    return text + (" (stretch)" if spec.stretch else "")


def table_rows(specs, values):
    """One list of cells for each spec row, in the order of the limits files."""
    for value in values:
        if value.row not in specs:
            raise TableError("values row %s is named in no limits file" % value.row)
        if value.unit != specs[value.row].unit:
            raise TableError("values row %s is in %r, its limit in %r"
                             % (value.row, value.unit, specs[value.row].unit))

    rows = []
    for spec in specs.values():
        found = [value for value in values if value.row == spec.name]
        about = re.sub(r"\s*\(stretch\)$", "", spec.about)
        cells = [spec.name, about, limit(spec)]
        for corner in CORNERS:
            here = [value.value for value in found if value.corner == corner]
            if here:
                cells.append(figure(min(here, key=lambda value: margin(spec, value))))
            else:
                cells.append("not run" if corner in spec.corners else "")
        cells.append(TAGS[spec.bench])
        rows.append(cells)
    return rows


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def wrap(text):
    # Grid cells join their lines with a space, so words are never split at a
    # hyphen. A number is kept on the line of its unit.
    text = re.sub(r"(\d) (?=\S)", "\\1\u00a0", text)
    lines = textwrap.wrap(text, WRAP, break_on_hyphens=False) or [""]
    return [line.replace("\u00a0", " ") for line in lines]


def grid_table(heads, rows):
    rows = [[escape(cell) for cell in row] for row in rows]
    wrapped = [[[cell] for cell in heads]]
    wrapped += [[wrap(cell) if number == DESCRIPTION else [cell] for number, cell in enumerate(row)]
                for row in rows]
    widths = [max(len(line) for cell in column for line in cell) for column in zip(*wrapped)]
    rule = lambda mark: "+" + "+".join(mark * (width + 2) for width in widths) + "+"
    lines = [rule("-")]
    for number, row in enumerate(wrapped):
        for index in range(max(len(cell) for cell in row)):
            parts = [(cell[index] if index < len(cell) else "").ljust(width)
                     for cell, width in zip(row, widths)]
            lines.append("| " + " | ".join(parts) + " |")
        lines.append(rule("=" if number == 0 else "-"))
    return lines


def fragment(rows, run):
    comment = ("Generated by scripts/datasheet_tables.py from the %s. Do not edit this file. "
               "Run the script again to change it." % run)
    text = ("The figures below come from the %s. Where a row has several values at a corner, "
            "such as mismatch samples, the worst against its limit is given. A blank is a corner "
            "that the row does not cover, and \"not run\" marks one that the run left out."
            % escape(run))
    lines = textwrap.wrap(comment, 79, initial_indent=".. ", subsequent_indent="   ")
    lines += [""] + textwrap.wrap(text, 79) + [""] + grid_table(HEADS, rows)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/datasheet_tables.py")
    parser.add_argument("--values", action="append", required=True,
                        help="values.csv of a signoff run, repeatable")
    parser.add_argument("--limits", action="append", required=True,
                        help="limits file naming the rows, repeatable")
    parser.add_argument("--run", required=True,
                        help="run that wrote the values, e.g. 'CI run of commit \"...\"'")
    parser.add_argument("--out", required=True, help="RST fragment to write")
    args = parser.parse_args(argv)

    try:
        specs = read_limits(args.limits)
        values = [value for path in args.values for value in read_values(path)]
        text = fragment(table_rows(specs, values), args.run)
    except (OSError, ValueError) as error:
        print("datasheet_tables: %s" % error, file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print("datasheet_tables: wrote %s" % args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
