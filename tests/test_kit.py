"""Layout kit tests"""

import pathlib
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import kit  # noqa: E402


class NpnLoaderTest(unittest.TestCase):

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.directory.cleanup()

    def test_npn13g2(self):
        print(f"  npn13G2 from {kit.PRIMITIVES}", flush=True)
        layout = db.Layout()
        cell = kit.load_npn13g2(layout)
        self.assertEqual(cell.name, "npn13G2")
        self.assertFalse(cell.bbox().empty())
        self.assertGreater(cell.dbbox().width(), 0)
        self.assertGreater(cell.dbbox().height(), 0)

    def test_loaded_once(self):
        print("  npn13G2 loaded twice", flush=True)
        layout = db.Layout()
        first = kit.load_npn13g2(layout)
        cells = layout.cells()
        self.assertEqual(kit.load_npn13g2(layout).cell_index(), first.cell_index())
        self.assertEqual(layout.cells(), cells)

    def test_missing_gds(self):
        print("  missing GDS", flush=True)
        path = pathlib.Path(self.directory.name) / "absent.gds"
        layout = db.Layout()
        with self.assertRaises(FileNotFoundError) as raised:
            kit.load_npn13g2(layout, str(path))
        self.assertIn(str(path), str(raised.exception))
        self.assertEqual(layout.cells(), 0)

    def test_gds_without_npn13g2(self):
        print("  GDS without npn13G2", flush=True)
        other = db.Layout()
        other.create_cell("TOP")
        path = pathlib.Path(self.directory.name) / "other.gds"
        other.write(str(path))
        with self.assertRaises(LookupError) as raised:
            kit.load_npn13g2(db.Layout(), str(path))
        self.assertIn("npn13G2", str(raised.exception))


if __name__ == "__main__":
    unittest.main()
