#!/usr/bin/env python3
"""Figures of the levels and lists benches, and readers of the files in signoff's run folders."""

import argparse
import csv
import math
import os
import re
import sys

LISTS = (("upper", 2), ("lower", 5), ("permuted", 3), ("dim", 6))
UDARK = 8
DARK_LISTS = (("dark", UDARK), ("quarter", UDARK))
OVER_RANGE_LISTS = (("over20", 2), ("over50", 2))
LEVEL_LISTS = LISTS + DARK_LISTS + OVER_RANGE_LISTS
NO_CODE = 8
SEQUENCE = (("dark frame lit", 0), ("dark step", 1)) + LISTS[:3] + (("all dark", NO_CODE), ("in3 above in2", 3),
                                                                    ("in3 below in2", 2), ("half-unit winner", 6))
LISTED = ("in3 above in2", "in3 below in2", "half-unit winner")
DARK_LIT = SEQUENCE[0][0]
POWER_DOWN = 9
WAKES = (("upper ramp", 2, "ramp"), ("dim ramp", 6, "ramp"), ("power-down", POWER_DOWN, None),
         ("upper wake", 2, "pd_n"), ("power-down", POWER_DOWN, None), ("dim wake", 6, "pd_n"))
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
    for line, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path} line {line}: {len(row)} fields, expected {len(names)}")
        for name, field in zip(names, row):
            columns[name].append(number(field, f"{path} line {line}, {name}"))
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

def held_rows(times, select, count=len(LEVEL_LISTS)):
    """Last row of each list, from the bench's select waveform, which steps 0, 1, 2 ... between lists."""
    rows = []
    for index in range(count):
        held = [k for k, value in enumerate(select) if abs(value - index) < 0.01]
        if not held:
            raise MeasureError(f"list {index} is never held")
        if times[held[-1]] - times[held[0]] <= 0:
            raise MeasureError(f"list {index} is held for no time")
        rows.append(held[-1])
    return rows


def list_levels(table):
    """Levels at the end of each list, by list name; u holds u0 to u7 and udark.

    A mismatch sample ends after the dark list, so the quarter and over-range lists may be missing together.
    """
    select = node(table, "sel")
    count = len(LEVEL_LISTS)
    if max(select) < count - len(OVER_RANGE_LISTS) - 1.5:
        count -= len(OVER_RANGE_LISTS) + 1
    rows = held_rows(column(table, "time"), select, count)
    found = {}
    for row, (name, winner) in zip(rows, LEVEL_LISTS):
        u = [node(table, f"u{k}", row) for k in range(8)] + [node(table, "udark", row)]
        levels = {"u": u, "winner": u[winner],
                  "loser": max(value for k, value in enumerate(u) if k != winner)}
        if winner != UDARK:
            levels["pin"] = node(table, f"in{winner}", row)
        for level in ("thr", "dhi", "dlo"):
            levels[level] = node(table, level, row)
        if name in ("upper", "lower"):
            levels["upper"] = max(node(table, f"ua{k}", row) for k in range(8))
            levels["lower"] = max(node(table, f"ub{k}", row) for k in range(1, 8))
        if name in dict(OVER_RANGE_LISTS):
            levels["supply"] = -column(table, "i(vdd)")[row]
        found[name] = levels
    return found


def decision(u, thr):
    """Code and valid that the comparators and the logic give for levels u (u0 to u7, udark)."""
    high = [k for k in range(8) if u[k] > thr]
    valid = len(high) == 1 and u[UDARK] <= thr
    return (high[0] if valid else None), valid


