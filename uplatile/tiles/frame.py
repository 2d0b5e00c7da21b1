"""Logic tile frame"""

from uplatile import template
from uplatile.drawing import LAYER, LICON, MCON, RULES, VIA, Drawing, snap

# Tile height: eight tracks, two rows of the planes
TRACKS = 8

# Heights in um
RAIL = 0.3                  # met1 of each rail, inside the tile; flipped tiles that meet form a 0.6 um rail
RAIL_LI1 = 0.265            # li1 under each rail, just covering its mcons

# Rail mcons sit this far from the edge, so that those of a flipped tile that meets this one keep the mcon spacing.
RAIL_MCON = 0.18
NWELL_BOTTOM = 1.36         # nwell, hvtp and psdm start here and run to the top edge
ROWS = (0.68, 2.04)         # centres of the two plane rows, where side ports lie
MIDDLE = 1.36

# Place of the met2 clock that crosses a column of stacked tiles, on the block's met2 track grid
CLOCK_X = 0.69

# Rules that the kit relaxes inside areaid.standardc, which a tile does not carry
LICON_GATE_SPACE = 0.055
NWELL_DIFF_ENCLOSURE = 0.18

# Tap column at the left edge, its implants reversed. The ntap keeps the nwell's enclosure from the edge.
TAP_WIDTH = 0.17
TAP_X = snap(NWELL_DIFF_ENCLOSURE + TAP_WIDTH / 2)
TAP_IMPLANT_ENCLOSURE = 0.125
TAP_LICON_ENCLOSURE = 0.12
TAP_COLUMN = snap(TAP_X + TAP_WIDTH / 2 + TAP_IMPLANT_ENCLOSURE)

# The ptap keeps half the tap spacing from the bottom edge, where a flipped tile's ptap meets it.
PTAP_BOTTOM = snap(max(TAP_IMPLANT_ENCLOSURE, RULES["difftap_space"] / 2))

# First device contact column, clear of the ptap by the diffusion to tap spacing
FIRST_COLUMN = snap(TAP_X + TAP_WIDTH / 2 + RULES["difftap_space"] + LICON / 2 + 0.04)

# Least margin of diffusion from the right edge, where a lone tile's nwell ends
DIFF_MARGIN = NWELL_DIFF_ENCLOSURE

# Metal enclosures of mcon and via, in um
MET1_MCON_ENCLOSURE = 0.03
MET1_MCON_ENCLOSURE_END = 0.06
MET1_VIA_ENCLOSURE = 0.055
MET1_VIA_ENCLOSURE_END = 0.085
MET2_VIA_ENCLOSURE = 0.055
MET2_VIA_ENCLOSURE_END = 0.085

# Least widths of the metals, in um
MET1_WIDTH = 0.14
MET2_WIDTH = 0.14


