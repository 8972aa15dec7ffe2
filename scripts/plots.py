#!/usr/bin/env python3
"""Datasheet plots of the lists, levels and offset benches, each from a signoff sim run folder."""

import argparse
import math
import os
import re
import statistics
import sys
import textwrap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

I_M_NA = 10.0
WIDTH_IN, DPI = 8.0, 100
MAKER = "Made by make plots (scripts/plots.py)."
EXTRACTED = ("The core (wta_array) is extracted from its layout and the other blocks are simulated from their "
             "schematics (signoff/wta8.toml).")


class PlotError(Exception):
    pass


# run folders

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")


def corner_of(folder, name):
    """Corner facts from the first line of the deck that signoff wrote for the run."""
    path = os.path.join(folder, "run.sp")
    first = read_text(path).split("\n", 1)[0]
    found = re.fullmatch(r"\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C(?:, res (\w+), cap (\w+))?\s*", first)
    if not found:
        raise PlotError(f"{path}: unexpected first line '{first}'")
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
        raise PlotError(f"{path}: wta_array was not simulated from its extracted layout")


def run_folder(out, bench, name):
    folder = os.path.join(out, "spec", bench, name)
    if not os.path.isdir(folder):
        raise PlotError(f"no run folder {folder}")
    check_extracted(folder)
    return folder


# levels

LEVELS_LINE = re.compile(
    r"(\w+): winner u(\d) (\S+) V, highest loser (\S+) V, thr (\S+) V, dhi (\S+) V, dlo (\S+) V")
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text}")
    return value


def read_levels(path):
    """Per-list levels and the figures that the levels post script printed."""
    lists, figures = {}, {}
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        where = f"{path} line {line_number}"
        if found := LEVELS_LINE.fullmatch(line.strip()):
            name = found.group(1)
            if name in lists:
                raise PlotError(f"{where}: list {name} given twice")
            winner, loser, thr, dhi, dlo = (number(text, where) for text in found.groups()[2:])
            lists[name] = {"winner": winner, "loser": loser, "thr": thr, "dhi": dhi, "dlo": dlo,
                           "index": int(found.group(2))}
        elif found := FIGURE_LINE.fullmatch(line.strip()):
            figures[found.group(1)] = number(found.group(2), where)
        elif line.strip():
            raise PlotError(f"{where}: unexpected line '{line.strip()}'")
    for name, winner in measure.LISTS:
        if name not in lists:
            raise PlotError(f"{path}: no line for the {name} list")
        if lists[name]["index"] != winner:
            raise PlotError(f"{path}: the {name} list names winner u{lists[name]['index']}, expected u{winner}")
    if len(lists) != len(measure.LISTS):
        raise PlotError(f"{path}: {len(lists)} lists, expected {len(measure.LISTS)}")
    for name in ("winner_margin_mv", "loser_margin_mv"):
        if name not in figures:
            raise PlotError(f"{path}: figure {name} is missing")
    return lists, figures


def summarize_levels(lists):
    """Worst winner and highest loser over the lists, and the spread of each level over them."""
    summary = {"worst_winner": min(row["winner"] for row in lists.values()),
               "highest_loser": max(row["loser"] for row in lists.values())}
    for level in ("dhi", "thr", "dlo"):
        values = [row[level] for row in lists.values()]
        summary[level] = statistics.fmean(values)
        summary[level + "_spread"] = max(values) - min(values)
    return summary


# offset

OFFSET_LINE = re.compile(r"^offset_pct = (\S+)\s*$", re.M)
SEED_LINE = re.compile(r"^\.option seed=(\d+)\s*$", re.M)


def seed_of(folder):
    path = os.path.join(folder, "run.sp")
    seeds = set(SEED_LINE.findall(read_text(path)))
    if len(seeds) != 1:
        raise PlotError(f"{path}: {len(seeds)} seeds, expected 1")
    return int(seeds.pop())


