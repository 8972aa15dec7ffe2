#!/usr/bin/env python3
"""Step figures of the winner bench, and the worst winner-loop margin over its ac and step figures."""

import argparse
import cmath
import math
import os
import sys

from measure import MeasureError, read_table, sample, solve_linear

# case, table, step current, winner's u
CASES = (
    ("main", "winner_step.dat", "@iprobe_main[current]", "v(u2)"),
    ("a", "winner_step.dat", "@iprobe_a[current]", "v(xdut.ua0)"),
    ("b", "winner_step.dat", "@iprobe_b[current]", "v(xdut.ub0)"),
    ("dim", "winner_dim.dat", "@iprobe_main[current]", "v(u6)"),
)
AC_TABLE = "winner_ac.txt"
GRID_S = 50e-9
SMALLEST_MOVE_V = 20e-6
POINTS_PER_PERIOD = 20
ORDER = 3


# step edges

def step_edge(times, drive):
    """Start and end of the one rising step in a drive waveform that rests at zero before it."""
    size = drive[-1]
    if size <= 0:
        raise MeasureError("the step does not rise")
    if abs(drive[0]) > 0.01 * size:
        raise MeasureError("the drive does not start from zero")
    below = [k for k, value in enumerate(drive) if value < 0.5 * size]
    above = [k for k, value in enumerate(drive) if value >= 0.5 * size]
    if not below or not above or max(below) > min(above):
        raise MeasureError("the drive holds more than one step")
    start = max(k for k, value in enumerate(drive) if value <= 0.01 * size)
    end = min(k for k, value in enumerate(drive) if value >= 0.99 * size)
    if any(abs(value - size) > 0.01 * size for value in drive[end:]):
        raise MeasureError("the drive does not hold its step")
    return times[start], times[end]


# decay

def roots(coefficients):
    """Roots of z^n + c1 z^(n-1) + ... + cn, by Durand-Kerner iteration."""
    degree = len(coefficients)

    def poly(z):
        value = 1
        for c in coefficients:
            value = value * z + c
        return value

    guesses = [(0.4 + 0.9j) ** k for k in range(degree)]
    for _ in range(500):
        moved = 0
        for k in range(degree):
            others = 1
            for j in range(degree):
                if j != k:
                    others *= guesses[k] - guesses[j]
            if others == 0:
                others = 1e-12
            step = poly(guesses[k]) / others
            guesses[k] -= step
            moved = max(moved, abs(step))
        if moved < 1e-15:
            break
    return guesses


def decay_poles(times, values, start, end, grid_s=GRID_S, order=ORDER):
    """Poles of the free response between start and end, in 1/s.

    A linear prediction of the given order on the first differences of the response, resampled on a
    uniform grid, so the final value drops out. The extra pole soaks up a fast or slow side mode or
    the trapezoidal rule's alternation at the grid rate.
    """
    count = int((end - start) / grid_s)
    if count < 4 * order:
        raise MeasureError("the decay window holds too few points")
    grid = [sample(times, values, start + k * grid_s) for k in range(count + 1)]
    diff = [b - a for a, b in zip(grid, grid[1:])]
    rows = [[diff[n + order - 1 - j] for j in range(order)] for n in range(len(diff) - order)]
    targets = [diff[n + order] for n in range(len(diff) - order)]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(order)] for i in range(order)]
    right = [sum(row[i] * t for row, t in zip(rows, targets)) for i in range(order)]
    scale = max(abs(normal[i][i]) for i in range(order))
    if scale == 0:
        raise MeasureError("the response does not move in the decay window")
    try:
        weights = solve_linear(normal, right)
    except MeasureError:
        raise MeasureError("the decay fit is singular")
    poles = []
    for z in roots([-w for w in weights]):
        if abs(z) == 0:
            continue
        poles.append(cmath.log(z) / grid_s)
    return poles


def loop_damping(poles, grid_s=GRID_S):
    """Damping ratio and natural frequency (rad/s) of the loop's pole pair among the fitted poles.

    Poles above a quarter of the grid rate are not the loop's. A complex pair is the loop; without
    one, the two slowest real poles are, and their ratio is at least 1.
    """
    usable = [p for p in poles if abs(p.imag) * grid_s < math.pi / 2]
    pairs = [p for p in usable if p.imag > 1e-6 * abs(p)]
    if pairs:
        pole = max(pairs, key=lambda p: p.real)
        natural = abs(pole)
        return -pole.real / natural, natural
    real = sorted((p.real for p in usable), reverse=True)
    if len(real) < 2:
        raise MeasureError("the decay shows fewer than two modes")
    first, second = real[0], real[1]
    if first >= 0:
        raise MeasureError("the response grows without ringing")
    natural = math.sqrt(first * second)
    return -(first + second) / (2 * natural), natural


