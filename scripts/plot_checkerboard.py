"""Plots the first reads of a checkerboard run: clock, word line, replica bit line, sense enable and Q."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from reveille import nodes, patterns, schedule  # noqa: E402
from reveille.waveform import MeasureError, load  # noqa: E402

TRACES = [
    ("v(clk)", "CLK"),
    (nodes.word_line(0), "WL[0]"),
    (nodes.replica("rbl"), "RBL"),
    (nodes.macro("sae"), "SAE"),
    (nodes.bit_line(1), "BL[1]"),
    (nodes.bit_line_bar(1), "BLB[1]"),
    ("v(q0)", "Q[0]"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="checkerboard.txt from the run folder")
    parser.add_argument("png")
    parser.add_argument("--cycles", type=int, default=4)
    parser.add_argument("--corner", required=True, help="corner of the run, for the title")
    args = parser.parse_args()
    try:
        signals = load(args.table, required=["time"] + [name for name, _ in TRACES])
    except MeasureError as error:
        print(f"plot_checkerboard: {error}", file=sys.stderr)
        return 1

    # the read phase starts after the 64 writes
    first_read = patterns.WORDS
    start = schedule.edge_time(first_read) - 2e-9
    stop = start + args.cycles * schedule.PERIOD
    time = signals["time"]
    pick = (time >= start) & (time <= stop)

    figure, axes = plt.subplots(len(TRACES), 1, sharex=True, figsize=(8, 9))
    for axis, (name, label) in zip(axes, TRACES):
        axis.plot(time[pick] * 1e9, signals[name][pick], linewidth=1)
        axis.set_ylabel(label, rotation=0, ha="right")
        axis.grid(True, alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"checkerboard reads at {args.corner}, macro with the extracted array (V)")
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
