"""Judging the reads of a whole-macro run: the bit checker and the access-edge finder."""

import math
from dataclasses import dataclass

from reveille.patterns import bit
from reveille.waveform import MeasureError, first_crossing, value_at


@dataclass
class Read:
    edge: float
    expected: int
    previous: int


@dataclass
class Verdict:
    bits_correct: int
    access: list
    errors: list


def judge_reads(signals, reads, vdd, period, bits=4, clock="v(clk)", output="v(q{})"):
    """Bits right at the end of each read's cycle, and each read's clock-to-Q time.

    A bit that should change and has no edge in its cycle is an error, never a figure."""
    if not reads:
        raise MeasureError("no reads to judge")
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} is not positive")
    time = signals["time"]
    half = vdd / 2
    bits_correct = 0
    access = []
    errors = []
    for number, read in enumerate(reads):
        clock_edge = first_crossing(time, signals[clock], half, True, read.edge - 0.25 * period,
                                    read.edge + 0.25 * period)
        if math.isnan(clock_edge):
            raise MeasureError(f"read {number}: no rising clock edge near {read.edge * 1e9:.2f} ns")
        stop = clock_edge + 0.95 * period
        worst = -math.inf
        missing = False
        for index in range(bits):
            q = signals[output.format(index)]
            wanted = bit(read.expected, index)
            level = value_at(time, q, stop)
            bits_correct += int((level > half) == bool(wanted))
            if wanted == bit(read.previous, index):
                continue
            edge = first_crossing(time, q, half, bool(wanted), clock_edge, stop)
            if math.isnan(edge):
                errors.append(f"read {number} at {clock_edge * 1e9:.2f} ns: Q{index} should "
                              f"{'rise' if wanted else 'fall'} and has no edge")
                missing = True
                continue
            worst = max(worst, edge - clock_edge)
        # a read with a missing edge gives no access figure, since the slowest bit is unknown
        if missing:
            continue
        if worst == -math.inf:
            errors.append(f"read {number} at {clock_edge * 1e9:.2f} ns: no bit changes, so no access time")
        else:
            access.append(worst)
    return Verdict(bits_correct, access, errors)


def writes_holding_q(signals, writes, vdd, period, bits=4, output="v(q{})"):
    """How many writes leave Q at the word of the last read, judged at the end of each write cycle.

    writes holds (clock edge, last read word) for every write that follows a read."""
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} is not positive")
    time = signals["time"]
    held = 0
    for edge, word in writes:
        stop = edge + 0.95 * period
        levels = [value_at(time, signals[output.format(index)], stop) > vdd / 2 for index in range(bits)]
        held += int(all(level == bool(bit(word, index)) for index, level in enumerate(levels)))
    return held
