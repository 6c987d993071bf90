"""Own rule check tests"""

import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "check_rules.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def build(case, directory):
    # Turn a rectangle list (layer/datatype x1 y1 x2 y2, in um) and labels into a one-cell GDS
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for number, line in enumerate((CASES / case).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if fields[0] == "label" and len(fields) == 5:
            layer, datatype = (int(part) for part in fields[1].split("/"))
            text = db.DText(fields[4], db.DTrans(db.DVector(float(fields[2]), float(fields[3]))))
            top.shapes(layout.layer(layer, datatype)).insert(text)
            continue
        if len(fields) != 5:
            raise ValueError(f"{case}:{number}: expected layer/datatype and four numbers")
        layer, datatype = (int(part) for part in fields[0].split("/"))
        x1, y1, x2, y2 = (float(value) for value in fields[1:])
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    path = pathlib.Path(directory) / (pathlib.Path(case).stem + ".gds")
    layout.write(str(path))
    return path


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, cwd=ROOT)
    return result.returncode, dict(FIGURE.findall(result.stdout)), result.stdout + result.stderr


class RuleCase(unittest.TestCase):

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.directory.cleanup()

    def figures(self, case):
        print(f"  {case}", flush=True)
        code, figures, output = run(build(case, self.directory.name))
        self.assertEqual(code, 0, output)
        return int(figures["lub_violations"]), int(figures["wide_spacing_violations"])

    def expect(self, case, lub, wide):
        self.assertEqual(self.figures(case), (lub, wide))


class TieDistanceTest(RuleCase):

    def test_just_inside(self):
        self.expect("rules_lub_near.txt", 0, 0)

    def test_just_outside(self):
        self.expect("rules_lub_far.txt", 1, 0)

    def test_diagonal_inside(self):
        self.expect("rules_lub_diagonal_near.txt", 0, 0)

    def test_diagonal_outside(self):
        # A square sizing would let this corner pass
        self.expect("rules_lub_diagonal_far.txt", 1, 0)

    def test_nwell_is_no_substrate(self):
        self.expect("rules_lub_nwell.txt", 0, 0)

    def test_ptap_in_nwell_is_no_tie(self):
        self.expect("rules_lub_tie_in_nwell.txt", 1, 0)

    def test_active_without_psd_is_no_tie(self):
        self.expect("rules_lub_no_psd.txt", 2, 0)


class WideSpacingTest(RuleCase):

    def test_metal1_at_limit(self):
        self.expect("rules_m1e_pass.txt", 0, 0)

    def test_metal1_under_limit(self):
        self.expect("rules_m1e_fail.txt", 0, 1)

    def test_metal1_not_wide(self):
        self.expect("rules_m1e_narrow.txt", 0, 0)

    def test_metal1_run_at_limit(self):
        self.expect("rules_m1e_short_run.txt", 0, 0)

    def test_metal1_run_over_limit(self):
        self.expect("rules_m1e_long_run.txt", 0, 1)

    def test_metal1_very_wide(self):
        self.expect("rules_m1f_pass.txt", 0, 0)
        self.expect("rules_m1f_fail.txt", 0, 1)

    def test_metal2(self):
        self.expect("rules_m2e_pass.txt", 0, 0)
        self.expect("rules_m2e_fail.txt", 0, 1)
        self.expect("rules_m2e_narrow.txt", 0, 0)

    def test_metal5_vertical(self):
        self.expect("rules_m5e_fail.txt", 0, 1)

    def test_metal3_very_wide(self):
        self.expect("rules_m3f_pass.txt", 0, 0)
        self.expect("rules_m3f_fail.txt", 0, 1)
        self.expect("rules_m3f_narrow.txt", 0, 0)
        self.expect("rules_m3f_short_run.txt", 0, 0)

    def test_topmetal2(self):
        self.expect("rules_tm2_pass.txt", 0, 0)
        self.expect("rules_tm2_fail.txt", 0, 1)
        self.expect("rules_tm2_narrow.txt", 0, 0)
        self.expect("rules_tm2_short_run.txt", 0, 0)


class BadInputTest(RuleCase):

    def test_missing_file(self):
        code, figures, _ = run(pathlib.Path(self.directory.name) / "absent.gds")
        self.assertEqual(code, 2)
        self.assertEqual(figures, {})

    def test_not_a_layout(self):
        code, figures, _ = run(CASES / "rules_m1e_pass.txt")
        self.assertEqual(code, 2)
        self.assertEqual(figures, {})

    def test_missing_layers(self):
        code, figures, output = run(build("rules_no_activ.txt", self.directory.name))
        self.assertEqual(code, 2)
        self.assertEqual(figures, {})
        self.assertIn("Activ", output)


class NetlistTest(RuleCase):

    def check(self, netlist):
        gds = build("rules_ports.txt", self.directory.name)
        return run(gds, "--netlist", str(CASES / netlist))

    def test_ports_labelled(self):
        code, figures, output = self.check("rules_ports.spice")
        self.assertEqual(code, 0, output)
        self.assertEqual(figures, {"lub_violations": "0", "wide_spacing_violations": "0"})

    def test_port_without_label(self):
        code, figures, output = self.check("rules_ports_unlabelled.spice")
        self.assertEqual(code, 2)
        self.assertEqual(figures, {})
        self.assertIn("ports C ", output)

    def test_other_cell(self):
        code, figures, output = self.check("rules_ports_other_cell.spice")
        self.assertEqual(code, 2)
        self.assertEqual(figures, {})

    def test_missing_netlist(self):
        code, figures, _ = self.check("absent.spice")
        self.assertEqual(code, 2)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
