# EPIQR bias block: beta multiplier, start-up, power-down, reference sinks, vcm replica and comparator enable
# Run: klayout -zz -r layout/bias.py -rd output=build/gds/bias.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw  # noqa: E402
import ota  # noqa: E402
from ota import nmos, pmos, stack, trunk  # noqa: E402

# rows bottom to top, above the pin strip
N_ROW_Y = 1.5
ROW_SPACE = 0.4

# poly resistor segments, laid along x and stacked
SEGMENTS = 8
SEGMENT_LENGTH = 27.25
SEGMENT_PITCH = 1.85
RESISTOR_GAP = 3.0

# room between the logic and the matched array of the N row, for the supply trunks
N_GAP = 4.0

# track heights of each row, bottom up; nets that share a height never overlap along it
N_CHANNEL = [["cmp_en_b", "cmp_on", "pd_b", "x", "vgc", "ib_cmp1", "ib_ota", "ib_cmfb", "ib_cmp2"],
             ["vcm", "nr"], ["vgn"], ["vpg"], ["xw"]]
N_GATES = [["cmp_en", "vcm"], ["cmp_en_b"], ["pd", "vgc"], ["x", "vgn"], ["pd_b"]]
P_CHANNEL = [["cmp_en_b", "cmp_on", "on_mid", "pd_b"], ["vcm"], ["vgn"], ["vpg"]]
P_GATES = [["cmp_en", "pd", "vpg"], ["cmp_en_b", "pd_b"]]


class Gap:
    """Empty room in a row between two device groups."""

    kind = None
    height = 0.0

    def __init__(self, width):
        self.width = width

    def mirrored(self):
        return self


class Array(ota.Row):
    """A row that keeps its device positions, skips gaps and ties each dummy's gate to the tap net."""

    def __init__(self, canvas, y, axis, tap, channel, gates, devices):
        self.origin = {}
        super().__init__(canvas, y, axis, tap, channel, gates, middle=devices)

    def place(self, device, x):
        if device.kind is None:
            return
        if getattr(device, "name", None):
            self.origin[device.name] = (device, x)
        if device.gate != self.tap:
            return super().place(device, x)

        # dummy: gate strapped to its left strip, both strips down to the tap
        canvas, y = self.canvas, self.y_device
        canvas.device(device.kind, x, y, w=f"{device.w:g}u", l=f"{device.l:g}u", ng=str(device.ng))
        top = y + device.height
        left = x + 0.34
        right = left + device.l
        canvas.box("GatPoly", left, top + 0.07, right, top + 0.5)
        centre = (left + right) / 2
        canvas.box("Cont", centre - 0.08, top + 0.27, centre + 0.08, top + 0.43)
        canvas.box("Metal1", x + 0.07, top + 0.22, right, top + 0.48)
        for index in range(device.ng + 1):
            strip = x + 0.15 + index * device.pitch
            canvas.box("Metal1", strip - 0.08, self.y + self.tap_height / 2, strip + 0.08,
                       top + 0.48 if index == 0 else y)

    def strip(self, name, index):
        device, x = self.origin[name]
        return x + 0.15 + index * device.pitch

    def gate(self, name):
        device, x = self.origin[name]
        return x + 0.34 + ((device.ng - 1) * device.pitch + device.l) / 2

    def right(self):
        return max(x + device.width for device, x in self.origin.values())


def named(name, device):
    device.name = name
    return device


def dummy(kind, w, l, tap, name):
    return named(name, kind(w, l, tap, tap, tap))


