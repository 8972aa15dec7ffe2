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


def drop_column(names, rows, name):
    keep = [k for k, label in enumerate(names) if label != name]
    if len(keep) == len(names):
        raise ValueError(f"the table has no column {name}")
    return [names[k] for k in keep], [[row[k] for k in keep] for row in rows]


def run_printed(argv):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = measure.main(argv)
    lines = out.getvalue().splitlines()
    figures = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return status, figures, err.getvalue(), lines


def run(argv):
    return run_printed(argv)[:3]


# levels

DARK_INPUT = 0.005
# winner above winner_level, pin above the winner, supply current
OVER_RANGE = {"over20": (0.05, 0.16, 2.5e-6), "over50": (0.10, 0.12, 4.0e-6)}
SUPPLY = 2.4e-6


def levels_rows(winner_level=0.95, loser_level=0.12, thr=0.53, worst_loser=None, dim_level=None,
                dark_level=0.70, dark_beside_dim=0.10, dark_loser=0.05, quarter_level=0.65, quarter_input=0.02,
                over_loser=None):
    """Each list held over two time points, known levels at the second; worst_loser = (list, node, level).

    Every input of the dark lists is at 5 mV but in6 of the quarter list, and over_loser goes on u7 of the
    50 nA list.
    """
    names = ["time", "v(sel)"] + [f"v(xdut.u{k})" for k in range(8)] + ["v(xdut.udark)"]
    names += [f"v(xdut.ua{k})" for k in range(8)] + [f"v(xdut.ub{k})" for k in range(8)]
    names += [f"v(in{k})" for k in range(8)] + ["v(thr)", "v(dhi)", "v(dlo)", "i(vdd)"]
    rows = []
    for index, (name, winner) in enumerate(measure.LEVEL_LISTS):
        rise, headroom, supply = OVER_RANGE.get(name, (0.0, 0.2, SUPPLY))
        if winner == measure.UDARK:
            u = [DARK_INPUT] * 8
            if name == "quarter":
                u[6] = quarter_input
            udark = dark_level if name == "dark" else quarter_level
            pins = [level + 0.2 for level in u]
        else:
            u = [loser_level] * 8
            u[winner] = dim_level if dim_level is not None and name == "dim" else winner_level + rise
            if over_loser is not None and name == "over50":
                u[7] = over_loser
            udark = dark_beside_dim if name == "dim" else dark_loser
            pins = [winner_level + rise + headroom] * 8
        if worst_loser and worst_loser[0] == index:
            u[worst_loser[1]] = worst_loser[2]
        ua = [loser_level] * 8
        ua[0] = winner_level + 0.004
        ub = [loser_level + 0.002] * 8
        ub[0] = winner_level
        values = u + [udark] + ua + ub + pins + [thr, winner_level + 0.001, loser_level - 0.003, -supply]
        # the first point of each list is still settling and must not be read
        rows.append([1e-3 * index, index] + [0.6] * len(values))
        rows.append([1e-3 * index + 5e-4, index] + values)
    return names, rows


