# ------------------------------------------------------------------------------
# test_control_timing.py          controller timing measures
# ------------------------------------------------------------------------------

import math
import tempfile
import unittest
from pathlib import Path

import numpy

from bazlow import control_timing as control
from bazlow import timing, waves

VDD = 1.5
FAST = 1
STEP = 2e-12
SLEW = 0.1       # ns, full swing of every synthetic edge
PIN = 0.1        # ns, CLK source to controller pin


def clock_edge(index, high=False, fast=FAST):
    """CLK crossing VDD/2 at the controller pin, in ns."""
    return timing.rise(fast, index) + PIN + (timing.period(fast) / 2 if high else 0)


def nominal(fast=FAST):
    """Edges per signal as (VDD/2 crossing in ns, new level in units of VDD)."""
    edges = {name: [] for name in control.vectors()}
    edge = lambda index, high=False: clock_edge(index, high, fast)
    for index in range(len(control.CYCLES) + 1):
        edges["clk"] += [(edge(index), 1), (edge(index, True), 0)]
    del edges["clk"][-1]

    def pulse(name, index, rise, fall, from_fall=True):
        start = edge(index)
        edges[name] += [(start + rise, 1), ((edge(index, True) if from_fall else start) + fall, 0)]

    # read of word 5, closed a stage before sae
    read = control.READ
    pulse("pch_n", read, 0.3, 0.2)
    pulse("wl_en", read, 0.4, 1.25, from_fall=False)
    pulse("wl5", read, 0.7, 1.35, from_fall=False)
    pulse("wl5_15", read, 0.9, 1.62, from_fall=False)
    pulse("sae", read, 1.6, 0.3)

    # writes of words 3 and 12
    for index, row in ((control.WRITE, 3), (control.NEXT, 12)):
        pulse("pch_n", index, 0.3, 0.2)
        pulse("wl_en", index, 0.4, 0.2)
        pulse("wde", index, 0.5, 0.3)
        pulse("wl%d" % row, index, 0.7, 0.6)
        pulse("wl%d_15" % row, index, 0.9, 0.8)

    # latch outputs follow each cycle's inputs once the gate reopens
    for index in range(1, len(control.CYCLES)):
        at = edge(index - 1, True) + 2.0
        _, old_address, old_data = control.CYCLES[index - 1]
        _, address, data = control.CYCLES[index]
        for prefix, count, old, new in (("a_l", 4, old_address, address),
                                        ("d_l", 16, old_data, data)):
            for bit in range(count):
                if (old >> bit) & 1 != (new >> bit) & 1:
                    edges["%s%d" % (prefix, bit)].append((at, (new >> bit) & 1))
    return edges


def initial(name):
    _, address, data = control.CYCLES[0]
    if name.startswith("a_l"):
        return (address >> int(name[3:])) & 1
    if name.startswith("d_l"):
        return (data >> int(name[3:])) & 1
    return 0


def render(edges, glitches=(), fast=FAST):
    stop = control.stop(fast) * 1e-9
    time = numpy.arange(0, stop + STEP / 2, STEP)
    record = {"time": time}
    for name in control.vectors():
        signal = numpy.full(len(time), float(initial(name)))
        level = initial(name)
        for at, new in sorted(edges[name]):
            start = (at - SLEW / 2) * 1e-9
            ramp = numpy.clip((time - start) / (SLEW * 1e-9), 0, 1)
            signal = numpy.where(time >= start, level + (new - level) * ramp, signal)
            level = new
        record[name] = VDD * signal
    for name, at, width, height in glitches:
        chosen = (time > at * 1e-9) & (time < (at + width) * 1e-9)
        record[name] = numpy.where(chosen, height, record[name])
    return record


def move(edges, name, index, value):
    at, level = edges[name][index]
    edges[name][index] = (value, level)


class KnownAnswer(unittest.TestCase):

    def setUp(self):
        self.figures, self.failures = control.measure(render(nominal()), FAST, VDD, 0.6)

    def test_read_path(self):
        expected = {"clk_to_wl_en_ns": 0.4, "clk_to_wordline_ns": 0.7, "clk_to_far_ns": 0.9,
                    "clk_to_sae_ns": 1.6, "wordline_to_sae_ns": 0.9, "sae_to_close_ns": -0.25}
        for name, value in expected.items():
            self.assertAlmostEqual(self.figures[name], value, places=3, msg=name)

    # The far end crosses VDD/2 at 1.62 ns and VDD/10 0.04 ns later, 0.06 ns
    # after sae
    def test_far_wordline_low_after_sae(self):
        self.assertAlmostEqual(self.figures["sae_to_far_low_ns"], 0.06, places=3)

    # pch_n at VDD/2 at 0.3 ns, the wordline at VDD/10 at 0.7 - 0.4 x 0.1 ns
    def test_precharge_lead(self):
        self.assertAlmostEqual(self.figures["precharge_lead_ns"], 0.36, places=3)

    # Latches reopen 2.0 ns after CLK falls; wde is below VDD/10 at 0.34 ns and
    # the far end of word 3 at 0.84 ns. The outputs leave their rail at 1.96 ns.
    def test_release_margins(self):
        self.assertAlmostEqual(self.figures["data_after_wde_ns"], 1.62, places=3)
        self.assertAlmostEqual(self.figures["data_after_wordline_ns"], 1.12, places=3)
        self.assertAlmostEqual(self.figures["address_after_wordline_ns"], 1.12, places=3)
        self.assertEqual(self.figures["latch_errors"], 0)

    def test_clean_run_passes(self):
        self.assertEqual(self.failures, [])
        self.assertLess(self.figures["next_wordline_peak_v"], 1e-9)
        self.assertLess(self.figures["reset_pch_n_peak_v"], 1e-9)


