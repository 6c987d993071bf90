"""Model fit tests"""

import importlib.util
import math
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import heron_measure as measure  # noqa: E402
import heron_model as model  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

PARAMS = {"VG0": 1.05, "VBE0": 0.63, "ETA": 1.4, "VPTAT0": 0.41, "KPTAT": 1.6e-4, "TNF": model.TNF,
          "RTOT": 550.0, "RB": 465.0, "KVDD": -4e-5, "VDD0": 3.3}

# The tap law of the tables tccodes_law*.txt, VREF at gain code 16 and 27 C
TAPS = dict(PARAMS, TCR0=470.0, NRATIO=8.0)
TEMPS = [-40.0 + 5.0 * step for step in range(34)]
SUPPLIES = [2.7 + 0.1 * step for step in range(10)]
CODES = list(range(32))


def one_over_x(vb_rtot=576.0, rb=465.0):
    return [vb_rtot / (rb + 31 - code) for code in CODES]


def vbe_curve(params=PARAMS):
    return [model.nf_factor(temp) * model.vbe_at(params, temp) for temp in TEMPS]


class DividerFitTest(unittest.TestCase):

    def test_known_table(self):
        print("model: 1/x table with RB 465 and VB RTOT 576", flush=True)
        fit = model.fit_divider(CODES, one_over_x())
        self.assertAlmostEqual(fit["RB"], 465.0, places=6)
        self.assertAlmostEqual(fit["VB_RTOT"], 576.0, places=6)

    def test_reversed_code_order(self):
        fit = model.fit_divider(CODES[::-1], one_over_x()[::-1])
        self.assertAlmostEqual(fit["RB"], 465.0, places=6)
        self.assertAlmostEqual(fit["VB_RTOT"], 576.0, places=6)

    def test_values_against_reversed_codes_fail(self):
        with self.assertRaises(measure.MeasureError):
            model.fit_divider(CODES[::-1], one_over_x())

    def test_other_table_gives_other_fit(self):
        fit = model.fit_divider(CODES, one_over_x(vb_rtot=2 * 576.0, rb=232.5))
        self.assertAlmostEqual(fit["RB"], 232.5, places=6)
        self.assertAlmostEqual(fit["VB_RTOT"], 1152.0, places=5)

    def test_missing_code_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.fit_divider(CODES[:-1], one_over_x()[:-1])

    def test_repeated_code_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.fit_divider(CODES[:-1] + [30], one_over_x())

    def test_nan_fails(self):
        values = one_over_x()
        values[7] = math.nan
        with self.assertRaises(measure.MeasureError):
            model.fit_divider(CODES, values)

    def test_line_error_of_known_bend(self):
        print("model: straight-line error of a bent three-point table", flush=True)
        self.assertAlmostEqual(model.line_error_mv([0, 1, 2], [0.0, 0.0, 1e-3]), 1 / 3, places=9)
        self.assertAlmostEqual(model.line_error_mv([2, 1, 0], [1e-3, 0.0, 0.0]), 1 / 3, places=9)

    def test_line_error_of_line_is_zero(self):
        self.assertAlmostEqual(model.line_error_mv(CODES, [1.16 + 2.5e-3 * code for code in CODES]), 0.0, places=9)


