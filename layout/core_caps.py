"""MEESA capacitor array: C1's fixed part and C2 to C4 as square MIM units in a common-centroid grid,
C1's trim groups in two rows above it, and a dummy ring round both."""

import math
import os
import sys

import klayout.db as db

import prim

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice"))
import meesa_units                      # noqa: E402
from meesa_caps import UNIT_UM          # noqa: E402

# capacitor, bottom-plate net
CAPS = [("C1", "E"), ("C2", "C2L"), ("C3", "C3F"), ("C4", "C4F")]
DUMMY = "D"

# trim groups, bit 0 first: name, bottom-plate net, units
TRIMS = [(f"T{bit}", f"C1T{bit}", size) for bit, size in enumerate(meesa_units.TRIM_GROUPS)]
TRIM_ROWS = 2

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

# trim groups: pad slot in each of their two rows, buses under the top ring row, and the
# tracks down the right ring column to their pins
TRIM_SLOTS = (0.35, 0.95)
TRIM_BUS_W = 0.3
TRIM_BUS_PITCH = 0.6
TRIM_BUS_FIRST = 0.3
TRIM_COLUMN_SLOTS = (0.3, 0.95, 1.6, 2.25, 2.9)
VSS_PIN_W = 1.0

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
        aspect = abs(math.log((cols + 2) * PITCH_X / ((rows + 2 + TRIM_ROWS) * PITCH_Y)))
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
    if len(odd) % 2:
        raise ValueError("odd counts cannot be paired about the centre")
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


def trim_rows(cols, first_row):
    """The trim groups in two rows from first_row up: the largest group centred in the first,
    the others in the second, each split in halves on either side of the odd one."""
    *rest, largest = TRIMS
    first = [largest[0]] * largest[2]
    odd = [name for name, _, size in rest if size % 2]
    if len(odd) > 1:
        raise ValueError("more than one odd trim group")
    half = [name for name, _, size in reversed(rest) for _ in range(size // 2)]
    second = half + odd + half[::-1]
    place = {}
    for offset, names in enumerate((first, second)):
        if len(names) > cols:
            raise ValueError("trim row wider than the grid")
        start = (cols - len(names)) // 2
        for col in range(cols):
            inside = start <= col < start + len(names)
            place[(first_row + offset, col)] = names[col - start] if inside else DUMMY
    return place


def draw_caps(d, x0, y0, label=True):
    for name, spec in LAYERS.items():
        d.index.setdefault(name, d.layout.layer(*spec))
    counts = {name: getattr(meesa_units, name) for name, _ in CAPS}
    main_rows, cols, grid = arrange(counts)
    grid.update(trim_rows(cols, main_rows))
    rows = main_rows + TRIM_ROWS
    net = dict(CAPS)
    net.update((name, bottom) for name, bottom, _ in TRIMS)
    net[DUMMY] = "VSS"
    trim_nets = [bottom for _, bottom, _ in TRIMS]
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

    # bottom-plate contacts, one via stack per unit; none on the right ring column, whose
    # plates are VSS anyway, so that the trim tracks can run down under it
    def pad_x(row, col, name):
        if net[name] in trim_nets:
            return snap(plate_x(col) + TRIM_SLOTS[row - main_rows])
        return track_x(col, net[name])

    pads = []
    for (row, col), name in sorted(cell.items()):
        if col == cols:
            continue
        x = pad_x(row, col, name)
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
            rows_here = [row for row in range(main_rows) if net[cell[(row, col)]] == name]
            if not rows_here:
                continue
            x = track_x(col, name)
            d.rect("m1", x - TRACK_W / 2, bus_y[name], x + TRACK_W / 2, capm_y(max(rows_here)))
            prim.via_stack(d, x - PAD / 2, bus_y[name] - 0.05, x + PAD / 2, bus_y[name] + BUS_W + 0.05,
                           "m1", "m2")

    # trim groups: met1 tracks up to their own buses under the top ring row, then down the
    # right ring column to pins on the bottom edge, under VSS plates all the way
    top_ring = capm_y(rows)
    trim_pins = {}
    for index, name in enumerate(trim_nets):
        bus_lo = snap(top_ring + TRIM_BUS_FIRST + index * TRIM_BUS_PITCH)
        bus_hi = bus_lo + TRIM_BUS_W
        xs = [pad_x(row, col, unit) for (row, col), unit in cell.items() if net[unit] == name]
        for (row, col), unit in cell.items():
            if net[unit] != name:
                continue
            x = pad_x(row, col, unit)
            d.rect("m1", x - TRACK_W / 2, capm_y(row) - STRIP, x + TRACK_W / 2, bus_hi + 0.1)
        down = snap(plate_x(cols) + TRIM_COLUMN_SLOTS[index])
        d.rect("m2", min(xs) - PAD / 2, bus_lo, down + PAD / 2, bus_hi)
        d.rect("m1", down - TRACK_W / 2, y0 + 0.1, down + TRACK_W / 2, bus_hi + 0.1)
        for x in xs + [down]:
            d.rect("via", x - 0.075, bus_lo + 0.075, x + 0.075, bus_hi - 0.075)
        prim.via_stack(d, down - PAD / 2, y0 + 0.15, down + PAD / 2, y0 + 0.65, "m1", "m2")
        box = (down - PAD / 2, y0, down + PAD / 2, y0 + PIN_H - 0.2)
        d.rect("m2", *box)
        trim_pins[name] = [("m2", box)]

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
        if all(net[cell[(row, index)]] != name for row in range(main_rows)):
            prim.via_stack(d, x - PAD / 2, bus_y[name] - 0.05, x + PAD / 2, bus_y[name] + BUS_W + 0.05,
                           "m1", "m2")
        box = (x - PAD / 2, y0, x + PAD / 2, y0 + PIN_H - 0.2)
        d.rect("m2", *box)
        pins[name] = [("m2", box)]
    pins.update(trim_pins)

    # VSS outside the right ring column, since the trim pins sit under it
    vss_x = snap(plate_x(cols) + PLATE_W + 0.6)
    d.rect("m3", plate_x(cols) + PLATE_W - 0.1, capm_y(-1) - STRIP, vss_x + 0.1, capm_y(-1) + UNIT_UM)
    box = (vss_x, y0, vss_x + VSS_PIN_W, capm_y(-1) + UNIT_UM)
    d.rect("m3", *box)
    pins["VSS"] = [("m3", box)]

    if label:
        for name, shapes in pins.items():
            layer, (bx0, by0, bx1, by1) = shapes[0]
            d.label(layer, name, snap((bx0 + bx1) / 2), snap((by0 + by1) / 2))

    pins["bbox"] = (x0, y0, vss_x + VSS_PIN_W, capm_y(rows) + UNIT_UM + ENCLOSE)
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
