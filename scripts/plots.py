#!/usr/bin/env python3
"""Datasheet plots, each drawn from the run folders of one signoff sim run or from the yield record."""

import argparse
import io
import os
import statistics
import sys
import textwrap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import winner_step  # noqa: E402
from measure import MeasureError  # noqa: E402

I_M_NA = 10.0
WIDTH_IN, DPI = 8.0, 100
LARGEST_BYTES = 150_000
MAKER = "Drawn by scripts/plots.py."
EXTRACTED = ("The core (wta_array) is extracted from its layout and the other blocks are simulated from their "
             "schematics (signoff/wta8.toml).")
CASE_LABELS = {"main": "main array (u2)", "a": "replica A (ua0)", "b": "replica B (ub0)",
               "dim": "dim winner (u6, 1 nA)"}


def run_folder(out, bench, name):
    folder = os.path.join(out, "spec", bench, name)
    if not os.path.isdir(folder):
        raise MeasureError(f"no run folder {folder}")
    measure.check_extracted(folder)
    return folder, measure.run_corner(folder, name)


def corner_label(corner):
    facts = corner["facts"]
    return "\n".join([corner["name"]] + [", ".join(facts[k:k + 2]) for k in range(0, len(facts), 2)])


# drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.color": "#e4e4e4", "grid.linewidth": 0.6})
    return plt


def caption(figure, args, sentences):
    text = " ".join([f"Run: {args.run}, on {args.date}."] + sentences + [MAKER])
    figure.text(0.01, 0.01, textwrap.fill(text, width=140), fontsize=7.5, color="#333333", va="bottom")


def save(figure, args, about):
    from PIL import Image, PngImagePlugin

    # a 128-colour palette keeps a busy transient well under the size limit at 800 px
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    image = Image.open(buffer).convert("RGB").quantize(colors=128)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", f"{about} Run: {args.run}, on {args.date}. {MAKER}")
    packed = io.BytesIO()
    image.save(packed, format="png", optimize=True, pnginfo=info)
    if packed.tell() > LARGEST_BYTES:
        raise MeasureError(f"{args.png} would be {packed.tell()} bytes, over {LARGEST_BYTES // 1000} kB")
    with open(args.png, "wb") as handle:
        handle.write(packed.getvalue())


# plots

def plot_lists(args):
    folder, corner = run_folder(args.out, "lists", args.corner)
    table = measure.read_table(os.path.join(folder, "lists.dat"))
    times = measure.column(table, "time")
    u = [measure.node(table, f"u{k}") for k in range(8)]
    udark = measure.node(table, "udark")
    levels = {name: measure.node(table, name) for name in ("dhi", "thr", "dlo")}
    strobes = measure.crossings(times, measure.node(table, "clk"), corner["vdd"] / 2, rising=False)
    spans = measure.named_spans(table)
    if not strobes:
        raise MeasureError(f"{folder}: the clock never falls through half the supply")

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 5.0))
    figure.subplots_adjust(left=0.08, right=0.87, top=0.93, bottom=0.20)
    microseconds = [1e6 * t for t in times]
    colors = plt.get_cmap("tab10").colors
    for k in range(8):
        axes.plot(microseconds, u[k], color=colors[k], linewidth=1.0, label=f"u{k}")
    axes.plot(microseconds, udark, color=colors[8], linestyle="-.", linewidth=1.2, label="udark")
    for name, style in (("dhi", "--"), ("thr", "-"), ("dlo", ":")):
        axes.plot(microseconds, levels[name], color="#000000", linestyle=style, linewidth=1.3, label=name)

    # list changes and strobes
    lines = u + [udark] + list(levels.values())
    top = max(max(values) for values in lines)
    low = min(min(values) for values in lines)
    for start, end, name, winner in spans:
        axes.axvline(1e6 * start, color="#888888", linewidth=0.8, linestyle=(0, (4, 3)))
        expected = "valid low" if winner == measure.NO_CODE else f"u{winner}"
        if name in measure.LISTED:
            expected += ", listed"
        axes.text(1e6 * (start + end) / 2, top + 0.08, f"{name}\n({expected})", ha="center", va="bottom",
                  fontsize=7)
    axes.plot([1e6 * t for t in strobes], [low - 0.06] * len(strobes), linestyle="none", marker="|",
              markersize=5, color="#999999", label="strobe")
    axes.set_ylim(low - 0.12, top + 0.30)
    axes.set_xlim(0, microseconds[-1])
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title(f"Lists bench at {corner['text']}: u nodes, udark, dhi, dlo and thr")
    axes.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8, frameon=False)
    caption(figure, args, ["Nominal, without mismatch.", EXTRACTED,
                           "Dashed lines mark the list changes, and the ticks at the bottom the strobes (clk falling). "
                           "udark is the dark sense, which holds valid low when it is above thr. Listed steps are "
                           "judged by no row."])
    save(figure, args, f"Lists bench at {corner['name']}.")
    print(f"plots: {args.png}, {len(spans)} lists, {len(strobes)} strobes at {corner['text']}")


