# ------------------------------------------------------------------------------
# model.py          read access, sense margin, leakage and SNM model
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, fields

import numpy

from bazlow import pattern
from bazlow.netlist import COLUMNS, CONFIGS, ROWS

LN2 = math.log(2.0)
LN9 = math.log(9.0)
SPLIT_SIGMAS = 6

# Time step of the bitline charge integral, and the longest read it follows
STEP = 0.25e-12
HORIZON = 20e-9


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Resolution:
    """Sense amplifier resolution, SAE at VDD/2 to Q at VDD/2, for one Q edge.

    Characterised at two bitline splits, small and large.
    """
    small_split: float    # V
    small_time: float     # s
    large_split: float    # V
    large_time: float     # s


@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner and mode, all in SI units."""
    vdd: float
    wordline_rise: float          # CLK to the selected wordline at its driver, rising
    wordline_fall: float          # CLK to the same point, falling at the read stop
    rise_slew: float              # 10 to 90 % of the wordline at its driver
    fall_slew: float              # 90 to 10 % of the same
    sense_enable: float           # CLK to SAE rising
    segment_resistance: float     # wordline, one column pitch
    segment_wire: float           # wordline wire capacitance, one column pitch
    access_gate: dict             # configuration: access gate charge over VDD of one cell
    read_current: dict            # configuration: ((wordline V, bitline current A), ...)
    bitline: float                # bitline capacitance of the extracted column
    resolution: dict              # Q edge (0 falling, 1 rising): Resolution
    offset_sigma: float           # sense amplifier input offset sigma
    leakage: dict = None          # temperature: {configuration: standby current of a cell}
    snm: dict = None              # configuration: (mean, sigma) of read SNM
    periphery: dict = None        # temperature: (controller and decoder, one column's own)
    keeper: dict = None           # temperature: supply block current in retention, default code

    def __post_init__(self):
        for name in ("vdd", "wordline_rise", "wordline_fall", "rise_slew", "fall_slew",
                     "sense_enable", "segment_resistance", "segment_wire", "bitline", "offset_sigma"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError("parameter %s is %r, not a number" % (name, value))
            if value < 0 or (value == 0 and name != "segment_resistance"):
                raise ModelError("parameter %s is %r, it must be positive" % (name, value))
        if self.wordline_fall <= self.wordline_rise:
            raise ModelError("the wordline falls (%.4g s) before it rises (%.4g s)"
                             % (self.wordline_fall, self.wordline_rise))
        for name in ("access_gate", "read_current"):
            table = getattr(self, name)
            missing = [config for config in CONFIGS if config not in (table or {})]
            if missing:
                raise ModelError("parameter %s has no value for %s" % (name, " ".join(missing)))
        for config in CONFIGS:
            if not (math.isfinite(self.access_gate[config]) and self.access_gate[config] > 0):
                raise ModelError("access gate of %s is %r" % (config, self.access_gate[config]))
            check_current(config, self.read_current[config], self.vdd)
        if sorted(self.resolution or {}) != [0, 1]:
            raise ModelError("the resolution needs both Q edges")
        for edge, fit in self.resolution.items():
            values = [getattr(fit, field.name) for field in fields(fit)]
            if not all(math.isfinite(value) and value > 0 for value in values):
                raise ModelError("resolution of edge %d holds %r" % (edge, values))
            if not fit.small_split < fit.large_split:
                raise ModelError("resolution of edge %d: splits not in order" % edge)


def check_current(config, points, vdd):
    """A read current table rises with the wordline and ends at VDD."""
    try:
        volts, amps = zip(*points)
    except (TypeError, ValueError):
        raise ModelError("read current of %s is not a table of points" % config) from None
    if not all(math.isfinite(value) for value in volts + amps):
        raise ModelError("read current of %s holds %r" % (config, points))
    if any(later <= earlier for earlier, later in zip(volts, volts[1:])):
        raise ModelError("read current of %s: wordline levels not rising" % config)
    if abs(volts[-1] - vdd) > 1e-6 * vdd or not amps[-1] > 0 or min(amps) < 0:
        raise ModelError("read current of %s does not end with a current at VDD" % config)


def named(table, key, what):
    if key not in table:
        raise ModelError("no %s for %r" % (what, key))
    return table[key]


# ------------------------------------------------------------------------------
# Wordline
# ------------------------------------------------------------------------------

def elmore(resistances, capacitances):
    """Elmore delay at the far end of each section of an RC ladder.

    tau_k = sum over i <= k of R_i * (sum over j >= i of C_j)

    Section i is a resistance R_i from the previous node into node i, which
    carries C_i. Returns [tau_0, ..., tau_(n-1)].
    """
    if len(resistances) != len(capacitances):
        raise ModelError("%d resistances for %d capacitances"
                         % (len(resistances), len(capacitances)))
    downstream = []
    total = 0.0
    for capacitance in reversed(capacitances):
        total += capacitance
        downstream.append(total)
    downstream.reverse()
    taus, tau = [], 0.0
    for resistance, load in zip(resistances, downstream):
        tau += resistance * load
        taus.append(tau)
    return taus


def wordline_taus(parameters, row_configs):
    """Elmore delay from the driver to each column of one row.

    C_k = C_wire + C_gate(configuration of the cell in column k)
    """
    loads = [parameters.segment_wire + named(parameters.access_gate, config, "access gate")
             for config in row_configs]
    return elmore([parameters.segment_resistance] * len(loads), loads)


def wordline_arrival(parameters, tau):
    """Wordline at a cell through VDD/2, opening and closing, from CLK.

    t = t_driver + ln 2 * tau, the 50 % point of a step through the line
    """
    return (parameters.wordline_rise + LN2 * tau, parameters.wordline_fall + LN2 * tau)


def cell_slew(slew, tau):
    """10 to 90 % time at a cell, the driver's edge and the line's in quadrature.

    t_cell = sqrt(t_driver^2 + (ln 9 * tau)^2)
    """
    return math.hypot(slew, LN9 * tau)


@dataclass(frozen=True)
class Pulse:
    """Wordline at one cell: linear edges through VDD/2 at opens and closes."""
    opens: float
    closes: float
    rise: float           # 0 to VDD time of the rising edge
    fall: float

    def corners(self, vdd):
        """(time, volts) corners of the trapezoid."""
        times = [self.opens - self.rise / 2, self.opens + self.rise / 2,
                 self.closes - self.fall / 2, self.closes + self.fall / 2]
        if times[2] < times[1]:
            # Pulse too short to reach VDD, so both edges meet at their crossing
            peak = (self.closes - self.opens + (self.rise + self.fall) / 2) / (self.rise + self.fall)
            middle = times[0] + peak * self.rise
            return [times[0], middle, times[3]], [0.0, peak * vdd, 0.0]
        return times, [0.0, vdd, vdd, 0.0]


def pulse_at(parameters, tau, open_end=False):
    """Wordline pulse at a cell whose line has Elmore delay tau.

    A linear edge with a 10 to 90 % time t spans t / 0.8 from 0 to VDD.
    With open_end the wordline stays high.
    """
    opens, closes = wordline_arrival(parameters, tau)
    if open_end:
        closes = HORIZON
    return Pulse(opens, closes, cell_slew(parameters.rise_slew, tau) / 0.8,
                 cell_slew(parameters.fall_slew, tau) / 0.8)


def cell_current(parameters, config, volts):
    """Read current at wordline levels, interpolated in the cell's table."""
    levels, amps = zip(*named(parameters.read_current, config, "read current"))
    return numpy.interp(volts, (0.0,) + levels, (0.0,) + amps, left=0.0, right=amps[-1])


