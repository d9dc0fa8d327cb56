import copy
import json
import math
import pathlib
import unittest

import numpy as np

from reveille import model
from reveille.model import ModelError

CASES = pathlib.Path(__file__).parent / "cases"


def known():
    with open(CASES / "model_known.json") as handle:
        return json.load(handle)


class SplitTest(unittest.TestCase):
    def test_replica_and_split_of_a_constant_current(self):
        # k cells of 100 uA on 20 fF take C VDD / (2 k I) = 45 ps to VDD/2, and one cell then
        # moves the bit line I / C = 5 mV/ps until SAE
        corner = model.Corner(known())
        self.assertAlmostEqual(model.replica_half_time(corner), 45e-12, delta=0.5e-12)
        for code, (bit_split, data_split) in enumerate(model.splits(corner)):
            sense = 45e-12 + 20e-12 + 100e-12 + code * 10e-12
            self.assertAlmostEqual(bit_split, 1e-4 * sense / 2e-14, delta=5e-3)
            self.assertAlmostEqual(data_split, 0.0, delta=1e-6)

    def test_mux_moves_charge_without_losing_it(self):
        parameters = known()
        parameters["mux_conductance"]["siemens"] = [1e-3, 1e-3]
        corner = model.Corner(parameters)
        times = model.sense_times(corner)
        for code, (bit_split, data_split) in enumerate(model.splits(corner)):
            charge = 2e-14 * bit_split + 2e-14 * data_split
            self.assertAlmostEqual(charge, 1e-4 * times[code], delta=1e-4 * times[code] * 0.01)
            self.assertLess(data_split, bit_split)
            self.assertGreater(data_split, 0.1 * bit_split)

    def test_bit_line_stops_at_zero(self):
        parameters = known()
        parameters["cell_current"] = {"bit_line_volts": [0.0, 0.1, 1.8], "word_line_volts": [0.0, 1.8],
                                      "amps": [[0.0, 0.0, 0.0], [0.0, 1e-4, 1e-4]]}
        parameters["sae_delay"] = [2e-9] * model.CODES
        for bit_split, _ in model.splits(model.Corner(parameters)):
            self.assertLessEqual(bit_split, 1.8)
            self.assertGreater(bit_split, 1.7)

    def test_weaker_cell_gives_a_smaller_split(self):
        corner = model.Corner(known())
        strong = model.splits(corner, 1.2)
        weak = model.splits(corner, 0.8)
        for (strong_split, _), (weak_split, _) in zip(strong, weak):
            self.assertGreater(strong_split, weak_split)


class FailureTest(unittest.TestCase):
    def test_failure_falls_with_the_split(self):
        parameters = known()
        parameters["mux_conductance"]["siemens"] = [1e-3, 1e-3]
        failures = model.failure_log10(model.Corner(parameters))
        self.assertTrue(all(b < a for a, b in zip(failures, failures[1:])))

    def test_offset_sign_does_not_matter(self):
        parameters = known()
        parameters["mux_conductance"]["siemens"] = [1e-3, 1e-3]
        plus = model.failure_log10(model.Corner(parameters))
        parameters["latch_offset_mean"] = -parameters["latch_offset_mean"]
        minus = model.failure_log10(model.Corner(parameters))
        self.assertEqual(plus, minus)

    def test_failure_of_a_known_margin(self):
        # a cell with no spread and a data-line split 3 sigma above the offset fails 1.35e-3 of reads
        parameters = known()
        parameters["cell_current_sigma"] = 0.0
        parameters["mux_conductance"]["siemens"] = [1e-3, 1e-3]
        corner = model.Corner(parameters)
        _, data_split = model.splits(corner)[0]
        parameters["latch_offset_mean"] = 0.0
        parameters["latch_noise_rms"] = 1e-6
        parameters["latch_offset_sigma"] = data_split / 3
        self.assertAlmostEqual(model.failure_log10(model.Corner(parameters))[0], math.log10(1.3499e-3), delta=0.01)

    def test_tail_far_out(self):
        self.assertAlmostEqual(model.log_tail(3.0), math.log(1.3499e-3), delta=1e-3)
        self.assertAlmostEqual(model.log_tail(29.9), model.log_tail(30.1) + 0.2 * 30, delta=0.1)
        self.assertTrue(math.isfinite(model.log_tail(200.0)))

    def test_required_split(self):
        self.assertAlmostEqual(model.required_split(model.Corner(known())),
                               0.01 + 6 * math.hypot(0.03, 0.001), places=9)


