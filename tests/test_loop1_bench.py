import unittest

from spice_bench import ROOT, BenchCase

BENCH = ROOT / "bench" / "iref" / "loop1.spice"
FIGURES = {"i1_ua", "line_pct_per_v", "drift_ppm_per_c"}

# rppd at res_typ, from the kit's resistor model: sheet, effective width, head
SHEET = 260.0
WIDTH_OFFSET = 0.012  # the rppd subcircuit adds 6 nm and its model adds 6 nm more
HEAD = 35.0  # ohm um, each end
TC1, TC2, TC1_HEAD = 170e-6, 0.4e-6, -950e-6


def rppd(width, length, temp):
    delta = temp - 27
    body = SHEET * length / (width + WIDTH_OFFSET) * (1 + TC1 * delta + TC2 * delta ** 2)
    return body + 2 * HEAD / width * (1 + TC1_HEAD * delta)


def box_drift(currents):
    return (max(currents) - min(currents)) / (sum(currents) / len(currents)) / 120 * 1e6


TEMPERATURES = range(-20, 101, 5)


class Loop1BenchTest(BenchCase):
    BENCH = BENCH
    FIGURES = FIGURES

    # HAND VALUES
    def test_resistor_against_hand(self):
        figures = self.run_case("loop1_resistor.spice")
        self.assertAlmostEqual(figures["i1_ua"], 0.9 / rppd(0.5, 10, 27) * 1e6,
                               delta=0.01 * figures["i1_ua"])
        self.assertAlmostEqual(figures["line_pct_per_v"], 0.24 / 0.9 / 0.24 * 100, delta=0.5)
        hand = box_drift([0.9 / rppd(0.5, 10, temp) for temp in TEMPERATURES])
        self.assertAlmostEqual(figures["drift_ppm_per_c"], hand, delta=0.05 * hand)

    def test_drift_rising_and_falling(self):
        for case_name, sense in (("loop1_rising.spice", 1), ("loop1_falling.spice", -1)):
            with self.subTest(case=case_name):
                figures = self.run_case(case_name)
                hand = box_drift([1 + sense * 0.003 * (temp - 27) for temp in TEMPERATURES])
                self.assertAlmostEqual(figures["drift_ppm_per_c"], hand, delta=0.01 * hand)
                self.assertAlmostEqual(figures["line_pct_per_v"], 0.0, delta=0.01)
                self.assertAlmostEqual(figures["i1_ua"], 3.0, delta=0.001)

    def test_line_falling_with_supply(self):
        figures = self.run_case("loop1_falling_supply.spice")
        self.assertAlmostEqual(figures["line_pct_per_v"], 100.0, delta=0.5)
        self.assertAlmostEqual(figures["i1_ua"], 2.0, delta=0.001)

    def test_current_follows_corner_temperature(self):
        figures = self.run_case("loop1_rising.spice", temp=100)
        self.assertAlmostEqual(figures["i1_ua"], 3.0 * 1.219, delta=0.001)

    # RUNS THAT MUST FAIL

    def test_missing_cell_fails(self):
        self.check_fails("loop1_missing_cell.spice")

    def test_garbled_netlist_fails(self):
        self.check_fails("loop1_garbled.spice")


if __name__ == "__main__":
    unittest.main()