def nmos_row():
    """Start-up, power-down and enable devices, then the matched NMOS array about xmn_ref."""
    logic = [
        named("eninv", nmos(0.3, 0.5, "cmp_en", "vssa", "cmp_en_b")),
        named("ona", nmos(0.3, 0.45, "cmp_en_b", "vssa", "cmp_on")),
        named("onb", nmos(0.3, 0.45, "pd", "vssa", "cmp_on").mirrored()),
        named("pdinv", nmos(0.3, 0.5, "pd", "vssa", "pd_b")),
        named("wsw", nmos(0.3, 0.5, "pd_b", "xw", "x")),
        named("pdvcm", nmos(1, 0.5, "pd", "vssa", "vcm")),
        named("pdx", nmos(1, 0.5, "pd", "vssa", "x")),
        named("kick", nmos(0.5, 1, "x", "vgn", "vpg")),
        named("sense", nmos(1, 1, "vgn", "vssa", "x")),
        named("pdvgn", nmos(1, 0.5, "pd", "vssa", "vgn")),
        named("pass", nmos(1, 0.5, "cmp_en", "vgn", "vgc")),
        named("off", nmos(1, 0.5, "cmp_en_b", "vssa", "vgc")),
    ]

    def unit(name, gate, source, drain, mirror=False):
        device = nmos(2.2, 4, gate, source, drain)
        return named(name, device.mirrored() if mirror else device)

    # The degenerated devices sit one and three places either side of xmn_ref, so
    # that their centroid is its own. The sinks pair off about it, and xmn_rep
    # faces a dummy.
    matched = [
        dummy(nmos, 2.2, 4, "vssa", "n_dummy_1"),
        unit("rep", "vcm", "vssa", "vcm"),
        unit("cmp1", "vgc", "vssa", "ib_cmp1"),
        unit("deg1", "vgn", "nr", "vpg"),
        unit("ota", "vgn", "vssa", "ib_ota"),
        unit("deg2", "vgn", "nr", "vpg"),
        unit("ref", "vgn", "vssa", "vgn"),
        unit("deg3", "vgn", "nr", "vpg", True),
        unit("cmfb", "vgn", "vssa", "ib_cmfb", True),
        unit("deg4", "vgn", "nr", "vpg", True),
        unit("cmp2", "vgc", "vssa", "ib_cmp2", True),
        dummy(nmos, 2.2, 4, "vssa", "n_dummy_2"),
        dummy(nmos, 2.2, 4, "vssa", "n_dummy_3"),
    ]
    return logic, matched


def pmos_row():
    """Enable and power-down devices, then the mirror halves between two dummies."""
    logic = [
        named("eninv", pmos(0.6, 0.5, "cmp_en", "vdda", "cmp_en_b")),
        named("ona", pmos(1.2, 0.45, "cmp_en_b", "on_mid", "cmp_on").mirrored()),
        named("onb", pmos(1.2, 0.45, "pd", "vdda", "on_mid").mirrored()),
        named("pdinv", pmos(0.6, 0.5, "pd", "vdda", "pd_b")),
        named("pdvpg", pmos(1, 0.5, "pd_b", "vdda", "vpg")),
    ]

    # xmp_ref, xmp_dio and xmp_rep are each drawn as two halves in parallel, for a common centroid
    def half(name, drain, mirror=False):
        device = pmos(1, 4, "vpg", "vdda", drain)
        return named(name, device.mirrored() if mirror else device)

    matched = [
        dummy(pmos, 1, 4, "vdda", "p_dummy_1"),
        half("rep_1", "vcm"),
        half("ref_1", "vgn"),
        half("dio_1", "vpg"),
        half("dio_2", "vpg", True),
        half("ref_2", "vgn", True),
        half("rep_2", "vcm", True),
        dummy(pmos, 1, 4, "vdda", "p_dummy_2"),
    ]
    return logic, matched


def width(devices):
    return sum(device.width for device in devices) + ota.GAP * (len(devices) - 1)


def draw_resistor(canvas, x, y, tap_y):
    """xr_deg as segments in series with a dummy below and above; returns the nr head and the right edge."""
    origin = x + SEGMENT_LENGTH + 0.43
    left, right = x + 0.15, origin + 0.28
    rows = [y + index * SEGMENT_PITCH for index in range(SEGMENTS + 2)]
    for row_y in rows:
        canvas.device("rppd", origin, row_y, rotation=1, w="1u", l=f"{SEGMENT_LENGTH:g}u")

    # series links, alternately at the right and the left heads
    for index in range(1, SEGMENTS):
        head = right if index % 2 else left
        canvas.box("Metal1", head - 0.15, rows[index] + 0.02, head + 0.15, rows[index + 1] + 0.98)

    # first segment and the lower dummy to the substrate tap
    canvas.box("Metal1", left - 0.15, tap_y, left + 0.15, rows[1] + 0.98)
    canvas.box("Metal1", right - 0.15, tap_y, right + 0.15, rows[0] + 0.98)

    # upper dummy: both heads over the top and down the right side
    top = rows[-1] + 1.3
    canvas.box("Metal1", left - 0.15, rows[-1] + 0.02, left + 0.15, top)
    canvas.box("Metal1", right - 0.15, rows[-1] + 0.02, right + 0.15, top)
    canvas.box("Metal1", left - 0.15, top - 0.3, right + 1.3, top)
    canvas.box("Metal1", right + 1.0, tap_y, right + 1.3, top)
    return left, rows[SEGMENTS] + 0.5, right + 1.3


