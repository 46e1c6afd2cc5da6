"""Drawing primitives for the MEESA core layout: layers, rectangles, cut arrays, via stacks,
a one-finger FET and a MIM unit, as plain sky130 shapes (sizes in um)."""

import klayout.db as db

DBU = 0.001

# sky130 GDS layer and datatype; "_lbl" layers carry the port labels
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "li_lbl": (67, 5), "m1_lbl": (68, 5), "m2_lbl": (69, 5), "m3_lbl": (70, 5), "m4_lbl": (71, 5),
}

# conductor stack from li up: the cut below each metal, its size and spacing
STACK = ["li", "m1", "m2", "m3", "m4"]
CUT = {"m1": ("mcon", 0.17, 0.19), "m2": ("via", 0.15, 0.17), "m3": ("via2", 0.2, 0.2), "m4": ("via3", 0.2, 0.2)}
# cuts sit this far inside every plate of a stack: the largest one-side enclosure of the four
STACK_MARGIN = 0.09


def um(value):
    return int(round(value / DBU))


class Draw:
    """Shapes into one cell, in um."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))
        self.cell.shapes(self.index[layer]).insert(box)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + "_lbl"]).insert(db.Text(text, db.Trans(um(x), um(y))))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """As many square cuts as fit in the box, centred in it; returns their bounding box."""
        nx = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
        ny = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
        sx = round((x0 + (x1 - x0 - (nx * size + (nx - 1) * space)) / 2) / 0.005) * 0.005
        sy = round((y0 + (y1 - y0 - (ny * size + (ny - 1) * space)) / 2) / 0.005) * 0.005
        for i in range(nx):
            for j in range(ny):
                cx, cy = sx + i * (size + space), sy + j * (size + space)
                self.rect(layer, cx, cy, cx + size, cy + size)
        return sx, sy, sx + nx * size + (nx - 1) * space, sy + ny * size + (ny - 1) * space


def new_cell(name):
    """A fresh layout in the kit's database unit and a Draw into its one cell, name."""
    layout = db.Layout()
    layout.dbu = DBU
    return layout, Draw(layout, layout.create_cell(name))


class Mirrored(Draw):
    """A Draw seen in a mirror along the line y = axis."""

    def __init__(self, draw, axis):
        self.base, self.twice_axis = draw, 2 * axis

    def rect(self, layer, x0, y0, x1, y1):
        self.base.rect(layer, x0, self.twice_axis - y1, x1, self.twice_axis - y0)

    def box(self, local):
        x0, y0, x1, y1 = local
        return (x0, self.twice_axis - y1, x1, self.twice_axis - y0)


def via_stack(d, x0, y0, x1, y1, low, high):
    """Plates of every conductor from low to high on one box, with cuts between them.
    The box must be at least 0.5 um a side (met3 and met4 cuts with their enclosures, min area)."""
    levels = STACK[STACK.index(low):STACK.index(high) + 1]
    for level in levels:
        d.rect(level, x0, y0, x1, y1)
    for level in levels[1:]:
        layer, size, space = CUT[level]
        d.cuts(layer, x0 + STACK_MARGIN, y0 + STACK_MARGIN, x1 - STACK_MARGIN, y1 - STACK_MARGIN, size, space)


def fet(d, x, y, w, l, kind, head="up"):
    """One-finger FET, diffusion's lower-left corner at (x, y), gate vertical (length along x).
    kind: "n" (nfet_01v8), "p" (pfet_01v8) or "plvt" (pfet_01v8_lvt); the caller draws the nwell
    and the taps. Returns the li boxes of the left (source) and right (drain) contacts and the
    li box of the gate contact, which sits on a poly head above the diffusion, or below it
    with head="down" (the same device mirrored about the diffusion's centre line)."""
    if head == "down":
        mirror = Mirrored(d, y + w / 2)
        return tuple(mirror.box(box) for box in fet(mirror, x, y, w, l, kind))
    sd = 0.29                                   # source and drain length, as the schematic's as/ad
    gx0, gx1 = x + sd, x + sd + l
    x1 = gx1 + sd
    d.rect("diff", x, y, x1, y + w)
    d.rect("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x1 + 0.125, y + w + 0.125)
    # gate with its 0.13 end cap below and a contacted head above, licon 0.25 off the diffusion
    gc = (gx0 + gx1) / 2
    head_y0 = y + w + 0.25
    d.rect("poly", gx0, y - 0.13, gx1, head_y0 + 0.17 + 0.08)
    d.rect("poly", gc - 0.165, y + w, gc + 0.165, head_y0 + 0.17 + 0.08)
    d.rect("licon", gc - 0.085, head_y0, gc + 0.085, head_y0 + 0.17)
    d.rect("npc", gc - 0.185, head_y0 - 0.1, gc + 0.185, head_y0 + 0.27)
    gate = (gc - 0.165, head_y0 - 0.08, gc + 0.165, head_y0 + 0.25)
    d.rect("li", *gate)
    if kind == "plvt":
        d.rect("lvtn", gx0 - 0.18, y - 0.18, gx1 + 0.18, y + w + 0.18)
    contacts = []
    # licon columns 0.06 inside the outer diffusion edge and 0.055 off the gate
    for cx0, grow_left in ((x + 0.06, True), (gx1 + 0.055, False)):
        cy0, cy1 = y + 0.06, y + w - 0.06
        _, ly0, _, ly1 = d.cuts("licon", cx0, cy0, cx0 + 0.17, cy1, 0.17, 0.17)
        # li over the column, 0.08 past its ends and on its outer side (li.5)
        box = (cx0 - 0.08 if grow_left else cx0, ly0 - 0.08, cx0 + 0.17 + (0 if grow_left else 0.08), ly1 + 0.08)
        d.rect("li", *box)
        contacts.append(box)
    return contacts[0], contacts[1], gate


def tap(d, x0, y0, x1, y1, kind):
    """Substrate (kind "p") or well (kind "n") tap with licons and li; the caller draws the nwell."""
    d.rect("tap", x0, y0, x1, y1)
    d.rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    lx0, ly0, lx1, ly1 = d.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    d.rect("li", lx0 - 0.08, ly0 - 0.08, lx1 + 0.08, ly1 + 0.08)
    return (lx0 - 0.08, ly0 - 0.08, lx1 + 0.08, ly1 + 0.08)


def mim(d, x, y, side):
    """One MIM unit with its capm square's lower-left corner at (x, y): met3 bottom plate
    0.14 around, via3 array 0.2 inside the capm, and a met4 top plate over the capm."""
    d.rect("m3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    d.rect("capm", x, y, x + side, y + side)
    d.cuts("via3", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2, 0.2, 0.2)
    d.rect("m4", x + 0.14, y + 0.14, x + side - 0.14, y + side - 0.14)
