"""The self-test command bench: the March C- controller around the macro model, and its reset test, in Icarus."""

import collections
import pathlib
import re
import shutil
import subprocess
import sys
import time

from reveille.signoff_run import environment
from reveille.waveform import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"

# time-out of one compile or simulation, each of which takes under a second
SECONDS = 300

Run = collections.namedtuple("Run", "top sources figure")

RUNS = [
    Run("reveille_bist_bench", ["reveille_bist.sv", "reveille_macro_model.sv", "reveille_bist_bench.sv"],
        "failures"),
    Run("reveille_bist_reset", ["reveille_bist.sv", "reveille_bist_reset.sv"], "unknown_outputs"),
]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not on PATH")
    return path


def figure(text, name):
    """The count printed as 'name = N' on a line of its own, once in the log."""
    lines = [line.strip() for line in text.splitlines()]
    found = [line for line in lines if re.match(rf"{re.escape(name)}\b", line)]
    if not found:
        raise MeasureError(f"no line '{name} = N' in the log")
    if len(found) > 1:
        raise MeasureError(f"{len(found)} lines of '{name}' in the log, one expected")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", found[0])
    if match is None:
        raise MeasureError(f"'{found[0]}' is not '{name} = N' with N a whole number")
    return int(match.group(1))


def execute(command, folder, log, what):
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{what} took more than {SECONDS} s") from None
    (folder / log).write_text(done.stdout)
    sys.stderr.write(done.stdout)
    if done.returncode != 0:
        raise MeasureError(f"{what} exited with {done.returncode}, see {folder / log}")
    return done.stdout


def simulate(folder, run, compiler, simulator):
    image = folder / f"{run.top}.vvp"
    if image.exists():
        image.unlink()
    sources = [str(RTL / source) for source in run.sources]
    execute([compiler, "-g2012", "-Wall", "-s", run.top, "-o", str(image)] + sources, folder,
            f"{run.top}.compile.log", f"iverilog on {run.top}")
    text = execute([simulator, "-n", str(image)], folder, f"{run.top}.log", f"vvp on {run.top}")
    return figure(text, run.figure)


def main():
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        folder.mkdir(parents=True, exist_ok=True)
        compiler, simulator = tool("iverilog"), tool("vvp")
        start = time.monotonic()
        counts = [simulate(folder, run, compiler, simulator) for run in RUNS]
        seconds = time.monotonic() - start
    except MeasureError as error:
        print(f"bist_bench: {error}", file=sys.stderr)
        sys.exit(1)

    for run, count in zip(RUNS, counts):
        print(f"{run.figure} = {count}")
    print(f"wall_seconds = {seconds:.1f}")


if __name__ == "__main__":
    main()
