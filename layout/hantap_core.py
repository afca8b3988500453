import argparse
import os
import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

ACTIV, GATPOLY, CONT, METAL1, METAL2, METAL3 = 1, 5, 6, 8, 10, 30
PSD, VIA1, SALBLOCK, VIA2, NWELL, THICKOX, HEATRES, EXTBLOCK, POLYRES = 14, 19, 28, 29, 31, 44, 52, 111, 128
LABEL = 25

NPN_PITCH_X, NPN_PITCH_Y = 6.7, 7.11    # pSD rings of neighbouring units abut
UNIT_PITCH = 1.6
UNIT_W, UNIT_L = 1.0, 38.5
SEGMENT_W, SEGMENT_PITCH = 4.0, 6.0
STRING_X, STRING_Y = 100.0, 70.0
TRACK = 0.8


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=LABEL))

    def via1(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL1, x - 0.15, y - 0.2, x + 0.15, y + 0.2)
        self.box(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via2(self, x, y):
        self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(METAL3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stack(self, x, y):
        self.via1(x, y)
        self.via2(x, y)

    def vertical(self, layer, x, y0, y1, width=0.4):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def horizontal(self, layer, y, x0, x1, width=0.4):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def contacts(self, x0, x1, y, pitch=0.5):
        count = int((x1 - x0 - 0.16) / pitch) + 1
        start = (x0 + x1) / 2 - (count - 1) * pitch / 2
        for n in range(count):
            x = start + n * pitch
            self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    # RPPD
    # Heads, bar contacts and markers as the kit's rppd PCell draws them. The body has PolyRes
    # over it instead of GatPoly, and the length is that of the SalBlock.
    def rppd(self, x, y, w, l, horizontal=False, markers=True):
        def box(layer, u0, v0, u1, v1):
            if horizontal:
                self.box(layer, x + v0, y + u0, x + v1, y + u1)
            else:
                self.box(layer, x + u0, y + v0, x + u1, y + v1)

        box(GATPOLY, 0, -0.43, w, 0)
        box(GATPOLY, 0, l, w, l + 0.43)
        box(POLYRES, 0, 0, w, l)
        box(HEATRES, 0, 0, w, l)
        box(CONT, 0.07, -0.36, w - 0.07, -0.2)
        box(CONT, 0.07, l + 0.2, w - 0.07, l + 0.36)
        box(METAL1, 0.02, -0.43, w - 0.02, -0.13)
        box(METAL1, 0.02, l + 0.13, w - 0.02, l + 0.43)
        if markers:
            box(PSD, -0.18, -0.61, w + 0.18, l + 0.61)
            box(SALBLOCK, -0.2, 0, w + 0.2, l)
            box(EXTBLOCK, -0.2, -0.61, w + 0.2, l + 0.61)

    # TRANSMISSION GATE
    # NMOS next to the string, PMOS above it in the well strip; both channels run along x.
    # The origin is the NMOS active corner; side is +1 above the string and -1 below it.
    def transmission_gate(self, xg, y_origin, side, index):
        x0 = xg - 2.55

        def box(layer, u0, v0, u1, v1):
            self.box(layer, x0 + u0, y_origin + side * v0, x0 + u1, y_origin + side * v1)

        def at(u, v):
            return x0 + u, y_origin + side * v

        pmos_y = 2.95
        for v in (0.0, pmos_y):
            box(ACTIV, 0, v, 2, v + 1.13)
            box(GATPOLY, -1.0, v + 0.34, 2.18, v + 0.79)
            box(CONT, -0.855, v + 0.485, -0.695, v + 0.645)
            box(METAL1, -1.25, v + 0.385, -0.6, v + 0.745)
            for n in range(6):
                u = 0.07 + 0.34 * n
                box(CONT, u, v + 0.07, u + 0.16, v + 0.23)
                box(CONT, u, v + 0.9, u + 0.16, v + 1.06)
        box(PSD, -1.4, pmos_y - 0.18, 2.4, pmos_y + 1.31)

        # tap side on the outer strips, TAP on the inner ones
        box(METAL1, 0, 0.07, 2.7, 0.23)
        box(METAL1, 0, pmos_y + 0.9, 2.7, pmos_y + 1.06)
        box(METAL1, 2.4, -0.9, 2.7, pmos_y + 1.06)
        box(METAL1, 0.02, 0.9, 1.98, 1.06)
        box(METAL1, 0.02, pmos_y + 0.07, 1.98, pmos_y + 0.23)
        box(METAL1, 0.85, 0.9, 1.15, pmos_y + 0.23)
        self.via1(*at(1.0, 1.95))
        self.stack(*at(2.55, -0.7))

        self.label(METAL1, f"SEL{index}", *at(-0.925, 0.565))
        self.label(METAL1, f"SELB{index}", *at(-0.925, pmos_y + 0.565))


def common_centroid():
    """Unit names of the 11 by 11 array, row by row from the bottom."""
    q1 = {(1, 3), (1, -3), (-1, 3), (-1, -3), (3, 1), (3, -1), (-3, 1), (-3, -1)}
    q3 = {(i, j) for i in (-1, 0, 1) for j in (-1, 0, 1)} - {(0, 0)}
    grid = []
    for row in range(11):
        line = []
        for col in range(11):
            i, j = row - 5, col - 5
            if max(abs(i), abs(j)) == 5 or (i, j) == (0, 0):
                line.append("dummy")
            elif (i, j) in q1:
                line.append("Q1")
            elif (i, j) in q3:
                line.append("Q3")
            else:
                line.append("Q2")
        grid.append(line)
    return grid


def interleave(counts):
    """Resistor class of each unit place, each class spread evenly over the row."""
    keys = []
    for order, (name, count) in enumerate(counts.items()):
        keys += [((n + 0.5) / count, order, name) for n in range(count)]
    return [name for _, _, name in sorted(keys)]


def schematic_values(path):
    text = Path(path).read_text()
    lengths = {int(k): float(l) for k, l in re.findall(r"^XRS(\d+) \S+ \S+ VSS rppd w=4u l=([\d.]+)u", text, re.M)}
    units = {name: len(re.findall(rf"^X{name}_\d+ ", text, re.M)) for name in ("R2", "RX", "RY", "RF")}
    return [lengths[k] for k in range(16)], units


def main():
    parser = argparse.ArgumentParser(description="Draw hantap_core.")
    parser.add_argument("--schematic", default=str(ROOT / "ip/hantap_core.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/gds/hantap_core.gds"))
    args = parser.parse_args()

    segments, units = schematic_values(args.schematic)
    kit = gdstk.read_gds(str(KIT_GDS))
    npn = next(cell for cell in kit.cells if cell.name == "npn13G2")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("hantap_core")
    for cell in npn.dependencies(True) + [npn]:
        library.add(cell)
    d = Drawing(top)

    # RESISTOR ARRAY
    # One row of 1 um units with a shorted dummy at each end. Joints of neighbours are
    # bridged in Metal1, the others jump along a Metal2 track of their resistor.
    names = ["dummy"] + interleave(units) + ["dummy"]
    columns = len(names)
    top_tracks = {name: UNIT_L + 1.1 + TRACK * n for n, name in enumerate(["R2", "RX", "RY", "RF", "N", "BQ3", "VSS", "F1", "E2"])}
    bottom_tracks = {name: -1.1 - TRACK * n for n, name in enumerate(["R2", "RX", "RY", "RF", "VREF"])}
    chains = {"R2": ("VREF", "N", "bottom"), "RX": ("N", "BQ3", "top"), "RY": ("BQ3", "VSS", "top"), "RF": ("F1", "E2", "top")}
    x_right = (columns - 1) * UNIT_PITCH + UNIT_W

    d.box(PSD, -0.18, -0.61, x_right + 0.18, UNIT_L + 0.61)
    d.box(SALBLOCK, -0.2, 0, x_right + 0.2, UNIT_L)
    d.box(EXTBLOCK, -0.2, -0.61, x_right + 0.2, UNIT_L + 0.61)
    for col in range(columns):
        d.rppd(col * UNIT_PITCH, 0, UNIT_W, UNIT_L, markers=False)

    def head(col, end):
        x = col * UNIT_PITCH + UNIT_W / 2
        return x, (UNIT_L + 0.28 if end == "top" else -0.28)

    def to_track(col, end, track_y):
        x, y = head(col, end)
        d.vertical(METAL1, x, min(y, track_y), max(y, track_y), 0.3)
        d.via1(x, track_y)

    for name, (first, last, start) in chains.items():
        places = [col for col, unit in enumerate(names) if unit == name]
        other = "top" if start == "bottom" else "bottom"
        tracks = top_tracks if start == "top" else bottom_tracks
        to_track(places[0], start, tracks[first])
        end = start if len(places) % 2 == 0 else other
        to_track(places[-1], end, (top_tracks if end == "top" else bottom_tracks)[last])
        for n in range(1, len(places)):
            side = other if n % 2 else start
            left, right = places[n - 1], places[n]
            if right == left + 1:
                y = head(left, side)[1]
                d.box(METAL1, left * UNIT_PITCH + 0.02, y - 0.15, right * UNIT_PITCH + UNIT_W - 0.02, y + 0.15)
            else:
                track_y = (top_tracks if side == "top" else bottom_tracks)[name]
                to_track(left, side, track_y)
                to_track(right, side, track_y)
                d.horizontal(METAL2, track_y, head(left, side)[0] - 0.2, head(right, side)[0] + 0.2)
    for col, outside in ((0, -0.6), (columns - 1, x_right + 0.6 - (columns - 1) * UNIT_PITCH)):
        x = col * UNIT_PITCH
        d.box(METAL1, min(x + 0.02, x + outside), -0.43, max(x + 0.98, x + outside), -0.13)
        d.box(METAL1, min(x + 0.02, x + outside), UNIT_L + 0.13, max(x + 0.98, x + outside), UNIT_L + 0.43)
        d.vertical(METAL1, x + outside, -0.43, UNIT_L + 0.43, 0.3)
        to_track(col, "top", top_tracks["VSS"])
    for name, y in list(top_tracks.items())[4:]:
        d.horizontal(METAL2, y, -0.4, x_right + 0.4)
    d.horizontal(METAL2, bottom_tracks["VREF"], -0.4, x_right + 0.4)
    d.label(METAL2, "VREF", 0.0, bottom_tracks["VREF"])

    # NPN ARRAY
    # Q1 and Q3 each sit on a set of places that is symmetric about the centre unit in both
    # axes, so Q1, Q2 and Q3 share one centroid. Every unit is the kit's cell, unrotated. The
    # cell brings its own Via1 on the emitter, so the VSS track covers them in Metal2. A dummy
    # ties its base to its emitter and leaves the collector open, as the schematic says.
    npn_x, npn_y = 4.0, 56.0
    joins = {name: 76.0 + 1.2 * n for n, name in enumerate(["VSS", "A", "E2", "N", "BQ3"])}
    row_tracks = {"VSS": 0.0, "A": 1.9, "E2": 2.6, "N": 3.3, "BQ3": -2.2}
    nets = {"Q1": ("A",), "Q2": ("E2",), "Q3": ("N", "BQ3"), "dummy": ()}
    reach = {name: [] for name in joins}
    for row, line in enumerate(common_centroid()):
        cy = npn_y + row * NPN_PITCH_Y
        used = {"VSS"}
        for col, unit in enumerate(line):
            cx = npn_x + col * NPN_PITCH_X
            top.add(gdstk.Reference(npn, (cx, cy)))
            if unit in ("Q1", "Q2"):
                d.box(METAL1, cx + 0.65, cy - 1.26, cx + 0.975, cy + 1.25)
            if unit == "dummy":
                d.box(METAL1, cx - 0.2, cy - 1.1, cx + 0.2, cy - 0.7)
            for net in nets[unit]:
                y = cy + row_tracks[net]
                strip = cy + 1.1 if y > cy else cy - 1.1
                d.vertical(METAL1, cx, min(y, strip), max(y, strip), 0.3)
                d.via1(cx, y)
                used.add(net)
        for net in used:
            y = cy + row_tracks[net]
            d.horizontal(METAL2, y, npn_x - 3.0, joins[net] + 0.2, 1.6 if net == "VSS" else 0.4)
            d.via2(joins[net], y)
            reach[net].append(y)

    # PTAT STRING
    # Segments stand side by side and the current turns at every tap, so even taps are on
    # the top heads and odd taps on the bottom heads. Each tap's gate sits on the same side.
    def segment_x(k):
        return STRING_X + SEGMENT_PITCH * k

    def segment_y(length):
        return snap(STRING_Y - length / 2)

    def head_y(length, side):
        y = segment_y(length)
        return y + length + 0.28 if side > 0 else y - 0.28

    for k, length in enumerate(segments[:15]):
        d.rppd(segment_x(k), segment_y(length), SEGMENT_W, length)
    for k, length in ((-1, segments[0]), (15, segments[14])):
        d.rppd(segment_x(k), segment_y(length), SEGMENT_W, length)
        x = segment_x(k) + SEGMENT_W / 2
        d.vertical(METAL1, x, head_y(length, 1), STRING_Y + 4.35, 0.3)
        d.vertical(METAL1, x, STRING_Y - 4.35, head_y(length, -1), 0.3)

    gate_x = [segment_x(k) - 1.0 for k in range(16)]
    for k in range(16):
        side = 1 if k % 2 == 0 else -1
        heads = [j for j in (k - 1, k) if 0 <= j < 15]
        ys = [head_y(segments[j], side) for j in heads]
        x0 = min(segment_x(heads[0]) + 0.02, gate_x[k] - 0.3)
        x1 = max(segment_x(heads[-1]) + SEGMENT_W - 0.02, gate_x[k] + 0.3)
        d.box(METAL1, x0, min(ys) - 0.15, x1, max(ys) + 0.15)
        y_head = (min(ys) + max(ys)) / 2
        name = "B" if k == 0 else f"T{k}"
        d.label(METAL1, name, gate_x[k], y_head)
        d.stack(gate_x[k], y_head)
        y_gate = STRING_Y + side * 6.0
        d.vertical(METAL3, gate_x[k], min(y_head, y_gate - side * 0.7), max(y_head, y_gate - side * 0.7))
        d.transmission_gate(gate_x[k], y_gate, side, k)

    # GATE ROWS
    row_x0, row_x1 = STRING_X - 7.0, STRING_X + 93.0
    tap_x, vdd_x = row_x1 + 2.0, row_x1 + 3.5
    for side in (1, -1):
        y_gate = STRING_Y + side * 6.0

        def across(layer, v0, v1, x0=row_x0, x1=row_x1):
            d.box(layer, x0, y_gate + side * v0, x1, y_gate + side * v1)

        across(ACTIV, -1.9, -1.4)
        across(PSD, -1.95, -1.35, row_x0 - 0.1, row_x1 + 0.1)
        across(METAL1, -1.83, -1.47, joins["VSS"] - 0.2, row_x1)
        d.contacts(row_x0 + 0.2, row_x1 - 0.2, y_gate - side * 1.65)
        # meet the VSS join between two npn rows, clear of their tracks
        rail_y = y_gate - side * 1.65
        free_y = npn_y + 4.1 + NPN_PITCH_Y * round((rail_y - npn_y - 4.1) / NPN_PITCH_Y)
        d.vertical(METAL1, joins["VSS"], min(rail_y, free_y), max(rail_y, free_y), 0.36)
        d.stack(joins["VSS"], free_y)
        reach["VSS"].append(free_y)
        across(NWELL, 2.33, 6.2)
        across(THICKOX, -0.52, 6.2)
        across(ACTIV, 5.0, 5.5, row_x0 + 0.8, row_x1 - 0.8)
        across(METAL1, 5.07, 5.43, row_x0 + 0.8, vdd_x + 0.2)
        d.contacts(row_x0 + 1.0, row_x1 - 1.0, y_gate + side * 5.25)
        d.stack(vdd_x, y_gate + side * 5.25)
        d.horizontal(METAL2, y_gate + side * 1.95, row_x0, tap_x + 0.2)
        d.via2(tap_x, y_gate + side * 1.95)
    d.vertical(METAL3, tap_x, STRING_Y - 7.95, STRING_Y + 7.95)
    d.vertical(METAL3, vdd_x, STRING_Y - 11.25, STRING_Y + 11.25)
    d.label(METAL3, "TAP", tap_x, STRING_Y)
    d.label(METAL3, "VDD", vdd_x, STRING_Y)

    # STRING FOOT
    # The long segment lies under the lower gate row, from T15 back towards the resistor array.
    foot_length = segments[15]
    foot_right = segment_x(14) + SEGMENT_W / 2
    foot_x = foot_right - 0.28 - foot_length
    foot_y = STRING_Y - 17.2
    d.rppd(foot_x, foot_y, SEGMENT_W, foot_length, horizontal=True)
    t15_y = head_y(segments[14], -1)
    d.stack(foot_right, t15_y)
    d.stack(foot_right, foot_y + 2.0)
    d.vertical(METAL3, foot_right, foot_y + 2.0, t15_y)
    f1_x = foot_x - 0.28
    d.stack(f1_x, foot_y + 2.0)
    d.vertical(METAL3, f1_x, top_tracks["F1"], foot_y + 2.0)
    d.via2(f1_x, top_tracks["F1"])
    d.label(METAL3, "F1", f1_x, foot_y)

    # JOINS
    for net in ("E2", "N", "BQ3", "VSS"):
        reach[net].append(top_tracks[net])
        d.via2(joins[net], top_tracks[net])
    for net, ys in reach.items():
        d.vertical(METAL3, joins[net], min(ys) - 0.2, max(ys) + 0.2)
        d.label(METAL3, net, joins[net], max(ys))

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    x_min, y_min = top.bounding_box()[0]
    x_max, y_max = top.bounding_box()[1]
    print(f"wrote {args.out}: {x_max - x_min:.1f} x {y_max - y_min:.1f} um")


if __name__ == "__main__":
    main()