def draw_bias(layout):
    canvas = draw.Canvas(layout, "bias")

    n_logic, n_matched = nmos_row()
    p_logic, p_matched = pmos_row()
    n_devices = n_logic + [Gap(N_GAP)] + n_matched
    n_row = Array(canvas, N_ROW_Y, width(n_devices) / 2, "vssa", N_CHANNEL, N_GATES, n_devices)

    # P logic above the N logic, matched halves centred over xmn_ref
    centre = n_row.gate("ref")
    p_gap = centre - width(p_matched) / 2 - ota.GAP - width(p_logic) - ota.GAP
    p_devices = p_logic + [Gap(p_gap)] + p_matched
    p_row = Array(canvas, n_row.top + ROW_SPACE + ota.WELL, width(p_devices) / 2, "vdda", P_CHANNEL, P_GATES,
                  p_devices)

    # xmp_weak alone on top, its drain at the left end
    weak = named("weak", pmos(0.3, 200, "vssa", "vdda", "xw").mirrored())
    w_row = Array(canvas, p_row.top + ROW_SPACE, weak.width / 2, "vdda", [["xw"]], [["vssa"]], [weak])

    # degeneration resistor right of the N row, under the weak device
    resistor_x = n_row.right() + RESISTOR_GAP
    nr_x, nr_y, resistor_right = draw_resistor(canvas, resistor_x, n_row.y + 1.0, n_row.y + 0.2)

    # taps, wells and thick oxide
    n_row.tap_strip(-0.5, resistor_right + 0.5)
    p_row.tap_strip(0.0, p_row.right())
    w_row.tap_strip(0.0, w_row.right())
    well = ota.WELL
    canvas.box("NWell", -well, p_row.y - well, p_row.right() + well, w_row.top)
    canvas.box("NWell", -well, w_row.y - well, w_row.right() + well, w_row.top)
    canvas.box("ThickGateOx", -1.5, 0.1, n_row.right() + 1.5, w_row.top)
    canvas.box("ThickGateOx", -1.5, w_row.y - well, w_row.right() + 1.5, w_row.top)

    # trunks: net, x, rows joined, and whether it runs down to a pin
    rows = [n_row, p_row]
    trunks = [
        ("cmp_en", n_row.strip("eninv", 0), rows, True),
        ("cmp_en_b", n_row.strip("eninv", 1), rows, False),
        ("cmp_on", p_row.strip("ona", 0), rows, True),
        ("pd", n_row.gate("onb"), rows, True),
        ("pd_b", n_row.strip("pdinv", 1), rows, False),
        ("xw", n_row.strip("wsw", 0), [n_row, w_row], False),
        ("x", n_row.strip("wsw", 1), [n_row], False),
        ("vgc", n_row.strip("off", 1), [n_row], False),
        ("vcm", n_row.strip("rep", 1), rows, True),
        ("ib_cmp1", n_row.strip("cmp1", 1), [n_row], True),
        ("ib_ota", n_row.strip("ota", 1), [n_row], True),
        ("vpg", n_row.strip("deg2", 1), rows, False),
        ("vgn", n_row.strip("ref", 1), rows, False),
        ("ib_cmfb", n_row.strip("cmfb", 0), [n_row], True),
        ("ib_cmp2", n_row.strip("cmp2", 0), [n_row], True),
    ]
    pins = {}
    for net, x, joined, pin in trunks:
        trunk(canvas, net, x, joined, [0.5] if pin else [])
        if pin:
            pins[net] = x

    # nr from the N row to the resistor
    stack(canvas, nr_x, nr_y)
    trunk(canvas, "nr", nr_x, [n_row], [nr_y])

    # supplies in the gap of the N row
    gap_centre = (n_row.strip("off", 1) + n_row.strip("n_dummy_1", 0)) / 2
    vdda_x, vssa_x = gap_centre - 0.7, gap_centre + 0.7
    for y in (p_row.y + 0.5, w_row.y + 0.5):
        stack(canvas, vdda_x, y)
    trunk(canvas, "vdda", vdda_x, [], [0.5, w_row.y + 0.5])
    stack(canvas, vssa_x, n_row.y + 0.2)
    trunk(canvas, "vssa", vssa_x, [w_row], [0.5])
    pins.update(vdda=vdda_x, vssa=vssa_x)

    # pins on Metal3 at the bottom edge
    for net, x in pins.items():
        canvas.box("Metal3", x - 0.5, 0.0, x + 0.5, 1.0)
        canvas.label(net, "Metal3", x, 0.5)

    for row in (n_row, p_row, w_row):
        row.draw_tracks()
    return canvas, n_row, p_row, w_row


if __name__ == "__main__" or "output" in globals():
    draw.write(draw_bias, globals().get("output", "build/gds/bias.gds"))
