"""Macro taps and the clock turn"""

from itertools import count

from uplatile import template
from uplatile.drawing import LAYER, VIA, snap
from uplatile.pla import tiles as schematics
from uplatile.tiles import floorplan
from uplatile.tiles.frame import ROWS, Tile

# Kit figures of via2 and met3, in um
VIA2 = 0.2
MET2_VIA2_ENCLOSURE = 0.04          # via2.4
MET2_VIA2_ENCLOSURE_END = 0.085     # via2.5, on two opposite sides
MET3_VIA2_ENCLOSURE = 0.065         # m3.4

# Least met2 spacing, in um
MET2_SPACE = 0.14

# Least sites of a tap
LEAST_SITES = 2

# Least spacings of the cuts, in um
VIA_SPACE = 0.17                    # via.2
VIA2_SPACE = 0.2                    # via2.2

# Power via stack, in um from the rail's edge. Each cut keeps half its spacing from the edge, where the stack of a
# flipped tile meets it, and the met2 and met3 pads reach the edge, where they merge with that stack's pads.
VIA_FROM_EDGE = snap(VIA_SPACE / 2 + VIA / 2)
VIA2_FROM_EDGE = snap(max(VIA2_SPACE / 2, MET3_VIA2_ENCLOSURE) + VIA2 / 2)

# Half the width of the met2 pad, which takes via2's wider enclosure across the tile
MET2_PAD_HALF = VIA2 / 2 + MET2_VIA2_ENCLOSURE_END
MET2_PAD_HEIGHT = snap(VIA2_FROM_EDGE + VIA2 / 2 + MET2_VIA2_ENCLOSURE)

# Met3 pad, 0.6 um by 0.42 um: 0.252 um2, over met3's least area of 0.24 um2 (m3.6)
MET3_PAD_HALF = 0.3
MET3_PAD_HEIGHT = 0.42


def power_stacks(cell):
    """A via stack from each rail's met1 up to a met3 pad, centred on the tile's width."""
    x = cell.width / 2
    for edge, inward in ((0, 1), (cell.height, -1)):
        # Via on the rail, met2 pad, via2 and met3 pad
        cell.square(LAYER.VIA, x, edge + inward * VIA_FROM_EDGE, VIA)
        cell.rect(LAYER.MET2, x - MET2_PAD_HALF, edge, x + MET2_PAD_HALF, edge + inward * MET2_PAD_HEIGHT)
        cell.square(LAYER.VIA2, x, edge + inward * VIA2_FROM_EDGE, VIA2)
        cell.rect(LAYER.MET3, x - MET3_PAD_HALF, edge, x + MET3_PAD_HALF, edge + inward * MET3_PAD_HEIGHT)


def tap(sites, lanes=False):
    """A macro tap: the frame's well ties and a power via stack on each rail, with no device.

    With lanes, two met1 lanes cross the tile in the plane rows, LANE_LOW at the lower row and LANE_HIGH at the upper,
    so that a tap column carries the lines of a band through it."""
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < LEAST_SITES:
        raise schematics.TileError(f"a tap is a whole number of sites from {LEAST_SITES}, not {sites!r}")
    name = f"{schematics.PREFIX}tap_{sites}" + ("_lanes" if lanes else "")
    cell = Tile(name, sites)
    power_stacks(cell)

    # Lanes
    if lanes:
        half = floorplan.LINE_WIDTH / 2
        for net, y in (("LANE_LOW", ROWS[0]), ("LANE_HIGH", ROWS[1])):
            cell.metal_pin(net, "met1", (0, y - half, cell.width, y + half), "INOUT")
    return cell


def turn_sites(x):
    """The least sites of a turn whose met2 line at x, left of the centred power stacks, keeps the met2 spacing
    from their pads."""
    site = template.load().site_width
    line = x + floorplan.LINE_WIDTH / 2
    return next(sites for sites in count(LEAST_SITES) if snap(sites * site / 2 - MET2_PAD_HALF - line) >= MET2_SPACE)


def clock_turn():
    """clk_or's turn at the right end of the delay chain, placed flipped in band H.

    CLK_OR enters on met1 at the left edge in the lower row, where the final AND's Y leaves, and goes up on met2 at
    floorplan.CLOCK_TURN_X to the drawn top edge, which faces band B. The turn ties its wells and carries the power via
    stacks like a tap. Nothing lies on met1 at the upper row's left end, where the chain's CLK lane ends."""
    x = floorplan.CLOCK_TURN_X
    half = floorplan.LINE_WIDTH / 2
    cell = Tile(f"{schematics.PREFIX}clock_turn", turn_sites(x))
    power_stacks(cell)

    # Met1 from the left edge to a via, met2 from there to the top edge
    cell.via(x, ROWS[0])
    cell.metal_pin("CLK_OR", "met1", (0, ROWS[0] - half, x + half, ROWS[0] + half), "INOUT")
    cell.metal_pin("CLK_OR", "met2", (x - half, ROWS[0], x + half, cell.height), "INOUT")
    return cell
