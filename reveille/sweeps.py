"""Timing of the margins bench, whose transfer curves are slow transient ramps."""

# ngspice under the HSPICE compatibility that signoff sets takes about ten times the iterations
# for a DC sweep point, so the curves are swept as quasi-static ramps of a transient instead
READ_START = 2e-9
READ_RAMP = 100e-9
WRITE_START = 105e-9
WRITE_RAMP = 20e-9
# the cell input returns to 0 V and the data line steps to its next level in this gap
WRITE_GAP = 4e-9
EDGE = 0.5e-9
LEVEL_STEP = 0.01
LEVELS = 91


def write_level(k):
    return k * LEVEL_STEP


def write_window(k):
    start = WRITE_START + k * (WRITE_RAMP + WRITE_GAP)
    return start, start + WRITE_RAMP


def stop_time():
    return write_window(LEVELS - 1)[1] + 1e-9


def max_step():
    return WRITE_RAMP / 80
