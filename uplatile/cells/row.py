"""Row cell frame"""

from uplatile.drawing import LAYER, MCON, RULES, Drawing, snap


class RowCell(Drawing):
    """A row cell under construction: the frame of the template, on the shared drawing primitives."""

    def __init__(self, name, sites, tapped=False):
        super().__init__(name, 0, 0)
        self.sites = sites
        self.width = snap(sites * self.template.site_width)
        self.height = self.template.height
        self.frame(tapped)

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
            self.implants(0, w, nwell, -implant, h + implant)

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
