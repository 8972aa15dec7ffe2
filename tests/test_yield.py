import math
import os
import random
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import yield_record  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class RunLines(unittest.TestCase):
    def test_whole_run(self):
        rows, dark, near = yield_record.parse_run(read("yield_run.txt"), [0, 1])
        self.assertEqual(len(rows), 32)
        self.assertEqual(len(dark), 2)
        self.assertEqual(len(near), 4)
        self.assertEqual(dark[1], {"die": 1, "list": "dark", "cell": 8, "winner_margin_mv": 249.87,
                                   "loser_margin_mv": 519.843, "code": 7, "valid": 0})
        first = rows[0]
        self.assertEqual((first["die"], first["list"], first["cell"], first["code"], first["valid"]),
                         (0, "upper", 0, 0, 1))
        self.assertAlmostEqual(first["winner_margin_mv"], 468.112)
        self.assertEqual(near[1], {"die": 0, "picoamps": 9800, "margin_mv": 414.664})

    def test_missing_list_fails(self):
        with self.assertRaises(yield_record.YieldError):
            yield_record.parse_run(read("yield_run_missing.txt"), [0, 1])

    def test_missing_dark_list_fails(self):
        with self.assertRaises(yield_record.YieldError):
            yield_record.parse_run(read("yield_run_no_dark.txt"), [0, 1])

    def test_garbled_dark_line_fails(self):
        text = read("yield_run.txt").replace("dark 1 249.870 519.843 7 0", "dark 1 249.870 519.843 7 2")
        with self.assertRaises(yield_record.YieldError):
            yield_record.parse_run(text, [0, 1])

    def test_garbled_line_fails(self):
        with self.assertRaises(yield_record.YieldError):
            yield_record.parse_run(read("yield_run_garbled.txt"), [0, 1])

    def test_unfinished_run_fails(self):
        with self.assertRaises(yield_record.YieldError):
            yield_record.parse_run(read("yield_run_unfinished.txt"), [0, 1])

    def test_other_dies_fail(self):
        with self.assertRaises(yield_record.YieldError):
            yield_record.parse_run(read("yield_run.txt"), [0, 2])

    def test_error_line_fails(self):
        with self.assertRaises(yield_record.YieldError):
            yield_record.parse_run("yield error die 3 has 12 draws, expected 93\n", [3])


class SampleLogs(unittest.TestCase):
    names = ["dhi_error_mv", "dlo_error_mv"]

    def test_samples(self):
        drawn = yield_record.sample_figures(os.path.join(CASES, "yield_samples"), "stability", "tt", self.names,
                                            samples=2)
        self.assertEqual([sample["dlo_error_mv"] for sample in drawn], [0.30532, -2.5])
        sigmas = yield_record.offset_sigmas(drawn)
        self.assertAlmostEqual(sigmas["upper"], abs(1.2 + 0.863556) / math.sqrt(2))

    def test_missing_sample_fails(self):
        with self.assertRaises(yield_record.YieldError):
            yield_record.sample_figures(os.path.join(CASES, "yield_samples"), "stability", "tt", self.names,
                                        samples=3)

    def test_garbled_figure_fails(self):
        with self.assertRaises(yield_record.YieldError):
            yield_record.sample_figures(os.path.join(CASES, "yield_samples_garbled"), "stability", "tt",
                                        self.names, samples=2)

    def test_missing_figure_fails(self):
        with self.assertRaises(yield_record.YieldError):
            yield_record.read_figures(os.path.join(CASES, "yield_samples", "spec", "stability", "tt", "run.log"),
                                      ["dhi_error_mv", "bump_dlo_mv"])