def plot_levels(args):
    rows = []
    for name in args.corners.split(","):
        folder, corner = run_folder(args.out, "levels", name)
        held = measure.list_levels(measure.read_table(os.path.join(folder, "levels.dat")))
        family = [held[name] for name, _ in measure.LISTS]
        dark = held["dark"]
        summary = {"winner": min(row["winner"] for row in family),
                   "loser": max(row["loser"] for row in family),
                   "winner_margin": min(row["winner"] - row["thr"] for row in family),
                   "loser_margin": min(row["thr"] - row["loser"] for row in family),
                   "dark": dark["winner"], "dark_margin": dark["winner"] - dark["thr"]}
        for level in ("dhi", "thr", "dlo"):
            values = [row[level] for row in family]
            summary[level] = statistics.fmean(values)
            summary[level + "_spread"] = max(values) - min(values)
        rows.append((corner, summary))

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 5.4))
    figure.subplots_adjust(left=0.08, right=0.80, top=0.93, bottom=0.27)
    places = range(len(rows))
    for key, label, color, marker, style in (("winner", "worst main winner", "#1f77b4", "o", "-"),
                                             ("dhi", "dhi", "#000000", "^", "--"),
                                             ("thr", "thr", "#000000", "s", "-"),
                                             ("dlo", "dlo", "#000000", "v", ":"),
                                             ("loser", "highest loser", "#d62728", "o", "-"),
                                             ("dark", "udark, every\ninput dark", "#2ca02c", "D", "-")):
        axes.plot(places, [summary[key] for _, summary in rows], color=color, marker=marker, linestyle=style,
                  linewidth=1.0, markersize=5, label=label)
    for place, (_, summary) in zip(places, rows):
        axes.annotate(f"{1000 * summary['winner_margin']:.0f} mV", (place, summary["winner"]), xytext=(0, -16),
                      textcoords="offset points", ha="center", fontsize=7.5, color="#1f77b4")
        axes.annotate(f"{1000 * summary['loser_margin']:.0f} mV", (place, summary["loser"]), xytext=(0, 10),
                      textcoords="offset points", ha="center", fontsize=7.5, color="#d62728")
        axes.annotate(f"{1000 * summary['dark_margin']:.0f} mV", (place, summary["dark"]), xytext=(0, 8),
                      textcoords="offset points", ha="center", fontsize=7.5, color="#2ca02c")
    axes.set_xticks(list(places))
    axes.set_xticklabels([corner_label(corner) for corner, _ in rows], fontsize=7.5)
    axes.set_xlim(-0.5, len(rows) - 0.5)
    axes.set_ylim(0, 1.1 * max(summary["dhi"] for _, summary in rows))
    axes.set_ylabel("V")
    axes.set_title("Levels bench at each corner: decision levels, the main array's u nodes and udark")
    axes.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8, frameon=False)
    spread = max(summary[f"{level}_spread"] for _, summary in rows for level in ("dhi", "thr", "dlo"))
    caption(figure, args, [
        "Nominal, without mismatch. Levels at the end of the upper, lower, permuted and dim lists. The winner is "
        "the worst and the loser the highest over the four lists, udark counted as a loser, and dhi, thr "
        f"and dlo are their means over the lists, which differ by at most {1000 * spread:.1f} mV. udark "
        "is shown at the end of the dark list, where it must lie above thr to hold valid low. The numbers give "
        "the winner's and udark's margins above thr and the loser's below it.", EXTRACTED])
    save(figure, args, f"Levels bench at {args.corners}.")
    for corner, summary in rows:
        print(f"plots: {corner['name']} worst winner {summary['winner']:.4f} V, dhi {summary['dhi']:.4f} V, "
              f"thr {summary['thr']:.4f} V, dlo {summary['dlo']:.4f} V, highest loser {summary['loser']:.4f} V, "
              f"udark {summary['dark']:.4f} V")


