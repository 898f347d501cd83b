# OTA: folded cascode in rows about a vertical axis, Miller capacitor and zero resistor in a column at each side

import copy

import pya

import draw

GAP = 0.6
PITCH = 0.8

# left end of the rows; the capacitor and resistor of the p side lie to the left of it
COLUMN = 33.0

# an ntap1 sits this far inside its well, or the deck's buried layer under the well leaves slivers
WELL = 1.24

# Metal3 trunks, as offsets from the axis
TRUNKS = {
    "tail": 0.0, "loadp": -1.5, "loadn": 1.5, "foldp": -1.5, "foldn": 1.5, "o1p": -3.0, "o1n": 3.0,
    "inp": -3.0, "inn": 3.0, "ib": -4.5, "nbias": 4.5, "pcas": -6.0, "ncas": 6.0, "pdb": -7.5, "pd": 7.5,
    "cmfb": -9.0, "vssa": 9.0,
}
BOTTOM_PINS = ["ib", "pd", "cmfb", "vssa"]
SUPPLY_PINS = [-12.0, 12.0]


class Mos:
    def __init__(self, kind, w, l, gate, source, drain, ng=1):
        self.kind, self.w, self.l, self.ng, self.gate = kind, w, l, ng, gate
        self.strips = [source if index % 2 == 0 else drain for index in range(ng + 1)]
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.3
        self.height = w / ng

    def mirrored(self):
        twin = copy.copy(self)
        twin.strips = self.strips[::-1]
        return twin


def nmos(w, l, gate, source, drain, ng=1):
    return Mos("nmosHV", w, l, gate, source, drain, ng)


def pmos(w, l, gate, source, drain, ng=1):
    return Mos("pmosHV", w, l, gate, source, drain, ng)


def spread(middle, pairs):
    """Left edge of every device from the axis: the middle group centred, then pairs outward on both sides."""
    width = sum(device.width for device in middle) + GAP * max(len(middle) - 1, 0)
    placed = []
    x = -width / 2
    for device in middle:
        placed.append((device, x))
        x += device.width + GAP
    left = right = width / 2 + GAP if middle else GAP / 2
    for first, second in pairs:
        placed.append((first, -left - first.width))
        placed.append((second.mirrored(), right))
        left += first.width + GAP
        right += second.width + GAP
    return placed, max(left, right) - GAP