class Levels(unittest.TestCase):
    def figures(self, **options):
        status, figures, _ = run(["levels", write_table(*levels_rows(**options))])
        self.assertEqual(status, 0)
        return figures

    def test_known_margins(self):
        figures = self.figures()
        self.assertAlmostEqual(figures["winner_margin_mv"], 420.0, places=3)
        self.assertAlmostEqual(figures["loser_margin_mv"], 410.0, places=3)
        self.assertAlmostEqual(figures["dhi_error_mv"], 3.0, places=3)
        self.assertAlmostEqual(figures["dlo_error_mv"], 5.0, places=3)
        self.assertAlmostEqual(figures["upper_match_mv"], 4.0, places=3)
        self.assertAlmostEqual(figures["lower_match_mv"], 2.0, places=3)
        self.assertAlmostEqual(figures["pin_headroom_mv"], 200.0, places=3)
        self.assertAlmostEqual(figures["dark_margin_mv"], 170.0, places=3)
        self.assertAlmostEqual(figures["quarter_margin_mv"], 120.0, places=3)

    def test_mismatch_sample_ends_after_the_dark_list(self):
        names, rows = levels_rows()
        short = [row for row in rows if row[1] < 4.5]
        status, figures, _ = run(["levels", write_table(names, short)])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["winner_margin_mv"], 420.0, places=3)
        self.assertAlmostEqual(figures["dark_margin_mv"], 170.0, places=3)
        self.assertNotIn("quarter_margin_mv", figures)

    def test_table_that_ends_before_the_dark_list_fails(self):
        names, rows = levels_rows()
        status, figures, err = run(["levels", write_table(names, [row for row in rows if row[1] < 3.5])])
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn("never held", err)

    def test_worst_loser_in_either_list(self):
        for index, winner in ((0, 2), (2, 3), (3, 6)):
            node = 7 if winner != 7 else 6
            figures = self.figures(worst_loser=(index, node, 0.40))
            self.assertAlmostEqual(figures["loser_margin_mv"], 130.0, places=3)

    def test_dim_winner_sets_the_winner_margin(self):
        figures = self.figures(dim_level=0.70)
        self.assertAlmostEqual(figures["winner_margin_mv"], 170.0, places=3)
        self.assertAlmostEqual(figures["pin_headroom_mv"], 200.0, places=3)

    def test_winner_below_threshold_is_negative(self):
        figures = self.figures(winner_level=0.50)
        self.assertLess(figures["winner_margin_mv"], 0)

    def test_other_lists_leave_the_family_figures(self):
        # udark holds the dark lists at 170 and 120 mV, and the 50 nA list has a loser above thr and
        # 120 mV of pin headroom
        figures = self.figures(over_loser=0.60)
        self.assertAlmostEqual(figures["winner_margin_mv"], 420.0, places=3)
        self.assertAlmostEqual(figures["loser_margin_mv"], 410.0, places=3)
        self.assertAlmostEqual(figures["pin_headroom_mv"], 200.0, places=3)

    def test_missing_column_fails(self):
        for name in ("v(thr)", "v(xdut.udark)", "i(vdd)"):
            path = write_table(*drop_column(*levels_rows(), name))
            status, figures, err = run(["levels", path])
            self.assertEqual(status, 1)
            self.assertEqual(figures, {})
            self.assertIn(name.replace("xdut.", ""), err)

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
        for kept, missing in ((4, 2), (14, 7)):
            status, figures, err = run(["levels", write_table(names, rows[:kept])])
            self.assertEqual(status, 1)
            self.assertEqual(figures, {})
            self.assertIn(f"list {missing} is never held", err)


# dark flag

class DarkFlag(unittest.TestCase):
    def figures(self, **levels):
        status, figures, _ = run(["levels", write_table(*levels_rows(**levels))])
        self.assertEqual(status, 0)
        return figures

    def test_dark_list_sets_the_margin(self):
        self.assertAlmostEqual(self.figures(dark_level=0.62)["dark_margin_mv"], 90.0, places=3)

    def test_udark_beside_the_dim_winner_sets_the_margin(self):
        figures = self.figures(dark_beside_dim=0.45)
        self.assertAlmostEqual(figures["dark_margin_mv"], 80.0, places=3)
        self.assertAlmostEqual(figures["loser_margin_mv"], 80.0, places=3)

    def test_udark_below_thr_in_the_dark_list_is_negative(self):
        self.assertAlmostEqual(self.figures(dark_level=0.40)["dark_margin_mv"], -130.0, places=3)

    def test_udark_above_thr_beside_the_dim_winner_is_negative(self):
        figures = self.figures(dark_beside_dim=0.60)
        self.assertAlmostEqual(figures["dark_margin_mv"], -70.0, places=3)
        self.assertAlmostEqual(figures["loser_margin_mv"], -70.0, places=3)

    def test_quarter_list_has_a_figure_of_its_own(self):
        figures = self.figures(quarter_level=0.55)
        self.assertAlmostEqual(figures["quarter_margin_mv"], 20.0, places=3)
        self.assertAlmostEqual(figures["dark_margin_mv"], 170.0, places=3)
        figures = self.figures(quarter_level=0.45)
        self.assertAlmostEqual(figures["quarter_margin_mv"], -80.0, places=3)
        self.assertAlmostEqual(figures["dark_margin_mv"], 170.0, places=3)


# printed lines of the dark and over-range lists

class LevelLines(unittest.TestCase):
    def lines(self, **levels):
        status, _, _, lines = run_printed(["levels", write_table(*levels_rows(**levels))])
        self.assertEqual(status, 0)
        return lines

    def test_flag_lines(self):
        lines = self.lines()
        self.assertIn("dark: udark 0.7000 V, brightest input 0.0050 V, thr 0.5300 V, flag margin 170.0 mV, "
                      "valid 0", lines)
        self.assertIn("quarter: udark 0.6500 V, brightest input 0.0200 V, thr 0.5300 V, flag margin 120.0 mV, "
                      "valid 0", lines)
        self.assertIn("dim: udark 0.1000 V, brightest input 0.9500 V, thr 0.5300 V, flag margin 430.0 mV, "
                      "valid 1", lines)

    def test_quarter_input_above_the_dark_reference(self):
        lines = self.lines(quarter_level=0.02, quarter_input=0.70)
        self.assertIn("quarter: udark 0.0200 V, brightest input 0.7000 V, thr 0.5300 V, flag margin -510.0 mV, "
                      "valid 1", lines)

    def test_over_range_lines(self):
        lines = self.lines()
        self.assertIn("over20: code 2, valid 1, winner margin 470.0 mV, loser margin 410.0 mV, "
                      "pin headroom 160.0 mV, supply 2.500 uA", lines)
        self.assertIn("over50: code 2, valid 1, winner margin 520.0 mV, loser margin 410.0 mV, "
                      "pin headroom 120.0 mV, supply 4.000 uA", lines)

    def test_over_range_loser_above_thr_gives_no_code(self):
        lines = self.lines(over_loser=0.60)
        self.assertIn("over50: code -, valid 0, winner margin 520.0 mV, loser margin -70.0 mV, "
                      "pin headroom 120.0 mV, supply 4.000 uA", lines)


