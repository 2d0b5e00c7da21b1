"""Input driver tile"""

import math

from uplatile.drawing import (DIFF_BREAK, DIFF_END, HALF_LI1, LAYER, LI1_LICON_ENCLOSURE_END, LICON,
                              LICON_DIFF_ENCLOSURE, LICON_DIFF_ENCLOSURE_END, LICON_POLY_ENCLOSURE,
                              LICON_POLY_ENCLOSURE_END, MCON, NPC_LICON_ENCLOSURE, POLY_ENDCAP, POLY_MARGIN, RULES,
                              VIA, drains, join_pad, nfet_diffusion, pfet_diffusion, pfet_drain, sites, snap, to_rails)
from uplatile.pla import tiles as schematics
from uplatile.tiles.frame import (CLOCK_X, DIFF_MARGIN, FIRST_COLUMN, LICON_GATE_SPACE, MET2_VIA_ENCLOSURE,
                                  MET2_VIA_ENCLOSURE_END, MIDDLE, RAIL_LI1, ROWS, Tile)

# Kit spacings that place the poly contacts and the ports, in um
POLY_LICON_DIFF_SPACE = 0.19     # licon on poly to diffusion
POLY_LICON_PDIFF_SPACE = 0.235   # licon on poly to p diffusion, Magic's licon.9 with psdm.5a
POLY_DIFF_SPACE = 0.075          # poly on field to diffusion
NPC_GATE_SPACE = 0.09           # npc to a gate
MET2_SPACE = 0.14                # met2 to met2
GRID = 0.005                     # manufacturing grid

# From a contact column to the centre of the gate beside it
BESIDE = snap(LICON / 2 + LICON_GATE_SPACE + schematics.LENGTH / 2)

# Room added beside three gates for the poly contacts that feed them, in um. Each contact sits between a gate and a
# contact column, so it needs more than the gate pitch gives. STORED_ROOM also keeps the kit's 0.25 um of diffusion
# beyond the storage pfet's gate on its lower left, where the diffusion starts right of held_n's contact.
STORED_ROOM = 0.25               # from the rail to the storage inverter's gate, for the contacts of held_n and stored
BREAK_ROOM = 0.03                # in the break before the literal drivers, for the contact of held_n
HELD_ROOM = 0.115                # from the rail to the complement driver's gate, for the contact of held

# Drain contacts keep the li1 spacing from the li1 of the rails. The nfets sit as low and the narrow pfets as high as
# that allows, which leaves the most room between them for the latch's crossing wires.
CONTACT_CLEARANCE = snap(RAIL_LI1 + RULES["li1_space"] + LI1_LICON_ENCLOSURE_END + LICON + LICON_DIFF_ENCLOSURE_END)

# The latch's drain contacts keep only the kit's least diffusion enclosure toward the middle of the tile, and the
# larger one across their columns, so its nfets stand lower and its pfets higher than the others by the difference.
# Its crossing poly needs that room. Its end columns keep the larger enclosure on their outer side.
LATCH_CLEARANCE = snap(CONTACT_CLEARANCE - LICON_DIFF_ENCLOSURE_END + LICON_DIFF_ENCLOSURE)
LATCH_END = snap(LICON / 2 + LICON_DIFF_ENCLOSURE_END)

# Heights of the poly contacts, in um. The lowest keeps the licon's spacing above the nfets, and held_n's clears the
# li1 of stored's contact below it.
LOW = snap(CONTACT_CLEARANCE + POLY_LICON_DIFF_SPACE + LICON / 2)
HELD_N_Y = snap(LOW + LICON / 2 + LI1_LICON_ENCLOSURE_END + RULES["li1_space"] + HALF_LI1)
HELD_Y = 1.1                     # held's met1 keeps its spacing above the LIT_T port

# Poly bars between the nfets and the pfets, each as (bottom, top). clock_n leaves the first pass gate's nfet along
# EXIT. CLK crosses from the first pass gate's pfet to the second's nfet along CROSS, and reaches the first pass gate's
# pfet from the clock inverter's gate along CLOCK_BAR, above the clock_n contact in the break.
EXIT = (snap(LATCH_CLEARANCE + POLY_DIFF_SPACE), snap(LATCH_CLEARANCE + POLY_DIFF_SPACE + schematics.LENGTH))
CROSS = (snap(EXIT[1] + RULES["poly_space"]), snap(EXIT[1] + RULES["poly_space"] + schematics.LENGTH))
CLOCK_BAR = (snap(LOW + LICON / 2 + LICON_POLY_ENCLOSURE + RULES["poly_space"]),
             snap(LOW + LICON / 2 + LICON_POLY_ENCLOSURE + RULES["poly_space"] + schematics.LENGTH))


