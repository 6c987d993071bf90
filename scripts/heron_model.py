#!/usr/bin/env python3
"""Fit of the real-number model"""

import math

import heron_measure as measure
from heron_measure import MeasureError, least_squares

K_OVER_Q = 8.617333e-5
T0 = 300.15
ZERO_C = 273.15

# The kit's npn13G2 card scales NF by (1 + TNF (T - T0)) while IS(T) keeps the nominal NF,
# so the whole core voltage carries that factor.
TNF = 1.5e-4
CODES = measure.CODES
TOP_CODE = CODES - 1

# TC taps: Q2's 256 units over Q1's 32, and the code at which the model's core terms are fitted
NRATIO = 8.0
TC_MID = 16

# Bracket of the fitted tap resistance in tap units, far past any step that the TC trim can have
TCR0_LOW = 1.0
TCR0_HIGH = 1e6


def finite_pairs(first, second, names):
    left, right = measure.paired(first, second, float, names)
    if not all(math.isfinite(value) for value in left + right):
        raise MeasureError(f"{names[0]} or {names[1]} hold a value that is not finite")
    return left, right


def require_every_code(codes, what):
    seen = sorted(round(code) for code in codes)
    if any(abs(code - round(code)) > 1e-6 for code in codes) or seen != list(range(CODES)):
        raise MeasureError(f"{what} needs each code 0 to {TOP_CODE} once")


def fit_divider(codes, vrefs):
    """RB and VB RTOT from VREF = VB RTOT / (RB + 31 - code), with 1/VREF a straight line in code."""
    codes, vrefs = finite_pairs(codes, vrefs, ("codes", "values"))
    require_every_code(codes, "divider fit")
    if min(vrefs) <= 0:
        raise MeasureError("divider fit needs positive VREF values")

    intercept, slope = least_squares([[1.0, code] for code in codes], [1.0 / value for value in vrefs])
    if slope >= 0:
        raise MeasureError("VREF does not rise with the code, so the divider law does not fit")
    return {"RB": -intercept / slope - TOP_CODE, "VB_RTOT": -1.0 / slope}


def divider_vref(params, code):
    return params["VB_RTOT"] / (params["RB"] + TOP_CODE - code)


def line_error_mv(codes, vrefs):
    """Largest distance in mV of VREF by code from its least-squares straight line."""
    codes, vrefs = finite_pairs(codes, vrefs, ("codes", "values"))
    if len(set(codes)) < 3:
        raise MeasureError("a straight-line error needs three distinct codes")
    intercept, slope = least_squares([[1.0, code] for code in codes], vrefs)
    return 1e3 * max(abs(intercept + slope * code - value) for code, value in zip(codes, vrefs))


def vbe_basis(temp_c):
    """Columns of VBE(T) = VG0 (1 - T/T0) + VBE0 T/T0 - ETA VT ln(T/T0)."""
    kelvin = temp_c + ZERO_C
    if kelvin <= 0:
        raise MeasureError(f"temperature {temp_c:g} C is below absolute zero")
    ratio = kelvin / T0
    return [1.0 - ratio, ratio, -K_OVER_Q * kelvin * math.log(ratio)]


def nf_factor(temp_c):
    return 1.0 + TNF * (temp_c + ZERO_C - T0)


def fit_vbe(temps_c, vbes):
    """VG0, VBE0 and ETA of Q1's base-emitter voltage over temperature, NF factor taken out."""
    temps, values = finite_pairs(temps_c, vbes, ("temperatures", "VBE values"))
    if len(set(temps)) < 3:
        raise MeasureError("VBE fit needs three distinct temperatures")
    vg0, vbe0, eta = least_squares([vbe_basis(temp) for temp in temps],
                                   [value / nf_factor(temp) for temp, value in zip(temps, values)])
    return {"VG0": vg0, "VBE0": vbe0, "ETA": eta}


def vbe_at(params, temp_c):
    """VBE before the NF factor."""
    return sum(coefficient * column for coefficient, column in
               zip((params["VG0"], params["VBE0"], params["ETA"]), vbe_basis(temp_c)))


def fit_ptat(params, temps_c, vrefs, vref_nominal):
    """VPTAT0 and KPTAT, so that the core voltage follows VREF(T)/VREF(T0) times its value at T0."""
    temps, values = finite_pairs(temps_c, vrefs, ("temperatures", "values"))
    if len(set(temps)) < 3:
        raise MeasureError("PTAT fit needs three distinct temperatures")
    if not (math.isfinite(vref_nominal) and vref_nominal > 0):
        raise MeasureError("PTAT fit needs a positive nominal VREF")

    # Solve f (VBE(T) + P x (1 + K (T - T0))) = (VBE0 + P) r for P and Q = P K, with f the NF
    # factor, x = T/T0 and r = VREF(T)/VREF(T0)
    columns, rests = [], []
    for temp, value in zip(temps, values):
        ratio = value / vref_nominal
        factor = nf_factor(temp)
        kelvin = temp + ZERO_C
        columns.append([factor * kelvin / T0 - ratio, factor * kelvin / T0 * (kelvin - T0)])
        rests.append(params["VBE0"] * ratio - factor * vbe_at(params, temp))
    vptat0, bend = least_squares(columns, rests)
    if vptat0 <= 0:
        raise MeasureError("PTAT fit gives a PTAT term at or below zero")
    return vptat0, bend / vptat0


