# ------------------------------------------------------------------------------
# test_sense.py          sense margin extraction and read-path deck
# ------------------------------------------------------------------------------

import re
import shutil
import tempfile
import unittest
from pathlib import Path

import numpy

from bazlow import netlist, pattern, sense, waves
from bazlow.records import read_map
from bazlow.netlist import COLUMNS, ROWS

CASES = Path(__file__).resolve().parent / "cases"
SLOWEST = CASES / "sense_slowest.txt"
CELL_MAP = CASES / "sense_cell_map.txt"

VDD = 1.5
STEP = 1e-12
OPEN = 4e-9           # wordline at the decoder through VDD/2
SENSE = 5e-9          # SAE through VDD/2
SLOPE = 0.1e9         # V/s, 100 mV a nanosecond on the discharging line


def waveform(bit=1, swap=False, sae_rise=1e-9, q_end=None):
    """A read of the given bit: one line falls at SLOPE once the wordline is up.

    SAE ramps over sae_rise, centred on SENSE, so a threshold other than VDD/2
    moves the split. The columns follow sense.VECTORS.
    """
    time = numpy.arange(0, 8e-9, STEP)
    ramp = lambda centre, width: VDD * numpy.clip((time - centre) / width + 0.5, 0, 1)
    sae = ramp(SENSE, sae_rise)
    wordline = ramp(OPEN, 0.2e-9)
    falling = VDD - SLOPE * numpy.clip(time - OPEN, 0, None)
    steady = numpy.full_like(time, VDD)
    bl, blb = (steady, falling) if bit else (falling, steady)
    if swap:
        bl, blb = blb, bl
    if q_end is None:
        q_end = VDD if bit else 0.0
    q = numpy.where(time > SENSE + 0.3e-9, q_end, VDD - q_end)
    return time, numpy.column_stack([sae, wordline, wordline, bl, blb, q])


def extract(time, values, bit):
    return sense.extract(time, values, bit, VDD, 1e-9, 7e-9)


# ------------------------------------------------------------------------------
# Split and margin
# ------------------------------------------------------------------------------

class Split(unittest.TestCase):

    # One nanosecond at 100 mV/ns: 100 mV
    def test_known_split(self):
        read = extract(*waveform(bit=1), bit=1)
        self.assertAlmostEqual(read.split, 0.100, delta=1e-4)
        self.assertAlmostEqual(read.sense_at, SENSE, delta=2e-12)
        self.assertAlmostEqual(read.open_at, OPEN, delta=2e-12)

    def test_stored_zero_is_positive(self):
        read = extract(*waveform(bit=0), bit=0)
        self.assertAlmostEqual(read.split, 0.100, delta=1e-4)

    def test_swapped_lines_are_negative(self):
        for bit in (0, 1):
            read = extract(*waveform(bit=bit, swap=True), bit=bit)
            self.assertAlmostEqual(read.split, -0.100, delta=1e-4)

    def test_wrong_bit_is_negative(self):
        read = extract(*waveform(bit=1), bit=0)
        self.assertAlmostEqual(read.split, -0.100, delta=1e-4)

    # SAE at 90 % of VDD would be 0.4 ns later and give 140 mV
    def test_taken_at_half_supply(self):
        read = extract(*waveform(sae_rise=1e-9), bit=1)
        self.assertLess(abs(read.split - 0.100), 0.002)

    def test_time_to_split(self):
        read = extract(*waveform(), bit=1)
        self.assertAlmostEqual(read.time_to(0.050), 0.5e-9, delta=2e-12)

    # Past SAE the split is carried on at its slope: 150 mV at 1.5 ns
    def test_time_to_split_beyond_sense(self):
        read = extract(*waveform(), bit=1)
        self.assertAlmostEqual(read.time_to(0.150), 1.5e-9, delta=5e-12)

    # A split of 0.1 V at 100 ps squared, sampled every 20 ps, reaches 50 mV at
    # 70.71 ps. A line between the samples at 60 and 80 ps gives 70 ps.
    def test_time_to_curved_split(self):
        time = OPEN + numpy.arange(-10, 20) * 20e-12
        trace = 1e19 * numpy.clip(time - OPEN, 0, None) ** 2
        read = sense.Read(split=float(trace[-1]), sense_at=float(time[-1]), open_at=OPEN,
                          q=VDD, kick=0.0, time=time, trace=trace)
        self.assertAlmostEqual(read.time_to(0.050), 70.711e-12, delta=0.05e-12)

    def test_margin(self):
        self.assertAlmostEqual(sense.margin(48.0, 8.0), 6.0, places=12)
        self.assertAlmostEqual(sense.margin(8.0, 48.0), 1 / 6, places=12)

    def test_margin_without_sigma_fails(self):
        for sigma in (0.0, -1.0, float("nan")):
            with self.assertRaises(sense.BenchError):
                sense.margin(48.0, sigma)

    # 6 sigma of 8 mV needs 48 mV, printed right after the split at SAE
    def test_figures(self):
        read = extract(*waveform(bit=1), bit=1)
        found = sense.figures(read, read, 8.0)
        self.assertAlmostEqual(found["split_6sigma_mv"], 48.0, places=9)
        self.assertAlmostEqual(found["margin_sigma"], found["split_mv"] / 8.0, places=9)
        self.assertEqual(sense.PRINTED[:2], ("split_mv", "split_6sigma_mv"))
        self.assertEqual(set(sense.PRINTED), set(found))

    def test_output_checked(self):
        time, values = waveform(bit=1)
        sense.check_output(extract(time, values, 1), 1, VDD)
        time, values = waveform(bit=1, q_end=0.0)
        with self.assertRaises(sense.BenchError):
            sense.check_output(extract(time, values, 1), 1, VDD)
        time, values = waveform(bit=0, q_end=VDD)
        with self.assertRaises(sense.BenchError):
            sense.check_output(extract(time, values, 0), 0, VDD)


