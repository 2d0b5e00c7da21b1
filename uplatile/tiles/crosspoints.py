"""Plane crosspoint tiles"""

import math

from uplatile import template
from uplatile.drawing import (LAYER, LI1_LICON_ENCLOSURE_END, LICON, LICON_DIFF_ENCLOSURE, MCON, NPC_LICON_ENCLOSURE,
                              NPC_MARGIN, POLY_ENDCAP, Drawing, gate_pitch, snap)
from uplatile.pla import tiles as schematics
from uplatile.tiles import floorplan
from uplatile.tiles.delay import POLY_LICON_NDIFF_SPACE
from uplatile.tiles.frame import LICON_GATE_SPACE, MET1_MCON_ENCLOSURE_END, MIDDLE, ROWS, TRACKS, Tile
from uplatile.tiles.inverters import MCON_MET1_HALF, VIA_MET1_HALF

# Least space from n diffusion to an nwell, which a neighbouring frame tile may draw up to the shared edge (difftap.9)
NWELL_NDIFF_SPACE = 0.34

# Reach of a poly contact's npc from the contact's centre
NPC_REACH = LICON / 2 + NPC_LICON_ENCLOSURE

# Reach of an mcon's met1 along its length
MCON_MET1_REACH = MCON / 2 + MET1_MCON_ENCLOSURE_END


class Plane(Drawing):
    """A plane tile of the PLA macro: no rails, no wells and no tap, and nsdm over the whole outline.

    It takes the logic tiles' helpers for mcons, vias and metal ports, so its pins dictionary reads like theirs."""

    licon_gate_space = LICON_GATE_SPACE
    mcon = Tile.mcon
    via = Tile.via
    metal_pin = Tile.metal_pin

    def __init__(self, name, height):
        super().__init__(name, floorplan.COLUMN_SITES * template.load().site_width, height)
        self.rect(LAYER.PR_BOUNDARY, 0, 0, self.width, self.height)

        # Implant the same whatever the neighbour
        self.rect(LAYER.NSDM, 0, 0, self.width, self.height)

    def lane(self, net, y, direction):
        """A met1 port across the whole tile, centred at y."""
        half = floorplan.LINE_WIDTH / 2
        self.metal_pin(net, "met1", (0, y - half, self.width, y + half), direction)

    def line(self, net, x, direction):
        """A met2 port from the bottom edge to the top edge, centred at x."""
        half = floorplan.LINE_WIDTH / 2
        self.metal_pin(net, "met2", (x - half, 0, x + half, self.height), direction)

    def landing(self, x, y):
        """The met1 that a horizontal mcon at (x, y) needs on a lane, which is narrower than the mcon's met1."""
        self.rect(LAYER.MET1, x - MCON_MET1_REACH, y - MCON_MET1_HALF, x + MCON_MET1_REACH, y + MCON_MET1_HALF)

    def bridge(self, mcon_x, via_x, y):
        """A horizontal via at (via_x, y), and met1 as wide as the via's from there over an mcon's place at mcon_x."""
        self.via(via_x, y, vertical=False)
        self.rect(LAYER.MET1, min(mcon_x - MCON_MET1_REACH, via_x), y - VIA_MET1_HALF,
                  max(mcon_x + MCON_MET1_REACH, via_x), y + VIA_MET1_HALF)


# The crosspoint nfet

def across(width):
    """x of the nfet's diffusion edge, its contact column and its gate contact, from the tile's left edge.

    From the left come the spacing to a neighbour's nwell, the diffusion, the gate contact's spacing to the diffusion,
    and the gate contact with its npc margin from the right edge. Share the spare width among the three gaps in whole
    grid steps, the remainder going to the npc margin."""
    grid = template.load()["grid.manufacturing"]
    width_needed = (NWELL_NDIFF_SPACE + schematics.CROSSPOINT_NFET + POLY_LICON_NDIFF_SPACE + LICON / 2 + NPC_REACH
                    + NPC_MARGIN)
    spare = snap(width - width_needed)
    if spare < 0:
        raise ValueError(f"a crosspoint nfet needs {snap(width_needed)} um across, the tile is {width} um wide")
    step = math.floor(spare / 3 / grid + 1e-9) * grid
    left = snap(NWELL_NDIFF_SPACE + step)
    column = snap(left + schematics.CROSSPOINT_NFET / 2)
    pad = snap(left + schematics.CROSSPOINT_NFET + POLY_LICON_NDIFF_SPACE + step + LICON / 2)
    return left, column, pad


