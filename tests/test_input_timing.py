import unittest

from reveille import control_bench, input_timing, write_time
from reveille.input_timing import HALF, Times, Trial, access, checks, pin_steps, preset_contents, schedule_batch, word
from reveille.timing_checks import Event, Quiet, Settles

NS = 1e-9


def trial_cycle(kind, group, rising, offset=0.3 * NS):
    trial = Trial(kind, group, rising)
    return schedule_batch([trial], {trial.name(): offset})[0]


def times(cycle):
    return Times(cycle.edge + 0.14 * NS, cycle.edge + HALF + 0.16 * NS, cycle.edge + HALF + 1.2 * NS,
                 cycle.edge + input_timing.PERIOD)


def quiet_nodes(found):
    return {check.node for check in found if isinstance(check, Quiet)}


class TrialTest(unittest.TestCase):
    def test_twenty_figures(self):
        names = [trial.name() for kind in input_timing.KINDS for trial in input_timing.trials(kind)]
        self.assertEqual(len(names), 20)
        self.assertEqual(len(set(names)), 20)
        self.assertIn("setup_a_row_rise", names)
        self.assertIn("hold_d_fall", names)

    def test_level_taken_by_the_access(self):
        self.assertEqual(Trial("setup", "ce", True).level(), 1)
        self.assertEqual(Trial("setup", "ce", False).level(), 0)
        self.assertEqual(Trial("hold", "ce", True).level(), 0)
        self.assertEqual(Trial("hold", "ce", False).level(), 1)

    def test_every_write_flips_its_cells(self):
        for kind in input_timing.KINDS:
            for batch in input_timing.batches(kind):
                offsets = {trial.name(): 0.0 for trial in batch}
                for cycle in schedule_batch(batch, offsets):
                    if cycle.access.enable and cycle.access.write:
                        with self.subTest(cycle.trial.name()):
                            self.assertEqual(cycle.access.data,
                                             word(cycle.contents, cycle.access.row, cycle.access.column) ^ 0xF)

    def test_d_words_hold_the_inverse(self):
        for kind, rising, data in [("setup", True, 0xF), ("setup", False, 0x0), ("hold", True, 0x0),
                                   ("hold", False, 0xF)]:
            trial = Trial(kind, "d", rising)
            with self.subTest(trial.name()):
                found = access(trial, preset_contents([trial]))
                self.assertEqual(found.data, data)
                self.assertEqual(word(preset_contents([trial]), found.row, found.column), data ^ 0xF)

    def test_group_levels_of_the_address(self):
        for trial, address in [(Trial("setup", "a_row", True), 15 << 2 | 3), (Trial("hold", "a_row", True), 3),
                               (Trial("setup", "a_row", False), 1), (Trial("hold", "a_row", False), 15 << 2 | 1),
                               (Trial("setup", "a_col", True), 3), (Trial("setup", "a_col", False), 15 << 2),
                               (Trial("hold", "a_col", False), 15 << 2 | 3)]:
            with self.subTest(trial.name()):
                self.assertEqual(access(trial, preset_contents([trial])).address(), address)

    def test_no_two_trials_of_a_run_share_a_word(self):
        for kind in input_timing.KINDS:
            for batch in input_timing.batches(kind):
                words = [place for trial in batch for place in set(trial.words().values())]
                self.assertEqual(len(words), len(set(words)), [trial.name() for trial in batch])

    def test_address_pairs_hold_the_same_word(self):
        for trial in input_timing.trials("setup"):
            contents = preset_contents([trial])
            with self.subTest(trial.name()):
                self.assertEqual(len({word(contents, *place) for place in trial.words().values()}), 1)


class StepTest(unittest.TestCase):
    def test_setup_moves_only_the_group_late(self):
        cycle = trial_cycle("setup", "we", True, 0.3 * NS)
        steps = pin_steps([cycle])
        self.assertEqual(steps["we"][0], [(cycle.edge - HALF, 0), (cycle.edge - 0.3 * NS, 1)])
        self.assertEqual(steps["we"][1], 0)
        self.assertEqual(steps["ce"][0], [(cycle.edge - HALF, 1)])

    def test_half_cycle_setup_is_one_step(self):
        cycle = trial_cycle("setup", "d", False, HALF)
        for pin in input_timing.PINS["d"]:
            self.assertEqual(pin_steps([cycle])[pin][0], [(cycle.edge - HALF, 0)])

    def test_hold_moves_the_group_after_the_edge(self):
        cycle = trial_cycle("hold", "a_col", False, -0.2 * NS)
        for pin in ("a0", "a1"):
            self.assertEqual(pin_steps([cycle])[pin][0], [(cycle.edge - HALF, 1), (cycle.edge - 0.2 * NS, 0)])

    def test_clock_and_inputs_have_sources(self):
        found = input_timing.waves(schedule_batch(input_timing.batches("hold")[0],
                                                  {trial.name(): 0.1 * NS for trial in input_timing.trials("hold")}))
        self.assertEqual(sorted(found), sorted(["clk"] + control_bench.INPUTS))
        self.assertTrue(all(wave.startswith("pwl(") for wave in found.values()))


