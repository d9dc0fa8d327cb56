import importlib.util
import pathlib
import re
import subprocess
import sys
import unittest

from reveille import trim_bench

ROOT = pathlib.Path(__file__).resolve().parent.parent


def generator():
    """The bench generator, loaded from its file, since scripts/ is no package."""
    spec = importlib.util.spec_from_file_location("generate_benches", ROOT / "scripts" / "generate_benches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


benches = generator()

CEILINGS_NS = {"checkerboard.sp": 2.0, "address.sp": 2.0, "retention.sp": 0.4, "wake.sp": 2.0, "power.sp": 2.0}


def step_ceiling_ns(lines):
    found = [line for line in lines if line.startswith("tran ")]
    if len(found) != 1:
        raise AssertionError(f"{len(found)} tran lines, one expected")
    fields = found[0].split()
    if len(fields) != 5 or not fields[4].endswith("n"):
        raise AssertionError(f"no step ceiling in ns on {found[0]!r}")
    return float(fields[4][:-1])


class MacroDeckTest(unittest.TestCase):
    def check(self, lines, ceiling_ns=2.0):
        self.assertIn(".option klu", lines)
        self.assertFalse([line for line in lines if re.search(r"bypass", line, re.I) and not line.startswith("*")])
        self.assertEqual(step_ceiling_ns(lines), ceiling_ns)
        self.assertEqual(lines[lines.index(".endc") - 1], "rusage all")

    def test_generated_macro_decks(self):
        for name, ceiling_ns in CEILINGS_NS.items():
            with self.subTest(name):
                self.check(benches.BENCHES[name](), ceiling_ns)

    def test_trim_deck(self):
        self.check(trim_bench.deck("/header.spice", "/netlist.spice", 1.8))

    def test_generator_and_trim_bench_share_the_macro_text(self):
        self.assertIs(benches.macro, trim_bench.benches.macro)

    def test_missing_ceiling_is_caught(self):
        with self.assertRaises(AssertionError):
            step_ceiling_ns(["tran 20p 100n"])


class PackageTest(unittest.TestCase):
    def test_no_module_touches_the_path(self):
        for path in sorted((ROOT / "reveille").glob("*.py")):
            with self.subTest(path.name):
                self.assertNotIn("sys.path", path.read_text())

    def test_command_benches_import_without_scripts(self):
        check = ("import sys; import reveille.trim_bench, reveille.model_bench; "
                 "print(sorted(name for name in sys.modules if 'generate' in name))")
        done = subprocess.run([sys.executable, "-c", check], cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.strip(), "[]")


if __name__ == "__main__":
    unittest.main()
