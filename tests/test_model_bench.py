import unittest

from reveille import model_bench
from reveille.waveform import MeasureError


def leaning_latch(levels, offset, hysteresis):
    """Decisions of a latch whose threshold moves half its hysteresis towards its last decision."""
    states, last = [], False
    for level in levels:
        threshold = offset - hysteresis / 2 if last else offset + hysteresis / 2
        last = level > threshold
        states.append(last)
    return states


class OffsetTest(unittest.TestCase):
    def test_offset_and_hysteresis(self):
        levels = model_bench.offset_levels()
        for offset, hysteresis in [(0.013, 0.026), (-0.013, 0.026), (0.052, 0.0), (-0.071, 0.04)]:
            with self.subTest(offset=offset, hysteresis=hysteresis):
                found, lean = model_bench.offset(levels, leaning_latch(levels, offset, hysteresis), "latch")
                self.assertAlmostEqual(found, offset, delta=model_bench.OFFSET_STEP / 2 + 1e-9)
                self.assertAlmostEqual(lean, hysteresis, delta=model_bench.OFFSET_STEP + 1e-9)

    def test_one_way_staircase_reads_half_the_hysteresis(self):
        # the lower staircase alone, as the bench once swept, reads 13 mV high for 26 mV of hysteresis
        levels = model_bench.offset_levels()[0::2]
        states = leaning_latch(levels, 0.0, 0.026)
        self.assertAlmostEqual(model_bench.crossing(levels, states, "latch"), 0.013, delta=0.0051)

    def test_noisy_band_reads_its_middle(self):
        levels = [n * 0.01 for n in range(10)]
        states = [False, False, False, True, False, True, True, True, True, True]
        self.assertAlmostEqual(model_bench.crossing(levels, states, "latch"), 0.035, places=9)
        states = [False, False, False, False, True, True, True, True, True, True]
        self.assertAlmostEqual(model_bench.crossing(levels, states, "latch"), 0.035, places=9)

    def test_garbled_staircases(self):
        levels = [n * 0.01 for n in range(10)]
        for states in [[False] * 10, [True] * 10, [False, True] + [False] * 5 + [True] * 3,
                       [True] + [False] * 4 + [True] * 5]:
            with self.subTest(states=states), self.assertRaises(MeasureError):
                model_bench.crossing(levels, states, "latch")

    def test_latch_that_never_decides_once(self):
        levels = model_bench.offset_levels()
        for states in [[False] * len(levels), leaning_latch(levels, 0.0, 2 * model_bench.OFFSET_GAP)]:
            with self.assertRaises(MeasureError):
                model_bench.offset(levels, states, "latch")


if __name__ == "__main__":
    unittest.main()
