"""PLA column heads and the clock return"""

import math

from uplatile import template
from uplatile.drawing import (DIFF_END, DIFF_MARGIN, EDGE_PAD, LAYER, LICON, MCON, PAD_HALF_WIDTH, POLY_ENDCAP,
                              POLY_MARGIN, RULES, VIA, drains, fingers, gate_pitch, join_pad, nfet_diffusion,
                              nfet_drain, pfet_diffusion, pfet_drain, snap, to_rails)
from uplatile.pla import tiles as schematics
from uplatile.tiles import floorplan
from uplatile.tiles.frame import (LICON_GATE_SPACE, MET1_MCON_ENCLOSURE, MET1_VIA_ENCLOSURE,
                                  MET1_VIA_ENCLOSURE_END, MET1_WIDTH, MET2_VIA2_ENCLOSURE, MET2_VIA2_ENCLOSURE_END,
                                  MET2_VIA_ENCLOSURE, MET3_AREA, MET3_VIA2_ENCLOSURE, MIDDLE, ROWS, VIA2, Tile)
from uplatile.tiles.inverters import PAD_FROM_STRAP, PAD_Y, diffusions

# Kit spacings, in um
POLY_LICON_DIFF_SPACE = 0.19     # licon.14
POLY_LICON_PDIFF_SPACE = 0.235   # licon.9 with psdm.5a, as Magic checks it
MET1_SPACE = 0.14                # m1.2
MET2_SPACE = 0.14                # m2.2
MET3_SPACE = 0.3                 # m3.2
GRID = 0.005                     # manufacturing grid

# Half widths of metal around a contact, across its length
MCON_MET1_HALF = MCON / 2 + MET1_MCON_ENCLOSURE
VIA_MET1_HALF = VIA / 2 + MET1_VIA_ENCLOSURE
VIA_MET2_HALF = VIA / 2 + MET2_VIA_ENCLOSURE

# Half height of the met1 around a via, along its length
VIA_MET1_REACH = VIA / 2 + MET1_VIA_ENCLOSURE_END

# Half width of every lane and line
LINE_HALF = floorplan.LINE_WIDTH / 2

# Precharge column, heights in um from the drawn bottom edge. The clock's gate contact sits between the foot nfets
# and the precharge pfets, clear of both by more than the kit's spacings.
FINGERS = 2
NFET_TOP = 0.9
CLOCK_PAD_Y = 1.2
PFET_BOTTOM = 1.6

# The clock's mcon sits just above the CLK lane, its met1 overlapping the lane.
CLOCK_MCON_Y = snap(ROWS[0] + LINE_HALF + MCON / 2)

# The foot's via sits one met1 space above the CLK lane, the line's via one met1 space below the feed lane.
FOOT_VIA_Y = snap(ROWS[0] + LINE_HALF + MET1_SPACE + VIA_MET1_REACH)
LINE_VIA_Y = snap(ROWS[1] - LINE_HALF - MET1_SPACE - VIA_MET1_REACH)

# Power via stack of the clock return: the met2 pad takes via2's wider enclosure across the tile
STACK_MET2_HALF = VIA2 / 2 + MET2_VIA2_ENCLOSURE_END
STACK_MET2_REACH = VIA2 / 2 + MET2_VIA2_ENCLOSURE
STACK_MET3_REACH = VIA2 / 2 + MET3_VIA2_ENCLOSURE
STACK_MET3_HALF = max(STACK_MET3_REACH, math.ceil(MET3_AREA / (4 * STACK_MET3_REACH) / GRID - 1e-9) * GRID)

# A stack at a tile edge keeps its met2 one met2 space from that edge, because the tiles beyond it differ along the
# edge and the pads of a tap's stacks reach the edge.
STACK_INSET = snap(MET2_SPACE + STACK_MET2_REACH)


def finger_width(name, device, width):
    """The width of each of the FINGERS fingers of a device, no narrower than a tile device may be."""
    finger = snap(width / FINGERS)
    if finger < schematics.NARROWEST - 1e-9:
        raise schematics.TileError(f"{name}: {device} W {width} um in {FINGERS} fingers is under "
                                   f"{schematics.NARROWEST} um a finger")
    return finger


def within(cell, what, low, high, margin):
    """Refuse a span from low to high that comes nearer than margin to the left or right edge."""
    if snap(low) < margin - 1e-9 or snap(high) > snap(cell.width - margin) + 1e-9:
        raise ValueError(f"{cell.name}: {what} from x {snap(low)} to {snap(high)} um comes within {margin} um of "
                         f"an edge of the tile {cell.width} um wide")


