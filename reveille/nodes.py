"""Names of the macro's inner nets as the whole-macro benches probe them."""

MACRO = "xdut"
ARRAY = "xarray"

# The array is simulated from its flat extracted layout, in which the schematic's xslice0/xcell3/q
# is the net xslice0_xcell3_q.
ARRAY_EXTRACTED = True


def _inner(*path):
    """An array net below the given instances, flattened as the extraction names it."""
    if ARRAY_EXTRACTED:
        return f"v({MACRO}.{ARRAY}.{'_'.join(path)})"
    return f"v({MACRO}.{ARRAY}.{'.'.join(path)})"


def word_line(row):
    return _inner(f"wl{row}")


def bit_line(column):
    return _inner(f"bl{column}")


def bit_line_bar(column):
    return _inner(f"blb{column}")


def replica(net):
    """A net inside the replica column, such as rbl, rblb or rwl."""
    return _inner("xreplica", net)


def cell_node(column, row, side="q"):
    """The storage node of a cell, column 4b + s holding bit b at column address s."""
    if column % 4 == 0:
        return _inner(f"xslice{column // 4}", f"xcell{row}", side)
    return _inner(f"xcolumn{column}", f"xcell{row}", side)


def macro(net):
    """A net of the macro's top level, such as wlen, sae, rbl_trip, pre_b, vddp or hold."""
    return f"v({MACRO}.{net})"


def data_line(bit):
    return _inner(f"dl{bit}")


def data_line_bar(bit):
    return _inner(f"dlb{bit}")