def levels(table):
    held = list_levels(table)
    figures = {}
    winner_margins, loser_margins, headroom = [], [], []
    dhi_errors, dlo_errors, upper_match, lower_match = [], [], [], []
    for name, winner in LISTS:
        row = held[name]
        winner_margins.append(row["winner"] - row["thr"])
        loser_margins.append(row["thr"] - row["loser"])
        headroom.append(row["pin"] - row["winner"])
        if name in ("upper", "lower"):
            dhi_errors.append(abs(row["dhi"] - row["upper"]))
            dlo_errors.append(abs(row["dlo"] - row["lower"]))
            upper_match.append(abs(row["upper"] - row["winner"]))
            # replica B copies the main array's losers, so udark is left out of this one
            pixel_loser = max(value for k, value in enumerate(row["u"][:8]) if k != winner)
            lower_match.append(abs(row["lower"] - pixel_loser))
        print(f"{name}: winner u{winner} {row['winner']:.4f} V, highest loser {row['loser']:.4f} V, "
              f"thr {row['thr']:.4f} V, dhi {row['dhi']:.4f} V, dlo {row['dlo']:.4f} V")

    # dark flag: udark above thr holds valid low, and below thr it leaves a dim winner valid
    flags = {name: held[name]["u"][UDARK] - held[name]["thr"] for name, _ in DARK_LISTS if name in held}
    flags["dim"] = held["dim"]["thr"] - held["dim"]["u"][UDARK]
    for name in ("dark", "quarter", "dim"):
        if name not in held:
            print(f"{name}: not run in a mismatch sample")
            continue
        row = held[name]
        code, valid = decision(row["u"], row["thr"])
        brightest = max(row["u"][:8])
        print(f"{name}: udark {row['u'][UDARK]:.4f} V, brightest input {brightest:.4f} V, "
              f"thr {row['thr']:.4f} V, flag margin {1000 * flags[name]:.1f} mV, valid {int(valid)}")

    for name, winner in OVER_RANGE_LISTS:
        if name not in held:
            print(f"{name}: not run in a mismatch sample")
            continue
        row = held[name]
        code, valid = decision(row["u"], row["thr"])
        print(f"{name}: code {code if valid else '-'}, valid {int(valid)}, winner margin "
              f"{1000 * (row['winner'] - row['thr']):.1f} mV, loser margin {1000 * (row['thr'] - row['loser']):.1f} mV, "
              f"pin headroom {1000 * (row['pin'] - row['winner']):.1f} mV, supply {1e6 * row['supply']:.3f} uA")

    figures["winner_margin_mv"] = 1000 * min(winner_margins)
    figures["loser_margin_mv"] = 1000 * min(loser_margins)
    figures["dhi_error_mv"] = 1000 * max(dhi_errors)
    figures["dlo_error_mv"] = 1000 * max(dlo_errors)
    figures["upper_match_mv"] = 1000 * max(upper_match)
    figures["lower_match_mv"] = 1000 * max(lower_match)
    figures["pin_headroom_mv"] = 1000 * min(headroom)
    figures["dark_margin_mv"] = 1000 * min(flags["dark"], flags["dim"])
    if "quarter" in flags:
        figures["quarter_margin_mv"] = 1000 * flags["quarter"]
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
    """Spans of constant expected code, from the bench's marker waveform; NO_CODE expects valid low.

    The marker ramps between codes, so spans shorter than shortest_s are the ramp and are dropped.
    """
    spans = []
    start, code = times[0], round(marker[0])
    for t, value in zip(times, marker):
        if round(value) != code:
            spans.append((start, t, code))
            start, code = t, round(value)
    spans.append((start, times[-1], code))
    return [span for span in spans if 0 <= span[2] <= POWER_DOWN and span[1] - span[0] >= shortest_s]


def named_spans(table):
    """Spans of the sequence, as (start, end, name, winner); a run may end before the listed steps."""
    spans = segments(column(table, "time"), node(table, "expect"))
    shortest = len(SEQUENCE) - len(LISTED)
    if len(spans) not in (len(SEQUENCE), shortest):
        raise MeasureError(f"marker gives {len(spans)} lists, expected {len(SEQUENCE)} or {shortest}")
    named = []
    for (start, end, code), (name, winner) in zip(spans, SEQUENCE):
        if code != winner:
            raise MeasureError(f"the {name} span expects code {code}, expected {winner}")
        named.append((start, end, name, winner))
    return named


