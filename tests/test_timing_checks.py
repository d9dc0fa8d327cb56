import pathlib
import unittest

from reveille.timing_checks import Event, Quiet, Settles, Steady, evaluate
from reveille.waveform import MeasureError, load

CASES = pathlib.Path(__file__).parent / "cases"
NS = 1e-9
VDD = 1.62

# access_synthetic.txt was written for these tests in the wrdata layout, at VDD = 1.62 V.
# v(clk) rises through VDD/2 at 1.05 ns. Through VDD/2 the word lines rise at 1.70 ns (reference),
# 1.72 ns (within) and 1.75 ns (late), and v(cell_flip) falls at 2.10 ns. v(wl_other) bumps to 0.3 V
# and v(wl_glitch) to 0.9 V at 1.7 ns. v(cell_disturbed) dips to 0.9 V at 2.1 ns and recovers, and
# v(latch_glitch) dips to 0.7 V at 1.5 ns and recovers, while v(latch) stays at VDD.
CLOCK = 1.05 * NS
END = 2.95 * NS
REFERENCE = {"word line": 0.65 * NS, "cell 0": 1.05 * NS}


def signals():
    return load(CASES / "access_synthetic.txt", required=["time", "v(clk)"])


def word_line(node):
    return Event("word line", node, True, CLOCK, END)


class EvaluateTest(unittest.TestCase):
    def verdict(self, checks, reference=None):
        return evaluate(checks, signals(), VDD, CLOCK, reference)

    def test_clean_write(self):
        verdict = self.verdict([word_line("v(wl_reference)"), Quiet("v(wl_other)", False, CLOCK, END),
                                Event("cell 0", "v(cell_flip)", False, CLOCK, END),
                                Settles("v(cell_flip)", False, 2.9 * NS), Settles("v(latch)", True, 2.9 * NS),
                                Quiet("v(latch)", True, CLOCK, END)])
        self.assertTrue(verdict.passed, verdict.reasons)
        self.assertAlmostEqual(verdict.delays["word line"] / NS, 0.65, places=6)
        self.assertAlmostEqual(verdict.delays["cell 0"] / NS, 1.05, places=6)

    def test_push_out_within_five_percent(self):
        verdict = self.verdict([word_line("v(wl_within)")], REFERENCE)
        self.assertTrue(verdict.passed, verdict.reasons)
        self.assertAlmostEqual(verdict.delays["word line"] / NS, 0.67, places=6)

    def test_push_out_past_five_percent(self):
        verdict = self.verdict([word_line("v(wl_late)")], REFERENCE)
        self.assertFalse(verdict.passed)
        self.assertIn("word line", verdict.reasons[0])

    def test_push_out_needs_no_reference(self):
        self.assertTrue(self.verdict([word_line("v(wl_late)")]).passed)

    def test_glitch_past_half_supply(self):
        verdict = self.verdict([Quiet("v(wl_glitch)", False, CLOCK, END)])
        self.assertFalse(verdict.passed)
        self.assertIn("0.900 V", verdict.reasons[0])

    def test_glitch_outside_the_window(self):
        self.assertTrue(self.verdict([Quiet("v(wl_glitch)", False, 1.8 * NS, END)]).passed)

    def test_latched_node_that_dips_and_recovers(self):
        self.assertTrue(self.verdict([Settles("v(latch_glitch)", True, 2.9 * NS)]).passed)
        self.assertFalse(self.verdict([Quiet("v(latch_glitch)", True, CLOCK - 0.1 * NS, END)]).passed)

    def test_disturbed_cell_that_does_not_flip(self):
        verdict = self.verdict([Event("cell 0", "v(cell_disturbed)", False, CLOCK, END),
                                Quiet("v(cell_disturbed)", True, CLOCK, END)])
        self.assertFalse(verdict.passed)
        self.assertEqual(len(verdict.reasons), 1)
        self.assertIn("does not fall", verdict.reasons[0])

    def test_steady_on_either_side(self):
        self.assertTrue(self.verdict([Steady("v(latch)", CLOCK, END), Steady("v(wl_other)", CLOCK, END),
                                      Steady("v(cell_disturbed)", CLOCK, END)]).passed)
        self.assertFalse(self.verdict([Steady("v(cell_flip)", CLOCK, END)]).passed)
        self.assertFalse(self.verdict([Steady("v(wl_glitch)", CLOCK, END)]).passed)

    def test_missing_event_is_a_failure_not_a_delay(self):
        verdict = self.verdict([Event("cell 0", "v(cell_flip)", True, CLOCK, END)], REFERENCE)
        self.assertFalse(verdict.passed)
        self.assertNotIn("cell 0", verdict.delays)

    def test_settled_on_the_wrong_side(self):
        self.assertFalse(self.verdict([Settles("v(cell_flip)", True, 2.9 * NS)]).passed)

    def test_reference_without_the_event(self):
        with self.assertRaises(MeasureError):
            self.verdict([word_line("v(wl_within)")], {"cell 0": 1.0 * NS})

    def test_missing_vector(self):
        with self.assertRaises(MeasureError):
            self.verdict([Quiet("v(wl3)", False, CLOCK, END)])

    def test_window_outside_the_run(self):
        with self.assertRaises(MeasureError):
            self.verdict([Quiet("v(wl_other)", False, CLOCK, 3.5 * NS)])


if __name__ == "__main__":
    unittest.main()
