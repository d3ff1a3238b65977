import unittest

from spice_bench import CASES, BenchCase, ROOT, bench_faults, check_environment, simulate

BENCH = ROOT / "bench" / "primitives" / "mirror.spice"

# figure: cell, reference (drain, lower drain), output (drain, lower drain), claimed ratio
FIGURES = {
    "nmirror_1_4_w1_err_pct": ("nmirror_1_4_w1", ("IN", None), ("OUT", None), 4),
    "nmirror_1_4_w2_err_pct": ("nmirror_1_4_w2", ("IN", None), ("OUT", None), 4),
    "ncascode_1_1_2_w1_out1_err_pct": ("ncascode_1_1_2_w1", ("IN", "XA"), ("OUT1", "XB"), 1),
    "ncascode_1_1_2_w1_out2_err_pct": ("ncascode_1_1_2_w1", ("IN", "XA"), ("OUT2", "XC"), 2),
    "ncascode_1_1_2_w2_out1_err_pct": ("ncascode_1_1_2_w2", ("IN", "XA"), ("OUT1", "XB"), 1),
    "ncascode_1_1_2_w2_out2_err_pct": ("ncascode_1_1_2_w2", ("IN", "XA"), ("OUT2", "XC"), 2),
    "pmirror_1_4_w1_err_pct": ("pmirror_1_4_w1", ("IN", None), ("OUT", None), 4),
    "pmirror_1_4_w2_err_pct": ("pmirror_1_4_w2", ("IN", None), ("OUT", None), 4),
}

UNIT_TOLERANCE = 0.01  # percentage points; a hold gain of 0.9 moves a figure by 0.26
MISSIZED_TOLERANCE = 0.05  # of the hand value


def standin_devices(path):
    """Instances of every subcircuit in a stand-in file, as (nodes, parameters)."""
    cells = {}
    current = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(words[1], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            current.append((nodes, parameters))
    return cells


def fingers(devices, drain):
    return sum(1 for nodes, _ in devices if nodes[0] == drain)


def hand_error(devices, reference, output, ratio):
    """Ratio error in percent from the finger counts alone."""
    counts = []
    for drain, lower_drain in (reference, output):
        count = fingers(devices, drain)
        if lower_drain is not None and fingers(devices, lower_drain) != count:
            raise AssertionError(f"cascode and lower row of {drain} differ in finger count")
        counts.append(count)
    reference_fingers, output_fingers = counts
    if reference_fingers == 0:
        raise AssertionError(f"no reference finger on {reference[0]}")
    return (output_fingers / (ratio * reference_fingers) - 1) * 100


class MirrorBenchTest(BenchCase):
    BENCH = BENCH
    FIGURES = FIGURES

    @classmethod
    def setUpClass(cls):
        check_environment(BENCH)

    # BENCH TEXT
    def test_bench_leaves_models_supply_and_cells_to_signoff(self):
        self.assertEqual(bench_faults(BENCH), [])

    # HAND CALCULATION
    def check_against_hand(self, case_name):
        devices = standin_devices(CASES / case_name)
        run = simulate(BENCH, case_name, names=FIGURES)
        self.assertTrue(run.clean, run.log)
        self.assertEqual(set(run.figures), set(FIGURES), run.log)

        hand = {}
        for name, (cell, reference, output, ratio) in FIGURES.items():
            hand[name] = hand_error(devices[cell], reference, output, ratio)
            tolerance = max(UNIT_TOLERANCE, MISSIZED_TOLERANCE * abs(hand[name]))
            with self.subTest(figure=name):
                self.assertAlmostEqual(run.figures[name], hand[name], delta=tolerance,
                                       msg=f"{case_name}: hand value {hand[name]:+.3f} %")
        return hand

    def test_unit_fingers_read_zero(self):
        devices = standin_devices(CASES / "mirror_unit.spice")
        for cell, instances in devices.items():
            for nodes, parameters in instances:
                self.assertEqual(parameters.get("ng"), "1", f"{cell}: {nodes}")
        hand = self.check_against_hand("mirror_unit.spice")
        self.assertEqual(set(hand.values()), {0.0})

    def test_one_finger_too_many(self):
        hand = self.check_against_hand("mirror_plus_one.spice")
        self.assertEqual(hand["nmirror_1_4_w1_err_pct"], 25.0)
        self.assertEqual(hand["pmirror_1_4_w1_err_pct"], 25.0)
        self.assertEqual(hand["ncascode_1_1_2_w1_out2_err_pct"], 50.0)

    def test_half_the_fingers(self):
        hand = self.check_against_hand("mirror_half.spice")
        self.assertEqual(hand["nmirror_1_4_w2_err_pct"], -50.0)
        self.assertEqual(hand["pmirror_1_4_w2_err_pct"], -50.0)
        self.assertEqual(hand["ncascode_1_1_2_w2_out2_err_pct"], -50.0)

    # RUNS THAT MUST FAIL

    def test_missing_cell_fails(self):
        self.check_prints_nothing("mirror_missing_cell.spice")

    def test_garbled_netlist_fails(self):
        self.check_prints_nothing("mirror_garbled.spice")

    def test_unsolvable_operating_point_fails(self):
        self.check_prints_nothing("mirror_unsolvable.spice")


if __name__ == "__main__":
    unittest.main()
