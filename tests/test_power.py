# ------------------------------------------------------------------------------
# test_power.py          split macro top of the power bench
# ------------------------------------------------------------------------------

import unittest
from pathlib import Path

from bazlow import power

CASES = Path(__file__).resolve().parent / "cases"


def instance(text, name):
    return next(line.split() for line in text.splitlines() if line.startswith(name + " "))


class SplitTop(unittest.TestCase):

    def setUp(self):
        self.top = power.TOP.read_text()
        self.split = power.split_top(self.top)

    def test_ports_follow_the_top(self):
        ports = power.statements(self.top)[0].split()[2:]
        header = self.split.splitlines()[0].split()
        self.assertEqual(header[:2], [".subckt", "bazlow_split"])
        self.assertEqual(header[2:-5], ports[:-2])
        self.assertEqual(header[-5:], ["VCTL", "VDEC", "VARRAY", "VCOL", "VSS"])

    def test_each_block_on_its_supply(self):
        for name, supply in (("xcontrol", "VCTL"), ("xdecoder", "VDEC"),
                             ("xsupply", "VARRAY"), ("xarray", "VCOL")):
            tokens = instance(self.split, name)
            self.assertIn(supply, tokens)
            self.assertNotIn("VDD", tokens)

    def test_array_takes_the_header_output(self):
        tokens = instance(self.split, "xarray")
        self.assertEqual(tokens[-5:-2], ["vcell", "vcell", "VCOL"])
        self.assertEqual(instance(self.split, "xsupply")[-3:-1], ["VARRAY", "VSS"])

    def test_same_instances(self):
        names = lambda text: [line.split()[0] for line in power.statements(text)
                              if line.lower().startswith("x")]
        self.assertEqual(names(self.top), names(self.split))

    def test_block_without_supply(self):
        with self.assertRaisesRegex(ValueError, "xextra"):
            power.split_top((CASES / "power_top.sp").read_text())

    def test_supply_named_like_a_net(self):
        with self.assertRaisesRegex(ValueError, "VARRAY"):
            power.split_top((CASES / "power_top_collision.sp").read_text())

    def test_no_top(self):
        with self.assertRaises(ValueError):
            power.split_top(".subckt other A VDD VSS\n.ends other\n")

    def test_continuations_joined(self):
        lines = power.statements("* note\nxa 1\n+ 2 3\n\n+ 4\nxb 5\n")
        self.assertEqual(lines, ["xa 1 2 3 4", "xb 5"])


if __name__ == "__main__":
    unittest.main()
