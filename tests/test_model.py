import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model  # noqa: E402
import model_record  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRATCH = os.path.join(ROOT, "build", "unit_model")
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
    """u holds u0 to u7 and udark."""
    return f"list {name} {winner} {code} {valid} {thr:.6f} 0.99 0.12 " + " ".join(f"{v:.6f}" for v in u)


def levels(winner=None, high=0.99, low=0.06, dark=0.02):
    u = [low] * 8 + [dark]
    if winner is not None:
        u[winner] = high
    return u


def bench_lines(changes=None):
    """The eight list lines of a good model run at thr 0.56 V, with some lines replaced by name."""
    lines = {}
    for name, winner in model.MODEL_LISTS:
        if winner == model.DARK:
            lines[name] = list_line(name, winner, 6, 0, 0.56, levels(winner=model.DARK, high=0.79, dark=0.79))
        else:
            lines[name] = list_line(name, winner, winner, 1, 0.56, levels(winner))
    lines.update(changes or {})
    return "\n".join(lines.values())


POWER_TEXT = "\n".join([f"power {step} {when} 0 0 000000000" for step in model.POWER_STEPS[:3]
                        for when in ("now", "later")] + ["power restored now 0 0 000000000",
                                                         "power restored later 2 1 000000100"]) + "\n"


def bias_output(vcn=0.8037, tail=(-5.5e-8, -5.72e-8), dark=6.1e-10, caught=1.23):
    lines = [f"i(vua{k}) = {1.0e-08 if k == 0 else 9.0e-09:.6e}" for k in range(8)]
    lines += [f"i(vub{k}) = {1.0e-08 if k == 0 else 9.0e-09:.6e}" for k in range(8)]
    lines += ["i(vu0) = 1.097e-10", f"v(vcn) = {vcn}"]
    if dark is not None:
        lines.append(f"i(vudark) = {dark}")
    if caught is not None:
        lines.append(f"v(udarkopen) = {caught}")
    lines += [f"i(vvc) = {tail[0]}", "i(vvca) = -5.5e-08", "i(vvcb) = -5.5e-08", f"i(vvc) = {tail[1]}",
              "i(vvca) = -5.7e-08", "i(vvcb) = -5.7e-08"]
    return "\n".join(lines) + "\n"


