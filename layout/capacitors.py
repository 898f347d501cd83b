# Capacitor array: C1 and C2 of both sides as one common-centroid MIM array

import math

import pya

import draw

# top row first; sumn owns the upper left and lower right quadrants, and each
# capacitor takes one diagonal in both quadrants of its side
ARRAY = [
    ["C2p", "C1p", "C1n", "C2n"],
    ["C1p", "C2p", "C2n", "C1n"],
    ["C1n", "C2n", "C2p", "C1p"],
    ["C2n", "C1n", "C1p", "C2p"],
]

# top plate (summing node) and bottom plate (driven net)
PLATES = {
    "C2p": ("sumn", "outp"),
    "C2n": ("sump", "outn"),
    "C1p": ("sumn", "inp"),
    "C1n": ("sump", "inn"),
}

# M4 track of each driven net under a column, from the column centre
TRACK_OFFSET = {"outp": -9.0, "inp": -3.0, "inn": 3.0, "outn": 9.0}
TRACK_WIDTH = 2.4
PIN_COLUMN = {"outp": 2, "inp": 2, "outn": 3, "inn": 3}

# MIM to MIM between units of the largest side
GAP = 6.0
BRIDGE = 4.0
TOP_SPACE = 1.64
STRAP = 2.4


def side_um(value):
    return float(str(value).rstrip("u"))


def snap(value, grid=0.005):
    return round(math.ceil(value / grid - 1e-6) * grid, 3)


def cut(box, **edges):
    """Copy of a DBox with some edges replaced."""
    left, bottom, right, top = box.left, box.bottom, box.right, box.top
    return pya.DBox(edges.get("left", left), edges.get("bottom", bottom),
                    edges.get("right", right), edges.get("top", top))