# comparators and logic

def decision_levels(high=(), dark=0.1, thr=0.5):
    u = [thr - 0.4] * 8 + [dark]
    for k in high:
        u[k] = thr + 0.4
    return u


class Decision(unittest.TestCase):
    def test_single_input_above_thr(self):
        for k in range(8):
            self.assertEqual(measure.decision(decision_levels((k,)), 0.5), (k, True))

    def test_two_inputs_above_thr_are_invalid(self):
        self.assertEqual(measure.decision(decision_levels((2, 5)), 0.5), (None, False))
        self.assertEqual(measure.decision(decision_levels(range(8)), 0.5), (None, False))

    def test_no_input_above_thr_is_invalid(self):
        self.assertEqual(measure.decision(decision_levels(), 0.5), (None, False))

    def test_udark_above_thr_holds_valid_low(self):
        self.assertEqual(measure.decision(decision_levels((2,), dark=0.9), 0.5), (None, False))
        self.assertEqual(measure.decision(decision_levels((), dark=0.9), 0.5), (None, False))

    def test_levels_close_to_thr(self):
        u = decision_levels(dark=0.5 - 1e-4)
        u[3] = 0.5 + 1e-4
        self.assertEqual(measure.decision(u, 0.5), (3, True))
        u[3] = 0.5 - 1e-4
        self.assertEqual(measure.decision(u, 0.5), (None, False))
        u[3], u[measure.UDARK] = 0.5 + 1e-4, 0.5 + 1e-4
        self.assertEqual(measure.decision(u, 0.5), (None, False))

    def test_follows_thr(self):
        u = decision_levels((6,), thr=1.0)
        self.assertEqual(measure.decision(u, 1.0), (6, True))
        self.assertEqual(measure.decision(u, 0.4), (None, False))


# lists

PERIOD = 10e-6
RISE = 3e-6
FALL = 8e-6
SPAN = 260e-6
STARTS = tuple(20e-6 + SPAN * k for k in range(len(measure.SEQUENCE)))
END = STARTS[-1] + SPAN
HELD = {"in3 above in2": {2: 0.48}, "in3 below in2": {3: 0.48}, "half-unit winner": {6: 0.56, 8: 0.45},
        "all dark": {3: 0.45, 8: 0.62}}


def forced(row, names, t, force):
    """row with the levels that force holds at time t, as (from, to, column, level)."""
    for begin, finish, name, level in force:
        if begin <= t < finish:
            row[names.index(name)] = level
    return row


def clock(t):
    # half the supply on the sample at each edge puts the crossing exactly on it
    phase = round(t * 1e9) % round(PERIOD * 1e9)
    if phase in (round(RISE * 1e9), round(FALL * 1e9)):
        return VDD / 2
    return VDD if RISE * 1e9 < phase < FALL * 1e9 else 0.0


def span_index(n, firsts):
    """Span of sample n, -1 before the first; -2 for the sample before a step, where the marker ramps."""
    if n + 1 in firsts:
        return -2
    return max((k for k, first in enumerate(firsts) if first <= n), default=-1)