def fit_supply(vdds, vrefs, vdd0):
    """KVDD, the relative change of VREF for each volt of VDD about VDD0."""
    supplies, values = finite_pairs(vdds, vrefs, ("supplies", "values"))
    if len(set(supplies)) < 2:
        raise MeasureError("supply fit needs two distinct supplies")
    intercept, slope = least_squares([[1.0, vdd - vdd0] for vdd in supplies], values)
    if intercept <= 0:
        raise MeasureError("supply fit gives a VREF at or below zero")
    return slope / intercept


def fit_model(codes, code_vrefs, temps_c, vbes, temp_vrefs, temp_code, vdds, supply_vrefs, vdd0):
    """Every parameter of heron_trim_model from the three runs."""
    divider = fit_divider(codes, code_vrefs)
    params = fit_vbe(temps_c, vbes)
    params["VPTAT0"], params["KPTAT"] = fit_ptat(params, temps_c, temp_vrefs,
                                                 divider_vref(divider, temp_code))
    params["RB"] = divider["RB"]
    params["RTOT"] = divider["VB_RTOT"] / (params["VBE0"] + params["VPTAT0"])
    params["KVDD"] = fit_supply(vdds, supply_vrefs, vdd0)
    params["VDD0"] = vdd0
    params["TNF"] = TNF
    return params


def tap_ratios(tcr0, nratio, tccode):
    """PTAT term and Q1's current at a TC code, each against TC code 16."""
    def terms(code):
        p = (tcr0 + code) / (tcr0 + TOP_CODE - code)
        return (1 + p) * math.log(nratio * p), p * math.log(nratio * p)

    if not (tcr0 > 0 and nratio > 1):
        raise MeasureError(f"tap resistance {tcr0:g} or area ratio {nratio:g} out of range")
    ptat, current = terms(tccode)
    ptat_mid, current_mid = terms(TC_MID)
    return ptat / ptat_mid, current / current_mid


def model_vref(params, temp_c, vdd, code, tccode=TC_MID):
    """The model's equation, for the tests and for reading the fit."""
    kelvin = temp_c + ZERO_C
    ptat, current = 1.0, 1.0
    if tccode != TC_MID:
        ptat, current = tap_ratios(params["TCR0"], params["NRATIO"], tccode)
    vbe = vbe_at(params, temp_c) + K_OVER_Q * kelvin * math.log(current)
    vptat = params["VPTAT0"] * ptat * kelvin / T0 * (1 + params["KPTAT"] * (kelvin - T0))
    vb = nf_factor(temp_c) * (vbe + vptat)
    gain = params["RTOT"] / (params["RB"] + TOP_CODE - code)
    return vb * gain * (1 + params["KVDD"] * (vdd - params["VDD0"]))


def fit_tc(params, tc_codes, vrefs, gain_code, temp_c, vdd):
    """TCR0, by least squares on VREF over the 32 TC codes at one gain code, NRATIO fixed."""
    tc_codes, vrefs = finite_pairs(tc_codes, vrefs, ("TC codes", "values"))
    require_every_code(tc_codes, "TC fit")
    slope = least_squares([[1.0, code] for code in tc_codes], vrefs)[1]
    if slope <= 0:
        raise MeasureError("VREF does not rise with the TC code, so the tap law does not fit")

    def misfit(log_tcr0):
        trial = dict(params, TCR0=math.exp(log_tcr0), NRATIO=NRATIO)
        return sum((model_vref(trial, temp_c, vdd, gain_code, round(code)) - value) ** 2
                   for code, value in zip(tc_codes, vrefs))

    # Golden-section search on ln TCR0, over which the misfit has one minimum
    low, high = math.log(TCR0_LOW), math.log(TCR0_HIGH)
    golden = (math.sqrt(5) - 1) / 2
    left, right = high - golden * (high - low), low + golden * (high - low)
    left_misfit, right_misfit = misfit(left), misfit(right)
    while high - low > 1e-9:
        if left_misfit < right_misfit:
            high, right, right_misfit = right, left, left_misfit
            left = high - golden * (high - low)
            left_misfit = misfit(left)
        else:
            low, left, left_misfit = left, right, right_misfit
            right = low + golden * (high - low)
            right_misfit = misfit(right)
    tcr0 = math.exp((low + high) / 2)
    if not TCR0_LOW * 1.01 < tcr0 < TCR0_HIGH / 1.01:
        raise MeasureError(f"TC fit ran to the end of its range at TCR0 {tcr0:g}")
    return {"TCR0": tcr0, "NRATIO": NRATIO}


def read_columns(path, count):
    """Columns of a table that must have exactly count of them."""
    rows = measure.read_table(path)
    if len(rows[0]) != count:
        raise MeasureError(f"{path}: {len(rows[0])} columns, expected {count}")
    return [list(column) for column in zip(*rows)]
