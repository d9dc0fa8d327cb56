"""Figures of the project's benches, from the tables their decks write into the run folder."""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

from reveille import butterfly, nodes, patterns, reads, schedule, sweeps
from reveille.waveform import MeasureError, first_crossing, load


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run to read")
    return pathlib.Path(folder)


def supply():
    try:
        value = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is missing or not a number") from None
    return value


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def schedule_reads(cycles):
    found = []
    previous = 0
    for n, cycle in enumerate(cycles):
        if not cycle.write:
            found.append(reads.Read(schedule.edge_time(n), cycle.data, previous))
            previous = cycle.data
    return found


def writes_after_reads(cycles):
    found = []
    last = None
    for n, cycle in enumerate(cycles):
        if not cycle.write:
            last = cycle.data
        elif last is not None:
            found.append((schedule.edge_time(n), last))
    return found


def access_run(table, cycles, with_access, probes=()):
    signals = load(run_folder() / table, required=["time", "v(clk)"] + [f"v(q{i})" for i in range(4)] + list(probes))
    verdict = reads.judge_reads(signals, schedule_reads(cycles), supply(), schedule.PERIOD)
    print_figure("bits_correct", verdict.bits_correct)
    held = reads.writes_holding_q(signals, writes_after_reads(cycles), supply(), schedule.PERIOD)
    print_figure("writes_q_held", held)
    if with_access:
        for access in verdict.access:
            print_figure("access_ns", access * 1e9)
    if with_access and verdict.errors:
        raise MeasureError("; ".join(verdict.errors))
    return signals


# stages of the access path, each from the previous line's crossing, with the edge it takes
STAGES = [
    ("stage_wlen_ns", nodes.macro("wlen"), True),
    ("stage_word_line_ns", nodes.word_line(0), True),
    ("stage_trip_ns", nodes.replica("rbl"), False),
    ("stage_sae_ns", nodes.macro("sae"), True),
]


def access_stages(signals, edge, vdd):
    """Times along the access path of the first read, word 1 in row 0, against the budget's lines."""
    time = signals["time"]
    start = first_crossing(time, signals["v(clk)"], vdd / 2, True, edge - 0.25 * schedule.PERIOD,
                           edge + 0.25 * schedule.PERIOD)
    previous = start
    for name, vector, rising in STAGES:
        when = first_crossing(time, signals[vector], vdd / 2, rising, previous, start + schedule.PERIOD / 2)
        if math.isnan(when):
            raise MeasureError(f"no {'rising' if rising else 'falling'} edge of {vector} after the first read's clock")
        print_figure(name, (when - previous) * 1e9)
        previous = when


def checkerboard():
    cycles = patterns.checkerboard_cycles()
    signals = access_run("checkerboard.txt", cycles, with_access=True, probes=[v for _, v, _ in STAGES])
    first_read = next(n for n, cycle in enumerate(cycles) if not cycle.write)
    access_stages(signals, schedule.edge_time(first_read), supply())


def address():
    access_run("address.txt", patterns.address_cycles(), with_access=False)


def window(signals, start, stop):
    time = signals["time"]
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the run does not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return (time >= start) & (time <= stop)


def margins():
    probes = ["v(x)", "v(q)", "v(qb)", "v(bl_write)", "v(blb_write)", "v(xclosed.q)", "v(xclosed.qb)"]
    signals = load(run_folder() / "margins.txt", required=["time"] + probes)
    read = window(signals, *sweeps.read_window())
    rsnm = butterfly.static_noise_margin(signals["v(x)"][read], signals["v(q)"][read], signals["v(qb)"][read])

    ramps = [(signals[f"v({name})"], start, stop)
             for name, (start, stop) in zip(["bl_write", "blb_write"], sweeps.write_windows())]
    margin = butterfly.write_margin(signals["time"], signals["v(xclosed.q)"], signals["v(xclosed.qb)"], ramps)

    print_figure("rsnm_mv", rsnm * 1e3)
    print_figure("wm_mv", margin * 1e3)


def hold():
    read = load(run_folder() / "hold.txt", required=["v(x)", "v(q)", "v(qb)"])
    print_figure("snm_mv", butterfly.static_noise_margin(read["v(x)"], read["v(q)"], read["v(qb)"]) * 1e3)


def array_reads():
    """Each read of the array bench with its WLEN edge, expected word and the word read before it."""
    found = []
    previous = 0
    for n, cycle in enumerate(patterns.ARRAY_CYCLES):
        if not cycle.write:
            found.append(reads.Read(schedule.array_start(n) + schedule.ARRAY_WLEN_ON, cycle.data, previous))
            previous = cycle.data
    return found


def array_rw():
    outputs = [f"v(out{i})" for i in range(4)]
    signals = load(run_folder() / "array_rw.txt", required=["time", "v(wlen)"] + outputs)
    verdict = reads.judge_reads(signals, array_reads(), supply(), schedule.ARRAY_PERIOD,
                                clock="v(wlen)", output="v(out{})")
    print_figure("bits_correct", verdict.bits_correct)
    for error in verdict.errors:
        print(f"array_rw: {error}", file=sys.stderr)


COMMANDS = {"checkerboard": checkerboard, "address": address, "margins": margins, "hold": hold,
            "array_rw": array_rw}


def run_command(commands, argv=None, description=__doc__):
    """Runs one bench's figures by name, and turns a measurement error into exit status 1."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("bench", choices=sorted(commands))
    args = parser.parse_args(argv)
    try:
        commands[args.bench]()
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return run_command(COMMANDS, argv)


if __name__ == "__main__":
    sys.exit(main())
