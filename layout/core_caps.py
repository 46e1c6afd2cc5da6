"""MEESA capacitor array: C1 to C4 as square MIM units in a common-centroid grid with a dummy ring."""

import math
import os
import sys

import klayout.db as db

import prim

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice"))
import meesa_units                      # noqa: E402
from meesa_caps import UNIT_UM          # noqa: E402

# capacitor, bottom-plate net; C3 and C4 share C34F until the second output level
CAPS = [("C1", "E"), ("C2", "C2L"), ("C3", "C34F"), ("C4", "C34F")]
DUMMY = "D"

# unit geometry: the met3 plate has 0.14 round the capm and a 0.5 strip below it for the
# bottom-plate via, because Magic wants via2 at least 0.1 clear of the capm
ENCLOSE = 0.14
STRIP = 0.5
GAP = 1.3
PLATE_W = UNIT_UM + 2 * ENCLOSE
PLATE_H = UNIT_UM + ENCLOSE + STRIP
PITCH_X = PLATE_W + GAP
PITCH_Y = PLATE_H + GAP
PIN_H = 1.2

# bottom-plate tracks under each column, x from the plate's left edge
SLOT_PITCH = 0.6
SLOT_FIRST = 0.35
VSS_SLOT = 2.95
VSS_TRACK_W = 0.6
TRACK_W = 0.3
PAD = 0.5
STRAP_W = 0.4
BUS_W = 0.4
BUS_PITCH = 0.7
BUS_TOP = 2.9

# X on met5: one via4 in the middle of every unit's top plate, a strap along every row of the
# grid and the ring, and a bar over each ring column, so every unit sees the same met5 round it
LAYERS = {"via4": (71, 44), "m5": (72, 20)}
VIA4 = 0.8
M5_W = 1.6
X_PIN_W = 0.5
# met4 land for the via4 that drops X to its pin, as wide as the gap between two ring top
# plates allows
X_LAND_W = 1.26


def snap(value):
    return round(value / 0.005) * 0.005


def bottom_nets():
    nets = []
    for _, net in CAPS:
        if net not in nets:
            nets.append(net)
    return sorted(nets, key=lambda net: net == "E")


def grid_size(total):
    """Columns and rows of the inner grid: spares even, fewest spares, then closest to square."""
    best = None
    for cols in range(max(2, int(math.sqrt(total)) - 4), int(math.sqrt(total)) + 6):
        rows = math.ceil(total / cols)
        if (rows * cols - total) % 2:
            rows += 1
        spare = rows * cols - total
        if spare > 2 * cols:
            continue
        aspect = abs(math.log((cols + 2) * PITCH_X / ((rows + 2) * PITCH_Y)))
        key = (spare, aspect) if aspect < 0.25 else (spare + 100, aspect)
        if best is None or key < best[0]:
            best = (key, cols, rows)
    return best[1], best[2]