def contact(cell, x, y, pad="tall", li="wide"):
    """A poly contact at (x, y): the poly pad and the li1 each reach further along one axis, tall or wide.

    Returns the poly pad. The npc is a square around the licon, so contacts closer than the npc spacing need a joining
    npc."""
    long, short = LICON / 2 + LICON_POLY_ENCLOSURE_END, LICON / 2 + LICON_POLY_ENCLOSURE
    dx, dy = (short, long) if pad == "tall" else (long, short)
    box = tuple(map(snap, (x - dx, y - dy, x + dx, y + dy)))
    cell.rect(LAYER.POLY, *box)
    cell.square(LAYER.LICON1, x, y, LICON)
    long = LICON / 2 + LI1_LICON_ENCLOSURE_END
    dx, dy = (LICON / 2, long) if li == "tall" else (long, LICON / 2)
    cell.rect(LAYER.LI1, x - dx, y - dy, x + dx, y + dy)
    cell.square(LAYER.NPC, x, y, LICON + 2 * NPC_LICON_ENCLOSURE)
    return box


def metal_strap(cell, x, low, high):
    """Join the drain contacts of a column at heights low and high through met1, which leaves the li1 between free."""
    cell.mcon(x, low)
    cell.mcon(x, high)
    cell.rect(LAYER.MET1, x - RULES["met1_width"] / 2, low, x + RULES["met1_width"] / 2, high)


def latch_contact(cell, x, band, nfet):
    """A drain contact of the latch at x whose licon keeps the kit's least enclosure inside the band's inner edge.

    The inner edge is an nfet's top and a pfet's bottom. Returns the li1 rectangle."""
    span = LICON + 2 * LICON_DIFF_ENCLOSURE
    low, high = (band[1] - span, band[1]) if nfet else (band[0], band[0] + span)
    return cell.contacts(x, low, high, end=LICON_DIFF_ENCLOSURE)


