import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure_counts as mc  # noqa: E402

PERIOD = 1 / 7e9


def divider_edges(ratios, delay=60e-12):
    """Clock rises and the tc rises that a perfect divider makes for the given ratios."""
    total = sum(ratios) + 5
    clock = (np.arange(total) + 1) * PERIOD
    tc, edge = [], 0
    for ratio in ratios:
        tc.append(clock[edge] + delay)
        edge += ratio
    tc.append(clock[edge] + delay)
    return clock, np.array(tc)


def words_of(ratios):
    return [(ratio >> 2, ratio & 3) for ratio in ratios] + [(6, 0)]


class CountCycles(unittest.TestCase):
    def test_known_counts(self):
        ratios = [24, 16, 17, 29, 28, 19, 21, 22]
        clock, tc = divider_edges(ratios)
        result = mc.count_cycles(tc, clock, words_of(ratios), skip=1)
        self.assertEqual(result.counts, ratios[1:])
        self.assertEqual(result.expected, ratios[1:])
        self.assertEqual(result.miscounts, 0)

    def test_off_by_one_is_caught(self):
        ratios = [24, 24, 27, 28, 16, 17]
        clock, tc = divider_edges(ratios)
        tc[3] += PERIOD
        result = mc.count_cycles(tc, clock, words_of(ratios), skip=1)
        self.assertEqual(result.miscounts, 2)
        self.assertEqual(result.bad_cycles, [2, 3])
        self.assertEqual(result.counts[1:3], [28, 27])

    def test_word_of_the_next_cycle_is_caught(self):
        ratios = [24, 24, 27, 28, 21, 22]
        clock, tc = divider_edges(ratios)
        shifted = words_of(ratios)[1:] + [(6, 0)]
        result = mc.count_cycles(tc, clock, shifted, skip=1)
        self.assertEqual(result.miscounts, 5)

    def test_falling_tc_edges_are_not_rising_edges(self):
        time = np.linspace(0, 10e-9, 10001)
        wave = np.where((time % 2e-9) < 0.5e-9, 0.7, 0.0)
        rises = mc.crossings(time, wave, 0.35)
        falls = mc.crossings(time, wave, 0.35, rising=False)
        self.assertAlmostEqual(rises[0] * 1e9, 2.0, places=2)
        self.assertAlmostEqual(falls[0] * 1e9, 0.5, places=2)
        self.assertEqual(len(rises), 4)

    def test_illegal_inputs_raise(self):
        ratios = [24, 20, 21]
        clock, tc = divider_edges(ratios)
        with self.assertRaises(ValueError):
            mc.count_cycles(tc, clock, words_of(ratios)[:-1])
        with self.assertRaises(ValueError):
            mc.count_cycles(tc, clock, [(3, 0)] * len(tc), skip=0)
        with self.assertRaises(ValueError):
            mc.count_cycles(tc[:2], clock, words_of(ratios)[:2], skip=1)
        with self.assertRaises(ValueError):
            mc.count_cycles(tc[::-1], clock, words_of(ratios), skip=1)


class ModulusMargin(unittest.TestCase):
    def setUp(self):
        self.clock = (np.arange(200) + 1) * PERIOD
        self.out = self.clock[10::4] + 30e-12

    def test_known_margin(self):
        change = self.out[3] + 80e-12
        margin = mc.mc_margin(self.clock, self.out, [change])
        sample = self.clock[10 + 3 * 4 + 2]
        self.assertAlmostEqual(margin, sample - change, delta=1e-15)
        self.assertAlmostEqual(margin * 1e12, 2 * PERIOD * 1e12 - 110, places=3)

    def test_late_change_is_negative(self):
        change = self.out[3] + 2 * PERIOD
        self.assertLess(mc.mc_margin(self.clock, self.out, [change]), 0)

    def test_worst_in_both_orders(self):
        early = self.out[5] + 50e-12
        late = self.out[9] + 150e-12
        first = mc.mc_margin(self.clock, self.out, [early, late])
        second = mc.mc_margin(self.clock, self.out, [late, early])
        self.assertEqual(first, second)
        self.assertAlmostEqual(first * 1e12, 2 * PERIOD * 1e12 - 180, places=3)

    def test_changes_outside_the_window_are_ignored(self):
        early = self.out[5] + 50e-12
        late = self.out[9] + 150e-12
        margin = mc.mc_margin(self.clock, self.out, [early, late], start=self.out[6], stop=self.out[10])
        self.assertAlmostEqual(margin * 1e12, 2 * PERIOD * 1e12 - 180, places=3)

    def test_no_change_raises(self):
        with self.assertRaises(ValueError):
            mc.mc_margin(self.clock, self.out, [], start=0)
        with self.assertRaises(ValueError):
            mc.mc_margin(self.clock, self.out, [self.out[0] - 1e-12])

    def test_launch_delay(self):
        tc = self.out[[2, 7]] + 40e-12
        delay = mc.launch_delay(self.clock, self.out, tc)
        self.assertTrue(np.allclose(delay * 1e12, [70, 70]))


