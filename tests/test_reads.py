import csv
import pathlib
import unittest

import numpy as np

from reveille.patterns import bit
from reveille.reads import Read, judge_reads, writes_holding_q
from reveille.waveform import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 20e-9
RAMP = 100e-12


def add_ramp(points, when, start, end):
    points += [(when - RAMP / 2, start), (when + RAMP / 2, end)]


def synthetic_run(name):
    """Reads and piecewise-linear clock and Q waveforms from a case file of Q edges.

    Each Q toggles with its 50% point at the given delay after the clock edge, so the
    access time of a read is its slowest delay."""
    with open(CASES / name) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    reads = [Read(float(row["clock_ns"]) * 1e-9, int(row["expected"], 0), int(row["previous"], 0))
             for row in rows]

    clock = [(0.0, 0.0)]
    for read in reads:
        add_ramp(clock, read.edge, 0.0, VDD)
        add_ramp(clock, read.edge + PERIOD / 2, VDD, 0.0)
    outputs = []
    for index in range(4):
        level = VDD * bit(reads[0].previous, index)
        points = [(0.0, level)]
        for read, row in zip(reads, rows):
            if row[f"q{index}"]:
                add_ramp(points, read.edge + float(row[f"q{index}"]) * 1e-9, level, VDD - level)
                level = VDD - level
        outputs.append(points)

    end = reads[-1].edge + 2 * PERIOD
    waves = {"v(clk)": clock + [(end, 0.0)]}
    for index, points in enumerate(outputs):
        waves[f"v(q{index})"] = points + [(end, points[-1][1])]
    time = np.unique([t for points in waves.values() for t, _ in points])
    signals = {"time": time}
    for wave, points in waves.items():
        times, levels = zip(*points)
        signals[wave] = np.interp(time, times, levels)
    return signals, reads


class JudgeReadsTest(unittest.TestCase):
    def test_unequal_access(self):
        signals, reads = synthetic_run("reads_unequal.csv")
        verdict = judge_reads(signals, reads, VDD, PERIOD)
        self.assertEqual(verdict.bits_correct, 8)
        self.assertEqual(verdict.errors, [])
        np.testing.assert_allclose(verdict.access, [2.3e-9, 3.1e-9], rtol=0, atol=1e-13)

    def test_unequal_access_swapped(self):
        signals, reads = synthetic_run("reads_unequal_swapped.csv")
        verdict = judge_reads(signals, reads, VDD, PERIOD)
        self.assertEqual(verdict.bits_correct, 8)
        self.assertEqual(verdict.errors, [])
        np.testing.assert_allclose(verdict.access, [3.1e-9, 2.3e-9], rtol=0, atol=1e-13)

    def test_wrong_bit(self):
        signals, reads = synthetic_run("reads_wrong_bit.csv")
        self.assertEqual(judge_reads(signals, reads, VDD, PERIOD).bits_correct, 6)

    def test_missing_edge_is_an_error(self):
        signals, reads = synthetic_run("reads_missing_edge.csv")
        verdict = judge_reads(signals, reads, VDD, PERIOD)
        self.assertEqual(verdict.bits_correct, 8)
        np.testing.assert_allclose(verdict.access, [2.3e-9, 3.1e-9], rtol=0, atol=1e-13)
        for number in [1, 3]:
            for index in range(4):
                with self.subTest(read=number, bit=index):
                    self.assertTrue(any(error.startswith(f"read {number} ") and f"Q{index} " in error
                                        for error in verdict.errors))
        self.assertFalse(any(error.startswith(("read 0 ", "read 2 ")) for error in verdict.errors))

    def test_one_missing_bit_gives_no_figure(self):
        signals, reads = synthetic_run("reads_partial_edge.csv")
        verdict = judge_reads(signals, reads, VDD, PERIOD)
        self.assertTrue(any(error.startswith("read 1 ") and "Q2" in error for error in verdict.errors))
        np.testing.assert_allclose(verdict.access, [2.3e-9], rtol=0, atol=1e-13)

    def test_missing_clock_edge(self):
        signals, reads = synthetic_run("reads_unequal.csv")
        with self.assertRaisesRegex(MeasureError, "clock"):
            judge_reads(signals, reads + [Read(80e-9, 0xF, 0x0)], VDD, PERIOD)


if __name__ == "__main__":
    unittest.main()


class WritesHoldingQTest(unittest.TestCase):
    def test_write_that_moves_q(self):
        # Q reads 0xA after the first read, a write moves Q3 low at 45 ns and the next write holds it
        time = np.array([0.0, 44.9e-9, 45.0e-9, 80e-9])
        signals = {"time": time}
        for index, level in enumerate([0, 1, 0, 1]):
            signals[f"v(q{index})"] = np.full(time.size, VDD * level)
        signals["v(q3)"] = np.array([VDD, VDD, 0.0, 0.0])
        writes = [(20e-9, 0xA), (40e-9, 0xA)]
        self.assertEqual(writes_holding_q(signals, writes, VDD, PERIOD), 1)
        self.assertEqual(writes_holding_q(signals, writes[1:] + writes[:1], VDD, PERIOD), 1)

    def test_write_after_the_run(self):
        time = np.array([0.0, 30e-9])
        signals = {"time": time, **{f"v(q{index})": np.zeros(2) for index in range(4)}}
        with self.assertRaises(MeasureError):
            writes_holding_q(signals, [(40e-9, 0x0)], VDD, PERIOD)
