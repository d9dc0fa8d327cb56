import contextlib
import importlib.util
import io
import os
import pathlib
import shutil
import tempfile
import unittest
from unittest import mock

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPT = pathlib.Path(__file__).parent.parent / "flow" / "run.py"

spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def figures(route="flow_route_clean.json", finish="flow_finish_clean.json", corners="flow_corners_clean.rpt"):
    return flow_run.read_figures(CASES / route, CASES / finish, CASES / corners)


class KnownReportsTest(unittest.TestCase):
    def test_clean_run(self):
        self.assertEqual(figures(), [
            "violations = 0",
            "setup_slack_ns = 3.6054",
            "hold_slack_ns = 0.1686",
            "setup_slack_slow_ns = 3.6054",
            "setup_slack_fast_ns = 5.2202",
            "hold_slack_slow_ns = 0.5658",
            "hold_slack_fast_ns = 0.1686",
        ])

    def test_violations_add_up(self):
        lines = figures("flow_route_violations.json", "flow_finish_violations.json", "flow_corners_violations.rpt")
        # 3 routing markers, 2 antenna nets, 1 slew and 2 hold endpoints
        self.assertEqual(lines[0], "violations = 8")
        self.assertEqual(lines[2], "hold_slack_ns = -0.0412")
        self.assertIn("hold_slack_fast_ns = -0.0412", lines)

    def test_reads_the_work_folder(self):
        work = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, work)
        logs = work / "logs" / "sky130hd" / "reveille_bist" / "base"
        reports = work / "reports" / "sky130hd" / "reveille_bist" / "base"
        logs.mkdir(parents=True)
        reports.mkdir(parents=True)
        shutil.copy(CASES / "flow_route_clean.json", logs / "5_2_route.json")
        shutil.copy(CASES / "flow_finish_clean.json", logs / "6_report.json")
        shutil.copy(CASES / "flow_corners_clean.rpt", reports / "6_corner_slack.rpt")
        self.assertEqual(flow_run.flow_figures(work), figures())


class BrokenReportsTest(unittest.TestCase):
    def test_missing_report_fails(self):
        with self.assertRaisesRegex(flow_run.FigureError, "6_report.json"):
            flow_run.read_figures(CASES / "flow_route_clean.json", CASES / "6_report.json",
                                  CASES / "flow_corners_clean.rpt")

    def test_truncated_metrics_fail(self):
        with self.assertRaisesRegex(flow_run.FigureError, "not JSON"):
            figures(finish="flow_finish_truncated.json")

    def test_missing_slack_fails(self):
        with self.assertRaisesRegex(flow_run.FigureError, "finish__timing__hold__ws is None"):
            figures(finish="flow_finish_no_hold.json")

    def test_untimed_slack_fails(self):
        with self.assertRaisesRegex(flow_run.FigureError, "no path was timed"):
            figures(finish="flow_finish_no_path.json")

    def test_count_in_words_fails(self):
        with self.assertRaisesRegex(flow_run.FigureError, "drc_errors is 'N/A', which is no count"):
            figures(route="flow_route_count_text.json")

    def test_garbled_corner_slack_fails(self):
        with self.assertRaisesRegex(flow_run.FigureError, "setup slack at the fast corner is '5.22O2'"):
            figures(corners="flow_corners_garbled.rpt")

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(flow_run.FigureError, "no hold slack at the fast corner"):
            figures(corners="flow_corners_no_fast_hold.rpt")

    def test_corners_that_disagree_with_the_metrics_fail(self):
        with self.assertRaisesRegex(flow_run.FigureError, "least hold slack"):
            figures(corners="flow_corners_disagree.rpt")


class MainTest(unittest.TestCase):
    def test_failure_prints_no_figure(self):
        work = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, work)
        output = io.StringIO()
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(work)}), \
                mock.patch("sys.argv", ["run.py", "--read-only"]), \
                contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = flow_run.main()
        self.assertEqual(status, 1)
        self.assertEqual(output.getvalue(), "")


if __name__ == "__main__":
    unittest.main()