def input_driver():
    """Latch transparent while CLK is low, then the true and complement literal drivers.

    The devices stand in three diffusion runs. The first holds the clock inverter, the second the two pass gates and
    the feedback and storage inverters, the third the two literal drivers. The pass gates share stored between them,
    and their split gates cross CLK and clock_n on poly between the nfets and the pfets."""
    name = schematics.name("input_driver")
    length = schematics.LENGTH
    half_metal = RULES["met1_width"] / 2

    # Columns and gates along the tile, left to right
    c0 = FIRST_COLUMN                                  # rails of the clock inverter
    g0 = snap(c0 + BESIDE)                             # CLK
    c1 = snap(g0 + BESIDE)                             # clock_n
    c2 = snap(c1 + DIFF_BREAK + LATCH_END - DIFF_END)  # D
    g1 = snap(c2 + BESIDE)                             # clock_n on the nfet, CLK on the pfet
    c3 = snap(g1 + BESIDE)                             # stored
    g2 = snap(c3 + BESIDE)                             # CLK on the nfet, clock_n on the pfet
    c4 = snap(g2 + BESIDE)                             # held
    g3 = snap(c4 + BESIDE)                             # held_n, feedback inverter
    c5 = snap(g3 + BESIDE)                             # rails of the feedback and storage inverters
    g4 = snap(c5 + BESIDE + STORED_ROOM)               # stored, storage inverter
    c6 = snap(g4 + BESIDE)                             # held_n
    c7 = snap(c6 + DIFF_BREAK + BREAK_ROOM)            # LIT_T
    g5 = snap(c7 + BESIDE)                             # held_n, true driver
    c8 = snap(g5 + BESIDE)                             # rails of the literal drivers
    g6 = snap(c8 + BESIDE + HELD_ROOM)                 # held, complement driver
    c9 = snap(g6 + BESIDE)                             # LIT_C
    cell = Tile(name, sites(c9 + DIFF_END + DIFF_MARGIN))

    # Diffusion bands: the nfets low, the 0.42 um pfets high, the latch's further out, and the 0.84 um pfets up to the
    # poly margin
    ndiff = nfet_diffusion(name, "nfet", CONTACT_CLEARANCE, schematics.LATCH_NFET)
    narrow = pfet_diffusion(name, "clock pfet", snap(cell.height - CONTACT_CLEARANCE), schematics.LATCH_PFET,
                            cell.height)
    latch_n = nfet_diffusion(name, "latch nfet", LATCH_CLEARANCE, schematics.LATCH_NFET)
    latch_p = pfet_diffusion(name, "latch pfet", snap(cell.height - LATCH_CLEARANCE), schematics.LATCH_PFET,
                             cell.height)
    wide = pfet_diffusion(name, "wide pfet", snap(cell.height - POLY_MARGIN - POLY_ENDCAP - schematics.UNIT_PFET),
                          schematics.UNIT_PFET, cell.height)

    # Places of the poly contacts between the nfets and the pfets
    clock_n_y = snap(latch_p[0] - POLY_LICON_PDIFF_SPACE - LICON / 2)
    pad_half = LICON / 2 + LICON_POLY_ENCLOSURE
    break_x = snap((c1 + c2) / 2)                                          # clock_n, first pass gate's nfet
    clock_n_x = g2                                                         # clock_n, second pass gate's pfet
    held_n_x = snap(clock_n_x + 2 * pad_half + RULES["poly_space"])        # held_n, feedback inverter
    stored_x = snap(c6 - 2 * HALF_LI1 - RULES["li1_space"])                # stored, storage inverter
    true_x = snap(g4 + length / 2 + RULES["poly_space"] + pad_half)        # held_n, true driver
    held_x = snap(c9 - 2 * HALF_LI1 - RULES["li1_space"])                  # held, complement driver

    # Diffusion runs. The storage pfet's wide diffusion starts right of held_n's contact, clear of its licon across
    # the corner between them.
    rise = wide[0] - (HELD_N_Y + LICON / 2)
    run = math.ceil(math.sqrt(POLY_LICON_PDIFF_SPACE ** 2 - rise ** 2) / GRID) * GRID
    wide_left = snap(held_n_x + LICON / 2 + run)
    cell.rect(LAYER.DIFF, c0 - DIFF_END, ndiff[0], c1 + DIFF_END, ndiff[1])
    cell.rect(LAYER.DIFF, c0 - DIFF_END, narrow[0], c1 + DIFF_END, narrow[1])
    cell.rect(LAYER.DIFF, c2 - LATCH_END, latch_n[0], c6 + LATCH_END, latch_n[1])
    cell.rect(LAYER.DIFF, c2 - LATCH_END, latch_p[0], c5 + DIFF_END, latch_p[1])
    cell.rect(LAYER.DIFF, wide_left, wide[0], c6 + DIFF_END, wide[1])
    cell.rect(LAYER.DIFF, c7 - DIFF_END, ndiff[0], c9 + DIFF_END, ndiff[1])
    cell.rect(LAYER.DIFF, c7 - DIFF_END, wide[0], c9 + DIFF_END, wide[1])

    # Gates that run whole from the nfet to the pfet
    for x, nband, top in ((g0, ndiff, narrow[1]), (g3, latch_n, latch_p[1]), (g4, latch_n, wide[1]),
                          (g5, ndiff, wide[1]), (g6, ndiff, wide[1])):
        cell.rect(LAYER.POLY, x - length / 2, nband[0] - POLY_ENDCAP, x + length / 2, top + POLY_ENDCAP)

    # Split gates of the pass gates, and CLK across between them. The bar steps down under clock_n's contact where the
    # height between EXIT and that contact is short of two poly spacings and a bar. Each part ends or starts clear of
    # the corner it passes, and the parts overlap far enough to keep the poly width across the step.
    bottom, top = latch_n[0] - POLY_ENDCAP, latch_p[1] + POLY_ENDCAP
    pad = contact(cell, clock_n_x, clock_n_y, pad="tall", li="wide")
    space = RULES["poly_space"]
    cross_low = (snap(min(CROSS[1], pad[1] - space) - length), snap(min(CROSS[1], pad[1] - space)))
    step = snap(CROSS[1] - cross_low[1])
    clear = math.ceil(math.sqrt(space ** 2 - (space - step) ** 2) / GRID) * GRID
    high_end, low_start = snap(pad[0] - clear), snap(g1 + length / 2 + clear)
    if step >= length or high_end - low_start < math.sqrt(length ** 2 - (length - step) ** 2):
        raise ValueError(f"{name}: CLK's poly has no room to step {step} um down between the pass gates")
    cell.rect(LAYER.POLY, g1 - length / 2, bottom, g1 + length / 2, EXIT[1])
    cell.rect(LAYER.POLY, g1 - length / 2, CROSS[0], g1 + length / 2, top)
    cell.rect(LAYER.POLY, g1 - length / 2, CROSS[0], high_end, CROSS[1])
    cell.rect(LAYER.POLY, low_start, cross_low[0], g2 + length / 2, cross_low[1])
    cell.rect(LAYER.POLY, g2 - length / 2, bottom, g2 + length / 2, cross_low[1])
    cell.rect(LAYER.POLY, g2 - length / 2, pad[1], g2 + length / 2, top)

    # Rails of the three inverters
    to_rails(cell, c0, ndiff, narrow)
    to_rails(cell, c5, latch_n, latch_p)
    to_rails(cell, c8, ndiff, wide)

    # Drains joined on li1 where no wire crosses the column
    for x, pband in ((c1, narrow), (c7, wide), (c9, wide)):
        drains(cell, x, ndiff, pband)
    low, high = latch_contact(cell, c6, latch_n, nfet=True), pfet_drain(cell, c6, wide)
    cell.strap(c6, low[1], high[3])

    # Drains of D, stored and held joined on met1, so that clock_n and stored cross them on li1
    ends = {}
    for x in (c2, c3, c4):
        low, high = latch_contact(cell, x, latch_n, nfet=True), latch_contact(cell, x, latch_p, nfet=False)
        ends[x] = (snap((low[1] + low[3]) / 2), snap((high[1] + high[3]) / 2))
        metal_strap(cell, x, *ends[x])

    # CLK from its met2 port down through met1 and li1 to a contact left of the clock inverter's gate
    cell.through_pin("CLK", CLOCK_X, "INPUT")
    pad = contact(cell, CLOCK_X, LOW, pad="tall", li="wide")
    cell.rect(LAYER.POLY, pad[2], pad[1], g0, pad[3])
    cell.mcon(CLOCK_X, LOW, vertical=False)
    cell.via(CLOCK_X, LOW, vertical=False)

    # CLK on poly from the clock inverter's gate over clock_n and D to the first pass gate's pfet
    cell.rect(LAYER.POLY, g0 - length / 2, CLOCK_BAR[0], g1 + length / 2, CLOCK_BAR[1])

    # clock_n to the first pass gate's nfet from a contact in the break
    contact(cell, break_x, LOW, pad="wide", li="wide")
    cell.rect(LAYER.POLY, break_x, EXIT[0], g1 + length / 2, EXIT[1])
    cell.rect(LAYER.LI1, c1, LOW - HALF_LI1, break_x, LOW + HALF_LI1)

    # clock_n on li1 from the clock inverter's drains to the second pass gate's pfet, under D and stored
    cell.rect(LAYER.LI1, c1 - HALF_LI1, clock_n_y - HALF_LI1, clock_n_x, clock_n_y + HALF_LI1)

    # stored on li1 from its nfet contact to the storage inverter's gate, under held
    contact(cell, stored_x, LOW, pad="tall", li="tall")
    cell.rect(LAYER.LI1, c3 - HALF_LI1, ends[c3][0], c3 + HALF_LI1, LOW + HALF_LI1)
    cell.rect(LAYER.LI1, c3, LOW - HALF_LI1, stored_x, LOW + HALF_LI1)

    # held_n on li1 from the storage inverter's drains to the feedback inverter's gate, over stored. Its contact's li1
    # stands tall to keep its spacing from clock_n's on the left.
    contact(cell, held_n_x, HELD_N_Y, pad="tall", li="tall")
    cell.rect(LAYER.LI1, held_n_x, HELD_N_Y - HALF_LI1, c6, HELD_N_Y + HALF_LI1)

    # held_n from a contact in the break, on poly across LIT_T to the true driver's gate
    pad = contact(cell, true_x, LOW, pad="tall", li="tall")
    join_pad(cell, c6, true_x, LOW)
    cell.rect(LAYER.POLY, pad[2], LOW - length / 2, g5, LOW + length / 2)

    # held on met1 from its column to a contact beside the complement driver's gate
    contact(cell, held_x, HELD_Y, pad="tall", li="tall")
    cell.mcon(held_x, HELD_Y)
    cell.rect(LAYER.MET1, c4 - half_metal, HELD_Y - half_metal, held_x, HELD_Y + half_metal)

    # Join the npc of the contacts from clock_n's to the break's, which lie closer than the npc spacing. Keep the
    # lower piece under the storage pfet's gate by the npc spacing to a gate.
    reach = LICON / 2 + NPC_LICON_ENCLOSURE
    cell.rect(LAYER.NPC, clock_n_x - reach, HELD_N_Y - reach, held_n_x + reach, clock_n_y + reach)
    cell.rect(LAYER.NPC, held_n_x - reach, LOW - reach, true_x + reach, wide[0] - NPC_GATE_SPACE)

    # D from its met2 port at the left edge, clear of CLK's via, on met1 to its column
    across = VIA / 2 + MET2_VIA_ENCLOSURE
    via_x = snap(CLOCK_X - VIA / 2 - MET2_VIA_ENCLOSURE_END - MET2_SPACE - across)
    cell.via(via_x, MIDDLE)
    cell.side_pin("D", "met2", "left", MIDDLE, via_x + across, "INPUT")
    cell.rect(LAYER.MET1, via_x, MIDDLE - half_metal, c2, MIDDLE + half_metal)

    # Literal ports on met1 at the right edge
    cell.mcon(c7, ROWS[0], vertical=False)
    cell.side_pin("LIT_T", "met1", "right", ROWS[0], cell.width - c7 + MCON / 2, "OUTPUT")
    cell.mcon(c9, ROWS[1], vertical=False)
    cell.side_pin("LIT_C", "met1", "right", ROWS[1], cell.width - c9 + MCON / 2, "OUTPUT")
    return cell
