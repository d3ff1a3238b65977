import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "cases"))

import guard_ring_layouts as layouts  # noqa: E402
from layout_command import LayoutCommand  # noqa: E402

NMOS_MISSING = "ERROR: nmos gate at (0.000, 0.000) um not inside a closed p+ ring on VSS"
PMOS_MISSING = "ERROR: pmos gate at (0.000, 0.000) um not inside a closed n+ ring on VDD"


class GuardRingCheck(LayoutCommand):
    COMMAND = os.path.join(HERE, "..", "checks", "guard_rings.py")
    NAME = "guard_rings"

    def run_check(self, case, *options):
        path = os.path.join(self.folder.name, f"{case.__name__}.gds")
        case(path)
        return self.run_on(path, *options)

    def assert_passes(self, result, clearance):
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn(f"least clearance {clearance} um at (0.000, 0.000)", result.stdout)
        self.assertIn("guard_rings: 1 devices, 0 outside a ring", result.stdout)
        self.assertNotIn("ERROR", result.stdout)

    def assert_fails(self, result, message):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn(message, result.stdout)
        self.assertIn("guard_rings: 1 devices, 1 outside a ring", result.stdout)
        self.assertNotIn("least clearance", result.stdout)

    # CLOSED RINGS

    def test_closed_ring(self):
        self.assert_passes(self.run_check(layouts.nmos_closed_ring), "0.600")

    def test_source_strapped_to_ring(self):
        self.assert_passes(self.run_check(layouts.nmos_source_on_ring), "0.600")

    def test_abutting_pieces(self):
        self.assert_passes(self.run_check(layouts.nmos_abutting_pieces), "0.600")

    def test_overlapping_pieces(self):
        self.assert_passes(self.run_check(layouts.nmos_overlapping_pieces), "0.600")

    def test_label_on_metal2_port(self):
        self.assert_passes(self.run_check(layouts.nmos_ring_metal2_port), "0.600")

    def test_pmos_in_nplus_ring(self):
        self.assert_passes(self.run_check(layouts.pmos_nplus_ring), "0.600")

    # OPEN OR MISSING RINGS

    def test_gap_5nm(self):
        self.assert_fails(self.run_check(layouts.nmos_gap_5nm), NMOS_MISSING)

    def test_gap_500nm(self):
        self.assert_fails(self.run_check(layouts.nmos_gap_500nm), NMOS_MISSING)

    def test_no_ring(self):
        self.assert_fails(self.run_check(layouts.nmos_no_ring), NMOS_MISSING)

    # WRONG NET

    def test_ring_on_vdd(self):
        self.assert_fails(self.run_check(layouts.nmos_ring_vdd), "closed p+ ring on net VDD, not VSS")

    def test_ring_on_other_net(self):
        self.assert_fails(self.run_check(layouts.nmos_ring_x), "closed p+ ring on net X, not VSS")

    def test_lowercase_label(self):
        self.assert_fails(self.run_check(layouts.nmos_ring_lowercase), "closed p+ ring on net vss, not VSS")

    def test_unlabelled_ring(self):
        self.assert_fails(self.run_check(layouts.nmos_ring_unlabelled), "on an unlabelled net, not VSS")

    # WRONG KIND

    def test_pmos_in_pplus_ring(self):
        self.assert_fails(self.run_check(layouts.pmos_pplus_ring), PMOS_MISSING)

    def test_nmos_in_nplus_ring(self):
        self.assert_fails(self.run_check(layouts.nmos_nplus_ring), NMOS_MISSING)

    # RINGS THAT ONLY LOOK CLOSED

    def test_ring_closed_at_a_corner_point(self):
        self.assert_fails(self.run_check(layouts.nmos_ring_corner_point), NMOS_MISSING)

    def test_ring_arms_1nm_apart(self):
        self.assert_fails(self.run_check(layouts.nmos_ring_corner_apart), NMOS_MISSING)

    def test_gap_bridged_by_5nm_sliver(self):
        self.assert_fails(self.run_check(layouts.nmos_sliver_5nm), NMOS_MISSING)

    def test_gap_bridged_by_minimum_strip(self):
        self.assert_passes(self.run_check(layouts.nmos_strip_150nm), "0.600")

    def test_poly_across_left_arm(self):
        self.assert_fails(self.run_check(layouts.nmos_poly_across_left_arm), NMOS_MISSING)

    def test_poly_across_top_arm(self):
        self.assert_fails(self.run_check(layouts.nmos_poly_across_top_arm), NMOS_MISSING)

    # BODY OF DEVICE AND RING

    def test_pmos_well_apart_from_ring_well(self):
        self.assert_fails(self.run_check(layouts.pmos_separate_wells), PMOS_MISSING)

    def test_nmos_in_isolated_pwell(self):
        self.assert_fails(self.run_check(layouts.nmos_isolated_pwell), NMOS_MISSING)

    def test_nmos_inside_nwell_ring_on_substrate(self):
        self.assert_passes(self.run_check(layouts.nmos_nwell_ring_on_substrate), "1.810")

    # NETS THROUGH THE UPPER METALS

    def test_short_to_vdd_on_metal3(self):
        self.assert_fails(self.run_check(layouts.nmos_ring_shorted_on_metal3),
                          "closed p+ ring on net VDD,VSS, not VSS")

    def test_label_on_metal3(self):
        self.assert_passes(self.run_check(layouts.nmos_ring_labelled_on_metal3), "0.600")

    # NAMES FROM THE TOP CELL

    def test_subcell_port_label_is_an_alias(self):
        self.assert_passes(self.run_check(layouts.nmos_subcell_alias), "0.600")

    def test_top_label_names_the_net(self):
        self.assert_fails(self.run_check(layouts.nmos_subcell_shorted_at_top),
                          "closed p+ ring on net VDD, not VSS")

    # LEAST CLEARANCE

    def test_close_device_first(self):
        result = self.run_check(layouts.two_devices_close_first)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("least clearance 0.400 um at (0.000, 0.000)", result.stdout)
        self.assertIn("guard_rings: 2 devices, 0 outside a ring", result.stdout)

    def test_far_device_first(self):
        result = self.run_check(layouts.two_devices_far_first)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("least clearance 0.400 um at (10.000, 0.000)", result.stdout)
        self.assertIn("guard_rings: 2 devices, 0 outside a ring", result.stdout)

    # TOP CELL

    def test_several_top_cells(self):
        self.assert_error(self.run_check(layouts.two_top_cells), "exactly one top cell")

    def test_named_cell(self):
        self.assert_passes(self.run_check(layouts.two_top_cells, "--cell", "GOOD"), "0.600")
        self.assert_fails(self.run_check(layouts.two_top_cells, "--cell", "BAD"), NMOS_MISSING)

    def test_unknown_cell(self):
        self.assert_error(self.run_check(layouts.two_top_cells, "--cell", "MISSING"), "no cell MISSING")

    # UNREADABLE INPUT

    def test_missing_file(self):
        self.assert_error(self.run_on(os.path.join(self.folder.name, "absent.gds")), "no such file")

    def test_garbled_file(self):
        self.assert_error(self.run_check(layouts.garbled), "not a GDSII file")

    def test_truncated_file(self):
        self.assert_error(self.run_check(layouts.truncated), "guard_rings: error:")

    def test_no_mos(self):
        self.assert_error(self.run_check(layouts.no_mos), "no MOS device")


if __name__ == "__main__":
    unittest.main()
