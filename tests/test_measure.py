import io
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stdout, redirect_stderr

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8


SCRATCH = None


def setUpModule():
    global SCRATCH
    SCRATCH = tempfile.mkdtemp(prefix="measure_")


def tearDownModule():
    shutil.rmtree(SCRATCH, ignore_errors=True)


def write_table(names, rows):
    handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False, dir=SCRATCH)
    handle.write(" ".join(names) + "\n")
    for row in rows:
        handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    handle.close()
    return handle.name


def run(argv):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = measure.main(argv)
    figures = {}
    for line in out.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return status, figures, err.getvalue()


# levels

def levels_rows(winner_level=0.95, loser_level=0.12, thr=0.53, worst_loser=None, dim_level=None):
    """Each list held over two time points, known margins at the second; worst_loser = (list, node, level)."""
    names = ["time", "v(sel)"] + [f"v(xdut.u{k})" for k in range(8)] + [f"v(xdut.ua{k})" for k in range(8)]
    names += [f"v(xdut.ub{k})" for k in range(8)] + [f"v(in{k})" for k in range(8)]
    names += ["v(thr)", "v(dhi)", "v(dlo)"]
    rows = []
    for index, (name, winner) in enumerate(measure.LISTS):
        u = [loser_level] * 8
        u[winner] = dim_level if dim_level is not None and name == "dim" else winner_level
        if worst_loser and worst_loser[0] == index:
            u[worst_loser[1]] = worst_loser[2]
        ua = [loser_level] * 8
        ua[0] = winner_level + 0.004
        ub = [loser_level + 0.002] * 8
        ub[0] = winner_level
        pins = [winner_level + 0.2] * 8
        values = u + ua + ub + pins + [thr, winner_level + 0.001, loser_level - 0.003]
        # the first point of each list is still settling and must not be read
        rows.append([1e-3 * index, index] + [0.6] * len(values))
        rows.append([1e-3 * index + 5e-4, index] + values)
    return names, rows


class Levels(unittest.TestCase):
    def test_known_margins(self):
        path = write_table(*levels_rows())
        status, figures, _ = run(["levels", path])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["winner_margin_mv"], 420.0, places=3)
        self.assertAlmostEqual(figures["loser_margin_mv"], 410.0, places=3)
        self.assertAlmostEqual(figures["dhi_error_mv"], 3.0, places=3)
        self.assertAlmostEqual(figures["dlo_error_mv"], 5.0, places=3)
        self.assertAlmostEqual(figures["upper_match_mv"], 4.0, places=3)
        self.assertAlmostEqual(figures["lower_match_mv"], 2.0, places=3)
        self.assertAlmostEqual(figures["pin_headroom_mv"], 200.0, places=3)

    def test_worst_loser_in_either_list(self):
        for index, winner in ((0, 2), (2, 3), (3, 6)):
            node = 7 if winner != 7 else 6
            path = write_table(*levels_rows(worst_loser=(index, node, 0.40)))
            status, figures, _ = run(["levels", path])
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["loser_margin_mv"], 130.0, places=3)

    def test_dim_winner_sets_the_winner_margin(self):
        path = write_table(*levels_rows(dim_level=0.70))
        status, figures, _ = run(["levels", path])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["winner_margin_mv"], 170.0, places=3)
        self.assertAlmostEqual(figures["pin_headroom_mv"], 200.0, places=3)

    def test_winner_below_threshold_is_negative(self):
        path = write_table(*levels_rows(winner_level=0.50))
        status, figures, _ = run(["levels", path])
        self.assertEqual(status, 0)
        self.assertLess(figures["winner_margin_mv"], 0)

    def test_missing_column_fails(self):
        names, rows = levels_rows()
        keep = [k for k, name in enumerate(names) if name != "v(thr)"]
        path = write_table([names[k] for k in keep], [[row[k] for k in keep] for row in rows])
        status, figures, err = run(["levels", path])
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn("v(thr)", err)

    def test_garbled_table_fails(self):
        status, figures, err = run(["levels", os.path.join(CASES, "levels_garbled.dat")])
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_missing_file_fails(self):
        status, figures, _ = run(["levels", os.path.join(CASES, "no_such_table.dat")])
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_list_never_held_fails(self):
        names, rows = levels_rows()
        path = write_table(names, rows[:4])
        status, _, err = run(["levels", path])
        self.assertEqual(status, 1)
        self.assertIn("never held", err)


