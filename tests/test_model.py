import copy
import json
import math
import pathlib
import unittest

import numpy as np

from reveille import model
from reveille.model import ModelError

CASES = pathlib.Path(__file__).parent / "cases"


def known(**changes):
    with open(CASES / "model_known.json") as handle:
        parameters = json.load(handle)
    parameters.update(changes)
    return parameters


def uniform_spread(relative):
    return {"bit_line_volts": [0.18, 1.8], "word_line_volts": [0.9, 1.8], "relative": [[relative] * 2] * 2}


def with_mux(**changes):
    parameters = known(**changes)
    parameters["mux_conductance"]["siemens"] = [1e-3, 1e-3]
    return parameters


class SplitTest(unittest.TestCase):
    def test_replica_and_split_of_a_constant_current(self):
        # k cells of 100 uA on 20 fF take C VDD / (2 k I) = 45 ps to VDD/2, and one cell then
        # moves the bit line I / C = 5 mV/ps until SAE
        corner = model.Corner(known())
        self.assertAlmostEqual(model.replica_half_time(corner), 45e-12, delta=0.5e-12)
        self.assertAlmostEqual(model.replica_trip_time(corner), 65e-12, delta=0.5e-12)
        for code, (bit_split, data_split) in enumerate(model.splits(corner)):
            sense = 45e-12 + 20e-12 + 100e-12 + code * 10e-12
            self.assertAlmostEqual(bit_split, 1e-4 * sense / 2e-14, delta=5e-3)
            self.assertAlmostEqual(data_split, 0.0, delta=1e-6)

    def test_held_line_sag_shrinks_the_split(self):
        # a held line that follows 8 % of its pair's fall leaves 92 % of the split
        base = model.splits(model.Corner(with_mux()))
        sagged = model.splits(model.Corner(with_mux(bit_line_sag=0.08, data_line_sag=0.1)))
        for (bit, data), (bit_sag, data_sag) in zip(base, sagged):
            self.assertAlmostEqual(bit_sag, 0.92 * bit, places=9)
            self.assertAlmostEqual(data_sag, 0.9 * data, places=9)
        # the replica's fall and SAE stay where they were
        self.assertEqual(model.sense_times(model.Corner(known(bit_line_sag=0.08))),
                         model.sense_times(model.Corner(known())))

    def test_replica_word_line_lag(self):
        # the replica's word line 10 ps behind the row's moves its fall and SAE by 10 ps
        base, late = model.Corner(known()), model.Corner(known(replica_word_line_lag=1e-11))
        self.assertAlmostEqual(model.replica_half_time(late) - model.replica_half_time(base), 1e-11, delta=0.1e-12)
        for early, later in zip(model.sense_times(base), model.sense_times(late)):
            self.assertAlmostEqual(later - early, 1e-11, delta=0.1e-12)

    def test_replica_on_its_own_load(self):
        # the replica's 40 fF of bit line takes twice the 45 ps, and its wave passes VDD/2 then
        heavy = model.Corner(known(replica_bit_line_capacitance=4e-14))
        self.assertAlmostEqual(model.replica_half_time(heavy), 90e-12, delta=0.5e-12)
        wave = model.replica_wave(heavy)
        half = np.interp(0.9, [v for _, v in reversed(wave)], [w for w, _ in reversed(wave)])
        self.assertAlmostEqual(half, 90e-12, delta=1e-12)
        self.assertLess(wave[-1][1], 0.09)
        # a slower replica only delays SAE, as 45 ps more of trim delay would
        later = model.Corner(known(sae_delay=[d + 45e-12 for d in known()["sae_delay"]]))
        for (heavy_split, _), (later_split, _) in zip(model.splits(heavy), model.splits(later)):
            self.assertAlmostEqual(heavy_split, later_split, delta=1e-3)

    def test_mux_moves_charge_without_losing_it(self):
        corner = model.Corner(with_mux())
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

    def test_draw_moves_the_split_by_the_spread(self):
        # a constant current 2 sigma weak at 5 % gives 10 % less split, and 2 sigma strong 10 % more
        corner = model.Corner(known())
        nominal = model.splits(corner)
        for draw, share in [(-2.0, 0.9), (2.0, 1.1)]:
            for (split, _), (base, _) in zip(model.splits(corner, draw), nominal):
                self.assertAlmostEqual(split / base, share, delta=2e-3)

    def test_spread_is_read_at_the_bias_of_the_read(self):
        # the spread rises as the bit line falls, so a weak draw loses more than at the VDD point alone
        parameters = known(cell_current_spread={"bit_line_volts": [0.18, 1.0, 1.8], "word_line_volts": [0.9, 1.8],
                                                "relative": [[0.2, 0.2, 0.05], [0.2, 0.2, 0.05]]})
        parameters["sae_delay"] = [3e-10] * model.CODES
        graded = model.Corner(parameters)
        flat = model.Corner(known(sae_delay=[3e-10] * model.CODES))
        (graded_split, _), (flat_split, _) = model.splits(graded, -1.0)[0], model.splits(flat, -1.0)[0]
        self.assertLess(graded_split, flat_split - 0.05)


