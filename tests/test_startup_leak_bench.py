import unittest

from spice_bench import ROOT, bench_faults, build_deck, check_environment, run_deck

BENCH = ROOT / "bench" / "iref" / "startup_leak.spice"
FIGURES = ("startup_leak_ua",)
TOLERANCE = 0.01  # of the kit device's current

# Injectors of the stand-ins, as the kit names their channels
INJECTORS = {
    "loop1": "@n.xdut.xloop1.xinj.nsg13_lv_pmos[ids]",
    "loop2": "@n.xdut.xloop2.xinj.nsg13_lv_pmos[ids]",
    "correction": "@n.xdut.xstage.xms3.nsg13_lv_pmos[ids]",
    "bias": "@n.xdut.xstage.xmsb3.nsg13_lv_pmos[ids]",
}


def simulate(case_name):
    return run_deck(build_deck(BENCH.read_text()), case_name, names=FIGURES)


def kit_currents(case_name):
    """Channel current of each injector of a stand-in at its operating point, in uA."""
    parameters = [line for line in BENCH.read_text().splitlines() if line.lower().startswith(".param")]
    text = "\n".join([
        "Injectors of a stand-in at the operating point",
        *parameters,
        "Vdd vdd 0 {vdd}",
        "Xdut vdd 0 pin iref",
        "Vpin pin 0 0.4",
        ".control",
        "op",
        *[f"print {name}" for name in INJECTORS.values()],
        ".endc",
        ".end",
        ""])
    run = run_deck(build_deck(text), case_name, names=INJECTORS.values())
    if not run.clean or set(run.figures) != set(INJECTORS.values()):
        raise AssertionError(f"the kit injectors were not read\n{run.log}")
    return {site: run.figures[name] * 1e6 for site, name in INJECTORS.items()}


class StartupLeakBenchTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        check_environment(BENCH)

    def test_bench_leaves_models_supply_and_cells_to_signoff(self):
        self.assertEqual(bench_faults(BENCH), [])

    # LARGEST OF FOUR
    def check_largest(self, case_name, site):
        kit = kit_currents(case_name)
        self.assertEqual(max(kit, key=kit.get), site, kit)
        others = sorted(kit.values())
        self.assertGreater(others[-1], 2 * others[-2], f"the case does not set the largest apart: {kit}")
        run = simulate(case_name)
        self.assertTrue(run.clean, run.log)
        self.assertAlmostEqual(run.figures["startup_leak_ua"], kit[site], delta=TOLERANCE * kit[site], msg=f"{kit}")

    def test_loop1_largest(self):
        self.check_largest("leak_loop1_largest.spice", "loop1")

    def test_stage_bias_largest(self):
        self.check_largest("leak_bias_largest.spice", "bias")

    def test_all_off_reads_below_a_nanoampere(self):
        run = simulate("leak_all_off.spice")
        self.assertTrue(run.clean, run.log)
        self.assertLess(abs(run.figures["startup_leak_ua"]), 1e-3, run.log)

    # RUNS THAT MUST FAIL
    def check_fails(self, case_name):
        run = simulate(case_name)
        self.assertNotIn("startup_leak_ua", run.figures, run.log)
        self.assertTrue(run.code != 0 or run.errors, run.log)

    def test_missing_cell_fails(self):
        self.check_fails("leak_missing_cell.spice")

    def test_garbled_netlist_fails(self):
        self.check_fails("leak_garbled.spice")


if __name__ == "__main__":
    unittest.main()
