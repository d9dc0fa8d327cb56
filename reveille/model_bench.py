"""The model command bench: block runs for the model's parameters, the model, and the read path in transistors."""

import json
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

from reveille import capacitance, model, nodes, patterns, trim
from reveille.deck import RUN_TIME, cell_presets, high, ns, pwl
from reveille.signoff_run import environment
from reveille.waveform import MeasureError, first_crossing, load, value_at

ROOT = pathlib.Path(__file__).resolve().parent.parent

ROWS = 16
REPLICA_CELLS = 4
# mismatch samples of the cell and of the latch, each its own instance so that each draws its own devices
SAMPLES = 40
# The latch leans towards its last decision, so the input difference runs as two rising
# staircases taken in turn, the upper one OFFSET_GAP above the lower. OFFSET_GAP exceeds any
# latch's hysteresis, so near the lower one's crossing the decision before each level is a 1 and
# near the upper one's it is a 0, and the two crossings straddle the offset by the hysteresis.
OFFSET_RANGE = 0.16
OFFSET_STEP = 0.010
OFFSET_GAP = 0.08
# a staircase may turn back and forth over this many steps before its decisions count as garbled
CROSSING_BAND = 4
# the nominal latches, drawn and schematic, sit near 0, so their staircases span less
NOMINAL_RANGE = 0.06
DECISION_PERIOD = 2e-9
# The read path reads row 5 and row 6 of the slice's column by turns, so that Q toggles.
READ_ROWS = [5, 6]
READ_PERIOD = 5e-9
# the word line is held for WORD_LINE_TIME, which outlasts SAE at code 7 at every corner by
# more than 1 ns, and the bit lines then precharge for the rest of the period
WORD_LINE_TIME = 2e-9
READ_START = 3e-9
# the word-line run ends this long after WLEN rises, well after both word lines reach VDD
WORD_LINE_WINDOW = 1.5e-9
# The lines' loads are taken from the charge each takes as a source pulls it from VDD to a tenth
# of it over RAMP_TIME, near a read's own swing and rate, the replica's lines first and the
# group's afterwards, each ramp left RAMP_SETTLE to settle.
RAMP_LOW = 0.1
RAMP_TIME = 1e-9
RAMP_SETTLE = 0.4e-9
REPLICA_RAMP = 0.5e-9
GROUP_RAMP = REPLICA_RAMP + RAMP_TIME + RAMP_SETTLE + 0.1e-9
# the cell current is tabled at this many steps of word-line voltage from 0 V to VDD
WORD_LINE_LEVELS = 12
# The cell-current spread is taken over the bias range of a read, the bit line from VDD down to a
# tenth of it and the word line from 5/8 of VDD up. Below that the cell is near its threshold, where
# the spread of a current of a few microamperes passes 50 % at ss, and the model takes the lowest
# level's, since the cell moves little of the read's charge while the word line is that low.
SPREAD_BIT_LINE = (0.1, 0.25, 0.4, 0.55, 0.7, 0.85, 1.0)
SPREAD_WORD_LINE = (0.625, 0.75, 0.875, 1.0)
# The replica path's runs take every code in turn, one fall of RBL a code, which stays low for
# TIMING_WINDOW and then rises to reset the path. Twenty samples give its spread to about 16 %.
TIMING_PERIOD = 2e-9
TIMING_WINDOW = 1.2e-9
TIMING_SAMPLES = 20
FIGURE = re.compile(r"^model_figure\s+(\S+)\s+=\s+(\S+)\s*$")


def includes(header, netlist, extra=()):
    """The corner, the configuration's cells and the schematic levels above them that the netlist lacks.

    Once a block's layout is listed in the configuration, the netlist holds its extraction, and its
    schematic is then left out."""
    text = pathlib.Path(netlist).read_text(errors="replace").lower() if pathlib.Path(netlist).exists() else ""
    lines = [f".include {header}", f".include {netlist}"]
    for name in ("bitcell", "column", "row_decoder", "replica") + tuple(extra):
        if f".subckt {name} " not in text:
            lines.append(f".include {ROOT / 'circuits' / name}.spice")
    return lines


def mismatch_header(header, folder):
    """The corner's header with the kit's mismatch switched on, seed unchanged."""
    text = pathlib.Path(header).read_text()
    lines = text.splitlines()
    found = [n for n, line in enumerate(lines) if line.replace(" ", "").lower() == ".parammc_mm_switch=0"]
    if len(found) != 1:
        raise MeasureError(f"{header} has {len(found)} lines that switch mismatch off, one expected")
    lines[found[0]] = ".param MC_MM_SWITCH=1"
    path = folder / "mismatch_header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder, name, lines):
    """Runs one deck in the run folder and returns its log."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode} on {name}, see {log_path}")
    return text


def figures(text, names, source):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{source}: figure {match.group(1)} reads {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no figure {', '.join(missing)}")
    for name in names:
        if not math.isfinite(found[name]):
            raise MeasureError(f"{source}: figure {name} is {found[name]}")
    return found


def slice_instance(name, bit_line, bit_line_b, word_lines, pre_b, select, data_line, data_line_b, sae, out):
    select_b = "0" if select == "vdd" else "vdd"
    return (f"{name} {bit_line} {bit_line_b} {' '.join(word_lines)} {pre_b} {select} {select_b} "
            f"{data_line} {data_line_b} 0 0 {sae} {out} {out}_b vdd vdd 0 slice")


def word_line_deck(header, netlist, vdd):
    """The drawn array's row 5 and replica word line, as WLEN opens one read with SAE held off."""
    lines = ["model word line: the drawn array's row and replica word lines from WLEN"]
    lines += includes(header, netlist, ["array"]) + read_path_cell()
    lines += ["VDD vdd 0 {vdd}", ""] + read_drives([(READ_START, READ_ROWS[0], 0)], sense=False)
    lines += ["", read_path_instance(), ""]
    lines += cell_presets(patterns.checkerboard_word, f"{vdd:g}")
    probes = f"{nodes.word_line(READ_ROWS[0])} {nodes.replica('rwl')}"
    lines += [".option klu", ".control", "set wr_singlescale", "set wr_vecnames", f"save {probes}",
              f"tran 5p {ns(READ_START + WORD_LINE_WINDOW)} 0 20p", f"wrdata word_line.txt {probes}",
              RUN_TIME, ".endc", ".end"]
    return lines