def read_offsets(out, corner, count):
    """offset_pct of each mismatch sample, in sample order; every sample 1..count must be there once."""
    bench = os.path.join(out, "spec", "offset")
    if not os.path.isdir(bench):
        raise PlotError(f"no run folder {bench}")
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = {}
    for name in os.listdir(bench):
        if match := pattern.fullmatch(name):
            found[int(match.group(1))] = os.path.join(bench, name)
        else:
            raise PlotError(f"{bench}: unexpected run folder {name}")
    if sorted(found) != list(range(1, count + 1)):
        raise PlotError(f"{bench}: samples {sorted(found)}, expected 1 to {count}")
    values = []
    for index in range(1, count + 1):
        check_extracted(found[index])
        path = os.path.join(found[index], "run.log")
        lines = OFFSET_LINE.findall(read_text(path))
        if len(lines) != 1:
            raise PlotError(f"{path}: {len(lines)} offset_pct lines, expected 1")
        values.append(number(lines[0], path))
    return values, [found[index] for index in range(1, count + 1)]


def sigma(values):
    """Sample standard deviation about the mean, as the offset row's sigma statistic."""
    if len(values) < 2:
        raise PlotError("a sigma needs at least two samples")
    return statistics.stdev(values)


# lists

def list_spans(table):
    """Spans of the dark step and the three lists, named, from the bench's expected-code marker."""
    try:
        spans = measure.segments(measure.column(table, "time"), measure.node(table, "expect"))
    except measure.MeasureError as error:
        raise PlotError(str(error))
    if len(spans) != len(measure.SEQUENCE):
        raise PlotError(f"marker gives {len(spans)} lists, expected {len(measure.SEQUENCE)}")
    named = []
    for (start, end, code), (name, winner) in zip(spans, measure.SEQUENCE):
        if code != winner:
            raise PlotError(f"the {name} span expects code {code}, expected {winner}")
        named.append((start, end, name, winner))
    return named


# drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.color": "#e4e4e4", "grid.linewidth": 0.6})
    return plt


def caption(figure, sentences):
    text = textwrap.fill(" ".join(sentences), width=140)
    figure.text(0.01, 0.01, text, fontsize=7.5, color="#333333", va="bottom", ha="left")


def save(figure, path, about):
    import io
    from PIL import Image, PngImagePlugin

    # a 128-colour palette keeps a busy transient under 100 kB at 800 px
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    image = Image.open(buffer).convert("RGB").quantize(colors=128)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", f"{about} {MAKER}")
    packed = io.BytesIO()
    image.save(packed, format="png", optimize=True, pnginfo=info)
    if packed.tell() > 100_000:
        raise PlotError(f"{path} would be {packed.tell()} bytes, over 100 kB")
    with open(path, "wb") as handle:
        handle.write(packed.getvalue())


def run_line(args):
    return f"Run: {args.run}, on {args.date}."


