import importlib.util
import pathlib
import shutil
import tempfile
import unittest

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPT = pathlib.Path(__file__).parent.parent / "scripts" / "bench_times.py"

spec = importlib.util.spec_from_file_location("bench_times", SCRIPT)
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def place(root, folder, log, case):
    path = root / folder
    path.mkdir(parents=True)
    shutil.copy(CASES / case, path / log)
    return path


class ReadRunTest(unittest.TestCase):
    def test_known_run(self):
        run = bench_times.read_run(CASES / "rusage_known.log")
        self.assertAlmostEqual(run.seconds, 51.125)
        self.assertAlmostEqual(run.megabytes, 1996.383)
        self.assertEqual(run.clock, "elapsed")

    def test_missing_line_fails(self):
        with self.assertRaisesRegex(bench_times.TimesError, "rusage all"):
            bench_times.read_run(CASES / "rusage_missing.log")

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(bench_times.TimesError, "not a number"):
            bench_times.read_run(CASES / "rusage_garbled.log")


class BenchRunsTest(unittest.TestCase):
    def setUp(self):
        self.root = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.root)

    def table(self):
        return bench_times.report(bench_times.bench_runs([self.root]))

    def test_longest_and_largest_in_both_orders(self):
        for first, second in [("rusage_known.log", "rusage_small.log"), ("rusage_small.log", "rusage_known.log")]:
            with self.subTest(first=first):
                shutil.rmtree(self.root)
                place(self.root, "spec/wake/a_corner", "run.log", first)
                place(self.root, "spec/wake/b_corner", "run.log", second)
                lines = self.table()
                wake = next(line for line in lines if line.startswith("wake "))
                self.assertEqual(wake.split(), ["wake", "2", "51.1", "52.7", "1996"])
                largest = "a_corner" if first == "rusage_known.log" else "b_corner"
                self.assertIn(f"largest run: 1996 MB, {self.root}/spec/wake/{largest}/run.log", lines[-1])

    def test_command_bench_logs_and_sum(self):
        folder = place(self.root, "spec/trim/tt", "command.log", "rusage_missing.log")
        shutil.copy(CASES / "rusage_known.log", folder / "trim.log")
        (folder / "trim.sp").write_text("* deck\n")
        place(self.root, "spec/power_control/tt", "run.log", "rusage_small.log")
        lines = self.table()
        self.assertEqual(next(line for line in lines if line.startswith("trim ")).split()[1:3], ["1", "51.1"])
        self.assertEqual(next(line for line in lines if line.startswith("all benches")).split()[2:], ["2", "51.1", "52.7"])

    def test_logs_without_a_deck_are_no_runs(self):
        folder = place(self.root, "spec/bist/tt", "command.log", "rusage_missing.log")
        shutil.copy(CASES / "rusage_missing.log", folder / "bench.compile.log")
        place(self.root, "spec/power_control/tt", "run.log", "rusage_small.log")
        lines = self.table()
        self.assertEqual(next(line for line in lines if line.startswith("bist ")).split()[1:], ["0", "(no", "ngspice", "run)"])
        self.assertEqual(next(line for line in lines if line.startswith("all benches")).split()[2], "1")

    def test_fault_runs_are_counted_apart(self):
        place(self.root, "spec/row_decoder/tt", "run.log", "rusage_small.log")
        place(self.root, "faults/a3_low/run/spec/row_decoder/tt", "run.log", "rusage_small.log")
        lines = self.table()
        self.assertTrue(any(line.startswith("faults/a3_low/run/row_decoder ") for line in lines))
        self.assertEqual(next(line for line in lines if line.startswith("all benches")).split()[2], "2")

    def test_run_without_rusage_fails(self):
        place(self.root, "spec/row_decoder/tt", "run.log", "rusage_small.log")
        place(self.root, "spec/row_decoder/ss", "run.log", "rusage_missing.log")
        with self.assertRaisesRegex(bench_times.TimesError, "spec/row_decoder/ss/run.log"):
            self.table()

    def test_no_runs_fails(self):
        (self.root / "spec").mkdir()
        with self.assertRaisesRegex(bench_times.TimesError, "no ngspice run"):
            self.table()


if __name__ == "__main__":
    unittest.main()
