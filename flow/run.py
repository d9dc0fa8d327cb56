import argparse
import json
import math
import os
import pathlib
import shutil
import signal
import subprocess
import sys
import tempfile
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
RTL = ROOT / "rtl" / "reveille_bist.sv"
PLATFORM = "sky130hd"
DESIGN = "reveille_bist"
VARIANT = "base"
CORNERS = ("slow", "fast")
CORES = 2
MINUTES = 12

ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_COUNTS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout",
                 "finish__timing__drv__setup_violation_count", "finish__timing__drv__hold_violation_count")
SLACKS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}

# OpenSTA reports 1e30 where no path is constrained
NO_PATH_NS = 1e20

# the corner report carries four decimals and the metrics six digits
AGREEMENT_NS = 0.001


class FigureError(Exception):
    pass


def read_metrics(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None
    # a metric written twice keeps its last value, which is the stage's final check
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FigureError(f"{path}: holds no table of metrics")
    return metrics


def count(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, float) and value.is_integer():
        value = int(value)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"{path}: {key} is {value!r}, which is no count")
    return value


def slack(text, what, path):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FigureError(f"{path}: {what} is {text!r}, which is not a number") from None
    if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
        raise FigureError(f"{path}: {what} is {text!r}, so no path was timed")
    return value


def read_corner_slacks(path):
    """{(corner, check): slack in ns} from the lines 'CORNER CHECK SLACK' that corner_slack.tcl writes."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None
    slacks = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in SLACKS:
            raise FigureError(f"{path}:{number}: {line!r} is no 'corner check slack' line")
        key = (fields[0], fields[1])
        if key in slacks:
            raise FigureError(f"{path}:{number}: a second {fields[1]} slack at the {fields[0]} corner")
        slacks[key] = slack(fields[2], f"the {fields[1]} slack at the {fields[0]} corner", path)
    for corner in CORNERS:
        for check in SLACKS:
            if (corner, check) not in slacks:
                raise FigureError(f"{path}: no {check} slack at the {corner} corner")
    return slacks


def read_figures(route_json, finish_json, corner_report):
    """The figure lines, from the metrics of detailed routing and the final report and from the corner report."""
    route = read_metrics(route_json)
    finish = read_metrics(finish_json)
    violations = sum(count(route, key, route_json) for key in ROUTE_COUNTS)
    violations += sum(count(finish, key, finish_json) for key in FINISH_COUNTS)
    corner_slacks = read_corner_slacks(corner_report)

    lines = [f"violations = {violations}"]
    for check, key in SLACKS.items():
        worst = slack(finish.get(key), key, finish_json)
        least = min(corner_slacks[(corner, check)] for corner in CORNERS)
        if abs(worst - least) > AGREEMENT_NS:
            raise FigureError(f"{finish_json}: {key} is {worst}, but the least {check} slack in {corner_report} "
                              f"is {least}")
        lines.append(f"{check}_slack_ns = {worst:.4f}")
    for check in SLACKS:
        for corner in CORNERS:
            lines.append(f"{check}_slack_{corner}_ns = {corner_slacks[(corner, check)]:.4f}")
    return lines


def flow_figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    return read_figures(logs / "5_2_route.json", logs / "6_report.json", reports / "6_corner_slack.rpt")


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "flow"


def run_flow(work, rtl, minutes):
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    if not (flow_home / "Makefile").is_file():
        raise FigureError(f"{flow_home} holds no ORFS Makefile; set FLOW_HOME")
    if not os.environ.get("PDK_ROOT"):
        raise FigureError("PDK_ROOT is not set, so the flow has no Liberty for its corners")
    if not rtl.is_file():
        raise FigureError(f"{rtl} does not exist")

    # stale results of an earlier run must not be read as this run's
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind / PLATFORM / DESIGN, ignore_errors=True)

    # The tools write caches under HOME and the final report writes into its working folder,
    # so both are in the work folder.
    home = work / "home"
    home.mkdir(parents=True, exist_ok=True)

    # Yosys waits for ever on ABC's answer when ABC's scratch folder has a long path. With the
    # tmp folder of the run folder that signoff gives this bench in a clone under /tmp, 59
    # characters, ABC sat idle at its prompt while Yosys read its output. Scratch therefore
    # goes into a short folder under /tmp, which is removed after the run.
    scratch = pathlib.Path(tempfile.mkdtemp(prefix="flow-", dir="/tmp"))

    # one ABC thread keeps the netlist the same from run to run
    environment = dict(os.environ, HOME=str(home), TMPDIR=str(scratch), FLOW_HOME=str(flow_home),
                       PYTHONDONTWRITEBYTECODE="1", OMP_NUM_THREADS=str(CORES), YOSYS_MAX_THREADS="1")

    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"VERILOG_FILES={rtl.resolve()}", f"NUM_CORES={CORES}", "finish"]
    log = work / "flow.log"
    start = time.monotonic()
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=work, env=environment, stdin=subprocess.DEVNULL, stdout=output,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        # make runs in a session of its own, so a stop of this script has to be passed on
        previous = signal.signal(signal.SIGTERM, interrupt)
        try:
            status = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            stop(process)
            raise FigureError(f"the flow ran past {minutes} minutes and was stopped; see {log}") from None
        except KeyboardInterrupt:
            stop(process)
            raise FigureError(f"the flow was interrupted and stopped; see {log}") from None
        finally:
            signal.signal(signal.SIGTERM, previous)
            shutil.rmtree(scratch, ignore_errors=True)
    seconds = time.monotonic() - start
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FigureError(f"the flow failed with status {status} after {seconds:.0f} s; see {log}\n"
                          + "\n".join(tail))
    return seconds


def interrupt(signum, frame):
    raise KeyboardInterrupt


def stop(process):
    """Ends make and every tool under it, which share the session it was started in."""
    try:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait(timeout=30)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()
    except ProcessLookupError:
        pass


def main():
    parser = argparse.ArgumentParser(description="Runs ORFS on the self-test controller and prints its figures.")
    parser.add_argument("--rtl", type=pathlib.Path, default=RTL, help="controller source (default: %(default)s)")
    parser.add_argument("--minutes", type=float, default=MINUTES, help="time limit of the flow (default: %(default)s)")
    parser.add_argument("--read-only", action="store_true", help="read the figures of the last run without running")
    arguments = parser.parse_args()

    work = work_folder()
    try:
        work.mkdir(parents=True, exist_ok=True)
        seconds = None
        if not arguments.read_only:
            seconds = run_flow(work, arguments.rtl, arguments.minutes)
            print(f"flow: finished in {seconds:.0f} s in {work}", file=sys.stderr)
        lines = flow_figures(work)
        if seconds is not None:
            lines.append(f"wall_seconds = {seconds:.1f}")
    except FigureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
