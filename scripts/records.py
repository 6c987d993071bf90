#!/usr/bin/env python3
"""Long records outside CI"""

import argparse
import math
import pathlib
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import heron_measure as measure  # noqa: E402

# Crossing corners of benches/crossings.toml, and the benches run at each
CROSSING_CORNERS = ["ss_cold_3v6", "ff_hot_2v7", "ss_hot_2v7", "ff_cold_3v6", "sf", "fs",
                    "ss_fast_passives", "ff_slow_passives"]
CROSSING_BENCHES = ["core", "dac", "psrr", "core_loop", "buffer_loop", "startup"]

# Wrong-state runs at the lowest supply, cold and hot
STICK_CORNERS = ["ss_cold", "ff_hot_2v7"]
STICK_BENCHES = ["recover", "slowramp"]


def summary(values):
    """Mean, sample sigma, least and greatest of a list of finite numbers."""
    numbers = [float(value) for value in values]
    if len(numbers) < 2:
        raise measure.MeasureError(f"a summary needs two values or more, got {len(numbers)}")
    if not all(math.isfinite(value) for value in numbers):
        raise measure.MeasureError("a value to summarise is not finite")
    return {
        "mean": statistics.fmean(numbers),
        "sigma": statistics.stdev(numbers),
        "least": min(numbers),
        "greatest": max(numbers),
    }


def run_signoff(config, benches, corners, out, jobs, samples=None, reuse=False):
    """Run signoff sim, or read the output that an earlier run left in out."""
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners),
               "-j", str(jobs), "--out", str(out)]
    if samples is not None:
        command += ["--samples", str(samples)]
    saved = pathlib.Path(out) / "records_stdout.txt"
    if reuse:
        print(f"records: reading {saved}", flush=True)
        lines = saved.read_text().splitlines()
    else:
        print("records: " + " ".join(command), flush=True)
        header = f"records: revision {revision()}"
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
        print(result.stdout, end="", flush=True)
        saved.write_text(header + "\n" + result.stdout)
        lines = [header] + result.stdout.splitlines()
    if not lines or not lines[0].startswith("records: revision "):
        raise measure.MeasureError(f"{saved}: the revision of the run is not recorded")
    return command, lines[0].removeprefix("records: revision "), lines[1:]


def revision():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=False).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def netlist_note(lines):
    last = [line for line in lines if line.startswith("Not a sign-off.")]
    return last[-1] if last else "signoff printed no netlist line"


def bench_figures(folder):
    """Figures of one run folder (deck, post script or command), or the reason that there are none."""
    figures = {}
    errors = []
    logs = [folder / name for name in ("run.log", "post.log", "command.log")]
    for log in logs:
        if log.exists():
            text = log.read_text(errors="replace")
            figures.update(measure.figures_from_log(text, str(log)))
            errors += [line.strip() for line in text.splitlines()
                       if "rror" in line or "no figure" in line]
    if figures:
        return figures, ""
    if not any(log.exists() for log in logs):
        return {}, "no log"
    return {}, errors[-1] if errors else "no figure printed"


def format_value(value):
    return f"{value:.4g}"


def crossings_table(out, benches, corners):
    lines = []
    for bench in benches:
        lines.append(f"### {bench}")
        lines.append("")
        rows = {}
        failures = []
        for corner in corners:
            figures, reason = bench_figures(out / "spec" / bench / corner)
            if reason:
                failures.append(f"{corner}: {reason}")
            for name, value in figures.items():
                rows.setdefault(name, {})[corner] = value
        lines.append("| Figure | " + " | ".join(corners) + " |")
        lines.append("|---|" + "---|" * len(corners))
        for name, by_corner in rows.items():
            cells = [format_value(by_corner[corner]) if corner in by_corner else "none"
                     for corner in corners]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        lines.append("")
        for failure in failures:
            lines.append(f"No figure at {failure}")
        if failures:
            lines.append("")
    return lines


def command_crossings(args):
    out = ROOT / "build" / "crossings"
    main_command, main_revision, main_lines = run_signoff("benches/crossings.toml", CROSSING_BENCHES,
                                           CROSSING_CORNERS, out / "blocks", args.jobs,
                                           reuse=args.reuse)
    stick_command, _, stick_lines = run_signoff("benches/crossings.toml", STICK_BENCHES,
                                             STICK_CORNERS, out / "stick", args.jobs,
                                             reuse=args.reuse)

    text = ["# Crossings", "",
            "Each block's shortest bench was run once at the crossings of the specification's "
            "ranges. The corners are defined in `benches/crossings.toml`. This file is written "
            "by `make crossings` (scripts/records.py), and every figure below comes from that run "
            f"on revision {main_revision}.", "",
            f"    {' '.join(main_command)}", f"    {' '.join(stick_command)}", "",
            netlist_note(main_lines), "",
            "## Rows at the crossings", ""]
    text += [line for line in main_lines + stick_lines if line.startswith("row ")]
    text += ["", "## Figures", ""]
    text += crossings_table(out / "blocks", CROSSING_BENCHES, CROSSING_CORNERS)
    text += ["## Wrong states at the lowest supply", "",
             "The recover and slowramp benches at ss, -40 C, 2.7 V (ss_cold) and ff, 125 C, 2.7 V "
             "(ff_hot_2v7). A figure is printed only when VREF ends within 1.2 mV of its "
             "operating point.", ""]
    text += crossings_table(out / "stick", STICK_BENCHES, STICK_CORNERS)
    pathlib.Path(args.output).write_text("\n".join(text).rstrip() + "\n")
    print(f"records: wrote {args.output}", flush=True)


