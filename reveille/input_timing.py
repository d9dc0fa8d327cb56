"""The input timing command bench: setup and hold of each input group on the control block with its loads."""

import math
import pathlib
import sys
from dataclasses import dataclass

from reveille import control_bench as bench
from reveille import schedule
from reveille.bisection import Search
from reveille.timing_checks import Event, Quiet, Settles, Steady, evaluate
from reveille.waveform import MeasureError, first_crossing

PERIOD = schedule.PERIOD
HALF = PERIOD / 2
FIRST_EDGE = 12e-9
STEPS = 7
# each search starts from a bracket 2.56 ns wide, so seven steps leave 20 ps
SETUP_RANGE = (-1.0e-9, 1.56e-9)
HOLD_RANGE = (-1.0e-9, 1.56e-9)
# trials in one ngspice run, each in a cycle of its own
BATCH = 5
# a word line counts as off below this share of VDD
WORD_LINE_OFF = 0.1

KINDS = ("setup", "hold")

PINS = {
    "ce": ["ce"],
    "we": ["we"],
    "a_row": ["a2", "a3", "a4", "a5"],
    "a_col": ["a0", "a1"],
    "d": [f"d{i}" for i in range(bench.BITS)],
}

# each latch's output and its complement inside control
LATCHES = {
    "ce": [("v(xcontrol.ce_l)", "v(xcontrol.ce_l_b)")],
    "we": [("v(xcontrol.we_l)", "v(xcontrol.we_l_b)")],
    "a_row": [(f"v(ra{i})", f"v(xcontrol.ra_b{i})") for i in range(4)],
    "a_col": [(f"v(xcontrol.col{i})", f"v(xcontrol.col_b{i})") for i in range(2)],
    "d": [(f"v(dw{i})", f"v(xcontrol.dw_b{i})") for i in range(bench.BITS)],
}

# The word that each trial's access reaches at each level of its group. No two trials of one run
# share a word, so a trial that fails and writes where it should not leaves the others' words alone.
WORDS = {
    ("ce", True): {0: (0, 0), 1: (0, 0)},
    ("ce", False): {0: (0, 1), 1: (0, 1)},
    ("we", True): {0: (0, 2), 1: (0, 2)},
    ("we", False): {0: (15, 2), 1: (15, 2)},
    ("a_row", True): {0: (0, 3), 1: (15, 3)},
    ("a_row", False): {0: (0, 1), 1: (15, 1)},
    ("a_col", True): {0: (0, 0), 1: (0, 3)},
    ("a_col", False): {0: (15, 0), 1: (15, 3)},
    ("d", True): {0: (0, 2), 1: (0, 2)},
    ("d", False): {0: (15, 2), 1: (15, 2)},
}
# every word but those of the D trials starts at 0x5, so a write of its inverse flips two cells each way
PRESET_WORD = 0x5


@dataclass(frozen=True)
class Trial:
    kind: str
    group: str
    rising: bool

    def name(self):
        return f"{self.kind}_{self.group}_{'rise' if self.rising else 'fall'}"

    def level(self):
        """The level that the access must take: the new one for setup, the one at the edge for hold."""
        return int(self.rising) if self.kind == "setup" else int(not self.rising)

    def words(self):
        return WORDS[self.group, self.rising]


def trials(kind):
    return [Trial(kind, group, rising) for group in PINS for rising in (True, False)]


def data_of(trial):
    """The D trials write their group's level into every bit, so their words are preset to the inverse."""
    return 0xF if trial.level() else 0x0


def preset_contents(batch):
    contents = {}
    for row in bench.CELL_ROWS:
        for column in range(4):
            set_word(contents, row, column, PRESET_WORD)
    for trial in batch:
        if trial.group == "d":
            set_word(contents, *trial.words()[trial.level()], data_of(trial) ^ 0xF)
    return contents


def word(contents, row, column):
    return sum(contents[row, bench.physical_column(b, column)] << b for b in range(bench.BITS))


