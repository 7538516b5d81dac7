# ------------------------------------------------------------------------------
# test_offset.py          offset search replay and model header checks
# ------------------------------------------------------------------------------

import math
import re
import statistics
import unittest

from bazlow import offset

VDD = 1.8
SPAN = offset.SPAN
STEPS = offset.STEPS
RESOLUTION = SPAN / 2 ** STEPS      # half the last interval


def record(offsets, vdd=VDD, invert=False, windows=None, steps=STEPS):
    """What the deck prints for instances of the given offsets (V).

    Q is high when the differential input exceeds the offset, or low for an
    inverted output.
    """
    found = {}
    windows = windows or [(-SPAN, SPAN)] * len(offsets)
    for i, (threshold, (low, high)) in enumerate(zip(offsets, windows)):
        for k in range(steps):
            middle = (low + high) / 2
            bit = (middle > threshold) != invert
            found["level_%d_%d" % (i, k)] = middle
            found["q_%d_%d" % (i, k)] = vdd if bit else 0.0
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

    def test_offset_at_range_edge_fails(self):
        with self.assertRaises(offset.OutsideWindow):
            offset.thresholds(record([2e-3, -SPAN + 0.5 * RESOLUTION]), VDD, count=2)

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
# Second search inside a window
# ------------------------------------------------------------------------------

class Windows(unittest.TestCase):

    # The first search ends in the interval 3.125 to 3.25 mV
    def test_known_window(self):
        found = offset.shifted_windows([3.1875e-3])
        self.assertAlmostEqual(found[0][0], -0.875e-3, places=12)
        self.assertAlmostEqual(found[0][1], 15.125e-3, places=12)

    def test_window_kept_inside_range(self):
        low, high = offset.shifted_windows([-63.9e-3, 63.9e-3])
        self.assertAlmostEqual(low[0], -SPAN, places=12)
        self.assertAlmostEqual(low[1], -SPAN + 16e-3, places=12)
        self.assertAlmostEqual(high[1], SPAN, places=12)
        self.assertAlmostEqual(high[0], SPAN - 16e-3, places=12)

    def test_window_steps(self):
        self.assertEqual(offset.window_steps(), 7)
        with self.assertRaises(ValueError):
            offset.window_steps(window=(-0.004, 0.008))

    # Both searches end in the same interval of the same grid
    def test_same_grid_as_full_search(self):
        first = [3.1e-3, -7.4e-3, 21.0e-3]
        second = [value + 2.3e-3 for value in first]
        full = offset.thresholds(record(second), VDD, count=3)
        windows = offset.shifted_windows(offset.thresholds(record(first), VDD, count=3))
        steps = offset.window_steps()
        found = offset.thresholds(record(second, windows=windows, steps=steps), VDD,
                                  count=3, steps=steps, windows=windows)
        for expected, value in zip(full, found):
            self.assertAlmostEqual(value, expected, places=9)

    def test_threshold_outside_window_fails(self):
        windows = offset.shifted_windows([0.0, 0.0])
        steps = offset.window_steps()
        for shift in (-5e-3, 13e-3):
            with self.assertRaises(offset.OutsideWindow, msg=repr(shift)):
                offset.thresholds(record([1e-3, shift], windows=windows, steps=steps), VDD,
                                  count=2, steps=steps, windows=windows)

    def test_deck_searches_its_windows(self):
        windows = [(-4e-3, 12e-3), (-60e-3, -44e-3)]
        text = offset.deck(ENTRY, count=2, steps=7, prior=1, header=HEADER, windows=windows)
        self.assertIn("let low1 = -0.06", text)
        self.assertIn("let high1 = -0.044", text)
        self.assertEqual(len([line for line in text.splitlines() if line.startswith("tran ")]), 7)
        with self.assertRaises(ValueError):
            offset.deck(ENTRY, count=3, header=HEADER, windows=windows)


def control(text, offsets, shift, vdd):
    """What ngspice prints for the deck's control section, with known thresholds.

    The let, alter and echo lines are worked out as ngspice would, so the
    second search's windows come from the deck's own arithmetic. Each run
    gives Q high where the level exceeds the threshold, which the output
    latch held at 1 raises by shift.
    """
    body = text.split(".control")[1].split(".endc")[0]
    names = {"prior": float(re.search(r"^vprior prior 0 dc (\S+)$", text, re.M).group(1))}
    found = {}

    def value(expression):
        expression = re.sub(r"v\(q(\d+)\)\[last\]", r"q[\1]", expression)
        expression = expression.replace("length(time) - 1", "0").replace("floor(", "math.floor(")
        expression = expression.replace(" lt ", " < ").replace(" gt ", " > ")
        return float(eval(expression, {"math": math}, dict(names)))

    for line in body.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "let":
            names[words[1]] = value(line.split("=", 1)[1])
        elif words[0] == "alter":
            level = value(words[-1].replace("$&", ""))
            names["prior" if words[1] == "vprior" else words[1]] = level
        elif words[0] == "echo":
            key, name = re.match(r'echo "(\S+) = \$&(\S+)"$', line).groups()
            found[key] = names[name]
        elif words[0] == "tran":
            latch = names["prior"] > vdd / 2
            names["q"] = [vdd if names["vp%d" % i] - names["vn%d" % i] > threshold + latch * shift
                          else 0.0 for i, threshold in enumerate(offsets)]
    return found


