# ------------------------------------------------------------------------------
# macro_check.py          errors, access time and power of a macro run
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy

from bazlow import pattern, waves
from bazlow.waves import RunError, crossings

BITS = pattern.BITS


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def load(path):
    """Time, CLK, Q[15:0] and the macro supply current from a wrdata file."""
    time, values = waves.load(path, BITS + 2)
    return time, values[:, 0], values[:, 1:BITS + 1], values[:, BITS + 1]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(time, clock, outputs, current, vdd, cycles, start_q):
    half = vdd / 2
    when, sense = crossings(time, clock, half)
    edges = when[sense > 0]
    if len(edges) != len(cycles):
        raise RunError("found %d rising clock edges, expected %d" % (len(edges), len(cycles)))
    bounds = list(edges) + [time[-1]]

    errors = 0
    access = []
    state = [(start_q >> bit) & 1 for bit in range(BITS)]
    events = [crossings(time, outputs[:, bit], half) for bit in range(BITS)]
    for index, cycle in enumerate(cycles):
        low, high = bounds[index], bounds[index + 1]
        worst = None
        for bit in range(BITS):
            moments, senses = events[bit]
            inside = (moments >= low) & (moments < high)
            count = int(numpy.count_nonzero(inside))
            if cycle.kind != "read":
                errors += 1 if count else 0
                continue
            expected = (cycle.data >> bit) & 1
            if count != 1 or expected == state[bit]:
                errors += 1
                state[bit] = 1 - state[bit] if count % 2 else state[bit]
                continue
            if (senses[inside][0] > 0) != (expected == 1):
                errors += 1
                continue
            state[bit] = expected
            delay = moments[inside][0] - low
            worst = delay if worst is None else max(worst, delay)
        if cycle.kind == "read" and worst is not None:
            access.append(worst)

    energy = 0.0
    duration = 0.0
    for index, cycle in enumerate(cycles):
        if cycle.window:
            low, high = bounds[index], bounds[index + 1]
            inside = (time >= low) & (time <= high)
            energy += -numpy.trapezoid(current[inside], time[inside]) * vdd
            duration += high - low
    if duration <= 0:
        raise RunError("no cycle of the power window was simulated")

    result = {"errors": errors, "power_mw": energy / duration * 1e3}
    if access:
        result["access_ns"] = max(access) * 1e9
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        time, clock, outputs, current = load(folder / "macro.data")
        result = figures(time, clock, outputs, current, vdd,
                         pattern.sequence(), pattern.reset_q())
    except (KeyError, ValueError, RunError) as error:
        print("macro_check: %s" % error, file=sys.stderr)
        return 1
    for name in ("errors", "access_ns", "power_mw"):
        if name in result:
            print("%s = %.6g" % (name, result[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
