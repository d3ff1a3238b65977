import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "iref" / "study"))

import compact  # noqa: E402

CASES = ROOT / "tests" / "cases" / "compact"


def texts(name):
    return {"loop1": (CASES / name).read_text()}


class Figures(unittest.TestCase):
    def test_limits_just_inside_and_past(self):
        self.assertTrue(compact.judge(12.5, (7.5, 12.5)))
        self.assertFalse(compact.judge(12.501, (7.5, 12.5)))
        self.assertTrue(compact.judge(7.5, (7.5, 12.5)))
        self.assertFalse(compact.judge(7.499, (7.5, 12.5)))
        self.assertTrue(compact.judge(2.0, (None, 2.0)))
        self.assertFalse(compact.judge(2.001, (None, 2.0)))

    def test_worst_in_both_orders(self):
        self.assertEqual(compact.worst([(1.0, "a"), (3.0, "b")]), (3.0, "b"))
        self.assertEqual(compact.worst([(3.0, "b"), (1.0, "a")]), (3.0, "b"))
        self.assertIsNone(compact.worst([]))

    def test_box_slope_by_hand(self):
        # 10 uA at 1.2 V, 10.24 and 9.76 at the ends: 0.48 / 10 / 0.24 V = 20 %/V
        values = [10.0] * 25
        values[0], values[-1] = 9.76, 10.24
        self.assertAlmostEqual(compact.box(values), 20.0, places=6)

    def test_drift_by_hand(self):
        # 10 uA +/- 0.06 uA over 120 C: 0.12 / 10 / 120 = 100 ppm/C
        values = [10.0] * 23 + [9.94, 10.06]
        self.assertAlmostEqual(compact.drift(values), 100.0, places=6)

    def test_three_sigma_and_centre(self):
        self.assertAlmostEqual(compact.three_sigma([1.0, 3.0]), 2.0 + 3 * 2 ** 0.5, places=9)
        middle, spread = compact.centre([8.0, 12.5, 10.0])
        self.assertAlmostEqual(middle, 10.0, places=9)
        self.assertAlmostEqual(spread, 12.5 / 8.0, places=9)

    def test_summary_counts_a_void_run_as_unmet(self):
        bounds = {"startup_time": (None, 10.0)}
        lines = compact.summary({"startup_time": [(2.0, "a"), (float("nan"), "b")]}, bounds)
        self.assertEqual(lines[0][3], 1)
        self.assertFalse(lines[0][4])
        lines = compact.summary({"startup_time": [(2.0, "a"), (9.0, "b")]}, bounds)
        self.assertTrue(lines[0][4])
        self.assertEqual(lines[0][2], (9.0, "b"))

    def test_summary_worst_of_a_window_in_both_orders(self):
        bounds = {"output_current": (7.5, 12.5)}
        for cases in ([(7.0, "low"), (12.7, "high")], [(12.7, "high"), (7.0, "low")]):
            self.assertEqual(compact.summary({"output_current": cases}, bounds)[0][2], (7.0, "low"))


class Netlists(unittest.TestCase):
    def test_devices_and_budgets(self):
        found = compact.devices(texts("loop.spice"))
        self.assertEqual(len(found), 5)
        gate, units = compact.budgets(texts("loop.spice"))
        self.assertAlmostEqual(gate, 4 * 2 + 32 * 2 + 1 * 10, places=9)
        self.assertAlmostEqual(units, 2 * 0.5 * 10 / 5.0, places=9)

    def test_garbled_device_fails(self):
        with self.assertRaises(SystemExit):
            compact.devices(texts("no_length.spice"))

    def test_no_device_fails(self):
        with self.assertRaises(SystemExit):
            compact.devices({"loop1": "* nothing here\n"})

    def test_mismatch_kept_on_one_device(self):
        edited = compact.only_mismatch(texts("loop.spice"), {("loop1", "XM1")})["loop1"].splitlines()
        flags = {entry.split()[0]: entry.endswith("mm_ok=0") for entry in edited if entry.startswith("X")}
        self.assertEqual(flags, {"XM1": False, "XM2": True, "XMS1": True, "XR1A": True, "XR1B": True})

    def test_detector_ratio_by_sizes(self):
        # MS1 1/10 of M4 8/2 is 1/40, MS2 0.3/12 of M1 4/2 is 1/80: the detector wins by 2
        built = compact.texts_of("built")
        self.assertAlmostEqual(compact.sized_ratio(built, "loop1", "XMS1", "XMS2", "XM4", "XM1"), 2.0, places=9)
        self.assertAlmostEqual(compact.sized_ratio(built, "loop2", "XMS1", "XMS2", "XM4", "XM1"), 8.0, places=9)

    def test_built_budgets_match_the_notes(self):
        gate, units = compact.budgets(compact.texts_of("built"))
        self.assertAlmostEqual(gate, 1366.0, delta=0.5)
        self.assertAlmostEqual(units, 35.7, delta=0.05)


