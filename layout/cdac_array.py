import sys
from pathlib import Path

import klayout.db as db

from majra.weights import WEIGHTS

ACTIVE = 36
FRAMES = 2
SITES = ACTIVE + 2 * FRAMES
CENTROID_LIMIT = 0.05
CENTRED_FROM = 6

# centre block and the ring around it, (column, row) in the left half: (weight, weight of the mirrored site)
# The odd weights' leftover units are paired with each other across the centre.
CENTRE = {(17, 17): (2, 3), (17, 18): (4, 5), (16, 16): (10, 12),
          (16, 17): (11, 11), (16, 18): (10, 10), (16, 19): (9, 9), (17, 16): (9, 9), (17, 19): (9, 9)}

# the rest of the left half, column by column from the bottom, in this order of columns and weights
# Weights 4 to 8 fill the columns whose distance from the centre is nearest the array's rms, and the other
# columns are ordered so that each of weights 1 to 5 keeps its mean square distance from the centre, in x
# and in y, within 16% of the array's. A bowl-shaped gradient then moves the weights alike.
FILL_COLUMNS = [6, 7, 8, 10, 3, 16, 5, 12, 1, 13, 15, 0, 4, 14, 17, 9, 2, 11]
FILL_WEIGHTS = [4, 5, 6, 7, 8, 3, 2, 1]

# layers
MET2, VIA2, MET3, VIA3, MET4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
LABEL = {MET3: (70, 5), MET4: (71, 5)}
PIN = {MET3: (70, 16), MET4: (71, 16)}

# unit, in nm from the capm's lower left corner
# Magic wants 1.34 um from a capm to metal 3 that is not its own plate, so the plates sit 1.2 um apart in x.
# Each plate reaches 0.42 um below its capm to carry the via of its net clear of the capm, which sets the
# row pitch to 3.8 um.
PITCH_X, PITCH_Y = 3600, 3800
CAPM_SIZE = 2000
PLATE = (-200, -420, 2200, 2200)
CUTS = (300, 700, 1100, 1500)
CUT = 200
PAD = (200, 200, 1800, 1800)
VIA_LOW, VIA_HIGH = -340, -140
LANDING = (140, 185)
DUMMY_VIA = (900, -360, 1100, -160)
DUMMY_TAIL = (835, -425, 1165, 300)
BRIDGE = (600, 1400)

# bottom-plate wiring
# Tracks run down under the plates, never under a channel that the top-plate metal crosses.
TRACKS = (100, 460, 820, 1180, 1540, 1900)
TRACK_WIDTH = 140
BUS_TOP = -1600
BUS_WIDTH = 600
BUS_PITCH = 1000
BUS_LEFT = -4000

# top-plate wiring
SPINE_COLUMN = FRAMES + ACTIVE // 2 - 1
SPINE = (2400, 3200)