# ------------------------------------------------------------------------------
# Missing or garbled data
# ------------------------------------------------------------------------------

class Faults(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, time, values):
        table = numpy.empty((len(time), 2 * values.shape[1]))
        table[:, 0::2] = time[:, None]
        table[:, 1::2] = values
        path = self.folder / sense.WAVES
        numpy.savetxt(path, table)
        return path

    def test_file_round_trip(self):
        time, values = waveform()
        loaded = waves.load(self.write(time, values), len(sense.VECTORS))
        self.assertAlmostEqual(extract(*loaded, bit=1).split, 0.100, delta=1e-4)

    def test_missing_file_fails(self):
        with self.assertRaises(waves.RunError):
            waves.load(self.folder / sense.WAVES, len(sense.VECTORS))

    def test_garbled_file_fails(self):
        with self.assertRaises(waves.RunError):
            waves.load(CASES / "sense_garbled.data", len(sense.VECTORS))

    def test_missing_vector_fails(self):
        time, values = waveform()
        with self.assertRaises(sense.BenchError):
            extract(time, values[:, :5], bit=1)

    def test_not_a_number_fails(self):
        time, values = waveform()
        values[4000, 3] = numpy.nan
        with self.assertRaises(sense.BenchError):
            extract(time, values, bit=1)

    def test_no_sense_enable_fails(self):
        time, values = waveform()
        values[:, 0] = 0.0
        with self.assertRaises(waves.RunError):
            extract(time, values, bit=1)

    # SAE crosses in a gap of the record that runs past the end of the window
    def test_no_sample_after_sense_fails(self):
        time, values = waveform()
        kept = (time < SENSE - 0.5 * STEP) | (time > SENSE + 0.1e-9)
        with self.assertRaises(sense.BenchError):
            sense.extract(time[kept], values[kept], 1, VDD, 1e-9, SENSE + 0.05e-9)

    def test_no_wordline_fails(self):
        time, values = waveform()
        values[:, 1] = 0.0
        with self.assertRaises(waves.RunError):
            extract(time, values, bit=1)

    def test_missing_record_fails(self):
        with self.assertRaises(sense.BenchError):
            sense.target(SLOWEST, CELL_MAP, "fast", "hot")

    def test_record_against_map_fails(self):
        text = SLOWEST.read_text().replace("fast ss      1 11 c2", "fast ss      1 11 c0")
        path = self.folder / "slowest.txt"
        path.write_text(text)
        with self.assertRaises(sense.BenchError):
            sense.target(path, CELL_MAP, "fast", "ss")

    def test_garbled_record_fails(self):
        text = SLOWEST.read_text().replace("low  tt     10 13", "low  tt     ten 13")
        path = self.folder / "slowest.txt"
        path.write_text(text)
        with self.assertRaises(ValueError):
            sense.target(path, CELL_MAP, "low", "tt")


# ------------------------------------------------------------------------------
# Deck reads the recorded cell
# ------------------------------------------------------------------------------

def records():
    found = {}
    for line in SLOWEST.read_text().splitlines():
        fields = line.split()
        if fields and not line.startswith("#") and fields[0] != "all":
            found[(fields[0], fields[1])] = (int(fields[2]), int(fields[3]))
    return found


def instance(text, name):
    match = re.search(r"^%s\s+(.*)$" % re.escape(name), text, re.M)
    if not match:
        raise AssertionError("no instance %s in the deck" % name)
    return match.group(1).split()


