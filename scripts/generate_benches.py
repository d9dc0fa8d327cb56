"""Types out the bench decks whose input waveforms are long and regular: the whole-macro benches and margins."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from reveille import nodes, patterns, schedule, state, sweeps  # noqa: E402
from reveille.deck import (  # noqa: E402
    GENERATED, MAX_STEP, OUTPUTS, RUN_TIME, cell_presets, clock_source, high, input_waves, macro, ns, pwl)

ROWS = 16
COLUMNS = 16
# The retention bench keeps a 0.4 ns ceiling, because at 2 ns its quiet array-rail current read
# 8.5 uA in place of 0.42 uA at ff_085C_1v98 and then ran away, with either solver.
RETENTION_MAX_STEP = 0.4e-9
# the margins bench's cell sits on row 5, away from both ends of the decoder
MARGIN_ROW = 5


def cell_nodes():
    found = []
    for column in range(COLUMNS):
        found += [nodes.cell_node(column, row) for row in range(ROWS)]
    return found


def access_bench(title, cycles, table):
    steps = input_waves(cycles)
    waves = {name: pwl(level_steps, "0") for name, level_steps in steps.items()}
    stop = schedule.stop_time(len(cycles))
    # the run starts as a chip does, with PD high, so that control and Q start from their reset
    reset = pwl([(schedule.RESET_RELEASE, "0")], "{vdd}")
    lines = macro(title, waves, clock_source(schedule.FIRST_EDGE, len(cycles)), pd_wave=reset)
    probes = ["v(clk)"] + [f"v({q})" for q in OUTPUTS] + [
        nodes.macro("wlen"), nodes.word_line(0), nodes.macro("rbl_trip"), nodes.macro("sae"),
        nodes.replica("rbl"), nodes.bit_line(1), nodes.bit_line_bar(1), nodes.macro("pre_b")]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(probes), f"tran 20p {ns(stop)} 0 {ns(MAX_STEP)}",
              f"wrdata {table} " + " ".join(probes), RUN_TIME, ".endc", ".end"]
    return lines


def still_inputs(changes=()):
    """Every access input held at 0, with the given inputs stepped to a level."""
    names = ["ce", "we"] + [f"a{i}" for i in range(6)] + [f"d{i}" for i in range(4)]
    steps = dict(changes)
    return {name: pwl(steps[name], "0") if name in steps else "0" for name in names}


def retention_state(rail):
    """.ic lines of the retention state: cells preset, VDDP and every bit line at 0 V."""
    lines = cell_presets(patterns.checkerboard_word, rail)
    lines.append(f".ic {nodes.macro('vddp')}=0")
    for column in range(COLUMNS):
        lines.append(f".ic {nodes.bit_line(column)}=0 {nodes.bit_line_bar(column)}=0")
    lines.append(f".ic {nodes.replica('rbl')}=0 {nodes.replica('rblb')}=0")
    return lines


def supplies_and(probes, stop, table, max_step=MAX_STEP):
    return [".control", "set wr_singlescale", "set wr_vecnames",
            "save " + " ".join(probes), f"tran 20p {ns(stop)} 0 {ns(max_step)}",
            f"wrdata {table} " + " ".join(probes), RUN_TIME, ".endc", ".end"]


def retention_bench():
    lines = macro("retention: whole macro held in retention, array rail at vret, pattern preset",
                  still_inputs(), "0", pd_wave="{vdd}", vdda="{vret}",
                  extra=["* retention state"] + retention_state("{vret}") + [""])
    probes = ["i(vvdda)", "i(vvdd)", nodes.macro("vddp")]
    return lines + supplies_and(probes, state.RETENTION_STOP, "retention.txt", RETENTION_MAX_STEP)


def wake_bench():
    released = [(state.WAKE_RELEASE, "{vdd}")]
    word = {f"a{i}": released for i in range(6) if patterns.bit(state.WAKE_WORD, i)}
    waves = still_inputs({"ce": released, **word})
    pd = pwl([(state.WAKE_RELEASE, "0")], "{vdd}")
    vdda = (f"pwl(0 {{vret}} {ns(state.WAKE_RELEASE)} {{vret}} "
            f"{ns(state.WAKE_RELEASE + state.VDDA_RAMP)} {{vdd}})")
    first_edge = state.WAKE_RELEASE + state.T_PDCK
    lines = macro("wake: whole macro released from retention and reading word 1",
                  waves, clock_source(first_edge, 1), pd_wave=pd, vdda=vdda,
                  extra=["* retention state"] + retention_state("{vret}") + [""])
    probes = ["v(pd)", "v(clk)"] + [f"v({q})" for q in OUTPUTS] + [
        nodes.macro("vddp"), nodes.macro("hold"), nodes.replica("rwl")] + [nodes.word_line(row) for row in range(ROWS)]
    cells = cell_nodes()
    stop = first_edge + state.WAKE_TAIL
    return lines + [".control", "set wr_singlescale", "set wr_vecnames",
                    "save " + " ".join(probes + cells), f"tran 20p {ns(stop)} 0 {ns(MAX_STEP)}",
                    "wrdata wake.txt " + " ".join(probes),
                    "wrdata wake_cells.txt " + " ".join(cells), RUN_TIME, ".endc", ".end"]


def power_bench():
    cycles = state.power_cycles()
    steps = input_waves(cycles, first_edge=state.POWER_FIRST_EDGE)
    waves = {name: pwl(level_steps, "0") for name, level_steps in steps.items()}
    lines = macro("power: whole macro at 50 MHz, alternating read and write, pattern preset",
                  waves, clock_source(state.POWER_FIRST_EDGE, len(cycles)),
                  extra=["* pattern"] + cell_presets(patterns.checkerboard_word, "{vdd}") + [""])
    probes = (["v(clk)"] + [f"v({q})" for q in OUTPUTS] + ["i(vvdd)", "i(vvdda)", nodes.macro("pre_b"),
              nodes.macro("wden"), nodes.macro("wlen")] + [nodes.bit_line(c) for c in range(COLUMNS)]
              + [nodes.bit_line_bar(c) for c in range(COLUMNS)])
    stop = state.POWER_FIRST_EDGE + len(cycles) * schedule.PERIOD + 2e-9
    return lines + supplies_and(probes, stop, "power.txt")


def points_text(points):
    rows = [" ".join(f"{ns(when)} {level}" for when, level in points[i:i + 4]) for i in range(0, len(points), 4)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def margin_waves():
    """The open cell's input ramps once for the butterfly, and each bit line of the closed cell falls once."""
    read_start, read_stop = sweeps.read_window()
    sweep = [(0, "0"), (read_start, "0"), (read_stop, "{vdd}")]
    falls = {}
    for name, (start, stop) in zip(["bl", "blb"], sweeps.write_windows()):
        falls[name] = [(0, "{vdd}"), (start, "{vdd}"), (stop, "0"), (stop + sweeps.WRITE_RETURN, "{vdd}")]
    return {"sweep": sweep, **falls}