def placement():
    """Weight (1 to 12, MSB first) of every active site, keyed by (column, row)."""
    last = ACTIVE - 1
    sites = {}
    for (column, row), (weight, mirrored) in CENTRE.items():
        sites[column, row] = weight
        sites[last - column, last - row] = mirrored

    placed = [0] * len(WEIGHTS)
    for weight in sites.values():
        placed[weight - 1] += 1
    remaining = [total - count for total, count in zip(WEIGHTS, placed)]
    if any(count % 2 for count in remaining) or any(count < 0 for count in remaining):
        raise ValueError(f"the centre leaves {remaining} units, which do not form pairs")
    queue = [weight for weight in FILL_WEIGHTS for _ in range(remaining[weight - 1] // 2)]
    if sorted(set(queue)) != sorted({weight for weight, count in enumerate(remaining, 1) if count}):
        raise ValueError("the fill order leaves out a weight")

    free = [(column, row) for column in FILL_COLUMNS for row in range(ACTIVE) if (column, row) not in sites]
    if len(free) != len(queue) or sorted({column for column, _ in free}) != list(range(ACTIVE // 2)):
        raise ValueError(f"{len(queue)} pairs are left for {len(free)} sites of the left half")
    for (column, row), weight in zip(free, queue):
        sites[column, row] = weight
        sites[last - column, last - row] = weight
    return sites


def centroids(sites):
    """Distance of each weight's centroid from the array's centre, in pitches."""
    centre = (ACTIVE - 1) / 2
    found = []
    for weight in range(1, len(WEIGHTS) + 1):
        places = [site for site, placed in sites.items() if placed == weight]
        x = sum(column for column, _ in places) / len(places) - centre
        y = sum(row for _, row in places) / len(places) - centre
        found.append((x * x + y * y) ** 0.5)
    return found


def tracks(sites):
    """Track of each net in each column; each column's nets take tracks in the order of weight."""
    found = {}
    for column in range(ACTIVE):
        nets = sorted({sites[column, row] for row in range(ACTIVE)})
        if len(nets) > len(TRACKS):
            raise ValueError(f"column {column} holds {len(nets)} nets and has {len(TRACKS)} tracks")
        found |= {(column, net): TRACKS[index] for index, net in enumerate(nets)}
    return found


def draw(sites):
    layout = db.Layout()
    layout.dbu = 0.001
    array = layout.create_cell("cdac_array")
    unit = layout.create_cell("cdac_unit")

    def box(cell, layer, left, bottom, right, top, x=0, y=0):
        cell.shapes(layout.layer(*layer)).insert(db.Box(x + left, y + bottom, x + right, y + top))

    def label(layer, text, x, y, half=150):
        box(array, PIN[layer], x - half, y - half, x + half, y + half)
        array.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, x, y))

    def origin(column, row):
        return column * PITCH_X, row * PITCH_Y

    def is_dummy(column, row):
        return not (FRAMES <= column < FRAMES + ACTIVE and FRAMES <= row < FRAMES + ACTIVE)

    def landing(cell, x, y):
        box(cell, VIA2, x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
        box(cell, MET2, x - LANDING[0], y - LANDING[1], x + LANDING[0], y + LANDING[1])

    # unit: capm on its metal 3 plate, 16 via3 cuts under a metal 4 pad
    box(unit, CAPM, 0, 0, CAPM_SIZE, CAPM_SIZE)
    box(unit, MET3, *PLATE)
    for cut_x in CUTS:
        for cut_y in CUTS:
            box(unit, VIA3, cut_x, cut_y, cut_x + CUT, cut_y + CUT)
    box(unit, MET4, *PAD)
    for column in range(SITES):
        for row in range(SITES):
            array.insert(db.CellInstArray(unit.cell_index(), db.Trans(*origin(column, row))))

    # dummies: top plate to bottom plate through one via3 on the plate's strip
    for column in range(SITES):
        for row in range(SITES):
            if is_dummy(column, row):
                box(array, VIA3, *DUMMY_VIA, *origin(column, row))
                box(array, MET4, *DUMMY_TAIL, *origin(column, row))

    # dummies: plates joined into the VSSA net
    # The bottom frames are joined only sideways, because the tracks pass under them, and the top
    # frames are left open where the top plate's spine crosses them.
    for column in range(SITES):
        for row in range(SITES):
            if not is_dummy(column, row):
                continue
            x, y = origin(column, row)
            under_spine = row >= FRAMES + ACTIVE and column == SPINE_COLUMN
            over_tracks = row + 1 < FRAMES and not is_dummy(column, FRAMES)
            if column + 1 < SITES and is_dummy(column + 1, row) and not under_spine:
                box(array, MET3, PLATE[2], BRIDGE[0], PITCH_X + PLATE[0], BRIDGE[1], x, y)
            if row + 1 < SITES and is_dummy(column, row + 1) and not over_tracks:
                box(array, MET3, BRIDGE[0], PLATE[3], BRIDGE[1], PITCH_Y + PLATE[1], x, y)
    label(MET3, "VSSA", 400, -300, half=100)

    # bottom plates: a via2 on each plate's strip to its net's metal 2 track, the tracks down to one metal 3 bus a net
    buses = {net: BUS_TOP - (net - 1) * BUS_PITCH - BUS_WIDTH // 2 for net in range(1, len(WEIGHTS) + 1)}
    right = (SITES - 1) * PITCH_X + PLATE[2]
    for net, middle in buses.items():
        box(array, MET3, BUS_LEFT, middle - BUS_WIDTH // 2, right, middle + BUS_WIDTH // 2)
        label(MET3, f"BOT{net}", BUS_LEFT + 300, middle)
    middle_of_via = (VIA_LOW + VIA_HIGH) // 2
    for (column, net), track in tracks(sites).items():
        x = origin(column + FRAMES, 0)[0] + track
        rows = [row for row in range(ACTIVE) if sites[column, row] == net]
        for row in rows:
            landing(array, x, origin(0, row + FRAMES)[1] + middle_of_via)
        highest = origin(0, max(rows) + FRAMES)[1] + middle_of_via + LANDING[1]
        box(array, MET2, x - TRACK_WIDTH // 2, buses[net], x + TRACK_WIDTH // 2, highest)
        landing(array, x, buses[net])

    # top plates: a metal 4 strip a row, joined by a spine over the centre channel that leaves at the top
    first, last = origin(FRAMES, 0)[0], origin(FRAMES + ACTIVE - 1, 0)[0]
    for row in range(FRAMES, FRAMES + ACTIVE):
        y = origin(0, row)[1]
        box(array, MET4, first + PAD[0], y + PAD[1], last + PAD[2], y + PAD[3])
    x = origin(SPINE_COLUMN, 0)[0]
    low, high = origin(0, FRAMES)[1], origin(0, SITES)[1]
    box(array, MET4, x + SPINE[0], low + PAD[1], x + SPINE[1], high + 600)
    label(MET4, "TOP", x + (SPINE[0] + SPINE[1]) // 2, high + 300)
    return layout


def main(path):
    sites = placement()
    counts = [sum(1 for placed in sites.values() if placed == weight) for weight in range(1, len(WEIGHTS) + 1)]
    if counts != list(WEIGHTS):
        raise ValueError(f"the array holds {counts} units, not the weights {list(WEIGHTS)}")

    offsets = centroids(sites)
    for weight, (units, offset) in enumerate(zip(WEIGHTS, offsets), 1):
        print(f"centroid_{weight} = {offset:.4f}   ({units} units, pitches from the centre)")
    off = [weight for weight, (units, offset) in enumerate(zip(WEIGHTS, offsets), 1)
           if units >= CENTRED_FROM and offset > CENTROID_LIMIT]
    if off:
        raise ValueError(f"weights {off} lie more than {CENTROID_LIMIT} pitch from the centre")

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    draw(sites).write(str(path))
    print(f"wrote {path}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cdac_array.gds")
    except ValueError as error:
        print(f"cdac_array: {error}", file=sys.stderr)
        sys.exit(1)
