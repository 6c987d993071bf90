"""Flow figure tests"""

import os
import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBERTY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# Markers as the detailed router leaves them: two in a subcategory, one at the top
MARKED_DB = """
read_lef {lef}
set db [ord::get_db]
set block [odb::dbBlock_create [odb::dbChip_create $db [$db getTech]] marked]
if {{{markers}}} {{
  set category [odb::dbMarkerCategory_create $block DRC]
  set short [odb::dbMarkerCategory_create $category Short]
  odb::dbMarker_create $short
  odb::dbMarker_create $short
  odb::dbMarker_create $category
}}
write_db {path}
"""


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def run(command, **env):
    return subprocess.run(command, capture_output=True, text=True, check=False, cwd=ROOT,
                          env={**os.environ, **env}, timeout=120)


def slack(corner, netlist="flow_buffer.v", sdc="flow_buffer.sdc"):
    liberty = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
    return run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "slack.tcl")],
               SLACK_CORNER=corner, SLACK_LIBERTY=str(LIBERTY / "lib" / liberty[corner]),
               SLACK_NETLIST=str(CASES / netlist), SLACK_TOP="buffer_path", SLACK_SDC=str(CASES / sdc),
               SLACK_SPEF="", SLACK_REPORT="")


def violations(path):
    return run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "violations.tcl")],
               VIOLATIONS_ODB=str(path))


class SlackTest(unittest.TestCase):

    def test_slow_corner(self):
        # Hold binds: 0.5 ns in, 2.0 ns out, and the buffer's early delay into 0.5 pF
        result = slack("slow")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result.stdout)["slack_slow_ns"], 4.325, delta=0.02)

    def test_fast_corner(self):
        result = slack("fast")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result.stdout)["slack_fast_ns"], 3.238, delta=0.02)

    def test_missing_netlist(self):
        result = slack("slow", netlist="absent.v")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures(result.stdout), {})

    def test_garbled_netlist(self):
        result = slack("slow", netlist="flow_garbled.v")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures(result.stdout), {})

    def test_no_clock(self):
        result = slack("slow", sdc="flow_unclocked.sdc")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no constrained path", result.stdout + result.stderr)
        self.assertEqual(figures(result.stdout), {})


class ViolationTest(unittest.TestCase):

    def build(self, directory, markers):
        path = pathlib.Path(directory) / "marked.odb"
        script = pathlib.Path(directory) / "marked.tcl"
        script.write_text(MARKED_DB.format(lef=LIBERTY / "lef" / "sg13g2_tech.lef",
                                           markers=int(markers), path=path))
        result = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)])
        self.assertEqual(result.returncode, 0, result.stderr)
        return path

    def test_counts_every_marker(self):
        with tempfile.TemporaryDirectory() as directory:
            result = violations(self.build(directory, markers=True))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result.stdout), {"route_violations": 3})

    def test_unrouted_database(self):
        with tempfile.TemporaryDirectory() as directory:
            result = violations(self.build(directory, markers=False))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures(result.stdout), {})

    def test_missing_database(self):
        result = violations(CASES / "absent.odb")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures(result.stdout), {})


class ScriptTest(unittest.TestCase):

    def test_missing_flow(self):
        with tempfile.TemporaryDirectory() as directory:
            result = run([str(ROOT / "scripts" / "flow.sh")], SIGNOFF_DIR=directory, FLOW_HOME="/nonexistent")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no flow in /nonexistent", result.stderr)
        self.assertEqual(figures(result.stdout), {})


if __name__ == "__main__":
    unittest.main()
