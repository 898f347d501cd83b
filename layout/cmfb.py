# CMFB: sense resistors and caps, PMOS error pair with its tail mirror, diode loads and power-down switches

import pya

import draw

# bent sense resistor, same leff as the straight 368 um one
RESISTOR = {"w": "0.5u", "l": "30.05u", "b": "11"}
SENSE_CAP = "11.5u"

WIRE = 0.2


class Mos:
    """One single-finger HV transistor with its two contact strips and gate."""

    def __init__(self, canvas, kind, x, y, w, l):
        canvas.device(kind, x, y, w="%gu" % w, l="%gu" % l, ng="1")
        self.canvas, self.x, self.y, self.w, self.l = canvas, x, y, w, l
        self.left = pya.DBox(x + 0.07, y, x + 0.27, y + w)
        self.right = pya.DBox(x + l + 0.41, y, x + l + 0.61, y + w)
        self.active = pya.DBox(x, y, x + l + 0.68, y + w)

    def gate(self, side, x1=None, x2=None):
        """Poly head with contacts beyond the active area; returns the Metal1 pad."""
        gate_left, gate_right = self.x + 0.34, self.x + 0.34 + self.l
        x1 = gate_left + 0.26 if x1 is None else x1
        x2 = gate_right - 0.26 if x2 is None else x2
        if side == "bottom":
            head = (self.y - 0.60, self.y - 0.18)
        else:
            head = (self.y + self.w + 0.18, self.y + self.w + 0.60)
        self.canvas.box("GatPoly", min(gate_left, x1), head[0], max(gate_right, x2), head[1])
        count = max(1, int((x2 - x1 - 0.14 + 0.2) / 0.36))
        start = (x1 + x2) / 2 - (count * 0.36 - 0.2) / 2
        cont_y = head[0] + 0.07 if side == "bottom" else head[1] - 0.23
        for index in range(count):
            left = start + index * 0.36
            self.canvas.box("Cont", left, cont_y, left + 0.16, cont_y + 0.16)
        pad = pya.DBox(x1, cont_y - 0.07, x2, cont_y + 0.23)
        self.canvas.box("Metal1", pad.left, pad.bottom, pad.right, pad.top)
        return pad


def strip_x(strip):
    return strip.center().x


