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
LEVELS_CASE = os.path.join(CASES, "plots_levels_tt.log")

SCRATCH = None


def setUpModule():
    global SCRATCH
    SCRATCH = tempfile.mkdtemp(prefix="plots_")


def tearDownModule():
    shutil.rmtree(SCRATCH, ignore_errors=True)


def write(text, name="post.log"):
    folder = tempfile.mkdtemp(dir=SCRATCH)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def levels_text(winners=(0.95, 0.95, 0.95, 0.85), losers=(0.10, 0.10, 0.10, 0.06), thr=0.55, figures=True):
    lines = []
    for (name, index), winner, loser in zip(plots.measure.LISTS, winners, losers):
        lines.append(f"{name}: winner u{index} {winner:.4f} V, highest loser {loser:.4f} V, thr {thr:.4f} V, "
                     f"dhi 0.9900 V, dlo 0.1200 V")
    if figures:
        lines += ["winner_margin_mv = 400", "loser_margin_mv = 450"]
    return "\n".join(lines) + "\n"


def copy_offset_case():
    target = os.path.join(tempfile.mkdtemp(dir=SCRATCH), "run")
    shutil.copytree(OFFSET_CASE, target)
    return target


def sample_log(out, index):
    return os.path.join(out, "spec", "offset", f"tt_sample_{index}", "run.log")


# levels

class Levels(unittest.TestCase):
    def test_known_answer(self):
        lists, figures = plots.read_levels(LEVELS_CASE)
        summary = plots.summarize_levels(lists)
        self.assertAlmostEqual(summary["worst_winner"], 0.8371, places=6)
        self.assertAlmostEqual(summary["highest_loser"], 0.0560, places=6)
        self.assertAlmostEqual(summary["thr"], (0.5295 + 0.5294 * 3) / 4, places=6)
        self.assertAlmostEqual(summary["dhi"], (1.0016 + 1.0015 + 1.0014 * 2) / 4, places=6)
        self.assertAlmostEqual(summary["dlo"], 0.0572, places=6)
        self.assertAlmostEqual(summary["thr_spread"], 0.0001, places=6)
        self.assertAlmostEqual(figures["winner_margin_mv"], 307.743, places=3)
        self.assertAlmostEqual(figures["loser_margin_mv"], 473.504, places=3)

    def test_worst_winner_and_highest_loser_in_either_order(self):
        for winners, losers in (((0.90, 0.95, 0.97, 0.93), (0.20, 0.10, 0.05, 0.07)),
                                ((0.97, 0.95, 0.93, 0.90), (0.05, 0.10, 0.07, 0.20))):
            lists, _ = plots.read_levels(write(levels_text(winners, losers)))
            summary = plots.summarize_levels(lists)
            self.assertAlmostEqual(summary["worst_winner"], 0.90, places=6)
            self.assertAlmostEqual(summary["highest_loser"], 0.20, places=6)

    def test_missing_list_fails(self):
        text = "".join(line + "\n" for line in levels_text().splitlines() if not line.startswith("lower:"))
        with self.assertRaisesRegex(plots.PlotError, "lower list"):
            plots.read_levels(write(text))

    def test_repeated_list_fails(self):
        lines = levels_text().splitlines()
        with self.assertRaisesRegex(plots.PlotError, "given twice"):
            plots.read_levels(write("\n".join(lines + lines[:1]) + "\n"))

    def test_wrong_winner_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "expected u2"):
            plots.read_levels(write(levels_text().replace("winner u2", "winner u4")))

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "not a number"):
            plots.read_levels(write(levels_text().replace("thr 0.5500", "thr 0.55x0", 1)))
        with self.assertRaisesRegex(plots.PlotError, "nan"):
            plots.read_levels(write(levels_text().replace("= 400", "= nan")))

    def test_unexpected_line_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "unexpected line"):
            plots.read_levels(write(levels_text() + "measure levels: column v(sel) is missing\n"))

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "winner_margin_mv"):
            plots.read_levels(write(levels_text(figures=False)))

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "cannot read"):
            plots.read_levels(os.path.join(CASES, "no_such_post.log"))


# run folders

class Runs(unittest.TestCase):
    def test_corner_named_after_its_process(self):
        folder = os.path.dirname(write("* run at ss, 1.62 V, 0 C, res high, cap high\n.temp 0\n", "run.sp"))
        self.assertEqual(plots.corner_of(folder, "ss")["text"], "ss (1.62 V, 0 C, high passives)")
        self.assertAlmostEqual(plots.corner_of(folder, "ss")["vdd"], 1.62)

    def test_corner_with_its_own_name(self):
        folder = os.path.dirname(write("* run at fs, 1.62 V, 70 C, res high, cap high\n", "run.sp"))
        self.assertEqual(plots.corner_of(folder, "fs_hot_low")["text"], "fs_hot_low (fs, 1.62 V, 70 C, high passives)")
        folder = os.path.join(OFFSET_CASE, "spec", "offset", "tt_sample_1")
        self.assertEqual(plots.corner_of(folder, "tt")["text"], "tt (1.80 V, 27 C)")

    def test_garbled_header_fails(self):
        folder = os.path.dirname(write("* run at tt, 1.8, 27 C\n", "run.sp"))
        with self.assertRaisesRegex(plots.PlotError, "unexpected first line"):
            plots.corner_of(folder, "tt")

    def test_schematic_core_fails(self):
        folder = os.path.dirname(write("* The cells of bench offset\n* wta_array\n.subckt wta_array u0\n",
                                       "cells.spice"))
        with self.assertRaisesRegex(plots.PlotError, "extracted"):
            plots.check_extracted(folder)


