"""The sense-enable trim: which delay codes read correctly, and the code a part ships with."""

import argparse
import csv
import sys

import numpy as np

from reveille.patterns import WORD_MASK
from reveille.waveform import MeasureError

CODES = 8


class TrimRejected(MeasureError):
    pass


def code_passes(expected_words, read_words):
    """Pass or fail for each code: a code passes when every one of its reads returned its word.

    Both tables hold one row per code, and row c lists the reads made at code c in order."""
    if not one_row_per_code(expected_words) or not one_row_per_code(read_words):
        raise MeasureError(f"the trim reads need one row for each of the {CODES} codes")
    passes = []
    for code, (expected, read) in enumerate(zip(expected_words, read_words)):
        if not expected:
            raise MeasureError(f"code {code} has no reads to judge")
        if read is None or len(read) != len(expected) or any(word is None for word in read):
            raise MeasureError(f"code {code}: {len(expected)} reads expected, and a read is missing")
        passes.append(all(got == wanted for got, wanted in zip(read, expected)))
    return passes


def one_row_per_code(table):
    return table is not None and len(table) == CODES


def pass_map_text(passes):
    return "".join("P" if flag else "F" for flag in passes)


def shipped_code(passes):
    """The smallest code that reads plus one code of guard, which must read as well."""
    try:
        flags = list(passes)
    except TypeError:
        raise MeasureError(f"pass map {passes!r} is not a list of {CODES} booleans") from None
    if len(flags) != CODES or not all(isinstance(flag, (bool, np.bool_)) for flag in flags):
        raise MeasureError(f"pass map {passes!r} is not a list of {CODES} booleans")
    flags = [bool(flag) for flag in flags]

    text = pass_map_text(flags)
    if not any(flags):
        raise TrimRejected(f"part rejected, no code reads correctly ({text})")
    smallest = flags.index(True)
    if smallest == CODES - 1:
        raise TrimRejected(f"part rejected, only code {CODES - 1} reads correctly and no code is left for guard ({text})")
    if not flags[smallest + 1]:
        raise TrimRejected(f"part rejected, code {smallest} reads and its guard code {smallest + 1} does not ({text})")
    return smallest + 1


def read_table(path):
    """A tester's reads as (expected, read) tables with one row a code, from a code,expected,read file."""
    expected, read = [[] for _ in range(CODES)], [[] for _ in range(CODES)]
    try:
        with open(path, newline="") as handle:
            rows = csv.DictReader(line for line in handle if not line.startswith("#"))
            if rows.fieldnames != ["code", "expected", "read"]:
                raise MeasureError(f"{path}: the columns must be code,expected,read")
            for number, row in enumerate(rows, start=2):
                try:
                    code = int(row["code"])
                    words = int(row["expected"], 0), int(row["read"], 0)
                except (TypeError, ValueError):
                    raise MeasureError(f"{path}: row {number} is not a code and two words") from None
                if not 0 <= code < CODES or not all(0 <= word <= WORD_MASK for word in words):
                    raise MeasureError(f"{path}: row {number} holds a code or word out of range")
                expected[code].append(words[0])
                read[code].append(words[1])
    except OSError as error:
        raise MeasureError(f"cannot read the tester's reads: {error}") from None
    return expected, read


def main():
    parser = argparse.ArgumentParser(
        description="Sense-enable trim of one die from its checkerboard reads at each code, taken at 1.62 V and 85 C")
    parser.add_argument("reads", help="code,expected,read file of the tester's checkerboard reads at codes 0 to 7")
    arguments = parser.parse_args()
    try:
        passes = code_passes(*read_table(arguments.reads))
        print(f"pass map {pass_map_text(passes)} (codes 0 to {CODES - 1})")
        print(f"code = {shipped_code(passes)}")
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