class CoreFitTest(unittest.TestCase):

    def test_vbe_known_curve(self):
        print("model: VBE curve with VG0 1.05, VBE0 0.63 and ETA 1.4", flush=True)
        fit = model.fit_vbe(TEMPS, vbe_curve())
        self.assertAlmostEqual(fit["VG0"], 1.05, places=6)
        self.assertAlmostEqual(fit["VBE0"], 0.63, places=6)
        self.assertAlmostEqual(fit["ETA"], 1.4, places=4)

    def test_vbe_reversed_order(self):
        fit = model.fit_vbe(TEMPS[::-1], vbe_curve()[::-1])
        self.assertAlmostEqual(fit["ETA"], 1.4, places=4)

    def test_vbe_needs_three_temperatures(self):
        with self.assertRaises(measure.MeasureError):
            model.fit_vbe([27.0, 27.0, 80.0], [0.63, 0.63, 0.55])

    def test_ptat_known(self):
        print("model: PTAT term 0.41 V with a TC of 1.6e-4 per K", flush=True)
        vrefs = [model.model_vref(PARAMS, temp, 3.3, 16) for temp in TEMPS]
        nominal = model.model_vref(PARAMS, 27.0, 3.3, 16)
        vptat0, kptat = model.fit_ptat(PARAMS, TEMPS, vrefs, nominal)
        self.assertAlmostEqual(vptat0, 0.41, places=6)
        self.assertAlmostEqual(kptat, 1.6e-4, delta=1e-7)

    def test_ptat_doubled_is_seen(self):
        doubled = dict(PARAMS, VPTAT0=0.82)
        vrefs = [model.model_vref(doubled, temp, 3.3, 16) for temp in TEMPS]
        nominal = model.model_vref(doubled, 27.0, 3.3, 16)
        self.assertAlmostEqual(model.fit_ptat(PARAMS, TEMPS, vrefs, nominal)[0], 0.82, places=6)

    def test_ptat_bend_sign_both_orders(self):
        bent = dict(PARAMS, KPTAT=-3.2e-4)
        vrefs = [model.model_vref(bent, temp, 3.3, 16) for temp in TEMPS]
        nominal = model.model_vref(bent, 27.0, 3.3, 16)
        self.assertAlmostEqual(model.fit_ptat(PARAMS, TEMPS, vrefs, nominal)[1], -3.2e-4, delta=1e-7)
        self.assertAlmostEqual(model.fit_ptat(PARAMS, TEMPS[::-1], vrefs[::-1], nominal)[1], -3.2e-4,
                               delta=1e-7)

    def test_ptat_needs_three_temperatures(self):
        with self.assertRaises(measure.MeasureError):
            model.fit_ptat(PARAMS, [27.0, 27.0, 80.0], [1.2, 1.2, 1.201], 1.2)

    def test_supply_known_both_orders(self):
        vrefs = [1.2 * (1 - 4e-5 * (vdd - 3.3)) for vdd in SUPPLIES]
        self.assertAlmostEqual(model.fit_supply(SUPPLIES, vrefs, 3.3), -4e-5, places=10)
        self.assertAlmostEqual(model.fit_supply(SUPPLIES[::-1], vrefs[::-1], 3.3), -4e-5, places=10)

    def test_supply_needs_two_supplies(self):
        with self.assertRaises(measure.MeasureError):
            model.fit_supply([3.3, 3.3], [1.2, 1.2], 3.3)


class WholeFitTest(unittest.TestCase):

    def test_round_trip(self):
        print("model: whole fit on tables made by the model's equation", flush=True)
        code_vrefs = [model.model_vref(PARAMS, 27.0, 3.3, code) for code in CODES]
        temp_vrefs = [model.model_vref(PARAMS, temp, 3.3, 16) for temp in TEMPS]
        supply_vrefs = [model.model_vref(PARAMS, 27.0, vdd, 16) for vdd in SUPPLIES]
        fit = model.fit_model(CODES, code_vrefs, TEMPS, vbe_curve(), temp_vrefs, 16,
                              SUPPLIES, supply_vrefs, 3.3)
        for name in PARAMS:
            self.assertAlmostEqual(fit[name] / PARAMS[name], 1.0, places=5, msg=name)

    def test_icarus_model_matches_equation(self):
        print("model: Icarus run of the SystemVerilog model against its equation", flush=True)
        with tempfile.TemporaryDirectory() as work:
            sweeps = model_bench.run_model(pathlib.Path(work), TAPS, 27.0)
        for code, value in sweeps["code"]:
            self.assertAlmostEqual(value, model.model_vref(PARAMS, 27.0, 3.3, code), places=8)
        for temp, value in sweeps["temp"]:
            self.assertAlmostEqual(value, model.model_vref(PARAMS, temp, 3.3, 16), places=8)
        for vdd, value in sweeps["supply"]:
            self.assertAlmostEqual(value, model.model_vref(PARAMS, 27.0, vdd, 16), places=8)
        self.assertEqual([code for code, _ in sweeps["tc"]], CODES)
        for code, value in sweeps["tc"]:
            self.assertAlmostEqual(value, model.model_vref(TAPS, 27.0, 3.3, 16, code), places=8)


