# ------------------------------------------------------------------------------
# power.py          active power of the macro by block
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy

from bazlow import macro_check, macro_deck, pattern, spice, waves

TOP = spice.ROOT / "netlist" / "bazlow.sp"

# The cells and the bitline precharge share VCELL behind the array header,
# so they are one block. Its supply is not named vcell, which SPICE would
# join to the node of that name inside the top.
BLOCKS = [("controller", "vctl"), ("decoder", "vdec"),
          ("cells and precharge, through the header", "varray"),
          ("write drivers and sense amplifiers", "vcol")]

# Supply of each instance of the macro top, by its subcircuit
SUPPLIES = {"controller": "VCTL", "row_decoder": "VDEC", "vcell_supply": "VARRAY",
            "array": "VCOL"}


# ------------------------------------------------------------------------------
# Split top
# ------------------------------------------------------------------------------

def statements(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def split_top(text):
    """The macro top as bazlow_split, with each block's VDD on its own port."""
    lines = statements(text)
    try:
        begin = next(index for index, line in enumerate(lines)
                     if line.lower().startswith(".subckt bazlow "))
        end = next(index for index in range(begin, len(lines))
                   if lines[index].lower().startswith(".ends"))
    except StopIteration:
        raise ValueError("no subcircuit bazlow in the macro top")
    ports = lines[begin].split()[2:]
    if ports[-2:] != ["VDD", "VSS"]:
        raise ValueError("the macro top does not end its ports with VDD VSS")
    supplies = [name.upper() for _, name in BLOCKS]
    nodes = {token.lower() for line in lines[begin:end + 1] for token in line.split()[1:]}
    taken = [name for name in supplies if name.lower() in nodes]
    if taken:
        raise ValueError("block supply %s is a node of the macro top" % ", ".join(taken))
    body = [" ".join([".subckt", "bazlow_split"] + ports[:-2] + supplies + ["VSS"])]
    for line in lines[begin + 1:end]:
        tokens = line.split()
        if "VDD" not in tokens[1:-1]:
            body.append(line)
            continue
        model = tokens[-1]
        if model not in SUPPLIES:
            raise ValueError("no block supply for %s (%s) of the macro top" % (tokens[0], model))
        body.append(" ".join([tokens[0]] + [SUPPLIES[model] if token == "VDD" else token
                                            for token in tokens[1:-1]] + [model]))
    body.append(".ends bazlow_split")
    return "\n".join(body) + "\n"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(column_netlist=None):
    """The macro deck, fast mode, with one supply a block."""
    text = macro_deck.deck().split("\n", 1)[1]
    top = re.compile(r"^xmacro (.*) vdd_macro 0 bazlow$", re.M)
    if not top.search(text):
        raise ValueError("macro deck has no xmacro line")
    text = top.sub(lambda match: "xmacro %s %s 0 bazlow_split" % (
        match.group(1), " ".join(source + "_net" for _, source in BLOCKS)), text)
    supplies = "\n".join("%s %s_net 0 {vdd}" % (source, source) for _, source in BLOCKS)
    text = text.replace("vmacro vdd_macro 0 {vdd}", supplies + "\n" + split_top(TOP.read_text()))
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
