# Quad array: both MRC quads, one device to a row, ten segments along each row

import pya

import draw

SEGMENTS = 10
SEGMENT_PITCH = 11.0
ACTIVE_LENGTH = 10.68
BUS_WIDTH = 0.5
BUS_PITCH = 1.5
BUS_MARGIN = 1.5
ARRAY_GAP = 2.0

# driven terminal, summing node and gate of devices 1 to 8
DEVICES = {
    1: ("inp", "sumn", "vctrln"),
    2: ("inp", "sump", "vctrlp"),
    3: ("inn", "sumn", "vctrlp"),
    4: ("inn", "sump", "vctrln"),
    5: ("outp", "sumn", "vctrlp"),
    6: ("outp", "sump", "vctrln"),
    7: ("outn", "sumn", "vctrln"),
    8: ("outn", "sump", "vctrlp"),
}

# bottom to top; None is a dummy row
ROWS = [None, 1, 5, 6, 2, 3, 7, 8, 4, None]

LEFT_BUSES = ["vssa", "inp", "inn", "outp", "outn", "vctrlp", "vctrln"]
RIGHT_BUSES = ["sumn", "sump", "vssa"]


def micron(value):
    return float(value.rstrip("u")) if isinstance(value, str) else float(value)


def snap(value):
    return round(value / 0.005) * 0.005


def draw_row(canvas, x, y, width, dummy):
    """Ten series segments linked drain to source on Metal1, gates tied by a poly pad and a Metal1 bar."""
    for index in range(SEGMENTS):
        left = x + index * SEGMENT_PITCH
        canvas.device("nmosHV", left, y, w=f"{width:.3f}u", l="10u", ng="1")

        # gate pad above the active area, contacts kept 0.27 um clear of Activ
        canvas.box("GatPoly", left + 0.34, y + width, left + 10.34, y + width + 0.5)
        for contact in range(10):
            center = left + 0.84 + contact
            canvas.box("Cont", center - 0.08, y + width + 0.27, center + 0.08, y + width + 0.43)

        if index < SEGMENTS - 1:
            canvas.box("Metal1", left + 10.45, y, left + SEGMENT_PITCH + 0.23, y + width)
        if dummy:
            for strip in (0.07, 10.45):
                canvas.box("Metal1", left + strip, y, left + strip + 0.16, y + width + 0.5)


def draw_quads(layout, width_p="3.7u", width_n="3.75u"):
    canvas = draw.Canvas(layout, "quads")
    widths = {"vctrlp": micron(width_p), "vctrln": micron(width_n)}
    widths["vssa"] = max(widths.values())
    pitch = snap(widths["vssa"] + 1.6)

    # columns
    left_bus = {net: BUS_MARGIN + index * BUS_PITCH for index, net in enumerate(LEFT_BUSES)}
    x_array = left_bus[LEFT_BUSES[-1]] + ARRAY_GAP
    x_end = x_array + (SEGMENTS - 1) * SEGMENT_PITCH + ACTIVE_LENGTH
    right_bus = {net: x_end + ARRAY_GAP + index * BUS_PITCH for index, net in enumerate(RIGHT_BUSES)}
    group_width = right_bus[RIGHT_BUSES[-1]] + BUS_MARGIN

    y_base = 2.5
    tie_offset = -0.83
    y_ties = [y_base + index * pitch + tie_offset for index in range(len(ROWS) + 1)]
    y_top = y_ties[-1] + 0.4 + 2.0

    left_taps = {net: [] for net in LEFT_BUSES}
    right_taps = {net: [] for net in RIGHT_BUSES}
    left_reach = {net: [] for net in LEFT_BUSES}
    right_reach = {net: [] for net in RIGHT_BUSES}
    pins = {}

    # device rows
    for index, device in enumerate(ROWS):
        driven, summing, gate = DEVICES[device] if device else ("vssa", "vssa", "vssa")
        width = widths[gate]
        y = y_base + index * pitch
        draw_row(canvas, x_array, y, width, device is None)

        middle = snap(y + width / 2)
        canvas.box("Metal1", left_bus[driven] - 0.2, middle - 0.2, x_array + 0.23, middle + 0.2)
        left_taps[driven].append(middle)
        x_last = x_array + (SEGMENTS - 1) * SEGMENT_PITCH + 10.45
        canvas.box("Metal1", x_last, middle - 0.2, right_bus[summing] + 0.2, middle + 0.2)
        right_taps[summing].append(middle)

        bar = y + width + 0.35
        bar_end = x_last + 0.16 if device is None else x_last - 0.11
        canvas.box("Metal1", left_bus[gate] - 0.2, bar - 0.15, bar_end, bar + 0.15)
        left_taps[gate].append(bar)

    # substrate ties between every pair of rows and outside the outer ones
    for y_tie in y_ties:
        canvas.device("ptap1", x_array - 0.8, y_tie, w=f"{x_end - x_array + 1.6:.3f}u", l="0.4u")
        canvas.box("Metal1", left_bus["vssa"] - 0.2, y_tie + 0.07, right_bus["vssa"] + 0.2, y_tie + 0.33)
        left_taps["vssa"].append(y_tie + 0.2)
        right_taps["vssa"].append(y_tie + 0.2)
    canvas.box("ThickGateOx", x_array - 1.3, y_ties[0] - 0.5, x_end + 1.3, y_ties[-1] + 0.9)

    # pins on Metal3 at the sides, Metal2 at the top and bottom
    for net in ("inp", "inn", "outp", "outn"):
        y = min(left_taps[net])
        canvas.box("Metal3", 0, y - 0.5, left_bus[net] + 0.3, y + 0.5)
        canvas.via("Metal2", "Metal3", left_bus[net], y)
        pins[net] = [("Metal3", pya.DBox(0, y - 0.5, 1.2, y + 0.5))]

    y_center = snap(sum(y_base + index * pitch + widths["vssa"] / 2 for index in (4, 5)) / 2)
    for net, y in (("sumn", y_center - 1.0), ("sump", y_center + 1.0)):
        canvas.box("Metal3", right_bus[net] - 0.3, y - 0.5, group_width, y + 0.5)
        canvas.via("Metal2", "Metal3", right_bus[net], y)
        right_reach[net].append(y)
        pins[net] = [("Metal3", pya.DBox(group_width - 1.2, y - 0.5, group_width, y + 0.5))]

    for net in ("vctrlp", "vctrln"):
        x = left_bus[net]
        canvas.box("Metal2", x - 0.5, y_top - 1.0, x + 0.5, y_top)
        left_reach[net].append(y_top - 0.3)
        pins[net] = [("Metal2", pya.DBox(x - 0.5, y_top - 1.0, x + 0.5, y_top))]

    pins["vssa"] = []
    for buses, reach in ((left_bus, left_reach), (right_bus, right_reach)):
        x = buses["vssa"]
        canvas.box("Metal2", x - 0.5, 0, x + 0.5, 1.0)
        reach["vssa"].append(0.3)
        pins["vssa"].append(("Metal2", pya.DBox(x - 0.5, 0, x + 0.5, 1.0)))

    # vertical buses on Metal2
    for buses, taps, reach in ((left_bus, left_taps, left_reach), (right_bus, right_taps, right_reach)):
        for net, x in buses.items():
            span = taps[net] + reach[net]
            canvas.box("Metal2", x - BUS_WIDTH / 2, min(span) - 0.3, x + BUS_WIDTH / 2, max(span) + 0.3)
            for y in taps[net]:
                canvas.via("Metal1", "Metal2", x, y)

    return canvas, pins
