"""Prints the run time and size that ngspice reports for every simulation that signoff left in its output folders."""

import argparse
import collections
import math
import pathlib
import re
import sys

RUN_TIME = re.compile(r"^Total (CPU|elapsed) time \(seconds\) = *(\S*)", re.MULTILINE)
PROGRAM_SIZE = re.compile(r"^Maximum ngspice program size = *(\S*) *(MB|kB)?", re.MULTILINE)
KILOBYTES_PER_MEGABYTE = 1024

Run = collections.namedtuple("Run", "log seconds megabytes clock")


class TimesError(Exception):
    pass


def number(text, what, log):
    try:
        value = float(text)
    except ValueError:
        raise TimesError(f"{log}: {what} reads {text!r}, which is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise TimesError(f"{log}: {what} reads {text!r}, which is no time or size")
    return value


def read_run(log):
    """Seconds and peak megabytes of one ngspice run, from the `rusage all` lines at the end of its log."""
    text = pathlib.Path(log).read_text(errors="replace")
    times = RUN_TIME.findall(text)
    if not times:
        raise TimesError(f"{log}: no 'Total ... time (seconds)' line, so the deck lacks 'rusage all' "
                         "or ngspice stopped before it")
    sizes = PROGRAM_SIZE.findall(text)
    if not sizes:
        raise TimesError(f"{log}: no 'Maximum ngspice program size' line, so the deck lacks 'rusage all' "
                         "or ngspice stopped before it")

    # ngspice's totals only grow during a run, so the last line holds the whole run
    clock, seconds = times[-1]
    size, unit = sizes[-1]
    megabytes = number(size, "the program size", log)
    if unit == "kB":
        megabytes /= KILOBYTES_PER_MEGABYTE
    elif unit != "MB":
        raise TimesError(f"{log}: the program size {size!r} has no unit of MB or kB")
    return Run(str(log), number(seconds, "the run time", log), megabytes, clock)


def ngspice_logs(folder):
    """A deck's run leaves run.log, and a command bench leaves NAME.log beside each deck NAME.sp it runs.

    Logs without a deck of their own, such as a logic simulator's, are no ngspice runs."""
    if (folder / "run.log").is_file():
        return [folder / "run.log"]
    return sorted(path for path in folder.glob("*.log")
                  if path.name != "command.log" and path.with_suffix(".sp").is_file())


def bench_runs(roots):
    """Runs by bench, from every run folder (spec/BENCH/POINT) under the roots, planted faults included."""
    runs = collections.defaultdict(list)
    for root in roots:
        root = pathlib.Path(root)
        if not root.is_dir():
            raise TimesError(f"no folder {root}")
        for spec in sorted(root.rglob("spec")):
            for folder in sorted(spec.glob("*/*/")):
                if not ((folder / "run.log").is_file() or (folder / "command.log").is_file()):
                    continue
                place = spec.parent.relative_to(root)
                bench = folder.parent.name if place == pathlib.Path() else f"{place}/{folder.parent.name}"
                runs[bench] += [read_run(log) for log in ngspice_logs(folder)]
    if not any(runs.values()):
        raise TimesError("no ngspice run under " + ", ".join(str(root) for root in roots))
    return runs


def report(runs):
    every = [run for bench_list in runs.values() for run in bench_list]
    clocks = sorted({run.clock for run in every})
    width = max(16, *(len(bench) for bench in runs))
    lines = [f"ngspice run time by its own rusage ({' and '.join(clocks)} seconds) and peak program size:",
             f"{'bench':{width}} {'runs':>5} {'longest s':>10} {'total s':>10} {'peak MB':>8}"]
    for bench in sorted(runs, key=lambda name: -sum(run.seconds for run in runs[name])):
        timed = runs[bench]
        if not timed:
            lines.append(f"{bench:{width}} {0:5d} {'':>10} {'':>10} {'':>8}   (no ngspice run)")
            continue
        lines.append(f"{bench:{width}} {len(timed):5d} {max(run.seconds for run in timed):10.1f} "
                     f"{sum(run.seconds for run in timed):10.1f} {max(run.megabytes for run in timed):8.0f}")
    lines.append(f"{'all benches':{width}} {len(every):5d} {max(run.seconds for run in every):10.1f} "
                 f"{sum(run.seconds for run in every):10.1f}")
    largest = max(every, key=lambda run: run.megabytes)
    lines.append(f"largest run: {largest.megabytes:.0f} MB, {largest.log}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="+", help="signoff output folders, such as build/signoff/reveille")
    args = parser.parse_args(argv)
    try:
        lines = report(bench_runs(args.roots))
    except TimesError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
