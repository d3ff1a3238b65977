import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "lib"))
import layer_table  # noqa: E402

ENTRY = "<properties><name>{name}</name><source>{source}</source></properties>"


def write(folder, text):
    path = Path(folder) / "layers.lyp"
    path.write_text(text)
    return str(path)


def table_text(*entries):
    return "<?xml version=\"1.0\"?>\n<layer-properties>" + "".join(
        ENTRY.format(name=name, source=source) for name, source in entries) + "</layer-properties>\n"


class LayerTableTest(unittest.TestCase):

    def test_kit_table_reads(self):
        table = layer_table.read()
        self.assertEqual(layer_table.layer(table, "Activ"), (1, 0))
        self.assertEqual(layer_table.layer(table, "pSD"), (14, 0))
        self.assertEqual(layer_table.layer(table, "NWell"), (31, 0))
        self.assertEqual(layer_table.layer(table, "TopMetal2"), (134, 0))
        self.assertEqual(layer_table.layer(table, "Metal1", "pin"), (8, 2))

    def test_own_table_reads(self):
        with tempfile.TemporaryDirectory() as folder:
            table = layer_table.read(write(folder, table_text(("Metal1.drawing", "8/0"), ("Metal2.drawing", "10/0"))))
        self.assertEqual(table, {"Metal1.drawing": (8, 0), "Metal2.drawing": (10, 0)})

    def check_fails(self, text, words):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(RuntimeError, words):
                layer_table.read(write(folder, text))

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(RuntimeError, "no layer table"):
                layer_table.read(os.path.join(folder, "absent.lyp"))

    def test_unclosed_xml_fails(self):
        self.check_fails(table_text(("Metal1.drawing", "8/0"))[:-30], "does not parse")

    def test_other_xml_fails(self):
        self.check_fails("<?xml version=\"1.0\"?>\n<technology/>\n", "not a KLayout layer properties file")

    def test_garbled_source_fails(self):
        self.check_fails(table_text(("Metal1.drawing", "8/0"), ("Metal2.drawing", "ten/0")), "cannot read")

    def test_missing_source_fails(self):
        self.check_fails("<layer-properties><properties><name>Metal1.drawing</name></properties></layer-properties>",
                         "cannot read")

    def test_conflicting_entries_fail(self):
        self.check_fails(table_text(("Metal1.drawing", "8/0"), ("Metal1.drawing", "9/0")), "listed twice")

    def test_empty_table_fails(self):
        self.check_fails("<layer-properties></layer-properties>", "lists no layers")

    def test_absent_layer_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            table = layer_table.read(write(folder, table_text(("Metal1.drawing", "8/0"))))
        with self.assertRaisesRegex(RuntimeError, "no Activ.drawing"):
            layer_table.layer(table, "Activ")


if __name__ == "__main__":
    unittest.main()