class Files(unittest.TestCase):
    names = ["clk", "out"]

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_good_file(self):
        path = self.write("0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n")
        time, wave = mc.read_wrdata(path, self.names)
        self.assertEqual(list(wave["out"]), [0.2, 0.4])

    def test_missing_file_raises(self):
        with self.assertRaises(ValueError):
            mc.read_wrdata("/nonexistent/divider.txt", self.names)

    def test_garbled_files_raise(self):
        for text in ["0 0.1 0 0.2\n1e-12 abc 1e-12 0.4\n", "0 0.1 0\n1e-12 0.3 1e-12\n",
                     "0 0.1 0 nan\n1e-12 0.3 1e-12 0.4\n", "", "0 0.1 1 0.2\n1e-12 0.3 2e-12 0.4\n"]:
            with self.assertRaises(ValueError, msg=repr(text)):
                mc.read_wrdata(self.write(text), self.names)

    def test_words_read_from_levels(self):
        time = np.array([0.0, 1e-9, 2e-9])
        high, low = np.full(3, 0.7), np.zeros(3)
        words = mc.sample_words(time, [high, low, high], [low, high], [1.5e-9], 0.35)
        self.assertEqual(words, [(5, 2)])
        with self.assertRaises(ValueError):
            mc.sample_words(time, [np.full(3, 0.35), low, high], [low, high], [1.5e-9], 0.35)

    def test_post_script_fails_without_data(self):
        with tempfile.TemporaryDirectory() as folder:
            env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="0.7")
            script = os.path.join(HERE, "..", "benches", "divider_post.py")
            run = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("miscounts", run.stdout)


SEQUENCE = [24, 16, 17, 21, 22, 26, 25, 24, 27, 28, 20, 18, 23, 19, 29, 23, 22, 20, 16, 17]
TOP_PERIOD = 1 / 9e9


def divider_record(ratios, slip=None, step=1e-12, vdd=0.7):
    """Waveforms of a divider that counts ratios[k] clock edges in cycle k, with slip=(cycle, extra edges)."""
    lengths = list(ratios)
    if slip:
        lengths[slip[0]] += slip[1]
    rises = (np.arange(sum(lengths) + 40) + 3) * TOP_PERIOD
    edges = np.r_[0, np.cumsum(lengths)]
    tc = rises[edges] + 60e-12
    time = np.arange(0, rises[-1], step)
    since = time[:, None] - rises[None, :]
    clock = np.any((since >= 0) & (since < TOP_PERIOD / 2), axis=1)
    since = time[:, None] - tc[None, :]
    pulse = np.any((since >= 0) & (since < 0.3e-9), axis=1)
    index = np.searchsorted(tc + 84e-12, time)
    word = np.asarray(list(ratios) + [ratios[-1]])[np.minimum(index, len(ratios))]
    wave = {"clk": clock * vdd, "tc": pulse * vdd}
    for bit, name in enumerate(["b0", "b1"]):
        wave[name] = ((word & 3) >> bit & 1) * vdd
    for bit, name in enumerate(["a0", "a1", "a2"]):
        wave[name] = ((word >> 2) >> bit & 1) * vdd
    return time, {name: values.astype(float) for name, values in wave.items()}


class WholeDivider(unittest.TestCase):
    def test_known_record(self):
        time, wave = divider_record(SEQUENCE)
        record = mc.judge_record(time, wave, 0.35)
        judged = len(record.result.counts)
        self.assertEqual(record.result.miscounts, 0)
        self.assertEqual(record.result.counts, SEQUENCE[2:2 + judged])
        self.assertGreaterEqual(judged, 17)
        self.assertEqual(record.ratios, set(range(16, 30)))
        self.assertEqual(len(record.b_changes), 16)
        self.assertAlmostEqual(record.clock_hz / 9e9, 1, places=3)

    def test_slip_of_one_edge_is_caught(self):
        for extra in (1, -1):
            time, wave = divider_record(SEQUENCE, slip=(9, extra))
            record = mc.judge_record(time, wave, 0.35)
            self.assertEqual(record.result.miscounts, 1)
            self.assertEqual(record.result.bad_cycles, [9])
            self.assertEqual(record.result.counts[9 - 2], SEQUENCE[9] + extra)

    def test_slow_clock_is_not_taken_for_fast(self):
        time, wave = divider_record(SEQUENCE)
        record = mc.judge_record(time * 2, wave, 0.35)
        self.assertAlmostEqual(record.clock_hz / 4.5e9, 1, places=3)

    def test_short_record_fails(self):
        time, wave = divider_record(SEQUENCE[:16])
        with self.assertRaisesRegex(ValueError, "ratios"):
            mc.judge_record(time, wave, 0.35)

    def test_missing_change_of_b_fails(self):
        # 16 then 17 is the sequence's only change of B from 0 to 1
        ratios = [24, 18] + SEQUENCE[2:19] + [20, 20]
        time, wave = divider_record(ratios)
        with self.assertRaisesRegex(ValueError, "changes of B"):
            mc.judge_record(time, wave, 0.35)

    def test_ring_post_fails_without_data(self):
        with tempfile.TemporaryDirectory() as folder:
            env = dict(os.environ, SIGNOFF_DIR=folder)
            script = os.path.join(HERE, "..", "benches", "ring_post.py")
            run = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("top_miscounts", run.stdout)


if __name__ == "__main__":
    unittest.main()
