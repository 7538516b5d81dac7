# ------------------------------------------------------------------------------
# test_macro_deck.py          macro deck ports, keeper code and retention timing
# ------------------------------------------------------------------------------

import re
import unittest

from bazlow import macro_deck, netlist, pattern, power

VDD = 1.8


def sources(text):
    """PWL points of each source, as (time expression, level expression)."""
    found = {}
    for match in re.finditer(r"^v(\w+) \w+_src 0 pwl\(\n((?:\+ .*\n)+)", text, re.M):
        tokens = " ".join(line[2:] for line in match.group(2).splitlines()).split()
        tokens = [token for token in tokens if token != ")"]
        found[match.group(1)] = list(zip(tokens[0::2], tokens[1::2]))
    return found


def value(expression, parameters):
    return eval(expression.strip("{}"), {}, parameters)


def parameters(text, fast):
    """Timing parameters of the deck in one mode, in s."""
    table = {"fast": fast, "vdd": VDD, "n": 1e-9}
    for name in ("period", "hold", "start", "edge", "retain"):
        expression = re.search(r"^\.param %s\s*=\s*\{?(.*?)\}?$" % name, text, re.M).group(1)
        expression = re.sub(r"(\d(?:\.\d*)?)n\b", r"\1*n", expression)
        mode = re.fullmatch(r"fast > 0\.5 \? (.*) : (.*)", expression)
        if mode:
            expression = "(%s) if fast > 0.5 else (%s)" % mode.groups()
        table[name] = eval(expression, {}, table)
    return table


def edges(points, table):
    """(time, new level) of each change of a PWL source."""
    timed = [(value(at, table), value(level, table)) for at, level in points]
    return [(timed[index][0], timed[index][1]) for index in range(1, len(timed))
            if timed[index][1] != timed[index - 1][1]]


class Deck(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.text = macro_deck.deck()
        cls.sources = sources(cls.text)

    def test_ports_follow_the_top(self):
        top = power.statements(power.TOP.read_text())
        ports = next(line for line in top if line.startswith(".subckt bazlow ")).split()[2:]
        line = next(line for line in self.text.splitlines() if line.startswith("xmacro "))
        nodes = line.split()[1:-1]
        self.assertEqual(len(nodes), len(ports))
        self.assertEqual([node.lower() for node in nodes[:-2]], [port.lower() for port in ports[:-2]])
        self.assertEqual(nodes[-2:], ["vdd_macro", "0"])

    def test_keeper_code(self):
        for bit, level in enumerate(netlist.keep_bits()):
            self.assertRegex(self.text, r"(?m)^vkeep%d keep%d 0 %s$"
                             % (bit, bit, re.escape("{vdd}") if level else "0"))

    def test_retention_with_clock_stopped(self):
        cycles = pattern.sequence()
        resume = pattern.resume(cycles)
        for fast in (1, 0):
            with self.subTest(fast=fast):
                table = parameters(self.text, fast)
                clock = edges(self.sources["clk"], table)
                rises = [at for at, level in clock if level > 0]
                self.assertEqual(len(rises), len(cycles))
                ret = edges(self.sources["ret"], table)
                self.assertEqual([level > 0 for _, level in ret], [True, False])
                (enter, _), (leave, _) = ret
                falls = [at for at, level in clock if level == 0 and at < enter]
                self.assertGreater(enter, falls[-1])
                self.assertGreater(falls[-1], rises[resume - 1])
                self.assertAlmostEqual(rises[resume] - leave, table["period"], delta=1e-15)
                self.assertGreaterEqual(leave - enter, 2 * table["period"])
                self.assertFalse([at for at, _ in clock if enter <= at <= leave])

    def test_inputs_quiet_in_retention(self):
        table = parameters(self.text, 1)
        ret = edges(self.sources["ret"], table)
        enter, leave = ret[0][0], ret[1][0]
        for name, points in self.sources.items():
            if name in ("clk", "ret"):
                continue
            moving = [at for at, _ in edges(points, table) if enter - 1e-12 <= at <= leave + 1e-12]
            self.assertEqual(moving, [], name)


class KeeperCode(unittest.TestCase):

    def test_default(self):
        self.assertEqual(len(netlist.keep_bits()), 4)

    def test_most_significant_first(self):
        self.assertEqual(netlist.keep_bits("0011"), [1, 1, 0, 0])
        self.assertEqual(netlist.keep_bits(0b0011), [1, 1, 0, 0])
        self.assertEqual(netlist.keep_bits("1000"), [0, 0, 0, 1])

    def test_bad_codes(self):
        for code in ("011", "00110", "0a11", "", "0 11"):
            with self.subTest(code=code):
                with self.assertRaises(ValueError):
                    netlist.keep_bits(code)


if __name__ == "__main__":
    unittest.main()
