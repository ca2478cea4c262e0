#!/usr/bin/env python3
# Two finite lines crossing at their middles over the substrate, solved by FastCap2 with images.

import argparse
import math
import sys
from pathlib import Path

# python -I leaves this folder off the path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from fastcap_panels import (EDGE_PANEL, LARGEST_PANEL, Failure, add_refinement_arguments, refine, run,
                            solve_boxes, triple)  # noqa: E402


def crossing_boxes(lower, upper, length):
    """lower runs along x and upper along y, each (width, bottom, thickness) in um, both centred on the origin."""
    half = 0.5 * length
    lower_width, lower_bottom, lower_thickness = lower
    upper_width, upper_bottom, upper_thickness = upper
    if upper_bottom < lower_bottom + lower_thickness:
        raise Failure("the upper line does not sit above the lower one")
    return {
        "lower": ((-half, -0.5 * lower_width, lower_bottom), (half, 0.5 * lower_width, lower_bottom + lower_thickness),
                  ([-0.5 * upper_width, 0.5 * upper_width], [], [])),
        "upper": ((-0.5 * upper_width, -half, upper_bottom), (0.5 * upper_width, half, upper_bottom + upper_thickness),
                  ([], [-0.5 * lower_width, 0.5 * lower_width], [])),
    }


def figures(matrix):
    """lower total, upper total and mutual (the mean of both off-diagonal entries), aF"""
    return {"lower_total": matrix[0][0], "upper_total": matrix[1][1], "mutual": -0.5 * (matrix[0][1] + matrix[1][0])}


def main():
    parser = argparse.ArgumentParser(description="Solves two crossing lines over the substrate with FastCap2.")
    parser.add_argument("--lower", type=triple, help="WIDTH,BOTTOM,THICKNESS in um, along x")
    parser.add_argument("--upper", type=triple, help="WIDTH,BOTTOM,THICKNESS in um, along y")
    parser.add_argument("--length", type=float, default=10.0, help="length of both lines, um")
    parser.add_argument("--tolerance", type=float, default=1e-3, help="FastCap2's iteration tolerance")
    add_refinement_arguments(parser, least_levels=3)
    arguments = parser.parse_args()
    if not arguments.probe and (arguments.lower is None or arguments.upper is None):
        parser.error("--lower and --upper are required")

    def body(fastcap):
        boxes = crossing_boxes(arguments.lower, arguments.upper, arguments.length)

        def solve(scale, order):
            matrix, panels, seconds = solve_boxes(fastcap, boxes, EDGE_PANEL * scale, LARGEST_PANEL * scale, order,
                                                  arguments.tolerance)
            current = figures(matrix)
            asymmetry = 100.0 * abs(matrix[0][1] - matrix[1][0]) / abs(current["mutual"] or math.nan)
            return current, panels, seconds, {"mutual_asymmetry_pct": f"{asymmetry:.4f}"}

        refine(solve, arguments)

    return run("fastcap_crossing", arguments, body)


if __name__ == "__main__":
    sys.exit(main())