class CheckTest(unittest.TestCase):
    def test_hold_keeps_the_latch_shut(self):
        cycle = trial_cycle("hold", "a_row", True)
        found = checks(cycle, times(cycle))
        quiet = quiet_nodes(found)
        for i in range(4):
            self.assertIn(f"v(ra{i})", quiet)
            self.assertIn(f"v(xcontrol.ra_b{i})", quiet)
        self.assertEqual({f"v(wl{r})" for r in range(1, 16)} - quiet, set())
        self.assertIn(Event("word line", "v(wl0)", True, times(cycle).clock, times(cycle).clock_fall), found)

    def test_setup_lets_the_latch_move(self):
        cycle = trial_cycle("setup", "a_row", True)
        found = checks(cycle, times(cycle))
        self.assertNotIn("v(ra0)", quiet_nodes(found))
        self.assertIn(Settles("v(ra0)", True, times(cycle).clock_fall), found)

    def test_hold_on_the_column_watches_the_other_selects(self):
        cycle = trial_cycle("hold", "a_col", True)
        self.assertEqual({"v(sel1)", "v(sel2)", "v(sel3)"} - quiet_nodes(checks(cycle, times(cycle))), set())

    def test_hold_on_data_watches_the_driver_gate_that_stays_off(self):
        # a falling D after the hold writes a 1, so DB must stay low, and a rising D writes a 0
        one = trial_cycle("hold", "d", False)
        self.assertEqual({f"v(xwrite{b}.db)" for b in range(4)} - quiet_nodes(checks(one, times(one))), set())
        zero = trial_cycle("hold", "d", True)
        quiet = quiet_nodes(checks(zero, times(zero)))
        self.assertEqual({f"v(dw{b})" for b in range(4)} - quiet, set())
        self.assertFalse({f"v(xwrite{b}.db)" for b in range(4)} & quiet)

    def test_idle_cycle_keeps_every_word_line_low(self):
        cycle = trial_cycle("setup", "ce", False)
        found = checks(cycle, times(cycle))
        self.assertFalse([check for check in found if isinstance(check, Event)])
        self.assertEqual(({f"v(wl{r})" for r in range(16)} | {"v(wlen)"}) - quiet_nodes(found), set())

    def test_read_fires_sense_and_not_the_write_driver(self):
        cycle = trial_cycle("setup", "we", False)
        found = checks(cycle, times(cycle))
        self.assertIn("v(wden)", quiet_nodes(found))
        self.assertIn("sae", {check.key for check in found if isinstance(check, Event)})

    def test_write_times_every_flip(self):
        cycle = trial_cycle("setup", "d", True)
        keys = {check.key for check in checks(cycle, times(cycle)) if isinstance(check, Event)}
        self.assertEqual(keys, {"word line", "wden", "cell 0", "cell 1", "cell 2", "cell 3"})


class DeckTest(unittest.TestCase):
    def deck(self):
        cycles = schedule_batch(input_timing.batches("setup")[0],
                                {trial.name(): 0.2 * NS for trial in input_timing.trials("setup")})
        return control_bench.deck("title", "/header.spice", "/cells.spice", input_timing.waves(cycles),
                                  preset_contents(input_timing.batches("setup")[0]), input_timing.probes(),
                                  input_timing.stop_time(cycles), "t.txt")

    def test_solver_and_run_time(self):
        lines = self.deck()
        self.assertIn(control_bench.OPTIONS, lines)
        self.assertIn("klu", control_bench.OPTIONS)
        self.assertEqual(lines[lines.index(".endc") - 1], "rusage all")
        self.assertTrue([line for line in lines if line.startswith("tran ") and line.endswith(" 1.0000n")])

    def test_whole_cells_only_on_the_cell_rows(self):
        lines = self.deck()
        column = lines[lines.index(next(line for line in lines if line.startswith(".subckt loaded_column"))):]
        cells = [line.split()[0] for line in column if line.startswith("XCELL")]
        pairs = [line for line in column if line.startswith("XPAIR")]
        self.assertEqual(cells, ["XCELL0", "XCELL15"])
        self.assertEqual(len(pairs), 14)
        self.assertEqual(len([line for line in lines if line.startswith(".ic ")]), 32)

    def test_column_and_replica_carry_the_drawn_wiring(self):
        lines = self.deck()
        column = lines[lines.index(next(line for line in lines if line.startswith(".subckt loaded_column"))):]
        column = column[:column.index(".ends loaded_column")]
        wires = {line.split()[1] for line in column if line.startswith("CWIRE_")}
        self.assertEqual(wires, {"BL", "BLB", "DL", "DLB"} | {f"WL{row}" for row in range(16)})
        replica = lines[lines.index(next(line for line in lines if line.startswith(".subckt loaded_replica"))):]
        replica = replica[:replica.index(".ends loaded_replica")]
        self.assertIn("CWIRE_RWL RWL VSS 22.8f", replica)
        self.assertIn("CWIRE_RBL RBL VSS 9.3f", replica)
        self.assertTrue([line for line in lines if " loaded_replica" in line and line.startswith("XREPLICA")])

    def test_access_pair_has_the_cell_access_device(self):
        pair = control_bench.access_pair()
        self.assertTrue(all("w=0.64 l=0.15" in line for line in pair if line.startswith("X")))
        self.assertTrue(all("ad=" in line and "pd=" in line for line in pair if line.startswith("X")))


class WriteTimeTest(unittest.TestCase):
    def test_write_flips_every_cell(self):
        contents = preset_contents([])
        found = write_time.write_access(contents)
        self.assertEqual(found.data ^ word(contents, found.row, found.column), 0xF)

    def test_clock_pulse_is_the_candidate(self):
        wave = write_time.waves(write_time.write_access(preset_contents([])), 0.5 * NS)["clk"]
        self.assertIn(f"{(write_time.FIRST_EDGE + 0.5 * NS - write_time.CLOCK_EDGE / 2) * 1e9:.4f}n", wave)


if __name__ == "__main__":
    unittest.main()