def lists(table, vdd, hold_s=1e-6, before_s=10e-9):
    times = column(table, "time")
    clk = node(table, "clk")
    code = [node(table, f"code{bit}") for bit in range(3)]
    valid = node(table, "valid")
    u = [node(table, f"u{k}") for k in range(8)] + [node(table, "udark")]
    thr = node(table, "thr")
    half = vdd / 2
    falls = crossings(times, clk, half, rising=False)
    rises = crossings(times, clk, half, rising=True)
    if not falls or not rises:
        raise MeasureError("the clock never crosses half the supply")
    spans = named_spans(table)

    def levels_at(t):
        rise = max((r for r in rises if r < t), default=None)
        if rise is None:
            raise MeasureError(f"no rising edge before the strobe at {t * 1e6:.2f} us")
        return rise, [sample(times, line, rise - before_s) - sample(times, thr, rise - before_s) for line in u]

    figures = {"correct_lists": 0}
    settle_times = []
    winner_margin, loser_margin, kickback = math.inf, math.inf, 0.0
    print("strobe  time_us  list  code  valid  ok  u-thr_mV (u0..u7, udark)")
    for number, (start, end, name, expected) in enumerate(spans):
        strobes = [t for t in falls if start < t and t + hold_s < end]
        if not strobes:
            raise MeasureError(f"list {number} holds no strobe")
        good = []
        for t in strobes:
            bits = [sample(times, line, t + hold_s) > half for line in code]
            value = bits[0] + 2 * bits[1] + 4 * bits[2]
            is_valid = sample(times, valid, t + hold_s) > half
            good.append(not is_valid if expected == NO_CODE else is_valid and value == expected)
            _, levels = levels_at(t)
            print(f"{len(good):6d} {t * 1e6:8.2f} {number:5d} {value:5d} {int(is_valid):6d} {int(good[-1]):3d}  "
                  + " ".join(f"{1000 * level:7.1f}" for level in levels))
        first = len(good)
        while first > 0 and good[first - 1]:
            first -= 1
        settle = None if first == len(good) else strobes[first] + hold_s - start
        if name in LISTED:
            state = f"code {value} with valid {int(is_valid)} at its last strobe"
            print(f"listed step, {name}: " + ("not settled by its end" if settle is None else
                                              f"settled after {1e6 * settle:.1f} us") + f", {state}, judged by no row")
            continue
        if settle is None:
            print(f"list {number}, {name}: not settled by its end")
            continue
        print(f"list {number}, {name}: settled after {1e6 * settle:.1f} us")
        settle_times.append(settle)
        if name == DARK_LIT:
            figures["dark_lit_us"] = 1e6 * settle
        if settle * 1e6 <= SETTLE_LIMIT_US:
            figures["correct_lists"] += 1
        if expected == NO_CODE:
            # a dark frame is right while udark or no input is above thr, so it has no margins
            continue
        for t in strobes[first:]:
            rise, levels = levels_at(t)
            winner_margin = min(winner_margin, levels[expected])
            loser_margin = min(loser_margin, -max(v for k, v in enumerate(levels) if k != expected))
            window = [k for k, t_k in enumerate(times) if rise <= t_k <= rise + hold_s]
            for line in u:
                rest = sample(times, line, rise - before_s)
                kickback = max([kickback] + [abs(line[k] - rest) for k in window])
    if len(spans) < len(SEQUENCE):
        print("listed steps: not run at this corner")
    if len(settle_times) == len(SEQUENCE) - len(LISTED):
        figures["settle_us"] = 1e6 * max(settle_times)
    if math.isfinite(winner_margin):
        figures["strobe_winner_margin_mv"] = 1000 * winner_margin
        figures["strobe_loser_margin_mv"] = 1000 * loser_margin
        figures["kickback_mv"] = 1000 * kickback
    return figures


# wake-up

