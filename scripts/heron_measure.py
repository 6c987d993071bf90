#!/usr/bin/env python3
"""heron-trim measurements"""

import argparse
import math
import re
import sys

CODES = 32
BITS = 5
THRESHOLD = 1.20125
V_TC = 1.2041
TARGET = 1.200
NOMINAL_TEMP = 27.0
CENTRE_TEMP = 42.0
CURVATURE_DEGREE = 4
REPEAT_TOLERANCE = 1e-4

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NOT_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.I)
FIGURE = re.compile(r"\s*([A-Za-z_][\w.()\[\]:#-]*)\s*=\s*(\S+)\s*")
LOG_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
RULE = re.compile(r"-{10,}")


class MeasureError(Exception):
    pass


def parse_number(token, where):
    if NOT_FINITE.fullmatch(token):
        raise MeasureError(f"{where}: value is not finite ({token})")
    if not NUMBER.fullmatch(token):
        raise MeasureError(f"{where}: not a number ({token!r})")
    value = float(token)
    if not math.isfinite(value):
        raise MeasureError(f"{where}: value is not finite ({token})")
    return value


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not a text file") from error


def parse_table(text, source="table"):
    """Rows of floats from ngspice wrdata or print output, with print's Index column dropped."""
    lines = text.replace("\f", "\n").split("\n")
    printed = any(line.strip().startswith("Index") for line in lines)
    header = None
    rows = []
    seen_rule = False
    titles = 0

    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        where = f"{source}:{number}"
        if not line:
            continue

        # Accept print's title, rules and repeated column header
        if printed and RULE.fullmatch(line):
            seen_rule = True
            continue
        if printed and line.startswith("Index"):
            names = line.split()
            if header is not None and names != header:
                raise MeasureError(f"{where}: column header changed")
            header = names
            continue
        if printed and not seen_rule:
            titles += 1
            if titles > 2:
                raise MeasureError(f"{where}: unexpected line before the column header")
            continue

        tokens = line.split()
        row = [parse_number(token, where) for token in tokens]
        if rows and len(row) != len(rows[0]):
            raise MeasureError(f"{where}: {len(row)} columns, expected {len(rows[0])}")
        if printed and header is None:
            raise MeasureError(f"{where}: data before the column header")
        if header is not None and len(row) != len(header):
            raise MeasureError(f"{where}: {len(row)} columns under {len(header)} names")
        rows.append(row)

    if not rows:
        raise MeasureError(f"{source}: no data rows")

    if printed:
        for position, row in enumerate(rows):
            if row[0] != position:
                raise MeasureError(f"{source}: Index {row[0]:g} out of sequence at row {position}")
        rows = [row[1:] for row in rows]
        if not rows[0]:
            raise MeasureError(f"{source}: no columns besides Index")
    return rows


def read_table(path):
    return parse_table(read_text(path), str(path))


def parse_figures(text, source="figures"):
    """Figures from lines 'name = number'. Every other non-blank line is an error."""
    figures = {}
    for number, raw in enumerate(text.split("\n"), 1):
        if not raw.strip():
            continue
        where = f"{source}:{number}"
        match = FIGURE.fullmatch(raw)
        if not match:
            raise MeasureError(f"{where}: not a 'name = number' line ({raw.strip()!r})")
        name, token = match.groups()
        if name in figures:
            raise MeasureError(f"{where}: {name} given twice")
        figures[name] = parse_number(token, where)
    if not figures:
        raise MeasureError(f"{source}: no figures")
    return figures


def read_figures(path):
    return parse_figures(read_text(path), str(path))


