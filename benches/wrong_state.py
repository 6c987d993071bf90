#!/usr/bin/env python3
"""PSRR deck from each wrong state"""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import heron_bench as bench  # noqa: E402
import heron_measure as measure  # noqa: E402

# Starting guesses in each wrong state
# Zero state: no current anywhere, bases and collector bias at VSS, PMOS gates at VDD.
# High state: error-amplifier output and VCORE (one net at the top) at VDD, bases far above the
# collectors.
NODESETS = {
    "zero": ".nodeset v(vref)=0 v(x1.vcore)=0 v(x1.xref.vb)=0 v(x1.xref.vcas)=0 "
            "v(x1.xref.sense)=0 v(x1.ib_buf)={supply} v(x1.xref.ib_ea)=0",
    "high": ".nodeset v(x1.vcore)={supply} v(x1.xref.vb)={base}",
}

# Bench sources that hold the macro in each wrong state
FORCES = {
    "zero": "Vforce x1.xref.vb 0 dc 0",
    "high": "Vforce x1.vcore 0 dc {vdd}",
}


def psrr(output):
    figures = measure.figures_from_log(output)
    return figures.get("psrr_db")


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    # Reference run from the plain operating point
    plain = psrr(bench.simulate_checked(work, "plain", bench.compose("psrr.sp")))
    if plain is None:
        raise measure.MeasureError("the plain psrr run printed no figure")

    # Start from each wrong state; the operating point must leave it
    shift = 0.0
    for state, line in NODESETS.items():
        nodeset = line.format(supply=f"{supply:g}", base=f"{0.8 * supply:g}")
        figure = psrr(bench.simulate_checked(work, f"nodeset_{state}", bench.compose("psrr.sp", nodeset)))
        if figure is None:
            raise measure.MeasureError(f"the run from the {state} state printed no figure")
        shift = max(shift, abs(figure - plain))

    # Hold each wrong state; the deck must print nothing
    printed = 0
    for state, line in FORCES.items():
        code, output = bench.simulate(work, f"forced_{state}", bench.compose("psrr.sp", line))
        if "operating point out of bounds" not in output:
            raise measure.MeasureError(f"the forced {state} run did not reach the operating-point check")
        if psrr(output) is not None or code == 0:
            printed += 1
            print(f"wrong_state: the forced {state} state printed a figure", flush=True)

    measure.print_figure("nodeset_shift_db", shift)
    measure.print_figure("forced_figures", printed)
    return 0


if __name__ == "__main__":
    bench.run_main(main)
