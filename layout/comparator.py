# Comparator: rows about one axis, the output inverter in a vddd well beside them
# Run: klayout -zz -r layout/comparator.py -rd output=build/gds/comparator.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw  # noqa: E402
from ota import WELL, Row, nmos, pmos, stack, trunk  # noqa: E402

# Metal3 trunks; the rows are centred on x = 0. out and stage3 run beside the
# vddd well, because the inverter's Metal2 tracks meet the mirror row's tracks
# if they reach into the rows.
TRUNKS = {
    "en": -12.0, "ib": -9.0, "en_b": -6.0, "turn": -4.5, "inp": -3.0, "left": -1.5, "tail": 0.0, "right": 1.5,
    "inn": 3.0, "stage2": 4.5, "vssa": 7.5, "vdda": 9.0, "out": 12.0, "stage3": 13.0, "vddd": 15.0,
}
BOTTOM_PINS = ["inp", "inn", "vssa", "out", "vddd"]
TOP_PINS = ["en", "ib", "vdda"]

# centre of the vddd well, clear of the NMOS tap strips
OUTPUT_X = 15.0

# PWell between the vddd well and the vdda well, above the NW.b1 minimum of 1.8 um
WELL_GAP = 2.5


def pair():
    """Input pair as ABBA halves in its own well on tail, dummies at both ends."""
    def half(gate, drain):
        return pmos(2, 1, gate, "tail", drain)

    dummy = pmos(2, 1, "tail", "tail", "tail")
    return dict(tap="tail", channel=[["left"], ["right"]], gates=[["inp"], ["inn"], ["tail"]],
                pairs=[(half("inn", "right"), half("inn", "right")), (half("inp", "left"), half("inp", "left")),
                       (dummy, dummy)])


def mirror():
    """Diode loads and their copies, ABBA by gate: left and sink outside, right and copy inside."""
    def load(gate, drain):
        return nmos(1, 2, gate, "vssa", drain)

    # left and right keep tracks of their own, because even() stretches them across the row
    dummy = nmos(1, 2, "vssa", "vssa", "vssa")
    return dict(tap="vssa", channel=[["left"], ["right"], ["turn", "stage2"]],
                gates=[["left"], ["right"], ["vssa"]],
                pairs=[(load("right", "right"), load("right", "turn")), (load("left", "left"), load("left", "stage2")),
                       (dummy, dummy)])


def switches():
    """Enable sinks, the enable inverter and the NMOS of the buffer and the output inverter."""
    def sink(drain):
        return nmos(1, 0.5, "en_b", "vssa", drain)

    return dict(tap="vssa", channel=[["left", "right", "stage2"], ["tail", "out"], ["en_b"], ["stage3"]],
                gates=[["en_b"], ["en", "stage3"], ["stage2"]],
                middle=[nmos(0.3, 0.5, "en", "vssa", "en_b")],
                pairs=[(sink("left"), sink("right")), (sink("tail"), sink("stage2")),
                       (nmos(0.5, 0.5, "stage2", "vssa", "stage3"), nmos(1, 0.5, "stage3", "vssa", "out"))])


def stage():
    """PMOS mirror of the gain stage with the buffer, enable inverter and enable pull-ups."""
    def pullup(drain):
        return pmos(1, 0.5, "en", "vdda", drain)

    return dict(tap="vdda", channel=[["turn", "stage2"], ["stage3"], ["en_b"], ["ib"]],
                gates=[["turn"], ["stage2"], ["en"]],
                pairs=[(pmos(2, 2, "turn", "vdda", "turn"), pmos(2, 2, "turn", "vdda", "stage2")),
                       (pmos(3, 0.5, "stage2", "vdda", "stage3"), pmos(0.6, 0.5, "en", "vdda", "en_b")),
                       (pullup("turn"), pullup("ib"))])


