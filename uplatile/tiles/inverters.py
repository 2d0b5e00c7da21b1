"""Inverter tiles"""

from uplatile.drawing import (DIFF_END, HALF_LI1, LAYER, LICON, MCON, PAD_CLEARANCE, PAD_HALF_WIDTH, RULES,
                              VIA, drains, fingers, gate_pitch, nfet_diffusion, pfet_diffusion, sites, snap, to_rails)
from uplatile.pla import tiles as schematics
from uplatile.tiles.frame import (CLOCK_X, DIFF_MARGIN, FIRST_COLUMN, LICON_GATE_SPACE, MET1_MCON_ENCLOSURE,
                                  MET1_VIA_ENCLOSURE, MET1_WIDTH, MIDDLE, ROWS, Tile)

# Gate contact height, between the nfet and pfet diffusions
PAD_Y = 1.29

# Left end of the li1 bar from the input pad, clear of the ptap's strap
INPUT_BAR_LEFT = 0.5

# Least met1 spacing, in um
MET1_SPACE = 0.14

# Half the width of the met1 around an mcon, across its length
MCON_MET1_HALF = MCON / 2 + MET1_MCON_ENCLOSURE

# Half the width of the met1 around a via, across its length; a wire that meets the via as wide leaves no notch
VIA_MET1_HALF = VIA / 2 + MET1_VIA_ENCLOSURE

# A poly contact beside a drain column's strap keeps the li1 spacing from it.
PAD_FROM_STRAP = 2 * HALF_LI1 + RULES["li1_space"]


def diffusions(name, height):
    """The unit inverter's nfet and pfet diffusions of the tile schematics, around the gate contact."""
    ndiff = nfet_diffusion(name, "nfet", snap(PAD_Y - PAD_CLEARANCE), schematics.UNIT_NFET)
    pdiff = pfet_diffusion(name, "pfet", snap(PAD_Y + PAD_CLEARANCE), schematics.UNIT_PFET, height)
    return ndiff, pdiff


def output_inverter(count):
    """Y = !A in count fingers: A enters on met1 at the left edge of the lower row, Y leaves on met2 at the right edge."""
    name = schematics.name("output_inverter", count)
    pitch = gate_pitch(schematics.LENGTH, LICON_GATE_SPACE)
    span = FIRST_COLUMN + count * pitch + DIFF_END + DIFF_MARGIN
    cell = Tile(name, sites(span))
    ndiff, pdiff = diffusions(name, cell.height)
    columns, gates = fingers(cell, FIRST_COLUMN, count, schematics.LENGTH, ndiff, pdiff)

    # Sources to the rails, drains joined
    for x in columns[0::2]:
        to_rails(cell, x, ndiff, pdiff)
    for x in columns[1::2]:
        drains(cell, x, ndiff, pdiff)

    # Input pad left of the first gate, clear of the first drain column, and a bar to the input's mcon
    x = columns[1] - PAD_FROM_STRAP
    pad = cell.poly_contact(x, PAD_Y)
    cell.rect(LAYER.POLY, pad[0], pad[1], gates[-1][1], pad[3])
    cell.rect(LAYER.LI1, INPUT_BAR_LEFT, PAD_Y - HALF_LI1, x, PAD_Y + HALF_LI1)
    cell.mcon(INPUT_BAR_LEFT + HALF_LI1, PAD_Y)
    cell.rect(LAYER.MET1, INPUT_BAR_LEFT + HALF_LI1 - 0.07, ROWS[0], INPUT_BAR_LEFT + HALF_LI1 + 0.07, PAD_Y)
    cell.side_pin("A", "met1", "left", ROWS[0], INPUT_BAR_LEFT + HALF_LI1 + 0.1, "INPUT")

    # Join the drain columns on li1, across the source columns and over the gates' poly bar
    outputs = columns[1::2]
    if len(outputs) > 1:
        cell.rect(LAYER.LI1, outputs[0] - HALF_LI1, MIDDLE - HALF_LI1, outputs[-1] + HALF_LI1, MIDDLE + HALF_LI1)

    # Output from the first drain column through met1 to met2 at the right edge
    drain = outputs[0]
    cell.mcon(drain, MIDDLE)
    cell.via(drain, MIDDLE)
    cell.side_pin("Y", "met2", "right", MIDDLE, cell.width - drain + 0.1, "OUTPUT")
    return cell


