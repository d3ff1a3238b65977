import math
import os
import re
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "cases"))

import latchup_layouts as layouts  # noqa: E402
from layout_command import LayoutCommand  # noqa: E402

LARGEST = re.compile(r"^LU\.b largest (\S+) um at \((\S+), (\S+)\), limit 20 um$")
VIOLATION = re.compile(r"^LU\.b violation (\S+) um at \((\S+), (\S+)\)$")


class LatchupCheck(LayoutCommand):
    COMMAND = os.path.join(HERE, "..", "checks", "latchup.py")
    NAME = "latchup"

    def run_case(self, case, *options):
        return self.run_on(case(self.folder.name), "--cell", layouts.CELL, *options)

    def figures(self, result, status):
        self.assertEqual(result.returncode, status, result.stdout + result.stderr)
        self.assertEqual(result.stderr, "")
        lines = result.stdout.splitlines()
        self.assertTrue(lines, "no output")
        largest = LARGEST.match(lines[0])
        self.assertIsNotNone(largest, result.stdout)
        violations = [VIOLATION.match(line) for line in lines[1:]]
        self.assertTrue(all(violations), result.stdout)
        return ([float(value) for value in largest.groups()],
                [[float(value) for value in match.groups()] for match in violations])

    def assert_figure(self, found, distance, x, y):
        self.assertAlmostEqual(found[0], distance, places=3)
        self.assertAlmostEqual(found[1], x, places=3)
        self.assertAlmostEqual(found[2], y, places=3)

    # LIMIT

    def test_just_inside(self):
        largest, violations = self.figures(self.run_case(layouts.corner_19_99), 0)
        self.assert_figure(largest, 19.99, 20.99, 10.0)
        self.assertEqual(violations, [])

    def test_just_past(self):
        largest, violations = self.figures(self.run_case(layouts.corner_20_01), 1)
        self.assert_figure(largest, 20.01, 21.01, 10.0)
        self.assertEqual(violations, [largest])

    def test_diagonal_at_limit(self):
        # Far corner (13, 17) to the tie's corner (1, 1): sqrt(12^2 + 16^2) = 20
        largest, violations = self.figures(self.run_case(layouts.diagonal_20), 0)
        self.assert_figure(largest, 20.0, 13.0, 17.0)
        self.assertEqual(violations, [])

    def test_diagonal_past_by_half_nm(self):
        # sqrt(12.001^2 + 16^2) = 20.0006 um
        largest, violations = self.figures(self.run_case(layouts.diagonal_past_by_half_nm), 1)
        self.assert_figure(largest, math.hypot(12.001, 16), 13.001, 17.0)
        self.assertEqual(violations, [largest])

    # Every point of the N+ on the midline is equally far, so any y on it will do

    def test_midway_just_inside(self):
        largest, violations = self.figures(self.run_case(layouts.between_ties_19_99), 0)
        self.assert_figure(largest, 19.99, 20.99, largest[2])
        self.assertTrue(1.0 <= largest[2] <= 3.0, largest)
        self.assertEqual(violations, [])

    def test_midway_just_past(self):
        largest, violations = self.figures(self.run_case(layouts.between_ties_20_01), 1)
        self.assert_figure(largest, 20.01, 21.01, largest[2])
        self.assertTrue(1.0 <= largest[2] <= 3.0, largest)
        self.assertEqual(violations, [largest])

    # WORST OF TWO

    def test_near_area_drawn_first(self):
        largest, violations = self.figures(self.run_case(layouts.near_first), 0)
        self.assert_figure(largest, 15.0, -15.0, 1.0)
        self.assertEqual(violations, [])

    def test_far_area_drawn_first(self):
        largest, violations = self.figures(self.run_case(layouts.far_first), 0)
        self.assert_figure(largest, 15.0, 16.0, 1.0)
        self.assertEqual(violations, [])

    def test_two_violations_near_drawn_first(self):
        largest, violations = self.figures(self.run_case(layouts.past_near_first), 1)
        self.assert_figure(largest, 24.0, -24.0, 1.0)
        self.assertEqual(len(violations), 2)
        self.assert_figure(violations[0], 24.0, -24.0, 1.0)
        self.assert_figure(violations[1], 21.0, 22.0, 1.0)

    def test_two_violations_far_drawn_first(self):
        largest, violations = self.figures(self.run_case(layouts.past_far_first), 1)
        self.assert_figure(largest, 24.0, 25.0, 1.0)
        self.assertEqual(len(violations), 2)
        self.assert_figure(violations[0], 24.0, 25.0, 1.0)
        self.assert_figure(violations[1], 21.0, -21.0, 1.0)

    def test_one_area_past_at_both_ends(self):
        # Far corners to the tie's top corners: sqrt(25.5^2 + 5^2) = 25.986 and
        # sqrt(23.5^2 + 5^2) = 24.026
        largest, violations = self.figures(self.run_case(layouts.strip_past_at_both_ends), 1)
        self.assert_figure(largest, math.hypot(25.5, 5), 26.0, 6.0)
        self.assertEqual(len(violations), 2)
        self.assert_figure(violations[0], math.hypot(25.5, 5), 26.0, 6.0)
        self.assert_figure(violations[1], math.hypot(23.5, 5), -24.0, 6.0)

    # WHAT COUNTS AS A TIE

    def test_nplus_inside_ring_tie(self):
        largest, _ = self.figures(self.run_case(layouts.ring_15), 0)
        self.assert_figure(largest, 15.0, 0.0, 0.0)

    def test_nplus_inside_wide_ring_tie(self):
        largest, violations = self.figures(self.run_case(layouts.ring_22), 1)
        self.assert_figure(largest, 22.0, 0.0, 0.0)
        self.assertEqual(violations, [largest])

    def test_outer_corner_of_ring_tie(self):
        # (22, 24) to the ring's corner (16, 16): sqrt(6^2 + 8^2) = 10
        largest, _ = self.figures(self.run_case(layouts.ring_outer_corner), 0)
        self.assert_figure(largest, 10.0, 22.0, 24.0)

    def test_l_shaped_tie(self):
        # (7, 7) is 5 um from both inner edges of the arms
        largest, _ = self.figures(self.run_case(layouts.l_shaped_tie), 0)
        self.assert_figure(largest, 5.0, 7.0, 7.0)

    def test_slanted_tie(self):
        # (7, 6) to the edge x + y = 4: (7 + 6 - 4) / sqrt(2) = 6.364
        largest, _ = self.figures(self.run_case(layouts.slanted_tie), 0)
        self.assert_figure(largest, 9 / math.sqrt(2), 7.0, 6.0)

    def test_corner_and_bar(self):
        # sqrt(x^2 + 9) = 30 - x gives x = 891 / 60 = 14.85, 15.15 um from both
        largest, _ = self.figures(self.run_case(layouts.corner_and_bar), 0)
        self.assert_figure(largest, 15.15, 14.85, 3.0)

    def test_point_and_slanted_edge(self):
        largest, _ = self.figures(self.run_case(layouts.point_and_slanted_edge), 0)
        self.assert_figure(largest, 15.15, 14.85, 3.0)

    def test_tie_butted_to_nplus(self):
        # The N+ part of the same Activ runs from x 1 to 10
        largest, _ = self.figures(self.run_case(layouts.butted_tie), 0)
        self.assert_figure(largest, 9.0, 10.0, 0.0)

    def test_tie_in_nwell_ignored(self):
        largest, _ = self.figures(self.run_case(layouts.tie_in_nwell), 0)
        self.assert_figure(largest, 15.0, 16.0, 1.0)

    def test_pplus_without_contact_ignored(self):
        largest, _ = self.figures(self.run_case(layouts.pplus_without_contact), 0)
        self.assert_figure(largest, 15.0, 16.0, 1.0)

    def test_no_tie(self):
        result = self.run_case(layouts.no_tie)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertEqual(result.stdout.splitlines(), [
            "LU.b no substrate tie, limit 20 um",
            "LU.b violation no substrate tie at (7.000, 2.000)",
        ])

    # WHAT COUNTS AS N+

    def test_nplus_in_nwell_ignored(self):
        largest, _ = self.figures(self.run_case(layouts.nplus_in_nwell), 0)
        self.assert_figure(largest, 10.0, 11.0, 1.0)

    def test_nplus_over_nbulay_counts(self):
        largest, violations = self.figures(self.run_case(layouts.nplus_over_nbulay), 1)
        self.assert_figure(largest, 25.0, 26.0, 1.0)
        self.assertEqual(violations, [largest])

    def test_no_nplus(self):
        result = self.run_case(layouts.only_ntap)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(result.stdout.splitlines(), ["LU.b no N+ area outside NWell"])

    # HAND VALUE

    def test_hand_value(self):
        # Tie (0, 0)-(1, 1), N+ (4, 5)-(8, 12). Distance to a box is largest
        # at a vertex of the N+ box, and the far corner (8, 12) sees the tie's
        # corner (1, 1) at sqrt(7^2 + 11^2) = sqrt(170) = 13.038 um.
        largest, _ = self.figures(self.run_case(layouts.hand_value), 0)
        self.assertLess(abs(largest[0] - 13.038), 0.01)
        self.assert_figure(largest, math.sqrt(170), 8.0, 12.0)

    def test_hand_value_on_half_nm_grid(self):
        largest, _ = self.figures(self.run_case(layouts.hand_value_half_nm), 0)
        self.assert_figure(largest, math.sqrt(170), 8.0, 12.0)

    # HIERARCHY

    def test_shapes_in_subcells(self):
        # Ties at x 0 to 1 and 40 to 41. N+ at x 25 is 15 um from the right tie
        largest, _ = self.figures(self.run_case(layouts.hierarchy), 0)
        self.assert_figure(largest, 15.0, 25.0, 1.0)

    # LAYER TABLE

    def test_layer_table_is_read(self):
        layers = layouts.layers_nwell_moved(self.folder.name)
        largest, violations = self.figures(self.run_case(layouts.nplus_in_nwell, "--layers", layers), 1)
        self.assert_figure(largest, 29.0, 30.0, 1.0)
        self.assertEqual(violations, [largest])

    def test_garbled_layer_table(self):
        layers = layouts.garbled_layers(self.folder.name)
        self.assert_error(self.run_case(layouts.hand_value, "--layers", layers), "does not parse")

    def test_layer_table_without_psd(self):
        layers = layouts.layers_without_psd(self.folder.name)
        self.assert_error(self.run_case(layouts.hand_value, "--layers", layers), "no pSD.drawing")

    def test_missing_layer_table(self):
        missing = os.path.join(self.folder.name, "absent.lyp")
        self.assert_error(self.run_case(layouts.hand_value, "--layers", missing), "no layer table")

    # UNREADABLE INPUT

    def test_missing_file(self):
        path = os.path.join(self.folder.name, "absent.gds")
        self.assert_error(self.run_on(path, "--cell", layouts.CELL), "no such file")

    def test_text_file(self):
        self.assert_error(self.run_case(layouts.text_file), "not a GDSII file")

    def test_truncated_file(self):
        self.assert_error(self.run_case(layouts.truncated), "cannot read")

    def test_missing_cell(self):
        path = layouts.hand_value(self.folder.name)
        self.assert_error(self.run_on(path, "--cell", "NOSUCH"), "no cell NOSUCH")

    def test_missing_argument(self):
        self.assert_error(self.run_on("--cell"), "")


if __name__ == "__main__":
    unittest.main()