def lists_rows(settle_after=None, force=(), dt=0.25e-6, swap_bits=False, never=(), dark_loser=0.1):
    """Each list registers its code settle_after past its step; until then the outputs keep the last list's.

    The dark frame drops valid and keeps the code. The dark frame and the listed steps have levels of their
    own (HELD), which would show in the strobe margins if they were read. force holds (from, to, column,
    level) and never the lists that do not settle.
    """
    names = ["time", "v(clk)", "v(expect)", "v(code0)", "v(code1)", "v(code2)", "v(valid)",
             "v(thr)", "v(dhi)", "v(dlo)"] + [f"v(xdut.u{k})" for k in range(8)] + ["v(xdut.udark)"]
    codes = [winner for _, winner in measure.SEQUENCE]
    settle_after = settle_after or [30e-6] * len(codes)
    firsts = [round(start / dt) for start in STARTS]

    # outputs before and after each list settles
    states, state, held = [], (3, False), 3
    for index, code in enumerate(codes):
        settled = (held, False) if code == measure.NO_CODE else (code, True)
        if code != measure.NO_CODE:
            held = code
        states.append((state, settled))
        if index not in never:
            state = settled

    rows = []
    for n in range(round(END / dt) + 1):
        t = n * dt
        index = span_index(n, firsts)
        u = [0.1] * 8 + [dark_loser]
        if index == -1:
            expect, (code, valid) = -1, (3, False)
        elif index == -2:
            # the marker's ramp between two codes passes through the codes in between
            expect, (code, valid) = 4, states[span_index(n + 1, firsts) - 1][1]
        else:
            expect = codes[index]
            before, after = states[index]
            ready = index not in never and n >= firsts[index] + round(settle_after[index] / dt)
            code, valid = after if ready else before
            if expect != measure.NO_CODE:
                u[expect] = 0.95
            for k, level in HELD.get(measure.SEQUENCE[index][0], {}).items():
                u[k] = level
        bits = [(code >> b) & 1 for b in range(3)]
        if swap_bits:
            bits[0], bits[1] = bits[1], bits[0]
        row = [t, clock(t), expect] + [VDD * bit for bit in bits] + [VDD * valid, 0.5, 0.95, 0.1] + u
        rows.append(forced(row, names, t, force))
    return names, rows


class Lists(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.clean = write_table(*lists_rows())

    def figures(self, **options):
        status, figures, _ = run(["lists", write_table(*lists_rows(**options)), "--vdd", str(VDD)])
        self.assertEqual(status, 0)
        return figures

    def test_clean_run(self):
        status, figures, _ = run(["lists", self.clean, "--vdd", str(VDD)])
        self.assertEqual(status, 0)
        self.assertEqual(figures["correct_lists"], 6)
        # steps at 20 us, first registering edge at 58 us, sampled 1 us later
        self.assertAlmostEqual(figures["settle_us"], 39.0, delta=0.01)
        self.assertAlmostEqual(figures["strobe_winner_margin_mv"], 450.0, delta=0.1)
        self.assertAlmostEqual(figures["strobe_loser_margin_mv"], 400.0, delta=0.1)

    def test_slowest_list_sets_settle(self):
        for slow in range(6):
            delays = [30e-6] * len(measure.SEQUENCE)
            delays[slow] = 150e-6
            figures = self.figures(settle_after=delays)
            self.assertAlmostEqual(figures["settle_us"], 159.0, delta=0.01)
            self.assertEqual(figures["correct_lists"], 6)

    def test_lit_dark_frame_has_its_own_figure(self):
        delays = [30e-6] * len(measure.SEQUENCE)
        delays[0] = 150e-6
        figures = self.figures(settle_after=delays)
        self.assertAlmostEqual(figures["dark_lit_us"], 159.0, delta=0.01)
        delays[0], delays[1] = 30e-6, 190e-6
        figures = self.figures(settle_after=delays)
        self.assertAlmostEqual(figures["dark_lit_us"], 39.0, delta=0.01)
        self.assertAlmostEqual(figures["settle_us"], 199.0, delta=0.01)
        figures = self.figures(never=(0,))
        self.assertNotIn("dark_lit_us", figures)
        self.assertNotIn("settle_us", figures)
        self.assertEqual(figures["correct_lists"], 5)

    def test_late_list_is_not_correct(self):
        for late in (1, 4):
            delays = [30e-6] * len(measure.SEQUENCE)
            delays[late] = 230e-6
            figures = self.figures(settle_after=delays)
            self.assertEqual(figures["correct_lists"], 5)
            self.assertAlmostEqual(figures["settle_us"], 239.0, delta=0.01)

    def test_glitch_after_settling_moves_settle(self):
        figures = self.figures(force=[(395e-6, 400e-6, "v(valid)", 0.0)])
        self.assertAlmostEqual(figures["settle_us"], 129.0, delta=0.01)

    def test_swapped_code_bits_fail_lists(self):
        # only the lit dark frame (code 0), the permuted list (code 3) and the dark frame survive
        figures = self.figures(swap_bits=True)
        self.assertEqual(figures["correct_lists"], 3)
        self.assertNotIn("settle_us", figures)

    def test_udark_is_a_loser(self):
        self.assertAlmostEqual(self.figures(dark_loser=0.3)["strobe_loser_margin_mv"], 200.0, delta=0.1)

    def test_run_that_ends_with_the_dark_frame(self):
        # the listed steps run only at some corners; the rest of the sequence is judged as before
        names, rows = lists_rows()
        end = STARTS[[name for name, _ in measure.SEQUENCE].index("all dark") + 1]
        short = write_table(names, [row for row in rows if row[0] <= end - 1e-6])
        status, figures, _, lines = run_printed(["lists", short, "--vdd", str(VDD)])
        self.assertEqual(status, 0)
        self.assertEqual(figures["correct_lists"], 6)
        self.assertAlmostEqual(figures["settle_us"], 39.0, delta=0.01)
        self.assertIn("listed steps: not run at this corner", lines)

    def test_run_that_ends_inside_the_listed_steps_fails(self):
        names, rows = lists_rows()
        end = STARTS[[name for name, _ in measure.SEQUENCE].index("all dark") + 2]
        status, figures, _ = run(["lists", write_table(names, [row for row in rows if row[0] <= end - 1e-6]),
                                  "--vdd", str(VDD)])
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_vdd_is_needed(self):
        env = os.environ.pop("SIGNOFF_VDD", None)
        try:
            status, figures, err = run(["lists", self.clean])
        finally:
            if env is not None:
                os.environ["SIGNOFF_VDD"] = env
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_missing_column_fails(self):
        for name in ("v(xdut.udark)", "v(valid)"):
            path = write_table(*drop_column(*lists_rows(), name))
            status, figures, err = run(["lists", path, "--vdd", str(VDD)])
            self.assertEqual(status, 1)
            self.assertEqual(figures, {})
            self.assertIn(name.replace("xdut.", ""), err)

    def test_truncated_table_fails(self):
        status, figures, _ = run(["lists", os.path.join(CASES, "lists_truncated.dat"), "--vdd", "1.8"])
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})


