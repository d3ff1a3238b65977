import math
import unittest

from spice_bench import ROOT, bench_faults, build_deck, check_environment, run_deck

BENCH = ROOT / "bench" / "iref" / "ripple.spice"
FIGURE = "ripple_pct_per_v"

VDD = 1.2
RIPPLE_PP = 0.1  # V, the 50 mV sine
HAND = 0.05  # of the hand value

# Ends of the output-current range in the bench
ILO, IHI = 7.5e-6, 12.5e-6

# The window starts 1 us into the run and holds whole periods, at least two
LEAD = 1e-6

# Behavioural sink: 10 uA that rises by 5 % a volt, and no bump within the run
LEVEL = 10e-6
SLOPE = 0.05  # 1/V
BUMP = 2e-6  # A
BUMP_WIDTH = 10e-9  # seconds
NEVER = 1  # second, beyond every run
PLAIN = {"level": LEVEL, "slope": SLOPE, "bump": BUMP, "bump_width": BUMP_WIDTH, "bump_at": NEVER}

# Time constant of the bench's low-pass, 100 MHz
FILTER = 1 / (2 * math.pi * 100e6)

MAX_TIME_POINTS = 50000  # at 100 kHz, 21 us of the chain at 20 MHz
STEPS_A_PERIOD = 40
MAX_STEP = 5e-9  # seconds


def window_end(freq):
    periods = max(2, math.ceil(freq * 1e-6 - 1e-6))
    return LEAD + periods / freq


def simulate(case_name, freq, appended="", **changes):
    parameters = {"freq": freq}
    if case_name == "ripple_sink.spice":
        parameters.update(PLAIN, **changes)
    text = build_deck(BENCH.read_text(), parameters=parameters)
    if appended:
        text = text.replace("\n.end\n", "\n" + appended + "\n.end\n")
    return run_deck(text, case_name, names=(FIGURE,))


def void(run):
    """The run completes and asks in vain for the figure alone."""
    return run.code == 0 and not run.errors and run.failed == [FIGURE] and FIGURE not in run.figures


class RippleBenchTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        check_environment(BENCH)

    def test_bench_leaves_models_supply_frequency_and_cells_to_signoff(self):
        self.assertEqual(bench_faults(BENCH, ("vdd", "freq")), [])

    def test_bench_runs_one_thread(self):
        self.assertIn("set num_threads=1", BENCH.read_text().splitlines())

    def check_figure(self, case_name, freq, hand, **changes):
        with self.subTest(case=case_name, freq=freq, changes=changes):
            run = simulate(case_name, freq, **changes)
            self.assertTrue(run.clean, run.log)
            self.assertIn(FIGURE, run.figures, run.log)
            self.assertAlmostEqual(run.figures[FIGURE], hand, delta=HAND * hand,
                                   msg=f"{case_name} at {freq} Hz: hand value {hand:.2f} %/V\n{run.log}")

    # KNOWN ANSWERS
    def test_resistor_reads_its_own_supply_ripple(self):
        """The pin current is V(VDD) / 10 R, so its relative ripple is that of
        VDD: 0.1 V / 1.2 V = 8.33 % for 0.1 V, or 100 / 1.2 = 83.3 %/V."""
        for freq in (100e3, 1e6, 10e6):
            self.check_figure("ripple_resistor.spice", freq, 100 / VDD)

    def test_falling_current_reads_its_magnitude(self):
        """The pin current is (3.6 V - V(VDD)) / 20 R, so it falls by
        0.1 V / 2.4 V = 4.17 % over the ripple, 41.7 %/V."""
        for freq in (1e6, 10e6):
            self.check_figure("ripple_falling.spice", freq, 100 / (3.6 - VDD))

    def test_sink_reads_its_slope(self):
        """1 + 0.05 (V(VDD) - vdd) moves by 0.5 % over 0.1 V: 5 %/V."""
        for freq in (1e6, 10e6):
            self.check_figure("ripple_sink.spice", freq, 100 * SLOPE)

    # WINDOW
    def bump_hand(self, freq, bump=BUMP, width=BUMP_WIDTH):
        """The 2 uA bump over 10 uA is 20 % of the mean for 0.1 V, 200 %/V,
        less what the low-pass takes from its top. The sink's own slope adds
        at most 0.05 x 0.1 V of 10 uA, 2.5 % of that."""
        mean = LEVEL + bump * width / (window_end(freq) - LEAD)
        seen = bump * (1 - math.exp(-width / FILTER))
        return 100 * seen / mean / RIPPLE_PP

    def test_window_start(self):
        self.check_figure("ripple_sink.spice", 1e6, 100 * SLOPE, bump_at=LEAD - 50e-9)
        self.check_figure("ripple_sink.spice", 1e6, self.bump_hand(1e6), bump_at=LEAD + 20e-9)

    def test_window_end_either_side_of_each_length(self):
        """Two periods below 2 MHz (1.053 us at 1.9 MHz), three just above
        (1.429 us at 2.1 MHz), and ten at 10 MHz, exactly 1 us."""
        for freq in (1.9e6, 2.1e6, 10e6):
            end = window_end(freq)
            self.check_figure("ripple_sink.spice", freq, self.bump_hand(freq), bump_at=end - 30e-9)
            self.check_figure("ripple_sink.spice", freq, 100 * SLOPE, bump_at=end + 20e-9)

    def test_spike_seen_through_low_pass(self):
        """20 uA for 0.2 ns reaches 11.8 % of its height at 100 MHz: 2.36 uA,
        236 %/V, where the raw pin current would read 2000 %/V."""
        self.check_figure("ripple_sink.spice", 1e6, self.bump_hand(1e6, 20e-6, 0.2e-9),
                          bump=20e-6, bump_width=0.2e-9, bump_at=LEAD + 0.5e-6)

    # OUTPUT-CURRENT RANGE
    def test_mean_just_inside_range_reads(self):
        for level in (ILO * 1.01, IHI * 0.99):
            self.check_figure("ripple_sink.spice", 1e6, 100 * SLOPE, level=level)

    def test_mean_just_outside_range_is_void(self):
        for level in (ILO * 0.99, IHI * 1.01):
            with self.subTest(level=level):
                run = simulate("ripple_sink.spice", 1e6, level=level)
                self.assertTrue(void(run), run.log)

    # RUNS THAT MUST FAIL
    def check_fails(self, case_name):
        run = simulate(case_name, 1e6)
        self.assertNotIn(FIGURE, run.figures, run.log)
        self.assertTrue(run.code != 0 or run.errors, run.log)

    def test_missing_cell_fails(self):
        self.check_fails("ripple_missing_cell.spice")

    def test_garbled_netlist_fails(self):
        self.check_fails("ripple_garbled.spice")

    # TIME POINTS
    def test_time_points_bounded(self):
        appended = "\n".join([
            ".control",
            "let time_points = length(time)",
            "let final = time_points - 1",
            "let largest_step = vecmax(time[1,final] - time[0,final - 1])",
            "print time_points",
            "print largest_step",
            ".endc"])
        for freq in (100e3, 10e6):
            with self.subTest(freq=freq):
                run = simulate("ripple_resistor.spice", freq, appended)
                self.assertTrue(run.clean, run.log)
                self.assertLessEqual(run.figures["time_points"], MAX_TIME_POINTS, run.log)
                step = min(MAX_STEP, 1 / freq / STEPS_A_PERIOD)
                self.assertLessEqual(run.figures["largest_step"], step * 1.001, run.log)


if __name__ == "__main__":
    unittest.main()