class ListsTable(unittest.TestCase):
    def test_counts(self):
        rows = yield_record.read_lists(os.path.join(CASES, "yield_lists.csv"))
        figures = yield_record.record_figures(rows)
        self.assertEqual(figures["dies"], 2)
        self.assertEqual(figures["all"]["lists"], 32)
        self.assertEqual(figures["all"]["below"], 3)
        self.assertEqual(figures["all"]["invalid"], 1)
        self.assertEqual(figures["all"]["wrong"], 1)
        self.assertEqual(figures["upper"]["below"], 2)
        self.assertEqual(figures["dim"]["invalid"], 1)
        self.assertEqual(figures["all"]["winner_worst"], -20.0)
        self.assertEqual(figures["all"]["loser_worst"], -30.0)
        self.assertEqual(figures["worst_lists"]["loser_margin_mv"]["cell"], 5)

    def test_dark_lists_count(self):
        # die 1's dark list is valid, so it is wrong, and its 90 mV margin is low
        rows = yield_record.read_lists(os.path.join(CASES, "yield_lists.csv"))
        dark = yield_record.read_lists(os.path.join(CASES, "yield_dark.csv"), dark=True)
        figures = yield_record.record_figures(rows, dark)
        self.assertEqual(figures["dark"]["lists"], 2)
        self.assertEqual(figures["dark"]["wrong"], 1)
        self.assertEqual(figures["dark"]["invalid"], 0)
        self.assertEqual(figures["dark"]["below"], 1)
        self.assertEqual(figures["dark"]["winner_worst"], 90.0)
        self.assertEqual(figures["all"]["lists"], 34)
        self.assertEqual(figures["all"]["wrong"], 2)
        self.assertEqual(figures["all"]["invalid"], 1)
        self.assertEqual(figures["all"]["below"], 4)

    def test_dark_and_family_tables_do_not_mix(self):
        with self.assertRaises(yield_record.YieldError):
            yield_record.read_lists(os.path.join(CASES, "yield_lists.csv"), dark=True)
        with self.assertRaises(yield_record.YieldError):
            yield_record.read_lists(os.path.join(CASES, "yield_dark.csv"))

    def test_dark_round_trip(self):
        dark = yield_record.read_lists(os.path.join(CASES, "yield_dark.csv"), dark=True)
        path = os.path.join(CASES, "..", "..", "build", "unit_yield_dark.csv")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        yield_record.write_lists(path, list(reversed(dark)))
        with open(path) as handle:
            self.assertEqual(handle.read(), read("yield_dark.csv"))

    def test_round_trip(self):
        rows = yield_record.read_lists(os.path.join(CASES, "yield_lists.csv"))
        path = os.path.join(CASES, "..", "..", "build", "unit_yield_lists.csv")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        yield_record.write_lists(path, list(reversed(rows)))
        with open(path) as handle:
            self.assertEqual(handle.read(), read("yield_lists.csv"))

    def test_garbled_field_fails(self):
        with self.assertRaises(yield_record.YieldError):
            yield_record.read_lists(os.path.join(CASES, "yield_lists_garbled.csv"))

    def test_other_header_fails(self):
        with self.assertRaises(yield_record.YieldError):
            yield_record.read_lists(os.path.join(CASES, "yield_lists_header.csv"))


