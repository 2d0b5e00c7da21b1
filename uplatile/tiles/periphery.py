"""OR row periphery tiles"""

from uplatile.drawing import (CONTACT_PITCH, DIFF_END, HALF_LI1, LAYER, LI1_LICON_ENCLOSURE_END, LICON,
                              LICON_DIFF_ENCLOSURE, LICON_DIFF_ENCLOSURE_END, MCON, PAD_CLEARANCE, POLY_ENDCAP,
                              POLY_MARGIN, RULES, drains, gate_pitch, join_pad, nfet_diffusion, pfet_diffusion,
                              pfet_drain, sites, snap, to_rails)
from uplatile.pla import tiles as schematics
from uplatile.tiles import floorplan
from uplatile.tiles.delay import POLY_LICON_NDIFF_SPACE, POLY_LICON_PDIFF_SPACE
from uplatile.tiles.frame import (FIRST_COLUMN, LICON_GATE_SPACE, MET1_WIDTH, NWELL_BOTTOM, NWELL_DIFF_ENCLOSURE, ROWS,
                                  Tile)
from uplatile.tiles.inverters import PAD_FROM_STRAP, PAD_Y

# Least space from poly to diffusion, in um (poly.4)
POLY_DIFF_SPACE = 0.075

# The precharge pfet's diffusion starts one nwell enclosure above the nwell's edge.
PFET_BOTTOM = snap(NWELL_BOTTOM + NWELL_DIFF_ENCLOSURE)

# Source row of the foot nfet, low enough that its li1 overlaps the li1 under VGND
FOOT_SOURCE_Y = 0.3


