"""Access sequences of the whole-macro benches."""

from dataclasses import dataclass

WORDS = 64
WORD_MASK = 0xF


@dataclass(frozen=True)
class Cycle:
    write: bool
    address: int
    data: int


def bit(value, index):
    return (value >> index) & 1


def checkerboard_word(address, inverse=False):
    """(row + column) mod 2 in every cell, so word A is 0xF when A[2] xor A[0] is 1."""
    one = bit(address, 2) ^ bit(address, 0) ^ int(inverse)
    return WORD_MASK if one else 0


def address_word(address):
    """{A[3], A[2], A[1] xor A[5], A[0] xor A[4]}, so aliased addresses hold different data."""
    return (bit(address, 3) << 3 | bit(address, 2) << 2
            | (bit(address, 1) ^ bit(address, 5)) << 1 | (bit(address, 0) ^ bit(address, 4)))


def toggling_order(group_order):
    return [base + offset for base in range(0, WORDS, 8) for offset in group_order]


# Q resets to 0, so the first checkerboard read must return 0xF: the first phase reads
# each group of eight as 1, 0, 3, 2, 4, 5, 6, 7 and the inverse phase as 0, 1, 2, 3, 5, 4, 7, 6.
# Both orders make Q change on every read, so every read has an access edge.
CHECKERBOARD_ORDER = toggling_order([1, 0, 3, 2, 4, 5, 6, 7])
INVERSE_ORDER = toggling_order([0, 1, 2, 3, 5, 4, 7, 6])


def checkerboard_cycles():
    cycles = [Cycle(True, a, checkerboard_word(a)) for a in range(WORDS)]
    cycles += [Cycle(False, a, checkerboard_word(a)) for a in CHECKERBOARD_ORDER]
    cycles += [Cycle(True, a, checkerboard_word(a, inverse=True)) for a in range(WORDS)]
    cycles += [Cycle(False, a, checkerboard_word(a, inverse=True)) for a in INVERSE_ORDER]
    return cycles


def address_cycles():
    cycles = [Cycle(True, a, address_word(a)) for a in range(WORDS)]
    cycles += [Cycle(False, a, address_word(a)) for a in range(WORDS)]
    return cycles


def expected_reads(cycles):
    """(cycle index, expected word) of every read."""
    return [(n, c.data) for n, c in enumerate(cycles) if not c.write]


def array_address(row, select):
    return row << 2 | select


# The array bench writes row 3 at column address 1 and row 12 at column address 2 with
# alternating bits, reads both back, then writes and reads the inverse. Every bit group so holds
# and returns both values, and every sense-latch output changes on every read after the first.
ARRAY_CYCLES = [
    Cycle(True, array_address(3, 1), 0x5),
    Cycle(True, array_address(12, 2), 0xA),
    Cycle(False, array_address(3, 1), 0x5),
    Cycle(False, array_address(12, 2), 0xA),
    Cycle(True, array_address(3, 1), 0xA),
    Cycle(True, array_address(12, 2), 0x5),
    Cycle(False, array_address(12, 2), 0x5),
    Cycle(False, array_address(3, 1), 0xA),
]
