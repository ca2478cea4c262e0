# Panels, images and panel refinement shared by the FastCap2 scripts.

import argparse
import math
import resource
import sys
import time

FASTCAP_VERSION = "2.1"

# coordinates in um; FastCap2 answers in farads per metre of length unit, so
# farads times 1e-6 m/um times 1e18 aF/F
AF_PER_UNIT = 1e12

IMAGE = "_image"

# panel sizes at scale 1, in um
EDGE_PANEL = 0.02
LARGEST_PANEL = 0.5
GROWTH = 1.3


class Failure(Exception):
    pass


def load_fastcap():
    try:
        import fastcap2
        from importlib.metadata import version
        found = version("FastCap2")
    except Exception as error:
        raise Failure(f"fastcap2 {FASTCAP_VERSION} is not importable by {sys.executable}: {error} "
                      "(scripts/install_fastcap.sh installs it into build/venv-fastcap)")
    if found != FASTCAP_VERSION:
        raise Failure(f"{sys.executable} has fastcap2 {found}, not {FASTCAP_VERSION}")
    return fastcap2


def cap_memory(gigabytes):
    """Caps this process's address space, so that a FastCap2 run that would take the machine's memory crashes.

    Expansion order 0, or two lines 200 um apart, made FastCap2 take over 20 GB, and under the cap it stops on a
    segmentation fault, because it does not check its allocations.
    """
    limit = int(gigabytes * 2**30)
    resource.setrlimit(resource.RLIMIT_AS, (limit, limit))


def graded(low, high, keys, edge, largest):
    """Panel edges from low to high, edge wide at low, high and every key, growing towards the middles."""
    points = sorted({low, high} | {key for key in keys if low < key < high})
    lines = [low]
    for start, end in zip(points, points[1:]):
        half = 0.5 * (end - start)
        offsets = [0.0]
        step = edge
        while offsets[-1] + step < half - 0.5 * step:
            offsets.append(offsets[-1] + step)
            step = min(step * GROWTH, largest)
        lines += [start + offset for offset in offsets[1:]]
        lines += [end - offset for offset in reversed(offsets[1:])]
        lines.append(end)
    return lines


def add_box(surface, low, high, keys, edge, largest):
    """Meshes the six faces of a box into quads; returns the panel count."""
    lines = [graded(low[axis], high[axis], keys[axis], edge, largest) for axis in range(3)]
    count = 0
    for axis in range(3):
        first, second = [other for other in range(3) if other != axis]
        for side in (low[axis], high[axis]):
            for i in range(len(lines[first]) - 1):
                for j in range(len(lines[second]) - 1):
                    corners = []
                    for a, b in ((i, j), (i + 1, j), (i + 1, j + 1), (i, j + 1)):
                        point = [0.0, 0.0, 0.0]
                        point[axis] = side
                        point[first] = lines[first][a]
                        point[second] = lines[second][b]
                        corners.append(tuple(point))
                    surface.add_quad(*corners)
                    count += 1
    return count


def half_space(matrix, names, lines):
    """Maxwell matrix over a grounded substrate, in aF, from FastCap2's free-space matrix of lines and images.

    Driving line j at 1 V and its image at -1 V makes z = 0 an equipotential at 0 V, so the charge on line i is
    the half-space entry C_ij = M[i][j] - M[i][image of j].
    """
    bare = [name.split("%")[0] for name in names]
    if len(set(bare)) != len(bare):
        raise Failure(f"FastCap2 conductor names repeat: {names}")
    index = {name: position for position, name in enumerate(bare)}
    for line in lines:
        for name in (line, line + IMAGE):
            if name not in index:
                raise Failure(f"FastCap2 returned no conductor {name} (it has {bare})")
    result = []
    for row in lines:
        values = []
        for column in lines:
            value = matrix[index[row]][index[column]] - matrix[index[row]][index[column + IMAGE]]
            if not math.isfinite(value):
                raise Failure(f"FastCap2 entry of {row} and {column} is not finite")
            values.append(value * AF_PER_UNIT)
        result.append(values)
    return result


def solve_boxes(fastcap, boxes, edge, largest, order, tolerance, depth=None):
    """boxes: name -> (low, high, keys); each is solved with its mirror image below z = 0.

    depth is FastCap2's partitioning depth, chosen by FastCap2 itself when None.
    """
    problem = fastcap.Problem(title="lines")
    problem.expansion_order = order
    problem.iter_tol = tolerance
    if depth is not None:
        problem.partitioning_depth = depth
    panels = 0
    for name, (low, high, keys) in boxes.items():
        if low[2] <= 0.0:
            raise Failure(f"{name} reaches the substrate")
        line = fastcap.Surface(name=name)
        panels += add_box(line, low, high, keys, edge, largest)
        problem.add(line)
        image = fastcap.Surface(name=name + IMAGE)
        add_box(image, (low[0], low[1], -high[2]), (high[0], high[1], -low[2]), keys, edge, largest)
        problem.add(image)
    started = time.monotonic()
    matrix = problem.solve()
    seconds = time.monotonic() - started
    return half_space(matrix, problem.conductors(), list(boxes)), 2 * panels, seconds


