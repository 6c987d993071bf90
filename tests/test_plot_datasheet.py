"""Datasheet plot tests"""

import io
import math
import pathlib
import shutil
import struct
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "plot_datasheet.py"
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet as plots  # noqa: E402
from heron_measure import MeasureError  # noqa: E402


def png_size(path):
    data = path.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise AssertionError(f"{path} is not a PNG")
    return struct.unpack(">II", data[16:24])


def write_table(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))


def powerdown_rows():
    """PD high from 5 to 45 us, VREF and the supply current falling and coming back."""
    rows = []
    for step in range(551):
        time = 0.2e-6 * step
        down = 5e-6 <= time < 45e-6
        vref = 0.0 if down else 1.2 * (1 - math.exp(-(time - 45e-6) / 3e-6)) if time >= 45e-6 else 1.2
        rows.append((time, vref, 1.2 if down else 0.0, 4e-8 if down else 1.1e-4))
    return rows


def write_runs(runs):
    """A run folder with a plausible table for every plot."""
    temps = [-40 + 5 * step for step in range(34)]
    freqs = [10 * 10 ** (step / 20) for step in range(101)]
    for corner, offset in zip(plots.CORNERS, (0, -4e-4, 3e-4)):
        write_table(runs / "tc" / f"{corner}_temp_27" / "tc.txt",
                    [(temp, 1.2 + offset - 2e-8 * (temp - 40) ** 2) for temp in temps])
        write_table(runs / "tc2" / f"{corner}_temp_27" / "tc.txt",
                    [(temp, 1.2005 + offset / 4 - 1e-7 * (temp - 42) ** 2) for temp in temps])
        write_table(runs / "psrr" / corner / "psrr.txt",
                    [(freq, 70 - 20 * math.log10(1 + freq / 3e3)) for freq in freqs])
    write_table(runs / "startup" / "tt" / "startup.txt",
                [(1e-7 * step, 1.2 * (1 - math.exp(-step / 80)), min(3.3, 3.3e-2 * step))
                 for step in range(1001)])
    write_table(runs / "powerdown" / "tt" / "powerdown.txt", powerdown_rows())
    write_table(runs / "noise" / "tt" / "noise.txt",
                [(freq, 1e-7 * math.sqrt(1 + 1e3 / freq)) for freq in freqs[:81]])
    target = runs / "model" / "tt" / "model_codes.txt"
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "model_codes.txt", target)


def run_main(argv):
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        status = plots.main(argv)
    return status, output.getvalue(), errors.getvalue()


