#!/usr/bin/env python3
"""Runs each block's shortest bench once at the crossings of the supply, temperature and passive ranges.

The project is copied to build/crossings/project, the crossings are added to the copy's configuration as
corners, and the results are written to doc/crossings.rst, failures included.
"""

import concurrent.futures
import datetime
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "crossings"
COPY = WORK / "project"
TABLE = ROOT / "doc" / "crossings.rst"
CONFIG = "signoff/wta8.toml"
WORKERS = 4

# name, process, vdd, temperature, passives ("" for typical)
CROSSINGS = (
    ("ss_hot", "ss", 1.62, 70, "high"),
    ("ff_hot_low", "ff", 1.62, 70, "low"),
    ("sf_cold_low", "sf", 1.62, 0, ""),
    ("ss_low_passives", "ss", 1.62, 0, "low"),
    ("ff_high_passives", "ff", 1.98, 70, "high"),
)

# block, its shortest bench
BENCHES = (
    ("analog core, shifter, lower maximum, followers, divider", "levels"),
    ("winner loops", "winner"),
    ("loser levels beside a near tie", "near_loser"),
    ("follower and lower-maximum loops", "stability"),
    ("comparators", "comparator"),
    ("replica sources", "replica"),
    ("power-down and reference boost", "powerdown"),
)


def copy_project():
    if WORK.exists():
        shutil.rmtree(WORK)
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True, capture_output=True).stdout
    for name in files.decode().split("\0"):
        if name and (ROOT / name).is_file():
            target = COPY / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target)
    subprocess.run(["make", "rtl", "layout"], cwd=COPY, check=True, stdout=subprocess.DEVNULL)
    corners = []
    for name, process, vdd, temp, passives in CROSSINGS:
        corners += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives:
            corners += [f'res = "{passives}"', f'cap = "{passives}"']
    with open(COPY / CONFIG, "a") as handle:
        handle.write("\n".join(corners) + "\n")


def run(bench, corner):
    out = WORK / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    done = subprocess.run(command, cwd=COPY, capture_output=True, text=True, timeout=3600)
    text = done.stdout + done.stderr
    rows = re.findall(r"^row (\S+), (met|missed|not measured)[^:]*: ?([^(\n]*)", text, re.M)
    figures = re.search(rf"^{bench} {corner}: (.*)$", text, re.M)
    ok = done.returncode == 0 and figures is not None and all(status == "met" for _, status, _ in rows)
    return {
        "bench": bench, "corner": corner, "ok": ok, "returncode": done.returncode,
        "rows": [(name, status, value.strip()) for name, status, value in rows],
        "figures": figures.group(1) if figures else "",
    }


def write_table(results, started):
    crossing_text = ", ".join(
        f"{name} ({process}, {vdd} V, {temp} C, {passives or 'typical'} passives)"
        for name, process, vdd, temp, passives in CROSSINGS)
    lines = [
        "Crossing runs",
        "=============",
        "",
        "This file is written by ``make crossings`` (scripts/crossings.py). Do not edit it by hand.",
        "",
        f"Run on {started:%d %B %Y}, on the project as committed, with the drawn core extracted. Each block's "
        "shortest bench was run once, nominal (no mismatch samples), at each crossing: " + crossing_text + ".",
        "The crossings fs, 1.62 V, 70 C with high passives and ff, 1.98 V, 0 C with low passives are corners of "
        "the configuration and are run by CI.",
        "",
        "Each run is ``signoff sim signoff/wta8.toml BENCH --corner CROSSING --samples 0`` in a copy of the project "
        "whose configuration holds the crossings as corners.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Crossing",
        "     - Result",
        "     - Rows",
    ]
    failures = 0
    for result in results:
        if not result["ok"]:
            failures += 1
        rows = "; ".join(f"{name} {status} {value}".strip() for name, status, value in result["rows"])
        if not rows:
            rows = f"no row judged (exit {result['returncode']}), figures {result['figures'] or 'none'}"
        lines += [
            f"   * - {result['bench']}",
            f"     - {result['corner']}",
            f"     - {'pass' if result['ok'] else 'FAIL'}",
            f"     - {rows}",
        ]
    lines += ["", f"{len(results)} runs, {failures} with a row missed or no result.", ""]
    TABLE.write_text("\n".join(lines))
    return failures


def main():
    started = datetime.datetime.now()
    copy_project()
    jobs = [(bench, name) for _, bench in BENCHES for name, *_ in CROSSINGS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    failures = write_table(results, started)
    print(f"crossings: {len(results)} runs, {failures} failed; table in {TABLE.relative_to(ROOT)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
