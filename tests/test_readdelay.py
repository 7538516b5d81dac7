# ------------------------------------------------------------------------------
# test_readdelay.py          read delay deck checks
# ------------------------------------------------------------------------------

import re
import unittest

from bazlow import netlist, readdelay
from bazlow.netlist import COLUMNS, ROWS

ENTRY = {"name": "ss", "process": "ss", "vdd": 1.62, "temp": -40}
HOLD = re.compile(r"^bhold_(\d+)_(\d+)_(qb?) (\S+) 0 i=\(v\((\S+)\)-(\S+)\)\*max\(0,1-time/(\d+)p\)$")


class Holds(unittest.TestCase):

    def test_checkerboard(self):
        levels = {}
        for line in readdelay.holds(2, 2):
            match = HOLD.match(line)
            self.assertIsNotNone(match, line)
            row, column, node, terminal, sensed, level, fade = match.groups()
            self.assertEqual(terminal, sensed)
            self.assertEqual(terminal, "xarray.xcol%s.xcell%s.%s" % (column, row, node))
            self.assertEqual(fade, "1")
            levels[(int(row), int(column), node)] = level
        self.assertEqual(levels, {
            (0, 0, "q"): "0", (0, 0, "qb"): "{vdd}", (0, 1, "q"): "{vdd}", (0, 1, "qb"): "0",
            (1, 0, "q"): "{vdd}", (1, 0, "qb"): "0", (1, 1, "q"): "0", (1, 1, "qb"): "{vdd}"})

    def test_deck(self):
        cell_map = netlist.uniform_map("c1")
        deck = readdelay.deck(cell_map, "fast", ENTRY, "controller.sp", [0, 1])
        lines = deck.splitlines()
        self.assertFalse([line for line in lines if line.startswith(".ic")])
        holds = [line for line in lines if line.startswith("bhold_")]
        self.assertEqual(len(holds), 2 * ROWS * COLUMNS)
        self.assertEqual(len(set(holds)), len(holds))
        self.assertTrue(all(HOLD.match(line) for line in holds))


class Stored(unittest.TestCase):

    # Row 0 holds 0b01 and row 1 holds 0b10, and column 1 is drawn.
    def test_levels_and_drawn_names(self):
        found = list(netlist.stored("xa", lambda row: 1 << row, drawn={1}, rows=2, columns=2))
        self.assertEqual(found, [
            (0, 0, "q", "xa.xcol0.xcell0.q", 1), (0, 0, "qb", "xa.xcol0.xcell0.qb", 0),
            (0, 1, "q", "xa.xcol1.xcell0_q", 0), (0, 1, "qb", "xa.xcol1.xcell0_qb", 1),
            (1, 0, "q", "xa.xcol0.xcell1.q", 0), (1, 0, "qb", "xa.xcol0.xcell1.qb", 1),
            (1, 1, "q", "xa.xcol1.xcell1_q", 1), (1, 1, "qb", "xa.xcol1.xcell1_qb", 0)])


if __name__ == "__main__":
    unittest.main()
