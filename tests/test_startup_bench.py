import unittest

from spice_bench import ROOT, TIME_POINTS, bench_faults, build_deck, check_environment, run_deck

BLOCK_BENCH = ROOT / "bench" / "iref" / "startup.spice"
BLOCK_WRAPPER = "startup_block_wrapper.spice"
STANDIN = "standin.spice"

RAMPS = ("10u", "1m")
ALL_RAMPS = ("1u", "10u", "100u", "1m")
SETTLE_TOLERANCE = 0.05  # of the hand value
MAX_TIME_POINTS = 4000
MAX_STEP_AFTER_RAMP = 60e-9  # seconds

def void(run):
    return run.code == 0 and not run.errors and run.failed == ["startup_us"] and "startup_us" not in run.figures


class StartupChecks:
    """Known answers of a start-up bench on loop stand-ins; a subclass sets BENCH, WRAPPERS and FIGURES."""
    BENCH = None
    WRAPPERS = ()
    FIGURES = ()
    IN_BAND = "startup_constant.spice"

    @classmethod
    def setUpClass(cls):
        check_environment(cls.BENCH)

    def valid(self, run):
        return run.clean and set(self.FIGURES) <= set(run.figures)

    def simulate(self, case_name, ramp, appended=""):
        text = build_deck(self.BENCH.read_text(), parameters={"ramp": ramp}, standin=STANDIN)
        if appended:
            text = text.replace("\n.end\n", "\n" + appended + "\n.end\n")
        return run_deck(text, [case_name, *self.WRAPPERS], STANDIN, names=self.FIGURES)

    # BENCH TEXT
    def test_bench_leaves_models_supply_ramp_and_cells_to_signoff(self):
        self.assertEqual(bench_faults(self.BENCH, ("vdd", "ramp")), [])

    # SETTLING TIME
    def check_settles(self, case_name, hand, ramps=RAMPS):
        for ramp in ramps:
            with self.subTest(case=case_name, ramp=ramp):
                run = self.simulate(case_name, ramp)
                self.assertTrue(self.valid(run), run.log)
                if hand == 0:
                    self.assertEqual(run.figures["startup_us"], 0.0, run.log)
                else:
                    self.assertAlmostEqual(run.figures["startup_us"], hand, delta=SETTLE_TOLERANCE * hand,
                                           msg=f"{case_name} at ramp {ramp}: hand value {hand} us")

    def test_settles_3us_after_every_ramp(self):
        self.check_settles("startup_settle_after.spice", 3.0, ALL_RAMPS)

    def test_settles_during_ramp_reads_zero(self):
        self.check_settles("startup_settle_during.spice", 0)

    def test_in_band_from_the_start_reads_zero(self):
        self.check_settles(self.IN_BAND, 0)

    def test_later_exit_sets_the_figure(self):
        self.check_settles("startup_above_then_below.spice", 5.0)
        self.check_settles("startup_below_then_above.spice", 5.0)

    def test_end_half_a_percent_off_settles(self):
        self.check_settles("startup_end_high_valid.spice", 3.0)
        self.check_settles("startup_end_low_valid.spice", 3.0)

    def test_operating_point_just_inside_range_settles(self):
        self.check_settles("startup_above_ilo_valid.spice", 3.0)
        self.check_settles("startup_below_ihi_valid.spice", 3.0)

    # VOID RUNS
    def check_void(self, case_name):
        for ramp in RAMPS:
            with self.subTest(case=case_name, ramp=ramp):
                run = self.simulate(case_name, ramp)
                self.assertTrue(void(run), run.log)

    def test_loop_stuck_in_transient_is_void(self):
        self.check_void("startup_stuck.spice")

    def test_loop_stuck_everywhere_is_void(self):
        self.check_void("startup_stuck_everywhere.spice")

    def test_end_one_and_a_half_percent_off_is_void(self):
        self.check_void("startup_end_high_void.spice")
        self.check_void("startup_end_low_void.spice")

    def test_operating_point_just_outside_range_is_void(self):
        self.check_void("startup_below_ilo_void.spice")
        self.check_void("startup_above_ihi_void.spice")

    # RUNS THAT MUST FAIL
    def check_fails(self, case_name):
        for ramp in RAMPS:
            with self.subTest(case=case_name, ramp=ramp):
                run = self.simulate(case_name, ramp)
                self.assertNotIn("startup_us", run.figures, run.log)
                self.assertTrue(run.code != 0 or run.errors, run.log)

    def test_missing_cell_fails(self):
        self.check_fails("startup_missing_cell.spice")

    def test_garbled_netlist_fails(self):
        self.check_fails("startup_garbled.spice")

    # TIME POINTS
    def test_time_points_bounded_and_fine_after_ramp(self):
        appended = TIME_POINTS
        for ramp in ALL_RAMPS:
            with self.subTest(ramp=ramp):
                run = self.simulate("startup_settle_after.spice", ramp, appended)
                self.assertTrue(self.valid(run), run.log)
                self.assertLessEqual(run.figures["time_points"], MAX_TIME_POINTS, run.log)
                self.assertLessEqual(run.figures["step_after_ramp"], MAX_STEP_AFTER_RAMP, run.log)


class BlockStartupBenchTest(StartupChecks, unittest.TestCase):
    """The loop stand-ins' output current drawn from the block's pin, against the block's range."""
    BENCH = BLOCK_BENCH
    WRAPPERS = (BLOCK_WRAPPER,)
    FIGURES = ("startup_us",)


if __name__ == "__main__":
    unittest.main()
