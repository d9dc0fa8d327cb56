"""The trim command bench: every sense-enable code read in one macro run, and the code a die ships with."""

import math
import pathlib
import subprocess
import sys

from reveille import deck as benches
from reveille import nodes, patterns, schedule, trim
from reveille.signoff_run import environment
from reveille.waveform import MeasureError, first_crossing, load, value_at

ROOT = pathlib.Path(__file__).resolve().parent.parent

DECK = "trim.sp"
TABLE = "trim.txt"
LOG = "trim.log"

# word 1 holds 0xF and word 0 holds 0x0 in the checkerboard, so Q toggles on every read
READ_WORDS = [1, 0]
BITS = 4


def columns(address):
    return [4 * b + (address & 3) for b in range(BITS)]


def read_cycles():
    return [patterns.Cycle(False, address, patterns.checkerboard_word(address))
            for _ in range(trim.CODES) for address in READ_WORDS]


def code_change_time(code):
    # TRIM moves while CLK is low in the cycle before the code's first read
    return schedule.edge_time(code * len(READ_WORDS)) - schedule.PERIOD / 4


def trim_waves():
    waves = {}
    for i in range(3):
        steps = [(code_change_time(code), benches.high(patterns.bit(code, i))) for code in range(1, trim.CODES)]
        waves[f"trim{i}"] = benches.pwl(steps, "0")
    return waves


def bit_lines():
    found = sorted({c for address in READ_WORDS for c in columns(address)})
    return [nodes.bit_line(c) for c in found] + [nodes.bit_line_bar(c) for c in found]


def probes():
    return (["v(clk)"] + [f"v(q{i})" for i in range(BITS)] + [nodes.macro("rbl_trip"), nodes.macro("sae")]
            + bit_lines())


def deck(header, netlist, vdd):
    cycles = read_cycles()
    steps = benches.input_waves(cycles)
    waves = {name: benches.pwl(level_steps, "0") for name, level_steps in steps.items()}
    presets = benches.cell_presets(patterns.checkerboard_word, f"{vdd:g}")
    lines = benches.macro("trim: sense-enable codes 0 to 7 on the checkerboard, two reads each at 50 MHz",
                          waves, benches.clock_source(schedule.FIRST_EDGE, len(cycles)), trim_code=0,
                          extra=["* checkerboard preset"] + presets)

    # the hierarchy is included by absolute path, since the deck runs in the run folder, and the
    # array comes extracted in the netlist, so its schematic is left out
    title, rest = lines[0], [line for line in lines[1:]
                             if line not in (benches.GENERATED, ".include ../circuits/array.spice")]
    rest = [f".include {ROOT / 'circuits' / line.split('/')[-1]}" if line.startswith(".include ../circuits/")
            else line for line in rest]

    for name, wave in trim_waves().items():
        prefix = f"VSOURCE_{name} "
        found = [n for n, line in enumerate(rest) if line.startswith(prefix)]
        if len(found) != 1:
            raise MeasureError(f"the macro bench text has {len(found)} sources for {name}, one expected")
        rest[found[0]] = f"VSOURCE_{name} source_{name} 0 {wave}"

    stop = schedule.stop_time(len(cycles))
    saved = " ".join(probes())
    return ([title, f".include {header}", f".include {netlist}"] + rest
            + [".control", "set wr_singlescale", "set wr_vecnames", f"save {saved}",
               f"tran 20p {benches.ns(stop)} 0 {benches.ns(benches.MAX_STEP)}",
               f"wrdata {TABLE} {saved}", benches.RUN_TIME, ".endc", ".end"])


def simulate(folder, vdd):
    text = deck(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), vdd)
    (folder / DECK).write_text("\n".join(text) + "\n")
    table = folder / TABLE
    if table.exists():
        table.unlink()
    with open(folder / LOG, "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(folder / DECK)], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}, see {folder / LOG}")
    signals = load(table, required=["time"] + probes())
    stop = schedule.stop_time(len(read_cycles()))
    if signals["time"][-1] < stop - schedule.PERIOD / 2:
        raise MeasureError(f"the run stopped at {signals['time'][-1] * 1e9:.2f} ns of {stop * 1e9:.2f} ns")
    return signals


def rising(signals, name, level, start, stop, what):
    when = first_crossing(signals["time"], signals[name], level, True, start, stop)
    if math.isnan(when):
        raise MeasureError(f"{what}: {name} does not rise through {level:.3g} V "
                           f"between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return when


def split(signals, address, when):
    time = signals["time"]
    return min(abs(value_at(time, signals[nodes.bit_line(c)], when) - value_at(time, signals[nodes.bit_line_bar(c)], when))
               for c in columns(address))


def judge(signals, vdd):
    """Per code, the words read and the smallest splits at the replica trip and at SAE."""
    time = signals["time"]
    half = vdd / 2
    read_words, trip_splits, sae_splits = [], [], []
    for code in range(trim.CODES):
        words, at_trip, at_sae = [], [], []
        for n, address in enumerate(READ_WORDS):
            cycle = code * len(READ_WORDS) + n
            what = f"code {code}, read of word {address}"
            edge = schedule.edge_time(cycle)
            clock = rising(signals, "v(clk)", half, edge - schedule.PERIOD / 4, edge + schedule.PERIOD / 4, what)
            window = clock + schedule.PERIOD / 2
            trip = rising(signals, nodes.macro("rbl_trip"), half, clock, window, what)
            sae = rising(signals, nodes.macro("sae"), half, clock, window, what)
            at_trip.append(split(signals, address, trip))
            at_sae.append(split(signals, address, sae))
            sample = clock + 0.95 * schedule.PERIOD
            words.append(sum(int(value_at(time, signals[f"v(q{i})"], sample) > half) << i for i in range(BITS)))
        read_words.append(words)
        trip_splits.append(min(at_trip))
        sae_splits.append(min(at_sae))
    return read_words, trip_splits, sae_splits


def main():
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        try:
            vdd = float(environment("SIGNOFF_VDD"))
        except ValueError:
            raise MeasureError("SIGNOFF_VDD is not a number") from None
        signals = simulate(folder, vdd)
        read_words, trip_splits, sae_splits = judge(signals, vdd)
        expected = [[patterns.checkerboard_word(address) for address in READ_WORDS] for _ in range(trim.CODES)]
        passes = trim.code_passes(expected, read_words)

        for code in range(trim.CODES):
            print(f"split_trip_c{code}_mv = {trip_splits[code] * 1e3:.6g}")
            print(f"split_sae_c{code}_mv = {sae_splits[code] * 1e3:.6g}")
        print(f"trim pass map {trim.pass_map_text(passes)} (codes 0 to 7)", file=sys.stderr)

        code = trim.shipped_code(passes)
        print(f"code = {code}")
        print(f"split_mv = {sae_splits[code] * 1e3:.6g}")
    except MeasureError as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
