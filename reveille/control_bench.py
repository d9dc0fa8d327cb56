"""The control block with its loads from the macro, driven cycle by cycle, for the input timing benches."""

import pathlib
import subprocess
from dataclasses import dataclass

from reveille import patterns, schedule
from reveille.signoff_run import environment
from reveille.waveform import MeasureError, load

ROOT = pathlib.Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

# levels above the leaf cells, which signoff does not type into its netlist
HIERARCHY = ["bitcell", "row_decoder", "replica", "control"]

ROWS = 16
COLUMNS = 16
BITS = 4
# rows 0 and 15 hold whole cells, every other row only the cells' access devices
CELL_ROWS = (0, 15)
TRIM_CODE = 1

INPUTS = ["ce", "we"] + [f"a{i}" for i in range(6)] + [f"d{i}" for i in range(BITS)]

# The solver's error control sets the steps at the edges, with trtol at 1 in place of 7, because
# at 7 the word line rose 49 ps late at ss_n40C_1v62 even under a 0.2 ns ceiling. At 1 it rose
# within 1 ps of a run held to 50 ps steps, so the ceiling only spans the quiet half cycles.
MAX_STEP = 1e-9
OPTIONS = ".option klu trtol=1"
RUN_TIME = "rusage all"


@dataclass(frozen=True)
class Access:
    enable: bool
    write: bool
    row: int
    column: int
    data: int

    def address(self):
        return self.row << 2 | self.column

    def levels(self):
        found = {"ce": int(self.enable), "we": int(self.write)}
        for i in range(6):
            found[f"a{i}"] = patterns.bit(self.address(), i)
        for i in range(BITS):
            found[f"d{i}"] = patterns.bit(self.data, i)
        return found


def physical_column(bit, column):
    return 4 * bit + column


def cell_node(row, column):
    return f"v(xcolumn{column}.xcell{row}.q)"


def cell_nodes():
    return [cell_node(row, column) for row in CELL_ROWS for column in range(COLUMNS)]


def ns(seconds):
    return f"{seconds * 1e9:.4f}n"


def high(level):
    return "{vdd}" if level else "0"


