import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure_model as records  # noqa: E402


class Jitter(unittest.TestCase):
    def test_flat_noise(self):
        # -100 dBc/Hz from 10 kHz to 100 MHz is 2e-10 rad^2/Hz over 99.99 MHz
        edges = np.logspace(4, 8, 81)
        expected = 1e12 * math.sqrt(2e-10 * (1e8 - 1e4)) / (2 * math.pi * 6.25e9)
        found = records.jitter_ps(np.diff(edges), np.full(80, -100.0), 6.25e9)
        self.assertAlmostEqual(found / expected, 1.0, places=9)
        self.assertAlmostEqual(found, 3.601, places=3)

    def test_one_band_dominates(self):
        widths = [1e5, 1e6, 1e7]
        low = records.jitter_ps(widths, [-90.0, -130.0, -150.0], 5e9)
        high = records.jitter_ps(widths, [-150.0, -130.0, -90.0], 5e9)
        self.assertAlmostEqual(high / low, math.sqrt((1e-2 + 1e-7 + 1e-10) / (1e-4 + 1e-7 + 1e-8)), places=9)
        self.assertAlmostEqual(records.jitter_ps(widths, [-90.0, -130.0, -150.0], 10e9), low / 2, places=12)

    def test_garbled_input_fails(self):
        for widths, levels, carrier in (([], [], 5e9), ([1e5, 1e6], [-90.0], 5e9), ([1e5], [math.nan], 5e9),
                                        ([-1e5], [-90.0], 5e9), ([1e5], [-90.0], 0.0)):
            with self.assertRaises(records.RecordError):
                records.jitter_ps(widths, levels, carrier)


class Reading(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "record.csv"

    def tearDown(self):
        self.folder.cleanup()

    def read(self, text, columns=("offset_hz", "total_dbc_hz")):
        self.path.write_text(text)
        return records.read_record(self.path, columns)

    def test_notes_and_columns(self):
        notes, table = self.read("# integer mode\n# carrier_hz = 6.25e+09\noffset_hz,width_hz,total_dbc_hz\n"
                                 "1e4,2e3,-80.5\n2e4,4e3,-90.25\n")
        self.assertEqual(notes, {"carrier_hz": 6.25e9})
        self.assertEqual(records.note(notes, "carrier_hz", self.path), 6.25e9)
        np.testing.assert_array_equal(table["total_dbc_hz"], [-80.5, -90.25])
        np.testing.assert_array_equal(table["offset_hz"], [1e4, 2e4])

    def test_missing_or_garbled_record_fails(self):
        with self.assertRaises(records.RecordError):
            records.read_record(self.path, ["offset_hz"])
        for text in ("", "# carrier_hz = 6.25e+09\n", "offset_hz,width_hz\n1e4,2e3\n2e4,4e3\n",
                     "offset_hz,total_dbc_hz\n1e4,-80\n", "offset_hz,total_dbc_hz\n1e4,-80\n2e4,low\n",
                     "offset_hz,total_dbc_hz\n1e4,-80\n2e4\n", "offset_hz,total_dbc_hz\n1e4,-80\n2e4,nan\n",
                     "# carrier_hz = fast\noffset_hz,total_dbc_hz\n1e4,-80\n2e4,-90\n"):
            with self.subTest(text=text), self.assertRaises(records.RecordError):
                self.read(text)
        notes, _ = self.read("offset_hz,total_dbc_hz\n1e4,-80\n2e4,-90\n")
        with self.assertRaises(records.RecordError):
            records.note(notes, "carrier_hz", self.path)


if __name__ == "__main__":
    unittest.main()
