import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import ring_post  # noqa: E402


class DoubledLoads(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                (pathlib.Path(folder) / "loads.txt").write_text(text)
            return ring_post.doubled_loads(pathlib.Path(folder))

    def test_single_loads(self):
        self.assertFalse(self.read("wire_ring 1 wire_div 1 doubled 0\n"))

    def test_doubled_loads(self):
        self.assertTrue(self.read("wire_ring 2 wire_div 2 doubled 1\n"))

    def test_either_factor_counts(self):
        self.assertTrue(self.read("wire_ring 1 wire_div 2 doubled 1\n"))
        self.assertTrue(self.read("wire_ring 2 wire_div 1 doubled 1\n"))

    def test_flag_against_factors_fails(self):
        with self.assertRaises(ValueError):
            self.read("wire_ring 2 wire_div 2 doubled 0\n")
        with self.assertRaises(ValueError):
            self.read("wire_ring 1 wire_div 1 doubled 1\n")

    def test_missing_or_garbled_fails(self):
        for text in (None, "", "wire_ring 2 wire_div 2\n", "wire_ring two wire_div 2 doubled 1\n",
                     "wire_div 2 wire_ring 2 doubled 1\n", "wire_ring 2 wire_div 2 doubled yes\n"):
            with self.subTest(text=text), self.assertRaises(ValueError):
                self.read(text)


if __name__ == "__main__":
    unittest.main()
