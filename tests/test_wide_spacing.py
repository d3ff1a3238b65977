import os
import re
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "cases"))

import wide_spacing_layouts as layouts  # noqa: E402
from layout_command import LayoutCommand  # noqa: E402

RULES = ["M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]
LAYERS = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5", "TM2": "TopMetal2"}
WIDTHS = {"M1.e": "0.3", "M2.e": "0.39", "M3.e": "0.39", "M4.e": "0.39", "M5.e": "0.39", "TM2.bR": "5"}

NUMBER = r"(-?\d+\.\d{3})"
LEAST = re.compile(rf"^(\S+) least {NUMBER} um at \({NUMBER}, {NUMBER}\), limit (\S+) um$")
VIOLATION = re.compile(rf"^(\S+) violation {NUMBER} um at \({NUMBER}, {NUMBER}\)$")
NO_LINE = re.compile(r"^(\S+) no (\S+) line wider than (\S+) um$")
NO_NEIGHBOUR = re.compile(r"^(\S+) no neighbour within (\S+) um over a run above (\S+) um$")

# Locations print to 1 nm, and a midpoint on the half-nm grid may round either way
PLACE = 0.0011


class WideSpacingCheck(LayoutCommand):
    COMMAND = os.path.join(HERE, "..", "checks", "wide_spacing.py")
    NAME = "wide_spacing"

    def run_case(self, case, *options):
        return self.run_on(case(self.folder.name), "--cell", layouts.CELL, *options)

    # PARSING

    def parse(self, result):
        """Rule lines by rule name, and violations as (rule, space, x, y)"""
        figures = {}
        violations = []
        for line in result.stdout.splitlines():
            match = VIOLATION.match(line)
            if match:
                violations.append((match[1], float(match[2]), float(match[3]), float(match[4])))
                continue
            rule = next((pattern.match(line)[1] for pattern in (LEAST, NO_LINE, NO_NEIGHBOUR)
                         if pattern.match(line)), None)
            self.assertIsNotNone(rule, f"unparsed line: {line!r}")
            self.assertEqual(violations, [], "a rule line after a violation")
            self.assertNotIn(rule, figures)
            figures[rule] = line
        self.assertEqual(list(figures), RULES)
        return figures, violations

    def assert_status(self, result, status):
        self.assertEqual(result.returncode, status, result.stdout + result.stderr)
        self.assertEqual(result.stderr, "")

    def assert_least(self, result, rule, space, x, y, limit, place=PLACE):
        figures, _ = self.parse(result)
        match = LEAST.match(figures[rule])
        self.assertIsNotNone(match, figures[rule])
        self.assertEqual(match[2], f"{space:.3f}")
        self.assertAlmostEqual(float(match[3]), x, delta=place)
        self.assertAlmostEqual(float(match[4]), y, delta=place)
        self.assertEqual(match[5], limit)

    def assert_violations(self, result, rule, expected):
        _, violations = self.parse(result)
        found = [entry[1:] for entry in violations if entry[0] == rule]
        self.assertEqual(len(found), len(expected), result.stdout)
        for (space, x, y), (want_space, want_x, want_y) in zip(found, expected):
            self.assertEqual(f"{space:.3f}", f"{want_space:.3f}")
            self.assertAlmostEqual(x, want_x, delta=PLACE)
            self.assertAlmostEqual(y, want_y, delta=PLACE)

    def assert_no_line(self, result, rule):
        layer = LAYERS[rule.split(".")[0]]
        width = WIDTHS.get(rule, "10")
        figures, _ = self.parse(result)
        self.assertEqual(figures[rule], f"{rule} no {layer} line wider than {width} um")

    def assert_no_neighbour(self, result, rule, reach, run):
        figures, _ = self.parse(result)
        self.assertEqual(figures[rule], f"{rule} no neighbour within {reach} um over a run above {run} um")

    def assert_only(self, result, rules):
        """Every rule but RULES finds no wide line, and only RULES may report"""
        figures, violations = self.parse(result)
        for rule in RULES:
            if rule not in rules:
                self.assert_no_line(result, rule)
        self.assertTrue(all(entry[0] in rules for entry in violations), result.stdout)

    # M1.e

    def test_m1e_space_0215(self):
        result = self.run_case(layouts.m1e_space_0215)
        self.assert_status(result, 1)
        self.assert_least(result, "M1.e", 0.215, 2.5, 0.6075, "0.22")
        self.assert_violations(result, "M1.e", [(0.215, 2.5, 0.6075)])
        self.assert_only(result, ["M1.e"])

    def test_m1e_space_0225(self):
        result = self.run_case(layouts.m1e_space_0225)
        self.assert_status(result, 0)
        self.assert_least(result, "M1.e", 0.225, 2.5, 0.6125, "0.22")
        self.assert_violations(result, "M1.e", [])
        self.assert_only(result, ["M1.e"])

    def test_m1e_space_0220(self):
        result = self.run_case(layouts.m1e_space_0220)
        self.assert_status(result, 0)
        self.assert_least(result, "M1.e", 0.22, 2.5, 0.61, "0.22")
        self.assert_violations(result, "M1.e", [])

    def test_m1e_run_1000(self):
        result = self.run_case(layouts.m1e_run_1000)
        self.assert_status(result, 0)
        self.assert_no_neighbour(result, "M1.e", "10", "1")
        self.assert_only(result, ["M1.e"])

    def test_m1e_run_1010(self):
        result = self.run_case(layouts.m1e_run_1010)
        self.assert_status(result, 1)
        self.assert_violations(result, "M1.e", [(0.215, 1.505, 0.6075)])

    def test_m1e_width_0300(self):
        result = self.run_case(layouts.m1e_width_0300)
        self.assert_status(result, 0)
        self.assert_only(result, [])

    def test_m1e_width_0310(self):
        result = self.run_case(layouts.m1e_width_0310)
        self.assert_status(result, 1)
        self.assert_violations(result, "M1.e", [(0.215, 2.5, 0.4175)])
        self.assert_only(result, ["M1.e"])

    def test_m1e_neighbour_below(self):
        result = self.run_case(layouts.m1e_below_0215)
        self.assert_status(result, 1)
        self.assert_violations(result, "M1.e", [(0.215, 2.5, -0.1075)])

    def test_m1e_neighbour_left(self):
        result = self.run_case(layouts.m1e_left_0215)
        self.assert_status(result, 1)
        self.assert_violations(result, "M1.e", [(0.215, -0.1075, 2.5)])

    def test_m1e_neighbour_right(self):
        result = self.run_case(layouts.m1e_right_0215)
        self.assert_status(result, 1)
        self.assert_violations(result, "M1.e", [(0.215, 0.6075, 2.5)])

    def test_m1e_reach_10000(self):
        result = self.run_case(layouts.m1e_reach_10000)
        self.assert_status(result, 0)
        self.assert_least(result, "M1.e", 10.0, 2.5, 5.5, "0.22")

    def test_m1e_reach_10010(self):
        result = self.run_case(layouts.m1e_reach_10010)
        self.assert_status(result, 0)
        self.assert_no_neighbour(result, "M1.e", "10", "1")

    # M2.e TO M5.e

    def test_mxe_space_0235(self):
        for rule, case in (("M2.e", layouts.m2e_space_0235), ("M3.e", layouts.m3e_space_0235),
                           ("M4.e", layouts.m4e_space_0235), ("M5.e", layouts.m5e_space_0235)):
            with self.subTest(rule=rule):
                result = self.run_case(case)
                self.assert_status(result, 1)
                self.assert_least(result, rule, 0.235, 2.5, 0.6175, "0.24")
                self.assert_violations(result, rule, [(0.235, 2.5, 0.6175)])
                self.assert_only(result, [rule])

    def test_mxe_space_0245(self):
        for rule, case in (("M2.e", layouts.m2e_space_0245), ("M3.e", layouts.m3e_space_0245),
                           ("M4.e", layouts.m4e_space_0245), ("M5.e", layouts.m5e_space_0245)):
            with self.subTest(rule=rule):
                result = self.run_case(case)
                self.assert_status(result, 0)
                self.assert_least(result, rule, 0.245, 2.5, 0.6225, "0.24")
                self.assert_only(result, [rule])

    def test_m2e_width_0390(self):
        result = self.run_case(layouts.m2e_width_0390)
        self.assert_status(result, 0)
        self.assert_only(result, [])

    def test_m2e_width_0400(self):
        result = self.run_case(layouts.m2e_width_0400)
        self.assert_status(result, 1)
        self.assert_violations(result, "M2.e", [(0.235, 2.5, 0.5175)])

    def test_m2e_width_0390_coarse_grid(self):
        result = self.run_case(layouts.m2e_width_0390_coarse_grid)
        self.assert_status(result, 0)
        self.assert_only(result, [])

    def test_m2e_width_0400_coarse_grid(self):
        result = self.run_case(layouts.m2e_width_0400_coarse_grid)
        self.assert_status(result, 1)
        self.assert_violations(result, "M2.e", [(0.23, 2.5, 0.515)])

    def test_m2e_run_1000(self):
        result = self.run_case(layouts.m2e_run_1000)
        self.assert_status(result, 0)
        self.assert_no_neighbour(result, "M2.e", "10", "1")

    def test_m2e_run_1010(self):
        result = self.run_case(layouts.m2e_run_1010)
        self.assert_status(result, 1)
        self.assert_violations(result, "M2.e", [(0.235, 1.505, 0.6175)])

    # M1.f TO M5.f

    def test_mxf_space_0590(self):
        for number, case in ((1, layouts.m1f_space_0590), (2, layouts.m2f_space_0590),
                             (3, layouts.m3f_space_0590), (4, layouts.m4f_space_0590),
                             (5, layouts.m5f_space_0590)):
            with self.subTest(layer=number):
                result = self.run_case(case)
                self.assert_status(result, 1)
                self.assert_least(result, f"M{number}.f", 0.59, 7, 10.795, "0.6")
                self.assert_violations(result, f"M{number}.f", [(0.59, 7, 10.795)])
                self.assert_least(result, f"M{number}.e", 0.59, 7, 10.795, "0.22" if number == 1 else "0.24")
                self.assert_violations(result, f"M{number}.e", [])

    def test_mxf_space_0610(self):
        for number, case in ((1, layouts.m1f_space_0610), (2, layouts.m2f_space_0610),
                             (3, layouts.m3f_space_0610), (4, layouts.m4f_space_0610),
                             (5, layouts.m5f_space_0610)):
            with self.subTest(layer=number):
                result = self.run_case(case)
                self.assert_status(result, 0)
                self.assert_least(result, f"M{number}.f", 0.61, 7, 10.805, "0.6")
                self.assert_only(result, [f"M{number}.e", f"M{number}.f"])

    def test_mxf_width_10000(self):
        for number, case in ((1, layouts.m1f_width_10000), (2, layouts.m2f_width_10000)):
            with self.subTest(layer=number):
                result = self.run_case(case)
                self.assert_status(result, 0)
                self.assert_no_line(result, f"M{number}.f")
                self.assert_least(result, f"M{number}.e", 0.59, 7, 10.295, "0.22" if number == 1 else "0.24")

    def test_mxf_width_10010(self):
        for number, case in ((1, layouts.m1f_width_10010), (2, layouts.m2f_width_10010)):
            with self.subTest(layer=number):
                result = self.run_case(case)
                self.assert_status(result, 1)
                self.assert_violations(result, f"M{number}.f", [(0.59, 7, 10.305)])

    def test_mxf_run_10000(self):
        for number, case in ((1, layouts.m1f_run_10000), (2, layouts.m2f_run_10000)):
            with self.subTest(layer=number):
                result = self.run_case(case)
                self.assert_status(result, 0)
                self.assert_no_neighbour(result, f"M{number}.f", "10", "10")
                self.assert_least(result, f"M{number}.e", 0.59, 6, 10.795, "0.22" if number == 1 else "0.24")

    def test_mxf_run_10010(self):
        for number, case in ((1, layouts.m1f_run_10010), (2, layouts.m2f_run_10010)):
            with self.subTest(layer=number):
                result = self.run_case(case)
                self.assert_status(result, 1)
                self.assert_violations(result, f"M{number}.f", [(0.59, 6.005, 10.795)])

    # TM2.bR

    def test_tm2_space_4990(self):
        result = self.run_case(layouts.tm2_space_4990)
        self.assert_status(result, 1)
        self.assert_least(result, "TM2.bR", 4.99, 31, 7.995, "5")
        self.assert_violations(result, "TM2.bR", [(4.99, 31, 7.995)])
        self.assert_only(result, ["TM2.bR"])

    def test_tm2_space_5010(self):
        result = self.run_case(layouts.tm2_space_5010)
        self.assert_status(result, 0)
        self.assert_least(result, "TM2.bR", 5.01, 31, 8.005, "5")
        self.assert_only(result, ["TM2.bR"])

    def test_tm2_width_5000(self):
        result = self.run_case(layouts.tm2_width_5000)
        self.assert_status(result, 0)
        self.assert_only(result, [])

    def test_tm2_width_5010(self):
        result = self.run_case(layouts.tm2_width_5010)
        self.assert_status(result, 1)
        self.assert_violations(result, "TM2.bR", [(4.99, 31, 7.505)])

    def test_tm2_run_50000(self):
        result = self.run_case(layouts.tm2_run_50000)
        self.assert_status(result, 0)
        self.assert_no_neighbour(result, "TM2.bR", "20", "50")

    def test_tm2_run_50010(self):
        result = self.run_case(layouts.tm2_run_50010)
        self.assert_status(result, 1)
        self.assert_violations(result, "TM2.bR", [(4.99, 26.005, 7.995)])

    def test_tm2_reach_20000(self):
        result = self.run_case(layouts.tm2_reach_20000)
        self.assert_status(result, 0)
        self.assert_least(result, "TM2.bR", 20.0, 31, 15.5, "5")

    def test_tm2_reach_20010(self):
        result = self.run_case(layouts.tm2_reach_20010)
        self.assert_status(result, 0)
        self.assert_no_neighbour(result, "TM2.bR", "20", "50")

    # LEAST OF SEVERAL

    def test_least_on_left(self):
        result = self.run_case(layouts.least_on_left)
        self.assert_status(result, 0)
        self.assert_least(result, "M1.e", 0.23, 2, 0.615, "0.22")

    def test_least_on_right(self):
        result = self.run_case(layouts.least_on_right)
        self.assert_status(result, 0)
        self.assert_least(result, "M1.e", 0.23, 6.5, 0.615, "0.22")

    def test_equal_spaces(self):
        # A tie goes to the lower stretch, then to the one further left
        result = self.run_case(layouts.equal_spaces)
        self.assert_status(result, 0)
        self.assert_least(result, "M1.e", 0.23, 2, 0.615, "0.22")

    def test_two_violations(self):
        result = self.run_case(layouts.two_violations)
        self.assert_status(result, 1)
        self.assert_least(result, "M1.e", 0.2, 2.5, 0.6, "0.22")
        self.assert_violations(result, "M1.e", [(0.2, 2.5, 0.6), (0.21, 2.5, -0.105)])

    def test_hand_value(self):
        # The L's upper edge (y 0.6, x 0.6 to 6) faces the block's lower edge
        # (y 0.85, x 0.87 to 4): space 0.85 - 0.6 = 0.25 over 4 - 0.87 = 3.13.
        # Its inner side (x 0.6, y 0.6 to 5) faces the block's left edge
        # (x 0.87, y 0.85 to 4.5): space 0.27 over 3.65. The least is 0.25 at
        # x (0.87 + 4) / 2 = 2.435, y (0.6 + 0.85) / 2 = 0.725.
        result = self.run_case(layouts.hand_value)
        self.assert_status(result, 0)
        self.assert_least(result, "M2.e", 0.25, 2.435, 0.725, "0.24", place=0.01)
        self.assert_only(result, ["M2.e"])

    # SHAPES AND HIERARCHY

    def test_notch(self):
        result = self.run_case(layouts.notch)
        self.assert_status(result, 1)
        self.assert_violations(result, "M1.e", [(0.215, 1.0, 2.0)])

    def test_lines_in_subcells(self):
        result = self.run_case(layouts.in_subcells)
        self.assert_status(result, 1)
        self.assert_violations(result, "M1.e", [(0.215, 1.5, 0.6075)])

    def test_no_wide_lines(self):
        result = self.run_case(layouts.no_wide_lines)
        self.assert_status(result, 0)
        self.assert_only(result, [])

    def test_diagonal_edge(self):
        self.assert_error(self.run_case(layouts.diagonal), "Metal1 has an edge that is not Manhattan")

    # INPUTS

    def test_missing_gds(self):
        path = os.path.join(self.folder.name, "absent.gds")
        self.assert_error(self.run_on(path, "--cell", layouts.CELL), "no such file")

    def test_text_file(self):
        path = os.path.join(self.folder.name, "text.gds")
        with open(path, "w") as stream:
            stream.write("this is not a layout\n")
        self.assert_error(self.run_on(path, "--cell", layouts.CELL), "not a GDSII file")

    def test_truncated_gds(self):
        whole = layouts.m1e_space_0215(self.folder.name)
        path = os.path.join(self.folder.name, "truncated.gds")
        with open(whole, "rb") as source, open(path, "wb") as target:
            data = source.read()
            target.write(data[:len(data) // 2])
        self.assert_error(self.run_on(path, "--cell", layouts.CELL), "cannot read")

    def test_missing_cell(self):
        path = layouts.m1e_space_0215(self.folder.name)
        self.assert_error(self.run_on(path, "--cell", "nocell"), "no cell nocell")

    def test_garbled_layer_table(self):
        table = os.path.join(self.folder.name, "garbled.lyp")
        with open(table, "w") as stream:
            stream.write("<layer-properties><properties><name>Metal1.drawing")
        self.assert_error(self.run_case(layouts.m1e_space_0215, "--layers", table), "does not parse")

    def test_layer_table_without_metal(self):
        table = os.path.join(self.folder.name, "activ.lyp")
        with open(table, "w") as stream:
            stream.write("<layer-properties><properties><name>Activ.drawing</name>"
                         "<source>1/0</source></properties></layer-properties>\n")
        self.assert_error(self.run_case(layouts.m1e_space_0215, "--layers", table), "no Metal1.drawing")

    def test_missing_layer_table(self):
        table = os.path.join(self.folder.name, "absent.lyp")
        self.assert_error(self.run_case(layouts.m1e_space_0215, "--layers", table), "no layer table")


if __name__ == "__main__":
    unittest.main()