def charge(parameters, config, pulse, until):
    """Charge drawn from the bitline by the cell up to a time.

    Q(t) = integral of I(V_wl(t')) dt' from the start of the pulse
    Returns the times and the charge at each.
    """
    times, volts = pulse.corners(parameters.vdd)
    begin = times[0]
    if until <= begin:
        return numpy.array([until]), numpy.zeros(1)
    grid = numpy.arange(begin, until + STEP, STEP)
    current = cell_current(parameters, config, numpy.interp(grid, times, volts))
    steps = 0.5 * (current[1:] + current[:-1]) * STEP
    return grid, numpy.concatenate(([0.0], numpy.cumsum(steps)))


def split_of_charge(parameters, drawn):
    """Bitline split for a drawn charge.

    dV = VDD * (1 - exp(-Q / (C_bl * VDD)))

    The read current falls as the line falls, here in proportion to the line
    voltage, so the split grows as Q / C_bl at first and never passes VDD.
    """
    return parameters.vdd * -numpy.expm1(-drawn / (parameters.bitline * parameters.vdd))


def charge_of_split(parameters, target):
    """Charge for a given split, the inverse of split_of_charge().

    Q = -C_bl * VDD * ln(1 - dV / VDD)
    """
    if not 0 < target < parameters.vdd:
        raise ModelError("a split of %r V cannot be reached at %g V" % (target, parameters.vdd))
    return -parameters.bitline * parameters.vdd * math.log1p(-target / parameters.vdd)


