# ------------------------------------------------------------------------------
# test_flow.py          route and slack figures of the controller flow
# ------------------------------------------------------------------------------

import unittest
from pathlib import Path

from bazlow import flow
from bazlow.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"

NETLIST = """
module controller (CLK);
  sky130_fd_sc_hd__and3_1 _0_ (
  sky130_fd_sc_hd__dlxtn_1 \\address[0].latch  (
  sky130_fd_sc_hd__dlygate4sd1_1 sense_stage (
endmodule
"""


def read(name):
    return (CASES / name).read_text()


class RouteTest(unittest.TestCase):

    def test_last_iteration(self):
        self.assertEqual(flow.route_violations(read("flow_route.log")), 0)

    def test_garbled_count(self):
        with self.assertRaises(FlowError):
            flow.route_violations(read("flow_route_garbled.log"))

    def test_no_count(self):
        with self.assertRaises(FlowError):
            flow.route_violations("[INFO DRT-0194] Start detail routing.\n")

    def test_unrouted(self):
        with self.assertRaises(FlowError):
            flow.route_violations(read("flow_route.log") + "Error: Design has unrouted nets.\n")


class SlackTest(unittest.TestCase):

    def test_known_answer(self):
        setup, hold = flow.slacks(read("flow_slack.log"))
        self.assertAlmostEqual(setup, 2.0877, places=4)
        self.assertAlmostEqual(hold, 0.3293, places=4)

    def test_garbled_value(self):
        with self.assertRaises(FlowError):
            flow.slacks(read("flow_slack_garbled.log"))

    def test_missing_hold(self):
        text = read("flow_slack.log").replace("hold_slack_ns", "# hold")
        with self.assertRaises(FlowError):
            flow.slacks(text)

    def test_unconstrained(self):
        text = read("flow_slack.log").replace("= 2.0876634345482987", "= 1e+30")
        with self.assertRaises(FlowError):
            flow.slacks(text)

    def test_empty(self):
        with self.assertRaises(FlowError):
            flow.slacks("")


class KeptTest(unittest.TestCase):

    def test_kept(self):
        routed = ("cell _0_ sky130_fd_sc_hd__and3_2\n"
                  "cell address\\[0\\].latch sky130_fd_sc_hd__dlxtn_1\n"
                  "cell sense_stage sky130_fd_sc_hd__dlygate4sd1_1\n")
        flow.check_kept(NETLIST, routed)

    def test_schematic(self):
        spice = (".subckt controller CLK VDD VSS\n"
                 "Xg0 a b c VSS VSS VDD VDD y sky130_fd_sc_hd__and3_1\n"
                 "Xaddress_0_latch A0 g VSS VSS VDD VDD q sky130_fd_sc_hd__dlxtn_1\n"
                 "Xsense_stage s VSS VSS VDD VDD t sky130_fd_sc_hd__dlygate4sd1_1\n"
                 ".ends\n")
        flow.check_schematic(NETLIST, spice)
        with self.assertRaises(FlowError):
            flow.check_schematic(NETLIST, spice.replace("and3_1", "and3_2"))

    def test_resized(self):
        routed = ("cell address\\[0\\].latch sky130_fd_sc_hd__dlxtn_1\n"
                  "cell sense_stage sky130_fd_sc_hd__buf_1\n")
        with self.assertRaises(FlowError):
            flow.check_kept(NETLIST, routed)


if __name__ == "__main__":
    unittest.main()
