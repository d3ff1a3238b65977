import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "area")
ROOT = os.path.dirname(HERE)
ROWS_SCRIPT = os.path.join(ROOT, "bench", "iref", "study", "rows.tcl")
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
sys.path.insert(0, os.path.join(HERE, "..", "bench", "iref", "study"))
sys.path.insert(0, os.path.join(HERE, "cases"))

import area  # noqa: E402
import block_layouts  # noqa: E402
import drawing  # noqa: E402
import layer_table  # noqa: E402
import picture  # noqa: E402
from drawing import ACTIV, GATPOLY, SALBLOCK  # noqa: E402
from layout_command import ScratchFolder  # noqa: E402


class Schematic(unittest.TestCase):

    def test_pair(self):
        # 2 x 1 + 8 x 1 um of gate, two rppd bodies of 0.5 x 10 um
        figures = area.schematic(os.path.join(CASES, "pair.spice"))
        self.assertAlmostEqual(figures["mos"], 10.0)
        self.assertAlmostEqual(figures["resistor"], 10.0)
        self.assertEqual(figures["devices"], 4)

    def test_card_without_length(self):
        with self.assertRaisesRegex(RuntimeError, "cannot read W and L"):
            area.schematic(os.path.join(CASES, "no_length.spice"))

    def test_no_device(self):
        with self.assertRaisesRegex(RuntimeError, "no kit device"):
            area.schematic(os.path.join(CASES, "no_device.spice"))

    def test_missing_netlist(self):
        with self.assertRaisesRegex(RuntimeError, "no such netlist"):
            area.schematic(os.path.join(CASES, "absent.spice"))


class Drawn(ScratchFolder):

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.table = layer_table.read()

    def device(self):
        layout, cell = drawing.new_layout("device")
        drawing.draw(cell, ACTIV, (0, 0, 10, 2), (12, 0, 14, 2))   # row and a tie
        drawing.draw(cell, GATPOLY, (4.5, -1, 5.5, 3))
        drawing.draw(cell, SALBLOCK, (16, 0, 19, 4))
        return drawing.save(layout, self.folder.name, "device")

    def test_hand_values(self):
        # Box 19 x 5 um; the gate 1 x 2 um crosses the 10 x 2 um row, and the tie has no gate
        figures = area.drawn(self.device(), "device", self.table)
        self.assertAlmostEqual(figures["box"], 95.0)
        self.assertAlmostEqual(figures["diffusion"], 20.0)
        self.assertAlmostEqual(figures["gate"], 2.0)
        self.assertAlmostEqual(figures["resistor"], 12.0)
        self.assertAlmostEqual(area.fill(figures), 32.0 / 95.0)

    def test_missing_layout(self):
        with self.assertRaisesRegex(RuntimeError, "no such file"):
            area.drawn(os.path.join(self.folder.name, "absent.gds"), "absent", self.table)

    def test_text_as_layout(self):
        path = os.path.join(self.folder.name, "text.gds")
        with open(path, "w") as stream:
            stream.write("not a layout\n")
        with self.assertRaisesRegex(RuntimeError, "not a GDSII file"):
            area.drawn(path, "text", self.table)

    def test_truncated_layout(self):
        path = self.device()
        drawing.truncate(path)
        with self.assertRaises(RuntimeError):
            area.drawn(path, "device", self.table)

    def test_empty_cell(self):
        layout, cell = drawing.new_layout("empty")
        path = drawing.save(layout, self.folder.name, "empty")
        with self.assertRaisesRegex(RuntimeError, "is empty"):
            area.drawn(path, "empty", self.table)

    def test_missing_folder_fails_the_run(self):
        self.assertEqual(area.main(["--gds", os.path.join(self.folder.name, "absent"), "--cells", CASES]), 2)


class Compare(unittest.TestCase):

    @staticmethod
    def row(diffusion, resistor, box):
        return {"diffusion": diffusion, "resistor": resistor, "box": box}

    def test_densest_in_both_orders(self):
        sparse, dense = self.row(10.0, 0.0, 100.0), self.row(20.0, 10.0, 100.0)
        self.assertEqual(area.densest({"a": sparse, "b": dense}), ("b", 0.3))
        self.assertEqual(area.densest({"a": dense, "b": sparse}), ("a", 0.3))

    def test_densest_of_nothing(self):
        with self.assertRaisesRegex(RuntimeError, "no layout"):
            area.densest({})

    def test_floor_at_and_past_the_box(self):
        self.assertAlmostEqual(area.floor(self.row(3000.0, 600.0, 1.0)), 1.0)
        self.assertGreater(area.floor(self.row(3000.0, 600.4, 1.0)), 1.0)