class AgreementTest(unittest.TestCase):
    def test_worst_error_in_either_direction(self):
        self.assertAlmostEqual(model.split_error_pct([110.0, 100.0], [100.0, 100.0]), 10.0)
        self.assertAlmostEqual(model.split_error_pct([100.0, 80.0], [100.0, 100.0]), 20.0)
        self.assertAlmostEqual(model.split_error_pct([80.0, 110.0], [100.0, 100.0]), 20.0)

    def test_unequal_or_broken_lists(self):
        for predicted, measured in [([1.0], [1.0, 2.0]), ([], []), ([float("nan")], [1.0]), ([1.0], [0.0])]:
            with self.subTest(predicted=predicted, measured=measured), self.assertRaises(ModelError):
                model.split_error_pct(predicted, measured)


class NoiseTest(unittest.TestCase):
    def test_resistor_on_a_capacitor_gives_kt_over_c(self):
        resistance, capacitance, temperature = 1e4, 5e-15, 27.0
        kelvin = temperature + 273.15
        pole = 1 / (2 * math.pi * resistance * capacitance)
        frequency = np.logspace(0, math.log10(pole) + 4, 4000)
        density = np.sqrt(4 * model.BOLTZMANN * kelvin * resistance / (1 + (frequency / pole) ** 2))
        rms = model.noise_rms(frequency, density, frequency[-1])
        self.assertAlmostEqual(rms, model.thermal_floor(capacitance, temperature), delta=0.01 * rms)

    def test_band_edge_cuts_the_integral(self):
        frequency = np.array([1.0, 1e9, 2e9])
        density = np.array([1e-9, 1e-9, 1e-9])
        self.assertAlmostEqual(model.noise_rms(frequency, density, 1e9), 1e-9 * math.sqrt(1e9 - 1), delta=1e-12)

    def test_bad_noise_runs(self):
        frequency = np.array([1e6, 1e7, 1e8])
        for density, edge in [([1e-9, math.inf, 1e-9], 5e7), ([1e-9, math.nan, 1e-9], 5e7),
                              ([1e-9, 0.0, 1e-9], 5e7), ([1e-9, 1e-9, 1e-9], 1e9), ([1e-9, 1e-9], 5e7)]:
            with self.subTest(density=density, edge=edge), self.assertRaises(ModelError):
                model.noise_rms(frequency, np.array(density), edge)


class ParameterTest(unittest.TestCase):
    def broken(self, change):
        parameters = copy.deepcopy(known())
        change(parameters)
        with self.assertRaises(ModelError):
            model.Corner(parameters)

    def test_noise_that_is_no_figure(self):
        for value in [math.inf, math.nan, 0.0, -1e-3, "1 mV", None]:
            with self.subTest(value=value):
                self.broken(lambda p: p.update(latch_noise_rms=value))

    def test_missing_parameters(self):
        for name in ["vdd", "cell_current", "word_line_rise", "latch_offset_sigma", "latch_noise_rms", "sae_delay"]:
            with self.subTest(name=name):
                self.broken(lambda p: p.pop(name))

    def test_bad_tables(self):
        self.broken(lambda p: p["cell_current"].update(bit_line_volts=[0.5, 1.8]))
        self.broken(lambda p: p["cell_current"].update(bit_line_volts=[0.0, 1.0]))
        self.broken(lambda p: p["cell_current"].update(bit_line_volts=[1.8, 0.0]))
        self.broken(lambda p: p["cell_current"].update(word_line_volts=[0.0, 0.9]))
        self.broken(lambda p: p["cell_current"].update(amps=[[0.0, 0.0]]))
        self.broken(lambda p: p["cell_current"].update(amps=[[0.0, 0.0], [1e-4]]))
        self.broken(lambda p: p["cell_current"].update(amps=[[0.0, 0.0], [1e-4, 0.0]]))
        self.broken(lambda p: p["cell_current"].update(amps=[[0.0, 0.0], [1e-4, -1e-4]]))
        self.broken(lambda p: p.update(cell_current={"volts": [0.0, 1.8], "amps": [1e-4, 1e-4]}))
        self.broken(lambda p: p["mux_conductance"].update(siemens=[1e-3, -1e-3]))

    def test_bad_scalars(self):
        self.broken(lambda p: p.update(sae_delay=[1e-10] * 7))
        self.broken(lambda p: p.update(bit_line_capacitance=0.0))
        self.broken(lambda p: p.update(cell_current_sigma=0.8))
        self.broken(lambda p: p.update(latch_offset_sigma=1.0))

    def test_files(self):
        self.assertEqual(model.load(CASES / "model_known.json").vdd, 1.8)
        with self.assertRaises(ModelError):
            model.load(CASES / "model_garbled.json")
        with self.assertRaises(ModelError):
            model.load(CASES / "no_such_model.json")


if __name__ == "__main__":
    unittest.main()
