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
    """Time, CLK, Q[15:0], the macro supply current, SLEEP and VCELL from a wrdata file."""
    time, values = waves.load(path, BITS + 4)
    return (time, values[:, 0], values[:, 1:BITS + 1], values[:, BITS + 1],
            values[:, BITS + 2], values[:, BITS + 3])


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

    wrong = [0] * len(cycles)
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
                wrong[index] += 1 if count else 0
                continue
            expected = (cycle.data >> bit) & 1
            if count != 1 or expected == state[bit]:
                wrong[index] += 1
                state[bit] = 1 - state[bit] if count % 2 else state[bit]
                continue
            if (senses[inside][0] > 0) != (expected == 1):
                wrong[index] += 1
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

    retained = sum(wrong[index] for index in pattern.retained_reads(cycles))
    result = {"errors": sum(wrong), "retention_errors": retained,
              "power_mw": energy / duration * 1e3}
    if access:
        result["access_ns"] = max(access) * 1e9
    return result


def retention(time, clock, sleep, vcell, vdd, cycles):
    """Lowest VCELL while SLEEP is high, once the interval is found where it belongs.

    From the first clock edge on, SLEEP must rise and fall exactly once, both
    while CLK is stopped low between the last cycle before retention and the
    cycle that resumes. Before that edge the RET latch is still settling from
    the run's start and SLEEP may pulse.
    """
    half = vdd / 2
    when, sense = crossings(time, clock, half)
    rises, falls = when[sense > 0], when[sense < 0]
    resume = pattern.resume(cycles)
    if len(rises) != len(cycles):
        raise RunError("found %d rising clock edges, expected %d" % (len(rises), len(cycles)))
    stopped = falls[(falls > rises[resume - 1]) & (falls < rises[resume])]
    if len(stopped) != 1:
        raise RunError("CLK does not fall exactly once before retention")
    moments, senses = crossings(time, sleep, half)
    running = moments > rises[0]
    moments, senses = moments[running], senses[running]
    if numpy.interp(rises[0], time, sleep) > half:
        raise RunError("SLEEP is high at the first clock edge")
    if len(moments) != 2 or senses[0] < 0:
        raise RunError("SLEEP crosses %d times, expected one rise and one fall" % len(moments))
    enter, leave = moments
    if enter < stopped[0] or leave > rises[resume]:
        raise RunError("SLEEP is high from %.4g to %.4g s, outside the stopped clock "
                       "from %.4g to %.4g s" % (enter, leave, stopped[0], rises[resume]))
    inside = (time >= enter) & (time <= leave)
    if not numpy.any(inside):
        raise RunError("no samples while SLEEP is high")
    return float(numpy.min(vcell[inside]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        time, clock, outputs, current, sleep, vcell = load(folder / "macro.data")
        cycles = pattern.sequence()
        result = figures(time, clock, outputs, current, vdd, cycles, pattern.reset_q())
        result["retention_vcell_v"] = retention(time, clock, sleep, vcell, vdd, cycles)
    except (KeyError, ValueError, RunError) as error:
        print("macro_check: %s" % error, file=sys.stderr)
        return 1
    for name in ("errors", "access_ns", "power_mw", "retention_errors", "retention_vcell_v"):
        if name in result:
            print("%s = %.6g" % (name, result[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
