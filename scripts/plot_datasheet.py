#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import os
import pathlib
import sys

try:
    import matplotlib
except ImportError:
    sys.exit("plots: error: matplotlib is missing (python3 -m pip install matplotlib)")

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter, ScalarFormatter  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import heron_measure as measure  # noqa: E402
from heron_measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE_SIZE = (6, 3.5)
DPI = 100


def read_curves(path, count):
    """A scale that never falls and count curves, from one table or from wrdata's repeated scale columns."""
    rows = measure.read_table(path)
    width = len(rows[0])
    columns = [list(column) for column in zip(*rows)]
    if width == 2 * count and count > 1:
        for position in range(2, width, 2):
            if columns[position] != columns[0]:
                raise MeasureError(f"{path}: column {position + 1} is not the scale again")
        columns = [columns[0]] + columns[1::2]
    elif width != count + 1:
        raise MeasureError(f"{path}: {width} columns, expected a scale and {count} "
                           f"curve{'s' if count > 1 else ''}")

    scale = columns[0]
    if len(scale) < 2:
        raise MeasureError(f"{path}: {len(scale)} row, a curve needs two")
    for index in range(1, len(scale)):
        if scale[index] < scale[index - 1]:
            raise MeasureError(f"{path}: the first column falls at row {index + 1}")
    return scale, columns[1:]


def read_spectrum(path, log_values=False):
    freqs, (values,) = read_curves(path, 1)
    if freqs[0] <= 0:
        raise MeasureError(f"{path}: frequency {freqs[0]:g} is not positive")
    if log_values and min(values) <= 0:
        raise MeasureError(f"{path}: a value is not positive, so it cannot go on a log axis")
    return freqs, values


def read_codes(path):
    codes, (transistors, model) = read_curves(path, 2)
    for index, code in enumerate(codes):
        if code != round(code) or not 0 <= code < measure.CODES:
            raise MeasureError(f"{path}: {code:g} is not a trim code")
        if index and code == codes[index - 1]:
            raise MeasureError(f"{path}: code {code:g} given twice")
    return [round(code) for code in codes], transistors, model


def new_axes():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.grid(True, which="major", linewidth=0.5, alpha=0.5)
    return figure, axes


def plain_volts(axes):
    # Show whole values on the VREF axis, since an offset of 1.2 V hides the reading
    formatter = ScalarFormatter(useOffset=False)
    formatter.set_scientific(False)
    axes.yaxis.set_major_formatter(formatter)


def save(figure, out, name):
    path = out / f"{name}.png"
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path} ({os.path.getsize(path) / 1024:.0f} kB)", flush=True)
    return path


def plot_tc(runs, out):
    tables = [read_curves(runs / "tc" / f"{corner}_temp_27" / "tc.txt", 1) for corner in CORNERS]
    figure, axes = new_axes()
    for corner, (temps, (vref,)) in zip(CORNERS, tables):
        axes.plot(temps, vref, marker=".", label=corner)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("VREF (V)")
    plain_volts(axes)
    axes.legend()
    return save(figure, out, "vref_temperature")


def plot_two_trims(runs, out):
    tables = [read_curves(runs / "tc2" / f"{corner}_temp_27" / "tc.txt", 1) for corner in CORNERS]
    figure, axes = new_axes()
    for corner, (temps, (vref,)) in zip(CORNERS, tables):
        axes.plot(temps, vref, marker=".", label=corner)
    axes.axhline(measure.TARGET, color="grey", linewidth=0.8)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("VREF after both trims (V)")
    plain_volts(axes)
    axes.legend()
    return save(figure, out, "vref_temperature_two_trims")


def plot_codes(runs, out):
    codes, transistors, model = read_codes(runs / "model" / "tt" / "model_codes.txt")
    figure, axes = new_axes()
    axes.plot(codes, transistors, linestyle="none", marker="o", markersize=4, label="transistors")
    axes.plot(codes, model, label="model")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("VREF (V)")
    plain_volts(axes)
    axes.legend()
    return save(figure, out, "vref_code")