class TimingSpreadTest(unittest.TestCase):
    def test_replica_spread_of_four_cells(self):
        # four cells in parallel spread by 5 % / sqrt(4), so the 45 ps fall moves by about 1.13 ps a sigma
        corner = model.Corner(known())
        self.assertAlmostEqual(model.replica_sigma(corner), 1.1257e-12, delta=0.02e-12)

    def test_path_adds_the_trim_path_in_quadrature(self):
        corner = model.Corner(known(timing_sigma=[3e-12] * 4 + [0.0] * 4))
        paths = model.path_sigma(corner)
        self.assertAlmostEqual(paths[0], math.hypot(1.1257e-12, 3e-12), delta=0.02e-12)
        self.assertAlmostEqual(paths[7], 1.1257e-12, delta=0.02e-12)


class DieTest(unittest.TestCase):
    def test_weakest_cell(self):
        self.assertAlmostEqual(model.weakest_draw(1), -3.0, places=6)
        self.assertAlmostEqual(model.weakest_draw(512), -4.5535, delta=1e-3)
        self.assertLess(model.weakest_draw(512), model.weakest_draw(256))

    def test_latch_need_of_four_latches_both_polarities(self):
        # eight tails, one of each polarity for each latch, share the die's 3-sigma chance: 3.585 sigma
        corner = model.Corner(known(latch_offset_mean=0.0, latch_noise_estimate_rms=1e-6))
        self.assertAlmostEqual(model.latch_need(corner), 0.030 * 3.58456 + 8.22e-6, delta=2e-5)

    def test_latch_need_either_sign_of_mean(self):
        plus = model.latch_need(model.Corner(known(latch_offset_mean=0.02)))
        minus = model.latch_need(model.Corner(known(latch_offset_mean=-0.02)))
        centred = model.latch_need(model.Corner(known(latch_offset_mean=0.0)))
        self.assertAlmostEqual(plus, minus, places=9)
        self.assertGreater(plus, centred + 0.012)

    def test_hysteresis_adds_half_to_the_need(self):
        still = model.latch_need(model.Corner(known()))
        leaning = model.latch_need(model.Corner(known(latch_hysteresis=0.02)))
        self.assertAlmostEqual(leaning - still, 0.01, places=9)
        self.assertAlmostEqual(model.latch_need(model.Corner(known(latch_hysteresis=-0.002))), still, places=9)

    def test_noise_estimate_over_the_reads(self):
        corner = model.Corner(known(latch_noise_estimate_rms=1e-3))
        self.assertAlmostEqual(model.noise_allowance(corner), 8.2221e-3, delta=1e-6)

    def test_bound_counts_every_draw_of_the_die(self):
        # 512 half-cells, 4 latches and the replica path, each beyond 6 sigma on either side with 1.97e-9
        self.assertAlmostEqual(model.tail_bound() / 1.02013e-6, 1.0, delta=1e-4)

    def latch_limited(self, sigmas):
        parameters = with_mux(cell_current_spread=uniform_spread(1e-6), latch_offset_mean=0.0,
                              latch_noise_estimate_rms=1e-9)
        _, data_split = model.splits(model.Corner(parameters))[0]
        parameters["latch_offset_sigma"] = data_split / sigmas
        return model.Corner(parameters)

    def test_die_failure_of_a_known_latch_margin(self):
        # four latches each failing one polarity beyond 3 sigma: 1 - (1 - 2 Q(3))^4, less past 6 sigma
        failure = model.die_failure(self.latch_limited(3.0))[0]
        self.assertAlmostEqual(failure / 0.0107555, 1.0, delta=0.01)

    def test_die_failure_of_a_known_cell_margin(self):
        # the plus halves fail below -3 sigma of their current and the minus halves never do,
        # so each latch fails with the weakest of 64 below -3 sigma: 1 - (1 - (1 - (1 - Q(3))^64))^4.
        # A replica of 400 cells leaves SAE with no spread to speak of.
        parameters = with_mux(latch_noise_estimate_rms=1e-9, replica_cells=400)
        _, data_split = model.splits(model.Corner(parameters))[0]
        parameters["latch_offset_mean"] = data_split * (1 - 3 * 0.05)
        parameters["latch_offset_sigma"] = data_split * 2e-3
        failure = model.die_failure(model.Corner(parameters))[0]
        self.assertAlmostEqual(failure / 0.292351, 1.0, delta=0.03)
        parameters["latch_offset_mean"] = -parameters["latch_offset_mean"]
        self.assertAlmostEqual(model.die_failure(model.Corner(parameters))[0] / 0.292351, 1.0, delta=0.03)

    def test_bound_used_past_six_sigma(self):
        # at 7 sigma of the latch the fitted figure is 0, never a Gaussian tail, and the bound stands
        far = model.predict(self.latch_limited(7.0))[0]
        self.assertEqual(far["die_failure_fitted"], 0.0)
        self.assertAlmostEqual(far["die_failure_bound"], model.tail_bound(), delta=1e-12)
        near = model.predict(self.latch_limited(5.0))[0]
        self.assertGreater(near["die_failure_fitted"], 1e-6)
        self.assertGreater(near["die_failure_bound"], near["die_failure_fitted"])

    def test_early_sense_enable_fails_more_dice(self):
        steady = model.die_failure(self.latch_limited(3.0))
        parameters = with_mux(cell_current_spread=uniform_spread(1e-6), latch_offset_mean=0.0,
                              latch_noise_estimate_rms=1e-9, timing_sigma=[20e-12] * model.CODES)
        parameters["latch_offset_sigma"] = self.latch_limited(3.0).latch_offset_sigma
        shaky = model.die_failure(model.Corner(parameters))
        self.assertGreater(shaky[0], 1.2 * steady[0])

    def test_weakest_split_and_margin(self):
        # the weakest of 512 at -4.55 sigma of 5 % keeps 77.2 % of the split that a nominal cell
        # has when SAE comes 3 sigma of its path early
        corner = model.Corner(with_mux(cell_current_spread=uniform_spread(0.05)))
        row = model.predict(corner)[0]
        early = model.Corner(with_mux(cell_current_spread=uniform_spread(0.05),
                                      trip_delay=2e-11 - 3 * model.path_sigma(corner)[0]))
        _, data_split = model.splits(early)[0]
        self.assertAlmostEqual(row["weakest_split_mv"], data_split * 1e3 * (1 - 4.5535 * 0.05), delta=0.5)
        self.assertAlmostEqual(row["sae_sigma_ps"], model.path_sigma(corner)[0] * 1e12, places=6)
        self.assertAlmostEqual(row["needed_split_mv"], model.latch_need(corner) * 1e3, places=6)
        self.assertAlmostEqual(row["margin_sigma"],
                               (row["weakest_split_mv"] - row["needed_split_mv"]) / 30.0, delta=1e-6)

    def test_offset_sign_does_not_matter(self):
        plus = model.die_failure(model.Corner(with_mux(latch_offset_sigma=0.15)))
        minus = model.die_failure(model.Corner(with_mux(latch_offset_sigma=0.15, latch_offset_mean=-0.01)))
        self.assertEqual(plus, minus)
        self.assertTrue(all(b < a for a, b in zip(plus, plus[1:])))

    def test_report_names_the_estimate_and_the_bound(self):
        text = "\n".join(model.report(model.Corner(with_mux())))
        self.assertIn("an estimate", text)
        self.assertIn("bounded", text)


