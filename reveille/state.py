"""Figures of the retention, wake-up and supply-current benches, from the tables their decks write."""

import math
import sys

import numpy as np

from reveille import nodes, patterns, reads, schedule
from reveille.post import print_figure, run_command, run_folder, supply
from reveille.waveform import MeasureError, first_crossing, load, value_at

ROWS = 16
COLUMNS = 16

# retention windows, the figure from the last and the settling check against the one before
RETENTION_WINDOW = 10e-9
SETTLED_CHANGE = 0.10

RETENTION_STOP = 60e-9

# wake timing: PD falls and VDDA starts its ramp at the release, the first edge comes t_PDCK later
WAKE_RELEASE = 5e-9
VDDA_RAMP = 5e-9
T_PDCK = 12e-9
WAKE_TAIL = 8e-9
WAKE_WORD = 1

# supply-current run
# the first edge comes soon after the preset, since the warm-up cycles settle the control latches
POWER_FIRST_EDGE = 20e-9
POWER_WARM_UP = 4
POWER_MEASURED = 8
# read and write addresses of each pair, so that reads return 0xF and 0x0 in turn and Q toggles
POWER_PAIRS = [(1, 0), (2, 3), (4, 5), (7, 6), (9, 8), (10, 11)]


def power_cycles():
    """Alternating reads and writes from the preset checkerboard, each write storing the inverse of its word."""
    held = {address: patterns.checkerboard_word(address) for address in range(patterns.WORDS)}
    cycles = []
    for read, write in POWER_PAIRS:
        cycles.append(patterns.Cycle(False, read, held[read]))
        held[write] ^= patterns.WORD_MASK
        cycles.append(patterns.Cycle(True, write, held[write]))
    return cycles


def current(signals, source):
    """Current drawn from a supply source, positive out of its plus terminal.

    ngspice names a branch current either i(name) or name#branch in a wrdata header."""
    for name in (f"i({source})", f"{source}#branch"):
        if name in signals:
            return -signals[name]
    raise MeasureError(f"no current of {source} in the table")


def mean_over(time, value, start, stop):
    """Time-weighted mean over a window, since the steps of a transient are not even."""
    if start < time[0] or stop > time[-1] or not stop > start:
        raise MeasureError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the run, "
                           f"which covers {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def settled_mean(time, value, what):
    end = float(time[-1])
    last = mean_over(time, value, end - RETENTION_WINDOW, end)
    before = mean_over(time, value, end - 2 * RETENTION_WINDOW, end - RETENTION_WINDOW)
    scale = max(abs(last), abs(before))
    if scale == 0 or abs(last - before) > SETTLED_CHANGE * scale:
        raise MeasureError(f"{what} has not settled: {before * 1e6:.4g} uA then {last * 1e6:.4g} uA "
                           f"over the last two {RETENTION_WINDOW * 1e9:.0f} ns windows")
    return last


def retention():
    path = run_folder() / "retention.txt"
    signals = load(path, required=["time"])
    time = signals["time"]
    array = settled_mean(time, current(signals, "vvdda"), "the array-rail current")
    periphery = settled_mean(time, current(signals, "vvdd"), "the VDD current")
    print_figure("iarray_ua", array * 1e6)
    print_figure("ivdd_ua", periphery * 1e6)


