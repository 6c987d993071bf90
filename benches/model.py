#!/usr/bin/env python3
"""Real-number model against the transistors"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import heron_bench as bench  # noqa: E402
import heron_measure as measure  # noqa: E402
import heron_model as model  # noqa: E402

ECHO = ("opcheck:", "codes:", "model:")
REFERENCE_CODE = 16
ORDER = ("VG0", "VBE0", "ETA", "VPTAT0", "KPTAT", "TNF", "RTOT", "RB", "TCR0", "NRATIO", "KVDD", "VDD0")
SOURCES = ["benches/model_tb.sv", "model/heron_trim_model.sv"]
LINE = re.compile(r"^(code|temp|supply|tc) (\S+) (\S+)$")


def run_model(work, params, temp_c):
    """Compile and run the model's bench in Icarus, and return its four sweeps."""
    overrides = [f"-Pmodel_tb.{name}={params[name]:.12e}" for name in ORDER]
    overrides += [f"-Pmodel_tb.TEMP={temp_c:.6e}", f"-Pmodel_tb.CODE={REFERENCE_CODE}"]
    image = work / "model_tb.vvp"
    print("model: compiling the model in Icarus", flush=True)
    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(image), *overrides,
                        *(str(ROOT / source) for source in SOURCES)], check=True)
        print("model: running the model in Icarus", flush=True)
        output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                                text=True).stdout
    except subprocess.CalledProcessError as error:
        raise bench.DeckError(f"model run failed: {' '.join(error.cmd[:2])} exited {error.returncode}")
    (work / "model_tb.log").write_text(output)
    return parse_model_log(output, "model_tb.log")


def parse_model_log(text, source="model log"):
    """The model bench's code, temperature, supply and TC-code sweeps, each a list of (axis, VREF)."""
    sweeps = {"code": [], "temp": [], "supply": [], "tc": []}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        where = f"{source}:{number}"
        if match:
            kind, axis, value = match.groups()
            sweeps[kind].append((measure.parse_number(axis, where), measure.parse_number(value, where)))
        elif line.strip() and "$finish" not in line:
            raise measure.MeasureError(f"{where}: unexpected line {line!r}")
    for kind, count in (("code", measure.CODES), ("temp", 34), ("supply", 10), ("tc", measure.CODES)):
        if len(sweeps[kind]) != count:
            raise measure.MeasureError(f"{source}: {len(sweeps[kind])} {kind} points, expected {count}")
    return sweeps


def largest_error_mv(axis, transistors, sweep, names):
    """Largest |model - transistors| in mV, on points that must lie on the same axis."""
    if len(transistors) != len(sweep) or len(axis) != len(sweep):
        raise measure.MeasureError(f"{len(transistors)} transistor {names} for {len(sweep)} model {names}")
    for point, (model_point, _) in zip(axis, sweep):
        if abs(point - model_point) > 1e-3 * max(1.0, abs(point)):
            raise measure.MeasureError(f"model {names} at {model_point:g} where the transistors are at {point:g}")
    return 1e3 * max(abs(model_value - value) for value, (_, model_value) in zip(transistors, sweep))


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    vdd0 = float(os.environ["SIGNOFF_VDD"])

    codes = list(range(measure.CODES))

    # Simulate the transistors: the three sweeps and the four TC-code stretches side by side
    tc_decks = bench.tc_code_decks(REFERENCE_CODE)
    bench.simulate_parallel(work, [("codes", bench.compose("codes.sp")),
                                   ("temperature", bench.compose("model_temp.sp")),
                                   ("supply", bench.compose("model_supply.sp"))] + tc_decks,
                            ECHO + ("tcsegment:",))
    code_vrefs = measure.read_code_table(work / "codes.txt")
    temps, vbes, _, temp_vrefs = model.read_columns(work / "model_temp.txt", 4)
    vdds, supply_vrefs = model.read_columns(work / "model_supply.txt", 2)
    tc_vrefs = bench.tc_code_rows(work, tc_decks)

    # Fit the model from those runs alone
    params = model.fit_model(codes, code_vrefs, temps, vbes, temp_vrefs,
                             REFERENCE_CODE, vdds, supply_vrefs, vdd0)
    params.update(model.fit_tc(params, codes, tc_vrefs, REFERENCE_CODE, temp_c, vdd0))
    for name in ORDER:
        print(f"model: {name} {params[name]:.6g}", flush=True)

    # Run the model on the same codes, temperatures and supplies
    sweeps = run_model(work, params, temp_c)
    model_codes = [value for _, value in sweeps["code"]]
    with open(work / "model_codes.txt", "w") as table:
        for code, (value, model_value) in enumerate(zip(code_vrefs, model_codes)):
            table.write(f"{code} {value:.9f} {model_value:.9f}\n")

    measure.print_figure("max_err_mv", largest_error_mv(codes, code_vrefs, sweeps["code"], "codes"))
    measure.print_figure("line_err_mv", model.line_error_mv(codes, code_vrefs))
    measure.print_figure("temp_err_mv", largest_error_mv(temps, temp_vrefs, sweeps["temp"], "temperatures"))
    measure.print_figure("supply_err_mv", largest_error_mv(vdds, supply_vrefs, sweeps["supply"], "supplies"))
    measure.print_figure("tc_err_mv", largest_error_mv(codes, tc_vrefs, sweeps["tc"], "TC codes"))
    return 0


if __name__ == "__main__":
    bench.run_main(main)
