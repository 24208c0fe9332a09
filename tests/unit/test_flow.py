# ----------------------------------------------------------------------------
# test_flow.py   slack and routing figures of the stock flow
# ----------------------------------------------------------------------------
import importlib.util
import json
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from beatbench import flowreport  # noqa: E402
from beatbench.flowreport import FlowReportError  # noqa: E402

CASES  = ROOT / "tests/cases"
DESIGN = "asap7/beatspread_logic/base"


def case(name):
    return (CASES / name).read_text()


class CornerSlackTest(unittest.TestCase):

    def test_known_answer(self):
        worst, each = flowreport.worst_slacks(flowreport.corner_slacks(case("flow_corners.rpt")))
        self.assertEqual(worst, {"setup": -4.25, "hold": 6.125})
        self.assertEqual(each, {("slow", "setup"): -4.25, ("slow", "hold"): 31.302,
                                ("fast", "setup"): 205.5, ("fast", "hold"): 6.125})

    def test_worst_corner_in_both_orders(self):
        worst, each = flowreport.worst_slacks(flowreport.corner_slacks(case("flow_corners_swapped.rpt")))
        self.assertEqual(worst, {"setup": -4.25, "hold": 6.125})
        self.assertEqual(each[("fast", "setup")], -4.25)
        self.assertEqual(each[("slow", "hold")], 6.125)

    def test_missing_section_fails(self):
        sections = flowreport.corner_slacks(case("flow_corners_no_fast_hold.rpt"))
        with self.assertRaises(FlowReportError):
            flowreport.worst_slacks(sections)

    def test_garbled_line_fails(self):
        with self.assertRaises(FlowReportError):
            flowreport.corner_slacks(case("flow_corners_garbled.rpt"))

    def test_section_without_paths_fails(self):
        text = case("flow_corners.rpt")
        head, tail = text.split("finish corner fast hold\n", 1)
        with self.assertRaises(FlowReportError):
            flowreport.corner_slacks(head + "finish corner fast hold\n" + "-" * 74 + "\nNo paths found.\n")

    def test_section_twice_fails(self):
        text = case("flow_corners.rpt")
        with self.assertRaises(FlowReportError):
            flowreport.corner_slacks(text + text.split(" distance 1um\n", 1)[1])

    def test_time_unit_other_than_ps_fails(self):
        for text in (case("flow_corners.rpt").replace("time 1ps", "time 1ns"),
                     case("flow_corners.rpt").replace(" time 1ps\n", "")):
            with self.subTest(unit=text.splitlines()[0]):
                with self.assertRaises(FlowReportError):
                    flowreport.corner_slacks(text)


class RouteTest(unittest.TestCase):

    def test_known_answer(self):
        self.assertEqual(flowreport.route_violations(case("flow_route.json")), (3, 2))

    def test_missing_or_garbled_count_fails(self):
        metrics = json.loads(case("flow_route.json"))
        for key, value in ((flowreport.ROUTE_ERRORS, None), (flowreport.ANTENNA_NETS, None),
                           (flowreport.ROUTE_ERRORS, "0"), (flowreport.ROUTE_ERRORS, -1),
                           (flowreport.ROUTE_ERRORS, 0.5)):
            with self.subTest(key=key, value=value):
                changed = dict(metrics)
                if value is None:
                    del changed[key]
                else:
                    changed[key] = value
                with self.assertRaises(FlowReportError):
                    flowreport.route_violations(json.dumps(changed))

    def test_cut_file_fails(self):
        with self.assertRaises(FlowReportError):
            flowreport.route_violations(case("flow_route.json")[:80])


class RunTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)
        reports, logs = self.work / "reports" / DESIGN, self.work / "logs" / DESIGN
        reports.mkdir(parents=True)
        logs.mkdir(parents=True)
        shutil.copy(CASES / "flow_corners.rpt", reports / "6_finish_corners.rpt")
        shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
        (logs / "6_report.json").write_text(json.dumps({"finish__design__instance__count__stdcell": 8172,
                                                        "finish__design__instance__area__stdcell": 965.138}))

    def tearDown(self):
        self.folder.cleanup()

    def test_figures(self):
        figures = dict(flowreport.read_run(self.work))
        self.assertEqual(figures["setup_slack_ps"], -4.25)
        self.assertEqual(figures["hold_slack_ps"], 6.125)
        self.assertEqual(figures["route_violations"], 5)
        self.assertEqual(figures["cells"], 8172)

    def test_missing_report_fails(self):
        for path in ("reports/" + DESIGN + "/6_finish_corners.rpt", "logs/" + DESIGN + "/5_2_route.json",
                     "logs/" + DESIGN + "/6_report.json"):
            with self.subTest(path=path):
                moved = self.work / path
                kept = moved.read_bytes()
                moved.unlink()
                with self.assertRaises(FlowReportError):
                    flowreport.read_run(self.work)
                moved.write_bytes(kept)


class BenchTest(unittest.TestCase):

    def setUp(self):
        spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow.py")
        self.bench = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(self.bench)
        self.folder = tempfile.TemporaryDirectory()
        self.run = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_with(self, script_text):
        script = self.run / "fake_flow.sh"
        script.write_text(script_text)
        with mock.patch.object(self.bench, "SCRIPT", script), \
                mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(self.run)}):
            self.bench.main()

    def test_failed_flow_fails(self):
        with self.assertRaises(FlowReportError):
            self.run_with("exit 2\n")

    def test_run_without_reports_fails(self):
        with self.assertRaises(FlowReportError):
            self.run_with("mkdir -p \"$1\"\n")

    def test_outside_signoff_fails(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": ""}):
            with self.assertRaises(FlowReportError):
                self.bench.main()


if __name__ == "__main__":
    unittest.main()
