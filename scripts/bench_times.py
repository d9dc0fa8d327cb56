"""Prints the wall time of each bench run that signoff left in its output folders."""

import collections
import pathlib
import sys


def run_folders(root):
    # a deck leaves run.log and a command bench leaves command.log
    for folder in root.glob("spec/*/*/"):
        if (folder / "run.log").is_file() or (folder / "command.log").is_file():
            yield folder


def wall_seconds(folder):
    # a run writes its deck first and its log and tables last
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    return max(times) - min(times)


def main():
    root = pathlib.Path(sys.argv[1])
    totals = collections.defaultdict(list)
    for folder in run_folders(root):
        bench = folder.parent.name
        totals[bench].append(wall_seconds(folder))
    if not totals:
        print(f"bench_times: no bench runs under {root}", file=sys.stderr)
        return 1
    print("bench wall time, from the file times of each run folder:")
    print(f"{'bench':16} {'runs':>5} {'longest s':>10} {'total s':>10}")
    for bench in sorted(totals):
        times = totals[bench]
        print(f"{bench:16} {len(times):5d} {max(times):10.1f} {sum(times):10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
