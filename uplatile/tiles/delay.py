"""Delay-chain tiles"""

from uplatile.drawing import (CONTACT_PITCH, DIFF_END, HALF_LI1, LAYER, LICON, LICON_DIFF_ENCLOSURE_END, MCON,
                              PAD_REACH, POLY_ENDCAP, POLY_MARGIN, RULES, gate_pitch, join_npc, nfet_diffusion,
                              nfet_drain, pfet_diffusion, pfet_drain, sites, snap, to_rails)
from uplatile.pla import tiles as schematics
from uplatile.tiles.frame import (DIFF_MARGIN, FIRST_COLUMN, LICON_GATE_SPACE, MET1_MCON_ENCLOSURE_END, MET1_WIDTH,
                                  ROWS, Tile)

# Kit rules that place the gate contacts and the inverter's diffusion, in um
POLY_LICON_NDIFF_SPACE = 0.19      # licon.14
POLY_LICON_PDIFF_SPACE = 0.235     # licon.9 with psdm.5a, as Magic checks it
DIFF_OVERHANG = 0.25               # poly.7, diffusion beyond the side of a gate
MET1_SPACE = 0.14                  # m1.2

# Half height of the met1 ports, as side_pin() draws them
PORT_HALF = MET1_WIDTH / 2 + 0.03

# From a contact column to a gate contact beside it, li1 to li1 at the least spacing
CONTACT_STEP = 2 * HALF_LI1 + RULES["li1_space"]

# Heights in um. The Y_N track runs low, just clear of the nfet drains' li1, and the A and CLK contacts sit one li1
# space above it.
TRACK_Y = 1.03
PAD_Y = snap(TRACK_Y + HALF_LI1 + RULES["li1_space"] + PAD_REACH)
NFET_TOP = snap(TRACK_Y - LICON / 2 - POLY_LICON_NDIFF_SPACE)
NAND_PFET_BOTTOM = snap(PAD_Y + LICON / 2 + POLY_LICON_PDIFF_SPACE)

# Height of diffusion that holds two contacts in a column
TWO_CONTACTS = LICON + CONTACT_PITCH + 2 * LICON_DIFF_ENCLOSURE_END

# Mcon on the inverter's pfet drains, one met1 space below the CLK track
CLOCK_BOTTOM = snap(ROWS[1] - PORT_HALF)
PFET_MCON_Y = snap(CLOCK_BOTTOM - MET1_SPACE - MCON / 2 - MET1_MCON_ENCLOSURE_END)


def drain_bottom(cell):
    """The highest start of the inverter's pfet diffusion whose drain holds two contacts below the li1 under VPWR."""
    return snap(cell.height - cell.rail_clearance - TWO_CONTACTS)


