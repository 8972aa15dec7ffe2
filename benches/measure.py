#!/usr/bin/env python3
"""Figures of the levels and lists benches, from the tables that their decks write."""

import argparse
import math
import os
import sys

LISTS = (("upper", 2), ("lower", 5), ("permuted", 3), ("dim", 6))
SEQUENCE = (("dark step", 1),) + LISTS[:3]
SETTLE_LIMIT_US = 200.0


class MeasureError(Exception):
    pass


def solve_linear(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[k]) + [vector[k]] for k in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda k: abs(rows[k][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise MeasureError("singular linear system")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for k in range(size):
            if k != column:
                share = rows[k][column] / rows[column][column]
                rows[k] = [a - share * b for a, b in zip(rows[k], rows[column])]
    return [rows[k][size] / rows[k][k] for k in range(size)]


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path} line {number}: {len(row)} fields, expected {len(names)}")
        for name, field in zip(names, row):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path} line {number}: '{field}' is not a number")
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: {name} is {field}")
            columns[name].append(value)
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"column {name} is missing")
    return table[name]


def node(table, name, index=None):
    for key in (f"v(xdut.{name})", f"v(xdut.xcore.{name})", f"v({name})"):
        if key in table:
            values = table[key]
            return values if index is None else values[index]
    raise MeasureError(f"column v({name}) is missing")


# levels

def held_rows(times, select):
    """Last row of each list, from the bench's select waveform, which steps 0, 1, 2, 3 between lists."""
    rows = []
    for index in range(len(LISTS)):
        held = [k for k, value in enumerate(select) if abs(value - index) < 0.01]
        if not held:
            raise MeasureError(f"list {index} is never held")
        if times[held[-1]] - times[held[0]] <= 0:
            raise MeasureError(f"list {index} is held for no time")
        rows.append(held[-1])
    return rows


def levels(table):
    rows = held_rows(column(table, "time"), node(table, "sel"))
    figures = {}
    winner_margins, loser_margins, headroom = [], [], []
    dhi_errors, dlo_errors, upper_match, lower_match = [], [], [], []
    for row, (name, winner) in zip(rows, LISTS):
        u = [node(table, f"u{k}", row) for k in range(8)]
        thr = node(table, "thr", row)
        losers = [value for k, value in enumerate(u) if k != winner]
        winner_margins.append(u[winner] - thr)
        loser_margins.append(thr - max(losers))
        headroom.append(node(table, f"in{winner}", row) - u[winner])
        if name in ("upper", "lower"):
            upper = max(node(table, f"ua{k}", row) for k in range(8))
            lower = max(node(table, f"ub{k}", row) for k in range(1, 8))
            dhi_errors.append(abs(node(table, "dhi", row) - upper))
            dlo_errors.append(abs(node(table, "dlo", row) - lower))
            upper_match.append(abs(upper - u[winner]))
            lower_match.append(abs(lower - max(losers)))
        print(f"{name}: winner u{winner} {u[winner]:.4f} V, highest loser {max(losers):.4f} V, "
              f"thr {thr:.4f} V, dhi {node(table, 'dhi', row):.4f} V, dlo {node(table, 'dlo', row):.4f} V")
    figures["winner_margin_mv"] = 1000 * min(winner_margins)
    figures["loser_margin_mv"] = 1000 * min(loser_margins)
    figures["dhi_error_mv"] = 1000 * max(dhi_errors)
    figures["dlo_error_mv"] = 1000 * max(dlo_errors)
    figures["upper_match_mv"] = 1000 * max(upper_match)
    figures["lower_match_mv"] = 1000 * max(lower_match)
    figures["pin_headroom_mv"] = 1000 * min(headroom)
    return figures


# lists

def crossings(times, values, level, rising):
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1], values[k]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            found.append(times[k - 1] + share * (times[k] - times[k - 1]))
    return found


