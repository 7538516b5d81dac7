# ------------------------------------------------------------------------------
# timing.py          bench clock and input timing of both modes
# ------------------------------------------------------------------------------

# Every cycle starts at a rising edge of CLK. Inputs change once a cycle, a
# hold time after the rising edge, so that they are set up for the next edge
# and are still moving while CLK is high.

PERIOD_NS = {1: 10.0, 0: 40.0}
HOLD_NS   = {1: 1.0,  0: 2.0}
START_NS  = 5.0
EDGE_NS   = 0.1


def period(fast):
    return PERIOD_NS[int(fast)]


def rise(fast, index):
    """Rising edge of CLK that starts cycle index, at the bench source."""
    return START_NS + index * period(fast)


def change(fast, index):
    """Time at which the inputs of cycle index are applied."""
    if index == 0:
        return 0.0
    return rise(fast, index - 1) + HOLD_NS[int(fast)]


def stop(fast, cycles):
    return rise(fast, cycles) + 1.0
