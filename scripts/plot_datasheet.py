"""Draws the datasheet's curves into doc/ from the output folder of a whole sign-off run."""

import argparse
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from reveille import butterfly, patterns, post, state, sweeps  # noqa: E402
from reveille.waveform import MeasureError, first_crossing, load  # noqa: E402

SIZE = (6, 3.5)
DPI = 100
PROCESS_ORDER = ["tt", "ss", "ff", "sf", "fs"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")

BUTTERFLY_CORNER = "sf_085C_1v62"
WAKE_CORNER = "ss_n40C_1v62"
RSNM_LIMIT_MV = 90
WRITE_MARGIN_LIMIT_MV = 250
ACCESS_LIMIT_NS = 5
CODES = 8


def read_figures(path):
    """Every 'name = value' line of a bench's log, as name -> list of values in order."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text log") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise MeasureError(f"{path}: figure {name} reads {text_value!r}, which is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: figure {name} is {text_value}")
        found.setdefault(name, []).append(value)
    return found


def figure(figures, name, path):
    values = figures.get(name, [])
    if len(values) != 1:
        raise MeasureError(f"{path}: {len(values)} lines of figure {name}, one expected")
    return values[0]


def process_key(corner):
    process = corner[:2]
    rank = PROCESS_ORDER.index(process) if process in PROCESS_ORDER else len(PROCESS_ORDER)
    return rank, corner


def split_run_name(name):
    """Corner and mismatch sample of a run folder named corner[_param_value...][_sample_N]."""
    head, _, sample = name.partition("_sample_")
    corner = "_".join(head.split("_")[:3])
    if sample and not sample.isdigit():
        raise MeasureError(f"run folder {name} has no sample number after '_sample_'")
    return corner, int(sample) if sample else None


def bench_runs(spec, bench):
    """The run folders of one bench, as (corner, sample or None, folder)."""
    folder = spec / bench
    if not folder.is_dir():
        raise MeasureError(f"no folder {folder}, so the run holds no {bench} bench")
    runs = [(*split_run_name(path.name), path) for path in sorted(folder.iterdir()) if path.is_dir()]
    if not runs:
        raise MeasureError(f"{folder} holds no run folder")
    return runs


def corner_supply(corner):
    """The supply of a corner named like ss_n40C_1v62, in volts."""
    match = re.fullmatch(r"[a-z]{2}_n?\d+C_(\d)v(\d+)", corner)
    if not match:
        raise MeasureError(f"corner {corner} does not name its supply as in ss_n40C_1v62")
    return float(f"{match.group(1)}.{match.group(2)}")


def short_corner(corner):
    """sf_085C_1v62 as 'sf 85 °C' for a tick label."""
    process, temperature, _ = corner.split("_")
    degrees = int(temperature.rstrip("C").replace("n", "-"))
    return f"{process} {degrees} °C"


def save(figure_handle, png, source):
    figure_handle.savefig(png, dpi=DPI)
    plt.close(figure_handle)
    print(f"{png}: from {source}")


def strip(axis, groups, jitter=0.18):
    """Each group's values as points spread across its slot, with a box over them."""
    random = np.random.default_rng(1)
    for slot, values in enumerate(groups):
        spread = random.uniform(-jitter, jitter, values.size)
        axis.plot(slot + spread, values, ".", color="tab:blue", markersize=3, alpha=0.5)
    axis.boxplot(groups, positions=range(len(groups)), widths=0.6, showfliers=False,
                 medianprops={"color": "black"}, boxprops={"color": "0.3"}, whiskerprops={"color": "0.3"},
                 capprops={"color": "0.3"})


def smaller_lobe_square(x, left, right, points=4001):
    """Lower-left corner and side of the largest square in the butterfly's smaller lobe.

    The curves are turned by 45 degrees as in butterfly.lobe_squares, and the square's
    diagonal lies along the turned vertical at the widest gap."""
    root2 = math.sqrt(2.0)
    u1, v1 = (x - left) / root2, (x + left) / root2
    u2, v2 = (right - x) / root2, (right + x) / root2
    order1, order2 = np.argsort(u1), np.argsort(u2)
    u = np.linspace(max(u1.min(), u2.min()), min(u1.max(), u2.max()), points)
    upper = np.interp(u, u1[order1], v1[order1])
    lower = np.interp(u, u2[order2], v2[order2])
    gap = upper - lower
    lobe = gap if gap.max() < (-gap).max() else -gap
    i = int(np.argmax(lobe))
    low = min(upper[i], lower[i])
    return (u[i] + low) / root2, (low - u[i]) / root2, lobe[i] / root2


def butterfly_run(spec):
    """The nominal run at the butterfly's corner, or else its sample with the least RSNM."""
    runs = [(sample, folder) for corner, sample, folder in bench_runs(spec, "margins") if corner == BUTTERFLY_CORNER]
    if not runs:
        raise MeasureError(f"the margins bench has no run at {BUTTERFLY_CORNER}")
    nominal = [folder for sample, folder in runs if sample is None]
    if len(nominal) > 1:
        raise MeasureError(f"{len(nominal)} nominal margins runs at {BUTTERFLY_CORNER}, one expected")
    if nominal:
        return nominal[0], "nominal devices"
    least = min(runs, key=lambda run: figure(read_figures(run[1] / "post.log"), "rsnm_mv", run[1] / "post.log"))
    return least[1], f"sample {least[0]}, least RSNM of {len(runs)}"


def plot_butterfly(spec, png):
    folder, which = butterfly_run(spec)
    rsnm_mv = figure(read_figures(folder / "post.log"), "rsnm_mv", folder / "post.log")
    signals = load(folder / "margins.txt", required=["time", "v(x)", "v(q)", "v(qb)"])
    read = post.window(signals, *sweeps.read_window())
    x, left, right = signals["v(x)"][read], signals["v(q)"][read], signals["v(qb)"][read]

    side = butterfly.static_noise_margin(x, left, right)
    corner_x, corner_y, square_side = smaller_lobe_square(x, left, right)
    # the figure is drawn from the table, so a log that disagrees with it means a mixed folder
    if abs(side * 1e3 - rsnm_mv) > 0.5 or abs(square_side - side) > 1e-6:
        raise MeasureError(f"{folder}: the butterfly gives {side * 1e3:.1f} mV but post.log holds rsnm_mv = {rsnm_mv}")

    figure_handle, axis = plt.subplots(figsize=SIZE)
    axis.plot(x, left, color="tab:blue", label="left half, Q against QB")
    axis.plot(right, x, color="tab:orange", label="right half, QB against Q")
    axis.add_patch(plt.Rectangle((corner_x, corner_y), side, side, fill=False, color="tab:red", linewidth=1.2,
                                 label=f"RSNM {side * 1e3:.1f} mV"))
    axis.set_aspect("equal")
    axis.set_xlabel("QB (V)")
    axis.set_ylabel("Q (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(title=f"{BUTTERFLY_CORNER}\n{which}", fontsize=8, title_fontsize=8,
                loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure_handle.tight_layout()
    save(figure_handle, png, folder)


def plot_margins(spec, png):
    margins = {}
    for corner, sample, folder in bench_runs(spec, "margins"):
        if sample is None:
            continue
        figures = read_figures(folder / "post.log")
        rsnm = figure(figures, "rsnm_mv", folder / "post.log")
        write = figure(figures, "wm_mv", folder / "post.log")
        margins.setdefault(corner, []).append((rsnm, write))
    if not margins:
        raise MeasureError(f"{spec / 'margins'} holds no mismatch sample")
    corners = sorted(margins, key=process_key)
    values = [np.array(margins[corner]) for corner in corners]

    figure_handle, axes = plt.subplots(1, 2, figsize=SIZE, sharex=True)
    panels = [("read SNM (mV)", RSNM_LIMIT_MV), ("write margin (mV)", WRITE_MARGIN_LIMIT_MV)]
    for column, (axis, (label, limit)) in enumerate(zip(axes, panels)):
        strip(axis, [table[:, column] for table in values])
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
        axis.annotate(f"limit {limit} mV", (0.02, limit), xycoords=("axes fraction", "data"),
                      xytext=(0, 3), textcoords="offset points", color="tab:red", fontsize=8)
        axis.set_ylim(0, None)
        axis.set_ylabel(label)
        axis.grid(True, axis="y", alpha=0.3)
    counts = sorted({len(margins[corner]) for corner in corners})
    for axis in axes:
        axis.set_xticks(range(len(corners)), [short_corner(corner) for corner in corners], rotation=35,
                        fontsize=8)
    figure_handle.supxlabel(f"corner, {' or '.join(map(str, counts))} mismatch samples each at 1.62 V", fontsize=9)
    figure_handle.tight_layout()
    save(figure_handle, png, spec / "margins")


def model_folder(spec, model):
    folder = pathlib.Path(model) if model else spec / "model"
    if not folder.is_dir():
        raise MeasureError(f"no folder {folder}: the run holds no model bench, so give its folder with --model")
    return folder


def plot_trim(spec, model, png):
    folder = model_folder(spec, model)
    corners = sorted((path.name for path in folder.iterdir() if path.is_dir()), key=process_key)
    if not corners:
        raise MeasureError(f"{folder} holds no corner of the model bench")
    codes = np.arange(CODES)

    rows = {}
    for corner in corners:
        log = folder / corner / "command.log"
        figures = read_figures(log)
        rows[corner] = [[figure(figures, f"{name}_c{code}{unit}", log) for code in codes]
                        for name, unit in [("split_model", "_mv"), ("split_transistor", "_mv"), ("margin_sigma", "")]]

    figure_handle, (split_axis, margin_axis) = plt.subplots(1, 2, figsize=SIZE, sharex=True)
    corner_lines = []
    for number, corner in enumerate(corners):
        model_mv, transistor_mv, margin = rows[corner]
        colour = f"C{number}"
        corner_lines += split_axis.plot(codes, model_mv, color=colour, linewidth=1, label=corner)
        split_axis.plot(codes, transistor_mv, "o", color=colour, markersize=3, markerfacecolor="none")
        margin_axis.plot(codes, margin, "-o", color=colour, linewidth=1, markersize=2.5)

    key_lines = split_axis.plot([], [], "k-", linewidth=1, label="model")
    key_lines += split_axis.plot([], [], "ko", markersize=3, markerfacecolor="none", label="transistors")
    split_axis.set_ylabel("bit-line split at SAE (mV)")
    margin_axis.set_ylabel("die margin at 3 sigma (latch offset sigmas)")
    for axis in (split_axis, margin_axis):
        axis.set_xlabel("trim code")
        axis.set_xticks(codes)
        axis.grid(True, alpha=0.3)
    split_axis.legend(handles=key_lines, fontsize=7, loc="upper left")
    figure_handle.legend(handles=corner_lines, fontsize=7, ncol=len(corners), loc="upper center", frameon=False)
    figure_handle.tight_layout(rect=(0, 0, 1, 0.93))
    save(figure_handle, png, folder)


def plot_access(spec, png):
    reads = len(post.schedule_reads(patterns.checkerboard_cycles()))
    access = {}
    for corner, sample, folder in bench_runs(spec, "checkerboard"):
        if sample is not None:
            raise MeasureError(f"{folder}: the checkerboard bench has no mismatch samples")
        log = folder / "post.log"
        times = read_figures(log).get("access_ns", [])
        # a read with a missing edge prints no access time, so a short list means failed reads
        if len(times) != reads:
            raise MeasureError(f"{log}: {len(times)} access times for {reads} reads")
        access[corner] = np.array(times)
    corners = sorted(access, key=process_key)

    figure_handle, axis = plt.subplots(figsize=SIZE)
    strip(axis, [access[corner] for corner in corners])
    axis.axhline(ACCESS_LIMIT_NS, color="tab:red", linestyle="--", linewidth=1)
    axis.annotate(f"limit {ACCESS_LIMIT_NS} ns", (0.01, ACCESS_LIMIT_NS), xycoords=("axes fraction", "data"),
                  xytext=(0, -11), textcoords="offset points", color="tab:red", fontsize=8)
    axis.set_xticks(range(len(corners)), corners, fontsize=8)
    axis.set_ylim(0, ACCESS_LIMIT_NS * 1.1)
    axis.set_xlabel(f"corner, {reads} reads of the checkerboard and its inverse each")
    axis.set_ylabel("access time, CLK to Q (ns)")
    axis.grid(True, axis="y", alpha=0.3)
    figure_handle.tight_layout()
    save(figure_handle, png, spec / "checkerboard")


def wake_run(spec):
    """The wake run at its slowest corner, or at the first corner whose table names the traces.

    Only the header decides the corner, so a table that names the traces and is garbled fails."""
    traces = ["time", "v(pd)", "v(clk)", "v(xdut.vddp)"] + [f"v(q{index})" for index in range(4)]
    runs = sorted(bench_runs(spec, "wake"), key=lambda run: (run[0] != WAKE_CORNER, process_key(run[0])))
    for corner, _, folder in runs:
        table = folder / "wake.txt"
        try:
            with open(table) as handle:
                names = handle.readline().lower().split()
        except (OSError, UnicodeDecodeError):
            continue
        if all(name in names for name in traces):
            return corner, folder, load(table, required=traces)
    raise MeasureError(f"no wake.txt under {spec / 'wake'} names the traces {', '.join(traces)}")


def plot_wake(spec, png):
    corner, folder, signals = wake_run(spec)
    wake_ns = figure(read_figures(folder / "post.log"), "wake_ns", folder / "post.log")
    time = signals["time"]
    vdd = corner_supply(corner)
    release = first_crossing(time, signals["v(pd)"], vdd / 2, False, time[0], time[-1])
    if math.isnan(release):
        raise MeasureError(f"{folder / 'wake.txt'}: PD never falls through VDD/2")

    edge = first_crossing(time, signals["v(clk)"], vdd / 2, True, release, time[-1])
    if math.isnan(edge):
        raise MeasureError(f"{folder / 'wake.txt'}: no rising CLK edge after PD falls")

    # the Q bit drawn is the last of the word's rising bits, the one that sets the wake-up time
    word = patterns.checkerboard_word(state.WAKE_WORD)
    rises = {index: first_crossing(time, signals[f"v(q{index})"], vdd / 2, True, edge, time[-1])
             for index in range(4) if patterns.bit(word, index)}
    if not rises or any(math.isnan(when) for when in rises.values()):
        raise MeasureError(f"{folder / 'wake.txt'}: a bit of word {state.WAKE_WORD} does not rise "
                           "after the first CLK edge")
    bit = max(rises, key=rises.get)
    awake = release + wake_ns * 1e-9
    if abs(rises[bit] - awake) > 0.01e-9:
        raise MeasureError(f"{folder}: wake_ns = {wake_ns} in post.log, but Q{bit} rises "
                           f"{(rises[bit] - release) * 1e9:.3f} ns after the release in wake.txt")

    traces = [("v(pd)", "PD"), ("v(xdut.vddp)", "VDDP")]
    if "v(xdut.hold)" in signals:
        traces.append(("v(xdut.hold)", "HOLD"))
    traces += [("v(clk)", "CLK"), (f"v(q{bit})", f"Q[{bit}]")]

    figure_handle, axes = plt.subplots(len(traces), 1, sharex=True, figsize=SIZE)
    for axis, (name, label) in zip(axes, traces):
        axis.plot(time * 1e9, signals[name], linewidth=1)
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        axis.set_ylim(-0.2 * vdd, 1.25 * vdd)
        axis.set_yticks([0, vdd], ["0", f"{vdd:.2f}"], fontsize=7)
        axis.tick_params(axis="x", labelsize=8)
        for when in (release, awake):
            axis.axvline(when * 1e9, color="tab:red", linestyle=":", linewidth=0.8)
    axes[-1].annotate("", (awake * 1e9, 0.5 * vdd), (release * 1e9, 0.5 * vdd),
                      arrowprops={"arrowstyle": "<->", "color": "tab:red", "linewidth": 0.8})
    axes[-1].text((release + awake) / 2 * 1e9, 0.6 * vdd, f"wake-up {wake_ns:.2f} ns", color="tab:red",
                  ha="center", fontsize=8)
    axes[-1].set_xlabel(f"time (ns), {corner}, traces in V")
    figure_handle.tight_layout(h_pad=0.2)
    save(figure_handle, png, folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="output folder of a sign-off run, such as build/signoff/reveille")
    parser.add_argument("--model", help="folder of the model bench's corners, when the run holds no spec/model")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder the PNGs are written to")
    args = parser.parse_args()

    spec = pathlib.Path(args.run) / "spec"
    if not spec.is_dir():
        print(f"plot_datasheet: no folder {spec}, so {args.run} is not the output of a sign-off run", file=sys.stderr)
        return 1
    doc = pathlib.Path(args.doc)
    if not doc.is_dir():
        print(f"plot_datasheet: no folder {doc} to write the PNGs to", file=sys.stderr)
        return 1
    plots = [
        ("butterfly_sf.png", lambda png: plot_butterfly(spec, png)),
        ("margins_samples.png", lambda png: plot_margins(spec, png)),
        ("trim_split.png", lambda png: plot_trim(spec, args.model, png)),
        ("access_corners.png", lambda png: plot_access(spec, png)),
        ("wake_waveform.png", lambda png: plot_wake(spec, png)),
    ]

    # a plot that fails leaves its file untouched and the others are still drawn
    failed = 0
    for name, draw in plots:
        try:
            draw(doc / name)
        except MeasureError as error:
            print(f"plot_datasheet: {name} not written: {error}", file=sys.stderr)
            plt.close("all")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