# dark frame and listed steps of the lists bench

DARK_FRAME = [name for name, _ in measure.SEQUENCE].index("all dark")


class DarkFrame(unittest.TestCase):
    def figures(self, **options):
        status, figures, _ = run(["lists", write_table(*lists_rows(**options)), "--vdd", str(VDD)])
        self.assertEqual(status, 0)
        return figures

    def test_valid_strobe_is_wrong(self):
        # strobe at 1478 us, 158 us into the frame; the next, right one is at 1488 us
        start = STARTS[DARK_FRAME]
        figures = self.figures(force=[(start + 152e-6, start + 160e-6, "v(valid)", VDD)])
        self.assertEqual(figures["correct_lists"], 6)
        self.assertAlmostEqual(figures["settle_us"], 169.0, delta=0.01)

    def test_frame_that_stays_valid_is_not_correct(self):
        figures = self.figures(never=(DARK_FRAME,))
        self.assertEqual(figures["correct_lists"], 5)
        self.assertNotIn("settle_us", figures)

    def test_code_is_not_read(self):
        start = STARTS[DARK_FRAME]
        figures = self.figures(force=[(start + 100e-6, start + SPAN, "v(code2)", VDD)])
        self.assertEqual(figures["correct_lists"], 6)
        self.assertAlmostEqual(figures["settle_us"], 39.0, delta=0.01)

    def test_frame_adds_no_margins(self):
        # read, the frame's levels would give 120 mV (udark) and 50 mV (u3)
        figures = self.figures()
        self.assertAlmostEqual(figures["strobe_winner_margin_mv"], 450.0, delta=0.1)
        self.assertAlmostEqual(figures["strobe_loser_margin_mv"], 400.0, delta=0.1)


class ListedSteps(unittest.TestCase):
    LISTED = [k for k, (name, _) in enumerate(measure.SEQUENCE) if name in measure.LISTED]

    def run_lists(self, **options):
        status, figures, _, lines = run_printed(["lists", write_table(*lists_rows(**options)), "--vdd", str(VDD)])
        self.assertEqual(status, 0)
        return figures, lines

    def test_sequence_holds_them(self):
        self.assertEqual(self.LISTED, [6, 7, 8])

    def test_unsettled_steps_are_not_counted(self):
        figures, lines = self.run_lists(never=self.LISTED)
        self.assertEqual(figures["correct_lists"], 6)
        self.assertAlmostEqual(figures["settle_us"], 39.0, delta=0.01)
        self.assertIn("listed step, in3 above in2: not settled by its end, code 3 with valid 0 at its last strobe, "
                      "judged by no row", lines)
        self.assertIn("listed step, half-unit winner: not settled by its end, code 3 with valid 0 at its last "
                      "strobe, judged by no row", lines)

    def test_slow_steps_leave_settle(self):
        delays = [30e-6] * len(measure.SEQUENCE)
        for index in self.LISTED:
            delays[index] = 230e-6
        figures, lines = self.run_lists(settle_after=delays)
        self.assertEqual(figures["correct_lists"], 6)
        self.assertAlmostEqual(figures["settle_us"], 39.0, delta=0.01)
        self.assertIn("listed step, in3 below in2: settled after 239.0 us, code 2 with valid 1 at its last strobe, "
                      "judged by no row", lines)

    def test_steps_add_no_margins(self):
        # read, the listed steps' levels would give 60 mV (u6) and 20 mV (u2, u3) of margin
        figures, _ = self.run_lists()
        self.assertAlmostEqual(figures["strobe_winner_margin_mv"], 450.0, delta=0.1)
        self.assertAlmostEqual(figures["strobe_loser_margin_mv"], 400.0, delta=0.1)