def figures_from_log(text, source="log"):
    """Figures printed as 'name = number' lines among the rest of an ngspice log."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LOG_FIGURE.match(line)
        if not match:
            continue
        name, token = match.groups()
        figures[name] = parse_number(token, f"{source}:{number}")
    return figures


def require(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"missing figures: {', '.join(missing)}")
    return [figures[name] for name in names]


def code_table(rows, source="table"):
    """VREF by code from one column in code order, or from (code, VREF) rows in any order."""
    width = len(rows[0])
    if width == 1:
        values = [row[0] for row in rows]
        if len(values) != CODES:
            raise MeasureError(f"{source}: {len(values)} codes, expected {CODES}")
        return values
    if width != 2:
        raise MeasureError(f"{source}: {width} columns, expected VREF or code and VREF")

    by_code = {}
    for code_value, vref in rows:
        code = round(code_value)
        if abs(code_value - code) > 1e-6 or not 0 <= code < CODES:
            raise MeasureError(f"{source}: {code_value:g} is not a code")
        if code in by_code:
            raise MeasureError(f"{source}: code {code} given twice")
        by_code[code] = vref
    if len(by_code) != CODES:
        missing = sorted(set(range(CODES)) - set(by_code))
        raise MeasureError(f"{source}: {len(by_code)} codes, missing {missing}")
    return [by_code[code] for code in range(CODES)]


def read_code_table(path):
    return code_table(read_table(path), str(path))


def check_codes(vref_by_code):
    values = [float(value) for value in vref_by_code]
    if len(values) != CODES:
        raise MeasureError(f"{len(values)} codes, expected {CODES}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("VREF table holds a value that is not finite")

    # Reject neighbours with the same value, which a sweep that stopped short leaves behind
    for code in range(CODES - 1):
        if values[code] == values[code + 1]:
            raise MeasureError(f"codes {code} and {code + 1} hold the same value {values[code]!r}")
    return values


def search_code(vref_by_code, threshold=THRESHOLD):
    """The controller's search on a table of VREF by code."""
    values = check_codes(vref_by_code)
    return search_code_by(lambda code: values[code], threshold)


def search_code_by(probe, threshold=THRESHOLD):
    """The controller's search: set each bit from the MSB, clear it when VREF is above the threshold.

    probe gives VREF at one code, so a search can simulate only the five codes that it tries.
    """
    if not math.isfinite(threshold):
        raise MeasureError("threshold is not finite")
    code = 0
    for bit in range(BITS - 1, -1, -1):
        code |= 1 << bit
        value = probe(code)
        if not isinstance(value, float) or not math.isfinite(value):
            raise MeasureError(f"VREF at code {code} is {value!r}, not a finite number")
        if value > threshold:
            code &= ~(1 << bit)
    return code


