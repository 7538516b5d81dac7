# ------------------------------------------------------------------------------
# test_supply_layout.py          keeper leg order of the drawn supply
# ------------------------------------------------------------------------------

import importlib.util
import unittest
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("column_layout", ROOT / "layout" / "column.py")
column = importlib.util.module_from_spec(spec)
spec.loader.exec_module(column)


def centroid(order, leg):
    places = [index for index, name in enumerate(order) if name == leg]
    return sum(places) / len(places)


class LegOrder(unittest.TestCase):

    def test_every_unit_placed_once(self):
        order = column.leg_order()
        expected = {"a": column.ALWAYS_ON_UNITS}
        expected.update({str(bit): units for bit, units in enumerate(column.LEG_UNITS)})
        self.assertEqual(Counter(order), Counter(expected))

    def test_row_is_its_own_mirror(self):
        order = column.leg_order(4, (1, 2, 4, 8))
        self.assertEqual(order, order[::-1])

    def test_every_leg_centred(self):
        order = column.leg_order(6, (1, 2, 4, 8))
        middle = (len(order) - 1) / 2
        for leg in set(order):
            self.assertAlmostEqual(centroid(order, leg), middle)

    def test_odd_legs_share_the_middle(self):
        order = column.leg_order(3, (1, 2, 4, 8))
        middle = len(order) // 2
        self.assertEqual(sorted(order[middle - 1:middle + 1]), ["0", "a"])
        for leg in ("1", "2", "3"):
            self.assertAlmostEqual(centroid(order, leg), (len(order) - 1) / 2)

    def test_no_leg_bunched_at_one_end(self):
        order = column.leg_order()
        half = order[:len(order) // 2]
        self.assertEqual(Counter(half)["3"], 4)
        spacing = len(order) // column.LEG_UNITS[3]
        self.assertLessEqual(max(len(run) for run in "".join(half).split("3")), spacing)


if __name__ == "__main__":
    unittest.main()