def ramp(time, wave, vdd, what, start, stop):
    """Rise of the equivalent linear ramp from 0 V to VDD, from the 20 % and 80 % crossings, and its
    pass through VDD/2."""
    early, half, late = (first_crossing(time, wave, share * vdd, True, start, stop) for share in (0.2, 0.5, 0.8))
    if any(math.isnan(x) for x in (early, half, late)):
        raise MeasureError(f"{what} does not rise through 20 %, 50 % and 80 % of VDD")
    return (late - early) / 0.6, half


def word_line_rise(folder, vdd):
    """The row's rise, and the replica word line's rise and lag behind the row at VDD/2."""
    row, replica = nodes.word_line(READ_ROWS[0]), nodes.replica("rwl")
    table = load(folder / "word_line.txt", required=["time", row, replica])
    window = (READ_START, READ_START + WORD_LINE_WINDOW)
    rise, half = ramp(table["time"], table[row], vdd, "the decoder's word line", *window)
    replica_rise, replica_half = ramp(table["time"], table[replica], vdd, "the replica's word line", *window)
    return rise, replica_rise, replica_half - half


def sweep_deck(header, netlist, vdd):
    """Cell read current and mux leg conductance against bit-line voltage."""
    lines = ["model sweeps: cell read current and mux leg conductance"]
    lines += includes(header, netlist)
    lines += ["VDD vdd 0 {vdd}", "",
              "* open cell of the array on bench-held bit lines, storage node 0 on the BL side",
              "XLEFT qb q cell_bl cell_wl vdd 0 bitcell_half",
              "XRIGHT q qb cell_blb cell_wl vdd 0 bitcell_half",
              "VCELLBL cell_bl 0 {vdd}", "VCELLBLB cell_blb 0 {vdd}", "VCELLWL cell_wl 0 {vdd}",
              ".nodeset v(q)=0 v(qb)={vdd}", "",
              "* selected mux leg, the data line 10 mV under the bit line",
              "XMUX mux_bl vdd mux_dl vdd vdd 0 vdd 0 mux_leg",
              "VMUXBL mux_bl 0 {vdd}", "EMUXDL mux_dl_set 0 mux_bl 0 1", "VMUXDL mux_dl_set mux_dl 10m",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc VCELLBL {vdd:.4f} 0 -0.02 VCELLWL 0 {vdd:.4f} {vdd / WORD_LINE_LEVELS:.5f}",
              "wrdata cell_current.txt v(cell_bl) v(cell_wl) i(VCELLBL)",
              f"dc VMUXBL 0.02 {vdd:.4f} 0.02", "wrdata mux.txt v(mux_bl) i(VMUXDL)",
              RUN_TIME, ".endc", ".end"]
    return lines


def inner(probe):
    """The net of a probe such as v(xdut.xarray.bl0), to name it on a card of the deck."""
    if not (probe.startswith("v(") and probe.endswith(")")):
        raise MeasureError(f"{probe} is not a node's voltage")
    return probe[2:-1]


def falling_lines(row):
    """(falling, held) lines of a read of row under the checkerboard: in each column the side whose
    cell node holds 0, on each selected column's data line likewise, and the replica's RBL and RDL."""
    falling, held = [nodes.replica("rbl"), nodes.replica("rdl")], [nodes.replica("rblb"), nodes.replica("rdlb")]
    for column in range(16):
        one = patterns.bit(patterns.checkerboard_word(row << 2 | column & 3), column >> 2)
        lines = [nodes.bit_line_bar(column), nodes.bit_line(column)]
        if column % 4 == 0:
            lines += [nodes.data_line_bar(column // 4), nodes.data_line(column // 4)]
        falling += lines[0::2] if one else lines[1::2]
        held += lines[1::2] if one else lines[0::2]
    return falling, held


def capacitance_deck(header, netlist, vdd):
    """The drawn array at rest with the lines of a read of row 5 pulled down by sources, first the
    replica's and then every bit line and data line that falls in that read."""
    row = READ_ROWS[0]
    falling, held = falling_lines(row)
    lines = ["model capacitance: the lines of a read pulled down on the drawn array, every word line off"]
    lines += includes(header, netlist, ["array"]) + read_path_cell()
    lines += ["VDD vdd 0 {vdd}", "", "* precharge off, column 0 of each bit group selected as in a read"]
    held_inputs = {f"ra{i}": "0" for i in range(4)}
    held_inputs.update({"wlen": "0", "pre_b": "{vdd}", "busy": "0", "sel0": "{vdd}", "sel_b0": "0"})
    held_inputs.update({f"sel{i}": "0" for i in range(1, 4)})
    held_inputs.update({f"sel_b{i}": "{vdd}" for i in range(1, 4)})
    held_inputs.update({f"trim{i}": "0" for i in range(3)})
    lines += [f"VHELD_{name} {name} 0 {level}" for name, level in held_inputs.items()]
    lines += ["", read_path_instance(), "",
              "* A card may name a net inside the flat array by its path, as ngspice flattens it, so the",
              "* sources reach the array's lines without ports of their own. The lines that stay high",
              "* hang on 1 Gohm from VDD, so that they float over the ramps as in a read."]
    low = vdd * RAMP_LOW

    def ramp_source(start):
        return f"pwl(0 {vdd:.4f} {ns(start)} {vdd:.4f} {ns(start + RAMP_TIME)} {low:.4f})"

    replica = {nodes.replica("rbl"): "VREPLICA_BL", nodes.replica("rdl"): "VREPLICA_DL"}
    group = {nodes.bit_line_bar(0) if nodes.bit_line_bar(0) in falling else nodes.bit_line(0): "VGROUP_BL",
             nodes.data_line_bar(0) if nodes.data_line_bar(0) in falling else nodes.data_line(0): "VGROUP_DL"}
    for n, net in enumerate(falling):
        name = replica.get(net) or group.get(net) or f"VFALL{n}"
        lines.append(f"{name} {inner(net)} 0 {ramp_source(REPLICA_RAMP if net in replica else GROUP_RAMP)}")
    lines += [f"RHELD{n} {inner(net)} vdd 1g" for n, net in enumerate(held)]
    lines += ["", "* checkerboard preset"] + cell_presets(patterns.checkerboard_word, f"{vdd:g}")
    probes = (" ".join(f"i({name})" for name in ("VREPLICA_BL", "VREPLICA_DL", "VGROUP_BL", "VGROUP_DL"))
              + f" {nodes.bit_line(0) if nodes.bit_line(0) in held else nodes.bit_line_bar(0)}"
              + f" {nodes.data_line(0) if nodes.data_line(0) in held else nodes.data_line_bar(0)}")
    lines += [".option klu", ".control", "set wr_singlescale", "set wr_vecnames", f"save {probes}",
              f"tran 5p {ns(GROUP_RAMP + RAMP_TIME + RAMP_SETTLE + 0.1e-9)} 0 20p", f"wrdata capacitance.txt {probes}",
              RUN_TIME, ".endc", ".end"]
    return lines


def charge(time, current, start, stop):
    """Charge a source takes over a window, less the current it carried just before."""
    before = value_at(time, current, start - RAMP_SETTLE / 4)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"fewer than ten samples from {start:.3g} s to {stop:.3g} s")
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([value_at(time, current, start)], current[inside], [value_at(time, current, stop)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points))) - before * (stop - start)


