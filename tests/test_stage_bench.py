import unittest

from spice_bench import ROOT, BenchCase

BENCH = ROOT / "bench" / "iref" / "stage.spice"
FIGURES = {"iref_ua", "iout_ua", "stage_gain"}


class StageBenchTest(BenchCase):
    BENCH = BENCH
    FIGURES = FIGURES

    # HAND VALUES
    # The pin carries twice the current of OUT's diode, which the replica
    # reads, so the pin follows I_OUT with a gain of exactly 1
    def test_linear_against_hand(self):
        figures = self.run_case("stage_linear.spice")
        self.assertAlmostEqual(figures["iout_ua"], 1.0, delta=0.001)
        self.assertAlmostEqual(figures["iref_ua"], 2.0, delta=0.002)
        self.assertAlmostEqual(figures["stage_gain"], 1.0, delta=0.01)

    # 3 uA more at the pin dilutes the change to 0.02 of 5 uA for 1 % of I_OUT
    def test_offset_against_hand(self):
        figures = self.run_case("stage_offset.spice")
        self.assertAlmostEqual(figures["iref_ua"], 5.0, delta=0.005)
        self.assertAlmostEqual(figures["stage_gain"], 0.4, delta=0.4 * 0.05)

    # RUNS THAT MUST FAIL
    def test_missing_cell_fails(self):
        self.check_fails("stage_missing_cell.spice")

    def test_garbled_netlist_fails(self):
        self.check_fails("stage_garbled.spice")


if __name__ == "__main__":
    unittest.main()
