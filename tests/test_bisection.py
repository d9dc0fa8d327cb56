import csv
import pathlib
import unittest

from reveille.bisection import Search, SearchError
from reveille.waveform import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
NS = 1e-9


def searches():
    with open(CASES / "bisection_searches.csv") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def run(search, threshold, skew=0.0):
    """Drive a search against a known threshold, reporting each candidate shifted by a fixed skew."""
    while not search.finished():
        value = search.candidate()
        search.record(value >= threshold, value + skew)


class SearchTest(unittest.TestCase):
    def test_known_thresholds(self):
        for case in searches():
            with self.subTest(case["name"]):
                search = Search(case["name"], float(case["low"]) * NS, float(case["high"]) * NS, int(case["steps"]))
                run(search, float(case["threshold"]) * NS)
                if case["least_pass"].startswith("never"):
                    with self.assertRaisesRegex(SearchError, case["least_pass"]):
                        search.result()
                else:
                    self.assertAlmostEqual(search.result() / NS, float(case["least_pass"]), places=9)
                    self.assertGreaterEqual(search.result() / NS, float(case["threshold"]))

    def test_seven_steps_leave_twenty_picoseconds(self):
        search = Search("setup", -1.0 * NS, 1.56 * NS, 7)
        run(search, 0.337 * NS)
        self.assertAlmostEqual(search.resolution() / NS, 0.02, places=9)
        self.assertEqual(len(search.trials), 7)

    def test_figure_is_the_measured_one(self):
        search = Search("hold", -1.0 * NS, 1.56 * NS, 7)
        run(search, 0.337 * NS, skew=0.004 * NS)
        self.assertAlmostEqual(search.result() / NS, 0.344, places=9)

    def test_search_that_never_passes_fails(self):
        search = Search("setup", -1.0 * NS, 1.56 * NS, 7)
        while not search.finished():
            search.record(False, search.candidate())
        with self.assertRaises(SearchError):
            search.result()

    def test_search_that_never_fails_fails(self):
        search = Search("hold", -1.0 * NS, 1.56 * NS, 7)
        while not search.finished():
            search.record(True, search.candidate())
        with self.assertRaises(SearchError):
            search.result()

    def test_unfinished_search_has_no_figure(self):
        search = Search("setup", -1.0 * NS, 1.56 * NS, 7)
        search.record(True, search.candidate())
        search.record(False, search.candidate())
        with self.assertRaises(SearchError):
            search.result()

    def test_no_candidate_after_the_last_step(self):
        search = Search("setup", 0.0, 1.0 * NS, 2)
        run(search, 0.3 * NS)
        with self.assertRaises(SearchError):
            search.candidate()

    def test_bad_brackets(self):
        for low, high, steps in [(1.0, 1.0, 7), (1.0, 0.0, 7), (0.0, 1.0, 0)]:
            with self.subTest(low=low, high=high, steps=steps), self.assertRaises(SearchError):
                Search("setup", low * NS, high * NS, steps)

    def test_search_error_is_a_measure_error(self):
        self.assertTrue(issubclass(SearchError, MeasureError))

    def test_searches_in_step(self):
        thresholds = {"setup_ce_rise": 0.21 * NS, "setup_ce_fall": -0.43 * NS}
        found = {name: Search(name, -1.0 * NS, 1.56 * NS, 7) for name in thresholds}
        for _ in range(7):
            candidates = {name: search.candidate() for name, search in found.items()}
            for name, search in found.items():
                search.record(candidates[name] >= thresholds[name], candidates[name])
        self.assertAlmostEqual(found["setup_ce_rise"].result() / NS, 0.22, places=9)
        self.assertAlmostEqual(found["setup_ce_fall"].result() / NS, -0.42, places=9)
        self.assertEqual(found["setup_ce_fall"].trace().split()[0], "+0.280P")


if __name__ == "__main__":
    unittest.main()
