# ------------------------------------------------------------------------------
# test_snm.py          read SNM, write margin and cell map checks
# ------------------------------------------------------------------------------

import contextlib
import io
import math
import shutil
import tempfile
import unittest
from pathlib import Path

from bazlow import snm

CASES = Path(__file__).resolve().parent / "cases"
CELL_MAP = CASES / "snm_cell_map.txt"


def inverter(low, high, vdd=1.0, points=101):
    """Piecewise-linear inverter, VDD below `low` and 0 above `high`."""
    inputs = [vdd * index / (points - 1) for index in range(points)]
    outputs = []
    for vin in inputs:
        if vin <= low * vdd:
            outputs.append(vdd)
        elif vin >= high * vdd:
            outputs.append(0.0)
        else:
            outputs.append(vdd * (high * vdd - vin) / ((high - low) * vdd))
    return inputs, outputs


def smooth(trip, gain=8.0, points=201):
    inputs = [index / (points - 1) for index in range(points)]
    return inputs, [0.5 * (1 - math.tanh(gain * (vin - trip))) for vin in inputs]


def segments(corners, points=1001):
    """Piecewise-linear curve through the given (input, output) corners on 0 to 1."""
    inputs = [index / (points - 1) for index in range(points)]
    outputs = []
    for vin in inputs:
        for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
            if x0 <= vin <= x1:
                outputs.append(y0 + (y1 - y0) * (vin - x0) / (x1 - x0))
                break
    return inputs, outputs


def mirrored(curve):
    pairs = sorted(zip(curve[1], curve[0]))
    return [pair[0] for pair in pairs], [pair[1] for pair in pairs]


# ------------------------------------------------------------------------------
# Butterfly read SNM
# ------------------------------------------------------------------------------

class ReadSnm(unittest.TestCase):

    # With both halves falling linearly from (a, VDD) to (1 - a, 0) the square
    # in each lobe spans from the axis to the knee, so the SNM is a exactly.
    def test_symmetric_knee(self):
        curve = inverter(0.3, 0.7)
        self.assertAlmostEqual(snm.read_snm(curve, curve), 0.3, places=9)

    def test_twice_the_voltage(self):
        curve = inverter(0.3, 0.7, vdd=2.0)
        self.assertAlmostEqual(snm.read_snm(curve, curve), 0.6, places=9)

    # Left half 0.3 to 0.5, right half 0.4 to 0.6. The q low lobe's square
    # runs from the left half's knee (0, 0.5) up to the right half's slope,
    # side 5/12. The q high lobe's runs from the right half's knee (0.6, 0) up
    # to the left half's slope, side 19/60.
    def test_unequal_lobes(self):
        left = inverter(0.3, 0.5)
        right = inverter(0.4, 0.6)
        low, high = snm.butterfly_lobes(left, right)
        self.assertAlmostEqual(low, 5 / 12, places=9)
        self.assertAlmostEqual(high, 19 / 60, places=9)
        self.assertAlmostEqual(snm.read_snm(left, right), 19 / 60, places=9)
        self.assertAlmostEqual(snm.read_snm(right, left), 19 / 60, places=9)

    def test_sweeps_need_not_match(self):
        coarse = inverter(0.3, 0.7, points=51)
        fine = inverter(0.3, 0.7, points=201)
        self.assertAlmostEqual(snm.read_snm(coarse, fine), 0.3, places=9)

    def test_smooth_curves_between_bounds(self):
        curve = smooth(0.5)
        value = snm.read_snm(curve, curve)
        self.assertGreater(value, 0.2)
        self.assertLess(value, 0.5)

    def test_swapped_curve(self):
        for left, right in ((smooth(0.5), mirrored(smooth(0.45))),
                            (mirrored(smooth(0.45)), smooth(0.5))):
            with self.assertRaises(snm.ButterflyError):
                snm.read_snm(left, right)

    def test_swapped_curve_in_sample_order(self):
        inputs, outputs = smooth(0.45)
        with self.assertRaises(ValueError):
            snm.read_snm(smooth(0.5), (outputs, inputs))

    # The right half's low level sits at 0.4, so the curves meet only at the
    # q low corner. The q low lobe's square runs from the left half's slope at
    # (1/12, 29/60) up to the right half's knee (0.6, 1), side 31/60. On the q
    # high side the curves come closest at the right half's knee (0.8, 0.4),
    # 0.05 from the left half's slope along each axis, which gives -1/20.
    def test_cell_that_flips(self):
        left = segments([(0, 1), (0.3, 1), (0.5, 0), (1, 0)])
        right = segments([(0, 1), (0.6, 1), (0.8, 0.4), (1, 0.4)])
        low, high = snm.butterfly_lobes(left, right)
        self.assertAlmostEqual(low, 31 / 60, places=9)
        self.assertAlmostEqual(high, -1 / 20, places=9)
        self.assertAlmostEqual(snm.read_snm(left, right), -1 / 20, places=9)
        self.assertAlmostEqual(snm.read_snm(right, left), -1 / 20, places=9)

    def test_smooth_cell_that_flips(self):
        self.assertLess(snm.read_snm(smooth(0.2), smooth(0.8)), 0)

    # A shallow middle stretch gives a third stable state with two small eyes
    # of 0.05 at the centre. The outer squares are those of the plain curve
    # with knees at 0.3 and 0.7.
    def test_eyes_between_the_lobes(self):
        curve = segments([(0, 1), (0.3, 1), (0.35, 0.6), (0.65, 0.4), (0.7, 0), (1, 0)])
        low, high = snm.butterfly_lobes(curve, curve)
        self.assertAlmostEqual(low, 0.3, places=9)
        self.assertAlmostEqual(high, 0.3, places=9)

    def test_missing_input(self):
        curve = inverter(0.3, 0.7)
        for bad in (None, (None, curve[1]), (curve[0], None), (curve[0],), 0.5):
            with self.assertRaises(ValueError):
                snm.read_snm(bad, curve)

    def test_empty_and_short(self):
        curve = inverter(0.3, 0.7)
        for bad in (([], []), inverter(0.3, 0.7, points=5)):
            with self.assertRaises(ValueError):
                snm.read_snm(curve, bad)

    def test_lengths_differ(self):
        inputs, outputs = inverter(0.3, 0.7)
        with self.assertRaises(ValueError):
            snm.read_snm(inverter(0.3, 0.7), (inputs, outputs[:-1]))

    def test_garbage(self):
        inputs, _ = inverter(0.3, 0.7)
        garbage = [((index * 37) % 101) / 100 for index in range(len(inputs))]
        with self.assertRaises(ValueError):
            snm.read_snm(inverter(0.3, 0.7), (inputs, garbage))

    def test_not_numeric(self):
        inputs, outputs = inverter(0.3, 0.7)
        for bad in (["x"] + outputs[1:], [math.nan] + outputs[1:], "1.0 0.5"):
            with self.assertRaises(ValueError):
                snm.read_snm(inverter(0.3, 0.7), (inputs, bad))


