"""MEESA source block: source units with cascodes, keeper, reference pnp and dump pnps."""

import os
import sys

import klayout.db as db

import prim

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice"))
from meesa_units import STEERED  # noqa: E402

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds")
REFERENCE_PNP = ("sky130_fd_pr__rf_pnp_05v5_W3p40L3p40", 6.7, 0.625)
DUMP_PNP = ("sky130_fd_pr__rf_pnp_05v5_W0p68L0p68", 3.98, 0.635)

# unit and cascode sizes, as in spice/meesa_sources.sp
UNIT_W, UNIT_L = 4, 8
CASCODE_L = 1
KEEPER_W = 0.84

PITCH = 5.0          # gate head and poly spacing to the next column
DEVICE_GAP = 0.4     # unit diffusion to cascode diffusion
PIN = 0.6            # top pins and their stubs


class Swapped(prim.Draw):
    """Draws in local coordinates with x and y exchanged, at an offset. prim.fet then
    gives a vertical device: source row at the bottom, drain row on top, gate head right."""

    def __init__(self, draw, x, y):
        self.base, self.x, self.y = draw, x, y

    def rect(self, layer, x0, y0, x1, y1):
        self.base.rect(layer, self.x + y0, self.y + x0, self.x + y1, self.y + x1)

    def box(self, local):
        x0, y0, x1, y1 = local
        return (self.x + y0, self.y + x0, self.x + y1, self.y + x1)


def vertical_pfet(d, x, y, w, l):
    """pfet_01v8 with its diffusion's lower-left corner at (x, y), w along x and l along y.
    Returns the li boxes of source (bottom), drain (top) and gate head (right)."""
    swapped = Swapped(d, x, y)
    return tuple(swapped.box(box) for box in prim.fet(swapped, 0, 0, w, l, "p"))


def mcons(d, box, margin=0.04):
    x0, y0, x1, y1 = box
    return d.cuts("mcon", x0 + margin, y0 + margin, x1 - margin, y1 - margin, 0.17, 0.19)


def kit_cell(layout, name):
    """Index of the kit's fixed cell in this layout, copied from the kit GDS the first time."""
    if layout.has_cell(name):
        return layout.cell(name).cell_index()
    kit = db.Layout()
    kit.read(KIT_GDS)
    cell = layout.create_cell(name)
    cell.copy_tree(kit.cell(name))
    return cell.cell_index()


def place_pnp(d, kind, x, y):
    """Kit pnp with its lower-left corner at (x, y). Collector ring and the bottom side of the
    base ring are covered in VSS met1. Returns the emitter's centre."""
    name, size, ring = kind
    index = kit_cell(d.layout, name)
    d.cell.insert(db.CellInstArray(index, db.Trans(db.Point(prim.um(x), prim.um(y)))))

    # collector ring
    outer, inner = 0.13, ring
    for box in ((outer, outer, size - outer, inner), (outer, size - inner, size - outer, size - outer),
                (outer, outer, inner, size - outer), (size - inner, outer, size - outer, size - outer)):
        d.rect("m1", x + box[0], y + box[1], x + box[2], y + box[3])
    mcons(d, (x + 0.25, y + 0.2, x + size - 0.25, y + ring - 0.07), 0)
    mcons(d, (x + 0.25, y + size - ring + 0.07, x + size - 0.25, y + size - 0.2), 0)

    # base ring, bottom side only
    d.rect("m1", x + outer, y + outer, x + size - outer, y + 1.305)
    mcons(d, (x + 1.0, y + 0.99, x + size - 1.0, y + 1.26), 0)
    return x + size / 2, y + size / 2


def row_roles():
    """Role of each column: "D" dummy, "I" the fixed unit, "S" a steered one. The fixed unit
    sits in the middle. Seven steered units get a dummy beside it, which puts their centroid
    1/7 of a pitch off the fixed unit, against 4/7 in a plain row of eight."""
    half = (STEERED + 1) // 2
    odd = STEERED % 2
    return ["D"] + ["S"] * half + ["I"] + ["D"] * odd + ["S"] * (half - odd) + ["D"]