def wake(table, vdd, before_s=10e-9):
    """Time from each supply ramp or rise of pd_n to the strobe from which the decision stays right.

    Each decision is taken from u and thr just before a rising edge of the bench's strobe node, as the
    comparators and the logic would give it.
    """
    times = column(table, "time")
    u = [node(table, f"u{k}") for k in range(8)] + [node(table, "udark")]
    thr = node(table, "thr")
    join = node(table, "xdut.xbias.join")
    half = vdd / 2
    rises = crossings(times, node(table, "clk"), half, rising=True)
    spans = segments(times, node(table, "expect"))
    if len(spans) != len(WAKES):
        raise MeasureError(f"marker gives {len(spans)} spans, expected {len(WAKES)}")

    settle, boost = {"ramp": [], "pd_n": []}, []
    for (start, end, expected), (name, winner, event) in zip(spans, WAKES):
        if expected != winner:
            raise MeasureError(f"the {name} span expects {expected}, expected {winner}")
        if event is None:
            continue
        strobes = [t for t in rises if start < t - before_s and t < end]
        if not strobes:
            raise MeasureError(f"the {name} span holds no strobe")
        good, wrong = [], 0
        for t in strobes:
            code, valid = decision([sample(times, line, t - before_s) for line in u], sample(times, thr, t - before_s))
            if expected == NO_CODE:
                good.append(not valid)
            else:
                good.append(valid and code == expected)
                wrong += valid and code != expected
        ended = [t for t in crossings(times, join, half, rising=True) if start <= t < end]
        if ended:
            boost.append(ended[0] - start)
        first = len(good)
        while first > 0 and good[first - 1]:
            first -= 1
        boost_text = f"boost ended at {1e6 * (ended[0] - start):.1f} us" if ended else "boost never ended"
        if first == len(good):
            print(f"{name}: not settled by its end, {boost_text}")
            continue
        settle[event].append(strobes[first] - start)
        print(f"{name}: right from the strobe at {1e6 * (strobes[first] - start):.1f} us, {boost_text}, "
              f"{wrong} wrong valid codes before")
    figures = {}
    if len(boost) == sum(1 for _, _, event in WAKES if event):
        figures["boost_end_us"] = 1e6 * max(boost)
    for event, figure in (("ramp", "wake_ramp_us"), ("pd_n", "wake_us")):
        if len(settle[event]) == sum(1 for _, _, e in WAKES if e == event):
            figures[figure] = 1e6 * max(settle[event])
    return figures


# run folders

RUN_LINE = re.compile(r"\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C(?:, res (\w+), cap (\w+))?\s*")
SEED_LINE = re.compile(r"^\.option seed=(\d+)\s*$", re.M)
FIGURE_LINE = re.compile(r"^(\w+) = (\S*)\s*$", re.M)
YIELD_HEADER = ["die", "list", "cell", "winner_margin_mv", "loser_margin_mv", "code", "valid"]


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text}")
    return value


def run_corner(folder, name):
    """Process, supply, temperature and passives of a run, from the first line of the deck signoff wrote."""
    path = os.path.join(folder, "run.sp")
    first = read_text(path).split("\n", 1)[0]
    found = RUN_LINE.fullmatch(first)
    if not found:
        raise MeasureError(f"{path}: unexpected first line '{first}'")
    process, vdd, temp, res, cap = found.groups()
    facts = [f"{float(vdd):.2f} V", f"{float(temp):g} C"]
    if process != name:
        facts.insert(0, process)
    if res:
        facts.append(f"{res} passives" if res == cap else f"{res} resistors, {cap} capacitors")
    return {"name": name, "process": process, "vdd": float(vdd), "facts": facts,
            "text": f"{name} ({', '.join(facts)})"}


def check_extracted(folder):
    path = os.path.join(folder, "cells.spice")
    if not re.search(r"^\* wta_array, extracted by ", read_text(path), re.M):
        raise MeasureError(f"{path}: wta_array was not simulated from its extracted layout")


