# ------------------------------------------------------------------------------
# waves.py          waveform files and threshold crossings
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy


class RunError(Exception):
    pass


def load(path, vectors, rows=10):
    """Time and vectors from a wrdata file of that many vectors."""
    path = Path(path)
    if not path.is_file():
        raise RunError("no waveform file %s" % path)
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RunError("unreadable waveform file %s: %s" % (path, error))
    if table.shape[1] != 2 * vectors or table.shape[0] < rows:
        raise RunError("waveform file %s has %d columns and %d rows, expected %d columns"
                       % (path, table.shape[1], table.shape[0], 2 * vectors))
    time = table[:, 0]
    if numpy.any(numpy.diff(time) <= 0):
        raise RunError("waveform file %s: time does not increase" % path)
    return time, table[:, 1::2]


def crossings(time, signal, level):
    """Times at which signal crosses level, with +1 for rising and -1 for falling."""
    above = signal > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    when = time[index] + fraction * (time[index + 1] - time[index])
    return when, numpy.where(above[index + 1], 1, -1)


def first_crossing(time, signal, level, rising, after, before):
    """First crossing of level in the given direction inside (after, before)."""
    when, sense = crossings(time, signal, level)
    chosen = (when > after) & (when < before) & (sense == (1 if rising else -1))
    if not numpy.any(chosen):
        raise RunError("no %s crossing of %.4g between %.4g and %.4g s"
                       % ("rising" if rising else "falling", level, after, before))
    return when[chosen][0]
