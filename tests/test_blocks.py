# ------------------------------------------------------------------------------
# test_blocks.py          periphery bench measures on synthetic waveforms
# ------------------------------------------------------------------------------

import tempfile
import unittest
from pathlib import Path

import numpy

from bazlow import blocks, waves

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
NS = 1e-9


def ramp(time, start, stop, low, high):
    """low before start, high after stop, linear between."""
    return numpy.interp(time, [start, stop], [low, high])


def grid(stop=10 * NS, step=10e-12):
    return numpy.arange(0, stop + step / 2, step)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

class Settled(unittest.TestCase):

    def test_ramp_enters_band(self):
        time = grid()
        signal = ramp(time, 1 * NS, 3 * NS, 0, VDD)
        when = blocks.settled(time, signal, VDD, 0.1 * VDD, 0, 9 * NS)
        self.assertAlmostEqual(when / NS, 2.8, places=6)

    def test_last_entry_counts(self):
        time = grid()
        signal = ramp(time, 1 * NS, 2 * NS, 0, VDD) - ramp(time, 4 * NS, 5 * NS, 0, 0.5)
        signal += ramp(time, 5 * NS, 6 * NS, 0, 0.5)
        when = blocks.settled(time, signal, VDD, 0.1 * VDD, 0, 9 * NS)
        self.assertAlmostEqual(when / NS, 5.64, places=6)

    def test_inside_throughout(self):
        time = grid()
        signal = numpy.full_like(time, VDD)
        self.assertEqual(blocks.settled(time, signal, VDD, 0.1, 2 * NS, 9 * NS), 2 * NS)

    def test_outside_at_the_end_fails(self):
        time = grid()
        signal = ramp(time, 1 * NS, 20 * NS, 0, VDD)
        with self.assertRaises(waves.RunError):
            blocks.settled(time, signal, VDD, 0.1 * VDD, 0, 9 * NS)

    def test_empty_window_fails(self):
        time = grid()
        with self.assertRaises(waves.RunError):
            blocks.settled(time, time * 0, 0, 0.1, 20 * NS, 30 * NS)


# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

class Write(unittest.TestCase):

    def cell(self, q_span, qb_span):
        time = grid()
        wde = ramp(time, 1.95 * NS, 2.05 * NS, 0, VDD)
        q = ramp(time, q_span[0] * NS, q_span[1] * NS, 0, VDD)
        qb = ramp(time, qb_span[0] * NS, qb_span[1] * NS, VDD, 0)
        return time, wde, q, qb

    def test_known_write(self):
        time, wde, q, qb = self.cell((2.5, 3.5), (2.5, 3.5))
        cross, settle = blocks.write_time(time, wde, q, qb, 1, VDD, 0, 9 * NS)
        self.assertAlmostEqual(cross / NS, 1.0, places=6)
        self.assertAlmostEqual(settle / NS, 1.4, places=6)

    # The slower node sets the settling time, whichever node it is.
    def test_slow_node_either_side(self):
        time, wde, q, qb = self.cell((2.5, 4.5), (2.5, 3.5))
        self.assertAlmostEqual(blocks.write_time(time, wde, q, qb, 1, VDD, 0, 9 * NS)[1] / NS,
                               2.3, places=6)
        time, wde, q, qb = self.cell((2.5, 3.5), (2.5, 4.5))
        self.assertAlmostEqual(blocks.write_time(time, wde, q, qb, 1, VDD, 0, 9 * NS)[1] / NS,
                               2.3, places=6)

    def test_wrong_data_fails(self):
        time, wde, q, qb = self.cell((2.5, 3.5), (2.5, 3.5))
        with self.assertRaises(waves.RunError):
            blocks.write_time(time, wde, q, qb, 0, VDD, 0, 9 * NS)

    def test_falling_enable_fails(self):
        time, wde, q, qb = self.cell((2.5, 3.5), (2.5, 3.5))
        with self.assertRaises(waves.RunError):
            blocks.write_time(time, VDD - wde, q, qb, 1, VDD, 0, 9 * NS)

    def test_unsettled_write_fails(self):
        time, wde, q, qb = self.cell((2.5, 3.5), (2.5, 3.5))
        q = numpy.minimum(q, 0.8 * VDD)
        with self.assertRaises(waves.RunError):
            blocks.write_time(time, wde, q, qb, 1, VDD, 0, 9 * NS)


