import re
import unittest

from spice_bench import CASES, BenchCase, ROOT, bench_faults, check_environment, simulate

BENCH = ROOT / "bench" / "primitives" / "resistor.spice"
SCHEMATICS = [ROOT / "cells" / "primitives" / f"{cell}.spice" for cell in ("rstring_20k", "rstring_50k")]
CELLS = ["rstring_20k", "rstring_50k"]
FIGURES = {f"{cell}_{name}" for cell in CELLS for name in ("kohm", "err_pct")}

UNIT_TOLERANCE = 0.01  # percentage points
MISSIZED_TOLERANCE = 0.05  # of the hand value
SHEET_TOLERANCE = 0.01  # of the hand value from the sheet and head resistance

# rppd at typ, from the kit's resistor models
SHEET_RESISTANCE = 260.0  # ohm per square
WIDTH_OFFSET = 0.012  # um, 6 nm in the rppd subcircuit and 6 nm more in its model
HEAD_RESISTANCE = 35e-6  # ohm m, divided by the width, at each end


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(u?)", text.lower())
    if not match:
        raise AssertionError(f"cannot read the size {text}")
    return float(match[1]) * (1 if match[2] else 1e6)


def units(*paths):
    """rppd units of every subcircuit in the files, as a list of (w, l) in um."""
    cells = {}
    current = None
    for path in paths:
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = cells.setdefault(words[1], [])
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x") and "rppd" in words:
                sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
                current.append((number(sizes["w"]), number(sizes["l"])))
    return cells


def hand_kohm(string):
    return sum(SHEET_RESISTANCE * length / (width + WIDTH_OFFSET) + 2 * HEAD_RESISTANCE / (width * 1e-6)
               for width, length in string) / 1000


class ResistorBenchTest(BenchCase):
    BENCH = BENCH
    FIGURES = FIGURES

    @classmethod
    def setUpClass(cls):
        check_environment(BENCH, *SCHEMATICS)
        cls.schematic = units(*SCHEMATICS)

    # BENCH TEXT
    def test_bench_leaves_models_supply_and_cells_to_signoff(self):
        self.assertEqual(bench_faults(BENCH), [])

    def test_target_units_are_the_drawn_ones(self):
        # The bench's target instances, counted by their size, against the schematics
        target = sorted(units_in_bench())
        drawn = sorted(unit for cell in CELLS for unit in self.schematic[cell])
        self.assertEqual(target, drawn)

    # HAND CALCULATION
    def check_against_hand(self, case_name):
        standins = units(CASES / case_name)
        run = simulate(BENCH, case_name, names=FIGURES)
        self.assertTrue(run.clean, run.log)
        self.assertEqual(set(run.figures), FIGURES, run.log)

        hand = {}
        for cell in CELLS:
            self.assertEqual(set(standins[cell]), set(self.schematic[cell]), f"{case_name}: {cell} unit size")
            hand[cell] = (len(standins[cell]) - len(self.schematic[cell])) / len(self.schematic[cell]) * 100
            tolerance = max(UNIT_TOLERANCE, MISSIZED_TOLERANCE * abs(hand[cell]))
            with self.subTest(cell=cell):
                self.assertAlmostEqual(run.figures[f"{cell}_err_pct"], hand[cell], delta=tolerance,
                                       msg=f"{case_name}: hand value {hand[cell]:+.3f} %")
        return hand

    def test_right_units_read_zero(self):
        hand = self.check_against_hand("resistor_unit.spice")
        self.assertEqual(set(hand.values()), {0.0})

    def test_one_unit_too_many(self):
        hand = self.check_against_hand("resistor_plus_one.spice")
        self.assertEqual(hand, {"rstring_20k": 25.0, "rstring_50k": 10.0})

    def test_one_unit_too_few(self):
        hand = self.check_against_hand("resistor_minus_one.spice")
        self.assertEqual(hand, {"rstring_20k": -25.0, "rstring_50k": -10.0})

    def test_schematic_against_sheet_resistance(self):
        run = simulate(BENCH, SCHEMATICS, names=FIGURES)
        self.assertTrue(run.clean, run.log)
        for cell in CELLS:
            hand = hand_kohm(self.schematic[cell])
            with self.subTest(cell=cell):
                self.assertAlmostEqual(run.figures[f"{cell}_kohm"], hand, delta=SHEET_TOLERANCE * hand,
                                       msg=f"hand value {hand:.3f} kohm")
                self.assertAlmostEqual(run.figures[f"{cell}_err_pct"], 0.0, delta=UNIT_TOLERANCE)

    # RUNS THAT MUST FAIL

    def test_missing_cell_fails(self):
        self.check_prints_nothing("resistor_missing_cell.spice")

    def test_garbled_netlist_fails(self):
        self.check_prints_nothing("resistor_garbled.spice")


def units_in_bench():
    found = []
    for line in BENCH.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "rppd" in words:
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            found.append((number(sizes["w"]), number(sizes["l"])))
    return found


if __name__ == "__main__":
    unittest.main()