def line_loads(folder, vdd):
    """Capacitance of the replica's and the group's falling lines from the charge each source took
    over its ramp, and the share of the group's fall that the held bit line and data line followed."""
    falling, held = falling_lines(READ_ROWS[0])
    held_bit_line = nodes.bit_line(0) if nodes.bit_line(0) in held else nodes.bit_line_bar(0)
    held_data_line = nodes.data_line(0) if nodes.data_line(0) in held else nodes.data_line_bar(0)
    sources = ["i(vreplica_bl)", "i(vreplica_dl)", "i(vgroup_bl)", "i(vgroup_dl)"]
    table = load(folder / "capacitance.txt", required=["time"] + sources + [held_bit_line, held_data_line])
    time, swing = table["time"], vdd * (1 - RAMP_LOW)
    loads = {}
    for name, start in zip(sources, [REPLICA_RAMP, REPLICA_RAMP, GROUP_RAMP, GROUP_RAMP]):
        farads = charge(time, table[name], start, start + RAMP_TIME + RAMP_SETTLE) / swing
        if not farads > 0:
            raise MeasureError(f"{name} takes no charge as its line falls, so it drives no line")
        loads[name] = farads
    shares = []
    for net in (held_bit_line, held_data_line):
        fall = value_at(time, table[net], GROUP_RAMP) - value_at(time, table[net], GROUP_RAMP + RAMP_TIME + RAMP_SETTLE)
        share = fall / swing
        if not 0 <= share < 0.5:
            raise MeasureError(f"the held line {net} follows {share * 100:.3g} % of its pair's fall, not a coupling")
        shares.append(share)
    return ({"bit_line": loads["i(vgroup_bl)"], "data_line": loads["i(vgroup_dl)"],
             "replica_bit_line": loads["i(vreplica_bl)"], "replica_data_line": loads["i(vreplica_dl)"]},
            {"bit_line": shares[0], "data_line": shares[1]})


def array_wiring(netlist, nets):
    """Extracted wiring capacitance of the array's named nets, to VSS and coupling counted in full, in farads."""
    try:
        text = pathlib.Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {netlist}: {error.strerror}") from None
    body = capacitance.subcircuit(text.splitlines(), "array")
    rows = capacitance.named(capacitance.read_capacitors(body), [net.upper() for net in nets])
    return {net: ground + coupling for net, (_, ground, coupling) in zip(nets, rows)}


def cell_spread_deck(header, netlist, vdd):
    """Read current of SAMPLES open cells, each its own mismatch draw, over the bias range of a read."""
    lines = ["model cell spread: read current of mismatch samples over the read's bias range"]
    lines += includes(header, netlist)
    lines += ["VDD vdd 0 {vdd}", "VCELLBL cell_bl 0 {vdd}", "VCELLBLB cell_blb 0 {vdd}", "VCELLWL cell_wl 0 {vdd}",
              "", "* the side that holds 1 stays on a precharged bit line, or a low bit line would write it"]
    for n in range(SAMPLES):
        lines += [f"XLEFT{n} qb{n} q{n} bl{n} cell_wl vdd 0 bitcell_half",
                  f"XRIGHT{n} q{n} qb{n} cell_blb cell_wl vdd 0 bitcell_half",
                  f"VSAMPLE{n} cell_bl bl{n} 0", f".nodeset v(q{n})=0 v(qb{n})={{vdd}}"]
    bit_step = (SPREAD_BIT_LINE[1] - SPREAD_BIT_LINE[0]) * vdd
    word_step = (SPREAD_WORD_LINE[1] - SPREAD_WORD_LINE[0]) * vdd
    currents = " ".join(f"i(VSAMPLE{n})" for n in range(SAMPLES))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc VCELLBL {SPREAD_BIT_LINE[0] * vdd:.5f} {SPREAD_BIT_LINE[-1] * vdd + bit_step / 4:.5f} {bit_step:.5f} "
              f"VCELLWL {SPREAD_WORD_LINE[0] * vdd:.5f} {SPREAD_WORD_LINE[-1] * vdd + word_step / 4:.5f} {word_step:.5f}",
              f"wrdata cell_spread.txt v(cell_bl) v(cell_wl) {currents}"]
    return lines + [RUN_TIME, ".endc", ".end"]


def offset_levels(span=OFFSET_RANGE):
    """Input difference of each decision, the lower staircase on even decisions and the upper one on
    odd, each crossing the whole span."""
    count = int(round((2 * span + OFFSET_GAP) / OFFSET_STEP)) + 1
    levels = []
    for n in range(count):
        lower = -span - OFFSET_GAP + n * OFFSET_STEP
        levels += [lower, lower + OFFSET_GAP]
    return levels


def offset_staircase(span=OFFSET_RANGE):
    """PWL points of the latch's input difference, one level a decision, and the number of decisions."""
    levels = offset_levels(span)
    points = []
    for n, level in enumerate(levels):
        start = n * DECISION_PERIOD
        points += [f"{ns(start + 50e-12)} {level:.5f}", f"{ns(start + DECISION_PERIOD)} {level:.5f}"]
    return "pwl(0 " + f"{levels[0]:.5f} " + " ".join(points) + ")", len(levels)


def latch_inputs(vdd, steps):
    # the data lines sit 50 mV under VDD, where a read leaves the side that does not fall
    common = vdd - 0.05
    return [f"BDL dl 0 v={common:.4f}+v(diff)/2", f"BDLB dlb 0 v={common:.4f}-v(diff)/2",
            f"VSAEIN sae_in 0 pulse({vdd:.4f} 0 {ns(DECISION_PERIOD / 2)} 50p 50p "
            f"{ns(DECISION_PERIOD / 2 - 50e-12)} {ns(DECISION_PERIOD)} {steps})"]


