#!/usr/bin/env python3
from collections import namedtuple
from pathlib import Path

import klayout.db as db

FOLDER = Path(__file__).resolve().parent

# LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}

# Expected counts list only the rules that a case violates. Worst is the
# expected worst figure of the first rule and its x coordinate, all in um.
Case = namedtuple("Case", "shapes counts worst", defaults=(None,))


# LU.B

def tie(x=0.0, y=0.0):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def diagonal(offset):
    """N+ square whose far corner lies offset um from the tie's corner in x and y."""
    return nplus(offset, offset, offset + 1, offset + 1)


CASES = {
    "lub_straight_19p9": Case(tie() + nplus(2, 0, 20.9, 1), {}),
    "lub_straight_20p1": Case(tie() + nplus(2, 0, 21.1, 1), {"LU.b": 1}, (20.1, 21.1)),
    # 14.071 and 14.213 um on a diagonal are 19.8995 and 20.1002 um
    "lub_diagonal_19p9": Case(tie() + diagonal(14.071), {}),
    "lub_diagonal_20p1": Case(tie() + diagonal(14.213), {"LU.b": 1}, (20.1, 15.213)),
    "lub_nplus_in_nwell": Case(tie() + nplus(30, 0, 31, 1) + [(NWELL, (29, -1, 32, 2))], {}),
    "lub_pplus_in_nwell": Case(tie() + nplus(30, 0, 31, 1) + tie(24) + [(NWELL, (23, -1, 26, 2))],
                               {"LU.b": 1}, (30.0, 31.0)),
    "lub_worst_left": Case(tie() + nplus(21, 0, 22, 1) + nplus(-24, 0, -23, 1), {"LU.b": 2}, (24.0, -24.0)),
    "lub_worst_right": Case(tie() + nplus(-21, 0, -20, 1) + nplus(24, 0, 25, 1), {"LU.b": 2}, (24.0, 25.0)),
}


# WIDE-METAL SPACING

def beside(layer, width, space, run, neighbor):
    """Line of width with a narrow neighbor at space over run, both on layer."""
    length = run + 2
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, 1, width + space + neighbor, 1 + run))]


SPACING = [  # name, rule, layer, space, width, run, neighbor width (um)
    ("m1e", "M1.e", METAL["M1"], 0.22, 0.3, 1.0, 0.16),
    ("m1f", "M1.f", METAL["M1"], 0.6, 10.0, 10.0, 0.16),
    ("m2e", "M2.e", METAL["M2"], 0.24, 0.39, 1.0, 0.2),
    ("m2f", "M2.f", METAL["M2"], 0.6, 10.0, 10.0, 0.2),
    ("tm2br", "TM2.bR", METAL["TM2"], 5.0, 5.0, 50.0, 2.0),
]

for name, rule, layer, space, width, run, neighbor in SPACING:
    CASES[f"{name}_pass"] = Case(beside(layer, width + 0.01, space + 0.01, run + 0.01, neighbor), {})
    CASES[f"{name}_close"] = Case(beside(layer, width + 0.01, space - 0.01, run + 0.01, neighbor),
                                  {rule: 1}, (space - 0.01, None))
    CASES[f"{name}_narrow"] = Case(beside(layer, width - 0.01, space - 0.01, run + 0.01, neighbor), {})
    CASES[f"{name}_short"] = Case(beside(layer, width + 0.01, space - 0.01, run - 0.01, neighbor), {})

CASES["mn_upper_layers"] = Case(
    [(layer, (x1, y1 + 10 * level, x2, y2 + 10 * level))
     for level, name in enumerate(["M3", "M4", "M5"])
     for layer, (x1, y1, x2, y2) in beside(METAL[name], 0.4, 0.23, 1.01, 0.2)],
    {"M3.e": 1, "M4.e": 1, "M5.e": 1})
CASES["m1e_two_wide"] = Case([(METAL["M1"], (0, 0, 0.5, 5)), (METAL["M1"], (0.71, 0, 1.21, 5))],
                             {"M1.e": 1}, (0.21, 0.605))
for run in (0.99, 1.01):
    # straight edge facing the neighbor over 5 um, of which only run um belong to a wide line
    CASES[f"m1e_wide_part_{run:.2f}".replace(".", "p")] = Case(
        [(METAL["M1"], (0.34, 0, 0.5, 5)), (METAL["M1"], (0, 2, 0.5, 2 + run)), (METAL["M1"], (0.71, 0, 0.87, 5))],
        {"M1.e": 1} if run > 1 else {})
CASES["tm2br_in_ind"] = Case(beside(METAL["TM2"], 5.01, 4.99, 50.01, 2.0) + [(IND, (-1, -1, 6, 53.01))], {})
CASES["m1e_worst_right"] = Case([(METAL["M1"], (0, 0, 0.5, 5)), (METAL["M1"], (0.7, 1, 0.86, 4)),
                                 (METAL["M1"], (-0.37, 1, -0.21, 4))], {"M1.e": 2}, (0.2, 0.6))
CASES["m1e_worst_left"] = Case([(METAL["M1"], (0, 0, 0.5, 5)), (METAL["M1"], (0.71, 1, 0.87, 4)),
                                (METAL["M1"], (-0.36, 1, -0.2, 4))], {"M1.e": 2}, (0.2, -0.1))


# WRITING

def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))


def write_all(folder=FOLDER):
    paths = {}
    for name, case in CASES.items():
        paths[name] = Path(folder) / f"{name}.gds"
        write(paths[name], case.shapes)
    return paths


if __name__ == "__main__":
    for path in write_all().values():
        print(path)