def draw_capacitors(layout, c1_side="27.3u", c2_side="26.9u"):
    canvas = draw.Canvas(layout, "capacitors")
    sides = {"C1": side_um(c1_side), "C2": side_um(c2_side)}
    largest = max(sides.values())
    pitch = snap(largest + GAP, 0.01)
    plate_margin = 0.6
    left_margin = 4.0
    x0 = snap(largest / 2 + plate_margin + left_margin, 0.01)
    y0 = snap(largest / 2 + plate_margin, 0.01)
    center_x = [x0 + i * pitch for i in range(6)]
    center_y = [y0 + j * pitch for j in range(6)]
    top_edge = center_y[5] + largest / 2 + plate_margin

    def box(layer, b):
        canvas.box(layer, b.left, b.bottom, b.right, b.top)

    # units, dummies on the outer ring
    units = {}
    for i in range(6):
        for j in range(6):
            core = 1 <= i <= 4 and 1 <= j <= 4
            name = ARRAY[4 - j][i - 1] if core else "dummy"
            side = sides[name[:2]] if core else largest
            origin_x = snap(center_x[i] - side / 2)
            origin_y = snap(center_y[j] - side / 2)
            text = "%gu" % side
            canvas.device("cmim", origin_x, origin_y, w=text, l=text)
            variant = layout.cell(layout.add_pcell_variant(
                canvas.library, canvas.library.layout().pcell_id("cmim"), {"w": text, "l": text}))
            shift = pya.DVector(origin_x, origin_y)
            units[i, j] = {
                "name": name,
                "mim": variant.dbbox_per_layer(canvas.layer("MIM")).moved(shift),
                "top": variant.dbbox_per_layer(canvas.layer("TopMetal1")).moved(shift),
                "plate": variant.dbbox_per_layer(canvas.layer("Metal5")).moved(shift),
            }

    def top_net(i, j):
        name = units[i, j]["name"]
        return PLATES[name][0] if name in PLATES else None

    def bridge(layer, a, b, width, key="top"):
        """Box across the channel between two neighbouring units, over their plates."""
        first, second = units[a][key], units[b][key]
        if a[1] == b[1]:
            y = center_y[a[1]]
            box(layer, pya.DBox(first.right - 2, y - width / 2, second.left + 2, y + width / 2))
        else:
            x = center_x[a[0]]
            box(layer, pya.DBox(x - width / 2, first.top - 2, x + width / 2, second.bottom + 2))

    # top plates within each quadrant
    for i in range(1, 5):
        for j in range(1, 5):
            for other in ((i + 1, j), (i, j + 1)):
                if other in units and top_net(i, j) and top_net(i, j) == top_net(*other):
                    bridge("TopMetal1", (i, j), other, BRIDGE)

    # centre crossing: sumn on TopMetal1 down the vertical channel
    upper, lower = units[2, 3], units[3, 2]
    strip_left = max(units[2, 2]["top"].right, units[2, 3]["top"].right) + TOP_SPACE
    strip_right = min(units[3, 3]["top"].left, units[3, 2]["top"].left) - TOP_SPACE
    box("TopMetal1", pya.DBox(strip_left, lower["mim"].top - 7, strip_right, upper["mim"].bottom + 7))
    box("TopMetal1", pya.DBox(upper["top"].right - 2, upper["mim"].bottom + 3,
                              strip_right, upper["mim"].bottom + 7))
    box("TopMetal1", pya.DBox(strip_left, lower["mim"].top - 7,
                              lower["top"].left + 2, lower["mim"].top - 3))

    # sump under it on a Metal5 jumper along the horizontal channel
    jumper_y = (center_y[2] + center_y[3]) / 2
    tab_left = units[2, 2]["mim"].right - 6
    tab_right = units[3, 3]["mim"].left + 6
    box("Metal5", pya.DBox(tab_left - 1.5, jumper_y - 1.2, tab_right + 1.5, jumper_y + 1.2))
    for x, unit, upward in ((tab_left, units[2, 2], True), (tab_right, units[3, 3], False)):
        canvas.via("Metal5", "TopMetal1", x, jumper_y, 2, 2)
        if upward:
            box("TopMetal1", pya.DBox(x - 2, unit["top"].top - 2, x + 2, jumper_y + 1.05))
        else:
            box("TopMetal1", pya.DBox(x - 2, jumper_y - 1.05, x + 2, unit["top"].bottom + 2))

    # summing nodes out to the left edge, each down to a Metal4 pin
    pins = {}
    plate_left = center_x[0] - largest / 2 - plate_margin
    pad_x = plate_left - 2.5
    exits = {"sump": 1, "sumn": 3}
    for net, j in exits.items():
        y = (center_y[j] + center_y[j + 1]) / 2
        box("TopMetal1", pya.DBox(pad_x - 1.05, y - STRAP / 2, center_x[1] + BRIDGE / 2, y + STRAP / 2))
        canvas.via("Metal4", "TopMetal1", pad_x, y, 2, 2)
        pin = pya.DBox(0, y - 1, pad_x + 1, y + 1)
        box("Metal4", pin)
        pins[net] = [("Metal4", pin)]

    # dummy ring: plates joined on Metal5 and tied top to bottom, except under the straps
    ring = [(i, 0) for i in range(6)] + [(5, j) for j in range(1, 6)] + \
           [(i, 5) for i in range(4, -1, -1)] + [(0, j) for j in range(4, 0, -1)]
    crossed = {((0, j), (0, j + 1)) for j in exits.values()}
    for index, first in enumerate(ring):
        a, b = sorted((first, ring[index - 1]))
        bridge("Metal5", a, b, BRIDGE, key="plate")
        if (a, b) in crossed:
            continue
        bridge("TopMetal1", a, b, BRIDGE)
        x = (center_x[a[0]] + center_x[b[0]]) / 2
        y = (center_y[a[1]] + center_y[b[1]]) / 2
        canvas.via("Metal5", "TopMetal1", x, y, 2, 2)

    # substrate ties under the corner dummies, vssa out at the left edge
    pins["vssa"] = []
    for i, j in ((0, 0), (5, 0), (0, 5), (5, 5)):
        x, y = center_x[i], center_y[j]
        canvas.device("ptap1", x - 1, y - 1, w="2u", l="2u")
        canvas.via("Metal1", "Metal5", x, y, 2, 2)
        if i == 0:
            pin = pya.DBox(0, y - 1, x + 1, y + 1)
            box("Metal4", pin)
            pins["vssa"].append(("Metal4", cut(pin, right=2)))

    # bottom plates onto Metal4 tracks, out nets up and in nets down to Metal3 buses
    buses = {"outp": center_y[5] + 3, "outn": center_y[5] - 3,
             "inn": center_y[0] + 3, "inp": center_y[0] - 3}
    track_x = {net: [] for net in buses}
    for i in range(1, 5):
        for j in range(1, 5):
            net = PLATES[units[i, j]["name"]][1]
            x = center_x[i] + TRACK_OFFSET[net]
            y = center_y[j]
            track_x[net].append(x)
            canvas.via("Metal4", "Metal5", x, y, 2, 8)
            bus_y = buses[net]
            at_edge = PIN_COLUMN[net] == i
            if bus_y > y:
                end = top_edge if at_edge else bus_y + 1.2
                track = pya.DBox(x - TRACK_WIDTH / 2, y - 2, x + TRACK_WIDTH / 2, end)
                edge = cut(track, bottom=top_edge - 2)
            else:
                end = 0 if at_edge else bus_y - 1.2
                track = pya.DBox(x - TRACK_WIDTH / 2, end, x + TRACK_WIDTH / 2, y + 2)
                edge = cut(track, top=2)
            box("Metal4", track)
            canvas.via("Metal3", "Metal4", x, bus_y, 2, 2)
            if at_edge:
                pins[net] = [("Metal4", edge)]
    for net, bus_y in buses.items():
        xs = track_x[net]
        box("Metal3", pya.DBox(min(xs) - TRACK_WIDTH / 2, bus_y - 1.2, max(xs) + TRACK_WIDTH / 2, bus_y + 1.2))

    return canvas, pins