def split(parameters, config, pulse, when):
    """Bitline split at a time, for a cell under a wordline pulse."""
    _, drawn = charge(parameters, config, pulse, when)
    return float(split_of_charge(parameters, drawn[-1]))


def time_to_split(parameters, config, tau, target):
    """Time from the wordline at the driver to a split, the wordline held open.

    t such that Q(t) = Q(dV), less t_driver
    """
    pulse = pulse_at(parameters, tau, open_end=True)
    needed = charge_of_split(parameters, target)
    times, drawn = charge(parameters, config, pulse, HORIZON)
    index = int(numpy.searchsorted(drawn, needed))
    if index >= len(drawn):
        raise ModelError("%s never reaches a split of %.4g V" % (config, target))
    if index == 0:
        return times[0] - parameters.wordline_rise
    fraction = (needed - drawn[index - 1]) / (drawn[index] - drawn[index - 1])
    return times[index - 1] + fraction * STEP - parameters.wordline_rise


# ------------------------------------------------------------------------------
# Sensing
# ------------------------------------------------------------------------------

def resolution_time(fit, value):
    """SAE to Q for a split, linear in the log of the split.

    t = t_large + tau * ln(dV_large / dV),  tau = (t_small - t_large) / ln(dV_large / dV_small)

    Outside the two characterised splits the line is carried on.
    """
    if not value > 0:
        raise ModelError("no resolution time for a split of %r V" % value)
    tau = (fit.small_time - fit.large_time) / math.log(fit.large_split / fit.small_split)
    return fit.large_time + tau * math.log(fit.large_split / value)


def gaussian_tail(x):
    """Q(x) = P(N(0, 1) > x) = erfc(x / sqrt 2) / 2."""
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def log10_gaussian_tail(x):
    """log10 Q(x), carried past the range of a double by the asymptotic series.

    Q(x) ~ exp(-x^2 / 2) / (x sqrt(2 pi)) * (1 - 1/x^2 + 3/x^4)  for large x
    """
    if x < 30:
        return math.log10(gaussian_tail(x))
    series = 1 - 1 / x ** 2 + 3 / x ** 4
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10)


def failure_log10(split_value, sigma):
    """log10 of the probability that the offset exceeds the split.

    P = Q(dV / sigma_offset)
    """
    if not sigma > 0:
        raise ModelError("offset sigma %r is not positive" % sigma)
    return log10_gaussian_tail(split_value / sigma)


# ------------------------------------------------------------------------------
# One cell
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Read:
    row: int
    column: int
    config: str
    bit: int
    opens: float          # s from CLK, wordline at the cell
    closes: float
    split: float          # V at SAE
    read_delay: float     # s, wordline at the driver to a 6 sigma split
    access: float         # s, CLK to Q
    margin: float         # split over offset sigma
    failure_log10: float


def read(parameters, cell_map, row, column):
    """Read of one cell of the checkerboard, from the clock edge.

    t_access = t_SAE + t_resolve(dV(t_SAE))
    """
    if not (0 <= row < ROWS and 0 <= column < COLUMNS):
        raise ModelError("no cell at row %r, column %r" % (row, column))
    configs = cell_map[row]
    config = configs[column]
    bit = (pattern.checker(row) >> column) & 1
    tau = wordline_taus(parameters, configs)[column]
    pulse = pulse_at(parameters, tau)
    value = split(parameters, config, pulse, parameters.sense_enable)
    if value <= 0:
        raise ModelError("row %d, column %d: no split at SAE" % (row, column))
    target = SPLIT_SIGMAS * parameters.offset_sigma
    delay = time_to_split(parameters, config, tau, target)
    access = parameters.sense_enable + resolution_time(parameters.resolution[bit], value)
    return Read(row=row, column=column, config=config, bit=bit,
                opens=pulse.opens, closes=pulse.closes,
                split=value, read_delay=delay, access=access,
                margin=value / parameters.offset_sigma,
                failure_log10=failure_log10(value, parameters.offset_sigma))