def set_word(contents, row, column, value):
    for b in range(bench.BITS):
        contents[row, bench.physical_column(b, column)] = (value >> b) & 1


def access(trial, contents):
    """The access of a trial's cycle. Every write stores the inverse of what its word holds."""
    level = trial.level()
    row, column = trial.words()[level]
    held = word(contents, row, column)
    if trial.group == "d":
        if held != data_of(trial) ^ 0xF:
            raise MeasureError(f"{trial.name()}: word ({row}, {column}) holds {held:#x}, not the inverse of its data")
        return bench.Access(True, True, row, column, data_of(trial))
    enable = bool(level) if trial.group == "ce" else True
    write = bool(level) if trial.group == "we" else True
    return bench.Access(enable, write, row, column, held ^ 0xF)


@dataclass
class Cycle:
    trial: Trial
    offset: float
    access: bench.Access
    contents: dict
    edge: float


def schedule_batch(batch, offsets):
    """Cycles of a batch, one trial each, with the contents that each finds in the array."""
    contents = preset_contents(batch)
    cycles = []
    for n, trial in enumerate(batch):
        found = access(trial, contents)
        cycles.append(Cycle(trial, offsets[trial.name()], found, dict(contents), FIRST_EDGE + n * PERIOD))
        if found.enable and found.write:
            set_word(contents, found.row, found.column, found.data)
    return cycles


def pin_steps(cycles):
    """(time, level) steps of every input, and the level each starts from."""
    steps = {name: [] for name in bench.INPUTS}
    for cycle in cycles:
        levels = cycle.access.levels()
        level = cycle.trial.level()
        start = cycle.edge - HALF
        for name in bench.INPUTS:
            if name not in PINS[cycle.trial.group]:
                steps[name].append((start, levels[name]))
            elif cycle.trial.kind == "hold":
                steps[name] += [(start, level), (cycle.edge + cycle.offset, 1 - level)]
            elif cycle.offset >= HALF - schedule.EDGE:
                steps[name].append((start, level))
            else:
                steps[name] += [(start, 1 - level), (cycle.edge - cycle.offset, level)]
    return {name: (found, found[0][1]) for name, found in steps.items()}


def waves(cycles):
    clock = []
    for cycle in cycles:
        clock += [(cycle.edge, 1), (cycle.edge + HALF, 0)]
    found = {"clk": bench.pwl(clock, 0)}
    for name, (steps, start) in pin_steps(cycles).items():
        found[name] = bench.pwl(steps, start)
    return found


def probes():
    nodes = ["v(clk)"] + [f"v({name})" for name in bench.INPUTS]
    for pairs in LATCHES.values():
        for pair in pairs:
            nodes += list(pair)
    nodes += ["v(xcontrol.open)", "v(wlen)", "v(wden)", "v(sae)"]
    nodes += [f"v(wl{r})" for r in range(bench.ROWS)]
    nodes += [f"v(sel{c})" for c in range(4)]
    nodes += [f"v(dl{b})" for b in range(bench.BITS)] + [f"v(dlb{b})" for b in range(bench.BITS)]
    nodes += [f"v(xwrite{b}.db)" for b in range(bench.BITS)]
    nodes += [f"v(out{b})" for b in range(bench.BITS)]
    return nodes + bench.cell_nodes()


def stop_time(cycles):
    return cycles[-1].edge + PERIOD + 0.5e-9


