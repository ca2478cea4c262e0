#!/usr/bin/env python3
# Draws the error against Magic per family from the bench's nets.csv.

import argparse
import csv
import math
import statistics
import sys
import textwrap
from pathlib import Path

COLUMNS = ["family", "net", "ours_total_ff", "magic_total_ff", "ours_ground_ff", "magic_ground_ff",
           "ours_coupling_ff", "magic_coupling_ff"]
PARTS = [("ground", "Ground"), ("coupling", "Coupling")]
BINS = 40


class Failure(Exception):
    pass


def number(path, line, row, column):
    text = row[column]
    try:
        value = float(text)
    except ValueError:
        raise Failure(f"{path}:{line}: {column} is not a number: {text!r}")
    if not math.isfinite(value):
        raise Failure(f"{path}:{line}: {column} is not finite: {text!r}")
    return value


def error_pct(ours, magic):
    return 100.0 * (ours - magic) / magic


def read_nets(path):
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise Failure(f"{path}: cannot open: {error.strerror}")
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise Failure(f"{path}:1: the file is empty")
        for column in COLUMNS:
            if column not in header:
                raise Failure(f"{path}:1: no column {column}")
        nets = []
        for fields in reader:
            line = reader.line_num
            if not fields:
                continue
            if len(fields) != len(header):
                raise Failure(f"{path}:{line}: {len(fields)} fields where the header has {len(header)}")
            row = dict(zip(header, fields))
            if not row["family"]:
                raise Failure(f"{path}:{line}: no family")
            values = {column: number(path, line, row, column) for column in COLUMNS[2:]}
            if values["magic_total_ff"] <= 0.0:
                raise Failure(f"{path}:{line}: Magic total is not positive: {row['magic_total_ff']}")
            if values["magic_ground_ff"] <= 0.0:
                raise Failure(f"{path}:{line}: Magic ground is not positive: {row['magic_ground_ff']}")
            if values["magic_coupling_ff"] < 0.0:
                raise Failure(f"{path}:{line}: Magic coupling is negative: {row['magic_coupling_ff']}")
            nets.append({"family": row["family"], **values})
    if not nets:
        raise Failure(f"{path}:2: no nets")
    return nets


def errors_by_family(nets):
    families = {}
    for net in nets:
        family = families.setdefault(net["family"], {"total": [], "ground": [], "coupling": [], "apart": 0})
        family["total"].append(error_pct(net["ours_total_ff"], net["magic_total_ff"]))
        family["ground"].append(error_pct(net["ours_ground_ff"], net["magic_ground_ff"]))
        if net["magic_coupling_ff"] > 0.0:
            family["coupling"].append(error_pct(net["ours_coupling_ff"], net["magic_coupling_ff"]))
        else:
            family["apart"] += 1
    return dict(sorted(families.items()))


def median_text(errors):
    if not errors:
        return "none"
    return f"{statistics.median(abs(error) for error in errors):.2f}%"


def family_table(families):
    lines = ["| family | nets | total | ground | coupling | no Magic coupling |", "|---|---|---|---|---|---|"]
    for name, family in families.items():
        lines.append(f"| {name} | {len(family['total'])} | {median_text(family['total'])} | "
                     f"{median_text(family['ground'])} | {median_text(family['coupling'])} | {family['apart']} |")
    return "\n".join(lines) + "\n"


def draw(pyplot, families, part, title, run, path):
    drawn = [error for family in families.values() for error in family[part]]
    low, high = (min(drawn), max(drawn)) if drawn else (-1.0, 1.0)
    if high - low < 1.0:
        low, high = low - 0.5, high + 0.5
    # the last edge is set exactly, because a rounded one would drop the greatest error from the plot
    edges = [low + (high - low) * step / BINS for step in range(BINS)] + [high]

    width = max(5.0, 0.6 + 3.0 * len(families))
    figure, axes = pyplot.subplots(1, len(families), figsize=(width, 3.0), sharex=True, squeeze=False)
    for axis, (name, family) in zip(axes[0], families.items()):
        errors = family[part]
        if errors:
            counts, _, _ = axis.hist(errors, bins=edges, color="#4477aa", edgecolor="white", linewidth=0.5)
            if round(sum(counts)) != len(errors):
                raise Failure(f"{path}: {name} histogram holds {sum(counts):.0f} of {len(errors)} nets")
        axis.axvline(0.0, color="black", linewidth=0.6)
        heading = f"{name}, {len(errors)} nets"
        if part == "coupling" and family["apart"]:
            heading += f"\n{family['apart']} more with no Magic coupling, not drawn"
        axis.set_title(heading, fontsize=8)
        axis.set_xlabel("error against Magic (%)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.yaxis.set_major_locator(pyplot.MaxNLocator(integer=True))
    axes[0][0].set_ylabel("nets", fontsize=8)
    figure.suptitle(f"{title} capacitance per signal net, ours against Magic ext2spice", fontsize=10)
    figure.text(0.01, 0.01, textwrap.fill(f"Run: {run}", width=int(width * 15)), fontsize=7, va="bottom")
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv", help="the bench's nets.csv")
    parser.add_argument("folder", help="folder for the PNGs")
    parser.add_argument("--run", required=True, help="command and commit that made the CSV")
    arguments = parser.parse_args()

    try:
        families = errors_by_family(read_nets(arguments.csv))
    except Failure as error:
        sys.exit(f"histograms.py: {error}")

    # imported late so a bad CSV is reported even where matplotlib is missing
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        sys.exit(f"histograms.py: matplotlib is missing for {sys.executable}")

    folder = Path(arguments.folder)
    if not folder.is_dir():
        sys.exit(f"histograms.py: {folder}: no such folder")
    try:
        for part, title in PARTS:
            draw(pyplot, families, part, title, arguments.run, folder / f"histogram-{part}.png")
    except Failure as error:
        sys.exit(f"histograms.py: {error}")
    sys.stdout.write(family_table(families))


if __name__ == "__main__":
    main()