# lists

PERIOD = 10e-6
RISE = 3e-6
FALL = 8e-6
STEPS = (20e-6, 280e-6, 540e-6, 800e-6, 1060e-6)


def lists_rows(settle_after=(30e-6, 30e-6, 30e-6, 30e-6), glitch=None, dt=0.25e-6, swap_bits=False):
    """A clean run: each list registers its code settle_after past its step."""
    names = ["time", "v(clk)", "v(expect)", "v(code0)", "v(code1)", "v(code2)", "v(valid)",
             "v(thr)", "v(dhi)", "v(dlo)"] + [f"v(xdut.u{k})" for k in range(8)]
    codes = [winner for _, winner in measure.SEQUENCE]
    last = len(codes) - 1
    rows = []
    steps = int(STEPS[-1] / dt)
    for n in range(steps + 1):
        t = n * dt
        phase = t % PERIOD
        clk = VDD if RISE <= phase < FALL else 0.0
        expect, code, valid = -1, 3, 0.0
        for index in range(len(codes)):
            if STEPS[index] <= t < STEPS[index + 1] or (index == last and t >= STEPS[-1]):
                expect = codes[index]
                if t >= STEPS[index] + settle_after[index]:
                    code, valid = codes[index], VDD
                else:
                    code = codes[index - 1] if index else 3
        if any(abs(t - step) < dt / 2 for step in STEPS[1:-1]):
            # the marker's ramp between two codes passes through the codes in between
            expect = 4
        if glitch and glitch[0] <= t < glitch[1]:
            valid = 0.0
        bits = [(code >> b) & 1 for b in range(3)]
        if swap_bits:
            bits[0], bits[1] = bits[1], bits[0]
        u = [0.1] * 8
        if expect >= 0:
            u[expect] = 0.95
        rows.append([t, clk, expect] + [VDD * bit for bit in bits] + [valid, 0.5, 0.95, 0.1] + u)
    return names, rows


class Lists(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.clean = write_table(*lists_rows())

    def test_clean_run(self):
        status, figures, _ = run(["lists", self.clean, "--vdd", str(VDD)])
        self.assertEqual(status, 0)
        self.assertEqual(figures["correct_lists"], 4)
        # steps at 20 us, first registering edge at 58 us, sampled 1 us later
        self.assertAlmostEqual(figures["settle_us"], 39.0, delta=0.3)
        self.assertAlmostEqual(figures["strobe_winner_margin_mv"], 450.0, delta=0.1)
        self.assertAlmostEqual(figures["strobe_loser_margin_mv"], 400.0, delta=0.1)

    def test_slowest_list_sets_settle(self):
        for slow in range(4):
            delays = [30e-6] * 4
            delays[slow] = 150e-6
            path = write_table(*lists_rows(settle_after=delays))
            status, figures, _ = run(["lists", path, "--vdd", str(VDD)])
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["settle_us"], 159.0, delta=0.3)
            self.assertEqual(figures["correct_lists"], 4)

    def test_late_list_is_not_correct(self):
        path = write_table(*lists_rows(settle_after=(30e-6, 230e-6, 30e-6, 30e-6)))
        status, figures, _ = run(["lists", path, "--vdd", str(VDD)])
        self.assertEqual(status, 0)
        self.assertEqual(figures["correct_lists"], 3)
        self.assertGreater(figures["settle_us"], 200)

    def test_glitch_after_settling_moves_settle(self):
        path = write_table(*lists_rows(glitch=(395e-6, 400e-6)))
        status, figures, _ = run(["lists", path, "--vdd", str(VDD)])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["settle_us"], 129.0, delta=0.3)

    def test_swapped_code_bits_fail_lists(self):
        path = write_table(*lists_rows(swap_bits=True))
        status, figures, _ = run(["lists", path, "--vdd", str(VDD)])
        self.assertEqual(status, 0)
        self.assertEqual(figures["correct_lists"], 1)
        self.assertNotIn("settle_us", figures)

    def test_vdd_is_needed(self):
        env = os.environ.pop("SIGNOFF_VDD", None)
        try:
            status, figures, err = run(["lists", self.clean])
        finally:
            if env is not None:
                os.environ["SIGNOFF_VDD"] = env
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_truncated_table_fails(self):
        status, figures, _ = run(["lists", os.path.join(CASES, "lists_truncated.dat"), "--vdd", "1.8"])
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})