def codepoint_vref(text, where="codepoint log"):
    """VREF from the one line that the codepoint deck prints."""
    found = re.findall(r"^codepoint: vref = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"{where}: {len(found)} codepoint VREF lines, expected one")
    return parse_number(found[0], where)


def code_steps(vref_by_code):
    values = check_codes(vref_by_code)
    return values, [values[code + 1] - values[code] for code in range(CODES - 1)]


def step_min_mv(vref_by_code):
    return 1e3 * min(code_steps(vref_by_code)[1])


def dac_figures(vref_by_code):
    values, steps = code_steps(vref_by_code)
    mean_step = (values[-1] - values[0]) / (CODES - 1)
    if mean_step == 0:
        raise MeasureError("VREF(31) equals VREF(0), so the DNL is undefined")
    return {
        "step_mv": 1e3 * mean_step,
        "step_min_mv": step_min_mv(values),
        "dnl_max_lsb": max(abs(step / mean_step - 1) for step in steps),
        "span_margin_mv": min(1e3 * (TARGET - values[0]), 1e3 * (values[-1] - TARGET)),
    }


def paired(first, second, convert, names):
    """Two columns of equal length, the second converted by convert."""
    left = [float(value) for value in first]
    right = [convert(value) for value in second]
    if len(left) != len(right):
        raise MeasureError(f"{len(left)} {names[0]} for {len(right)} {names[1]}")
    return left, right


def temperature_key(temp):
    return round(temp, 6)


def temperature_sweep(temps_c, vrefs, what, count=2):
    """Temperatures and VREF, finite, with at least count distinct temperatures."""
    temps, values = paired(temps_c, vrefs, float, ("temperatures", "values"))
    if not all(math.isfinite(value) for value in temps + values):
        raise MeasureError("TC table holds a value that is not finite")
    distinct = len({temperature_key(temp) for temp in temps})
    if distinct < count:
        raise MeasureError(f"{what} needs at least {count} distinct temperatures, got {distinct}")
    return temps, values


def nominal_vref(temps, values):
    """VREF at 27 C, or the mean when the sweep has no 27 C point."""
    nominal = [value for temp, value in zip(temps, values) if abs(temp - NOMINAL_TEMP) < 1e-6]
    return nominal[0] if nominal else sum(values) / len(values)


def box_tc_ppm(temps_c, vrefs, vnom=None):
    temps, values = temperature_sweep(temps_c, vrefs, "box TC")
    span = max(temps) - min(temps)

    if vnom is None:
        vnom = nominal_vref(temps, values)
    if not (math.isfinite(vnom) and vnom > 0):
        raise MeasureError(f"nominal VREF must be positive, got {vnom:g}")
    return (max(values) - min(values)) / (vnom * span) * 1e6


def band_mv(temps_c, vrefs, target=TARGET):
    """Largest |VREF - target| over a temperature sweep, in mV."""
    _, values = temperature_sweep(temps_c, vrefs, "VREF band")
    if not math.isfinite(target):
        raise MeasureError("band target is not finite")
    return 1e3 * max(abs(value - target) for value in values)


def merged_sweep(temps_c, vrefs, what, count):
    """The sweep in rising temperature, with a point that two half sweeps share taken once."""
    temps, values = temperature_sweep(temps_c, vrefs, what, count)
    points = {}
    for temp, value in sorted(zip(temps, values)):
        points.setdefault(temperature_key(temp), []).append(value)

    # Refuse a repeat that disagrees, since one half then settled elsewhere
    for temp, repeats in points.items():
        if max(repeats) - min(repeats) > REPEAT_TOLERANCE:
            raise MeasureError(f"{len(repeats)} values at {temp:g} C differ by "
                               f"{1e3 * (max(repeats) - min(repeats)):.3g} mV")
    return list(points), [sum(repeats) / len(repeats) for repeats in points.values()]


def zero_slope_c(temps_c, vrefs):
    """Temperature of VREF's maximum, from a parabola through the highest point and its neighbours."""
    temps, values = merged_sweep(temps_c, vrefs, "zero-slope temperature", 3)
    top = values.index(max(values))
    if top in (0, len(values) - 1):
        return temps[top]

    # Vertex of the parabola through three unequally spaced points
    # The top is the first maximum, so its left neighbour is lower and the denominator is positive.
    (left, middle, right) = temps[top - 1:top + 2]
    (value_left, value_middle, value_right) = values[top - 1:top + 2]
    numerator = ((middle - left) ** 2 * (value_middle - value_right)
                 - (middle - right) ** 2 * (value_middle - value_left))
    denominator = (middle - left) * (value_middle - value_right) - (middle - right) * (value_middle - value_left)
    return middle - 0.5 * numerator / denominator


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting on a small square system."""
    size = len(vector)
    rows = [list(map(float, row)) + [float(value)] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise MeasureError("fit is singular, the data do not fix every parameter")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            share = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= share * rows[column][index]
    result = [0.0] * size
    for row in range(size - 1, -1, -1):
        known = sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def least_squares(basis_rows, values):
    """Coefficients that fit values as a sum of the basis columns, by the normal equations."""
    width = len(basis_rows[0])
    if len(basis_rows) < width:
        raise MeasureError(f"{len(basis_rows)} points cannot fix {width} parameters")
    normal = [[sum(row[i] * row[j] for row in basis_rows) for j in range(width)] for i in range(width)]
    right = [sum(row[i] * value for row, value in zip(basis_rows, values)) for i in range(width)]
    return solve(normal, right)


def slope_at(temps_c, vrefs, temp_c, degree=CURVATURE_DEGREE):
    """Slope of VREF in V/C at temp_c, from a least-squares polynomial through the sweep."""
    temps, values = merged_sweep(temps_c, vrefs, "slope fit", degree + 1)
    if not min(temps) <= temp_c <= max(temps):
        raise MeasureError(f"{temp_c:g} C lies outside the sweep, {min(temps):g} to {max(temps):g} C")

    # Fit in hundreds of degrees about temp_c, so that the normal equations stay well scaled
    basis = [[((temp - temp_c) / 100) ** power for power in range(degree + 1)] for temp in temps]
    return least_squares(basis, values)[1] / 100


def curvature_ppm(temps_c, vrefs, centre_c=CENTRE_TEMP):
    """Box TC of VREF less the straight line of its slope at centre_c: the curvature left once centred."""
    temps, values = merged_sweep(temps_c, vrefs, "curvature", CURVATURE_DEGREE + 1)
    slope = slope_at(temps, values, centre_c)
    rest = [value - slope * (temp - centre_c) for temp, value in zip(temps, values)]
    return box_tc_ppm(temps, rest, nominal_vref(temps, values))


def read_tc_table(path):
    rows = read_table(path)
    if len(rows[0]) != 2:
        raise MeasureError(f"{path}: {len(rows[0])} columns, expected temperature and VREF")
    return [row[0] for row in rows], [row[1] for row in rows]


def phase_margin(freqs_hz, gains):
    """Worst phase margin over every unity crossing of a loop gain, with its frequency."""
    freqs, values = paired(freqs_hz, gains, complex, ("frequencies", "gains"))
    if len(freqs) < 2:
        raise MeasureError("phase margin needs at least two frequencies")
    if not all(math.isfinite(value) for value in freqs):
        raise MeasureError("loop table holds a frequency that is not finite")
    if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in values):
        raise MeasureError("loop table holds a gain that is not finite")
    if any(later <= earlier for earlier, later in zip(freqs, freqs[1:])) or freqs[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if abs(values[0]) <= 1:
        raise MeasureError(f"loop gain is {abs(values[0]):.3g} at the first frequency, below one")
    if values[0].real <= 0:
        raise MeasureError("loop gain is not positive at the first frequency, so the loop is not negative feedback")

    # Unwrap the phase from the first point, which lies near zero
    phases = [math.degrees(math.atan2(values[0].imag, values[0].real))]
    for value in values[1:]:
        step = math.degrees(math.atan2(value.imag, value.real)) - phases[-1]
        step -= 360 * round(step / 360)
        phases.append(phases[-1] + step)

    crossings = []
    for index in range(len(values) - 1):
        above, below = abs(values[index]), abs(values[index + 1])
        if (above - 1) * (below - 1) > 0 or above == below:
            continue
        share = math.log(above) / (math.log(above) - math.log(below))
        log_freq = math.log(freqs[index]) + share * (math.log(freqs[index + 1]) - math.log(freqs[index]))
        phase = phases[index] + share * (phases[index + 1] - phases[index])
        crossings.append((180 + phase, math.exp(log_freq)))
    if not crossings:
        raise MeasureError("loop gain never crosses one")
    return min(crossings)


def read_loop_table(path):
    rows = read_table(path)
    if len(rows[0]) != 3:
        raise MeasureError(f"{path}: {len(rows[0])} columns, expected frequency and the real and imaginary loop gain")
    return [row[0] for row in rows], [complex(row[1], row[2]) for row in rows]


def print_figure(name, value):
    print(f"{name} = {value:.7g}")


def command_dac(args):
    for name, value in dac_figures(read_code_table(args.file)).items():
        print_figure(name, value)


def command_dnl(args):
    print_figure("dnl_max_lsb", dac_figures(read_code_table(args.file))["dnl_max_lsb"])


def command_search(args):
    values = read_code_table(args.file)
    code = search_code(values, args.threshold)
    print_figure("code", code)
    print_figure("vref_trimmed", values[code])


def command_tc(args):
    temps, values = read_tc_table(args.file)
    print_figure("tc_ppm", box_tc_ppm(temps, values, args.vnom))


def command_curvature(args):
    temps, values = read_tc_table(args.file)
    print_figure("curvature_ppm", curvature_ppm(temps, values, args.centre))


def command_loop(args):
    freqs, gains = read_loop_table(args.file)
    margin, crossing = phase_margin(freqs, gains)
    print_figure("pm_deg", margin)
    print_figure("ugf_hz", crossing)


def main(argv=None):
    parser = argparse.ArgumentParser(description="heron-trim figures from ngspice tables")
    commands = parser.add_subparsers(dest="command", required=True)

    dac = commands.add_parser("dac", help="step, DNL and span from VREF by code")
    dac.add_argument("file")
    dac.set_defaults(run=command_dac)

    dnl = commands.add_parser("dnl", help="largest DNL alone, for a tap voltage by code")
    dnl.add_argument("file")
    dnl.set_defaults(run=command_dnl)

    search = commands.add_parser("search", help="the controller's search on VREF by code")
    search.add_argument("file")
    search.add_argument("--threshold", type=float, default=THRESHOLD)
    search.set_defaults(run=command_search)

    tc = commands.add_parser("tc", help="box-method TC from temperature and VREF")
    tc.add_argument("file")
    tc.add_argument("--vnom", type=float)
    tc.set_defaults(run=command_tc)

    curvature = commands.add_parser("curvature", help="box TC left once the slope at the centre is removed")
    curvature.add_argument("file")
    curvature.add_argument("--centre", type=float, default=CENTRE_TEMP)
    curvature.set_defaults(run=command_curvature)

    loop = commands.add_parser("loop", help="phase margin from frequency and complex loop gain")
    loop.add_argument("file")
    loop.set_defaults(run=command_loop)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
