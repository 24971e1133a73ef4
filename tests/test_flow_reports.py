import json
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure_flow as mf  # noqa: E402

UNITS_PS = """ time 1ps
 capacitance 1fF
 resistance 1kohm
"""


def summary(corner, setup, hold, unit=UNITS_PS):
    return "corner %s\n%sworst slack max %s\nworst slack min %s\n" % (corner, unit, setup, hold)


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path


class ReadTiming(Folder):
    def test_known_report(self):
        path = self.write("slow.rpt", summary("slow", "-145.04", "50.39"))
        setup, hold = mf.read_timing(path, "slow")
        self.assertAlmostEqual(setup, -0.14504)
        self.assertAlmostEqual(hold, 0.05039)

    def test_nanoseconds(self):
        path = self.write("fast.rpt", summary("fast", "0.47", "0.02", unit=" time 1ns\n"))
        self.assertEqual(mf.read_timing(path, "fast"), (0.47, 0.02))

    def test_missing_report(self):
        with self.assertRaises(ValueError):
            mf.read_timing(os.path.join(self.folder.name, "none.rpt"), "slow")

    def test_other_corner(self):
        path = self.write("fast.rpt", summary("fast", "10", "10"))
        with self.assertRaises(ValueError):
            mf.read_timing(path, "slow")

    def test_missing_hold(self):
        path = self.write("slow.rpt", "corner slow\n%sworst slack max 12.0\n" % UNITS_PS)
        with self.assertRaises(ValueError):
            mf.read_timing(path, "slow")

    def test_missing_unit(self):
        path = self.write("slow.rpt", "corner slow\nworst slack max 12.0\nworst slack min 3.0\n")
        with self.assertRaises(ValueError):
            mf.read_timing(path, "slow")

    def test_garbled_slack(self):
        for bad in ("12.0ps", "INF", "nan", ""):
            path = self.write("slow.rpt", summary("slow", bad, "3.0"))
            with self.assertRaises(ValueError, msg=bad):
                mf.read_timing(path, "slow")

    def test_garbled_line(self):
        path = self.write("slow.rpt", summary("slow", "12.0", "3.0") + "worst slack: 1.0\n")
        with self.assertRaises(ValueError):
            mf.read_timing(path, "slow")

    def test_repeated_slack(self):
        path = self.write("slow.rpt", summary("slow", "12.0", "3.0") + "worst slack max 500.0\n")
        with self.assertRaises(ValueError):
            mf.read_timing(path, "slow")


class WorstSlack(unittest.TestCase):
    def test_worst_of_both_orders(self):
        slow, fast = (-0.145, 0.050), (0.473, 0.021)
        self.assertEqual(mf.worst_slack({"slow": slow, "fast": fast}), (-0.145, 0.021))
        self.assertEqual(mf.worst_slack({"slow": fast, "fast": slow}), (-0.145, 0.021))
        self.assertEqual(mf.worst_slack({"fast": (0.2, 0.3), "slow": (0.1, 0.4)}), (0.1, 0.3))
        self.assertEqual(mf.worst_slack({"fast": (0.1, 0.4), "slow": (0.2, 0.3)}), (0.1, 0.3))

    def test_negative_stays_negative(self):
        self.assertEqual(mf.worst_slack({"slow": (-0.2, -0.01), "fast": (0.3, 0.02)}), (-0.2, -0.01))

    def test_missing_corner(self):
        with self.assertRaises(ValueError):
            mf.worst_slack({"slow": (0.1, 0.1)})


class RouteViolations(Folder):
    def metrics(self, values):
        return self.write("5_2_route.json", json.dumps(values))

    def test_clean_route(self):
        metrics = self.metrics({"detailedroute__route__drc_errors": 0})
        self.assertEqual(mf.route_violations(metrics, self.write("drc.rpt", "")), 0)

    def test_listed_violations(self):
        metrics = self.metrics({"detailedroute__route__drc_errors": 2})
        report = self.write("drc.rpt", "violation type: Short\n\tsrcs: net1 net2\n"
                            "violation type: Metal Spacing\n\tsrcs: net3\n")
        self.assertEqual(mf.route_violations(metrics, report), 2)

    def test_disagreeing_report(self):
        metrics = self.metrics({"detailedroute__route__drc_errors": 0})
        report = self.write("drc.rpt", "violation type: Short\n\tsrcs: net1 net2\n")
        with self.assertRaises(ValueError):
            mf.route_violations(metrics, report)

    def test_missing_report(self):
        metrics = self.metrics({"detailedroute__route__drc_errors": 0})
        with self.assertRaises(ValueError):
            mf.route_violations(metrics, os.path.join(self.folder.name, "none.rpt"))

    def test_missing_metric(self):
        metrics = self.metrics({"detailedroute__route__wirelength": 1000})
        with self.assertRaises(ValueError):
            mf.route_violations(metrics, self.write("drc.rpt", ""))

    def test_garbled_metrics(self):
        metrics = self.write("5_2_route.json", "{\"detailedroute__route__drc_errors\": ")
        with self.assertRaises(ValueError):
            mf.route_violations(metrics, self.write("drc.rpt", ""))


class DesignFigures(Folder):
    def test_known_figures(self):
        path = self.write("6_report.json", json.dumps({
            "finish__design__instance__count__stdcell": 5591,
            "finish__design__instance__count__class:tap_cell": 336,
            "finish__design__core__area": 1314.85,
            "finish__design__instance__utilization": 0.503593}))
        cells, area, utilisation = mf.design_figures(path)
        self.assertEqual(cells, 5255)
        self.assertAlmostEqual(area, 1314.85)
        self.assertAlmostEqual(utilisation, 50.3593)

    def test_missing_area(self):
        path = self.write("6_report.json", json.dumps({
            "finish__design__instance__count__stdcell": 5591,
            "finish__design__instance__count__class:tap_cell": 336,
            "finish__design__instance__utilization": 0.5}))
        with self.assertRaises(ValueError):
            mf.design_figures(path)


if __name__ == "__main__":
    unittest.main()