class Tile(Drawing):
    """A logic tile of the PLA macro: a block that ties its own wells and carries no areaid.standardc.

    Every shape lies inside the boundary, so the tile's LEF size is its outline. VGND runs along the bottom edge and
    VPWR along the top, each half a row cell's rail, and the ptap and ntap sit in a tap column at the left edge."""

    rail_inner = RAIL_LI1
    licon_gate_space = LICON_GATE_SPACE

    def __init__(self, name, sites):
        rows = template.load()
        super().__init__(name, sites * rows.site_width, TRACKS * rows["grid.track_pitch"])
        self.sites = sites
        self.frame()

    def frame(self):
        w, h = self.width, self.height
        space = RULES["implant_space"]

        # Boundary
        self.rect(LAYER.PR_BOUNDARY, 0, 0, w, h)

        # Wells and threshold implant
        self.nwell(0, NWELL_BOTTOM, w, h)

        # Source and drain implants, reversed over the tap column
        self.implants(TAP_COLUMN, w, NWELL_BOTTOM, 0, h)
        self.rect(LAYER.PSDM, 0, 0, TAP_COLUMN, NWELL_BOTTOM - space)
        self.rect(LAYER.NSDM, 0, NWELL_BOTTOM + space, TAP_COLUMN, h)

        # Rails on met1 over li1, one mcon a site
        for net, edge, inward in (("VGND", 0, 1), ("VPWR", h, -1)):
            self.rect(LAYER.LI1, 0, edge, w, edge + inward * RAIL_LI1)
            for site in range(self.sites):
                self.square(LAYER.MCON, self.template.pin_x(site), edge + inward * RAIL_MCON, MCON)
            self.metal_pin(net, "met1", (0, min(edge, edge + inward * RAIL), w, max(edge, edge + inward * RAIL)),
                           "INOUT", use="POWER" if net == "VPWR" else "GROUND")

        # Ptap to VGND
        left, right = TAP_X - TAP_WIDTH / 2, TAP_X + TAP_WIDTH / 2
        bottom, top = PTAP_BOTTOM, NWELL_BOTTOM - space - TAP_IMPLANT_ENCLOSURE
        self.rect(LAYER.TAP, left, bottom, right, top)
        li = self.contacts(TAP_X, bottom, top, end=TAP_LICON_ENCLOSURE)
        self.strap(TAP_X, 0, li[1])

        # Ntap to VPWR
        bottom, top = NWELL_BOTTOM + space + TAP_IMPLANT_ENCLOSURE, h - NWELL_DIFF_ENCLOSURE
        self.rect(LAYER.TAP, left, bottom, right, top)
        li = self.contacts(TAP_X, bottom, top, end=TAP_LICON_ENCLOSURE)
        self.strap(TAP_X, li[3], h)

    # Metal

    def mcon(self, x, y, vertical=True):
        """An mcon at (x, y) with li1 under it and met1 over it, met1 reaching further along its length."""
        self.square(LAYER.MCON, x, y, MCON)
        self.square(LAYER.LI1, x, y, MCON)
        along, across = MCON / 2 + MET1_MCON_ENCLOSURE_END, MCON / 2 + MET1_MCON_ENCLOSURE
        dx, dy = (across, along) if vertical else (along, across)
        self.rect(LAYER.MET1, x - dx, y - dy, x + dx, y + dy)

    def via(self, x, y, vertical=True):
        """A via from met1 to met2 at (x, y) with both metals around it."""
        self.square(LAYER.VIA, x, y, VIA)
        along, across = VIA / 2 + MET1_VIA_ENCLOSURE_END, VIA / 2 + MET1_VIA_ENCLOSURE
        dx, dy = (across, along) if vertical else (along, across)
        self.rect(LAYER.MET1, x - dx, y - dy, x + dx, y + dy)
        along, across = VIA / 2 + MET2_VIA_ENCLOSURE_END, VIA / 2 + MET2_VIA_ENCLOSURE
        dx, dy = (across, along) if vertical else (along, across)
        self.rect(LAYER.MET2, x - dx, y - dy, x + dx, y + dy)

    def metal_pin(self, net, layer, box, direction, use="SIGNAL"):
        """A metal shape on met1 or met2 that is a port, with its pin shape and a label at its centre.

        A port may have shapes on both metals, such as a clock that arrives from above on met2 and leaves sideways on
        met1; each shape is labelled."""
        shapes = {"met1": (LAYER.MET1, LAYER.MET1_PIN, LAYER.MET1_LABEL),
                  "met2": (LAYER.MET2, LAYER.MET2_PIN, LAYER.MET2_LABEL)}
        if layer not in shapes:
            raise ValueError(f"{self.name}: a port of a tile is on met1 or met2, not {layer}")
        metal, pin, label = shapes[layer]
        box = tuple(map(snap, box))
        self.rect(metal, *box)
        self.rect(pin, *box)
        self.label(net, label, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        entry = self.pins.setdefault(net, {"direction": direction, "use": use, "shapes": []})
        if (entry["direction"], entry["use"]) != (direction, use):
            raise ValueError(f"{self.name}: port {net} is drawn as {entry['direction']} and {direction}")
        entry["shapes"].append((layer, box))

    def side_pin(self, net, layer, side, y, reach, direction):
        """A port that meets the left or right edge at height y, reaching reach um into the tile."""
        half = (MET1_WIDTH if layer == "met1" else MET2_WIDTH) / 2 + 0.03
        x0, x1 = (0, reach) if side == "left" else (self.width - reach, self.width)
        self.metal_pin(net, layer, (x0, y - half, x1, y + half), direction)

    def through_pin(self, net, x, direction):
        """A met2 port that crosses the tile from its bottom edge to its top edge at x."""
        half = MET2_WIDTH / 2 + 0.03
        self.metal_pin(net, "met2", (x - half, 0, x + half, self.height), direction)
