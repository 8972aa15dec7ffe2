import io
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stdout, redirect_stderr

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import flow_report  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRATCH = None


def setUpModule():
    global SCRATCH
    SCRATCH = tempfile.mkdtemp(prefix="flow_report_")


def tearDownModule():
    shutil.rmtree(SCRATCH, ignore_errors=True)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def slack_report(sections):
    """A report in the flow's layout from {(corner, delay): [(group, slack), ...]}, in the order given."""
    lines = []
    for (corner, delay), rows in sections.items():
        lines += ["", f"{corner} {delay}", "Group                                    Slack", "-" * 46]
        lines += [f"{group:<28}{slack:>18.4f}" for group, slack in rows]
    return "\n".join(lines) + "\n"


def work_tree(slack_text, route_text):
    work = tempfile.mkdtemp(dir=SCRATCH)
    for relative, text in ((flow_report.SLACK_REPORT, slack_text), (flow_report.ROUTE_METRICS, route_text)):
        if text is None:
            continue
        path = os.path.join(work, relative)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)
    return work


def run(work):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = flow_report.main([work])
    figures = {}
    for line in out.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, err.getvalue()


def swap_corners(text):
    return text.replace("slow ", "@ ").replace("fast ", "slow ").replace("@ ", "fast ")


class Figures(unittest.TestCase):
    def test_flow_excerpt(self):
        status, figures, _ = run(work_tree(case("flow_corner_slack.rpt"), case("flow_route.json")))
        self.assertEqual(status, 0)
        self.assertEqual(list(figures), ["setup_slack_ns", "hold_slack_ns", "route_violations"])
        self.assertAlmostEqual(figures["setup_slack_ns"], 2500.1396, places=4)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.2733, places=4)
        self.assertEqual(figures["route_violations"], 4)

    def test_worst_corner_in_either_order(self):
        for text in (case("flow_corner_slack.rpt"), swap_corners(case("flow_corner_slack.rpt"))):
            status, figures, _ = run(work_tree(text, case("flow_route.json")))
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["setup_slack_ns"], 2500.1396, places=4)
            self.assertAlmostEqual(figures["hold_slack_ns"], 0.2733, places=4)

    def test_worst_group_in_either_order(self):
        for rows in ([("asynchronous", 0.75), ("clk", 1.5)], [("clk", 1.5), ("asynchronous", 0.75)]):
            sections = {(corner, delay): [("clk", 40.0)] for corner in ("slow", "fast") for delay in ("max", "min")}
            sections[("fast", "max")] = rows
            sections[("slow", "min")] = [(group, slack / 10) for group, slack in rows]
            status, figures, _ = run(work_tree(slack_report(sections), case("flow_route.json")))
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["setup_slack_ns"], 0.75, places=4)
            self.assertAlmostEqual(figures["hold_slack_ns"], 0.075, places=4)

    def test_negative_slack_is_kept(self):
        sections = {(corner, delay): [("clk", 3.0)] for corner in ("slow", "fast") for delay in ("max", "min")}
        sections[("slow", "max")] = [("clk", -2.5)]
        sections[("fast", "min")] = [("clk", -0.125)]
        status, figures, _ = run(work_tree(slack_report(sections), case("flow_route.json")))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["setup_slack_ns"], -2.5, places=4)
        self.assertAlmostEqual(figures["hold_slack_ns"], -0.125, places=4)


class Failures(unittest.TestCase):
    def assertFails(self, work, words):
        status, figures, err = run(work)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn(words, err)

    def test_missing_section_fails(self):
        self.assertFails(work_tree(case("flow_corner_slack_no_fast_min.rpt"), case("flow_route.json")),
                         "no section 'fast min'")

    def test_garbled_slack_fails(self):
        self.assertFails(work_tree(case("flow_corner_slack_garbled.rpt"), case("flow_route.json")),
                         "'0.88?8' is not a number")

    def test_no_paths_fails(self):
        text = case("flow_corner_slack.rpt").replace("clk                                  3997.0793",
                                                     "No paths found.")
        self.assertFails(work_tree(text, case("flow_route.json")), "cannot parse 'No paths found.'")

    def test_missing_slack_report_fails(self):
        self.assertFails(work_tree(None, case("flow_route.json")), "cannot read")

    def test_missing_drc_count_fails(self):
        self.assertFails(work_tree(case("flow_corner_slack.rpt"), case("flow_route_no_count.json")),
                         "no detailedroute__route__drc_errors")

    def test_truncated_metrics_fail(self):
        self.assertFails(work_tree(case("flow_corner_slack.rpt"), case("flow_route.json")[:80]), "not JSON")

    def test_missing_metrics_fail(self):
        self.assertFails(work_tree(case("flow_corner_slack.rpt"), None), "cannot read")


if __name__ == "__main__":
    unittest.main()