def margins_bench():
    waves = margin_waves()
    word_lines = " ".join(f"wl{row}" for row in range(ROWS))
    selected = f"wl{MARGIN_ROW}"
    lines = ["margins: read butterfly and write margin of the selected cell on its own row and column",
             GENERATED,
             ".include ../circuits/row_decoder.spice",
             ".include ../circuits/bitcell.spice",
             "",
             "* supplies",
             "VVDDP vddp 0 {vdd}",
             "VVDDA vdda 0 {vdd}",
             "",
             f"* own decoder, row {MARGIN_ROW} selected, word line on"]
    lines += [f"VRA{i} ra{i} 0 {high(patterns.bit(MARGIN_ROW, i))}" for i in range(4)]
    lines += ["VWLEN wlen 0 {vdd}",
              f"XDECODER ra0 ra1 ra2 ra3 wlen 0 {word_lines} vddp 0 row_decoder",
              "",
              "* The butterfly needs the cell's loop cut and the write needs it closed, so each has its",
              "* own column on the selected word line, as two cells of one row in the array. Both run at",
              "* once, since the flip moves the driven word line by about 2 mV.",
              "",
              "* open cell, both halves driven by the sweep, bit lines held at VDD",
              f"VSWEEP x 0 {points_text(waves['sweep'])}",
              f"XLEFT x q bl_read {selected} vdda 0 bitcell_half",
              f"XRIGHT x qb blb_read {selected} vdda 0 bitcell_half",
              "VBL_READ bl_read 0 {vdd}",
              "VBLB_READ blb_read 0 {vdd}",
              "",
              "* closed cell holding Q high, BL falls to flip it and BLB falls to flip it back",
              f"XCLOSED bl_write blb_write {selected} vdda 0 bitcell",
              ".ic v(xclosed.q)={vdd} v(xclosed.qb)=0",
              f"VBL_WRITE bl_write 0 {points_text(waves['bl'])}",
              f"VBLB_WRITE blb_write 0 {points_text(waves['blb'])}",
              ""]
    for column in ["read", "write"]:
        lines.append(f"* rest of the {column} column, precharge and mux leg off, data lines at VDD")
        lines += [f"X{column.upper()}{row} bl_{column} blb_{column} wl{row} vdda 0 bitcell"
                  for row in range(ROWS) if row != MARGIN_ROW]
        lines += [f"XPRECHARGE_{column.upper()} bl_{column} blb_{column} vddp vddp precharge",
                  f"XMUX_{column.upper()} bl_{column} blb_{column} vddp vddp 0 vddp vddp 0 mux_leg",
                  ""]
    probes = "v(x) v(q) v(qb) v(bl_write) v(blb_write) v(xclosed.q) v(xclosed.qb)"
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {probes}",
              f"tran {ns(sweeps.MAX_STEP)} {ns(sweeps.stop_time())} 0 {ns(sweeps.MAX_STEP)}",
              f"wrdata margins.txt {probes}",
              RUN_TIME,
              ".endc",
              ".end"]
    return lines


