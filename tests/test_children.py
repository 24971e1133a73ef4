import concurrent.futures
import pathlib
import subprocess
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402


def busy(seconds):
    """A program that burns this much CPU time and prints it."""
    return [sys.executable, "-c", f"import time\nt = time.process_time()\nwhile time.process_time() - t < {seconds}: pass\n"
                                  f"print('burnt')"]


class RunChild(unittest.TestCase):
    def test_each_run_counts_its_own_cpu_beside_another(self):
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            short, long = pool.submit(blocks.run_child, busy(0.2)), pool.submit(blocks.run_child, busy(0.6))
            short, long = short.result(), long.result()
        self.assertEqual((short.returncode, short.stdout.strip()), (0, "burnt"))
        self.assertEqual((long.returncode, long.stdout.strip()), (0, "burnt"))
        self.assertGreater(short.cpu, 0.15)
        self.assertLess(short.cpu, 0.45)
        self.assertGreater(long.cpu, 0.5)
        self.assertLess(long.cpu, 0.75)

    def test_exit_code_and_error_output(self):
        done = blocks.run_child([sys.executable, "-c", "import sys; sys.stderr.write('broken'); sys.exit(3)"])
        self.assertEqual((done.returncode, done.stderr), (3, "broken"))

    def test_time_out_kills(self):
        with self.assertRaises(subprocess.TimeoutExpired):
            blocks.run_child(busy(30), timeout=0.3)
        self.assertFalse(blocks.RUNNING)

    def test_missing_program_fails(self):
        with self.assertRaises(blocks.BenchError):
            blocks.run_child(["no_such_program_here"])


if __name__ == "__main__":
    unittest.main()
