"""Controller bench runner tests"""

import os
import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "fuse_before_last_clear.patch"
SCRATCH = tempfile.TemporaryDirectory()

# Bench that prints its figures and then stops on a fatal error
FATAL_BENCH = """module ctrl_reset;
    initial begin
        $display("unknown_outputs = 0");
        $fatal(1);
    end
endmodule
"""

# Bench that finishes without printing cases
SHORT_BENCH = """module ctrl_bench;
    initial begin
        $display("failures = 0");
        $finish;
    end
endmodule
"""

# Bench that prints its figure twice
TWICE_BENCH = """module ctrl_reset;
    initial begin
        $display("unknown_outputs = 0");
        $display("unknown_outputs = 3");
        $finish;
    end
endmodule
"""


def copy_tree():
    """Sources that the runner reads, copied into a scratch folder."""
    tree = pathlib.Path(tempfile.mkdtemp(dir=SCRATCH.name))
    for folder in ("rtl", "model", "benches"):
        shutil.copytree(ROOT / folder, tree / folder)
    return tree


def run(name, tree=ROOT, work=True):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if work:
        environment["SIGNOFF_DIR"] = tempfile.mkdtemp(dir=SCRATCH.name)
    return subprocess.run(["bash", str(tree / "benches" / "ctrl.sh"), name], cwd=tree,
                          env=environment, capture_output=True, text=True, check=False)


def figures(output):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", output, re.M)}


class CleanControllerTest(unittest.TestCase):

    def test_bench_passes_every_code(self):
        result = run("ctrl_bench")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result.stdout), {"failures": 0, "cases": 64})

    def test_reset_leaves_nothing_unknown(self):
        result = run("ctrl_reset")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result.stdout), {"unknown_outputs": 0})


class FaultTest(unittest.TestCase):

    def test_fuse_fault_fails_even_codes(self):
        # Each search for an even code shows the next code on its half of the fuse pins
        print("ctrl: fuse fault on a patched copy", flush=True)
        tree = copy_tree()
        patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tree,
                                 capture_output=True, text=True, check=False)
        self.assertEqual(patched.returncode, 0, patched.stdout + patched.stderr)
        result = run("ctrl_bench", tree)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result.stdout)["cases"], 64)

        # The wrong bit stays in the fuse register through later searches, so they fail too
        self.assertEqual(figures(result.stdout)["failures"], 254)
        for kind, half in (("gain", slice(5, 10)), ("TC", slice(0, 5))):
            shown = {int(code): (int(fuse[half], 2), int(want[half], 2)) for code, fuse, want in
                     re.findall(rf"^FAIL at \S+ ns: {kind} code (\d+): fuse pins show (\d+), expected (\d+)$",
                                result.stdout, re.M)}
            self.assertEqual(sorted(code for code, (fuse, want) in shown.items() if fuse != want),
                             list(range(0, 32, 2)), kind)
            for code in range(0, 32, 2):
                self.assertEqual(shown[code], (code + 1, code), kind)


class RunnerErrorTest(unittest.TestCase):

    def test_unknown_bench(self):
        result = run("ctrl_nothing")
        self.assertNotEqual(result.returncode, 0)

    def test_missing_run_folder(self):
        result = run("ctrl_reset", work=False)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_DIR", result.stderr)

    def test_garbled_source(self):
        tree = copy_tree()
        source = tree / "rtl" / "trim_ctrl.sv"
        source.write_text(source.read_text()[:900])
        result = run("ctrl_bench", tree)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures = 0", result.stdout)

    def test_missing_source(self):
        tree = copy_tree()
        (tree / "model" / "heron_trim_model.sv").unlink()
        self.assertNotEqual(run("ctrl_bench", tree).returncode, 0)

    def test_fatal_simulation(self):
        tree = copy_tree()
        (tree / "benches" / "ctrl_reset.sv").write_text(FATAL_BENCH)
        self.assertNotEqual(run("ctrl_reset", tree).returncode, 0)

    def test_missing_figure(self):
        tree = copy_tree()
        (tree / "benches" / "ctrl_bench.sv").write_text(SHORT_BENCH)
        result = run("ctrl_bench", tree)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cases", result.stderr)

    def test_figure_twice(self):
        tree = copy_tree()
        (tree / "benches" / "ctrl_reset.sv").write_text(TWICE_BENCH)
        self.assertNotEqual(run("ctrl_reset", tree).returncode, 0)


def tearDownModule():
    SCRATCH.cleanup()


if __name__ == "__main__":
    unittest.main()