# Column heads

def precharge_column():
    """The precharge of a product column, drawn as a tile of floorplan.COLUMN_SITES without a tap column.

    The assembler places it flipped in band H, so its drawn bottom edge faces the AND plane. Both devices are two
    fingers on shared gates, their drains in the middle column under the foot line: the pfets pull LINE to VPWR and
    the nfets pull FOOT to VGND. CLK crosses the tile on met1 in the lower row and CLK_FEED in the upper row, where it
    carries the macro's clock past the column to the delay chain."""
    name = schematics.name("precharge_column")
    cell = Tile(name, floorplan.COLUMN_SITES, taps=False)
    length = schematics.LENGTH
    ndiff = nfet_diffusion(name, "foot nfet", NFET_TOP, finger_width(name, "foot nfet", schematics.FOOT_NFET))
    pfet = finger_width(name, "precharge pfet", schematics.PRECHARGE_PFET)
    pdiff = pfet_diffusion(name, "precharge pfet", PFET_BOTTOM, pfet, cell.height)

    # Fingers with the drain column under the foot line
    first = snap(floorplan.FOOT_X - gate_pitch(length, LICON_GATE_SPACE))
    columns, gates = fingers(cell, first, FINGERS, length, ndiff, pdiff)
    within(cell, "diffusion", columns[0] - DIFF_END, columns[-1] + DIFF_END, DIFF_MARGIN)
    drain = columns[1]

    # Sources to the rails
    for x in columns[0::2]:
        to_rails(cell, x, ndiff, pdiff)

    # Clock: gate contact left of the diffusion, li1 down to an mcon on the CLK lane
    pad_x = snap(columns[0] - DIFF_END - POLY_LICON_DIFF_SPACE - LICON / 2)
    pad = cell.poly_contact(pad_x, CLOCK_PAD_Y)
    within(cell, "the clock's gate contact", pad[0], pad[2], POLY_MARGIN)
    cell.rect(LAYER.POLY, pad[0], pad[1], gates[-1][1], pad[3])
    cell.strap(pad_x, CLOCK_MCON_Y, CLOCK_PAD_Y)
    cell.mcon(pad_x, CLOCK_MCON_Y)
    cell.metal_pin("CLK", "met1", (0, ROWS[0] - LINE_HALF, cell.width, ROWS[0] + LINE_HALF), "INPUT")

    # Clock feed across the upper row, joined to nothing here
    cell.metal_pin("CLK_FEED", "met1", (0, ROWS[1] - LINE_HALF, cell.width, ROWS[1] + LINE_HALF), "INPUT")

    # Foot: drain up on li1 to the end of the foot line
    li = nfet_drain(cell, drain, ndiff)
    cell.strap(drain, li[3], FOOT_VIA_Y)
    cell.mcon(drain, FOOT_VIA_Y)
    cell.via(floorplan.FOOT_X, FOOT_VIA_Y)
    cell.metal_pin("FOOT", "met2", (floorplan.FOOT_X - LINE_HALF, 0, floorplan.FOOT_X + LINE_HALF, FOOT_VIA_Y),
                   "INOUT")

    # Line: drain down on li1 to an mcon, met1 across to the via on the line
    li = pfet_drain(cell, drain, pdiff)
    cell.strap(drain, LINE_VIA_Y, li[1])
    cell.mcon(drain, LINE_VIA_Y, vertical=False)
    cell.via(floorplan.PROD_X, LINE_VIA_Y)
    cell.rect(LAYER.MET1, floorplan.PROD_X, LINE_VIA_Y - MCON_MET1_HALF, drain, LINE_VIA_Y + MCON_MET1_HALF)
    cell.metal_pin("LINE", "met2", (floorplan.PROD_X - LINE_HALF, 0, floorplan.PROD_X + LINE_HALF, cell.height),
                   "INOUT")
    return cell


