#!/usr/bin/env python3
# Capacitance per um of an isolated straight line over the substrate, solved by FastCap2 with images at three lengths.

import argparse
import math
import sys
from pathlib import Path

# python -I leaves this folder off the path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from fastcap_panels import (EDGE_PANEL, LARGEST_PANEL, Failure, add_refinement_arguments, refine, run,
                            solve_boxes, triple)  # noqa: E402


def per_length(first, second):
    """aF/um from two (length, total) pairs in either order; the two ends are alike, so they cancel."""
    (length_a, total_a), (length_b, total_b) = first, second
    if not (math.isfinite(length_a) and math.isfinite(length_b) and length_a != length_b):
        raise Failure(f"lengths {length_a} and {length_b} um give no capacitance per um")
    return (total_b - total_a) / (length_b - length_a)


def partitioning_depth(length, width, top, largest):
    """The deepest cube division whose cubes are at least half the largest panel.

    FastCap2's own choice counts panels, and on these lines it sometimes stops one division short, where a
    solve took 65 s against 5 s one deeper. Cubes much smaller than the panels gave wrong totals and crashed it.
    """
    extent = max(length, width, 2.0 * top)  # the line and its image
    return max(1, math.floor(math.log2(extent / (0.5 * largest))))


def end_change_pct(final, lengths, limit):
    """Percent by which the two shortest lengths differ from the two longest; fails at limit or more."""
    moved = 100.0 * abs(final["short_per_length"] - final["per_length"]) / final["per_length"]
    if not moved < limit:
        raise Failure(f"{lengths[0]:g} and {lengths[1]:g} um give {final['short_per_length']:.4f} aF/um, "
                      f"{moved:.3f}% from {final['per_length']:.4f} aF/um of {lengths[1]:g} and "
                      f"{lengths[2]:g} um, not less than {limit}%, so the ends still count")
    return moved


def line_box(width, bottom, thickness, length):
    half = 0.5 * length
    return {"line": ((-half, -0.5 * width, bottom), (half, 0.5 * width, bottom + thickness), ([], [], []))}


def lengths_argument(text):
    try:
        values = sorted(float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not three lengths SHORT,MIDDLE,LONG")
    if len(values) != 3 or not all(math.isfinite(value) and value > 0.0 for value in values) or \
            len(set(values)) != 3:
        raise argparse.ArgumentTypeError(f"{text!r} is not three different positive lengths")
    return values


def main():
    parser = argparse.ArgumentParser(description="Solves an isolated line over the substrate with FastCap2 and "
                                                 "takes its capacitance per um from three lengths.")
    parser.add_argument("--line", type=triple, help="WIDTH,BOTTOM,THICKNESS in um")
    parser.add_argument("--lengths", type=lengths_argument, default=[10.0, 20.0, 40.0],
                        help="three lengths in um; the two longest give the capacitance per um, the two shortest "
                             "show what the ends leave")
    parser.add_argument("--end-settle", type=float, default=0.5,
                        help="percent by which the two shortest lengths may differ from the two longest")
    parser.add_argument("--tolerance", type=float, default=1e-4, help="FastCap2's iteration tolerance")
    add_refinement_arguments(parser, least_levels=2)
    arguments = parser.parse_args()
    if not arguments.probe and arguments.line is None:
        parser.error("--line is required")

    def body(fastcap):
        width, bottom, thickness = arguments.line
        lengths = arguments.lengths
        for k, length in enumerate(lengths, 1):
            print(f"length{k} = {length:g}")

        def solve(scale, order):
            totals, extras = [], {}
            panels, seconds = 0, 0.0
            for k, length in enumerate(lengths, 1):
                largest = LARGEST_PANEL * scale
                depth = partitioning_depth(length, width, bottom + thickness, largest)
                matrix, count, solve_seconds = solve_boxes(fastcap, line_box(width, bottom, thickness, length),
                                                  EDGE_PANEL * scale, largest, order, arguments.tolerance, depth)
                totals.append(matrix[0][0])
                panels += count
                seconds += solve_seconds
                extras[f"total{k}"] = f"{matrix[0][0]:.6f}"
                extras[f"panels{k}"] = count
                extras[f"depth{k}"] = depth
            figures = {"per_length": per_length((lengths[1], totals[1]), (lengths[2], totals[2])),
                       "short_per_length": per_length((lengths[0], totals[0]), (lengths[1], totals[1]))}
            return figures, panels, seconds, extras

        final = refine(solve, arguments)
        print(f"end_change_pct = {end_change_pct(final, lengths, arguments.end_settle):.4f}")

    return run("fastcap_line", arguments, body)


if __name__ == "__main__":
    sys.exit(main())