def offset_deck(header, netlist, vdd):
    """Input offset of SAMPLES latches, each its own mismatch draw, on the two staircases of input difference."""
    staircase, steps = offset_staircase()
    lines = ["model latch offset over mismatch samples"]
    lines += includes(header, netlist)
    lines += ["VDD vdd 0 {vdd}", "", "* input difference, one level a decision",
              f"VDIFF diff 0 {staircase}"] + latch_inputs(vdd, steps)
    lines += ["* SAE from its own buffer for each latch, as the macro's inverter_x4"]
    for n in range(SAMPLES):
        lines += [f"XSAE{n} sae_in sae{n} vdd 0 inverter_x4", f"XLATCH{n} dl dlb sae{n} out{n} outb{n} vdd 0 sense_latch"]
    outputs = " ".join(f"v(out{n})" for n in range(SAMPLES))
    stop = steps * DECISION_PERIOD
    lines += [".option klu", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save v(diff) {outputs}", f"tran 20p {ns(stop)} 0 200p",
              f"wrdata latch_samples.txt v(diff) {outputs}", RUN_TIME, ".endc", ".end"]
    return lines, steps


def replica_ramps(vdd, wave):
    """The replica bit line as the model's wave once a code, and the trim code's sources."""
    first, last = wave[0][0], wave[-1][0]
    if last - first > TIMING_WINDOW / 2:
        raise MeasureError(f"the model's replica bit line takes {(last - first) * 1e9:.3g} ns to fall, "
                           "longer than the timing runs give it")
    points, trim = [], {i: [] for i in range(3)}
    for code in range(model.CODES):
        start = 1e-9 + code * TIMING_PERIOD
        points += [f"{ns(start + when - first)} {level:.4f}" for when, level in wave]
        points += [f"{ns(start + TIMING_WINDOW)} {wave[-1][1]:.4f}", f"{ns(start + TIMING_WINDOW + 0.1e-9)} {vdd:.4f}"]
        for i in range(3):
            trim[i].append((start - 0.5e-9, high((code >> i) & 1)))
    return ([f"VRBL rbl 0 pwl(0 {vdd:.4f} " + " ".join(points) + ")"]
            + [f"VTRIM{i} trim{i} 0 {pwl(trim[i], '0')}" for i in range(3)])


def nominal_deck(header, netlist, vdd, wave, wiring):
    """Offset of the drawn latch against the schematic's, and the trip detector, trim delay and SAE gate for every code.

    wiring holds the drawn array's wiring capacitance of RBL_TRIP and SAE in farads."""
    staircase, steps = offset_staircase(NOMINAL_RANGE)
    off = ["0"] * ROWS
    lines = ["model nominal runs: offset of the drawn latch, trip and sense-enable delays"]
    lines += includes(header, netlist)
    lines += ["VDD vdd 0 {vdd}", "",
              "* the drawn slice's latch on bench data lines, its column precharged and deselected",
              f"VDIFF diff 0 {staircase}"] + latch_inputs(vdd, steps) + [
              "XSAE sae_in latch_sae vdd 0 inverter_x4",
              "* the schematic latch beside it, whose nominal offset is the bench's own",
              "XSCHEMATIC dl dlb latch_sae schematic_out schematic_outb vdd 0 sense_latch",
              slice_instance("XSLICE", "slice_bl", "slice_blb", off, "0", "0", "dl", "dlb", "latch_sae", "slice_out"), "",
              "* the model's replica bit line into the trip detector and sense-enable path"]
    lines += replica_ramps(vdd, wave) + ["XTRIP rbl rbl_trip vdd 0 inverter_x1",
                                          "XTRIM rbl_trip trip_delayed trim0 trim1 trim2 vdd 0 trim_delay",
                                          "* the drawn array's wiring, from its extraction",
                                          f"CWIRING_TRIP rbl_trip 0 {wiring['RBL_TRIP']:.5g}"]
    lines += ["* read gate with WE_L_B and BUSY high, SAE buffer and its loads: four latches, wire and control's gates",
              "XSAEGATE trip_delayed vdd vdd sae_b vdd 0 nand3_x1", "XSAEBUFFER sae_b sae vdd 0 inverter_x4",
              "* the drawn array's wiring, from its extraction", f"CWIRING_SAE sae 0 {wiring['SAE']:.5g}",
              "* estimated wire load in control", "CWIRE_SAE sae 0 10f",
              "XSAEL1 sae sae_n vdd 0 inverter_x1", "XVALID1 sae 0 valid_b vdd 0 nor2_x1"]
    for n in range(4):
        lines.append(f"XSAELOAD{n} vdd 0 sae load{n} loadb{n} vdd 0 sense_latch")
    stop = max(steps * DECISION_PERIOD, 1e-9 + model.CODES * TIMING_PERIOD)
    probes = "v(diff) v(slice_out) v(schematic_out) v(rbl) v(rbl_trip) v(sae)"
    lines += [".option klu", ".control", "set wr_singlescale", "set wr_vecnames", f"save {probes}",
              f"tran 20p {ns(stop)} 0 50p", f"wrdata nominal.txt {probes}", RUN_TIME, ".endc", ".end"]
    return lines, steps


def timing_spread_deck(header, netlist, vdd, wave, wiring):
    """Trip detector and trim_delay of TIMING_SAMPLES replica paths, each its own mismatch draw, at every code,
    each loaded by its own SAE gate and the drawn array's wiring of RBL_TRIP."""
    lines = ["model timing spread: trip detector and trim delay over mismatch samples"]
    lines += includes(header, netlist)
    lines += ["VDD vdd 0 {vdd}", "", "* the model's replica bit line"] + replica_ramps(vdd, wave)
    for n in range(TIMING_SAMPLES):
        lines += [f"XTRIP{n} rbl trip{n} vdd 0 inverter_x1",
                  f"XTRIM{n} trip{n} delayed{n} trim0 trim1 trim2 vdd 0 trim_delay",
                  f"XSAEGATE{n} delayed{n} vdd vdd sae_b{n} vdd 0 nand3_x1",
                  f"CWIRING_TRIP{n} trip{n} 0 {wiring['RBL_TRIP']:.5g}"]
    outputs = " ".join(f"v(delayed{n})" for n in range(TIMING_SAMPLES))
    stop = 1e-9 + model.CODES * TIMING_PERIOD
    lines += [".option klu", ".control", "set wr_singlescale", "set wr_vecnames", f"save v(rbl) {outputs}",
              f"tran 20p {ns(stop)} 0 50p", f"wrdata timing_samples.txt v(rbl) {outputs}", RUN_TIME, ".endc", ".end"]
    return lines


def held_latch():
    """The sense latch's own text with its regenerative and integrating nodes brought out as ports."""
    text = (ROOT / "circuits" / "sense_latch.spice").read_text()
    opening = ".subckt sense_latch DL DLB SAE OUT OUT_B VDDP VSS"
    if text.count(opening) != 1 or text.count(".ends sense_latch") != 1:
        raise MeasureError("circuits/sense_latch.spice no longer opens and ends as the noise run expects")
    text = text.replace(opening, ".subckt sense_latch_held DL DLB SAE OUT OUT_B VDDP VSS SB RB XA XB")
    return text.replace(".ends sense_latch", ".ends sense_latch_held").splitlines()


