#!/usr/bin/env python3
"""TC at the code that the search picks at 27 C"""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import heron_bench as bench  # noqa: E402
import heron_measure as measure  # noqa: E402

ECHO = ("opcheck:", "tc:", "codes:")


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # Search at 27 C on a DC sweep of the codes
    bench.simulate_checked(work, "codes", bench.compose("codes.sp"), ECHO)
    code = measure.search_code(measure.read_code_table(work / "codes.txt"))
    print(f"tc: search picks code {code}", flush=True)

    # Sweep temperature at that code
    bench.simulate_checked(work, "sweep", bench.compose("tc.sp", f".param gain_code={code}"), ECHO)
    temps, values = measure.read_tc_table(work / "tc.txt")
    measure.print_figure("code", code)
    measure.print_figure("tc_ppm", measure.box_tc_ppm(temps, values))
    return 0


if __name__ == "__main__":
    bench.run_main(main)
