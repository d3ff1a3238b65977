import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "lib"))

import klayout.db as db  # noqa: E402

import gds_file  # noqa: E402

CELLS = ["nmirror_1_4_w1", "nmirror_1_4_w2", "ncascode_1_1_2_w1", "ncascode_1_1_2_w2",
         "pmirror_1_4_w1", "pmirror_1_4_w2", "rstring_20k", "rstring_50k", "iref"]
CUTS = {"Via1": (19, 0), "Via2": (29, 0)}
PITCH = 0.41  # cut 0.19 and space 0.22 of Via1 and Via2


def lone_cuts(path, cell):
    """Centres of the cuts of each via layer with no second cut one pitch away"""
    layout, top = gds_file.load(path, cell)
    found = {}
    for name, (layer, datatype) in CUTS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            found[name] = []
            continue
        region = db.Region(top.begin_shapes_rec(index))
        if region.is_empty():
            found[name] = []
            continue
        centres = [box.center() for box in (polygon.bbox() for polygon in region.each())]
        step = int(round(PITCH / layout.dbu))
        places = {(point.x, point.y) for point in centres}
        lone = []
        for point in centres:
            partners = [(point.x + dx, point.y + dy)
                        for dx, dy in ((step, 0), (-step, 0), (0, step), (0, -step))]
            if not any(partner in places for partner in partners):
                lone.append((point.x * layout.dbu, point.y * layout.dbu))
        found[name] = lone
    return found


def cut_count(path, cell, name):
    layout, top = gds_file.load(path, cell)
    index = layout.find_layer(*CUTS[name])
    return 0 if index is None else db.Region(top.begin_shapes_rec(index)).count()


class Landings(unittest.TestCase):

    def test_every_via_lands_with_two_cuts(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                path = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
                found = lone_cuts(path, cell)
                self.assertEqual(found, {name: [] for name in CUTS})
                self.assertGreater(cut_count(path, cell, "Via1"), 10)

    def test_a_lone_cut_is_found(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("lone")
        via1 = layout.layer(19, 0)
        top.shapes(via1).insert(db.DBox(0, 0, 0.19, 0.19))
        top.shapes(via1).insert(db.DBox(2, 0, 2.19, 0.19))
        top.shapes(via1).insert(db.DBox(2.41, 0, 2.60, 0.19))
        path = os.path.join(self.tmp(), "lone.gds")
        layout.write(path)
        found = lone_cuts(path, "lone")
        self.assertEqual(len(found["Via1"]), 1)
        self.assertAlmostEqual(found["Via1"][0][0], 0.095, places=3)

    def test_a_missing_layout_fails(self):
        with self.assertRaises(RuntimeError):
            lone_cuts(os.path.join(self.tmp(), "none.gds"), "none")

    def tmp(self):
        import tempfile
        if not hasattr(self, "_folder"):
            self._folder = tempfile.TemporaryDirectory()
            self.addCleanup(self._folder.cleanup)
        return self._folder.name


if __name__ == "__main__":
    unittest.main()
