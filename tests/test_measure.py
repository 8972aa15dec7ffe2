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


if __name__ == "__main__":
    unittest.main()