def change_pct(previous, current):
    return max(100.0 * abs(current[key] - previous[key]) / abs(previous[key]) for key in current)


def triple(text):
    try:
        values = tuple(float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not WIDTH,BOTTOM,THICKNESS")
    if len(values) != 3 or not all(math.isfinite(value) and value > 0.0 for value in values):
        raise argparse.ArgumentTypeError(f"{text!r} is not three positive numbers WIDTH,BOTTOM,THICKNESS")
    return values


def add_refinement_arguments(parser, least_levels):
    parser.add_argument("--levels", type=int, default=4, help="most panel levels, each halving every panel")
    parser.add_argument("--least-levels", type=int, default=least_levels,
                        help="panel levels solved before the run may stop")
    parser.add_argument("--settle", type=float, default=0.2,
                        help="percent that the last halving may move any figure")
    parser.add_argument("--order", type=int, default=4, help="multipole expansion order")
    parser.add_argument("--order-settle", type=float, default=0.2,
                        help="percent that one order higher may move any figure on the first level's panels")
    parser.add_argument("--memory-gb", type=float, default=6.0, help="address space limit of this process")
    parser.add_argument("--probe", action="store_true", help="only check that fastcap2 loads")


def refine(solve, arguments):
    """Solves at halving panel sizes until the last halving moves no figure by the settle percent or more.

    solve(scale, order) returns (figures, panels, seconds, extras): figures are compared between levels and
    against one expansion order higher on the first level's panels, extras are printed with the level. Prints
    every level and the final figures as "name = number" lines and returns the final figures.
    """
    if not 2 <= arguments.least_levels <= arguments.levels:
        raise Failure("the least panel levels must be at least 2 and at most --levels")

    # expansion order, on the coarsest panels
    higher_order, _, seconds, _ = solve(1.0, arguments.order + 1)
    print(f"order = {arguments.order}")
    print(f"order_check_seconds = {seconds:.2f}")
    previous = None
    total_seconds = seconds
    moved = None
    for level in range(1, arguments.levels + 1):
        scale = 0.5 ** (level - 1)
        current, panels, seconds, extras = solve(scale, arguments.order)
        total_seconds += seconds
        for key, value in current.items():
            if not value > 0.0:
                raise Failure(f"level {level}: {key} is {value}, not positive")
        print(f"level{level}_scale = {scale}")
        print(f"level{level}_panels = {panels}")
        print(f"level{level}_seconds = {seconds:.2f}")
        for key, value in current.items():
            print(f"level{level}_{key} = {value:.4f}")
        for key, value in extras.items():
            print(f"level{level}_{key} = {value}")
        if level == 1:
            order_moved = change_pct(current, higher_order)
            print(f"order_change_pct = {order_moved:.4f}")
            if order_moved >= arguments.order_settle:
                raise Failure(f"order {arguments.order + 1} moved a figure by {order_moved:.3f}% from order "
                              f"{arguments.order}, not less than {arguments.order_settle}%")
        sys.stdout.flush()
        if previous is not None:
            moved = change_pct(previous, current)
            print(f"level{level}_change_pct = {moved:.4f}")
            if level >= arguments.least_levels and moved < arguments.settle:
                for key, value in current.items():
                    print(f"{key} = {value:.4f}")
                print(f"levels = {level}")
                print(f"panels = {panels}")
                print(f"change_pct = {moved:.4f}")
                print(f"seconds = {total_seconds:.2f}")
                return current
        previous = current
    raise Failure(f"the figures still moved {moved:.3f}% at the last of {arguments.levels} panel levels, "
                  f"more than {arguments.settle}%")


def run(name, arguments, body):
    """Runs body() after loading fastcap2 and capping memory; returns the exit status and reports failures."""
    try:
        fastcap = load_fastcap()
        print(f"fastcap2_version = {FASTCAP_VERSION}")
        if arguments.probe:
            return 0
        cap_memory(arguments.memory_gb)
        body(fastcap)
        return 0
    except Failure as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    except MemoryError:
        print(f"{name}: FastCap2 ran out of the {arguments.memory_gb} GB address space", file=sys.stderr)
        return 1
    except RuntimeError as error:
        print(f"{name}: FastCap2 failed: {error}", file=sys.stderr)
        return 1