class Rows(ScratchFolder):

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.table = layer_table.read()

    def rows_folder(self, name, manifest="rows_hand.txt", cells=("device", "resistor")):
        folder = os.path.join(self.folder.name, name)
        os.makedirs(folder)
        shutil.copy(os.path.join(CASES, manifest), os.path.join(folder, "rows.txt"))
        if "device" in cells:
            layout, cell = drawing.new_layout("device")
            drawing.draw(cell, ACTIV, (0, 0, 10, 2), (12, 0, 14, 2))
            drawing.draw(cell, GATPOLY, (4.5, -1, 5.5, 3))
            drawing.save(layout, folder, "device")
        if "resistor" in cells:
            layout, cell = drawing.new_layout("resistor")
            drawing.draw(cell, SALBLOCK, (0, 0, 3, 10))
            drawing.save(layout, folder, "resistor")
        return folder

    def test_hand_values(self):
        # Boxes 14 x 4 and 3 x 10 um; 20 um2 of row and 30 um2 of SalBlock, the pair left out
        drawn_rows, figures, total, left = area.rows_measure(self.rows_folder("hand"), self.table)
        self.assertEqual([entry["cell"] for entry in drawn_rows], ["device", "resistor"])
        self.assertAlmostEqual(total["box"], 86.0)
        self.assertAlmostEqual(total["diffusion"], 20.0)
        self.assertAlmostEqual(total["gate"], 2.0)
        self.assertAlmostEqual(total["resistor"], 30.0)
        self.assertAlmostEqual(total["devices"], 50.0)
        self.assertEqual([entry["cell"] for entry in left], ["pair"])
        self.assertEqual(left[0]["members"], ["XC", "XD"])

    def test_report_lists_what_is_left_out(self):
        lines = area.rows_report(self.rows_folder("report"), self.table)
        self.assertIn("devices as drawn, without the 1 left out below: 50 um2", "\n".join(lines))
        self.assertTrue(lines[-1].startswith("left out: pair (XC XD"), lines[-1])

    def test_budget_at_and_past_the_plan(self):
        self.assertFalse(area.over_budget(1500.0))
        self.assertTrue(area.over_budget(1500.4))

    def test_missing_folder_fails(self):
        self.assertEqual(area.main(["rows", os.path.join(self.folder.name, "absent")]), 2)

    def test_empty_folder_fails(self):
        folder = os.path.join(self.folder.name, "empty")
        os.makedirs(folder)
        self.assertEqual(area.main(["rows", folder]), 2)
        with self.assertRaisesRegex(RuntimeError, "no rows.txt"):
            area.manifest(folder)

    def test_garbled_list_fails(self):
        with self.assertRaisesRegex(RuntimeError, "rows.txt:1: cannot read"):
            area.manifest(self.rows_folder("garbled", "rows_garbled.txt"))

    def test_list_without_a_drawn_row_fails(self):
        with self.assertRaisesRegex(RuntimeError, "lists no drawn row"):
            area.manifest(self.rows_folder("none", "rows_none_drawn.txt", ()))

    def test_row_listed_twice_fails(self):
        with self.assertRaisesRegex(RuntimeError, "lists device twice"):
            area.manifest(self.rows_folder("twice", "rows_twice.txt"))

    def test_listed_layout_missing_fails(self):
        folder = self.rows_folder("missing", cells=("device",))
        with self.assertRaisesRegex(RuntimeError, "no such file"):
            area.rows_measure(folder, self.table)

    def test_layout_of_another_run_fails(self):
        folder = self.rows_folder("stray")
        shutil.copy(os.path.join(folder, "device.gds"), os.path.join(folder, "old_row.gds"))
        with self.assertRaisesRegex(RuntimeError, "old_row not in rows.txt"):
            area.manifest(folder)

    def test_existing_study_still_reads_its_options(self):
        self.assertEqual(area.main(["--gds", os.path.join(self.folder.name, "absent"), "--cells", CASES]), 2)