# levels of each list

class ListLevels(unittest.TestCase):
    def test_known_levels(self):
        names, rows = levels_rows(worst_loser=(1, 7, 0.40), dim_level=0.70)
        held = measure.list_levels(measure.read_table(write_table(names, rows)))
        self.assertEqual(list(held), [name for name, _ in measure.LISTS])
        self.assertAlmostEqual(held["upper"]["winner"], 0.95)
        self.assertAlmostEqual(held["lower"]["loser"], 0.40)
        self.assertAlmostEqual(held["dim"]["winner"], 0.70)
        self.assertAlmostEqual(held["upper"]["upper"], 0.954)
        self.assertAlmostEqual(held["lower"]["lower"], 0.122)
        self.assertAlmostEqual(held["permuted"]["thr"], 0.53)
        self.assertNotIn("upper", held["dim"])

    def test_levels_figures_unchanged(self):
        names, rows = levels_rows(worst_loser=(1, 7, 0.40), dim_level=0.70)
        status, figures, _ = run(["levels", write_table(names, rows)])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["winner_margin_mv"], 170.0, places=3)
        self.assertAlmostEqual(figures["loser_margin_mv"], 130.0, places=3)
        self.assertAlmostEqual(figures["lower_match_mv"], 278.0, places=3)


# spans of the lists bench

def marker_table(codes=(-1, 1, 2, 5, 3)):
    times, marker = [], []
    for index, code in enumerate(codes):
        for step in range(5):
            times.append(20e-6 * index + 4e-6 * step)
            marker.append(float(code))
    return {"time": times, "v(expect)": marker}


class Spans(unittest.TestCase):
    def test_named_spans(self):
        spans = measure.named_spans(marker_table())
        self.assertEqual([(name, winner) for _, _, name, winner in spans],
                         [("dark step", 1), ("upper", 2), ("lower", 5), ("permuted", 3)])
        self.assertAlmostEqual(spans[0][0], 20e-6)
        self.assertAlmostEqual(spans[3][0], 80e-6)

    def test_swapped_lists_fail(self):
        with self.assertRaisesRegex(measure.MeasureError, "upper span expects code 5"):
            measure.named_spans(marker_table((-1, 1, 5, 2, 3)))

    def test_missing_list_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "3 lists"):
            measure.named_spans(marker_table((-1, 1, 2, 5)))

    def test_missing_marker_fails(self):
        table = marker_table()
        del table["v(expect)"]
        with self.assertRaisesRegex(measure.MeasureError, "expect"):
            measure.named_spans(table)


# run folders

OFFSET_CASE = os.path.join(CASES, "plots_offset")


def write_file(text, name):
    folder = tempfile.mkdtemp(dir=SCRATCH)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)
    return folder


def copy_offset_case():
    target = os.path.join(tempfile.mkdtemp(dir=SCRATCH), "run")
    shutil.copytree(OFFSET_CASE, target)
    return target


def sample_log(out, index):
    return os.path.join(out, "spec", "offset", f"tt_sample_{index}", "run.log")


