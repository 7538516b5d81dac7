# ------------------------------------------------------------------------------
# test_pattern.py          checkerboard march properties and decoder faults
# ------------------------------------------------------------------------------

import itertools
import unittest

from bazlow import pattern


def mismatches(rows):
    return [read for read in pattern.replay(pattern.sequence(), rows) if read[1] != read[2]]


class Sequence(unittest.TestCase):

    def setUp(self):
        self.cycles = pattern.sequence()
        self.reads = [cycle for cycle in self.cycles if cycle.kind == "read"]

    def test_checkerboard(self):
        self.assertEqual(pattern.checker(0), 0xAAAA)
        self.assertEqual(pattern.checker(1), 0x5555)

    def test_every_read_flips_every_bit(self):
        previous = pattern.reset_q()
        for read in self.reads:
            self.assertEqual(read.data ^ previous, pattern.MASK)
            previous = read.data

    def test_every_read_follows_inverse_data(self):
        for before, cycle in zip(self.cycles, self.cycles[1:]):
            if cycle.kind == "read" and before.kind != "reset":
                self.assertEqual(before.data ^ cycle.data, pattern.MASK)

    def test_every_word_read_in_both_passes(self):
        self.assertEqual(sorted(read.address for read in self.reads),
                         sorted(list(range(16)) * 2))

    def test_power_window_alternates(self):
        window = [cycle.kind for cycle in self.cycles if cycle.window]
        self.assertGreaterEqual(len(window), 40)
        for first, second in zip(window, window[1:]):
            self.assertNotEqual(first, second)

    def test_good_decoder_reads_back(self):
        self.assertEqual(mismatches(lambda address: [address]), [])

    def test_retention_follows_the_checkerboard(self):
        resume = pattern.resume(self.cycles)
        self.assertEqual(resume, 2 + pattern.WORDS)
        written = [cycle for cycle in self.cycles[:resume] if cycle.kind == "write"]
        self.assertEqual(sorted(cycle.address for cycle in written), list(range(16)))
        self.assertEqual(self.cycles[resume].kind, "read")

    def test_retained_reads_cover_every_word_once(self):
        reads = pattern.retained_reads(self.cycles)
        self.assertEqual(sorted(self.cycles[index].address for index in reads), list(range(16)))
        for index in reads:
            self.assertEqual(self.cycles[index].data, pattern.checker(self.cycles[index].address))

    def test_retained_reads_stop_at_a_rewrite(self):
        cycles = [pattern.Cycle("write", 0, 1), pattern.Cycle("write", 1, 2),
                  pattern.Cycle("read", 0, 1), pattern.Cycle("write", 0, 5),
                  pattern.Cycle("read", 0, 5), pattern.Cycle("read", 1, 2)]
        self.assertEqual(pattern.resume(cycles), 2)
        self.assertEqual(pattern.retained_reads(cycles), [2, 5])

    def test_no_read_has_no_retention(self):
        with self.assertRaises(ValueError):
            pattern.resume([pattern.Cycle("write", 0, 1)])


class DecoderFaults(unittest.TestCase):

    def test_address_bit_wired_to_another(self):
        for wrong, source in itertools.permutations(range(4), 2):
            def rows(address, wrong=wrong, source=source):
                bit = (address >> source) & 1
                return [(address & ~(1 << wrong)) | (bit << wrong)]
            with self.subTest(wrong=wrong, source=source):
                self.assertTrue(mismatches(rows))

    def test_address_bit_stuck(self):
        for bit, level in itertools.product(range(4), (0, 1)):
            def rows(address, bit=bit, level=level):
                return [(address & ~(1 << bit)) | (level << bit)]
            with self.subTest(bit=bit, level=level):
                self.assertTrue(mismatches(rows))

    def test_one_address_on_another_row(self):
        for victim, row in itertools.permutations(range(16), 2):
            def rows(address, victim=victim, row=row):
                return [row] if address == victim else [address]
            with self.subTest(victim=victim, row=row):
                self.assertTrue(mismatches(rows))

    def test_one_address_on_two_rows(self):
        for victim, extra in itertools.permutations(range(16), 2):
            def rows(address, victim=victim, extra=extra):
                return [address, extra] if address == victim else [address]
            with self.subTest(victim=victim, extra=extra):
                self.assertTrue(mismatches(rows))

    def test_row_never_selected(self):
        for victim in range(16):
            def rows(address, victim=victim):
                return [] if address == victim else [address]
            with self.subTest(victim=victim):
                self.assertTrue(mismatches(rows))


if __name__ == "__main__":
    unittest.main()