def margin_deg(zeta):
    """Phase margin of the loop whose closed-loop second-order pair has damping ratio zeta."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


# one step

def step_figures(times, values, edge, end, grid_s=GRID_S):
    step_start, step_end = edge
    window = [k for k, t in enumerate(times) if step_start <= t <= end]
    if len(window) < 2 or times[window[-1]] - step_start < 0.9 * (end - step_start):
        raise MeasureError("the run ends before the step window")
    longest = max(times[k] - times[k - 1] for k in window[1:])
    if longest > grid_s * 1.001:
        raise MeasureError(f"time steps of {longest * 1e9:.0f} ns, longer than the {grid_s * 1e9:.0f} ns grid")
    rest = sample(times, values, step_start)
    final = values[window[-1]]
    move = final - rest
    if abs(move) < SMALLEST_MOVE_V:
        raise MeasureError(f"the step moves u by {move * 1e6:.2f} uV only")

    share = [(values[k] - rest) / move for k in window]
    half = next((n for n, s in enumerate(share) if s >= 0.5), None)
    if half is None:
        raise MeasureError("u never makes half of its final move")
    wrong_at = max(range(half + 1), key=lambda n: -share[n])
    wrong = max(0.0, -share[wrong_at])
    overshoot = max(0.0, max(share[half:]) - 1)

    start = max(times[window[wrong_at]], step_end)
    poles = decay_poles(times, values, start, times[window[-1]], grid_s)
    zeta, natural = loop_damping(poles, grid_s)
    if natural * grid_s > 2 * math.pi / POINTS_PER_PERIOD:
        raise MeasureError("the grid does not resolve the loop's ringing")
    return {
        "move_mv": 1000 * move,
        "wrong_way": wrong,
        "overshoot": overshoot,
        "damping": zeta,
        "f0_khz": natural / (2 * math.pi) / 1e3,
        "margin_deg": margin_deg(zeta),
    }


def step_cases(tables):
    """Figures of every case, each step judged up to the next step in its table or the table's end."""
    results = {}
    for name, table_name, drive_name, node_name in CASES:
        table = tables[table_name]
        for column in ("time", drive_name, node_name):
            if column not in table:
                raise MeasureError(f"{table_name}: column {column} is missing")
        times = table["time"]
        edge = step_edge(times, table[drive_name])
        later = []
        for _, other_table, other_drive, _ in CASES:
            if other_table == table_name and other_drive != drive_name:
                other_edge = step_edge(times, table[other_drive])
                if other_edge[0] > edge[0]:
                    later.append(other_edge[0])
        end = min(later) if later else times[-1]
        try:
            results[name] = step_figures(times, table[node_name], edge, end)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}")
    return results


def read_ac(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if not lines or lines[0] != ["case", "margin_deg"]:
        raise MeasureError(f"{path} has no header")
    margins = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, expected 2")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path} line {number}: '{fields[1]}' is not a number")
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number}: margin is {fields[1]}")
        margins[fields[0]] = value
    missing = [name for name, *_ in CASES if name not in margins]
    if missing:
        raise MeasureError(f"{path}: no ac margin for {' '.join(missing)}")
    return margins


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="default: $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no folder given and SIGNOFF_DIR is not set")
        ac = read_ac(os.path.join(folder, AC_TABLE))
        tables = {name: read_table(os.path.join(folder, name)) for name in {case[1] for case in CASES}}
        steps = step_cases(tables)
    except MeasureError as error:
        print(f"winner_step: {error}", file=sys.stderr)
        return 1
    for name, figures in steps.items():
        print(f"winner_step_move_{name}_mv = {figures['move_mv']:.6g}")
        print(f"winner_step_wrong_way_{name} = {figures['wrong_way']:.6g}")
        print(f"winner_step_overshoot_{name} = {figures['overshoot']:.6g}")
        print(f"winner_step_damping_{name} = {figures['damping']:.6g}")
        print(f"winner_step_f0_{name}_khz = {figures['f0_khz']:.6g}")
        print(f"winner_step_margin_{name}_deg = {figures['margin_deg']:.6g}")
    worst = min(list(ac.values()) + [figures["margin_deg"] for figures in steps.values()])
    print(f"winner_loop_margin_deg = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
