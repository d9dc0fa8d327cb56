"""Timing of the margins bench, whose transfer curves and write ramps are slow transient ramps."""

# ngspice under the HSPICE compatibility that signoff sets takes about ten times the iterations
# for a DC sweep point, so the curves are swept as quasi-static ramps of a transient instead
SETTLE = 2e-9
WRITE_RAMP = 400e-9
WRITE_RETURN = 2e-9
WRITE_REST = 2e-9
MAX_STEP = 2e-9


def write_windows():
    """Fall of BL from VDD to 0 V, then of BLB once BL is back at VDD."""
    bl_start = SETTLE
    blb_start = bl_start + WRITE_RAMP + WRITE_RETURN + WRITE_REST
    return (bl_start, bl_start + WRITE_RAMP), (blb_start, blb_start + WRITE_RAMP)


def read_window():
    """The butterfly's sweep spans both write ramps, since the two cells share only the held word line."""
    return SETTLE, write_windows()[1][1]


def stop_time():
    return write_windows()[1][1] + WRITE_RETURN + 1e-9
