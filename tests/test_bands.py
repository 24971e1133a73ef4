import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure_bands as m  # noqa: E402


def square(frequency, stop, step=1e-12):
    """0.7 V clock of the given frequency with 10 ps edges."""
    times = np.arange(0, stop, step)
    phase = (times * frequency) % 1
    edge = 10e-12 * frequency
    return times, np.clip(np.minimum(phase, 0.5 - phase + edge) / edge, 0, 1) * 0.7


def counted(moduli, period=100e-12):
    """Ring edges and divider edges for a prescaler whose cycle k lasts moduli[k] ring periods."""
    ring = period * np.arange(1, sum(moduli) + 20)
    divider = ring[np.r_[0, np.cumsum(moduli)]]
    return ring, divider


class Edges(unittest.TestCase):
    def test_interpolated_rising_edges(self):
        times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
        self.assertTrue(np.allclose(m.rising_edges(times, values, 0.25), [0.25, 2.25]))

    def test_repeated_breakpoint(self):
        self.assertTrue(np.allclose(m.rising_edges([0.0, 1.0, 1.0, 2.0], [0.0, 0.2, 0.4, 1.0], 0.7), [1.5]))

    def test_frequency_of_known_clock(self):
        times, wave = square(5e9, 8e-9)
        hertz, start, end = m.frequency(times, wave, 0.35, 1.2e-9)
        self.assertAlmostEqual(hertz / 5e9, 1, places=4)
        self.assertAlmostEqual((end - start) * 5e9, 10, places=3)
        self.assertGreaterEqual(start, 1.2e-9 + 10 / 5e9 - 1e-12)

    def test_start_up_is_skipped(self):
        # a slow first part must not leak into the figure
        slow_t, slow = square(1e9, 1.2e-9)
        fast_t, fast = square(6e9, 6e-9)
        times = np.r_[slow_t, fast_t + 1.2e-9 + 1e-12]
        hertz = m.frequency(times, np.r_[slow, fast], 0.35, 1.3e-9)[0]
        self.assertAlmostEqual(hertz / 6e9, 1, places=3)

    def test_too_few_edges(self):
        times, wave = square(2e9, 5e-9)
        with self.assertRaises(m.MeasureError):
            m.frequency(times, wave, 0.35, 1.2e-9)

    def test_mean_over_window(self):
        times = np.linspace(0, 1, 101)
        self.assertAlmostEqual(m.mean_over(times, 2 * times, 0.25, 0.75), 1.0)
        self.assertAlmostEqual(m.mean_over(times, -3 + 0 * times, 0.1, 0.2), -3.0)
        with self.assertRaises(m.MeasureError):
            m.mean_over(times, times, 0.5, 1.5)


class Bands(unittest.TestCase):
    def table(self, low_start=4.0, ratio=1.06, tuning=1.15):
        low = low_start * ratio ** np.arange(16)
        return low, low * tuning

    def test_known_overlap(self):
        low, high = self.table()
        # equal ratios give (1.15 - 1.06) / 0.06 at every pair
        overlap, _ = m.overlap_pct(low, high)
        self.assertAlmostEqual(overlap, 150.0, places=6)

    def test_worst_pair_first_and_last(self):
        low, high = self.table()
        first = high.copy()
        first[0] = low[1] + 0.3 * (low[1] - low[0])
        self.assertAlmostEqual(m.overlap_pct(low, first)[0], 30.0, places=6)
        self.assertEqual(m.overlap_pct(low, first)[1], 0)
        last = high.copy()
        last[14] = low[15] + 0.2 * (low[15] - low[14])
        self.assertAlmostEqual(m.overlap_pct(low, last)[0], 20.0, places=6)
        self.assertEqual(m.overlap_pct(low, last)[1], 14)

    def test_gap_is_negative(self):
        low, high = self.table()
        high[7] = low[8] - 0.5 * (low[8] - low[7])
        self.assertAlmostEqual(m.overlap_pct(low, high)[0], -50.0, places=6)

    def test_non_monotonic_band(self):
        low, high = self.table()
        low[5], low[6] = low[6], low[5]
        with self.assertRaises(m.MeasureError):
            m.overlap_pct(low, high)

    def test_reversed_tuning(self):
        low, high = self.table()
        with self.assertRaises(m.MeasureError):
            m.overlap_pct(high, low)

    def test_missing_band(self):
        low, high = self.table()
        with self.assertRaises(m.MeasureError):
            m.overlap_pct(low[:-1], high)
        low[3] = math.nan
        with self.assertRaises(m.MeasureError):
            m.overlap_pct(low, high)

    def test_steps_and_gain(self):
        steps = m.band_steps([4.0, 4.24, 4.4944])
        self.assertTrue(np.allclose(steps, [6.0, 6.0]))
        self.assertAlmostEqual(m.gain(6.0e9, 6.72e9, 0.2), 3.6e9)
        self.assertAlmostEqual(m.gain(6.72e9, 6.0e9, 0.2), -3.6e9)
        with self.assertRaises(m.MeasureError):
            m.gain(6.0e9, 6.72e9, 0.0)