# ------------------------------------------------------------------------------
# Write margin
# ------------------------------------------------------------------------------

def write_ramp(scale=1.0, flip=119):
    """BL from 1.8 V down 10 mV a sample, the cell flipping between two samples."""
    bitline, q, qb = [], [], []
    for index in range(211):
        bitline.append(scale * (1.8 - 0.01 * index))
        if index < flip:
            q.append(scale * 1.8)
            qb.append(0.0)
        elif index == flip:
            q.append(scale * 1.0)
            qb.append(scale * 0.4)
        else:
            q.append(scale * 0.4)
            qb.append(scale * 1.0)
    return bitline, q, qb


class WriteMargin(unittest.TestCase):

    # q - qb falls from 0.6 to -0.6 between samples 119 and 120, so the flip
    # is at sample 119.5, where BL is 1.8 - 1.195 = 0.605 V.
    def test_flip(self):
        self.assertAlmostEqual(snm.write_margin(*write_ramp()), 0.605, places=9)

    def test_twice_the_voltage(self):
        self.assertAlmostEqual(snm.write_margin(*write_ramp(2.0)), 1.21, places=9)

    def test_later_flip_is_smaller(self):
        early = snm.write_margin(*write_ramp(flip=100))
        late = snm.write_margin(*write_ramp(flip=150))
        self.assertGreater(early, late)
        self.assertAlmostEqual(early - late, 0.5, places=9)

    def test_not_written(self):
        bitline, q, qb = write_ramp(flip=500)
        with self.assertRaises(snm.NotWritten):
            snm.write_margin(bitline, q, qb)

    def test_starts_at_zero(self):
        bitline, q, qb = write_ramp()
        with self.assertRaises(ValueError):
            snm.write_margin(bitline, qb, q)

    def test_bitline_rises(self):
        bitline, q, qb = write_ramp()
        with self.assertRaises(ValueError):
            snm.write_margin(bitline[::-1], q, qb)

    def test_garbled(self):
        bitline, q, qb = write_ramp()
        for bad in ((bitline, q[:-1], qb), (bitline, q, None), ([], [], []),
                    (bitline, q[:-1] + ["high"], qb)):
            with self.assertRaises(ValueError):
                snm.write_margin(*bad)


# ------------------------------------------------------------------------------
# Statistics and decks
# ------------------------------------------------------------------------------

class Spread(unittest.TestCase):

    def test_three_sigma(self):
        result = snm.spread([0.1, 0.2, 0.3])
        self.assertAlmostEqual(result.mean, 0.2)
        self.assertAlmostEqual(result.sigma, 0.1)
        self.assertAlmostEqual(result.minus_3sigma, -0.1)

    def test_one_sample(self):
        with self.assertRaises(ValueError):
            snm.spread([0.1])


