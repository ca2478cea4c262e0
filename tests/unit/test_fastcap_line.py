import math
import subprocess
import sys
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[2] / "scripts" / "fastcap_line.py"
sys.path.insert(0, str(SCRIPT.parent))
import fastcap_line as line  # noqa: E402
import fastcap_panels as panels  # noqa: E402

MET1 = "0.14,1.3761,0.36"


def figures_of(output):
    return {name: float(value) for name, value in (entry.split(" = ") for entry in output.splitlines())}


class PerLength(unittest.TestCase):
    def test_made_up_pair_in_both_orders(self):
        # 10 um of line plus two ends of 11 aF each, then 20 um with the same ends
        short, long = (10.0, 10.0 * 18.0 + 22.0), (20.0, 20.0 * 18.0 + 22.0)
        self.assertAlmostEqual(line.per_length(short, long), 18.0, places=12)
        self.assertAlmostEqual(line.per_length(long, short), 18.0, places=12)

    def test_equal_or_unknown_lengths_fail(self):
        with self.assertRaisesRegex(panels.Failure, "no capacitance per um"):
            line.per_length((10.0, 200.0), (10.0, 380.0))
        with self.assertRaisesRegex(panels.Failure, "no capacitance per um"):
            line.per_length((math.nan, 200.0), (10.0, 380.0))


class Ends(unittest.TestCase):
    def test_just_past_the_limit_fails_and_just_inside_passes(self):
        lengths = [10.0, 20.0, 40.0]
        inside = {"per_length": 20.0, "short_per_length": 20.0 * 1.00499}
        self.assertAlmostEqual(line.end_change_pct(inside, lengths, 0.5), 0.499, places=9)
        past = {"per_length": 20.0, "short_per_length": 20.0 * 1.00501}
        with self.assertRaisesRegex(panels.Failure, "the ends still count"):
            line.end_change_pct(past, lengths, 0.5)
        below = {"per_length": 20.0, "short_per_length": 20.0 * 0.99499}
        with self.assertRaisesRegex(panels.Failure, "the ends still count"):
            line.end_change_pct(below, lengths, 0.5)


class Depth(unittest.TestCase):
    def test_smallest_cubes_are_at_least_half_the_largest_panel(self):
        for length, largest in ((10.0, 0.5), (40.0, 0.5), (40.0, 0.25), (20.0, 0.125)):
            depth = line.partitioning_depth(length, 0.14, 1.7361, largest)
            self.assertGreaterEqual(length / 2**depth, 0.5 * largest)
            self.assertLess(length / 2 ** (depth + 1), 0.5 * largest)

    def test_a_short_line_takes_its_image_as_the_extent(self):
        self.assertEqual(line.partitioning_depth(1.0, 0.14, 2.0, 0.5), math.floor(math.log2(4.0 / 0.25)))


class Script(unittest.TestCase):
    def run_script(self, *arguments):
        return subprocess.run([sys.executable, str(SCRIPT), "--line", MET1, *arguments], capture_output=True,
                              text=True)

    def test_short_lines_print_every_figure(self):
        result = self.run_script("--lengths", "2,4,8", "--levels", "2", "--least-levels", "2", "--settle", "100",
                                 "--order-settle", "100", "--end-settle", "100")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = figures_of(result.stdout)
        for name in ("per_length", "short_per_length", "end_change_pct", "levels", "order_change_pct",
                     "level2_change_pct", "level2_total3", "level2_panels3", "level2_depth3", "length3"):
            self.assertIn(name, figures)
        self.assertEqual(figures["levels"], 2)
        self.assertEqual([figures[f"length{k}"] for k in (1, 2, 3)], [2.0, 4.0, 8.0])
        self.assertAlmostEqual(figures["per_length"], (figures["level2_total3"] - figures["level2_total2"]) / 4.0,
                               delta=1e-4)
        self.assertGreater(figures["per_length"], 0.0)

    def test_repeated_length_is_refused(self):
        result = self.run_script("--lengths", "10,10,20")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("three different positive lengths", result.stderr)

    def test_interpreter_without_fastcap_fails_with_a_message(self):
        result = subprocess.run([sys.executable, "-I", "-S", str(SCRIPT), "--probe"], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("fastcap2 2.1 is not importable", result.stderr)


if __name__ == "__main__":
    unittest.main()
