# EPIQR shifter core: quad array, capacitor array, OTA and CMFB, placed and wired
# Run: klayout -zz -r layout/core.py -rd output=build/gds/core.gds

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import capacitors  # noqa: E402
import cmfb  # noqa: E402
import draw  # noqa: E402
import ota  # noqa: E402
import quads  # noqa: E402

WIRE = 1.0

# floorplan: quads under the OTA on the left, capacitors on the right, CMFB above them
QUADS_X = 38.52
OTA_Y = 71.57
CAPACITORS_X = 181.2
CMFB_X = 232.0
CMFB_Y = 240.0

# routing tracks outside the groups
OUTP_Y = 224.0
OUTN_Y = 228.0
OUTP_X = -6.0
OUTN_X = -9.0
INP_X = 34.0
INN_X = 31.0
INP_Y = -5.0
INN_Y = -9.0
SUMN_X = 172.0
SUMP_X = 176.0
OTA_OUTN_X = 172.0
SUMN_Y = 62.0
SUMP_Y = 66.0
VCTRLP_Y = 60.0
VCTRLN_Y = 63.5
EDGE_X = -20.0
TOP_Y = 300.0
VSSA_Y = -1.75
VSSA_X = 179.5
VSSA_TOP_Y = 221.5


class Router:
    """Straight wires and via stacks in the core's own coordinates."""

    def __init__(self, canvas):
        self.canvas = canvas

    def h(self, layer, x1, x2, y, width=WIRE):
        self.canvas.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def v(self, layer, x, y1, y2, width=WIRE):
        self.canvas.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def via(self, bottom, top, x, y):
        self.canvas.via(bottom, top, x, y, columns=2, rows=2)


def moved(pins, transform):
    return {net: [(layer, transform * box) for layer, box in boxes] for net, boxes in pins.items()}


def pin(pins, net, index=0):
    """Centre of a group's pin."""
    return pins[net][index][1].center()


