"""Clock and input timing shared by the whole-macro benches and their measurements."""

PERIOD = 20e-9
FIRST_EDGE = 40e-9
EDGE = 100e-12
# PD is released this long after the start of a run, well ahead of the first edge
RESET_RELEASE = 5e-9
# inputs for the next cycle change this long after a rising edge, the macro's hold time
HOLD_TIME = 1e-9


def edge_time(cycle):
    return FIRST_EDGE + cycle * PERIOD


def stop_time(cycles):
    return edge_time(cycles) + 2e-9
