# ------------------------------------------------------------------------------
# power.py          active power of the macro by block
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy

from bazlow import macro_check, macro_deck, pattern, spice, waves

BLOCKS = [("controller", "vctl"), ("decoder", "vdec"), ("cells", "vcell"),
          ("precharge", "vpre"), ("write drivers and sense amplifiers", "vcol")]

# Same nets as netlist/bazlow.sp, with each block on its own supply
SPLIT_TOP = """
.subckt bazlow_split CLK RST_N CE WE FAST A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VCTL VDEC VCELL VPRE VCOL VSS
xcontrol CLK RST_N CE WE FAST A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ a_l0 a_l1 a_l2 a_l3
+ d_l0 d_l1 d_l2 d_l3 d_l4 d_l5 d_l6 d_l7 d_l8 d_l9 d_l10 d_l11 d_l12 d_l13 d_l14 d_l15
+ pch_n wl_en wde sae VCTL VSS controller
xdecoder a_l0 a_l1 a_l2 a_l3 wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDEC VSS row_decoder
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wl_en pch_n wde sae d_l0 d_l1 d_l2 d_l3 d_l4 d_l5 d_l6 d_l7 d_l8 d_l9 d_l10 d_l11 d_l12 d_l13 d_l14 d_l15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VCELL VPRE VCOL VSS array
.ends bazlow_split
"""


def deck(column_netlist=None):
    """The macro deck, fast mode, with one supply a block."""
    text = macro_deck.deck().split("\n", 1)[1]
    top = re.compile(r"^xmacro (.*) vdd_macro 0 bazlow$", re.M)
    if not top.search(text):
        raise ValueError("macro deck has no xmacro line")
    text = top.sub(lambda match: "xmacro %s %s 0 bazlow_split" % (
        match.group(1), " ".join(source + "_net" for _, source in BLOCKS)), text)
    supplies = "\n".join("%s %s_net 0 {vdd}" % (source, source) for _, source in BLOCKS)
    text = text.replace("vmacro vdd_macro 0 {vdd}", supplies + "\n" + SPLIT_TOP)
    text = text.replace(".param period", ".param fast = 1\n.param period", 1)
    text = text.replace(".include ", ".include %s/" % spice.ROOT)
    if column_netlist:
        text = text.replace(".include %s/generated/slow_column.sp" % spice.ROOT,
                            ".include %s" % column_netlist)
    saved = ["v(clk)"] + ["v(q%d)" % bit for bit in range(16)]
    saved += ["i(%s)" % source for _, source in BLOCKS]
    head = text.split(".control")[0]
    return head + "\n".join(spice.control_tail(saved, "power.data")) + "\n"


def breakdown(folder, vdd):
    count = 1 + 16 + len(BLOCKS)
    time, values = waves.load(Path(folder) / "power.data", count)
    cycles = pattern.sequence()
    result = {}
    for index, (name, _) in enumerate(BLOCKS):
        figures = macro_check.figures(time, values[:, 0], values[:, 1:17],
                                      values[:, 17 + index], vdd, cycles, pattern.reset_q())
        result[name] = figures["power_mw"]
        result["errors"] = figures["errors"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bazlow.power")
    spice.add_corner_arguments(parser)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--column", help="netlist of the drawn column, such as its extraction")
    args = parser.parse_args(argv)
    entry = spice.corner_of(args)
    text = spice.header(entry) + deck(args.column and str(Path(args.column).resolve()))
    spice.run("Bazlow macro power by block\n" + text, args.folder, "power")
    result = breakdown(args.folder, float(entry["vdd"]))
    for name, _ in BLOCKS:
        print("%-40s %.4f mW" % (name, result[name]))
    print("%-40s %.4f mW" % ("total", sum(result[name] for name, _ in BLOCKS)))
    print("pattern errors %d" % result["errors"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