# levels of each list

class ListLevels(unittest.TestCase):
    def test_known_levels(self):
        names, rows = levels_rows(worst_loser=(1, 7, 0.40), dim_level=0.70)
        held = measure.list_levels(measure.read_table(write_table(names, rows)))
        self.assertEqual(list(held), [name for name, _ in measure.LEVEL_LISTS])
        self.assertAlmostEqual(held["upper"]["winner"], 0.95)
        self.assertAlmostEqual(held["lower"]["loser"], 0.40)
        self.assertAlmostEqual(held["dim"]["winner"], 0.70)
        self.assertAlmostEqual(held["upper"]["upper"], 0.954)
        self.assertAlmostEqual(held["lower"]["lower"], 0.122)
        self.assertAlmostEqual(held["permuted"]["thr"], 0.53)
        self.assertNotIn("upper", held["dim"])

    def test_dark_and_over_range_lists(self):
        held = measure.list_levels(measure.read_table(write_table(*levels_rows())))
        self.assertEqual(len(held["upper"]["u"]), 9)
        self.assertAlmostEqual(held["upper"]["u"][measure.UDARK], 0.05)
        self.assertAlmostEqual(held["dark"]["winner"], 0.70)
        self.assertAlmostEqual(held["dark"]["loser"], DARK_INPUT)
        self.assertAlmostEqual(held["quarter"]["winner"], 0.65)
        self.assertAlmostEqual(held["quarter"]["loser"], 0.02)
        self.assertAlmostEqual(held["over50"]["winner"], 1.05)
        self.assertAlmostEqual(held["over50"]["pin"], 1.17)
        self.assertAlmostEqual(held["over20"]["supply"], 2.5e-6)
        self.assertAlmostEqual(held["over50"]["supply"], 4.0e-6)
        for name in ("dark", "quarter"):
            self.assertNotIn("pin", held[name])
        for name in ("upper", "dim", "dark"):
            self.assertNotIn("supply", held[name])

    def test_udark_is_a_loser_of_a_pixel_winner(self):
        names, rows = levels_rows(dark_loser=0.30)
        held = measure.list_levels(measure.read_table(write_table(names, rows)))
        self.assertAlmostEqual(held["upper"]["loser"], 0.30)
        status, figures, _ = run(["levels", write_table(names, rows)])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["loser_margin_mv"], 230.0, places=3)
        # replica B copies the main array's losers, not udark
        self.assertAlmostEqual(figures["lower_match_mv"], 2.0, places=3)

    def test_levels_figures_unchanged(self):
        names, rows = levels_rows(worst_loser=(1, 7, 0.40), dim_level=0.70)
        status, figures, _ = run(["levels", write_table(names, rows)])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["winner_margin_mv"], 170.0, places=3)
        self.assertAlmostEqual(figures["loser_margin_mv"], 130.0, places=3)
        self.assertAlmostEqual(figures["lower_match_mv"], 278.0, places=3)


# spans of the lists bench

def marker_table(codes=(-1, 0, 1, 2, 5, 3, 8, 3, 2, 6)):
    times, marker = [], []
    for index, code in enumerate(codes):
        for step in range(5):
            times.append(20e-6 * index + 4e-6 * step)
            marker.append(float(code))
    return {"time": times, "v(expect)": marker}