def reference():
    """Reference diode between the two tail copies, dummies at both ends."""
    def copy():
        return pmos(2, 4, "ib", "vdda", "tail")

    dummy = pmos(2, 4, "vdda", "vdda", "vdda")
    return dict(tap="vdda", channel=[["ib"], ["tail"]], gates=[["ib"], ["vdda"]],
                middle=[pmos(2, 4, "ib", "vdda", "ib")], pairs=[(copy(), copy()), (dummy, dummy)])


def output_stage():
    """The hv PMOS of the vddd inverter."""
    return dict(tap="vddd", channel=[["out"]], gates=[["stage3"]],
                middle=[pmos(4, 0.5, "stage3", "vddd", "out")])


def draw_comparator(layout):
    canvas = draw.Canvas(layout, "comparator")

    # rows bottom to top, with room for a well edge where the device type changes
    inputs = Row(canvas, WELL + 1.0, 0.0, **pair())
    loads = Row(canvas, inputs.top + 0.8, 0.0, **mirror())
    sinks = Row(canvas, loads.top + 0.4, 0.0, **switches())
    inverter = Row(canvas, loads.y, OUTPUT_X, **output_stage())
    upper = Row(canvas, max(sinks.top + 0.5, inverter.top + WELL_GAP) + WELL, 0.0, **stage())
    bias = Row(canvas, upper.top + 0.4, 0.0, **reference())
    rows = [inputs, loads, sinks, inverter, upper, bias]
    top = bias.top + 1.0

    # tap strips, wells and thick oxide
    nmos_extent = max(loads.half, sinks.half) + 1.5
    pmos_extent = max(upper.half, bias.half) + 1.5
    input_extent = inputs.half + 0.5
    output_extent = inverter.half + 0.5
    for row, extent in ((inputs, input_extent), (loads, nmos_extent), (sinks, nmos_extent),
                        (upper, pmos_extent), (bias, pmos_extent)):
        row.tap_strip(-extent, extent)
    inverter.tap_strip(OUTPUT_X - output_extent, OUTPUT_X + output_extent)
    canvas.box("NWell", -input_extent - WELL, inputs.y - WELL, input_extent + WELL, inputs.top)
    canvas.box("NWell", -pmos_extent - WELL, upper.y - WELL, pmos_extent + WELL, bias.top)
    canvas.box("NWell", OUTPUT_X - output_extent - WELL, inverter.y - WELL, OUTPUT_X + output_extent + WELL,
               inverter.top)
    right = max(pmos_extent, OUTPUT_X + output_extent) + WELL
    canvas.box("ThickGateOx", -pmos_extent - WELL - 0.5, 0.1, right + 0.5, top - 0.1)

    # trunks, with stacks onto the tap strips
    ends = {net: [0.5] for net in BOTTOM_PINS}
    ends.update({net: [top - 0.5] for net in TOP_PINS})
    taps = {"tail": [inputs.y + 0.5], "vssa": [loads.y + 0.2, sinks.y + 0.2],
            "vdda": [upper.y + 0.5, bias.y + 0.5], "vddd": [inverter.y + 0.5]}
    for net, heights in taps.items():
        for y in heights:
            stack(canvas, TRUNKS[net], y)
        ends.setdefault(net, []).extend(heights)
    for net, x in TRUNKS.items():
        trunk(canvas, net, x, rows, ends.get(net, []))

    # twin tracks of equal length load both sides alike
    inputs.even("inp", "inn")
    inputs.even("left", "right")
    loads.even("left", "right")

    # pins at the bottom and top edges
    for net in BOTTOM_PINS + TOP_PINS:
        x = TRUNKS[net]
        y = 0.5 if net in BOTTOM_PINS else top - 0.5
        canvas.box("Metal3", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        canvas.label(net, "Metal3", x, y)

    for row in rows:
        row.draw_tracks()
    return canvas


if __name__ == "__main__" or "output" in globals():
    draw.write(draw_comparator, globals().get("output", "build/gds/comparator.gds"))
