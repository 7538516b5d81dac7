# ------------------------------------------------------------------------------
# test_logic.py          netlist and output parsing of the logic bench
# ------------------------------------------------------------------------------

import contextlib
import io
import tempfile
import unittest
from pathlib import Path

from bazlow import logic

CASES   = Path(__file__).resolve().parent / "cases"
NETLIST = CASES / "logic_netlist.v"
SPICE   = CASES / "logic_controller.spice"


class Netlist(unittest.TestCase):

    def test_instances(self):
        found = logic.instances(NETLIST.read_text())
        self.assertEqual(found, [("sky130_fd_sc_hd__dlygate4sd1_1", "\\delay[0].stage"),
                                 ("sky130_fd_sc_hd__mux2_1", "stop_mux"),
                                 ("sky130_fd_sc_hd__dlygate4sd1_1", "sense_stage")])
        self.assertEqual(logic.delay_stages(found),
                         [("sky130_fd_sc_hd__dlygate4sd1_1", "\\delay[0].stage"),
                          ("sky130_fd_sc_hd__dlygate4sd1_1", "sense_stage")])

    def test_annotation_ends_escaped_names(self):
        text = logic.annotate_text([("sky130_fd_sc_hd__dlygate4sd1_1", "\\delay[0].stage"),
                                    ("sky130_fd_sc_hd__clkdlybuf4s50_1", "sense_stage")])
        self.assertIn('"stage_delay_dlygate4sd1_1.sdf", scope.\\delay[0].stage );', text)
        self.assertIn('"stage_delay_clkdlybuf4s50_1.sdf", scope.sense_stage);', text)
        self.assertTrue(text.startswith("`define CONTROLLER_DELAYS(scope) \\\n"))

    def test_missing_module(self):
        text = NETLIST.read_text().replace("module controller", "module decoder")
        with self.assertRaises(logic.BenchError):
            logic.instances(text)

    def test_no_delay_stage(self):
        found = [("sky130_fd_sc_hd__mux2_1", "stop_mux")]
        with self.assertRaises(logic.BenchError):
            logic.delay_stages(found)

    def test_spice_cells(self):
        cells = logic.spice_cells(SPICE.read_text())
        self.assertEqual(cells, ["sky130_fd_sc_hd__dlygate4sd1_1", "sky130_fd_sc_hd__mux2_1",
                                 "sky130_fd_sc_hd__dlygate4sd1_1"])
        logic.same_cells(logic.instances(NETLIST.read_text()), cells)

    def test_spice_differs(self):
        found = logic.instances(NETLIST.read_text())
        with self.assertRaises(logic.BenchError):
            logic.same_cells(found, logic.spice_cells(SPICE.read_text())[:2])

    def test_spice_truncated(self):
        text = SPICE.read_text().replace(".ends controller", "")
        with self.assertRaises(logic.BenchError):
            logic.spice_cells(text)


class Output(unittest.TestCase):

    def test_known_answer(self):
        text = (CASES / "logic_bench.log").read_text()
        self.assertEqual(logic.figure(text, "failures"), 2)

    def test_missing(self):
        text = (CASES / "logic_bench.log").read_text()
        with self.assertRaises(logic.BenchError):
            logic.figure(text, "reset_unknowns")

    def test_garbled(self):
        text = (CASES / "logic_bench_garbled.log").read_text()
        with self.assertRaises(logic.BenchError):
            logic.figure(text, "failures")

    def test_printed_twice(self):
        with self.assertRaises(logic.BenchError):
            logic.figure("failures = 0\nfailures = 0\n", "failures")

    def test_summary(self):
        lines = logic.summary((CASES / "logic_retention.log").read_text())
        self.assertEqual(len(lines), 3)
        self.assertEqual(lines[2], "# 64 accesses blocked by RET, 12 stopped periods, "
                                   "74 accesses resumed")
        self.assertEqual(logic.figure((CASES / "logic_retention.log").read_text(), "failures"), 2)

    def test_no_summary(self):
        self.assertEqual(logic.summary("failures = 0\n"), [])

    def test_sdf_error(self):
        text = "SDF ERROR: stage_delay.sdf:7: Unable to find stage in scope dut.\nfailures = 0\n"
        self.assertEqual(len(logic.sdf_errors(text)), 1)
        self.assertEqual(logic.sdf_errors("failures = 0\n"), [])


class Command(unittest.TestCase):

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            arguments = ["--netlist", str(Path(folder) / "none.v"), "--spice", str(SPICE),
                         "--folder", folder]
            with contextlib.redirect_stderr(io.StringIO()) as errors:
                self.assertEqual(logic.main(arguments), 1)
            self.assertIn("none.v", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