# ------------------------------------------------------------------------------
# Precharge
# ------------------------------------------------------------------------------

class Restore(unittest.TestCase):

    def lines(self, bl_end, blb_end):
        time = grid()
        pch_n = ramp(time, 4.95 * NS, 5.05 * NS, VDD, 0)
        bl = ramp(time, 5 * NS, bl_end * NS, 0, VDD)
        blb = ramp(time, 5 * NS, blb_end * NS, 0.5 * VDD, VDD)
        return time, pch_n, bl, blb

    # BL reaches 95 % at 5 + 0.95 x 1 ns. BLB starts at half VDD and reaches
    # 95 % at 5 + 0.9 x 3 ns.
    def test_slower_line_in_both_orders(self):
        time, pch_n, bl, blb = self.lines(6, 8)
        self.assertAlmostEqual(blocks.restore_time(time, pch_n, bl, blb, VDD, 0, 9.9 * NS) / NS,
                               2.7, places=6)
        time, pch_n, bl, blb = self.lines(8, 6)
        self.assertAlmostEqual(blocks.restore_time(time, pch_n, bl, blb, VDD, 0, 9.9 * NS) / NS,
                               2.85, places=6)

    def test_rising_precharge_fails(self):
        time, pch_n, bl, blb = self.lines(6, 6)
        with self.assertRaises(waves.RunError):
            blocks.restore_time(time, VDD - pch_n, bl, blb, VDD, 0, 9.9 * NS)

    def test_unrestored_line_fails(self):
        time, pch_n, bl, blb = self.lines(6, 6)
        with self.assertRaises(waves.RunError):
            blocks.restore_time(time, pch_n, 0.9 * bl, blb, VDD, 0, 9.9 * NS)


# ------------------------------------------------------------------------------
# Sense
# ------------------------------------------------------------------------------

class Sense(unittest.TestCase):

    def read(self):
        time = grid()
        sae = ramp(time, 0.95 * NS, 1.05 * NS, 0, VDD)
        q = ramp(time, 1.25 * NS, 1.35 * NS, VDD, 0)
        bl = ramp(time, 0.5 * NS, 1.5 * NS, VDD, VDD - 0.06)
        blb = numpy.full_like(time, VDD)
        return time, sae, q, bl, blb

    def test_known_sense(self):
        time, sae, q, bl, blb = self.read()
        delay, level = blocks.sense_time(time, sae, q, bl, blb, 0, VDD, 0, 5 * NS)
        self.assertAlmostEqual(delay / NS, 0.3, places=6)
        self.assertAlmostEqual(level, 0.03, places=6)

    def test_split_sign_follows_data(self):
        time, _, _, bl, blb = self.read()
        self.assertAlmostEqual(blocks.split(time, bl, blb, 1, 1 * NS), -0.03, places=6)
        self.assertAlmostEqual(blocks.split(time, bl, blb, 0, 1 * NS), 0.03, places=6)

    def test_wrong_output_fails(self):
        time, sae, q, bl, blb = self.read()
        with self.assertRaises(waves.RunError):
            blocks.sense_time(time, sae, q, bl, blb, 1, VDD, 0, 5 * NS)

    def test_missing_enable_fails(self):
        time, sae, q, bl, blb = self.read()
        with self.assertRaises(waves.RunError):
            blocks.sense_time(time, 0 * sae, q, bl, blb, 0, VDD, 0, 5 * NS)


# ------------------------------------------------------------------------------
# Standby and the write driver off state
# ------------------------------------------------------------------------------

class Standby(unittest.TestCase):

    # A source delivering current reads negative in ngspice.
    def test_mean_current(self):
        time = grid()
        current = -2e-9 - 1e-9 * (time > 5 * NS)
        self.assertAlmostEqual(blocks.standby(time, current, 0, 10 * NS) / 1e-9, 2.5, places=2)
        self.assertAlmostEqual(blocks.standby(time, -current, 6 * NS, 10 * NS) / 1e-9, -3,
                               places=6)

    def test_window_without_samples_fails(self):
        time = grid()
        with self.assertRaises(waves.RunError):
            blocks.standby(time, time * 0, 20 * NS, 30 * NS)

    def test_gate_while_enable_low(self):
        time = grid()
        wde = ramp(time, 2 * NS, 2.1 * NS, 0, VDD) - ramp(time, 4 * NS, 4.1 * NS, 0, VDD)
        high = ramp(time, 2.5 * NS, 3 * NS, 0, VDD) - ramp(time, 3.5 * NS, 3.9 * NS, 0, VDD)
        low = ramp(time, 6 * NS, 7 * NS, 0, 0.05)
        for gates in ([high, low], [low, high]):
            self.assertAlmostEqual(blocks.off_gate(time, wde, gates, VDD, [(0, 10 * NS)]),
                                   0.05, places=6)

    def test_enable_never_low_fails(self):
        time = grid()
        with self.assertRaises(waves.RunError):
            blocks.off_gate(time, time * 0 + VDD, [time * 0], VDD, [(0, 10 * NS)])


