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


def k_current(gate, drain, i0=1.1e-13, kappa=0.69, eta=0.0056):
    return i0 * math.exp(kappa * gate / VT) * (1 - math.exp(-drain / VT)) * math.exp(eta * drain / VT)


def star_current(gate, source, i0=4e-13, kappa=0.76):
    return i0 * math.exp(kappa * gate / VT) * (math.exp(-source / VT) - math.exp(-VDD / VT))


def diode_current(voltage, i0=6.4e-12, kappa=0.68):
    return i0 * math.exp(kappa * voltage / VT) * (1 - math.exp(-voltage / VT))


FIXED = {"VT": VT, "VDD": VDD, "FIXED_TAIL_I": 55e-9, "FIXED_TAIL_G": 1.1e-8, "FIXED_TAIL_V": 0.3}


def sweeps(t=t_current, k=k_current, star=star_current, diode=diode_current):
    """The device deck's tables: drain inner, gate outer, currents into the sources as ngspice reports them."""
    cell = {"v-sweep": [], "i(vu0)": [], "i(vdd)": [], "v(vc)": []}
    for g in range(51):
        gate = 0.15 + 0.01 * g
        for d in range(71):
            drain = 0.02 * d
            cell["v-sweep"].append(drain)
            cell["v(vc)"].append(gate)
            cell["i(vu0)"].append(-t(gate, drain) if drain > 0 else 0.0)
            cell["i(vdd)"].append(-star(drain, gate))
    cascode = {"v-sweep": [], "i(vu0)": [], "v(vcn)": []}
    for g in range(81):
        gate = 0.2 + 0.01 * g
        for d in range(71):
            drain = 0.02 * d
            cascode["v-sweep"].append(drain)
            cascode["v(vcn)"].append(gate)
            cascode["i(vu0)"].append(-k(gate, drain) if drain > 0 else 0.0)
    voltages = [0.1 + 0.005 * n for n in range(121)]
    diode_table = {"v-sweep": voltages, "i(vvc)": [-diode(v) for v in voltages]}
    return {"cell": cell, "cascode": cascode, "diode": diode_table}


def fits(tables, params=FIXED):
    return model.device_fits(tables["cell"], tables["cascode"], tables["diode"], params)


def list_line(name, winner, code, valid, thr, u):
    return f"list {name} {winner} {code} {valid} {thr:.6f} 0.99 0.12 " + " ".join(f"{v:.6f}" for v in u)


def bias_output(vcn=0.8037, tail=(-5.5e-8, -5.72e-8)):
    lines = [f"i(vua{k}) = {1.0e-08 if k == 0 else 9.0e-09:.6e}" for k in range(8)]
    lines += [f"i(vub{k}) = {1.0e-08 if k == 0 else 9.0e-09:.6e}" for k in range(8)]
    lines += ["i(vu0) = 1.097e-10", f"v(vcn) = {vcn}", f"i(vvc) = {tail[0]}", "i(vvca) = -5.5e-08",
              "i(vvcb) = -5.5e-08", f"i(vvc) = {tail[1]}", "i(vvca) = -5.7e-08", "i(vvcb) = -5.7e-08"]
    return "\n".join(lines) + "\n"


