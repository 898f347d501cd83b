# Drawing primitives for the EPIQR core: kit PCells, boxes, via stacks and port labels

import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "MIM": (36, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0),
}

# port text datatype of the kit
LABEL_DATATYPE = 25


def new_layout():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def write(draw_cell, output):
    """Draw one block into a new layout and write it to output, making its folder."""
    layout = new_layout()
    draw_cell(layout)
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)


class Canvas:
    """One cell to draw into, with the kit's device library at hand."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("SG13_dev PCell library not found; set KLAYOUT_PATH to the kit's klayout folder")

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def device(self, name, x, y, rotation=0, mirror=False, **params):
        """Place a kit PCell with its origin at (x, y); returns its bounding box in um."""
        params = {key: value for key, value in params.items()}
        variant = self.layout.add_pcell_variant(self.library, self.library.layout().pcell_id(name), params)
        transform = pya.DTrans(rotation, mirror, pya.DVector(x, y))
        instance = self.cell.insert(pya.DCellInstArray(variant, transform))
        return instance.dbbox()

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layer(layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """Kit via stack centred on (x, y), from bottom to top layer (Activ, GatPoly or a metal)."""
        return self.device("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                           vt1_columns=columns, vt1_rows=rows, vt2_columns=columns, vt2_rows=rows)

    def label(self, text, layer, x, y):
        """Port text on a metal layer; only labels in the top cell count as ports."""
        number, _ = LAYERS[layer]
        self.cell.shapes(self.layout.layer(number, LABEL_DATATYPE)).insert(
            pya.DText(text, pya.DTrans(pya.DVector(x, y))))

    def bbox(self):
        return self.cell.dbbox()