def interplane_buffer():
    """The product line's two inverters and keeper, drawn two bands high without a tap column.

    The inverters sit in the upper band as one diffusion: the PROD_N drains, the shared sources, the PROD_BUF drains.
    The keeper sits alone in the nwell of the lower band, since its gate of 0.8 um takes most of the column's width.
    PROD comes down on met2 from the top edge to the first gate and on to the keeper's drain, PROD_N goes down on
    met2 to the keeper's gate, and PROD_BUF goes down on met2 from the drains to the bottom edge."""
    name = schematics.name("interplane_buffer")
    cell = Tile(name, floorplan.COLUMN_SITES, bands=2, taps=False)
    upper, lower = cell.band(1), cell.band(0)
    length = schematics.LENGTH

    # Inverters: PROD_N drains, shared sources, PROD_BUF drains
    ndiff, pdiff = diffusions(name, upper.height)
    columns, gates = fingers(upper, snap(EDGE_PAD + PAD_FROM_STRAP), 2, length, ndiff, pdiff)
    within(cell, "the inverters' diffusion", columns[0] - DIFF_END, columns[-1] + DIFF_END, DIFF_MARGIN)
    inverted, source, buffered = columns
    drains(upper, inverted, ndiff, pdiff)
    to_rails(upper, source, ndiff, pdiff)

    # PROD: first gate's contact at the left, met1 to the via on the line
    pad = upper.poly_contact(EDGE_PAD, PAD_Y)
    upper.rect(LAYER.POLY, pad[0], pad[1], gates[0][1], pad[3])
    upper.mcon(EDGE_PAD, PAD_Y)
    upper.via(floorplan.PROD_X, PAD_Y)
    upper.rect(LAYER.MET1, floorplan.PROD_X - VIA_MET1_HALF, PAD_Y - VIA_MET1_REACH, EDGE_PAD + MCON_MET1_HALF,
               PAD_Y + VIA_MET1_REACH)

    # PROD_N: second gate's contact one poly space past the first gate, joined to the PROD_N drains on li1
    second = snap(gates[0][1] + RULES["poly_space"] + PAD_HALF_WIDTH)
    upper.poly_contact(second, PAD_Y)
    join_pad(upper, inverted, second, PAD_Y)

    # PROD_BUF: both drains to met1, joined in the column and taken across to the via on the line
    low = nfet_drain(upper, buffered, ndiff)
    high = pfet_drain(upper, buffered, pdiff)
    low_y, high_y = snap((low[1] + low[3]) / 2), snap((high[1] + high[3]) / 2)
    upper.mcon(buffered, low_y)
    upper.mcon(buffered, high_y)
    upper.rect(LAYER.MET1, buffered - MET1_WIDTH / 2, low_y, buffered + MET1_WIDTH / 2, high_y)
    upper.via(floorplan.PROD_BUF_X, low_y)
    upper.rect(LAYER.MET1, floorplan.PROD_BUF_X, low_y - MCON_MET1_HALF, buffered, low_y + MCON_MET1_HALF)
    cell.metal_pin("PROD_BUF", "met2", (floorplan.PROD_BUF_X - LINE_HALF, 0, floorplan.PROD_BUF_X + LINE_HALF,
                                        upper.y(low_y)), "OUTPUT")

    # PROD_N's met2 runs midway between PROD_BUF's via and line on met2 and its column on met1
    least = floorplan.PROD_BUF_X + VIA_MET2_HALF + MET2_SPACE + VIA_MET2_HALF
    most = buffered - MET1_WIDTH / 2 - MET1_SPACE - VIA_MET1_HALF
    if least > most + 1e-9:
        raise ValueError(f"{name}: no room for PROD_N's met2 between x {snap(least)} and {snap(most)} um")
    inverted_x = snap((least + most) / 2)
    upper.mcon(inverted_x, PAD_Y)
    upper.via(inverted_x, PAD_Y)
    cell.rect(LAYER.MET2, inverted_x - LINE_HALF, lower.y(PAD_Y), inverted_x + LINE_HALF, upper.y(PAD_Y))

    # Keeper in the lower band: PROD drain column at the left, its long gate reaching over PROD_N's met2
    offset = LICON / 2 + LICON_GATE_SPACE
    drain = snap(inverted_x + PAD_HALF_WIDTH - offset - schematics.KEEPER_LENGTH)
    supply = snap(drain + gate_pitch(schematics.KEEPER_LENGTH, LICON_GATE_SPACE))
    within(cell, "the keeper's diffusion", drain - DIFF_END, supply + DIFF_END, DIFF_MARGIN)
    keeper = pfet_diffusion(name, "keeper", pdiff[0], schematics.KEEPER_WIDTH, lower.height)
    lower.rect(LAYER.DIFF, drain - DIFF_END, keeper[0], supply + DIFF_END, keeper[1])
    to_rails(lower, supply, None, keeper)

    # Keeper gate down to its contact on PROD_N's met2, below the keeper's diffusion
    pad = lower.poly_contact(inverted_x, PAD_Y)
    lower.rect(LAYER.POLY, drain + offset, pad[1], supply - offset, keeper[1] + POLY_ENDCAP)
    lower.mcon(inverted_x, PAD_Y)
    lower.via(inverted_x, PAD_Y)

    # PROD from the top edge to the keeper's drain
    li = pfet_drain(lower, drain, keeper)
    keeper_y = snap((li[1] + li[3]) / 2)
    lower.mcon(drain, keeper_y)
    lower.via(floorplan.PROD_X, keeper_y)
    lower.rect(LAYER.MET1, floorplan.PROD_X - VIA_MET1_HALF, keeper_y - VIA_MET1_REACH, drain + MCON_MET1_HALF,
               keeper_y + VIA_MET1_REACH)
    cell.metal_pin("PROD", "met2", (floorplan.PROD_X - LINE_HALF, lower.y(keeper_y), floorplan.PROD_X + LINE_HALF,
                                    cell.height), "INOUT")
    return cell


