import unittest

from spice_bench import ROOT, TIME_POINTS, bench_faults, build_deck, check_environment, run_deck

BENCH = ROOT / "bench" / "iref" / "startup_loops.spice"
STANDIN = "loops_standin.spice"
FIGURES = ("loop1_settle_us", "loop2_settle_us")

RAMPS = ("1u", "1m")
ALL_RAMPS = ("1u", "10u", "100u", "1m")
SETTLE_TOLERANCE = 0.05  # of the hand value
MAX_TIME_POINTS = 4000
MAX_STEP_AFTER_RAMP = 60e-9  # seconds

# Ends of each loop's own range in the bench
I1_RANGE = (1.75e-6, 5.8e-6)
I2_RANGE = (2.0e-6, 7.2e-6)

# Each loop runs in its range from 2 us (loop 1) and 1 us (loop 2) after the
# ramp, with no later step
PLAIN = {"level1": 3.5e-6, "dc1": 1, "start1": 2e-6, "bump1": 1, "from1": 4e-6, "to1": 5e-6, "after1": 1,
         "level2": 4.5e-6, "dc2": 1, "start2": 1e-6, "bump2": 1, "from2": 3e-6, "to2": 4e-6, "after2": 1}
NEVER = 1  # second, beyond every run


def simulate(ramp, case_name=STANDIN, appended="", **changes):
    parameters = {"ramp": ramp, **PLAIN, **changes}
    text = build_deck(BENCH.read_text(), parameters=parameters)
    if appended:
        text = text.replace("\n.end\n", "\n" + appended + "\n.end\n")
    return run_deck(text, case_name, names=FIGURES)


def void(run, name):
    """The run completes and asks in vain for NAME alone."""
    return run.code == 0 and not run.errors and run.failed == [name] and name not in run.figures


class StartupLoopsBenchTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        check_environment(BENCH)

    def test_bench_leaves_models_supply_ramp_and_cells_to_signoff(self):
        self.assertEqual(bench_faults(BENCH, ("vdd", "ramp")), [])

    # SETTLING TIME
    def check_settles(self, hands, ramps=RAMPS, **changes):
        for ramp in ramps:
            with self.subTest(ramp=ramp, changes=changes):
                run = simulate(ramp, **changes)
                self.assertTrue(run.clean, run.log)
                self.assertEqual(set(run.figures), set(FIGURES), run.log)
                for name, hand in zip(FIGURES, hands):
                    if hand == 0:
                        self.assertEqual(run.figures[name], 0.0, run.log)
                    else:
                        self.assertAlmostEqual(run.figures[name], hand, delta=SETTLE_TOLERANCE * hand,
                                               msg=f"{name} at ramp {ramp}: hand value {hand} us\n{run.log}")

    def test_each_loop_reads_its_own_time_after_every_ramp(self):
        self.check_settles((2.0, 1.0), ALL_RAMPS)

    def test_loops_in_the_other_order(self):
        self.check_settles((1.0, 3.0), start1=1e-6, start2=3e-6, from2=5e-6, to2=6e-6)

    def test_settled_during_ramp_reads_zero(self):
        self.check_settles((0, 0), start1=-0.5e-6, start2=-0.2e-6)

    # BAND OF 1 PERCENT
    def test_step_just_inside_band_is_ignored(self):
        self.check_settles((2.0, 1.0), bump1=1.009, bump2=0.991)

    def test_step_just_past_band_sets_the_figure(self):
        self.check_settles((5.0, 4.0), bump1=1.011, bump2=0.989)

    def test_end_just_inside_band_settles(self):
        self.check_settles((2.0, 1.0), from1=3e-6, to1=4e-6, bump1=1.009, after1=1.009,
                           from2=3e-6, to2=4e-6, bump2=0.991, after2=0.991)

    # VOID RUNS
    def check_void(self, name, ramps=RAMPS, **changes):
        other = next(figure for figure in FIGURES if figure != name)
        for ramp in ramps:
            with self.subTest(ramp=ramp, changes=changes):
                run = simulate(ramp, **changes)
                self.assertTrue(void(run, name), run.log)
                self.assertIn(other, run.figures, run.log)

    def test_end_just_past_band_is_void(self):
        self.check_void("loop1_settle_us", from1=3e-6, to1=4e-6, bump1=1.011, after1=1.011)
        self.check_void("loop2_settle_us", from2=3e-6, to2=4e-6, bump2=0.989, after2=0.989)

    def test_loop_stuck_in_transient_is_void(self):
        self.check_void("loop1_settle_us", start1=NEVER, from1=2 * NEVER, to1=3 * NEVER)
        self.check_void("loop2_settle_us", start2=NEVER, from2=2 * NEVER, to2=3 * NEVER)

    def test_loop_stuck_everywhere_is_void(self):
        """At zero in the operating point and the transient alike; its own final value would read 0."""
        self.check_void("loop1_settle_us", dc1=0, start1=NEVER, from1=2 * NEVER, to1=3 * NEVER)
        self.check_void("loop2_settle_us", dc2=0, start2=NEVER, from2=2 * NEVER, to2=3 * NEVER)

    # OWN RANGES
    def test_operating_point_just_inside_range_settles(self):
        for low, high in ((I1_RANGE[0] * 1.01, I2_RANGE[1] * 0.99), (I1_RANGE[1] * 0.99, I2_RANGE[0] * 1.01)):
            self.check_settles((2.0, 1.0), ("1u",), level1=low, level2=high)

    def test_operating_point_just_outside_range_is_void(self):
        self.check_void("loop1_settle_us", ("1u",), level1=I1_RANGE[0] * 0.99)
        self.check_void("loop1_settle_us", ("1u",), level1=I1_RANGE[1] * 1.01)
        self.check_void("loop2_settle_us", ("1u",), level2=I2_RANGE[0] * 0.99)
        self.check_void("loop2_settle_us", ("1u",), level2=I2_RANGE[1] * 1.01)

    # RUNS THAT MUST FAIL
    def check_fails(self, case_name):
        for ramp in RAMPS:
            with self.subTest(case=case_name, ramp=ramp):
                run = simulate(ramp, case_name)
                self.assertFalse(set(FIGURES) & set(run.figures), run.log)
                self.assertTrue(run.code != 0 or run.errors, run.log)

    def test_missing_cell_fails(self):
        self.check_fails("loops_missing_cell.spice")

    def test_missing_node_fails(self):
        self.check_fails("loops_missing_node.spice")

    def test_garbled_netlist_fails(self):
        self.check_fails("loops_garbled.spice")

    # TIME POINTS
    def test_time_points_bounded_and_fine_after_ramp(self):
        appended = TIME_POINTS
        for ramp in ALL_RAMPS:
            with self.subTest(ramp=ramp):
                run = simulate(ramp, appended=appended)
                self.assertTrue(run.clean, run.log)
                self.assertLessEqual(run.figures["time_points"], MAX_TIME_POINTS, run.log)
                self.assertLessEqual(run.figures["step_after_ramp"], MAX_STEP_AFTER_RAMP, run.log)


if __name__ == "__main__":
    unittest.main()
