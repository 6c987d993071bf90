"""Noise share script tests"""

import pathlib
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "include" / "noise_share.awk"
BLOCKS = ["buffer", "error_amp", "core", "trim_array", "startup", "level_shift", "other"]


def run_awk(case, raw=True):
    folder = pathlib.Path(tempfile.mkdtemp())
    output = folder / "shares.raw"
    command = ["awk"] + (["-v", f"raw={output}"] if raw else []) + ["-f", str(SCRIPT), str(case)]
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    return result, output


def read_raw(path):
    lines = path.read_text().splitlines()
    names = [line.split()[1] for line in lines if line.startswith("\t") and "share_" in line]
    start = lines.index("Values:") + 1
    values = [float(line.split()[-1]) for line in lines[start:start + len(names)]]
    return dict(zip(names, values))


class NoiseShareTest(unittest.TestCase):

    def test_known_shares(self):
        # Buffer: a bogus device total is dropped, a doubled flicker entry adds (2.4 and 1.8 uV give 3 uV)
        result, output = run_awk(CASES / "noise_devices.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        shares = read_raw(output)
        self.assertEqual(sorted(shares), sorted(f"share_{block}" for block in BLOCKS))
        self.assertAlmostEqual(shares["share_buffer"], 3e-6, delta=1e-12)
        self.assertAlmostEqual(shares["share_error_amp"], 4e-6, delta=1e-12)
        self.assertAlmostEqual(shares["share_core"], 1e-6, delta=1e-12)
        for block in ("trim_array", "startup", "level_shift", "other"):
            self.assertEqual(shares[f"share_{block}"], 0.0)

    def test_missing_input_fails(self):
        empty = pathlib.Path(tempfile.mkdtemp()) / "empty.txt"
        empty.write_text("")
        for case in (empty, CASES / "does_not_exist.txt"):
            with self.subTest(case=case.name):
                result, output = run_awk(case)
                self.assertNotEqual(result.returncode, 0)
                self.assertFalse(output.exists())

    def test_garbled_value_fails(self):
        result, output = run_awk(CASES / "noise_devices_garbled.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(output.exists())

    def test_no_output_file_fails(self):
        result, _ = run_awk(CASES / "noise_devices.txt", raw=False)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