def noise_deck(header, netlist, vdd):
    """.noise of the latch with SAE high, both data lines 50 mV under VDD and its pair held at the metastable level."""
    lines = ["model noise: sense latch input noise in its integrating phase, an estimate"]
    lines += includes(header, netlist) + held_latch()
    lines += ["VDD vdd 0 {vdd}", "VSAE sae 0 {vdd}", "VDL dl 0 dc {vdd-0.05} ac 1", "VDLB dlb 0 {vdd-0.05}",
              "* the free latch finds the level where its pair balances",
              "XFREE dl dlb sae free_out free_outb vdd 0 sense_latch",
              "* The held latch keeps its pair there, and XA and XB sit at VDD/2 behind 1 H, which holds",
              "* their level as in mid-integration and leaves them free at the noise run's frequencies.",
              "XHELD dl dlb sae out outb vdd 0 sb rb xa xb sense_latch_held",
              "VSB sb 0 {vdd/2}", "VRB rb 0 {vdd/2}",
              "LXA xa xa_level 1", "LXB xb xb_level 1", "VXA xa_level 0 {vdd/2}", "VXB xb_level 0 {vdd/2}",
              "* KLU is left off, because it breaks .noise",
              ".control", "set wr_singlescale", "set wr_vecnames", "op",
              "let balance = v(xfree.sb) - v(xfree.rb)", "let level = v(xfree.sb)",
              "echo model_figure metastable_v = $&balance", "echo model_figure pair_level = $&level",
              "alter VSB dc=$&level", "alter VRB dc=$&level",
              "noise v(xa,xb) VDL dec 20 1meg 200g", "setplot noise1",
              "wrdata noise.txt inoise_spectrum onoise_spectrum", RUN_TIME, ".endc", ".end"]
    return lines


def read_path_cell():
    """The macro's read path: the array with trim_delay, the SAE gate and buffer and their loads as in
    control, and the output gates, as one subcircuit, so that the benches' probe names reach it."""
    ports = ("RA0 RA1 RA2 RA3 WLEN PRE_B SEL0 SEL1 SEL2 SEL3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 BUSY "
             "TRIM0 TRIM1 TRIM2 VDDA VDDP VSS")
    lines = [f".subckt read_path {ports}",
             "XARRAY RA0 RA1 RA2 RA3 WLEN VSS PRE_B SEL0 SEL1 SEL2 SEL3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 VSS "
             "VSS VSS VSS VSS SAE OUT0 OUT1 OUT2 OUT3 OUT_B0 OUT_B1 OUT_B2 OUT_B3 RBL_TRIP VDDA VDDP VSS array",
             "XTRIM RBL_TRIP TRIP_DELAYED TRIM0 TRIM1 TRIM2 VDDP VSS trim_delay",
             "* read gate with WE_L_B high, SAE buffer and its loads in control",
             "XSAE1 TRIP_DELAYED VDDP BUSY SAE_B VDDP VSS nand3_x1", "XSAE2 SAE_B SAE VDDP VSS inverter_x4",
             "* estimated wire load", "CWIRE_SAE SAE VSS 10f",
             "XSAEL1 SAE SAE_N VDDP VSS inverter_x1", "XVALID1 SAE VSS VALID_B VDDP VSS nor2_x1",
             "* output gates, the next stage of each latch"]
    lines += [f"XOUTGATE{i} OUT{i} VDDP OUT_GATE{i} VDDP VSS nand2_x1" for i in range(4)]
    return lines + [".ends read_path"]


def read_path_instance():
    return ("XDUT ra0 ra1 ra2 ra3 wlen pre_b sel0 sel1 sel2 sel3 sel_b0 sel_b1 sel_b2 sel_b3 busy "
            "trim0 trim1 trim2 vdd vdd 0 read_path")


def read_drives(reads, sense=True):
    """Sources of the read path's inputs for reads of column 0, each given as (start, row, code).

    Without sense, BUSY stays low and SAE never fires."""
    wlen, pre, busy, rows, trim = [], [], [], {i: [] for i in range(4)}, {i: [] for i in range(3)}
    for start, row, code in reads:
        pre += [(start - 0.4e-9, high(True)), (start + WORD_LINE_TIME + 0.3e-9, high(False))]
        wlen += [(start, high(True)), (start + WORD_LINE_TIME, high(False))]
        if sense:
            busy += [(start, high(True)), (start + WORD_LINE_TIME + 0.2e-9, high(False))]
        for i in range(4):
            rows[i].append((start - 2e-9, high((row >> i) & 1)))
        for i in range(3):
            trim[i].append((start - 2e-9, high((code >> i) & 1)))

    # every net reaches the array through two inverters from its source, PRE_B through the x16 driver
    waves = {"wlen": pwl(wlen, "0"), "pre_b": pwl(pre, "0"), "busy": pwl(busy, "0") if busy else "0"}
    waves.update({f"ra{i}": pwl(rows[i], "0") for i in range(4)})
    waves.update({"sel0": high(True), "sel_b0": "0"})
    waves.update({f"sel{i}": "0" for i in range(1, 4)})
    waves.update({f"sel_b{i}": high(True) for i in range(1, 4)})
    lines = ["* control nets through two inverter stages, as control drives them"]
    for name, wave in waves.items():
        second = {"pre_b": "inverter_x16", "busy": "inverter_x1"}.get(name, "inverter_x4")
        lines += [f"VSOURCE_{name} source_{name} 0 {wave}",
                  f"XDRIVE1_{name} source_{name} drive_{name} vdd 0 inverter_x1",
                  f"XDRIVE2_{name} drive_{name} {name} vdd 0 {second}"]
    return lines + [f"VTRIM{i} trim{i} 0 {pwl(trim[i], high(False))}" for i in range(3)]


def read_path_deck(header, netlist, vdd):
    """The array with the macro's sense timing, one read of column 0 at each code."""
    lines = ["model read path: every trim code read on the array in transistors"]
    lines += includes(header, netlist, ["array"]) + read_path_cell()
    lines += ["VDD vdd 0 {vdd}", ""]
    reads = [(READ_START + code * READ_PERIOD, READ_ROWS[code % 2], code) for code in range(model.CODES)]
    lines += read_drives(reads) + ["", read_path_instance(), ""]
    lines += ["* checkerboard preset, cell (row, column) holds (row + column) mod 2 on its BL side"]
    lines += cell_presets(patterns.checkerboard_word, f"{vdd:g}")
    stop = READ_START + model.CODES * READ_PERIOD
    probes = " ".join(read_path_probes())
    lines += [".option klu", ".control", "set wr_singlescale", "set wr_vecnames", f"save {probes}",
              f"tran 20p {ns(stop)} 0 50p", f"wrdata read_path.txt {probes}", RUN_TIME, ".endc", ".end"]
    return lines


