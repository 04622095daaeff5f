#!/usr/bin/env python3
# Kit rule test layouts
#
# Writes one GDS a case into the folder given (build/rules/cases by default), cell TOP, with the
# kit's layer numbers typed in (Activ 1/0, pSD 14/0, NWell 31/0, Cont 6/0, Metal1 8/0 and up).
import os
import random
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0),
          "nSD.block": (7, 21), "PWell.block": (46, 21),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    # substrate tie: P+ active with a contact, lower left corner at (x, y), 2 um square
    def tie(self, x, y, contact=True):
        self.box("Activ", x, y, x + 2, y + 2)
        self.box("pSD", x - 0.2, y - 0.2, x + 2.2, y + 2.2)
        if contact:
            self.box("Cont", x + 0.92, y + 0.92, x + 1.08, y + 1.08)

    # guard ring: P+ active ring, 2 um wide, SIZE um outside, with one contact
    def ring(self, x, y, size):
        for layer, grow in [("Activ", 0.0), ("pSD", 0.2)]:
            outer = db.DPolygon(db.DBox(x - grow, y - grow, x + size + grow, y + size + grow))
            outer.insert_hole(db.DBox(x + 2 + grow, y + 2 + grow, x + size - 2 - grow, y + size - 2 - grow))
            self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(outer)
        self.box("Cont", x + 0.92, y + 0.92, x + 1.08, y + 1.08)

    def nplus(self, x1, y1, x2, y2):
        self.box("Activ", x1, y1, x2, y2)

    # two parallel vertical lines: widths, space between them, lengths and lengthwise offset
    def pair(self, layer, x, width_left, width_right, space, length, offset=0.0, length_right=None):
        self.box(layer, x, 0, x + width_left, length)
        right = x + width_left + space
        self.box(layer, right, offset, right + width_right, offset + (length_right or length))

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, f"{name}.gds"))


def latchup_cases():
    cases = {}

    # N+ 1 um square whose near edge is GAP um right of a tie at the origin
    for name, gap in [("lub_far", 25.0), ("lub_near_19p9", 18.9), ("lub_near_20p1", 19.1)]:
        case = Case()
        case.tie(0, 0)
        case.nplus(2 + gap, 0.5, 3 + gap, 1.5)
        cases[name] = case

    # N+ on the diagonal of the tie's corner: 19.80 um and 21.21 um to its far corner
    for name, step in [("lub_diag_19p80", 13.0), ("lub_diag_21p21", 14.0)]:
        case = Case()
        case.tie(0, 0)
        case.nplus(2 + step, 2 + step, 3 + step, 3 + step)
        cases[name] = case

    # an N+ strip that starts 8 um from the tie and ends 25 um from it
    case = Case()
    case.tie(0, 0)
    case.nplus(10, 0.5, 27, 1.5)
    cases["lub_strip"] = case

    # N+ at the centre of a 60 um guard ring, 28 um from it; N+ 19 um inside the ring
    case = Case()
    case.ring(0, 0, 60)
    case.nplus(29.5, 29.5, 30.5, 30.5)
    cases["lub_ring_centre"] = case
    case = Case()
    case.ring(0, 0, 60)
    case.nplus(20, 29.5, 21, 30.5)
    cases["lub_ring_near"] = case

    # a P+ tap without contact 5 um away, the tied tap 25 um away
    case = Case()
    case.tie(0, 0)
    case.tie(20, 0, contact=False)
    case.nplus(27, 0.5, 28, 1.5)
    cases["lub_untied"] = case

    # a tied P+ tap inside an n-well 5 um away does not count
    case = Case()
    case.tie(0, 0)
    case.tie(20, 0)
    case.box("NWell", 19, -1, 23, 3)
    case.nplus(27, 0.5, 28, 1.5)
    cases["lub_tie_in_nwell"] = case

    # a tied P+ tap under PWell:block 5 um away does not count
    case = Case()
    case.tie(0, 0)
    case.tie(20, 0)
    case.box("PWell.block", 19, -1, 23, 3)
    case.nplus(27, 0.5, 28, 1.5)
    cases["lub_tie_in_pwell_block"] = case

    # active under nSD:block is not N+
    case = Case()
    case.tie(0, 0)
    case.nplus(27, 0.5, 28, 1.5)
    case.box("nSD.block", 26.5, 0, 28.5, 2)
    cases["lub_nsd_block"] = case

    # no substrate tie at all
    case = Case()
    case.nplus(0, 0, 1, 1)
    cases["lub_no_tie"] = case

    # two far N+ areas, 22 um and 26 um, on either side of the tie in both orders
    for name, (left, right) in [("lub_order_a", (21.0, 25.0)), ("lub_order_b", (25.0, 21.0))]:
        case = Case()
        case.tie(0, 0)
        case.nplus(-left - 1, 0.5, -left, 1.5)
        case.nplus(2 + right, 0.5, 3 + right, 1.5)
        cases[name] = case
    return cases


