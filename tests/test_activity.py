import pathlib
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "build" / "logic" / "logic_bench"
REPLAY = ROOT / "build" / "logic" / "activity_tb.vvp"
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.json"


class Replay(unittest.TestCase):
    """The netlist's replay of the logic bench's stimulus, cut to its first 1.5 us with a span from 1 us to its
    last change."""

    @classmethod
    def setUpClass(cls):
        for path in (BENCH, REPLAY):
            if not path.is_file():
                raise AssertionError(f"{path.relative_to(ROOT)} is missing; run make first")
        cls.folder = tempfile.TemporaryDirectory()
        cls.root = pathlib.Path(cls.folder.name)
        done = subprocess.run([str(BENCH), str(PARAMETERS), "--stimulus", "full.txt"], cwd=cls.root, capture_output=True,
                              text=True)
        if done.returncode:
            raise AssertionError(f"the logic bench wrote no stimulus: {done.stderr}")
        lines = (cls.root / "full.txt").read_text().splitlines()
        cls.span = lines[0].split()
        cls.changes = [line for line in lines[1:] if int(line.split()[0]) <= 1_500_000_000]
        cls.stop = int(cls.changes[-1].split()[0])

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def replay(self, changes, span=None):
        start, stop = span or (1_000_000_000, self.stop)
        path = self.root / "stimulus.txt"
        path.write_text(f"{start} {stop}\n" + "\n".join(changes) + "\n")
        done = subprocess.run(["vvp", "-n", str(REPLAY), "+stimulus=stimulus.txt", "+vcd=activity.vcd"], cwd=self.root,
                              capture_output=True, text=True)
        figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
        return done.returncode, {name: int(value) for name, value in figures.items()}

    def test_whole_stimulus(self):
        self.assertEqual(len(self.span), 2)
        self.assertGreater(int(self.span[1]) - int(self.span[0]), 30e9)

    def test_netlist_follows_the_rtl(self):
        code, figures = self.replay(self.changes)
        self.assertEqual(code, 0)
        self.assertEqual(figures["activity_changes"], len(self.changes))
        self.assertEqual(figures["activity_mismatches"], 0)
        self.assertGreater(figures["activity_compared"], 100)
        vcd = (self.root / "activity.vcd").read_text()
        self.assertIn("$scope module dut $end", vcd)
        self.assertIn("#1000000000", vcd)

    def test_a_wrong_output_is_caught(self):
        changes = list(self.changes)
        index = len(changes) // 2
        words = changes[index].split()
        words[-1] = f"{int(words[-1], 16) ^ 1 << 32:x}"
        changes[index] = " ".join(words)
        code, figures = self.replay(changes)
        self.assertEqual(code, 0)
        self.assertGreaterEqual(figures["activity_mismatches"], 1)

    def test_short_or_garbled_stimulus_fails(self):
        code, _ = self.replay(self.changes[: len(self.changes) // 2])
        self.assertNotEqual(code, 0)
        changes = list(self.changes)
        changes[10] = changes[10].replace(" ", " x", 1)
        code, _ = self.replay(changes)
        self.assertNotEqual(code, 0)
        code, _ = self.replay(self.changes, span=(self.stop, 1_000_000_000))
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
