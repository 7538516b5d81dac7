# ------------------------------------------------------------------------------
# test_netlist_spice.py          synthesized netlist to SPICE converter
# ------------------------------------------------------------------------------

import contextlib
import copy
import importlib.util
import io
import json
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
JSON = CASES / "netlist_top.json"
LIBRARY = CASES / "netlist_cells.spice"

spec = importlib.util.spec_from_file_location("netlist_spice", ROOT / "scripts" / "netlist_spice.py")
converter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converter)


def module():
    return copy.deepcopy(json.loads(JSON.read_text())["modules"]["top"])


def convert(design, ports=("Y", "EN", "A", "HI"), extra=()):
    library = converter.read_library(LIBRARY)
    text, _, _ = converter.convert(design, library, "top", list(ports), list(extra))
    return text


def line(text, start):
    found = [row for row in text.splitlines() if row.startswith(start)]
    if len(found) != 1:
        raise AssertionError("%d lines start with %r" % (len(found), start))
    return found[0].split()


def device(text, cell, name):
    body = text.split(".subckt %s " % cell)[1].split(".ends")[0]
    words = [row.split() for row in body.splitlines() if row.startswith(name + " ")][0]
    return {key: value for key, _, value in (word.partition("=") for word in words if "=" in word)}


class Ports(unittest.TestCase):

    def test_order_and_bus_bits(self):
        header = line(convert(module()), ".subckt top")
        self.assertEqual(header[2:], ["Y0", "Y1", "EN", "A0", "A1", "HI", "VDD", "VSS"])

    def test_descending_bus(self):
        design = module()
        design["ports"]["A"]["upto"] = 1
        header = line(convert(design), ".subckt top")
        self.assertEqual(header[5:7], ["A1", "A0"])
        # the first bit of a bus declared [0:1] is bit 1 by name
        self.assertEqual(line(convert(design), "Xfirst")[1], "A1")

    def test_port_order_must_cover_every_port(self):
        with self.assertRaises(converter.NetlistError):
            convert(module(), ports=("Y", "EN", "A"))


class Devices(unittest.TestCase):

    # ad = as = 0.29 W and pd = ps = 2 W + 0.58, W in um
    def test_junctions_added(self):
        text = convert(module())
        self.assertEqual(device(text, "tiny_inv", "X0"),
                         {"w": "420000u", "l": "150000u", "ad": "0.1218", "as": "0.1218",
                          "pd": "1.42", "ps": "1.42"})
        self.assertEqual(device(text, "tiny_nand2", "X1")["pd"], "1.88")
        self.assertEqual(device(text, "tiny_nand2", "X2")["ad"], "0.29")

    def test_given_junctions_kept(self):
        text = convert(module())
        self.assertEqual(device(text, "tiny_nand2", "X0")["ad"], "0.5")
        self.assertEqual(device(text, "tiny_nand2", "X0")["pd"], "3")
        self.assertEqual(text.count("ad=0.5 "), 1)

    def test_constants_tied_to_rails(self):
        text = convert(module())
        self.assertEqual(line(text, "Xthird")[1:3], ["A1", "VDD"])
        self.assertEqual(line(text, "Xfourth")[1], "VSS")

    def test_extra_cell_copied(self):
        text = convert(module(), extra=["tiny_spare"])
        self.assertIn(".subckt tiny_spare A VGND VNB VPB VPWR X", text)
        self.assertEqual(text.count(".subckt tiny_nand2 "), 1)

    def test_transistor_count(self):
        library = converter.read_library(LIBRARY)
        _, cells, transistors = converter.convert(module(), library, "top",
                                                  ["Y", "EN", "A", "HI"])
        self.assertEqual((cells, transistors), (4, 12))


class Faults(unittest.TestCase):

    def test_net_without_driver(self):
        design = module()
        del design["cells"]["first"]
        with self.assertRaisesRegex(converter.NetlistError, "inner has no driver"):
            convert(design)

    def test_output_without_driver(self):
        design = module()
        del design["cells"]["fourth"]
        with self.assertRaisesRegex(converter.NetlistError, "HI has no driver"):
            convert(design)

    def test_two_drivers(self):
        design = module()
        design["cells"]["fifth"] = copy.deepcopy(design["cells"]["fourth"])
        design["cells"]["fifth"]["connections"]["Y"] = [8]
        with self.assertRaisesRegex(converter.NetlistError, "drivers"):
            convert(design)

    def test_input_port_driven_by_a_cell(self):
        design = module()
        design["cells"]["fourth"]["connections"]["Y"] = [2]
        with self.assertRaisesRegex(converter.NetlistError, "drivers"):
            convert(design)

    def test_unknown_cell(self):
        design = module()
        design["cells"]["second"]["type"] = "tiny_xor2"
        with self.assertRaisesRegex(converter.NetlistError, "tiny_xor2"):
            convert(design)

    def test_unknown_extra_cell(self):
        with self.assertRaises(converter.NetlistError):
            convert(module(), extra=["tiny_missing"])

    def test_unmapped_constant(self):
        design = module()
        design["cells"]["third"]["connections"]["B"] = ["x"]
        with self.assertRaises(converter.NetlistError):
            convert(design)


class CommandLine(unittest.TestCase):

    def run_main(self, *arguments):
        with contextlib.redirect_stdout(io.StringIO()), \
                contextlib.redirect_stderr(io.StringIO()) as errors:
            code = converter.main(list(arguments))
        return code, errors.getvalue()

    def test_writes_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "top.sp"
            code, _ = self.run_main("--json", str(JSON), "--library", str(LIBRARY),
                                    "--output", str(output), "--ports", "Y", "EN", "A", "HI",
                                    "--extra", "tiny_spare")
            self.assertEqual(code, 0)
            self.assertIn(".subckt top Y0 Y1 EN A0 A1 HI VDD VSS", output.read_text())

    def test_missing_library_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "top.sp"
            code, errors = self.run_main("--json", str(JSON), "--library",
                                         str(Path(folder) / "none.spice"),
                                         "--output", str(output), "--ports", "Y", "EN", "A", "HI")
            self.assertEqual(code, 1)
            self.assertIn("cannot read", errors)
            self.assertFalse(output.exists())

    def test_garbled_json_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            broken = Path(folder) / "broken.json"
            broken.write_text('{"modules": {"top": ')
            output = Path(folder) / "top.sp"
            code, errors = self.run_main("--json", str(broken), "--library", str(LIBRARY),
                                         "--output", str(output), "--ports", "Y", "EN", "A", "HI")
            self.assertEqual(code, 1)
            self.assertIn("not valid JSON", errors)
            self.assertFalse(output.exists())


if __name__ == "__main__":
    unittest.main()
