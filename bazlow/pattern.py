# ------------------------------------------------------------------------------
# pattern.py          checkerboard march of the macro testbench
# ------------------------------------------------------------------------------

from dataclasses import dataclass

WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1


def checker(word):
    """Checkerboard word: bit b of word k is (k + b) mod 2."""
    return sum(((word + bit) % 2) << bit for bit in range(BITS))


@dataclass(frozen=True)
class Cycle:
    kind: str           # "reset", "write" or "read"
    address: int = 0
    data: int = 0       # written data, or the data a read must return
    window: bool = False  # part of the alternating stretch that power is taken over


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

def sequence():
    """The macro testbench's cycles.

    The checkerboard is written to every word, then an ascending pass reads
    each word and writes its inverse one read later, then a descending pass
    reads each inverse and writes the checkerboard back. Every read returns the
    inverse of the read before it, every read follows an access whose data is
    its inverse, and each pass reads a word before it is overwritten, so an
    address that aliases another fails.
    """
    cycles = [Cycle("reset"), Cycle("reset")]

    # checkerboard into every word
    for word in range(WORDS):
        cycles.append(Cycle("write", word, checker(word)))

    # ascending: read old, invert one read behind
    order = list(range(WORDS))
    cycles += _pass(order, lambda word: checker(word), lambda word: checker(word) ^ MASK)

    # descending: read inverse, restore one read behind
    order = list(reversed(range(WORDS)))
    cycles += _pass(order, lambda word: checker(word) ^ MASK, lambda word: checker(word))
    return cycles


def _pass(order, old, new):
    cycles = [Cycle("read", order[0], old(order[0])), Cycle("read", order[1], old(order[1]))]
    for index in range(2, len(order)):
        cycles.append(Cycle("write", order[index - 2], new(order[index - 2]), True))
        cycles.append(Cycle("read", order[index], old(order[index]), True))
    # the last two words are written in reverse so that the next read follows inverse data
    cycles.append(Cycle("write", order[-1], new(order[-1])))
    cycles.append(Cycle("write", order[-2], new(order[-2])))
    return cycles


# ------------------------------------------------------------------------------
# Behaviour
# ------------------------------------------------------------------------------

def replay(cycles, rows=lambda address: [address]):
    """Reads of a memory whose address decoder maps an address to rows.

    Returns one (cycle index, expected, returned) tuple per read. A read of
    several rows returns the AND of their words and a read of none returns
    all ones, the values a precharged bitline pair gives.
    """
    memory = [0] * WORDS
    reads = []
    for index, cycle in enumerate(cycles):
        selected = rows(cycle.address)
        if cycle.kind == "write":
            for row in selected:
                memory[row] = cycle.data
        elif cycle.kind == "read":
            value = MASK
            for row in selected:
                value &= memory[row]
            reads.append((index, cycle.data, value))
    return reads


def resume(cycles):
    """Index of the cycle that follows the retention interval: the first read.

    The checkerboard is then in every word and none of it has been read yet.
    """
    for index, cycle in enumerate(cycles):
        if cycle.kind == "read":
            return index
    raise ValueError("the sequence has no read")


def retained_reads(cycles):
    """Indices of the reads after retention of words not written since."""
    written = set()
    reads = []
    for index in range(resume(cycles), len(cycles)):
        cycle = cycles[index]
        if cycle.kind == "write":
            written.add(cycle.address)
        elif cycle.kind == "read" and cycle.address not in written:
            reads.append(index)
    return reads


def reset_q():
    """The value the output latches start from: the inverse of the first read."""
    first = next(cycle for cycle in sequence() if cycle.kind == "read")
    return first.data ^ MASK