class Statistics(unittest.TestCase):
    def test_percentile(self):
        values = [5.0, 1.0, 3.0, 2.0, 4.0]
        self.assertEqual(yield_record.percentile(values, 0.0), 1.0)
        self.assertEqual(yield_record.percentile(values, 0.5), 3.0)
        self.assertAlmostEqual(yield_record.percentile(values, 0.1), 1.4)
        with self.assertRaises(yield_record.YieldError):
            yield_record.percentile([], 0.5)

    def test_deviation(self):
        self.assertAlmostEqual(yield_record.deviation([1.0, 2.0, 3.0, 4.0]), math.sqrt(5 / 3))
        with self.assertRaises(yield_record.YieldError):
            yield_record.deviation([1.0])

    def test_source_sigmas_recover_the_draws(self):
        generator = random.Random(3)
        nominal = {f"source_{name}_na": (10.0 if name.endswith("0") else 9.0) for name in yield_record.SOURCES}
        drawn = []
        for _ in range(400):
            shared = generator.gauss(0, 0.01)
            drawn.append({key: value * (1 + shared + generator.gauss(0, 0.02 if key.endswith("0_na") else 0.03))
                          for key, value in nominal.items()})
        sigmas = yield_record.source_sigmas(drawn)
        self.assertAlmostEqual(sigmas["shared"], 0.01, delta=0.0015)
        self.assertAlmostEqual(sigmas["ten"], 0.02, delta=0.002)
        self.assertAlmostEqual(sigmas["nine"], 0.03, delta=0.0015)

    def test_device_sigmas_pool_the_copies(self):
        generator = random.Random(5)
        drawn = [{f"gate_{device}{k}_mv": 400 + generator.gauss(0, sigma)
                  for device, sigma in (("t", 0.5), ("k", 2.4), ("s", 1.2)) for k in range(8)} for _ in range(200)]
        sigmas = yield_record.device_sigmas(drawn)
        self.assertAlmostEqual(sigmas["t"], 0.5, delta=0.03)
        self.assertAlmostEqual(sigmas["cascode"], 2.4, delta=0.12)
        self.assertAlmostEqual(sigmas["star"], 1.2, delta=0.06)

    def test_agreement_span(self):
        low, high = yield_record.agreement_span(30)
        self.assertAlmostEqual(low, 0.79, delta=0.01)
        self.assertAlmostEqual(high, 1.34, delta=0.02)
        with self.assertRaises(yield_record.YieldError):
            yield_record.agreement_span(2)

    def test_kit_sigmas(self):
        kit = yield_record.kit_sigmas()
        self.assertAlmostEqual(kit["t"], 3.356 / math.sqrt(51))
        self.assertAlmostEqual(kit["star"], 3.356 / math.sqrt(8))

    def test_draws_follow_the_model_order(self):
        # the main array's 24 shifts and its dark sense's 3, each replica's 24, 16 sources, 2 paths
        zero = {"t": 0.0, "cascode": 0.0, "star": 0.0, "shared": 0.0, "ten": 0.0, "nine": 0.0, "upper": 0.0,
                "lower": 0.0}
        self.assertEqual(yield_record.DRAWS, 93)
        places = {"t": [*range(0, 8), 24, *range(27, 35), *range(51, 59)],
                  "cascode": [*range(8, 16), 25, *range(35, 43), *range(59, 67)],
                  "star": [*range(16, 24), 26, *range(43, 51), *range(67, 75)],
                  "ten": [75, 83], "nine": [*range(76, 83), *range(84, 91)], "upper": [91], "lower": [92]}
        for source, expected in places.items():
            values = yield_record.draw_die(random.Random(1), dict(zero, **{source: 2.0}))
            self.assertEqual(len(values), yield_record.DRAWS)
            self.assertEqual([k for k, value in enumerate(values) if value != 0.0], expected, msg=source)
        values = yield_record.draw_die(random.Random(1), dict(zero, t=1.0, lower=2.0))
        self.assertLess(max(abs(value) for value in values), 0.01)

    def test_dark_cell_is_drawn_last(self):
        # every draw but the dark sense's three is the one that the die had before the dark sense
        sigmas = {"t": 0.5, "cascode": 2.5, "star": 1.4, "shared": 0.011, "ten": 0.01, "nine": 0.01, "upper": 2.8,
                  "lower": 2.0}
        values = yield_record.draw_die(random.Random(4), sigmas)
        generator = random.Random(4)
        earlier = [generator.gauss(0.0, sigmas[device] / 1000) for _ in range(3)
                   for device in ("t", "cascode", "star") for _ in range(8)]
        self.assertEqual(values[:24] + values[27:75], earlier)


if __name__ == "__main__":
    unittest.main()