def read_path_probes():
    return ([nodes.word_line(row) for row in READ_ROWS]
            + [nodes.replica("rbl"), nodes.macro("rbl_trip"), nodes.macro("sae"), nodes.bit_line(0),
               nodes.bit_line_bar(0), nodes.data_line(0), nodes.data_line_bar(0), nodes.macro("out0")])


def cell_parameters(folder, vdd):
    table = load(folder / "cell_current.txt", required=["v(cell_bl)", "v(cell_wl)", "i(vcellbl)"], ordered=False)
    bit_line, word_line, amps = table["v(cell_bl)"], table["v(cell_wl)"], np.abs(table["i(vcellbl)"])
    levels = np.unique(np.round(word_line, 6))
    if len(levels) != WORD_LINE_LEVELS + 1:
        raise MeasureError(f"the cell sweep has {len(levels)} word-line levels, {WORD_LINE_LEVELS + 1} expected")
    rows, grid = [], None
    for level in levels:
        chosen = np.abs(word_line - level) < 1e-6
        order = np.argsort(bit_line[chosen])
        volts = bit_line[chosen][order]
        if grid is None:
            grid = volts
        elif len(volts) != len(grid) or np.max(np.abs(volts - grid)) > 1e-6:
            raise MeasureError(f"the cell sweep at word line {level:.3g} V has another bit-line grid")
        rows.append(amps[chosen][order].tolist())
    if abs(grid[0]) > 1e-6 or abs(grid[-1] - vdd) > 1e-3:
        raise MeasureError(f"the cell sweep covers {grid[0]:.3g} to {grid[-1]:.3g} V, not 0 V to VDD")
    mux = load(folder / "mux.txt", required=["v(mux_bl)", "i(vmuxdl)"])
    return ({"bit_line_volts": grid.tolist(), "word_line_volts": levels.tolist(), "amps": rows},
            {"volts": mux["v(mux_bl)"].tolist(), "siemens": (np.abs(mux["i(vmuxdl)"]) / 0.010).tolist()})


def cell_spread(folder, vdd):
    """Relative spread of the samples' read current on the bias grid, one row a word-line level."""
    names = [f"i(vsample{n})" for n in range(SAMPLES)]
    table = load(folder / "cell_spread.txt", required=["v(cell_bl)", "v(cell_wl)"] + names, ordered=False)
    bit_line, word_line = table["v(cell_bl)"], table["v(cell_wl)"]
    currents = np.abs(np.array([table[name] for name in names]))
    grid_bit = [share * vdd for share in SPREAD_BIT_LINE]
    grid_word = [share * vdd for share in SPREAD_WORD_LINE]
    rows = []
    for level in grid_word:
        row = []
        for point in grid_bit:
            chosen = np.nonzero((np.abs(word_line - level) < 1e-4) & (np.abs(bit_line - point) < 1e-4))[0]
            if len(chosen) != 1:
                raise MeasureError(f"the cell spread run has {len(chosen)} points at {point:.3g} V on the bit line "
                                   f"and {level:.3g} V on the word line, one expected")
            samples = currents[:, chosen[0]]
            if np.mean(samples) <= 0:
                raise MeasureError(f"the cells carry no read current at {point:.3g} V and {level:.3g} V")
            row.append(float(np.std(samples, ddof=1) / np.mean(samples)))
        rows.append(row)
    return {"bit_line_volts": grid_bit, "word_line_volts": grid_word, "relative": rows}


def decisions(time, diff, output, vdd, steps):
    """The output at the end of each decision and the difference that it was made on."""
    levels, states = [], []
    for n in range(steps):
        when = (n + 0.95) * DECISION_PERIOD
        levels.append(value_at(time, diff, when))
        states.append(value_at(time, output, when) > vdd / 2)
    return levels, states


def crossing(levels, states, what):
    """The input difference where a staircase's decisions turn from 0 to 1.

    Near its threshold a latch that leans on its last decision can decide either way for a step or
    two, so the crossing is the first level plus a step for each 0, less half a step. That is the
    change of a clean staircase and the middle of a noisy band."""
    if states[0] or not states[-1]:
        raise MeasureError(f"{what} does not turn from 0 to 1 over a staircase")
    changes = [n for n in range(1, len(states)) if states[n] != states[n - 1]]
    if changes[-1] - changes[0] > CROSSING_BAND:
        raise MeasureError(f"{what} changes its decision over {changes[-1] - changes[0] + 1} levels, "
                           f"more than {CROSSING_BAND + 1}")
    step = levels[1] - levels[0]
    return levels[0] + (states.count(False) - 0.5) * step


def offset(levels, states, what):
    """(offset, hysteresis) from the two staircases.

    The lower staircase's levels near its crossing are decided after the upper one's, which read 1,
    so it crosses half the hysteresis below the offset, and the upper one as far above."""
    lower = crossing(levels[0::2], states[0::2], f"{what} on the lower staircase")
    upper = crossing(levels[1::2], states[1::2], f"{what} on the upper staircase")
    # a hysteresis that reaches the gap between the staircases would read as the gap itself
    if upper - lower > OFFSET_GAP - 1.5 * OFFSET_STEP:
        raise MeasureError(f"{what} leans by {(upper - lower) * 1e3:.0f} mV, too near the "
                           f"{OFFSET_GAP * 1e3:.0f} mV between the staircases to measure")
    return (lower + upper) / 2, upper - lower


def latch_spread(folder, vdd, steps):
    table = load(folder / "latch_samples.txt")
    offsets, hystereses = [], []
    for n in range(SAMPLES):
        levels, states = decisions(table["time"], table["v(diff)"], table[f"v(out{n})"], vdd, steps)
        found, hysteresis = offset(levels, states, f"latch sample {n}")
        offsets.append(found)
        hystereses.append(hysteresis)
    return float(np.mean(offsets)), float(np.std(offsets, ddof=1)), float(np.mean(hystereses)), offsets