class Spans(unittest.TestCase):
    def test_named_spans(self):
        spans = measure.named_spans(marker_table())
        self.assertEqual([(name, winner) for _, _, name, winner in spans], list(measure.SEQUENCE))
        self.assertEqual([winner for _, _, _, winner in spans], [0, 1, 2, 5, 3, measure.NO_CODE, 3, 2, 6])
        self.assertAlmostEqual(spans[0][0], 20e-6)
        self.assertAlmostEqual(spans[3][0], 80e-6)
        self.assertAlmostEqual(spans[4][0], 100e-6)
        self.assertAlmostEqual(spans[4][1], 120e-6)

    def test_swapped_lists_fail(self):
        with self.assertRaisesRegex(measure.MeasureError, "upper span expects code 5"):
            measure.named_spans(marker_table((-1, 0, 1, 5, 2, 3, 8, 3, 2, 6)))
        with self.assertRaisesRegex(measure.MeasureError, "all dark span expects code 6"):
            measure.named_spans(marker_table((-1, 0, 1, 2, 5, 3, 6, 3, 2, 8)))

    def test_power_down_code_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "all dark span expects code 9"):
            measure.named_spans(marker_table((-1, 0, 1, 2, 5, 3, 9, 3, 2, 6)))

    def test_missing_or_extra_list_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "8 lists"):
            measure.named_spans(marker_table((-1, 0, 1, 2, 5, 3, 8, 3, 2)))
        with self.assertRaisesRegex(measure.MeasureError, "10 lists"):
            measure.named_spans(marker_table((-1, 0, 1, 2, 5, 3, 8, 3, 2, 6, 4)))

    def test_missing_marker_fails(self):
        table = marker_table()
        del table["v(expect)"]
        with self.assertRaisesRegex(measure.MeasureError, "expect"):
            measure.named_spans(table)


# wake-up

# span of each entry of WAKES; the supply is off from 400 to 460 us
WAKE_SPANS = ((0.0, 400e-6), (460e-6, 860e-6), (860e-6, 960e-6), (960e-6, 1360e-6), (1360e-6, 1460e-6),
              (1460e-6, 1860e-6))
EVENTS = [k for k, (_, _, event) in enumerate(measure.WAKES) if event]
JOIN = "v(xdut.xbias.join)"
WINNER_LEVEL, LOSER_LEVEL, THR = 0.9, 0.05, 0.5


def wake_rows(settle=(30e-6, 50e-6, 70e-6, 90e-6), boost=(100e-6, 250e-6, 150e-6, 200e-6), dt=0.25e-6,
              force=(), never=(), boost_never=(), join_held=False):
    """Each wake-up's winner rises above thr at settle past its span's start, and join crosses half the
    supply at boost.

    settle, boost, never and boost_never count the wake-ups alone (upper ramp, dim ramp, upper wake,
    dim wake). join rises over 10 us and falls in power-down, unless join_held keeps it high from then on.
    force holds (from, to, column, level).
    """
    names = ["time", "v(clk)", "v(expect)", "v(thr)"] + [f"v(u{k})" for k in range(8)] + ["v(udark)", JOIN]
    firsts = [round(start / dt) for start, _ in WAKE_SPANS]
    lasts = [round(end / dt) for _, end in WAKE_SPANS]
    rows = []
    for n in range(lasts[-1] + 1):
        t = n * dt
        index = max(k for k, first in enumerate(firsts) if first <= n)
        _, expect, event = measure.WAKES[index]
        start = WAKE_SPANS[index][0]
        u, join = [LOSER_LEVEL] * 9, 0.0
        if event:
            wake = EVENTS.index(index)
            if wake not in never and t >= start + settle[wake]:
                u[expect] = WINNER_LEVEL
            if join_held and not measure.WAKES[index - 1][2]:
                join = VDD
            elif wake not in boost_never:
                join = VDD * min(1.0, max(0.0, (t - start - boost[wake] + 5e-6) / 10e-6))
        elif join_held:
            join = VDD
        if n + 1 in firsts:
            # the marker's ramp between two codes passes through the codes in between
            expect = 4
        elif n >= lasts[index]:
            expect, u, join = -1, [0.0] * 9, 0.0
        row = [t, clock(t), expect, THR] + u + [join]
        rows.append(forced(row, names, t, force))
    return names, rows


