"""Wiring capacitance of extracted nets, the slice's matched pairs or any nets named, from a parasitic netlist."""

import argparse
import math
import pathlib
import re
import sys

from reveille.waveform import MeasureError

GROUND = "VSS"
# pairs that the layout draws as mirror images, each to match within this share of its mean
PAIRS = [("BL", "BLB"), ("DL", "DLB"), ("XSENSE_XA", "XSENSE_XB")]
MATCH = 0.05

# SPICE scale suffixes, of which only the leading letters count
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")
SCALES = [("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
          ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]


def farads(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise MeasureError(f"capacitor value {text!r} is not a number")
    suffix = match.group(2).lower()
    scale = next((factor for prefix, factor in SCALES if suffix.startswith(prefix)), 1.0)
    value = float(match.group(1)) * scale
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"capacitor value {text!r} is not a finite positive number")
    return value


def read_capacitors(lines):
    """(net, net, farads) of every capacitor card between .subckt and .ends."""
    found = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise MeasureError(f"line {number}: a capacitor needs two nets and a value")
        found.append((words[1].upper(), words[2].upper(), farads(words[3])))
    if not found:
        raise MeasureError("the netlist holds no capacitor, so it is not an extracted one")
    return found


def subcircuit(lines, name):
    """The lines of one subcircuit's body, from a netlist that may hold several."""
    body, inside, found = [], False, 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            if inside:
                raise MeasureError(f"line {number}: a subcircuit opens inside {name}")
            inside = len(words) > 1 and words[1].lower() == name.lower()
            found += inside
        elif words[:1] and words[0].lower() == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if inside:
        raise MeasureError(f"subcircuit {name} has no .ends")
    if found != 1:
        raise MeasureError(f"the netlist holds {found} subcircuits named {name}, one expected")
    return body


def net_totals(capacitors, net):
    """Capacitance of a net to ground and to every other net, each counted in full."""
    to_ground = sum(value for a, b, value in capacitors if net in (a, b) and GROUND in (a, b))
    coupling = sum(value for a, b, value in capacitors if net in (a, b) and GROUND not in (a, b))
    return to_ground, coupling


def mismatch(first, second):
    mean = (first + second) / 2
    if not mean > 0:
        raise MeasureError("a matched pair has no capacitance")
    return abs(first - second) / mean


def report(capacitors):
    rows, worst = [], []
    for pair in PAIRS:
        totals = []
        for net in pair:
            if not any(net in (a, b) for a, b, _ in capacitors):
                raise MeasureError(f"the netlist has no capacitor on {net}")
            ground, coupling = net_totals(capacitors, net)
            totals.append(ground + coupling)
            rows.append((net, ground, coupling))
        worst.append((pair, mismatch(*totals)))
    return rows, worst


def named(capacitors, nets):
    """(net, to ground, coupling) of each net named."""
    rows = []
    for net in nets:
        if not any(net in (a, b) for a, b, _ in capacitors):
            raise MeasureError(f"the netlist has no capacitor on {net}")
        rows.append((net, *net_totals(capacitors, net)))
    return rows


def print_rows(title, rows):
    print(title)
    print(f"{'net':14} {'to VSS':>8} {'coupling':>9} {'total':>8}")
    for net, ground, coupling in rows:
        print(f"{net:14} {ground * 1e15:8.3f} {coupling * 1e15:9.3f} {(ground + coupling) * 1e15:8.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("--nets", nargs="+", help="print these nets' totals in place of the slice's pairs")
    args = parser.parse_args(argv)
    try:
        capacitors = read_capacitors(args.netlist.read_text().splitlines())
        if args.nets:
            rows, pairs = named(capacitors, [net.upper() for net in args.nets]), []
        else:
            rows, pairs = report(capacitors)
    except OSError as error:
        print(f"capacitance: cannot read {args.netlist}: {error.strerror}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"capacitance: {args.netlist}: {error}", file=sys.stderr)
        return 1
    if args.nets:
        print_rows(f"extracted wiring capacitance of {args.netlist.stem}'s nets (fF):", rows)
        return 0
    print_rows("extracted wiring capacitance of the slice's matched nets (fF):", rows)
    failed = False
    for (first, second), share in pairs:
        verdict = "within" if share <= MATCH else "OUTSIDE"
        failed |= share > MATCH
        print(f"{first} against {second}: {share * 100:.2f} % ({verdict} {MATCH * 100:.0f} %)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