def nominal_figures(folder, vdd, steps):
    table = load(folder / "nominal.txt")
    time = table["time"]
    levels, states = decisions(time, table["v(diff)"], table["v(slice_out)"], vdd, steps)
    drawn_offset, _ = offset(levels, states, "the drawn latch")
    levels, states = decisions(time, table["v(diff)"], table["v(schematic_out)"], vdd, steps)
    schematic_offset, _ = offset(levels, states, "the schematic latch")
    half = vdd / 2
    trips, delays = [], []
    for code in range(model.CODES):
        start = 1e-9 + code * TIMING_PERIOD
        stop = start + TIMING_WINDOW
        ramp = first_crossing(time, table["v(rbl)"], half, False, start, stop)
        trip = first_crossing(time, table["v(rbl_trip)"], half, True, start, stop)
        sae = first_crossing(time, table["v(sae)"], half, True, start, stop)
        if any(math.isnan(x) for x in (ramp, trip, sae)):
            raise MeasureError(f"code {code}: the trip detector or SAE does not switch in its window")
        trips.append(trip - ramp)
        delays.append(sae - trip)
    return drawn_offset - schematic_offset, schematic_offset, trips, delays


def timing_spread(folder, vdd):
    """Spread over the samples of the delay from the ramp's pass through VDD/2 to trim_delay's output, each code."""
    table = load(folder / "timing_samples.txt")
    time, half = table["time"], vdd / 2
    sigmas = []
    for code in range(model.CODES):
        start = 1e-9 + code * TIMING_PERIOD
        stop = start + TIMING_WINDOW
        ramp = first_crossing(time, table["v(rbl)"], half, False, start, stop)
        delays = []
        for n in range(TIMING_SAMPLES):
            out = first_crossing(time, table[f"v(delayed{n})"], half, True, start, stop)
            if math.isnan(ramp) or math.isnan(out):
                raise MeasureError(f"timing sample {n}, code {code}: trim_delay's output does not rise in its window")
            delays.append(out - ramp)
        sigmas.append(float(np.std(delays, ddof=1)))
    return sigmas


def noise_figures(folder, log, vdd):
    metastable = figures(log, ["metastable_v"], "noise run")["metastable_v"]
    if abs(metastable) > 1e-3:
        raise MeasureError(f"the latch's pair sits {metastable * 1e3:.3g} mV apart, not at its metastable point")
    table = load(folder / "noise.txt", required=["frequency", "inoise_spectrum", "onoise_spectrum"])
    frequency, density = table["frequency"], table["inoise_spectrum"]
    gain = table["onoise_spectrum"] / density
    below = np.nonzero(gain < gain[0] / math.sqrt(2))[0]
    if not below.size:
        raise MeasureError("the latch's gain does not fall by 3 dB within the noise run")
    edge = float(frequency[below[0]])
    return model.noise_rms(frequency, density, edge), edge


def read_path_figures(folder, vdd):
    table = load(folder / "read_path.txt", required=["time"] + read_path_probes())
    time = table["time"]
    half = vdd / 2
    bit_line, bit_line_bar = table[nodes.bit_line(0)], table[nodes.bit_line_bar(0)]
    data_line, data_line_bar = table[nodes.data_line(0)], table[nodes.data_line_bar(0)]
    rows = []
    for code in range(model.CODES):
        start = READ_START + code * READ_PERIOD
        stop = start + WORD_LINE_TIME
        row = READ_ROWS[code % 2]
        what = f"read path, code {code}"
        word_line = first_crossing(time, table[nodes.word_line(row)], half, True, start, stop)
        replica = first_crossing(time, table[nodes.replica("rbl")], half, False, start, stop)
        trip = first_crossing(time, table[nodes.macro("rbl_trip")], half, True, start, stop)
        sae = first_crossing(time, table[nodes.macro("sae")], half, True, start, stop)
        if any(math.isnan(x) for x in (word_line, replica, trip, sae)):
            raise MeasureError(f"{what}: the word line, replica, trip or SAE does not switch in its window")

        def difference(positive, negative, when):
            return abs(value_at(time, positive, when) - value_at(time, negative, when))

        # cell (row, 0) holds row mod 2 on its BL side, so the latch's OUT follows the row read
        expected = row % 2
        got = int(value_at(time, table[nodes.macro("out0")], start + READ_PERIOD - 0.5e-9) > half)
        rows.append({"code": code, "replica_half_ns": (replica - word_line) * 1e9,
                     "replica_trip_ns": (trip - word_line) * 1e9, "sae_ns": (sae - word_line) * 1e9,
                     "trip_split_mv": difference(bit_line_bar, bit_line, trip) * 1e3,
                     "bit_line_split_mv": difference(bit_line_bar, bit_line, sae) * 1e3,
                     "data_line_split_mv": difference(data_line_bar, data_line, sae) * 1e3,
                     "read_correct": int(got == expected)})
    return rows