def sample_row(folder):
    codes = measure.read_code_table(folder / "codes.txt")
    figures = measure.figures_from_log((folder / "command.log").read_text(errors="replace"),
                               str(folder / "command.log"))
    (tc_ppm,) = measure.require(figures, "tc_ppm")
    code = measure.search_code(codes)
    return {"vref0": codes[0], "vref16": codes[16], "vref31": codes[31], "code": code,
            "vref_trimmed": codes[code], "tc_ppm": tc_ppm}


def sample_number(folder):
    return int(folder.name.rsplit("_", 1)[1])


def mismatch_rows(spec):
    folders = sorted(spec.glob("tc/tt*_sample_*"), key=sample_number)
    if not folders:
        raise measure.MeasureError(f"{spec}: no mismatch samples")
    rows = []
    for folder in folders:
        try:
            rows.append((sample_number(folder), sample_row(folder), ""))
        except (measure.MeasureError, OSError) as error:
            rows.append((sample_number(folder), None, str(error)))
    return rows


def command_mismatch(args):
    out = ROOT / "build" / "mismatch"
    command, run_revision, lines = run_signoff("signoff/heron_trim.toml", ["tc"], ["tt"], out,
                                               args.jobs, samples=args.samples, reuse=args.reuse)
    rows = mismatch_rows(out / "spec")
    good = [row for _, row, _ in rows if row]
    failed = [(number, reason) for number, row, reason in rows if not row]

    columns = [("vref0", "VREF at code 0 (V)", 5), ("vref16", "VREF at code 16 (V)", 5),
               ("vref31", "VREF at code 31 (V)", 5), ("code", "searched code", 3),
               ("vref_trimmed", "VREF after the search (V)", 5), ("tc_ppm", "box TC (ppm/C)", 3)]
    text = ["# Mismatch record", "",
            f"The tc bench was run on {len(rows)} mismatch samples at tt with the fixed seeds "
            "of signoff. For each sample it sweeps the 32 codes at 27 C, applies the "
            "controller's search rule, and sweeps -40 to 125 C at the searched code. This file "
            "is written by `make mismatch` (scripts/records.py), and every figure below comes "
            f"from that run on revision {run_revision}.", "",
            f"    {' '.join(command)}", "", netlist_note(lines), "", "## Summary", "",
            "| Figure | Mean | Sigma | Least | Greatest |", "|---|---|---|---|---|"]
    if len(good) >= 2:
        for key, title, digits in columns:
            stats = summary([row[key] for row in good])
            text.append(f"| {title} | " + " | ".join(f"{stats[name]:.{digits}f}" for name in
                                                     ("mean", "sigma", "least", "greatest")) + " |")
        tc = summary([row["tc_ppm"] for row in good])
        bound = tc["mean"] + 3 * tc["sigma"]
        verdict = "within" if bound <= 60 else "above"
        text += ["", f"Mean plus three sigma of the TC is {bound:.1f} ppm/C, {verdict} the "
                 "specification's 60 ppm/C. The worst sample is "
                 f"{tc['greatest']:.1f} ppm/C.", ""]
    else:
        text += ["", "Fewer than two samples gave figures, so there is no summary.", ""]
    if failed:
        text += ["## Samples without figures", ""]
        text += [f"- sample {number}: {reason}" for number, reason in failed]
        text.append("")
    text += ["## Samples", "", "| Sample | " + " | ".join(title for _, title, _ in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for number, row, _ in rows:
        if row:
            text.append(f"| {number} | " + " | ".join(
                f"{row[key]:.{digits}f}" if key != "code" else str(row[key])
                for key, _, digits in columns) + " |")
    pathlib.Path(args.output).write_text("\n".join(text).rstrip() + "\n")
    print(f"records: wrote {args.output}", flush=True)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="heron-trim records outside CI")
    commands = parser.add_subparsers(dest="command", required=True)

    crossings = commands.add_parser("crossings", help="block benches at the crossings")
    crossings.add_argument("--jobs", type=int, default=4)
    crossings.add_argument("--reuse", action="store_true", help="write the record from the last run")
    crossings.add_argument("--output", default=str(ROOT / "doc" / "crossings.md"))
    crossings.set_defaults(run=command_crossings)

    mismatch = commands.add_parser("mismatch", help="searched code and TC over mismatch")
    mismatch.add_argument("--jobs", type=int, default=4)
    mismatch.add_argument("--reuse", action="store_true", help="write the record from the last run")
    mismatch.add_argument("--samples", type=int, default=100)
    mismatch.add_argument("--output", default=str(ROOT / "doc" / "mismatch.md"))
    mismatch.set_defaults(run=command_mismatch)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
