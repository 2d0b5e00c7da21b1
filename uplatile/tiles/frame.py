"""Logic tile frame"""

from uplatile import template
from uplatile.drawing import LAYER, LICON, MCON, RULES, VIA, Drawing, snap

# Band height: eight tracks, two rows of the planes. A tile is one band high, or two.
TRACKS = 8
BANDS = (1, 2)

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

# Via2 and met3, in um
VIA2 = 0.2
MET2_VIA2_ENCLOSURE = 0.04          # via2.4
MET2_VIA2_ENCLOSURE_END = 0.085     # via2.5, on two opposite sides
MET3_VIA2_ENCLOSURE = 0.065         # m3.4
MET3_AREA = 0.24                    # m3.6


class Tile(Drawing):
    """A logic tile of the PLA macro: a block that carries no areaid.standardc.

    Every shape lies inside the boundary, so the tile's LEF size is its outline. VGND runs along the bottom edge and
    VPWR along the top, each half a row cell's rail, and the ptap and ntap sit in a tap column at the left edge.

    A column tile draws no tap column (taps=False), since the macro's tap columns tie its wells. A tile two bands high
    (bands=2) is two bands mirrored about their shared VGND rail: VPWR along the bottom and top edges, VGND across the
    middle, and an nwell at each edge. Its tap column holds one ptap across the middle and an ntap in each nwell."""

    rail_inner = RAIL_LI1
    licon_gate_space = LICON_GATE_SPACE

    def __init__(self, name, sites, bands=1, taps=True):
        if bands not in BANDS:
            raise ValueError(f"{name}: a tile is {' or '.join(map(str, BANDS))} bands high, not {bands!r}")
        rows = template.load()
        band_height = snap(TRACKS * rows["grid.track_pitch"])
        super().__init__(name, sites * rows.site_width, bands * band_height)
        self.sites = sites
        self.bands = bands
        self.taps = taps
        self.band_height = band_height
        self.frame()

    def band(self, index):
        """The band index from the bottom, which draws in its own coordinates."""
        if index not in range(self.bands):
            raise ValueError(f"{self.name}: no band {index!r} in a tile {self.bands} bands high")
        return Band(self, index)

    def frame(self):
        w, h = self.width, self.height
        space = RULES["implant_space"]
        bands = [self.band(index) for index in range(self.bands)]

        # Boundary
        self.rect(LAYER.PR_BOUNDARY, 0, 0, w, h)

        # Wells and threshold implant
        for band in bands:
            band.nwell(0, NWELL_BOTTOM, w, band.height)

        # Source and drain implants, reversed over the tap column
        for band in bands:
            if not self.taps:
                band.implants(0, w, NWELL_BOTTOM, 0, band.height)
                continue
            band.implants(TAP_COLUMN, w, NWELL_BOTTOM, 0, band.height)
            band.rect(LAYER.PSDM, 0, 0, TAP_COLUMN, NWELL_BOTTOM - space)
            band.rect(LAYER.NSDM, 0, NWELL_BOTTOM + space, TAP_COLUMN, band.height)

        # Rails on met1 over li1, one mcon a site. Rails of two bands that meet form one port shape.
        rails = {"VGND": [], "VPWR": []}
        for band in bands:
            for net, edge, inward in (("VGND", 0, 1), ("VPWR", band.height, -1)):
                band.rect(LAYER.LI1, 0, edge, w, edge + inward * RAIL_LI1)
                for site in range(self.sites):
                    band.square(LAYER.MCON, self.template.pin_x(site), edge + inward * RAIL_MCON, MCON)
                low, high = sorted((band.y(edge), band.y(edge + inward * RAIL)))
                rails[net].append([low, high])
        for net, spans in rails.items():
            spans.sort()
            joined = [spans[0]]
            for low, high in spans[1:]:
                if low <= joined[-1][1]:
                    joined[-1][1] = max(joined[-1][1], high)
                else:
                    joined.append([low, high])
            for low, high in joined:
                self.metal_pin(net, "met1", (0, low, w, high), "INOUT", use="POWER" if net == "VPWR" else "GROUND")
        if not self.taps:
            return

        # Ptap to VGND. The ptaps of two bands that meet at VGND join across the rail.
        left, right = TAP_X - TAP_WIDTH / 2, TAP_X + TAP_WIDTH / 2
        for band in bands:
            bottom, top = PTAP_BOTTOM, NWELL_BOTTOM - space - TAP_IMPLANT_ENCLOSURE
            shared = band.y(0) not in (0, h)
            band.rect(LAYER.TAP, left, 0 if shared else bottom, right, top)
            li = band.contacts(TAP_X, bottom, top, end=TAP_LICON_ENCLOSURE)
            band.strap(TAP_X, 0, li[1])

        # Ntap to VPWR
        for band in bands:
            bottom, top = NWELL_BOTTOM + space + TAP_IMPLANT_ENCLOSURE, band.height - NWELL_DIFF_ENCLOSURE
            band.rect(LAYER.TAP, left, bottom, right, top)
            li = band.contacts(TAP_X, bottom, top, end=TAP_LICON_ENCLOSURE)
            band.strap(TAP_X, li[3], band.height)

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


class Band:
    """One band of a tile, drawn in its own coordinates as a tile one band high: VGND along its bottom, nwell and VPWR
    at its top.

    The top band of a tile is upright and the bands below it are mirrored in turn, so a band whose VPWR lies at the
    tile's bottom edge maps its y downward. The device helpers of uplatile.drawing draw into a band as into a tile."""

    # Draw with the tile's own helpers, which reach the tile through rect() and square()
    rail_clearance = Drawing.rail_clearance
    square = Drawing.square
    nwell = Drawing.nwell
    implants = Drawing.implants
    contacts = Drawing.contacts
    poly_contact = Drawing.poly_contact
    mcon = Tile.mcon
    via = Tile.via

    def __init__(self, tile, index):
        self.tile = tile
        self.name = tile.name
        self.template = tile.template
        self.rail_inner = tile.rail_inner
        self.licon_gate_space = tile.licon_gate_space
        self.width = tile.width
        self.height = tile.band_height
        self.bottom = snap(index * tile.band_height)
        self.flipped = (tile.bands - 1 - index) % 2 == 1

    def y(self, value):
        """The tile's y of a height in the band.

        Snap the height before mirroring it, so that a shape snapped from off the grid keeps its width."""
        value = snap(value)
        return snap(self.bottom + self.height - value) if self.flipped else snap(self.bottom + value)

    def rect(self, layer, x0, y0, x1, y1):
        self.tile.rect(layer, x0, self.y(y0), x1, self.y(y1))

    def strap(self, x, y0, y1):
        self.tile.strap(x, self.y(y0), self.y(y1))