class Faults(unittest.TestCase):

    def test_far_wordline_open_after_sae_fails(self):
        edges = nominal()
        move(edges, "wl5_15", 1, clock_edge(control.READ) + 1.95)
        figures, failures = control.measure(render(edges), FAST, VDD, 0.6)
        self.assertAlmostEqual(figures["sae_to_far_low_ns"], 0.39, places=3)
        self.assertTrue(any("sae_to_far_low_ns" in text for text in failures))

    def test_sae_before_wordline_is_negative(self):
        edges = nominal()
        move(edges, "sae", 0, clock_edge(control.READ) + 0.5)
        figures, failures = control.measure(render(edges), FAST, VDD, 0.3)
        self.assertAlmostEqual(figures["wordline_to_sae_ns"], -0.2, places=3)
        self.assertTrue(any("wordline_to_sae_ns" in text for text in failures))

    # 0.9 ns clears a 0.6 ns bound and misses a 1.0 ns one.
    def test_sense_lead_bound(self):
        _, failures = control.measure(render(nominal(1), fast=1), 1, VDD, 0.6)
        self.assertFalse(any("wordline_to_sae_ns" in text for text in failures))
        figures, failures = control.measure(render(nominal(0), fast=0), 0, VDD, 1.0)
        self.assertAlmostEqual(figures["wordline_to_sae_ns"], 0.9, places=3)
        self.assertTrue(any("wordline_to_sae_ns" in text for text in failures))

    # The smallest lead wins, whichever cycle holds it.
    def test_worst_precharge_lead_either_cycle(self):
        cycles = (control.READ, control.WRITE, control.NEXT)
        for late in (0, 2):
            edges = nominal()
            rising = [index for index, (_, level) in enumerate(edges["pch_n"]) if level == 1]
            move(edges, "pch_n", rising[late], clock_edge(cycles[late]) + 0.6)
            figures, failures = control.measure(render(edges), FAST, VDD, 0.6)
            self.assertAlmostEqual(figures["precharge_lead_ns"], 0.06, places=3)
            self.assertTrue(any("precharge_lead_ns" in text for text in failures))

    def test_data_released_while_wde_high(self):
        edges = nominal()
        fall = clock_edge(control.WRITE, True)
        for bit in range(16):
            edges["d_l%d" % bit] = [(at if at < fall else fall + 0.1, level)
                                    for at, level in edges["d_l%d" % bit]]
        figures, failures = control.measure(render(edges), FAST, VDD, 0.6)
        self.assertAlmostEqual(figures["data_after_wde_ns"], -0.28, places=3)
        self.assertTrue(any("data_after_wde_ns" in text for text in failures))
        self.assertGreater(figures["address_after_wde_ns"], 1.0)

    # The latest wordline node sets the margin, on either row.
    def test_latest_wordline_either_row(self):
        fall = clock_edge(control.WRITE, True)
        for row, other in ((3, 9), (9, 3)):
            edges = nominal()
            edges["wl%d_15" % row].append((fall + 1.5, 1))
            edges["wl%d_15" % row].append((fall + 1.7, 0))
            edges["wl%d_15" % other].append((fall + 1.2, 1))
            edges["wl%d_15" % other].append((fall + 1.4, 0))
            figures, _ = control.measure(render(edges), FAST, VDD, 0.6)
            self.assertAlmostEqual(figures["data_after_wordline_ns"], 1.96 - 1.74, places=3)

    def test_next_wordline_glitch(self):
        glitch = [("wl12_15", clock_edge(control.WRITE, True) + 1.0, 0.3, 0.4)]
        figures, failures = control.measure(render(nominal(), glitch), FAST, VDD, 0.6)
        self.assertAlmostEqual(figures["next_wordline_peak_v"], 0.4)
        self.assertGreaterEqual(figures["unselected_peak_v"], 0.4)
        self.assertTrue(any("next_wordline_peak_v" in text for text in failures))

    def test_precharge_released_in_reset(self):
        glitch = [("pch_n", clock_edge(control.RESET) + 0.5, 1.0, VDD)]
        figures, failures = control.measure(render(nominal(), glitch), FAST, VDD, 0.6)
        self.assertAlmostEqual(figures["reset_pch_n_peak_v"], VDD)
        self.assertTrue(any("reset_pch_n_peak_v" in text for text in failures))

    def test_latch_never_reopens(self):
        edges = nominal()
        fall = clock_edge(control.WRITE, True)
        edges["d_l7"] = [(at, level) for at, level in edges["d_l7"] if at < fall]
        figures, failures = control.measure(render(edges), FAST, VDD, 0.6)
        self.assertTrue(math.isnan(figures["data_after_wde_ns"]))
        self.assertTrue(failures)

    def test_wrong_latched_word(self):
        edges = nominal()
        edges["d_l2"] = []
        figures, failures = control.measure(render(edges), FAST, VDD, 0.6)
        self.assertEqual(figures["latch_errors"], 1)
        self.assertTrue(any("latch_errors" in text for text in failures))


class BadInput(unittest.TestCase):

    def test_missing_vector(self):
        record = render(nominal())
        del record["sae"]
        with self.assertRaises(waves.RunError):
            control.measure(record, FAST, VDD, 0.6)

    def test_no_sense_enable(self):
        edges = nominal()
        edges["sae"] = []
        with self.assertRaises(waves.RunError):
            control.measure(render(edges), FAST, VDD, 0.6)

    def test_missing_file(self):
        with self.assertRaises(waves.RunError):
            control.load(Path(tempfile.gettempdir()) / "no_such_control.data")

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "control.data"
            path.write_text("0 1 2\n1 nonsense\n")
            with self.assertRaises(waves.RunError):
                control.load(path)


if __name__ == "__main__":
    unittest.main()
