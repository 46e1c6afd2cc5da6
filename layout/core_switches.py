"""Switch block of the MEESA core: the transmission gates under the capacitor array."""

import os
import sys

import prim

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice"))
from meesa_units import TRIM_GROUPS  # noqa: E402

# name, left and right terminal, nfet gate, pfet gate, nfet and pfet width (every length 0.5)
# o3 and o4 pass O up to 1.25 V at level 1 on their pmos alone, hence its double width.
SWITCHES = [
    ("az", "X", "O", "AZ", "AZB", 0.6, 0.42),
    ("o3", "O", "C3F", "O3", "O3B", 1, 2),
    ("g3", "C3F", "VSS", "G3", "G3B", 1, 1),
    ("g4", "VSS", "C4F", "G4", "G4B", 1, 1),
    ("o4", "C4F", "O", "O4", "O4B", 1, 2),
    ("g2", "VSS", "C2L", "G2", "G2B", 1, 1),
    ("e2", "C2L", "E", "E2", "E2B", 1, 1),
    ("to_e", "E", "STEER", "HI", "HIB", 2, 2),
    ("to_dump", "STEER", "DUMP", "HIB", "HI", 2, 2),
]
# trim pairs: the group's plate to VSS when its bit is clear, to E when it is set
for bit in range(len(TRIM_GROUPS)):
    SWITCHES += [
        (f"t{bit}g", "VSS", f"C1T{bit}", f"T{bit}B", f"T{bit}", 1, 1),
        (f"t{bit}e", f"C1T{bit}", "E", f"T{bit}", f"T{bit}B", 1, 1),
    ]
LENGTH = 0.5

# columns: az alone on the left, then the others at a fixed pitch
AZ_X = 0.5
FIRST_X = 4.56
PITCH = 2.2
# a column's pfet gate line runs down this far right of its nfet gate line
GATE_OFFSET = 1.1
# the az pfet gate line sits 2 um clear of the X strap
AZB_OFFSET = 1.86

# rows
NFET_Y = 2.6
PFET_Y = 5.7
PTAP_Y = (1.0, 1.41)
NTAP_Y = (8.05, 8.46)
NWELL_Y = (5.0, 8.65)
BRIDGE_Y = (9.15, 9.45)
TRACK_Y = (10.35, 10.85)
TOP = 11.6
PIN = 0.6

# gate lines that serve two gates are joined below the devices: the inner pair on met2,
# the outer pair on met1 under the inner lines, below the substrate tap
INNER_JOIN_Y = 1.7
OUTER_JOIN_Y = 0.7

# supplies, right of the last diffusion
VSS_PIN_X = 1.31
PTAP_END = 2.56
VDD_PIN_X = 2.86
NTAP_END = 3.76
NWELL_END = 4.06


class Offset:
    """A Draw seen through a shift, which also keeps the bounding box of what it drew."""

    def __init__(self, d, dx, dy):
        self.d, self.dx, self.dy = d, dx, dy
        self.box = None

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.d.rect(layer, x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)
        box = (x0, y0, x1, y1)
        if self.box is None:
            self.box = box
        else:
            self.box = (min(self.box[0], x0), min(self.box[1], y0), max(self.box[2], x1), max(self.box[3], y1))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        box = self.d.cuts(layer, x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy, size, space)
        return (box[0] - self.dx, box[1] - self.dy, box[2] - self.dx, box[3] - self.dy)

    def label(self, layer, text, x, y):
        self.d.label(layer, text, x + self.dx, y + self.dy)

    def absolute(self, box):
        return (round(box[0] + self.dx, 3), round(box[1] + self.dy, 3),
                round(box[2] + self.dx, 3), round(box[3] + self.dy, 3))


def contact_column(contact, left):
    """The licon column under a contact's li box."""
    x0, y0, x1, y1 = contact
    cx0 = x0 + 0.08 if left else x0
    return cx0, y0 + 0.08, cx0 + 0.17, y1 - 0.08


def strap(d, contacts, left, y0, y1):
    """Vertical met1 over the licon columns of the given contacts, from y0 to y1, with mcons."""
    cx0, _, cx1, _ = contact_column(contacts[0], left)
    for contact in contacts:
        _, ly0, _, ly1 = contact_column(contact, left)
        d.cuts("mcon", cx0, ly0, cx1, ly1, 0.17, 0.19)
    d.rect("m1", cx0 - 0.03, y0, cx1 + 0.03, y1)
    return cx0 - 0.03, cx1 + 0.03