class RecordedCell(unittest.TestCase):

    def setUp(self):
        self.cell_map = read_map(CELL_MAP)
        self.records = records()

    def test_case_records_differ(self):
        self.assertEqual(len(self.records), 10)
        self.assertEqual(len(set(self.records.values())), 10)

    def test_deck_of_each_record(self):
        for (mode, corner), (row, column) in sorted(self.records.items()):
            with self.subTest(mode=mode, corner=corner):
                self.check(mode, corner, row, column)

    def check(self, mode, corner, row, column):
        fast = 1 if mode == "fast" else 0
        plan = sense.target(SLOWEST, CELL_MAP, mode, corner)
        text = sense.deck(plan, fast, "header.spice", "cells.spice", None)

        # Wordline pulsed: address and mode inputs of the controller
        pins = instance(text, "xcontrol")
        levels = [{"rst_n": 1, "tie_low": 0}[name] for name in pins[4:9]]
        self.assertEqual(levels[0], fast)
        self.assertEqual(sum(bit << index for index, bit in enumerate(levels[1:])), row)

        # Strapped wordline starts at that decoder output and feeds the row
        self.assertEqual(instance(text, "xrseg0")[:2], ["wl%d" % row, "ws0"])
        for index in range(COLUMNS):
            if index == column:
                self.assertIsNone(re.search(r"^xrow%d\s" % index, text, re.M))
                continue
            pins = instance(text, "xrow%d" % index)
            self.assertEqual(pins[2], "ws%d" % index)
            self.assertEqual(pins[-1], "bitcell_" + self.cell_map[row][index])

        # Column sensed: its cell of the row sits on the segment of that column
        pins = instance(text, "xcolumn")
        for index in range(ROWS):
            expected = "ws%d" % column if index == row else "wl%d" % index
            self.assertEqual(pins[index], expected)
        self.assertEqual(pins[ROWS + 3], "d_l%d" % column)
        self.assertIn("save v(sae) v(wl%d) v(ws%d) v(xcolumn.bl) v(xcolumn.blb) v(q)"
                      % (row, column), text)

        # Configurations of the column from the cell map, or the drawn column
        # where the read column is configured as the drawn one
        if plan.drawn:
            self.assertEqual(pins[-1], netlist.DRAWN)
            self.assertNotIn(".subckt read_column", text)
        else:
            body = text.split(".subckt read_column")[1].split(".ends read_column")[0]
            for index in range(ROWS):
                match = re.search(r"^xcell%d BL BLB WL%d VCELL VSS bitcell_(c\d)$"
                                  % (index, index), body, re.M)
                self.assertIsNotNone(match)
                self.assertEqual(match.group(1), self.cell_map[index][column])

        # Stored data: the read cell holds its checkerboard bit, the rest of
        # its column the inverse
        bit = (pattern.checker(row) >> column) & 1
        self.assertEqual(plan.bit, bit)
        for index in range(ROWS):
            stored = bit if index == row else 1 - bit
            node = "xcolumn.xcell%d%sq" % (index, "_" if plan.drawn else ".")
            self.assertIn("bhold_cell%d_q %s 0 i=(v(%s)-%s)" % (index, node, node,
                                                               "{vdd}" if stored else "0"), text)

        # The operating point is held by fading sources, not by .ic nodes
        self.assertIsNone(re.search(r"^\.ic\b", text, re.M))
        self.assertIn("bhold_out_q q 0 i=(v(q)-%s)" % ("0" if bit else "{vdd}"), text)


# ------------------------------------------------------------------------------
# Breakpoints through the reads
# ------------------------------------------------------------------------------

class Grid(unittest.TestCase):

    def corners(self, fast, reads=sense.READS, first_ns=None):
        text = " ".join(line.lstrip("+ ") for line in sense.grid(fast, reads, first_ns))
        values = text.replace(")", "").split("pwl(")[1].split()
        return [float(value.rstrip("n")) for value in values[0::2]]

    # Fast mode: 15 ps apart from the CLK edges at 15 and 25 ns, over 4.0 ns
    # for the first read and 3.2 ns for the second
    def test_fast_corners(self):
        times = self.corners(1)
        self.assertEqual(len(times), 1 + 268 + 214)
        self.assertEqual(times[1], 15.0)
        self.assertAlmostEqual(times[268], 19.005, places=6)
        self.assertEqual(times[269], 25.0)
        self.assertAlmostEqual(times[-1], 28.195, places=6)
        self.assertAlmostEqual(times[2] - times[1], 0.015, places=6)

    def test_low_corners(self):
        times = self.corners(0)
        self.assertEqual(len(times), 1 + 209 + 181)
        self.assertEqual(times[1], 45.0)
        self.assertEqual(times[210], 85.0)
        self.assertAlmostEqual(times[-1], 94.0, places=6)

    # The sense bench's first read is shorter, a single read keeps WINDOW_NS
    def test_first_read_length(self):
        times = self.corners(1, first_ns=sense.SENSE_NS[1])
        self.assertEqual(len(times), 1 + 241 + 214)
        self.assertAlmostEqual(times[241], 18.6, places=6)
        times = self.corners(0, reads=1)
        self.assertEqual(len(times), 1 + 209)
        self.assertAlmostEqual(times[-1], 55.4, places=6)

    def test_corners_increase(self):
        for fast in (0, 1):
            for first_ns in (None, sense.SENSE_NS[fast]):
                times = self.corners(fast, first_ns=first_ns)
                self.assertTrue(all(later > earlier for earlier, later in zip(times, times[1:])))


