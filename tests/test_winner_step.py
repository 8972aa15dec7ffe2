import io
import math
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stdout, redirect_stderr

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import winner_step  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
REST = 1.0
STEP = 5e-9


def second_order(zeta, f0, zero_hz, gain):
    """Step response of gain*(1 - s/z)/(s^2/w0^2 + 2 zeta s/w0 + 1), with z on the right half-plane."""
    w0 = 2 * math.pi * f0
    z = 2 * math.pi * zero_hz
    if zeta < 1:
        sigma, wd = zeta * w0, w0 * math.sqrt(1 - zeta ** 2)

        def response(t):
            decay = math.exp(-sigma * t)
            pole = 1 - decay * (math.cos(wd * t) + sigma / wd * math.sin(wd * t))
            slope = w0 ** 2 / wd * decay * math.sin(wd * t)
            return gain * (pole - slope / z)
    else:
        root = w0 * math.sqrt(zeta ** 2 - 1)
        a, b = zeta * w0 - root, zeta * w0 + root

        def response(t):
            pole = 1 - (b * math.exp(-a * t) - a * math.exp(-b * t)) / (b - a)
            slope = a * b / (b - a) * (math.exp(-a * t) - math.exp(-b * t))
            return gain * (pole - slope / z)
    return response


def step_times(end, edges, longest=50e-9):
    """Time points as a transient with a step limit writes them: even steps of the limit, restarted after
    each 10 ns edge, with the short steps that the edge's breakpoints force."""
    times, t = [], 0.0
    for at in list(edges) + [end]:
        while t < at - 1e-12:
            times.append(t)
            t = min(t + longest, at)
        if at == end:
            break
        times += [at, at + 1e-9, at + 3e-9, at + 7e-9]
        t = at + 10e-9
    times.append(end)
    return times


def step_columns(times, at, response, alternation=0.0):
    drive = [0.0 if t <= at else STEP if t >= at + 10e-9 else STEP * (t - at) / 10e-9 for t in times]
    node = []
    for k, t in enumerate(times):
        value = REST + (response(t - at - 10e-9) if t > at + 10e-9 else 0.0)
        node.append(value + alternation * (-1) ** k)
    return drive, node


SCRATCH = None


def setUpModule():
    global SCRATCH
    SCRATCH = tempfile.mkdtemp(prefix="winner_step_")


def tearDownModule():
    shutil.rmtree(SCRATCH, ignore_errors=True)


def write_run(responses, ac=None, coarse=False):
    """A run folder with the bright table (main, a, b, 30 us apart), the dim table and the ac margins."""
    folder = tempfile.mkdtemp(dir=SCRATCH)
    longest = 200e-9 if coarse else 50e-9
    times = step_times(100e-6, (10e-6, 40e-6, 70e-6), longest)
    columns = {}
    for name, at in (("main", 10e-6), ("a", 40e-6), ("b", 70e-6)):
        columns[name] = step_columns(times, at, responses[name])
    with open(os.path.join(folder, "winner_step.dat"), "w") as handle:
        handle.write(" time @iprobe_main[current] @iprobe_a[current] @iprobe_b[current] v(u2) v(xdut.ua0) v(xdut.ub0)\n")
        for k, t in enumerate(times):
            row = [t] + [columns[n][0][k] for n in ("main", "a", "b")] + [columns[n][1][k] for n in ("main", "a", "b")]
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    dim_times = step_times(40e-6, (10e-6,), longest)
    drive, node = step_columns(dim_times, 10e-6, responses["dim"])
    with open(os.path.join(folder, "winner_dim.dat"), "w") as handle:
        handle.write(" time @iprobe_main[current] v(u6)\n")
        for row in zip(dim_times, drive, node):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    ac = ac or {"main": 60.0, "a": 70.0, "b": 65.0, "dim": 62.0}
    with open(os.path.join(folder, "winner_ac.txt"), "w") as handle:
        handle.write("case margin_deg\n")
        for name, value in ac.items():
            handle.write(f"{name} {value}\n")
    return folder


def run(argv):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = winner_step.main(argv)
    figures = {}
    for line in out.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, err.getvalue()


def brute(response, end, points=200000):
    """Wrong-way move and overshoot of a response, by dense evaluation."""
    values = [response(end * k / points) for k in range(points + 1)]
    final = values[-1]
    shares = [v / final for v in values]
    half = next(k for k, s in enumerate(shares) if s >= 0.5)
    return max(0.0, -min(shares[:half + 1])), max(0.0, max(shares[half:]) - 1)


BRIGHT = second_order(0.45, 300e3, 400e3, -0.6e-3)
REPLICA = second_order(1.6, 200e3, 2e6, -0.55e-3)
DIM = second_order(0.8, 90e3, 200e3, -0.45e-3)
UNDERDAMPED = second_order(0.2, 300e3, 600e3, -0.6e-3)


def with_fast_mode(response, share, hz):
    """Adds a fast real mode that makes share of the final move, as the common node's own pole does."""
    final = response(1.0)
    rate = 2 * math.pi * hz
    return lambda t: response(t) + share * final * (1 - math.exp(-rate * t))


class Margin(unittest.TestCase):
    def test_known_margins(self):
        self.assertAlmostEqual(winner_step.margin_deg(0.5), 51.83, places=2)
        self.assertAlmostEqual(winner_step.margin_deg(1 / math.sqrt(2)), 65.53, places=2)
        self.assertLess(winner_step.margin_deg(-0.1), 0)


