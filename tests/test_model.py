import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model  # noqa: E402
import model_record  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VT = 0.025865
VDD = 1.8


def t_current(gate, drain, i0=3e-13, kappa=0.66, eta=0.0028):
    return i0 * math.exp(kappa * gate / VT) * (1 - math.exp(-drain / VT)) * math.exp(eta * drain / VT)


def star_current(gate, source, i0=6e-14, kappa=0.81):
    return i0 * math.exp(kappa * gate / VT) * (math.exp(-source / VT) - math.exp(-VDD / VT))


def sweep_table(t=t_current, star=star_current):
    """A device sweep as the model bench's deck writes it: drain inner, gate outer, currents into the sources."""
    table = {"v-sweep": [], "i(vu0)": [], "i(vdd)": [], "v(vc)": []}
    for g in range(46):
        gate = 0.2 + 0.01 * g
        for d in range(71):
            drain = 0.02 * d
            table["v-sweep"].append(drain)
            table["v(vc)"].append(gate)
            table["i(vu0)"].append(-t(gate, drain) if drain > 0 else 0.0)
            table["i(vdd)"].append(-star(drain, gate))
    return table


def list_line(name, winner, code, valid, thr, u):
    return f"list {name} {winner} {code} {valid} {thr:.6f} 0.99 0.12 " + " ".join(f"{v:.6f}" for v in u)


class DeviceFit(unittest.TestCase):

    def test_known_parameters_come_back(self):
        params, quality = model.device_fits(sweep_table(), 330e-9, VT, VDD)
        self.assertAlmostEqual(params["T_I0"] / 3e-13, 1, places=6)
        self.assertAlmostEqual(params["T_KAPPA"], 0.66, places=6)
        self.assertAlmostEqual(params["T_ETA"], 0.0028, places=7)
        self.assertAlmostEqual(params["S_I0"] / 6e-14, 1, places=6)
        self.assertAlmostEqual(params["S_KAPPA"], 0.81, places=6)
        self.assertLess(quality["t_fit_error"], 1e-9)

    def test_gate_window_follows_the_current(self):
        # twice the current moves the window down by about Vt ln 2 / kappa, 27 mV
        _, base = model.device_fits(sweep_table(), 330e-9, VT, VDD)
        _, double = model.device_fits(sweep_table(t=lambda g, d: 2 * t_current(g, d)), 330e-9, VT, VDD)
        self.assertAlmostEqual(base["gate_low"] - double["gate_low"], 0.03, delta=0.011)

    def test_swapped_drain_sign_is_caught(self):
        table = sweep_table(t=lambda g, d: t_current(g, d, eta=-0.0028))
        params, _ = model.device_fits(table, 330e-9, VT, VDD)
        self.assertLess(params["T_ETA"], 0)

    def test_empty_window_fails(self):
        table = sweep_table(t=lambda g, d: 1e-6 * t_current(g, d))
        with self.assertRaises(model.ModelError):
            model.device_fits(table, 330e-9, VT, VDD)

    def test_dead_device_fails(self):
        table = sweep_table()
        table["i(vu0)"] = [0.0] * len(table["i(vu0)"])
        with self.assertRaises(model.ModelError):
            model.device_fits(table, 330e-9, VT, VDD)


class LevelPath(unittest.TestCase):

    def test_offsets_and_divider(self):
        upper, lower = (0.9, 1.05), (0.09, 0.17)
        points = [(0.9012, 0.0915, 0.49635), (1.0510, 0.0915, 0.5712), (0.9012, 0.1700, 0.5356)]
        params = model.path_params(points, upper, lower)
        self.assertAlmostEqual(params["HI_OFFSET"], 0.0012, places=9)
        self.assertAlmostEqual(params["HI_SLOPE"], (0.0010 - 0.0012) / 0.15, places=9)
        self.assertAlmostEqual(params["LO_OFFSET"], 0.0015, places=9)
        self.assertAlmostEqual(params["LO_SLOPE"], (0.0 - 0.0015) / 0.08, places=9)
        self.assertAlmostEqual(params["DIVIDER"], (0.49635 - 0.0915) / (0.9012 - 0.0915), places=9)

    def test_false_operating_point_fails(self):
        points = [(300.0, 0.09, 150.0), (1.05, 0.09, 0.57), (0.9, 0.17, 0.53)]
        with self.assertRaises(model.ModelError):
            model.path_params(points, (0.9, 1.05), (0.09, 0.17))

    def test_missing_op_fails(self):
        output = "v(dhi) = 9.0e-01\nv(dlo) = 9.0e-02\nv(thr) = 4.9e-01\nv(dhi) = 1.05\nv(dlo) = 0.09\n"
        with self.assertRaises(model.ModelError):
            model.op_points(output, 2)

    def test_printed_needs_every_name(self):
        with self.assertRaises(model.ModelError):
            model.printed("i(vua0) = 1.0e-08\n", ["i(vua0)", "i(vub0)"])
        self.assertEqual(model.printed("i(Vua0) = 1.0e-08\n", ["i(vua0)"]), {"i(vua0)": 1e-8})