# the array comes from the configuration, and the bench adds the macro's sense timing and drivers
ARRAY_BENCH_CELLS = ["trim_delay", "inverter_x1", "inverter_x4", "inverter_x16", "nand2_x1"]


def array_waves():
    """Level steps of every control net of the array bench, at the times its cycle plan gives."""
    names = ([f"ra{i}" for i in range(4)] + ["wlen", "pre_b", "wden", "read"]
             + [f"sel{i}" for i in range(4)] + [f"sel_b{i}" for i in range(4)] + [f"dw{i}" for i in range(4)])
    steps = {name: [] for name in names}
    for i in range(4):
        steps[f"sel_b{i}"].append((0, "{vdd}"))
    for n, cycle in enumerate(patterns.ARRAY_CYCLES):
        start = schedule.array_start(n)
        row, select = cycle.address >> 2, cycle.address & 3
        lead = start - schedule.ARRAY_ADDRESS_LEAD
        for i in range(4):
            steps[f"ra{i}"].append((lead, high(patterns.bit(row, i))))
            steps[f"sel{i}"].append((lead, high(i == select)))
            steps[f"sel_b{i}"].append((lead, high(i != select)))
            if cycle.write:
                steps[f"dw{i}"].append((lead, high(patterns.bit(cycle.data, i))))
        steps["pre_b"] += [(start, "{vdd}"), (start + schedule.ARRAY_PRECHARGE_ON, "0")]
        steps["wlen"] += [(start + schedule.ARRAY_WLEN_ON, "{vdd}"), (start + schedule.ARRAY_WLEN_OFF, "0")]
        gate = "wden" if cycle.write else "read"
        on = schedule.ARRAY_WDEN_ON if cycle.write else 0
        off = schedule.ARRAY_WLEN_OFF if cycle.write else schedule.ARRAY_READ_OFF
        steps[gate] += [(start + on, "{vdd}"), (start + off, "0")]
    return steps