class Block(ScratchFolder):

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.table = layer_table.read()

    def measure(self, case, *arguments):
        return area.block_measure(case(self.folder.name, *arguments), block_layouts.CELL, self.table)

    def run_block(self, path, *options):
        with contextlib.redirect_stdout(io.StringIO()) as printed, \
                contextlib.redirect_stderr(io.StringIO()) as errors:
            status = area.main(["block", path, *options])
        return status, printed.getvalue(), errors.getvalue()

    def check_refused(self, path, says=""):
        status, printed, errors = self.run_block(path)
        self.assertEqual(status, 2)
        self.assertEqual(printed, "")
        self.assertIn(says, errors)

    def test_hand_values(self):
        # Box 40 x 20 um; 10 x 2 um of gated N+ in a placed cell, 3 x 10 um of
        # SalBlock, 40 + 20 um2 of metal, the N+ corner (17, 6) 14 um from the tie
        figures = self.measure(block_layouts.hand)
        self.assertAlmostEqual(figures["width"], 40.0)
        self.assertAlmostEqual(figures["height"], 20.0)
        self.assertAlmostEqual(figures["box"], 800.0)
        self.assertAlmostEqual(figures["diffusion"], 20.0)
        self.assertAlmostEqual(figures["resistor"], 30.0)
        self.assertAlmostEqual(figures["devices"], 50.0)
        self.assertAlmostEqual(figures["Metal2"], 40.0)
        self.assertAlmostEqual(figures["Metal3"], 20.0)
        distance, (x, y) = figures["reach"]
        self.assertAlmostEqual(distance, 14.0, places=3)
        self.assertAlmostEqual(x, 17.0, places=3)
        self.assertAlmostEqual(y, 6.0, places=3)

    def test_report_of_the_hand_case(self):
        status, printed, errors = self.run_block(block_layouts.hand(self.folder.name))
        self.assertEqual(status, 0, errors)
        lines = {line[:34].strip(): line[34:].split() for line in printed.splitlines()[1:]}
        self.assertEqual(lines["box (um)"], ["40.00", "x", "20.00", "60", "x", "60", "um", "within"])
        self.assertEqual(lines["devices as drawn (um2)"], ["50", "1500", "within"])
        self.assertEqual(lines["fill of the block's box"], ["0.062"])
        self.assertEqual(lines["fill of the 60 x 60 um box"], ["0.014", "0.417"])
        self.assertEqual(lines["fill of the block's box by metal"], ["0.075"])
        self.assertEqual(lines["LU.b distance (um)"], ["14.000", "20", "within"])

    def test_missing_layout_fails(self):
        self.check_refused(os.path.join(self.folder.name, "absent.gds"), "no such file")

    def test_missing_cell_fails(self):
        self.check_refused(block_layouts.other_cell(self.folder.name), "no cell iref")

    def test_other_cell_by_name(self):
        status, printed, errors = self.run_block(block_layouts.other_cell(self.folder.name), "--cell", "other")
        self.assertEqual(status, 0, errors)
        self.assertTrue(printed.startswith("block other of "), printed)

    def test_truncated_layout_fails(self):
        path = block_layouts.hand(self.folder.name, "truncated")
        drawing.truncate(path)
        self.check_refused(path)

    def test_layout_without_devices_fails(self):
        self.check_refused(block_layouts.no_device(self.folder.name), "no device in cell iref")

    def test_nplus_without_a_tie_is_over(self):
        status, printed, errors = self.run_block(block_layouts.no_tie(self.folder.name))
        self.assertEqual(status, 0, errors)
        self.assertIn("LU.b distance (um)", printed)
        self.assertRegex(printed, r"no tie +20  over\n")

    def test_layout_without_nplus(self):
        self.assertIsNone(self.measure(block_layouts.no_nplus)["reach"])

    def test_greatest_distance_in_both_orders(self):
        for name in ("near_first", "far_first"):
            self.assertAlmostEqual(self.measure(block_layouts.two_rows, name)["reach"][0], 15.0, places=3, msg=name)

    def test_greatest_distance_past_the_limit_in_both_orders(self):
        for name in ("past_near_first", "past_far_first"):
            self.assertAlmostEqual(self.measure(block_layouts.two_rows, name)["reach"][0], 24.0, places=3, msg=name)

    def test_box_at_and_past_the_target(self):
        self.assertFalse(area.outside_box(60.0, 60.0))
        self.assertTrue(area.outside_box(60.001, 60.0))
        self.assertTrue(area.outside_box(60.0, 60.001))

    def test_distance_at_and_past_the_limit(self):
        self.assertFalse(area.over_reach(20.0))
        self.assertTrue(area.over_reach(20.001))


