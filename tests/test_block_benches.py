import tempfile
import unittest
from pathlib import Path

from spice_bench import ROOT, bench_faults, check_environment, run_deck, simulate

BENCHES = {name: ROOT / "bench" / "iref" / f"{name}.spice" for name in ("op", "line", "drift", "compliance")}
FIGURES = {
    "op": {"iref_ua", "idd_ua"},
    "line": {"line_pct_per_v"},
    "drift": {"drift_ppm_per_c"},
    "compliance": {"iref_low_ua", "iref_high_ua"},
}

# Corners of the specification: temperature and supply
CORNERS = {"tt": (27, 1.2), "ss": (-20, 1.08), "ff": (100, 1.32)}
RESISTOR_CORNER = {"tt": "typ", "ss": "wcs", "ff": "bcs"}

EXACT = 1e-4  # of the value, behavioural stand-ins
HAND = 0.05  # of the hand value, rppd stand-ins

# rppd from the kit's resistor models
# The subcircuit hands the model w + 0.006 um, and the model's own xw adds
# 0.006 um again, so the width offset is counted twice.
SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}  # ohm per square
WIDTH_OFFSET = 0.012  # um
HEAD = 35.0  # ohm um, each end
TC1, TC2, TC1_HEAD = 170e-6, 0.4e-6, -950e-6

# rppd units of the stand-ins, width and length in um
RESISTOR = (0.5, 130)
RESISTOR_COPY = (0.5, 230)

SUPPLIES = [1.08 + 0.01 * step for step in range(25)]
TEMPERATURES = range(-20, 101, 5)


def rppd_parts(size, corner):
    """Body and head resistance at 27 C, in ohm."""
    width, length = size
    return SHEET[RESISTOR_CORNER[corner]] * length / (width + WIDTH_OFFSET), 2 * HEAD / width


def rppd(size, corner, temp):
    body, head = rppd_parts(size, corner)
    delta = temp - 27
    return body * (1 + TC1 * delta + TC2 * delta ** 2) + head * (1 + TC1_HEAD * delta)


def box_line(currents):
    return (max(currents) - min(currents)) / currents[12] / 0.24 * 100


def box_drift(currents):
    return (max(currents) - min(currents)) / (sum(currents) / len(currents)) / 120 * 1e6


def loaded_resistor_hand(corner):
    """Pin current of the rppd stand-in on the 8/1 diode load, in A.

    The resistance is the hand value, as a behavioural resistor, and the
    load's Vsg comes from the kit, in a deck of its own."""
    temp, vdd = CORNERS[corner]
    body, head = rppd_parts(RESISTOR, corner)
    delta = "(temper - 27)"
    resistance = f"({body} * (1 + {TC1} * {delta} + {TC2} * {delta} * {delta}) + {head} * (1 + {TC1_HEAD} * {delta}))"
    echo = ["let step = 0",
            "while step < length(current)",
            "  let value = current[step]",
            "  echo {name}$&step = $&value",
            "  let step = step + 1",
            "end"]
    text = "\n".join([
        "Hand reference of the rppd stand-in on the diode load",
        f".lib cornerMOSlv.lib mos_{corner}",
        f".temp {temp}",
        f"Vdd vdd 0 {vdd}",
        "Xload pin pin vdd vdd sg13_lv_pmos w=8u l=1u",
        f"Bhand pin 0 i = v(pin) / {resistance}",
        ".options reltol=1e-5",
        ".control",
        "op",
        "let operating = -i(vdd)",
        "echo operating = $&operating",
        "dc vdd 1.08 1.32 0.01",
        "let current = -i(vdd)",
        *[line.format(name="supply") for line in echo],
        "dc temp -20 100 5",
        "let current = -i(vdd)",
        *[line.format(name="warm") for line in echo],
        ".endc",
        ".end",
        ""])

    names = {"operating": ["operating"],
             "supply": [f"supply{step}" for step in range(len(SUPPLIES))],
             "warm": [f"warm{step}" for step in range(len(TEMPERATURES))]}
    points = [point for group in names.values() for point in group]
    run = run_deck(text, names=points)
    if not run.clean or set(run.figures) != set(points):
        raise AssertionError(f"the hand reference did not run\n{run.log}")
    return {name: [run.figures[point] for point in group] for name, group in names.items()}


