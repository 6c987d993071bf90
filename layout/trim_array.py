#!/usr/bin/env python3
"""Trim array layout"""

import argparse
import math
import os
import sys

from kit import CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, THICKGATEOX, VIA1
from kit import VIA, WIRE, Drawing

BITS = 5
TAPS = 1 << BITS
STRING = TAPS - 1

# Resistor grid in um; the rppd unit spans -0.2..2.2 by -0.61..3.81
PITCH_X = 3.2
PITCH_Y = 5.0
COLUMNS = STRING + 2
HEAD_BOTTOM = (-0.43, -0.13)
HEAD_TOP = (3.33, 3.63)
HEAD_X = (0.02, 1.98)
BODY_WIDTH = 2.0

# Channel tracks in um
TRACK = 0.6

# Tap tree in um; the first level has two columns, even taps in the first and odd taps in the
# second, raised by ODD_RAISE, with one row of each per TREE_PITCH
TREE_PITCH = 6.5
ODD_RAISE = 1.5
TREE_CLEARANCE = 1.0
GATE_T_X = 1.0
GATE_TB_X = 2.6
INPUT_Y = 0.65
OUTPUT_Y = 4.35
OUTPUT_X = 7.55
PMOS_X = 5.24
PMOS_Y = 1.82
TIE_X = -2.2
WELL_TIE_X = 6.9
COLUMN_WIDTH = 12.5