class Runs(unittest.TestCase):
    def test_corner_named_after_its_process(self):
        folder = write_file("* run at ss, 1.62 V, 0 C, res high, cap high\n.temp 0\n", "run.sp")
        self.assertEqual(measure.run_corner(folder, "ss")["text"], "ss (1.62 V, 0 C, high passives)")
        self.assertAlmostEqual(measure.run_corner(folder, "ss")["vdd"], 1.62)

    def test_corner_with_its_own_name(self):
        folder = write_file("* run at fs, 1.62 V, 70 C, res high, cap high\n", "run.sp")
        self.assertEqual(measure.run_corner(folder, "fs_hot_low")["text"],
                         "fs_hot_low (fs, 1.62 V, 70 C, high passives)")
        folder = os.path.join(OFFSET_CASE, "spec", "offset", "tt_sample_1")
        self.assertEqual(measure.run_corner(folder, "tt")["text"], "tt (1.80 V, 27 C)")

    def test_garbled_header_fails(self):
        folder = write_file("* run at tt, 1.8, 27 C\n", "run.sp")
        with self.assertRaisesRegex(measure.MeasureError, "unexpected first line"):
            measure.run_corner(folder, "tt")

    def test_missing_deck_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "cannot read"):
            measure.run_corner(os.path.join(CASES, "no_such_run"), "tt")

    def test_schematic_core_fails(self):
        folder = write_file("* The cells of bench offset\n* wta_array\n.subckt wta_array u0\n", "cells.spice")
        with self.assertRaisesRegex(measure.MeasureError, "extracted"):
            measure.check_extracted(folder)

    def test_seed(self):
        folders = measure.sample_folders(OFFSET_CASE, "offset", "tt", 3)
        self.assertEqual([measure.run_seed(folder) for folder in folders], [1, 2, 3])
        folder = write_file("* run at tt, 1.8 V, 27 C\n.option seed=1\n.option seed=2\n", "run.sp")
        with self.assertRaisesRegex(measure.MeasureError, "2 seeds"):
            measure.run_seed(folder)


class Samples(unittest.TestCase):
    def test_known_offsets(self):
        folders = measure.sample_folders(OFFSET_CASE, "offset", "tt", 3)
        values = [measure.printed_figure(os.path.join(folder, "run.log"), "offset_pct") for folder in folders]
        self.assertEqual(values, [1.5, -0.5, 2.5])

    def test_missing_sample_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "expected 1 to 4"):
            measure.sample_folders(OFFSET_CASE, "offset", "tt", 4)
        out = copy_offset_case()
        shutil.rmtree(os.path.dirname(sample_log(out, 2)))
        with self.assertRaisesRegex(measure.MeasureError, "expected 1 to 3"):
            measure.sample_folders(out, "offset", "tt", 3)

    def test_stray_folder_fails(self):
        out = copy_offset_case()
        os.makedirs(os.path.join(out, "spec", "offset", "ss_sample_1"))
        with self.assertRaisesRegex(measure.MeasureError, "unexpected run folder"):
            measure.sample_folders(out, "offset", "tt", 3)

    def test_missing_bench_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "no run folder"):
            measure.sample_folders(os.path.join(CASES, "no_such_run"), "offset", "tt", 3)

    def test_missing_figure_fails(self):
        out = copy_offset_case()
        with open(sample_log(out, 2), "w") as handle:
            handle.write("offset: thr drifts before the ramp, the operating point was not settled\n")
        with self.assertRaisesRegex(measure.MeasureError, "0 offset_pct lines"):
            measure.printed_figure(sample_log(out, 2), "offset_pct")

    def test_repeated_or_garbled_figure_fails(self):
        out = copy_offset_case()
        with open(sample_log(out, 3), "a") as handle:
            handle.write("offset_pct = 1.2\n")
        with self.assertRaisesRegex(measure.MeasureError, "2 offset_pct lines"):
            measure.printed_figure(sample_log(out, 3), "offset_pct")
        for text in ("offset_pct = 1.5e\n", "offset_pct = nan\n", "offset_pct = \n"):
            with open(sample_log(out, 1), "w") as handle:
                handle.write(text)
            with self.assertRaises(measure.MeasureError):
                measure.printed_figure(sample_log(out, 1), "offset_pct")


# near-loser points

NEAR_LOSER_CASE = os.path.join(CASES, "near_loser_tt.dat")