# ------------------------------------------------------------------------------
# Device count
# ------------------------------------------------------------------------------

class Count(unittest.TestCase):

    LIBRARY = """
.subckt inner A B
x1 A B A A sky130_fd_pr__nfet_01v8 w=1 l=0.15
x2 A B A A sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ comment
.ends
.subckt outer A
+ B
xa A B inner
xb A B inner
r1 A B 1k
xr A B sky130_fd_pr__res_generic_po w=0.22 l=2.6
.ends
"""

    def test_nested_count(self):
        library = sense.subcircuits(self.LIBRARY)
        self.assertEqual(sense.count_devices(["xtop a b outer", "xone a b inner"], library), 7)

    def test_undefined_subcircuit_fails(self):
        library = sense.subcircuits(self.LIBRARY)
        with self.assertRaises(sense.BenchError):
            sense.count_devices(["xtop a b missing"], library)

    # Controller, decoder, far-end clamps, 31 cells, column periphery, one
    # buf_2 and four buf_1, the lumped gate loads, and the sixteen poly
    # wordline segments, which are kit resistors
    def test_read_path_deck(self):
        plan = sense.target(SLOWEST, CELL_MAP, "fast", "ss")
        library = {}
        for part in self.library(604):
            library.update(sense.subcircuits(part))
        periphery = sense.count_devices(
            ["x1 row_decoder", "x2 precharge", "x3 write_driver", "x4 sense_amp",
             "x5 wordline_clamp"], library)
        lumped = sum(len(sense.gate_loads((sense.CELLS / (cell + ".sp")).read_text(), pin, 15, "g"))
                     for pin, cell in sense.CONTROLS)
        expected = 604 + periphery + 31 * 6 + 6 + 4 * 4 + lumped + COLUMNS
        self.assertEqual(sense.build(plan, 1, "h", "c", "b", self.library(604))[1], expected)

    def test_deck_over_budget_fails(self):
        plan = sense.target(SLOWEST, CELL_MAP, "low", "ss")
        with self.assertRaises(sense.BenchError):
            sense.build(plan, 0, "h", "c", "b", self.library(sense.DEVICE_LIMIT - 400))

    def library(self, controller):
        device = "x%d a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15"
        parts = [".subckt controller a b\n" + "\n".join(device % index for index in range(controller))
                 + "\n.ends\n"]
        for name, count in ((sense.CLOCK_DRIVER, 6), (sense.DRIVER, 4)):
            parts.append(".subckt %s A VGND VNB VPB VPWR X\n" % name
                         + "\n".join(device % index for index in range(count)) + "\n.ends\n")
        names = ["halfcell_c0", "halfcell_c1", "halfcell_c2", "halfcell_c3", "bitcell_c0",
                 "bitcell_c1", "bitcell_c2", "bitcell_c3", "precharge", "write_driver",
                 "sense_amp", "row_decoder", "wordline_clamp"]
        parts += [(sense.CELLS / (name + ".sp")).read_text() for name in names]
        cell_map = read_map(CELL_MAP)
        overall = [line.split() for line in SLOWEST.read_text().splitlines()
                   if line.startswith("all")][0]
        parts.append(netlist.column(netlist.DRAWN, netlist.column_configs(cell_map, int(overall[3])),
                                    wire=False))
        return parts

    PRECHARGE = """
.subckt precharge PCH_N BL BLB VDD
xpbl  BL  PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpblb BLB PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpeq  BL  PCH_N BLB VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep BL  BLB   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends precharge
"""

    def test_lumped_gate_load(self):
        lines = sense.gate_loads(self.PRECHARGE, "PCH_N", 15, "load")
        self.assertEqual(len(lines), 1)
        fields = dict(token.split("=") for token in lines[0].split() if "=" in token)
        self.assertAlmostEqual(float(fields["w"]), 15 * 4.0, places=6)
        self.assertAlmostEqual(float(fields["ad"]), 15 * 1.16, places=6)
        self.assertEqual(int(fields["nf"]), 45)
        self.assertEqual(lines[0].split()[1:6],
                         ["vdd", "pch_n", "vdd", "vdd", "sky130_fd_pr__pfet_01v8"])

    def test_pin_without_gates_fails(self):
        with self.assertRaises(sense.BenchError):
            sense.gate_loads(self.PRECHARGE, "SAE", 15, "load")

if __name__ == "__main__":
    unittest.main()