def scratch_file(name, text):
    os.makedirs(SCRATCH, exist_ok=True)
    path = os.path.join(SCRATCH, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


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

    def test_dark_current_is_the_reference_less_the_pedestal(self):
        params = model.bias_params(bias_output(), (0.3, 0.5), VDD)
        self.assertAlmostEqual(params["DARK_CURRENT"] / 5.003e-10, 1, places=9)
        doubled = model.bias_params(bias_output(dark=1.1103e-9), (0.3, 0.5), VDD)
        self.assertAlmostEqual(doubled["DARK_CURRENT"] / params["DARK_CURRENT"], 2, places=9)

    def test_stand_in_without_the_dark_reference(self):
        params = model.bias_params(bias_output(dark=None, caught=None), (0.3, 0.5), VDD, dark=False)
        self.assertEqual(params["DARK_CURRENT"], model.STAND_IN_DARK_CURRENT)
        self.assertEqual(model.STAND_IN_DARK_CURRENT, 0.5e-9)
        self.assertEqual(params["CATCH_V"], model.STAND_IN_CATCH_V)

    def test_catch_is_udark_above_the_gate(self):
        params = model.bias_params(bias_output(caught=1.23), (0.3, 0.5), VDD)
        self.assertAlmostEqual(params["CATCH_V"], 1.23 - model.CATCH_GATE_V, places=9)
        self.assertEqual(model.CATCH_GATE_V, 0.5)
        higher = model.bias_params(bias_output(caught=1.33), (0.3, 0.5), VDD)
        self.assertAlmostEqual(higher["CATCH_V"] - params["CATCH_V"], 0.1, places=9)

    def test_missing_or_garbled_output_fails(self):
        cases = (bias_output().replace("v(vcn)", "v(vcx)"), bias_output(vcn=2.1), bias_output(tail=(-5.5e-8, "nan?")),
                 bias_output(tail=(5.5e-8, 5.7e-8)), "\n".join(bias_output().splitlines()[:-3]),
                 bias_output(dark=None), bias_output(dark=-6.1e-10), bias_output(dark="6.1e-10x"),
                 bias_output(caught=None), bias_output(caught=0.4), bias_output(caught=VDD + 0.1))
        for output in cases:
            with self.assertRaises(model.ModelError):
                model.bias_params(output, (0.3, 0.5), VDD)


class DarkReference(unittest.TestCase):

    def test_found_in_the_netlist(self):
        present = scratch_file("with.spice", "* cells\n.SUBCKT dark_reference vref vcas vped pd udark vdd vss\n.ends\n")
        absent = scratch_file("without.spice", "* cells\n.subckt dark_reference_old a b\n.ends\n"
                                               "* .subckt dark_reference in a comment\n")
        self.assertTrue(model.has_dark_reference(present))
        self.assertFalse(model.has_dark_reference(absent))
        with self.assertRaises(model.ModelError):
            model.has_dark_reference(os.path.join(SCRATCH, "no_such.spice"))

    def test_bias_deck_holds_the_reference_only_when_found(self):
        env = {"header": "corner.spice", "netlist": "cells.spice"}
        with_reference = model.bias_deck(env, VDD, (0.3, 0.5))
        self.assertIn("Xdark vref vcas vped 0 vdd udark vdd 0 dark_reference", with_reference)
        self.assertIn("i(Vudark)", with_reference)
        self.assertIn("Xcatch vref vcas vped 0 gate udarkopen vdd 0 dark_reference", with_reference)
        self.assertIn("v(udarkopen)", with_reference)
        without = model.bias_deck(env, VDD, (0.3, 0.5), dark=False)
        self.assertNotIn("dark_reference", without)
        self.assertNotIn("udark", without)

    def test_device_deck_follows_the_array_ports(self):
        with open(os.path.join(ROOT, "circuits", "wta_array.spice")) as handle:
            ports = next(line.split()[2:] for line in handle if line.startswith(".subckt wta_array"))
        deck = model.device_deck({"header": "corner.spice", "netlist": "cells.spice"}, VDD)
        nodes = next(line.split()[1:-1] for line in deck.splitlines() if line.startswith("Xarr"))
        self.assertEqual(len(nodes), len(ports))
        self.assertEqual(nodes[ports.index("u0")], "u0")
        self.assertEqual(nodes[ports.index("vc")], "vc")
        self.assertEqual(nodes[ports.index("vcn")], "vcn")
        self.assertEqual(nodes[ports.index("udark")], "0")

    def test_stand_in_prints_no_figure(self):
        figures = {"model_winner_margin_mv": 294.2, "model_wrong_codes": 0}
        self.assertEqual(model.figure_lines(figures), ["model_winner_margin_mv = 294.2", "model_wrong_codes = 0"])
        for line in model.figure_lines(figures, dark=False):
            self.assertNotRegex(line, r"^\w+\s*=")


class LevelPath(unittest.TestCase):

    def test_offsets_and_divider(self):
        upper, lower = (0.9, 1.05), (0.09, 0.17)
        points = [(0.9012, 0.0915, 0.49635, 0.2939), (1.0510, 0.0915, 0.5712, 0.3313), (0.9012, 0.1700, 0.5356, 0.3528)]
        params = model.path_params(points, upper, lower)
        self.assertAlmostEqual(params["HI_OFFSET"], 0.0012, places=9)
        self.assertAlmostEqual(params["HI_SLOPE"], (0.0010 - 0.0012) / 0.15, places=9)
        self.assertAlmostEqual(params["LO_OFFSET"], 0.0015, places=9)
        self.assertAlmostEqual(params["LO_SLOPE"], (0.0 - 0.0015) / 0.08, places=9)
        self.assertAlmostEqual(params["DIVIDER"], (0.49635 - 0.0915) / (0.9012 - 0.0915), places=9)
        self.assertAlmostEqual(params["TAP"], (0.2939 - 0.0915) / (0.9012 - 0.0915), places=9)

    def test_false_operating_point_fails(self):
        points = [(300.0, 0.09, 150.0, 75.0), (1.05, 0.09, 0.57, 0.33), (0.9, 0.17, 0.53, 0.35)]
        with self.assertRaises(model.ModelError):
            model.path_params(points, (0.9, 1.05), (0.09, 0.17))
        # a tap above thr, as with the divider's ports swapped
        points = [(0.9, 0.09, 0.49, 0.7), (1.05, 0.09, 0.57, 0.8), (0.9, 0.17, 0.53, 0.72)]
        with self.assertRaises(model.ModelError):
            model.path_params(points, (0.9, 1.05), (0.09, 0.17))

    def test_missing_op_fails(self):
        output = ("v(dhi) = 9.0e-01\nv(dlo) = 9.0e-02\nv(thr) = 4.9e-01\nv(tap) = 2.9e-01\nv(dhi) = 1.05\n"
                  "v(dlo) = 0.09\nv(thr) = 0.57\n")
        with self.assertRaises(model.ModelError):
            model.op_points(output, 2)

    def test_printed_needs_every_name(self):
        with self.assertRaises(model.ModelError):
            model.printed("i(vua0) = 1.0e-08\n", ["i(vua0)", "i(vub0)"])
        self.assertEqual(model.printed("i(Vua0) = 1.0e-08\n", ["i(vua0)"]), {"i(vua0)": 1e-8})


class ModelLists(unittest.TestCase):

    def test_known_margins(self):
        figures = model.model_figures(model.model_lists(bench_lines()))
        self.assertAlmostEqual(figures["model_winner_margin_mv"], 430.0, places=6)
        self.assertAlmostEqual(figures["model_loser_margin_mv"], 500.0, places=6)
        self.assertEqual(figures["model_wrong_codes"], 0)
        self.assertAlmostEqual(figures["model_dark_margin_mv"], 230.0, places=6)

    def test_dark_cell_is_a_loser_of_the_family(self):
        text = bench_lines({"lower": list_line("lower", 5, 5, 1, 0.56, levels(5, dark=0.31))})
        self.assertAlmostEqual(model.model_figures(model.model_lists(text))["model_loser_margin_mv"], 250.0, places=6)

    def test_worst_in_both_orders(self):
        low = levels(2, high=0.80, low=0.12)
        high = levels(2, high=0.99, low=0.30)
        for first, second in ((low, high), (high, low)):
            text = bench_lines({"upper": list_line("upper", 2, 2, 1, 0.56, first),
                                "dim": list_line("dim", 6, 6, 1, 0.56, levels(6, high=second[2], low=second[0]))})
            figures = model.model_figures(model.model_lists(text))
            self.assertAlmostEqual(figures["model_winner_margin_mv"], 240.0, places=6)
            self.assertAlmostEqual(figures["model_loser_margin_mv"], 260.0, places=6)

    def test_other_lists_set_no_margin(self):
        # a low dark or over-range list leaves the family's margins alone
        text = bench_lines({"dark": list_line("dark", 8, 6, 0, 0.56, levels(8, high=0.60, low=0.50, dark=0.60)),
                            "over50": list_line("over50", 2, 2, 1, 0.56, levels(2, high=0.57, low=0.55))})
        figures = model.model_figures(model.model_lists(text))
        self.assertAlmostEqual(figures["model_winner_margin_mv"], 430.0, places=6)
        self.assertAlmostEqual(figures["model_loser_margin_mv"], 500.0, places=6)
        self.assertAlmostEqual(figures["model_dark_margin_mv"], 40.0, places=6)

    def test_dark_margin_takes_each_side(self):
        # udark below thr on the dark list, or above it on the dim list, gives a negative margin
        below = bench_lines({"dark": list_line("dark", 8, 6, 0, 0.56, levels(8, high=0.50, dark=0.50))})
        self.assertAlmostEqual(model.model_figures(model.model_lists(below))["model_dark_margin_mv"], -60.0,
                               places=6)
        above = bench_lines({"dim": list_line("dim", 6, 6, 1, 0.56, levels(6, dark=0.70))})
        self.assertAlmostEqual(model.model_figures(model.model_lists(above))["model_dark_margin_mv"], -140.0,
                               places=6)

    def test_wrong_and_invalid_codes_count(self):
        text = bench_lines({"upper": list_line("upper", 2, 4, 1, 0.56, levels(2)),
                            "lower": list_line("lower", 5, 5, 0, 0.56, levels(5)),
                            "quarter": list_line("quarter", 8, 6, 1, 0.56, levels(8, high=0.79, dark=0.79)),
                            "over20": list_line("over20", 2, 3, 1, 0.56, levels(2))})
        self.assertEqual(model.model_figures(model.model_lists(text))["model_wrong_codes"], 3)

    def test_garbled_line_fails(self):
        with self.assertRaises(model.ModelError):
            model.model_lists("list upper 2 2 1 0.56 0.99 0.12 0.1 0.1 nan-ish 0.1 0.1 0.1 0.1 0.1 0.1")
        with self.assertRaises(model.ModelError):
            model.model_lists("list upper 2 2 1 0.56 0.99 0.12 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1")
        with self.assertRaises(model.ModelError):
            model.model_lists("list dark 9 6 0 0.56 0.99 0.12 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.8")
        with self.assertRaises(model.ModelError):
            model.model_lists("nothing here")

    def test_lists_follow_the_levels_bench(self):
        self.assertEqual(model.MODEL_LISTS[:4], tuple(model.LISTS))
        self.assertEqual([name for name, _ in model.MODEL_LISTS[4:]], ["dark", "quarter", "over20", "over50"])
        model.check_lists(model.model_lists(bench_lines()))
        lines = bench_lines().splitlines()
        for broken in (lines[:7], lines[:3] + [lines[4], lines[3]] + lines[5:]):
            with self.assertRaises(model.ModelError):
                model.check_lists(model.model_lists("\n".join(broken)))
        wrong_winner = bench_lines({"dark": list_line("dark", 6, 6, 0, 0.56, levels(6))})
        with self.assertRaises(model.ModelError):
            model.check_lists(model.model_lists(wrong_winner))

    def test_over_range_lines(self):
        lines = model.over_range(model.model_lists(bench_lines()))
        self.assertEqual(len(lines), 2)
        self.assertTrue(lines[0].startswith("over-range list over20: code 2, valid 1, winner 430.0 mV"))
        for line in lines:
            self.assertNotRegex(line, r"^\w+\s*=")

    def test_margin_error_both_orders(self):
        self.assertAlmostEqual(model.margin_error(416.6, 413.6), 3.0, places=9)
        self.assertAlmostEqual(model.margin_error(413.6, 416.6), 3.0, places=9)


class Power(unittest.TestCase):

    def test_cleared_and_restored(self):
        model.check_power(POWER_TEXT)

    def test_failures(self):
        cases = (POWER_TEXT.replace("power powered_down later 0 0", "power powered_down later 0 1"),
                 POWER_TEXT.replace("power supply_low now 0 0 000000000", "power supply_low now 0 0 000000100"),
                 POWER_TEXT.replace("power supply_high later 0 0", "power supply_high later 2 0"),
                 POWER_TEXT.replace("power restored later 2 1 000000100", "power restored later 2 0 000000100"),
                 POWER_TEXT.replace("power restored later 2 1 000000100\n", ""),
                 POWER_TEXT + "power restored later 2 1 000000100\n",
                 POWER_TEXT.replace("power supply_low now 0 0 000000000", "power supply_low now 0 0 0000x0000"))
        for text in cases:
            with self.assertRaises(model.ModelError):
                model.check_power(text)


# parameters of the model bench at tt on the schematic core, with the stand-in dark current and catch
TT_PARAMS = {
    "VT": 0.0258649, "VDD": 1.8, "REPLICA_A0": 1.04873e-08, "REPLICA_B0": 1.04873e-08, "PEDESTAL": 1.09741e-10,
    "DARK_CURRENT": 5e-10, "CATCH_V": 0.6, "FIXED_TAIL_I": 2.75307e-08, "FIXED_TAIL_G": 5.6555e-09, "FIXED_TAIL_V": 0.3,
    "VCN": 0.811035, "T_I0": 2.61856e-13, "T_KAPPA": 0.657612, "T_ETA": 0.00187125, "K_I0": 1.06044e-13,
    "K_KAPPA": 0.697323, "K_ETA": 0.00560866, "D_I0": 6.59219e-12, "D_KAPPA": 0.68202, "S_I0": 5.03749e-13,
    "S_KAPPA": 0.757976, "HI_OFFSET": 0.0002761, "HI_SLOPE": -0.000387333, "HI_LEVEL": 0.9, "LO_OFFSET": 0.00129469,
    "LO_SLOPE": -0.0112082, "LO_LEVEL": 0.04, "DIVIDER": 0.500057, "TAP": 0.25,
    **{f"REPLICA_{side}{k}": 9.4603e-09 for side in "AB" for k in range(1, 8)}}


class ModelRun(unittest.TestCase):
    """The model bench on the real-number model itself, through Icarus."""

    @classmethod
    def setUpClass(cls):
        cls.runs = {}
        for name, dark in (("half", 5e-10), ("double", 1e-9)):
            folder = os.path.join(SCRATCH, name)
            os.makedirs(folder, exist_ok=True)
            cls.runs[name] = model.run_model(folder, dict(TT_PARAMS, DARK_CURRENT=dark), "tt")

    def test_every_list_and_power_step(self):
        text = self.runs["half"]
        entries = model.model_lists(text)
        model.check_lists(entries)
        model.check_power(text)
        figures = model.model_figures(entries)
        self.assertEqual(figures["model_wrong_codes"], 0)
        self.assertGreater(figures["model_winner_margin_mv"], 100)
        self.assertGreater(figures["model_loser_margin_mv"], 100)
        self.assertGreater(figures["model_dark_margin_mv"], 100)

    def test_thr_does_not_see_the_dark_current(self):
        # dhi, dlo and thr come from the replicas alone
        half = {entry["name"]: entry for entry in model.model_lists(self.runs["half"])}
        double = {entry["name"]: entry for entry in model.model_lists(self.runs["double"])}
        for name in half:
            for level in ("thr", "dhi", "dlo"):
                self.assertEqual(half[name][level], double[name][level], msg=f"{name} {level}")
        self.assertGreater(double["dim"]["udark"], half["dim"]["udark"])

    def test_catch_holds_a_dark_udark_above_thr(self):
        half = {entry["name"]: entry for entry in model.model_lists(self.runs["half"])}
        for name in ("dark", "quarter"):
            tap = half[name]["dlo"] + TT_PARAMS["TAP"] * (half[name]["dhi"] - half[name]["dlo"])
            self.assertAlmostEqual(half[name]["udark"] - tap, TT_PARAMS["CATCH_V"], places=3)
        self.assertLess(half["dim"]["udark"], 0.2)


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
