# ------------------------------------------------------------------------------
# test_controller_ports.py          controller instances against its port order
# ------------------------------------------------------------------------------

import importlib.util
import unittest

from bazlow import control_timing, leak_deck, power, spice

spec = importlib.util.spec_from_file_location(
    "netlist_spice", spice.ROOT / "scripts" / "netlist_spice.py")
converter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converter)

WIDTHS = {"A": 4, "D": 16, "A_L": 4, "D_L": 16}


def ports():
    """Pins of the controller subcircuit, buses expanded, supplies last."""
    names = []
    for port in converter.CONTROLLER_PORTS:
        width = WIDTHS.get(port)
        names += ["%s%d" % (port, bit) for bit in range(width)] if width else [port]
    return names + ["VDD", "VSS"]


def instances(text):
    return [line.split()[1:-1] for line in power.statements(text)
            if line.lower().startswith("xcontrol") and line.split()[-1] == "controller"]


class Instances(unittest.TestCase):

    def check(self, text, supply):
        found = instances(text)
        self.assertEqual(len(found), 1)
        nodes = dict(zip(ports(), (node.lower() for node in found[0])))
        self.assertEqual(len(found[0]), len(ports()))
        self.assertEqual(nodes["RET"], "ret")
        self.assertEqual(nodes["SLEEP"], "sleep")
        self.assertEqual(nodes["VDD"], supply)

    def test_port_order_ends_with_retention(self):
        self.assertEqual(converter.CONTROLLER_PORTS[-2:], ["RET", "SLEEP"])

    def test_macro_top(self):
        self.check(power.TOP.read_text(), "vdd")

    def test_leakage_bench(self):
        self.check(leak_deck.deck(), "vperi")

    def test_timing_bench(self):
        self.check(control_timing.deck(spice.corner("tt"), 1), "vdd")

    def test_ret_held_low_in_the_benches(self):
        self.assertRegex(leak_deck.deck(), r"(?m)^vret ret_src 0 0$")
        levels = control_timing.levels()
        self.assertEqual(set(levels["ret"]), {0})


if __name__ == "__main__":
    unittest.main()
