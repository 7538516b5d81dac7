# ------------------------------------------------------------------------------
# test_column.py          drawn column netlists and pattern deck
# ------------------------------------------------------------------------------

import re
import unittest

from bazlow import column_deck, netlist
from bazlow.netlist import COLUMNS, ROWS

# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------


class Pattern(unittest.TestCase):

    def test_both_values_written_and_read_in_every_cell(self):
        cycles = column_deck.sequence()
        for row in range(ROWS):
            for bit in (0, 1):
                self.assertIn(("write", row, bit), cycles)
                self.assertIn(("read", row, bit), cycles)

    def test_every_read_returns_the_last_write(self):
        stored = {}
        for kind, row, bit in column_deck.sequence():
            if kind == "write":
                stored[row] = bit
            else:
                self.assertEqual(stored[row], bit)

    def test_neighbours_hold_opposite_values_when_read(self):
        stored = {}
        for kind, row, bit in column_deck.sequence():
            if kind == "write":
                stored[row] = bit
            elif row + 1 < ROWS and row + 1 in stored:
                self.assertNotEqual(stored[row + 1], bit)

    def test_wordline_closes_before_sense_enable(self):
        self.assertLess(column_deck.READ_OFF + column_deck.EDGE, column_deck.SAE_ON)
        self.assertLess(column_deck.WRITE_OFF, column_deck.WDE_OFF)
        self.assertLess(column_deck.PCH_OFF + column_deck.EDGE, column_deck.WL_ON)

    def test_deck_counts_every_read(self):
        text = column_deck.deck()
        reads = sum(1 for kind, _, _ in column_deck.sequence() if kind == "read")
        self.assertEqual(len(re.findall(r"^let errors = errors \+", text, re.M)), reads)
        self.assertIn('echo "errors = $&errors"', text)

    def test_adjacent_pulses_merge(self):
        points = column_deck.pulses([(1.0, 2.0), (2.0, 3.0)])
        times = [float(point.split()[0][:-1]) for point in points[1:]]
        self.assertEqual(times, [1.0, 1.1, 3.0, 3.1])

    def test_sources_wrap_a_few_points_a_line(self):
        lines = column_deck.source("d", column_deck.pulses([(1.0, 2.0), (4.0, 5.0)]))
        self.assertEqual(lines[0], "vd d_src 0 pwl(")
        self.assertEqual(lines[-1], "+ )")
        self.assertEqual([len(line.split()) // 2 for line in lines[1:-1]], [6, 3])
        continued = [line for line in column_deck.deck().splitlines() if line.startswith("+")]
        self.assertLess(max(len(line) for line in continued), 100)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

class Netlists(unittest.TestCase):

    MAP = [["c3"] * 12 + ["c1"] * 4 for _ in range(ROWS)]

    def test_drawn_column_has_no_wire_estimate(self):
        text = netlist.column(netlist.DRAWN, ["c3"] * ROWS, wire=False)
        self.assertNotIn("cbl", text)
        self.assertIn("cbl", netlist.column("column_0", ["c3"] * ROWS))

    def test_columns_configured_as_the_drawn_one_use_it(self):
        names = netlist.column_names("column_", self.MAP, 11)
        self.assertEqual(names[:12], [netlist.DRAWN] * 12)
        self.assertEqual(names[12:], ["column_%d" % index for index in range(12, COLUMNS)])
        self.assertEqual(netlist.column_names("column_", self.MAP, 14)[0], "column_0")

    def test_only_columns_not_drawn_are_defined(self):
        text = netlist.columns_of(self.MAP, "column_", 11)
        self.assertEqual(len(re.findall(r"^\.subckt ", text, re.M)), 4)

    def test_no_segment_capacitor_beside_a_drawn_column(self):
        names = netlist.column_names("column_", self.MAP, 11)
        text = netlist.array("array", names)
        self.assertIsNone(re.search(r"^cwl0_11 ", text, re.M))
        self.assertIsNotNone(re.search(r"^cwl0_12 ", text, re.M))
        self.assertIsNotNone(re.search(r"^xrwl0_11 ", text, re.M))

    def test_inner_names(self):
        self.assertEqual(netlist.inner("x1", "xcell3", "q", False), "x1.xcell3.q")
        self.assertEqual(netlist.inner("x1", "xcell3", "q", True), "x1.xcell3_q")


if __name__ == "__main__":
    unittest.main()
