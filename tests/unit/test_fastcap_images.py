import math
import subprocess
import sys
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[2] / "scripts" / "fastcap_crossing.py"
sys.path.insert(0, str(SCRIPT.parent))
import fastcap_panels as panels  # noqa: E402

FOUR_PI_EPS0 = 4.0 * math.pi * 8.8541878128  # aF/um


def inverse(matrix):
    size = len(matrix)
    rows = [list(row) + [1.0 if i == j else 0.0 for j in range(size)] for i, row in enumerate(matrix)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        lead = rows[column][column]
        rows[column] = [value / lead for value in rows[column]]
        for row in range(size):
            if row != column:
                factor = rows[row][column]
                rows[row] = [value - factor * top for value, top in zip(rows[row], rows[column])]
    return [row[size:] for row in rows]


def small_spheres(points, radius):
    """Maxwell matrix of small spheres from their potential coefficients, 1 / (4 pi eps0 distance)."""
    coefficients = [[(1.0 / radius if i == j else 1.0 / math.dist(p, q)) / FOUR_PI_EPS0 for j, q in enumerate(points)]
                    for i, p in enumerate(points)]
    return inverse(coefficients)


def sphere(fastcap, name, centre, radius, divisions):
    surface = fastcap.Surface(name=name)

    def point(theta, phi):
        return (centre[0] + radius * math.sin(theta) * math.cos(phi),
                centre[1] + radius * math.sin(theta) * math.sin(phi),
                centre[2] + radius * math.cos(theta))

    for i in range(divisions):
        top, bottom = math.pi * i / divisions, math.pi * (i + 1) / divisions
        for j in range(2 * divisions):
            left, right = math.pi * j / divisions, math.pi * (j + 1) / divisions
            # Surface.add_tri of fastcap2 2.1 calls the quad method, so the core's own triangle method is used.
            if i == 0:
                surface._add_tri(point(top, left), point(bottom, left), point(bottom, right))
            elif i == divisions - 1:
                surface._add_tri(point(top, left), point(bottom, left), point(top, right))
            else:
                surface.add_quad(point(top, left), point(bottom, left), point(bottom, right), point(top, right))
    return surface


class Derivation(unittest.TestCase):
    def test_matches_a_direct_half_space_inversion(self):
        # Two small spheres over the substrate: the half-space matrix is the inverse of the potential
        # coefficients with each image's term subtracted, and must equal the derivation from the 4 x 4 matrix.
        lines = [(0.0, 0.0, 1.0), (0.7, 0.2, 1.6)]
        images = [(x, y, -z) for x, y, z in lines]
        radius = 0.05
        free = small_spheres(lines + images, radius)
        # the derivation scales farads per unit to aF; feed it the matrix in those units
        free = [[value / panels.AF_PER_UNIT for value in row] for row in free]
        names = ["a%GROUP1", "b%GROUP2", "a_image%GROUP3", "b_image%GROUP4"]
        derived = panels.half_space(free, names, ["a", "b"])

        coefficients = [[((1.0 / radius if i == j else 1.0 / math.dist(p, q)) - 1.0 / math.dist(p, images[j]))
                         / FOUR_PI_EPS0 for j, q in enumerate(lines)] for i, p in enumerate(lines)]
        direct = inverse(coefficients)
        for i in range(2):
            for j in range(2):
                self.assertAlmostEqual(derived[i][j], direct[i][j], delta=1e-9 * abs(direct[0][0]))
        self.assertLess(derived[0][1], 0.0)

    def test_conductor_order_does_not_matter(self):
        free = [[4.0, -1.0, -0.5, -0.2], [-1.0, 3.0, -0.3, -0.4], [-0.5, -0.3, 4.0, -1.0], [-0.2, -0.4, -1.0, 3.0]]
        names = ["a", "b", "a_image", "b_image"]
        order = [2, 0, 3, 1]
        shuffled = [[free[i][j] for j in order] for i in order]
        expected = panels.half_space(free, names, ["a", "b"])
        self.assertEqual(panels.half_space(shuffled, [names[i] for i in order], ["a", "b"]), expected)
        self.assertAlmostEqual(expected[0][0], (4.0 + 0.5) * panels.AF_PER_UNIT)
        self.assertAlmostEqual(expected[0][1], (-1.0 + 0.2) * panels.AF_PER_UNIT)

    def test_missing_image_or_repeated_name_fails(self):
        free = [[1.0, 0.0], [0.0, 1.0]]
        with self.assertRaisesRegex(panels.Failure, "no conductor a_image"):
            panels.half_space(free, ["a%G1", "b%G2"], ["a"])
        with self.assertRaisesRegex(panels.Failure, "repeat"):
            panels.half_space(free, ["a%G1", "a%G2"], ["a"])
        with self.assertRaisesRegex(panels.Failure, "not finite"):
            panels.half_space([[math.nan, 0.0], [0.0, 1.0]], ["a", "a_image"], ["a"])


class WithFastCap(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        panels.cap_memory(4.0)
        cls.fastcap = panels.load_fastcap()

    def test_sphere_over_the_substrate_matches_the_series(self):
        # C = 4 pi eps0 a sinh(alpha) sum 1 / sinh(n alpha), cosh(alpha) = h / a
        radius, height = 1.0, 2.0
        alpha = math.acosh(height / radius)
        exact = FOUR_PI_EPS0 * radius * math.sinh(alpha) * sum(1.0 / math.sinh(n * alpha) for n in range(1, 200))
        problem = self.fastcap.Problem(title="sphere")
        problem.add(sphere(self.fastcap, "ball", (0.0, 0.0, height), radius, 24))
        problem.add(sphere(self.fastcap, "ball" + panels.IMAGE, (0.0, 0.0, -height), radius, 24))
        derived = panels.half_space(problem.solve(), problem.conductors(), ["ball"])
        self.assertAlmostEqual(derived[0][0] / exact, 1.0, delta=0.01)
        free_space = FOUR_PI_EPS0 * radius
        self.assertGreater(derived[0][0], 1.1 * free_space)

    def line(self, y, length=2.0):
        return ((-0.5 * length, y - 0.07, 1.0), (0.5 * length, y + 0.07, 1.36), ([], [], []))

    def test_symmetric_pair_is_symmetric(self):
        matrix, _, _ = panels.solve_boxes(self.fastcap, {"left": self.line(-0.3), "right": self.line(0.3)},
                                            0.02, 0.2, 4, 1e-3)
        self.assertAlmostEqual(matrix[0][0] / matrix[1][1], 1.0, delta=1e-3)
        self.assertAlmostEqual(matrix[0][1] / matrix[1][0], 1.0, delta=1e-3)
        self.assertLess(matrix[0][1], 0.0)
        self.assertGreater(matrix[0][0] + matrix[0][1], 0.0)

    def test_far_pair_reduces_to_a_single_line(self):
        single, _, _ = panels.solve_boxes(self.fastcap, {"alone": self.line(0.0)}, 0.02, 0.2, 4, 1e-3)
        pair, _, _ = panels.solve_boxes(self.fastcap, {"near": self.line(0.0), "far": self.line(20.0)},
                                          0.02, 0.2, 4, 1e-3)
        self.assertAlmostEqual(pair[0][0] / single[0][0], 1.0, delta=1e-3)
        self.assertLess(abs(pair[0][1]), 1e-3 * single[0][0])
        # a line over the substrate holds more than the same line in free space
        problem = self.fastcap.Problem(title="free")
        surface = self.fastcap.Surface(name="free")
        panels.add_box(surface, *self.line(0.0), 0.02, 0.2)
        problem.add(surface)
        problem.expansion_order = 4
        free = problem.solve()[0][0] * panels.AF_PER_UNIT
        self.assertGreater(single[0][0], 1.2 * free)


class Script(unittest.TestCase):
    def test_interpreter_without_fastcap_fails_with_a_message(self):
        # -S leaves out site-packages, where the virtual environment keeps fastcap2
        result = subprocess.run([sys.executable, "-I", "-S", str(SCRIPT), "--probe"], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("fastcap2 2.1 is not importable", result.stderr)

    def test_short_crossing_prints_every_figure(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "--lower", "0.14,1.3761,0.36", "--upper",
                                 "0.14,2.0061,0.36", "--length", "2", "--levels", "2", "--least-levels", "2",
                                 "--settle", "100"], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        for name in ("lower_total", "upper_total", "mutual", "levels", "order_change_pct", "level2_change_pct"):
            self.assertIn(name, figures)
        self.assertEqual(figures["levels"], "2")
        self.assertGreater(float(figures["mutual"]), 0.0)

    def test_unsettled_refinement_fails(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "--lower", "0.14,1.3761,0.36", "--upper",
                                 "0.14,2.0061,0.36", "--length", "2", "--levels", "2", "--least-levels", "2",
                                 "--settle", "0.0001", "--order-settle", "100"], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("still moved", result.stderr)
        self.assertNotIn("\nmutual = ", result.stdout)

    def test_upper_line_below_the_lower_fails(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "--lower", "0.14,2.0061,0.36", "--upper",
                                 "0.14,1.3761,0.36"], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("does not sit above", result.stderr)


if __name__ == "__main__":
    unittest.main()
