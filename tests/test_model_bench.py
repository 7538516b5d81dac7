# ------------------------------------------------------------------------------
# test_model_bench.py          access measure and block deck helpers
# ------------------------------------------------------------------------------

import tempfile
import unittest
from pathlib import Path

import numpy

from bazlow import characterize, model_bench, waves

VDD = 1.8
STEP = 1e-12
CLOCK_AT = 2e-9
Q_AT = 3.5e-9


def ramp(time, centre, width=0.1e-9, falling=False):
    level = VDD * numpy.clip((time - centre) / width + 0.5, 0, 1)
    return VDD - level if falling else level


class Access(unittest.TestCase):

    def setUp(self):
        self.time = numpy.arange(0, 6e-9, STEP)
        self.clock = ramp(self.time, CLOCK_AT)

    # Q rises 1.5 ns after CLK, both taken at VDD/2
    def test_known_access(self):
        q = ramp(self.time, Q_AT)
        found = model_bench.access_time(self.time, self.clock, q, 1, VDD, 1e-9, 5e-9)
        self.assertAlmostEqual(found, Q_AT - CLOCK_AT, delta=2 * STEP)

    def test_falling_output_for_a_stored_zero(self):
        q = ramp(self.time, Q_AT, falling=True)
        found = model_bench.access_time(self.time, self.clock, q, 0, VDD, 1e-9, 5e-9)
        self.assertAlmostEqual(found, Q_AT - CLOCK_AT, delta=2 * STEP)

    # A Q that moves the wrong way is no read of the stored bit
    def test_swapped_edge_fails(self):
        q = ramp(self.time, Q_AT, falling=True)
        with self.assertRaises(waves.RunError):
            model_bench.access_time(self.time, self.clock, q, 1, VDD, 1e-9, 5e-9)

    def test_output_that_never_moves_fails(self):
        with self.assertRaises(waves.RunError):
            model_bench.access_time(self.time, self.clock, numpy.zeros_like(self.time), 1, VDD,
                                    1e-9, 5e-9)


class Error(unittest.TestCase):

    def test_sign_and_size(self):
        self.assertAlmostEqual(model_bench.error_pct(1.1, 1.0), 10.0)
        self.assertAlmostEqual(model_bench.error_pct(0.9, 1.0), -10.0)
        self.assertAlmostEqual(model_bench.error_pct(2.0, 1.0), 100.0)

    def test_garbled_figures_fail(self):
        for predicted, measured in ((float("nan"), 1.0), (1.0, 0.0), (1.0, -1.0)):
            with self.assertRaises(model_bench.BenchError):
                model_bench.error_pct(predicted, measured)


HEADER = """* ss fast=1
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=7
.include /kit/models.spice
.temp -40
.param vdd=1.62
"""


class Header(unittest.TestCase):

    def setting(self, text):
        folder = Path(tempfile.mkdtemp())
        (folder / "header.spice").write_text(text)
        return characterize.Setting(header=folder / "header.spice", cells=folder / "cells.spice",
                                    folder=folder, process="ss", vdd=1.62, temp=-40, fast=1)

    def test_temperature_and_mismatch(self):
        text = characterize.header_text(self.setting(HEADER), temp=125, mismatch=True)
        self.assertIn(".param MC_MM_SWITCH=1", text)
        self.assertIn(".temp 125", text)
        self.assertNotIn(".temp -40", text)
        self.assertNotIn("seed", text)
        self.assertIn(".param vdd=1.62", text)

    def test_left_alone_without_changes(self):
        text = characterize.header_text(self.setting(HEADER))
        self.assertIn(".param MC_MM_SWITCH=0", text)
        self.assertIn(".temp -40", text)

    def test_header_without_switch_or_temperature_fails(self):
        for missing in (".param MC_MM_SWITCH=0\n", ".temp -40\n"):
            with self.assertRaises(characterize.CharacterizeError):
                characterize.header_text(self.setting(HEADER.replace(missing, "")))


class Fixtures(unittest.TestCase):

    # Both Q edges at both splits, and the pulses charge a nominal bitline
    # to their share of the supply
    def test_fixture_set(self):
        found = characterize.fixtures()
        self.assertEqual(sorted((bit, size) for _, bit, size in found),
                         [(0, "large"), (0, "small"), (1, "large"), (1, "small")])
        self.assertEqual(len({name for name, _, _ in found}), 4)

    def test_pulse_charge(self):
        setting = characterize.Setting(header=Path("h"), cells=Path("c"), folder=Path("f"),
                                       process="tt", vdd=1.8, temp=25, fast=1)
        for size, (current, share) in characterize.PULSES.items():
            width = characterize.pulse_width_ns(setting, size) * 1e-9
            self.assertAlmostEqual(current * width / characterize.NOMINAL_BITLINE, share * 1.8)


if __name__ == "__main__":
    unittest.main()
