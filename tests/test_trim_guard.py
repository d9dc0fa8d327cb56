import json
import pathlib
import unittest

from reveille import model, trim_guard
from reveille.trim import TrimRejected
from reveille.waveform import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"


def corner(**changes):
    with open(CASES / "model_known.json") as handle:
        parameters = json.load(handle)
    parameters["mux_conductance"]["siemens"] = [1e-3, 1e-3]
    parameters.update(changes)
    return model.Corner(parameters)


class GuardTest(unittest.TestCase):
    def test_die_that_reads_at_every_code(self):
        row = trim_guard.guard(corner(), corner())
        self.assertEqual(row["pass_map"], "PPPPPPPP")
        self.assertEqual(row["code"], 1)
        self.assertAlmostEqual(row["lost_mv"], 0.0)
        self.assertAlmostEqual(row["guard_step_ps"], 10.0, places=6)
        self.assertGreater(row["margin_mv"], 0)
        self.assertAlmostEqual(row["die_failure_bound"], model.tail_bound(), delta=1e-12)

    def test_weaker_corner_loses_split(self):
        weak = corner(cell_current={"bit_line_volts": [0.0, 1.8], "word_line_volts": [0.0, 1.8],
                                    "amps": [[0.0, 0.0], [0.8e-4, 0.8e-4]]})
        row = trim_guard.guard(corner(), weak)
        self.assertGreater(row["lost_mv"], 0)

    def test_offset_beyond_every_code(self):
        with self.assertRaises(TrimRejected):
            trim_guard.guard(corner(latch_offset_sigma=0.3), corner())

    def test_missing_runs(self):
        with self.assertRaises(MeasureError):
            trim_guard.runs(CASES / "no_such_runs")


if __name__ == "__main__":
    unittest.main()