class ModelLists(unittest.TestCase):

    def test_known_margins(self):
        u = [0.12] * 8
        u[2] = 0.99
        text = list_line("upper", 2, 2, 1, 0.56, u)
        figures = model.model_figures(model.model_lists(text))
        self.assertAlmostEqual(figures["model_winner_margin_mv"], 430.0, places=6)
        self.assertAlmostEqual(figures["model_loser_margin_mv"], 440.0, places=6)
        self.assertEqual(figures["model_wrong_codes"], 0)

    def test_worst_in_both_orders(self):
        low = [0.12] * 8
        low[2] = 0.80
        high = [0.30] * 8
        high[2] = 0.99
        for first, second in ((low, high), (high, low)):
            text = "\n".join([list_line("a", 2, 2, 1, 0.56, first), list_line("b", 2, 2, 1, 0.56, second)])
            figures = model.model_figures(model.model_lists(text))
            self.assertAlmostEqual(figures["model_winner_margin_mv"], 240.0, places=6)
            self.assertAlmostEqual(figures["model_loser_margin_mv"], 260.0, places=6)

    def test_wrong_and_invalid_codes_count(self):
        u = [0.12] * 8
        u[5] = 0.99
        text = "\n".join([list_line("a", 5, 4, 1, 0.56, u), list_line("b", 5, 5, 0, 0.56, u),
                          list_line("c", 5, 5, 1, 0.56, u)])
        self.assertEqual(model.model_figures(model.model_lists(text))["model_wrong_codes"], 2)

    def test_garbled_line_fails(self):
        with self.assertRaises(model.ModelError):
            model.model_lists("list upper 2 2 1 0.56 0.99 0.12 0.1 0.1 nan-ish 0.1 0.1 0.1 0.1 0.1")
        with self.assertRaises(model.ModelError):
            model.model_lists("list upper 2 2 1 0.56 0.99")
        with self.assertRaises(model.ModelError):
            model.model_lists("nothing here")

    def test_margin_error_both_orders(self):
        self.assertAlmostEqual(model.margin_error(416.6, 413.6), 3.0, places=9)
        self.assertAlmostEqual(model.margin_error(413.6, 416.6), 3.0, places=9)


class Package(unittest.TestCase):

    def test_values_and_names(self):
        text = model.package({"T_I0": 3.07e-13, "VT": 0.0258}, "tt")
        self.assertIn("localparam real T_I0 = 3.070000000e-13;", text)
        self.assertIn("corner tt", text.splitlines()[0])

    def test_nan_fails(self):
        with self.assertRaises(model.ModelError):
            model.package({"T_I0": float("nan")}, "tt")


class Inline(unittest.TestCase):

    def test_include_is_typed_in(self):
        text = model.inline(os.path.join(CASES, "model_inline_plain.sp"), CASES)
        self.assertEqual(text.splitlines(), ["model inline case with no logic", "R1 a 0 1k", ".end"])

    def test_missing_logic_image_fails(self):
        with self.assertRaises(model.ModelError):
            model.inline(os.path.join(CASES, "model_inline.sp"), CASES)


class Record(unittest.TestCase):

    def test_record_line(self):
        text = "record lists 10000 seed 1 sigma 0.015300 wrong 2 invalid 3 winner_margin_mv 401.5 loser_margin_mv 199.2\n"
        record = model_record.parse_record(text)
        self.assertEqual((record["lists"], record["wrong"], record["invalid"]), (10000, 2, 3))
        self.assertAlmostEqual(record["loser_margin_mv"], 199.2)

    def test_missing_or_double_record_fails(self):
        line = "record lists 10 seed 1 sigma 0.0 wrong 0 invalid 0 winner_margin_mv 400 loser_margin_mv 200\n"
        for text in ("", line + line, line.replace("wrong 0", "wrong x")):
            with self.assertRaises(model_record.RecordError):
                model_record.parse_record(text)

    def test_offset_sigma(self):
        value, where = model_record.offset_sigma(os.path.join(CASES, "record_values.csv"))
        self.assertAlmostEqual(value, 1.5352368)
        self.assertIn("sigma of 30 samples", where)

    def test_offset_sigma_missing_or_garbled(self):
        with self.assertRaises(model_record.RecordError):
            model_record.offset_sigma(os.path.join(CASES, "no_such_file.csv"))
        with self.assertRaises(model_record.RecordError):
            model_record.offset_sigma(os.path.join(CASES, "record_values_garbled.csv"))


if __name__ == "__main__":
    unittest.main()