def arrange(counts):
    """Map (row, col) of the inner grid to a capacitor name or DUMMY, point-symmetric about the
    centre; each capacitor with an odd count places one unit in the centre cell or shares a
    mirrored pair next to the centre with another odd one."""
    total = sum(counts.values())
    cols, rows = grid_size(total)
    cells = rows * cols
    mirror = lambda k: cells - 1 - k
    place = {}

    centre = (cells - 1) / 2
    by_distance = sorted(range(cells // 2), key=lambda k: (
        (k // cols - (rows - 1) / 2) ** 2 + (k % cols - (cols - 1) / 2) ** 2, k))
    odd = [name for name, count in counts.items() if count % 2]
    if cells % 2:
        place[int(centre)] = odd.pop(0)
    near = iter(by_distance)
    while odd:
        k = next(near)
        place[k], place[mirror(k)] = odd.pop(0), odd.pop(0)

    # spare cells go in mirrored pairs along the bottom and top rows, next to the ring
    spare = cells - total
    for index in range(spare // 2):
        k = cols - 1 - index
        place[k], place[mirror(k)] = DUMMY, DUMMY

    # the rest in pairs, handed out in row order to whichever capacitor lags its share most
    free = [k for k in range(cells // 2) if k not in place]
    want = {name: count // 2 for name, count in counts.items()}
    given = {name: 0 for name in counts}
    pairs = sum(want.values())
    for step, k in enumerate(free, start=1):
        name = max(want, key=lambda n: (want[n] * step / pairs - given[n], want[n]))
        given[name] += 1
        place[k], place[mirror(k)] = name, name

    return rows, cols, {(k // cols, k % cols): name for k, name in place.items()}


def draw_caps(d, x0, y0, label=True):
    for name, spec in LAYERS.items():
        d.index.setdefault(name, d.layout.layer(*spec))
    counts = {name: getattr(meesa_units, name) for name, _ in CAPS}
    rows, cols, grid = arrange(counts)
    net = dict(CAPS)
    net[DUMMY] = "VSS"
    nets = bottom_nets()
    slot = {name: SLOT_FIRST + index * SLOT_PITCH for index, name in enumerate(nets)}
    slot["VSS"] = VSS_SLOT

    # the ring is row and column -1 and rows and columns past the grid
    cell = dict(grid)
    for row in range(-1, rows + 1):
        for col in range(-1, cols + 1):
            cell.setdefault((row, col), DUMMY)

    def plate_x(col):
        return snap(x0 + (col + 1) * PITCH_X)

    def capm_y(row):
        return snap(y0 + PIN_H + STRIP + (row + 1) * PITCH_Y)

    def track_x(col, name):
        return snap(plate_x(col) + slot[name])

    # units
    for (row, col), name in cell.items():
        prim.mim(d, plate_x(col) + ENCLOSE, capm_y(row), UNIT_UM)
        d.rect("m3", plate_x(col), capm_y(row) - STRIP, plate_x(col) + PLATE_W, capm_y(row))

    # bottom-plate contacts, one via stack per unit
    pads = []
    for (row, col), name in sorted(cell.items()):
        x = track_x(col, net[name])
        box = (x - PAD / 2, capm_y(row) - STRIP, x + PAD / 2, capm_y(row))
        prim.via_stack(d, *box, "m1", "m3")
        pads.append((box, net[name]))

    # dummies merge into one VSS plate
    spine_gap = lambda a, b: {a[1], b[1]} == {-1, 0}
    for (row, col), name in cell.items():
        if name != DUMMY:
            continue
        if cell.get((row, col + 1)) == DUMMY:
            y_lo, y_hi = capm_y(row) - STRIP, capm_y(row) + UNIT_UM + ENCLOSE
            d.rect("m3", plate_x(col) + PLATE_W, y_lo, plate_x(col + 1), y_hi)
        if cell.get((row + 1, col)) == DUMMY:
            d.rect("m3", plate_x(col), capm_y(row) + UNIT_UM + ENCLOSE, plate_x(col) + PLATE_W,
                   capm_y(row + 1) - STRIP)

    # dummy top plates tied to the VSS plate by a via3 in a filled gap
    tabs = db.Region()
    for (row, col), name in cell.items():
        if name != DUMMY:
            continue
        left, bottom = plate_x(col) + ENCLOSE, capm_y(row)
        right, top = left + UNIT_UM, bottom + UNIT_UM
        mid_x, mid_y = snap((left + right) / 2), snap((bottom + top) / 2)
        for step in ((-1, 0), (0, -1), (0, 1), (1, 0)):
            other = (row + step[0], col + step[1])
            if cell.get(other) != DUMMY or spine_gap((row, col), other):
                continue
            if step[0]:
                lo, hi = (capm_y(other[0]) + UNIT_UM, bottom) if step[0] < 0 else (top, capm_y(other[0]))
                via = snap((lo + hi) / 2)
                d.rect("via3", mid_x - 0.1, via - 0.1, mid_x + 0.1, via + 0.1)
                tab = (mid_x - STRAP_W / 2, min(via - 0.2, top - ENCLOSE),
                       mid_x + STRAP_W / 2, max(via + 0.2, bottom + ENCLOSE))
            else:
                other_left = plate_x(other[1]) + ENCLOSE
                lo, hi = (other_left + UNIT_UM, left) if step[1] < 0 else (right, other_left)
                via = snap((lo + hi) / 2)
                d.rect("via3", via - 0.1, mid_y - 0.1, via + 0.1, mid_y + 0.1)
                tab = (min(via - 0.2, right - ENCLOSE), mid_y - STRAP_W / 2,
                       max(via + 0.2, left + ENCLOSE), mid_y + STRAP_W / 2)
            d.rect("m4", *tab)
            tabs.insert(db.Box(*(prim.um(v) for v in tab)))
            break
        else:
            raise ValueError(f"dummy at {row, col} has no neighbouring dummy")

    # buses under the bottom ring row, shielded by its VSS plate
    ring_y = capm_y(-1)
    bus_y = {name: snap(ring_y + BUS_TOP - BUS_W - index * BUS_PITCH) for index, name in enumerate(nets)}
    bus_x0 = track_x(0, nets[0]) - PAD / 2
    bus_x1 = track_x(cols - 1, nets[-1]) + PAD / 2
    for name in nets:
        d.rect("m2", bus_x0, bus_y[name], bus_x1, bus_y[name] + BUS_W)

    # met1 tracks from each bus up to the highest unit of that net in the column
    for col in range(cols):
        for name in nets:
            rows_here = [row for row in range(rows) if net[cell[(row, col)]] == name]
            if not rows_here:
                continue
            x = track_x(col, name)
            d.rect("m1", x - TRACK_W / 2, bus_y[name], x + TRACK_W / 2, capm_y(max(rows_here)))
            prim.via_stack(d, x - PAD / 2, bus_y[name] - 0.05, x + PAD / 2, bus_y[name] + BUS_W + 0.05,
                           "m1", "m2")

    # VSS tracks on met2 with shields over the tracks where they cross a row gap
    shields = db.Region()
    for col in range(cols):
        x = track_x(col, "VSS")
        d.rect("m2", x - VSS_TRACK_W / 2, capm_y(-1) + UNIT_UM + ENCLOSE - 0.2,
               x + VSS_TRACK_W / 2, capm_y(rows))
        for row in range(-1, rows - 1):
            shields.insert(db.Box(prim.um(plate_x(col) + 0.1), prim.um(capm_y(row) + UNIT_UM + ENCLOSE - 0.2),
                                  prim.um(x), prim.um(capm_y(row + 1) - STRIP + 0.2)))
    keep_out = db.Region()
    for box, name in pads:
        if name == "VSS":
            continue
        keep_out.insert(db.Box(*(prim.um(v) for v in box)))
    shields -= keep_out.sized(prim.um(0.14))
    d.cell.shapes(d.index["m2"]).insert(shields)

    # X straps on met5; a via4 on the bottom ring row's strap drops X to met4 in the gap left of
    # column 0, where the core expects the pin, between two VSS dummies
    column_x = lambda col: snap(plate_x(col) + PLATE_W / 2)
    row_y = lambda row: snap(capm_y(row) + UNIT_UM / 2)
    half = M5_W / 2
    left, right = column_x(-1) - half, column_x(cols) + half
    low, high = row_y(-1) - half, row_y(rows) + half
    for col in (-1, cols):
        d.rect("m5", column_x(col) - half, low, column_x(col) + half, high)
    for row in range(-1, rows + 1):
        d.rect("m5", left, row_y(row) - half, right, row_y(row) + half)
    drops = [(column_x(col), row_y(row)) for (row, col), name in grid.items() if name != DUMMY]
    pin_x = snap((plate_x(-1) + PLATE_W + plate_x(0)) / 2)
    drops.append((pin_x, row_y(-1)))
    for x, y in drops:
        d.rect("via4", x - VIA4 / 2, y - VIA4 / 2, x + VIA4 / 2, y + VIA4 / 2)
    land = X_LAND_W / 2
    x_m4 = [(pin_x - land, row_y(-1) - land, pin_x + land, row_y(-1) + land),
            (pin_x - X_PIN_W / 2, y0, pin_x + X_PIN_W / 2, row_y(-1))]
    for box in x_m4:
        d.rect("m4", *box)

    # VSS met4 in every gap, 0.3 clear of the top plates; it stops the fringe from each X plate to
    # the neighbouring bottom plates, which Magic otherwise books as X to C2L or C34F. It also keeps
    # 0.3 off the dummy plates and reaches them only through their tabs, because merged with a
    # plate it would count as wide metal and need 0.4 to X.
    mesh = db.Region()
    bottom, top = capm_y(-1) - STRIP, capm_y(rows) + UNIT_UM + ENCLOSE
    for col in range(-1, cols):
        mesh.insert(db.Box(prim.um(plate_x(col) + PLATE_W - 0.3), prim.um(bottom),
                           prim.um(plate_x(col + 1) + 0.3), prim.um(top)))
    for row in range(-1, rows):
        mesh.insert(db.Box(prim.um(plate_x(-1)), prim.um(capm_y(row) + UNIT_UM + ENCLOSE - 0.3),
                           prim.um(plate_x(cols) + PLATE_W), prim.um(capm_y(row + 1) + 0.3)))
    keep_out = db.Region()
    for (row, col), name in cell.items():
        keep_out.insert(db.Box(prim.um(plate_x(col) + 2 * ENCLOSE), prim.um(capm_y(row) + ENCLOSE),
                               prim.um(plate_x(col) + PLATE_W - 2 * ENCLOSE),
                               prim.um(capm_y(row) + UNIT_UM - ENCLOSE)))
    for box in x_m4:
        keep_out.insert(db.Box(*(prim.um(v) for v in box)))
    keep_out = keep_out.sized(prim.um(0.3)).sized(prim.um(0.15)).sized(-prim.um(0.15))
    mesh = (mesh - keep_out).merged()
    mesh = mesh.sized(-prim.um(0.15)).sized(prim.um(0.15)) & mesh
    mesh = mesh.interacting(tabs)
    d.cell.shapes(d.index["m4"]).insert(mesh)

    # pins on the bottom edge: X, then the bottom-plate nets, most units first, because the one
    # next to X runs beside X's drop through the channel and picks up its coupling; VSS at the right
    pins = {"X": [("m4", (pin_x - X_PIN_W / 2, y0, pin_x + X_PIN_W / 2, y0 + PIN_H - 0.2))]}
    units = {name: sum(counts[cap] for cap, bottom in CAPS if bottom == name) for name in nets}
    for index, name in enumerate(sorted(nets, key=lambda name: -units[name])):
        x = track_x(index, name)
        d.rect("m1", x - TRACK_W / 2, y0 + 0.1, x + TRACK_W / 2, bus_y[name] + BUS_W)
        prim.via_stack(d, x - PAD / 2, y0 + 0.15, x + PAD / 2, y0 + 0.65, "m1", "m2")
        if all(net[cell[(row, index)]] != name for row in range(rows)):
            prim.via_stack(d, x - PAD / 2, bus_y[name] - 0.05, x + PAD / 2, bus_y[name] + BUS_W + 0.05,
                           "m1", "m2")
        box = (x - PAD / 2, y0, x + PAD / 2, y0 + PIN_H - 0.2)
        d.rect("m2", *box)
        pins[name] = [("m2", box)]
    vss_x = snap(plate_x(cols) + PLATE_W / 2)
    box = (vss_x - 0.5, y0, vss_x + 0.5, capm_y(-1) - STRIP)
    d.rect("m3", *box)
    pins["VSS"] = [("m3", box)]

    if label:
        for name, shapes in pins.items():
            layer, (bx0, by0, bx1, by1) = shapes[0]
            d.label(layer, name, snap((bx0 + bx1) / 2), snap((by0 + by1) / 2))

    pins["bbox"] = (x0, y0, plate_x(cols) + PLATE_W, capm_y(rows) + UNIT_UM + ENCLOSE)
    return pins


def centroids(x0=0.0, y0=0.0):
    """Each capacitor's centroid offset from the array centre in um, and the grid size."""
    counts = {name: getattr(meesa_units, name) for name, _ in CAPS}
    rows, cols, grid = arrange(counts)
    offsets = {}
    for name in counts:
        places = [(row, col) for (row, col), n in grid.items() if n == name]
        dx = sum(col - (cols - 1) / 2 for _, col in places) / len(places) * PITCH_X
        dy = sum(row - (rows - 1) / 2 for row, _ in places) / len(places) * PITCH_Y
        offsets[name] = (dx, dy)
    return rows, cols, offsets


def main():
    layout, d = prim.new_cell("meesa_caps")
    pins = draw_caps(d, 0.0, 0.0)
    layout.write(sys.argv[1] if len(sys.argv) > 1 else "meesa_caps.gds")

    rows, cols, offsets = centroids()
    bx0, by0, bx1, by1 = pins.pop("bbox")
    print(f"grid {cols} x {rows} units inside the ring, block {bx1 - bx0:.2f} x {by1 - by0:.2f} um")
    for name, (dx, dy) in offsets.items():
        print(f"{name} centroid offset {dx:+.3f} {dy:+.3f} um")
    for name, shapes in pins.items():
        for layer, box in shapes:
            print(f"pin {name} {layer} " + " ".join(f"{v:.3f}" for v in box))


if __name__ == "__main__":
    main()
