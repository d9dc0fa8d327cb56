"""Reduces an extracted netlist for the macro's long runs.

Parallel fingers of one kit transistor become one instance with a multiplier, and coupling
capacitors below a threshold become capacitors to ground at both their nets, so that every net
keeps its total capacitance."""

import argparse
import collections
import math
import pathlib
import re
import sys

GROUND = "VSS"
# A coupling below this is split into one capacitor to ground at each of its nets.
THRESHOLD = 0.01e-15

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)[fF]?$")


class NetlistError(Exception):
    pass


Reduction = collections.namedtuple("Reduction", "transistors instances kept grounded before after")


def number(text, where):
    match = VALUE.match(text)
    if match is None:
        raise NetlistError(f"{where}: {text!r} is not a number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)
    if not math.isfinite(value) or value < 0:
        raise NetlistError(f"{where}: {text!r} is negative or not finite")
    return value


def joined_lines(text):
    """Lines with their '+' continuations joined, each with the number of its first line."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


# kit transistors whose parallel fingers merge, and the junction parameters summed over them
TRANSISTORS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
JUNCTIONS = {"ad": "as", "pd": "ps"}


def merge_fingers(lines):
    """Lines with the parallel fingers of each transistor merged into one instance with m=N.

    Fingers merge when their gate, bulk, model, w, l and other parameters agree and their drain and
    source connect the same two nets, either way round. The merged instance carries the fingers'
    mean drain and source junctions, so N times it is their sum, and mult=N, so that the kit's
    mismatch is that of the whole device. Returns the lines and (transistors before, after)."""
    groups = collections.OrderedDict()
    order = []
    before = 0
    for line_number, line in lines:
        words = line.split()
        if not words or words[0][0] not in "xX" or len(words) < 6 or words[5] not in TRANSISTORS:
            order.append(("line", line))
            continue
        before += 1
        name, drain, gate, source, bulk, model = words[:6]
        try:
            params = dict(word.split("=", 1) for word in words[6:])
        except ValueError:
            raise NetlistError(f"line {line_number}: transistor {line!r} has a parameter without '='") from None
        if "m" in params or "mult" in params:
            raise NetlistError(f"line {line_number}: transistor {name} already carries a multiplier")
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in params:
                raise NetlistError(f"line {line_number}: transistor {name} has no {key}")
        junction = {key: number(params.pop(key), f"line {line_number}") for key in ("ad", "as", "pd", "ps")}
        if drain > source:
            drain, source = source, drain
            junction = {"ad": junction["as"], "as": junction["ad"], "pd": junction["ps"], "ps": junction["pd"]}
        key = (model, drain, gate, source, bulk, tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = (name, [])
            order.append(("group", key))
        groups[key][1].append(junction)

    merged = []
    for kind, item in order:
        if kind == "line":
            merged.append(item)
            continue
        model, drain, gate, source, bulk, params = item
        name, fingers = groups[item]
        count = len(fingers)
        mean = {key: sum(finger[key] for finger in fingers) / count for key in ("ad", "as", "pd", "ps")}
        words = [name, drain, gate, source, bulk, model] + [f"{k}={v}" for k, v in params]
        words += [f"{key}={mean[key]:.6g}" for key in ("ad", "pd", "as", "ps")]
        if count > 1:
            words += [f"mult={count}", f"m={count}"]
        merged.append(" ".join(words))
    return merged, (before, len(groups))


def reduce(text, threshold=THRESHOLD, ground=GROUND):
    """The netlist with fingers merged and each coupling below threshold moved to ground at both nets.

    Returns the new text and a Reduction of the counts and capacitance totals."""
    lines, (transistors, instances) = merge_fingers(joined_lines(text))
    kept = []
    to_ground = collections.OrderedDict()
    grounded = 0
    before = 0.0
    body = []
    capacitors_at = None
    for index, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            body.append(line)
            continue
        if len(words) != 4:
            raise NetlistError(f"capacitor {line!r} is not 'name net net value'")
        name, first, second, value = words
        value = number(value, f"capacitor {name}")
        before += value
        if capacitors_at is None:
            capacitors_at = len(body)
        if first == ground or second == ground:
            net = second if first == ground else first
            to_ground[net] = to_ground.get(net, 0.0) + value
        elif value < threshold:
            grounded += 1
            for net in (first, second):
                to_ground[net] = to_ground.get(net, 0.0) + value
        else:
            kept.append((first, second, value))
    if capacitors_at is None:
        raise NetlistError("the netlist holds no capacitor")

    capacitors = [f"Ccouple{i} {a} {b} {value:.6g}" for i, (a, b, value) in enumerate(kept)]
    capacitors += [f"Cground{i} {net} {ground} {value:.6g}" for i, (net, value) in enumerate(to_ground.items())
                   if net != ground]
    after = sum(value for _, _, value in kept) + sum(
        value for net, value in to_ground.items() if net != ground)
    reduced = body[:capacitors_at] + capacitors + body[capacitors_at:]
    return "\n".join(reduced) + "\n", Reduction(transistors, instances, len(kept), grounded, before, after)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path, help="extracted netlist with capacitors")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--threshold", type=float, default=THRESHOLD, help="farads")
    args = parser.parse_args(argv)
    try:
        text = args.netlist.read_text()
        reduced, found = reduce(text, args.threshold)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"parasitics: {args.netlist}: {error}", file=sys.stderr)
        return 1
    args.out.write_text(reduced)
    print(f"parasitics: {args.netlist.name}: {found.transistors} transistors in {found.instances} instances, "
          f"{found.kept} couplings kept and {found.grounded} below {args.threshold * 1e15:g} fF grounded at "
          f"both nets, {found.before * 1e15:.1f} fF before and {found.after * 1e15:.1f} fF after, counting "
          "a grounded coupling at both its nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