def contact_row(cell, y, left, right):
    """A row of licons along diffusion from left to right, centred at height y and covered by li1.

    Returns the li1 rectangle."""
    count = max(1, int((right - left - LICON - 2 * LICON_DIFF_ENCLOSURE_END) // CONTACT_PITCH + 1e-9) + 1)
    span = (count - 1) * CONTACT_PITCH + LICON
    start = (left + right) / 2 - span / 2
    for k in range(count):
        cell.square(LAYER.LICON1, start + LICON / 2 + k * CONTACT_PITCH, y, LICON)
    li = (start - LI1_LICON_ENCLOSURE_END, y - LICON / 2, start + span + LI1_LICON_ENCLOSURE_END, y + LICON / 2)
    cell.rect(LAYER.LI1, *li)
    return tuple(map(snap, li))


def precharge_row():
    """Precharge of an OR row: LINE is pulled high while CLK is low, FOOT is held to VGND while CLK is high.

    LINE crosses the tile on met1 in the lower row and FOOT enters on met1 in the upper row from the left edge.
    CLK (clk_or) crosses the tile on met2 at floorplan.PRECHARGE_ROW_CLOCK_X, so the rows of every OR band share it.
    The foot nfet is drawn across, its gate running along the row, because an upright gate of 0.84 um does not fit
    between the VGND rail and the nwell. The precharge pfet stands upright above it."""
    name = schematics.name("precharge_row")
    clock_x = floorplan.PRECHARGE_ROW_CLOCK_X
    half = floorplan.LINE_WIDTH / 2
    length = schematics.LENGTH

    # Foot nfet: source row, gate along the row, drain row
    left = snap(FIRST_COLUMN - DIFF_END)
    right = snap(left + schematics.FOOT_NFET)
    gate_bottom = snap(FOOT_SOURCE_Y + LICON / 2 + LICON_GATE_SPACE)
    gate = (gate_bottom, snap(gate_bottom + length))
    drain_y = snap(gate[1] + LICON_GATE_SPACE + LICON / 2)
    ndiff = (snap(FOOT_SOURCE_Y - LICON / 2 - LICON_DIFF_ENCLOSURE), snap(drain_y + LICON / 2 + LICON_DIFF_ENCLOSURE))

    # Outline: the gate's poly turns up right of the nfet, a poly space from its diffusion
    cell = Tile(name, sites(right + POLY_DIFF_SPACE + length + POLY_MARGIN))

    # Precharge pfet: LINE drain in the first column, VPWR source in the second
    pitch = gate_pitch(length, LICON_GATE_SPACE)
    line_x, source_x = FIRST_COLUMN, snap(FIRST_COLUMN + pitch)
    gate_left = snap(line_x + LICON / 2 + LICON_GATE_SPACE)
    pfet_gate = (gate_left, snap(gate_left + length))
    pdiff = pfet_diffusion(name, "precharge pfet", PFET_BOTTOM, schematics.PRECHARGE_PFET, cell.height)

    # Clock contact midway between the places that keep the licon spacings from both diffusions
    low = ndiff[1] + POLY_LICON_NDIFF_SPACE + LICON / 2
    high = pdiff[0] - POLY_LICON_PDIFF_SPACE - LICON / 2
    pad_y = snap((low + high) / 2)

    # Diffusions
    cell.rect(LAYER.DIFF, left, ndiff[0], right, ndiff[1])
    cell.rect(LAYER.DIFF, line_x - DIFF_END, pdiff[0], source_x + DIFF_END, pdiff[1])

    # Gates joined on poly: the nfet's gate, a riser at its right end, a bar to the pfet's gate and the clock contact
    riser = snap((right + POLY_DIFF_SPACE + cell.width - POLY_MARGIN - length) / 2)
    pad = cell.poly_contact(clock_x, pad_y)
    cell.rect(LAYER.POLY, left - POLY_ENDCAP, gate[0], riser + length, gate[1])
    cell.rect(LAYER.POLY, riser, gate[0], riser + length, pad[3])
    cell.rect(LAYER.POLY, pfet_gate[0], pad[1], riser + length, pad[3])
    cell.rect(LAYER.POLY, pfet_gate[0], pad[1], pfet_gate[1], pdiff[1] + POLY_ENDCAP)

    # CLK down from met2 to the clock contact
    cell.through_pin("CLK", clock_x, "INPUT")
    cell.mcon(clock_x, pad_y)
    cell.via(clock_x, pad_y)

    # Foot nfet's source row on the li1 under VGND
    contact_row(cell, FOOT_SOURCE_Y, left, right)

    # FOOT: the drain row, an li1 strap up to the FOOT lane, midway between the pfet's source and the right edge
    strap_low = source_x + HALF_LI1 + RULES["li1_space"] + HALF_LI1
    strap_high = cell.width - RULES["li1_space"] / 2 - HALF_LI1
    foot_x = snap((strap_low + strap_high) / 2)
    row = contact_row(cell, drain_y, left, right)
    cell.rect(LAYER.LI1, row[0], row[1], foot_x + HALF_LI1, row[3])
    cell.strap(foot_x, row[1], ROWS[1])
    cell.mcon(foot_x, ROWS[1], vertical=False)
    cell.metal_pin("FOOT", "met1", (0, ROWS[1] - half, foot_x, ROWS[1] + half), "INOUT")

    # Precharge pfet's source to VPWR
    to_rails(cell, source_x, None, pdiff)

    # LINE: the pfet's drain, an mcon at the drain's foot and met1 down to the LINE lane
    pfet_drain(cell, line_x, pdiff)
    line_y = snap(pdiff[0] + MCON / 2)
    cell.mcon(line_x, line_y)
    cell.rect(LAYER.MET1, line_x - MET1_WIDTH / 2, ROWS[0], line_x + MET1_WIDTH / 2, line_y)
    cell.metal_pin("LINE", "met1", (0, ROWS[0] - half, cell.width, ROWS[0] + half), "INOUT")
    return cell


def or_keeper():
    """The OR line's keeper, gated by a small inverter of SUM.

    The columns run SUM_N, the rails, and SUM, which only the keeper's pfet reaches: the sense inverter's gate lies
    between the first two and the keeper's long gate between the last two. SUM crosses the tile on met1 in the lower
    row. The sense gate's contact sits left of the SUM_N column, and SUM_N reaches the keeper's gate contact on li1
    through the gap between the rail column's nfet and pfet contacts."""
    name = schematics.name("or_keeper")
    if schematics.SENSE_PFET != schematics.KEEPER_WIDTH:
        raise ValueError(f"{name}: the sense pfet and the keeper share one diffusion, so they must be equally wide")
    half = floorplan.LINE_WIDTH / 2
    length = schematics.LENGTH
    offset = LICON / 2 + LICON_GATE_SPACE

    # Columns and gates
    sense_x = FIRST_COLUMN
    rail_x = snap(sense_x + gate_pitch(length, LICON_GATE_SPACE))
    sum_x = snap(rail_x + gate_pitch(schematics.KEEPER_LENGTH, LICON_GATE_SPACE))
    sense_gate = (snap(sense_x + offset), snap(sense_x + offset + length))
    keeper_gate = (snap(rail_x + offset), snap(rail_x + offset + schematics.KEEPER_LENGTH))
    cell = Tile(name, sites(sum_x + DIFF_END + NWELL_DIFF_ENCLOSURE))

    # Pfets as high as their drain contacts allow below the li1 under VPWR
    top = snap(cell.height - cell.rail_clearance)
    width = schematics.KEEPER_WIDTH
    pdiff = pfet_diffusion(name, "keeper pfet", snap(top - width), width, cell.height)

    # Gate contacts a licon to p diffusion space below the pfets: the keeper's in the middle of its gate, the sense
    # gate's left of the SUM_N column, clear of that column's strap
    pad_y = snap(pdiff[0] - POLY_LICON_PDIFF_SPACE - LICON / 2)
    keeper_pad = (snap((keeper_gate[0] + keeper_gate[1]) / 2), pad_y)
    sense_pad = (snap(sense_x - PAD_FROM_STRAP), pad_y)

    # Sense nfet as the inverter tiles' nfet
    ndiff = nfet_diffusion(name, "sense nfet", snap(PAD_Y - PAD_CLEARANCE), schematics.SENSE_NFET)

    # Diffusions and gates
    cell.rect(LAYER.DIFF, sense_x - DIFF_END, ndiff[0], rail_x + DIFF_END, ndiff[1])
    cell.rect(LAYER.DIFF, sense_x - DIFF_END, pdiff[0], sum_x + DIFF_END, pdiff[1])
    cell.rect(LAYER.POLY, sense_gate[0], ndiff[0] - POLY_ENDCAP, sense_gate[1], pdiff[1] + POLY_ENDCAP)

    # Sense gate's contact left of the SUM_N column, joined to the gate across that column's gap
    pad = cell.poly_contact(*sense_pad)
    cell.rect(LAYER.POLY, pad[0], pad[1], sense_gate[1], pad[3])

    # Keeper's gate down to its contact
    pad = cell.poly_contact(*keeper_pad)
    cell.rect(LAYER.POLY, keeper_gate[0], pad[1], keeper_gate[1], pdiff[1] + POLY_ENDCAP)

    # SUM_N drains, the rails, the keeper's SUM drain
    drains(cell, sense_x, ndiff, pdiff)
    to_rails(cell, rail_x, ndiff, pdiff)
    keeper = pfet_drain(cell, sum_x, pdiff)

    # SUM_N on li1 from its column to the keeper's gate contact
    join_pad(cell, sense_x, *keeper_pad)

    # SUM lane, met1 up to the sense gate's contact and to the keeper's drain
    cell.metal_pin("SUM", "met1", (0, ROWS[0] - half, cell.width, ROWS[0] + half), "INOUT")
    for x, y in ((sense_pad[0], sense_pad[1]), (sum_x, snap((keeper[1] + keeper[3]) / 2))):
        cell.mcon(x, y)
        cell.rect(LAYER.MET1, x - MET1_WIDTH / 2, ROWS[0], x + MET1_WIDTH / 2, y)
    return cell