def pwl(changes, start_level, edge=schedule.EDGE):
    """A PWL source text from (time of the 50 % point, level) steps, each a ramp of one edge."""
    points = [f"0 {high(start_level)}"]
    current = start_level
    last = 0.0
    for when, level in sorted(changes):
        if level == current:
            continue
        begin = when - edge / 2
        if begin <= last:
            raise MeasureError(f"input steps at {when * 1e9:.3f} ns overlap the step before")
        points.append(f"{ns(begin)} {high(current)}")
        points.append(f"{ns(begin + edge)} {high(level)}")
        current = level
        last = begin + edge
    rows = [" ".join(points[i:i + 6]) for i in range(0, len(points), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def device_line(cell_text, name):
    found = [line.split() for line in cell_text.splitlines() if line.split()[:1] == [name]]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} devices named {name} in the cell, one expected")
    return found[0]


def access_pair():
    """Both access devices of a cell whose word line never rises, with the cell's sizes.

    The storage side of each device sits on the rail that a cell holding 0 puts there, so the
    pair loads the word line and leaks from the bit line as such a cell does."""
    fields = device_line((CIRCUITS / "bitcell_half.spice").read_text(), "XPG")
    model = " ".join(fields[5:])
    return [".subckt access_pair BL BLB WL VDDA VSS",
            f"XLEFT BL WL VSS VSS {model}",
            f"XRIGHT BLB WL VDDA VSS {model}",
            ".ends access_pair"]


# Wiring of the drawn array, which the schematic column and replica no longer carry, from the
# extraction of the array at commit 36c9f88: a column's bit lines, its share of a bit group's data
# lines, its share of each word line, and the replica's lines.
COLUMN_WIRES = {"BL": "7.2f", "BLB": "7.2f", "DL": "3.1f", "DLB": "3.1f"}
WORD_LINE_WIRE = "1.5f"
REPLICA_WIRES = {"RWL": "22.8f", "RBL": "9.3f", "RBLB": "9.3f", "RDL": "5.1f", "RDLB": "5.4f"}


def wire_loads(wires, ground="VSS"):
    return [f"CWIRE_{net} {net} {ground} {value}" for net, value in wires.items()]


def loaded_column():
    """The macro's column with its wire loads, cut to its access devices outside the cell rows."""
    lines = []
    inside = False
    for line in (CIRCUITS / "column.spice").read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"]:
            inside = True
            lines.append(line.replace(" column ", " loaded_column ", 1))
            continue
        if not inside or not fields or line.startswith("*"):
            continue
        if fields[0] == ".ends":
            lines += wire_loads(COLUMN_WIRES)
            lines += wire_loads({f"WL{row}": WORD_LINE_WIRE for row in range(ROWS)})
            lines.append(".ends loaded_column")
            break
        if fields[0].startswith("XCELL"):
            row = int(fields[0][len("XCELL"):])
            if row not in CELL_ROWS:
                lines.append(f"XPAIR{row} {' '.join(fields[1:-1])} access_pair")
                continue
        lines.append(line)
    if not inside or lines[-1] != ".ends loaded_column":
        raise MeasureError("circuits/column.spice holds no whole column subcircuit")
    return lines


def loaded_replica():
    """The macro's replica with the drawn array's wiring on its lines."""
    lines = (CIRCUITS / "replica.spice").read_text().splitlines()
    ends = [n for n, line in enumerate(lines) if line.split()[:1] == [".ends"]]
    opening = [n for n, line in enumerate(lines) if line.startswith(".subckt replica ")]
    if len(ends) != 1 or len(opening) != 1:
        raise MeasureError("circuits/replica.spice holds no single replica subcircuit")
    body = lines[opening[0]:ends[0]]
    body[0] = body[0].replace(".subckt replica ", ".subckt loaded_replica ", 1)
    return body + wire_loads(REPLICA_WIRES) + [".ends loaded_replica"]


def netlist():
    """Control with its loads: decoder, replica, trim delay, sixteen columns and four bit groups."""
    word_lines = " ".join(f"wl{r}" for r in range(ROWS))
    lines = ["* supplies, VDDP from an ideal source and HOLD held low",
             "VVDDP vddp 0 {vdd}", "VVDDA vdda 0 {vdd}", "VBENCH bench 0 {vdd}", "VHOLD hold 0 0", "",
             "* control",
             "XCONTROL clk ce we " + " ".join(f"a{i}" for i in range(6)) + " " + " ".join(f"d{i}" for i in range(BITS))
             + " hold trip_delayed " + " ".join(f"out{b}" for b in range(BITS))
             + " ra0 ra1 ra2 ra3 wlen pre_b sel0 sel1 sel2 sel3 sel_b0 sel_b1 sel_b2 sel_b3 wden"
             + " " + " ".join(f"dw{b}" for b in range(BITS)) + " sae "
             + " ".join(f"q{b}" for b in range(BITS)) + " vddp 0 control", "",
             "* row decoder and sense timing",
             f"XDECODER ra0 ra1 ra2 ra3 wlen hold {word_lines} vddp 0 row_decoder",
             "XREPLICA wlen hold rbl_trip pre_b vdda vddp 0 loaded_replica",
             "XTRIM rbl_trip trip_delayed trim0 trim1 trim2 vddp 0 trim_delay"]
    for i in range(3):
        lines.append(f"VTRIM{i} trim{i} 0 {high(patterns.bit(TRIM_CODE, i))}")
    lines += ["", "* columns, bit b in physical columns 4b to 4b+3"]
    for column in range(COLUMNS):
        bit, select = divmod(column, 4)
        lines.append(f"XCOLUMN{column} bl{column} blb{column} {word_lines} pre_b sel{select} sel_b{select} "
                     f"dl{bit} dlb{bit} vdda vddp 0 loaded_column")
    lines += ["", "* write driver and sense latch of each bit group"]
    for bit in range(BITS):
        lines.append(f"XWRITE{bit} dl{bit} dlb{bit} dw{bit} wden vddp 0 write_driver")
        lines.append(f"XSENSE{bit} dl{bit} dlb{bit} sae out{bit} out_b{bit} vddp 0 sense_latch")
    lines += ["", "* next stage on each output"]
    lines += [f"XLOAD_q{b} q{b} load_q{b} bench 0 inverter_x4" for b in range(BITS)]
    return lines


def drivers(waves):
    """Each input and the clock from a PWL source through two inverter stages on the bench rail."""
    lines = ["* inputs through two inverter stages"]
    for name, wave in waves.items():
        lines.append(f"VSOURCE_{name} source_{name} 0 {wave}")
        lines.append(f"XDRIVE1_{name} source_{name} drive_{name} bench 0 inverter_x1")
        lines.append(f"XDRIVE2_{name} drive_{name} {name} bench 0 inverter_x4")
    return lines


def presets(contents, rail):
    """.ic lines for the Q node of every whole cell, from a dict (row, column) -> level."""
    return [f".ic {cell_node(row, column)}={rail if contents[row, column] else 0}"
            for row in CELL_ROWS for column in range(COLUMNS)]


def deck(title, header, cells, waves, contents, probes, stop, table):
    lines = [title, f".include {header}", f".include {cells}"]
    lines += [f".include {CIRCUITS / name}.spice" for name in HIERARCHY]
    lines += [""] + access_pair() + [""] + loaded_column() + [""] + loaded_replica() + [""] + netlist()
    lines += [""] + drivers(waves)
    lines += ["", "* whole cells preset"] + presets(contents, "{vdd}")
    lines += ["", "* solver, with bypass left off", OPTIONS, "",
              ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes),
              f"tran 20p {ns(stop)} 0 {ns(MAX_STEP)}", f"wrdata {table} " + " ".join(probes),
              RUN_TIME, ".endc", ".end"]
    return lines


def supply():
    try:
        return float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise MeasureError("SIGNOFF_VDD is not a number") from None


def simulate(folder, name, lines, probes, stop):
    """One ngspice run in a folder of its own, its deck and log left where the run times are read."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    table = place / f"{name}.txt"
    deck_path.write_text("\n".join(lines) + "\n")
    if table.exists():
        table.unlink()
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=place, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}, see {log_path}")
    signals = load(table, required=["time"] + probes)
    if signals["time"][-1] < stop - 1e-12:
        raise MeasureError(f"{name} stopped at {signals['time'][-1] * 1e9:.2f} ns of {stop * 1e9:.2f} ns")
    return signals
