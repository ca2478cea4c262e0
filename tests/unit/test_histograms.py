import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[2] / "scripts" / "histograms.py"
HEADER = ("case,family,layer,net,calibration,ours_total_ff,magic_total_ff,ours_ground_ff,magic_ground_ff,"
          "ours_coupling_ff,magic_coupling_ff")

# parallel: total errors +4, -10, +1; ground +2, -10, +6; coupling +6, -10, -4
# shielded: total +6.25, -28.75, +2; ground +5, -5, +2; coupling +10 and -100 (ours zero), one with none in Magic
PARALLEL = [
    "par_a,parallel,met1,V,0,104,100,51,50,53,50",
    "par_a,parallel,met1,A1,0,90,100,45,50,45,50",
    "par_b,parallel,met1,V,0,101,100,53,50,48,50",
]
SHIELDED = [
    "shd_a,shielded,met2,V,0,85,80,63,60,22,20",
    "shd_a,shielded,met2,A1,0,57,80,57,60,0,20",
    "shd_b,shielded,met2,V,0,61.2,60,61.2,60,0,0",
]
EXPECTED = {
    "parallel": ["3", "4.00%", "6.00%", "6.00%", "0"],
    "shielded": ["3", "6.25%", "5.00%", "55.00%", "1"],
}


class Histograms(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, text, environment=None):
        csv = self.path / "nets.csv"
        if text is not None:
            csv.write_text(text)
        return subprocess.run([sys.executable, str(SCRIPT), str(csv), str(self.path), "--run", "unit test run"],
                              capture_output=True, text=True, env=environment)

    def table(self, stdout):
        rows = {}
        for line in stdout.splitlines():
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if cells[0] not in ("family", "---"):
                rows[cells[0]] = cells[1:]
        return rows

    def assert_fails(self, text, message):
        result = self.run_script(text)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)
        self.assertFalse((self.path / "histogram-ground.png").exists())

    def test_two_families(self):
        result = self.run_script("\n".join([HEADER] + PARALLEL + SHIELDED) + "\n")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.table(result.stdout), EXPECTED)
        for part in ("ground", "coupling"):
            png = self.path / f"histogram-{part}.png"
            self.assertTrue(png.exists())
            self.assertLess(png.stat().st_size, 60000)

    def test_both_row_orders(self):
        forward = self.run_script("\n".join([HEADER] + PARALLEL + SHIELDED) + "\n")
        backward = self.run_script("\n".join([HEADER] + list(reversed(SHIELDED + PARALLEL))) + "\n")
        self.assertEqual(forward.returncode, 0, forward.stderr)
        self.assertEqual(backward.returncode, 0, backward.stderr)
        self.assertEqual(self.table(backward.stdout), EXPECTED)
        self.assertEqual(forward.stdout, backward.stdout)

    def test_no_magic_coupling_is_counted_apart(self):
        result = self.run_script("\n".join([HEADER, SHIELDED[2]]) + "\n")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.table(result.stdout), {"shielded": ["1", "2.00%", "2.00%", "none", "1"]})

    def test_greatest_error_is_drawn(self):
        # total errors -10.86% and +7.82%, coupling -13.19% and +24.74%, whose forty equal steps
        # from the least fall short of the greatest by one rounding
        rows = ["cpl_a,parallel,met3,V,0,50.376386,56.5116,10,10,40.376386,46.5116",
                "cpl_b,parallel,met3,V,0,15.769357,14.625,10,10,5.769357,4.625"]
        for order in (rows, list(reversed(rows))):
            result = self.run_script("\n".join([HEADER] + order) + "\n")
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(self.table(result.stdout), {"parallel": ["2", "9.34%", "0.00%", "18.97%", "0"]})

    def test_missing_file(self):
        self.assert_fails(None, "nets.csv: cannot open")

    def test_empty_file(self):
        self.assert_fails("", "nets.csv:1: the file is empty")

    def test_header_alone(self):
        self.assert_fails(HEADER + "\n", "nets.csv:2: no nets")

    def test_missing_column(self):
        header = HEADER.replace(",magic_ground_ff", "")
        row = PARALLEL[0].rsplit(",", 3)
        self.assert_fails(f"{header}\n{row[0]},{row[2]},{row[3]}\n", "nets.csv:1: no column magic_ground_ff")

    def test_garbled_number(self):
        self.assert_fails("\n".join([HEADER, PARALLEL[0], PARALLEL[1].replace(",45,50,45,", ",4x5,50,45,")]) + "\n",
                          "nets.csv:3: ours_ground_ff is not a number")

    def test_not_a_finite_number(self):
        self.assert_fails("\n".join([HEADER, PARALLEL[0].replace(",104,", ",nan,")]) + "\n",
                          "nets.csv:2: ours_total_ff is not finite")

    def test_short_row(self):
        self.assert_fails("\n".join([HEADER, PARALLEL[0], "par_b,parallel,met1,V,0,101,100"]) + "\n",
                          "nets.csv:3: 7 fields where the header has 11")

    def test_magic_total_just_past_positive(self):
        self.assert_fails("\n".join([HEADER, "par_a,parallel,met1,V,0,1,0,0.5,0.5,0.5,0"]) + "\n",
                          "nets.csv:2: Magic total is not positive")
        self.assert_fails("\n".join([HEADER, "par_a,parallel,met1,V,0,1,-0.001,0.5,0.5,0.5,0"]) + "\n",
                          "nets.csv:2: Magic total is not positive")

    def test_smallest_positive_magic_total_passes(self):
        result = self.run_script("\n".join([HEADER, "par_a,parallel,met1,V,0,1e-6,1e-6,1e-6,1e-6,0,0"]) + "\n")
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_missing_matplotlib(self):
        # a package of that name that cannot be imported stands in for an interpreter without it
        shadow = self.path / "shadow" / "matplotlib"
        shadow.mkdir(parents=True)
        (shadow / "__init__.py").write_text("raise ImportError('shadowed')\n")
        environment = dict(os.environ, PYTHONPATH=str(shadow.parent))
        result = self.run_script("\n".join([HEADER] + PARALLEL) + "\n", environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("matplotlib is missing", result.stderr)

    def test_magic_ground_not_positive(self):
        self.assert_fails("\n".join([HEADER, "par_a,parallel,met1,V,0,1,1,0,0,1,1"]) + "\n",
                          "nets.csv:2: Magic ground is not positive")


if __name__ == "__main__":
    unittest.main()
