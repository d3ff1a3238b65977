import re
import unittest

from spice_bench import CASES, BenchCase, ROOT, bench_faults, check_environment, simulate

BENCH = ROOT / "bench" / "primitives" / "capacitor.spice"
CELLS = ["cmim_2x2_w10", "cmim_3x4_w7"]
SCHEMATICS = [ROOT / "cells" / "primitives" / f"{cell}.spice" for cell in CELLS]
FIGURES = {f"{cell}_{name}" for cell in CELLS for name in ("ff", "err_pct")}

UNIT_TOLERANCE = 0.01  # percentage points
MISSIZED_TOLERANCE = 0.05  # of the hand value
MODEL_TOLERANCE = 0.001  # of the hand value from the model's area and perimeter terms

# cmim_core, from the kit's capacitor models: area term by corner, perimeter term
AREA_FF_UM2 = {"tt": 1.5, "ss": 1.65, "ff": 1.35}  # cap typ, wcs, bcs
PERIMETER_FF_UM = 0.04


def number(text, scales):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]?)", text.lower())
    if not match or match[2] not in scales:
        raise AssertionError(f"cannot read the value {text}")
    return float(match[1]) * scales[match[2]]


def size_um(text):
    return number(text, {"u": 1.0, "": 1e6})


def capacitance_ff(text):
    return number(text, {"f": 1.0, "p": 1e3, "": 1e15})


def subcircuits(*paths):
    """MIM units and plain capacitors of every subcircuit, as lists of (w, l) in um and of fF."""
    cells = {}
    current = None
    for path in paths:
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = cells.setdefault(words[1], {"units": [], "plain_ff": []})
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x") and "cap_cmim" in words:
                sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
                current["units"].append((size_um(sizes["w"]), size_um(sizes["l"])))
            elif current is not None and keyword.startswith("c"):
                current["plain_ff"].append(capacitance_ff(words[3]))
    return cells


def hand_ff(cell, corner="tt"):
    area = sum(AREA_FF_UM2[corner] * w * l + PERIMETER_FF_UM * 2 * (w + l) for w, l in cell["units"])
    return area + sum(cell["plain_ff"])


def units_in_bench():
    found = []
    for line in BENCH.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "cap_cmim" in words:
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            found.append((size_um(sizes["w"]), size_um(sizes["l"])))
    return found


class CapacitorBenchTest(BenchCase):
    BENCH = BENCH
    FIGURES = FIGURES

    @classmethod
    def setUpClass(cls):
        check_environment(BENCH, *SCHEMATICS)
        cls.schematic = subcircuits(*SCHEMATICS)

    # BENCH TEXT
    def test_bench_leaves_models_supply_and_cells_to_signoff(self):
        self.assertEqual(bench_faults(BENCH), [])

    def test_target_units_are_the_drawn_ones(self):
        target = sorted(units_in_bench())
        drawn = sorted(unit for cell in CELLS for unit in self.schematic[cell]["units"])
        self.assertEqual(target, drawn)

    # HAND CALCULATION
    def check_against_hand(self, case_name):
        standins = subcircuits(CASES / case_name)
        run = simulate(BENCH, case_name, names=FIGURES)
        self.assertTrue(run.clean, run.log)
        self.assertEqual(set(run.figures), FIGURES, run.log)

        hand = {}
        for cell in CELLS:
            self.assertEqual(set(standins[cell]["units"]), set(self.schematic[cell]["units"]), f"{case_name}: {cell} unit size")
            hand[cell] = (hand_ff(standins[cell]) / hand_ff(self.schematic[cell]) - 1) * 100
            tolerance = max(UNIT_TOLERANCE, MISSIZED_TOLERANCE * abs(hand[cell]))
            with self.subTest(cell=cell):
                self.assertAlmostEqual(run.figures[f"{cell}_err_pct"], hand[cell], delta=tolerance,
                                       msg=f"{case_name}: hand value {hand[cell]:+.3f} %")
                self.assertAlmostEqual(run.figures[f"{cell}_ff"], hand_ff(standins[cell]),
                                       delta=MODEL_TOLERANCE * hand_ff(standins[cell]))
        return {cell: round(value, 3) for cell, value in hand.items()}

    def test_right_units_read_zero(self):
        hand = self.check_against_hand("capacitor_unit.spice")
        self.assertEqual(set(hand.values()), {0.0})

    def test_one_unit_too_many(self):
        hand = self.check_against_hand("capacitor_plus_one.spice")
        self.assertEqual(hand, {"cmim_2x2_w10": 25.0, "cmim_3x4_w7": 8.333})

    def test_one_unit_too_few(self):
        hand = self.check_against_hand("capacitor_minus_one.spice")
        self.assertEqual(hand, {"cmim_2x2_w10": -25.0, "cmim_3x4_w7": -8.333})

    def test_wiring_capacitance_adds_its_share(self):
        # A plain capacitor of 1 % of the target between the plates, as the
        # extracted straps and bars stand there
        hand = self.check_against_hand("capacitor_parasitic.spice")
        self.assertEqual(hand, {"cmim_2x2_w10": 1.0, "cmim_3x4_w7": 1.0})

    def test_schematic_against_model_terms(self):
        for corner in AREA_FF_UM2:
            run = simulate(BENCH, SCHEMATICS, corner=corner, names=FIGURES)
            self.assertTrue(run.clean, run.log)
            for cell in CELLS:
                hand = hand_ff(self.schematic[cell], corner)
                with self.subTest(corner=corner, cell=cell):
                    self.assertAlmostEqual(run.figures[f"{cell}_ff"], hand, delta=MODEL_TOLERANCE * hand,
                                           msg=f"hand value {hand:.2f} fF")
                    self.assertAlmostEqual(run.figures[f"{cell}_err_pct"], 0.0, delta=UNIT_TOLERANCE)

    # RUNS THAT MUST FAIL

    def test_missing_cell_fails(self):
        self.check_prints_nothing("capacitor_missing_cell.spice")

    def test_garbled_netlist_fails(self):
        self.check_prints_nothing("capacitor_garbled.spice")


if __name__ == "__main__":
    unittest.main()