def plot_offset(args):
    folders = measure.sample_folders(args.out, "offset", args.corner, args.samples)
    if len(folders) < 2:
        raise MeasureError("a sigma needs at least two samples")
    values = []
    for folder in folders:
        measure.check_extracted(folder)
        values.append(measure.printed_figure(os.path.join(folder, "run.log"), "offset_pct"))
    corner = measure.run_corner(folders[0], args.corner)
    seeds = sorted(measure.run_seed(folder) for folder in folders)
    if seeds == list(range(seeds[0], seeds[0] + len(seeds))):
        seed_text = f"Seeds {seeds[0]} to {seeds[-1]}."
    else:
        seed_text = "Seeds " + ", ".join(str(seed) for seed in seeds) + "."
    spread = statistics.stdev(values)
    mean = statistics.fmean(values)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 4.4))
    figure.subplots_adjust(left=0.08, right=0.97, top=0.91, bottom=0.25)
    axes.plot(sorted(values), range(1, len(values) + 1), linestyle="none", marker="o", markersize=4.5,
              color="#1f77b4")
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
    caption(figure, args, [
        f"{seed_text} The offset is the in1 current at which u1 crosses u0, less in0's {I_M_NA:g} nA, from the "
        "bench's offset_pct (mean of the rising and falling trips). The dashed line is the mean and the dotted "
        "lines lie one sigma (sample standard deviation) either side.", EXTRACTED])
    save(figure, args, f"Offset bench at {corner['name']}, {len(values)} samples.")
    print(f"plots: {args.png}, {len(values)} samples at {corner['text']}, sigma {spread:.4f}% of I_M, "
          f"mean {mean:+.4f}%")


def step_window(tables, case):
    """Time from the step, and the winner's move over its final move, up to the next step in the table."""
    _, table_name, drive_name, node_name = case
    table = tables[table_name]
    times = table["time"]
    start = winner_step.step_edge(times, measure.column(table, drive_name))[0]
    later = [winner_step.step_edge(times, table[other[2]])[0] for other in winner_step.CASES
             if other[1] == table_name and other[2] != drive_name]
    end = min([t for t in later if t > start] + [times[-1]])
    values = measure.column(table, node_name)
    rest = measure.sample(times, values, start)
    window = [k for k, t in enumerate(times) if start <= t <= end]
    move = values[window[-1]] - rest
    return [1e6 * (times[k] - start) for k in window], [(values[k] - rest) / move for k in window], move


def plot_winner(args):
    folder, corner = run_folder(args.out, "winner", args.corner)
    names = {case[1] for case in winner_step.CASES}
    tables = {name: measure.read_table(os.path.join(folder, name)) for name in names}
    steps = winner_step.step_cases(tables)
    ac = winner_step.read_ac(os.path.join(folder, winner_step.AC_TABLE))

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 4.8))
    figure.subplots_adjust(left=0.08, right=0.97, top=0.93, bottom=0.25)
    colors = {"main": "#1f77b4", "a": "#2ca02c", "b": "#9467bd", "dim": "#d62728"}
    longest = 0.0
    for case in winner_step.CASES:
        name = case[0]
        times, share, move = step_window(tables, case)
        longest = max(longest, times[-1])
        axes.plot(times, share, color=colors[name], linewidth=1.2,
                  label=f"{CASE_LABELS[name]}: move {1000 * move:.3f} mV, margin {ac[name]:.1f} deg by ac, "
                        f"{steps[name]['margin_deg']:.1f} deg by step")
    axes.axhline(1, color="#888888", linewidth=0.8)
    axes.axhline(0, color="#888888", linewidth=0.8)
    axes.set_xlim(0, longest)
    axes.set_xlabel("time after the step (us)")
    axes.set_ylabel("winner's u, share of its final move")
    axes.set_title(f"Winner bench at {corner['text']}: winner's u after a step into the common node")
    axes.legend(loc="center right", fontsize=8)
    caption(figure, args, [
        "Nominal, without mismatch. A current step of 5 nA goes into the common node of each array with the upper "
        "list applied (1 nA into the main array's for the dim list's winner). The winner's u falls, and is shown "
        "as a share of its final move, so a dip below 0 is its move the wrong way and a rise above 1 its overshoot.",
        EXTRACTED])
    save(figure, args, f"Winner bench at {corner['name']}.")
    for name, figures in steps.items():
        print(f"plots: {name} ac {ac[name]:.1f} deg, step {figures['margin_deg']:.1f} deg, "
              f"wrong way {100 * figures['wrong_way']:.1f}%, overshoot {100 * figures['overshoot']:.1f}%")


