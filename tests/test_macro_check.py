# ------------------------------------------------------------------------------
# test_macro_check.py          macro figures on synthetic waveforms
# ------------------------------------------------------------------------------

import tempfile
import unittest
from pathlib import Path

import numpy

from bazlow import macro_check, pattern, waves

VDD = 1.8
PERIOD = 10e-9
STEP = 20e-12
GAP = 4           # periods of stopped clock before the first read
HELD = 1.1        # VCELL in retention, V


def edge_at(index, gap=GAP):
    """Rising CLK edge of a cycle, with the retention gap before the first read."""
    later = index >= pattern.resume(pattern.sequence())
    return (index + 0.5 + (gap if later else 0)) * PERIOD


def waveforms(delays=None, dead=None, glitch=None, invert=None, current=-1e-4, gap=GAP):
    """A clean run of the march: each read moves Q after its bit's delay."""
    cycles = pattern.sequence()
    delays = delays or {}
    time = numpy.arange(0, (len(cycles) + 1 + gap) * PERIOD, STEP)
    clock = numpy.zeros_like(time)
    outputs = numpy.zeros((len(time), pattern.BITS))
    level = [(pattern.reset_q() >> bit) & 1 for bit in range(pattern.BITS)]
    for index, cycle in enumerate(cycles):
        edge = edge_at(index, gap)
        clock[(time >= edge) & (time < edge + PERIOD / 2)] = VDD
        if cycle.kind == "read":
            for bit in range(pattern.BITS):
                if dead == (index, bit):
                    continue
                value = (cycle.data >> bit) & 1
                if invert == bit:
                    value = 1 - value
                level[bit] = (value, edge + delays.get(bit, 1e-9))
        for bit in range(pattern.BITS):
            entry = level[bit]
            if isinstance(entry, tuple):
                value, moment = entry
                outputs[time >= moment, bit] = VDD * value
                level[bit] = value
            elif index == 0:
                outputs[:, bit] = VDD * entry
        if glitch == index:
            outputs[(time > edge + 1e-9) & (time < edge + 2e-9), 3] = VDD - outputs[
                (time > edge + 1e-9) & (time < edge + 2e-9), 3]
    supply = numpy.full_like(time, current)
    return time, clock, outputs, supply


def retention_waves(time, enter=1.0, leave=GAP, pulses=1):
    """SLEEP high from enter to leave periods after the last edge before the gap."""
    last = edge_at(pattern.resume(pattern.sequence()) - 1)
    sleep = numpy.zeros_like(time)
    vcell = numpy.full_like(time, VDD)
    for pulse in range(pulses):
        begin = last + (enter + pulse * 0.5) * PERIOD
        end = last + (leave if pulses == 1 else enter + pulse * 0.5 + 0.25) * PERIOD
        inside = (time >= begin) & (time < end)
        sleep[inside] = VDD
        vcell[inside] = HELD
    return sleep, vcell


def retention(**keywords):
    time, clock, _, _ = waveforms()
    sleep, vcell = retention_waves(time, **keywords)
    return macro_check.retention(time, clock, sleep, vcell, VDD, pattern.sequence())


def figures(**keywords):
    time, clock, outputs, supply = waveforms(**keywords)
    return macro_check.figures(time, clock, outputs, supply, VDD,
                               pattern.sequence(), pattern.reset_q())


