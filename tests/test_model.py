# ------------------------------------------------------------------------------
# test_model.py          model equations and their parameter checks
# ------------------------------------------------------------------------------

import dataclasses
import math
import unittest

import numpy

from bazlow import model
from bazlow.netlist import COLUMNS, CONFIGS, ROWS

VDD = 1.5


def flat_current(amps):
    """A read current that is already full at the lowest wordline level."""
    return ((0.01 * VDD, amps), (VDD, amps))


def parameters(**changes):
    values = dict(
        vdd=VDD,
        wordline_rise=0.5e-9,
        wordline_fall=1.0e-9,
        rise_slew=1e-12,
        fall_slew=1e-12,
        sense_enable=1.2e-9,
        segment_resistance=0.0,
        segment_wire=1e-15,
        access_gate={config: 1e-15 for config in CONFIGS},
        read_current={config: flat_current(30e-6) for config in CONFIGS},
        bitline=30e-15,
        resolution={0: model.Resolution(0.1, 0.5e-9, 1.0, 0.3e-9),
                    1: model.Resolution(0.1, 0.4e-9, 1.0, 0.2e-9)},
        offset_sigma=10e-3,
        leakage={125: {"c0": 4e-10, "c1": 2e-10, "c2": 3e-10, "c3": 1e-10}},
        snm={"c1": (0.2, 0.02)},
    )
    values.update(changes)
    return model.Parameters(**values)


def uniform(config):
    return [[config] * COLUMNS for _ in range(ROWS)]


# ------------------------------------------------------------------------------
# Wordline
# ------------------------------------------------------------------------------

class Elmore(unittest.TestCase):

    # A uniform ladder of n sections has tau = R C n (n + 1) / 2 at its end
    def test_uniform_ladder(self):
        taus = model.elmore([100.0] * 16, [2e-15] * 16)
        self.assertAlmostEqual(taus[-1], 100.0 * 2e-15 * 16 * 17 / 2, delta=1e-20)
        self.assertAlmostEqual(taus[0], 100.0 * 2e-15 * 16, delta=1e-20)

    # Unequal sections, both orders: [1, 2] ohm and [3, 4] F give 7 and 15,
    # [2, 1] ohm and [4, 3] F give 14 and 17
    def test_unequal_sections_both_orders(self):
        self.assertEqual(model.elmore([1.0, 2.0], [3.0, 4.0]), [7.0, 15.0])
        self.assertEqual(model.elmore([2.0, 1.0], [4.0, 3.0]), [14.0, 17.0])

    def test_mismatched_lengths_fail(self):
        with self.assertRaises(model.ModelError):
            model.elmore([1.0], [1.0, 2.0])

    # The far column sees the whole line, so its read delay is the longest
    def test_far_column_is_slower(self):
        rising = ((0.4, 0.0), (VDD, 30e-6))
        chosen = parameters(segment_resistance=800.0,
                            read_current={config: rising for config in CONFIGS})
        near = model.read(chosen, uniform("c1"), 0, 0)
        far = model.read(chosen, uniform("c1"), 0, COLUMNS - 1)
        expected = math.log(2) * model.wordline_taus(chosen, ["c1"] * COLUMNS)[-1]
        self.assertAlmostEqual(far.opens - near.opens, expected - math.log(2) * 800.0 * 16 * 2e-15,
                               delta=1e-13)
        self.assertGreater(far.read_delay, near.read_delay)

    def test_short_pulse_peaks_below_the_supply(self):
        pulse = model.Pulse(opens=1.0, closes=1.2, rise=1.0, fall=1.0)
        times, volts = pulse.corners(VDD)
        self.assertEqual(len(times), 3)
        self.assertAlmostEqual(volts[1], 0.6 * VDD)
        self.assertAlmostEqual(times[1], 1.1)


# ------------------------------------------------------------------------------
# Bitline
# ------------------------------------------------------------------------------