def crossing(signals, vdd, node, rising, start, stop, what):
    when = first_crossing(signals["time"], signals[node], vdd / 2, rising, start, stop)
    if math.isnan(when):
        raise MeasureError(f"{what}: {node} does not {'rise' if rising else 'fall'} through VDD/2 "
                           f"between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return when


@dataclass
class Times:
    clock: float
    clock_fall: float
    reopen: float
    following: float


def cycle_times(signals, vdd, cycle):
    what = cycle.trial.name()
    clock = crossing(signals, vdd, "v(clk)", True, cycle.edge - PERIOD / 4, cycle.edge + PERIOD / 4, what)
    clock_fall = crossing(signals, vdd, "v(clk)", False, clock, clock + 3 * PERIOD / 4, what)
    reopen = crossing(signals, vdd, "v(xcontrol.open)", True, clock_fall, clock_fall + HALF, what)
    return Times(clock, clock_fall, reopen, cycle.edge + PERIOD)


def checks(cycle, times):
    """What the access of one trial's cycle must do, as levels, quiet nets and timed events."""
    trial, found, contents = cycle.trial, cycle.access, cycle.contents
    level = bool(trial.level())
    hold = trial.kind == "hold"
    start, shut, following = times.clock, times.reopen, times.following
    found_checks = []

    # latched nodes
    for node, complement in LATCHES[trial.group]:
        found_checks += [Settles(node, level, times.clock_fall), Settles(complement, not level, times.clock_fall)]
        if hold:
            found_checks += [Quiet(node, level, start, shut), Quiet(complement, not level, start, shut)]

    # word lines
    for row in range(bench.ROWS):
        if found.enable and row == found.row:
            found_checks.append(Event("word line", f"v(wl{row})", True, start, times.clock_fall))
        else:
            found_checks.append(Quiet(f"v(wl{row})", False, start, shut))
    if not found.enable:
        found_checks.append(Quiet("v(wlen)", False, start, shut))

    # write or read
    written = set()
    if found.enable and found.write:
        found_checks += [Event("wden", "v(wden)", True, start, times.clock_fall), Quiet("v(sae)", False, start, shut)]
        for b in range(bench.BITS):
            place = (found.row, bench.physical_column(b, found.column))
            want = bool((found.data >> b) & 1)
            node = bench.cell_node(*place)
            written.add(place)
            if contents[place] != want:
                found_checks.append(Event(f"cell {b}", node, want, start, following))
            found_checks.append(Settles(node, want, following))
    elif found.enable:
        found_checks += [Event("sae", "v(sae)", True, start, times.clock_fall), Quiet("v(wden)", False, start, shut)]
        held = word(contents, found.row, found.column)
        for b in range(bench.BITS):
            found_checks.append(Settles(f"v(out{b})", bool((held >> b) & 1), following))

    # every other cell keeps its value, whatever an earlier trial left there
    for place in sorted(contents):
        if place not in written:
            found_checks.append(Steady(bench.cell_node(*place), start, following))

    # nets the latch drives, while it is shut
    if hold and trial.group == "a_col":
        for select in range(4):
            if select != found.column:
                found_checks.append(Quiet(f"v(sel{select})", False, start, shut))
    if hold and trial.group == "d":
        for b in range(bench.BITS):
            # The write driver pulls DLB low for a 1 through its D gate and DL low for a 0 through
            # its DB gate, and the other gate must stay low. The other data line itself is no
            # witness, because the word line rises before WDEN and the cell's read droops it.
            wrong_gate = f"v(xwrite{b}.db)" if (found.data >> b) & 1 else f"v(dw{b})"
            found_checks.append(Quiet(wrong_gate, False, start, shut))
    return found_checks


def offset(signals, vdd, cycle, times):
    """Setup or hold as applied at the pins, the worst pin of the group.

    At a half-cycle setup a pin may not move at all, since the cycle before can leave it at the
    new level, so the reference keeps its nominal offset."""
    if cycle.trial.kind == "setup" and cycle.offset >= HALF - schedule.EDGE:
        return cycle.offset
    rising = cycle.trial.rising
    found = []
    for pin in PINS[cycle.trial.group]:
        when = crossing(signals, vdd, f"v({pin})", rising, cycle.edge - HALF - schedule.EDGE,
                        cycle.edge + HALF - schedule.EDGE, cycle.trial.name())
        found.append(times.clock - when if cycle.trial.kind == "setup" else when - times.clock)
    return max(found)


def word_line_to_reopen(signals, vdd, cycle, times):
    """Time from the word line's fall below 10 % of VDD to the latches reopening."""
    off = vdd * WORD_LINE_OFF
    time = signals["time"]
    when = first_crossing(time, signals[f"v(wl{cycle.access.row})"], off, False, times.clock, times.reopen + HALF)
    return times.reopen - when


def judge(signals, vdd, cycles, references=None):
    """Verdict, applied offset and word-line margin of each trial in one run."""
    results = {}
    for cycle in cycles:
        times = cycle_times(signals, vdd, cycle)
        name = cycle.trial.name()
        reference = None if references is None or cycle.trial.kind == "hold" else references[name]
        verdict = evaluate(checks(cycle, times), signals, vdd, times.clock, reference)
        margin = math.nan
        if verdict.passed and cycle.access.enable:
            margin = word_line_to_reopen(signals, vdd, cycle, times)
        results[name] = (verdict, offset(signals, vdd, cycle, times), margin)
    return results


def run_batch(folder, name, batch, offsets, vdd, references=None):
    cycles = schedule_batch(batch, offsets)
    nodes = probes()
    stop = stop_time(cycles)
    lines = bench.deck(f"input timing: {name}, " + ", ".join(trial.name() for trial in batch),
                       bench.environment("SIGNOFF_HEADER"), bench.environment("SIGNOFF_NETLIST"),
                       waves(cycles), preset_contents(batch), nodes, stop, f"{name}.txt")
    signals = bench.simulate(folder, name, lines, nodes, stop)
    return judge(signals, vdd, cycles, references)


def batches(kind):
    found = trials(kind)
    return [found[i:i + BATCH] for i in range(0, len(found), BATCH)]


def note(text):
    print(f"input_timing: {text}", file=sys.stderr, flush=True)


def reference_delays(folder, vdd):
    """Event delays of every setup trial with its input a full half cycle ahead of the edge."""
    delays = {}
    margins = []
    for number, batch in enumerate(batches("setup"), 1):
        offsets = {trial.name(): HALF for trial in batch}
        for name, (verdict, _, margin) in run_batch(folder, f"setup_reference_{number}", batch, offsets, vdd).items():
            if not verdict.passed:
                raise MeasureError(f"{name} fails at a half-cycle setup: {verdict.reasons[0]}")
            delays[name] = verdict.delays
            if not math.isnan(margin):
                margins.append(margin)
            note(f"{name} at a half-cycle setup: " + ", ".join(
                f"{key} {delay * 1e9:.4f} ns" for key, delay in sorted(verdict.delays.items())))
    return delays, min(margins)


def search(folder, kind, vdd, references=None):
    low, high = SETUP_RANGE if kind == "setup" else HOLD_RANGE
    searches = {trial.name(): Search(trial.name(), low, high, STEPS) for trial in trials(kind)}
    margins = []
    for step in range(1, STEPS + 1):
        for number, batch in enumerate(batches(kind), 1):
            offsets = {trial.name(): searches[trial.name()].candidate() for trial in batch}
            found = run_batch(folder, f"{kind}_{step}_{number}", batch, offsets, vdd, references)
            for name, (verdict, applied, margin) in found.items():
                searches[name].record(verdict.passed, applied)
                if not math.isnan(margin):
                    margins.append(margin)
                if not verdict.passed:
                    note(f"step {step}, {name} at {offsets[name] * 1e9:+.3f} ns: {verdict.reasons[0]}")
    for name, found in searches.items():
        note(f"{name}: {found.trace()}")
    return {name: found.result() for name, found in searches.items()}, min(margins)


def main():
    try:
        folder = pathlib.Path(bench.environment("SIGNOFF_DIR"))
        vdd = bench.supply()
        references, least_margin = reference_delays(folder, vdd)
        figures = {}
        for kind in KINDS:
            found, margin = search(folder, kind, vdd, references if kind == "setup" else None)
            least_margin = min(least_margin, margin)
            figures.update(found)
            figures[kind] = max(found.values())
        figures["reopen_after_word_line"] = least_margin
        for name, value in figures.items():
            print(f"{name}_ns = {value * 1e9:.6g}")
    except MeasureError as error:
        print(f"input_timing: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
