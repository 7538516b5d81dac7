#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# netlist_spice.py          synthesized netlist to kit-cell SPICE
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_SPICE = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
             / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice")

CONTROLLER_PORTS = ["CLK", "RST_N", "CE", "WE", "FAST", "A", "D", "A_L", "D_L",
                    "PCH_N", "WL_EN", "WDE", "SAE", "RET", "SLEEP"]

POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANT = {"0": "VSS", "1": "VDD"}

# Junction estimate for one unshared finger, widths in the kit's scaled unit
# of 1 um: diffusion 0.29 um long beyond the gate.
DIFFUSION = 0.29

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                    re.I)


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit library
# ------------------------------------------------------------------------------

def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError("not a SPICE number: %r" % text)
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2).lower()]
    return value


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def read_library(path):
    """Map each subcircuit name to its pin list and body lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError("cannot read cell library %s: %s" % (path, error))
    cells = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError("%s: .subckt %s inside %s" % (path, words[1], name))
            name = words[1]
            pins = [word for word in words[2:] if "=" not in word]
            body = []
        elif keyword == ".ends":
            if name is None:
                raise NetlistError("%s: .ends without .subckt" % path)
            cells[name] = (pins, body)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise NetlistError("%s: subcircuit %s has no .ends" % (path, name))
    if not cells:
        raise NetlistError("%s holds no subcircuit" % path)
    return cells


def with_junctions(line):
    """Add ad, as, pd and ps to a MOSFET line that lacks them."""
    words = line.split()
    if not words or words[0][0].lower() not in "xm":
        return line
    models = [word for word in words[1:] if "=" not in word]
    if not models or "fet" not in models[-1].lower():
        return line
    params = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    if "w" not in params:
        raise NetlistError("device without a width: %s" % line)
    width = spice_number(params["w"])
    if not 0 < width < 1000:
        raise NetlistError("width %s is not in the kit's 1 um unit: %s" % (params["w"], line))
    area = "%.6g" % (DIFFUSION * width)
    perimeter = "%.6g" % (2 * width + 2 * DIFFUSION)
    added = [key + "=" + value
             for key, value in (("ad", area), ("as", area), ("pd", perimeter), ("ps", perimeter))
             if key not in params]
    return " ".join(words + added)


def is_device(line):
    words = line.split()
    return bool(words) and words[0][0].lower() in "xm" and "fet" in line.lower()


# ------------------------------------------------------------------------------
# Synthesized netlist
# ------------------------------------------------------------------------------

def read_module(path, top=None):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError("cannot read netlist %s: %s" % (path, error))
    except ValueError as error:
        raise NetlistError("%s is not valid JSON: %s" % (path, error))
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError("%s holds no modules" % path)
    if top is None:
        tops = [name for name, module in modules.items()
                if int(str(module.get("attributes", {}).get("top", "0")), 2)]
        if len(tops) != 1:
            raise NetlistError("%s: need exactly one top module, found %s" % (path, tops))
        top = tops[0]
    if top not in modules:
        raise NetlistError("%s has no module %s" % (path, top))
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError("%s: module %s has no %s" % (path, top, key))
    return top, module


def sanitize(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", "")).strip("_")


def port_bits(name, port):
    bits = port.get("bits")
    if not isinstance(bits, list) or not bits:
        raise NetlistError("port %s has no bits" % name)
    if len(bits) == 1 and not port.get("offset") and not port.get("upto"):
        return [(name, bits[0])]
    offset = int(port.get("offset", 0))
    width = len(bits)
    if port.get("upto"):
        return [("%s%d" % (name, offset + width - 1 - i), bit) for i, bit in enumerate(bits)]
    return [("%s%d" % (name, offset + i), bit) for i, bit in enumerate(bits)]


class Names:
    """Unique SPICE names, compared without case as ngspice does."""

    def __init__(self, reserved):
        self.used = {name.lower() for name in reserved}

    def take(self, wanted):
        name = wanted
        count = 1
        while name.lower() in self.used:
            name = "%s_%d" % (wanted, count)
            count += 1
        self.used.add(name.lower())
        return name


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def convert(module, library, top, port_order=None, extra=(), source="netlist"):
    ports = module["ports"]
    if port_order is None:
        port_order = list(ports)
    missing = [name for name in ports if name not in port_order]
    unknown = [name for name in port_order if name not in ports]
    if missing or unknown or len(set(port_order)) != len(port_order):
        raise NetlistError("port order %s does not match the module's ports %s"
                           % (port_order, list(ports)))

    # Ports
    net = {}
    header = []
    drivers = {}
    for name in port_order:
        direction = ports[name].get("direction")
        if direction not in ("input", "output"):
            raise NetlistError("port %s has direction %r" % (name, direction))
        for pin, bit in port_bits(name, ports[name]):
            if not isinstance(bit, int):
                raise NetlistError("port %s is tied to constant %r" % (pin, bit))
            if bit in net:
                raise NetlistError("ports %s and %s are one net" % (net[bit], pin))
            net[bit] = pin
            header.append(pin)
            if direction == "input":
                drivers[bit] = ["port " + pin]
    if {pin.lower() for pin in header} & {"vdd", "vss"}:
        raise NetlistError("a port is named VDD or VSS")
    if len({pin.lower() for pin in header}) != len(header):
        raise NetlistError("port names clash without case: %s" % header)

    # Internal nets, named after their shortest public name
    names = Names(header + ["VDD", "VSS"])
    candidates = {}
    for name, entry in module["netnames"].items():
        if entry.get("hide_name"):
            continue
        for index, bit in enumerate(entry.get("bits", [])):
            if isinstance(bit, int) and bit not in net:
                label = name if len(entry["bits"]) == 1 \
                    else "%s[%d]" % (name, int(entry.get("offset", 0)) + index)
                candidates.setdefault(bit, []).append(label)

    def node(bit):
        if bit not in net:
            labels = sorted(candidates.get(bit, []), key=lambda label: (len(label), label))
            net[bit] = names.take(sanitize(labels[0]) if labels else "n%d" % bit)
        return net[bit]

    # Instances
    instances = Names(())
    lines = []
    used = {}
    loads = set()
    for index, (name, cell) in enumerate(module["cells"].items()):
        kind = cell.get("type", "")
        if kind not in library:
            raise NetlistError("cell %s has type %s, which the kit library lacks" % (name, kind))
        pins, _ = library[kind]
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        strange = [pin for pin in connections if pin not in pins]
        if strange:
            raise NetlistError("cell %s (%s) connects pins %s that %s does not have"
                               % (name, kind, strange, kind))
        nodes = []
        for pin in pins:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                raise NetlistError("cell %s (%s) leaves pin %s unconnected" % (name, kind, pin))
            if len(bits) != 1:
                raise NetlistError("cell %s (%s) pin %s has %d bits" % (name, kind, pin, len(bits)))
            bit = bits[0]
            output = directions.get(pin) == "output"
            if isinstance(bit, int):
                nodes.append(node(bit))
                if output:
                    drivers.setdefault(bit, []).append("%s/%s" % (name, pin))
                else:
                    loads.add(bit)
            elif str(bit) in CONSTANT and not output:
                nodes.append(CONSTANT[str(bit)])
            else:
                raise NetlistError("cell %s (%s) pin %s is tied to %r, which cannot be mapped"
                                   % (name, kind, pin, bit))
        label = sanitize(name) if not cell.get("hide_name") and sanitize(name) else "g%d" % index
        lines.append(" ".join([instances.take("X" + label)] + nodes + [kind]))
        used[kind] = used.get(kind, 0) + 1

    # Every net needs exactly one driver
    outputs = [bit for name in port_order if ports[name]["direction"] == "output"
               for _, bit in port_bits(name, ports[name])]
    for bit in sorted(set(outputs) | loads):
        found = drivers.get(bit, [])
        if len(found) != 1:
            raise NetlistError("net %s has %s" % (net.get(bit, bit),
                               "no driver" if not found else "drivers " + ", ".join(found)))
    for bit, found in drivers.items():
        if len(found) > 1:
            raise NetlistError("net %s has drivers %s" % (net[bit], ", ".join(found)))

    for kind in extra:
        if kind not in library:
            raise NetlistError("extra cell %s is not in the kit library" % kind)

    # Transistor count
    devices = {kind: sum(is_device(line) for line in library[kind][1]) for kind in used}
    transistors = sum(devices[kind] * count for kind, count in used.items())

    text = [
        "* %s.sp, generated by scripts/netlist_spice.py from %s" % (top, source),
        "* and the kit's sky130_fd_sc_hd SPICE. Do not edit.",
        "* %d cells, %d transistors" % (sum(used.values()), transistors),
        "",
        wrap(".subckt %s" % top, header + ["VDD", "VSS"]),
    ]
    text += lines
    text += [".ends %s" % top, ""]
    for kind in sorted(set(used) | set(extra)):
        pins, body = library[kind]
        text.append(wrap(".subckt %s" % kind, pins))
        text += [with_junctions(line) for line in body]
        text += [".ends %s" % kind, ""]
    return "\n".join(text), sum(used.values()), transistors


def wrap(first, words, width=78):
    lines = [first]
    for word in words:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+")
        lines[-1] += " " + word
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a synthesized netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("--json", default=str(ROOT / "build" / "synth" / "controller.json"))
    parser.add_argument("--library", default=str(KIT_SPICE))
    parser.add_argument("--output", default=str(ROOT / "build" / "synth" / "controller.sp"))
    parser.add_argument("--top", default=None, help="module name (default: the marked top)")
    parser.add_argument("--ports", nargs="+", default=CONTROLLER_PORTS,
                        help="port order, buses by name")
    parser.add_argument("--extra", nargs="+", default=[], metavar="CELL",
                        help="further kit cells to copy")
    args = parser.parse_args(argv)

    try:
        top, module = read_module(args.json, args.top)
        library = read_library(args.library)
        source = os.path.relpath(args.json, ROOT) if Path(args.json).is_absolute() else args.json
        text, cells, transistors = convert(module, library, top, args.ports, args.extra, source)
    except NetlistError as error:
        print("netlist_spice: %s" % error, file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print("%s: %d cells, %d transistors" % (args.output, cells, transistors))
    return 0


if __name__ == "__main__":
    sys.exit(main())
