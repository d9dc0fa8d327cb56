"""The shipped trim against the model: each process trimmed at 1.62 V and 85 C, then read at its corner."""

import argparse
import pathlib
import sys

from reveille import model, trim
from reveille.waveform import MeasureError

PARAMETERS = "model_parameters.json"
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]


def runs(folder):
    """Model parameters of each corner's run in a folder of run folders, keyed by process."""
    found = {}
    for path in sorted(pathlib.Path(folder).glob(f"*/{PARAMETERS}")):
        corner = path.parent.name
        process = corner.split("_")[0]
        if process in found:
            raise MeasureError(f"{folder} holds two runs of process {process}")
        found[process] = (corner, model.load(path))
    missing = [p for p in PROCESSES if p not in found]
    if missing:
        raise MeasureError(f"{folder} has no model run of process {', '.join(missing)}")
    return found


def data_splits(corner):
    return [data for _, data in model.splits(corner)]


def guard(trim_run, corner_run, sigmas=model.SIGMAS_SHIPPED):
    """The code a die with its latch offset at sigmas ships with, and how it reads at its corner."""
    at_trim, at_corner = data_splits(trim_run), data_splits(corner_run)
    needed_trim = model.required_split(trim_run, sigmas)
    needed_corner = model.required_split(corner_run, sigmas)
    passes = [split >= needed_trim for split in at_trim]
    code = trim.shipped_code(passes)
    smallest = code - 1
    return {"pass_map": trim.pass_map_text(passes), "code": code,
            "needed_trim_mv": needed_trim * 1e3, "needed_corner_mv": needed_corner * 1e3,
            "split_trim_mv": at_trim[code] * 1e3, "split_corner_mv": at_corner[code] * 1e3,
            "guard_step_mv": (at_trim[code] - at_trim[smallest]) * 1e3,
            "lost_mv": (at_trim[smallest] - at_corner[smallest]) * 1e3,
            "margin_mv": (at_corner[code] - needed_corner) * 1e3,
            "guard_step_ps": (trim_run.sae_delay[code] - trim_run.sae_delay[smallest]) * 1e12,
            "die_failure_bound": model.predict(corner_run)[code]["die_failure_bound"]}


def main():
    parser = argparse.ArgumentParser(description="The shipped trim code of a 6-sigma die against the model")
    parser.add_argument("trim_runs", help="model bench run folders at 1.62 V and 85 C, one for each process")
    parser.add_argument("corner_runs", help="model bench run folders at the specification's corners")
    arguments = parser.parse_args()
    try:
        trims, corners = runs(arguments.trim_runs), runs(arguments.corner_runs)
        print("| Process | Trim run | Corner run | Pass map | Code | Needed at trim (mV) | Split at trim (mV) "
              "| Guard step (mV) | Guard step (ps) | Lost to corner (mV) | Needed at corner (mV) "
              "| Split at corner (mV) | Margin (mV) | Die failure, at most |")
        print("|---" * 14 + "|")
        worst_margin = None
        for process in PROCESSES:
            row = guard(trims[process][1], corners[process][1])
            print(f"| {process} | {trims[process][0]} | {corners[process][0]} | {row['pass_map']} | {row['code']} "
                  f"| {row['needed_trim_mv']:.0f} | {row['split_trim_mv']:.0f} | {row['guard_step_mv']:.0f} "
                  f"| {row['guard_step_ps']:.1f} | {row['lost_mv']:.0f} | {row['needed_corner_mv']:.0f} "
                  f"| {row['split_corner_mv']:.0f} | {row['margin_mv']:.0f} | {row['die_failure_bound']:.1e} |")
            worst_margin = row["margin_mv"] if worst_margin is None else min(worst_margin, row["margin_mv"])
        print(f"least margin of a {model.SIGMAS_SHIPPED:g}-sigma die at its shipped code = {worst_margin:.0f} mV")
        if worst_margin <= 0:
            print("trim_guard: a die with its latch offset at 6 sigma fails at its shipped code", file=sys.stderr)
            sys.exit(1)
    except MeasureError as error:
        print(f"trim_guard: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
