"""The sense-enable trim: which delay codes read correctly, and the code a part ships with."""

import argparse
import csv
import sys

import numpy as np

from reveille.patterns import WORD_MASK, WORDS, checkerboard_word
from reveille.waveform import MeasureError

CODES = 8
COLUMNS = ["code", "expected", "read"]

# exit statuses of the shipped procedure
SHIPPED = 0
REJECTED = 1
UNUSABLE_LOG = 2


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
    """The smallest code that reads plus one code of guard, with every code from the guard up reading."""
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
    code = smallest + 1

    # A longer delay only gives the bit lines more time, so a code above a passing one that
    # fails marks a defect, and the die is rejected rather than shipped at the edge of it.
    failing = [c for c in range(code, CODES) if not flags[c]]
    if failing:
        listed = f"code {failing[0]} does" if len(failing) == 1 else (
            "codes " + ", ".join(str(c) for c in failing[:-1]) + f" and {failing[-1]} do")
        raise TrimRejected(f"part rejected, code {smallest} reads and {listed} not, at or above "
                           f"the guard code {code} ({text})")
    return code


def full_pattern(expected_words):
    """Raises unless every code holds the 64 checkerboard reads, word 0 to word 63 in order."""
    pattern = [checkerboard_word(address) for address in range(WORDS)]
    for code, expected in enumerate(expected_words):
        if len(expected) != WORDS:
            raise MeasureError(f"code {code} holds {len(expected)} of the {WORDS} reads the trim needs")
        for address, (got, wanted) in enumerate(zip(expected, pattern)):
            if got != wanted:
                raise MeasureError(f"code {code}, read {address} expects 0x{got:X} where the checkerboard "
                                   f"holds 0x{wanted:X} at word {address}")


def log_lines(path):
    """The log's lines as text, or one line of reason when it is no UTF-8 text file."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the tester's reads: {error.strerror} ({path})") from None
    try:
        text = data.decode("utf-8-sig")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise MeasureError(f"{path}: line {line} holds byte 0x{data[error.start]:02X}, "
                           f"which is not UTF-8 text") from None
    return text.splitlines()


def read_table(path):
    """A tester's reads as (expected, read) tables with one row a code, from a code,expected,read file.

    The file must hold the checkerboard's 64 words in address order at every code."""
    expected, read = [[] for _ in range(CODES)], [[] for _ in range(CODES)]
    lines = [(number, line) for number, line in enumerate(log_lines(path), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{path}: no reads")
    try:
        rows = list(csv.reader(line for _, line in lines))
    except csv.Error as error:
        raise MeasureError(f"{path}: {error}") from None
    if [field.strip() for field in rows[0]] != COLUMNS:
        raise MeasureError(f"{path}: the columns must be {','.join(COLUMNS)}")

    for (number, _), row in zip(lines[1:], rows[1:]):
        try:
            if len(row) != len(COLUMNS):
                raise ValueError
            code = int(row[0])
            words = int(row[1], 0), int(row[2], 0)
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not a code and two words") from None
        if not 0 <= code < CODES or not all(0 <= word <= WORD_MASK for word in words):
            raise MeasureError(f"{path}: line {number} holds a code or word out of range")
        expected[code].append(words[0])
        read[code].append(words[1])

    try:
        full_pattern(expected)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return expected, read


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Sense-enable trim of one die from its checkerboard reads at each code, taken at 1.62 V and 85 C",
        epilog=f"exit status {SHIPPED} with the code printed, {REJECTED} for a rejected die, "
               f"{UNUSABLE_LOG} for a log that cannot be read or is incomplete")
    parser.add_argument("reads", help="code,expected,read file of the tester's checkerboard reads at codes 0 to 7")
    options = parser.parse_args(arguments)
    try:
        passes = code_passes(*read_table(options.reads))
    except MeasureError as error:
        print(f"trim: log not usable, {error}", file=sys.stderr)
        return UNUSABLE_LOG

    print(f"pass map {pass_map_text(passes)} (codes 0 to {CODES - 1})")
    try:
        code = shipped_code(passes)
    except TrimRejected as error:
        print(f"trim: {error}", file=sys.stderr)
        return REJECTED
    print(f"code = {code}")
    return SHIPPED


if __name__ == "__main__":
    sys.exit(main())
