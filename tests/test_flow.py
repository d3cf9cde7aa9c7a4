"""Figures of the logic's flow"""

import json
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

import vicsa_flow  # noqa: E402
from vicsa_flow import FlowError  # noqa: E402


def path(kind, slack, group="CLK"):
    """One path of a report_checks report, cut to the lines that matter."""
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return f"""\
Startpoint: sign[1]$_DFFE_NN0P_ (falling edge-triggered flip-flop clocked by CLK)
Endpoint: T[6]$_DFFE_NN0P_ (falling edge-triggered flip-flop clocked by CLK)
Path Group: {group}
Path Type: {kind}

    Delay      Time   Description
-------------------------------------------------------------
  10.0000   10.0000   clock CLK (fall edge)
   2.3427   14.3136 ^ sign[1]$_DFFE_NN0P_/Q (sky130_fd_sc_hd__dfrtn_1)
            14.3137   data arrival time
-------------------------------------------------------------
            12.6668   data required time
           -14.3137   data arrival time
-------------------------------------------------------------
{slack:17.4f}   slack ({verdict})

"""


def report(setups, holds):
    return "".join(path("max", slack) for slack in setups) + "".join(path("min", slack) for slack in holds)


VIOLATIONS = """\
violation type: Short
\tsrcs: net:_074_ net:VDD
\tbbox = ( 21.12, 30.4 ) - ( 21.6, 30.88 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net:T[3]
\tbbox = ( 40.0, 12.2 ) - ( 40.14, 12.5 ) on Layer met2
"""


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 40,
                       "detailedroute__route__drc_errors": count})


class SlackTest(unittest.TestCase):

    def test_known_report(self):
        print("a report with one setup and one hold path gives those slacks")
        self.assertEqual(vicsa_flow.worst_slacks(report([1.2127], [0.1227])), (1.2127, 0.1227))

    def test_violated_path(self):
        print("a violated setup path gives its negative slack")
        setup, hold = vicsa_flow.worst_slacks(report([-3.406, 7.9], [1.6469]))
        self.assertEqual(setup, -3.406)
        self.assertEqual(hold, 1.6469)

    def test_worst_in_either_order(self):
        print("the worst slack of each kind is picked, whichever comes first")
        for setups, holds in [([2.5, 0.25], [0.75, 3.0]), ([0.25, 2.5], [3.0, 0.75])]:
            self.assertEqual(vicsa_flow.worst_slacks(report(setups, holds)), (0.25, 0.75))

    def test_setup_and_hold_stay_apart(self):
        print("a small hold slack does not count as setup, nor the reverse")
        text = path("min", 0.05) + path("max", 4.0) + path("min", 0.9) + path("max", 0.3, "asynchronous")
        self.assertEqual(vicsa_flow.worst_slacks(text), (0.3, 0.05))

    def test_missing_kind(self):
        print("a report without hold paths, or without any path, fails")
        for text in [report([1.0], []), "No paths found.\n", ""]:
            with self.assertRaises(FlowError):
                vicsa_flow.worst_slacks(text)

    def test_garbled_slack(self):
        print("a slack line that cannot be read fails")
        good = report([1.0], [0.5])
        for bad in [good.replace("1.0000   slack", "INF   slack"),
                    good.replace("slack (MET)", "slack (UNKNOWN)", 1),
                    good.replace("1.0000   slack (MET)", "-1.0000   slack (MET)"),
                    good.replace("Path Type: max", "Path Type: typ")]:
            with self.assertRaises(FlowError):
                vicsa_flow.worst_slacks(bad)

    def test_path_without_slack(self):
        print("a path cut off before its slack fails")
        with self.assertRaises(FlowError):
            vicsa_flow.worst_slacks(report([1.0], [0.5]) + "Path Type: min\n")


class RouteTest(unittest.TestCase):

    def test_counted(self):
        print("each violation in the route report counts once")
        self.assertEqual(vicsa_flow.route_violations(VIOLATIONS, metrics(2)), 2)

    def test_empty_report(self):
        print("an empty route report is no violation where the metrics agree")
        self.assertEqual(vicsa_flow.route_violations("", metrics(0)), 0)

    def test_disagreement(self):
        print("a route report that disagrees with the metrics fails")
        for text, count in [("", 3), (VIOLATIONS, 0)]:
            with self.assertRaises(FlowError):
                vicsa_flow.route_violations(text, metrics(count))

    def test_garbled(self):
        print("an unknown line in the route report, or unreadable metrics, fails")
        for text, data in [("Error: router stopped\n", metrics(0)),
                           ("\tsrcs: net:a\n", metrics(0)),
                           ("", "{"),
                           ("", json.dumps({"detailedroute__route__wirelength": 900}))]:
            with self.assertRaises(FlowError):
                vicsa_flow.route_violations(text, data)


class FiguresTest(unittest.TestCase):

    def write(self, work, name, text, folder="reports"):
        where = os.path.join(work, folder, vicsa_flow.VARIANT)
        os.makedirs(where, exist_ok=True)
        with open(os.path.join(where, name), "w") as handle:
            handle.write(text)

    def test_all_figures(self):
        print("the figures come out in order, each from its own report")
        with tempfile.TemporaryDirectory() as work:
            self.write(work, "6_final_slow.rpt", report([2.25, 0.5], [1.5]))
            self.write(work, "6_final_fast.rpt", report([6.0], [0.125, 0.375]))
            self.write(work, "5_route_drc.rpt", "")
            self.write(work, "5_2_route.json", metrics(0), "logs")
            self.assertEqual(vicsa_flow.figures(work), [
                ("setup_slack_slow_ns", "0.5000"), ("hold_slack_slow_ns", "1.5000"),
                ("setup_slack_fast_ns", "6.0000"), ("hold_slack_fast_ns", "0.1250"),
                ("route_violations", "0")])

    def test_missing_report(self):
        print("a missing corner report fails")
        with tempfile.TemporaryDirectory() as work:
            self.write(work, "6_final_slow.rpt", report([2.0], [1.0]))
            self.write(work, "5_route_drc.rpt", "")
            self.write(work, "5_2_route.json", metrics(0), "logs")
            with self.assertRaises(FlowError):
                vicsa_flow.figures(work)

    def test_missing_route_report(self):
        print("a missing route report fails, and is not read as no violation")
        with tempfile.TemporaryDirectory() as work:
            for corner in vicsa_flow.CORNERS:
                self.write(work, f"6_final_{corner}.rpt", report([2.0], [1.0]))
            self.write(work, "5_2_route.json", metrics(0), "logs")
            with self.assertRaises(FlowError):
                vicsa_flow.figures(work)


if __name__ == "__main__":
    unittest.main()
