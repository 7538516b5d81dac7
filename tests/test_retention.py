# ------------------------------------------------------------------------------
# test_retention.py          retention bench parsing and arithmetic
# ------------------------------------------------------------------------------

import math
import tempfile
import unittest
from pathlib import Path

from bazlow import model, records, retention, snm, spice
from bazlow.netlist import COLUMNS, ROWS

CASES = Path(__file__).resolve().parent / "cases"
OP_LOG = CASES / "retention_op.log"
HOLD = CASES / "retention_hold.txt"


def point(vcell, iblock=16e-9):
    return {"vcell": vcell, "iblock": iblock, "iperi": 8e-9, "bl_c3": vcell, "blb_c3": vcell,
            "bl_c1": vcell, "blb_c1": vcell, "guard_margin": 0.05}


class Codes(unittest.TestCase):

    def test_bits_are_keep3_first(self):
        self.assertEqual(retention.code_bits(1), "0001")
        self.assertEqual(retention.code_bits(8), "1000")

    def test_bits_refuse_out_of_range(self):
        for code in (-1, 16, 1.0, True, "1"):
            with self.assertRaises(ValueError):
                retention.code_bits(code)

    def test_parse_binary_and_decimal(self):
        self.assertEqual(retention.parse_code("0101"), 5)
        self.assertEqual(retention.parse_code("12"), 12)
        for text in ("0102", "16", "", "x"):
            with self.assertRaises(ValueError):
                retention.parse_code(text)

    def test_tag_names_code_and_gmin(self):
        self.assertEqual(retention.tag(3, 1e-18), "k0011_g18")
        self.assertEqual(retention.tag(0, 1e-17), "k0000_g17")


class OperatingPoint(unittest.TestCase):

    def setUp(self):
        self.found = spice.figures(OP_LOG.read_text())

    def test_points_of_the_case(self):
        points = retention.op_values(self.found, [1, 0])
        self.assertAlmostEqual(points["k0001_g18"]["vcell"], 0.297129, places=5)
        self.assertAlmostEqual(points["k0000_g18"]["vcell"], 0.262047, places=5)
        self.assertGreater(points["k0001_g18"]["iblock"], 0)
        self.assertGreater(points["standby"]["iblock"], points["k0001_g18"]["iblock"])
        self.assertGreater(points["k0001_g18"]["guard_margin"], 0)

    def test_missing_figure_is_an_error(self):
        del self.found["k0000_g17_vcell"]
        with self.assertRaises(retention.BenchError):
            retention.op_values(self.found, [1, 0])

    def test_missing_guard_term_counts_as_conducting(self):
        del self.found["k0001_g18_guard5"]
        self.assertEqual(retention.least_margin(self.found, "k0001_g18"), -math.inf)

    def test_guard_terms_cover_cells_and_latches(self):
        self.assertEqual(len(retention.guard_terms()),
                         2 * retention.ROWS * len(retention.ARRAY) + len(retention.ARRAY))


class Arithmetic(unittest.TestCase):

    def test_gmin_shift(self):
        points = {"k0001_g18": point(0.300), "k0001_g17": point(0.3042)}
        self.assertAlmostEqual(retention.gmin_shift(points, 1), 0.0042)

    def test_shift_at_the_limit_fails(self):
        result = {"shift": {1: 0.002, 0: retention.SHIFT_LIMIT}}
        self.assertIsNotNone(retention.check_shift(result))
        result = {"shift": {1: 0.002, 0: 0.0099}}
        self.assertIsNone(retention.check_shift(result))

    def test_leakage_ratio(self):
        self.assertAlmostEqual(retention.leakage_ratio(16.46e-9, 33.66e-9), 0.489, places=3)
        for standby in (0.0, -1e-9, math.nan):
            with self.assertRaises(retention.BenchError):
                retention.leakage_ratio(1e-9, standby)

    def test_least_hold(self):
        spreads = {"c3": snm.spread([0.07, 0.08, 0.09]), "c1": snm.spread([0.05, 0.06, 0.07])}
        self.assertAlmostEqual(retention.least_hold(spreads), 0.06 - 3 * 0.01)
        with self.assertRaises(retention.BenchError):
            retention.least_hold({})

    def test_array_follows_the_cell_map(self):
        cell_map = records.read_map(spice.ROOT / "generated" / "cell_map.txt")
        columns = [{row[index] for row in cell_map} for index in range(COLUMNS)]
        self.assertTrue(all(len(configs) == 1 for configs in columns))
        found = [configs.pop() for configs in columns]
        expected = [config for config, count in retention.ARRAY for _ in range(count)]
        self.assertEqual(found, expected)

    def test_column_of_configuration(self):
        self.assertEqual(retention.column_of("c3"), 0)
        self.assertEqual(retention.column_of("c1"), 13)
        with self.assertRaises(ValueError):
            retention.column_of("c0")


