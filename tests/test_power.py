import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure_power as m  # noqa: E402

REPORT = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.252969e-04 1.316171e-05 1.834880e-07 2.386421e-04  77.7%
Combinational        4.062011e-05 2.741232e-05 3.462557e-07 6.837869e-05  22.3%
Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                2.659172e-04 4.057405e-05 5.297429e-07 3.070210e-04 100.0%
                            86.6%        13.2%         0.2%
"""

SHORT = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.20e-03   3.00e-04   0.00e+00   1.50e-03 100.0%
----------------------------------------------------------------
Total                  1.20e-03   3.00e-04   0.00e+00   1.50e-03 100.0%
"""


class TotalPower(unittest.TestCase):
    def test_known_report_in_milliwatts(self):
        self.assertAlmostEqual(m.total_power_mw(REPORT), 0.3070210, places=9)
        self.assertAlmostEqual(m.total_power_mw(SHORT), 1.5, places=9)

    def test_no_total_row_fails(self):
        with self.assertRaises(m.MeasureError):
            m.total_power_mw(REPORT.replace("Total    ", "Sum      "))
        with self.assertRaises(m.MeasureError):
            m.total_power_mw("")

    def test_garbled_number_fails(self):
        for garbled in ("3.070210e-04x", "nan", "-3.070210e-04"):
            with self.assertRaises(m.MeasureError):
                m.total_power_mw(REPORT.replace("3.070210e-04 100.0%", f"{garbled} 100.0%"))
        with self.assertRaises(m.MeasureError):
            m.total_power_mw(REPORT.replace(" 100.0%\n", "\n", 1).replace("4.057405e-05 5.297429e-07 ", "4.057405e-05 "))

    def test_a_column_taken_for_another_fails(self):
        swapped = REPORT.replace("2.659172e-04 4.057405e-05 5.297429e-07 3.070210e-04",
                                 "2.659172e-04 3.070210e-04 5.297429e-07 4.057405e-05")
        with self.assertRaises(m.MeasureError):
            m.total_power_mw(swapped)

    def test_unit_must_be_known(self):
        with self.assertRaises(m.MeasureError):
            m.total_power_mw(REPORT.replace("(Watts)", "(mW)"))
        with self.assertRaises(m.MeasureError):
            m.total_power_mw(REPORT.replace(" (Watts)", ""))

    def test_two_total_rows_fail(self):
        with self.assertRaises(m.MeasureError):
            m.total_power_mw(REPORT + REPORT)


class Annotation(unittest.TestCase):
    def test_every_pin_from_the_simulation(self):
        self.assertEqual(m.annotation("vcd         13557\nunannotated     0\n"), (13557, 13557))

    def test_ports_alone(self):
        annotated, pins = m.annotation("vcd            56\nunannotated 13501\n")
        self.assertEqual((annotated, pins), (56, 13557))
        self.assertLess(100 * annotated / pins, 0.5)

    def test_other_origins_are_not_annotated(self):
        self.assertEqual(m.annotation("user 100\nvcd 50\nclock 3\nunannotated 10\n"), (50, 163))
        self.assertEqual(m.annotation("saif 20\nunannotated 5\n"), (20, 25))

    def test_garbled_or_missing_fails(self):
        for text in ("", "vcd 13557\n", "vcd 13557\nunannotated\n", "vcd 1.5e3\nunannotated 0\n",
                     "Annotated 13557 pin activities.\nvcd 13557\nunannotated 0\n", "vcd 1\nvcd 2\nunannotated 0\n",
                     "unannotated 0\n"):
            with self.assertRaises(m.MeasureError, msg=text):
                m.annotation(text)


class Sum(unittest.TestCase):
    def test_known_sum(self):
        self.assertAlmostEqual(m.power_sum_mw(1.94, 0.307021), 2.247021, places=9)
        self.assertAlmostEqual(m.power_sum_mw(0.307021, 1.94), 2.247021, places=9)

    def test_not_a_power_fails(self):
        for pair in ((float("nan"), 0.3), (1.94, float("inf")), (-1.94, 0.3), (1.94, -0.3)):
            with self.assertRaises(m.MeasureError):
                m.power_sum_mw(*pair)


if __name__ == "__main__":
    unittest.main()