def head_centre(gate):
    """Centre of the licon in a gate head's li box."""
    return (gate[0] + gate[2]) / 2, round((gate[1] + 0.25 - 0.085) / 0.005) * 0.005


def gate_via(d, x, y):
    """mcon and via on gate li at (x, y), under met1 and met2 pads."""
    d.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    d.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for layer in ("m1", "m2"):
        d.rect(layer, x - 0.13, y - 0.18, x + 0.13, y + 0.18)


def m1_m2(d, x, y):
    """Via between met1 and met2 with both pads, centred on (x, y)."""
    d.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for layer in ("m1", "m2"):
        d.rect(layer, x - 0.13, y - 0.18, x + 0.13, y + 0.18)


def draw_switches(d, x0, y0, label=True):
    o = Offset(d, x0, y0)
    pins = {}

    def pin(net, layer, box):
        o.rect(layer, *box)
        pins.setdefault(net, []).append((layer, o.absolute(box)))
        if label:
            o.label(layer, net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    def bottom_pin(net, x):
        pin(net, "m2", (x - 0.25, 0, x + 0.25, PIN))

    def top_pin(net, x, layer="m2"):
        pin(net, layer, (x - 0.25, TOP - PIN, x + 0.25, TOP))

    # devices
    columns = []
    for index, (_, left, right, on, onb, nw, pw) in enumerate(SWITCHES):
        x = AZ_X if index == 0 else FIRST_X + (index - 1) * PITCH
        nleft, nright, ngate = prim.fet(o, x, NFET_Y, nw, LENGTH, "n", head="down")
        pleft, pright, pgate = prim.fet(o, x, PFET_Y, pw, LENGTH, "plvt", head="down")
        columns.append(dict(left=left, right=right, on=on, onb=onb,
                            nleft=nleft, nright=nright, ngate=ngate,
                            pleft=pleft, pright=pright, pgate=pgate))
    right_edge = FIRST_X + (len(SWITCHES) - 2) * PITCH + 2 * 0.29 + LENGTH

    # wells and taps
    o.rect("nwell", 0, NWELL_Y[0], right_edge + NWELL_END, NWELL_Y[1])
    ntap = prim.tap(o, 2.9, NTAP_Y[0], right_edge + NTAP_END, NTAP_Y[1], "n")
    ptap = prim.tap(o, 0.3, PTAP_Y[0], right_edge + PTAP_END, PTAP_Y[1], "p")

    # source and drain straps
    straps = {}
    for column in columns:
        for side, net in (("left", column["left"]), ("right", column["right"])):
            if net == "O" and column is columns[0]:
                continue
            is_left = side == "left"
            nfet, pfet = column["n" + side], column["p" + side]
            low, high = nfet[1] + 0.02, pfet[3] - 0.02
            if net == "VSS":
                low = ptap[1]
            elif net == "X":
                high = 10.2
            else:
                high = BRIDGE_Y[1]
            sx0, sx1 = strap(o, [nfet, pfet], is_left, low, high)
            straps.setdefault(net, []).append((sx0, sx1))
            if net == "VSS":
                _, ly0, _, ly1 = ptap
                o.cuts("mcon", sx0 + 0.03, ly0, sx1 - 0.03, ly1, 0.17, 0.19)

    # az's O side over to the o3 strap in li, with met1 only where it is 2 um clear of X
    az, o3 = columns[0], columns[1]
    x_edge = straps["X"][0][1]
    o_strap = straps["O"][0]
    for row in ("n", "p"):
        contact = az[row + "right"]
        o.rect("li", contact[0], contact[1], o3[row + "left"][2], contact[3])
        o.rect("m1", x_edge + 2.05, contact[1], o_strap[1], contact[3])
        o.cuts("mcon", x_edge + 2.11, contact[1] + 0.08, o_strap[0] - 0.19, contact[3] - 0.08, 0.17, 0.19)

    # X up to met4 at the top-left corner
    xs0 = straps["X"][0][0] - 0.05
    prim.via_stack(o, xs0, 9.6, xs0 + 0.6, 10.2, "m1", "m4")
    pin("X", "m4", (xs0, 9.6, xs0 + 0.6, TOP))

    def snap(value):
        return round(value / 0.005) * 0.005

    def riser(x, y1):
        m1_m2(o, x, sum(BRIDGE_Y) / 2)
        o.rect("m2", x - 0.1, BRIDGE_Y[0], x + 0.1, y1)

    def track_junction(x):
        prim.via_stack(o, x - 0.25, TRACK_Y[0], x + 0.25, TRACK_Y[1], "m2", "m3")

    # nets on two neighbouring straps: a met1 bridge above the nwell and a met2 pin
    # straight up; O and E, whose straps are apart, also join on a met3 track
    bridged = {}
    for net, spans in straps.items():
        if net in ("VSS", "X"):
            continue
        groups = [[spans[0]]]
        for span in spans[1:]:
            if span[0] - groups[-1][-1][1] < PITCH:
                groups[-1].append(span)
            else:
                groups.append([span])
        bridged[net] = []
        for group in groups:
            bx0, bx1 = group[0][0], group[-1][1]
            if len(group) > 1:
                o.rect("m1", bx0, BRIDGE_Y[0], bx1, BRIDGE_Y[1])
            bridged[net].append(snap((bx0 + bx1) / 2))
    for net, xs in bridged.items():
        if len(xs) > 1:
            for x in xs:
                riser(x, TRACK_Y[1])
                track_junction(x)
            o.rect("m3", min(xs) - 0.25, TRACK_Y[0], max(xs) + 0.25, TRACK_Y[1])
        if net == "O":
            pin("O", "m3", (min(xs) - 0.25, TRACK_Y[0], max(xs) + 0.25, TRACK_Y[1]))
            continue
        riser(xs[0], TOP)
        top_pin(net, xs[0])

    # gate lines down to the bottom edge
    lines = {}
    for index, column in enumerate(columns):
        nx, ny = head_centre(column["ngate"])
        px, py = head_centre(column["pgate"])
        gate_via(o, nx, ny)
        if index == 0:
            # AZB runs off its head in li and rises to metal only 2 um clear of X
            down = px + AZB_OFFSET
            gate = column["pgate"]
            o.rect("li", gate[0], gate[1], down + 0.165, gate[3])
            gate_via(o, down, py)
        else:
            down = px + GATE_OFFSET
            gate_via(o, px, py)
            o.rect("m2", px - 0.13, py - 0.18, down + 0.1, py + 0.18)
        lines[column["on"]] = lines.get(column["on"], []) + [(nx, ny)]
        lines[column["onb"]] = lines.get(column["onb"], []) + [(down, py)]

    # a signal with two gate lines (the steering pair, each trim pair) has its pin on the left one
    for net, points in lines.items():
        points.sort()
        x, y = points[0]
        o.rect("m2", x - 0.1, 0, x + 0.1, y)
        bottom_pin(net, x)
        for other_x, other_y in points[1:]:
            if other_x - x < PITCH:
                o.rect("m2", other_x - 0.1, INNER_JOIN_Y - 0.1, other_x + 0.1, other_y)
                o.rect("m2", x - 0.1, INNER_JOIN_Y - 0.1, other_x + 0.1, INNER_JOIN_Y + 0.1)
            else:
                o.rect("m2", other_x - 0.1, OUTER_JOIN_Y, other_x + 0.1, other_y)
                m1_m2(o, x, OUTER_JOIN_Y)
                m1_m2(o, other_x, OUTER_JOIN_Y)
                o.rect("m1", x - 0.13, OUTER_JOIN_Y - 0.18, other_x + 0.13, OUTER_JOIN_Y + 0.18)

    # supplies on met1 at the right end
    _, ly0, _, ly1 = ptap
    vss_x = right_edge + VSS_PIN_X
    o.rect("m1", vss_x, 0, vss_x + 1.0, ly1)
    o.cuts("mcon", vss_x + 0.03, ly0, vss_x + 0.97, ly1, 0.17, 0.19)
    pin("VSS", "m1", (vss_x, 0, vss_x + 1.0, PIN))
    _, ly0, _, ly1 = ntap
    vdd_x = right_edge + VDD_PIN_X
    o.rect("m1", vdd_x, 0, vdd_x + 1.0, ly1)
    o.cuts("mcon", vdd_x + 0.03, ly0, min(vdd_x + 0.97, ntap[2] - 0.04), ly1, 0.17, 0.19)
    pin("VDD", "m1", (vdd_x, 0, vdd_x + 1.0, PIN))

    pins["bbox"] = o.absolute(o.box)
    return pins


def main():
    layout, d = prim.new_cell("core_switches")
    pins = draw_switches(d, 0, 0)
    layout.write(sys.argv[1])
    for net, boxes in pins.items():
        print(net, boxes)


if __name__ == "__main__":
    main()