class Settings(unittest.TestCase):

    def test_sweep_ends_at_the_temperature_in_equal_steps(self):
        deck = "dc temp %s\n" % retention.temperature_sweep(15.0)
        self.assertEqual(retention.sweeps(deck, -40), "dc temp 125 -40 -15\n")
        self.assertEqual(retention.sweeps(deck, -5), "dc temp 125 -5 -14.4444\n")

    def test_runs_put_standby_last(self):
        runs = retention.op_runs([1, 0], True)
        self.assertEqual(len(runs), 5)
        self.assertEqual(runs[-1], (1, retention.GMINS[0], False))
        self.assertEqual(len(retention.op_runs([1], False)), 2)

    def test_setting_text(self):
        self.assertEqual(retention.setting_text(retention.SETTINGS[0]),
                         "abstol = gmin, reltol default")
        self.assertIn("temperature sweep", retention.setting_text(retention.SETTINGS[-1]))


class Hold(unittest.TestCase):

    def test_flat_half_cell_counts_as_zero(self):
        groups = [("c3_k0001", "c3", 0.3, 0.3)]
        spreads = retention.hold_snm(HOLD, groups, samples=2)
        values = spreads["c3_k0001"].values
        self.assertGreater(values[0], 0.02)
        self.assertEqual(values[1], 0.0)

    def test_groups_take_the_bitline_mean(self):
        points = {"k0001_g18": dict(point(0.3), bl_c3=0.28, blb_c3=0.30)}
        groups = retention.snm_groups(points, [1])
        self.assertIn(("c3_k0001", "c3", 0.3, 0.29), [(n, c, s, round(b, 6)) for n, c, s, b in groups])


class Report(unittest.TestCase):

    def test_lines_name_both_codes(self):
        spreads = {"c3_k0001": snm.spread([0.07, 0.08]), "c1_k0001": snm.spread([0.07, 0.08]),
                   "c3_k0000": snm.spread([0.05, 0.06]), "c1_k0000": snm.spread([0.05, 0.07])}
        result = {"codes": [1, 0], "vcell": {1: 0.3, 0: 0.26}, "shift": {1: 0.0, 0: 0.001},
                  "margin": 0.06, "retention": 16e-9, "standby": 33e-9, "periphery": 8e-9,
                  "ratio": 16 / 33, "hold": spreads, "wake": 1.4}
        figures = spice.figures("\n".join(retention.report_lines(result)))
        self.assertAlmostEqual(figures["vcell_zero_mv"], 260.0)
        self.assertAlmostEqual(figures["vcell_shift_mv"], 1.0)
        self.assertIn("hold_c1_zero_mv", figures)
        least = min(spread.minus_3sigma for spread in spreads.values())
        self.assertAlmostEqual(figures["hold_mv"], 1e3 * least, places=1)


class Model(unittest.TestCase):

    def test_ratio_is_keeper_over_array_standby(self):
        cells = {"c0": 4e-10, "c1": 2e-10, "c2": 3e-10, "c3": 1e-10}
        cell_map = [["c3"] * COLUMNS for _ in range(ROWS)]

        class Stand:
            keeper = {125: 12.8e-9}
            leakage = {125: cells}
        table = model.retention_table(Stand, cell_map)
        current, standby, ratio = table[125]
        self.assertAlmostEqual(standby, 256 * 1e-10)
        self.assertAlmostEqual(ratio, 0.5)

    def test_keeper_above_standby_gives_standby(self):
        cell_map = [["c3"] * COLUMNS for _ in range(ROWS)]

        class Stand:
            keeper = {125: 40e-9}
            leakage = {125: {"c3": 1e-10}}
        current, standby, ratio = model.retention_table(Stand, cell_map)[125]
        self.assertAlmostEqual(current, standby)
        self.assertAlmostEqual(ratio, 1.0)

    def test_missing_temperature_is_an_error(self):
        class Stand:
            keeper = {25: 1e-11}
            leakage = {125: {"c3": 1e-10}}
        with self.assertRaises(model.ModelError):
            model.retention_table(Stand, [["c3"] * COLUMNS for _ in range(ROWS)])


class Guarded(unittest.TestCase):

    def test_no_leakage_figures_where_guards_conduct(self):
        spreads = {"c3_k0001": snm.spread([0.0, 0.0]), "c1_k0001": snm.spread([0.0, 0.0])}
        result = {"codes": [1, 0], "vcell": {1: 0.02, 0: 0.02}, "shift": {1: 0.0, 0: 0.0},
                  "margin": 0.0, "held": False, "retention": 3e-9, "standby": 33e-9,
                  "periphery": 8e-9, "ratio": 3 / 33, "hold": spreads, "wake": 2.0}
        figures = spice.figures("\n".join(retention.report_lines(result)))
        self.assertNotIn("leakage_ratio", figures)
        self.assertEqual(figures["hold_mv"], 0.0)


class Library(unittest.TestCase):

    def test_netlist_cells_are_not_included_again(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "netlist.spice"
            path.write_text(".subckt HEADER SLEEP VCELL VDD\n.ends\n.SUBCKT keeper A\n.ends\n")
            lines = retention.library(path, ("header", "keeper", "vcell_supply"))
        self.assertEqual(len(lines), 2)
        self.assertTrue(lines[1].endswith("cells/vcell_supply.sp"))

    def test_missing_cell_is_an_error(self):
        with self.assertRaises(retention.BenchError):
            retention.library(None, ("no_such_cell",))


if __name__ == "__main__":
    unittest.main()