def draw_sources(d, x0, y0, label=True):
    roles = row_roles()
    columns = len(roles)
    centre = roles.index("I")
    real = [index for index, role in enumerate(roles) if role != "D"]
    pins = {}

    # rows
    tap_bottom = y0 + 1.2
    unit_y = y0 + 2.2
    cascode_y = unit_y + UNIT_L + 0.58 + DEVICE_GAP
    tap_top = cascode_y + CASCODE_L + 0.58 + 0.44
    steer_y, e_y, dump_y = y0 + 14.2, y0 + 15.0, y0 + 15.8
    top = y0 + 17.0

    column_x = [x0 + 0.9 + index * PITCH for index in range(columns)]
    keeper_x = x0 + 0.9 + columns * PITCH
    well_x1 = keeper_x + 1.6
    pnp_x = well_x1 + 1.0

    # well and taps
    d.rect("nwell", x0 + 0.3, tap_bottom - 0.3, well_x1, tap_top + 0.8)
    bottom_li = prim.tap(d, x0 + 0.5, tap_bottom, keeper_x + 1.4, tap_bottom + 0.6, "n")
    top_li = prim.tap(d, x0 + 0.5, tap_top, keeper_x + 1.4, tap_top + 0.6, "n")

    # VDD rail over the bottom taps
    d.rect("m1", x0 + 0.3, y0 + 1.0, well_x1, y0 + 2.0)
    d.cuts("mcon", x0 + 0.6, bottom_li[1] + 0.04, keeper_x + 1.3, bottom_li[3] - 0.04, 0.17, 0.19)
    d.rect("m1", x0 + 0.3, y0, x0 + 1.5, y0 + 1.0)
    pins["VDD"] = [("m1", (x0 + 0.3, y0, x0 + 1.5, y0 + 1.0))]

    # units and cascodes
    heads = {}
    drains = {}
    for index, x in enumerate(column_x):
        source, unit_drain, unit_gate = vertical_pfet(d, x, unit_y, UNIT_W, UNIT_L)
        cascode_source, cascode_drain, cascode_gate = vertical_pfet(d, x, cascode_y, UNIT_W, CASCODE_L)
        heads[index] = (unit_gate, cascode_gate)
        drains[index] = cascode_drain

        # source to the taps, unit drain to cascode source (SRCn)
        d.rect("li", source[0], bottom_li[3] - 0.1, source[2], source[3])
        d.rect("li", unit_drain[0], unit_drain[1], unit_drain[2], cascode_source[3])
        d.rect("psdm", x - 0.125, unit_y + UNIT_L, x + UNIT_W + 0.125, cascode_y)

        if roles[index] != "D":
            continue

        # Dummies are tied off on VDD by an li spine through their gate heads that joins
        # every row and both tap rows, so LVS drops them.
        spine_x0, spine_x1 = unit_gate[0], unit_gate[2]
        d.rect("li", spine_x0, bottom_li[1], spine_x1, top_li[3])
        for row in (source, unit_drain, cascode_drain):
            d.rect("li", row[2] - 0.1, row[1], spine_x0 + 0.1, row[3])

    # gate lines
    keeper_source, keeper_drain, keeper_gate = vertical_pfet(d, keeper_x, unit_y, KEEPER_W, UNIT_L)
    d.rect("li", keeper_source[0], bottom_li[3] - 0.1, keeper_source[2], keeper_source[3])
    first, last = heads[real[0]], heads[real[-1]]
    d.rect("m1", first[0][0], first[0][1], keeper_gate[2], first[0][3])
    d.rect("m1", first[1][0], first[1][1], last[1][2], first[1][3])
    for index in real:
        for gate in heads[index]:
            mcons(d, gate, 0.08)
    mcons(d, keeper_gate, 0.08)

    # VBP and VBPC down to the bottom edge
    for net, column, line in (("VBP", real[0], 0), ("VBPC", real[0] + 1, 1)):
        gate = heads[column][line]
        x = gate[2] + 0.05
        centre_y = (gate[1] + gate[3]) / 2
        d.rect("m1", gate[0], gate[1], x + 0.5, gate[3])
        prim.via_stack(d, x, centre_y - 0.25, x + 0.5, centre_y + 0.25, "m1", "m2")
        d.rect("m2", x, y0, x + 0.5, centre_y + 0.25)
        pins[net] = [("m2", (x, y0, x + 0.5, y0 + 0.5))]

    # cascode drains up to E and STEER
    def riser(row, bus_y, stub_x):
        d.rect("m1", row[0], row[1] - 0.02, row[2], row[3] + 0.02)
        mcons(d, row)
        d.rect("m1", stub_x, row[1] - 0.02, stub_x + PIN, bus_y + PIN)
        prim.via_stack(d, stub_x, bus_y, stub_x + PIN, bus_y + PIN, "m1", "m2")

    stubs = {}
    for index in real:
        row = drains[index]
        stub_x = round((row[0] + row[2] - PIN) / 2 / 0.005) * 0.005
        stubs[index] = stub_x
        riser(row, e_y if index == centre else steer_y, stub_x)
    steered = [stubs[index] for index in real if index != centre]
    d.rect("m2", min(steered), steer_y, max(steered) + PIN, steer_y + PIN)
    d.rect("m2", min(steered), steer_y, min(steered) + PIN, top)
    pins["STEER"] = [("m2", (min(steered), top - PIN, min(steered) + PIN, top))]

    # keeper drain up to DUMP
    dump_stub = round((keeper_drain[0] + keeper_drain[2] - PIN) / 2 / 0.005) * 0.005
    riser(keeper_drain, dump_y, dump_stub)

    # dump pnps two by two, reference pnp above them
    grid_y = y0 + 1.0
    dump_size = DUMP_PNP[1]
    emitters = []
    for row in range(2):
        for col in range(2):
            emitters.append(place_pnp(d, DUMP_PNP, pnp_x + 4.0 * col, grid_y + 4.0 * row))
    reference_y = grid_y + 4.0 + dump_size + 0.32
    reference = place_pnp(d, REFERENCE_PNP, pnp_x, reference_y)

    # VSS met1 between the pnp rings, a p tap and the pin below them
    ring = DUMP_PNP[2]
    d.rect("m1", pnp_x + dump_size - ring, grid_y + 0.13, pnp_x + 4.0 + ring, grid_y + 4.0 + dump_size - 0.13)
    d.rect("m1", pnp_x + 0.13, grid_y + dump_size - ring, pnp_x + 4.0 + dump_size - 0.13, grid_y + 4.0 + ring)
    d.rect("m1", pnp_x + 0.13, grid_y + 4.0 + dump_size - ring, pnp_x + REFERENCE_PNP[1] - 0.13,
           reference_y + REFERENCE_PNP[2])
    vss_x1 = pnp_x + 4.0 + dump_size - 0.13
    tap_li = prim.tap(d, pnp_x + 0.3, y0 + 0.25, vss_x1 - 0.17, y0 + 0.65, "p")
    mcons(d, tap_li)
    d.rect("m1", pnp_x + 0.13, y0, vss_x1, grid_y + ring)
    pins["VSS"] = [("m1", (pnp_x + 0.13, y0, vss_x1, y0 + 1.0))]

    # psdm over the gaps between the pnp cells, which are narrower than psdm spacing
    grid_x1 = pnp_x + 4.0 + dump_size
    d.rect("psdm", pnp_x + dump_size - 0.05, grid_y, pnp_x + 4.05, grid_y + 4.0 + dump_size)
    d.rect("psdm", pnp_x, grid_y + dump_size - 0.05, grid_x1, grid_y + 4.05)
    d.rect("psdm", pnp_x, grid_y + 4.0 + dump_size - 0.05, pnp_x + REFERENCE_PNP[1], reference_y + 0.05)
    d.rect("psdm", pnp_x + 0.175, y0 + 0.125, vss_x1 - 0.045, grid_y + 0.05)

    # dump emitters to DUMP
    dump_x = pnp_x + 4.0 + dump_size - 0.98
    for ex, ey in emitters:
        prim.via_stack(d, ex - 0.25, ey - 0.25, ex + 0.25, ey + 0.25, "m1", "m2")
    for ex, ey in emitters[::2]:
        d.rect("m2", ex - 0.25, ey - 0.25, dump_x + PIN, ey + 0.25)
    d.rect("m2", dump_x, emitters[0][1] - 0.25, dump_x + PIN, top)
    d.rect("m2", dump_stub, dump_y, dump_x + PIN, dump_y + PIN)
    pins["DUMP"] = [("m2", (dump_x, top - PIN, dump_x + PIN, top))]

    # reference emitter and unit 0 to E
    ex, ey = reference
    prim.via_stack(d, ex - 0.3, ey - 0.3, ex + 0.3, ey + 0.3, "m1", "m2")
    d.rect("m2", ex - 0.3, ey - 0.3, ex + 0.3, e_y + PIN)
    d.rect("m2", stubs[centre], e_y, ex + 0.3, e_y + PIN)
    d.rect("m2", stubs[centre], e_y, stubs[centre] + PIN, top)
    pins["E"] = [("m2", (stubs[centre], top - PIN, stubs[centre] + PIN, top))]

    if label:
        for net, boxes in pins.items():
            layer, (bx0, by0, bx1, by1) = boxes[0]
            d.label(layer, net, (bx0 + bx1) / 2, (by0 + by1) / 2)

    result = {net: [(layer, tuple(round(v, 3) for v in box)) for layer, box in boxes]
              for net, boxes in pins.items()}
    result["bbox"] = tuple(round(v, 3) for v in (x0, y0, pnp_x + 4.0 + dump_size, top))
    return result


def main():
    layout, d = prim.new_cell("core_sources")
    pins = draw_sources(d, 0, 0)
    layout.write(sys.argv[1] if len(sys.argv) > 1 else "core_sources.gds")
    for net, value in pins.items():
        print(net, value)


if __name__ == "__main__":
    main()
