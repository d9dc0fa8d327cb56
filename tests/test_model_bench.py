import pathlib
import tempfile
import unittest

import numpy as np

from reveille import model_bench, nodes
from reveille.waveform import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.6


def leaning_latch(levels, offset, hysteresis):
    """Decisions of a latch whose threshold moves half its hysteresis towards its last decision."""
    states, last = [], False
    for level in levels:
        threshold = offset - hysteresis / 2 if last else offset + hysteresis / 2
        last = level > threshold
        states.append(last)
    return states


class OffsetTest(unittest.TestCase):
    def test_offset_and_hysteresis(self):
        levels = model_bench.offset_levels()
        for offset, hysteresis in [(0.013, 0.026), (-0.013, 0.026), (0.052, 0.0), (-0.071, 0.04)]:
            with self.subTest(offset=offset, hysteresis=hysteresis):
                found, lean = model_bench.offset(levels, leaning_latch(levels, offset, hysteresis), "latch")
                self.assertAlmostEqual(found, offset, delta=model_bench.OFFSET_STEP / 2 + 1e-9)
                self.assertAlmostEqual(lean, hysteresis, delta=model_bench.OFFSET_STEP + 1e-9)

    def test_one_way_staircase_reads_half_the_hysteresis(self):
        # the lower staircase alone, as the bench once swept, reads 13 mV high for 26 mV of hysteresis
        levels = model_bench.offset_levels()[0::2]
        states = leaning_latch(levels, 0.0, 0.026)
        self.assertAlmostEqual(model_bench.crossing(levels, states, "latch"), 0.013, delta=0.0051)

    def test_noisy_band_reads_its_middle(self):
        levels = [n * 0.01 for n in range(10)]
        states = [False, False, False, True, False, True, True, True, True, True]
        self.assertAlmostEqual(model_bench.crossing(levels, states, "latch"), 0.035, places=9)
        states = [False, False, False, False, True, True, True, True, True, True]
        self.assertAlmostEqual(model_bench.crossing(levels, states, "latch"), 0.035, places=9)

    def test_garbled_staircases(self):
        levels = [n * 0.01 for n in range(10)]
        for states in [[False] * 10, [True] * 10, [False, True] + [False] * 5 + [True] * 3,
                       [True] + [False] * 4 + [True] * 5]:
            with self.subTest(states=states), self.assertRaises(MeasureError):
                model_bench.crossing(levels, states, "latch")

    def test_latch_that_never_decides_once(self):
        levels = model_bench.offset_levels()
        for states in [[False] * len(levels), leaning_latch(levels, 0.0, 2 * model_bench.OFFSET_GAP)]:
            with self.assertRaises(MeasureError):
                model_bench.offset(levels, states, "latch")