def preset_bit(column, row):
    """The checkerboard value of the cell, from the word that owns it."""
    address = row << 2 | column % 4
    return patterns.bit(patterns.checkerboard_word(address), column // 4)


def wake():
    vdd = supply()
    half = vdd / 2
    folder = run_folder()
    word_lines = [nodes.replica("rwl")] + [nodes.word_line(row) for row in range(ROWS)]
    outputs = [f"v(q{i})" for i in range(4)]
    signals = load(folder / "wake.txt", required=["time", "v(pd)", "v(clk)", nodes.macro("vddp")]
                   + outputs + word_lines)
    cells = [nodes.cell_node(column, row) for column in range(COLUMNS) for row in range(ROWS)]
    held = load(folder / "wake_cells.txt", required=["time"] + cells)
    time = signals["time"]

    release = first_crossing(time, signals["v(pd)"], half, False, 0, time[-1])
    if math.isnan(release):
        raise MeasureError("PD never falls through VDD/2")
    edge = first_crossing(time, signals["v(clk)"], half, True, release, time[-1])
    if math.isnan(edge):
        raise MeasureError("no rising CLK edge after PD falls")
    before = time <= edge
    peak = max(float(signals[name][before].max()) for name in word_lines)
    vddp = value_at(time, signals[nodes.macro("vddp")], release)

    end = float(held["time"][-1])
    kept = 0
    for column in range(COLUMNS):
        for row in range(ROWS):
            level = value_at(held["time"], held[nodes.cell_node(column, row)], end)
            kept += int((level > half) == bool(preset_bit(column, row)))

    problems = []
    if kept < ROWS * COLUMNS:
        problems.append(f"{ROWS * COLUMNS - kept} cells lost their value")
    rises = []
    for index, name in enumerate(outputs):
        wanted = patterns.bit(patterns.checkerboard_word(WAKE_WORD), index)
        early = first_crossing(time, signals[name], half, True, time[0], edge)
        if not math.isnan(early):
            problems.append(f"Q{index} rises at {early * 1e9:.2f} ns, before the first CLK edge")
        rise = first_crossing(time, signals[name], half, True, edge, time[-1])
        final = value_at(time, signals[name], float(time[-1]))
        if (final > half) != bool(wanted):
            problems.append(f"Q{index} reads {int(final > half)} where word {WAKE_WORD} holds {wanted}")
        elif not wanted:
            continue
        elif math.isnan(rise):
            problems.append(f"Q{index} has no rising edge after the first CLK edge")
        else:
            rises.append(rise)

    print_figure("cells_kept", kept)
    print_figure("wl_peak_mv", peak * 1e3)
    print_figure("vddp_release_mv", vddp * 1e3)
    # a failed read prints no wake_ns, so that wake_up fails while cells_kept is still judged
    if problems:
        print("wake: no wake-up figure, " + "; ".join(problems), file=sys.stderr)
        return
    if not rises:
        raise MeasureError(f"word {WAKE_WORD} has no bit that rises, so there is no wake-up edge")
    print_figure("wake_ns", (max(rises) - release) * 1e9)


def power_reads():
    """Every read, judged on its level alone, since this bench needs a working macro and no access edge."""
    return [reads.Read(POWER_FIRST_EDGE + n * schedule.PERIOD, cycle.data, cycle.data)
            for n, cycle in enumerate(power_cycles()) if not cycle.write]


# precharge counts as off once PRE_B is within a tenth of VDD of the rail, and a write as started
# once WDEN has risen a tenth of VDD
PRECHARGE_OFF = 0.9
WRITE_STARTED = 0.1


def write_gap(signals, cycles, vdd):
    """Least time from PRE_B reaching 90 % of VDD to WDEN reaching 10 % of VDD over the writes.

    A negative gap means that a write driver pulled a bit line while precharge was still on."""
    time = signals["time"]
    gaps = []
    for n, cycle in enumerate(cycles):
        if not cycle.write:
            continue
        edge = POWER_FIRST_EDGE + n * schedule.PERIOD
        stop = edge + schedule.PERIOD / 2
        precharge_off = first_crossing(time, signals[nodes.macro("pre_b")], PRECHARGE_OFF * vdd, True, edge, stop)
        write_start = first_crossing(time, signals[nodes.macro("wden")], WRITE_STARTED * vdd, True, edge, stop)
        if math.isnan(precharge_off) or math.isnan(write_start):
            raise MeasureError(f"write cycle {n}: PRE_B or WDEN does not rise within half a period of its edge")
        gaps.append(write_start - precharge_off)
    if not gaps:
        raise MeasureError("the run holds no write")
    return min(gaps)


def power():
    vdd = supply()
    signals = load(run_folder() / "power.txt", required=["time", "v(clk)", nodes.macro("pre_b"), nodes.macro("wden")]
                   + [f"v(q{i})" for i in range(4)])
    time = signals["time"]
    expected = power_reads()
    verdict = reads.judge_reads(signals, expected, vdd, schedule.PERIOD)
    if verdict.bits_correct != 4 * len(expected):
        raise MeasureError(f"{verdict.bits_correct} of {4 * len(expected)} bits read right, "
                           "so the current is not that of a working macro")
    start = POWER_FIRST_EDGE + POWER_WARM_UP * schedule.PERIOD
    stop = start + POWER_MEASURED * schedule.PERIOD
    drawn = current(signals, "vvdd") + current(signals, "vvdda")
    print_figure("idd_ua", mean_over(time, drawn, start, stop) * 1e6)
    print_figure("write_gap_ns", write_gap(signals, power_cycles(), vdd) * 1e9)


COMMANDS = {"retention": retention, "wake": wake, "power": power}


def main(argv=None):
    return run_command(COMMANDS, argv, __doc__)


if __name__ == "__main__":
    sys.exit(main())