# Clock return

def clock_return(sites, x_in, x_out):
    """clk_or's return under the delay chain in band B: two bands high, with the frame's tap column and no device.

    CLK_OR comes down on met2 from the top edge at x_in, where clock_turn leaves band H, crosses on met1 in the middle
    of the upper band and goes down on met2 to the bottom edge at x_out, where precharge_row takes it. x_in and x_out
    are from the left edge, on the met2 grid, and x_in lies right of x_out. A power via stack on each rail, clear of
    the clock's met2, lets the macro's met3 straps tie the rails."""
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        raise schematics.TileError(f"a clock return is a whole number of sites, not {sites!r}")
    rows = template.load()
    width = snap(sites * rows.site_width)
    for what, x in (("x_in", x_in), ("x_out", x_out)):
        steps = (x - rows["pins.x_offset"]) / rows["pins.x_pitch"]
        if abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"clock return of {sites} sites: {what} {x} um is off the met2 grid of "
                             f"{rows['pins.x_pitch']} um from {rows['pins.x_offset']} um")
        if not 0 < x < width:
            raise ValueError(f"clock return of {sites} sites: {what} {x} um lies outside the tile, 0 to {width} um")
    if x_in <= x_out:
        raise ValueError(f"clock return of {sites} sites: x_in {x_in} um must lie right of x_out {x_out} um")

    # Power via stacks at the site nearest the middle that clears the clock's met2 and keeps met3 off the sides
    clearance = STACK_MET2_HALF + MET2_SPACE + LINE_HALF
    places = [x for x in map(rows.pin_x, range(sites)) if min(abs(x - x_in), abs(x - x_out)) >= clearance - 1e-9
              and STACK_MET3_HALF + MET3_SPACE / 2 <= x <= width - STACK_MET3_HALF - MET3_SPACE / 2]
    if not places:
        raise ValueError(f"clock return of {sites} sites: no place for the power via stacks clear of the clock at "
                         f"x {x_in} and {x_out} um")
    stack_x = min(places, key=lambda place: (abs(place - width / 2), place))

    # Met2 down from the top edge, met1 across, met2 down to the bottom edge
    cell = Tile(f"{schematics.PREFIX}clock_return_{sites}", sites, bands=2)
    run_y = snap(cell.band_height + MIDDLE)
    for x in (x_in, x_out):
        cell.via(x, run_y)
    cell.rect(LAYER.MET1, x_out - VIA_MET1_HALF, run_y - VIA_MET1_REACH, x_in + VIA_MET1_HALF, run_y + VIA_MET1_REACH)
    cell.metal_pin("CLK_OR", "met2", (x_in - LINE_HALF, run_y, x_in + LINE_HALF, cell.height), "INOUT")
    cell.metal_pin("CLK_OR", "met2", (x_out - LINE_HALF, 0, x_out + LINE_HALF, run_y), "INOUT")

    # Power via stacks on the three rails
    for y in (STACK_INSET, cell.band_height, cell.height - STACK_INSET):
        power_stack(cell, stack_x, y)
    return cell


def power_stack(cell, x, y):
    """A via from a rail's met1 at (x, y) to a met2 pad, and via2 to a met3 pad of met3's least area."""
    cell.via(x, y, vertical=False)
    cell.rect(LAYER.MET2, x - STACK_MET2_HALF, y - STACK_MET2_REACH, x + STACK_MET2_HALF, y + STACK_MET2_REACH)
    cell.square(LAYER.VIA2, x, y, VIA2)
    cell.rect(LAYER.MET3, x - STACK_MET3_HALF, y - STACK_MET3_REACH, x + STACK_MET3_HALF, y + STACK_MET3_REACH)
