#!/usr/bin/env python3
"""VREF steps over the 32 TC codes"""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import heron_bench as bench  # noqa: E402
import heron_measure as measure  # noqa: E402

ECHO = ("opcheck:",)


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # Solve the 32 TC codes at gain code 16
    values = bench.tc_code_table(work, 16, ECHO)
    measure.print_figure("step_min_mv", measure.step_min_mv(values))
    return 0


if __name__ == "__main__":
    bench.run_main(main)