def spacing_cases():
    cases = {}
    plain = [
        # Metal1: width above 0.3 um, space 0.22 um, run above 1 um
        ("m1_space_0p20", "Metal1", 1.0, 1.0, 0.20, 2.0, 0.0),
        ("m1_space_0p21", "Metal1", 1.0, 1.0, 0.21, 2.0, 0.0),
        ("m1_space_0p22", "Metal1", 1.0, 1.0, 0.22, 2.0, 0.0),
        ("m1_width_0p29", "Metal1", 0.29, 0.29, 0.20, 2.0, 0.0),
        ("m1_width_0p31", "Metal1", 0.31, 0.29, 0.20, 2.0, 0.0),
        ("m1_width_0p31_right", "Metal1", 0.29, 0.31, 0.20, 2.0, 0.0),
        ("m1_run_0p9", "Metal1", 1.0, 1.0, 0.20, 2.0, 1.1),
        ("m1_run_1p0", "Metal1", 1.0, 1.0, 0.20, 2.0, 1.0),
        ("m1_run_1p1", "Metal1", 1.0, 1.0, 0.20, 2.0, 0.9),
        # Metal1 wider than 10 um over more than 10 um: 0.6 um
        ("m1_wide_0p5", "Metal1", 11.0, 11.0, 0.50, 11.0, 0.0),
        # Metal2 to Metal5: width above 0.39 um, space 0.24 um
        ("m2_width_0p38", "Metal2", 0.38, 0.38, 0.23, 2.0, 0.0),
        ("m2_width_0p40", "Metal2", 0.40, 0.38, 0.23, 2.0, 0.0),
        ("m2_space_0p24", "Metal2", 0.40, 0.40, 0.24, 2.0, 0.0),
        ("m2_width_0p31", "Metal2", 0.31, 0.31, 0.23, 2.0, 0.0),
        ("m4_width_0p40", "Metal4", 0.40, 0.40, 0.23, 2.0, 0.0),
        ("m5_width_0p40", "Metal5", 0.40, 0.40, 0.23, 2.0, 0.0),
        # wide Metal3 pair: width and run above 10 um
        ("m3_wide_0p5", "Metal3", 11.0, 11.0, 0.50, 11.0, 0.0),
        ("m3_wide_0p6", "Metal3", 11.0, 11.0, 0.60, 11.0, 0.0),
        ("m3_wide_width_9p9", "Metal3", 9.9, 9.9, 0.50, 11.0, 0.0),
        ("m3_wide_run_9p9", "Metal3", 11.0, 11.0, 0.50, 11.0, 1.1),
        ("m3_wide_run_10p1", "Metal3", 11.0, 11.0, 0.50, 11.0, 0.9),
        # TopMetal2 wider than 5 um over more than 50 um: 5 um
        ("tm2_space_4", "TopMetal2", 6.0, 6.0, 4.0, 60.0, 0.0),
        ("tm2_space_4p9", "TopMetal2", 6.0, 6.0, 4.9, 60.0, 0.0),
        ("tm2_space_5", "TopMetal2", 6.0, 6.0, 5.0, 60.0, 0.0),
        ("tm2_width_4p9", "TopMetal2", 4.9, 4.9, 4.0, 60.0, 0.0),
        ("tm2_run_49", "TopMetal2", 6.0, 6.0, 4.0, 60.0, 11.0),
        ("tm2_run_51", "TopMetal2", 6.0, 6.0, 4.0, 60.0, 9.0),
    ]
    for name, layer, left, right, space, length, offset in plain:
        case = Case()
        case.pair(layer, 0, left, right, space, length, offset)
        cases[name] = case

    # two Metal1 faults, 0.20 um and 0.15 um apart, in both orders
    for name, spaces in [("m1_order_a", (0.20, 0.15)), ("m1_order_b", (0.15, 0.20))]:
        case = Case()
        case.pair("Metal1", 0, 1.0, 1.0, spaces[0], 2.0)
        case.pair("Metal1", 10, 1.0, 1.0, spaces[1], 2.0)
        cases[name] = case
    return cases


def clean_case():
    case = Case()

    # legal neighbours of every planted fault, apart on the floor plan
    case.tie(0, 0)
    case.nplus(20.9, 0.5, 21.9, 1.5)
    case.nplus(15, 15, 16, 16)
    case.box("NWell", 40, -2, 50, 8)
    case.nplus(44, 2, 45, 3)
    case.pair("Metal1", 0, 1.0, 1.0, 0.22, 2.0)
    case.pair("Metal1", 10, 0.29, 0.29, 0.20, 2.0)
    case.pair("Metal1", 20, 1.0, 1.0, 0.20, 2.0, 1.0)
    case.pair("Metal2", 0, 0.38, 0.38, 0.23, 2.0)
    case.pair("Metal3", 0, 11.0, 11.0, 0.60, 11.0)
    case.pair("Metal4", 0, 0.40, 0.40, 0.24, 2.0)
    case.pair("Metal5", 0, 9.9, 9.9, 0.50, 11.0)
    case.pair("TopMetal2", 0, 6.0, 6.0, 5.0, 60.0)
    case.pair("TopMetal2", 100, 4.9, 4.9, 4.0, 60.0)
    return case


def broken_files(folder):
    # garbled: fixed-seed random bytes; truncated: the first half of a real GDS; empty cell
    generator = random.Random(1)
    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(bytes(generator.randrange(256) for _ in range(4096)))
    with open(os.path.join(folder, "clean.gds"), "rb") as handle:
        whole = handle.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as handle:
        handle.write(whole[:len(whole) // 2])
    open(os.path.join(folder, "empty.gds"), "wb").close()
    case = Case()
    case.layout.create_cell("OTHER")
    case.write(folder, "empty_top")


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/rules/cases"
    os.makedirs(folder, exist_ok=True)
    cases = {**latchup_cases(), **spacing_cases(), "clean": clean_case()}
    for name, case in cases.items():
        case.write(folder, name)
    broken_files(folder)
    print(f"rules_layouts: {len(cases)} layouts and 4 broken files in {folder}")


if __name__ == "__main__":
    main()