def sample(times, values, when):
    if when < times[0] or when > times[-1]:
        raise MeasureError(f"sample at {when * 1e6:.3f} us lies outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (when - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def segments(times, marker, shortest_s=1e-6):
    """Spans of constant expected code, from the bench's marker waveform.

    The marker ramps between codes, so spans shorter than shortest_s are the ramp and are dropped.
    """
    spans = []
    start, code = times[0], round(marker[0])
    for t, value in zip(times, marker):
        if round(value) != code:
            spans.append((start, t, code))
            start, code = t, round(value)
    spans.append((start, times[-1], code))
    return [span for span in spans if 0 <= span[2] <= 7 and span[1] - span[0] >= shortest_s]


def lists(table, vdd, hold_s=1e-6, before_s=10e-9):
    times = column(table, "time")
    clk = node(table, "clk")
    marker = node(table, "expect")
    code = [node(table, f"code{bit}") for bit in range(3)]
    valid = node(table, "valid")
    u = [node(table, f"u{k}") for k in range(8)]
    thr = node(table, "thr")
    half = vdd / 2
    falls = crossings(times, clk, half, rising=False)
    rises = crossings(times, clk, half, rising=True)
    if not falls or not rises:
        raise MeasureError("the clock never crosses half the supply")
    spans = segments(times, marker)
    if len(spans) != len(SEQUENCE):
        raise MeasureError(f"marker gives {len(spans)} lists, expected {len(SEQUENCE)}")

    figures = {"correct_lists": 0}
    settle_times = []
    winner_margin, loser_margin, kickback = math.inf, math.inf, 0.0
    print("strobe  time_us  list  code  valid  ok  u-thr_mV (u0..u7)")
    for number, (start, end, expected) in enumerate(spans):
        strobes = [t for t in falls if start < t and t + hold_s < end]
        if not strobes:
            raise MeasureError(f"list {number} holds no strobe")
        good = []
        for t in strobes:
            bits = [sample(times, line, t + hold_s) > half for line in code]
            value = bits[0] + 2 * bits[1] + 4 * bits[2]
            is_valid = sample(times, valid, t + hold_s) > half
            good.append(is_valid and value == expected)
            rise = max((r for r in rises if r < t), default=None)
            if rise is None:
                raise MeasureError(f"no rising edge before the strobe at {t * 1e6:.2f} us")
            levels = [sample(times, line, rise - before_s) - sample(times, thr, rise - before_s) for line in u]
            print(f"{len(good):6d} {t * 1e6:8.2f} {number:5d} {value:5d} {int(is_valid):6d} {int(good[-1]):3d}  "
                  + " ".join(f"{1000 * level:7.1f}" for level in levels))
        first = len(good)
        while first > 0 and good[first - 1]:
            first -= 1
        if first == len(good):
            print(f"list {number}: not settled by its end")
            continue
        settle = strobes[first] + hold_s - start
        settle_times.append(settle)
        if settle * 1e6 <= SETTLE_LIMIT_US:
            figures["correct_lists"] += 1
        for t in strobes[first:]:
            rise = max(r for r in rises if r < t)
            levels = [sample(times, line, rise - before_s) - sample(times, thr, rise - before_s) for line in u]
            winner_margin = min(winner_margin, levels[expected])
            loser_margin = min(loser_margin, -max(v for k, v in enumerate(levels) if k != expected))
            window = [k for k, t_k in enumerate(times) if rise <= t_k <= rise + hold_s]
            for line in u:
                rest = sample(times, line, rise - before_s)
                kickback = max([kickback] + [abs(line[k] - rest) for k in window])
    if len(settle_times) == len(spans):
        figures["settle_us"] = 1e6 * max(settle_times)
    if math.isfinite(winner_margin):
        figures["strobe_winner_margin_mv"] = 1000 * winner_margin
        figures["strobe_loser_margin_mv"] = 1000 * loser_margin
        figures["kickback_mv"] = 1000 * kickback
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("levels", "lists"))
    parser.add_argument("table", nargs="?", help="default: BENCH.dat in $SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    args = parser.parse_args(argv)
    try:
        if args.table is None:
            if "SIGNOFF_DIR" not in os.environ:
                raise MeasureError("no table given and SIGNOFF_DIR is not set")
            args.table = os.path.join(os.environ["SIGNOFF_DIR"], f"{args.bench}.dat")
        if args.vdd is None and "SIGNOFF_VDD" in os.environ:
            args.vdd = float(os.environ["SIGNOFF_VDD"])
        table = read_table(args.table)
        if args.bench == "levels":
            figures = levels(table)
        else:
            if args.vdd is None:
                raise MeasureError("--vdd is needed for the lists bench")
            figures = lists(table, args.vdd)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