def run_seed(folder):
    path = os.path.join(folder, "run.sp")
    seeds = set(SEED_LINE.findall(read_text(path)))
    if len(seeds) != 1:
        raise MeasureError(f"{path}: {len(seeds)} seeds, expected 1")
    return int(seeds.pop())


def printed_figure(path, name):
    """A figure that a deck printed once as 'name = value' in its log."""
    found = [value for key, value in FIGURE_LINE.findall(read_text(path)) if key == name]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} {name} lines, expected 1")
    return number(found[0], f"{path}: {name}")


def sample_folders(out, bench, corner, count):
    """Run folders of samples 1 to count of a bench at one corner, in sample order."""
    folder = os.path.join(out, "spec", bench)
    if not os.path.isdir(folder):
        raise MeasureError(f"no run folder {folder}")
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = {}
    for name in os.listdir(folder):
        match = pattern.fullmatch(name)
        if not match:
            raise MeasureError(f"{folder}: unexpected run folder {name}")
        found[int(match.group(1))] = os.path.join(folder, name)
    if sorted(found) != list(range(1, count + 1)):
        raise MeasureError(f"{folder}: samples {sorted(found)}, expected 1 to {count}")
    return [found[index] for index in range(1, count + 1)]


def near_loser_points(path):
    """(current in nA, margin in mV) of every operating point of the near-loser bench, by current."""
    table = read_table(path)
    points = sorted(zip(column(table, "current_na"), column(table, "margin_mv")))
    currents = [current for current, _ in points]
    if len(set(currents)) != len(currents):
        raise MeasureError(f"{path}: a current is given twice")
    if len(points) < 2:
        raise MeasureError(f"{path}: {len(points)} point, expected at least 2")
    return points


def margin_point(points, level_mv=100.0):
    """Current at which the margin falls to level_mv, linear between the two points that bracket it."""
    above = [point for point in points if point[1] >= level_mv]
    below = [point for point in points if point[1] < level_mv]
    if not above or not below:
        raise MeasureError(f"the margin does not cross {level_mv:g} mV")
    (current_above, margin_above), (current_below, margin_below) = max(above), min(below)
    if current_below < current_above:
        raise MeasureError(f"the margin rises again above {level_mv:g} mV")
    share = (margin_above - level_mv) / (margin_above - margin_below)
    return current_above + share * (current_below - current_above)


def yield_lists(path):
    """Rows of a yield record's lists.csv, one for each list of each die."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    except csv.Error as error:
        raise MeasureError(f"{path}: {error}")
    if not rows or rows[0] != YIELD_HEADER:
        raise MeasureError(f"{path}: header is not {','.join(YIELD_HEADER)}")
    found, seen = [], set()
    for line, fields in enumerate(rows[1:], start=2):
        where = f"{path} line {line}"
        if len(fields) != len(YIELD_HEADER):
            raise MeasureError(f"{where}: {len(fields)} fields, expected {len(YIELD_HEADER)}")
        row = dict(zip(YIELD_HEADER, fields))
        if not row["list"] or not row["cell"]:
            raise MeasureError(f"{where}: list or cell is empty")
        for name in ("die", "code", "valid"):
            if not re.fullmatch(r"-?\d+", row[name]):
                raise MeasureError(f"{where}: {name} '{row[name]}' is not an integer")
            row[name] = int(row[name])
        for name in ("winner_margin_mv", "loser_margin_mv"):
            row[name] = number(row[name], f"{where}: {name}")
        if not 0 <= row["code"] <= 7 or row["valid"] not in (0, 1):
            raise MeasureError(f"{where}: code {row['code']}, valid {row['valid']}")
        key = (row["die"], row["list"], row["cell"])
        if key in seen:
            raise MeasureError(f"{where}: die {row['die']} list {row['list']} cell {row['cell']} given twice")
        seen.add(key)
        found.append(row)
    if not found:
        raise MeasureError(f"{path} holds no lists")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("levels", "lists", "wake"))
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
                raise MeasureError(f"--vdd is needed for the {args.bench} bench")
            figures = (lists if args.bench == "lists" else wake)(table, args.vdd)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