class Detectors(unittest.TestCase):
    # A replica gate left at 0 V once read every loop detector as a win of 75 or more
    def test_ratios_read_with_both_gates_inside_the_supply(self):
        scalars = {"ratio0": 6.0, "gate0": 0.55, "pull0": 0.31, "ratio2": 4.5, "gate2": 0.6, "pull2": 0.4}
        ratios = compact.detector_ratios(scalars, [0, 2], 1.2, "tt")
        self.assertEqual(ratios, {compact.DETECTORS[0][:2]: 6.0, compact.DETECTORS[2][:2]: 4.5})

    def test_gate_at_zero_fails(self):
        with self.assertRaises(SystemExit):
            compact.detector_ratios({"ratio0": 94.8, "gate0": 0.55, "pull0": 0.0}, [0], 1.2, "tt")

    def test_gate_at_the_supply_fails(self):
        with self.assertRaises(SystemExit):
            compact.detector_ratios({"ratio0": 3.0, "gate0": 1.2, "pull0": 0.3}, [0], 1.2, "tt")

    def test_unread_detector_fails(self):
        with self.assertRaises(SystemExit):
            compact.detector_ratios({"ratio0": 6.0, "gate0": 0.55}, [0], 1.2, "tt")


class Weights(unittest.TestCase):
    def test_slope_by_hand(self):
        # 10 to 10.24 uA over 0.24 V, 10.12 uA at 1.2 V: 0.24 / 10.12 / 0.24 V
        values = [10.0 + 0.01 * step for step in range(25)]
        self.assertAlmostEqual(compact.slope(values), 100 / 10.12, places=9)

    def search_with(self, figures):
        saved = compact.judge_weights
        compact.judge_weights = lambda found, b, t: figures(b, t)
        try:
            return compact.search({})
        finally:
            compact.judge_weights = saved

    def test_search_takes_the_least_spread_under_the_aim_in_both_orders(self):
        low, high = compact.CORRECTIONS[3], compact.CORRECTIONS[-3]
        for first, second in ((low, high), (high, low)):
            def figures(b, t, first=first, second=second):
                if b == first:
                    return (200.0, 1.0, 1.60, 10.0, 40.0)
                if b == second:
                    return (240.0, 1.0, 1.55, 10.0, 40.0)
                return (400.0, 1.0, 1.50, 10.0, 40.0)
            (b, _), result = self.search_with(figures)
            self.assertEqual(b, second)
            self.assertEqual(result[2], 1.55)

    def test_search_falls_back_to_the_least_drift(self):
        best = compact.CORRECTIONS[7]
        (b, _), result = self.search_with(lambda b, t: (260.0 if b == best else 400.0, 1.0, 1.6, 10.0, 40.0))
        self.assertEqual(b, best)
        self.assertEqual(result[0], 260.0)

    def test_search_takes_a_drift_just_under_the_aim_not_just_past(self):
        inside, past = compact.CORRECTIONS[2], compact.CORRECTIONS[4]

        def figures(b, t):
            if b == inside:
                return (compact.DRIFT_AIM, 1.0, 1.64, 10.0, 40.0)
            if b == past:
                return (compact.DRIFT_AIM + 0.01, 1.0, 1.50, 10.0, 40.0)
            return (500.0, 1.0, 1.40, 10.0, 40.0)
        (b, _), _ = self.search_with(figures)
        self.assertEqual(b, inside)

    def test_weights_rescale_the_terms_through_the_mirror(self):
        found = {("tt", "temp", 1.2): {"ia": [1.0, 1.0], "it": [0.5, 0.5], "ibc": [2.0, 2.0],
                                       "iref": [2.5, 2.5], "pin": [10.0, 10.0], "idd": [40.0, 40.0]}}
        pins = compact.weighed(found, 1.5, 2.0)
        # I_REF = 1 - 2 x 0.5 + 1.5 x 2 = 3, so the pin reads 10 x 3 / 2.5
        self.assertAlmostEqual(pins[("tt", "temp", 1.2)][0], 12.0, places=9)


if __name__ == "__main__":
    unittest.main()