class Steps(unittest.TestCase):
    def test_known_response(self):
        dim = with_fast_mode(DIM, 0.3, 800e3)
        folder = write_run({"main": BRIGHT, "a": REPLICA, "b": REPLICA, "dim": dim})
        status, figures, err = run([folder])
        self.assertEqual(status, 0, err)
        self.assertAlmostEqual(figures["winner_step_damping_main"], 0.45, delta=0.005)
        self.assertAlmostEqual(figures["winner_step_f0_main_khz"], 300, delta=3)
        self.assertAlmostEqual(figures["winner_step_damping_dim"], 0.8, delta=0.01)
        self.assertAlmostEqual(figures["winner_step_f0_dim_khz"], 90, delta=1)
        self.assertAlmostEqual(figures["winner_step_damping_a"], 1.6, delta=0.02)
        self.assertAlmostEqual(figures["winner_step_move_main_mv"], -0.6, delta=0.002)
        wrong, over = brute(BRIGHT, 30e-6)
        self.assertAlmostEqual(figures["winner_step_wrong_way_main"], wrong, delta=0.01)
        self.assertAlmostEqual(figures["winner_step_overshoot_main"], over, delta=0.01)
        self.assertGreater(wrong, 0.1)
        self.assertGreater(over, 0.1)
        self.assertAlmostEqual(figures["winner_step_margin_main_deg"], winner_step.margin_deg(0.45), delta=0.6)

    def test_rising_move_and_alternation(self):
        rising = second_order(0.3, 400e3, 1e6, 0.8e-3)
        times = step_times(40e-6, (10e-6,))
        drive, node = step_columns(times, 10e-6, rising, alternation=0.3e-6)
        figures = winner_step.step_figures(times, node, winner_step.step_edge(times, drive), 40e-6)
        self.assertAlmostEqual(figures["damping"], 0.3, delta=0.01)
        self.assertGreater(figures["move_mv"], 0)
        wrong, over = brute(rising, 30e-6)
        self.assertAlmostEqual(figures["wrong_way"], wrong, delta=0.01)
        self.assertAlmostEqual(figures["overshoot"], over, delta=0.01)

    def test_worst_step_in_either_array(self):
        for low, high in (("main", "b"), ("b", "main")):
            responses = {"main": BRIGHT, "a": REPLICA, "b": BRIGHT, "dim": DIM}
            responses[low] = UNDERDAMPED
            status, figures, err = run([write_run(responses, ac={"main": 80, "a": 80, "b": 80, "dim": 80})])
            self.assertEqual(status, 0, err)
            self.assertAlmostEqual(figures["winner_loop_margin_deg"], figures[f"winner_step_margin_{low}_deg"])
            self.assertAlmostEqual(figures[f"winner_step_damping_{low}"], 0.2, delta=0.005)
            self.assertLess(figures[f"winner_step_margin_{low}_deg"], figures[f"winner_step_margin_{high}_deg"])

    def test_worst_ac_margin_in_either_case(self):
        responses = {"main": REPLICA, "a": REPLICA, "b": REPLICA, "dim": REPLICA}
        for ac, worst in (({"main": 40.5, "a": 70, "b": 65, "dim": 44.0}, 40.5),
                          ({"main": 44.0, "a": 70, "b": 65, "dim": 40.5}, 40.5),
                          ({"main": 70, "a": 39.0, "b": 65, "dim": 50}, 39.0)):
            status, figures, err = run([write_run(responses, ac=ac)])
            self.assertEqual(status, 0, err)
            self.assertEqual(figures["winner_loop_margin_deg"], worst)


class Failures(unittest.TestCase):
    def setUp(self):
        self.responses = {"main": BRIGHT, "a": REPLICA, "b": REPLICA, "dim": DIM}

    def failing(self, folder):
        status, figures, err = run([folder])
        self.assertEqual(status, 1)
        self.assertNotIn("winner_loop_margin_deg", figures)
        return err

    def test_missing_folder(self):
        self.assertIn("cannot read", self.failing(os.path.join(SCRATCH, "no_such_run")))

    def test_ac_case_missing(self):
        folder = write_run(self.responses)
        shutil.copy(os.path.join(CASES, "winner_ac_no_dim.txt"), os.path.join(folder, "winner_ac.txt"))
        self.assertIn("dim", self.failing(folder))

    def test_ac_garbled(self):
        folder = write_run(self.responses)
        shutil.copy(os.path.join(CASES, "winner_ac_garbled.txt"), os.path.join(folder, "winner_ac.txt"))
        self.assertIn("not a number", self.failing(folder))

    def test_table_column_missing(self):
        folder = write_run(self.responses)
        path = os.path.join(folder, "winner_dim.dat")
        with open(path) as handle:
            text = handle.read()
        with open(path, "w") as handle:
            handle.write(text.replace("v(u6)", "v(u5)", 1))
        self.assertIn("v(u6)", self.failing(folder))

    def test_truncated_table(self):
        folder = write_run(self.responses)
        path = os.path.join(folder, "winner_step.dat")
        with open(path) as handle:
            lines = handle.readlines()
        with open(path, "w") as handle:
            handle.writelines(lines[:len(lines) // 2])
        self.failing(folder)

    def test_coarse_steps(self):
        self.assertIn("longer than", self.failing(write_run(self.responses, coarse=True)))

    def test_falling_drive(self):
        folder = write_run(self.responses)
        path = os.path.join(folder, "winner_dim.dat")
        with open(path) as handle:
            lines = handle.readlines()
        rows = [line.split() for line in lines[1:]]
        with open(path, "w") as handle:
            handle.write(lines[0])
            for time, drive, node in rows:
                handle.write(f"{time} {-float(drive):.10e} {node}\n")
        self.assertIn("does not rise", self.failing(folder))

    def test_no_move(self):
        self.responses["b"] = lambda t: 0.0
        self.assertIn("b:", self.failing(write_run(self.responses)))


if __name__ == "__main__":
    unittest.main()
