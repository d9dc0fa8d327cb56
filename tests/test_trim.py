import csv
import pathlib
import unittest

import numpy as np

from reveille.trim import TrimRejected, code_passes, read_table, shipped_code
from reveille.waveform import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"


def pass_map(text):
    return [flag == "P" for flag in text]


def trim_reads(name):
    expected, read = [[] for _ in range(8)], [[] for _ in range(8)]
    with open(CASES / name) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            expected[int(row["code"])].append(int(row["expected"], 0))
            read[int(row["code"])].append(int(row["read"], 0))
    return expected, read


class ShippedCodeTest(unittest.TestCase):
    def test_shipped_codes(self):
        for text, code in [("FPPFPPPP", 2), ("PPPPPPPP", 1), ("PPFFFFFF", 1), ("FFFFFFPP", 7),
                           ("FFPPFFFF", 3)]:
            with self.subTest(text):
                self.assertEqual(shipped_code(pass_map(text)), code)

    def test_rejected_parts(self):
        # a die whose smallest passing code is followed by a failing one is rejected, whatever passes later
        for text in ["FFFFFFFP", "FFFFFFFF", "FPFPFPFP", "PFPFPFPF", "PFFFFFFF", "FPFPPPPP"]:
            with self.subTest(text), self.assertRaises(TrimRejected) as caught:
                shipped_code(pass_map(text))
            self.assertIn(text, str(caught.exception))

    def test_rejection_is_a_measure_error(self):
        self.assertTrue(issubclass(TrimRejected, MeasureError))

    def test_numpy_pass_map(self):
        self.assertEqual(shipped_code(np.array(pass_map("FFPPPPPP"))), 3)

    def test_garbled_pass_maps(self):
        garbled = {
            "seven codes": pass_map("FPPPPPP"),
            "nine codes": pass_map("FPPPPPPPP"),
            "none": None,
            "text": "FPFPPPPP",
            "integers": [0, 1, 0, 1, 1, 1, 1, 1],
            "floats": [0.0, 1.0, 0.0, 1.0, 1.0, 1.0, 1.0, 1.0],
            "a missing code": pass_map("FPFPPPP") + [None],
            "words": ["F", "P", "F", "P", "P", "P", "P", "P"],
            "a number": 4,
        }
        for name, passes in garbled.items():
            with self.subTest(name):
                with self.assertRaises(MeasureError) as caught:
                    shipped_code(passes)
                self.assertNotIsInstance(caught.exception, TrimRejected)


class CodePassesTest(unittest.TestCase):
    def test_reads_to_shipped_code(self):
        expected, read = trim_reads("trim_reads.csv")
        passes = code_passes(expected, read)
        self.assertEqual(passes, pass_map("FPFPPPPP"))
        with self.assertRaises(TrimRejected):
            shipped_code(passes)

    def test_missing_read(self):
        expected, read = trim_reads("trim_reads.csv")
        del read[5][2]
        with self.assertRaises(MeasureError):
            code_passes(expected, read)

    def test_read_without_a_word(self):
        expected, read = trim_reads("trim_reads.csv")
        read[6][0] = None
        with self.assertRaises(MeasureError):
            code_passes(expected, read)

    def test_missing_code(self):
        expected, read = trim_reads("trim_reads.csv")
        for table in [read[:7], read[:6] + [None, read[7]]]:
            with self.subTest(len(table)), self.assertRaises(MeasureError):
                code_passes(expected, table)

    def test_code_without_reads(self):
        expected, read = trim_reads("trim_reads.csv")
        expected[3], read[3] = [], []
        with self.assertRaises(MeasureError):
            code_passes(expected, read)


class TesterFileTest(unittest.TestCase):
    def test_tester_file(self):
        expected, read = read_table(CASES / "trim_reads.csv")
        self.assertEqual(code_passes(expected, read), pass_map("FPFPPPPP"))

    def test_guarded_die(self):
        self.assertEqual(shipped_code(code_passes(*read_table(CASES / "trim_reads_guarded.csv"))), 2)

    def test_garbled_files(self):
        for name in ["trim_reads_garbled.csv", "trim_reads_columns.csv", "trim_reads_range.csv", "no_such_reads.csv"]:
            with self.subTest(name), self.assertRaises(MeasureError) as caught:
                read_table(CASES / name)
            self.assertNotIsInstance(caught.exception, TrimRejected)


if __name__ == "__main__":
    unittest.main()
