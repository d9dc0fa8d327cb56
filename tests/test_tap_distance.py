import importlib.util
import math
import pathlib
import tempfile
import unittest

import klayout.db as db

SCRIPT = pathlib.Path(__file__).parent.parent / "scripts" / "tap_distance.py"

spec = importlib.util.spec_from_file_location("tap_distance", SCRIPT)
tap_distance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tap_distance)


def write_gds(path, shapes):
    """shapes: (layer, datatype, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("block")
    for layer, datatype, *box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))


class TapDistanceTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_straight_distance(self):
        path = self.root / "straight.gds"
        write_gds(path, [(65, 44, 0, 0, 1, 1), (65, 20, 4, 0, 5, 1)])
        distance, x, y = tap_distance.farthest(path)
        self.assertAlmostEqual(distance, 4.0, delta=0.05)
        self.assertAlmostEqual(x, 5.0, delta=0.05)

    def test_corner_distance(self):
        path = self.root / "corner.gds"
        write_gds(path, [(65, 44, 0, 0, 1, 1), (65, 20, 4, 4, 5, 5), (65, 20, 1.5, 0, 2, 1)])
        distance, _, _ = tap_distance.farthest(path)
        self.assertAlmostEqual(distance, 4 * math.sqrt(2), delta=0.05)

    def test_nearest_of_two_taps(self):
        path = self.root / "two.gds"
        write_gds(path, [(65, 44, 0, 0, 1, 1), (65, 44, 9, 0, 10, 1), (65, 20, 2, 0, 8, 1)])
        distance, _, _ = tap_distance.farthest(path)
        self.assertAlmostEqual(distance, 4.0, delta=0.05)

    def test_well_diffusion_counts_only_well_taps(self):
        path = self.root / "wells.gds"
        write_gds(path, [(64, 20, 3, -1, 12, 2), (65, 44, 0, 0, 1, 1), (65, 20, 4, 0, 5, 1),
                         (65, 44, 10, 0, 11, 1)])
        # the substrate tap at x = 1 is nearer, but the well's own tap lies 6 um from x = 4
        distance, x, _ = tap_distance.farthest(path)
        self.assertAlmostEqual(distance, 6.0, delta=0.05)
        self.assertAlmostEqual(x, 4.0, delta=0.05)

    def test_substrate_diffusion_ignores_well_taps(self):
        path = self.root / "substrate.gds"
        write_gds(path, [(64, 20, -1, -1, 2, 2), (65, 44, 0, 0, 1, 1), (65, 20, 3, 0, 4, 1),
                         (65, 44, 9, 0, 10, 1), (65, 20, -0.5, 1.2, 0.5, 1.5)])
        # the tap at x = 0 sits in the well, so the substrate diffusion's tap is 6 um from x = 3
        distance, x, _ = tap_distance.farthest(path)
        self.assertAlmostEqual(distance, 6.0, delta=0.05)
        self.assertAlmostEqual(x, 3.0, delta=0.05)

    def test_well_without_well_tap_fails(self):
        path = self.root / "no_well_tap.gds"
        write_gds(path, [(64, 20, 3, -1, 6, 2), (65, 44, 0, 0, 1, 1), (65, 20, 4, 0, 5, 1)])
        with self.assertRaises(tap_distance.LayoutError):
            tap_distance.farthest(path)

    def test_limit_sets_status(self):
        path = self.root / "far.gds"
        write_gds(path, [(65, 44, 0, 0, 1, 1), (65, 20, 7, 0, 8, 1)])
        self.assertEqual(tap_distance.main([str(path)]), 1)
        self.assertEqual(tap_distance.main([str(path), "--limit", "7.5"]), 0)

    def test_no_tap_fails(self):
        path = self.root / "untapped.gds"
        write_gds(path, [(65, 20, 0, 0, 1, 1)])
        with self.assertRaises(tap_distance.LayoutError):
            tap_distance.farthest(path)
        self.assertEqual(tap_distance.main([str(path)]), 1)

    def test_no_diffusion_fails(self):
        path = self.root / "taps_only.gds"
        write_gds(path, [(65, 44, 0, 0, 1, 1)])
        self.assertEqual(tap_distance.main([str(path)]), 1)

    def test_missing_file_fails(self):
        self.assertEqual(tap_distance.main([str(self.root / "none.gds")]), 1)

    def test_unreadable_file_fails(self):
        path = self.root / "garbled.gds"
        path.write_bytes(b"\xff\xfe not a layout")
        self.assertEqual(tap_distance.main([str(path)]), 1)


if __name__ == "__main__":
    unittest.main()