def plot_lists(args):
    folder = run_folder(args.out, "lists", args.corner)
    corner = corner_of(folder, args.corner)
    try:
        table = measure.read_table(os.path.join(folder, "lists.dat"))
        times = measure.column(table, "time")
        u = [measure.node(table, f"u{k}") for k in range(8)]
        levels = {name: measure.node(table, name) for name in ("dhi", "thr", "dlo")}
        strobes = measure.crossings(times, measure.node(table, "clk"), corner["vdd"] / 2, rising=False)
        spans = list_spans(table)
    except measure.MeasureError as error:
        raise PlotError(f"{folder}: {error}")
    if not strobes:
        raise PlotError(f"{folder}: the clock never falls through half the supply")

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 5.0))
    figure.subplots_adjust(left=0.08, right=0.87, top=0.93, bottom=0.20)
    microseconds = [1e6 * t for t in times]
    colors = plt.get_cmap("tab10").colors
    for k in range(8):
        axes.plot(microseconds, u[k], color=colors[k], linewidth=1.0, label=f"u{k}")
    styles = {"dhi": ("#000000", "--"), "thr": ("#000000", "-"), "dlo": ("#000000", ":")}
    for name, (color, style) in styles.items():
        axes.plot(microseconds, levels[name], color=color, linestyle=style, linewidth=1.3, label=name)

    # list changes and strobes
    top = max(max(values) for values in u + list(levels.values()))
    for start, end, name, winner in spans:
        axes.axvline(1e6 * start, color="#888888", linewidth=0.8, linestyle=(0, (4, 3)))
        axes.text(1e6 * (start + end) / 2, top + 0.08, f"{name}\n(u{winner})", ha="center", va="bottom",
                  fontsize=8)
    low = min(min(values) for values in u + list(levels.values()))
    axes.plot([1e6 * t for t in strobes], [low - 0.06] * len(strobes), linestyle="none", marker="|",
              markersize=5, color="#999999", label="strobe")
    axes.set_ylim(low - 0.12, top + 0.30)
    axes.set_xlim(0, microseconds[-1])
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title(f"Lists bench at {corner['text']}: u nodes, dhi, dlo and thr")
    axes.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8, frameon=False)
    caption(figure, [
        run_line(args),
        "Nominal, without mismatch.",
        EXTRACTED,
        "Dashed lines mark the list changes, and the ticks at the bottom the strobes (clk falling).",
        MAKER,
    ])
    save(figure, args.png, f"Lists bench at {corner['name']}. {run_line(args)}")
    print(f"plots: {args.png}, {len(spans)} lists, {len(strobes)} strobes, {len(times)} points at "
          f"{corner['text']}")


def plot_levels(args):
    rows = []
    for name in args.corners.split(","):
        folder = run_folder(args.out, "levels", name)
        corner = corner_of(folder, name)
        lists, figures = read_levels(os.path.join(folder, "post.log"))
        rows.append((corner, summarize_levels(lists), figures))

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 5.4))
    figure.subplots_adjust(left=0.08, right=0.80, top=0.93, bottom=0.27)
    places = range(len(rows))
    series = (
        ("worst_winner", "worst main winner", "#1f77b4", "o", "-"),
        ("dhi", "dhi", "#000000", "^", "--"),
        ("thr", "thr", "#000000", "s", "-"),
        ("dlo", "dlo", "#000000", "v", ":"),
        ("highest_loser", "highest main loser", "#d62728", "o", "-"),
    )
    for key, label, color, marker, style in series:
        axes.plot(places, [summary[key] for _, summary, _ in rows], color=color, marker=marker,
                  linestyle=style, linewidth=1.0, markersize=5, label=label)
    for place, (_, summary, figures) in zip(places, rows):
        axes.annotate(f"{figures['winner_margin_mv']:.0f} mV", (place, summary["worst_winner"]),
                      xytext=(0, -16), textcoords="offset points", ha="center", fontsize=7.5, color="#1f77b4")
        axes.annotate(f"{figures['loser_margin_mv']:.0f} mV", (place, summary["highest_loser"]),
                      xytext=(0, 10), textcoords="offset points", ha="center", fontsize=7.5, color="#d62728")
    axes.set_xticks(list(places))
    labels = []
    for corner, _, _ in rows:
        facts = corner["facts"]
        labels.append("\n".join([corner["name"]] + [", ".join(facts[k:k + 2]) for k in range(0, len(facts), 2)]))
    axes.set_xticklabels(labels, fontsize=7.5)
    axes.set_xlim(-0.5, len(rows) - 0.5)
    axes.set_ylim(0, 1.1 * max(summary["dhi"] for _, summary, _ in rows))
    axes.set_ylabel("V")
    axes.set_title("Levels bench at each corner: decision levels and the main array's u nodes")
    axes.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8, frameon=False)
    spread = max(max(summary[f"{level}_spread"] for _, summary, _ in rows) for level in ("dhi", "thr", "dlo"))
    caption(figure, [
        run_line(args),
        "Nominal, without mismatch. Levels at the end of the upper, lower and permuted lists. The winner is the "
        "worst and the loser the highest over the three lists, and dhi, thr and dlo are their means over the lists, "
        f"which differ by at most {1000 * spread:.1f} mV. The numbers give the bench's winner_margin_mv (winner "
        "above thr) and loser_margin_mv (loser below thr).",
        EXTRACTED,
        MAKER,
    ])
    save(figure, args.png, f"Levels bench at {args.corners}. {run_line(args)}")
    for corner, summary, figures in rows:
        print(f"plots: {corner['name']} worst winner {summary['worst_winner']:.4f} V, dhi {summary['dhi']:.4f} V, "
              f"thr {summary['thr']:.4f} V, dlo {summary['dlo']:.4f} V, highest loser "
              f"{summary['highest_loser']:.4f} V, winner margin {figures['winner_margin_mv']:.1f} mV, "
              f"loser margin {figures['loser_margin_mv']:.1f} mV")