class Row:
    """Tap strip at the bottom, source and drain tracks on Metal2, the devices, then gate tracks."""

    def __init__(self, canvas, y, axis, tap, channel, gates, middle=(), pairs=()):
        self.canvas, self.y, self.tap = canvas, y, tap
        placed, self.half = spread(middle, pairs)
        self.ntap = placed[0][0].kind == "pmosHV"
        self.tap_height = 1.0 if self.ntap else 0.4
        self.spans = {}

        base = y + self.tap_height + 0.7
        self.channel = {net: base + index * PITCH for index, nets in enumerate(channel) for net in nets}
        self.y_device = base + (len(channel) - 1) * PITCH + 0.8
        tallest = max(device.height for device, _ in placed)
        bar_top = self.y_device + tallest + 0.48
        self.gates = {net: bar_top + 0.7 + index * PITCH for index, nets in enumerate(gates) for net in nets}
        self.top = bar_top + 0.5 + len(gates) * PITCH if gates else bar_top + 0.4

        for device, x in placed:
            self.place(device, axis + x)

        # one implant over the row, as the gaps are narrower than the pSD spacing
        if self.ntap:
            canvas.box("pSD", axis - self.half - 0.18, self.y_device - 0.4, axis + self.half + 0.18,
                       self.y_device + tallest + 0.4)

    def place(self, device, x):
        canvas, y = self.canvas, self.y_device
        canvas.device(device.kind, x, y, w=f"{device.w:g}u", l=f"{device.l:g}u", ng=str(device.ng))

        # gate strap above the fingers, contacts clear of Activ
        top = y + device.height
        left = x + 0.34
        right = left + (device.ng - 1) * device.pitch + device.l
        centre = (left + right) / 2
        canvas.box("GatPoly", left, top + 0.07, right, top + 0.5)
        count = int((right - left - 0.3) / 0.5) + 1
        for index in range(count):
            contact = centre + (index - (count - 1) / 2) * 0.5
            canvas.box("Cont", contact - 0.08, top + 0.27, contact + 0.08, top + 0.43)
        canvas.box("Metal1", left, top + 0.22, right, top + 0.48)
        gate_y = self.gates[device.gate]
        canvas.box("Metal1", centre - 0.1, top + 0.3, centre + 0.1, gate_y)
        self.connect(device.gate, centre, gate_y)

        # sources and drains down to their tracks or the tap strip
        for index, net in enumerate(device.strips):
            strip = x + 0.15 + index * device.pitch
            end = self.y + self.tap_height / 2 if net == self.tap else self.channel[net]
            canvas.box("Metal1", strip - 0.08, end, strip + 0.08, y)
            if net != self.tap:
                self.connect(net, strip, end)

    def connect(self, net, x, y):
        self.canvas.via("Metal1", "Metal2", x, y)
        self.reach_track(net, y, x)

    def reach_track(self, net, y, x):
        span = self.spans.setdefault((net, y), [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    def reach(self, net, x):
        """Stretch the net's tracks to x; returns their heights."""
        heights = [tracks[net] for tracks in (self.channel, self.gates) if net in tracks]
        for y in heights:
            self.reach_track(net, y, x)
        return heights

    def even(self, first, second):
        """Stretch the tracks of two nets to their common span."""
        spans = [span for (net, _), span in self.spans.items() if net in (first, second)]
        for net in (first, second):
            self.reach(net, min(span[0] for span in spans))
            self.reach(net, max(span[1] for span in spans))

    def tap_strip(self, left, right):
        name = "ntap1" if self.ntap else "ptap1"
        self.canvas.device(name, left, self.y, w=f"{right - left:.3f}u", l=f"{self.tap_height:g}u")

    def draw_tracks(self):
        for (net, y), (x1, x2) in self.spans.items():
            self.canvas.box("Metal2", x1 - 0.2, y - 0.2, x2 + 0.2, y + 0.2)


def stack(canvas, x, y):
    """Metal1 to Metal3 with a Metal2 landing of legal area."""
    canvas.via("Metal1", "Metal3", x, y)
    canvas.box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def trunk(canvas, net, x, rows, ends=()):
    heights = list(ends)
    for row in rows:
        for y in row.reach(net, x):
            canvas.via("Metal2", "Metal3", x, y)
            heights.append(y)
    canvas.box("Metal3", x - 0.2, min(heights) - 0.2, x + 0.2, max(heights) + 0.2)


def loads():
    """Tail, loads and bias references: one gate line (ib), loads split across two rows."""
    unit = pmos(42, 7, "ib", "vdda", "tail", ng=2)

    def half(net):
        return pmos(21, 7, "ib", "vdda", net)

    lower = dict(tap="vdda", channel=[["tail"], ["loadp"], ["loadn"], ["ib"], ["ncas"]], gates=[["ib"]],
                 middle=[pmos(42, 7, "ib", "vdda", "ib", ng=2), pmos(21, 7, "ib", "vdda", "ncas")],
                 pairs=[(half("loadn"), half("loadp")), (unit, unit)])
    upper = dict(tap="vdda", channel=[["tail"], ["loadp"], ["loadn"], ["nbias"]], gates=[["ib"]],
                 middle=[pmos(42, 7, "ib", "vdda", "nbias", ng=2)],
                 pairs=[(half("loadp"), half("loadn")), (unit, unit)])
    return [lower, upper]


def cascodes():
    """PMOS cascodes and output devices with the PMOS switches, then the NMOS cascodes and output sinks."""
    switch = dict(w=1, l=0.45, gate="pdb", source="vdda")
    upper = dict(tap="vdda",
                 channel=[["outp", "outn"], ["o1p", "o1n"], ["loadp", "loadn"], ["ib"], ["pdb"], ["pcas"]],
                 gates=[["o1p", "o1n"], ["pdb"], ["pcas"], ["pd"]],
                 middle=[pmos(drain="ib", **switch), pmos(0.6, 0.45, "pd", "vdda", "pdb"),
                         pmos(2, 5.5, "pcas", "vdda", "pcas"), pmos(drain="pcas", **switch)],
                 pairs=[(pmos(20, 1, "pcas", "loadp", "o1p", ng=4), pmos(20, 1, "pcas", "loadn", "o1n", ng=4)),
                        (pmos(drain="loadp", **switch), pmos(drain="loadn", **switch)),
                        (pmos(drain="o1p", **switch), pmos(drain="o1n", **switch)),
                        (pmos(20, 0.5, "o1p", "vdda", "outp", ng=4), pmos(20, 0.5, "o1n", "vdda", "outn", ng=4))])

    lower = dict(tap="vssa",
                 channel=[["foldp", "foldn"], ["o1p", "o1n"], ["outp", "outn"], ["tail"], ["nbias"], ["ncas"],
                          ["pdb"]],
                 gates=[["ncas"], ["pd"], ["nbias"]],
                 middle=[nmos(1, 12, "ncas", "vssa", "ncas"), nmos(1, 0.45, "pd", "vssa", "nbias"),
                         nmos(1, 0.45, "pd", "vssa", "ncas"), nmos(2, 0.45, "pd", "outp", "outn"),
                         nmos(1, 0.45, "pd", "vssa", "tail"), nmos(0.3, 0.45, "pd", "vssa", "pdb")],
                 pairs=[(nmos(10, 1, "ncas", "foldp", "o1p", ng=2), nmos(10, 1, "ncas", "foldn", "o1n", ng=2)),
                        (nmos(1, 0.45, "pd", "vssa", "foldp"), nmos(1, 0.45, "pd", "vssa", "foldn")),
                        (nmos(20, 3, "nbias", "vssa", "outp", ng=4), nmos(20, 3, "nbias", "vssa", "outn", ng=4))])
    return [upper, lower]


def sinks():
    """Fold sinks about the nbias and pcas references: ABBA for the main pairs, p3 n3 | n4 p4 below them."""
    def sink(w, l, gate, net):
        return nmos(w, l, gate, "vssa", net)

    lower = dict(tap="vssa", channel=[["foldp"], ["pcas"], ["foldn"]], gates=[["nbias"], ["cmfb"]],
                 middle=[nmos(5, 18, "nbias", "vssa", "pcas")],
                 pairs=[(sink(5.15, 18, "nbias", "foldn"), sink(4, 14, "cmfb", "foldn")),
                        (sink(5.15, 18, "nbias", "foldp"), sink(4, 14, "cmfb", "foldp"))])
    upper = dict(tap="vssa", channel=[["foldp"], ["nbias"], ["foldn"]], gates=[["nbias"]],
                 middle=[nmos(10, 18, "nbias", "vssa", "nbias")],
                 pairs=[(sink(10, 18, "nbias", "foldp"), sink(10, 18, "nbias", "foldp")),
                        (sink(10, 18, "nbias", "foldn"), sink(10, 18, "nbias", "foldn"))])
    return [lower, upper]


def pair():
    """Input pair as ABBA in its own well on tail, with the input short switch above it."""
    def half(gate, drain):
        return pmos(150, 2, gate, "tail", drain, ng=10)

    inputs = dict(tap="tail", channel=[["foldn"], [], ["foldp"]], gates=[["inp"], [], ["inn"]],
                  pairs=[(half("inn", "foldn"), half("inn", "foldn")), (half("inp", "foldp"), half("inp", "foldp"))])
    switch = dict(tap="vssa", channel=[["inp", "inn"]], gates=[["pd"]], middle=[nmos(2, 0.45, "pd", "inp", "inn")])
    return [inputs, switch]


def output_stage(canvas, axis, side, y_joint):
    """Zero resistor beside the Miller capacitor; drawn for the left side and mirrored for the right."""
    def x_of(x):
        return x if side < 0 else 2 * axis - x

    def box(layer, x1, y1, x2, y2):
        canvas.box(layer, x_of(x1), y1, x_of(x2), y2)

    x_resistor = 28.5
    y_resistor = y_joint - 76.28
    canvas.device("rppd", min(x_of(x_resistor), x_of(x_resistor + 1)), y_resistor, w="1u", l="76u")

    # top end to the o1 trunk on a Metal2 jumper
    x_trunk = axis + TRUNKS["o1p"]
    canvas.via("Metal1", "Metal2", x_of(x_resistor + 0.5), y_joint)
    box("Metal2", x_resistor + 0.3, y_joint - 0.2, x_trunk + 0.2, y_joint + 0.2)
    canvas.via("Metal2", "Metal3", x_of(x_trunk), y_joint)

    # bottom end up to TopMetal1 and across onto the top plate
    y_stack = y_resistor - 1.6
    box("Metal1", x_resistor + 0.1, y_stack, x_resistor + 0.9, y_resistor - 0.2)
    canvas.via("Metal1", "TopMetal1", x_of(x_resistor + 0.5), y_stack, 2, 2)
    size = 25.8
    params = {"w": f"{size:g}u", "l": f"{size:g}u"}
    y_cap = y_resistor - 1.0 - size
    canvas.device("cmim", min(x_of(0.6), x_of(0.6 + size)), y_cap, **params)
    variant = canvas.layout.cell(canvas.layout.add_pcell_variant(
        canvas.library, canvas.library.layout().pcell_id("cmim"), params))
    plate = variant.dbbox_per_layer(canvas.layer("TopMetal1")).moved(pya.DVector(0.6, y_cap))
    box("TopMetal1", plate.right - 6, y_stack - 1.05, x_resistor + 1.55, y_stack + 1.05)

    # bottom plate to the output trunk
    x_out = COLUMN - 0.8
    y_out = y_cap + size / 2
    box("Metal5", 26.0, y_out - 1.0, x_out + 0.4, y_out + 1.0)
    canvas.via("Metal3", "Metal5", x_of(x_out), y_out, 2, 2)
    return x_of(x_out), y_out


def draw_ota(layout):
    canvas = draw.Canvas(layout, "ota")
    specs = loads() + cascodes() + sinks() + pair()
    half = max(spread(spec.get("middle", []), spec.get("pairs", []))[1] for spec in specs)
    axis = COLUMN + 1.5 + half
    left, right = COLUMN, 2 * axis - COLUMN

    # rows bottom to top, with room for a well edge where the device type changes
    rows = []
    for spec, space in zip(specs, [1.5, 0.4, 0.4, 0.8, 0.4, 0.4, WELL + 0.5, 0.8]):
        rows.append(Row(canvas, (rows[-1].top if rows else 0.0) + space, axis, **spec))
    bias, mirror, upper, lower, sink, fold, inputs, switch = rows
    top = switch.top

    # tap strips, wells and thick oxide
    for row in rows:
        extent = inputs.half + 0.5 if row is inputs else axis - left
        row.tap_strip(axis - extent, axis + extent)
    canvas.box("NWell", left - WELL, bias.y - WELL, right + WELL, upper.top)
    extent = inputs.half + 0.5 + WELL
    canvas.box("NWell", axis - extent, inputs.y - WELL, axis + extent, inputs.top)
    canvas.box("ThickGateOx", left - 1.5, 0.1, right + 1.5, top)

    # supply rails joining the tap strips at both ends
    for x in (left + 0.25, right - 0.85):
        canvas.box("Metal1", x, bias.y + 0.5, x + 0.6, upper.y + 0.5)
        canvas.box("Metal1", x, lower.y + 0.2, x + 0.6, switch.y + 0.2)

    # trunks
    y_joint = fold.y_device + 5.0
    ends = {net: [0.5] for net in BOTTOM_PINS}
    ends.update(inp=[top - 0.5], inn=[top - 0.5], o1p=[y_joint], o1n=[y_joint],
                tail=[inputs.y + 0.5], vssa=[0.5, lower.y + 0.2])
    stack(canvas, axis + TRUNKS["tail"], inputs.y + 0.5)
    stack(canvas, axis + TRUNKS["vssa"], lower.y + 0.2)

    for net, offset in TRUNKS.items():
        trunk(canvas, net, axis + offset, rows, ends.get(net, []))

    # twin tracks of equal length load both sides alike
    sink.even("foldp", "foldn")
    inputs.even("inp", "inn")

    # output stages, output pins at the sides
    pins = {}
    for side, net in ((-1, "outp"), (1, "outn")):
        x, y = output_stage(canvas, axis, side, y_joint)
        trunk(canvas, net, x, rows, [y])
        canvas.via("Metal2", "Metal3", x, y)
        edge = 0.0 if side < 0 else 2 * axis
        canvas.box("Metal2", edge, y - 0.5, x, y + 0.5)
        pins[net] = [("Metal2", pya.DBox(edge, y - 0.5, edge - 1.2 * side, y + 0.5))]

    # supply stacks, other pins at the bottom and top edges
    for offset in SUPPLY_PINS:
        x = axis + offset
        stack(canvas, x, bias.y + 0.5)
        canvas.box("Metal3", x - 0.2, 0.5, x + 0.2, bias.y + 0.7)
    pins["vdda"] = [("Metal3", pya.DBox(axis + offset - 0.5, 0, axis + offset + 0.5, 1.0)) for offset in SUPPLY_PINS]
    for net in BOTTOM_PINS:
        pins[net] = [("Metal3", pya.DBox(axis + TRUNKS[net] - 0.5, 0, axis + TRUNKS[net] + 0.5, 1.0))]
    for net in ("inp", "inn"):
        pins[net] = [("Metal3", pya.DBox(axis + TRUNKS[net] - 0.5, top - 1.0, axis + TRUNKS[net] + 0.5, top))]
    for net in BOTTOM_PINS + ["vdda", "inp", "inn"]:
        for layer, pin in pins[net]:
            canvas.box(layer, pin.left, pin.bottom, pin.right, pin.top)

    for row in rows:
        row.draw_tracks()
    return canvas, pins