class ReadTest(unittest.TestCase):

    def test_model_codes(self):
        codes, transistors, model = plots.read_codes(CASES / "model_codes.txt")
        self.assertEqual(codes, list(range(32)))
        self.assertAlmostEqual(transistors[0], 1.1601, delta=1e-9)
        self.assertAlmostEqual(transistors[16], 1.2001, delta=1e-9)
        self.assertAlmostEqual(model[16], 1.2, delta=1e-9)
        self.assertAlmostEqual(model[31], 1.2375, delta=1e-9)

    def test_model_codes_with_repeated_scale(self):
        self.assertEqual(plots.read_codes(CASES / "model_codes_repeated_scale.txt"),
                         plots.read_codes(CASES / "model_codes.txt"))

    def test_print_table(self):
        temps, (vref,) = plots.read_curves(CASES / "tc_print.txt", 1)
        self.assertEqual(len(temps), 166)
        self.assertEqual((temps[0], temps[-1]), (-40, 125))
        self.assertAlmostEqual(vref[67], 1.2, delta=1e-9)
        self.assertAlmostEqual(vref[0], 1.205387, delta=1e-9)

    def test_repeated_scale_point_is_kept(self):
        # The TC bench joins its two sweeps at 27 C, so that temperature comes twice
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "tc.txt"
            write_table(path, [(-40, 1.199), (27, 1.2), (27, 1.2), (125, 1.1995)])
            temps, (vref,) = plots.read_curves(path, 1)
        self.assertEqual(temps, [-40, 27, 27, 125])
        self.assertEqual(vref[-1], 1.1995)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(MeasureError, "cannot read"):
            plots.read_codes(CASES / "no_such_table.txt")

    def test_garbled_file_fails(self):
        with self.assertRaisesRegex(MeasureError, "not a number"):
            plots.read_curves(CASES / "garbled.txt", 1)

    def test_empty_file_fails(self):
        with self.assertRaisesRegex(MeasureError, "no data rows"):
            plots.read_curves(CASES / "empty.txt", 1)

    def test_wrong_column_count_fails(self):
        with self.assertRaisesRegex(MeasureError, "3 columns"):
            plots.read_curves(CASES / "model_codes.txt", 1)
        with self.assertRaisesRegex(MeasureError, "2 columns"):
            plots.read_codes(CASES / "tc_five.txt")

    def test_falling_scale_fails(self):
        with self.assertRaisesRegex(MeasureError, "falls at row 2"):
            plots.read_curves(CASES / "tc_five_reversed.txt", 1)

    def test_scale_not_repeated_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "model_codes.txt"
            write_table(path, [(code, 1.2, code + 1, 1.2) for code in range(4)])
            with self.assertRaisesRegex(MeasureError, "column 3"):
                plots.read_codes(path)

    def test_bad_codes_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "model_codes.txt"
            for rows, message in (([(0, 1.16, 1.16), (1.5, 1.17, 1.17)], "1.5 is not a trim code"),
                                  ([(31, 1.23, 1.23), (32, 1.24, 1.24)], "32 is not a trim code"),
                                  ([(3, 1.16, 1.16), (3, 1.17, 1.17)], "given twice")):
                write_table(path, rows)
                with self.subTest(message=message), self.assertRaisesRegex(MeasureError, message):
                    plots.read_codes(path)

    def test_spectrum_needs_positive_values(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "noise.txt"
            write_table(path, [(0, 1e-7), (10, 1e-7)])
            with self.assertRaisesRegex(MeasureError, "frequency 0"):
                plots.read_spectrum(path)
            write_table(path, [(10, 1e-7), (20, -1e-7)])
            self.assertEqual(plots.read_spectrum(path)[1][1], -1e-7)
            with self.assertRaisesRegex(MeasureError, "log axis"):
                plots.read_spectrum(path, log_values=True)


class PlotTest(unittest.TestCase):

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.runs = self.folder / "spec"
        self.out = self.folder / "plots"
        self.runs.mkdir()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def check_png(self, path):
        self.assertEqual(png_size(path), (600, 350))
        self.assertLess(path.stat().st_size, 60 * 1024)

    def test_code_plot(self):
        target = self.runs / "model" / "tt" / "model_codes.txt"
        target.parent.mkdir(parents=True)
        shutil.copy(CASES / "model_codes.txt", target)
        status, output, errors = run_main(["--runs", str(self.runs), "--only", "codes", str(self.out)])
        self.assertEqual(status, 0, errors)
        self.assertIn("wrote", output)
        self.assertEqual(sorted(path.name for path in self.out.iterdir()), ["vref_code.png"])
        self.check_png(self.out / "vref_code.png")

    def test_every_plot(self):
        write_runs(self.runs)
        status, output, errors = run_main(["--runs", str(self.runs), str(self.out)])
        self.assertEqual(status, 0, errors)
        self.assertIn("7 written", output)
        names = sorted(path.name for path in self.out.iterdir())
        self.assertEqual(names, ["noise.png", "powerdown.png", "psrr.png", "startup.png", "vref_code.png",
                                 "vref_temperature.png", "vref_temperature_two_trims.png"])
        for name in names:
            with self.subTest(name=name):
                self.check_png(self.out / name)

    def test_missing_table_fails_and_others_are_written(self):
        write_runs(self.runs)
        (self.runs / "psrr" / "ff_hot" / "psrr.txt").unlink()
        status, _, errors = run_main(["--runs", str(self.runs), str(self.out)])
        self.assertEqual(status, 1)
        self.assertIn("ff_hot/psrr.txt: cannot read", errors)
        self.assertIn("1 of 7 not made (psrr)", errors)
        self.assertFalse((self.out / "psrr.png").exists())
        self.assertTrue((self.out / "noise.png").exists())

    def test_two_trims_plot(self):
        # The sweep joins its halves at 27 C, so that point comes twice
        grid = [-40 + 6.7 * step for step in range(11)] + [27 + 7 * step for step in range(15)]
        for corner, offset in zip(plots.CORNERS, (0, -1e-3, 8e-4)):
            write_table(self.runs / "tc2" / f"{corner}_temp_27" / "tc.txt",
                        [(temp, 1.2 + offset - 1e-7 * (temp - 42) ** 2) for temp in grid])
        status, output, errors = run_main(["--runs", str(self.runs), "--only", "tc2", str(self.out)])
        self.assertEqual(status, 0, errors)
        self.assertEqual(sorted(path.name for path in self.out.iterdir()), ["vref_temperature_two_trims.png"])
        self.check_png(self.out / "vref_temperature_two_trims.png")

    def test_two_trims_corner_missing_fails(self):
        write_runs(self.runs)
        (self.runs / "tc2" / "ss_cold_temp_27" / "tc.txt").unlink()
        status, _, errors = run_main(["--runs", str(self.runs), "--only", "tc2", str(self.out)])
        self.assertEqual(status, 1)
        self.assertIn("ss_cold_temp_27/tc.txt: cannot read", errors)
        self.assertFalse((self.out / "vref_temperature_two_trims.png").exists())

    def test_powerdown_with_negative_current(self):
        rows = powerdown_rows()
        rows[25] = rows[25][:3] + (-2e-6,)
        write_table(self.runs / "powerdown" / "tt" / "powerdown.txt", rows)
        status, _, errors = run_main(["--runs", str(self.runs), "--only", "powerdown", str(self.out)])
        self.assertEqual(status, 0, errors)
        self.check_png(self.out / "powerdown.png")

    def test_powerdown_needs_three_curves(self):
        write_table(self.runs / "powerdown" / "tt" / "powerdown.txt",
                    [row[:3] for row in powerdown_rows()])
        status, _, errors = run_main(["--runs", str(self.runs), "--only", "powerdown", str(self.out)])
        self.assertEqual(status, 1)
        self.assertIn("expected a scale and 3 curves", errors)

    def test_garbled_table_fails(self):
        write_runs(self.runs)
        shutil.copy(CASES / "garbled.txt", self.runs / "noise" / "tt" / "noise.txt")
        status, _, errors = run_main(["--runs", str(self.runs), "--only", "noise", str(self.out)])
        self.assertEqual(status, 1)
        self.assertIn("not a number", errors)
        self.assertFalse((self.out / "noise.png").exists())

    def test_command_without_runs_fails(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "--runs", str(self.folder / "none"), str(self.out)],
                                capture_output=True, text=True, check=False)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no such folder", result.stderr)


if __name__ == "__main__":
    unittest.main()