def plot_offset(args):
    values, folders = read_offsets(args.out, args.corner, args.samples)
    corner = corner_of(folders[0], args.corner)
    seeds = sorted(seed_of(folder) for folder in folders)
    if seeds == list(range(seeds[0], seeds[0] + len(seeds))):
        seed_text = f"Seeds {seeds[0]} to {seeds[-1]}."
    else:
        seed_text = "Seeds " + ", ".join(str(seed) for seed in seeds) + "."
    spread = sigma(values)
    mean = statistics.fmean(values)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 4.4))
    figure.subplots_adjust(left=0.08, right=0.97, top=0.91, bottom=0.25)
    ordered = sorted(values)
    axes.plot(ordered, range(1, len(ordered) + 1), linestyle="none", marker="o", markersize=4.5, color="#1f77b4")
    axes.axvline(0, color="#888888", linewidth=0.8)
    axes.axvline(mean, color="#000000", linewidth=0.8, linestyle="--")
    for side in (-1, 1):
        axes.axvline(mean + side * spread, color="#000000", linewidth=0.8, linestyle=":")
    axes.text(0.02, 0.95, f"sigma {spread:.2f}% of I_M = {I_M_NA:g} nA\nmean {mean:+.2f}%\n"
              f"{len(values)} samples, {min(values):+.2f}% to {max(values):+.2f}%",
              transform=axes.transAxes, va="top", ha="left", fontsize=9,
              bbox={"facecolor": "white", "edgecolor": "#cccccc"})
    axes.set_xlabel("input-referred offset (% of I_M)")
    axes.set_ylabel("sample, sorted")
    axes.set_ylim(0, len(values) + 1)
    axes.set_title(f"Offset bench at {corner['text']}, {len(values)} fixed-seed mismatch samples")
    caption(figure, [
        run_line(args),
        f"{seed_text} The offset is the in1 current at which u1 crosses u0, less in0's {I_M_NA:g} nA, from the "
        "bench's offset_pct (mean of the rising and falling trips). The dashed line is the mean and the dotted lines lie one sigma (sample standard "
        "deviation) either side.",
        EXTRACTED,
        MAKER,
    ])
    save(figure, args.png, f"Offset bench at {corner['name']}, {len(values)} samples. {run_line(args)}")
    print(f"plots: {args.png}, {len(values)} samples at {corner['text']}, sigma {spread:.4f}% of I_M, "
          f"mean {mean:+.4f}%, range {min(values):+.4f}% to {max(values):+.4f}%")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=("lists", "levels", "offset"))
    parser.add_argument("out", help="the run's --out folder")
    parser.add_argument("png")
    parser.add_argument("--run", required=True, help="the signoff sim command, for the caption")
    parser.add_argument("--date", required=True, help="the run's date, for the caption")
    parser.add_argument("--corner", default="tt", help="lists and offset")
    parser.add_argument("--corners", default="tt,ss,ff,fs_hot_low,ff_cold", help="levels")
    parser.add_argument("--samples", type=int, default=30, help="offset")
    args = parser.parse_args(argv)
    try:
        {"lists": plot_lists, "levels": plot_levels, "offset": plot_offset}[args.plot](args)
    except PlotError as error:
        print(f"plots {args.plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