def ramp_table(folder, loads, shares, leak=2e-9, drop=()):
    """A capacitance run's table in which each source takes C dV/dt over its ramp on top of a steady
    leak, and the held lines follow their pair's fall by their shares."""
    time = np.arange(0, model_bench.GROUP_RAMP + model_bench.RAMP_TIME + model_bench.RAMP_SETTLE + 0.1e-9, 5e-12)
    slope = VDD * (1 - model_bench.RAMP_LOW) / model_bench.RAMP_TIME

    def falling(start):
        return ((time >= start) & (time < start + model_bench.RAMP_TIME)).astype(float)

    def follow(share):
        done = np.clip((time - model_bench.GROUP_RAMP) / model_bench.RAMP_TIME, 0, 1)
        return VDD - share * VDD * (1 - model_bench.RAMP_LOW) * done

    _, held = model_bench.falling_lines(model_bench.READ_ROWS[0])
    columns = {"time": time,
               "i(vreplica_bl)": leak + loads[0] * slope * falling(model_bench.REPLICA_RAMP),
               "i(vreplica_dl)": leak + loads[1] * slope * falling(model_bench.REPLICA_RAMP),
               "i(vgroup_bl)": leak + loads[2] * slope * falling(model_bench.GROUP_RAMP),
               "i(vgroup_dl)": leak + loads[3] * slope * falling(model_bench.GROUP_RAMP),
               [n for n in held if n in (nodes.bit_line(0), nodes.bit_line_bar(0))][0]: follow(shares[0]),
               [n for n in held if n in (nodes.data_line(0), nodes.data_line_bar(0))][0]: follow(shares[1])}
    names = [name for name in columns if name not in drop]
    with open(folder / "capacitance.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


class LineLoadTest(unittest.TestCase):
    def test_read_of_row_five(self):
        falling, held = model_bench.falling_lines(5)
        self.assertEqual(len(falling), 22)
        self.assertEqual(sorted(falling + held), sorted(set(falling + held)))
        # cell (5, 0) holds 1 on its BL side, so BLB0 and DLB0 fall, and column 1 holds 0
        for net in [nodes.bit_line_bar(0), nodes.data_line_bar(0), nodes.bit_line(1), nodes.replica("rbl")]:
            self.assertIn(net, falling)
        self.assertIn(nodes.bit_line(0), held)

    def test_known_loads_and_shares(self):
        loads = [20e-15, 27e-15, 18e-15, 26e-15]
        with tempfile.TemporaryDirectory() as folder:
            ramp_table(pathlib.Path(folder), loads, [0.08, 0.1])
            found, shares = model_bench.line_loads(pathlib.Path(folder), VDD)
        names = ["replica_bit_line", "replica_data_line", "bit_line", "data_line"]
        for name, load in zip(names, loads):
            self.assertAlmostEqual(found[name], load, delta=0.01 * load)
        self.assertAlmostEqual(shares["bit_line"], 0.08, places=6)
        self.assertAlmostEqual(shares["data_line"], 0.1, places=6)

    def test_broken_runs(self):
        good = [20e-15, 27e-15, 18e-15, 26e-15]
        for loads, shares, drop in [(good, [0.08, 0.1], ["i(vgroup_dl)"]), ([20e-15, 27e-15, 0.0, 26e-15], [0.08, 0.1], ()),
                                    (good, [0.6, 0.1], ()), (good, [0.08, -0.2], ())]:
            with self.subTest(loads=loads, shares=shares, drop=drop), tempfile.TemporaryDirectory() as folder:
                ramp_table(pathlib.Path(folder), loads, shares, drop=drop)
                with self.assertRaises(MeasureError):
                    model_bench.line_loads(pathlib.Path(folder), VDD)

    def test_missing_run(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            model_bench.line_loads(pathlib.Path(folder), VDD)


class WiringTest(unittest.TestCase):
    def test_array_nets_only(self):
        found = model_bench.array_wiring(CASES / "array_wiring.spice", ["SAE", "RBL_TRIP"])
        self.assertAlmostEqual(found["SAE"], 13e-15, delta=1e-20)
        self.assertAlmostEqual(found["RBL_TRIP"], 4e-15, delta=1e-20)

    def test_missing_net_garbled_value_or_file(self):
        with self.assertRaises(MeasureError):
            model_bench.array_wiring(CASES / "array_wiring.spice", ["WL5"])
        with self.assertRaises(MeasureError):
            model_bench.array_wiring(CASES / "no_such_netlist.spice", ["SAE"])
        with tempfile.TemporaryDirectory() as folder:
            garbled = pathlib.Path(folder) / "garbled.spice"
            garbled.write_text((CASES / "array_wiring.spice").read_text().replace("10f", "ten"))
            with self.assertRaises(MeasureError):
                model_bench.array_wiring(garbled, ["SAE"])


class WordLineTest(unittest.TestCase):
    def test_known_rise_and_lag(self):
        time = np.arange(0, model_bench.READ_START + model_bench.WORD_LINE_WINDOW, 1e-12)

        def rising(half, rise):
            return np.clip(VDD / 2 + VDD * (time - half) / rise, 0, VDD)

        row, replica = nodes.word_line(model_bench.READ_ROWS[0]), nodes.replica("rwl")
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "word_line.txt"
            np.savetxt(path, np.column_stack([time, rising(3.6e-9, 400e-12), rising(3.56e-9, 360e-12)]),
                       header=f"time {row} {replica}", comments="")
            rise, replica_rise, lag = model_bench.word_line_rise(pathlib.Path(folder), VDD)
            self.assertAlmostEqual(rise, 400e-12, delta=1e-12)
            self.assertAlmostEqual(replica_rise, 360e-12, delta=1e-12)
            self.assertAlmostEqual(lag, -40e-12, delta=1e-12)
            # a replica word line that never rises is no run
            np.savetxt(path, np.column_stack([time, rising(3.6e-9, 400e-12), 0 * time]),
                       header=f"time {row} {replica}", comments="")
            with self.assertRaises(MeasureError):
                model_bench.word_line_rise(pathlib.Path(folder), VDD)


if __name__ == "__main__":
    unittest.main()