# ------------------------------------------------------------------------------
# Whole record
# ------------------------------------------------------------------------------

WRITE_NS   = {"c0": 0.4, "c1": 0.7, "c2": 0.5, "c3": 0.6}
RESTORE_NS = 0.8
READ_NS    = {0: 0.45, 1: 0.4}
SENSE_NS   = {0: 0.35, 1: 0.25}
STEP_V     = 0.03
CURRENT    = {"sense": 3e-9, "write": 2e-9, "precharge": 1e-9}


def record(path):
    """A wrdata file of the bench with known delays, the source edges standing in for the drivers."""
    keys = [key for key, _ in blocks.vectors()]
    edges, phases, stop = blocks.schedule()
    time = numpy.arange(0, stop * NS, 20e-12)
    wave = {}
    for index, config in enumerate(blocks.CONFIGS):
        for name, signal_edges in edges.items():
            level = blocks.initial(name)
            points_time, points_level = [0.0], [level * VDD]
            for at, new in sorted(signal_edges):
                points_time += [at * NS, (at + blocks.EDGE) * NS]
                points_level += [level * VDD, new * VDD]
                level = new
            wave["%s.%s" % (config, name)] = numpy.interp(time, points_time, points_level)
        bl = numpy.full_like(time, VDD)
        blb = numpy.full_like(time, VDD)
        q = numpy.full_like(time, VDD)
        cells = {}
        for kind, row, bit, after, before in phases:
            low = blb if bit else bl
            if kind == "write":
                half = (after + 2 * blocks.LEAD + blocks.EDGE / 2) * NS
                cross = half + WRITE_NS[config] * NS
                cells[row] = (ramp(time, cross - 0.1 * NS, cross + 0.1 * NS, 0, VDD), bit)
                low[(time > half) & (time < (before + blocks.LEAD) * NS)] = 0
            elif kind.startswith("restore"):
                start = (after + blocks.EDGE / 2) * NS
                end = start + RESTORE_NS * NS / 0.95
                chosen = (time > after * NS) & (time < end)
                low[chosen] = numpy.minimum(low[chosen], ramp(time[chosen], start, end, 0, VDD))
            else:
                if kind == "read":
                    fired = (after + blocks.LEAD + blocks.READ_SENSE + blocks.EDGE / 2) * NS
                    output = fired + READ_NS[bit] * NS
                    low[(time > fired - 0.2 * NS) & (time < before * NS)] = VDD - 0.2
                else:
                    fired = (after + blocks.LEAD + blocks.STEP_SETTLE + blocks.EDGE / 2) * NS
                    output = fired + SENSE_NS[bit] * NS
                    low[(time > (after + blocks.LEAD) * NS) & (time < before * NS)] = VDD - STEP_V
                q[:] = numpy.where(time < output - 0.05 * NS, q,
                                   ramp(time, output - 0.05 * NS, output + 0.05 * NS,
                                        (1 - bit) * VDD, bit * VDD))
        wave["%s.bl" % config] = bl
        wave["%s.blb" % config] = blb
        wave["%s.q" % config] = q
        wave["%s.go_bl" % config] = numpy.zeros_like(time)
        wave["%s.go_blb" % config] = numpy.zeros_like(time)
        for row, _ in blocks.WRITES:
            rise, bit = cells[row]
            wave["%s.cell%d.q" % (config, row)] = rise if bit else VDD - rise
            wave["%s.cell%d.qb" % (config, row)] = VDD - rise if bit else rise
    for bit in (0, 1):
        for supply, current in CURRENT.items():
            wave["standby%d.%s" % (bit, supply)] = numpy.full_like(time, -current * (1 + bit))
    columns = []
    for key in keys:
        columns += [time, wave[key]]
    numpy.savetxt(path, numpy.column_stack(columns))


