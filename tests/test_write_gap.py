import unittest

import numpy as np

from reveille import nodes, patterns, schedule, state
from reveille.waveform import MeasureError

VDD = 1.8


def ramp(time, start, rise=0.1e-9):
    return VDD * np.clip((time - start) / rise, 0.0, 1.0)


def signals(pre_b_start, wden_start, cycles):
    """PRE_B and WDEN each ramp up once in every write cycle, at the given delays after its edge."""
    time = np.linspace(0, state.POWER_FIRST_EDGE + len(cycles) * schedule.PERIOD, 200001)
    pre_b = np.zeros_like(time)
    wden = np.zeros_like(time)
    for n, cycle in enumerate(cycles):
        edge = state.POWER_FIRST_EDGE + n * schedule.PERIOD
        window = (time >= edge) & (time < edge + schedule.PERIOD / 2)
        pre_b[window] = ramp(time[window], edge + pre_b_start)
        if cycle.write:
            wden[window] = ramp(time[window], edge + wden_start)
    return {"time": time, nodes.macro("pre_b"): pre_b, nodes.macro("wden"): wden}


class WriteGap(unittest.TestCase):
    cycles = [patterns.Cycle(False, 1, 15), patterns.Cycle(True, 0, 15), patterns.Cycle(True, 3, 0)]

    def test_gap_from_precharge_off_to_write_start(self):
        # PRE_B reaches 90 % at 0.5 + 0.09 ns, WDEN 10 % at 0.8 + 0.01 ns
        gap = state.write_gap(signals(0.5e-9, 0.8e-9, self.cycles), self.cycles, VDD)
        self.assertAlmostEqual(gap * 1e9, 0.22, places=2)

    def test_write_before_precharge_off_is_negative(self):
        gap = state.write_gap(signals(0.8e-9, 0.5e-9, self.cycles), self.cycles, VDD)
        self.assertAlmostEqual(gap * 1e9, -0.38, places=2)

    def test_missing_write_enable_fails(self):
        table = signals(0.5e-9, 0.8e-9, self.cycles)
        table[nodes.macro("wden")][:] = 0.0
        with self.assertRaises(MeasureError):
            state.write_gap(table, self.cycles, VDD)

    def test_run_without_writes_fails(self):
        reads_only = [patterns.Cycle(False, 1, 15)]
        with self.assertRaises(MeasureError):
            state.write_gap(signals(0.5e-9, 0.8e-9, reads_only), reads_only, VDD)


if __name__ == "__main__":
    unittest.main()