class Files(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(pathlib.Path(handle.name).unlink)
        return handle.name

    def test_reads_named_columns(self):
        path = self.write(" time v(a) i(b)\n 0 0.1 -1e-3\n 1e-12 0.2 -2e-3\n 2e-12 0.3 -3e-3\n")
        times, columns = m.load_wrdata(path, ["i(b)", "v(a)"])
        self.assertTrue(np.allclose(times, [0, 1e-12, 2e-12]))
        self.assertTrue(np.allclose(columns["v(a)"], [0.1, 0.2, 0.3]))
        self.assertTrue(np.allclose(columns["i(b)"], [-1e-3, -2e-3, -3e-3]))

    def test_missing_file(self):
        with self.assertRaises(m.MeasureError):
            m.load_wrdata("/nonexistent/ring_b0_v0.25.txt", ["v(a)"])

    def test_garbled_files(self):
        for text in (" time v(a)\n 0 0.1\n 1e-12 oops\n",
                     " time v(a)\n 0 0.1 0.2\n 1e-12 0.2 0.3\n",
                     " time v(a)\n",
                     "",
                     " time v(a)\n 2e-12 0.1\n 1e-12 0.2\n",
                     " time v(a)\n 0 nan\n 1e-12 0.2\n"):
            with self.subTest(text=text), self.assertRaises(m.MeasureError):
                m.load_wrdata(self.write(text), ["v(a)"])

    def test_missing_column(self):
        path = self.write(" time v(a)\n 0 0.1\n 1e-12 0.2\n")
        with self.assertRaises(m.MeasureError):
            m.load_wrdata(path, ["v(a)", "i(vring)"])


class Miscounts(unittest.TestCase):
    def judge(self, moduli, first, second, change_cycle=7):
        ring, divider = counted(moduli)
        change = (divider[change_cycle] + divider[change_cycle + 1]) / 2
        mc_times = np.array([0.0, change, change + 1e-12, ring[-1]])
        mc_values = np.array([first, first, second, second])
        return m.miscounts(ring, divider, mc_times, mc_values, 0.35)

    def test_clean_counts_both_orders(self):
        wrong, judged = self.judge([4] * 8 + [5] * 30, 0.0, 0.7)
        self.assertEqual((wrong, judged), (0, 38 - 4))
        self.assertEqual(self.judge([5] * 8 + [4] * 30, 0.7, 0.0), (0, 34))

    def test_single_slip_is_caught(self):
        moduli = [4] * 8 + [5] * 30
        moduli[20] = 3
        self.assertEqual(self.judge(moduli, 0.0, 0.7)[0], 1)
        moduli = [4] * 8 + [5] * 30
        moduli[4] = 5
        self.assertEqual(self.judge(moduli, 0.0, 0.7)[0], 1)
        moduli = [5] * 8 + [4] * 30
        moduli[25] = 6
        self.assertEqual(self.judge(moduli, 0.7, 0.0)[0], 1)

    def test_swapped_modulus_is_caught(self):
        # dividing by 5 on mc low and by 4 on mc high miscounts every judged cycle
        wrong, judged = self.judge([5] * 8 + [4] * 30, 0.0, 0.7)
        self.assertEqual(wrong, judged)

    def test_cycles_after_change_are_skipped(self):
        self.assertEqual(self.judge([4] * 9 + [5] * 29, 0.0, 0.7)[0], 0)
        self.assertEqual(self.judge([4] * 10 + [5] * 28, 0.0, 0.7)[0], 1)

    def test_unusable_records(self):
        with self.assertRaises(m.MeasureError):
            self.judge([4] * 38, 0.0, 0.0)
        with self.assertRaises(m.MeasureError):
            self.judge([4] * 3, 0.0, 0.7, change_cycle=1)
        ring, divider = counted([4] * 8 + [5] * 30)
        with self.assertRaises(m.MeasureError):
            m.miscounts(ring[::-1], divider, [0.0, 1e-9], [0.0, 0.7], 0.35)
        with self.assertRaises(m.MeasureError):
            m.miscounts(ring[:50], divider, [0.0, 1e-9], [0.0, 0.7], 0.35)


def pump_curve(vcp, vdd=0.7):
    """Up current that rises to 40 uA at 0.3 V, creeps to 41 uA at 0.6 V and falls to zero 10 mV below vdd."""
    rising = np.interp(vcp, [0.0, 0.3, 0.6, vdd - 0.01, vdd], [0.0, 40e-6, 41e-6, 40e-6, -0.05e-6])
    return rising


class PumpLimit(unittest.TestCase):
    def setUp(self):
        self.vcp = np.round(np.arange(0, 0.7 + 1e-9, 0.2e-3), 7)

    def test_known_limit(self):
        current = pump_curve(self.vcp)
        reference = 40e-6 + 1e-6 * 0.05 / 0.3
        # the last segment falls 40.05 uA over 10 mV
        expected = 0.69 + (40e-6 - 0.01 * reference) / 40.05e-6 * 0.01
        self.assertAlmostEqual(m.pump_upper_limit(self.vcp, current, 0.35), expected, delta=2e-6)
        self.assertAlmostEqual(m.pump_upper_limit(self.vcp, current, 0.35, 0.5), 0.69 + (40e-6 - 0.5 * reference) / 40.05e-6 * 0.01, delta=2e-6)

    def test_reference_is_taken_at_vpre(self):
        current = pump_curve(self.vcp)
        low = m.pump_upper_limit(self.vcp, current, 0.15, 0.5)
        high = m.pump_upper_limit(self.vcp, current, 0.45, 0.5)
        self.assertAlmostEqual((low - 0.69) / 0.01, 30e-6 / 40.05e-6, delta=1e-4)
        self.assertGreater(low, high)

    def test_unusable_sweeps(self):
        current = pump_curve(self.vcp)
        with self.assertRaises(m.MeasureError):
            m.pump_upper_limit(self.vcp[:3000], current[:3000], 0.35)
        with self.assertRaises(m.MeasureError):
            m.pump_upper_limit(self.vcp, -current, 0.35)
        with self.assertRaises(m.MeasureError):
            m.pump_upper_limit(self.vcp, current, 0.8)
        with self.assertRaises(m.MeasureError):
            m.pump_upper_limit(self.vcp[::-1], current[::-1], 0.35)

    def test_sweep_file(self):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(" v-sweep i(vcp_sweep) v(vpre)\n 0 1e-6 0.35\n 2e-4 2e-6 0.35\n")
        handle.close()
        self.addCleanup(pathlib.Path(handle.name).unlink)
        vcp, columns = m.load_wrdata(handle.name, ["i(vcp_sweep)"], scale="v-sweep")
        self.assertTrue(np.allclose(columns["i(vcp_sweep)"], [1e-6, 2e-6]))
        with self.assertRaises(m.MeasureError):
            m.load_wrdata(handle.name, ["i(vcp_sweep)"])


if __name__ == "__main__":
    unittest.main()
