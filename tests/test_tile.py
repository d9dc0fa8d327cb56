import pathlib
import unittest

from reveille.capacitance import read_capacitors
from reveille.tile import check_connections, main, read_devices, report
from reveille.waveform import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"


def case_lines():
    return (CASES / "tile_small.spice").read_text().splitlines()


class TileTest(unittest.TestCase):
    def test_rows_and_columns(self):
        self.assertEqual(check_connections(read_devices(case_lines())), (2, 2))

    def test_known_figures(self):
        inner, couplings = report(read_capacitors(case_lines()), 1, 0)
        self.assertAlmostEqual(inner[0], 0.6e-15, delta=1e-20)
        self.assertAlmostEqual(inner[1], 0.6e-15, delta=1e-20)
        self.assertAlmostEqual(couplings[0], 0.07e-15, delta=1e-20)
        self.assertAlmostEqual(couplings[1], 0.06e-15, delta=1e-20)

    def test_coupling_outside_fails(self):
        # 0.07 against 0.06 fF is 15 % apart
        self.assertEqual(main([str(CASES / "tile_small.spice"), "--row", "1", "--column", "0"]), 1)

    def test_broken_word_line_fails(self):
        lines = [line.replace("X2 a_1# WL0", "X2 a_1# a_9#") for line in case_lines()]
        with self.assertRaises(MeasureError):
            check_connections(read_devices(lines))

    def test_split_bit_line_fails(self):
        lines = [line.replace("X6 BL1 ", "X6 a_8# ") for line in case_lines()]
        with self.assertRaises(MeasureError):
            check_connections(read_devices(lines))

    def test_missing_net_fails(self):
        with self.assertRaises(MeasureError):
            report(read_capacitors(case_lines()), 0, 0)

    def test_missing_file_fails(self):
        self.assertEqual(main([str(CASES / "no_such_tile.spice")]), 1)


if __name__ == "__main__":
    unittest.main()
