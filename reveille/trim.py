"""The sense-enable trim: which delay codes read correctly, and the code a part ships with."""

import numpy as np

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
    """The smallest code c where c and c + 1 both pass, plus one code of guard."""
    try:
        flags = list(passes)
    except TypeError:
        raise MeasureError(f"pass map {passes!r} is not a list of {CODES} booleans") from None
    if len(flags) != CODES or not all(isinstance(flag, (bool, np.bool_)) for flag in flags):
        raise MeasureError(f"pass map {passes!r} is not a list of {CODES} booleans")
    flags = [bool(flag) for flag in flags]

    for code in range(CODES - 1):
        if flags[code] and flags[code + 1]:
            return code + 1

    text = pass_map_text(flags)
    if not any(flags):
        raise TrimRejected(f"part rejected, no code reads correctly ({text})")
    if flags == [False] * (CODES - 1) + [True]:
        raise TrimRejected(f"part rejected, only code {CODES - 1} reads correctly and no code is left for guard ({text})")
    raise TrimRejected(f"part rejected, no two adjacent codes read correctly ({text})")
