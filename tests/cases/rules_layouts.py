"""Tiny SG13G2 layouts with known LU.b and wide-metal spacing answers."""

import klayout.db as db

# layers typed apart from the script's own table, so a wrong number there shows
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def write(folder, name, boxes, empty_cells=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, (left, bottom, right, upper) in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, upper))
    for cell in empty_cells:
        layout.create_cell(cell)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


# LU.b

def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def tie_and_n_plus(x, far):
    # N+ strip in line with a 1 um tie, its far end `far` um from the tie's edge
    return tie(x, 0) + [(ACTIV, (x + 3, 0, x + 1 + far, 1))]


def lu_b_straight(folder, far):
    return write(folder, "lu_b_straight", tie_and_n_plus(0, far))


def lu_b_diagonal(folder, far):
    # The far corner lies (0.6 far, 0.8 far) from the tie's corner, so a square metric would read 0.8 far.
    boxes = tie(0, 0) + [(ACTIV, (2, 2, 1 + 0.6 * far, 1 + 0.8 * far))]
    return write(folder, "lu_b_diagonal", boxes)


def lu_b_two_areas(folder, first, second, name="lu_b_two_areas"):
    # 200 um apart, so neither tie reaches the other's N+
    return write(folder, name, tie_and_n_plus(0, first) + tie_and_n_plus(200, second))


def lu_b_butted(folder):
    # pSD covers the first 1 um of a 30 um Activ strip, so the rest is N+ reaching 29 um from the tie
    boxes = [(ACTIV, (0, 0, 30, 1)), (PSD, (-0.2, -0.2, 1, 1.2))]
    return write(folder, "lu_b_butted", boxes)


def lu_b_well_tie(folder):
    # p+ in NWell 9.8 um from the N+ end is no substrate tie, and the real tie is 25 um away
    boxes = tie_and_n_plus(0, 25) + [
        (NWELL, (13, 3, 18, 7)),
        (ACTIV, (14.5, 3.5, 16.5, 5.5)),
        (PSD, (14.3, 3.3, 16.7, 5.7)),
    ]
    return write(folder, "lu_b_well_tie", boxes)


def lu_b_well_n_plus(folder):
    # N+ inside NWell 40 um from the tie needs none, so the worst is the 5 um strip
    boxes = tie_and_n_plus(0, 5) + [(NWELL, (40, 0, 50, 10)), (ACTIV, (42, 2, 48, 8))]
    return write(folder, "lu_b_well_n_plus", boxes)


def lu_b_no_tie(folder):
    return write(folder, "lu_b_no_tie", [(ACTIV, (0, 0, 5, 1))])


# wide-metal spacing

def line_and_neighbour(layer, width, space, run, length=20.0, neighbour_width=0.3, x=0.0):
    # neighbour to the right of a vertical line, overlapping it by `run`
    length = max(length, run + 10)
    return [
        (layer, (x, 0, x + width, length)),
        (layer, (x + width + space, 5, x + width + space + neighbour_width, 5 + run)),
    ]


def spacing(folder, name, layer, width, space, run, **options):
    return write(folder, name, line_and_neighbour(layer, width, space, run, **options))


def spacing_both_sides(folder, name, left, right):
    # 1 um wide Metal1 line with a neighbour on each side, 5 um run each
    boxes = [
        (METAL1, (0, 0, 1, 20)),
        (METAL1, (-left - 0.3, 5, -left, 10)),
        (METAL1, (1 + right, 5, 1 + right + 0.3, 10)),
    ]
    return write(folder, name, boxes)


def spacing_two_layers(folder, name, metal1_space, metal2_space):
    boxes = (line_and_neighbour(METAL1, 1, metal1_space, 5)
             + line_and_neighbour(METAL2, 1, metal2_space, 5, x=50))
    return write(folder, name, boxes)


def spacing_two_wide_lines(folder, space):
    boxes = [(METAL1, (0, 0, 1, 20)), (METAL1, (1 + space, 0, 2 + space, 20))]
    return write(folder, "spacing_two_wide", boxes)


# inputs that must fail

def empty_top(folder):
    return write(folder, "empty_top", [])


def two_tops(folder):
    return write(folder, "two_tops", tie_and_n_plus(0, 5), empty_cells=["stray"])


def garbled(folder):
    path = folder / "garbled.gds"
    path.write_bytes(bytes((37 * step + 11) % 256 for step in range(4096)))
    return path


def truncated(folder):
    whole = lu_b_straight(folder, 5).read_bytes()
    path = folder / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    return path
