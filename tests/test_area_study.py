import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "area")
sys.path.insert(0, os.path.join(HERE, "..", "bench", "iref", "study"))
sys.path.insert(0, os.path.join(HERE, "cases"))

import area  # noqa: E402
import drawing  # noqa: E402
import layer_table  # noqa: E402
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


if __name__ == "__main__":
    unittest.main()