def plot_near_loser(args):
    rows = []
    for name in args.corners.split(","):
        folder, corner = run_folder(args.out, "near_loser", name)
        points = measure.near_loser_points(os.path.join(folder, "near_loser.dat"))
        rows.append((corner, points, measure.margin_point(points)))

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 5.0))
    figure.subplots_adjust(left=0.08, right=0.97, top=0.93, bottom=0.29)
    colors = plt.get_cmap("tab10").colors
    for (corner, points, point), color in zip(rows, colors):
        gaps = [(I_M_NA - current, margin) for current, margin in points if current < I_M_NA]
        axes.plot([gap for gap, _ in gaps], [margin for _, margin in gaps], color=color, marker="o", markersize=3.5,
                  linewidth=1.0, label=f"{corner['text']}: 100 mV at {point:.4f} nA")
        axes.plot([I_M_NA - point], [100], color=color, marker="x", markersize=8)
    axes.axhline(100, color="#000000", linewidth=0.8, linestyle="--")
    axes.axvline(I_M_NA - 9.8, color="#000000", linewidth=0.8, linestyle=":")
    axes.set_xscale("log")
    axes.set_xlabel(f"winner's current less the loser's (nA), winner at {I_M_NA:g} nA")
    axes.set_ylabel("loser's margin below thr (mV)")
    axes.set_title("Near-loser bench at each corner: loser margin against the loser's current")
    axes.legend(loc="upper left", fontsize=8)
    ties = ", ".join(f"{margin:.0f} mV ({corner['name']})" for corner, points, _ in rows
                     for current, margin in points if current == I_M_NA)
    caption(figure, args, [
        "Nominal, without mismatch. One loser of the upper list (in3) is raised toward the winner (in2). Every "
        "operating point that the bench solved is shown, its fixed points and its bisection. The crosses mark "
        "where the margin falls to 100 mV (dashed), and the dotted line the row's limit of 9.8 nA. "
        f"At the tie the margin is {ties}.", EXTRACTED])
    save(figure, args, f"Near-loser bench at {args.corners}.")
    for corner, points, point in rows:
        print(f"plots: {corner['name']} {len(points)} points, 100 mV at {point:.5f} nA")


def plot_yield(args):
    rows = measure.yield_lists(args.out)
    dice = len({row["die"] for row in rows})
    invalid = sum(1 for row in rows if not row["valid"])

    plt = pyplot()
    figure, panes = plt.subplots(1, 2, figsize=(WIDTH_IN, 4.4))
    figure.subplots_adjust(left=0.08, right=0.97, top=0.90, bottom=0.27, wspace=0.25)
    for axes, key, label, color in zip(panes, ("winner_margin_mv", "loser_margin_mv"),
                                       ("winner above thr (mV)", "highest loser below thr (mV)"),
                                       ("#1f77b4", "#d62728")):
        values = [row[key] for row in rows]
        axes.hist(values, bins=40, color=color, alpha=0.85, log=True)
        axes.axvline(100, color="#000000", linewidth=0.8, linestyle="--")
        spread = statistics.stdev(values) if len(values) > 1 else 0.0
        axes.text(0.03, 0.95, f"worst {min(values):.1f} mV\nmean {statistics.fmean(values):.1f} mV\n"
                  f"sigma {spread:.1f} mV", transform=axes.transAxes, va="top", fontsize=8.5,
                  bbox={"facecolor": "white", "edgecolor": "#cccccc"})
        axes.set_xlabel(label)
        axes.set_ylabel("lists (log scale)")
    figure.suptitle(f"Yield record at {args.corner}: {len(rows)} lists on {dice} dice, {invalid} of them invalid",
                    fontsize=10)
    caption(figure, args, [
        f"Simulated on the {args.source}, the mismatch sources that the yield record names drawn on each die. The dashed lines mark the "
        "100 mV of the margin rows."])
    save(figure, args, f"Yield record at {args.corner}.")
    print(f"plots: {args.png}, {len(rows)} lists on {dice} dice, {invalid} invalid")


PLOTS = {"lists": plot_lists, "levels": plot_levels, "offset": plot_offset, "winner": plot_winner,
         "near_loser": plot_near_loser, "yield": plot_yield}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("out", help="the run's --out folder, or the yield record's lists.csv")
    parser.add_argument("png")
    parser.add_argument("--run", required=True, help="the command that made the run, for the caption")
    parser.add_argument("--date", required=True, help="the run's date, for the caption")
    parser.add_argument("--corner", default="tt", help="lists, offset, winner and yield")
    parser.add_argument("--corners", default="tt,ss,ff,fs_hot_low,ff_cold", help="levels and near_loser")
    parser.add_argument("--samples", type=int, default=30, help="offset")
    parser.add_argument("--source", default="", help="yield: what the record simulates")
    args = parser.parse_args(argv)
    try:
        if args.plot == "yield" and not args.source:
            raise MeasureError("--source must say what the record simulates")
        PLOTS[args.plot](args)
    except MeasureError as error:
        print(f"plots {args.plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
