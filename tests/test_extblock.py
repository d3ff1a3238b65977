import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
STEP = os.path.join(HERE, "..", "lib", "extblock.py")
sys.path.insert(0, os.path.join(HERE, "cases"))

import extblock_layouts as layouts  # noqa: E402
from drawing import EXTBLOCK  # noqa: E402
from layout_command import ScratchFolder  # noqa: E402


def boxes(path, layer, cell="TOP"):
    layout = db.Layout()
    layout.read(path)
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(layout.cell(cell).begin_shapes_rec(index)).merged()
    return sorted(tuple(round(value * layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top))
                  for box in (polygon.bbox() for polygon in region.each()))


def local_boxes(path, layer, cell):
    layout = db.Layout()
    layout.read(path)
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return sorted(tuple(round(value * layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top))
                  for box in (shape.bbox() for shape in layout.cell(cell).shapes(index).each()))


def unit_block(x, y):
    return (round(x - 0.18, 3), round(y - 0.61, 3), round(x + 0.68, 3), round(y + 2.61, 3))


class ExtBlockStep(ScratchFolder):

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def run_step(self, case, *options):
        folder = tempfile.mkdtemp(dir=self.folder.name)
        source = os.path.join(folder, f"{case.__name__}.gds")
        case(source)
        target = os.path.join(folder, "out", f"{case.__name__}.gds")
        return source, target, self.run_on(source, target, *options)

    def run_on(self, source, target, *options):
        return subprocess.run([sys.executable, STEP, source, target, *options],
                              capture_output=True, text=True)

    def assert_fails(self, result, target, message):
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn(message, result.stderr)
        self.assertEqual(result.stdout, "")
        self.assertFalse(os.path.exists(target), "a failed step left a target behind")

    # BODIES

    def test_body_gets_extblock(self):
        source, target, result = self.run_step(layouts.one_rppd)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("TOP: 1 EXTBlock shapes added", result.stdout)
        self.assertEqual(boxes(source, EXTBLOCK), [])
        self.assertEqual(boxes(target, EXTBLOCK), [unit_block(0, 0)])

    def test_other_layers_kept(self):
        source, target, result = self.run_step(layouts.one_rppd)
        self.assertEqual(result.returncode, 0, result.stderr)
        for layer in (layouts.ACTIV, layouts.GATPOLY, layouts.CONT, layouts.METAL1, layouts.PSD,
                      layouts.SALBLOCK, layouts.HEATRES, layouts.POLYRES):
            with self.subTest(layer=layer):
                self.assertEqual(boxes(target, layer), boxes(source, layer))

    def test_hierarchy(self):
        _, target, result = self.run_step(layouts.hierarchy)
        self.assertEqual(result.returncode, 0, result.stderr)
        turned = [(7.39, -0.18, 10.61, 0.68), (7.39, 19.82, 10.61, 20.68)]
        self.assertEqual(boxes(target, EXTBLOCK), sorted([unit_block(0, 0), unit_block(0, 20)] + turned))

    def test_block_in_the_cell_of_its_body(self):
        _, target, result = self.run_step(layouts.hierarchy)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(local_boxes(target, EXTBLOCK, "UNIT"), [unit_block(0, 0)])
        self.assertEqual(local_boxes(target, EXTBLOCK, "MIDDLE"), [])
        self.assertEqual(local_boxes(target, EXTBLOCK, "TOP"), [])

    def test_layers_split_over_cells(self):
        _, target, result = self.run_step(layouts.split_layers)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(local_boxes(target, EXTBLOCK, "UNIT"), [])
        self.assertEqual(boxes(target, EXTBLOCK), [unit_block(3, 0)])

    def test_close_cells_merge(self):
        _, target, result = self.run_step(layouts.cells_just_under_space)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(local_boxes(target, EXTBLOCK, "UNIT"), [unit_block(0, 0)])
        self.assertEqual(boxes(target, EXTBLOCK), [(-0.18, -0.61, 1.845, 2.61)])

    def test_spaced_cells_stay_apart(self):
        _, target, result = self.run_step(layouts.cells_just_over_space)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(local_boxes(target, EXTBLOCK, "TOP"), [])
        self.assertEqual(boxes(target, EXTBLOCK), [unit_block(0, 0), unit_block(1.175, 0)])

    def test_close_neighbours_merge(self):
        _, target, result = self.run_step(layouts.pair_just_under_space)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(boxes(target, EXTBLOCK), [(-0.18, -0.61, 1.845, 2.61)])

    def test_spaced_neighbours_stay_apart(self):
        _, target, result = self.run_step(layouts.pair_just_over_space)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(boxes(target, EXTBLOCK), [unit_block(0, 0), unit_block(1.175, 0)])

    # NO RPPD

    def assert_unchanged(self, case):
        source, target, result = self.run_step(case)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("TOP: 0 EXTBlock shapes added", result.stdout)
        with open(source, "rb") as before, open(target, "rb") as after:
            self.assertEqual(before.read(), after.read())

    def test_mos_only_unchanged(self):
        self.assert_unchanged(layouts.mos_only)

    def test_rhigh_unchanged(self):
        self.assert_unchanged(layouts.rhigh_only)

    def test_rsil_unchanged(self):
        self.assert_unchanged(layouts.rsil_only)

    # TOP CELL

    def test_named_cell(self):
        _, target, result = self.run_step(layouts.two_top_cells, "--cell", "FIRST")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(boxes(target, EXTBLOCK, "FIRST"), [unit_block(0, 0)])

    def test_several_top_cells(self):
        _, target, result = self.run_step(layouts.two_top_cells)
        self.assert_fails(result, target, "need exactly one top cell")

    def test_missing_cell(self):
        _, target, result = self.run_step(layouts.one_rppd, "--cell", "MISSING")
        self.assert_fails(result, target, "no cell MISSING")

    # UNREADABLE INPUT

    def test_missing_file(self):
        target = self.path("absent.out.gds")
        self.assert_fails(self.run_on(self.path("absent.gds"), target), target, "no such file")

    def test_garbled_file(self):
        _, target, result = self.run_step(layouts.garbled)
        self.assert_fails(result, target, "not a GDSII file")

    def test_truncated_file(self):
        _, target, result = self.run_step(layouts.truncated)
        self.assert_fails(result, target, "cannot read")


if __name__ == "__main__":
    unittest.main()