def array_bench():
    ports = ["ra0 ra1 ra2 ra3 wlen 0 pre_b", " ".join(f"sel{i}" for i in range(4)),
                  " ".join(f"sel_b{i}" for i in range(4)), "wden", " ".join(f"dw{i}" for i in range(4)), "sae",
                  " ".join(f"out{i}" for i in range(4)), " ".join(f"out_b{i}" for i in range(4)),
                  "rbl_trip vdda vddp 0 array"]
    lines = ["array_rw: the array alone writes both values through each bit group and reads them back",
             GENERATED]
    lines += [f".include ../circuits/{name}.spice" for name in ARRAY_BENCH_CELLS]
    lines += ["", "* supplies, the bench's drivers and loads on their own rail",
              "VVDDP vddp 0 {vdd}", "VVDDA vdda 0 {vdd}", "VBENCH bench 0 {vdd}", "",
              "XARRAY " + " ".join(ports), "",
              "* sense timing as in the macro, the trip delayed at code 1 and gated by the read",
              "XTRIM rbl_trip trip_delayed vddp 0 0 vddp 0 trim_delay",
              "XSENSE1 trip_delayed read sae_b vddp 0 nand2_x1",
              "XSENSE2 sae_b sae vddp 0 inverter_x4", "",
              "* solver", ".option klu", "",
              "* control nets through two inverter stages, PRE_B through the macro's x16 driver"]
    for name, level_steps in array_waves().items():
        second = "inverter_x16" if name == "pre_b" else "inverter_x4"
        start_level = level_steps[0][1] if level_steps and level_steps[0][0] == 0 else "0"
        lines.append(f"VSOURCE_{name} source_{name} 0 {pwl([s for s in level_steps if s[0] > 0], start_level)}")
        lines.append(f"XDRIVE1_{name} source_{name} drive_{name} bench 0 inverter_x1")
        lines.append(f"XDRIVE2_{name} drive_{name} {name} bench 0 {second}")
    lines += ["", "* sense latches start from a read of 0, so the first read's rising bits have edges",
              " ".join([".ic"] + [f"v(out{i})=0 v(out_b{i})={{vdd}}" for i in range(4)])]
    lines += ["", "* next stage on each sense-latch output, the output gate of control"]
    lines += [f"XLOAD_out{i} out{i} bench load_out{i} bench 0 nand2_x1" for i in range(4)]
    probes = ["v(wlen)", "v(sae)", "v(rbl_trip)"] + [f"v(out{i})" for i in range(4)]
    stop = schedule.array_start(len(patterns.ARRAY_CYCLES)) + schedule.ARRAY_FIRST_START
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes),
              f"tran 20p {ns(stop)} 0 50p", "wrdata array_rw.txt " + " ".join(probes), RUN_TIME,
              ".endc", ".end"]
    return lines


BENCHES = {
    "array_rw.sp": array_bench,
    "checkerboard.sp": lambda: access_bench(
        "checkerboard: whole macro, checkerboard then its inverse at 50 MHz",
        patterns.checkerboard_cycles(), "checkerboard.txt"),
    "address.sp": lambda: access_bench(
        "address: whole macro, every word written with its own address code and read back",
        patterns.address_cycles(), "address.txt"),
    "margins.sp": margins_bench,
    "retention.sp": retention_bench,
    "wake.sp": wake_bench,
    "power.sp": power_bench,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches", help="folder for the generated decks")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    if not out.is_dir():
        raise SystemExit(f"generate_benches: no folder {out}")
    for name, build in BENCHES.items():
        (out / name).write_text("\n".join(build()) + "\n")


if __name__ == "__main__":
    main()
