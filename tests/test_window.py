import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure_blocks as m  # noqa: E402

PERIOD = 625e-12
WORD = 4
HIGH = 0.7
LEVEL = HIGH / 2
TC_DELAY = 30e-12
FLAG_DELAY = 36e-12


def square(times, rises, width, edge=20e-12):
    """Pulses of HIGH whose crossings of LEVEL are at each rise and width later."""
    wave = np.zeros(len(times))
    for rise in rises:
        up = np.clip((times - rise) / edge + 0.5, 0, 1)
        down = np.clip((rise + width - times) / edge + 0.5, 0, 1)
        wave = np.maximum(wave, HIGH * np.minimum(up, down))
    return wave


def record(leads, up_s, down_s, period=PERIOD, tc_width=None, flag_delay=FLAG_DELAY, step=1e-12):
    """Waveforms of a window run with one trial a tc cycle, the flag set by the window's rule at known edges.

    The first clock edge comes at one period, the A counter loads on every WORD-th edge from the second, and each
    trial's reference edge leads its tc edge by its lead."""
    cycles = len(leads)
    loads = (2 + WORD * np.arange(cycles)) * period
    stop = loads[-1] + 2.5 * period
    times = np.arange(0, stop, step)
    clock = square(times, np.arange(1, stop / period) * period, period / 2)
    rises = loads + TC_DELAY
    tc = square(times, rises, tc_width or period)
    reference = square(times, rises - np.asarray(leads), period)
    flag = np.zeros(len(times))
    for load, lead in zip(loads, leads):
        outside = lead > period + up_s or -lead > period - down_s
        flag[times >= load + period + flag_delay] = HIGH if outside else 0.0
    return times, clock, tc, reference, flag


def sweep(up_s, down_s, spacing=1e-12, reach=12e-12):
    early = PERIOD + up_s + np.arange(-reach, reach + spacing / 2, spacing) + spacing / 3
    late = -(PERIOD - down_s + np.arange(-reach, reach + spacing / 2, spacing) + spacing / 3)
    leads = np.empty(len(early) + len(late))
    leads[0::2], leads[1::2] = late, early
    return leads


