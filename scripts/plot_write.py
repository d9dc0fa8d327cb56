"""Plots the first write of the power bench at each corner given: PRE_B, WDEN and the bit line it pulls down."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from reveille import nodes, schedule, state  # noqa: E402
from reveille.waveform import MeasureError, load  # noqa: E402

COLUMNS = 16
# the first write of the power bench's cycles, shown from its edge
WRITE_CYCLE = next(n for n, cycle in enumerate(state.power_cycles()) if cycle.write)
SHOWN = 3e-9


def bit_lines():
    return [nodes.bit_line(c) for c in range(COLUMNS)] + [nodes.bit_line_bar(c) for c in range(COLUMNS)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("runs", nargs="+", help="CORNER=power.txt of a power bench run")
    args = parser.parse_args()
    figure, axes = plt.subplots(1, len(args.runs), figsize=(5.0 * len(args.runs), 3.4), squeeze=False)
    for axis, run in zip(axes[0], args.runs):
        corner, separator, table = run.partition("=")
        if not separator:
            print(f"plot_write: {run!r} is not CORNER=TABLE", file=sys.stderr)
            return 1
        try:
            signals = load(table, required=["time", nodes.macro("pre_b"), nodes.macro("wden")] + bit_lines())
        except MeasureError as error:
            print(f"plot_write: {error}", file=sys.stderr)
            return 1
        edge = state.POWER_FIRST_EDGE + WRITE_CYCLE * schedule.PERIOD
        time = signals["time"]
        window = (time >= edge - 0.2e-9) & (time <= edge + SHOWN)
        written = min(bit_lines(), key=lambda name: float(signals[name][window].min()))
        shown = [(nodes.macro("pre_b"), "PRE_B"), (nodes.macro("wden"), "WDEN"),
                 (written, written[2:-1].split(".")[-1].upper())]
        for name, label in shown:
            axis.plot((time[window] - edge) * 1e9, signals[name][window], label=label)
        axis.set_title(f"first write, {corner}")
        axis.set_xlabel("time from CLK edge (ns)")
        axis.set_ylabel("V")
        axis.grid(True, alpha=0.3)
        axis.legend(loc="center right", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