def reads(parameters, cell_map):
    return [read(parameters, cell_map, row, column)
            for row in range(ROWS) for column in range(COLUMNS)]


def slowest(results):
    """Read with the longest access, ties to the farther column and the lower row."""
    if not results:
        raise ModelError("no reads to compare")
    return max(results, key=lambda result: (result.access, result.column, -result.row))


def array_failure_log10(results):
    """log10 of the probability that any cell of the array misreads.

    P_array = 1 - prod(1 - P_cell), close to the sum of P_cell when each is small
    """
    if not results:
        raise ModelError("no reads to combine")
    largest = max(result.failure_log10 for result in results)
    total = sum(10 ** (result.failure_log10 - largest) for result in results)
    return min(0.0, largest + math.log10(total))


# ------------------------------------------------------------------------------
# Standby leakage
# ------------------------------------------------------------------------------

def array_leakage(cell_leakage, cell_map):
    """Standby current of an array: the sum of its cells' currents.

    I_array = sum over cells of I_cell(configuration)
    """
    return sum(named(cell_leakage, config, "cell leakage")
               for row in cell_map for config in row)


def leakage_table(parameters, cell_map):
    """{temperature: (hybrid, all-lvt, ratio)} of the array in standby."""
    if not parameters.leakage:
        raise ModelError("no leakage parameters")
    reference = [["c0"] * COLUMNS for _ in range(ROWS)]
    table = {}
    for temp, cells in sorted(parameters.leakage.items()):
        hybrid = array_leakage(cells, cell_map)
        lvt = array_leakage(cells, reference)
        table[temp] = (hybrid, lvt, hybrid / lvt)
    return table


def periphery_leakage(parameters):
    """{temperature: standby current of the periphery}.

    I_periphery = I_controller_and_decoder + 16 * I_column

    I_column is one column's write driver and sense amplifier. The precharge
    current feeds the bitlines and is counted with the array.
    """
    if not parameters.periphery:
        raise ModelError("no periphery leakage parameters")
    return {temp: logic + COLUMNS * column
            for temp, (logic, column) in sorted(parameters.periphery.items())}


# ------------------------------------------------------------------------------
# Retention leakage
# ------------------------------------------------------------------------------

def retention_table(parameters, cell_map):
    """{temperature: (retention current, standby current, ratio)} of the array.

    I_retention = min(I_keeper(code), I_array)
    ratio       = I_retention / I_array

    In retention VCELL settles where the array draws what the keeper gives.
    A leak unit's subthreshold current hardly changes with VCELL once VDD -
    VCELL exceeds a few thermal voltages, so the keeper's current at the
    default code, header off, is the array's retention current. A keeper
    stronger than the array's standby holds VCELL near VDD, where the array
    draws its standby.
    """
    if not parameters.keeper:
        raise ModelError("no keeper parameters")
    if not parameters.leakage:
        raise ModelError("no leakage parameters")
    table = {}
    for temp, current in sorted(parameters.keeper.items()):
        if temp not in parameters.leakage:
            raise ModelError("no cell leakage at %g C for the retention ratio" % temp)
        standby = array_leakage(parameters.leakage[temp], cell_map)
        retained = min(current, standby)
        table[temp] = (retained, standby, retained / standby)
    return table


# ------------------------------------------------------------------------------
# Read SNM
# ------------------------------------------------------------------------------

def snm_bound(mean, sigma, sigmas=3):
    """Read SNM bound, mean - 3 sigma."""
    if not (math.isfinite(mean) and math.isfinite(sigma) and sigma >= 0):
        raise ModelError("no SNM bound from mean %r and sigma %r" % (mean, sigma))
    return mean - sigmas * sigma


def snm_yield_log10(mean, sigma, bound):
    """log10 of the share of cells whose read SNM falls below a bound.

    P = Q((mean - bound) / sigma)
    """
    if not sigma > 0:
        raise ModelError("SNM sigma %r is not positive" % sigma)
    return log10_gaussian_tail((mean - bound) / sigma)
