import random
import unittest

import numpy as np

from reveille.butterfly import lobe_squares, stable_states, static_noise_margin, write_margin
from reveille.waveform import MeasureError

VDD = 1.8
SWEEP = np.linspace(0.0, VDD, 181)


def inverter(x, start, end, low=0.0, high=VDD):
    """Ideal piecewise-linear transfer curve: high below start, low above end, a straight line between."""
    return np.clip(high - (high - low) * (np.asarray(x) - start) / (end - start), low, high)


class StaticNoiseMarginTest(unittest.TestCase):
    def test_symmetric_cell(self):
        # With both halves switching over 0.6 to 1.2 V (gain 3), the largest square of the
        # upper lobe has its lower-left corner at (0, 1.2) on one curve and its upper-right
        # corner at (0.6, 1.8) on the other, so its side is 0.6 V. The lower lobe mirrors it.
        curve = inverter(SWEEP, 0.6, 1.2)
        np.testing.assert_allclose(lobe_squares(SWEEP, curve, curve), [0.6, 0.6], atol=1e-3)
        self.assertAlmostEqual(static_noise_margin(SWEEP, curve, curve), 0.6, delta=1e-3)

    def test_unequal_lobes_in_both_orders(self):
        # Left half over 0.6 to 1.2 V, right half over 0.3 to 0.9 V. The upper lobe's square runs
        # from (0, 0.9) to (0.675, 1.575), since 1.8 - 3 (0.675 - 0.6) = 1.575. The lower lobe's
        # runs from (1.2, 0) to (1.575, 0.375), since 2.7 - 3 (0.375) = 1.575. The margin is 0.375 V.
        left, right = inverter(SWEEP, 0.6, 1.2), inverter(SWEEP, 0.3, 0.9)
        np.testing.assert_allclose(lobe_squares(SWEEP, left, right), [0.675, 0.375], atol=1e-3)
        np.testing.assert_allclose(lobe_squares(SWEEP, right, left), [0.375, 0.675], atol=1e-3)
        self.assertAlmostEqual(static_noise_margin(SWEEP, left, right), 0.375, delta=1e-3)
        self.assertAlmostEqual(static_noise_margin(SWEEP, right, left), 0.375, delta=1e-3)

    def test_garbled_curves(self):
        curve = inverter(SWEEP, 0.6, 1.2)
        with_nan = curve.copy()
        with_nan[90] = np.nan
        sweep_with_inf = SWEEP.copy()
        sweep_with_inf[-1] = np.inf
        sweep_back = SWEEP.copy()
        sweep_back[100], sweep_back[101] = sweep_back[101], sweep_back[100]
        cases = {
            "curve not finite": (SWEEP, with_nan, curve),
            "sweep not finite": (sweep_with_inf, curve, curve),
            "too short": (SWEEP[:7], curve[:7], curve[:7]),
            "sweep not rising": (sweep_back, curve, curve),
            "lengths differ": (SWEEP, curve, curve[:-1]),
        }
        for name, (x, left, right) in cases.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                static_noise_margin(x, left, right)


def write_sweeps(levels, low=0.0, high=VDD):
    """A cell holding Q high, with the bit line at each level capping Q at the level plus 0.25 V.

    The state with QB low survives while the cap lies above the right half's 0.9 V trip
    point, so the cell flips for every level below 0.65 V."""
    curve = inverter(SWEEP, 0.6, 1.2, low, high)
    return [(level, SWEEP, np.minimum(curve, level + 0.25), curve) for level in levels]


LEVELS = [round(0.1 * step, 1) for step in range(1, 11)]


class WriteMarginTest(unittest.TestCase):
    def test_flip_level(self):
        # curves 1 mV inside the rails, as a simulator gives them
        sweeps = write_sweeps(LEVELS, low=0.001, high=VDD - 0.001)
        random.Random(5).shuffle(sweeps)
        self.assertAlmostEqual(write_margin(sweeps, VDD), 0.6)

    def test_never_flips(self):
        with self.assertRaises(MeasureError):
            write_margin(write_sweeps([0.7, 0.8, 0.9, 1.0, 1.2, 1.5]), VDD)

    def test_flipped_everywhere(self):
        with self.assertRaises(MeasureError):
            write_margin(write_sweeps([0.1, 0.2, 0.3], low=0.001, high=VDD - 0.001), VDD)

    def test_states_on_the_rails(self):
        curve = inverter(SWEEP, 0.6, 1.2)
        np.testing.assert_allclose(stable_states(SWEEP, curve, curve), [0.0, VDD], atol=1e-9)

    def test_flip_level_with_curves_on_the_rails(self):
        self.assertAlmostEqual(write_margin(write_sweeps(LEVELS), VDD), 0.6)


if __name__ == "__main__":
    unittest.main()
