# ============================================================================
# rules_cases.py  draws the layouts for tests/rules.test
# ============================================================================

import sys

import klayout.db as db

ACTIV     = (1, 0)
CONT      = (6, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)
UNUSED    = (255, 0)

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------


def box(cell, layer, left, bottom, right, top):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def polygon(cell, layer, points):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))


def tie(cell, x, y, contact=True, well=False):
    box(cell, ACTIV, x, y, x + 1, y + 1)
    box(cell, PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    if contact:
        box(cell, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)
    if well:
        box(cell, NWELL, x - 1, y - 1, x + 2, y + 2)


def nplus(cell, x, y, width=1.0, height=1.0):
    box(cell, ACTIV, x, y, x + width, y + height)


def wide_pair(cell, layer, width, space, run, neighbour, x=0.0, y=0.0, turned=False):
    """A wide line with a narrow neighbour beside it over the given run."""
    shapes = [
        (x, y - 1, x + width, y + run + 1),
        (x + width + space, y, x + width + space + neighbour, y + run),
    ]
    for left, bottom, right, top in shapes:
        if turned:
            left, bottom, right, top = bottom, left, top, right
        box(cell, layer, left, bottom, right, top)


def m1_pair(cell, width=0.4, space=0.2, run=2.0, **place):
    wide_pair(cell, METAL1, width, space, run, 0.2, **place)


def mn_pair(cell, layer, width=0.4, space=0.21, run=2.0, **place):
    wide_pair(cell, layer, width, space, run, 0.2, **place)


def huge_pair(cell, layer, width=10.005, space=0.595, run=10.005, **place):
    wide_pair(cell, layer, width, space, run, 0.3, **place)


def tm2_pair(cell, width=5.005, space=4.995, run=50.005, **place):
    wide_pair(cell, TOPMETAL2, width, space, run, 2.0, **place)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

cases = {}


def case(function):
    cases[function.__name__] = function
    return function


# LU.b, tie at the origin and the far corner of N+ at the distance named
@case
def lu_b_19_9(cell):
    tie(cell, 0, 0)
    nplus(cell, 19.9, 0)


@case
def lu_b_20_1(cell):
    tie(cell, 0, 0)
    nplus(cell, 20.1, 0)


# 14.07 um on each axis is 19.898 um, 14.215 um is 20.103 um
@case
def lu_b_diagonal_19_9(cell):
    tie(cell, 0, 0)
    nplus(cell, 14.07, 14.07)


@case
def lu_b_diagonal_20_1(cell):
    tie(cell, 0, 0)
    nplus(cell, 14.215, 14.215)


@case
def lu_b_far_end(cell):
    tie(cell, 0, 0)
    nplus(cell, 6, 0, width=20)


@case
def lu_b_untied(cell):
    tie(cell, 0, 0, contact=False)
    nplus(cell, 6, 0)


@case
def lu_b_tie_in_nwell(cell):
    tie(cell, 0, 0, well=True)
    nplus(cell, 6, 0)


@case
def lu_b_ntap(cell):
    nplus(cell, 0, 0)
    box(cell, NWELL, -1, -1, 2, 2)


@case
def lu_b_two_ties(cell):
    tie(cell, 0, 0)
    tie(cell, 40, 0)
    nplus(cell, 5, 0, width=31)


# Metal1
@case
def m1_space_0_215(cell):
    m1_pair(cell, space=0.215)


@case
def m1_space_0_225(cell):
    m1_pair(cell, space=0.225)


@case
def m1_run_1_005(cell):
    m1_pair(cell, run=1.005)


@case
def m1_run_1_000(cell):
    m1_pair(cell, run=1.0)


@case
def m1_run_0_995(cell):
    m1_pair(cell, run=0.995)


@case
def m1_width_0_300(cell):
    m1_pair(cell, width=0.3)


@case
def m1_width_0_305(cell):
    m1_pair(cell, width=0.305)


@case
def m1_turned(cell):
    m1_pair(cell, space=0.215, turned=True)


@case
def m1_both_wide(cell):
    box(cell, METAL1, 0, 0, 0.4, 3)
    box(cell, METAL1, 0.6, 0, 1.0, 3)


@case
def m1_both_sides(cell):
    box(cell, METAL1, 0, 0, 0.4, 3)
    box(cell, METAL1, -0.4, 0, -0.2, 2)
    box(cell, METAL1, 0.6, 0, 0.8, 2)


# Each step of the neighbour is 0.6 um long, the two together 1.2 um.
@case
def m1_jogged(cell):
    box(cell, METAL1, 0, 0, 0.4, 3)
    box(cell, METAL1, 0.6, 0.5, 0.8, 1.1)
    box(cell, METAL1, 0.61, 1.1, 0.8, 1.7)


# A neighbour around the corner of a wide block, 0.8 um on each side.
@case
def m1_corner(cell):
    box(cell, METAL1, 0, 0, 3, 3)
    box(cell, METAL1, 2.2, 3.2, 3.2, 3.4)
    box(cell, METAL1, 3.2, 2.2, 3.4, 3.4)


@case
def m1_notch(cell):
    box(cell, METAL1, 0, 0, 0.4, 3)
    box(cell, METAL1, 0, 3, 0.8, 3.2)
    box(cell, METAL1, 0.6, 1, 0.8, 3)


# Metal2 to Metal5
for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    for space in (0.235, 0.245):
        name = f"m{number}_space_{space:.3f}".replace(".", "_")
        cases[name] = lambda cell, layer=layer, space=space: mn_pair(cell, layer, space=space)


@case
def m2_run_1_005(cell):
    mn_pair(cell, METAL2, run=1.005)


@case
def m2_run_0_995(cell):
    mn_pair(cell, METAL2, run=0.995)


# A 45-degree pair, 0.502 um wide and 0.198 um apart over a 2.83 um run
@case
def m2_slanted(cell):
    for points in (
        [(0, 0), (0.71, 0), (3.71, 3), (3, 3)],
        [(1.49, 0.5), (1.91, 0.5), (3.91, 2.5), (3.49, 2.5)],
    ):
        polygon(cell, METAL2, points)


# The same wide line with a neighbour in two 0.85 um steps, 0.198 um and
# 0.209 um away, 1.70 um in all
@case
def m2_slanted_jogged(cell):
    for points in (
        [(0, 0), (0.71, 0), (3.71, 3), (3, 3)],
        [(1.49, 0.5), (1.91, 0.5), (2.51, 1.1), (2.09, 1.1)],
        [(2.105, 1.1), (2.525, 1.1), (3.125, 1.7), (2.705, 1.7)],
    ):
        polygon(cell, METAL2, points)


@case
def m2_slanted_mirrored(cell):
    m2_slanted(cell)
    cell.transform(db.DTrans(db.DTrans.M90))


@case
def m2_width_0_390(cell):
    mn_pair(cell, METAL2, width=0.39)


@case
def m2_width_0_395(cell):
    mn_pair(cell, METAL2, width=0.395)


# Lines and runs over 10 um
@case
def m1_huge_0_595(cell):
    huge_pair(cell, METAL1)


@case
def m1_huge_0_605(cell):
    huge_pair(cell, METAL1, space=0.605)


@case
def m1_huge_run_9_995(cell):
    huge_pair(cell, METAL1, run=9.995)


@case
def m1_huge_width_10_000(cell):
    huge_pair(cell, METAL1, width=10.0)


@case
def m4_huge_0_595(cell):
    huge_pair(cell, METAL4)


@case
def m4_huge_0_605(cell):
    huge_pair(cell, METAL4, space=0.605)


# TopMetal2
@case
def tm2_space_4_995(cell):
    tm2_pair(cell)


@case
def tm2_space_5_005(cell):
    tm2_pair(cell, space=5.005)


@case
def tm2_run_49_995(cell):
    tm2_pair(cell, run=49.995)


@case
def tm2_width_5_000(cell):
    tm2_pair(cell, width=5.0)


# Several violations, each in its own place
@case
def several(cell):
    tie(cell, 0, 0)
    nplus(cell, 10, 0)
    nplus(cell, 30, 0)
    nplus(cell, 0, 30)
    m1_pair(cell, space=0.215, x=100)
    m1_pair(cell, space=0.225, x=110)
    for x in (200, 210, 220):
        mn_pair(cell, METAL3, space=0.235, x=x)
    mn_pair(cell, METAL3, space=0.245, x=230)
    huge_pair(cell, METAL2, x=300)
    mn_pair(cell, METAL5, space=0.245, x=400)
    tm2_pair(cell, x=500)


@case
def clean(cell):
    tie(cell, 0, 0)
    nplus(cell, 10, 0)
    m1_pair(cell, space=0.225, x=100)
    huge_pair(cell, METAL4, space=0.605, x=200)
    tm2_pair(cell, space=5.005, x=300)


# ----------------------------------------------------------------------------
# Layouts that must not pass
# ----------------------------------------------------------------------------


def write_empty(path):
    db.Layout().write(path)


def write_two_tops(path):
    layout = db.Layout()
    for name in ("COLUMN_A", "COLUMN_B"):
        box(layout.create_cell(name), METAL1, 0, 0, 1, 1)
    layout.write(path)


def write_other_layers(path):
    layout = db.Layout()
    box(layout.create_cell("TOP"), UNUSED, 0, 0, 1, 1)
    layout.write(path)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if len(sys.argv) != 2:
    sys.exit("usage: rules_cases.py FOLDER")
folder = sys.argv[1]

for name, draw in cases.items():
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout.create_cell("TOP"))
    layout.write(f"{folder}/{name}.gds")

write_empty(f"{folder}/empty.gds")
write_two_tops(f"{folder}/two_tops.gds")
write_other_layers(f"{folder}/other_layers.gds")