class AgreementTest(unittest.TestCase):
    def test_worst_error_in_either_direction(self):
        self.assertAlmostEqual(model.split_error_pct([110.0, 100.0], [100.0, 100.0]), 10.0)
        self.assertAlmostEqual(model.split_error_pct([100.0, 80.0], [100.0, 100.0]), 20.0)
        self.assertAlmostEqual(model.split_error_pct([80.0, 110.0], [100.0, 100.0]), 20.0)
        self.assertAlmostEqual(model.error_pct([0.5, 0.6], [0.4, 0.6], "time"), 25.0)
        self.assertAlmostEqual(model.error_pct([0.6, 0.5], [0.6, 0.4], "time"), 25.0)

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
        for value in [math.inf, math.nan, 0.0, -1e-3, "1 mV", None, True]:
            with self.subTest(value=value):
                self.broken(lambda p: p.update(latch_noise_estimate_rms=value))

    def test_missing_parameters(self):
        for name in ["vdd", "cell_current", "cell_current_spread", "word_line_rise", "replica_word_line_rise",
                     "replica_bit_line_capacitance", "replica_data_line_capacitance",
                     "bit_line_sag", "data_line_sag", "replica_word_line_lag", "latch_offset_sigma", "latch_hysteresis",
                     "latch_noise_estimate_rms", "sae_delay", "timing_sigma"]:
            with self.subTest(name=name):
                self.broken(lambda p: p.pop(name))

    def test_noise_without_its_estimate_label(self):
        def relabel(p):
            p["latch_noise_rms"] = p.pop("latch_noise_estimate_rms")
        self.broken(relabel)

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

    def test_bad_spread_tables(self):
        self.broken(lambda p: p.update(cell_current_spread=0.05))
        self.broken(lambda p: p["cell_current_spread"].update(relative=[[0.05, 0.05], [0.05, 1.2]]))
        self.broken(lambda p: p["cell_current_spread"].update(relative=[[0.05, 0.05], [0.05, -0.01]]))
        self.broken(lambda p: p["cell_current_spread"].update(relative=[[0.05, 0.05]]))
        self.broken(lambda p: p["cell_current_spread"].update(relative=[[0.05, 0.05], [0.05, math.nan]]))
        self.broken(lambda p: p["cell_current_spread"].update(bit_line_volts=[1.8, 0.18]))
        self.broken(lambda p: p["cell_current_spread"].update(word_line_volts=[0.9, 3.0]))

    def test_bad_scalars(self):
        self.broken(lambda p: p.update(sae_delay=[1e-10] * 7))
        self.broken(lambda p: p.update(timing_sigma=[1e-12] * 9))
        self.broken(lambda p: p.update(timing_sigma=[1e-12] * 7 + [-1e-12]))
        self.broken(lambda p: p.update(timing_sigma=[1e-10] * 8))
        self.broken(lambda p: p.update(bit_line_capacitance=0.0))
        self.broken(lambda p: p.update(latch_offset_sigma=1.0))
        self.broken(lambda p: p.update(latch_hysteresis=1.2))
        self.broken(lambda p: p.update(latch_hysteresis="none"))
        for value in [-0.01, 1.0, math.nan, "8 %", None]:
            with self.subTest(value=value):
                self.broken(lambda p: p.update(bit_line_sag=value))
                self.broken(lambda p: p.update(data_line_sag=value))

    def test_files(self):
        self.assertEqual(model.load(CASES / "model_known.json").vdd, 1.8)
        for name in ["model_garbled.json", "no_such_model.json", "trim_log_not_utf8.csv"]:
            with self.subTest(name), self.assertRaises(ModelError):
                model.load(CASES / name)


if __name__ == "__main__":
    unittest.main()
