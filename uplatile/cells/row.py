"""Row cell frame"""

from uplatile import layers, template

LAYER = layers.LAYER
RULES = layers.RULES

# Kit figures for contacts, in um
LICON = 0.17
MCON = 0.17
LICON_DIFF_ENCLOSURE = 0.04
LICON_DIFF_ENCLOSURE_END = 0.06
LICON_POLY_SPACE = 0.05
LICON_POLY_ENCLOSURE = 0.05
LICON_POLY_ENCLOSURE_END = 0.08
LI1_LICON_ENCLOSURE_END = 0.08
NPC_LICON_ENCLOSURE = 0.1
POLY_ENDCAP = 0.13
GATE_LENGTH = 0.15
CONTACT_PITCH = 0.34


def snap(value):
    """Round to the manufacturing grid of 5 nm."""
    return round(round(value / 0.005) * 0.005, 3)


class RowCell:
    """A row cell under construction: the frame of the template, and helpers that draw in um."""

    def __init__(self, name, sites, tapped=False):
        import gdsfactory as gf

        layers.activate()
        self.template = template.load()
        self.name = name
        self.sites = sites
        self.width = snap(sites * self.template.site_width)
        self.height = self.template.height
        self.component = gf.Component(name)
        self.pins = {}
        self.frame(tapped)

    # Drawing primitives

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = map(snap, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"{self.name}: empty rectangle on {layer} at ({x0}, {y0})")
        self.component.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layer)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, cross_section, points):
        """A wire through points, drawn with one of the project's cross-sections."""
        import gdsfactory as gf

        path = gf.Path([(snap(x), snap(y)) for x, y in points])
        self.component.add_ref(path.extrude(cross_section))

    def strap(self, x, y0, y1):
        """A vertical li1 wire of the kit's least width, centred on x."""
        self.wire("li1", [(x, min(y0, y1)), (x, max(y0, y1))])

    def label(self, text, layer, x, y):
        self.component.add_label(text, position=(snap(x), snap(y)), layer=layer)

    # The frame

    def frame(self, tapped):
        t, w, h = self.template, self.width, self.height
        nwell, over = t.nwell_bottom, t["well.nwell_overhang"]
        implant = t["implant.overhang"]

        # Boundary and cell area
        self.rect(LAYER.PR_BOUNDARY, 0, 0, w, h)
        self.rect(LAYER.AREAID_STANDARDC, 0, 0, w, h)

        # Wells and threshold implant
        self.rect(LAYER.NWELL, -over, nwell, w + over, h + over)
        self.rect(LAYER.HVTP, 0, nwell, w, h)

        # Source and drain implants
        if tapped:
            # Reverse the implants over the ties, keeping the row's bands at both edges.
            space = RULES["implant_space"]
            self.rect(LAYER.NSDM, 0, -implant, w, implant)
            self.rect(LAYER.PSDM, 0, implant, w, nwell - space)
            self.rect(LAYER.NSDM, 0, nwell + space, w, h - implant)
            self.rect(LAYER.PSDM, 0, h - implant, w, h + implant)
        else:
            self.rect(LAYER.NSDM, 0, -implant, w, nwell)
            self.rect(LAYER.PSDM, 0, nwell, w, h + implant)

        # Rails on met1 over li1, one mcon a site
        half = t["rails.width"] / 2
        for y, net in ((0, "VGND"), (h, "VPWR")):
            self.rect(LAYER.MET1, 0, y - half, w, y + half)
            self.rect(LAYER.LI1, 0, y - RULES["li1_width"] / 2, w, y + RULES["li1_width"] / 2)
            for site in range(self.sites):
                self.square(LAYER.MCON, t.pin_x(site), y, MCON)
            self.rect(LAYER.MET1_PIN, 0, y - half, w, y + half)
            self.label(net, LAYER.MET1_LABEL, w / 2, y)
            self.pins[net] = {"layer": "met1", "rects": [(0, -half + y, w, y + half)], "use": "POWER" if net == "VPWR" else "GROUND"}

        # Well ports
        x = t.pin_x(0)
        self.rect(LAYER.NWELL_PIN, x - 0.085, h - 0.085, x + 0.085, h + 0.085)
        self.label("VPB", LAYER.NWELL_LABEL, x, h)
        self.rect(LAYER.PWELL_PIN, x - 0.085, -0.085, x + 0.085, 0.085)
        self.label("VNB", LAYER.PWELL_LABEL, x, 0)
        self.pins["VPB"] = {"layer": "nwell", "rects": [(x - 0.085, h - 0.085, x + 0.085, h + 0.085)], "use": "POWER"}
        self.pins["VNB"] = {"layer": "pwell", "rects": [(x - 0.085, -0.085, x + 0.085, 0.085)], "use": "GROUND"}

    # Devices and wiring

    def contacts(self, x, y0, y1, end=LICON_DIFF_ENCLOSURE_END):
        """A column of licons over diffusion from y0 to y1, covered by li1. Returns the li1 rectangle."""
        count = max(1, int((y1 - y0 - LICON - 2 * end) // CONTACT_PITCH + 1e-9) + 1)
        span = (count - 1) * CONTACT_PITCH + LICON
        bottom = (y0 + y1) / 2 - span / 2
        for k in range(count):
            self.square(LAYER.LICON1, x, bottom + LICON / 2 + k * CONTACT_PITCH, LICON)
        li = (x - LICON / 2, bottom - LI1_LICON_ENCLOSURE_END, x + LICON / 2, bottom + span + LI1_LICON_ENCLOSURE_END)
        self.rect(LAYER.LI1, *li)
        return tuple(map(snap, li))

    def poly_contact(self, x, y):
        """A licon on a poly pad, opened by npc, covered by li1. Returns the poly pad."""
        pad = (x - LICON / 2 - LICON_POLY_ENCLOSURE, y - LICON / 2 - LICON_POLY_ENCLOSURE_END,
               x + LICON / 2 + LICON_POLY_ENCLOSURE, y + LICON / 2 + LICON_POLY_ENCLOSURE_END)
        self.rect(LAYER.POLY, *pad)
        self.square(LAYER.LICON1, x, y, LICON)
        self.rect(LAYER.LI1, x - LICON / 2, y - LICON / 2 - LI1_LICON_ENCLOSURE_END, x + LICON / 2, y + LICON / 2 + LI1_LICON_ENCLOSURE_END)
        self.square(LAYER.NPC, x, y, LICON + 2 * NPC_LICON_ENCLOSURE)
        return tuple(map(snap, pad))

    def pin(self, net, column, row, direction):
        """An li1 pin on the track crossing of column and row, labelled on li1."""
        x, y = self.template.pin_x(column), self.template.pin_y(row)
        box = (x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)
        self.rect(LAYER.LI1, *box)
        self.rect(LAYER.LI1_PIN, *box)
        self.label(net, LAYER.LI1_LABEL, x, y)
        self.pins[net] = {"layer": "li1", "rects": [tuple(map(snap, box))], "direction": direction, "use": "SIGNAL"}
        return x, y