def draw_cmfb(layout):
    canvas = draw.Canvas(layout, "cmfb")

    def box(layer, x1, y1, x2, y2):
        canvas.box(layer, x1, y1, x2, y2)

    def hline(layer, x1, x2, y, width=WIRE):
        box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vline(layer, x, y1, y2, width=WIRE):
        box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def stack(x, y, bottom="Metal1"):
        """Via stack up to Metal3 with a Metal2 pad large enough on its own."""
        canvas.via(bottom, "Metal3", x, y)
        box("Metal2", x - 0.3, y - 0.12, x + 0.3, y + 0.12)

    pins = {}

    # sense resistors side by side, both heads at the bottom
    resistor_y = 3.0
    sense_p = canvas.device("rhigh", 0.5, resistor_y, **RESISTOR)
    sense_n = canvas.device("rhigh", 11.5, resistor_y, **RESISTOR)
    head_y = resistor_y - 0.3
    head_outp, head_sense_p = sense_p.left + 0.45, sense_p.right - 0.45
    head_sense_n, head_outn = sense_n.left + 0.45, sense_n.right - 0.45
    hline("Metal1", head_sense_p, head_sense_n, head_y, 0.3)

    # sense caps stacked over the resistors, bottom plates abutted on sense
    cap_side = float(SENSE_CAP.rstrip("u"))
    cap_x = 10.25 - cap_side / 2
    caps = {}
    cap_gap = 2.0
    for net, cap_y in (("outp", 5.0), ("outn", 5.0 + cap_side + cap_gap)):
        canvas.device("cmim", cap_x, cap_y, w=SENSE_CAP, l=SENSE_CAP)
        caps[net] = cap_y + cap_side / 2
    plate_x = {"outp": 1.3, "outn": 19.2}
    for net, y in caps.items():
        x = plate_x[net]
        canvas.via("Metal3", "TopMetal1", x, y, 2, 2)
        if net == "outp":
            box("TopMetal1", x - 1.05, y - 1.05, cap_x + 2, y + 1.05)
        else:
            box("TopMetal1", cap_x + cap_side - 2, y - 1.05, x + 1.05, y + 1.05)

    # outp and outn down to the bottom edge
    for net, x, top_x in (("outp", head_outp, plate_x["outp"]), ("outn", head_outn, plate_x["outn"])):
        stack(x, head_y)
        box("Metal3", x - 0.5, 0, x + 0.5, head_y + 0.3)
        vline("Metal3", top_x, head_y, caps[net], 0.7)
        box("Metal3", min(x, top_x) - 0.35, head_y - 0.3, max(x, top_x) + 0.35, head_y + 0.3)
        pins[net] = [("Metal3", pya.DBox(x - 0.5, 0, x + 0.5, 1))]

    # transistor area
    origin = 24.0
    sense_trunk = 21.5
    vline("Metal3", sense_trunk, 1.8, 26.55, 0.3)

    # sense from the resistor heads and the cap plates to the trunk
    middle = (head_sense_p + head_sense_n) / 2
    canvas.via("Metal1", "Metal2", middle, head_y)
    vline("Metal2", middle, 1.8, head_y)
    hline("Metal2", middle, sense_trunk, 1.8)
    canvas.via("Metal2", "Metal3", sense_trunk, 1.8)
    junction = 5.0 + cap_side + cap_gap / 2
    box("Metal5", cap_x - 0.6, junction - 1, cap_x + cap_side + 0.6, junction + 1)
    box("Metal5", cap_x + cap_side, junction - 1, 18.0, junction + 1)
    canvas.via("Metal2", "Metal5", 17.6, junction, 2, 2)
    hline("Metal2", 17.6, sense_trunk, junction)
    canvas.via("Metal2", "Metal3", sense_trunk, junction)

    # substrate rail with ties
    rail_right = origin + 21
    box("Metal1", origin - 2.3, 0, rail_right, 1.0)
    for x in range(int(origin - 2), int(rail_right), 4):
        canvas.device("ptap1", x, 0, w="1u", l="1u")
    pins["vssa"] = [("Metal1", pya.DBox(origin + 2, 0, origin + 6, 1.0))]

    # diode loads, ABBA from the bottom
    diode_y = [2.5, 8.1, 13.7, 19.3]
    diodes = [Mos(canvas, "nmosHV", origin, y, 4, 14) for y in diode_y]
    for diode in diodes:
        diode.gate("bottom", origin + 0.6, diode.right.right)
        box("Metal1", diode.right.left, diode.y - 0.6, diode.right.right, diode.y)
    box("Metal1", origin - 2.3, 0, origin + 0.27, diode_y[3] + 4)
    for y in (6.0, 12.0, 18.0):
        canvas.device("ptap1", origin - 2.2, y, w="1u", l="1u")
    drain_x = strip_x(diodes[0].right)
    box("Metal1", diodes[1].right.left, diode_y[1], origin + 15.6, diode_y[2] + 4)
    for diode in (diodes[0], diodes[3]):
        canvas.via("Metal1", "Metal2", drain_x, diode.y + 2)
    vline("Metal2", drain_x, diode_y[0] + 2, 27.25)

    # power-down switches beside the diodes
    switch_x = origin + 17
    pd_trunk, pdb_trunk, tail_trunk = origin + 20.5, origin + 21.5, origin + 22.5
    switches = {}
    for net, y, w in (("cmfb", 3.0, 1), ("dump", 9.0, 1), ("tail", 14.5, 1), ("pdb", 20.0, 0.3)):
        switch = Mos(canvas, "nmosHV", switch_x, y, w, 0.45)
        pad = switch.gate("bottom", switch_x + 0.2, switch_x + 0.6)
        canvas.via("Metal1", "Metal2", pad.center().x, pad.center().y)
        hline("Metal2", pad.center().x, pd_trunk, pad.center().y)
        canvas.via("Metal2", "Metal3", pd_trunk, pad.center().y)
        switches[net] = switch
    box("Metal1", switch_x + 0.86, 0, switch_x + 1.5, 22.5)
    box("Metal1", switch_x + 0.86, 21.5, switch_x + 3.1, 22.5)
    canvas.device("ptap1", switch_x + 2.0, 21.5, w="1u", l="1u")
    box("Metal1", drain_x - 0.1, 3.2, switch_x + 0.27, 3.8)
    box("Metal1", origin + 15.3, 9.2, switch_x + 0.27, 9.8)
    for net, trunk in (("tail", tail_trunk), ("pdb", pdb_trunk)):
        switch = switches[net]
        y = switch.y + switch.w / 2
        box("Metal1", switch.left.left - 0.3, switch.y, switch.left.right, switch.y + switch.w)
        canvas.via("Metal1", "Metal2", strip_x(switch.left), y)
        hline("Metal2", strip_x(switch.left), trunk, y)
        canvas.via("Metal2", "Metal3", trunk, y)
    box("ThickGateOx", origin - 0.5, 1.5, switch_x + 1.5, diode_y[3] + 4.6)

    # error pair: sense, vcm, vcm, sense, neighbouring strips joined on Metal1
    pair_x, pair_y = origin + 0.49, 27.0
    pitch = 4.28
    pair = [Mos(canvas, "pmosHV", pair_x + index * pitch, pair_y, 1.5, 3) for index in range(4)]
    strips = [strip_x(pair[0].left)]
    for first, second in zip(pair, pair[1:]):
        box("Metal1", first.right.left, pair_y, second.left.right, pair_y + 1.5)
        strips.append((strip_x(first.right) + strip_x(second.left)) / 2)
    strips.append(strip_x(pair[3].right))
    box("pSD", pair_x - 0.18, pair_y - 0.4, pair[3].active.right + 0.18, pair_y + 1.9)
    sense_pads = [pair[index].gate("bottom") for index in (0, 3)]
    vcm_pads = [pair[index].gate("top") for index in (1, 2)]
    hline("Metal1", sense_trunk, sense_pads[1].right, sense_pads[0].center().y, 0.3)
    stack(sense_trunk, sense_pads[0].center().y)
    hline("Metal1", vcm_pads[0].left, vcm_pads[1].right, vcm_pads[0].center().y, 0.3)
    for x in (strips[0], strips[4]):
        canvas.via("Metal1", "Metal2", x, pair_y + 0.25)
    hline("Metal2", strips[0], strips[4], pair_y + 0.25)
    for x in (strips[1], strips[3]):
        canvas.via("Metal1", "Metal2", x, pair_y + 1.25)
    tap_x = pair[3].active.right + 1.2
    canvas.device("ntap1", tap_x, pair_y + 0.25, w="1u", l="1u")
    canvas.via("Metal1", "Metal2", tap_x + 0.5, pair_y + 1.25)
    hline("Metal2", strips[1], tail_trunk, pair_y + 1.25)
    canvas.via("Metal2", "Metal3", tail_trunk, pair_y + 1.25)
    box("NWell", pair_x - 0.8, pair_y - 0.99, tap_x + 2.24, pair_y + 2.49)
    box("ThickGateOx", pair_x - 0.8, pair_y - 0.99, tap_x + 2.24, pair_y + 2.49)

    # dump from the pair down to the diodes
    stack(strips[2], pair_y + 0.75)
    vline("Metal3", strips[2], diode_y[1] + 2, pair_y + 0.75)
    hline("Metal3", strips[2], origin + 15.3, diode_y[1] + 2)
    stack(origin + 15.3, diode_y[1] + 2)

    # tail mirror and reference, gates at the bottom, sources up to the rail
    row_y = 34.0
    top_edge = 51.24
    tail_p = Mos(canvas, "pmosHV", origin, row_y, 14, 7)
    reference = Mos(canvas, "pmosHV", origin + 8.88, row_y, 14, 7)
    tail_n = Mos(canvas, "pmosHV", origin + 17.76, row_y, 14, 7)
    pads = [device.gate("bottom") for device in (tail_p, reference, tail_n)]
    ib_y = pads[0].center().y
    hline("Metal1", pads[0].left, pads[2].right, ib_y, 0.3)
    box("Metal1", reference.right.left, ib_y, reference.right.right, row_y)
    rail_y = 49.0
    for strip in (tail_p.right, reference.left, tail_n.left):
        box("Metal1", strip.left, row_y + 14, strip.right, rail_y)
    for strip in (tail_p.left, tail_n.right):
        canvas.via("Metal1", "Metal2", strip_x(strip), row_y + 1)
    hline("Metal2", strip_x(tail_p.left), strip_x(tail_n.right), row_y + 1)
    canvas.via("Metal2", "Metal3", tail_trunk, row_y + 1)
    vline("Metal3", tail_trunk, switches["tail"].y + 0.5, row_y + 1, 0.3)

    # reference switch and power-down inverter's PMOS
    small_x = origin + 27
    reference_switch = Mos(canvas, "pmosHV", small_x, 35.0, 1, 0.45)
    inverter_p = Mos(canvas, "pmosHV", small_x, 39.0, 0.6, 0.45)
    box("Metal1", reference_switch.left.left, ib_y, reference_switch.left.right, 35.0)
    hline("Metal1", pads[2].right, reference_switch.left.right, ib_y, 0.3)
    for device in (reference_switch, inverter_p):
        box("Metal1", device.right.left, device.y + device.w, device.right.right, rail_y)
    pdb_pad = reference_switch.gate("top", small_x - 0.35, small_x + 0.55)
    pd_pad = inverter_p.gate("top", small_x - 0.35, small_x + 0.55)
    pdb_drain_y = inverter_p.y + 0.3
    for trunk, x, y in ((pdb_trunk, pdb_pad.center().x, pdb_pad.center().y),
                        (pd_trunk, pd_pad.center().x, pd_pad.center().y),
                        (pdb_trunk, strip_x(inverter_p.left), pdb_drain_y)):
        canvas.via("Metal1", "Metal2", x, y)
        hline("Metal2", trunk, x, y)
        canvas.via("Metal2", "Metal3", trunk, y)
    vline("Metal3", pdb_trunk, switches["pdb"].y + 0.15, pdb_drain_y, 0.3)
    vline("Metal3", pd_trunk, 2.55, top_edge - 0.15, 0.3)
    pins["pd"] = [("Metal3", pya.DBox(pd_trunk - 0.5, top_edge - 1, pd_trunk + 0.5, top_edge))]
    box("Metal3", pd_trunk - 0.5, top_edge - 1, pd_trunk + 0.5, top_edge)

    # vdda rail over the well ties
    box("Metal1", origin - 0.5, rail_y, small_x + 1.5, rail_y + 1)
    for x in (origin, origin + 8, origin + 16.5, origin + 24, small_x + 0.5):
        canvas.device("ntap1", x, rail_y, w="1u", l="1u")
    box("NWell", origin - 1.3, 33.0, small_x + 2.8, top_edge)
    box("ThickGateOx", origin - 1.3, 33.0, small_x + 2.8, top_edge)
    box("Metal1", origin + 1, rail_y, origin + 3, top_edge)
    pins["vdda"] = [("Metal1", pya.DBox(origin + 1, top_edge - 1, origin + 3, top_edge))]

    # vcm, cmfb and ib up to the top edge
    for net, x, y, bottom in (("vcm", strips[2], vcm_pads[0].center().y, "Metal1"),
                              ("cmfb", origin + 12, pair_y + 0.25, "Metal2"),
                              ("ib", strip_x(reference.right), ib_y, "Metal1")):
        stack(x, y, bottom)
        vline("Metal3", x, y, top_edge - 0.15, 0.3)
        box("Metal3", x - 0.5, top_edge - 1, x + 0.5, top_edge)
        pins[net] = [("Metal3", pya.DBox(x - 0.5, top_edge - 1, x + 0.5, top_edge))]

    return canvas, pins