class BlockBenchCase(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        for bench in BENCHES.values():
            check_environment(bench)

    def run_bench(self, bench, case_name, corner="tt", vdd=None):
        """Figures of a run that must be valid, at a corner of the specification."""
        temp, corner_vdd = CORNERS[corner]
        vdd = corner_vdd if vdd is None else vdd
        run = simulate(BENCHES[bench], case_name, corner, temp, {"vdd": vdd}, names=FIGURES[bench])
        self.assertTrue(run.clean, run.log)
        self.assertEqual(set(run.figures), FIGURES[bench], run.log)
        return run.figures

    def assertExact(self, value, hand, msg=None):
        self.assertAlmostEqual(value, hand, delta=EXACT * abs(hand) + 1e-9, msg=msg)

    def assertHand(self, value, hand, msg=None):
        self.assertAlmostEqual(value, hand, delta=HAND * abs(hand), msg=msg)


class BenchTextTest(BlockBenchCase):

    def test_benches_leave_models_supply_and_cells_to_signoff(self):
        for name, bench in BENCHES.items():
            with self.subTest(bench=name):
                self.assertEqual(bench_faults(bench), [])
                lines = bench.read_text().splitlines()
                instances = [line.split() for line in lines if line.lower().startswith("xdut")]
                self.assertEqual(instances, [["Xdut", "vdd", "0", "iref_pin", "iref"]])

    def test_diode_load_of_8_by_1_except_compliance(self):
        for name, bench in BENCHES.items():
            with self.subTest(bench=name):
                loads = [line.split() for line in bench.read_text().splitlines() if "sg13_lv_pmos" in line.lower()]
                if name == "compliance":
                    self.assertEqual(loads, [])
                    continue
                self.assertEqual(len(loads), 1, loads)
                _, drain, gate, source, bulk, model, *sizes = loads[0]
                self.assertEqual((drain, source), (gate, bulk), loads[0])
                self.assertEqual((model, sorted(sizes)), ("sg13_lv_pmos", ["l=1u", "w=8u"]), loads[0])


class OpBenchTest(BlockBenchCase):

    def test_load_current_is_not_counted_in_supply_current(self):
        figures = self.run_bench("op", "iref_fixed.spice")
        self.assertExact(figures["iref_ua"], 10.0)
        self.assertExact(figures["idd_ua"], 20.0)

    def test_follows_supply_and_temperature_of_the_corner(self):
        for corner in ("tt", "ss", "ff"):
            with self.subTest(corner=corner):
                temp, vdd = CORNERS[corner]
                figures = self.run_bench("op", "iref_supply_and_temperature.spice", corner)
                self.assertExact(figures["iref_ua"], 10 * (1 + 0.1 * (vdd - 1.2)) * (1 + 0.001 * (temp - 27)))
                self.assertExact(figures["idd_ua"], 20 * vdd / 1.2)

    def test_resistor_on_the_load_against_hand(self):
        for corner in ("tt", "ss"):
            with self.subTest(corner=corner):
                hand = loaded_resistor_hand(corner)["operating"][0] * 1e6
                figures = self.run_bench("op", "iref_resistor.spice", corner)
                self.assertHand(figures["iref_ua"], hand)
                self.assertAlmostEqual(figures["idd_ua"], 0.0, delta=1e-6)

    def test_copied_resistor_current_against_hand(self):
        for corner in ("tt", "ss"):
            with self.subTest(corner=corner):
                temp, vdd = CORNERS[corner]
                hand = vdd / rppd(RESISTOR_COPY, corner, temp) * 1e6
                figures = self.run_bench("op", "iref_resistor_copy.spice", corner)
                self.assertHand(figures["iref_ua"], hand)
                self.assertHand(figures["idd_ua"], hand)


class LineBenchTest(BlockBenchCase):

    def check_line(self, case_name, current, corner="tt"):
        temp, _ = CORNERS[corner]
        hand = box_line([current(vdd, temp) for vdd in SUPPLIES])
        figures = self.run_bench("line", case_name, corner)
        self.assertExact(figures["line_pct_per_v"], hand, msg=f"{case_name} at {corner}")

    def test_rising_and_falling_with_supply(self):
        self.check_line("iref_supply_rising.spice", lambda vdd, temp: 1 + 0.5 * (vdd - 1.2))
        self.check_line("iref_supply_falling.spice", lambda vdd, temp: 1 - 0.5 * (vdd - 1.2))

    def test_highest_inside_the_sweep(self):
        self.check_line("iref_supply_peaked.spice", lambda vdd, temp: 1 + 2 * (vdd - 1.2) - 10 * (vdd - 1.2) ** 2)

    def test_runs_at_the_corner_temperature(self):
        for corner in ("tt", "ss", "ff"):
            with self.subTest(corner=corner):
                self.check_line("iref_supply_temperature.spice",
                                lambda vdd, temp: 1 + (0.02 + 0.0002 * (temp - 27)) * (vdd - 1.2), corner)

    def test_flat_reads_zero(self):
        figures = self.run_bench("line", "iref_fixed.spice")
        self.assertEqual(figures["line_pct_per_v"], 0.0)

    def test_resistor_on_the_load_against_hand(self):
        for corner in ("tt", "ss"):
            with self.subTest(corner=corner):
                hand = box_line(loaded_resistor_hand(corner)["supply"])
                figures = self.run_bench("line", "iref_resistor.spice", corner)
                self.assertHand(figures["line_pct_per_v"], hand)

    def test_copied_resistor_against_hand(self):
        for corner in ("tt", "ss"):
            with self.subTest(corner=corner):
                temp, _ = CORNERS[corner]
                hand = box_line([vdd / rppd(RESISTOR_COPY, corner, temp) for vdd in SUPPLIES])
                figures = self.run_bench("line", "iref_resistor_copy.spice", corner)
                self.assertHand(figures["line_pct_per_v"], hand)


class DriftBenchTest(BlockBenchCase):

    def check_drift(self, case_name, current, corner="tt", vdd=None):
        vdd = CORNERS[corner][1] if vdd is None else vdd
        hand = box_drift([current(vdd, temp) for temp in TEMPERATURES])
        figures = self.run_bench("drift", case_name, corner, vdd=vdd)
        self.assertExact(figures["drift_ppm_per_c"], hand, msg=f"{case_name} at {corner}, {vdd} V")

    def test_rising_and_falling_with_temperature(self):
        self.check_drift("iref_temperature_rising.spice", lambda vdd, temp: 1 + 0.002 * (temp - 27))
        self.check_drift("iref_temperature_falling.spice", lambda vdd, temp: 1 - 0.002 * (temp - 27))

    def test_highest_inside_the_sweep(self):
        self.check_drift("iref_temperature_peaked.spice", lambda vdd, temp: 1 - 1e-5 * (temp - 40) ** 2)

    def test_runs_at_the_corner_supply(self):
        for vdd in (1.08, 1.2, 1.32):
            with self.subTest(vdd=vdd):
                self.check_drift("iref_temperature_supply.spice",
                                 lambda vdd, temp: 1 + 0.01 * (vdd - 1.0) * (temp - 27), vdd=vdd)

    def test_flat_reads_zero(self):
        figures = self.run_bench("drift", "iref_fixed.spice")
        self.assertEqual(figures["drift_ppm_per_c"], 0.0)

    def test_resistor_on_the_load_against_hand(self):
        for corner in ("tt", "ss"):
            with self.subTest(corner=corner):
                hand = box_drift(loaded_resistor_hand(corner)["warm"])
                figures = self.run_bench("drift", "iref_resistor.spice", corner)
                self.assertHand(figures["drift_ppm_per_c"], hand)

    def test_copied_resistor_against_hand(self):
        for corner in ("tt", "ss"):
            with self.subTest(corner=corner):
                _, vdd = CORNERS[corner]
                hand = box_drift([vdd / rppd(RESISTOR_COPY, corner, temp) for temp in TEMPERATURES])
                figures = self.run_bench("drift", "iref_resistor_copy.spice", corner)
                self.assertHand(figures["drift_ppm_per_c"], hand)


class ComplianceBenchTest(BlockBenchCase):

    def test_both_ends_of_the_pin_range(self):
        for corner in ("tt", "ss", "ff"):
            with self.subTest(corner=corner):
                _, vdd = CORNERS[corner]
                figures = self.run_bench("compliance", "iref_pin_linear.spice", corner)
                self.assertExact(figures["iref_low_ua"], 4.0)
                self.assertExact(figures["iref_high_ua"], 10 * vdd)

    def test_resistor_against_hand(self):
        for corner in ("tt", "ss"):
            with self.subTest(corner=corner):
                temp, vdd = CORNERS[corner]
                resistance = rppd(RESISTOR, corner, temp)
                figures = self.run_bench("compliance", "iref_resistor.spice", corner)
                self.assertHand(figures["iref_low_ua"], 0.4 / resistance * 1e6)
                self.assertHand(figures["iref_high_ua"], vdd / resistance * 1e6)

    def test_no_load_on_the_pin(self):
        figures = self.run_bench("compliance", "iref_fixed.spice")
        self.assertExact(figures["iref_low_ua"], 10.0)
        self.assertExact(figures["iref_high_ua"], 10.0)


class FailingRunTest(BlockBenchCase):

    def check_fails(self, bench, case_name, missing=None, corner="tt", bench_path=None):
        """A run that must print none of the missing figures, with an error or a failed measure."""
        temp, vdd = CORNERS[corner]
        run = simulate(bench_path or BENCHES[bench], case_name, corner, temp, {"vdd": vdd},
                       names=FIGURES[bench])
        missing = FIGURES[bench] if missing is None else missing
        self.assertEqual(set(run.figures) & missing, set(), run.log)
        self.assertFalse(run.clean, run.log)
        return run

    def test_missing_cell_fails(self):
        for bench in BENCHES:
            with self.subTest(bench=bench):
                self.check_fails(bench, "iref_missing_cell.spice")

    def test_garbled_netlist_fails(self):
        for bench in BENCHES:
            with self.subTest(bench=bench):
                self.check_fails(bench, "iref_garbled.spice")

    def test_operating_point_without_solution_fails(self):
        self.check_fails("op", "iref_fails_supply_high.spice", corner="ff")

    def test_supply_sweep_without_solution_is_void(self):
        self.check_fails("line", "iref_fails_supply_high.spice")

    def test_temperature_sweep_without_solution_is_void(self):
        self.check_fails("drift", "iref_fails_hot.spice")

    def test_pin_high_without_solution_leaves_no_high_figure(self):
        run = self.check_fails("compliance", "iref_fails_pin_high.spice", {"iref_high_ua"})
        self.assertExact(run.figures.get("iref_low_ua", 0), 10 * 0.6 ** 0.5, msg=run.log)

    def test_pin_low_without_solution_leaves_no_low_figure(self):
        self.check_fails("compliance", "iref_fails_pin_low.spice", {"iref_low_ua"})

    def test_sweep_short_of_a_point_is_void(self):
        for bench, sweep, short in (("line", "dc vdd 1.08 1.32 0.01", "dc vdd 1.08 1.31 0.01"),
                                    ("drift", "dc temp -20 100 5", "dc temp -20 95 5")):
            with self.subTest(bench=bench):
                text = BENCHES[bench].read_text()
                self.assertIn(sweep, text)
                with tempfile.TemporaryDirectory(prefix="block_short_") as folder:
                    short_bench = Path(folder) / f"{bench}.spice"
                    short_bench.write_text(text.replace(sweep, short))
                    run = self.check_fails(bench, "iref_fixed.spice", bench_path=short_bench)
                self.assertEqual((run.failed, run.errors), (list(FIGURES[bench]), []), run.log)


if __name__ == "__main__":
    unittest.main()
