import io
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plots  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
OFFSET_CASE = os.path.join(CASES, "plots_offset")
CELLS = os.path.join(OFFSET_CASE, "spec", "offset", "tt_sample_1", "cells.spice")

SCRATCH = None


def setUpModule():
    global SCRATCH
    SCRATCH = tempfile.mkdtemp(prefix="plots_")


def tearDownModule():
    shutil.rmtree(SCRATCH, ignore_errors=True)


def run_folder(bench, corner, files):
    """A run folder of an extracted core at one corner, holding the given case files."""
    out = tempfile.mkdtemp(dir=SCRATCH)
    folder = os.path.join(out, "spec", bench, corner)
    os.makedirs(folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"* run at {corner}, 1.8 V, 27 C\n")
    shutil.copy(CELLS, folder)
    for name, case in files.items():
        shutil.copy(os.path.join(CASES, case), os.path.join(folder, name))
    return out


def plot(argv):
    png = os.path.join(tempfile.mkdtemp(dir=SCRATCH), "plot.png")
    err = io.StringIO()
    with redirect_stdout(io.StringIO()), redirect_stderr(err):
        status = plots.main(argv[:2] + [png] + argv[2:] + ["--run", "signoff sim", "--date", "today"])
    return status, err.getvalue(), os.path.exists(png)


class Failures(unittest.TestCase):
    def assertFails(self, argv, message):
        status, err, drawn = plot(argv)
        self.assertEqual(status, 1)
        self.assertIn(message, err)
        self.assertFalse(drawn)

    def test_missing_run(self):
        self.assertFails(["offset", os.path.join(CASES, "no_such_run")], "no run folder")

    def test_too_few_samples(self):
        self.assertFails(["offset", OFFSET_CASE, "--samples", "1"], "expected 1 to 1")

    def test_lists_table_of_the_four_list_sequence(self):
        out = run_folder("lists", "tt", {"lists.dat": "lists_four_lists.dat"})
        self.assertFails(["lists", out, "--corner", "tt"], "marker gives 4 lists, expected 9")

    def test_lists_table_without_the_dark_cell(self):
        out = run_folder("lists", "tt", {})
        with open(os.path.join(CASES, "lists_four_lists.dat")) as source:
            rows = [line.split()[:-1] for line in source]
        with open(os.path.join(out, "spec", "lists", "tt", "lists.dat"), "w") as target:
            target.writelines(" ".join(row) + "\n" for row in rows)
        self.assertFails(["lists", out, "--corner", "tt"], "v(udark)")

    def test_levels_table_without_the_dark_cell(self):
        out = run_folder("levels", "tt", {"levels.dat": "levels_no_udark.dat"})
        self.assertFails(["levels", out, "--corners", "tt"], "v(udark)")

    def test_truncated_lists_table(self):
        out = run_folder("lists", "ss", {"lists.dat": "lists_truncated.dat"})
        self.assertFails(["lists", out, "--corner", "ss"], "fields")

    def test_garbled_levels_table(self):
        out = run_folder("levels", "tt", {"levels.dat": "levels_garbled.dat"})
        self.assertFails(["levels", out, "--corners", "tt"], "levels.dat")

    def test_levels_corner_missing(self):
        out = run_folder("levels", "tt", {"levels.dat": "levels_garbled.dat"})
        self.assertFails(["levels", out, "--corners", "ss"], "no run folder")

    def test_near_loser_without_its_table(self):
        out = run_folder("near_loser", "tt", {})
        self.assertFails(["near_loser", out, "--corners", "tt"], "cannot read")

    def test_winner_without_its_step_tables(self):
        out = run_folder("winner", "tt", {"winner_ac.txt": "winner_ac_no_dim.txt"})
        self.assertFails(["winner", out], "cannot read")

    def test_garbled_yield_record(self):
        self.assertFails(["yield", os.path.join(CASES, "yield_lists_bad_margin.csv"), "--corner", "ss",
                          "--source", "model"], "not a number")

    def test_yield_without_its_source(self):
        self.assertFails(["yield", os.path.join(CASES, "yield_lists_short.csv"), "--corner", "ss"], "--source")


if __name__ == "__main__":
    unittest.main()