class Record(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.path = Path(cls.folder.name) / "blocks.data"
        record(cls.path)
        cls.found = blocks.measure(cls.path, VDD)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_write_per_configuration(self):
        for config, delay in WRITE_NS.items():
            self.assertAlmostEqual(self.found["write_%s_ns" % config], delay, places=3)
        self.assertAlmostEqual(self.found["write_ns"], 0.7, places=3)

    def test_restore(self):
        self.assertAlmostEqual(self.found["precharge_write_ns"], RESTORE_NS, places=3)
        self.assertAlmostEqual(self.found["precharge_read_ns"], RESTORE_NS, places=3)

    def test_read(self):
        self.assertAlmostEqual(self.found["read_sense_ns"], 0.45, places=3)
        self.assertAlmostEqual(self.found["read_split_min_mv"], 200, places=3)

    def test_sense_both_values(self):
        self.assertAlmostEqual(self.found["sense_0_ns"], 0.35, places=3)
        self.assertAlmostEqual(self.found["sense_1_ns"], 0.25, places=3)
        self.assertAlmostEqual(self.found["sense_ns"], 0.35, places=3)
        self.assertAlmostEqual(self.found["sense_split_min_mv"], 1e3 * STEP_V, places=3)

    def test_standby_takes_worst_data(self):
        self.assertAlmostEqual(self.found["sense_amp_standby_na"], 6, places=3)
        self.assertAlmostEqual(self.found["write_driver_standby_na"], 4, places=3)
        self.assertAlmostEqual(self.found["bitline_standby_na"], 2, places=3)

    # A 30 mV step from the probe scales each capacitor by 25/30.
    def test_probe_scales_steps(self):
        probe = [(0.4e-15, 0.6e-15) for _ in blocks.CONFIGS]
        for bl, blb in blocks.couplings(self.path, VDD, probe):
            self.assertAlmostEqual(bl / 1e-15, 0.4 * blocks.SPLIT / STEP_V, places=4)
            self.assertAlmostEqual(blb / 1e-15, 0.6 * blocks.SPLIT / STEP_V, places=4)

    def test_missing_file_fails(self):
        with self.assertRaises(waves.RunError):
            blocks.measure(Path(self.folder.name) / "absent.data", VDD)

    def test_garbled_file_fails(self):
        with self.assertRaises(waves.RunError):
            blocks.measure(CASES / "blocks_garbled.data", VDD)


# ------------------------------------------------------------------------------
# Schedule and budgets
# ------------------------------------------------------------------------------

class Schedule(unittest.TestCase):

    def test_phases_in_order(self):
        _, phases, stop = blocks.schedule()
        starts = [phase[3] for phase in phases]
        self.assertEqual(starts, sorted(starts))
        self.assertTrue(all(phase[4] <= stop for phase in phases))
        self.assertEqual([phase[0] for phase in phases].count("sense"), 2)

    def test_source_times_increase(self):
        for line in (blocks.pwl("x", "x", [(4, 1), (4.2, 0)], VDD),
                     blocks.pwl("x", "x", [(4.2, 1), (4, 0)], VDD, 1)):
            values = line.split("pwl(")[1].rstrip(")").split()
            times = [float(value.rstrip("n")) for value in values[0::2]]
            self.assertTrue(all(b > a for a, b in zip(times, times[1:])))

    def test_worst_in_both_orders(self):
        self.assertEqual(blocks.worst({"a": 1, "b": 3}), (3, "b"))
        self.assertEqual(blocks.worst({"a": 3, "b": 1}), (3, "a"))
        with self.assertRaises(ValueError):
            blocks.worst({})

    def test_budget_by_supply(self):
        found = {"write_settle_ns": 5, "precharge_write_ns": 1, "precharge_read_ns": 1,
                 "sense_ns": 0.9}
        self.assertEqual(blocks.verdicts(found, 1.62),
                         {"write_pass": 0, "precharge_pass": 1, "sense_pass": 0})
        self.assertEqual(blocks.verdicts(found, 1.35),
                         {"write_pass": 1, "precharge_pass": 1, "sense_pass": 1})


if __name__ == "__main__":
    unittest.main()