def clock_driver(count):
    """Y = A through the unit inverter and an inverter of count fingers, in one diffusion.

    A arrives on the met2 clock and leaves on met1 at the top row's right edge, Y leaves on met1 at the lower row's
    right edge. The unit inverter is drawn mirrored, its A_N drain in the first column and its source shared with the
    driver's first source, so the columns run A_N, rail, Y, rail and so on."""
    name = schematics.name("clock_driver", count)
    pitch = gate_pitch(schematics.LENGTH, LICON_GATE_SPACE)

    # Shared source column, moved away from the unit gate for one finger, where the A_N pad sits beside that gate
    shared = snap(FIRST_COLUMN + pitch)
    if count == 1:
        gate_reach = LICON / 2 + LICON_GATE_SPACE + schematics.LENGTH
        shared = snap(FIRST_COLUMN + gate_reach + RULES["poly_space"] + PAD_HALF_WIDTH + PAD_FROM_STRAP - pitch)
    span = shared + count * pitch + DIFF_END + DIFF_MARGIN
    cell = Tile(name, sites(span))
    ndiff, pdiff = diffusions(name, cell.height)
    _, unit_gates = fingers(cell, FIRST_COLUMN, 1, schematics.LENGTH, ndiff, pdiff)
    driver, gates = fingers(cell, shared, count, schematics.LENGTH, ndiff, pdiff)
    columns = [FIRST_COLUMN] + driver

    # Sources to the rails, A_N and Y drains joined
    for x in columns[1::2]:
        to_rails(cell, x, ndiff, pdiff)
    for x in columns[0::2]:
        drains(cell, x, ndiff, pdiff)

    # Clock on met2, and on met1 from there to the right edge for the delay chain
    cell.through_pin("A", CLOCK_X, "INPUT")
    cell.via(CLOCK_X, ROWS[1], vertical=False)
    half = MET1_WIDTH / 2 + 0.03
    cell.metal_pin("A", "met1", (CLOCK_X - half, ROWS[1] - half, cell.width, ROWS[1] + half), "INPUT")

    # Unit gate's pad left of the A_N column, joined under that column's strap
    pad = cell.poly_contact(FIRST_COLUMN - PAD_FROM_STRAP, PAD_Y)
    cell.rect(LAYER.POLY, pad[0], pad[1], unit_gates[0][1], pad[3])

    # A down to that pad on met1, its mcon clear of the A_N mcon in the first column
    drop = snap(FIRST_COLUMN - 2 * MCON_MET1_HALF - MET1_SPACE)
    cell.mcon(drop, PAD_Y)
    cell.rect(LAYER.MET1, drop - MET1_WIDTH / 2, PAD_Y, drop + MET1_WIDTH / 2, ROWS[1])
    cell.rect(LAYER.MET1, drop - MET1_WIDTH / 2, ROWS[1] - VIA_MET1_HALF, CLOCK_X, ROWS[1] + VIA_MET1_HALF)

    # Driver gates joined on poly, their pad on a source column whose gates both take A_N
    x = columns[3] if count > 1 else columns[2] - PAD_FROM_STRAP
    pad = cell.poly_contact(x, PAD_Y)
    cell.rect(LAYER.POLY, min(pad[0], gates[0][0]), pad[1], max(pad[2], gates[-1][1]), pad[3])

    # A_N from the first column to the driver pad on met1
    cell.mcon(FIRST_COLUMN, PAD_Y)
    cell.mcon(x, PAD_Y)
    cell.rect(LAYER.MET1, FIRST_COLUMN, PAD_Y - MCON_MET1_HALF, x, PAD_Y + MCON_MET1_HALF)

    # Y on the output columns' nfet drains, joined on met1 out to the right edge
    outputs = columns[2::2]
    for x in outputs:
        cell.mcon(x, ROWS[0])
    cell.side_pin("Y", "met1", "right", ROWS[0], cell.width - outputs[0] + 0.1, "OUTPUT")
    return cell
