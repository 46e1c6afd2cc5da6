#!/usr/bin/env python3
"""MEESA core layout: meesa_core.py out.gds draws the cell meesa_core."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import prim  # noqa: E402
from core_caps import draw_caps  # noqa: E402
from core_sources import draw_sources  # noqa: E402
from core_switches import draw_switches  # noqa: E402

# placement of the lower row; the array is placed over it so that X drops straight down
SOURCES_GAP = 3.3
CHANNEL_Y0 = 18.0
TRACK_PITCH = 1.2
TRACK_W = 0.5
# met3 tracks stay this far below the array's lowest plates (capm.2b)
ARRAY_CLEARANCE = 1.5

# channel tracks, bottom up: C2L, C3F and C4F lowest, so their stubs from the switches stay
# short beside X's drop; the trim groups' tracks run on top, from the array's right edge
TRACKS = ["C2L", "C3F", "C4F", "E", "STEER", "DUMP", "C1T0", "C1T1", "C1T2", "C1T3", "C1T4"]

# VSS rail under the lower row
RAIL_Y = -1.0
RAIL_W = 1.0

# core ports, labelled on their pins
PORTS = ["VDD", "VSS", "X", "O", "VBP", "VBPC", "AZ", "AZB", "E2", "E2B", "G3", "G3B", "G4", "G4B",
         "HI", "HIB", "G2", "G2B", "O3", "O3B", "O4", "O4B",
         "T0", "T0B", "T1", "T1B", "T2", "T2B", "T3", "T3B", "T4", "T4B"]


def centre_x(box):
    return (box[0] + box[2]) / 2


def stub(d, x, y0, y1, layer="m2"):
    """Vertical wire of the pin width centred at x."""
    d.rect(layer, x - TRACK_W / 2, y0, x + TRACK_W / 2, y1)


def junction(d, x, y):
    """m2 stub onto its m3 track."""
    prim.via_stack(d, x - TRACK_W / 2, y - TRACK_W / 2, x + TRACK_W / 2, y + TRACK_W / 2, "m2", "m3")


def draw_core(d):

    # lower row
    switches = draw_switches(d, 0.0, 0.0, label=False)
    sources = draw_sources(d, switches["bbox"][2] + SOURCES_GAP, 0.0, label=False)

    # channel
    track_y = {net: CHANNEL_Y0 + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    channel_top = track_y[TRACKS[-1]] + TRACK_W / 2

    # array, its X pin right over the switches' X pin; drawn once at the origin to find the pin
    probe = draw_caps(prim.new_cell("probe")[1], 0.0, 0.0, label=False)
    array_x = centre_x(switches["X"][0][1]) - centre_x(probe["X"][0][1])
    array = draw_caps(d, array_x, channel_top + ARRAY_CLEARANCE, label=False)

    # X: straight up on met4
    low = switches["X"][0][1]
    high = array["X"][0][1]
    d.rect("m4", max(low[0], high[0]), low[3] - 0.1, min(low[2], high[2]), high[1] + 0.1)

    # channel nets: a stub from every pin to its track, and the track across them
    stubs = []
    for net in TRACKS:
        pins = []
        for block in (switches, sources, array):
            pins += [box for layer, box in block.get(net, [])]
        y = track_y[net]
        xs = []
        for box in pins:
            x = centre_x(box)
            if box[3] <= y:
                span = (box[3] - 0.1, y + TRACK_W / 2)
            else:
                span = (y - TRACK_W / 2, box[1] + 0.1)
            stub(d, x, *span)
            stubs.append((net, x, span))
            # pins less than a junction apart share one, bridged on m2
            near = [other for other in xs if abs(x - other) < 1.0]
            if near:
                d.rect("m2", min(x, near[0]) - TRACK_W / 2, y - TRACK_W / 2, max(x, near[0]) + TRACK_W / 2, y + TRACK_W / 2)
            else:
                junction(d, x, y)
            xs.append(x)
        d.rect("m3", min(xs) - TRACK_W / 2, y - TRACK_W / 2, max(xs) + TRACK_W / 2, y + TRACK_W / 2)
        # labelled, so the benches' probes of E, C2L, C3F, C4F and the trim nets resolve on
        # the extraction
        d.label("m3", net, min(xs), y)

    # stubs of two nets must keep met2 spacing where they pass each other
    for index, (net, x, span) in enumerate(stubs):
        for other, other_x, other_span in stubs[index + 1:]:
            apart = abs(x - other_x) - TRACK_W - 0.14
            if net != other and apart < 0 and span[0] < other_span[1] + 0.14 and other_span[0] < span[1] + 0.14:
                raise ValueError(f"channel stubs of {net} and {other} collide at x = {x:.2f}")

    # supplies: VDD joins the two blocks' pins, VSS runs under the row and up to the array's ring
    vdd_switches = switches["VDD"][0][1]
    vdd_sources = sources["VDD"][0][1]
    d.rect("m1", vdd_switches[0], vdd_switches[1], vdd_sources[2], vdd_switches[3])
    vss_switches = switches["VSS"][0][1]
    vss_sources = sources["VSS"][0][1]
    vss_array = array["VSS"][0][1]
    rail = (vss_switches[0], RAIL_Y - RAIL_W, vss_array[2], RAIL_Y)
    d.rect("m1", *rail)
    d.rect("m1", vss_switches[0], rail[1], vss_switches[2], vss_switches[3])
    d.rect("m1", vss_sources[0], rail[1], vss_sources[0] + RAIL_W, vss_sources[3])
    d.rect("m3", vss_array[0], rail[1], vss_array[2], vss_array[3])
    prim.via_stack(d, vss_array[0], rail[1], vss_array[2], rail[3], "m1", "m3")

    # port labels
    pins = {"VDD": ("m1", (vdd_switches[0], vdd_switches[1], vdd_sources[2], vdd_switches[3])),
            "VSS": ("m1", rail),
            "X": ("m4", (low[0], low[3], low[2], high[1]))}
    for net in PORTS:
        if net not in pins:
            pins[net] = (switches.get(net) or sources.get(net))[0]
    for net in PORTS:
        layer, box = pins[net]
        d.label(layer, net, centre_x(box), (box[1] + box[3]) / 2)


def main():
    layout, d = prim.new_cell("meesa_core")
    draw_core(d)
    layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