class Bitline(unittest.TestCase):

    # 30 uA for 0.1 ns into 30 fF is 100 mV, less its share of the saturation
    def test_small_charge_is_linear(self):
        chosen = parameters()
        split = float(model.split_of_charge(chosen, 30e-6 * 0.1e-9))
        self.assertAlmostEqual(split, VDD * -math.expm1(-0.1 / VDD), places=9)
        self.assertAlmostEqual(split, 0.1, delta=0.004)

    def test_split_never_passes_the_supply(self):
        chosen = parameters()
        split = float(model.split_of_charge(chosen, 5 * 30e-15 * VDD))
        self.assertAlmostEqual(split, VDD * (1 - math.exp(-5)), places=12)
        self.assertLess(split, VDD)

    def test_charge_round_trip(self):
        chosen = parameters()
        drawn = model.charge_of_split(chosen, 0.3)
        self.assertAlmostEqual(float(model.split_of_charge(chosen, drawn)), 0.3, places=12)

    # With an edge of 1 ps the delay to a split is C V ln(1 / (1 - dV / V)) / I
    def test_time_to_split(self):
        chosen = parameters()
        delay = model.time_to_split(chosen, "c1", 0.0, 0.06)
        expected = -30e-15 * VDD * math.log1p(-0.06 / VDD) / 30e-6
        self.assertAlmostEqual(delay, expected, delta=1e-12)

    def test_stronger_cell_is_faster(self):
        table = {config: flat_current(30e-6) for config in CONFIGS}
        table["c3"] = flat_current(15e-6)
        chosen = parameters(read_current=table)
        fast = model.time_to_split(chosen, "c1", 0.0, 0.06)
        slow = model.time_to_split(chosen, "c3", 0.0, 0.06)
        self.assertAlmostEqual(slow / fast, 2.0, delta=0.02)

    def test_unreachable_split_fails(self):
        with self.assertRaises(model.ModelError):
            model.charge_of_split(parameters(), VDD)

    # The wordline is open from 0.5 to 1.0 ns: 0.5 ns at 30 uA into 30 fF
    def test_split_at_sense_enable(self):
        chosen = parameters()
        result = model.read(chosen, uniform("c1"), 0, 0)
        self.assertAlmostEqual(result.split, VDD * -math.expm1(-0.5 / VDD), delta=0.003)


# ------------------------------------------------------------------------------
# Sensing and failure
# ------------------------------------------------------------------------------

class Sensing(unittest.TestCase):

    def test_resolution_at_its_points(self):
        fit = model.Resolution(0.1, 0.5e-9, 1.0, 0.3e-9)
        self.assertAlmostEqual(model.resolution_time(fit, 0.1), 0.5e-9, delta=1e-18)
        self.assertAlmostEqual(model.resolution_time(fit, 1.0), 0.3e-9, delta=1e-18)
        self.assertAlmostEqual(model.resolution_time(fit, math.sqrt(0.1)), 0.4e-9, delta=1e-18)

    def test_access_is_sense_enable_plus_resolution(self):
        chosen = parameters()
        result = model.read(chosen, uniform("c1"), 0, 0)
        fit = chosen.resolution[result.bit]
        self.assertAlmostEqual(result.access,
                               1.2e-9 + model.resolution_time(fit, result.split), delta=1e-18)

    # Q edges differ: row 0 column 0 stores 0 and column 1 stores 1
    def test_edge_follows_the_stored_bit(self):
        chosen = parameters()
        zero = model.read(chosen, uniform("c1"), 0, 0)
        one = model.read(chosen, uniform("c1"), 0, 1)
        self.assertEqual((zero.bit, one.bit), (0, 1))
        self.assertAlmostEqual(zero.access - one.access, 0.1e-9, delta=1e-12)

    def test_known_tails(self):
        self.assertAlmostEqual(model.gaussian_tail(1.0), 0.158655253931, places=10)
        self.assertAlmostEqual(model.gaussian_tail(3.0) / 0.00134989803163, 1.0, places=9)
        self.assertAlmostEqual(model.gaussian_tail(6.0) / 9.86587645038e-10, 1.0, places=8)

    # Beyond the range of a double the asymptotic series takes over
    def test_far_tails(self):
        self.assertAlmostEqual(model.log10_gaussian_tail(40.0), -349.437006459, places=4)
        self.assertAlmostEqual(model.log10_gaussian_tail(100.0), -2173.87154287, places=4)
        below = model.log10_gaussian_tail(29.999999)
        above = model.log10_gaussian_tail(30.0)
        self.assertAlmostEqual(below, above, places=4)

    def test_failure_sign(self):
        self.assertLess(model.failure_log10(0.06, 0.01), model.failure_log10(0.03, 0.01))
        self.assertGreater(model.failure_log10(-0.03, 0.01), math.log10(0.5))
        with self.assertRaises(model.ModelError):
            model.failure_log10(0.06, 0.0)

    def test_array_failure_both_orders(self):
        cells = [dataclasses.replace(model.read(parameters(), uniform("c1"), 0, 0),
                                     failure_log10=value) for value in (-10.0, -12.0)]
        expected = math.log10(1e-10 + 1e-12)
        self.assertAlmostEqual(model.array_failure_log10(cells), expected, places=9)
        self.assertAlmostEqual(model.array_failure_log10(cells[::-1]), expected, places=9)

    def test_slowest_both_orders(self):
        base = model.read(parameters(), uniform("c1"), 0, 0)
        early = dataclasses.replace(base, access=1.0e-9, column=3)
        late = dataclasses.replace(base, access=1.1e-9, column=2)
        self.assertIs(model.slowest([early, late]), late)
        self.assertIs(model.slowest([late, early]), late)