# offset

class Offset(unittest.TestCase):
    def test_known_sigma(self):
        values, folders = plots.read_offsets(OFFSET_CASE, "tt", 3)
        self.assertEqual(values, [1.5, -0.5, 2.5])
        self.assertEqual([plots.seed_of(folder) for folder in folders], [1, 2, 3])
        # sample deviation about the mean 7/6: sqrt(14/3 / 2); the population one would be 1.247
        self.assertAlmostEqual(plots.sigma(values), 1.527525, places=5)
        self.assertAlmostEqual(plots.sigma([-value for value in values]), 1.527525, places=5)

    def test_one_sample_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.sigma([1.0])

    def test_missing_sample_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "expected 1 to 4"):
            plots.read_offsets(OFFSET_CASE, "tt", 4)
        out = copy_offset_case()
        shutil.rmtree(os.path.dirname(sample_log(out, 2)))
        with self.assertRaisesRegex(plots.PlotError, "expected 1 to 3"):
            plots.read_offsets(out, "tt", 3)

    def test_missing_figure_fails(self):
        out = copy_offset_case()
        with open(sample_log(out, 2), "w") as handle:
            handle.write("offset: thr drifts before the ramp, the operating point was not settled\n")
        with self.assertRaisesRegex(plots.PlotError, "0 offset_pct lines"):
            plots.read_offsets(out, "tt", 3)

    def test_garbled_figure_fails(self):
        out = copy_offset_case()
        with open(sample_log(out, 3), "a") as handle:
            handle.write("offset_pct = 1.2\n")
        with self.assertRaisesRegex(plots.PlotError, "2 offset_pct lines"):
            plots.read_offsets(out, "tt", 3)
        out = copy_offset_case()
        with open(sample_log(out, 1), "w") as handle:
            handle.write("offset_pct = 1.5e\n")
        with self.assertRaisesRegex(plots.PlotError, "not a number"):
            plots.read_offsets(out, "tt", 3)

    def test_stray_folder_fails(self):
        out = copy_offset_case()
        os.makedirs(os.path.join(out, "spec", "offset", "ss_sample_1"))
        with self.assertRaisesRegex(plots.PlotError, "unexpected run folder"):
            plots.read_offsets(out, "tt", 3)

    def test_missing_run_fails_the_command(self):
        err = io.StringIO()
        with redirect_stdout(io.StringIO()), redirect_stderr(err):
            status = plots.main(["offset", os.path.join(CASES, "no_such_run"), os.path.join(SCRATCH, "x.png"),
                                 "--run", "signoff sim", "--date", "today"])
        self.assertEqual(status, 1)
        self.assertIn("no run folder", err.getvalue())
        self.assertFalse(os.path.exists(os.path.join(SCRATCH, "x.png")))


# lists

def marker_table(codes=(-1, 1, 2, 5, 3)):
    times, marker = [], []
    for index, code in enumerate(codes):
        for step in range(5):
            times.append(20e-6 * index + 4e-6 * step)
            marker.append(float(code))
    return {"time": times, "v(expect)": marker}


class Lists(unittest.TestCase):
    def test_named_spans(self):
        spans = plots.list_spans(marker_table())
        self.assertEqual([(name, winner) for _, _, name, winner in spans],
                         [("dark step", 1), ("upper", 2), ("lower", 5), ("permuted", 3)])
        self.assertAlmostEqual(spans[0][0], 20e-6)
        self.assertAlmostEqual(spans[3][0], 80e-6)

    def test_swapped_lists_fail(self):
        with self.assertRaisesRegex(plots.PlotError, "upper span expects code 5"):
            plots.list_spans(marker_table((-1, 1, 5, 2, 3)))

    def test_missing_list_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "3 lists"):
            plots.list_spans(marker_table((-1, 1, 2, 5)))

    def test_missing_marker_fails(self):
        table = marker_table()
        del table["v(expect)"]
        with self.assertRaisesRegex(plots.PlotError, "expect"):
            plots.list_spans(table)

    def test_truncated_table_fails_the_command(self):
        out = tempfile.mkdtemp(dir=SCRATCH)
        folder = os.path.join(out, "spec", "lists", "ss")
        os.makedirs(folder)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write("* run at ss, 1.62 V, 0 C, res high, cap high\n")
        shutil.copy(os.path.join(OFFSET_CASE, "spec", "offset", "tt_sample_1", "cells.spice"), folder)
        shutil.copy(os.path.join(CASES, "lists_truncated.dat"), os.path.join(folder, "lists.dat"))
        err = io.StringIO()
        with redirect_stdout(io.StringIO()), redirect_stderr(err):
            status = plots.main(["lists", out, os.path.join(SCRATCH, "lists.png"), "--corner", "ss",
                                 "--run", "signoff sim", "--date", "today"])
        self.assertEqual(status, 1)
        self.assertIn("fields", err.getvalue())


if __name__ == "__main__":
    unittest.main()
