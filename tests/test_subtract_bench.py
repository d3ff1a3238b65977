import unittest

from spice_bench import ROOT, BenchCase

BENCH = ROOT / "bench" / "iref" / "subtract.spice"
FIGURES = {"i1_ua", "i2_ua", "iout_ua", "ni2_ua", "line_pct_per_v", "slope_pct_per_v", "i1_line_pct_per_v",
           "i2_line_pct_per_v", "best_n", "drift_ppm_per_c", "i1_tc_ppm_per_c", "ni2_tc_ppm_per_c",
           "iout_tc_ppm_per_c"}


def current(base, supply, warm, vdd=1.2, temp=27):
    return base * (1 + supply * (vdd - 1.2) + warm * (temp - 27))


class SubtractBenchTest(BenchCase):
    BENCH = BENCH
    FIGURES = FIGURES

    # HAND VALUES
    # I_OUT = 3 - 2 = 1 uA at 1.2 V; its slope is 0.9 - 0.5 * 2 = -0.1 uA/V
    def test_linear_against_hand(self):
        figures = self.run_case("subtract_linear.spice")
        self.assertAlmostEqual(figures["i1_ua"], 3.0, delta=0.001)
        self.assertAlmostEqual(figures["i2_ua"], 4.0, delta=0.001)
        self.assertAlmostEqual(figures["iout_ua"], 1.0, delta=0.001)
        self.assertAlmostEqual(figures["ni2_ua"], 2.0, delta=0.001)
        self.assertAlmostEqual(figures["slope_pct_per_v"], -10.0, delta=0.05)
        self.assertAlmostEqual(figures["line_pct_per_v"], 10.0, delta=0.05)
        self.assertAlmostEqual(figures["i1_line_pct_per_v"], 30.0, delta=0.05)
        self.assertAlmostEqual(figures["i2_line_pct_per_v"], 50.0, delta=0.05)
        self.assertAlmostEqual(figures["best_n"], 0.45, delta=0.001)

    def test_temperature_slopes_against_hand(self):
        figures = self.run_case("subtract_linear.spice")
        one = [current(3, 0.3, 0.004, temp=t) for t in (-20, 25, 100)]
        two = [0.5 * current(4, 0.5, 0.003, temp=t) for t in (-20, 25, 100)]
        diff = [a - b for a, b in zip(one, two)]
        for name, values in (("i1_tc_ppm_per_c", one), ("ni2_tc_ppm_per_c", two), ("iout_tc_ppm_per_c", diff)):
            hand = (values[2] - values[0]) / values[1] / 120 * 1e6
            self.assertAlmostEqual(figures[name], hand, delta=0.01 * hand, msg=name)
        mean = sum(current(3, 0.3, 0.004, temp=t) - 0.5 * current(4, 0.5, 0.003, temp=t)
                   for t in range(-20, 101, 5)) / 25
        hand = (diff[2] - diff[0]) / mean / 120 * 1e6
        self.assertAlmostEqual(figures["drift_ppm_per_c"], hand, delta=0.01 * hand)

    def test_cancelled_slopes_read_zero(self):
        figures = self.run_case("subtract_cancelled.spice")
        self.assertAlmostEqual(figures["line_pct_per_v"], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["best_n"], 0.5, delta=0.001)
        self.assertAlmostEqual(figures["iout_tc_ppm_per_c"], 0.0, delta=1.0)

    def test_slope_sign_follows_supply(self):
        rising = self.run_case("subtract_linear.spice", parameters={"vdd": 1.32})
        self.assertLess(rising["slope_pct_per_v"], 0)
        self.assertAlmostEqual(rising["iout_ua"], 1.0 - 0.012, delta=0.001)

    # RUNS THAT MUST FAIL

    def test_missing_cell_fails(self):
        self.check_fails("subtract_missing_cell.spice")

    def test_garbled_netlist_fails(self):
        self.check_fails("subtract_garbled.spice")


if __name__ == "__main__":
    unittest.main()