class Wake(unittest.TestCase):
    def figures(self, vdd=VDD, **options):
        status, figures, _ = run(["wake", write_table(*wake_rows(**options)), "--vdd", str(vdd)])
        self.assertEqual(status, 0)
        return figures

    def fails(self, names, rows, message):
        status, figures, err = run(["wake", write_table(names, rows), "--vdd", str(VDD)])
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn(message, err)

    def test_known_figures(self):
        # each span starts on a multiple of 10 us, so the first right strobe is the rising edge 3 us past
        # the settle time
        figures = self.figures()
        self.assertAlmostEqual(figures["wake_ramp_us"], 53.0, delta=0.01)
        self.assertAlmostEqual(figures["wake_us"], 93.0, delta=0.01)
        self.assertAlmostEqual(figures["boost_end_us"], 250.0, delta=0.01)
        self.assertNotIn("powerdown_errors", figures)

    def test_worst_span_in_either_order(self):
        for settle, ramp, pd_n in (((50e-6, 30e-6, 90e-6, 70e-6), 53.0, 93.0),
                                   ((120e-6, 20e-6, 20e-6, 160e-6), 123.0, 163.0),
                                   ((20e-6, 120e-6, 160e-6, 20e-6), 123.0, 163.0)):
            figures = self.figures(settle=settle)
            self.assertAlmostEqual(figures["wake_ramp_us"], ramp, delta=0.01)
            self.assertAlmostEqual(figures["wake_us"], pd_n, delta=0.01)
        for slow in range(4):
            boost = [100e-6] * 4
            boost[slow] = 300e-6
            self.assertAlmostEqual(self.figures(boost=boost)["boost_end_us"], 300.0, delta=0.01)

    def test_boost_end_at_half_the_supply(self):
        # join rises 1.8 V in 10 us, so half of 1.2 V is reached 5/3 us before half of 1.8 V
        self.assertAlmostEqual(self.figures(vdd=1.2)["boost_end_us"], 250.0 - 5.0 / 3.0, delta=0.01)

    def test_power_down_spans_are_not_judged(self):
        figures = self.figures(force=[(870e-6, 950e-6, "v(u3)", WINNER_LEVEL)])
        self.assertAlmostEqual(figures["wake_us"], 93.0, delta=0.01)

    def test_second_input_above_thr_is_not_right(self):
        # u5 above thr beside the upper wake's winner until 1200 us; the rising edge at 1203 us is right
        figures = self.figures(force=[(960e-6, 1200e-6, "v(u5)", WINNER_LEVEL)])
        self.assertAlmostEqual(figures["wake_us"], 243.0, delta=0.01)
        self.assertAlmostEqual(figures["wake_ramp_us"], 53.0, delta=0.01)

    def test_udark_above_thr_holds_valid_low(self):
        figures = self.figures(force=[(1460e-6, 1700e-6, "v(udark)", WINNER_LEVEL)])
        self.assertAlmostEqual(figures["wake_us"], 243.0, delta=0.01)

    def test_wrong_code_after_settling_moves_the_wake_up(self):
        # the upper wake's winner drops below thr and u3 rises over the edge at 1193 us
        figures = self.figures(force=[(1192e-6, 1194e-6, "v(u2)", LOSER_LEVEL),
                                      (1192e-6, 1194e-6, "v(u3)", WINNER_LEVEL)])
        self.assertAlmostEqual(figures["wake_us"], 243.0, delta=0.01)
        self.assertAlmostEqual(figures["wake_ramp_us"], 53.0, delta=0.01)

    def test_unsettled_wake_up_gives_no_figure(self):
        figures = self.figures(never=(3,))
        self.assertNotIn("wake_us", figures)
        self.assertAlmostEqual(figures["wake_ramp_us"], 53.0, delta=0.01)
        self.assertAlmostEqual(figures["boost_end_us"], 250.0, delta=0.01)
        figures = self.figures(never=(0,))
        self.assertNotIn("wake_ramp_us", figures)
        self.assertAlmostEqual(figures["wake_us"], 93.0, delta=0.01)

    def test_boost_that_never_ends_gives_no_figure(self):
        for wake in range(4):
            figures = self.figures(boost_never=(wake,))
            self.assertNotIn("boost_end_us", figures)
            self.assertAlmostEqual(figures["wake_us"], 93.0, delta=0.01)

    def test_boost_that_ended_before_its_span_gives_no_figure(self):
        self.assertNotIn("boost_end_us", self.figures(join_held=True))

    def test_missing_column_fails(self):
        for name in (JOIN, "v(udark)", "v(expect)", "v(thr)", "v(u7)", "v(clk)"):
            self.fails(*drop_column(*wake_rows(), name), name)

    def test_span_count_off_fails(self):
        names, rows = wake_rows()
        self.fails(names, [row for row in rows if row[0] < 1459e-6], "marker gives 5 spans, expected 6")
        extra = [row[:] for row in rows[-800:]]
        for row in extra:
            row[0] += 200e-6
            row[2] = measure.POWER_DOWN
        self.fails(names, rows + extra, "marker gives 7 spans, expected 6")

    def test_wrong_span_code_fails(self):
        names, rows = wake_rows(force=[(960e-6, 1359e-6, "v(expect)", 6)])
        self.fails(names, rows, "the upper wake span expects 6, expected 2")

    def test_vdd_is_needed(self):
        env = os.environ.pop("SIGNOFF_VDD", None)
        try:
            status, figures, err = run(["wake", write_table(*wake_rows())])
        finally:
            if env is not None:
                os.environ["SIGNOFF_VDD"] = env
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn("--vdd", err)

    def test_garbled_or_truncated_table_fails(self):
        for case in ("wake_garbled.dat", "wake_truncated.dat", "no_such_wake.dat"):
            status, figures, _ = run(["wake", os.path.join(CASES, case), "--vdd", str(VDD)])
            self.assertEqual(status, 1)
            self.assertEqual(figures, {})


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
