import math
import os
import random

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
         "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]


class Case:
    def __init__(self, name, status, figures):
        self.name = name
        self.status = status
        self.figures = figures
        self.shapes = []

    def box(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, (x1, y1, x2, y2)))
        return self

    def tie(self, x1, y1, x2, y2, contact=True):
        self.box("Activ", x1, y1, x2, y2)
        self.box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        if contact:
            xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
            self.box("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        return self

    def nplus(self, x1, y1, x2, y2):
        return self.box("Activ", x1, y1, x2, y2)

    def pair(self, layer, x, y, width, run, space, neighbour=0.2, overhang=2.0):
        # wide line with its left edge at x, and a longer narrow line to its right
        self.box(layer, x, y, x + width, y + run)
        left = x + width + space
        return self.box(layer, left, y - overhang, left + neighbour, y + run + overhang)


def fail(value, x, y):
    return (value, (x, y), "FAIL")


def ok(value, x, y):
    return (value, (x, y), "PASS")


def pair_place(x, y, width, run, space):
    return x + width + space / 2, y + run / 2


def spacing_cases():
    cases = []

    # Metal2 either side of 0.24 um, with a run of 1.5 um and of 0.8 um
    for space, verdict in ((0.23, fail), (0.25, ok)):
        tag = f"{space:.2f}".replace(".", "p")
        cases.append(Case(f"m2_e_space_{tag}_run_1p5", 1 if verdict is fail else 0,
                          {"M2.e": verdict(space, *pair_place(0, 0, 0.5, 1.5, space))})
                     .pair("Metal2", 0, 0, 0.5, 1.5, space))
        cases.append(Case(f"m2_e_space_{tag}_run_0p8", 0, {})
                     .pair("Metal2", 0, 0, 0.5, 0.8, space))

    # run and width just at and just past their thresholds
    cases.append(Case("m2_e_run_1p000", 0, {}).pair("Metal2", 0, 0, 0.5, 1.0, 0.23))
    cases.append(Case("m2_e_run_1p010", 1, {"M2.e": fail(0.23, *pair_place(0, 0, 0.5, 1.01, 0.23))})
                 .pair("Metal2", 0, 0, 0.5, 1.01, 0.23))
    cases.append(Case("m2_e_width_0p390", 0, {}).pair("Metal2", 0, 0, 0.39, 1.5, 0.23))
    cases.append(Case("m2_e_width_0p400", 1, {"M2.e": fail(0.23, *pair_place(0, 0, 0.4, 1.5, 0.23))})
                 .pair("Metal2", 0, 0, 0.4, 1.5, 0.23))

    # 0.6 um class on Metal2
    cases.append(Case("m2_f_space_0p55", 1, {"M2.f": fail(0.55, *pair_place(0, 0, 11, 12, 0.55))})
                 .pair("Metal2", 0, 0, 11, 12, 0.55))
    cases.append(Case("m2_f_space_0p65", 0, {"M2.f": ok(0.65, *pair_place(0, 0, 11, 12, 0.65))})
                 .pair("Metal2", 0, 0, 11, 12, 0.65))
    cases.append(Case("m2_f_run_9", 0, {}).pair("Metal2", 0, 0, 11, 9, 0.55))
    cases.append(Case("m2_f_width_9p9", 0, {}).pair("Metal2", 0, 0, 9.9, 12, 0.55))

    # Metal1
    cases.append(Case("m1_e_space_0p21", 1, {"M1.e": fail(0.21, *pair_place(0, 0, 0.35, 1.5, 0.21))})
                 .pair("Metal1", 0, 0, 0.35, 1.5, 0.21, neighbour=0.16))
    cases.append(Case("m1_e_space_0p23", 0, {"M1.e": ok(0.23, *pair_place(0, 0, 0.35, 1.5, 0.23))})
                 .pair("Metal1", 0, 0, 0.35, 1.5, 0.23, neighbour=0.16))
    cases.append(Case("m1_e_width_0p300", 0, {}).pair("Metal1", 0, 0, 0.3, 1.5, 0.21, neighbour=0.16))
    cases.append(Case("m1_e_run_0p9", 0, {}).pair("Metal1", 0, 0, 0.35, 0.9, 0.21, neighbour=0.16))

    # TopMetal2
    for space, verdict in ((4.5, fail), (5.5, ok)):
        tag = f"{space:.1f}".replace(".", "p")
        cases.append(Case(f"tm2_space_{tag}_run_60", 1 if verdict is fail else 0,
                          {"TM2.bR": verdict(space, *pair_place(0, 0, 6, 60, space))})
                     .pair("TopMetal2", 0, 0, 6, 60, space, neighbour=2.0, overhang=5.0))
    cases.append(Case("tm2_run_40", 0, {}).pair("TopMetal2", 0, 0, 6, 40, 4.5, neighbour=2.0))
    cases.append(Case("tm2_width_5p0", 0, {}).pair("TopMetal2", 0, 0, 5, 60, 4.5, neighbour=2.0))

    # a different figure on every layer, to catch a swapped layer number
    values = {"Metal1": 0.215, "Metal2": 0.234, "Metal3": 0.231,
              "Metal4": 0.236, "Metal5": 0.245, "TopMetal2": 4.9}
    names = {"Metal1": "M1.e", "Metal2": "M2.e", "Metal3": "M3.e",
             "Metal4": "M4.e", "Metal5": "M5.e", "TopMetal2": "TM2.bR"}
    limits = {"M1.e": 0.22, "M2.e": 0.24, "M3.e": 0.24, "M4.e": 0.24, "M5.e": 0.24, "TM2.bR": 5.0}
    case = Case("every_layer", 1, {})
    for index, (layer, space) in enumerate(values.items()):
        x = 100.0 * index
        if layer == "TopMetal2":
            width, run = 6, 60
            case.pair(layer, x, 0, width, run, space, neighbour=2.0, overhang=5.0)
        else:
            width, run = 0.5, 2
            case.pair(layer, x, 0, width, run, space)
        verdict = ok if space >= limits[names[layer]] else fail
        case.figures[names[layer]] = verdict(space, *pair_place(x, 0, width, run, space))
    cases.append(case)

    # two violations of unequal size in either order
    for tag, spaces in (("small_first", (0.21, 0.23)), ("small_second", (0.23, 0.21))):
        case = Case(f"m3_e_order_{tag}", 1, {})
        for index, space in enumerate(spaces):
            case.pair("Metal3", 20.0 * index, 0, 0.5, 2, space)
        index = spaces.index(0.21)
        case.figures["M3.e"] = fail(0.21, *pair_place(20.0 * index, 0, 0.5, 2, 0.21))
        cases.append(case)

    # no space to measure: a wide line alone, and two narrow lines close together
    cases.append(Case("m4_wide_alone", 0, {}).box("Metal4", 0, 0, 0.5, 3))
    cases.append(Case("m4_narrow_pair", 0, {})
                 .box("Metal4", 0, 0, 0.2, 5).box("Metal4", 0.42, 0, 0.62, 5))

    # two wide lines facing each other
    cases.append(Case("m5_wide_pair", 1, {"M5.e": fail(0.23, 0.615, 1.0)})
                 .box("Metal5", 0, 0, 0.5, 2).box("Metal5", 0.73, 0, 1.23, 2))
    return cases


def latchup_cases():
    cases = []

    # straight run either side of 20 um
    for reach, verdict in ((19.5, ok), (20.5, fail)):
        tag = f"{reach:.1f}".replace(".", "p")
        right = 2 + reach
        cases.append(Case(f"lu_b_{tag}", 1 if verdict is fail else 0,
                          {"LU.b": verdict(reach, right, 1.0)})
                     .tie(0, 0, 2, 2).nplus(10, 0, right, 2))

    # diagonal, where a square or a diamond growth gives another answer
    for corner, verdict in ((14.7, ok), (15.5, fail)):
        tag = f"{corner:.1f}".replace(".", "p")
        reach = math.hypot(corner - 1, corner - 1)
        cases.append(Case(f"lu_b_diagonal_{tag}", 1 if verdict is fail else 0,
                          {"LU.b": verdict(reach, corner, corner)})
                     .tie(0, 0, 1, 1).nplus(10, 10, corner, corner))

    # off the axes and diagonals, where a coarse circle reads short
    for reach, verdict in ((19.5, ok), (20.5, fail)):
        tag = f"{reach:.1f}".replace(".", "p")
        x, y = 1 + 0.6 * reach, 1 + 0.8 * reach
        cases.append(Case(f"lu_b_slant_{tag}", 1 if verdict is fail else 0,
                          {"LU.b": verdict(reach, x, y)})
                     .tie(0, 0, 1, 1).nplus(10, 10, x, y))

    # guard ring, whose worst point lies inside the area
    for size, verdict in ((43.0, ok), (45.0, fail)):
        tag = f"{size / 2 - 2:.1f}".replace(".", "p")
        case = Case(f"lu_b_ring_{tag}", 1 if verdict is fail else 0,
                    {"LU.b": verdict(size / 2 - 2, size / 2, size / 2)})
        case.tie(0, 0, size, 2).tie(0, size - 2, size, size)
        case.tie(0, 0, 2, size).tie(size - 2, 0, size, size)
        cases.append(case.nplus(10, 10, size - 10, size - 10))

    # long area between two ties, measured from the nearer one
    cases.append(Case("lu_b_between_ties", 1, {"LU.b": fail(21.0, 23.0, 1.0)})
                 .tie(0, 0, 2, 2).tie(44, 0, 46, 2).nplus(3, 0, 43, 2))

    # two areas of unequal reach in either order
    cases.append(Case("lu_b_order_far_left", 1, {"LU.b": fail(23.0, -23.0, 1.0)})
                 .nplus(-23, 0, -10, 2).tie(0, 0, 2, 2).nplus(10, 0, 23, 2))
    cases.append(Case("lu_b_order_far_right", 1, {"LU.b": fail(23.0, 25.0, 1.0)})
                 .nplus(-21, 0, -10, 2).tie(0, 0, 2, 2).nplus(10, 0, 25, 2))

    # what is not a tie, and what is not an N+ area outside a well
    cases.append(Case("lu_b_uncontacted_tie", 1, {"LU.b": fail(32.0, 34.0, 1.0)})
                 .tie(0, 0, 2, 2).tie(30, 0, 32, 2, contact=False).nplus(33, 0, 34, 2))
    cases.append(Case("lu_b_tie_in_nwell", 1, {"LU.b": fail(39.0, 41.0, 1.0)})
                 .tie(0, 0, 2, 2).box("NWell", 28, -3, 36, 5).tie(30, 0, 32, 2)
                 .nplus(40, 0, 41, 2))
    cases.append(Case("lu_b_nplus_in_nwell", 0, {"LU.b": ok(10.0, 12.0, 1.0)})
                 .tie(0, 0, 2, 2).nplus(10, 0, 12, 2)
                 .box("NWell", 38, -3, 52, 5).nplus(40, 0, 50, 2))
    cases.append(Case("lu_b_psd_end", 0, {"LU.b": ok(18.0, 20.0, 1.0)})
                 .tie(0, 0, 2, 2).nplus(10, 0, 30, 2).box("pSD", 20, -1, 31, 3))
    cases.append(Case("lu_b_no_tie", 1, {"LU.b": ("inf", None, "FAIL")})
                 .nplus(0, 0, 2, 2).box("GatPoly", 0.9, -0.2, 1.1, 2.2))
    return cases


def write(case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, (x1, y1, x2, y2) in case.shapes:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)


def broken_inputs(folder):
    """Inputs that must make the script stop with status 2, by name and path."""
    inputs = {"missing": os.path.join(folder, "missing.gds")}

    path = os.path.join(folder, "zero_bytes.gds")
    open(path, "wb").close()
    inputs["zero_bytes"] = path

    path = os.path.join(folder, "empty_cell.gds")
    layout = db.Layout()
    layout.create_cell("TOP")
    layout.write(path)
    inputs["empty_cell"] = path

    path = os.path.join(folder, "other_layers.gds")
    write(Case("other_layers", 2, {}).box("GatPoly", 0, 0, 1, 1), path)
    inputs["other_layers"] = path

    path = os.path.join(folder, "two_tops.gds")
    layout = db.Layout()
    for name in ("TOP", "OTHER"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(10, 0)).insert(db.DBox(0, 0, 1, 1))
    layout.write(path)
    inputs["two_tops"] = path

    path = os.path.join(folder, "garbled.gds")
    noise = random.Random(7)
    with open(path, "wb") as stream:
        stream.write(bytes(noise.randrange(256) for _ in range(4096)))
    inputs["garbled"] = path

    whole = os.path.join(folder, "whole.gds")
    write(latchup_cases()[0], whole)
    with open(whole, "rb") as stream:
        data = stream.read()
    path = os.path.join(folder, "truncated.gds")
    with open(path, "wb") as stream:
        stream.write(data[: len(data) // 2])
    inputs["truncated"] = path
    return inputs


def generate(folder):
    os.makedirs(folder, exist_ok=True)
    cases = latchup_cases() + spacing_cases()
    for case in cases:
        write(case, os.path.join(folder, case.name + ".gds"))
    return cases, broken_inputs(folder)
