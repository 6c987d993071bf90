"""Record script tests"""

import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import heron_measure as measure  # noqa: E402
import records  # noqa: E402

LOG = """
Circuit: * run at tt, 3.3 v, 27 c
opcheck: VREF 1.19949 V, start-up current 3.5e-32 A
No. of Data Rows : 101
psrr_db = 61.6208
Note: Simulation executed from .control section
ugf_hz = 8.1e5
"""


class FiguresFromLogTest(unittest.TestCase):

    def test_known_log(self):
        figures = measure.figures_from_log(LOG)
        self.assertEqual(figures, {"psrr_db": 61.6208, "ugf_hz": 8.1e5})

    def test_prose_with_equals_is_not_a_figure(self):
        self.assertEqual(measure.figures_from_log("VREF ends 2 mV = too far\n"), {})

    def test_garbled_value_fails(self):
        for text in ("psrr_db = 6l.2\n", "tc_ppm = nan\n"):
            with self.subTest(text=text), self.assertRaises(measure.MeasureError):
                measure.figures_from_log(text)


class BenchFiguresTest(unittest.TestCase):

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def test_deck_and_post_script_together(self):
        (self.folder / "run.log").write_text(LOG)
        (self.folder / "post.log").write_text("pm_deg = 72.5\n")
        figures, reason = records.bench_figures(self.folder)
        self.assertEqual(reason, "")
        self.assertEqual(figures, {"psrr_db": 61.6208, "ugf_hz": 8.1e5, "pm_deg": 72.5})

    def test_reason_when_nothing_printed(self):
        self.assertEqual(records.bench_figures(self.folder), ({}, "no log"))
        (self.folder / "run.log").write_text("opcheck: operating point out of bounds, no figure\n")
        figures, reason = records.bench_figures(self.folder)
        self.assertEqual(figures, {})
        self.assertIn("no figure", reason)


class SummaryTest(unittest.TestCase):

    def test_known_answer(self):
        stats = records.summary([1.0, 2.0, 3.0, 4.0])
        self.assertAlmostEqual(stats["mean"], 2.5, places=12)
        self.assertAlmostEqual(stats["sigma"], 1.2909944487358056, places=12)
        self.assertEqual(stats["least"], 1.0)
        self.assertEqual(stats["greatest"], 4.0)

    def test_extremes_in_both_orders(self):
        for values in ([12.0, 55.5, 30.0], [30.0, 55.5, 12.0]):
            with self.subTest(values=values):
                stats = records.summary(values)
                self.assertEqual(stats["greatest"], 55.5)
                self.assertEqual(stats["least"], 12.0)

    def test_bad_inputs_fail(self):
        for values in ([], [1.0], [1.0, float("nan")], [float("inf"), 1.0]):
            with self.subTest(values=values), self.assertRaises(measure.MeasureError):
                records.summary(values)


class MismatchRowsTest(unittest.TestCase):

    def setUp(self):
        self.spec = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.spec)

    def sample(self, number, codes_case, log):
        folder = self.spec / "tc" / f"tt_temp_27_sample_{number}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / codes_case, folder / "codes.txt")
        (folder / "command.log").write_text(log)

    def test_samples_in_number_order(self):
        self.sample(10, "dac_high_step.txt", "tc: search picks code 16\ncode = 16\ntc_ppm = 41.5\n")
        self.sample(2, "dac_wrdata.txt", "tc_ppm = 7.25\n")
        rows = records.mismatch_rows(self.spec)
        self.assertEqual([number for number, _, _ in rows], [2, 10])
        self.assertEqual(rows[0][1]["tc_ppm"], 7.25)
        self.assertEqual(rows[1][1]["tc_ppm"], 41.5)
        self.assertAlmostEqual(rows[0][1]["vref0"], 1.16, places=9)
        self.assertAlmostEqual(rows[0][1]["vref31"], 1.2375, places=9)
        self.assertEqual(rows[0][1]["code"], 16)

    def test_sample_without_tc_is_listed(self):
        self.sample(1, "dac_wrdata.txt", "opcheck: operating point out of bounds, no figure\n")
        self.sample(3, "repeated_value.txt", "tc_ppm = 7.25\n")
        rows = records.mismatch_rows(self.spec)
        self.assertIsNone(rows[0][1])
        self.assertIn("tc_ppm", rows[0][2])
        self.assertIsNone(rows[1][1])
        self.assertIn("same value", rows[1][2])

    def two_trim_sample(self, number, log):
        folder = self.spec / "tc2" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log)

    def test_two_trim_samples(self):
        self.two_trim_sample(7, "tc_code = 9\ncode = 21\ntc_ppm = 12.5\nband_mv = 2.25\nzero_slope_c = 38.5\n")
        self.two_trim_sample(3, "tc_code = 20\ncode = 11\ntc_ppm = 4.75\nband_mv = 1.5\nzero_slope_c = 47\n")
        rows = records.mismatch_rows(self.spec, "tc2/tt*_sample_*", records.two_trim_row)
        self.assertEqual([number for number, _, _ in rows], [3, 7])
        self.assertEqual(rows[0][1], {"tc_code": 20, "code": 11, "tc_ppm": 4.75, "band_mv": 1.5,
                                      "zero_slope_c": 47})
        self.assertEqual(rows[1][1]["band_mv"], 2.25)

    def test_two_trim_sample_without_band_is_listed(self):
        self.two_trim_sample(1, "tc_code = 9\ncode = 21\ntc_ppm = 12.5\nzero_slope_c = 38.5\n")
        rows = records.mismatch_rows(self.spec, "tc2/tt*_sample_*", records.two_trim_row)
        self.assertIsNone(rows[0][1])
        self.assertIn("band_mv", rows[0][2])

    def test_no_samples_fails(self):
        with self.assertRaises(measure.MeasureError):
            records.mismatch_rows(self.spec)


if __name__ == "__main__":
    unittest.main(verbosity=2)
