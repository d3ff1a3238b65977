import unittest

from spice_bench import ROOT, BenchCase

BENCH = ROOT / "bench" / "iref" / "stage.spice"
FIGURES = {"iref_ua", "iout_ua", "stage_gain", "line_pct_per_v", "drift_ppm_per_c"}


def i_out(vdd=1.2, temp=27):
    return 3 * (1 + 0.3 * (vdd - 1.2) + 0.004 * (temp - 27)) - 2


class StageBenchTest(BenchCase):
    BENCH = BENCH
    FIGURES = FIGURES

    # HAND VALUES
    # I_REF = 2.5 uA/V x 100 kohm x I_OUT = 0.25 I_OUT, and the pin takes 4 I_REF,
    # so the pin reads I_OUT and follows it with a gain of exactly 1
    def test_linear_against_hand(self):
        figures = self.run_case("stage_linear.spice")
        self.assertAlmostEqual(figures["iout_ua"], 1.0, delta=0.001)
        self.assertAlmostEqual(figures["iref_ua"], 1.0, delta=0.001)
        self.assertAlmostEqual(figures["stage_gain"], 1.0, delta=0.01)
        line = (i_out(1.32) - i_out(1.08)) / i_out() / 0.24 * 100
        self.assertAlmostEqual(figures["line_pct_per_v"], line, delta=0.01 * line)
        warm = [i_out(temp=t) for t in range(-20, 101, 5)]
        drift = (max(warm) - min(warm)) / (sum(warm) / len(warm)) / 120 * 1e6
        self.assertAlmostEqual(figures["drift_ppm_per_c"], drift, delta=0.01 * drift)

    def test_supply_moves_the_level(self):
        figures = self.run_case("stage_linear.spice", parameters={"vdd": 1.32})
        self.assertAlmostEqual(figures["iref_ua"], i_out(1.32), delta=0.001)

    # RUNS THAT MUST FAIL
    def test_missing_cell_fails(self):
        self.check_fails("stage_missing_cell.spice")

    def test_garbled_netlist_fails(self):
        self.check_fails("stage_garbled.spice")


if __name__ == "__main__":
    unittest.main()