class Trials(unittest.TestCase):
    def test_leads_and_flags(self):
        leads = [-500e-12, 700e-12, -560e-12, 680e-12]
        found, flags, period = m.window_trials(*record(leads, 60e-12, 100e-12), LEVEL, skip=0)
        self.assertTrue(np.allclose(found, leads, atol=0.1e-12))
        self.assertEqual(list(flags), [False, True, True, False])
        self.assertAlmostEqual(period, PERIOD, delta=0.01e-12)

    def test_first_trials_skipped(self):
        leads = [-500e-12, 700e-12, -560e-12]
        found, flags, _ = m.window_trials(*record(leads, 60e-12, 100e-12), LEVEL, skip=1)
        self.assertTrue(np.allclose(found, leads[1:], atol=0.1e-12))
        self.assertEqual(list(flags), [True, True])

    def test_tc_high_for_two_edges_fails(self):
        with self.assertRaises(m.MeasureError):
            m.window_trials(*record([-500e-12, 700e-12], 60e-12, 100e-12, tc_width=2 * PERIOD), LEVEL, skip=0)

    def test_flag_changing_near_tc_fails(self):
        # a flag that changes a whole period after tc's clock edge lands on the next clock edge
        with self.assertRaises(m.MeasureError):
            m.window_trials(*record([-500e-12, 700e-12, -560e-12], 60e-12, 100e-12, flag_delay=PERIOD), LEVEL, skip=0)

    def test_garbled_or_missing_record_fails(self):
        times, clock, tc, reference, flag = record([-500e-12, 700e-12], 60e-12, 100e-12)
        broken = flag.copy()
        broken[len(broken) // 2] = np.nan
        with self.assertRaises(m.MeasureError):
            m.window_trials(times, clock, tc, reference, broken, LEVEL)
        with self.assertRaises(m.MeasureError):
            m.window_trials(times, clock, tc[:-1], reference, flag, LEVEL)
        with self.assertRaises(m.MeasureError):
            m.window_trials(times, clock, tc, np.zeros(len(times)), flag, LEVEL, skip=0)
        with self.assertRaises(m.MeasureError):
            m.window_trials(times, clock, tc, reference, np.full(len(times), LEVEL), LEVEL, skip=0)
        with self.assertRaises(m.MeasureError):
            m.window_trials(times, clock, np.zeros(len(times)), reference, flag, LEVEL)
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "window1.txt"
            path.write_text("time v(pre_out)\n0 0\n1e-12 x\n")
            with self.assertRaises(m.MeasureError):
                m.read_table(path, ["v(pre_out)"])
            with self.assertRaises(m.MeasureError):
                m.read_table(pathlib.Path(folder) / "window2.txt", ["v(pre_out)"])


class Figures(unittest.TestCase):
    def check(self, up_s, down_s):
        leads, flags, period = m.window_trials(*record(sweep(up_s, down_s), up_s, down_s), LEVEL, skip=0)
        up, down, resolution = m.window_figures(leads, flags, period)
        self.assertAlmostEqual(up, up_s, delta=0.6e-12)
        self.assertAlmostEqual(down, down_s, delta=0.6e-12)
        self.assertLessEqual(resolution, 0.51e-12)

    def test_known_edges_in_both_orders(self):
        self.check(60e-12, 140e-12)
        self.check(140e-12, 60e-12)

    def test_swapped_side_fails(self):
        leads, flags, period = m.window_trials(*record(sweep(60e-12, 140e-12), 60e-12, 140e-12), LEVEL, skip=0)
        with self.assertRaises(m.MeasureError):
            m.window_figures(-leads, flags, period)

    def test_period_off_by_two_fails(self):
        leads, flags, period = m.window_trials(*record(sweep(60e-12, 140e-12), 60e-12, 140e-12), LEVEL, skip=0)
        for wrong in (2 * period, period / 2):
            with self.assertRaises(m.MeasureError):
                m.window_figures(leads, flags, wrong)

    def test_bracket_from_coarse_trials(self):
        leads = [PERIOD + 50e-12, PERIOD + 70e-12, -(PERIOD - 90e-12), -(PERIOD - 120e-12)]
        flags = [False, True, True, False]
        low, high = m.window_bracket(leads, flags, PERIOD, True)
        self.assertAlmostEqual(low, 50e-12)
        self.assertAlmostEqual(high, 70e-12)
        low, high = m.window_bracket(leads, flags, PERIOD, False)
        self.assertAlmostEqual(low, 90e-12)
        self.assertAlmostEqual(high, 120e-12)
        up, down, resolution = m.window_figures([PERIOD + 50e-12, PERIOD + 70e-12, -(PERIOD - 120e-12), -(PERIOD - 130e-12)],
                                                [False, True, True, False], PERIOD)
        self.assertAlmostEqual(up, 60e-12)
        self.assertAlmostEqual(down, 125e-12)
        self.assertAlmostEqual(resolution, 10e-12)

    def test_out_of_order_or_open_side_fails(self):
        with self.assertRaises(m.MeasureError):
            m.window_bracket([PERIOD + 50e-12, PERIOD + 70e-12], [True, False], PERIOD, True)
        with self.assertRaises(m.MeasureError):
            m.window_bracket([-(PERIOD - 90e-12), -(PERIOD - 120e-12)], [False, True], PERIOD, False)
        with self.assertRaises(m.MeasureError):
            m.window_figures([PERIOD + 50e-12, PERIOD + 70e-12, -(PERIOD - 120e-12)], [False, False, True], PERIOD)
        with self.assertRaises(m.MeasureError):
            m.window_figures([PERIOD + 50e-12, PERIOD + 70e-12, -(PERIOD - 120e-12)], [False, True, True], PERIOD)
        with self.assertRaises(m.MeasureError):
            m.window_figures([PERIOD + 50e-12, np.nan], [False, True], PERIOD)
        with self.assertRaises(m.MeasureError):
            m.window_figures([PERIOD + 50e-12], [False, True], PERIOD)


class Delays(unittest.TestCase):
    def test_known_delays(self):
        leads = [-500e-12, 700e-12]
        times, clock, tc, reference, _ = record(leads, 60e-12, 100e-12)
        rises = (2 + WORD * np.arange(2)) * PERIOD + TC_DELAY
        up = square(times, [rises[0] + 500e-12 + 34e-12, rises[1] - 700e-12 + 34e-12], 40e-12)
        found = m.window_delays(times, clock, tc, reference, up, LEVEL)
        self.assertAlmostEqual(found["tc"], TC_DELAY, delta=0.1e-12)
        self.assertAlmostEqual(found["up"], 34e-12, delta=0.1e-12)

    def test_up_never_rises_fails(self):
        times, clock, tc, reference, _ = record([700e-12, 680e-12], 60e-12, 100e-12)
        with self.assertRaises(m.MeasureError):
            m.window_delays(times, clock, tc, reference, np.zeros(len(times)), LEVEL)
        with self.assertRaises(m.MeasureError):
            m.window_delays(times, clock, tc[:-1], reference, np.zeros(len(times)), LEVEL)


if __name__ == "__main__":
    unittest.main()
