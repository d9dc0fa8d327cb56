"""The write-time command bench: the least CLK high time at which a write still flips its cells."""

import math
import pathlib
import sys

from reveille import control_bench as bench
from reveille import input_timing
from reveille.bisection import Search
from reveille.timing_checks import Event, Quiet, Settles, Verdict, evaluate
from reveille.waveform import MeasureError, first_crossing

FIRST_EDGE = 3e-9
STEPS = 7
# 0.64 ns wide, so seven steps leave 5 ps
HIGH_RANGE = (0.06e-9, 0.70e-9)
# The clock source ramps in 50 ps here, because at ff_085C_1v98 a write still passed at the
# shortest pulse that 100 ps ramps allow. The pin's edges come from the driver either way.
CLOCK_EDGE = 50e-12
# the cells must hold their new value this long after the clock falls
SETTLE = 5e-9
# word (0, 0) holds 0x5, so a write of 0xA flips two cells up and two down
ROW = 0
COLUMN = 0


def write_access(contents):
    return bench.Access(True, True, ROW, COLUMN, input_timing.word(contents, ROW, COLUMN) ^ 0xF)


def waves(access, high_time):
    found = {"clk": bench.pwl([(FIRST_EDGE, 1), (FIRST_EDGE + high_time, 0)], 0, CLOCK_EDGE)}
    for name, level in access.levels().items():
        found[name] = bench.pwl([], level)
    return found


def probes():
    return ["v(clk)", f"v(wl{ROW})"] + bench.cell_nodes()


def settled_time(high_time):
    return FIRST_EDGE + high_time + SETTLE


def stop_time(high_time):
    return settled_time(high_time) + 0.2e-9


def judge(signals, vdd, contents, access, end):
    """Verdict and CLK high time at the pin. Each written cell flips and keeps its value once the word line is off."""
    time = signals["time"]
    half = vdd / 2
    clock = first_crossing(time, signals["v(clk)"], half, True, 0.0, end)
    clock_fall = first_crossing(time, signals["v(clk)"], half, False, clock, end)
    if math.isnan(clock) or math.isnan(clock_fall):
        return Verdict(False, ["the clock pulse does not reach VDD/2 at the pin"]), math.nan

    # the keeping window opens once the word line has fallen below 10 % of VDD
    word_line = signals[f"v(wl{ROW})"]
    off = first_crossing(time, word_line, vdd * input_timing.WORD_LINE_OFF, False, clock, end)
    if math.isnan(off):
        off = clock_fall
    checks = []
    written = set()
    for b in range(bench.BITS):
        place = (ROW, bench.physical_column(b, COLUMN))
        want = bool((access.data >> b) & 1)
        node = bench.cell_node(*place)
        written.add(place)
        checks += [Event(f"cell {b}", node, want, clock, end), Quiet(node, want, max(off, clock_fall), end),
                   Settles(node, want, end)]
    for place in sorted(contents):
        if place not in written:
            checks.append(Quiet(bench.cell_node(*place), bool(contents[place]), clock, end))
    return evaluate(checks, signals, vdd, clock), clock_fall - clock


def main():
    try:
        folder = pathlib.Path(bench.environment("SIGNOFF_DIR"))
        vdd = bench.supply()
        contents = input_timing.preset_contents([])
        access = write_access(contents)
        low, high = HIGH_RANGE
        found = Search("write_clk_high", low, high, STEPS)
        for step in range(1, STEPS + 1):
            high_time = found.candidate()
            stop = stop_time(high_time)
            nodes = probes()
            lines = bench.deck(f"write time: CLK high for {high_time * 1e9:.4f} ns",
                               bench.environment("SIGNOFF_HEADER"), bench.environment("SIGNOFF_NETLIST"),
                               waves(access, high_time), contents, nodes, stop, f"write_{step}.txt")
            signals = bench.simulate(folder, f"write_{step}", lines, nodes, stop)
            verdict, applied = judge(signals, vdd, contents, access, settled_time(high_time))
            found.record(verdict.passed, applied)
            if not verdict.passed:
                print(f"write_time: step {step}, CLK high {high_time * 1e9:.4f} ns at the source: {verdict.reasons[0]}",
                      file=sys.stderr)
        print(f"write_time: {found.trace()}", file=sys.stderr)
        print(f"write_clk_high_ns = {found.result() * 1e9:.6g}")
    except MeasureError as error:
        print(f"write_time: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