def time_axes(times, curves):
    """Axes of voltage against time in us, with each (label, values) curve drawn in order."""
    figure, axes = new_axes()
    micro = [1e6 * time for time in times]
    for label, values in curves:
        axes.plot(micro, values, label=label)
    axes.set_xlabel("Time (µs)")
    axes.set_ylabel("Voltage (V)")
    axes.set_xlim(micro[0], micro[-1])
    return figure, axes, micro


def plot_startup(runs, out):
    times, (vref, vdd) = read_curves(runs / "startup" / "tt" / "startup.txt", 2)
    figure, axes, _ = time_axes(times, [("VDD", vdd), ("VREF", vref)])
    axes.legend()
    return save(figure, out, "startup")


def plot_powerdown(runs, out):
    times, (vref, pd, idd) = read_curves(runs / "powerdown" / "tt" / "powerdown.txt", 3)
    figure, axes, micro = time_axes(times, [("PD", pd), ("VREF", vref)])

    # Supply current on its own log axis, from about 100 uA down to tens of nA
    # Internal nodes can return charge to VDD at the PD edges, so a reading below 1 nA is drawn at 1 nA.
    current = axes.twinx()
    micro_amps = [max(1e6 * value, 1e-3) for value in idd]
    current.semilogy(micro, micro_amps, color="grey", linewidth=0.8, label="IDD")
    current.set_ylim(min(micro_amps) / 3, max(micro_amps) * 3)
    current.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    current.set_ylabel("Supply current (µA)")
    lines = axes.get_lines() + current.get_lines()
    axes.legend(lines, [line.get_label() for line in lines], loc="center right")
    return save(figure, out, "powerdown")


def plot_psrr(runs, out):
    tables = [read_spectrum(runs / "psrr" / corner / "psrr.txt") for corner in CORNERS]
    figure, axes = new_axes()
    for corner, (freqs, rejection) in zip(CORNERS, tables):
        axes.semilogx(freqs, rejection, label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.legend()
    return save(figure, out, "psrr")


def plot_noise(runs, out):
    freqs, density = read_spectrum(runs / "noise" / "tt" / "noise.txt", log_values=True)
    figure, axes = new_axes()
    axes.loglog(freqs, [1e9 * value for value in density])
    axes.grid(True, which="minor", linewidth=0.3, alpha=0.3)

    # Label the density at 1, 2 and 5 of each decade, as plain numbers
    axes.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/√Hz)")
    return save(figure, out, "noise")


PLOTS = {
    "tc": plot_tc,
    "tc2": plot_two_trims,
    "codes": plot_codes,
    "startup": plot_startup,
    "powerdown": plot_powerdown,
    "psrr": plot_psrr,
    "noise": plot_noise,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet plots from a sign-off run.")
    parser.add_argument("out", nargs="?", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("--runs", default="build/signoff/heron_trim/spec",
                        help="the run's spec folder, holding BENCH/CORNER")
    parser.add_argument("--only", action="append", choices=sorted(PLOTS),
                        help="make this plot alone (can be repeated)")
    args = parser.parse_args(argv)

    runs = pathlib.Path(args.runs)
    out = pathlib.Path(args.out)
    if not runs.is_dir():
        print(f"plots: error: {runs}: no such folder", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)

    # Make every plot, and fail at the end when any could not be made
    names = args.only or list(PLOTS)
    failed = []
    for name in names:
        print(f"plots: {name}", flush=True)
        try:
            PLOTS[name](runs, out)
        except MeasureError as error:
            print(f"plots: error: {name}: {error}", file=sys.stderr, flush=True)
            failed.append(name)
    if failed:
        print(f"plots: {len(failed)} of {len(names)} not made ({', '.join(failed)})", file=sys.stderr)
        return 1
    print(f"plots: {len(names)} written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