def draw_core(layout, width_p="3.7u", width_n="3.75u", c1_side="27.3u", c2_side="26.9u"):
    core = draw.Canvas(layout, "core")
    route = Router(core)

    # groups
    quad_group, quad_pins = quads.draw_quads(layout, width_p, width_n)
    capacitor_group, capacitor_pins = capacitors.draw_capacitors(layout, c1_side, c2_side)
    ota_group, ota_pins = ota.draw_ota(layout)
    cmfb_group, cmfb_pins = cmfb.draw_cmfb(layout)

    # The OTA is flipped upside down so that its gates face the quads and its
    # supply and bias pins face the top edge.
    ota_height = ota_group.bbox().height()
    placements = [
        (quad_group, quad_pins, pya.DTrans(pya.DVector(QUADS_X, 0))),
        (capacitor_group, capacitor_pins, pya.DTrans(pya.DVector(CAPACITORS_X, 0))),
        (ota_group, ota_pins, pya.DTrans(0, True, pya.DVector(0, OTA_Y + ota_height))),
        (cmfb_group, cmfb_pins, pya.DTrans(pya.DVector(CMFB_X, CMFB_Y))),
    ]
    placed = []
    for group, pins, transform in placements:
        core.cell.insert(pya.DCellInstArray(group.cell.cell_index(), transform))
        placed.append(moved(pins, transform))
    quad_pins, capacitor_pins, ota_pins, cmfb_pins = placed

    # summing nodes: quad array to capacitor array in the gap between them,
    # and a branch on Metal5 to the pins beside the OTA gates
    for net, x, y_branch in (("sumn", SUMN_X, SUMN_Y), ("sump", SUMP_X, SUMP_Y)):
        quad_end = pin(quad_pins, net)
        capacitor_end = pin(capacitor_pins, net)
        route.h("Metal3", quad_end.x, x, quad_end.y)
        route.via("Metal3", "Metal4", x, quad_end.y)
        route.v("Metal4", x, quad_end.y, max(capacitor_end.y, y_branch))
        route.h("Metal4", x, capacitor_end.x, capacitor_end.y)
        route.via("Metal4", "Metal5", x, y_branch)
        route.h("Metal5", x, 96.0, y_branch)
        core.label(net, "Metal5", 96.0, y_branch)

    # OTA gates, their own pins, joined to the summing nodes one level up
    for net, core_net in (("inp", "gatep"), ("inn", "gaten")):
        gate = pin(ota_pins, net)
        route.v("Metal3", gate.x, gate.y, SUMP_Y + 1.5)
        core.label(core_net, "Metal3", gate.x, SUMP_Y + 1.5)

    # control lines from the top of the quad array to the left edge
    for net, y in (("vctrlp", VCTRLP_Y), ("vctrln", VCTRLN_Y)):
        start = pin(quad_pins, net)
        route.v("Metal2", start.x, start.y, y)
        route.h("Metal2", start.x, EDGE_X, y)
        core.label(net, "Metal2", EDGE_X, y)

    # inputs: quad array left edge, under the core, up to the capacitor array
    for net, x, y in (("inp", INP_X, INP_Y), ("inn", INN_X, INN_Y)):
        quad_end = pin(quad_pins, net)
        capacitor_end = pin(capacitor_pins, net)
        route.h("Metal3", quad_end.x, x, quad_end.y)
        route.via("Metal3", "Metal5", x, quad_end.y)
        route.v("Metal5", x, quad_end.y, y)
        route.via("Metal4", "Metal5", x, y)
        route.h("Metal4", EDGE_X, capacitor_end.x, y)
        route.v("Metal4", capacitor_end.x, y, capacitor_end.y)
        core.label(net, "Metal4", EDGE_X, y)

    # outputs: quad array left edge and OTA up the left side, then a track over
    # the top to the capacitor array and the CMFB
    for net, x, y in (("outp", OUTP_X, OUTP_Y), ("outn", OUTN_X, OUTN_Y)):
        quad_end = pin(quad_pins, net)
        route.h("Metal3", quad_end.x, x, quad_end.y)
        route.via("Metal3", "Metal5", x, quad_end.y)
        route.v("Metal5", x, quad_end.y, y)
        route.via("Metal4", "Metal5", x, y)
        capacitor_end = pin(capacitor_pins, net)
        route.h("Metal4", EDGE_X, capacitor_end.x, y)
        route.v("Metal4", capacitor_end.x, capacitor_end.y, y)
        cmfb_end = pin(cmfb_pins, net)
        route.v("Metal3", cmfb_end.x, cmfb_end.y, y)
        route.via("Metal3", "Metal4", cmfb_end.x, y)
        core.label(net, "Metal4", EDGE_X, y)

    ota_outp = pin(ota_pins, "outp")
    route.h("Metal2", ota_outp.x, OUTP_X, ota_outp.y)
    route.via("Metal2", "Metal5", OUTP_X, ota_outp.y)
    ota_outn = pin(ota_pins, "outn")
    route.h("Metal2", ota_outn.x, OTA_OUTN_X, ota_outn.y)
    route.via("Metal2", "Metal5", OTA_OUTN_X, ota_outn.y)
    route.v("Metal5", OTA_OUTN_X, ota_outn.y, OUTN_Y)
    route.via("Metal4", "Metal5", OTA_OUTN_X, OUTN_Y)

    # OTA bias and supply pins straight up to the top edge
    for net, core_net in (("cmfb", "cmfb_gate"), ("ib", "ib_ota"), ("pd", "pd"), ("vssa", "vssa")):
        start = pin(ota_pins, net)
        route.v("Metal3", start.x, start.y, TOP_Y)
        core.label(core_net, "Metal3", start.x, TOP_Y)
    for index in range(2):
        start = pin(ota_pins, "vdda", index)
        route.v("Metal3", start.x, start.y, TOP_Y - 6.0)
        route.via("Metal3", "Metal4", start.x, TOP_Y - 6.0)
    core.label("vdda", "Metal4", 60.0, TOP_Y - 6.0)

    # CMFB pins up to the top edge; pd and vdda join the OTA's on Metal4
    for net, core_net in (("vcm", "vcm"), ("cmfb", "cmfb"), ("ib", "ib_cmfb")):
        start = pin(cmfb_pins, net)
        route.v("Metal3", start.x, start.y, TOP_Y)
        core.label(core_net, "Metal3", start.x, TOP_Y)
    cmfb_pd = pin(cmfb_pins, "pd")
    ota_pd = pin(ota_pins, "pd")
    route.v("Metal3", cmfb_pd.x, cmfb_pd.y, TOP_Y - 3.0)
    route.via("Metal3", "Metal4", cmfb_pd.x, TOP_Y - 3.0)
    route.via("Metal3", "Metal4", ota_pd.x, TOP_Y - 3.0)
    route.h("Metal4", ota_pd.x, cmfb_pd.x, TOP_Y - 3.0)
    cmfb_vdda = pin(cmfb_pins, "vdda")
    route.v("Metal1", cmfb_vdda.x, cmfb_vdda.y, TOP_Y - 6.0)
    route.via("Metal1", "Metal4", cmfb_vdda.x, TOP_Y - 6.0)
    route.h("Metal4", 60.0, cmfb_vdda.x, TOP_Y - 6.0)

    # vssa: the quad and capacitor arrays on a strip under the quads, the CMFB, the
    # capacitor array's upper tie and the OTA on a track just above the OTA
    for index in range(2):
        tie = pin(quad_pins, "vssa", index)
        route.v("Metal2", tie.x, tie.y, VSSA_Y)
    capacitor_tie = pin(capacitor_pins, "vssa", 0)
    route.h("Metal2", QUADS_X, VSSA_X, VSSA_Y)
    route.via("Metal2", "Metal4", VSSA_X, VSSA_Y)
    route.v("Metal4", VSSA_X, VSSA_Y, capacitor_tie.y)
    route.h("Metal4", VSSA_X, capacitor_tie.x, capacitor_tie.y)
    capacitor_top_tie = pin(capacitor_pins, "vssa", 1)
    cmfb_tie = pin(cmfb_pins, "vssa")
    ota_tie = pin(ota_pins, "vssa")
    route.v("Metal1", cmfb_tie.x, cmfb_tie.y, VSSA_TOP_Y)
    route.via("Metal1", "Metal2", cmfb_tie.x, VSSA_TOP_Y)
    route.h("Metal2", ota_tie.x, cmfb_tie.x, VSSA_TOP_Y)
    route.via("Metal2", "Metal3", ota_tie.x, VSSA_TOP_Y)
    route.via("Metal2", "Metal4", VSSA_X, VSSA_TOP_Y)
    route.v("Metal4", VSSA_X, VSSA_TOP_Y, capacitor_top_tie.y)
    route.h("Metal4", VSSA_X, capacitor_top_tie.x, capacitor_top_tie.y)

    return core


if __name__ == "__main__" or "output" in globals():
    draw.write(draw_core, globals().get("output", "build/gds/core.gds"))