class NearLoser(unittest.TestCase):
    def test_known_point(self):
        points = measure.near_loser_points(NEAR_LOSER_CASE)
        self.assertEqual(len(points), 12)
        self.assertEqual(points[0], (9.0, 479.085))
        self.assertEqual(points[-1], (10.0, -446.399))
        # the bench printed near_loser_na = 9.99368 for this run
        self.assertAlmostEqual(measure.margin_point(points), 9.99368, places=5)

    def test_margin_that_never_crosses_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "does not cross"):
            measure.margin_point([(9.0, 400.0), (9.5, 300.0)])

    def test_margin_that_rises_again_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "rises again"):
            measure.margin_point([(9.0, 400.0), (9.5, 50.0), (9.8, 150.0)])

    def test_missing_column_fails(self):
        path = write_table(["current_na", "margin"], [[9.0, 400.0], [9.5, 300.0]])
        with self.assertRaisesRegex(measure.MeasureError, "margin_mv"):
            measure.near_loser_points(path)

    def test_repeated_current_fails(self):
        path = write_table(["current_na", "margin_mv"], [[9.0, 400.0], [9.0, 300.0]])
        with self.assertRaisesRegex(measure.MeasureError, "twice"):
            measure.near_loser_points(path)

    def test_garbled_or_missing_table_fails(self):
        folder = write_file("current_na margin_mv\n9.0 479.085\n9.5 4x8\n", "near_loser.dat")
        with self.assertRaisesRegex(measure.MeasureError, "not a number"):
            measure.near_loser_points(os.path.join(folder, "near_loser.dat"))
        with self.assertRaisesRegex(measure.MeasureError, "cannot read"):
            measure.near_loser_points(os.path.join(CASES, "no_such_near_loser.dat"))


# yield record

YIELD_CASE = os.path.join(CASES, "yield_lists_short.csv")
YIELD_HEADER = "die,list,cell,winner_margin_mv,loser_margin_mv,code,valid\n"


class Yield(unittest.TestCase):
    def test_known_rows(self):
        rows = measure.yield_lists(YIELD_CASE)
        self.assertEqual(len(rows), 4)
        self.assertEqual(rows[1]["die"], 1)
        self.assertEqual(rows[1]["list"], "1")
        self.assertAlmostEqual(min(row["winner_margin_mv"] for row in rows), -12.5)
        self.assertAlmostEqual(min(row["loser_margin_mv"] for row in rows), 440.1)
        self.assertEqual(sum(1 for row in rows if not row["valid"]), 1)

    def test_garbled_margin_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "line 3.*not a number"):
            measure.yield_lists(os.path.join(CASES, "yield_lists_bad_margin.csv"))

    def test_bad_rows_fail(self):
        for row, message in (("1,0,2,300,400,2\n", "6 fields"),
                             ("1.5,0,2,300,400,2,1\n", "die"),
                             ("1,0,2,300,400,9,1\n", "code 9"),
                             ("1,0,2,300,400,2,yes\n", "valid"),
                             ("1,0,,300,400,2,1\n", "empty"),
                             ("1,0,2,inf,400,2,1\n", "inf"),
                             ("1,0,2,300,400,2,1\n1,0,2,310,410,2,1\n", "given twice")):
            folder = write_file(YIELD_HEADER + row, "lists.csv")
            with self.assertRaisesRegex(measure.MeasureError, message):
                measure.yield_lists(os.path.join(folder, "lists.csv"))

    def test_wrong_header_or_empty_record_fails(self):
        folder = write_file(YIELD_HEADER.replace("cell,", "") + "1,0,300,400,2,1\n", "lists.csv")
        with self.assertRaisesRegex(measure.MeasureError, "header"):
            measure.yield_lists(os.path.join(folder, "lists.csv"))
        folder = write_file(YIELD_HEADER, "lists.csv")
        with self.assertRaisesRegex(measure.MeasureError, "no lists"):
            measure.yield_lists(os.path.join(folder, "lists.csv"))
        with self.assertRaisesRegex(measure.MeasureError, "cannot read"):
            measure.yield_lists(os.path.join(CASES, "no_such_lists.csv"))


if __name__ == "__main__":
    unittest.main()
