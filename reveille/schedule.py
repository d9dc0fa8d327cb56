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

# the array bench's own cycles, which drive the array's control nets directly
ARRAY_PERIOD = 8e-9
ARRAY_FIRST_START = 2e-9
# each cycle's nets from its start: address one nanosecond ahead, WLEN, WDEN after PRE_B,
# then the word line, sense gate and precharge off in turn
ARRAY_ADDRESS_LEAD = 1e-9
ARRAY_WLEN_ON = 0.2e-9
ARRAY_WDEN_ON = 0.6e-9
ARRAY_WLEN_OFF = 4e-9
ARRAY_READ_OFF = 4.5e-9
ARRAY_PRECHARGE_ON = 5e-9


def array_start(cycle):
    return ARRAY_FIRST_START + cycle * ARRAY_PERIOD
