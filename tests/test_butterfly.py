import os
import pathlib
import shutil
import tempfile
import unittest
from unittest import mock

import numpy as np

from reveille import post
from reveille.butterfly import flip_level, lobe_squares, static_noise_margin, write_margin
from reveille.waveform import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"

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


RAMP = 400e-9
EDGE = 1e-9


def write_run(bl_flip, blb_flip, flip_back=True):
    """A closed cell under a fall of BL and then of BLB, each from VDD to 0 V in RAMP.

    Q starts high, falls through VDD/2 in one EDGE when BL reaches bl_flip, and rises back
    when BLB reaches blb_flip. Every signal is linear between the grid's points, so the
    crossings land exactly on those bit-line voltages."""
    time = np.linspace(0.0, 2 * RAMP, 8001)
    on_bl = time <= RAMP
    bl = np.where(on_bl, VDD * (1 - time / RAMP), VDD)
    blb = np.where(on_bl, VDD, VDD * (2 - time / RAMP))
    fall = RAMP * (1 - bl_flip / VDD)
    rise = RAMP * (2 - blb_flip / VDD)
    q = VDD * (1 - np.clip(0.5 + (time - fall) / EDGE, 0, 1))
    if flip_back:
        q += VDD * np.clip(0.5 + (time - rise) / EDGE, 0, 1)
    return time, bl, blb, q, VDD - q


BL_WINDOW = (0.0, RAMP)
BLB_WINDOW = (RAMP, 2 * RAMP)


class FlipLevelTest(unittest.TestCase):
    def test_flip_level(self):
        time, bl, blb, q, qb = write_run(0.6, 0.45)
        self.assertAlmostEqual(flip_level(time, bl, q, qb, *BL_WINDOW), 0.6, delta=1e-3)
        self.assertAlmostEqual(flip_level(time, blb, q, qb, *BLB_WINDOW), 0.45, delta=1e-3)

    def test_storage_nodes_in_both_orders(self):
        time, bl, blb, q, qb = write_run(0.6, 0.45)
        self.assertAlmostEqual(flip_level(time, bl, qb, q, *BL_WINDOW), 0.6, delta=1e-3)
        self.assertAlmostEqual(flip_level(time, blb, qb, q, *BLB_WINDOW), 0.45, delta=1e-3)

    def test_never_flips(self):
        time, bl, _, _, _ = write_run(0.6, 0.45)
        held = np.full_like(time, VDD)
        with self.assertRaises(MeasureError):
            flip_level(time, bl, held, VDD - held, *BL_WINDOW)

    def test_flips_and_returns(self):
        # the cell flips at 0.6 V and back at 0.3 V within the same fall, so it ends where it began
        time, bl, _, q, _ = write_run(0.6, 0.45)
        back = RAMP * (1 - 0.3 / VDD)
        q = q + VDD * np.clip(0.5 + (time - back) / EDGE, 0, 1) * (time <= RAMP)
        with self.assertRaisesRegex(MeasureError, "never flips"):
            flip_level(time, bl, q, VDD - q, *BL_WINDOW)

    def test_bit_line_held(self):
        time, _, blb, q, qb = write_run(0.6, 0.45)
        with self.assertRaises(MeasureError):
            flip_level(time, blb, q, qb, *BL_WINDOW)

    def test_window_outside_the_run(self):
        time, bl, _, q, qb = write_run(0.6, 0.45)
        with self.assertRaises(MeasureError):
            flip_level(time, bl, q, qb, 0.0, 3 * RAMP)

    def test_garbled_ramps(self):
        time, bl, _, q, qb = write_run(0.6, 0.45)
        with_nan = q.copy()
        with_nan[100] = np.nan
        backwards = time.copy()
        backwards[10], backwards[11] = backwards[11], backwards[10]
        cases = {
            "storage node not finite": (time, bl, with_nan, qb),
            "time runs backwards": (backwards, bl, q, qb),
            "lengths differ": (time, bl[:-1], q, qb),
            "empty": (time[:0], bl[:0], q[:0], qb[:0]),
        }
        for name, (t, bit_line, first, second) in cases.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                flip_level(t, bit_line, first, second, *BL_WINDOW)


class WriteMarginTest(unittest.TestCase):
    def test_lesser_side_in_both_orders(self):
        for bl_flip, blb_flip in [(0.45, 0.6), (0.6, 0.45)]:
            time, bl, blb, q, qb = write_run(bl_flip, blb_flip)
            ramps = [(bl, *BL_WINDOW), (blb, *BLB_WINDOW)]
            for order in (ramps, ramps[::-1]):
                with self.subTest(bl=bl_flip, blb=blb_flip, first=order[0][1]):
                    self.assertAlmostEqual(write_margin(time, q, qb, order), 0.45, delta=1e-3)

    def test_one_side_never_flips_back(self):
        time, bl, blb, q, qb = write_run(0.6, 0.45, flip_back=False)
        with self.assertRaises(MeasureError):
            write_margin(time, q, qb, [(bl, *BL_WINDOW), (blb, *BLB_WINDOW)])

    def test_no_ramp(self):
        time, _, _, q, qb = write_run(0.6, 0.45)
        with self.assertRaises(MeasureError):
            write_margin(time, q, qb, [])


class MarginsTableTest(unittest.TestCase):
    def test_table_without_the_bit_line(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "margins_no_bit_line.txt", pathlib.Path(folder) / "margins.txt")
            with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder, "SIGNOFF_VDD": "1.62"}), \
                    self.assertRaisesRegex(MeasureError, "v\\(bl_write\\)"):
                post.margins()


if __name__ == "__main__":
    unittest.main()