# ------------------------------------------------------------------------------
# Leakage and SNM
# ------------------------------------------------------------------------------

class Standby(unittest.TestCase):

    def test_array_sum(self):
        cell_map = uniform("c1")
        cell_map[0][0] = "c0"
        cells = {"c0": 4e-10, "c1": 2e-10, "c2": 3e-10, "c3": 1e-10}
        self.assertAlmostEqual(model.array_leakage(cells, cell_map), 4e-10 + 255 * 2e-10,
                               delta=1e-20)

    def test_ratio(self):
        table = model.leakage_table(parameters(), uniform("c3"))
        hybrid, lvt, ratio = table[125]
        self.assertAlmostEqual(ratio, 0.25)
        self.assertAlmostEqual(lvt, 256 * 4e-10, delta=1e-18)

    def test_missing_configuration_fails(self):
        with self.assertRaises(model.ModelError):
            model.array_leakage({"c0": 1e-10}, uniform("c1"))

    def test_snm(self):
        self.assertAlmostEqual(model.snm_bound(0.2, 0.02), 0.14)
        self.assertAlmostEqual(model.snm_yield_log10(0.2, 0.02, 0.14), math.log10(0.00134989803163),
                               places=6)
        with self.assertRaises(model.ModelError):
            model.snm_bound(float("nan"), 0.02)


# ------------------------------------------------------------------------------
# Parameter checks
# ------------------------------------------------------------------------------

class Checks(unittest.TestCase):

    def test_missing_read_current(self):
        table = {config: flat_current(30e-6) for config in CONFIGS if config != "c2"}
        with self.assertRaises(model.ModelError):
            parameters(read_current=table)

    def test_garbled_number(self):
        with self.assertRaises(model.ModelError):
            parameters(bitline=float("nan"))
        with self.assertRaises(model.ModelError):
            parameters(sense_enable="1.2e-9")

    def test_fall_before_rise(self):
        with self.assertRaises(model.ModelError):
            parameters(wordline_fall=0.4e-9)

    def test_current_table_must_end_at_the_supply(self):
        table = {config: flat_current(30e-6) for config in CONFIGS}
        table["c1"] = ((0.5, 10e-6), (1.0, 20e-6))
        with self.assertRaises(model.ModelError):
            parameters(read_current=table)

    def test_resolution_needs_both_edges(self):
        with self.assertRaises(model.ModelError):
            parameters(resolution={1: model.Resolution(0.1, 0.4e-9, 1.0, 0.2e-9)})

    def test_resolution_splits_in_order(self):
        with self.assertRaises(model.ModelError):
            parameters(resolution={0: model.Resolution(1.0, 0.3e-9, 0.1, 0.5e-9),
                                   1: model.Resolution(0.1, 0.4e-9, 1.0, 0.2e-9)})

    def test_cell_outside_the_array(self):
        with self.assertRaises(model.ModelError):
            model.read(parameters(), uniform("c1"), ROWS, 0)


if __name__ == "__main__":
    unittest.main()