class Decks(unittest.TestCase):

    def entry(self):
        return {"name": "sf", "process": "sf", "vdd": 1.62, "temp": 125}

    def test_read_deck(self):
        deck = snm.read_deck("c1", self.entry(), 1.35, samples=30)
        instances = [line for line in deck.splitlines() if line.startswith("x")]
        self.assertEqual(len(instances), 60)
        self.assertEqual(len({line.split()[0] for line in instances}), 60)
        self.assertTrue(all(line.endswith("halfcell_c1") for line in instances))
        self.assertIn(".param MC_MM_SWITCH=1", deck)
        self.assertIn(".param vdd=1.35", deck)
        self.assertIn(".option seed=%d" % snm.SEED, deck)
        self.assertIn("dc vin 0 1.35 ", deck)

    def test_write_deck(self):
        deck = snm.write_deck("c2", self.entry(), None, samples=30)
        instances = [line for line in deck.splitlines() if line.startswith("x")]
        self.assertEqual(len(instances), 30)
        self.assertTrue(all(line.split()[1:4] == ["bl", "vdd", "vdd"] for line in instances))
        self.assertEqual(deck.count(".ic v("), 30)
        self.assertIn(".param MC_MM_SWITCH=1", deck)

    def test_unknown_config(self):
        with self.assertRaises(ValueError):
            snm.read_deck("c4", self.entry(), 1.62)


# ------------------------------------------------------------------------------
# Cell map and sign-off post script
# ------------------------------------------------------------------------------

class CellMap(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def garbled(self, edit):
        lines = CELL_MAP.read_text().splitlines()
        path = self.folder / "cell_map.txt"
        path.write_text("\n".join(edit(lines)) + "\n")
        return path

    def test_map(self):
        rows = snm.read_cell_map(CELL_MAP)
        self.assertEqual(len(rows), 16)
        self.assertEqual(rows[1][:5], ["c3", "c3", "c3", "c3", "c1"])
        self.assertEqual(snm.configs_used(rows), ["c1", "c2", "c3"])

    def test_missing(self):
        with self.assertRaises(OSError):
            snm.read_cell_map(self.folder / "none.txt")

    def test_garbled(self):
        edits = (
            lambda lines: lines[:-1],
            lambda lines: lines + ["16 " + " ".join(["c0"] * 16)],
            lambda lines: [line.replace("c2", "c5") for line in lines],
            lambda lines: [line + " c1" if line.startswith("3 ") else line for line in lines],
            lambda lines: lines[:4] + [lines[5], lines[4]] + lines[6:],
        )
        for edit in edits:
            with self.assertRaises(ValueError):
                snm.read_cell_map(self.garbled(edit))


class Post(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def post(self, folder, cell_map=CELL_MAP):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = snm.main(["post", "--folder", str(folder), "--map", str(cell_map)])
        return code, out.getvalue()

    # snm_curves.txt holds piecewise-linear halves with SNMs of 200, 316.67,
    # 250 and 350 mV for c0 to c3. The map leaves c0 out.
    def test_figures(self):
        code, text = self.post(CASES)
        self.assertEqual(code, 0)
        figures = snm.spice.figures(text)
        self.assertAlmostEqual(figures["read_snm_c0_mv"], 200.0, places=2)
        self.assertAlmostEqual(figures["read_snm_c1_mv"], 316.67, places=2)
        self.assertAlmostEqual(figures["read_snm_c2_mv"], 250.0, places=2)
        self.assertAlmostEqual(figures["read_snm_c3_mv"], 350.0, places=2)
        self.assertAlmostEqual(figures["read_snm_mv"], 250.0, places=2)

    def test_all_configs_used(self):
        cell_map = self.folder / "cell_map.txt"
        cell_map.write_text(CELL_MAP.read_text().replace("c3", "c0"))
        code, text = self.post(CASES, cell_map)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(snm.spice.figures(text)["read_snm_mv"], 200.0, places=2)

    def test_missing_curves(self):
        code, text = self.post(self.folder)
        self.assertNotEqual(code, 0)
        self.assertNotIn("read_snm_mv", text)

    def test_missing_map(self):
        code, text = self.post(CASES, self.folder / "none.txt")
        self.assertNotEqual(code, 0)
        self.assertNotIn("read_snm_mv", text)

    def test_garbled_curves(self):
        lines = (CASES / snm.BENCH_CURVES).read_text().splitlines()
        for edit in (lambda rows: rows[:1], lambda rows: rows[:40] + [rows[40][:-20]] + rows[41:],
                     lambda rows: [rows[0].replace("v(b_c2)", "v(x)")] + rows[1:]):
            (self.folder / snm.BENCH_CURVES).write_text("\n".join(edit(lines)) + "\n")
            code, text = self.post(self.folder)
            self.assertNotEqual(code, 0)
            self.assertNotIn("read_snm_mv", text)


if __name__ == "__main__":
    unittest.main()