class Figures(unittest.TestCase):

    def test_clean_run(self):
        result = figures(delays={7: 2.5e-9})
        self.assertEqual(result["errors"], 0)
        self.assertAlmostEqual(result["access_ns"], 2.5, delta=0.03)
        self.assertAlmostEqual(result["power_mw"], 0.18, delta=0.001)

    def test_slower_bit_doubles_access(self):
        self.assertAlmostEqual(figures(delays={2: 5e-9})["access_ns"], 5.0, delta=0.03)

    def test_slowest_bit_in_either_order(self):
        first = figures(delays={0: 3e-9, 15: 2e-9})["access_ns"]
        second = figures(delays={0: 2e-9, 15: 3e-9})["access_ns"]
        self.assertAlmostEqual(first, 3.0, delta=0.03)
        self.assertAlmostEqual(second, 3.0, delta=0.03)

    def test_bit_that_never_crosses(self):
        reads = [index for index, cycle in enumerate(pattern.sequence()) if cycle.kind == "read"]
        result = figures(dead=(reads[5], 4))
        self.assertEqual(result["errors"], 2)

    def test_inverted_bit(self):
        self.assertEqual(figures(invert=9)["errors"], 32)

    def test_glitch_during_write(self):
        writes = [index for index, cycle in enumerate(pattern.sequence()) if cycle.kind == "write"]
        self.assertEqual(figures(glitch=writes[20])["errors"], 1)

    def test_power_scales_with_current(self):
        self.assertAlmostEqual(figures(current=-2e-4)["power_mw"], 0.36, delta=0.002)

    def test_gap_leaves_figures(self):
        with_gap = figures(delays={7: 2.5e-9})
        without = figures(delays={7: 2.5e-9}, gap=0)
        for name in ("errors", "retention_errors", "access_ns", "power_mw"):
            self.assertAlmostEqual(with_gap[name], without[name], delta=1e-6)

    def test_bit_lost_in_retention(self):
        first = pattern.retained_reads(pattern.sequence())[0]
        result = figures(dead=(first, 4))
        self.assertEqual(result["retention_errors"], 2)
        self.assertEqual(result["errors"], 2)

    def test_bit_lost_after_retained_reads(self):
        cycles = pattern.sequence()
        retained = pattern.retained_reads(cycles)
        later = [index for index, cycle in enumerate(cycles)
                 if cycle.kind == "read" and index > retained[-1] + 2]
        result = figures(dead=(later[0], 4))
        self.assertEqual(result["retention_errors"], 0)
        self.assertEqual(result["errors"], 2)

    def test_inverted_bit_in_every_read(self):
        self.assertEqual(figures(invert=9)["retention_errors"], 16)


class Retention(unittest.TestCase):

    def test_held_supply(self):
        self.assertAlmostEqual(retention(), HELD)

    def test_never_entered(self):
        with self.assertRaises(waves.RunError):
            retention(pulses=0)

    def test_entered_twice(self):
        with self.assertRaises(waves.RunError):
            retention(pulses=2)

    def test_entered_with_clock_high(self):
        with self.assertRaises(waves.RunError):
            retention(enter=0.2)

    def test_left_after_the_clock_resumed(self):
        with self.assertRaises(waves.RunError):
            retention(leave=GAP + 1.2)

    def test_pulse_while_settling(self):
        time, clock, _, _ = waveforms()
        sleep, vcell = retention_waves(time)
        sleep[time < 0.2 * PERIOD] = VDD
        self.assertAlmostEqual(macro_check.retention(time, clock, sleep, vcell, VDD,
                                                     pattern.sequence()), HELD)

    def test_high_at_the_first_edge(self):
        time, clock, _, _ = waveforms()
        sleep, vcell = retention_waves(time)
        sleep[time < edge_at(0) + 0.1 * PERIOD] = VDD
        with self.assertRaises(waves.RunError):
            macro_check.retention(time, clock, sleep, vcell, VDD, pattern.sequence())

    def test_no_gap_in_the_clock(self):
        time, clock, _, _ = waveforms(gap=0)
        sleep, vcell = retention_waves(time)
        with self.assertRaises(waves.RunError):
            macro_check.retention(time, clock, sleep, vcell, VDD, pattern.sequence())


class Inputs(unittest.TestCase):

    def test_missing_file(self):
        with self.assertRaises(waves.RunError):
            macro_check.load("tests/cases/macro_none.data")

    def test_garbled_file(self):
        with self.assertRaises(waves.RunError):
            macro_check.load("tests/cases/macro_garbled.data")

    def test_short_row_count(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "macro.data"
            path.write_text("0 0 0 0\n1 1 1 1\n")
            with self.assertRaises(waves.RunError):
                macro_check.load(path)

    def test_missing_clock_edges(self):
        time, clock, outputs, supply = waveforms()
        clock[len(time) // 2:] = 0
        with self.assertRaises(waves.RunError):
            macro_check.figures(time, clock, outputs, supply, VDD,
                                pattern.sequence(), pattern.reset_q())


if __name__ == "__main__":
    unittest.main()