class TapFitTest(unittest.TestCase):

    def table(self, name):
        return measure.read_code_table(CASES / name)

    def test_known_table(self):
        print("model: TC law table with TCR0 470 at gain code 16", flush=True)
        fit = model.fit_tc(PARAMS, CODES, self.table("tccodes_law.txt"), 16, 27.0, 3.3)
        self.assertAlmostEqual(fit["TCR0"], 470.0, delta=0.05)
        self.assertEqual(fit["NRATIO"], 8.0)

    def test_known_table_reversed_file(self):
        fit = model.fit_tc(PARAMS, CODES, self.table("tccodes_law_reversed.txt"), 16, 27.0, 3.3)
        self.assertAlmostEqual(fit["TCR0"], 470.0, delta=0.05)

    def test_reversed_pairs(self):
        values = self.table("tccodes_law.txt")
        fit = model.fit_tc(PARAMS, CODES[::-1], values[::-1], 16, 27.0, 3.3)
        self.assertAlmostEqual(fit["TCR0"], 470.0, delta=0.05)

    def test_half_the_tap_resistance_is_seen(self):
        print("model: TC law with TCR0 235 at gain code 9", flush=True)
        taps = dict(TAPS, TCR0=235.0)
        values = [model.model_vref(taps, 27.0, 3.3, 9, code) for code in CODES]
        fit = model.fit_tc(PARAMS, CODES, values, 9, 27.0, 3.3)
        self.assertAlmostEqual(fit["TCR0"], 235.0, places=3)

    def test_law_at_code_16_is_the_core(self):
        # Code 16 is where the core terms were fitted, so the taps leave VREF alone there
        for tcr0 in (100.0, 470.0, 2000.0):
            taps = dict(TAPS, TCR0=tcr0)
            self.assertAlmostEqual(model.model_vref(taps, 27.0, 3.3, 16, 16),
                                   model.model_vref(PARAMS, 27.0, 3.3, 16), places=12)

    def test_law_rises_with_code(self):
        values = self.table("tccodes_law.txt")
        self.assertTrue(all(later > earlier for earlier, later in zip(values, values[1:])))

    def test_values_against_reversed_codes_fail(self):
        with self.assertRaises(measure.MeasureError):
            model.fit_tc(PARAMS, CODES[::-1], self.table("tccodes_law.txt"), 16, 27.0, 3.3)

    def test_flat_table_fails(self):
        # A table far flatter than any tap law drives the fit to the end of its range
        values = [1.2 + 1e-9 * code for code in CODES]
        with self.assertRaises(measure.MeasureError):
            model.fit_tc(PARAMS, CODES, values, 16, 27.0, 3.3)

    def test_garbled_table_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.table("tccodes_garbled.txt")

    def test_missing_code_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.table("tccodes_missing_code.txt")
        values = self.table("tccodes_law.txt")
        with self.assertRaises(measure.MeasureError):
            model.fit_tc(PARAMS, CODES[:20] + CODES[21:], values[:20] + values[21:], 16, 27.0, 3.3)

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.table("no_such_tccodes.txt")

    def test_nan_fails(self):
        values = self.table("tccodes_law.txt")
        values[5] = math.nan
        with self.assertRaises(measure.MeasureError):
            model.fit_tc(PARAMS, CODES, values, 16, 27.0, 3.3)


class BenchReadTest(unittest.TestCase):

    def test_columns_known(self):
        temps, vbes, _, vrefs = model.read_columns(CASES / "model_temp.txt", 4)
        self.assertEqual(temps, [-40.0, 27.0, 125.0])
        self.assertEqual(vbes, [0.728, 0.635, 0.491])
        self.assertEqual(vrefs, [1.1984, 1.1995, 1.1988])

    def test_missing_column_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.read_columns(CASES / "model_temp_missing_column.txt", 4)

    def test_garbled_column_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.read_columns(CASES / "model_temp_garbled.txt", 4)

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.read_columns(CASES / "no_such_table.txt", 4)

    def test_largest_error_either_order(self):
        sweep = [(0, 1.201), (1, 1.198)]
        self.assertAlmostEqual(model_bench.largest_error_mv([0, 1], [1.200, 1.200], sweep, "codes"), 2.0, places=9)
        swapped = [(0, 1.198), (1, 1.201)]
        self.assertAlmostEqual(model_bench.largest_error_mv([0, 1], [1.200, 1.200], swapped, "codes"), 2.0, places=9)

    def test_largest_error_axis_mismatch_fails(self):
        with self.assertRaises(measure.MeasureError):
            model_bench.largest_error_mv([0, 2], [1.2, 1.2], [(0, 1.2), (1, 1.2)], "codes")

    def test_model_log_short_fails(self):
        text = "\n".join(f"code {code} 1.2" for code in range(31))
        with self.assertRaises(measure.MeasureError):
            model_bench.parse_model_log(text)

    def test_model_log_without_tc_sweep_fails(self):
        text = "\n".join([f"code {code} 1.2" for code in range(32)]
                         + [f"temp {-40 + 5 * step} 1.2" for step in range(34)]
                         + [f"supply {2.7 + 0.1 * step:.1f} 1.2" for step in range(10)])
        with self.assertRaises(measure.MeasureError):
            model_bench.parse_model_log(text)

    def test_model_log_garbled_fails(self):
        text = "code 0 1.2x\n"
        with self.assertRaises(measure.MeasureError):
            model_bench.parse_model_log(text)


if __name__ == "__main__":
    unittest.main()
