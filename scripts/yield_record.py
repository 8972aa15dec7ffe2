#!/usr/bin/env python3
"""Yield record of the model: the characteristic lists on dies with every mismatch source drawn.

The sigmas come from 30-sample block runs at the same corner, and the model's parameters from the model bench.
"""

import argparse
import concurrent.futures
import csv
import datetime
import math
import os
import random
import re
import subprocess
import sys
import textwrap
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from model import MODEL_SOURCES  # noqa: E402

CONFIG = "signoff/wta8.toml"
FIT_BENCHES = ("yield_cell", "yield_replica")
CORNERS = ("tt", "ss", "ff")
SAMPLES = 30
CELLS = 8
ARRAYS = 3
DRAWS = ARRAYS * 3 * CELLS + 3 + 2 * CELLS + 2
FAMILIES = ("upper", "dim")
DARK_LIST = "dark"
DARK_CELL = 8
NEAR_PICOAMPS = (9900, 9800)
MARGIN_MV = 100.0
HEADER = ("die", "list", "cell", "winner_margin_mv", "loser_margin_mv", "code", "valid")

# kit's combined library: vth0 alone varies, by this many mV um over the square root of the area
NFET_PELGROM_MV_UM = 3.356
T_AREA_UM2 = 6 * 8.5
CASCODE_AREA_UM2 = 2 * 1
STAR_UNIT_AREA_UM2 = 2 * 1
STAR_UNITS = 4

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
YIELD_LINE = re.compile(r"^yield (\d+) (upper|dim) ([0-7]) (-?\d+\.\d+) (-?\d+\.\d+) ([0-7]) ([01])$")
DARK_LINE = re.compile(r"^dark (\d+) (-?\d+\.\d+) (-?\d+\.\d+) ([0-7]) ([01])$")
NEAR_LINE = re.compile(r"^near (\d+) (\d+) (-?\d+\.\d+)$")
DIES_LINE = re.compile(r"^yield dies (\d+)$")


class YieldError(Exception):
    pass


# block runs

