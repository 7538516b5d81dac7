# ------------------------------------------------------------------------------
# test_offset.py          offset search replay and model header checks
# ------------------------------------------------------------------------------

import math
import statistics
import unittest

from bazlow import offset

VDD = 1.8
SPAN = offset.SPAN
STEPS = offset.STEPS
RESOLUTION = SPAN / 2 ** STEPS      # half the last interval


def record(offsets, vdd=VDD, invert=False):
    """What the deck prints for instances of the given offsets (V).

    Q is high when the differential input exceeds the offset, or low for an
    inverted output.
    """
    found = {}

    def level(bit):
        return vdd if bit != invert else 0.0

    for i, threshold in enumerate(offsets):
        found["q_%d_0" % i] = level(-SPAN > threshold)
        found["q_%d_1" % i] = level(SPAN > threshold)
        low, high = -SPAN, SPAN
        for k in range(2, STEPS + 2):
            middle = (low + high) / 2
            bit = middle > threshold
            found["level_%d_%d" % (i, k)] = middle
            found["q_%d_%d" % (i, k)] = level(bit)
            if bit:
                high = middle
            else:
                low = middle
    return found


# ------------------------------------------------------------------------------
# Replay of the bisection
# ------------------------------------------------------------------------------

class Thresholds(unittest.TestCase):

    def test_known_offsets(self):
        offsets = [3.1e-3, -7.4e-3, 21.0e-3, -0.3e-3]
        found = offset.thresholds(record(offsets), VDD, count=len(offsets))
        for expected, value in zip(offsets, found):
            self.assertLessEqual(abs(value - expected), RESOLUTION)

    # A sign slip in the replay would give -3.1 mV, and a halved level 1.55 mV
    def test_sign_and_scale(self):
        found = offset.thresholds(record([3.1e-3, 3.1e-3]), VDD, count=2)
        self.assertAlmostEqual(found[0], 3.1e-3, delta=RESOLUTION)
        self.assertGreater(found[1], 2.9e-3)

    def test_other_supply(self):
        found = offset.thresholds(record([-12.03e-3, 5.01e-3], vdd=1.35), 1.35, count=2)
        self.assertAlmostEqual(found[0], -12.03e-3, delta=RESOLUTION)
        self.assertAlmostEqual(found[1], 5.01e-3, delta=RESOLUTION)

    def test_inverted_output_fails(self):
        with self.assertRaises(ValueError):
            offset.thresholds(record([2e-3, -2e-3], invert=True), VDD, count=2)

    def test_offset_beyond_span_fails(self):
        with self.assertRaises(ValueError):
            offset.thresholds(record([2e-3, 80e-3]), VDD, count=2)

    def test_missing_decision_fails(self):
        found = record([2e-3, -2e-3])
        del found["q_1_6"]
        with self.assertRaises(ValueError):
            offset.thresholds(found, VDD, count=2)

    def test_missing_level_fails(self):
        found = record([2e-3, -2e-3])
        del found["level_0_4"]
        with self.assertRaises(ValueError):
            offset.thresholds(found, VDD, count=2)

    def test_missing_instance_fails(self):
        with self.assertRaises(ValueError):
            offset.thresholds(record([2e-3, -2e-3]), VDD, count=3)

    def test_garbled_decision_fails(self):
        for garbled in (math.nan, 2.7, -1.0, math.inf):
            found = record([2e-3, -2e-3])
            found["q_0_5"] = garbled
            with self.assertRaises(ValueError, msg=repr(garbled)):
                offset.thresholds(found, VDD, count=2)

    def test_level_out_of_step_fails(self):
        found = record([2e-3, -2e-3])
        found["level_1_3"] *= 2
        with self.assertRaises(ValueError):
            offset.thresholds(found, VDD, count=2)


# ------------------------------------------------------------------------------
# Mean and sigma
# ------------------------------------------------------------------------------

class Summary(unittest.TestCase):

    def test_known_values(self):
        mean, sigma = offset.summary([1e-3, 3e-3])
        self.assertAlmostEqual(mean, 2.0, places=9)
        self.assertAlmostEqual(sigma, math.sqrt(2), places=9)

    def test_order_does_not_matter(self):
        values = [4e-3, -2e-3, 7e-3, 0.5e-3]
        forward = offset.summary(values)
        backward = offset.summary(list(reversed(values)))
        self.assertAlmostEqual(forward[0], backward[0], places=12)
        self.assertAlmostEqual(forward[1], backward[1], places=12)
        self.assertAlmostEqual(forward[1], 1e3 * statistics.stdev(values), places=9)

    def test_through_the_replay(self):
        offsets = [4e-3, -4e-3, 8e-3, -8e-3]
        found = offset.thresholds(record(offsets), VDD, count=4)
        mean, sigma = offset.summary(found)
        self.assertAlmostEqual(mean, 0.0, delta=1e3 * RESOLUTION)
        self.assertAlmostEqual(sigma, 1e3 * statistics.stdev(offsets), delta=1e3 * RESOLUTION)

    def test_one_value_fails(self):
        with self.assertRaises(ValueError):
            offset.summary([1e-3])


# ------------------------------------------------------------------------------
# Model lines
# ------------------------------------------------------------------------------

HEADER = """* ss fast=0 vdd=1.35 sample 2
.param MC_MM_SWITCH=1
.include /kit/models_fet.spice
.option seed=2 
.temp -40
.param vdd=1.35
"""

ENTRY = {"process": "ss", "vdd": 1.35, "temp": -40}


class Models(unittest.TestCase):

    def test_header_keeps_its_seed(self):
        text = offset.models(ENTRY, 77, HEADER)
        self.assertIn(".option seed=2", text)
        self.assertNotIn("seed=77", text)

    def test_seed_added_where_missing(self):
        header = HEADER.replace(".option seed=2 \n", "")
        text = offset.models(ENTRY, 77, header)
        self.assertIn(".option seed=77", text)

    def test_deck_uses_the_header(self):
        text = offset.deck(ENTRY, count=2, seed=77, header=HEADER)
        self.assertIn(".include /kit/models_fet.spice", text)
        self.assertNotIn("seed=77", text)

    def test_header_without_mismatch_fails(self):
        with self.assertRaises(ValueError):
            offset.models(ENTRY, 77, HEADER.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))

    def test_header_of_another_supply_fails(self):
        with self.assertRaises(ValueError):
            offset.models(dict(ENTRY, vdd=1.62), 77, HEADER)


if __name__ == "__main__":
    unittest.main()