def chain_tile(name, fingers):
    """Y = A & CLK: a NAND with A next to its output, then an inverter of the given number of fingers.

    The nfets share one diffusion: Y_N, A, the stack node, CLK, VGND and then the inverter. The pfets run VPWR, A, Y_N,
    CLK, VPWR and then the inverter, whose taller diffusion starts one poly contact to p diffusion space past the CLK
    contact. A enters on met1 at the left edge and Y leaves on met1 at the right edge, both at the lower row's height,
    and CLK crosses the tile on met1 at the upper row's height."""
    pitch = gate_pitch(schematics.LENGTH, LICON_GATE_SPACE)
    offset = LICON / 2 + LICON_GATE_SPACE

    # NAND columns: Y_N, the stack node under the Y_N pfet drain, and the rails
    nand = [snap(FIRST_COLUMN + k * pitch) for k in range(3)]
    a_gate = (nand[0] + offset, nand[0] + offset + schematics.LENGTH)
    clock_gate = (nand[1] + offset, nand[1] + offset + schematics.LENGTH)

    # Gate contacts of A and CLK either side of the Y_N pfet drain's strap
    a_x = snap(nand[1] - CONTACT_STEP)
    clock_x = snap(nand[1] + CONTACT_STEP)

    # Inverter columns, the first gate a poly.7 overhang past the step in the pfet diffusion.
    # Its first source has no contact column: it reaches the NAND's rail column through the diffusion.
    step = snap(clock_x + LICON / 2 + POLY_LICON_PDIFF_SPACE)
    first = snap(step + DIFF_OVERHANG - offset)
    columns = [snap(first + k * pitch) for k in range(fingers + 1)]
    gates = [(x + offset, x + offset + schematics.LENGTH) for x in columns[:-1]]
    outputs = columns[1::2]

    # Outline
    span = columns[-1] + DIFF_END + DIFF_MARGIN
    cell = Tile(name, sites(span))
    height = cell.height

    # Diffusions: nfets of equal top, the NAND's pfets low and the inverter's as high as its drain contacts allow
    nand_ndiff = nfet_diffusion(name, "NAND nfet", NFET_TOP, schematics.NAND_NFET)
    ndiff = nfet_diffusion(name, "inverter nfet", NFET_TOP, schematics.UNIT_NFET)
    nand_pdiff = pfet_diffusion(name, "NAND pfet", NAND_PFET_BOTTOM, schematics.NAND_PFET, height)
    highest = snap(height - POLY_MARGIN - POLY_ENDCAP - schematics.UNIT_PFET)
    pdiff = pfet_diffusion(name, "inverter pfet", min(highest, drain_bottom(cell)), schematics.UNIT_PFET, height)
    cell.rect(LAYER.DIFF, nand[0] - DIFF_END, nand_ndiff[0], nand[2] + DIFF_END, nand_ndiff[1])
    cell.rect(LAYER.DIFF, nand[2], ndiff[0], columns[-1] + DIFF_END, ndiff[1])
    cell.rect(LAYER.DIFF, nand[0] - DIFF_END, nand_pdiff[0], step, nand_pdiff[1])
    cell.rect(LAYER.DIFF, step, pdiff[0], columns[-1] + DIFF_END, pdiff[1])

    # Gates
    bottom = min(nand_ndiff[0], ndiff[0]) - POLY_ENDCAP
    for left, right in (a_gate, clock_gate):
        cell.rect(LAYER.POLY, left, bottom, right, nand_pdiff[1] + POLY_ENDCAP)
    for left, right in gates:
        cell.rect(LAYER.POLY, left, bottom, right, pdiff[1] + POLY_ENDCAP)

    # NAND contacts: Y_N on the nfet side and the pfet side, both strapped to the track
    low = nfet_drain(cell, nand[0], nand_ndiff)
    cell.strap(nand[0], low[3], TRACK_Y)
    to_rails(cell, nand[0], None, nand_pdiff)
    high = pfet_drain(cell, nand[1], nand_pdiff)
    cell.strap(nand[1], TRACK_Y, high[1])
    to_rails(cell, nand[2], nand_ndiff, nand_pdiff)

    # Inverter contacts: sources to the rails, drains to met1
    for x in columns[2::2]:
        to_rails(cell, x, ndiff, pdiff)
    for x in outputs:
        nfet_drain(cell, x, ndiff)
        drain = pfet_drain(cell, x, pdiff)
        cell.mcon(x, ROWS[0])
        cell.mcon(x, PFET_MCON_Y)
        cell.strap(x, PFET_MCON_Y, drain[1])
        cell.rect(LAYER.MET1, x - MET1_WIDTH / 2, ROWS[0], x + MET1_WIDTH / 2, PFET_MCON_Y)

    # Y_N track from the NAND's drains to the inverter's gate contact, which joins every inverter gate
    inverter_x = snap(outputs[0] - CONTACT_STEP)
    pad = cell.poly_contact(inverter_x, TRACK_Y)
    cell.rect(LAYER.POLY, pad[0], pad[1], gates[-1][1], pad[3])
    cell.rect(LAYER.LI1, nand[0] - HALF_LI1, TRACK_Y - HALF_LI1, inverter_x, TRACK_Y + HALF_LI1)

    # A: gate contact above the track, met1 down to the port at the left edge
    pad = cell.poly_contact(a_x, PAD_Y)
    cell.rect(LAYER.POLY, pad[0], pad[1], a_gate[1], pad[3])
    cell.mcon(a_x, PAD_Y)
    cell.rect(LAYER.MET1, a_x - MET1_WIDTH / 2, ROWS[0], a_x + MET1_WIDTH / 2, PAD_Y)
    cell.side_pin("A", "met1", "left", ROWS[0], a_x + PORT_HALF, "INPUT")

    # CLK: gate contact above the track, met1 up to the track that crosses the tile
    pad = cell.poly_contact(clock_x, PAD_Y)
    cell.rect(LAYER.POLY, clock_gate[0], pad[1], pad[2], pad[3])
    join_npc(cell, (clock_x, PAD_Y), (inverter_x, TRACK_Y))
    cell.mcon(clock_x, PAD_Y)
    cell.rect(LAYER.MET1, clock_x - MET1_WIDTH / 2, PAD_Y, clock_x + MET1_WIDTH / 2, ROWS[1])
    cell.metal_pin("CLK", "met1", (0, CLOCK_BOTTOM, cell.width, ROWS[1] + PORT_HALF), "INPUT")

    # Y: met1 from the first drain column to the right edge
    cell.side_pin("Y", "met1", "right", ROWS[0], cell.width - outputs[0] + PORT_HALF, "OUTPUT")
    return cell


def delay_stage():
    """A stage of the delay chain: the NAND of A and CLK, then the unit inverter."""
    return chain_tile(schematics.name("delay_stage"), 1)


def delay_and():
    """The chain's final AND with CLK, whose inverter of several fingers drives clk_or."""
    return chain_tile(schematics.name("delay_and"), schematics.DELAY_AND_FINGERS)
