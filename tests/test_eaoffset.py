"""Error amplifier offset bench tests"""

import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "eaoffset.sp"


def run_bench(amplifier):
    # Put a stand-in amplifier and the supply parameter between the title and the body
    title, body = DECK.read_text().split("\n", 1)
    folder = pathlib.Path(tempfile.mkdtemp())
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n.param vdd=3.3\n{(CASES / amplifier).read_text()}\n{body}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, check=False)
    figures = re.findall(r"^vos_mv = (\S+)", result.stdout, re.M)
    return result, [float(value) for value in figures]


class EaOffsetTest(unittest.TestCase):

    def test_positive_offset(self):
        result, figures = run_bench("eaoffset_plus.spice")
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertEqual(len(figures), 1)
        self.assertAlmostEqual(figures[0], 1.5, delta=0.01)

    def test_negative_offset(self):
        result, figures = run_bench("eaoffset_minus.spice")
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertEqual(len(figures), 1)
        self.assertAlmostEqual(figures[0], -0.8, delta=0.01)

    def test_large_offset_is_printed(self):
        result, figures = run_bench("eaoffset_large.spice")
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertEqual(len(figures), 1)
        self.assertAlmostEqual(figures[0], 30.0, delta=0.05)

    def test_output_off_target_fails(self):
        result, figures = run_bench("eaoffset_stuck.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures, [])

    def test_missing_amplifier_fails(self):
        result, figures = run_bench("eaoffset_wrong_name.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures, [])


if __name__ == "__main__":
    unittest.main()
