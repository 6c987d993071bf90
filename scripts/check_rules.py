#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing"""

# Layer numbers are those of the kit's layer map,
# $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map, and the rule values and wording those of
# its DRC deck, libs.tech/klayout/tech/drc (rule_decks/sg13g2_tech_default.json, feol/7_2_latchup.drc,
# beol/5_16_metal1.drc, beol/5_17_metaln.drc, beol/5_25_topmetal2.drc, docs/main_rules.md):
#
#   LU.b   Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie: 20 um
#   M1.e   Min. space of Metal1 lines if, at least one line is wider than 0.3 um and the parallel
#          run is more than 1.0 um: 0.22 um
#   M1.f   the same for lines wider than 10.0 um over a run of more than 10.0 um: 0.6 um
#   Mn.e   Min. space of Metal(n) lines if, at least one line is wider than 0.39 um and the parallel
#          run is more than 1.0 um: 0.24 um (Metal2 to Metal5)
#   Mn.f   the same for lines wider than 10.0 um over a run of more than 10.0 um: 0.6 um
#   TM2.bR Min. space of TopMetal2 lines if, at least one line is wider than 5.0 um and the parallel
#          run is more than 50.0 um: 5 um
#
# The deck derives PWell as the layout extent minus NWell and PWell:block, N+Activ as Activ minus
# pSD and nSD:block, and a tie as Activ and pSD in PWell. Its LU.b output only flags an N+ area that
# no sized tie touches at all; this script holds every portion of N+Activ to the 20 um, as the rule's
# text says, so it is the stricter of the two.

import argparse
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# Port labels on metal, text datatype 25
LABEL_LAYERS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25)]

# Layers without which neither check means anything
REQUIRED = {"Activ": ACTIV, "pSD": PSD, "Metal1": METAL1}

TIE_DISTANCE = 20.0

# name, layer, width above which a line is wide, parallel run above which the rule applies, space
SPACING_RULES = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
]
for _number, _layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    SPACING_RULES += [
        (f"M{_number}.e", _layer, 0.39, 1.0, 0.24),
        (f"M{_number}.f", _layer, 10.0, 10.0, 0.6),
    ]
SPACING_RULES.append(("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0))

# Polygon whose inscribed circle has the tie distance, so the sizing never falls short
CIRCLE_POINTS = 128


class RuleError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read ({str(error).splitlines()[0]})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def subcircuit_ports(path, name):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: cannot read ({error})") from error
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            return [field for field in fields[2:] if "=" not in field]
    raise RuleError(f"{path}: no subcircuit {name}, so the layout is not this netlist's")


def labels(layout, top):
    found = set()
    for spec in LABEL_LAYERS:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.add(shape.text_string)
    return found


def disc(radius_dbu):
    scale = radius_dbu / math.cos(math.pi / CIRCLE_POINTS)
    points = [db.Point(round(scale * math.cos(2 * math.pi * (k + 0.5) / CIRCLE_POINTS)),
                       round(scale * math.sin(2 * math.pi * (k + 0.5) / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_violations(layout, top):
    """N+ active outside NWell that lies more than the tie distance from every ptap."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    pwell = db.Region(top.bbox()) - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)
    n_active = (activ - (region(layout, top, PSD) + region(layout, top, NSD_BLOCK))) & pwell
    ties = (activ & region(layout, top, PSD)) & pwell

    reach = ties.minkowski_sum(disc(TIE_DISTANCE / dbu)) if not ties.is_empty() else db.Region()
    reach.merge()
    outside = n_active - reach
    outside.merge()
    return n_active.count(), ties.count(), outside


def spacing_violations(layout, top):
    """Edge pairs that break a wide-metal spacing rule, by rule."""
    dbu = layout.dbu
    found = {}
    for name, spec, width, run, space in SPACING_RULES:
        metal = region(layout, top, spec)
        if metal.is_empty():
            found[name] = db.EdgePairs()
            continue
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                       round(run / dbu) + 1, None)
        found[name] = pairs
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="extracted netlist whose top cell and ports the layout must carry")
    parser.add_argument("--verbose", action="store_true", help="print the place of each violation")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds)
        missing = [name for name, spec in REQUIRED.items() if region(layout, top, spec).is_empty()]
        if missing:
            raise RuleError(f"{args.gds}: no shapes on {', '.join(missing)} in {top.name}")

        # Make sure the layout measured is the one whose netlist is judged
        if args.netlist:
            ports = subcircuit_ports(args.netlist, top.name)
            unlabelled = [port for port in ports if port not in labels(layout, top)]
            if unlabelled:
                raise RuleError(f"{args.gds}: ports {' '.join(unlabelled)} of {args.netlist} "
                                f"have no label in {top.name}")
    except RuleError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2

    print(f"check_rules: {args.gds}, cell {top.name}"
          + (f", ports checked against {args.netlist}" if args.netlist else ""))

    # Latch-up ties
    n_count, tie_count, outside = tie_violations(layout, top)
    print(f"check_rules: LU.b, {n_count} N+ areas outside NWell, {tie_count} ties")
    lub = outside.count()
    if args.verbose:
        for polygon in outside.each():
            print(f"  LU.b {polygon.to_dtype(layout.dbu).bbox()}")

    # Wide-metal spacing
    wide_total = 0
    for name, pairs in spacing_violations(layout, top).items():
        count = pairs.count()
        wide_total += count
        if count:
            print(f"check_rules: {name}, {count} violations")
        if args.verbose:
            for pair in pairs.each():
                print(f"  {name} {pair.to_dtype(layout.dbu).bbox()}")

    print(f"lub_violations = {lub}")
    print(f"wide_spacing_violations = {wide_total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