def pairs_of_rows(count):
    # Split a kind into row pairs about the centre, full pairs first
    per_pair = 2 * COLUMNS
    pairs = []
    left = count
    while left > 0:
        take = min(per_pair, left)
        pairs.append((take - take // 2, take // 2))
        left -= take
    return pairs


def floor_plan(top_units, bottom_units):
    # Give each row pair at distance 1, 2, ... to RT or RB
    rt_pairs = pairs_of_rows(top_units)
    rb_pairs = pairs_of_rows(bottom_units)
    total = len(rt_pairs) + len(rb_pairs)

    # Put RT where its mean square distance matches the whole array, and never next to the string
    distances = list(range(1, total + 1))
    target = math.sqrt(sum(d * d for d in distances) / total)
    candidates = [d for d in distances if d > 2] or distances
    rt_distances = sorted(sorted(candidates, key=lambda d: (abs(d - target), d))[:len(rt_pairs)])
    rb_distances = [d for d in distances if d not in rt_distances]

    # Keep the partial pair of each kind outermost, so the tap wires only cross full rows
    rows = {0: ("RS", STRING)}
    for kind, pairs, places in (("RT", rt_pairs, rt_distances), ("RB", rb_pairs, rb_distances)):
        for (upper, lower), distance in zip(pairs, sorted(places)):
            rows[distance] = (kind, upper)
            rows[-distance] = (kind, lower)
    return rows, total


def units_in_row(kind, count):
    if kind == "RS":
        first = 1
    else:
        first = (COLUMNS - count) // 2
    return list(range(first, first + count))


def draw(top_units, bottom_units):
    drawing = Drawing("trim_array")
    rows, pairs = floor_plan(top_units, bottom_units)
    unit = drawing.pcell("rppd", {"w": "2u", "l": "3.2u", "b": 0})
    rt_rows = sorted(row for row, (kind, _) in rows.items() if kind == "RT" and row > 0)
    print(f"array: {len(rows)} rows of {COLUMNS} units in a ring of dummies, string in the middle row, "
          f"RT in rows +-{' +-'.join(str(row) for row in rt_rows)}")

    # Grid origin: row r at y = r * PITCH_Y, column c at x = c * PITCH_X
    def head_y(row, top):
        span = HEAD_TOP if top else HEAD_BOTTOM
        return row * PITCH_Y + (span[0] + span[1]) / 2

    def unit_x(column):
        return column * PITCH_X + BODY_WIDTH / 2

    def head_bar(row, first, last, top):
        span = HEAD_TOP if top else HEAD_BOTTOM
        drawing.box(METAL1, first * PITCH_X + HEAD_X[0], row * PITCH_Y + span[0],
                    last * PITCH_X + HEAD_X[1], row * PITCH_Y + span[1])

    def dummy(row, column):
        drawing.place(unit, column * PITCH_X, row * PITCH_Y)
        drawing.box(METAL1, column * PITCH_X + HEAD_X[0], row * PITCH_Y + HEAD_BOTTOM[0],
                    column * PITCH_X + HEAD_X[0] + WIRE, row * PITCH_Y + HEAD_TOP[1])

    # Dummy ring, its sides joined from row to row
    low, high = -pairs - 1, pairs + 1
    for row in range(low, high + 1):
        for column in (-1, COLUMNS):
            dummy(row, column)
            if row < high:
                drawing.box(METAL1, column * PITCH_X + HEAD_X[0], row * PITCH_Y + HEAD_TOP[0],
                            column * PITCH_X + HEAD_X[0] + WIRE, (row + 1) * PITCH_Y + HEAD_BOTTOM[1])
    for row in (low, high):
        for column in range(COLUMNS):
            dummy(row, column)
        head_bar(row, -1, COLUMNS, False)

    # Resistor rows; every unused place holds a tied dummy
    ends = {}
    for row, (kind, count) in rows.items():
        columns = units_in_row(kind, count)
        for column in range(COLUMNS):
            if column in columns:
                drawing.place(unit, column * PITCH_X, row * PITCH_Y)
            else:
                dummy(row, column)
        head_bar(row, -1, columns[0] - 1, False)
        head_bar(row, columns[-1] + 1, COLUMNS, False)
        ends[row] = columns

    # Series links alternate between the top and bottom heads
    def link_row(row, order):
        for index in range(len(order) - 1):
            top = index % 2 == 0
            head_bar(row, min(order[index], order[index + 1]), max(order[index], order[index + 1]), top)
        return len(order) % 2 == 0

    # String: s0 at the bottom of its first unit, tap k between units k-1 and k
    string_columns = ends[0]
    link_row(0, string_columns)
    taps = []
    for tap in range(TAPS):
        if tap == 0:
            taps.append((unit_x(string_columns[0]), head_y(0, False)))
        elif tap == STRING:
            taps.append((unit_x(string_columns[-1]), head_y(0, True)))
        else:
            x = (string_columns[tap - 1] + 1) * PITCH_X - (PITCH_X - BODY_WIDTH) / 2
            taps.append((x, head_y(0, tap % 2 == 1)))

    # Channels beside the array carry the row-to-row links on Metal3
    array_left = -1 * PITCH_X - 0.2
    array_right = (COLUMNS + 1) * PITCH_X - 1.0
    ring_width = 1.0
    left_channel = array_left - 1.0 - ring_width - 1.0
    right_channel = array_right + 1.0 + ring_width + 1.0
    segments = {"left": [], "right": []}

    def stub(row, column, top, side):
        y = head_y(row, top)
        drawing.via(unit_x(column), y, 1, 2)
        return (side, y, unit_x(column))

    # Chains through the rows of each kind, bottom row first, direction alternating
    chain_ends = {}
    for kind in ("RT", "RB"):
        kind_rows = sorted(r for r in rows if rows[r][0] == kind)
        # RT must leave its last row on the right; RB must enter its first row on the right
        if kind == "RT":
            last_right = True
            forward = [None] * len(kind_rows)
            for index in range(len(kind_rows) - 1, -1, -1):
                forward[index] = last_right if (len(kind_rows) - 1 - index) % 2 == 0 else not last_right
        else:
            forward = [(index % 2 == 1) for index in range(len(kind_rows))]
        points = []
        for index, row in enumerate(kind_rows):
            columns = ends[row]
            order = columns if forward[index] else columns[::-1]
            exit_top = not link_row(row, order)
            entry_side = "left" if forward[index] else "right"
            exit_side = "right" if forward[index] else "left"
            points.append((row, order[0], False, entry_side, order[-1], exit_top, exit_side))
        chain_ends[kind] = points

        # Row-to-row links
        for this, following in zip(points, points[1:]):
            a = stub(this[0], this[4], this[5], this[6])
            b = stub(following[0], following[1], following[2], following[3])
            assert a[0] == b[0]
            segments[a[0]].append((a, b, None))

    # Terminals: TOP at the RT entry, s31 and s0 on the right, the RB exit to the ring
    rt_first, rt_last = chain_ends["RT"][0], chain_ends["RT"][-1]
    rb_first, rb_last = chain_ends["RB"][0], chain_ends["RB"][-1]
    top_stub = stub(rt_first[0], rt_first[1], False, rt_first[3])
    segments[top_stub[0]].append((top_stub, None, "TOP"))
    segments["right"].append((stub(rt_last[0], rt_last[4], rt_last[5], rt_last[6]), None, STRING))
    segments["right"].append((stub(rb_first[0], rb_first[1], False, rb_first[3]), None, 0))
    ring_column = COLUMNS if rb_last[6] == "right" else -1
    head_bar(rb_last[0], min(ring_column, rb_last[4]), max(ring_column, rb_last[4]), rb_last[5])

    # Compact tap tracks on Metal4 next to the string
    string_bottom = head_y(0, False) - WIRE / 2
    string_top = head_y(0, True) + WIRE / 2
    compact = {}
    for tap in range(TAPS):
        if tap < TAPS // 2:
            compact[tap] = string_bottom - 0.9 - (TAPS // 2 - 1 - tap) * TRACK
        else:
            compact[tap] = string_top + 0.9 + (tap - TAPS // 2) * TRACK

    # Assign channel tracks so that no two links on one track overlap
    top_label_y = (pairs + 1) * PITCH_Y + 3.81 + 1.0
    track_x = {}
    edges = {}
    for side, items in segments.items():
        spans = []
        for a, b, tap in items:
            y2 = b[1] if b else (top_label_y if tap == "TOP" else compact[tap])
            spans.append((min(a[1], y2), max(a[1], y2), a, b, tap))
        spans.sort(key=lambda s: s[0])
        tracks = []
        step = -TRACK if side == "left" else TRACK
        for low_y, high_y, a, b, tap in spans:
            for index, last in enumerate(tracks):
                if low_y > last + 2 * TRACK:
                    tracks[index] = high_y
                    break
            else:
                index = len(tracks)
                tracks.append(high_y)
            x = (left_channel if side == "left" else right_channel) + index * step
            drawing.vwire(METAL3, x, low_y, high_y)
            for end in (a, b):
                if end:
                    drawing.hwire(METAL2, end[2], x, end[1])
                    drawing.via(x, end[1], 2, 3)
            if tap == "TOP":
                drawing.label(METAL3, x, high_y, "TOP")
            elif tap is not None:
                track_x[tap] = x
        edges[side] = (left_channel if side == "left" else right_channel) + max(0, len(tracks) - 1) * step
    right_edge = edges["right"]
    for tap, x in track_x.items():
        drawing.via(x, compact[tap], 3, 4)

    # Tap drops on Metal2 from the string to the compact tracks
    for tap, (x, y) in enumerate(taps):
        drawing.via(x, y, 1, 2)
        drawing.vwire(METAL2, x, y, compact[tap])
        drawing.via(x, compact[tap], 2, 4)

    # Rows of the first level, clear of the compact tracks above and below the string
    rows_below = TAPS // 4
    low_row = compact[0] - TREE_CLEARANCE - ODD_RAISE
    high_row = compact[TAPS - 1] + TREE_CLEARANCE
    row_y = [low_row - (rows_below - 1 - row) * TREE_PITCH if row < rows_below
             else high_row + (row - rows_below) * TREE_PITCH for row in range(TAPS // 2)]
    tree_y = {tap: row_y[tap // 2] + (ODD_RAISE if tap % 2 else 0.0) for tap in range(TAPS)}

    # Fan the tracks out to the rows; even taps continue on Metal4, odd taps on Metal5
    fan_left = right_edge + 2.0
    fan_x = {}
    for tap in range(TAPS):
        slot = tap if tap < TAPS // 2 else TAPS - 1 - tap
        fan_x[tap] = fan_left + slot * TRACK
    tree_left = fan_left + (TAPS // 2) * TRACK + 1.0 - TIE_X
    odd_left = tree_left + COLUMN_WIDTH
    for tap in range(TAPS):
        x_tap = taps[tap][0]
        drawing.hwire(METAL4, x_tap, fan_x[tap], compact[tap])
        drawing.via(fan_x[tap], compact[tap], 3, 4)
        drawing.vwire(METAL3, fan_x[tap], compact[tap], tree_y[tap])
        if tap % 2:
            drawing.via(fan_x[tap], tree_y[tap], 3, 5)
            drawing.hwire(METAL5, fan_x[tap], odd_left - 0.1, tree_y[tap])
        else:
            drawing.via(fan_x[tap], tree_y[tap], 3, 4)
            drawing.hwire(METAL4, fan_x[tap], tree_left - 0.1, tree_y[tap])

    # Transmission gates of every level: (column, origin, lower branch)
    levels = [[(0 if tap % 2 == 0 else 1, tree_y[tap] - INPUT_Y, tap % 2 == 0) for tap in range(TAPS)]]
    joins = []
    for level in range(1, BITS):
        gates = levels[-1]
        outputs = []
        for index in range(0, len(gates), 2):
            lower, upper = gates[index], gates[index + 1]
            if level == 1:
                outputs.append(upper[1] + OUTPUT_Y)
            else:
                outputs.append((lower[1] + upper[1]) / 2 + OUTPUT_Y)
            joins.append((level, lower, upper, outputs[-1]))
        column = level + 1
        levels.append([(column, y - INPUT_Y, index % 2 == 0) for index, y in enumerate(outputs)])
    origins = [gate[1] for gates in levels for gate in gates]
    tree_bottom = min(origins) - 3.0
    tree_top = max(origins) + 8.0
    vdd_y = tree_top - 1.0

    def column_x(column):
        return tree_left + column * COLUMN_WIDTH

    # Tap tree
    print(f"tap tree: {len(origins)} transmission gates in {BITS + 1} columns, "
          f"first level {TAPS // 2} rows at {TREE_PITCH} um")
    nmos = drawing.pcell("nmosHV", {"w": "20u", "l": "0.45u", "ng": "4"})
    pmos = drawing.pcell("pmosHV", {"w": "1u", "l": "0.45u", "ng": "1"})
    for gates in levels:
        for column, y0, lower_branch in gates:
            transmission_gate(drawing, nmos, pmos, column_x(column), y0, lower_branch)
            if column == 1:
                drawing.via(column_x(column) - 0.1, y0 + INPUT_Y, 4, 5)

    # Join each pair and carry it to the next level, from the upper gate's output at the first level
    for level, lower, upper, y_next in joins:
        x_lower = column_x(lower[0]) + OUTPUT_X
        x_upper = column_x(upper[0]) + OUTPUT_X
        y_lower, y_upper = lower[1] + OUTPUT_Y, upper[1] + OUTPUT_Y
        drawing.via(x_lower, y_lower, 2, 3)
        drawing.via(x_upper, y_upper, 2, 3)
        if x_lower != x_upper:
            drawing.hwire(METAL3, x_lower, x_upper, y_lower)
        drawing.vwire(METAL3, x_upper, y_lower, y_upper)
        drawing.hwire(METAL3, x_upper, column_x(level + 1) - 0.1, y_next)
    last = levels[-1]
    x_out = column_x(last[0][0]) + OUTPUT_X
    y_lower, y_upper = last[0][1] + OUTPUT_Y, last[1][1] + OUTPUT_Y
    drawing.via(x_out, y_lower, 2, 3)
    drawing.via(x_out, y_upper, 2, 3)
    drawing.vwire(METAL3, x_out, y_lower, y_upper)
    drawing.label(METAL3, x_out, y_upper, "TAP")

    # Gate buses on Metal4, the two first-level columns joined on Metal5 above the tree
    columns = BITS + 1
    for column in range(columns):
        x0 = column_x(column)
        bit = max(0, column - 1)
        low_y = min(gate[1] for gates in levels for gate in gates if gate[0] == column)
        for x, name in ((GATE_T_X, f"T{bit}"), (GATE_TB_X, f"TB{bit}")):
            drawing.vwire(METAL4, x0 + x, low_y + 5.0, tree_top - 0.5)
            if column == 1:
                drawing.via(x0 + x, tree_top - 0.5 - (x - GATE_T_X), 4, 5)
                drawing.hwire(METAL5, column_x(0) + x, x0 + x, tree_top - 0.5 - (x - GATE_T_X))
            elif column == 0:
                drawing.via(x0 + x, tree_top - 0.5 - (x - GATE_T_X), 4, 5)
            if column != 1:
                drawing.label(METAL4, x0 + x, tree_top - 0.5, name)

        # Substrate tie strip on the left, well tie strip on the right
        drawing.strip("ptap1", x0 + TIE_X, tree_bottom, 1.0, tree_top - tree_bottom)
        well_low = low_y + PMOS_Y - 1.0
        drawing.strip("ntap1", x0 + WELL_TIE_X, well_low, 1.0, vdd_y + 0.5 - well_low)
        drawing.box(NWELL, x0 + PMOS_X - 0.62, well_low - 0.7, x0 + WELL_TIE_X + 1.7, vdd_y + 1.2)
        drawing.via(x0 + WELL_TIE_X + 0.5, vdd_y, 1, 2)
        drawing.box(THICKGATEOX, x0 - 0.6, low_y - 1.0, x0 + WELL_TIE_X + 2.0, vdd_y + 1.5)
    tree_right = column_x(columns - 1) + OUTPUT_X + 1.5

    # VDD rail for the wells
    drawing.hwire(METAL2, tree_left, tree_right - 1.0, vdd_y)
    drawing.label(METAL2, tree_left, vdd_y, "VDD")

    # Substrate tie rings around the array and around the block
    inner = (array_left - 1.0 - ring_width, (low * PITCH_Y) - 0.61 - 1.0 - ring_width,
             array_right + 1.0 + ring_width, (high * PITCH_Y) + 3.81 + 1.0 + ring_width)
    outer_low = min(inner[1], tree_bottom) - 3.0
    outer_high = max(inner[3], tree_top) + 2.0
    outer = (edges["left"] - 2.0 - ring_width, outer_low - ring_width,
             tree_right + 1.0 + ring_width, outer_high + ring_width)
    for ring in (inner, outer):
        tie_ring(drawing, *ring, ring_width)

    # Join the dummies to the inner ring, the inner ring to the outer one, and the tree ties
    for row in (low, high):
        top = row == high
        drawing.box(METAL1, -PITCH_X + HEAD_X[0], head_y(row, top) - WIRE / 2,
                    -PITCH_X + HEAD_X[0] + WIRE, inner[3] - 0.5 if top else inner[1] + 0.5)
    for y in (inner[1], inner[3]):
        drawing.vwire(METAL1, inner[0] + 0.5, y, outer[1] + 0.5 if y == inner[1] else outer[3] - 0.5, 0.84)
    drawing.label(METAL1, outer[0] + 0.5, (outer[1] + outer[3]) / 2, "VSS")
    for column in range(BITS + 1):
        x0 = column_x(column) + TIE_X + 0.5
        drawing.box(METAL1, x0 - 0.42, outer[1] + 0.5, x0 + 0.42, tree_bottom + 0.5)
        drawing.box(METAL1, x0 - 0.42, tree_top - 0.5, x0 + 0.42, outer[3] - 0.5)
    return drawing


def tie_ring(drawing, x1, y1, x2, y2, width):
    # Four ptap strips, apart at the corners, under a continuous Metal1 ring
    drawing.strip("ptap1", x1, y1, x2 - x1, width)
    drawing.strip("ptap1", x1, y2 - width, x2 - x1, width)
    drawing.strip("ptap1", x1, y1 + width + 0.5, width, y2 - y1 - 2 * width - 1.0)
    drawing.strip("ptap1", x2 - width, y1 + width + 0.5, width, y2 - y1 - 2 * width - 1.0)
    for x_a, y_a, x_b, y_b in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                               (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
        drawing.box(METAL1, x_a + 0.08, y_a + 0.08, x_b - 0.08, y_b - 0.08)


def transmission_gate(drawing, nmos, pmos, x0, y0, lower_branch):
    # NMOS fingers vertical; strips 0, 2 and 4 are the input, 1 and 3 the output
    drawing.place(nmos, x0, y0)
    drawing.box(GATPOLY, x0 + 0.34, y0 + 5.18, x0 + 3.28, y0 + 5.62)
    for index in range(8):
        x = x0 + 0.45 + index * 0.36
        drawing.box(CONT, x, y0 + 5.32, x + 0.16, y0 + 5.48)
    drawing.box(METAL1, x0 + 0.34, y0 + 5.27, x0 + 3.28, y0 + 5.53)
    strips = [x0 + 0.15 + index * 0.83 for index in range(5)]
    for index, x in enumerate(strips):
        y = y0 + (INPUT_Y if index % 2 == 0 else OUTPUT_Y)
        drawing.pad(METAL1, x, y)
        drawing.pad(VIA1, x, y, VIA)

    # PMOS beside it; its gate contact is above the device
    px, py = x0 + PMOS_X, y0 + PMOS_Y
    drawing.place(pmos, px, py)
    drawing.box(GATPOLY, px + 0.34, py + 1.18, px + 0.79, py + 1.8)
    drawing.box(CONT, px + 0.41, py + 1.51, px + 0.57, py + 1.67)
    drawing.box(METAL1, px + 0.41, py + 1.46, px + 0.57, y0 + 6.0)
    source_x, drain_x = px + 0.15, px + 0.98
    drawing.box(METAL1, source_x - 0.08, y0 + INPUT_Y, source_x + 0.08, py + 0.5)
    drawing.box(METAL1, drain_x - 0.08, py + 0.5, drain_x + 0.08, y0 + OUTPUT_Y)
    for x, y in ((source_x, y0 + INPUT_Y), (drain_x, y0 + OUTPUT_Y)):
        drawing.pad(METAL1, x, y)
        drawing.pad(VIA1, x, y, VIA)

    # Input and output combs on Metal2, the input reached by a stack at the left
    drawing.hwire(METAL2, x0 - 0.1, source_x, y0 + INPUT_Y)
    drawing.via(x0 - 0.1, y0 + INPUT_Y, 2, 4)
    drawing.hwire(METAL2, strips[1], x0 + OUTPUT_X, y0 + OUTPUT_Y)

    # Gates to the buses: T drives the NMOS of the lower branch and the PMOS of the upper one
    nmos_x = x0 + (GATE_T_X if lower_branch else GATE_TB_X)
    pmos_x = x0 + (GATE_TB_X if lower_branch else GATE_T_X)
    drawing.via(nmos_x, y0 + 5.4, 1, 4)
    drawing.box(METAL1, pmos_x - 0.2, y0 + 5.75, px + 0.57, y0 + 6.0)
    drawing.via(pmos_x, y0 + 5.875, 1, 4)


def main():
    parser = argparse.ArgumentParser(description="Draw the trim array.")
    parser.add_argument("--nt", type=int, required=True, help="units in RT")
    parser.add_argument("--nb", type=int, required=True, help="units in RB")
    parser.add_argument("-o", "--output", default="build/gds/trim_array.gds")
    args = parser.parse_args()
    if args.nt < 1 or args.nb < 1:
        parser.error("--nt and --nb must be at least 1")

    drawing = draw(args.nt, args.nb)
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    drawing.layout.write(args.output)
    box = drawing.top.dbbox()
    print(f"wrote {args.output}: NT={args.nt} NB={args.nb} "
          f"{box.width():.1f} um x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
