import contextlib
import csv
import io
import pathlib
import subprocess
import sys
import unittest

import numpy as np

from reveille import trim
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
        for text, code in [("FPPPPPPP", 2), ("PPPPPPPP", 1), ("FFFFFPPP", 6), ("FFFFFFPP", 7),
                           ("FFPPPPPP", 3)]:
            with self.subTest(text):
                self.assertEqual(shipped_code(pass_map(text)), code)

    def test_rejected_parts(self):
        # a die whose smallest passing code is followed by a failing one is rejected, whatever passes later
        for text in ["FFFFFFFP", "FFFFFFFF", "FPFPFPFP", "PFPFPFPF", "PFFFFFFF", "FPFPPPPP"]:
            with self.subTest(text), self.assertRaises(TrimRejected) as caught:
                shipped_code(pass_map(text))
            self.assertIn(text, str(caught.exception))

    def test_failing_code_at_or_above_the_shipped_code(self):
        # the longer codes of these dice fail, which a shorter code reading cannot excuse
        for text, failing in [("PPFFFFFF", "codes 2, 3, 4, 5, 6 and 7"), ("FPPFPPPP", "code 3"),
                              ("FFPPFFFF", "codes 4, 5, 6 and 7"), ("PPPPPPPF", "code 7"),
                              ("FFFFFPPF", "code 7")]:
            with self.subTest(text), self.assertRaises(TrimRejected) as caught:
                shipped_code(pass_map(text))
            self.assertIn(text, str(caught.exception))
            self.assertIn(failing, str(caught.exception))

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
        expected, read = read_table(CASES / "trim_log_guarded.csv")
        self.assertEqual([len(words) for words in expected], [64] * 8)
        self.assertEqual(code_passes(expected, read), pass_map("FPPPPPPP"))
        self.assertEqual(read[0][5], 0xB)
        self.assertEqual(expected[7][:8], [0x0, 0xF, 0x0, 0xF, 0xF, 0x0, 0xF, 0x0])

    def test_guarded_die(self):
        self.assertEqual(shipped_code(code_passes(*read_table(CASES / "trim_log_guarded.csv"))), 2)

    def test_short_logs(self):
        # a log of a few reads at each code, as the trim bench reads, is no tester log
        for name in ["trim_reads.csv", "trim_reads_guarded.csv", "trim_log_one_read.csv", "trim_log_missing_word.csv"]:
            with self.subTest(name), self.assertRaises(MeasureError) as caught:
                read_table(CASES / name)
            self.assertNotIsInstance(caught.exception, TrimRejected)
            self.assertIn("64 reads", str(caught.exception))

    def test_log_without_the_checkerboard(self):
        with self.assertRaises(MeasureError) as caught:
            read_table(CASES / "trim_log_no_pattern.csv")
        self.assertNotIsInstance(caught.exception, TrimRejected)
        self.assertIn("checkerboard", str(caught.exception))

    def test_log_that_is_not_utf8(self):
        with self.assertRaises(MeasureError) as caught:
            read_table(CASES / "trim_log_not_utf8.csv")
        self.assertIn("line 196", str(caught.exception))
        self.assertIn("0xFF", str(caught.exception))

    def test_garbled_files(self):
        for name in ["trim_reads_garbled.csv", "trim_reads_columns.csv", "trim_reads_range.csv", "no_such_reads.csv"]:
            with self.subTest(name), self.assertRaises(MeasureError) as caught:
                read_table(CASES / name)
            self.assertNotIsInstance(caught.exception, TrimRejected)


def procedure(name):
    """The shipped procedure on one case: exit status, standard output and standard error."""
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = trim.main([str(CASES / name)])
    return status, output.getvalue(), errors.getvalue()


class ProcedureTest(unittest.TestCase):
    def test_shipped_die(self):
        status, output, errors = procedure("trim_log_guarded.csv")
        self.assertEqual(status, 0)
        self.assertIn("code = 2", output)
        self.assertEqual(errors, "")

    def test_rejected_die(self):
        status, output, errors = procedure("trim_log_late_failure.csv")
        self.assertEqual(status, trim.REJECTED)
        self.assertIn("PPFFFFFF", output)
        self.assertNotIn("code =", output)
        self.assertEqual(len(errors.splitlines()), 1)

    def test_unusable_logs(self):
        # one line of reason, and a status that no rejected die gives
        for name in ["trim_log_not_utf8.csv", "trim_log_one_read.csv", "trim_log_no_pattern.csv",
                     "trim_reads_garbled.csv", "no_such_reads.csv"]:
            with self.subTest(name):
                status, output, errors = procedure(name)
                self.assertEqual(status, trim.UNUSABLE_LOG)
                self.assertNotEqual(status, trim.REJECTED)
                self.assertEqual(output, "")
                self.assertEqual(len(errors.splitlines()), 1)
                self.assertNotIn("Traceback", errors)

    def test_command_line_status(self):
        done = subprocess.run([sys.executable, "-m", "reveille.trim", str(CASES / "trim_log_not_utf8.csv")],
                              capture_output=True, text=True, cwd=CASES.parent.parent)
        self.assertEqual(done.returncode, trim.UNUSABLE_LOG)
        self.assertEqual(len(done.stderr.splitlines()), 1)
        self.assertIn("not UTF-8", done.stderr)


if __name__ == "__main__":
    unittest.main()