class Picture(ScratchFolder):

    def test_hand_case(self):
        # Box 40 x 20 um, so 400 x 200 pixels
        path = os.path.join(self.folder.name, "hand.png")
        self.assertEqual(picture.main([block_layouts.hand(self.folder.name), path, "--width", "400"]), 0)
        with open(path, "rb") as stream:
            header = stream.read(24)
        self.assertEqual(header[:8], b"\x89PNG\r\n\x1a\n")
        self.assertEqual((int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")), (400, 200))

    def test_missing_cell_fails(self):
        path = os.path.join(self.folder.name, "other.png")
        with contextlib.redirect_stderr(io.StringIO()) as errors:
            self.assertEqual(picture.main([block_layouts.other_cell(self.folder.name), path]), 2)
        self.assertIn("no cell iref", errors.getvalue())
        self.assertFalse(os.path.exists(path))

    def test_missing_layout_fails(self):
        path = os.path.join(self.folder.name, "absent.png")
        with contextlib.redirect_stderr(io.StringIO()) as errors:
            self.assertEqual(picture.main([os.path.join(self.folder.name, "absent.gds"), path]), 2)
        self.assertIn("no such file", errors.getvalue())
        self.assertFalse(os.path.exists(path))


class RowsScript(ScratchFolder):
    """rows.tcl inside Magic, on schematics of the test cases and on a copy of the built block's"""

    def draw(self, schematic, name):
        out = os.path.join(self.folder.name, name)
        environment = dict(os.environ, ROWS_SCHEMATIC=schematic, ROWS_OUT=name)
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, ROWS_SCRIPT],
                                cwd=self.folder.name, env=environment, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=300)
        return result, out

    def block_copy(self, name, md_card):
        folder = os.path.join(self.folder.name, name)
        shutil.copytree(os.path.join(ROOT, "bench", "iref", "study", "built"), folder)
        path = os.path.join(folder, "subtractor.spice")
        with open(path) as stream:
            text = stream.read()
        text, count = re.subn(r"^XMD .*$", md_card, text, flags=re.MULTILINE)
        self.assertEqual(count, 1)
        with open(path, "w") as stream:
            stream.write(text)
        return folder

    def test_unread_card_fails(self):
        result, out = self.draw(os.path.join(CASES, "rows_unread"), "unread")
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn("cannot read: R1 VDD IREF 10k", result.stderr)
        self.assertFalse(os.path.exists(os.path.join(out, "rows.txt")))

    def test_bad_length_on_a_continued_card_fails(self):
        result, _ = self.draw(os.path.join(CASES, "rows_bad_length"), "length")
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn("w = '2x' is not a length", result.stderr)

    def test_missing_schematic_fails(self):
        result, _ = self.draw(os.path.join(self.folder.name, "absent"), "absent")
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn("no such netlist", result.stderr)

    def drawn_with(self, name, card):
        """The block's rows drawn with MD's card replaced, as a dict of manifest entries by cell"""
        result, out = self.draw(self.block_copy(name, card), f"{name}_rows")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return {entry["cell"]: entry for entry in area.manifest(out)}, out

    def test_group_without_a_common_finger_is_left_out(self):
        # MD of 2.6 um shares only 0.2 um fingers with 8 and 4 um
        entries, out = self.drawn_with("md_2p6", "XMD OUT OUT SOUT VSS sg13_lv_nmos w=2.6u l=2u ng=2")
        self.assertEqual(entries["subtractor_nmd"]["kind"], "left")
        self.assertIn("aitbias::mos_row: w = 0.2 is under 0.3 um", entries["subtractor_nmd"]["note"])
        self.assertFalse(os.path.exists(os.path.join(out, "subtractor_nmd.gds")))

    def test_group_of_a_continued_card_is_drawn(self):
        # MD of 4 um on a continuation line: 4, 2 and 2 fingers of 2 um about one centre
        entries, out = self.drawn_with("md_4", "XMD OUT OUT SOUT VSS sg13_lv_nmos\n+ w=4u l=2u ng=2")
        self.assertEqual(entries["subtractor_nmd"]["kind"], "group")
        self.assertIn("w 2 pattern DDAACBBCAADD", entries["subtractor_nmd"]["note"])
        self.assertIn("ratio {1 4} w 5.2 units 2", entries["output_mirror"]["note"])
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(area.main(["rows", out]), 0)
        self.assertIn("devices as drawn: ", printed.getvalue())


if __name__ == "__main__":
    unittest.main()
