import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

from reveille.bist_bench import figure
from reveille.waveform import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent


def log(name):
    return (CASES / name).read_text()


class FigureTest(unittest.TestCase):
    def test_good_logs(self):
        self.assertEqual(figure(log("bist_good.log"), "failures"), 1)
        self.assertEqual(figure(log("bist_reset_good.log"), "unknown_outputs"), 4)

    def test_missing_line_fails(self):
        with self.assertRaisesRegex(MeasureError, "no line 'failures = N'"):
            figure(log("bist_missing.log"), "failures")

    def test_other_figure_is_not_taken(self):
        with self.assertRaisesRegex(MeasureError, "no line 'unknown_outputs = N'"):
            figure(log("bist_good.log"), "unknown_outputs")

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(MeasureError, "not 'failures = N'"):
            figure(log("bist_garbled.log"), "failures")

    def test_two_lines_fail(self):
        with self.assertRaisesRegex(MeasureError, "2 lines of 'failures'"):
            figure(log("bist_twice.log"), "failures")

    def test_negative_and_fraction_fail(self):
        for text in ["failures = -1", "failures = 0.5", "failures =", "failures = 0 2"]:
            with self.subTest(text):
                with self.assertRaises(MeasureError):
                    figure(text + "\n", "failures")


class CommandTest(unittest.TestCase):
    def run_bench(self, environment):
        return subprocess.run([sys.executable, "-m", "reveille.bist_bench"], cwd=ROOT, env=environment,
                              capture_output=True, text=True)

    def test_without_signoff_dir_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        done = self.run_bench(environment)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("SIGNOFF_DIR is not set", done.stderr)

    def test_without_icarus_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder, PATH=folder)
            done = self.run_bench(environment)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("iverilog is not on PATH", done.stderr)


if __name__ == "__main__":
    unittest.main()