def nfet(cell, places, gate_y, drain_y, source_y):
    """The crosspoint nfet with its gate running along x at gate_y, its drain below and its source above.

    places are from across(). Each diffusion contact is strapped on li1 to an mcon at drain_y or source_y, and the gate
    contact right of the diffusion carries an mcon. The tile draws the met1 under the mcons in both variants."""
    left, column, pad = places
    width, length = schematics.CROSSPOINT_NFET, schematics.LENGTH
    pitch = gate_pitch(length, LICON_GATE_SPACE)

    # Diffusion with one contact either side of the gate
    reach = pitch / 2 + LICON / 2 + LICON_DIFF_ENCLOSURE
    cell.rect(LAYER.DIFF, left, gate_y - reach, left + width, gate_y + reach)

    # Gate out to its contact
    cell.rect(LAYER.POLY, left - POLY_ENDCAP, gate_y - length / 2, pad, gate_y + length / 2)
    cell.poly_contact(pad, gate_y)
    cell.mcon(pad, gate_y, vertical=False)

    # Drain and source contacts, each strapped to its mcon
    for y, end in ((gate_y - pitch / 2, drain_y), (gate_y + pitch / 2, source_y)):
        cell.square(LAYER.LICON1, column, y, LICON)

        # Run the li1 across the column, since along it the li1 of the two contacts would come closer than the li1
        # spacing.
        half = LICON / 2 + LI1_LICON_ENCLOSURE_END
        cell.rect(LAYER.LI1, column - half, y - LICON / 2, column + half, y + LICON / 2)
        cell.strap(column, y, end)
        cell.mcon(column, end, vertical=False)


# Tiles

def and_crosspoint(present):
    """An AND crosspoint, one literal row high: PROD and FOOT cross it on met2, LIT on met1.

    Both variants draw the same metal and vias, so that a line's load does not depend on the personality."""
    name = schematics.name("and_present" if present else "and_empty")
    cell = Plane(name, floorplan.AND_HEIGHT)
    places = across(cell.width)
    _, column, pad = places
    half = floorplan.LINE_WIDTH / 2
    lit_lane = ROWS[0]

    # Centre the drain's via between the bottom edge and the lane, and the source's between the lane and the top edge.
    # Their met1 then keeps the met1 spacing from a frame tile's rail at the edge below.
    drain_y = snap((lit_lane - half) / 2)
    source_y = snap((lit_lane + half + cell.height) / 2)

    # Lane and lines, and the gate's landing on the lane
    cell.lane("LIT", lit_lane, "INPUT")
    cell.line("PROD", floorplan.PROD_X, "INOUT")
    cell.line("FOOT", floorplan.FOOT_X, "INOUT")
    cell.landing(pad, lit_lane)

    # Place each via at its line's inner edge, so that its met1 keeps the met1 spacing from a frame tile's rail at the
    # side edge.
    cell.bridge(column, floorplan.PROD_X + half, drain_y)
    cell.bridge(column, floorplan.FOOT_X - half, source_y)

    # Device
    if present:
        nfet(cell, places, lit_lane, drain_y, source_y)
    return cell


def or_crosspoint(present):
    """An OR crosspoint, one band high: SUM and FOOT cross it on met1, PROD_BUF on met2.

    Both variants draw the same metal and via, so that a line's load does not depend on the personality."""
    name = schematics.name("or_present" if present else "or_empty")
    cell = Plane(name, TRACKS * template.load()["grid.track_pitch"])
    places = across(cell.width)
    _, column, pad = places
    sum_lane, foot_lane = ROWS

    # Lanes and line
    cell.lane("SUM", sum_lane, "INOUT")
    cell.lane("FOOT", foot_lane, "INOUT")
    cell.line("PROD_BUF", floorplan.PROD_BUF_X, "INPUT")

    # Landings of the drain and source mcons on the lanes, and the gate's bridge to its line
    cell.landing(column, sum_lane)
    cell.landing(column, foot_lane)
    cell.bridge(pad, floorplan.PROD_BUF_X, MIDDLE)

    # Device
    if present:
        nfet(cell, places, MIDDLE, sum_lane, foot_lane)
    return cell


def and_present():
    """PROD is pulled to FOOT while LIT is high."""
    return and_crosspoint(True)


def and_empty():
    return and_crosspoint(False)


def or_present():
    """SUM is pulled to FOOT while PROD_BUF is high."""
    return or_crosspoint(True)


def or_empty():
    return or_crosspoint(False)