def main():
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        try:
            vdd = float(environment("SIGNOFF_VDD"))
            temperature = float(environment("SIGNOFF_TEMP"))
        except ValueError:
            raise MeasureError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None

        # nominal block runs
        run(folder, "word_line", word_line_deck(header, netlist, vdd))
        rise, replica_rise, replica_lag = word_line_rise(folder, vdd)
        run(folder, "sweeps", sweep_deck(header, netlist, vdd))
        cell_current, mux = cell_parameters(folder, vdd)
        run(folder, "capacitance", capacitance_deck(header, netlist, vdd))
        loads, sag = line_loads(folder, vdd)
        bit_line, data_line = loads["bit_line"], loads["data_line"]
        replica_bit_line, replica_data_line = loads["replica_bit_line"], loads["replica_data_line"]
        noise_log = run(folder, "noise", noise_deck(header, netlist, vdd))
        noise, band_edge = noise_figures(folder, noise_log, vdd)

        # mismatch samples of the cell and the latch
        spread_header = mismatch_header(header, folder)
        run(folder, "cell_spread", cell_spread_deck(spread_header, netlist, vdd))
        spread = cell_spread(folder, vdd)
        lines, steps = offset_deck(spread_header, netlist, vdd)
        run(folder, "offset", lines)
        offset_mean, offset_sigma, hysteresis, _ = latch_spread(folder, vdd, steps)

        # the model's replica bit line drives the trip detector's block runs
        parameters = {"vdd": vdd, "temperature": temperature, "cell_current": cell_current,
                      "cell_current_spread": spread, "word_line_rise": rise,
                      "replica_word_line_rise": replica_rise, "replica_word_line_lag": replica_lag,
                      "mux_conductance": mux, "bit_line_capacitance": bit_line, "data_line_capacitance": data_line,
                      "replica_bit_line_capacitance": replica_bit_line,
                      "replica_data_line_capacitance": replica_data_line,
                      "bit_line_sag": sag["bit_line"], "data_line_sag": sag["data_line"],
                      "replica_cells": REPLICA_CELLS, "trip_delay": 1e-12, "sae_delay": [1e-12] * model.CODES,
                      "timing_sigma": [0.0] * model.CODES, "latch_offset_mean": offset_mean,
                      "latch_offset_sigma": offset_sigma, "latch_hysteresis": hysteresis,
                      "latch_noise_estimate_rms": noise}
        wave = model.replica_wave(model.Corner(parameters))
        wiring = array_wiring(netlist, ["RBL_TRIP", "SAE"])
        lines, steps = nominal_deck(header, netlist, vdd, wave, wiring)
        run(folder, "nominal", lines)
        drawn_offset, schematic_offset, trips, delays = nominal_figures(folder, vdd, steps)
        run(folder, "timing_spread", timing_spread_deck(spread_header, netlist, vdd, wave, wiring))
        timing_sigma = timing_spread(folder, vdd)

        parameters.update({"trip_delay": float(np.mean(trips)), "sae_delay": delays, "timing_sigma": timing_sigma,
                           "latch_offset_mean": drawn_offset + offset_mean})
        (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
        corner = model.Corner(parameters)
        predicted = model.predict(corner)
        for line in model.report(corner):
            print(line, file=sys.stderr)

        run(folder, "read_path", read_path_deck(header, netlist, vdd))
        measured = read_path_figures(folder, vdd)

        for p, m in zip(predicted, measured):
            c = p["code"]
            print(f"code {c}: model trip {p['replica_trip_ns']:.4f} ns, SAE {p['sae_ns']:.4f} ns, "
                  f"split {p['bit_line_split_mv']:.1f} mV at the bit line, {p['data_line_split_mv']:.1f} mV "
                  f"at the data line; transistors trip {m['replica_trip_ns']:.4f} ns, SAE {m['sae_ns']:.4f} ns, "
                  f"split {m['bit_line_split_mv']:.1f} mV and {m['data_line_split_mv']:.1f} mV", file=sys.stderr)
            print(f"split_model_c{c}_mv = {p['bit_line_split_mv']:.6g}")
            print(f"split_transistor_c{c}_mv = {m['bit_line_split_mv']:.6g}")
            print(f"data_split_model_c{c}_mv = {p['data_line_split_mv']:.6g}")
            print(f"data_split_transistor_c{c}_mv = {m['data_line_split_mv']:.6g}")
            print(f"sae_model_c{c}_ns = {p['sae_ns']:.6g}")
            print(f"sae_transistor_c{c}_ns = {m['sae_ns']:.6g}")
            print(f"weakest_split_c{c}_mv = {p['weakest_split_mv']:.6g}")
            print(f"margin_sigma_c{c} = {p['margin_sigma']:.6g}")
            print(f"die_failure_fitted_c{c} = {p['die_failure_fitted']:.6g}")
            print(f"die_failure_bound_c{c} = {p['die_failure_bound']:.6g}")
        print(f"word_line_rise_ps = {rise * 1e12:.6g}")
        print(f"replica_word_line_lag_ps = {replica_lag * 1e12:.6g}")
        print(f"bit_line_ff = {bit_line * 1e15:.6g}")
        print(f"data_line_ff = {data_line * 1e15:.6g}")
        print(f"replica_bit_line_ff = {replica_bit_line * 1e15:.6g}")
        print(f"replica_data_line_ff = {replica_data_line * 1e15:.6g}")
        print(f"bit_line_sag_pct = {sag['bit_line'] * 100:.6g}")
        print(f"data_line_sag_pct = {sag['data_line'] * 100:.6g}")
        print(f"replica_word_line_rise_ps = {replica_rise * 1e12:.6g}")
        print(f"trip_wiring_ff = {wiring['RBL_TRIP'] * 1e15:.6g}")
        print(f"sae_wiring_ff = {wiring['SAE'] * 1e15:.6g}")
        print(f"cell_current_ua = {cell_current['amps'][-1][-1] * 1e6:.6g}")
        print(f"cell_current_sigma_vdd_pct = {spread['relative'][-1][-1] * 100:.6g}")
        print(f"cell_current_sigma_max_pct = {max(max(row) for row in spread['relative']) * 100:.6g}")
        print(f"replica_sigma_ps = {model.replica_sigma(corner) * 1e12:.6g}")
        print(f"timing_sigma_max_ps = {max(timing_sigma) * 1e12:.6g}")
        print(f"sae_sigma_max_ps = {max(model.path_sigma(corner)) * 1e12:.6g}")
        print(f"offset_schematic_mv = {schematic_offset * 1e3:.6g}")
        print(f"offset_drawn_mv = {drawn_offset * 1e3:.6g}")
        print(f"offset_mean_mv = {offset_mean * 1e3:.6g}")
        print(f"offset_sigma_mv = {offset_sigma * 1e3:.6g}")
        print(f"offset_hysteresis_mv = {hysteresis * 1e3:.6g}")
        print(f"noise_estimate_mv = {noise * 1e3:.6g}")
        print(f"noise_band_ghz = {band_edge * 1e-9:.6g}")
        needed = model.latch_need(corner)
        margins = [p["weakest_split_mv"] - needed * 1e3 for p in predicted]
        shipped = trim.shipped_code([margin >= 0 for margin in margins])
        print(f"required_split_mv = {needed * 1e3:.6g}")
        print(f"margin_die_mv = {min(margins):.6g}")
        print(f"margin_die_sigma = {min(p['margin_sigma'] for p in predicted):.6g}")
        print(f"shipped_code = {shipped}")
        print(f"die_failure_fitted_shipped = {predicted[shipped]['die_failure_fitted']:.6g}")
        print(f"die_failure_bound_shipped = {predicted[shipped]['die_failure_bound']:.6g}")
        print(f"reads_correct = {sum(m['read_correct'] for m in measured)}")
        print(f"replica_error_pct = {model.error_pct([p['replica_trip_ns'] for p in predicted], [m['replica_trip_ns'] for m in measured], 'replica trip'):.6g}")
        print(f"sae_error_pct = {model.error_pct([p['sae_ns'] for p in predicted], [m['sae_ns'] for m in measured], 'SAE time'):.6g}")
        print(f"data_split_error_pct = {model.split_error_pct([p['data_line_split_mv'] for p in predicted], [m['data_line_split_mv'] for m in measured]):.6g}")
        print(f"split_error_pct = {model.split_error_pct([p['bit_line_split_mv'] for p in predicted], [m['bit_line_split_mv'] for m in measured]):.6g}")
    except MeasureError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