class DeviceFit(unittest.TestCase):

    def test_known_parameters_come_back(self):
        params, quality = fits(sweeps())
        expected = {"T_I0": 3e-13, "T_KAPPA": 0.66, "T_ETA": 0.0028, "K_I0": 1.1e-13, "K_KAPPA": 0.69,
                    "K_ETA": 0.0056, "S_I0": 4e-13, "S_KAPPA": 0.76, "D_I0": 6.4e-12, "D_KAPPA": 0.68}
        for name, value in expected.items():
            self.assertAlmostEqual(params[name] / value, 1, places=6, msg=name)
        for name in ("t_fit_error", "k_fit_error", "star_fit_error", "diode_fit_error"):
            self.assertLess(quality[name], 1e-9, msg=name)

    def test_gate_window_follows_the_current(self):
        # twice the current moves the window down by about Vt ln 2 / kappa, 27 mV
        _, base = fits(sweeps())
        _, double = fits(sweeps(t=lambda g, d: 2 * t_current(g, d)))
        self.assertAlmostEqual(base["gate_low"] - double["gate_low"], 0.03, delta=0.011)

    def test_twice_the_cascode_current_doubles_its_i0(self):
        base, _ = fits(sweeps())
        double, _ = fits(sweeps(k=lambda g, d: 2 * k_current(g, d)))
        self.assertAlmostEqual(double["K_I0"] / base["K_I0"], 2, places=5)
        self.assertAlmostEqual(double["K_KAPPA"], base["K_KAPPA"], places=6)
        self.assertAlmostEqual(double["T_I0"], base["T_I0"], delta=1e-6 * base["T_I0"])

    def test_twice_the_diode_current_doubles_its_i0(self):
        base, _ = fits(sweeps())
        double, _ = fits(sweeps(diode=lambda v: 2 * diode_current(v)))
        self.assertAlmostEqual(double["D_I0"] / base["D_I0"], 2, places=6)

    def test_tail_is_fixed_part_plus_diode(self):
        params = dict(FIXED, D_I0=6.4e-12, D_KAPPA=0.68)
        expected = 55e-9 + 1.1e-8 * 0.1 + diode_current(0.4)
        self.assertAlmostEqual(model.tail_current(params, 0.4) / expected, 1, places=12)
        self.assertAlmostEqual(model.tail_current(params, 0.4) - model.tail_current(params, 0.3),
                               1.1e-9 + diode_current(0.4) - diode_current(0.3), delta=1e-18)

    def test_star_window_follows_the_tail(self):
        # a tail four times larger picks other T* points, and the fit stays exact
        params, quality = fits(sweeps(), dict(FIXED, FIXED_TAIL_I=220e-9))
        self.assertAlmostEqual(params["S_KAPPA"], 0.76, places=6)
        self.assertLess(quality["star_fit_error"], 1e-9)

    def test_swapped_drain_sign_fails(self):
        with self.assertRaises(model.ModelError):
            fits(sweeps(t=lambda g, d: t_current(g, d, eta=-0.0028)))
        with self.assertRaises(model.ModelError):
            fits(sweeps(k=lambda g, d: k_current(g, d, eta=-0.0056)))

    def test_swapped_diode_sign_fails(self):
        tables = sweeps()
        tables["diode"]["i(vvc)"] = [-value for value in tables["diode"]["i(vvc)"]]
        with self.assertRaises(model.ModelError):
            fits(tables)

    def test_empty_window_fails(self):
        with self.assertRaises(model.ModelError):
            fits(sweeps(t=lambda g, d: 1e-6 * t_current(g, d)))
        with self.assertRaises(model.ModelError):
            fits(sweeps(k=lambda g, d: 1e-12 * k_current(g, d)))

    def test_dead_device_fails(self):
        for table, column in (("cell", "i(vu0)"), ("cascode", "i(vu0)"), ("cell", "i(vdd)")):
            tables = sweeps()
            tables[table][column] = [0.0] * len(tables[table][column])
            with self.assertRaises(model.ModelError, msg=f"{table} {column}"):
                fits(tables)

    def test_sweep_tables_need_every_file_and_column(self):
        tables = model.sweep_tables(os.path.join(CASES, "model_sweeps"))
        self.assertEqual(tables["cascode"]["v(vcn)"], [0.3, 0.3, 0.31, 0.31])
        for folder in ("model_sweeps_no_column", "model_sweeps_no_diode"):
            with self.assertRaises((model.ModelError, model.MeasureError), msg=folder):
                model.sweep_tables(os.path.join(CASES, folder))


class Bias(unittest.TestCase):

    def test_known_values(self):
        params = model.bias_params(bias_output(), (0.3, 0.5), VDD)
        self.assertAlmostEqual(params["VCN"], 0.8037)
        self.assertAlmostEqual(params["FIXED_TAIL_I"], 5.5e-8)
        self.assertAlmostEqual(params["FIXED_TAIL_G"], 1.1e-8)
        self.assertEqual(params["FIXED_TAIL_V"], 0.3)
        self.assertAlmostEqual(params["REPLICA_A0"], 1e-8)
        self.assertAlmostEqual(params["PEDESTAL"], 1.097e-10)

    def test_missing_or_garbled_output_fails(self):
        cases = (bias_output().replace("v(vcn)", "v(vcx)"), bias_output(vcn=2.1), bias_output(tail=(-5.5e-8, "nan?")),
                 bias_output(tail=(5.5e-8, 5.7e-8)), "\n".join(bias_output().splitlines()[:-3]))
        for output in cases:
            with self.assertRaises(model.ModelError):
                model.bias_params(output, (0.3, 0.5), VDD)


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

    def test_lists_follow_the_levels_bench(self):
        u = [0.05] * 8
        lines = {name: list_line(name, winner, winner, 1, 0.5, u) for name, winner in model.LISTS}
        model.check_lists(model.model_lists("\n".join(lines.values())))
        for broken in (["upper", "lower", "permuted"], ["upper", "lower", "dim", "permuted"]):
            with self.assertRaises(model.ModelError, msg=broken):
                model.check_lists(model.model_lists("\n".join(lines[name] for name in broken)))
        wrong_winner = "\n".join(list(lines.values())[:3] + [list_line("dim", 5, 5, 1, 0.5, u)])
        with self.assertRaises(model.ModelError):
            model.check_lists(model.model_lists(wrong_winner))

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


class LevelsDeck(unittest.TestCase):

    ENV = {"header": "corner.spice", "netlist": "cells.spice"}

    def test_include_is_typed_in(self):
        text = model.levels_deck(self.ENV, os.path.join(CASES, "model_inline_plain.sp"))
        self.assertEqual(text.splitlines(), ["model inline case with no logic", ".include corner.spice",
                                             ".include cells.spice", "R1 a 0 1k", ".end"])

    def test_comment_naming_the_cosimulation_passes(self):
        text = model.levels_deck(self.ENV, os.path.join(CASES, "model_inline_comment.sp"))
        self.assertIn("R1 a 0 1k", text)

    def test_cosimulated_logic_fails(self):
        # logic in an included file, and logic typed into the deck in capitals
        for case in ("model_inline.sp", "model_inline_cosim.sp"):
            with self.assertRaisesRegex(model.ModelError, "cosimulated logic", msg=case):
                model.levels_deck(self.ENV, os.path.join(CASES, case))

    def test_the_bench_deck_has_no_cosimulated_logic(self):
        text = model.levels_deck(self.ENV)
        self.assertIn("wta8_core", text)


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
