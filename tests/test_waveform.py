import math
import pathlib
import tempfile
import unittest

import numpy as np

from reveille.waveform import MeasureError, crossings, first_crossing, load

CASES = pathlib.Path(__file__).parent / "cases"

# The tables below were written for these tests in the wrdata layout, so they carry no comment line.
# ramp.txt: v(clk) rises 0 to 1.8 V through (2 ns, 0.6 V) to 3 ns, falls from 6 to 6.4 ns, rises again
# from 9.8 to 10.2 ns. At 0.9 V it rises at 2.25 ns and 10 ns and falls at 6.2 ns.
# The garbled tables are ramp.txt with one fault each, named by the file.
RISE = [2.25e-9, 10.0e-9]
FALL = [6.2e-9]


class LoadTest(unittest.TestCase):
    def test_ramp(self):
        signals = load(CASES / "ramp.txt", required=["time", "V(CLK)"])
        self.assertEqual(sorted(signals), ["time", "v(clk)"])
        self.assertEqual(len(signals["time"]), 9)
        self.assertAlmostEqual(signals["v(clk)"][3], 1.8)

    def test_garbled_tables(self):
        for name in ["word_in_table.txt", "short_row.txt", "wide_rows.txt", "time_backwards.txt",
                     "not_finite.txt"]:
            with self.subTest(name), self.assertRaises(MeasureError):
                load(CASES / name)

    def test_missing_vector(self):
        with self.assertRaisesRegex(MeasureError, "v\\(q0\\)"):
            load(CASES / "ramp.txt", required=["time", "v(clk)", "v(q0)"])

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            load(CASES / "no_such_table.txt")

    def test_header_without_rows(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "empty.txt"
            path.write_text(" time v(clk)\n")
            with self.assertRaises(MeasureError):
                load(path)

    def test_table_that_is_not_text(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "binary.txt"
            path.write_bytes(b" time v(clk)\n\xff\xfe\x00\x81 0.0\n")
            with self.assertRaises(MeasureError):
                load(path)


class CrossingTest(unittest.TestCase):
    def setUp(self):
        signals = load(CASES / "ramp.txt")
        self.time, self.clock = signals["time"], signals["v(clk)"]

    def test_rising_and_falling(self):
        np.testing.assert_allclose(crossings(self.time, self.clock, 0.9, True), RISE, rtol=0, atol=1e-13)
        np.testing.assert_allclose(crossings(self.time, self.clock, 0.9, False), FALL, rtol=0, atol=1e-13)

    def test_other_level(self):
        # 0.3 V lies halfway up the 1 to 2 ns segment
        self.assertAlmostEqual(first_crossing(self.time, self.clock, 0.3, True, 0, 1e-8), 1.5e-9, delta=1e-13)

    def test_window(self):
        self.assertAlmostEqual(first_crossing(self.time, self.clock, 0.9, True, 0, 1e-8), RISE[0], delta=1e-13)
        self.assertAlmostEqual(first_crossing(self.time, self.clock, 0.9, True, 3e-9, 12e-9), RISE[1],
                               delta=1e-13)
        self.assertAlmostEqual(first_crossing(self.time, self.clock, 0.9, False, 0, 1e-8), FALL[0], delta=1e-13)
        self.assertTrue(math.isnan(first_crossing(self.time, self.clock, 0.9, True, 3e-9, 9e-9)))

    def test_level_never_reached(self):
        self.assertEqual(crossings(self.time, self.clock, 2.0, True).size, 0)
        self.assertTrue(math.isnan(first_crossing(self.time, self.clock, 2.0, False, 0, 1.2e-8)))


if __name__ == "__main__":
    unittest.main()