def signoff_sim(config, benches, corner, out, samples=None, cores=1, failed_runs=False):
    """Runs signoff sim; with failed_runs, a non-zero exit is returned to the caller to judge from the logs."""
    command = ["signoff", "sim", config] + list(benches) + ["--corner", corner, "--out", out, "-j", str(cores)]
    if samples is not None:
        command += ["--samples", str(samples)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if failed_runs:
        return result.returncode
    if result.returncode != 0:
        raise YieldError(f"{' '.join(command)} returned {result.returncode}: {result.stdout[-600:]}{result.stderr[-300:]}")
    return " ".join(command)


def read_figures(path, names):
    """The 'name = number' lines of a run's log; every name must be there exactly once, and finite."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise YieldError(f"cannot read {path}: {error.strerror}")
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise YieldError(f"{path}: {name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise YieldError(f"{path}: {name} is '{match.group(2)}', not a number")
        if not math.isfinite(value):
            raise YieldError(f"{path}: {name} is {match.group(2)}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise YieldError(f"{path} has no {', '.join(missing)}")
    return found


def sample_figures(folder, bench, corner, names, samples=SAMPLES):
    """Each sample's figures, from the run folders that signoff sim leaves."""
    base = os.path.join(folder, "spec", bench)
    return [read_figures(os.path.join(base, f"{corner}_sample_{n}", "run.log"), names) for n in range(1, samples + 1)]


# statistics

def mean(values):
    if not values:
        raise YieldError("no values")
    return sum(values) / len(values)


def deviation(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise YieldError(f"{len(values)} values give no spread")
    centre = mean(values)
    return math.sqrt(sum((value - centre) ** 2 for value in values) / (len(values) - 1))


def percentile(values, share):
    """Linear between order statistics, share in 0 to 1."""
    if not values or not 0 <= share <= 1:
        raise YieldError(f"percentile {share} of {len(values)} values")
    ordered = sorted(values)
    place = share * (len(ordered) - 1)
    low = math.floor(place)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (place - low) * (ordered[high] - ordered[low])


def device_sigmas(drawn):
    """Threshold sigma in mV of T, the cascode and a cell's four T* units, pooled over the bench's eight copies."""
    sigmas = {}
    for device, prefix in (("t", "gate_t"), ("cascode", "gate_k"), ("star", "gate_s")):
        values = [sample[f"{prefix}{k}_mv"] for sample in drawn for k in range(CELLS)]
        sigmas[device] = deviation(values)
    return sigmas


SOURCES = [f"{replica}{k}" for replica in "ab" for k in range(CELLS)]


def source_sigmas(drawn):
    """Relative sigmas of the replica sources: the part that all sixteen share, and each input's own.

    Each input's error is taken against its mean over the samples. The shared part is the reference diode's,
    and the own parts are fitted apart for the ten-unit and the nine-unit inputs.
    """
    centre = {name: mean([sample[f"source_{name}_na"] for sample in drawn]) for name in SOURCES}
    shared, own = [], {"ten": [], "nine": []}
    for sample in drawn:
        errors = {name: sample[f"source_{name}_na"] / centre[name] - 1 for name in SOURCES}
        common = mean(list(errors.values()))
        shared.append(common)
        for name, error in errors.items():
            own["ten" if name.endswith("0") else "nine"].append(error - common)
    correction = math.sqrt(len(SOURCES) / (len(SOURCES) - 1))
    ten = correction * math.sqrt(mean([e * e for e in own["ten"]]))
    nine = correction * math.sqrt(mean([e * e for e in own["nine"]]))

    # the sample mean carries a sixteenth of the own parts, which the draws add again
    carried = (2 * ten ** 2 + (len(SOURCES) - 2) * nine ** 2) / len(SOURCES) ** 2
    return {"shared": math.sqrt(max(deviation(shared) ** 2 - carried, 0.0)), "ten": ten, "nine": nine}


def offset_sigmas(drawn):
    """Sigmas in mV of the upper path (shifter and follower) and the lower path (lower maximum and follower)."""
    return {"upper": deviation([sample["dhi_error_mv"] for sample in drawn]),
            "lower": deviation([sample["dlo_error_mv"] for sample in drawn])}


def kit_sigmas():
    unit = NFET_PELGROM_MV_UM / math.sqrt(STAR_UNIT_AREA_UM2)
    return {"t": NFET_PELGROM_MV_UM / math.sqrt(T_AREA_UM2),
            "cascode": NFET_PELGROM_MV_UM / math.sqrt(CASCODE_AREA_UM2),
            "star": unit / math.sqrt(STAR_UNITS)}


# draws

def draw_die(generator, sigmas):
    """One die's 93 draws in the model's order: T, cascode and T* shifts in volts of the main array's eight cells
    and then of its dark sense, the same of each replica's eight cells, the replica sources' relative errors, and
    the upper and lower path offsets in volts.

    The dark sense's three shifts are drawn last, so a die's other draws are those that it had before the dark
    sense was added. It has no T*, so its third shift is drawn and not read.
    """
    arrays = []
    for _ in range(ARRAYS):
        shifts = []
        for device in ("t", "cascode", "star"):
            shifts += [generator.gauss(0.0, sigmas[device] / 1000) for _ in range(CELLS)]
        arrays.append(shifts)
    shared = generator.gauss(0.0, sigmas["shared"])
    sources = [shared + generator.gauss(0.0, sigmas["ten" if k == 0 else "nine"]) for _ in "ab" for k in range(CELLS)]
    paths = [generator.gauss(0.0, sigmas["upper"] / 1000), generator.gauss(0.0, sigmas["lower"] / 1000)]
    dark = [generator.gauss(0.0, sigmas[device] / 1000) for device in ("t", "cascode", "star")]
    return arrays[0] + dark + arrays[1] + arrays[2] + sources + paths


def write_draws(path, first, dies, generator, sigmas):
    with open(path, "w") as handle:
        for die in range(first, first + dies):
            handle.write(f"{die} " + " ".join(f"{value:.9e}" for value in draw_die(generator, sigmas)) + "\n")


# model runs

def parse_run(text, dies):
    """The yield bench's lines for the given dies: every list, dark list and near-loser line of every die, and the
    count. A dark list comes back as a row of its own list, with udark as its winner."""
    rows, dark, near, counted = [], [], [], None
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(("yield", "dark", "near")):
            continue
        match = YIELD_LINE.match(line)
        if match:
            rows.append({"die": int(match.group(1)), "list": match.group(2), "cell": int(match.group(3)),
                         "winner_margin_mv": float(match.group(4)), "loser_margin_mv": float(match.group(5)),
                         "code": int(match.group(6)), "valid": int(match.group(7))})
            continue
        match = DARK_LINE.match(line)
        if match:
            dark.append({"die": int(match.group(1)), "list": DARK_LIST, "cell": DARK_CELL,
                         "winner_margin_mv": float(match.group(2)), "loser_margin_mv": float(match.group(3)),
                         "code": int(match.group(4)), "valid": int(match.group(5))})
            continue
        match = NEAR_LINE.match(line)
        if match:
            near.append({"die": int(match.group(1)), "picoamps": int(match.group(2)),
                         "margin_mv": float(match.group(3))})
            continue
        match = DIES_LINE.match(line)
        if match and counted is None:
            counted = int(match.group(1))
            continue
        raise YieldError(f"unreadable line from the yield bench: {line}")
    if counted is None:
        raise YieldError("the yield bench did not finish")
    if counted != len(dies):
        raise YieldError(f"the yield bench ran {counted} dies, expected {len(dies)}")
    expected = sorted((die, family, cell) for die in dies for family in FAMILIES for cell in range(CELLS))
    if sorted((row["die"], row["list"], row["cell"]) for row in rows) != expected:
        raise YieldError("the yield bench's lists do not cover every die, family and cell exactly once")
    if sorted(row["die"] for row in dark) != sorted(dies):
        raise YieldError("the yield bench's dark lists do not cover every die exactly once")
    if sorted((entry["die"], entry["picoamps"]) for entry in near) != sorted(
            (die, picoamps) for die in dies for picoamps in NEAR_PICOAMPS):
        raise YieldError("the yield bench's near-loser lines do not cover every die exactly once")
    return rows, dark, near


def compile_bench(params, image):
    sources = [params] + [os.path.join(ROOT, path) for path in MODEL_SOURCES + ["benches/yield_tb.sv"]]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image] + sources, capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise YieldError(f"iverilog: {compiled.stderr.strip() or compiled.returncode}")


def run_chunk(image, draws, dies):
    result = subprocess.run(["vvp", "-n", image, f"+draws={draws}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise YieldError(f"vvp on {draws} returned {result.returncode}: {result.stderr.strip()[-300:]}")
    return parse_run(result.stdout, dies)


def write_lists(path, rows):
    """lists.csv for the families, or dark.csv for the dark lists, in the same format."""
    order = FAMILIES + (DARK_LIST,)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        for row in sorted(rows, key=lambda r: (r["die"], order.index(r["list"]), r["cell"])):
            writer.writerow([row["die"], row["list"], row["cell"], f"{row['winner_margin_mv']:.3f}",
                             f"{row['loser_margin_mv']:.3f}", row["code"], row["valid"]])


def read_lists(path, dark=False):
    """lists.csv, or with dark dark.csv, back with every field checked."""
    try:
        rows = measure.yield_lists(path)
    except measure.MeasureError as error:
        raise YieldError(str(error))
    for number, row in enumerate(rows, start=2):
        if not row["cell"].isdigit():
            raise YieldError(f"{path} line {number}: cell '{row['cell']}' is not a number")
        row["cell"] = int(row["cell"])
        if dark:
            if row["list"] != DARK_LIST or row["cell"] != DARK_CELL:
                raise YieldError(f"{path} line {number}: not a dark list")
        elif row["list"] not in FAMILIES or not 0 <= row["cell"] < CELLS:
            raise YieldError(f"{path} line {number}: out of range")
    return rows


def counts(rows):
    """A list is low below MARGIN_MV. A list of a family is invalid when valid is low and wrong when it gives
    another code, and a dark list is wrong when valid is high."""
    low = [row for row in rows if min(row["winner_margin_mv"], row["loser_margin_mv"]) < MARGIN_MV]
    return {"lists": len(rows), "below": len(low), "below_fraction": len(low) / len(rows),
            "invalid": sum(1 for row in rows if row["list"] != DARK_LIST and row["valid"] == 0),
            "wrong": sum(1 for row in rows if row["valid"] == 1 and (row["list"] == DARK_LIST
                                                                     or row["code"] != row["cell"])),
            "winner_worst": min(row["winner_margin_mv"] for row in rows),
            "loser_worst": min(row["loser_margin_mv"] for row in rows)}


def record_figures(rows, dark=()):
    """Counts, fractions, worst margins and percentiles of a corner's lists, for each family, the dark list and
    all; the percentiles are those of the families."""
    if not rows:
        raise YieldError("no lists to count")
    figures = {"all": counts(list(rows) + list(dark)), "dies": len({row["die"] for row in rows})}
    if dark:
        figures[DARK_LIST] = counts(dark)
    for family in FAMILIES:
        subset = [row for row in rows if row["list"] == family]
        if not subset:
            raise YieldError(f"no {family} lists")
        figures[family] = counts(subset)
        for margin in ("winner_margin_mv", "loser_margin_mv"):
            values = [row[margin] for row in subset]
            figures[(margin, family)] = {"p0.1": percentile(values, 0.001), "p1": percentile(values, 0.01),
                                         "p50": percentile(values, 0.5)}
    figures["worst_lists"] = {margin: min(rows, key=lambda row: row[margin])
                              for margin in ("winner_margin_mv", "loser_margin_mv")}
    return figures


def spread(values):
    """Share of runs in which the raised loser takes over (margin below zero), and the mean and sigma of the rest."""
    kept = [value for value in values if value >= 0]
    return {"count": len(values), "over": len(values) - len(kept), "mean": mean(kept) if kept else math.nan,
            "sigma": deviation(kept) if len(kept) > 1 else math.nan}


def near_figures(near):
    return {picoamps: spread([entry["margin_mv"] for entry in near if entry["picoamps"] == picoamps])
            for picoamps in NEAR_PICOAMPS}


# the bench's bracket needs the loser margin under 100 mV at the 10 nA tie, which a sample whose raised loser
# sits well below the winner never reaches; its figures at 9.8 and 9.9 nA are printed before that check
NEAR_BRACKET_ERROR = "Error: the loser margin never falls to 100 mV"
NEAR_USABLE = 27


def run_errors(path):
    try:
        with open(path) as handle:
            return [line.strip() for line in handle if re.match(r"\s*error", line, re.IGNORECASE)]
    except OSError as error:
        raise YieldError(f"cannot read {path}: {error.strerror}")


def bench_near_figures(folder, corner, samples=SAMPLES):
    """The near-loser bench's margins at fixed loser currents over its samples.

    A sample stopped by the bracket check keeps its figures. A sample with any other ngspice error is void and
    left out, and is named in the result.
    """
    names = [f"near_loser_margin_{picoamps}pa_mv" for picoamps in NEAR_PICOAMPS]
    base = os.path.join(folder, "spec", "near_loser")
    path = os.path.join(base, corner, "run.log")
    if run_errors(path):
        raise YieldError(f"{path}: {run_errors(path)[0]}")
    nominal = read_figures(path, names)
    drawn, stopped, void = [], 0, []
    for n in range(1, samples + 1):
        path = os.path.join(base, f"{corner}_sample_{n}", "run.log")
        errors = run_errors(path)
        if errors and errors != [NEAR_BRACKET_ERROR]:
            void.append((n, errors[0]))
            continue
        stopped += bool(errors)
        drawn.append(read_figures(path, names))
    if len(drawn) < NEAR_USABLE:
        raise YieldError(f"only {len(drawn)} of {samples} near-loser samples are usable: {void}")
    figures = {"stopped": stopped, "void": void, "samples": samples}
    for picoamps, name in zip(NEAR_PICOAMPS, names):
        figures[picoamps] = {"nominal": nominal[name], **spread([sample[name] for sample in drawn])}
    return figures


# a corner

def run_corner(corner, dies, seed, workers, folder, log):
    corner_folder = os.path.join(folder, corner)
    os.makedirs(corner_folder, exist_ok=True)
    commands, timing = [], {}

    start = time.monotonic()
    model_out = os.path.join("build", "yield", corner, "model")
    commands.append(signoff_sim(CONFIG, ["model"], corner, model_out))
    params = os.path.join(ROOT, model_out, "spec", "model", corner, "wta8_params.sv")
    if not os.path.exists(params):
        raise YieldError(f"the model bench at {corner} left no {params}")
    timing["model bench"] = time.monotonic() - start
    log(f"{corner}: model bench done")

    start = time.monotonic()
    fits_out = os.path.join("build", "yield", corner, "fits")
    commands.append(signoff_sim(CONFIG, list(FIT_BENCHES), corner, fits_out, SAMPLES, workers))
    stability_out = os.path.join("build", "yield", corner, "stability")
    commands.append(signoff_sim(CONFIG, ["stability"], corner, stability_out, SAMPLES, workers))
    gate_names = [f"gate_{device}{k}_mv" for device in "tks" for k in range(CELLS)]
    cell_drawn = sample_figures(os.path.join(ROOT, fits_out), "yield_cell", corner, gate_names)
    source_names = [f"source_{name}_na" for name in SOURCES]
    source_drawn = sample_figures(os.path.join(ROOT, fits_out), "yield_replica", corner, source_names)
    offset_drawn = sample_figures(os.path.join(ROOT, stability_out), "stability", corner,
                                  ["dhi_error_mv", "dlo_error_mv"])
    sigmas = {**device_sigmas(cell_drawn), **source_sigmas(source_drawn),
              **offset_sigmas(offset_drawn)}
    timing["block fits"] = time.monotonic() - start
    log(f"{corner}: sigmas " + ", ".join(f"{name} {value:.4g}" for name, value in sigmas.items()))

    start = time.monotonic()
    image = os.path.join(corner_folder, "yield.vvp")
    compile_bench(params, image)
    generator = random.Random(seed)
    chunks = []
    share = math.ceil(dies / workers)
    for n, first in enumerate(range(0, dies, share)):
        count = min(share, dies - first)
        path = os.path.join(corner_folder, f"draws_{n}.txt")
        write_draws(path, first, count, generator, sigmas)
        chunks.append((path, list(range(first, first + count))))
    rows, dark, near = [], [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for chunk_rows, chunk_dark, chunk_near in pool.map(lambda chunk: run_chunk(image, *chunk), chunks):
            rows += chunk_rows
            dark += chunk_dark
            near += chunk_near
    write_lists(os.path.join(corner_folder, "lists.csv"), rows)
    write_lists(os.path.join(corner_folder, "dark.csv"), dark)
    timing["model runs"] = time.monotonic() - start
    log(f"{corner}: {len(rows) + len(dark)} lists done")

    figures = record_figures(read_lists(os.path.join(corner_folder, "lists.csv")),
                             read_lists(os.path.join(corner_folder, "dark.csv"), dark=True))
    return {"sigmas": sigmas, "figures": figures, "near": near_figures(near), "commands": commands,
            "timing": timing}


# record

def agreement_span(count):
    """95% span of a true sigma over the sample sigma of count values, by the Wilson-Hilferty approximation."""
    if count < 3:
        raise YieldError(f"{count} samples give no spread to compare")
    freedom = count - 1

    def quantile(z):
        return freedom * (1 - 2 / (9 * freedom) + z * math.sqrt(2 / (9 * freedom))) ** 3

    return math.sqrt(freedom / quantile(1.96)), math.sqrt(freedom / quantile(-1.96))


def paragraph(text):
    return textwrap.wrap(text, width=110, break_on_hyphens=False, break_long_words=False)


def rst_table(header, rows):
    """A simple table; the first column's cells must not be empty."""
    cells = [[str(cell) for cell in row] for row in [header] + rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return lines + [rule]


def document(records, bench, command, seed, dies, today, trial=False):
    kit = kit_sigmas()
    lines = [
        ".. generated by scripts/yield_record.py, do not edit",
        "",
        "Yield record",
        "============",
        "",
        "The yield record runs the characteristic lists on the real-number model of many dies, each with the",
        "mismatch sources listed below drawn. Every die runs the upper list (one input at 10 nA, the other seven",
        "at 9 nA) and the dim list (one input at 1 nA, the rest dark), each with the lit input on every cell in",
        "turn, and the dark list (every input dark), so a die gives 17 lists. In the dark list the dark sense",
        "must find the winner's current below the dark reference (half of iref and the pedestal), so valid",
        "must stay low.",
        "",
        f"A list counts as low when its winner margin or its loser margin is under {MARGIN_MV:.0f} mV. A list of the",
        "upper or dim family counts as invalid when valid is low and as wrong when valid is high with another",
        "code, and a dark list counts as wrong when valid is high. In the dark list udark alone holds valid low,",
        "whatever the inputs' u nodes, so both of its margins are udark above thr. udark counts as a loser in the",
        "other lists. The comparators of the model are ideal, so the margins are those at the comparator inputs.",
        "The model's parameters, the dark reference's current and its catch among them, come from the model",
        "bench at the same corner (extracted core, schematic level path and dark reference).",
        "",
        "A die draws these sources of mismatch:",
        "",
        "* a threshold shift of T, of T* (its four units as one) and of the cascode in each of the 24 cells, which",
        "  are the main array's eight cells and the eight cells of each replica, and of T and the cascode of the",
        "  dark sense,",
        "* a relative error of each of the 16 replica sources, with a part that all 16 share and a part of each",
        "  input's own,",
        "* an offset of the upper level path (shifter and follower) and of the lower level path (lower maximum and",
        "  follower).",
        "",
        "These are not drawn and stay nominal on every die:",
        "",
        "* the comparator offset,",
        "* the fixed tail of each array,",
        "* the damping diode of each array,",
        "* the cascode-gate bias (vcn and vcas),",
        "* the input cascodes and the pedestals,",
        "* the dark reference's mirror and catch,",
        "* the divider.",
        "",
        f"Run on {today} with ``{command}``: {dies} dies a corner, seed {seed}. The tables of every list are",
        "build/yield/CORNER/lists.csv and build/yield/CORNER/dark.csv.",
        "",
    ]
    if trial:
        lines += paragraph(f"This is a trial of the script on {dies} dies a corner, too few lists for the target, "
                           "so it is no yield record.") + [""]
    lines += [
        "Results",
        "-------",
        "",
    ]
    rows = []
    for corner, record in records.items():
        for part in FAMILIES + (DARK_LIST, "all"):
            f = record["figures"][part]
            rows.append([corner, part, f["lists"], f["below"], f"{f['below_fraction']:.2e}", f["invalid"],
                         f["wrong"], f"{f['winner_worst']:.1f}", f"{f['loser_worst']:.1f}"])
    lines += rst_table(["Corner", "List", "Count", "Low", "Low fraction", "Invalid", "Wrong", "Lowest winner",
                        "Lowest loser"], rows)
    lines += ["", "The lowest margins are in mV. The target is at most 1e-03 of the lists low and none invalid or",
              "wrong at each corner.", ""]
    for corner, record in records.items():
        f = record["figures"]["all"]
        met = f["below_fraction"] <= 1e-3 and f["invalid"] == 0 and f["wrong"] == 0
        if trial:
            lines.append(f"A trial judges no target at {corner}.")
        else:
            lines.append(f"The target is {'met' if met else 'missed'} at {corner}.")
    lines += ["", "Margins of each list family in mV at the 0.1%, 1% and 50% points of its lists:", ""]
    rows = []
    for corner, record in records.items():
        f = record["figures"]
        for margin, name in (("winner_margin_mv", "winner"), ("loser_margin_mv", "loser")):
            for family in FAMILIES:
                point = f[(margin, family)]
                rows.append([corner, f"{name}, {family}", f"{point['p0.1']:.1f}", f"{point['p1']:.1f}",
                             f"{point['p50']:.1f}"])
    lines += rst_table(["Corner", "Margin", "0.1%", "1%", "50%"], rows)
    lines += [""]
    for corner, record in records.items():
        for margin, name in (("winner_margin_mv", "winner"), ("loser_margin_mv", "loser")):
            row = record["figures"]["worst_lists"][margin]
            lines.append(f"The lowest {name} margin at {corner} is on die {row['die']}, {row['list']} list with "
                         f"cell {row['cell']} lit (code {row['code']}, valid {row['valid']}).")
    lines += [""]

    lines += ["Mismatch sources", "----------------", "",
              f"Each sigma is fitted from {SAMPLES} fixed-seed samples of a block run at the same corner (``signoff",
              "sim`` with ``--samples 30``, commands below). The cell bench (benches/yield_cell.sp) holds eight",
              "copies of T at 10 nA, of the cascode at 10 nA and of a cell's four T* units at 98 nA each, all",
              "diode-connected, and the spread of their gate voltages over the samples and copies is the",
              "threshold sigma. The replica source bench (benches/yield_replica.sp) prints the current of each",
              "of the 16 replica inputs, fed from the schematic bias block into the input cascodes and the",
              "extracted core. The part of the error that all 16 inputs share comes from the reference diode,",
              "and each input's own part is fitted apart for the 10 nA and the 9 nA inputs. The stability bench",
              "(schematic level path) gives the offsets of the two level paths as the spread of dhi_error_mv and",
              "dlo_error_mv. The kit's combined library varies vth0 alone, by "
              f"{NFET_PELGROM_MV_UM} mV um over the square root", "of the gate area for nfet_01v8, which gives "
              "the last column as a cross-check. The dark sense's T and cascode are those of a main cell, so they",
              "draw with the same sigmas.", ""]
    rows = []
    names = [("t", "T threshold (mV)", True), ("cascode", "cascode threshold (mV)", True),
             ("star", "T* threshold, four units (mV)", True), ("shared", "replica sources, shared (%)", False),
             ("ten", "replica 10 nA input, own (%)", False), ("nine", "replica 9 nA input, own (%)", False),
             ("upper", "upper path offset (mV)", False), ("lower", "lower path offset (mV)", False)]
    for key, label, has_kit in names:
        scale = 100 if key in ("shared", "ten", "nine") else 1
        row = [label] + [f"{scale * record['sigmas'][key]:.3f}" for record in records.values()]
        row.append(f"{kit[key]:.3f}" if has_kit else "")
        rows.append(row)
    lines += rst_table(["Source"] + [f"Sigma, {corner}" for corner in records] + ["Kit"], rows)
    lines += [""]

    lines += ["Cross-check against the transistors", "-----------------------------------", ""]
    lines += cross_check(records, bench)
    lines += ["", "Run times", "---------", ""]
    rows = []
    for corner, record in records.items():
        rows.append([corner] + [f"{record['timing'][step] / 60:.1f}" for step in
                                ("model bench", "block fits", "model runs")])
    lines += rst_table(["Corner", "Model bench", "Block fits", "Model runs"], rows)
    lines += ["", "The times are in minutes."]
    if bench[3] is not None:
        lines[-1] += f" The near-loser run took {bench[3]:.1f} min."
    lines += ["", "The commands behind the record, in order:", "", f"* ``{bench[2]}``"]
    for record in records.values():
        lines += [f"* ``{command}``" for command in record["commands"]]
    return "\n".join(lines) + "\n"


def cross_check(records, bench):
    corner, figures, command, _ = bench
    if corner not in records:
        raise YieldError(f"the near-loser run is at {corner}, which the record did not run")
    model = records[corner]["near"]
    lines = [f"The near-loser bench raises in3 of the upper list beside the 10 nA winner on in2. Its {SAMPLES}",
             f"samples at {corner} (extracted core) are set against the model's dies on the same list. Under",
             "mismatch the raised input takes over in some runs, and its margin is then about -500 mV, so the",
             "table gives the number of runs in which it takes over, and the mean and sigma of the loser margin",
             "over the others, in mV.", ""]
    rows = []
    for picoamps in NEAR_PICOAMPS:
        point, ours = figures[picoamps], model[picoamps]
        rows.append([f"{picoamps / 1000:.1f} nA", f"{point['nominal']:.1f}",
                     f"{point['over']} of {point['count']}", f"{point['mean']:.1f}", f"{point['sigma']:.1f}",
                     f"{ours['over']} of {ours['count']}", f"{ours['mean']:.1f}", f"{ours['sigma']:.1f}"])
    lines += rst_table(["Loser", "Nominal", "Bench over", "Bench mean", "Bench sigma", "Model over", "Model mean",
                        "Model sigma"], rows)
    for picoamps in NEAR_PICOAMPS:
        kept = figures[picoamps]["count"] - figures[picoamps]["over"]
        low, high = agreement_span(kept)
        ratio = model[picoamps]["sigma"] / figures[picoamps]["sigma"]
        lines += [""] + paragraph(
            f"At {picoamps / 1000:.1f} nA the model's sigma is {ratio:.2f} times the bench's. With {kept} samples "
            f"kept, the ratio lies within {low:.2f} to {high:.2f} in 95% of records when the two spreads are equal, "
            f"so the model's spread {'agrees with' if low <= ratio <= high else 'differs from'} the transistors' "
            "there.")
    closing = (f"{figures['stopped']} of the {figures['samples']} transistor samples stopped on the bench's own "
               "bracket check after printing these figures, because their raised loser stays more than 100 mV "
               "below thr even at the 10 nA tie.")
    for number, error in figures["void"]:
        closing += (f" Sample {number} is left out, because ngspice reported an error in it "
                    f"({error.removeprefix('Error: ')}).")
    return lines + [""] + paragraph(closing)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dies", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--near-corner", default="ss")
    parser.add_argument("--near-loser", help="reuse this folder of an earlier near-loser run with 30 samples")
    parser.add_argument("--command", default="make yield")
    parser.add_argument("--out", default="doc/yield.rst")
    parser.add_argument("--trial", action="store_true",
                        help="a trial of the script on fewer dies, written to build/yield/trial.rst and never to doc/")
    args = parser.parse_args(argv)
    if args.trial:
        args.out = os.path.join("build", "yield", "trial.rst")
    folder = os.path.join(ROOT, "build", "yield")
    os.makedirs(folder, exist_ok=True)

    def log(text):
        print(text, flush=True)

    try:
        if args.dies * CELLS * len(FAMILIES) < 10000 and not args.trial:
            raise YieldError(f"{args.dies} dies give fewer than 10,000 lists")
        near_out = args.near_loser or os.path.join("build", "yield", f"near_loser_{args.near_corner}")
        near_command = (f"signoff sim {CONFIG} near_loser --corner {args.near_corner} --samples {SAMPLES} "
                        f"-j {args.workers} --out {near_out}")
        start = time.monotonic()
        status = 0
        if not args.near_loser:
            status = signoff_sim(CONFIG, ["near_loser"], args.near_corner, near_out, SAMPLES, args.workers,
                                 failed_runs=True)
        near_minutes = (time.monotonic() - start) / 60
        near = bench_near_figures(os.path.join(ROOT, near_out), args.near_corner)
        if status != 0 and near["stopped"] == 0:
            raise YieldError(f"{near_command} returned {status} with no run stopped on the bracket check")
        bench = (args.near_corner, near, near_command, near_minutes if not args.near_loser else None)
        log(f"near-loser run at {args.near_corner} read")
        records = {}
        for corner in args.corners.split(","):
            records[corner] = run_corner(corner, args.dies, args.seed, args.workers, folder, log)
        today = datetime.date.today().isoformat()
        text = document(records, bench, args.command, args.seed, args.dies, today, args.trial)
    except YieldError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(ROOT, args.out), "w") as handle:
        handle.write(text)
    for corner, record in records.items():
        f = record["figures"]["all"]
        log(f"{corner}: {f['below']} of {f['lists']} lists below {MARGIN_MV:.0f} mV ({f['below_fraction']:.2e}), "
            f"{f['invalid']} invalid, {f['wrong']} wrong")
    return 0


if __name__ == "__main__":
    sys.exit(main())
