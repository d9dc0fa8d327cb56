"""Connectivity and matched capacitances of the extracted bit-cell tile."""

import argparse
import pathlib
import re
import sys

from reveille.capacitance import mismatch, net_totals, read_capacitors
from reveille.waveform import MeasureError

# Q and QB wiring within this share of their mean, the word line's coupling into BL and BLB within this
INNER_MATCH = 0.05
COUPLING_MATCH = 0.10
WORD = re.compile(r"WL(\d+)$")
BIT = re.compile(r"BLB?(\d+)$")


def read_devices(lines):
    """(drain, gate, source, model) of every transistor card."""
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Xx" or len(words) < 6:
            continue
        found.append((words[1].upper(), words[2].upper(), words[3].upper(), words[5]))
    if not found:
        raise MeasureError("the netlist holds no transistor")
    return found


def check_connections(devices):
    """Rows and columns of the tile; each word line must be one net across the columns, each bit line one down the rows."""
    access = [(d, g, s) for d, g, s, model in devices if "nfet" in model and (BIT.match(d) or BIT.match(s))]
    words = sorted({int(m.group(1)) for _, g, _ in access if (m := WORD.match(g))})
    bits = sorted({int(m.group(1)) for d, _, s in access for net in (d, s) if (m := BIT.match(net))})
    if not words or not bits:
        raise MeasureError("no access device has its gate on a word line and its end on a bit line")
    loose = [g for _, g, _ in access if not WORD.match(g)]
    if loose:
        raise MeasureError(f"{len(loose)} access gates are on no word line, for example {loose[0]}")
    for row in words:
        count = sum(1 for _, g, _ in access if g == f"WL{row}")
        if count != 2 * len(bits):
            raise MeasureError(f"WL{row} reaches {count} access gates, not the {2 * len(bits)} of {len(bits)} columns")
    for column in bits:
        for name in (f"BL{column}", f"BLB{column}"):
            count = sum(1 for d, _, s in access if name in (d, s))
            if count != len(words):
                raise MeasureError(f"{name} reaches {count} access devices, not the {len(words)} of the rows")
    return len(words), len(bits)


def coupling(capacitors, first, second):
    return sum(value for a, b, value in capacitors if {a, b} == {first, second})


def report(capacitors, row, column):
    for net in ("Q", "QB", f"WL{row}", f"BL{column}", f"BLB{column}"):
        if not any(net in (a, b) for a, b, _ in capacitors):
            raise MeasureError(f"the netlist has no capacitor on {net}")
    inner = [sum(net_totals(capacitors, net)) for net in ("Q", "QB")]
    couplings = [coupling(capacitors, f"WL{row}", f"{bit}{column}") for bit in ("BL", "BLB")]
    return inner, couplings


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("--row", type=int, default=1, help="row of the labelled cell")
    parser.add_argument("--column", type=int, default=1, help="column of the labelled cell")
    args = parser.parse_args(argv)
    try:
        lines = args.netlist.read_text().splitlines()
        rows, columns = check_connections(read_devices(lines))
        inner, couplings = report(read_capacitors(lines), args.row, args.column)
        shares = [mismatch(*inner), mismatch(*couplings)]
    except OSError as error:
        print(f"tile: cannot read {args.netlist}: {error.strerror}", file=sys.stderr)
        return 1
    except (MeasureError, UnicodeDecodeError) as error:
        print(f"tile: {args.netlist}: {error}", file=sys.stderr)
        return 1
    print(f"tile of {rows} rows by {columns} columns: each word line one net across the columns, "
          f"each bit line one net down the rows")
    print(f"cell in row {args.row}, column {args.column}, extracted wiring capacitance (fF):")
    print(f"  Q {inner[0] * 1e15:.4f}, QB {inner[1] * 1e15:.4f}")
    print(f"  WL{args.row} to BL{args.column} {couplings[0] * 1e15:.4f}, to BLB{args.column} {couplings[1] * 1e15:.4f}")
    failed = False
    for label, share, limit in [("Q against QB", shares[0], INNER_MATCH),
                                ("word line into BL against BLB", shares[1], COUPLING_MATCH)]:
        verdict = "within" if share <= limit else "OUTSIDE"
        failed |= share > limit
        print(f"{label}: {share * 100:.2f} % ({verdict} {limit * 100:.0f} %)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