class Measure(unittest.TestCase):
    """The two searches against a stand-in simulator of known thresholds."""

    OFFSETS = [3.1e-3, -7.4e-3, 21.0e-3, -0.3e-3]

    def run_with(self, shift):
        calls = []

        def simulate(text, folder, name="run"):
            calls.append((name, len(re.findall(r"^tran ", text, re.M))))
            return control(text, self.OFFSETS, shift, ENTRY["vdd"])

        original = offset.spice.run
        offset.spice.run = simulate
        try:
            result = offset.measure_detail(ENTRY, "unused", count=4, header=HEADER)
        finally:
            offset.spice.run = original
        return result, calls

    # Mean of the two thresholds: each offset plus half the shift
    def check(self, result, shift):
        for expected, value in zip(self.OFFSETS, result["offsets_mv"]):
            self.assertAlmostEqual(value, 1e3 * (expected + shift / 2), delta=1e3 * RESOLUTION)
        self.assertAlmostEqual(result["hysteresis_mv"], 1e3 * shift, delta=2e3 * RESOLUTION)

    # Both searches in one deck, and its windows are those of shifted_windows
    def test_second_search_in_window(self):
        result, calls = self.run_with(2.3e-3)
        self.assertEqual(calls, [("offset", 17)])
        self.check(result, 2.3e-3)

    def test_shift_beyond_window_searches_whole_range(self):
        result, calls = self.run_with(20e-3)
        self.assertEqual(calls, [("offset", 17), ("offset_prior1_full", 10)])
        self.check(result, 20e-3)

    def test_window_against_range_edge(self):
        self.OFFSETS = [-62.0e-3, 60.0e-3, 0.0, 1e-3]
        result, calls = self.run_with(1.1e-3)
        self.assertEqual(calls, [("offset", 17)])
        self.check(result, 1.1e-3)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

class Deck(unittest.TestCase):

    def test_latch_held_by_prior(self):
        for prior, level in ((0, "0"), (1, "1.35")):
            text = offset.deck(ENTRY, count=2, prior=prior, header=HEADER)
            self.assertIsNone(re.search(r"^\.ic\b", text, re.M))
            self.assertIn("vprior prior 0 dc %s" % level, text)
            self.assertIn("bhold_q1 q1 0 i=(v(q1)-v(prior))", text)
            self.assertIn("bhold_qb1 xsa1.qb 0 i=(v(xsa1.qb)-v(vdd)+v(prior))", text)

    # The added sources follow the last instance, so the kit devices keep
    # their order and each instance its mismatch draw
    def test_instances_first(self):
        text = offset.deck(ENTRY, count=3, header=HEADER)
        order = re.findall(r"^(x\w+|b\w+)\s", text, re.M)
        last = max(index for index, name in enumerate(order) if name.startswith("x"))
        first = min(index for index, name in enumerate(order) if name.startswith("b"))
        self.assertLess(last, first)
        self.assertEqual([name for name in order if re.match(r"xsa\d", name)],
                         ["xsa0", "xsa1", "xsa2"])

    # A run stops once every instance has settled
    def test_runs_stop_when_settled(self):
        text = offset.deck(ENTRY, count=3, header=HEADER)
        self.assertIn("stop when v(settled) > 2.5", text)
        self.assertIn("save settled q0 q1 q2", text)
        joined = re.sub(r"\n\+ ", " ", text)
        line = re.search(r"^bsettled settled 0 v=(.*)$", joined, re.M).group(1)
        self.assertEqual(line.count("u(v(settle"), 3)
        self.assertIn("u(v(settle2)-%g)" % (offset.SETTLED * ENTRY["vdd"]) ** 2, line)
        self.assertIn("bsettle2 settle2 0 v=(v(xsa2.rn)-v(xsa2.sn))*(v(q2)-v(xsa2.qb))", text)

    def test_second_search_only_with_window(self):
        single = offset.deck(ENTRY, count=2, header=HEADER)
        self.assertNotIn("second_", single)
        self.assertNotIn("alter vprior", single)
        both = offset.deck(ENTRY, count=2, header=HEADER, window=offset.WINDOW)
        self.assertIn("alter vprior dc = 1.35", both)
        self.assertEqual(len(re.findall(r"^tran ", both, re.M)), 17)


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
